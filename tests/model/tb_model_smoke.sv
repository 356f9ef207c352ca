// ============================================================================
// tb_model_smoke.sv   One wake and read of the analog model
// ============================================================================

`timescale 1ns / 1ps

module tb_model_smoke;

  real         vdda = 1.2, vss = 0.0, ibias = 1.0e-6;
  logic        hdr_en = 1'b0, rst = 1'b1, le = 1'b0;
  logic [7:0]  row = '0, col = '0;
  logic        pg, dout;
  logic [63:0] read_bits;
  int          errors = 0;

  pufrise_analog #(.OFFSET_FILE("tests/cases/model_offsets.txt"), .NOISE_SIGMA_V(0.0)) dut (.*);

  initial begin
    #20 hdr_en = 1'b1;
    wait (pg === 1'b1);
    $display("pg at %0.1f ns, vddi %0.3f V", $realtime, dut.vddi);
    #20 rst = 1'b0;
    #20;
    for (int k = 0; k < 64; k++) begin
      row = 8'b1 << (k / 8);
      col = 8'b1 << (k % 8);
      le  = 1'b1;
      #10 le = 1'b0;
      #10 read_bits[k] = dout;
      if (dout !== (dut.offset_v[k] > 0.0)) errors++;
    end
    row = '0;
    col = '0;
    rst = 1'b1;
    hdr_en = 1'b0;
    #10 if (dut.cell_bits !== 'x) $fatal(1, "tb_model_smoke: cells kept their bits with rst high");
    wait (pg === 1'b0);
    $display("pg low at %0.1f ns, vddi %0.3f V", $realtime, dut.vddi);
    $display("read %h, %0d errors", read_bits, errors);
    if (errors != 0 || dut.vddi > 0.31 * vdda) $fatal(1, "tb_model_smoke: %0d bits read wrong", errors);
    $finish;
  end

endmodule

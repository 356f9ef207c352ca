// ============================================================================
// model_wake.sv   One wake and read-out of the model with the sequencer
// ============================================================================

`timescale 1ns / 1ps

module model_wake #(
  parameter        OFFSET_FILE    = "",
  parameter real   NOISE_SIGMA_V  = 0.0,
  parameter int    NOISE_SEED     = 1,
  parameter real   VDD_V          = 1.2,
  parameter real   IBIAS_A        = 1.0e-6,
  parameter real   RAMP_DELAY_NS  = 12.9,
  parameter real   RAMP_RISE_NS   = 15.9,
  parameter real   PG_RISE_PCT    = 94.5,
  parameter real   PG_FALL_PCT    = 31.4,
  parameter real   PG_DELAY_NS    = 5.6,
  parameter real   CHAIN_DELAY_NS = 3.6,
  parameter real   READ_DELAY_NS  = 2.0,
  parameter real   LATCH_DELAY_NS = 0.3,
  parameter real   RESET_NS       = 5.0,
  parameter real   WAKE_NS        = 185.0,
  parameter real   TIMEOUT_NS     = 4000.0
);

  // --------------------------------------------------------------------------
  // Host: 50 MHz clock rising first at 10 ns, reset and one wake
  // --------------------------------------------------------------------------
  real  vdda = VDD_V, vss = 0.0, ibias = IBIAS_A;
  logic clk = 1'b0, rst_n = 1'b1, wake = 1'b0;

  always #10 clk = !clk;

  // rst_n falls just after time 0, so the asynchronous reset sees an edge
  initial begin
    #0.1 rst_n = 1'b0;
    #(RESET_NS - 0.1) rst_n = 1'b1;
    #(WAKE_NS - RESET_NS) wake = 1'b1;
    #100 wake = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Sequencer and analog model
  // --------------------------------------------------------------------------
  logic       hdr_en, rst, le, pg, dout;
  logic [7:0] row, col;
  logic       key, key_valid, busy, fault;

  pufrise_seq seq (.*);

  pufrise_analog #(
    .OFFSET_FILE    (OFFSET_FILE),
    .NOISE_SIGMA_V  (NOISE_SIGMA_V),
    .NOISE_SEED     (NOISE_SEED),
    .RAMP_DELAY_NS  (RAMP_DELAY_NS),
    .RAMP_RISE_NS   (RAMP_RISE_NS),
    .PG_RISE_PCT    (PG_RISE_PCT),
    .PG_FALL_PCT    (PG_FALL_PCT),
    .PG_DELAY_NS    (PG_DELAY_NS),
    .CHAIN_DELAY_NS (CHAIN_DELAY_NS),
    .READ_DELAY_NS  (READ_DELAY_NS),
    .LATCH_DELAY_NS (LATCH_DELAY_NS)
  ) analog (.*);

  // --------------------------------------------------------------------------
  // Key capture
  // --------------------------------------------------------------------------
  // Each key bit is taken mid-way through its key_valid clock, as the
  // macro bench takes it.
  logic [63:0] key_bits, cell_bits;
  int          count = 0;
  realtime     first_valid = 0.0;

  always @(posedge key_valid)
    if (count == 0) first_valid = $realtime;

  always @(negedge clk)
    if (key_valid === 1'b1 && count < 64) begin
      if (key === 1'bx || key === 1'bz) $fatal(1, "model_wake: key bit %0d is unknown", count);
      key_bits[count] = key;
      if (count == 0) cell_bits = analog.cell_bits;
      count++;
    end

  initial begin
    wait (count == 64);
    #1;
    $write("key = ");
    for (int k = 0; k < 64; k++) $write("%b", key_bits[k]);
    $write("\ncells = ");
    for (int k = 0; k < 64; k++) $write("%b", cell_bits[k]);
    $display("\nfirst_bit_ns = %0.3f", first_valid - WAKE_NS);
    $display("fault = %b", fault);
    $finish;
  end

  initial begin
    #(TIMEOUT_NS);
    $fatal(1, "model_wake: %0d key bits after %0.0f ns, fault %b", count, TIMEOUT_NS, fault);
  end

endmodule

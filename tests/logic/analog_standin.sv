// ============================================================================
// analog_standin.sv   Behavioural stand-in for the analog macro
// ============================================================================

`timescale 1ns / 1ps

module analog_standin #(
  parameter real VDD          = 1.2,
  parameter real RAMP_TAU_NS  = 40.0,
  parameter real CLAMP_TAU_NS = 10.0,
  parameter real PG_DELAY_NS  = 5.0,
  parameter real RBL_DELAY_NS = 3.0
) (
  input  logic        hdr_en,
  input  logic        rst,
  input  logic [7:0]  row,
  input  logic [7:0]  col,
  input  logic        le,
  input  logic [63:0] pattern,
  output logic        pg,
  output logic        dout
);

  // --------------------------------------------------------------------------
  // Island rail and power-good
  // --------------------------------------------------------------------------
  real  vddi = 0.0;
  logic pg_level = 1'b0;

  always #1 begin
    if (hdr_en) vddi = vddi + (VDD - vddi) / RAMP_TAU_NS;
    else        vddi = vddi - vddi / CLAMP_TAU_NS;

    if (vddi > 0.9 * VDD)      pg_level = 1'b1;
    else if (vddi < 0.5 * VDD) pg_level = 1'b0;
  end

  assign #(PG_DELAY_NS) pg = pg_level;

  // --------------------------------------------------------------------------
  // Cells
  // --------------------------------------------------------------------------
  // A cell released on a full island holds its pattern bit. One released on a
  // low island, or one that lost its supply, reads inverted so that any read
  // of it fails.
  logic [63:0] cells = '0;
  logic        cells_good = 1'b0;

  always @(negedge rst)
    cells_good = (vddi >= 0.9 * VDD);

  always #1
    if (vddi < 0.3 * VDD) cells_good = 1'b0;

  always_comb
    cells = cells_good ? pattern : ~pattern;

  // --------------------------------------------------------------------------
  // Read bit line and latch
  // --------------------------------------------------------------------------
  // rbl keeps its charge while nothing is selected, and is unknown when two
  // cells drive it.
  logic rbl_target = 1'b0;
  logic rbl;
  logic latch_q = 1'b0;

  function automatic int select_index(input logic [7:0] select);
    int index;
    index = -1;
    for (int i = 0; i < 8; i++)
      if (select[i]) index = (index == -1) ? i : -2;
    return index;
  endfunction

  always @* begin
    int r, c;
    r = select_index(row);
    c = select_index(col);
    if (r >= 0 && c >= 0)
      rbl_target = cells[8 * r + c];
    else if (r != -1 && c != -1)
      rbl_target = 1'bx;
  end

  assign #(RBL_DELAY_NS) rbl = rbl_target;

  always @*
    if (le) latch_q = rbl;

  assign #1 dout = latch_q;

endmodule

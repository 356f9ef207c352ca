// ============================================================================
// pufrise_analog.sv   Real-number model of the pufrise analog blocks
// ============================================================================

`timescale 1ns / 1ps

module pufrise_analog #(
  // cells
  parameter        OFFSET_FILE      = "",
  parameter real   NOISE_SIGMA_V    = 0.4e-3,
  parameter int    NOISE_SEED       = 1,
  parameter real   CELL_MIN_PCT     = 90.0,
  parameter real   CELL_RETAIN_V    = 0.3,

  // header and island
  parameter real   IBIAS_NOMINAL_A  = 1.0e-6,
  parameter real   RAMP_DELAY_NS    = 12.9,
  parameter real   RAMP_RISE_NS     = 15.9,
  parameter real   CLAMP_DELAY_NS   = 5.7,
  parameter real   CLAMP_FALL_NS    = 24.7,

  // power-good
  parameter real   PG_RISE_PCT      = 94.5,
  parameter real   PG_FALL_PCT      = 31.4,
  parameter real   PG_DELAY_NS      = 5.6,

  // reset chain and read path
  parameter real   CHAIN_DELAY_NS   = 3.6,
  parameter real   READ_DELAY_NS    = 2.0,
  parameter real   LATCH_DELAY_NS   = 0.3,

  parameter real   STEP_NS          = 0.1
) (
  input  real        vdda,
  input  real        vss,
  input  real        ibias,
  input  logic       hdr_en,
  input  logic       rst,
  input  logic [7:0] row,
  input  logic [7:0] col,
  input  logic       le,
  output logic       pg,
  output logic       dout
);

  localparam int CELLS = 64;

  // --------------------------------------------------------------------------
  // Offsets
  // --------------------------------------------------------------------------
  real offset_v [CELLS];

  initial begin
    int file, found;
    real value;
    foreach (offset_v[k]) offset_v[k] = 0.0;
    if (OFFSET_FILE != "") begin
      file = $fopen(OFFSET_FILE, "r");
      if (file == 0) $fatal(1, "pufrise_analog: cannot open %s", OFFSET_FILE);
      for (int k = 0; k < CELLS; k++) begin
        found = $fscanf(file, "%f\n", value);
        if (found != 1) $fatal(1, "pufrise_analog: %s holds %0d offsets, not %0d", OFFSET_FILE, k, CELLS);
        offset_v[k] = value;
      end
      found = $fscanf(file, "%f\n", value);
      if (found != -1) $fatal(1, "pufrise_analog: %s holds more than %0d offsets", OFFSET_FILE, CELLS);
      $fclose(file);
    end
  end

  // --------------------------------------------------------------------------
  // Island rail
  // --------------------------------------------------------------------------
  // The mirror pulls the header gate down at a rate set by ibias, so the ramp
  // is timed in bias charge: ramp_ns advances at ibias / IBIAS_NOMINAL_A per
  // nanosecond while the header is enabled. The clamp discharges the island
  // at a near-constant current once its slow enable has risen.
  real vddi = 0.0;
  real ramp_ns = 0.0;
  real off_ns = 0.0;
  real supply_v, header_v;

  always #(STEP_NS) begin
    supply_v = vdda - vss;
    if (hdr_en === 1'b1) begin
      off_ns  = 0.0;
      ramp_ns = ramp_ns + STEP_NS * ((ibias > 0.0) ? ibias / IBIAS_NOMINAL_A : 0.0);
      header_v = vss + supply_v * clip((ramp_ns - RAMP_DELAY_NS) / RAMP_RISE_NS);
      if (header_v > vddi) vddi = header_v;
    end else begin
      ramp_ns = 0.0;
      off_ns  = off_ns + STEP_NS;
      if (off_ns > CLAMP_DELAY_NS) vddi = vddi - supply_v * STEP_NS / CLAMP_FALL_NS;
      if (vddi < vss) vddi = vss;
    end
  end

  function automatic real clip(input real share);
    return (share < 0.0) ? 0.0 : (share > 1.0) ? 1.0 : share;
  endfunction

  function automatic real island_pct();
    return (vdda > vss) ? 100.0 * (vddi - vss) / (vdda - vss) : 0.0;
  endfunction

  // --------------------------------------------------------------------------
  // Power-good
  // --------------------------------------------------------------------------
  logic pg_level = 1'b0;

  always #(STEP_NS)
    if (island_pct() >= PG_RISE_PCT)     pg_level = 1'b1;
    else if (island_pct() <= PG_FALL_PCT) pg_level = 1'b0;

  initial pg = 1'b0;
  always @(pg_level) pg <= #(PG_DELAY_NS) pg_level;

  // --------------------------------------------------------------------------
  // Reset chain
  // --------------------------------------------------------------------------
  logic rstd;

  initial rstd = 1'b1;
  always @(rst) rstd <= #(CHAIN_DELAY_NS) rst;

  // --------------------------------------------------------------------------
  // Cells
  // --------------------------------------------------------------------------
  // Each cell decides at the rstd fall on its offset plus one noise draw. A
  // cell released on an island below CELL_MIN_PCT has no defined bit, and one
  // whose loads come back on (rstd high) or whose island sags below
  // CELL_RETAIN_V forgets.
  logic [CELLS-1:0] cell_bits = 'x;
  real              noise_v [CELLS];
  int               noise_seed = NOISE_SEED;

  always @(negedge rstd)
    if (rstd === 1'b0 && rst === 1'b0 && island_pct() >= CELL_MIN_PCT)
      for (int k = 0; k < CELLS; k++) begin
        noise_v[k]   = NOISE_SIGMA_V * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        cell_bits[k] = (offset_v[k] + noise_v[k] > 0.0);
      end
    else
      cell_bits = 'x;

  always @(posedge rstd) cell_bits = 'x;

  always #(STEP_NS)
    if (vddi - vss < CELL_RETAIN_V) cell_bits = 'x;

  // --------------------------------------------------------------------------
  // Read bit line
  // --------------------------------------------------------------------------
  // rbl keeps its charge while no cell is selected, and is unknown when the
  // selects are not one-hot. Word lines are driven from the island, so a
  // cell reaches its bit line only while the island holds its data.
  logic rbl_drive = 1'bx;
  logic rbl = 1'bx;

  function automatic int selected(input logic [7:0] select);
    int index;
    index = -1;
    for (int i = 0; i < 8; i++)
      if (select[i] === 1'b1) index = (index == -1) ? i : -2;
      else if (select[i] !== 1'b0) index = -2;
    return index;
  endfunction

  always @* begin
    int r, c;
    r = selected(row);
    c = selected(col);
    if (r >= 0 && c >= 0)
      rbl_drive = cell_bits[8 * r + c];
    else if (r == -2 || c == -2)
      rbl_drive = 1'bx;
  end

  always @(rbl_drive) rbl <= #(READ_DELAY_NS) rbl_drive;

  // --------------------------------------------------------------------------
  // Read latch
  // --------------------------------------------------------------------------
  logic latch_q = 1'bx;

  always @*
    if (le === 1'b1) latch_q = rbl;
    else if (le !== 1'b0) latch_q = 1'bx;

  initial dout = 1'bx;
  always @(latch_q) dout <= #(LATCH_DELAY_NS) latch_q;

endmodule

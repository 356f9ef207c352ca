// ============================================================================
// pufrise_seq.sv   Wake, evaluate and read-out sequencer
// ============================================================================

`timescale 1ns / 1ps

module pufrise_seq #(
  parameter int SETTLE_CLOCKS = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       wake,
  input  logic       pg,
  input  logic       dout,
  output logic       hdr_en,
  output logic       rst,
  output logic [7:0] row,
  output logic [7:0] col,
  output logic       le,
  output logic       key,
  output logic       key_valid,
  output logic       busy,
  output logic       fault
);

  // --------------------------------------------------------------------------
  // State encoding
  // --------------------------------------------------------------------------
  // Bit 3 is hdr_en and bit 2 releases rst, so both leave a flop directly.
  // Every transition into or out of SLEEP moves one bit, and every other
  // transition keeps one bit set, so busy (any bit set) cannot glitch.
  localparam logic [3:0] SLEEP  = 4'b0000;
  localparam logic [3:0] RAMP   = 4'b1001;
  localparam logic [3:0] SETTLE = 4'b1010;
  localparam logic [3:0] EVAL   = 4'b1110;
  localparam logic [3:0] READ   = 4'b1111;
  localparam logic [3:0] DOWN   = 4'b0011;
  localparam logic [3:0] FAULT  = 4'b0001;

  localparam int RAMP_CLOCKS = 48;
  localparam int EVAL_CLOCKS = 2;
  localparam int READ_CLOCKS = 66;
  localparam int DOWN_CLOCKS = 8;

  // --------------------------------------------------------------------------
  // Reset synchroniser
  // --------------------------------------------------------------------------
  // rst_n asserts every flop at once and releases them on a clock edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Input synchronisers
  // --------------------------------------------------------------------------
  // wake resets to high, so a wake held across rst_n is no edge until it has
  // been seen low.
  logic wake_meta, wake_sync, wake_low;
  logic pg_meta, pg_sync, pg_low_seen;
  logic wake_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      wake_meta <= 1'b1;
      wake_sync <= 1'b1;
      wake_low  <= 1'b0;
      pg_meta   <= 1'b0;
      pg_sync   <= 1'b0;
    end else begin
      wake_meta <= wake;
      wake_sync <= wake_meta;
      wake_low  <= !wake_sync;
      pg_meta   <= pg;
      pg_sync   <= pg_meta;
    end

  assign wake_edge = wake_sync && wake_low;

  // --------------------------------------------------------------------------
  // State and count
  // --------------------------------------------------------------------------
  (* fsm_encoding = "none" *) logic [3:0] state;
  logic [3:0] state_next;
  logic [6:0] count, count_next;
  logic       pg_ready, timed_out, done;

  // The count starts from zero in every state and only rises, so the first
  // count holding every set bit of n - 1 is n - 1 itself.
  function automatic logic reached(input logic [6:0] value, input int clocks);
    logic [6:0] last;
    last = 7'(clocks - 1);
    return (value & last) == last;
  endfunction

  assign pg_ready  = pg_low_seen && pg_sync;
  assign timed_out = reached(count, RAMP_CLOCKS);

  always_comb begin
    done = 1'b0;
    case (state)
      RAMP:        done = pg_ready || timed_out;
      SETTLE:      done = reached(count, SETTLE_CLOCKS);
      EVAL:        done = reached(count, EVAL_CLOCKS);
      READ:        done = reached(count, READ_CLOCKS);
      DOWN, FAULT: done = reached(count, DOWN_CLOCKS);
      default:     done = 1'b0;
    endcase
  end

  always_comb begin
    state_next = state;
    case (state)
      SLEEP:       if (wake_edge) state_next = RAMP;
      RAMP:        if (pg_ready)  state_next = SETTLE;
                   else if (done) state_next = FAULT;
      SETTLE:      if (done)      state_next = EVAL;
      EVAL:        if (done)      state_next = READ;
      READ:        if (done)      state_next = DOWN;
      DOWN, FAULT: if (done)      state_next = SLEEP;
      default:                    state_next = DOWN;
    endcase
  end

  // The count holds at zero in SLEEP, so the idle clock toggles nothing.
  assign count_next = (done || state == SLEEP) ? 7'd0 : count + 7'd1;

  // rst_n enters DOWN rather than SLEEP, so the island is discharged for the
  // full DOWN time before a wake is taken.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= DOWN;
      count <= 7'd0;
    end else begin
      state <= state_next;
      count <= count_next;
    end

  // pg counts only after it has been seen low in RAMP
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)             pg_low_seen <= 1'b0;
    else if (state != RAMP)   pg_low_seen <= 1'b0;
    else if (!pg_sync)        pg_low_seen <= 1'b1;

  // set on the time-out, cleared by the next accepted wake
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                                      fault <= 1'b0;
    else if (state == RAMP && timed_out && !pg_ready)  fault <= 1'b1;
    else if (state == SLEEP && wake_edge)              fault <= 1'b0;

  // --------------------------------------------------------------------------
  // Island control
  // --------------------------------------------------------------------------
  assign hdr_en = state[3];
  assign rst    = !state[2];
  assign busy   = |state;

  // --------------------------------------------------------------------------
  // Read selects
  // --------------------------------------------------------------------------
  // Bit k = count is cell (row k/8, column k mod 8) for the first 64 clocks
  // of READ. The last two clocks empty the pipeline.
  logic select_on, select_on_next;

  assign select_on      = (state == READ) && !count[6];
  assign select_on_next = (state == EVAL && done) || (select_on && count[5:0] != 6'd63);

  assign row = select_on ? 8'b1 << count[5:3] : 8'b0;
  assign col = select_on ? 8'b1 << count[2:0] : 8'b0;

  // --------------------------------------------------------------------------
  // Latch enable
  // --------------------------------------------------------------------------
  // le is gated like a clock: the enable is held by a latch that is open only
  // while clk is low, so le is exactly the high phase of clk in a read clock.
  // rst_n clears le at the gate and not through the latch, because a reset
  // released on a rising edge would otherwise move the latch's gate while clk
  // is high. The enable is low in reset, since state and count are.
  logic le_enable;

  always_latch
    if (!clk) le_enable = select_on_next;

  assign le = clk && le_enable && rst_n;

  // --------------------------------------------------------------------------
  // Key pipeline
  // --------------------------------------------------------------------------
  // dout is sampled on the edge after its le closed, and appears on key one
  // clock later.
  logic sample, sample_valid;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sample       <= 1'b0;
      sample_valid <= 1'b0;
      key          <= 1'b0;
      key_valid    <= 1'b0;
    end else begin
      sample       <= dout;
      sample_valid <= select_on;
      key          <= sample && sample_valid;
      key_valid    <= sample_valid;
    end

endmodule

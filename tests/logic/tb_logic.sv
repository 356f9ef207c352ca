// ============================================================================
// tb_logic.sv   Sequencer around the real-number model
// ============================================================================

`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter, so the offset
// file is a macro (iverilog -DOFFSET_FILE=...).
`ifndef OFFSET_FILE
`define OFFSET_FILE "tests/cases/logic_offsets.txt"
`endif

module tb_logic;

  localparam int  SETTLE_CLOCKS = 4;
  localparam int  RAMP_CLOCKS   = 48;
  localparam int  EVAL_CLOCKS   = 2;
  localparam int  DOWN_CLOCKS   = 8;
  localparam real PERIOD        = 20.0;
  localparam real VDD           = 1.2;
  localparam real IBIAS         = 1.0e-6;
  localparam real WAKE_LIMIT_NS = 1000.0;

  logic       clk   = 1'b0;
  logic       rst_n;
  logic       wake  = 1'b0;
  logic       pg, dout;
  logic       hdr_en, rst, le, key, key_valid, busy, fault;
  logic [7:0] row, col;
  real        vdda  = VDD;
  real        vss   = 0.0;
  real        ibias = IBIAS;

  int failures    = 0;
  int checks      = 0;
  int unknowns    = 0;
  int cycles      = 0;
  int interrupted = 0;

  always #(PERIOD / 2) clk = !clk;

  pufrise_seq #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (
    .clk, .rst_n, .wake, .pg, .dout,
    .hdr_en, .rst, .row, .col, .le, .key, .key_valid, .busy, .fault
  );

  // The offsets of the test input were drawn for 0.2 mV of cell noise, so
  // the bench sets it and does not follow the model's default.
  pufrise_analog #(.OFFSET_FILE(`OFFSET_FILE), .NOISE_SIGMA_V(0.2e-3)) analog (
    .vdda, .vss, .ibias, .hdr_en, .rst, .row, .col, .le, .pg, .dout
  );

  // ==========================================================================
  // Checks, unknown outputs and host stimulus
  // ==========================================================================
  `include "host_tasks.svh"

  function automatic real island_pct();
    return 100.0 * (analog.vddi - vss) / (vdda - vss);
  endfunction

  // ==========================================================================
  // Monitors
  // ==========================================================================
  // le only in the high phase of clk
  int le_errors = 0;
  always @(posedge le) if (!clk) le_errors++;
  always @(negedge clk) #0.1 if (le) le_errors++;

  // Island rules at every clock: cells stay in reset while the header is off,
  // selects are one-hot or off, and no cell is selected while in reset.
  int island_errors = 0;
  always @(posedge clk) begin
    #1;
    if (hdr_en === 1'b0 && rst !== 1'b1) island_errors++;
    if (!$onehot0(row) || !$onehot0(col)) island_errors++;
    if (rst === 1'b1 && (row !== 8'h00 || col !== 8'h00)) island_errors++;
  end

  // Clock edges since pg was seen rising with the header on. The first edge
  // after the rise is edge 1, so the synchronisers and SETTLE put the
  // release of rst on edge SETTLE_CLOCKS + 3.
  logic pg_low_seen  = 1'b0;
  logic pg_rise_seen = 1'b0;
  int   pg_edges     = 0;

  always @(posedge hdr_en) begin
    pg_low_seen  = 1'b0;
    pg_rise_seen = 1'b0;
    pg_edges     = 0;
  end
  always @(posedge clk) begin
    if (hdr_en && !pg) pg_low_seen = 1'b1;
    if (pg_rise_seen) pg_edges++;
  end
  always @(posedge pg) if (hdr_en && pg_low_seen) pg_rise_seen = 1'b1;

  // every release of rst
  int releases = 0;
  always @(negedge rst) begin
    releases++;
    check(pg_rise_seen, "rst released without pg seen low then high");
    check(pg_edges == SETTLE_CLOCKS + 3,
          $sformatf("rst released on clock %0d after pg, not %0d", pg_edges, SETTLE_CLOCKS + 3));
    check(hdr_en === 1'b1 && island_pct() >= 90.0,
          $sformatf("rst released with the island at %.1f%% of vdda", island_pct()));
  end

  // every decision of the cells
  always @(negedge analog.rstd) begin
    #0.01;
    check(!$isunknown(analog.cell_bits), "cells undecided after rstd fell");
  end

  // ==========================================================================
  // Wake time
  // ==========================================================================
  // Rising edges from the rise of wake: the first edge that samples it is 1,
  // the header turns on at edge 3, and the first key bit comes
  // EVAL_CLOCKS + 2 edges after the release of rst.
  realtime wake_time = 0;
  int      wake_edges = 0;
  int      header_edge = 0, release_edge = 0, first_bit_edge = 0;
  realtime first_bit_ns = 0;
  int      wake_clocks = 0;
  realtime wake_ns = 0;

  always @(posedge wake) if (!busy) begin
    wake_time      = $realtime;
    wake_edges     = 0;
    header_edge    = 0;
    release_edge   = 0;
    first_bit_edge = 0;
  end

  always @(posedge clk) begin
    wake_edges++;
    #0.5;
    if (hdr_en && header_edge == 0) header_edge = wake_edges;
    if (!rst && release_edge == 0) release_edge = wake_edges;
    if (key_valid && first_bit_edge == 0) begin
      first_bit_edge = wake_edges;
      first_bit_ns   = $realtime - 0.5 - wake_time;
    end
  end

  // ==========================================================================
  // One whole cycle
  // ==========================================================================
  // Called once busy is high. Checks the wake time, every select, le and key
  // bit against the model's cells, and the discharge.
  logic [63:0] last_key;

  task automatic watch_cycle(input string name);
    int          n, k, waited, sequence_errors, valid_count;
    logic        released;
    logic [63:0] expected;

    cycles++;
    check(hdr_en === 1'b1 && busy === 1'b1 && fault === 1'b0,
          {name, ": header on and fault clear at the start"});
    check(header_edge == 3, $sformatf("%s: header on at edge %0d after wake, not 3", name, header_edge));

    released = 1'b0;
    for (waited = 0; waited < RAMP_CLOCKS + SETTLE_CLOCKS + 4; waited++) begin
      @(posedge clk);
      #0.5;
      if (!rst) begin
        released = 1'b1;
        break;
      end
    end
    check(released, {name, ": rst released"});
    if (!released) return;

    // n counts rising edges from the one that released rst
    sequence_errors = 0;
    valid_count = 0;
    expected = 'x;
    for (n = 0; n < 68; n++) begin
      if (n > 0) begin
        @(posedge clk);
        #0.5;
      end
      if (rst !== 1'b0 || hdr_en !== 1'b1) sequence_errors++;

      if (n == EVAL_CLOCKS) begin
        expected = analog.cell_bits;
        check(!$isunknown(expected), {name, ": cells decided when the read starts"});
      end

      if (n >= EVAL_CLOCKS && n < EVAL_CLOCKS + 64) begin
        k = n - EVAL_CLOCKS;
        if (row !== 8'b1 << (k / 8) || col !== 8'b1 << (k % 8) || le !== 1'b1)
          sequence_errors++;
      end else if (row !== 8'h00 || col !== 8'h00 || le !== 1'b0) begin
        sequence_errors++;
      end

      if (n >= EVAL_CLOCKS + 2) begin
        k = n - EVAL_CLOCKS - 2;
        if (key_valid === 1'b1) valid_count++;
        last_key[k] = key;
        check(key_valid === 1'b1 && key === expected[k] && key === analog.cell_bits[k],
              $sformatf("%s: key bit %0d (cell %0d, %0d)", name, k, k / 8, k % 8));
      end else if (key_valid !== 1'b0) begin
        sequence_errors++;
      end
    end

    // le closes on the falling edge after each select change
    @(negedge clk);
    #0.5;
    if (le !== 1'b0) sequence_errors++;

    check(sequence_errors == 0,
          $sformatf("%s: select, le and rst sequence (%0d errors)", name, sequence_errors));
    check(valid_count == 64, $sformatf("%s: %0d key_valid clocks", name, valid_count));

    // wake time
    check(first_bit_edge == release_edge + EVAL_CLOCKS + 2,
          $sformatf("%s: first key bit %0d edges after the release, not %0d",
                    name, first_bit_edge - release_edge, EVAL_CLOCKS + 2));
    check(first_bit_ns > 0 && first_bit_ns <= WAKE_LIMIT_NS,
          $sformatf("%s: wake to first key bit %.1f ns", name, first_bit_ns));
    if (wake_clocks == 0) begin
      wake_clocks = first_bit_edge;
      wake_ns     = first_bit_ns;
    end

    // discharge: DOWN_CLOCKS with header off and busy high, then SLEEP
    @(posedge clk);
    #0.5;
    check(rst === 1'b1 && hdr_en === 1'b0 && key_valid === 1'b0,
          {name, ": rst high and header off after key 63"});
    for (n = 1; n < DOWN_CLOCKS; n++) begin
      @(posedge clk);
      #0.5;
      if (!sleep_levels() || busy !== 1'b1) sequence_errors++;
    end
    @(posedge clk);
    #0.5;
    check(sequence_errors == 0 && busy === 1'b0 && fault === 1'b0,
          {name, ": busy through the discharge, then low"});
    check(pg === 1'b0, {name, ": pg low once the island is discharged"});
  endtask

  // one wake pulse and the whole cycle that it must start
  task automatic wake_cycle(input real phase, input real width, input string name);
    logic started;
    fork
      pulse_wake(phase, width);
      begin
        wait_busy(6, started);
        check(started, {name, ": wake starts a cycle"});
        if (started) watch_cycle(name);
      end
    join
  endtask

  // ==========================================================================
  // Time-out to FAULT
  // ==========================================================================
  task automatic watch_fault(input string name);
    int   n, header_clocks, valid_clocks;
    logic released;

    header_clocks = 0;
    valid_clocks = 0;
    released = 1'b0;
    for (n = 0; n < RAMP_CLOCKS + 4; n++) begin
      #0.5;
      if (hdr_en) header_clocks++;
      if (!rst) released = 1'b1;
      if (key_valid) valid_clocks++;
      if (!hdr_en && n > 0) break;
      @(posedge clk);
    end
    check(header_clocks == RAMP_CLOCKS,
          $sformatf("%s: header on for %0d clocks before the time-out", name, header_clocks));
    check(!released && valid_clocks == 0 && fault === 1'b1 && busy === 1'b1 && sleep_levels(),
          {name, ": FAULT entered with rst held and no key"});
    clocks(DOWN_CLOCKS - 1);
    #0.5;
    check(busy === 1'b1, {name, ": busy through the FAULT discharge"});
    clocks(1);
    #0.5;
    check(busy === 1'b0 && fault === 1'b1, {name, ": SLEEP with fault kept"});
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================
  logic started;
  int   started_count;
  int   strong_cells, strong_agree;
  real  phases [4] = '{0.5, 5.5, 10.5, 15.5};

  initial begin
    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    rst_n = 1'b0;
    #1;
    check(sleep_levels() && busy === 1'b1, "reset: SLEEP levels at once, busy high");
    clocks(3);
    #3 rst_n = 1'b1;
    clocks(DOWN_CLOCKS);
    #1;
    check(busy === 1'b1, "reset: busy held through the discharge");
    clocks(4);
    #1;
    check(busy === 1'b0 && sleep_levels() && fault === 1'b0, "reset: SLEEP after the discharge");

    // ------------------------------------------------------------------------
    // Key against the cells
    // ------------------------------------------------------------------------
    wake_cycle(3.0, 2 * PERIOD, "first wake");
    expect_idle(10, "first wake: no second cycle");

    // Cells far from zero must read as their offset's sign, which shows that
    // the offsets were read.
    strong_cells = 0;
    strong_agree = 0;
    for (int k = 0; k < 64; k++)
      if (analog.offset_v[k] > 6 * analog.NOISE_SIGMA_V || analog.offset_v[k] < -6 * analog.NOISE_SIGMA_V) begin
        strong_cells++;
        if (last_key[k] === (analog.offset_v[k] > 0.0)) strong_agree++;
      end
    check(strong_cells >= 32 && strong_agree == strong_cells,
          $sformatf("offsets: %0d of %0d cells far from zero read as their sign", strong_agree, strong_cells));

    wake_cycle(13.0, 3 * PERIOD, "wake at 13 ns");
    expect_idle(3, "wake at 13 ns: no second cycle");

    // ------------------------------------------------------------------------
    // Second wake straight after busy falls
    // ------------------------------------------------------------------------
    // The first wake is timed so that busy falls while the host watches, and
    // the second rises 1 ns after the edge on which busy fell.
    wake_cycle(3.0, 2 * PERIOD, "before the prompt wake");
    fork
      begin
        #1 wake = 1'b1;
        #(2 * PERIOD) wake = 1'b0;
      end
      begin
        wait_busy(6, started);
        check(started, "prompt wake: starts a cycle");
        if (started) watch_cycle("prompt wake");
      end
    join
    expect_idle(3, "prompt wake: no second cycle");

    // A wake that rises while busy is ignored, even when it is still high
    // after busy falls.
    fork
      wake_cycle(3.0, 2 * PERIOD, "before the early wake");
      begin
        wait (key_valid === 1'b1);
        clocks(64 + DOWN_CLOCKS - 4);
        #3 wake = 1'b1;
        clocks(8);
        #3 wake = 1'b0;
      end
    join
    expect_idle(12, "early wake: ignored while busy");

    // ------------------------------------------------------------------------
    // DR-3: rst_n pulse in READ, then a wake
    // ------------------------------------------------------------------------
    pulse_wake(3.0, 2 * PERIOD);
    wait (key_valid === 1'b1);
    clocks(20);
    #5 rst_n = 1'b0;
    interrupted++;
    #0.5;
    check(sleep_levels() && busy === 1'b1, "DR-3: rst_n forces SLEEP levels at once, busy high");
    @(posedge clk);
    #5 rst_n = 1'b1;

    // this wake comes while busy and must be ignored
    pulse_wake(3.0, 2 * PERIOD);
    clocks(DOWN_CLOCKS - 2);
    #1;
    check(busy === 1'b1 && sleep_levels(), "DR-3: busy and island off through the discharge");
    repeat (8) begin
      @(posedge clk);
      #1;
      if (!busy) break;
    end
    check(busy === 1'b0, "DR-3: busy falls after the discharge");
    check(pg === 1'b0, "DR-3: island discharged when busy falls");
    expect_idle(10, "DR-3: wake during the discharge ignored");
    wake_cycle(3.0, 2 * PERIOD, "DR-3 after reset");

    // ------------------------------------------------------------------------
    // DR-10: short wake pulses at four clock phases
    // ------------------------------------------------------------------------
    started_count = 0;
    foreach (phases[i]) begin
      expect_idle(3, "DR-10: idle before the short pulse");
      fork
        pulse_wake(phases[i], 0.6 * PERIOD);
        begin
          wait_busy(6, started);
          if (started) begin
            started_count++;
            watch_cycle($sformatf("DR-10 short pulse at %.1f ns", phases[i]));
          end else begin
            check(hdr_en === 1'b0 && rst === 1'b1, "DR-10: short pulse starts nothing or a whole cycle");
          end
        end
      join
      expect_idle(10, "DR-10: at most one cycle per short pulse");
    end
    $display("short pulses that started a cycle: %0d of 4", started_count);

    // two-clock pulses always start exactly one cycle
    foreach (phases[i]) begin
      wake_cycle(phases[i], 2 * PERIOD, $sformatf("DR-10 2-clock pulse at %.1f ns", phases[i]));
      expect_idle(10, "DR-10: exactly one cycle per 2-clock pulse");
    end

    // wake held across rst_n starts nothing until seen low
    @(posedge clk);
    #5 rst_n = 1'b0;
    #5 wake = 1'b1;
    clocks(2);
    #5 rst_n = 1'b1;
    repeat (DOWN_CLOCKS + 4) @(posedge clk);
    expect_idle(30, "DR-10: wake held across rst_n starts nothing");
    #3 wake = 1'b0;
    clocks(3);
    wake_cycle(3.0, 2 * PERIOD, "DR-10 after held wake");

    // ------------------------------------------------------------------------
    // Fault path: no bias, so pg never rises
    // ------------------------------------------------------------------------
    ibias = 0.0;
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "no bias: wake starts a cycle");
        if (started) watch_fault("no bias");
      end
    join
    check(pg === 1'b0 && island_pct() < 5.0, "no bias: island never ramped");
    expect_idle(5, "no bias: stays asleep");
    check(fault === 1'b1, "no bias: fault held in SLEEP");

    // pg already high when the header turns on is no power-good, as after an
    // island that was not discharged
    ibias = IBIAS;
    force pg = 1'b1;
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "pg stuck high: wake starts a cycle");
        if (started) watch_fault("pg stuck high");
      end
    join
    release pg;
    clocks(5);

    // the next wake with the bias back clears fault and runs a whole cycle
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started && fault === 1'b0, "bias restored: next wake clears fault");
        if (started) watch_cycle("after FAULT");
      end
    join

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    check(le_errors == 0, $sformatf("le high outside the high phase of clk (%0d)", le_errors));
    check(island_errors == 0, $sformatf("island rules broken on %0d clocks", island_errors));
    check(releases == cycles + interrupted,
          $sformatf("%0d releases of rst for %0d cycles and %0d interrupted", releases, cycles, interrupted));
    check(unknowns == 0, $sformatf("unknown outputs after reset (%0d)", unknowns));

    $display("cycles = %0d", cycles);
    $display("wake_clocks = %0d", wake_clocks);
    $display("wake_ns = %.1f", wake_ns);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // watchdog
  initial begin
    #2ms;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $fatal(1, "sequencer bench hung");
  end

endmodule

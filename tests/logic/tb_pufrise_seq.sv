// ============================================================================
// tb_pufrise_seq.sv   Directed self-checking test of the sequencer
// ============================================================================

`timescale 1ns / 1ps

module tb_pufrise_seq;

  localparam int  SETTLE_CLOCKS = 4;
  localparam int  RAMP_CLOCKS   = 48;
  localparam int  DOWN_CLOCKS   = 8;
  localparam real PERIOD        = 20.0;

  logic        clk   = 1'b0;
  logic        rst_n;
  logic        wake  = 1'b0;
  logic        pg, dout;
  logic        hdr_en, rst, le, key, key_valid, busy, fault;
  logic [7:0]  row, col;
  logic [63:0] pattern = 64'hA5C3_0F96_3C5A_E718;

  int failures = 0;
  int checks   = 0;
  int unknowns = 0;
  int cycles   = 0;

  always #(PERIOD / 2) clk = !clk;

  pufrise_seq #(.SETTLE_CLOCKS(SETTLE_CLOCKS)) dut (
    .clk, .rst_n, .wake, .pg, .dout,
    .hdr_en, .rst, .row, .col, .le, .key, .key_valid, .busy, .fault
  );

  analog_standin analog (
    .hdr_en, .rst, .row, .col, .le, .pattern, .pg, .dout
  );

  // ==========================================================================
  // Checks, unknown outputs and host stimulus
  // ==========================================================================
  `include "host_tasks.svh"

  // ==========================================================================
  // Monitors
  // ==========================================================================
  // le may only be high while clk is high
  int le_errors = 0;
  always @(posedge le) if (!clk) le_errors++;
  always @(negedge clk) #0.1 if (le) le_errors++;

  // pg seen low, then high, after the header was enabled
  logic pg_low_seen = 1'b0;
  logic pg_rise_seen = 1'b0;
  realtime pg_rise_time = 0;

  always @(posedge hdr_en) begin
    pg_low_seen  = 1'b0;
    pg_rise_seen = 1'b0;
  end
  always @(posedge clk) if (hdr_en && !pg) pg_low_seen = 1'b1;
  always @(posedge pg) if (hdr_en && pg_low_seen) begin
    pg_rise_seen = 1'b1;
    pg_rise_time = $realtime;
  end

  // Every release of rst must follow a good pg by the two synchroniser clocks
  // and the settle time. pg never moves on a clock edge here, so the margin is
  // strictly greater.
  always @(negedge rst) begin
    check(pg_rise_seen, "rst released without pg seen low then high");
    check($realtime - pg_rise_time > (SETTLE_CLOCKS + 2) * PERIOD,
          "rst released before pg was synchronised and settled");
  end

  // ==========================================================================
  // One whole cycle
  // ==========================================================================
  // Called once busy is high. Checks the ramp, the release, every select, le
  // and key bit against the pattern, and the discharge.
  task automatic watch_cycle(input logic [63:0] expected, input string name);
    int   n, k, waited, sequence_errors, valid_count;
    logic released;

    cycles++;
    check(hdr_en === 1'b1 && busy === 1'b1 && fault === 1'b0,
          {name, ": header on and fault clear at the start"});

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
    for (n = 0; n < 68; n++) begin
      if (n > 0) begin
        @(posedge clk);
        #0.5;
      end
      if (rst !== 1'b0 || hdr_en !== 1'b1) sequence_errors++;

      if (n >= 2 && n < 66) begin
        k = n - 2;
        if (row !== 8'b1 << (k / 8) || col !== 8'b1 << (k % 8) || le !== 1'b1)
          sequence_errors++;
      end else if (row !== 8'h00 || col !== 8'h00 || le !== 1'b0) begin
        sequence_errors++;
      end

      if (n >= 4) begin
        k = n - 4;
        if (key_valid === 1'b1) valid_count++;
        check(key_valid === 1'b1 && key === expected[k],
              $sformatf("%s: key bit %0d", name, k));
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
  endtask

  // ==========================================================================
  // Time-out to FAULT
  // ==========================================================================
  task automatic watch_fault(input string name);
    int   n, header_clocks;
    logic released;

    header_clocks = 0;
    released = 1'b0;
    for (n = 0; n < RAMP_CLOCKS + 4; n++) begin
      #0.5;
      if (hdr_en) header_clocks++;
      if (!rst) released = 1'b1;
      if (!hdr_en && n > 0) break;
      @(posedge clk);
    end
    check(header_clocks == RAMP_CLOCKS,
          $sformatf("%s: header on for %0d clocks before the time-out", name, header_clocks));
    check(!released && fault === 1'b1 && busy === 1'b1 && sleep_levels(),
          {name, ": FAULT entered with rst held"});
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
    // Read order (two patterns)
    // ------------------------------------------------------------------------
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "read order: wake starts a cycle");
        if (started) watch_cycle(pattern, "read order A");
      end
    join
    expect_idle(10, "read order A: no second cycle");

    pattern = 64'h6D3B_91E4_27C8_5AF0;
    fork
      pulse_wake(7.0, 3 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "read order: second wake starts a cycle");
        if (started) watch_cycle(pattern, "read order B");
      end
    join
    expect_idle(10, "read order B: no second cycle");

    // ------------------------------------------------------------------------
    // DR-3: rst_n pulse in READ, then a wake
    // ------------------------------------------------------------------------
    pattern = 64'hF0E1_D2C3_B4A5_9687;
    pulse_wake(3.0, 2 * PERIOD);
    wait (key_valid === 1'b1);
    clocks(20);
    #5 rst_n = 1'b0;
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
    expect_idle(10, "DR-3: wake during the discharge ignored");

    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "DR-3: wake after the discharge starts a cycle");
        if (started) watch_cycle(pattern, "DR-3 after reset");
      end
    join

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
            watch_cycle(pattern, $sformatf("DR-10 short pulse at %.1f ns", phases[i]));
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
      fork
        pulse_wake(phases[i], 2 * PERIOD);
        begin
          wait_busy(6, started);
          check(started, $sformatf("DR-10: 2-clock pulse at %.1f ns starts a cycle", phases[i]));
          if (started) watch_cycle(pattern, $sformatf("DR-10 2-clock pulse at %.1f ns", phases[i]));
        end
      join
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
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "DR-10: wake seen low, then a new edge starts a cycle");
        if (started) watch_cycle(pattern, "DR-10 after held wake");
      end
    join

    // ------------------------------------------------------------------------
    // Time-out to FAULT
    // ------------------------------------------------------------------------
    force pg = 1'b0;
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started, "time-out: wake starts a cycle");
        if (started) watch_fault("time-out, pg never high");
      end
    join
    release pg;
    expect_idle(5, "time-out: stays asleep");
    check(fault === 1'b1, "time-out: fault held in SLEEP");

    // pg already high when the header turns on is no power-good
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

    // the next wake clears fault and runs a whole cycle
    pattern = ~pattern;
    fork
      pulse_wake(3.0, 2 * PERIOD);
      begin
        wait_busy(6, started);
        check(started && fault === 1'b0, "time-out: next wake clears fault");
        if (started) watch_cycle(pattern, "after FAULT");
      end
    join

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------
    check(le_errors == 0, $sformatf("le high outside the high phase of clk (%0d)", le_errors));
    check(unknowns == 0, $sformatf("unknown outputs after reset (%0d)", unknowns));

    $display("cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    if (failures != 0 || unknowns != 0) $fatal(1, "sequencer test failed");
    $finish;
  end

  // watchdog
  initial begin
    #2ms;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures + 1);
    $display("checks = %0d", checks);
    $fatal(1, "sequencer test hung");
  end

endmodule

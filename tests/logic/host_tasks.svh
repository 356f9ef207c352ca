// ============================================================================
// host_tasks.svh   Checks and host stimulus shared by the sequencer benches
// ============================================================================
// Included inside a bench module that declares clk, wake, the sequencer's
// outputs and the counters failures, checks and unknowns.

task automatic check(input logic ok, input string what);
  checks++;
  if (ok !== 1'b1) begin
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  end
endtask

function automatic logic sleep_levels();
  return hdr_en === 1'b0 && rst === 1'b1 && row === 8'h00 && col === 8'h00 && le === 1'b0;
endfunction

// unknown outputs, from the first reset on
logic outputs_known;
assign outputs_known = !$isunknown({hdr_en, rst, row, col, le, key, key_valid, busy, fault});

always @(clk) begin
  #1;
  if (!outputs_known) begin
    if (unknowns < 5) $display("FAIL at %0t ps: unknown output", $time);
    unknowns++;
  end
end

// stimulus
task automatic clocks(input int n);
  repeat (n) @(posedge clk);
endtask

// wake pulse starting phase ns after a rising edge of clk
task automatic pulse_wake(input real phase, input real width);
  @(posedge clk);
  #(phase) wake = 1'b1;
  #(width) wake = 1'b0;
endtask

// wait up to n clocks for busy, true when it came
task automatic wait_busy(input int n, output logic seen);
  seen = 1'b0;
  repeat (n) begin
    @(posedge clk);
    #1;
    if (busy) begin
      seen = 1'b1;
      break;
    end
  end
endtask

// busy and hdr_en stay low for n clocks
task automatic expect_idle(input int n, input string what);
  logic quiet;
  quiet = 1'b1;
  repeat (n) begin
    @(posedge clk);
    #1;
    if (busy || hdr_en) quiet = 1'b0;
  end
  check(quiet, what);
endtask

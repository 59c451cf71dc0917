// ============================================================================
// checks.svh              check counting and watchdog of the logic benches
// ============================================================================

// Included inside a bench module that has clk and the parameter WATCHDOG.

  int checks = 0;
  int failed = 0;
  int clocks = 0;

  // A bench that hangs ends without its closing line, which the script
  // reports as a run that stopped early.
  always @(posedge clk) begin
    clocks++;
    if (clocks > WATCHDOG) $fatal(1, "watchdog: %0d clocks", WATCHDOG);
  end

  task automatic check(input string name, input logic pass, input string detail);
    checks++;
    if (pass === 1'b1) begin
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

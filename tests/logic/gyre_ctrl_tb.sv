// ============================================================================
// gyre_ctrl_tb.sv         directed checks of the array code controller
// ============================================================================

`timescale 1ns / 1ps

module gyre_ctrl_tb;

  localparam real PERIOD   = 1000.0;
  localparam int  WATCHDOG = 2000;

  logic        clk = 1'b0;
  logic        por_n;
  logic        en;
  logic        test;
  logic        more;
  logic        allow;
  logic [5:0]  code_in;
  wire  [62:0] therm;
  wire         assist_en;
  wire  [5:0]  code_out;

  int code   = 0;

  gyre_ctrl dut (
    .clk       (clk),
    .por_n     (por_n),
    .en        (en),
    .test      (test),
    .more      (more),
    .allow     (allow),
    .code_in   (code_in),
    .therm     (therm),
    .assist_en (assist_en),
    .code_out  (code_out)
  );

  always #(PERIOD / 2) clk = !clk;

  `include "checks.svh"

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  function automatic logic [62:0] therm_of(input int value);
    return (63'd1 << value) - 63'd1;
  endfunction

  task automatic check_code(input string name, input int expected);
    check(name, therm === therm_of(expected),
          $sformatf("therm %h, expected code %0d", therm, expected));
  endtask

  task automatic check_out(input string name, input int expected);
    check(name, code_out === expected[5:0],
          $sformatf("code_out %0d, expected %0d", code_out, expected));
  endtask

  // The comparator decides at the falling edge and the controller takes the
  // decision at the next rising edge. allow is sampled at the same falling
  // edge, and this bench moves it only away from the edges.
  task automatic step(input logic request);
    logic held;
    @(negedge clk) begin
      more = request;
      held = !allow;
    end
    @(posedge clk) #1;
    if (held && code > 0) code = (code - 1) / 2;
    else if (request)     code = (code < 63) ? code + 1 : 63;
    else                  code = (code > 0)  ? code - 1 : 0;
  endtask

  task automatic climb(input int steps);
    repeat (steps) step(1'b1);
  endtask

  task automatic descend(input int steps);
    repeat (steps) step(1'b0);
  endtask

  // en low, then high with the given test level, a quarter period after a
  // rising edge; returns once the reset synchroniser has released the loop.
  task automatic restart(input logic mode);
    @(posedge clk) #(PERIOD / 4) en = 1'b0;
    repeat (2) @(posedge clk);
    test = mode;
    #(PERIOD / 4) en = 1'b1;
    repeat (2) @(posedge clk);
    #1 code = 0;
  endtask

  // --------------------------------------------------------------------------
  // One-unit dither
  // --------------------------------------------------------------------------

  task automatic one_unit_dither;
    logic moved;

    restart(1'b0);
    climb(20);
    check_code("dither_up.climb", 20);
    check_out("dither_up.climb_leaves_code_out", 0);

    step(1'b0);
    check_out("dither_up.one_reversal_holds", 0);
    step(1'b1);
    check_out("dither_up.lower_code_after_two_reversals", 19);
    moved = 1'b0;
    for (int clock = 0; clock < 16; clock++) begin
      step(clock % 2 == 1);
      if (code_out !== 6'd19) moved = 1'b1;
    end
    check_code("dither_up.code_dithers", 20);
    check("dither_up.code_out_holds", !moved && code_out === 6'd19,
          $sformatf("code_out %0d, moved %b", code_out, moved));

    // second reversal downward, so the lower code is the next one
    restart(1'b0);
    climb(30);
    descend(5);
    step(1'b1);
    check_out("dither_down.one_reversal_holds", 0);
    step(1'b0);
    check_out("dither_down.lower_code_after_two_reversals", 25);
    repeat (5) begin
      step(1'b1);
      step(1'b0);
    end
    check_code("dither_down.code_dithers", 25);
    check_out("dither_down.code_out_holds", 25);
  endtask

  // --------------------------------------------------------------------------
  // Four-clock dither over three codes
  // --------------------------------------------------------------------------

  // Runs the dither for the given clocks and reports whether code_out left
  // the expected code.
  task automatic dither_holds(input int clocks, input int phase, input int expected,
                              output logic moved);
    logic pattern [4] = '{1'b1, 1'b1, 1'b0, 1'b0};
    moved = 1'b0;
    for (int clock = 0; clock < clocks; clock++) begin
      step(pattern[(clock + phase) % 4]);
      if (code_out !== expected[5:0]) moved = 1'b1;
    end
  endtask

  task automatic three_code_dither;
    logic pattern [4] = '{1'b1, 1'b1, 1'b0, 1'b0};
    logic mixed [8]   = '{1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
    logic moved;
    int   changes;
    logic [5:0] previous;

    // The climb ends at 12, so the seventh clock of the dither is the eighth
    // within 12 to 14.
    restart(1'b0);
    climb(12);
    for (int clock = 0; clock < 6; clock++) step(pattern[clock % 4]);
    check_out("three_code_up.none_after_seven_clocks", 0);
    step(pattern[2]);
    check_code("three_code_up.code_above_lowest", 13);
    check_out("three_code_up.lowest_after_eight_clocks", 12);
    dither_holds(16, 3, 12, moved);
    check("three_code_up.code_out_holds", !moved, "code_out moved during the dither");

    // entered from above, ending on the highest code
    restart(1'b0);
    climb(20);
    descend(4);
    for (int clock = 0; clock < 12; clock++) step(pattern[(clock + 2) % 4]);
    check_code("three_code_down.code_at_highest", 16);
    check_out("three_code_down.lowest_within_twelve_clocks", 14);

    // 9, 10, 11, 10 after a one-unit dither at 11 and 12 has loaded 11,
    // which lies inside the span but is not its lowest code
    restart(1'b0);
    climb(12);
    step(1'b0);
    step(1'b1);
    check_out("span_9_to_11.loaded_11_first", 11);
    descend(3);
    dither_holds(8, 0, 9, moved);
    check_code("span_9_to_11.code_dithers", 9);
    check_out("span_9_to_11.lowest_code", 9);
    dither_holds(24, 0, 9, moved);
    check("span_9_to_11.code_out_holds", !moved && code_out === 6'd9,
          $sformatf("code_out %0d, moved %b", code_out, moved));

    // 10, 11, 12, 11 after a one-unit dither at 12 and 13 has loaded 12
    restart(1'b0);
    climb(13);
    step(1'b0);
    step(1'b1);
    check_out("span_10_to_12.loaded_12_first", 12);
    descend(3);
    dither_holds(8, 0, 10, moved);
    check_out("span_10_to_12.lowest_code", 10);
    dither_holds(24, 0, 10, moved);
    check("span_10_to_12.code_out_holds", !moved && code_out === 6'd10,
          $sformatf("code_out %0d, moved %b", code_out, moved));

    // a load change moves the dither from 10 to 12 up to 22 to 24, and
    // code_out follows in one load once the new dither has settled
    climb(12);
    changes  = 0;
    previous = code_out;
    for (int clock = 0; clock < 24; clock++) begin
      step(pattern[clock % 4]);
      if (code_out !== previous) changes++;
      previous = code_out;
    end
    check_out("span_22_to_24.lowest_code", 22);
    check("span_22_to_24.one_load", changes == 1,
          $sformatf("code_out changed %0d times", changes));

    // 9 to 11 with two reversals in a row inside each period. The first of
    // them may load 10 before the span has held for eight clocks, but none
    // may reload it after.
    restart(1'b0);
    climb(9);
    moved = 1'b0;
    for (int clock = 0; clock < 48; clock++) begin
      step(mixed[clock % 8]);
      if (clock >= 8 && code_out !== 6'd9) moved = 1'b1;
    end
    check_code("span_9_to_11_mixed.code_dithers", 9);
    check("span_9_to_11_mixed.lowest_code_holds", !moved && code_out === 6'd9,
          $sformatf("code_out %0d, moved %b", code_out, moved));

    // four codes never make a span of three
    restart(1'b0);
    climb(12);
    moved = 1'b0;
    repeat (5) begin
      climb(3);
      descend(3);
      if (code_out !== 6'd0) moved = 1'b1;
    end
    check_code("four_code.code_dithers", 12);
    check("four_code.code_out_never_loads", !moved && code_out === 6'd0,
          $sformatf("code_out %0d", code_out));
  endtask

  // --------------------------------------------------------------------------
  // Saturation
  // --------------------------------------------------------------------------

  task automatic saturation;
    logic moved;

    restart(1'b0);
    climb(63);
    check_code("saturate_top.reaches_63", 63);
    step(1'b1);
    check_code("saturate_top.no_wrap", 63);
    check_out("saturate_top.one_request_holds", 0);
    step(1'b1);
    check_out("saturate_top.loads_after_two_requests", 63);
    climb(8);
    check_code("saturate_top.stays_at_63", 63);
    check_out("saturate_top.code_out_stays", 63);

    // 62 and three clocks at 63, two of them asking past the end: the span
    // sets code_out, and the end rule does not reload 63
    moved = 1'b0;
    for (int clock = 0; clock < 32; clock++) begin
      step(clock % 4 != 0);
      if (clock >= 16 && code_out !== 6'd62) moved = 1'b1;
    end
    check("saturate_top.end_dither_holds_62", !moved && code_out === 6'd62,
          $sformatf("code_out %0d, moved %b", code_out, moved));

    restart(1'b0);
    climb(6);
    step(1'b0);
    step(1'b1);
    check_out("saturate_bottom.dither_loads_5", 5);
    descend(6);
    check_code("saturate_bottom.reaches_0", 0);
    step(1'b0);
    check_code("saturate_bottom.no_wrap", 0);
    check_out("saturate_bottom.one_request_holds", 5);
    step(1'b0);
    check_out("saturate_bottom.loads_after_two_requests", 0);
    descend(8);
    check_code("saturate_bottom.stays_at_0", 0);
  endtask

  // --------------------------------------------------------------------------
  // en low
  // --------------------------------------------------------------------------

  task automatic enable_low;
    realtime edge_time;

    restart(1'b0);
    climb(20);
    step(1'b0);
    step(1'b1);
    check_out("en_low.settled_before", 19);

    @(posedge clk) edge_time = $realtime;
    more = 1'b1;
    #(PERIOD / 4) en = 1'b0;
    #1;
    check("en_low.clears_therm_at_once", therm === '0 && $realtime - edge_time < PERIOD / 2,
          $sformatf("therm %h", therm));
    check_out("en_low.clears_code_out_at_once", 0);
    check("en_low.clears_assist_at_once", assist_en === 1'b0,
          $sformatf("assist_en %b", assist_en));

    repeat (4) @(posedge clk);
    #1;
    check("en_low.clock_moves_nothing", therm === '0 && code_out === '0 && assist_en === 1'b0,
          $sformatf("therm %h code_out %0d assist_en %b", therm, code_out, assist_en));

    // the release waits two clock edges, and the first step is at the third
    test = 1'b0;
    #(PERIOD / 4) en = 1'b1;
    @(posedge clk) #1;
    check("en_high.first_edge_idle", assist_en === 1'b0,
          $sformatf("assist_en %b", assist_en));
    @(posedge clk) #1;
    check("en_high.second_edge_runs", assist_en === 1'b1 && therm === '0,
          $sformatf("assist_en %b therm %h", assist_en, therm));
    code = 0;
    step(1'b1);
    check_code("en_high.third_edge_steps", 1);
  endtask

  // --------------------------------------------------------------------------
  // Test mode and forced code
  // --------------------------------------------------------------------------

  task automatic test_mode;
    code_in = 6'd37;
    restart(1'b1);
    more = 1'b1;
    @(posedge clk) #1;
    check("test_mode.assist_off", assist_en === 1'b0,
          $sformatf("assist_en %b", assist_en));
    check_code("test_mode.forced_code", 37);
    check_out("test_mode.code_out_forced", 37);

    @(negedge clk) code_in = 6'd5;
    #1;
    check_code("test_mode.code_in_waits_for_edge", 37);
    @(posedge clk) #1;
    check_code("test_mode.code_in_taken", 5);
    check_out("test_mode.code_out_follows", 5);

    @(negedge clk) code_in = 6'd63;
    @(posedge clk) #1;
    check_code("test_mode.forced_63", 63);
    @(negedge clk) code_in = 6'd0;
    more = 1'b0;
    @(posedge clk) #1;
    check_code("test_mode.forced_0", 0);

    // test is taken at the rising edge of en only
    @(negedge clk) test = 1'b0;
    code_in = 6'd21;
    repeat (3) @(posedge clk);
    #1;
    check("test_mode.test_low_ignored", assist_en === 1'b0 && therm === therm_of(21),
          $sformatf("assist_en %b therm %h", assist_en, therm));

    restart(1'b0);
    @(negedge clk) test = 1'b1;
    climb(3);
    check("test_mode.test_high_ignored", assist_en === 1'b1 && therm === therm_of(3),
          $sformatf("assist_en %b therm %h", assist_en, therm));

    // test dropped just after the rising edge of en still selects test mode
    code_in = 6'd9;
    @(posedge clk) #(PERIOD / 4) en = 1'b0;
    repeat (2) @(posedge clk);
    test = 1'b1;
    #(PERIOD / 4) en = 1'b1;
    #1 test = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("test_mode.sampled_at_en_rise", assist_en === 1'b0 && therm === therm_of(9),
          $sformatf("assist_en %b therm %h", assist_en, therm));

    // only en low leaves test mode
    restart(1'b0);
    climb(2);
    check("test_mode.left_through_en", assist_en === 1'b1 && therm === therm_of(2),
          $sformatf("assist_en %b therm %h", assist_en, therm));
  endtask

  // --------------------------------------------------------------------------
  // Power-on reset
  // --------------------------------------------------------------------------

  task automatic power_on_reset;
    code_in = 6'd40;
    restart(1'b1);
    @(posedge clk) #1;
    check_code("por.test_mode_running", 40);

    #(PERIOD / 4) por_n = 1'b0;
    #1;
    check("por.clears_at_once", therm === '0 && code_out === '0 && assist_en === 1'b0,
          $sformatf("therm %h code_out %0d assist_en %b", therm, code_out, assist_en));

    // en stays high throughout, so the loop restarts in normal mode
    more = 1'b1;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) por_n = 1'b1;
    @(posedge clk) #1;
    check("por.first_edge_idle", assist_en === 1'b0 && therm === '0,
          $sformatf("assist_en %b therm %h", assist_en, therm));
    @(posedge clk) #1;
    check("por.second_edge_runs_normal", assist_en === 1'b1 && therm === '0,
          $sformatf("assist_en %b therm %h", assist_en, therm));
    code = 0;
    step(1'b1);
    check_code("por.third_edge_steps", 1);
    climb(4);
    check_code("por.loop_follows_more", 5);

    // en raised with test high while the reset is held
    @(posedge clk) #(PERIOD / 4) en = 1'b0;
    por_n = 1'b0;
    repeat (2) @(posedge clk);
    test = 1'b1;
    #(PERIOD / 4) en = 1'b1;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) por_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check("por.en_rise_in_reset_is_normal", assist_en === 1'b1,
          $sformatf("assist_en %b", assist_en));
    code = 0;
    climb(3);
    check_code("por.en_rise_in_reset_steps", 3);
    test = 1'b0;
  endtask

  // --------------------------------------------------------------------------
  // Fast count-down while the release clamp holds the array off
  // --------------------------------------------------------------------------

  // One clock with allow low from start to start + width after the instant
  // the last step returned, 1 ns past its rising edge
  task automatic pulse_step(input logic request, input real start, input real width);
    fork
      begin
        #(start) allow = 1'b0;
        #(width) allow = 1'b1;
      end
      step(request);
    join
  endtask

  // Restart and settle a one-unit dither that leaves the given code with
  // code_out loaded to it
  task automatic settle_at(input int value);
    restart(1'b0);
    climb(value + 1);
    step(1'b0);
    step(1'b1);
    step(1'b0);
  endtask

  // One clock with allow held low and more low, code and code_out checked
  task automatic clamp_step(input string name, input int expected, input int loaded);
    step(1'b0);
    check_code({name, ".code"}, expected);
    check_out({name, ".code_out"}, loaded);
  endtask

  task automatic count_down;
    // code_out holds through the count-down and loads 0 by the end rule,
    // two clocks after the code has reached it
    settle_at(36);
    check_out("count_down_36.code_out_before", 36);
    allow = 1'b0;
    clamp_step("count_down_36.step_1", 17, 36);
    clamp_step("count_down_36.step_2",  8, 36);
    clamp_step("count_down_36.step_3",  3, 36);
    clamp_step("count_down_36.step_4",  1, 36);
    clamp_step("count_down_36.step_5",  0, 36);
    clamp_step("count_down_36.step_6",  0, 36);
    clamp_step("count_down_36.step_7",  0, 0);
    allow = 1'b1;

    settle_at(12);
    check_out("count_down_12.code_out_before", 12);
    allow = 1'b0;
    clamp_step("count_down_12.step_1", 5, 12);
    clamp_step("count_down_12.step_2", 2, 12);
    clamp_step("count_down_12.step_3", 0, 12);
    clamp_step("count_down_12.step_4", 0, 12);
    clamp_step("count_down_12.step_5", 0, 0);
    allow = 1'b1;

    // the rule ignores more
    settle_at(36);
    allow = 1'b0;
    step(1'b1);
    check_code("count_down.more_ignored", 17);
    allow = 1'b1;

    // allow is taken at the falling edge only
    restart(1'b0);
    climb(20);
    pulse_step(1'b1, 100.0, 300.0);
    check_code("allow_pulse.before_falling_edge_missed", 21);
    pulse_step(1'b1, 520.0, 300.0);
    check_code("allow_pulse.after_falling_edge_missed", 22);
    pulse_step(1'b1, 350.0, 300.0);
    check_code("allow_pulse.covering_falling_edge_one_fast_step", 10);
    step(1'b1);
    check_code("allow_pulse.then_one_a_clock", 11);

    // en low clears the sample at once
    allow = 1'b0;
    step(1'b0);
    check("allow_sample.taken", dut.clamped === 1'b1,
          $sformatf("sample %b", dut.clamped));
    #(PERIOD / 4) en = 1'b0;
    #1;
    check("allow_sample.en_low_clears", dut.clamped === 1'b0,
          $sformatf("sample %b", dut.clamped));
    allow = 1'b1;

    // test mode ignores allow
    code_in = 6'd37;
    restart(1'b1);
    allow = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check_code("allow_test_mode.forced_code_held", 37);
    check_out("allow_test_mode.code_out_forced", 37);
    @(negedge clk) code_in = 6'd5;
    @(posedge clk) #1;
    check_code("allow_test_mode.code_in_taken", 5);
    allow = 1'b1;

    // Partial release: one sample low cuts 36 to 17, and the loop then
    // goes on one unit a clock.
    settle_at(36);
    allow = 1'b0;
    step(1'b0);
    check_code("partial_release.fast_step", 17);
    allow = 1'b1;
    for (int clock = 1; clock <= 4; clock++) begin
      step(1'b0);
      check_code($sformatf("partial_release.step_%0d", clock), 17 - clock);
    end
  endtask

  // --------------------------------------------------------------------------
  // code_out after a fast step
  // --------------------------------------------------------------------------

  task automatic window_after_fast_step;
    logic pattern [7] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};
    int   codes   [7] = '{18, 19, 18, 17, 18, 19, 18};
    logic passed;

    // The dither at 36 and 37 leaves code[1:0] of 0 and 1 in the history,
    // and the dither over 17 to 19 after the fast step adds 1 to 3, so a
    // window read before it has refilled would see a span of three codes
    // and load a code below 17.
    settle_at(36);
    step(1'b1);
    step(1'b0);
    allow = 1'b0;
    step(1'b1);
    check_code("window_refill.fast_step", 17);
    check_out("window_refill.fast_step_holds", 36);
    allow = 1'b1;

    passed = 1'b1;
    for (int clock = 0; clock < 6; clock++) begin
      step(pattern[clock]);
      if (code !== codes[clock] || code_out !== 6'd36) passed = 1'b0;
    end
    check("window_refill.holds_six_clocks", passed,
          $sformatf("code %0d code_out %0d", code, code_out));
    step(pattern[6]);
    check_code("window_refill.seventh_clock_code", 18);
    check_out("window_refill.loads_lowest_after_refill", 17);

    // Over 16 to 18 the code before the step (36) shares code[1:0] with 16,
    // so a window read one clock early would load, and the window must hold
    // eight codes taken from the step on.
    settle_at(36);
    allow = 1'b0;
    step(1'b0);
    allow = 1'b1;
    passed = 1'b1;
    for (int clock = 0; clock < 6; clock++) begin
      step(pattern[(clock + 3) % 4]);
      if (code_out !== 6'd36) passed = 1'b0;
    end
    check("window_refill_16_to_18.holds_six_clocks", passed,
          $sformatf("code %0d code_out %0d", code, code_out));
    check_code("window_refill_16_to_18.code_dithers", 17);
    step(pattern[0]);
    check_out("window_refill_16_to_18.loads_lowest_at_seventh_clock", 16);

    // a one-unit dither after a fast step loads by its own rule, from codes
    // taken after the step
    settle_at(36);
    allow = 1'b0;
    step(1'b0);
    allow = 1'b1;
    step(1'b1);
    step(1'b0);
    check_out("dither_after_fast_step.one_reversal_holds", 36);
    step(1'b1);
    check_out("dither_after_fast_step.lower_code", 17);

    // fast steps from 12 to 0 land on 5 and 2 for one clock each, and the
    // code then rises again one unit a clock: code_out loads neither
    settle_at(12);
    allow = 1'b0;
    passed = 1'b1;
    repeat (3) begin
      step(1'b0);
      if (code_out !== 6'd12) passed = 1'b0;
    end
    allow = 1'b1;
    check_code("rise_after_count_down.at_0", 0);
    repeat (6) begin
      step(1'b1);
      if (code_out === 6'd5 || code_out === 6'd2) passed = 1'b0;
    end
    check("rise_after_count_down.no_passed_code", passed,
          $sformatf("code_out %0d", code_out));
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    por_n   = 1'b0;
    en      = 1'b0;
    test    = 1'b0;
    more    = 1'b0;
    allow   = 1'b1;
    code_in = '0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) por_n = 1'b1;

    one_unit_dither;
    three_code_dither;
    saturation;
    enable_low;
    test_mode;
    power_on_reset;
    count_down;
    window_after_fast_step;

    $display("END gyre_ctrl_tb checks %0d failed %0d", checks, failed);
    $finish;
  end

endmodule

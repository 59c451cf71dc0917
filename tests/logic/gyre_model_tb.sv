// ============================================================================
// gyre_model_tb.sv        controller dither with the model as its plant
// ============================================================================

`timescale 1ns / 1ps

module gyre_model_tb;

  localparam real PERIOD   = 1000.0;
  localparam real VIN      = 1.8;
  localparam real VREF     = 1.2;
  localparam real RAMP     = 40000.0;
  localparam real ILOAD    = 3.4e-3;
  localparam int  SETTLE   = 80;
  localparam int  WINDOW   = 40;
  localparam int  WATCHDOG = 400;

  logic       clk = 1'b0;
  logic       por_n;
  logic       en;
  wire  [5:0] code_out;
  real        vin;
  real        vref;
  real        iload;
  real        vout;


  gyre_model dut (
    .clk      (clk),
    .por_n    (por_n),
    .en       (en),
    .test     (1'b0),
    .code_in  (6'd0),
    .code_out (code_out),
    .vin      (vin),
    .vref     (vref),
    .iload    (iload),
    .vout     (vout)
  );

  always #(PERIOD / 2) clk = !clk;

  `include "checks.svh"

  // --------------------------------------------------------------------------
  // Helpers
  // --------------------------------------------------------------------------

  // The array code is read from the controller inside the model.
  function automatic int array_code;
    array_code = 0;
    for (int unit = 0; unit < 63; unit++)
      if (dut.ctrl.therm[unit] === 1'b1) array_code++;
      else if (dut.ctrl.therm[unit] !== 1'b0) return -1;
  endfunction

  // --------------------------------------------------------------------------
  // Supply, reference ramp at enable, fixed load
  // --------------------------------------------------------------------------

  initial begin
    vin   = VIN;
    vref  = 0.0;
    iload = ILOAD;
    por_n = 1'b0;
    en    = 1'b0;
    #(2.25 * PERIOD) por_n = 1'b1;
    #(PERIOD) en = 1'b1;
    while (vref < VREF) begin
      #1 vref += VREF / RAMP;
    end
    vref = VREF;
  end

  // --------------------------------------------------------------------------
  // Settled dither
  // --------------------------------------------------------------------------

  initial begin
    int   lowest, highest, code, last, reversals, held;
    real  vout_low, vout_high;
    logic unknown, lift_then, sink_then;
    real  boost_then;

    wait (en === 1'b1);
    repeat (SETTLE) @(posedge clk);

    #1 last = array_code();
    lowest    = last;
    highest   = last;
    held      = code_out;
    reversals = 0;
    vout_low  = vout;
    vout_high = vout;
    unknown   = (last < 0) || ($isunknown(code_out));
    for (int clock = 0; clock < WINDOW; clock++) begin
      @(posedge clk) #1;
      code = array_code();
      if (code < 0 || $isunknown(code_out)) unknown = 1'b1;
      if (code != last) reversals++;
      if (code < lowest)  lowest  = code;
      if (code > highest) highest = code;
      if (code_out !== held[5:0]) held = -1;
      if (vout < vout_low)  vout_low  = vout;
      if (vout > vout_high) vout_high = vout;
      last = code;
    end

    check("model.outputs_known", !unknown, "therm or code_out unknown");
    check("model.vout_regulated", vout_low > 0.97 * VREF && vout_high < 1.03 * VREF,
          $sformatf("vout %.4f to %.4f V", vout_low, vout_high));
    check("model.one_unit_dither", highest - lowest == 1 && reversals == WINDOW,
          $sformatf("code %0d to %0d, %0d changes in %0d clocks", lowest, highest, reversals, WINDOW));
    check("model.code_out_lower_code", held == lowest,
          $sformatf("code_out %0d, lower code %0d", held, lowest));

    // output sink comparator: VREF 40 mV down puts VOUT above the trip
    // level, and the comparator follows after its delay. The sink stays off
    // above code 0.
    vref = VREF - 40e-3;
    #(0.5 * dut.SINK_ON_DELAY * 1e9) sink_then = dut.over;
    #(dut.SINK_ON_DELAY * 1e9) check("model.sink_delay", sink_then === 1'b0 && dut.over === 1'b1,
                                     $sformatf("comparator %b after half its delay and %b after 1.5 times it",
                                               sink_then, dut.over));
    check("model.sink_idle", dut.sink === 1'b0,
          $sformatf("sink %b at code %0d", dut.sink, array_code()));

    // undershoot clamp: VREF 30 mV up puts VOUT below the trip level. The
    // comparator follows after its delay, and lift stays low above code 0.
    vref = VREF + 30e-3;
    #15 lift_then = dut.trip;
    #25 check("model.lift_delay", lift_then === 1'b0 && dut.trip === 1'b1,
              $sformatf("comparator %b after 15 ns and %b after 40 ns", lift_then, dut.trip));
    check("model.lift_code_gate", dut.lift === 1'b0,
          $sformatf("lift %b at code %0d", dut.lift, array_code()));

    // at code 0 lift follows the comparator and holds the lowest units on
    force dut.therm = 63'd0;
    #2 check("model.lift_floor", dut.lift === 1'b1 && dut.units_on == dut.LIFT_UNITS,
             $sformatf("lift %b, %0d units on at code 0", dut.lift, dut.units_on));
    vref = VREF - 30e-3;
    #100 check("model.lift_release", dut.lift === 1'b0, "lift high 100 ns after VOUT rose above VREF");

    // output sink with its comparator held over the trip: on at code 0,
    // off above it
    force dut.over = 1'b1;
    #1 check("model.sink_on", dut.sink === 1'b1 && dut.i_sink == dut.SINK_I,
             $sformatf("sink %b, %.3g A at code 0", dut.sink, dut.i_sink));
    release dut.therm;
    #1 check("model.sink_code_gate", dut.sink === 1'b0 && array_code() > 0,
             $sformatf("sink %b at code %0d", dut.sink, array_code()));
    force dut.therm = 63'd0;

    vref = VREF + 30e-3;
    #100 lift_then = dut.lift;
    sink_then  = dut.sink;
    boost_then = dut.extra;
    en = 1'b0;
    #2 check("model.lift_assist", lift_then === 1'b1 && dut.lift === 1'b0,
             $sformatf("lift %b before en fell and %b 2 ns after", lift_then, dut.lift));
    check("model.sink_assist", sink_then === 1'b1 && dut.sink === 1'b0,
          $sformatf("sink %b before en fell and %b 2 ns after", sink_then, dut.sink));
    check("model.boost_assist", boost_then > 0.0 && dut.extra == 0.0,
          $sformatf("extra tail %.3g A before en fell and %.3g A 2 ns after", boost_then, dut.extra));
    release dut.therm;
    release dut.over;

    $display("END gyre_model_tb checks %0d failed %0d", checks, failed);
    $finish;
  end

endmodule

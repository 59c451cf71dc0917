// ============================================================================
// gyre_model.sv           real-number model of the GYRE regulator
// ============================================================================

`timescale 1ns / 1ps

module gyre_model #(
  // auxiliary OTA
  parameter real OTA_GM      = 130e-6,   // S, input pair to the pass gate
  parameter real OTA_RO      = 400e3,    // Ohm, at the pass gate, DC
  parameter real OTA_TAIL    = 14e-6,    // A, sets the slew
  parameter real OTA_OFFSET  = 0.0,      // V, input referred, vout above vref
  parameter real VSG_REST    = 0.75,     // V, pass VSG with the OTA balanced
  parameter real GATE_C      = 1.0e-12,  // F, pass gate to vin
  parameter real LAG_R       = 62e3,     // Ohm, lag branch as seen at the gate
  parameter real LAG_C       = 40e-12,   // F, lag branch as seen at the gate

  // OTA boost, extra tail against vref less vout, and the pass gate limit
  parameter real BOOST_ONSET     = 9.7e-3,   // V, where the extra tail's line starts
  parameter real BOOST_GAIN      = 7.7e-3,   // A/V
  parameter real BOOST_MAX       = 164e-6,   // A
  parameter real BOOST_EXP       = 0.76,     // OTA gm grows as the tail to this power
  parameter real BOOST_ON_DELAY  = 58e-9,    // s
  parameter real BOOST_OFF_DELAY = 19e-9,    // s
  parameter real VSG_FLOOR       = 0.23,     // V, limit draws the whole tail here

  // pass device, i = PASS_IS * ln(1 + exp((vsg - PASS_VT) / PASS_SLOPE)) ** 2
  parameter real PASS_IS     = 4.09e-3,
  parameter real PASS_VT     = 0.791,
  parameter real PASS_SLOPE  = 0.110,
  parameter real PASS_LIMIT  = 5e-3,     // A, gate at its lowest level
  parameter real VSG_MAX     = 1.4,      // V, gate at its lowest level

  // sense copy, reference tap and comparator
  parameter real SENSE_R     = 500.0,    // V/A, vsense over the pass current
  parameter real SENSE_V0    = 0.0,      // V, vsense at zero pass current
  parameter real SENSE_TAU   = 45e-9,
  parameter real TAP_RATIO   = 0.25,
  parameter real TAP_TAU     = 45e-9,
  parameter real COMP_OFFSET = 0.0,      // V, more while vsense > vtap + offset

  // array units
  parameter real UNIT_I      = 0.26e-3,  // A, at UNIT_VSD
  parameter real UNIT_R      = 200e3,    // Ohm, output resistance of one unit
  parameter real UNIT_VSD    = 0.6,      // V, VSD at which UNIT_I was taken
  parameter real ARRAY_KICK  = 0.0,      // A lost per unit on, per unit turned on
  parameter real KICK_TAU    = 150e-9,   // s, on-level recovery

  // release clamp and output discharge
  parameter real CLAMP_TRIP    = 1.05,   // of vref
  parameter real CLAMP_RELEASE = 1.04,   // of vref
  parameter real DISCHARGE_R   = 2e3,    // Ohm, en low

  // undershoot clamp, levels of vout less vref
  parameter real LIFT_TRIP     = -15.7e-3, // V, lift rises below it
  parameter real LIFT_RELEASE  = -5.4e-3,  // V, lift falls above it
  parameter real LIFT_DELAY    = 27e-9,    // s, trip level to lift
  parameter int  LIFT_UNITS    = 12,       // lowest units of the code

  // output sink, levels of vout less vref
  parameter real SINK_TRIP      = 21e-3,   // V, sink turns on above it
  parameter real SINK_STOP      = 21e-3,   // V, sink turns off below it
  parameter real SINK_I         = 0.28e-3, // A, set by vin through the switch
  parameter real SINK_ON_DELAY  = 140e-9,  // s, trip level to sink on
  parameter real SINK_OFF_DELAY = 260e-9,  // s, stop level to sink off

  // board and integration
  parameter real COUT        = 10e-9,
  parameter real ESR         = 20e-3,
  parameter real STEP_NS     = 1.0
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       en,
  input  logic       test,
  input  logic [5:0] code_in,
  output logic [5:0] code_out,
  input  real        vin,
  input  real        vref,
  input  real        iload,
  output real        vout
);

  // --------------------------------------------------------------------------
  // Controller, the design itself
  // --------------------------------------------------------------------------

  logic        decide;
  logic        more;
  logic [62:0] therm;
  logic        assist_en;
  logic        allow;
  logic        lift;
  logic        sink;

  gyre_ctrl ctrl (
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

  // --------------------------------------------------------------------------
  // State
  // --------------------------------------------------------------------------

  real vsg      = 0.0;   // pass gate below vin
  real lag      = 0.0;   // lag capacitor voltage
  real vcap     = 0.0;   // output capacitor, ESR excluded
  real vsense   = 0.0;
  real vtap     = 0.0;
  real kick     = 0.0;   // array current lost to the on-level kick
  real i_pass   = 0.0;
  real i_array  = 0.0;
  real i_ota    = 0.0;
  real i_sink   = 0.0;
  int  units_on = 0;

  // undershoot clamp comparator, and the time its input has differed from it
  logic trip      = 1'b0;
  real  trip_wait = 0.0;

  // output sink comparator, likewise
  logic over      = 1'b0;
  real  over_wait = 0.0;

  // OTA boost detector, likewise
  logic boosting   = 1'b0;
  real  boost_wait = 0.0;
  real  extra      = 0.0;

  initial begin
    vout   = 0.0;
    allow  = 1'b1;
    lift   = 1'b0;
    sink   = 1'b0;
    decide = 1'b0;
  end

  // --------------------------------------------------------------------------
  // Device laws
  // --------------------------------------------------------------------------

  function automatic real pass_current(input real gate_vsg);
    real x, smooth;
    x = (gate_vsg - PASS_VT) / PASS_SLOPE;
    if (x > 30.0)       smooth = x;
    else if (x < -30.0) smooth = $exp(x);
    else                smooth = $ln(1.0 + $exp(x));
    pass_current = PASS_IS * smooth * smooth;
    if (pass_current > PASS_LIMIT) pass_current = PASS_LIMIT;
  endfunction

  function automatic int count_on(input logic [62:0] bits);
    count_on = 0;
    for (int unit = 0; unit < 63; unit++) count_on += bits[unit];
  endfunction

  // units asked for by the code, and with the lowest ones lifted on as well
  localparam logic [62:0] LIFT_MASK = (63'd1 << LIFT_UNITS) - 63'd1;

  int code_units   = 0;
  int lifted_units = LIFT_UNITS;

  always @(therm) begin
    code_units   = count_on(therm);
    lifted_units = count_on(therm | LIFT_MASK);
  end

  // --------------------------------------------------------------------------
  // Comparator, decided at the falling edge and held in its SR latch
  // --------------------------------------------------------------------------

  always @(negedge clk)
    decide <= (vsense - vtap - COMP_OFFSET) > 0.0;

  assign more = decide;

  // --------------------------------------------------------------------------
  // Analog time step
  // --------------------------------------------------------------------------

  localparam real DT = STEP_NS * 1e-9;

  always #(STEP_NS) begin : analog_step
    real i_lag, i_ro, i_cout, g_units, g_load, drive_units, tail, gm;
    int  units_next;

    // OTA boost: the detector turns on and off after its delays, and its
    // extra tail then follows the error at once, through a switch on the
    // assist
    begin : boost
      logic above;
      above = vref - vout > BOOST_ONSET;
      boost_wait = (above == boosting) ? 0.0 : boost_wait + DT;
      if (boost_wait > (above ? BOOST_ON_DELAY : BOOST_OFF_DELAY) - 0.5 * DT) boosting = above;
      extra = (boosting && assist_en) ? BOOST_GAIN * (vref - vout - BOOST_ONSET) : 0.0;
      if (extra < 0.0)       extra = 0.0;
      if (extra > BOOST_MAX) extra = BOOST_MAX;
    end

    // OTA into the pass gate: sinking raises VSG, the tail sets the slew,
    // and the boost's extra tail raises both the slew and the gm
    if (assist_en) begin
      tail  = OTA_TAIL + extra;
      gm    = OTA_GM * $pow(tail / OTA_TAIL, BOOST_EXP);
      i_ota = tail * $tanh(gm * (vref - vout - OTA_OFFSET) / tail);
      i_ro  = (vsg - VSG_REST) / OTA_RO;
      i_lag = (vsg - VSG_REST - lag) / LAG_R;
      vsg  += DT * (i_ota - i_ro - i_lag) / GATE_C;
      lag  += DT * i_lag / LAG_C;
    end else begin
      // assist off: the gate is pulled to vin within a few nanoseconds
      i_ota = 0.0;
      vsg  -= vsg * DT / 5e-9;
      lag   = 0.0;
    end
    if (vsg > VSG_MAX) vsg = VSG_MAX;
    if (vsg < 0.0)     vsg = 0.0;

    // The gate limit is a floor on VSG rather than a current, because its
    // conductance near the floor, a few mS on about 1 pF, is far too stiff
    // for the 1 ns step.
    if (assist_en && vsg < VSG_FLOOR) vsg = VSG_FLOOR;
    i_pass = pass_current(vsg);

    // release clamp with its hysteresis, active in normal mode only
    if (!assist_en)                      allow = 1'b1;
    else if (vout > CLAMP_TRIP * vref)   allow = 1'b0;
    else if (vout < CLAMP_RELEASE * vref) allow = 1'b1;

    // undershoot clamp: the comparator follows after the delay rounded to
    // whole steps, with the release level while lift is high, and lift is
    // its output gated by the assist and a code of 0
    begin : undershoot_clamp
      logic below;
      below = lift ? (vout - vref <= LIFT_RELEASE) : (vout - vref < LIFT_TRIP);
      trip_wait = (below == trip) ? 0.0 : trip_wait + DT;
      if (trip_wait > LIFT_DELAY - 0.5 * DT) trip = below;
      lift = trip && assist_en && !therm[0];
    end

    // output sink: its comparator has its own delay on each edge and runs
    // at every code, and the gate after it is instantaneous
    begin : output_sink
      logic above;
      real  delay;
      above = over ? (vout - vref > SINK_STOP) : (vout - vref > SINK_TRIP);
      delay = above ? SINK_ON_DELAY : SINK_OFF_DELAY;
      over_wait = (above == over) ? 0.0 : over_wait + DT;
      if (over_wait > delay - 0.5 * DT) over = above;
      sink = over && assist_en && !therm[0];
    end

    // array: the code's units and the lifted ones unless the release clamp
    // turns every unit off, less the on-level kick of units turned on
    units_next = !allow ? 0 : lift ? lifted_units : code_units;
    if (units_next > units_on)
      kick += (units_next - units_on) * units_on * ARRAY_KICK;
    units_on = units_next;
    kick    -= kick * DT / KICK_TAU;
    if (units_on == 0) kick = 0.0;

    // Units are current sources with a finite output resistance, so the
    // output node is solved with them: vout = vcap + ESR * i_cout.
    g_units     = units_on / UNIT_R;
    g_load      = en ? g_units : g_units + 1.0 / DISCHARGE_R;
    drive_units = units_on * (UNIT_I + (vin - UNIT_VSD) / UNIT_R) - kick;
    i_sink      = sink ? SINK_I : 0.0;
    vout        = (vcap + ESR * (i_pass + drive_units - i_sink - iload)) / (1.0 + ESR * g_load);
    i_array = drive_units - g_units * vout;
    i_cout  = (vout - vcap) / ESR;
    vcap   += DT * i_cout / COUT;

    // sense copy and reference tap, each behind its filter
    vsense += DT * (SENSE_V0 + SENSE_R * i_pass - vsense) / SENSE_TAU;
    vtap   += DT * (TAP_RATIO * vref - vtap) / TAP_TAU;
  end

endmodule

// ============================================================================
// power_tb.sv             routed gyre_ctrl in a settled dither
// ============================================================================

`timescale 1ns / 1ps

module power_tb;

  localparam real PERIOD   = 1000.0;
  localparam real DECISION = 10.0;
  localparam int  WATCHDOG = 100;
  localparam int  WINDOW   = 400;

  // At 3.4 mA and tt the loop settles between codes 10 and 12. The step from
  // 11 to 12 carries through three code bits, so the 11/12 dither is taken as
  // the costlier of the two one-unit dithers there.
  localparam int  LOW      = 11;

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

  string       vcd;
  int          clocks;
  int          code;
  int          phase;
  realtime     start;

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

  // Array code of a clean thermometer word, else -1
  function automatic int array_code;
    array_code = 0;
    for (int unit = 0; unit < 63; unit++)
      if (therm[unit] === 1'b1) begin
        if (array_code != unit) return -1;
        array_code++;
      end else if (therm[unit] !== 1'b0) begin
        return -1;
      end
  endfunction

  // Comparator
  // The load lies between LOW and LOW + 1 units, so more is asserted while
  // the code is LOW or below. The latch output follows the falling edge.
  always @(negedge clk) begin : comparator
    int code;
    #(DECISION);
    code = array_code();
    more = code >= 0 && code <= LOW;
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=<file> given");

    por_n   = 1'b0;
    en      = 1'b0;
    test    = 1'b0;
    more    = 1'b0;
    allow   = 1'b1;
    code_in = '0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) por_n = 1'b1;
    @(posedge clk) #(PERIOD / 4) en = 1'b1;

    // climb and settle
    clocks = 0;
    do begin
      @(posedge clk) #(PERIOD / 4);
      if (++clocks > WATCHDOG)
        $fatal(1, "no dither after %0d clocks: code %0d code_out %0d assist_en %b",
               WATCHDOG, array_code(), code_out, assist_en);
      phase = array_code() - LOW;
    end while (!(code_out === LOW[5:0] && assist_en === 1'b1 && (phase == 0 || phase == 1)));

    // Dump window
    // The dump opens and closes a quarter period after a rising edge, so it
    // holds exactly WINDOW clock periods.
    $dumpfile(vcd);
    $dumpvars(0, dut);
    start = $realtime;
    for (clocks = 0; clocks < WINDOW; clocks++) begin
      @(posedge clk) #(PERIOD / 4);
      code = array_code();
      if (code != LOW + (phase + clocks + 1) % 2 || code_out !== LOW[5:0] || assist_en !== 1'b1)
        $fatal(1, "dither broken at clock %0d: code %0d code_out %0d assist_en %b",
               clocks, code, code_out, assist_en);
    end
    $dumpflush;

    $display("dither codes %0d %0d clocks %0d window %0.3f ns",
             LOW, LOW + 1, WINDOW, $realtime - start);
    $finish;
  end

endmodule

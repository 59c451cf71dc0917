// ============================================================================
// gyre_model_tb.sv        load, supply, wake and step sequences for gyre_model
// ============================================================================

`timescale 1ns / 1ps

module gyre_model_tb;

  // --------------------------------------------------------------------------
  // Run settings from plusargs
  // --------------------------------------------------------------------------

  string record = "steady";
  string data     = "model.dat";
  real   vdd      = 1.8;
  real   stop_us  = 70.0;
  real   every_ns = 10.0;
  real   ramp_us  = 40.0;
  real   sleep_us = 60.0;
  real   wake_us  = 160.0;

  // record kinds, decoded once because Icarus mis-compares strings in a case
  localparam int STEP = 0, LOAD = 1, SUPPLY = 2, WAKE = 3, STEADY = 4;
  int kind = STEADY;

  initial begin
    void'($value$plusargs("record=%s", record));
    if (record == "step")   kind = STEP;
    if (record == "load")   kind = LOAD;
    if (record == "supply") kind = SUPPLY;
    if (record == "wake")   kind = WAKE;
    void'($value$plusargs("data=%s", data));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("every_ns=%f", every_ns));
    void'($value$plusargs("ramp_us=%f", ramp_us));
    void'($value$plusargs("sleep_us=%f", sleep_us));
    void'($value$plusargs("wake_us=%f", wake_us));
  end

  // --------------------------------------------------------------------------
  // Model, with the parameters of one corner
  // --------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       por_n;          // both set 1 ps in, so that the reset is an
  logic       en;             // edge that the controller's flops see
  logic [5:0] code_out;
  real        vin   = 0.0;
  real        vref  = 0.0;
  real        iload = 0.0;
  real        vout;

  gyre_model #(
`include "gyre_model_params.svh"
  ) dut (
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

  // --------------------------------------------------------------------------
  // Clock, reset and reference, as the whole-circuit benches drive them
  // --------------------------------------------------------------------------

  always #500 clk = ~clk;

  initial begin
    vin   = vdd;
    #0.001   por_n = 1'b0;
             en    = 1'b0;
    #499.999 por_n = 1'b1;
    #501  en    = 1'b1;
  end

  // soft start over ramp_us from 1 us, 40 us unless the bench's is asked for
  function automatic real reference(input real now_us);
    if (now_us < 1.0)            return 0.0;
    if (now_us < 1.0 + ramp_us)  return 1.2 * (now_us - 1.0) / ramp_us;
    return 1.2;
  endfunction

  // trapezoid between two levels: rises at start, falls at stop, 100 ns edges
  function automatic real pulse(input real now_us, input real start, input real stop);
    if (now_us < start || now_us > stop + 0.1) return 0.0;
    if (now_us < start + 0.1) return (now_us - start) / 0.1;
    if (now_us > stop)        return 1.0 - (now_us - stop) / 0.1;
    return 1.0;
  endfunction

  // 0 to 1 over width from start
  function automatic real ramp(input real now_us, input real start, input real width);
    if (now_us < start)         return 0.0;
    if (now_us > start + width) return 1.0;
    return (now_us - start) / width;
  endfunction

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  real now_us;
  real load_a;
  real cycle_us;

  always #1 begin
    now_us = $realtime / 1000.0;
    vref   = reference(now_us);

    case (kind)
      // 1.7 mA resistive, 1.7 mA more from 55 us to 70 us
      STEP: begin
        load_a = vout / (1.2 / 1.7e-3) + 1.7e-3 * pulse(now_us, 55.0, 70.0);
      end

      // 100 us at 0.1 mA, 100 us at 3.4 mA, 100 us at 10 mA, repeated
      LOAD: begin
        cycle_us = now_us - 60.0 - 300.0 * $floor((now_us - 60.0) / 300.0);
        if (now_us < 60.0)
          load_a = 3.4e-3;
        else
          load_a = 0.1e-3 + 3.3e-3 * pulse(cycle_us, 100.0, 199.9)
                 + 9.9e-3 * pulse(cycle_us, 200.0, 299.9);
      end

      // 100 mV supply steps with 1 us edges, then a ramp from 1.62 to 1.98 V
      SUPPLY: begin
        load_a = 3.4e-3;
        vin = 1.8 + 0.1 * (ramp(now_us, 100.0, 1.0) - ramp(now_us, 300.0, 1.0))
                  - 0.1 * (ramp(now_us, 400.0, 1.0) - ramp(now_us, 500.0, 1.0))
                  - 0.18 * ramp(now_us, 550.0, 1.0)
                  + 0.36 * ramp(now_us, 600.0, 2000.0);
      end

      // 10 uA resistive and 90 uA more until sleep_us, sleep, then 3.39 mA
      // more at wake_us, with 100 ns edges
      WAKE: begin
        load_a = vout / (1.2 / 10e-6) + 90e-6 * (1.0 - ramp(now_us, sleep_us, 0.1))
               + 3.39e-3 * ramp(now_us, wake_us, 0.1);
      end

      // 3.4 mA resistive
      default: load_a = vout / (1.2 / 3.4e-3);
    endcase

    iload = load_a;
  end

  // --------------------------------------------------------------------------
  // Record
  // --------------------------------------------------------------------------

  integer handle;

  initial begin
    #0;
    handle = $fopen(data, "w");
    if (handle == 0) begin
      $display("cannot open %s", data);
      $fatal(1);
    end
    $fdisplay(handle, "time vout code iload vin lift sink");
    forever begin
      #(every_ns);
      $fdisplay(handle, "%.9e %.9e %0d %.9e %.6f %0d %0d", $realtime * 1e-9, vout,
                dut.units_on, iload, vin, dut.lift, dut.sink);
      if ($realtime >= stop_us * 1000.0) begin
        $fclose(handle);
        $finish;
      end
    end
  end

endmodule

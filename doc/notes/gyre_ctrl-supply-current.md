# gyre_ctrl: supply current at 1 MHz

## 1. Failure

`steady` added 1 uA for the controller, because the d_cosim model draws nothing from `vin`. The first run of the flow bench gave 14.52 uW at 1.8 V from OpenSTA's default activity, which is 8.07 uA, and the quiescent figure at tt would have read 50.05 uA against the 50 uA row.

## 2. Cause

The estimate of 1 uA had no source. The flow's first figure came from a statistical activity in which every input toggles at a fixed rate, so it counted 7.38 uW of combinational power where a settled loop moves only one thermometer bit and a few counter bits per clock.

## 3. Fix

The flow bench simulates the routed netlist in Icarus with the kit's cell models under a one-unit dither at 1 MHz (`flow/power_tb.sv`, codes 11 and 12, whose step carries through three code bits) and reads the activity of every pin from that VCD. The typical session (tt_025C_1v80) gives 10.58 uW, of which 4.23 uW sequential, 3.66 uW combinational and 2.69 uW in the clock tree, which is 5.88 uA at 1.8 V (flow bench, `signoff sim signoff/gyre.toml flow --corner tt`). The clock tree is built from clkbuf_2 and clkbuf_4 only. `steady` carries the figure as a current source from `vin` that scales with the rail, so the quiescent figure and the efficiency both include it.

# gyre_ctrl: antenna diode without switching activity

## 1. Failure

After the controller took `allow` through a falling-edge flop, the flow bench (`tclsh flow/flow.tcl`, routed `gyre_ctrl`, typical session tt_025C_1v80) stopped with "1 pins without VCD activity" and gave no figures. Routing, timing and the gate-level dither had all completed.

## 2. Cause

The new placement left a long route on `clk` from its pin to the root buffer of the clock tree, and the router repaired its antenna ratio with one `sky130_fd_sc_hd__diode_2` (`ANTENNA_1`). The routed database holds the diode, but the gate-level netlist `6_final.v` leaves it out, so the dither's VCD has no pin of it. The earlier placements needed no diode.

## 3. Fix

The typical session gives every diode pin the activity that the VCD gave another pin of its net (for `ANTENNA_1`, the clock's 2 transitions a period), and still fails on any other pin without VCD activity. The diode's internal power nearly cancels between rise and fall, and the power figure read 9.6908 uW before and after (flow bench in a copy of the project with `allow` constrained, session rerun on the same routed database).

# gyre_ctrl: unknown state after power-up

## 1. Failure

The controller before the power-on reset was run through the reset test (`tests/logic/gyre_reset_tb.sv`, RTL simulation in Icarus, with an unused `por_n` port added so that the test compiles). It counted 6397 unknown bits on `therm`, `assist_en`, `code_out` and `test_mode` over the 32 power-up cases. With `en` high from power-up and `test` low, `assist_en` was asserted after two clocks while the code, `therm` and `code_out` stayed unknown to the end of the run, 32 us later. With `en` low from power-up, the mode flop stayed unknown until `en` rose.

## 2. Cause

Every flop was cleared only by a falling edge of `en`, and the mode flop only loaded at a rising edge of `en`. A part powered up with `en` already high sees neither. The reset synchroniser still released the loop after two clocks, so the code register ran from an unknown value, and a mode flop that powered up set would have held the part in test mode with the assist off.

## 3. Fix

The active-low input `por_n` from the analog domain is combined with `en` into the synchroniser's asynchronous clear and clears the mode flop directly. With `por_n` low at time 0 and released 4.25 us later, the reset test counts no unknown bit in any of its cases (`tclsh scripts/logic.tcl`, `unknown_outputs`, RTL simulation in Icarus). With `en` already high, the loop starts in normal mode two clock edges after `por_n` rises.

# model: a circuit slip that the model's own row does not catch

## 1. Failure

The first planted circuit fault for the model drew the comparator's input device `Minn` at 1.5 um against 3 um for `Minp`. The model bench read the moved threshold as `model_comparator_offset_mv` = 50, but `model_undershoot` still held at tt with an error of 1.67 mV, so the fault was not caught (`signoff sim signoff/gyre.toml model --corner tt` on a patched copy).

## 2. Cause

`model_undershoot` compares the model with the transistor load step at the same corner, and the model takes its parameters from the same netlists. A slip that the characterisation reads is carried into both sides of the comparison, so the row can only catch a slip that the model does not describe. The comparator offset also barely moves the undershoot, which the auxiliary loop sets within the first microsecond, before the array code moves.

## 3. Fix

The planted fault `model_circuit_slip` halves the unit current device of `power_unit` (25 fingers instead of 50). The model bench reads `model_unit_ua` as 128.58 uA instead of 257.2 uA at tt, and `full_load` at 1.62 V runs the array to code 63 with no spare unit, so the row `spare_units` fails (both runs on the patched copy at tt, aux_ldo and bias extracted). The comparator threshold is left to the tester procedure of the datasheet.

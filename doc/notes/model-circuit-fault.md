# model: a circuit slip that the model's own row does not catch

## 1. Failure

The first planted circuit fault for the model drew the comparator's input device `Minn` at 1.5 um against 3 um for `Minp`. The model bench read the moved threshold as `model_comparator_offset_mv` = 50, but `model_undershoot` still held at tt with an error of 1.67 mV, so the fault was not caught (`signoff sim signoff/gyre.toml model --corner tt` on a patched copy).

## 2. Cause

`model_undershoot` compares the model with the transistor load step at the same corner, and the model takes its parameters from the same netlists. A slip that the characterisation reads is carried into both sides of the comparison, so the row can only catch a slip that the model does not describe. The comparator offset also barely moves the undershoot, which the auxiliary loop sets within the first microsecond, before the array code moves.

## 3. Fix

The planted fault `model_circuit_slip` draws the unit current device of `power_unit` with 200 fingers instead of 50. The model bench reads `model_unit_ua` as 1028.6 uA instead of 257.2 uA at tt, and the smallest rise between forced codes in `test_mode` falls to 0.142 mV against the 0.2 mV row, so `test_mode` fails (both runs on the patched copy at tt, aux_ldo and bias extracted). The comparator threshold is left to the tester procedure of the datasheet.

A first choice halved the unit instead (25 fingers). It moved `model_unit_ua` to 128.58 uA and failed `spare_units`, with no spare unit at 10 mA and 1.62 V, but the fault check then simulated `full_load` at six points, and the clean-clone `.ci/run` took 1912 s with 335 s in the faults, above its 30-minute aim. `test_mode` is a single run at tt.

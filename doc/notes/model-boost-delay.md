# model: boost delay read from a step that oscillates

## 1. Failure

The first characterisation of the auxiliary OTA boost took its delays from a 20 mV step of the error to half the extra tail that the boost drew at the end of the step. At ff_hot the model bench stopped with "extra tail already on before the step" (`signoff sim signoff/gyre.toml model --corner ff_hot`, aux_ldo and bias extracted), and at tt the delay off moved from 24 ns to 4 ns when the step was shortened from 1 us to 0.5 us.

## 2. Cause

With the pass gate held and the error held at 19 mV, the boost does not settle in `benches/model/aux_boost.sp`. Its extra tail pulses between about 2 and 175 uA with a period of about 85 ns at ff_hot, and at tt it rises to 154 uA, falls back to 6 uA and creeps up again over the step. The value at the end of the step therefore depends on where the step ends in that cycle. At ff_hot it fell at a low point, so half of it lay below the extra tail that the boost draws at rest (1.7 uA at ff_hot).

## 3. Fix

The delays are read against the DC law instead: half the extra tail that the fitted line gives at the step's error. The delay on runs from the error's rise to the first time the extra tail reaches that level, and the delay off from the error's fall to the last time it is above it, or none if that comes before the fall. The tests of `tests/model.test` include an extra tail that pulses during the step. The model carries the DC law, so where the boost pulses its mean extra tail is lower than the model's. The pulsing is seen with the loop open at the OTA, and the whole-circuit wake gives the check that matters (`doc/runs/model.md`, section 7).

## 4. Open

With the boost of the final `make model-runs` the model's wake at tt falls 27.50 mV against the transistors' 33.30 mV, 5.80 mV short of the 5 mV target, while ff_hot agrees within 4.16 mV (`doc/runs/model.md`, section 7). The DC law overstates a boost that pulses, which is the likely cause. At ss_cold that boost draws 92 uA with VOUT at VREF, so the characterisation stops and there is no model at that corner.

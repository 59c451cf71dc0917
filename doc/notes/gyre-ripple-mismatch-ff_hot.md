# gyre: late settling in one ff_hot mismatch sample

## 1. Failure

In `make mismatch` (`steady` at ff_hot, 30 fixed-seed samples, schematic netlists, `doc/runs/mismatch.md`) sample 30 reads 47.45 mV of ripple in the 45 to 60 us window, above the 20 mV of the row `ripple`. The other 29 samples read 5.5 to 16.0 mV. The row itself is judged on the nominal run alone, which reads 11.5 mV (clean-clone CI run), so CI does not see this sample.

## 2. Cause

Not found yet. The sample's VOUT falls to 1.158 V at 45.7 us, 4.7 us after the reference ramp ends, and returns to between 1.19 and 1.205 V from about 48 us on, with the code between 7 and 9. The figure is therefore a late settling after wake-up inside the ripple window rather than a wider steady dither. The mean output of the sample is 1.1946 V.

## 3. Fix

None yet. The next steps are to rerun the sample with its waveform of the code and the auxiliary current, to find whether the array or the auxiliary LDO runs out at the end of the ramp, and then to mend the circuit rather than move the window.

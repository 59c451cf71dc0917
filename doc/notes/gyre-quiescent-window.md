# steady: output capacitor charge in the quiescent current

## 1. Failure

The six mismatch samples of `steady` at tt spread the quiescent current from 37.43 to 50.42 uA (sigma 4.45 uA), one sample above the 50 uA row, while every block's bias current moves by far less under mismatch (`signoff sim signoff/gyre.toml steady --corner tt`, aux_ldo and bias extracted).

## 2. Cause

`iq_ua` was the mean supply current minus the mean load current over the 15 us window from 45 to 60 us. The dither leaves VOUT at a different point of its ripple at the two ends of the window, and the 10 nF output capacitor takes or returns that charge. At tt VOUT ended the window 6.46 mV above its start, which is 4.30 uA over 15 us. The six samples differed by -3.1 to 5.6 mV, so the error changed sign from sample to sample. The efficiency figure carried the same error.

## 3. Fix

`steady` averages the current of the output capacitor's series resistor and of the board's 100 nF decoupling capacitor over the same window and takes both from the supply current before it forms `iq_ua` and `efficiency_pct`. The controller's supply current from the flow bench stands in the same deck as a current source. At tt the nominal run then reads 43.96 uA and 98.72 % (`signoff sim signoff/gyre.toml steady --corner tt --samples 0`, aux_ldo and bias extracted), with 4.32 uA taken out for the output capacitor and 0.03 uA for the decoupling capacitor.

# Bias mirror ratio with multi-finger devices

## 1. Failure

The first bias netlist drew `Mn2` as one nfet_01v8 with nf=4 and the `tail_aux` and `tail_rep` mirrors with nf=14 and nf=2, each finger 1 um wide at L = 2 um, against the single-finger reference `Mn1`. In `bias_dc.sp` at tt (schematic simulation) `tail_aux` came out 14.09 uA while the single-finger `casc` output carried 0.89 uA, a ratio of 15.8 instead of 14.

## 2. Cause

At this geometry and bias (weak inversion, VGS near 0.69 V) the kit model does not scale a multi-finger device like the same number of single-finger copies. A separate operating point at tt with VGS = 0.69 V and VDS = 0.5 V gave 16.0 times the current of one W = 1 um finger for nf=14, against exactly 14 for mult=14.

## 3. Fix

Every mirror device is now the unit device (W = 1 um, L = 2 um, nf=1). The outputs use the kit's `mult` (14, 2 and 1), and `Mn2` is four separate instances so that each copy gets its own mismatch draw. The ratio to `Mn1` is then set by the drain voltage alone, and `bias_dc.sp` at tt gives 13.95, 2.00 and 1.01 uA.

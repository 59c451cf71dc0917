# power_unit: driver PMOS leakage into vgon

## 1. Failure

In `array_bias_loop.sp` at ff_hot, with the bench tail sink still at 2 uA, the DC loop gain of the replica loop was 34.4 dB with 63 units on and 39.3 dB with every unit off (schematic simulation). The loop gain should not depend on the code.

## 2. Cause

When a unit is on, its driver PMOS (W 1 um, L 0.15 um) is off with VSG 0, but it still passes 4.6 nA at ff and 85 C. Its drain is the unit gate, and the on NMOS connects that gate to vgon. The leakage of 63 drivers, about 0.29 uA, therefore flows into vgon. This is a sizeable fraction of the OTA branch current, and it loads the OTA output.

## 3. Fix

The driver PMOS length is now 0.35 um, which lowers its off current at ff_hot to about 2 pA. Pull-up time is unchanged at about 1 ns (unit fall time 0.9 to 1.3 ns in `power_unit_switch.sp` over the corner trials). With the tail scaled to 3.2 uA, `array_bias_loop.sp` at ff_hot now gives 38.08 dB with 63 units on and 38.08 dB with none.

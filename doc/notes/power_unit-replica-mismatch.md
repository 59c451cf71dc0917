# power_unit: spare units under replica mismatch

## 1. Failure

At 10 mA, ss, 85 C and 1.62 V the array had 8 units to spare nominally, and in mismatch samples of `full_load` the upper dither code spread over about 10 codes (sigma 4.7 units). Mean minus three sigma of `spare_units` was therefore below zero, against the row's limit of 4 units (schematic simulation).

## 2. Cause

A single replica finger of 0.3 um2 in `array_bias` sets the current of every unit, so its threshold mismatch moves the whole array at once. With the kit's pfet_01v8 coefficient (5.86 mV um) and a gm/I near 11 per volt at ss and 85 C, that is about 10% sigma of unit current. The units themselves average out, because each has 50 fingers and about 40 of them are on at full load. The nominal margin was also thin, because 0.2 mA units need about 55 units at 0.174 mA (ss, 85 C) for 10 mA.

## 3. Fix

The replica resistor is now 233 kOhm instead of 300 kOhm, so a unit carries 0.26 mA at tt and 0.225 mA at ss, 85 C and 1.62 V, and the array needs about 42 units there. The replica current rises from 4.0 to 5.2 uA at tt, which is the whole cost in quiescent current. The unit and the replica finger also moved to L 0.18 um (note on off-state leakage), which changes their matching little.

More replica area was rejected, because at the same current density every further finger costs 5 uA of quiescent current, and a lower gm/I through a longer channel needs a VSG that the replica OTA cannot follow at 1.62 V. The larger unit has a cost in ripple. At tt it turns the one-unit dither into a four-clock dither over three codes (note on the late array step), and the ripple rises to about 10 mV, inside the 20 mV row but above the 8 mV design target.

The table below gives the figures after the fix (schematic simulation).

| Figure | Value | Source |
|---|---|---|
| Unit to replica ratio, 30 draws at ss, 85 C, 1.62 V | 43.6 to 66.1, mean 51.3, sigma 10.2% | `benches/blocks/power_unit_match.sp` |
| Spare units, nominal | 20 (dither 41 to 43) | `signoff sim signoff/gyre.toml full_load --corner ss_cold --at temp=85` |
| Spare units, 6 fixed-seed samples | 13 to 24, mean 19.8, sigma 3.9 | same, `--samples 6` |
| Mean less three sigma, 6 samples | 8.1 units | same |

The unit's mismatch term still follows sqrt(W L mult) with `mult` 50, so each unit instance is its own draw, and the 63 switching units must stay separate instances in `spice/power_array.tcl`.

# power_unit: unit-to-replica ratio

## 1. Failure

The unit was first drawn as one pfet_01v8 of 50 fingers (W 100 um, nf 50) against the single 2 um replica finger in `array_bias`. In `power_unit_dc.sp` at tt and 1.8 V the unit carried 0.191 mA for a replica current of 4.01 uA, a ratio of 47.6 instead of 50 (schematic simulation).

## 2. Cause

The kit's pfet_01v8 subcircuit computes its threshold shift (`delvto`) from the total width of the instance, not from the finger width W/nf. A 100 um device with nf 50 therefore has a threshold about 9 mV higher than a single 2 um finger at the same bias (0.709 V against 0.700 V in an operating point at tt). At the replica's gm/I of about 12 per volt, the 9 mV shift costs 5% of current. The drawn fingers are identical, so the shift comes from the model and not from the layout.

## 3. Fix

The unit is now one 2 um finger with `mult` 50, which the kit symbol passes on as `m=50`. The model then sees the same W as the replica, and the mismatch term still scales with the full area through sqrt(W L mult). The table below gives the ratio after the fix, from `power_unit_dc.sp` (schematic simulation).

| Run | VIN | Ratio |
|---|---|---|
| tt | 1.8 V | 49.97 |
| tt | 1.62 V | 49.88 |
| ss_cold | 1.62 V | 49.75 |
| ff_hot | 1.98 V | 50.45 |

At ff_hot the remaining 0.9% comes from vrep sitting 5 mV above VOUT, so the unit's VSD is 5 mV larger than the replica's.

The layout must still draw 50 fingers of 2 um at L 0.15 um, and LVS must merge the parallel devices.

# aux_ldo: OTA load pair

## 1. Failure

The OTA load pair, first sized as single pfet_01v8 devices at L = 1 um, could not reach the VSG of the pass device. The GYRE design review (finding R1) sets the load W/L so that its VSG at the 7 uA branch current equals the pass VSG at the 0.6 mA target. The pass device (W = 1000 um, L = 0.15 um, 100 fingers) needs 0.71 V at tt. A single L = 1 um device needs about 0.3 V more at the same current density, so equal VSG would take a load width of several millimetres.

## 2. Cause

The kit's pfet_01v8 threshold rises steeply with channel length. The table below gives VSG at 1 uA for diodes of equal W/L (26.7) at tt, 27 C and 1.8 V, from `aux_ldo_vsg` (schematic simulation).

| L (um) | VSG (V) |
|---|---|
| 0.15 | 0.638 |
| 0.25 | 0.811 |
| 0.50 | 0.910 |
| 1.00 | 0.951 |
| 2.00 | 0.973 |

## 3. Fix

Each load device is a series stack of three L = 0.15 um devices (W = 60 um, nf = 2, body at `vin`), so the stack keeps the short-channel threshold of the pass device. The gate area is 27 um2 per side, which meets the 15 um2 floor of finding R1, although the stack's effective length is 0.45 um rather than 1 um. A longer stack raises the VSG by body effect and needs far more width.

The table below compares the stack VSG at 7 uA with the pass VSG at the target current of each corner, 100 x (VREF / 4) / R_unit, with the pass device at VSD = VIN - 1.2 V. The figures come from `aux_ldo_vsg` at each corner's supply (schematic simulation).

| Corner | Target current (mA) | Stack VSG (V) | Pass VSG (V) | Difference (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.600 | 0.716 | 0.707 | 9 |
| ss_cold, 1.62 V, -20 C | 0.547 | 0.887 | 0.899 | -12 |
| ff_hot, 1.98 V, 85 C | 0.671 | 0.494 | 0.440 | 54 |

The remaining difference at ff_hot comes from drain-induced barrier lowering in the pass device at VSD = 0.78 V. It is divided by the OTA's DC gain. With the first cut's gain of about 6 it put the nominal output 15 mV high at 3.4 mA and ff_hot (GYRE design review, section 4, case L2). The lag capacitor now raises the DC gain to 24 to 64 over corners (note on the DC gain at light load), so the same difference costs about 2 mV.

## 4. Check

In `aux_ldo_dc` at tt and 0.6 mA (schematic simulation) the pass gate sits at 1.092 V and the mirror node at 1.084 V.

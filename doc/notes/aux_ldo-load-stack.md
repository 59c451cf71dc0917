# aux_ldo: OTA load pair

## 1. Failure

The OTA load pair, first sized as single pfet_01v8 devices at L = 1 um, could not reach the VSG of the pass device. The GYRE design review (finding R1) sets the load W/L so that its VSG at the 7 uA branch current equals the pass VSG at the 0.6 mA target. The pass device (W = 1000 um, L = 0.15 um, 100 fingers) needs 0.71 V at tt. A single L = 1 um device needs about 0.3 V more at the same current density, so equal VSG would take a load width of several millimetres.

## 2. Cause

The kit's pfet_01v8 threshold rises steeply with channel length. The table below gives VSG at 1 uA for devices of equal W/L (26.7) at tt, 27 C, from the operating-point run `build/aux/vthl.sp` (schematic simulation).

| L (um) | VSG (V) |
|---|---|
| 0.15 | 0.64 |
| 0.25 | 0.81 |
| 0.50 | 0.91 |
| 1.00 | 0.95 |
| 2.00 | 0.97 |

## 3. Fix

Each load device is a series stack of three L = 0.15 um devices (W = 60 um, nf = 2, body at `vin`), so the stack keeps the short-channel threshold of the pass device. The gate area is 27 um2 per side, which meets the 15 um2 floor of finding R1, although the stack's effective length is 0.45 um rather than 1 um. A longer stack of seven devices raised the VSG by body effect and needed more than 80 um of width per device.

The table below compares the stack VSG at 7 uA with the pass VSG at the target current of each corner. The figures come from `build/aux/stack.py` (operating points, schematic simulation), with the pass device at VSD = VIN - 1.2 V.

| Corner | Target current (mA) | Stack VSG (V) | Pass VSG (V) | Difference (mV) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.60 | 0.716 | 0.709 | 7 |
| ss_cold, 1.62 V, -20 C | 0.54 | 0.887 | 0.899 | -12 |
| ff_hot, 1.98 V, 85 C | 0.68 | 0.494 | 0.444 | 50 |

The remaining difference at ff_hot comes from drain-induced barrier lowering in the pass device at VSD = 0.78 V. It is divided by the OTA gain (about 6), so a copy of `aux_ldo_dc.sp` run at ff_hot (schematic simulation) reads an output error of +12.5 mV at 0.6 mA. This is the largest systematic error seen at the three corners and must be reduced before the block is signed off, either by a higher OTA gain or by a stack sized for the ff_hot corner.

## 4. Check

In `benches/blocks/aux_ldo_dc.sp` at tt (schematic simulation) the pass gate sits at 1.092 V and the mirror node at 1.085 V with 0.6 mA of auxiliary current.

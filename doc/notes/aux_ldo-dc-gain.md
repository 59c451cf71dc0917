# aux_ldo: DC gain at light load

## 1. Failure

With the array code at 0 the auxiliary LDO carries the whole load, so its own load regulation sets the output. In the first cut, VOUT at 0.1 mA was 1.2192 V at tt, 1.2099 V at ss_cold and 1.2429 V at ff_hot, 14 mV below the trip of the release clamp (GYRE design review, section 4, case L1). `light_load` with the first-cut aux_ldo schematic reads an error of 18.7 mV at tt, 9.5 mV at ss_cold and 38.4 mV at ff_hot (schematic simulation).

The same weakness shifted the mean output at 3.4 mA. In 30 fixed-seed samples of `steady` at ff_hot the first cut spanned 1.2095 to 1.2173 V around a nominal 1.2148 V, so the nominal alone used 15 mV of the 20 mV allowed (design review, case L2).

## 2. Cause

The OTA output resistance was set by R1 and R2 (100 kOhm) from the pass gate to the mirror node. The mirror halves it to about 50 kOhm, which gave an OTA gain near 6. Any load away from the balance point needs the pass gate to move away from the mirror node, and the output error is that step divided by the gain. From 0.6 to 0.1 mA the pass gate rises by 117 mV at tt and 139 mV at ff_hot (`aux_ldo_dc`, schematic simulation). At ff_hot it already sits 87 mV above the mirror node at 0.6 mA, because drain-induced barrier lowering at VSD = 0.78 V puts the pass VSG about 54 mV below the stack's at the target (note on the OTA load stack).

The resistor could not simply be raised. The crossover is A x gm_pass / (2 pi x 10 nF) and the gate pole is 1 / (2 pi x R_out x C_gate), so their ratio falls with the square of R_out (note on the gate pole).

## 3. Fix

Four 5 pF MIM units (C3 to C6, 50 x 50 um each) now sit in series with the resistor, which is R1 and R2 and the parallel pair R21 and R22 (125 kOhm). At DC no current flows through the branch, and the gain is that of the five-transistor OTA itself, set by the output resistance of M2 and the load stack. Above the lag zero, 1 / (2 pi x 125 kOhm x 20 pF) or about 64 kHz, the resistor sets R_out near 60 kOhm, so the crossover and the gate pole stay close to those of the first cut. The bottom plates sit on the mirror node, which is a diode and low in impedance.

The lag zero must stay below the lowest crossover, which is at 0.1 mA and ff_hot (0.14 MHz), where the pass device's transconductance is lowest. A smaller capacitor moves the zero toward that crossover and costs margin there. The DC gain at ff_hot and light load is limited by the load stack, whose drain-side device has only about 0.2 V across it when the pass gate sits 0.27 V below VIN.

The table below gives the DC gain from `aux_ldo_dc` (pass gate step over output step from 0.6 to 0.1 mA, bias and comparator cells in place) and the light-load error from `light_load` (schematic simulation).

| Corner | DC gain, first cut | DC gain | Light-load error, first cut (mV) | Light-load error (mV) |
|---|---|---|---|---|
| tt | 6.2 | 51.4 | 18.7 | 1.65 |
| ss_cold | 6.2 | 64.1 | 9.5 | 0.30 |
| ff_hot | 5.3 | 24.5 | 38.4 | 7.62 |

The mean output at 3.4 mA from `steady` (schematic simulation, nominal and six fixed-seed samples) is given in the next table.

| Corner | Nominal (V) | Six samples (V) |
|---|---|---|
| tt | 1.1988 | 1.1974 to 1.2014, sigma 1.4 mV |
| ss_cold | 1.1982 | 1.1969 to 1.2008, sigma 1.5 mV |
| ff_hot | 1.2018 | 1.2008 to 1.2040, sigma 1.5 mV |

The lag costs phase margin near the zero. In `loop_ac` (schematic simulation) the margin at 0.1 mA falls from about 90 deg in the first cut to 72.1 deg at tt, 74.8 deg at ss_cold and 69.6 deg at ff_hot. From 1 to 10 mA it stays between 61.3 and 91.0 deg.

## 4. Open: ripple in the dither

The lag adds about 3 mV of ripple at tt, because its zero lies below the dither frequencies, so the loop dithers at its high-frequency gain and the slow part of the lag keeps a memory of about 1 mV between states. With the 0.26 mA array unit the ripple stays above its 10 mV design target at tt and ff_hot (the row limit is 20 mV). The table below gives the attempts, each a variant of this schematic run in `steady` at tt (`signoff sim signoff/gyre.toml steady --corner tt`, schematic simulation). The variants were not committed.

| Variant | Ripple at tt (mV) | Other effect |
|---|---|---|
| 10 pF lag, 100 kOhm | 10.2 | margin at low load falls |
| 20 pF lag, 100 kOhm | 11.9 | |
| 30 pF lag, 100 kOhm | 12.1 | |
| 40 pF lag, 100 kOhm | 11.8 | |
| 300 kOhm across the 20 pF lag | 10.5 | light-load error about 18 mV at ff_hot |
| 600 kOhm across the 20 pF lag | 11.1 | light-load error about 14 mV at ff_hot |
| 150 kOhm output resistor | not run | margin 54.2 deg at ss_cold and 1 mA |
| 125 kOhm output resistor, 20 pF (kept) | 10.1 | 11.6 mV at ff_hot, 4.5 mV at ss_cold |

More tail current in the OTA, or a smaller array unit with a second replica finger, are the next steps.

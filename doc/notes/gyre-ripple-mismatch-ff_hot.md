# gyre: late settling in one ff_hot mismatch sample

## 1. Failure

In `make mismatch` (`steady` at ff_hot, 30 fixed-seed samples, schematic simulation) sample 30 reads 47.45 mV of ripple in the 45 to 60 us window, above the 20 mV of the row `ripple`. The other 29 samples read 5.5 to 16.0 mV. VOUT falls to 1.158 V at 45.7 us and returns to 1.19 to 1.205 V from about 48 us on, where the code dithers between 8 and 9. The mean output of the sample is 1.1946 V. The row itself is judged on the nominal run, so CI does not see this sample.

## 2. Cause

The array joins the loop too late in the reference ramp at ff_hot, and the code that the controller has counted up in the meantime overshoots the load after the ramp has ended.

The start-up hold in `array_bias` keeps `vgon` at `vin` until its VREF detector trips. The detector is an inverter on VREF, and its trip point follows VIN, so at 1.98 V it releases `vgon` only at VREF 0.886 V (30.6 us). At ff_hot the auxiliary LDO already carries the whole load from VREF 0.42 V (15 us) on, and the comparator asks for a unit at every clock while no unit conducts. The code is 15 at the release. Within the next 2.5 us `vgon` falls to its working level, the array then sources nearly twice the load, VOUT rises above VREF, and the auxiliary LDO is cut off while the code counts down by one unit a clock.

The table below compares the sample with the nominal ff_hot run. The figures come from the decks that `make mismatch` writes for the two runs, rerun with the code bits, `vgon`, the pass gate, `allow`, the auxiliary current and the detector output saved (schematic simulation). The rerun reproduces 47.45 mV exactly. Note that the deck must be run with the kit's ngspice init file (`ngbehavior=hsa`) beside it, because without it the same deck reads 7.71 mV.

| Event | Nominal ff_hot | Sample 30 |
|---|---|---|
| Hold released (`release` at VIN/2) | 30.49 us, VREF 0.884 V | 30.56 us, VREF 0.886 V |
| Peak code | 18 at 33 us | 19 at 34 us |
| Settled code | 9 to 11 | 8 to 9 |
| Auxiliary current below 50 uA | 33.0 to 39.0 us | 33.3 to 44.7 us |
| Largest VOUT above VREF | 61 mV at 35.4 us | 70 mV at 41.5 us |
| Lowest VOUT from 45 to 60 us | 1.1963 V | 1.1583 V at 45.7 us |

In the nominal run the excess of about 8 units is absorbed by the rising reference, which meets VOUT at 39 us, before the ramp ends. The units of sample 30 are stronger (settled code 8 to 9), its code peaks one unit higher, and its excess of about 10 units outlasts the ramp. VOUT stands at 1.269 V at 41.5 us, 70 mV above VREF and at the edge of the release clamp's trip. The code reaches 9 at 43.8 us, the array current falls below the load, and the auxiliary LDO must bring its pass gate from 1.947 V, where it was cut off, to about 1.52 V. Until it gets there, near 46 us, VOUT dips to 1.158 V, and the comparator, reading a low auxiliary current, takes the code down to 7 before the loop returns to the dither at 48 us.

The same run rules out the other candidates. The release clamp trips ten times, for at most 65 ns each, between 33.3 and 39.6 us and never after, so `allow` is high throughout the measurement window and no restart of the code takes place there. With the change below, the sample settles at an auxiliary current of 0.560 mA against 0.599 mA in the nominal run, inside the 0.499 to 0.812 mA that the 30 samples read with the change, so the offset of the comparator and the sense copy in this draw shifts the target only slightly and does not set off the failure. The code falls by exactly one unit a clock from 19 to 7, so no rule of the controller holds it.

## 3. Fix

MD1, the load of the VREF detector in `array_bias`, is lengthened from L = 2 um to L = 20 um at the same W = 0.42 um. The weaker load moves the trip point down and toward the NMOS threshold, so it follows the OTA's input pair rather than VIN. The replica loop needs no change, and the hold still keeps every unit off until the detector trips.

The table below gives the hold release from `array_bias_start` (VREF when `vgon` is 50 mV below `vin`, `signoff sim benches/extra/blocks.toml array_bias_start --corner C`, schematic simulation), run on the netlist with L = 2 um and on a copy with L = 20 um.

| Corner | Release, L = 2 um | Release, L = 20 um |
|---|---|---|
| tt | 0.756 V, 26.2 us | 0.673 V, 23.4 us |
| ss_cold | 0.704 V, 24.5 us | 0.697 V, 24.2 us |
| ff_hot | 0.769 V, 26.6 us | 0.686 V, 23.9 us |

The block bench shows `vgon` leaving `vin` at ff_hot before the detector trips, because the OTA already pulls against MH. The units only conduct once MH lets go, which in the whole circuit happens at VREF 0.679 V (23.7 us) with the new MD1 instead of 0.886 V. The replica current, the unit current and `vgon` after settling are unchanged at every corner.

The table below gives `steady` on netlist copies with the new MD1 (the decks of `make mismatch`, schematic simulation).

| Run | Ripple | Mean output | Codes, 45 to 60 us | Before the change |
|---|---|---|---|---|
| ff_hot, sample 30 | 9.39 mV | 1.2010 V | 8 to 9 | 47.45 mV, 1.1946 V |
| ff_hot, nominal | 11.11 mV | 1.2019 V | 9 to 11 | 11.33 mV, 1.2018 V |
| tt, nominal | 10.31 mV | 1.1988 V | 10 to 12 | 10.29 mV, 1.1988 V |
| ss_cold, nominal | 4.58 mV | 1.1982 V | 11 to 12 | 4.58 mV, 1.1982 V |

With the new MD1 the code of sample 30 peaks at 14 at 28.8 us and reaches its dither by 35 us, the auxiliary LDO is cut off only from 29.2 to 33.0 us, and VOUT never rises more than 55 mV above VREF. The table below gives all 30 ff_hot samples of `make mismatch` before and after the change (netlist copies, schematic simulation).

| Figure | Before | With the new MD1 |
|---|---|---|
| Ripple, least to greatest | 5.50 to 47.45 mV | 5.15 to 13.41 mV |
| Ripple, mean and sigma | 11.0 mV, 7.55 mV | 7.92 mV, 2.65 mV |
| Ripple, mean plus 3 sigma | 33.7 mV | 15.9 mV |
| Mean output, least to greatest | 1.1946 to 1.2046 V | 1.1989 to 1.2047 V |
| Mean output, mean -/+ 3 sigma | 1.1955 to 1.2078 V | 1.1976 to 1.2067 V |

Every sample reads less ripple than before, by 0.3 to 8.2 mV apart from sample 30, because a start-up residue reached into the window in many of them. The auxiliary LDO leaves cut-off by 33.0 us at the latest, 12 us before the window opens. The 30 tt samples move little, because the hold there already releases close to the OTA's own start. Their ripple reads 3.44 to 10.31 mV with a mean plus 3 sigma of 10.90 mV (10.98 mV before), each sample within -0.6 to +0.2 mV of its earlier figure, and the mean output is unchanged at 1.1948 to 1.2044 V for mean -/+ 3 sigma. A detector load of L = 8 um was also tried on sample 30, which releases at VREF 0.754 V and reads 9.52 mV, with the code peaking at 15. The longer load leaves more margin, so L = 20 um is kept.

`startup` at 1.62 V reads 39.80 us at ff_hot and 39.86 us at ss_cold with the new MD1, the same as before (`signoff sim signoff/gyre.toml startup --corner C` and a netlist copy of its deck, extracted layout of aux_ldo and bias, schematic simulation of the other blocks).

The other two sets of `make mismatch` were also rerun on netlist copies (schematic simulation). The 30 ss_cold samples of `steady` read within 0.05 mV of their earlier ripple, with a mean plus 3 sigma of 10.48 mV (10.47 mV before), and the 30 samples of `full_load` at ss, 85 C and 1.62 V give the same spare units as before in every sample (mean less 3 sigma 10.0 units).

With the change committed, `make mismatch` (`doc/runs/mismatch.md`, 30 fixed-seed samples a run, schematic netlists) gives the same figures. At ff_hot the ripple spans 5.15 to 13.41 mV, with a mean plus 3 sigma of 15.9 mV, and the mean output 1.198 to 1.207 V at mean minus and plus 3 sigma. At ss, 85 C and 1.62 V the spare units read a mean minus 3 sigma of 10.0. The other whole-circuit benches ran with the change in the clean-clone CI run that the README cites. The crossings were not rerun, because their block benches hold VREF at 1.2 V, where the detector has tripped with either load.

# gyre: load-step undershoot of 45.6 mV at ss_cold

## 1. Failure

The `load_step` bench read 45.58 mV of undershoot at ss_cold in the clean-clone run of bee4c35, above the 40 mV of the stretch row `undershoot_stretch`, against 17.72 mV in the CI run of 1866f79. The same design read 9.97 mV at tt and 13.90 mV at ff_hot. A copy of the bench deck with more nodes saved read 45.64 mV at ss_cold, with a level of 1.2215 V before the step (the mean from 25 to 30 us) and a minimum of 1.1759 V after it.

## 2. Cause

The loop had not settled when the bench took its level before the step. The fall after the step itself was about 12 mV at ss_cold.

After the start-up hold of `array_bias` releases at VREF 0.67 V, the replica OTA slews `vgon` down from VIN over the 18 pF of CD with its tail current alone. Since that tail was cut from 6 to 2 uA, the rail falls at about 0.07 V/us at ss_cold, so `vgon` came within 10 mV of its 0.59 V working level only at 21.3 us. Until then each unit carried too little current, the comparator kept asking for more, and the code climbed to 13, where 4 to 5 units carry the 1.7 mA. As `vgon` arrived, the 13 units drove VOUT up to 1.261 V at 21.6 us, and the code then came down one unit a clock. VOUT fell back through 1.2 V only at 28 to 29 us and stood at 1.179 V just before the step. The mean from 25 to 30 us was therefore 22 mV above the settled level. The same failure and the same cause are recorded for the first cut of the rail at 2 uA in the note on the on-level rail slew at start-up.

The table below gives the runs made to separate the causes. Each one is a copy of the deck written by `signoff sim signoff/gyre.toml load_step --corner ss_cold`, run with `ngspice -b run.sp` and the start-up file that `signoff` writes, with `aux_ldo` and `bias` extracted and the other blocks as schematics. The code peak is taken before 30 us.

| Run | Change in the copy | Before the step (V) | Minimum (V) | Undershoot (mV) | Code peak | `vgon` settled |
|---|---|---|---|---|---|---|
| 1 | none | 1.2215 | 1.1759 | 45.64 | 13 | 21.3 us |
| 2 | step and windows 20 us later | 1.1980 | 1.1863 | 11.75 | 13 | 21.3 us |
| 3 | `tail_rep` at 6 uA, four more copies of its extracted mirror device | 1.1984 | 1.1863 | 12.13 | 5 | 11.5 us |
| 4 | start slew of section 3 in `array_bias` | 1.1984 | 1.1863 | 12.12 | 5 | 10.3 us |

Run 2 shows that the fall from a settled state is 11.75 mV, and run 3 that restoring the tail alone brings the figure back. The boost, the gate limit, the output sink and the leaner undershoot clamp were therefore not run one at a time.

## 3. Fix

`array_bias` has a start slew of four devices. The inverter MS1 (pfet_01v8, 0.42 / 8 um) and MS2 (nfet_01v8, 0.42 / 1 um) reads `vrep`, and while the replica carries less than about half its current (`vrep` below 0.58 to 0.61 V over the corners) its output `slew` turns on MS3 (nfet_01v8, 0.42 / 2 um), which pulls `vgon` down at 19 to 29 uA. MS4 (nfet_01v8, 1 / 0.15 um) on `release` keeps it off while the hold still holds `vgon` at VIN. Once VREF is up, `vrep` sits at VREF, MS3 is off and the inverter draws 1.6 pA at ss_cold, 30 pA at tt and 5.4 nA at ff_hot, from a DC sweep of the four devices alone at each corner. The 2 uA tail and its quiescent saving are kept. The gates of MS1 and MS2 add about 30 fF to `vrep`, beside the 0.55 pF of the OTA's input M1.

The figures below come from `signoff sim signoff/gyre.toml BENCH --corner C --samples 0` after `make netlists`, with `aux_ldo` and `bias` extracted and the other blocks as schematics. The runs used netlists of the edited `array_bias` schematic beside those of the committed other blocks.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Undershoot, before the fix, clean-clone run of bee4c35 (mV) | 9.97 | 45.58 | 13.90 |
| Undershoot, with the start slew (mV) | 12.87 | 12.12 | 13.89 |
| `overshoot_mv` of the same bench, before the fix (mV) | 66.32 | 63.00 | |
| `overshoot_mv` of the same bench, with the start slew (mV) | 66.30 | 61.55 | 68.92 |

The rise at tt comes from the same start. Before the fix the code peaked at 8 at 14 us, VOUT reached 1.248 V at 16 us and fell to 1.187 V at 20 us, and from 25 to 30 us it was still climbing back, so the level before the step read 1.1964 V against 1.1992 V now. The minimum after the step is 1.1864 V in both runs (copies of the tt deck with more nodes saved, the earlier `array_bias` netlist against the new one). The 12.87 mV is therefore the fall from a settled state, and the earlier 9.97 mV was low by the 2.8 mV that VOUT still lacked.

The `overshoot_mv` figures before the fix at tt and ss_cold come from the copies of the deck with more nodes saved.

## 4. Other rows

The start slew acts only between the hold's release and the replica's first half of current, so a row whose state had settled before the fix should not move. The table below gives the rows that were rerun with it, each from `signoff sim signoff/gyre.toml BENCH --corner C --samples 0` on the same netlists. The figures before the fix come from the same command on the earlier `array_bias` netlist where one is given, and otherwise from the clean-clone run of bee4c35.

| Bench and corner | Figure | Before | With the start slew |
|---|---|---|---|
| `steady`, tt | ripple, efficiency, quiescent | 9.40 mV, 98.77 %, 42.20 uA | 9.38 mV, 98.77 %, 42.20 uA |
| `steady`, ss_cold | mean, ripple | ripple 8.20 mV | 1.1985 V, 8.27 mV |
| `steady`, ff_hot | ripple, quiescent | 10.98 mV, 74.14 uA | 10.98 mV, 74.15 uA |
| `line_step`, ss_cold | deviation | 7.37 mV | 4.41 mV |
| `startup`, ss_cold | settling | 38.88 us | 39.80 us |
| `bias_loop`, tt | phase margin, no unit and 63 units on | 93.5, 93.3 deg | 93.0, 92.9 deg |
| `release`, ff_hot | overshoot, settling | 83.06 mV, settling not recorded | 83.05 mV, 5.83 us |
| `wake`, ff_hot | undershoot, sleep error | 38.37 mV, 13.08 mV | 38.42 mV, 13.08 mV |
| `entry`, ss_cold | time outside the band, short wake | 4.51 us, 27.63 mV | 4.51 us, 27.63 mV |
| `full_wake`, ff_hot | fall | 55.30 mV | 55.31 mV |
| `load_step`, ss_hot (ss, 1.62 V, 85 C) | undershoot, level before the step | 9.75 mV, 1.1932 V | 14.00 mV, 1.1984 V |

The `line_step` row read the same unsettled start, since it also takes its level from 25 to 30 us. At the crossing corner ss_hot (`signoff sim benches/extra/crossings.toml load_step --corner ss_hot --samples 0`) the undershoot rose as it did at tt, because VOUT was still 5 mV below its settled level before the step and the minimum after it moved by only 1 mV. `startup`, whose reference ramps over 40 us, settles at the time the reference itself enters the band. Before the fix VOUT ran ahead of the ramp and peaked at 1.2204 V after it, and with the start slew it follows the ramp and peaks at 1.2084 V.

The block bench `array_bias_start` (a copy of the deck on the new netlist, run by hand with the corner's models) gives the same replica current, unit current and `vgon` as before, 4.78 uA, 0.238 mA and 0.591 V at ss_cold and 5.16 uA, 0.257 mA and 0.913 V at tt, and the unit current never exceeds its final value. On its 40 us ramp `vgon` leaves VIN 0.85 us sooner at ss_cold and 0.26 us sooner at tt.


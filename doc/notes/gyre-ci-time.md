# gyre: sign-off run above its 30-minute aim

## 1. Failure

The clean-clone `.ci/run` of the first drawn release took 3877 s on 8 cores, with 3762 s in the `spec` check of `signoff/gyre.toml` (70 ngspice runs). The aim is 30 minutes. With `aux_ldo` and `bias` extracted, one `steady` run at tt took about 2.5 times the CPU time of the same run on schematics, and the single `test_mode` run took 1108 s, the longest of all.

## 2. Cause

Two causes were found, both in the simulator's work rather than in the circuit.

ngspice's `rusage` for one `steady` run at tt (60 us, same deck, netlists as below) gives the following counts.

| Netlists | Newton iterations | Time points | CPU time |
|---|---|---|---|
| every block schematic | 61,711 | 15,601 | 117 s |
| `aux_ldo` and `bias` as Magic extracts them | 128,767 | 17,369 | 179 s |
| `bias` extracted, `aux_ldo` schematic | 135,202 | 17,626 | 143 s |
| the same, `bias` without its parasitic capacitors | 140,548 | 17,803 | 171 s |
| the same, `bias` without its four rail-tied dummy transistors | 61,634 | 15,622 | 79 s |

The extracted netlists hold the dummies at the ends of the device rows, with drain, gate, source and body all on `vss` or all on `vin`. Such a transistor carries no current and has no capacitance to another net, but the SKY130 models give it internal drain, source and body nodes, and at exactly zero bias ngspice needs about twice as many Newton iterations at every time point of the whole circuit. Taking away the capacitors, merging the 100 pass fingers or turning the reversed fingers round changed nothing.

In `test_mode` the clock ran at 100 kHz, four periods a code. Every clock period costs about 150 time points at its edges (the comparator regenerates and the controller's outputs switch), against one point in 0.5 us between them, so the 256 clock periods made up most of the run's 44,157 points.

## 3. Fix

- `layout/extract.tcl`, run by `make layout`, extracts each drawn block in Magic with the same settings as the sign-off's own extraction (flattened, capacitance only) and leaves out every device whose terminals all lie on one net. The drawn dummies stay in the layout, where they serve the matching, and LVS still compares the whole layout. `signoff/gyre.toml`, `aux_ldo.toml` and `bias.toml` name the result as each drawn block's `extracted` netlist, which `signoff` matches against the schematic before it simulates it. For `bias` the capacitance between every pair of nets equals that of `signoff extract` exactly. For `aux_ldo` the total is the same, 2.253 pF. `steady` at tt then reads the same figures as before (ripple 10.747 mV, efficiency 98.779 %, quiescent 42.963 uA) in 113 s of wall time (`signoff sim signoff/gyre.toml steady --corner tt --samples 0`, extracted layout), and `aux_phase_margin` stays 70.118 deg (`signoff run signoff/aux_ldo.toml`).
- `test_mode` clocks at 25 kHz, one period a code. Each code is applied 5 us before its edge and read 30 us after it. The sequence starts one dwell late, because the controller leaves reset at the second clock edge after `en`. The run has 17,428 points and takes 212 s alone, and `min_step_mv` reads 0.73743 mV as before (`signoff sim signoff/gyre.toml test_mode --corner tt`, extracted layout).
- `startup` runs 100 us instead of 120 us, still 20 us past its 80 us limit.

With these changes the clean-clone `.ci/run` of commit c4c4912 took 1105 s on 8 cores, 1044 s of it in the `spec` check of `signoff/gyre.toml`, and every row met before was met again.

## 4. Model, flow and faults

The model bench at three corners, the flow bench and a second planted fault in `signoff/gyre.toml` brought the clean-clone `.ci/run` to 1912 s, 1523 s of it in the `spec` check and 335 s in the faults, because the first circuit fault failed `spare_units` and so simulated `full_load` at six points. The circuit fault now fails `test_mode`, a single run at tt, and the project's longest rows come first among its own. The clean-clone `.ci/run` of commit 113ed78 then took 1762 s, with 1590 s in the `spec` check and 126 s in the faults, and that of commit 4bed184 took 1749 s, with 1590 s and 114 s. The spec check is bound by the sum of its runs (about 11,250 s of ngspice time on 8 cores in the run of 1912 s), so its time moves by about a minute from run to run, and the margin to 30 minutes is under a minute.

## 5. Undershoot clamp and wake

The undershoot clamp, its lift devices in every array unit and the `wake` bench brought the clean-clone `.ci/run` of commit c8ca1a3 to 2637 s, 2330 s of it in the `spec` check and 253 s in the faults. Every row was met. Three causes were found.

- Each of the 64 units carried the two lift devices, tied off in 56 of them, so every whole-circuit run simulated 112 transistors and 64 nodes more than before. One `steady` run at tt, copied from that CI run's folder and run with one other run beside it, took 89.6 s with the devices in every unit and 71.9 s with them in units 1 to 8 only.
- The benches that judge a settled state simulated the 40 us soft start of the reference before each window, at a step of at most 10 ns.
- Runs slow each other down. Eight copies of that `steady` run at once took 137 to 165 s each, against 89.6 s alone, and in the CI run the nominal `steady` at tt took 372 s. The `spec` check is therefore bound by the sum of its runs, not by the longest.

The fixes below cut that sum.

- Units 1 to 8 are `power_unit_lift` cells and the other 56 units are the plain `power_unit`, with the same current cell (`doc/blocks/power_unit.md`).
- Every whole-circuit deck solves with KLU (`.options klu`). `steady` at tt read the same figures, 13 % faster.
- The whole-circuit decks step at most 20 ns instead of 10 ns. In the copied `steady` run at tt this took 11 % off the time and moved the ripple from 10.77 to 10.89 mV and the efficiency from 98.644 to 98.635 %.
- `load_step`, `line_step`, `full_load`, `release`, `light_load`, `disabled` and `wake` start with a 10 us reference ramp (the board's `tramp`), and their windows move 20 to 30 us earlier. Each window still starts after the code has settled: at 10 mA and ss_cold, 85 C, the code reaches its dither by about 50 us (`signoff sim signoff/gyre.toml full_load --corner ss_cold --at temp=85`), and `full_load` reads from 65 us. `startup` and `power_up` keep the 40 us soft start that they judge. `steady` keeps it as well, so that its ripple and efficiency stay comparable with earlier runs.
- `startup` ends at 85 us and `power_up` at 105 us, 5 us past their limits.
- The sleep sequence runs inside `wake`, and `disabled` runs 40 us.
- The rows of `wake` come first among the project's own rows, so that its three runs do not start last.

With these changes the clean-clone `.ci/run` of commit e2a28ff took 1516 s on 8 cores, 1273 s of it in the `spec` check and 197 s in the faults, of which nearly all is the single `test_mode` run of the circuit fault. Every row was met again. The rows whose windows moved read within their earlier spread: `load_step` 15.10 to 17.72 mV over the corners (15.47 to 20.93 mV before), because the step now meets the dither at another phase; `line_step` 4.03 to 7.18 mV (5.00 to 6.83 mV); `release_overshoot` 76.13 to 82.95 mV (76.28 to 83.21 mV); `wake_undershoot` 47.16 to 51.85 mV (47.13 to 51.83 mV); `light_load`, `sleep_load` and `disabled_output` within 0.02 mV. The margin to 30 minutes is about 280 s on this machine, and it is not large: a mismatch sample of `steady` took about 220 s in the run of c8ca1a3 and 115 s in that of e2a28ff, where the lift devices and the 20 ns step account for a factor of about 0.7 (0.80 and 0.89 in the copied runs above), so the load on the machine moved the run by about a third.

The clean-clone `.ci/run` of commit 5330299, whose benches are those of e2a28ff, took 1211 s, 998 s of it in the `spec` check and 165 s in the faults, with every figure within 0.06 mV of the run of e2a28ff except those of the three-code dither (`line_step` at tt read 6.06 mV against 4.26 mV). Since the work is the same, the difference in time comes from the load on the machine.

The clean-clone `.ci/run` of commit 1866f79, which changed only the internals of three record scripts outside the sign-off, took 1212 s, 988 s of it in the `spec` check and 181 s in the faults, with `line_step` at tt back at 4.26 mV.

## 6. Duty-cycle rows and the power-up run

The clean-clone `.ci/run` of commit bee4c35, which added the `entry` and `full_wake` benches, the output sink, the boost and the gate limit, did not finish within 30 minutes. Its `gyre` spec check ran 3264 s and ended in an error, because `power_up` had not finished after its 35 minutes at tt and ff_hot. At ss_cold it took 395 s. A copy of the tt run stopped at 25 us took 118 s, against 37 s without the boost and 39 s without the sink: from 21 us, where VIN has reached its rail and VREF is still below 0.1 V, both comparators have no tail current, the sink's `cmp_out` floats at about 0.93 V with its gate asserted and the boost's drive sits at 0.86 V, and ngspice takes many more Newton iterations a step. `power_up` now allows 90 minutes and leads the project's rows, and `signoff/pending` lists the undefined state (`start_float`) and the CI time (`ci_time`). The new benches themselves took 4 to 6 minutes a run in that CI run (`entry` 4.1 to 5.5, `full_wake` 3.9 to 4.6).

With the start devices of the sink and the boost, and with `power_up` on ngspice's own sparse solver (the notes on the outputs of the sink and the boost at power-up and on the power-up stall under KLU), `power_up` takes about 5 minutes a corner and is allowed 40. The clean-clone `.ci/run` of commit cef02ff passed in 2324 s, 1793 s of it in the `spec` check of `gyre` and 458 s in its faults. `make transitions` and `make wake-mismatch` ran beside it at a lower priority for the whole run, so its time is an upper bound for this machine. The spec check alone is about 30 minutes of about 45 whole-circuit runs, so the 30-minute aim needs fewer or shorter whole-circuit runs, for example the sleep-entry and wake cases folded into one deck, and stays open (`signoff/pending`, `ci_time`).

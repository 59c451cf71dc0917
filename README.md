# GYRE

GYRE is an analog-assisted digital LDO in SKY130. It takes a 1.62 to 1.98 V rail to 1.2 V for duty-cycled sensor and logic domains at up to 10 mA, from -20 to 85 C. A small auxiliary LDO holds the output against the reference at all times. A 64-unit PMOS current-cell array carries the bulk of the load, and a 1 MHz digital loop moves the array code only to keep the auxiliary LDO's own current near 0.6 mA, so the output never sees the code steps directly. A continuous-time clamp turns every array unit off while the output is more than 5% high, because the auxiliary LDO cannot sink current. Its mirror, the undershoot clamp, turns eight units on while the output is about 15 mV low at code 0, so a wake from a sleep load does not wait for the auxiliary LDO's pass gate to leave its resting state. An adaptive bias of the auxiliary OTA and a limit on its pass gate let the auxiliary LDO answer a wake from its first millivolts, and on a sleep entry the controller cuts the code by more than half a clock while the release clamp holds, after which an output sink takes the charge left at code 0.

```
            vin ───────────┬───────────────────────┬──────────────────┐
                           │                       │                  │
   vref ──┬──────────► aux_ldo ──────────────┐  power_array ◄── vgon ─ array_bias ◄── vref
          │           (OTA, pass, sense)     │  (64 x power_unit)     (replica loop)
          │              │vsense  │vtap      │      ▲   ▲
          │              ▼        ▼          │      │   │ allow
          │            comparator (StrongARM)│      │   │ lift
          │                 │ more           ├──────┴───┴──────────────────── vout
          │                 ▼                │               │
   clk ───┼────────────► gyre_ctrl ── therm[62:0] ─► array   release_clamp ◄─ vref
   en, test, code_in ──►    │  assist_en ─► aux_ldo          undershoot_clamp ◄─ vref, therm_0: lift
          │                 └─► code_out[5:0]
          └── bias (beta multiplier): OTA tails, cascode bias, clamp tail
   en ──────────► output_discharge: VOUT to ground while en is low, leakage sink
   vin ─────────► power_on_reset ── por_n ─► gyre_ctrl: flops cleared until VIN is up
   vout, vref ──► output_sink: at code 0, VOUT pulled back toward VREF after a sleep entry
   vout, vref ──► aux_boost ── tail ─► aux_ldo: OTA tail raised while VOUT is low
   vref ────────► gate_limit ── gate ─► aux_ldo: pass gate held near its sleep rest
          gyre_ctrl ◄── allow (release clamp): code more than halved a clock while low
```

## 1. Results

Every row below was judged by `signoff run` in `.ci/run`, in a clean clone of commit cef02ff with an empty HOME. That run passed, and `gyre`, `aux_ldo` and `bias` read SIGNOFF PASS in it. Its clone had no shared lock folder beside it, so the lock check of each configuration read not applicable there. `aux_ldo` and `bias` are drawn, and every bench simulates their extracted layouts (Magic, capacitance only, through `layout/extract.tcl`, which leaves out the dummies whose every terminal lies on one rail, as `doc/notes/gyre-ci-time.md` explains). The other leaves are not drawn and are simulated as schematics with wire-load estimates, so `signoff` reports the whole-circuit rows as met on the schematic. The tt column gives the nominal run, or the six mismatch samples for `mean_output` and each load, temperature or unit count where a row names several. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). The rows from `release_overshoot` down are the project's own. `steady` judges 30 to 60 us after a 10 us reference ramp, where it judged 45 to 60 us after a 40 us ramp before, so its figures are those of a settled state.

| Row | Bench | Limit | tt | Worst (where) | Source | Status |
|---|---|---|---|---|---|---|
| `mean_output` | `steady` | ≥ 1.18, ≤ 1.22 V | 1.1977 to 1.2008 (6 samples) | 1.2034 V (ff_hot sample 5) | extracted and schematic | met |
| `ripple` | `steady` | ≤ 20 mV | 9.38 | 10.991 mV (ff_hot) | extracted and schematic | met, above the 10 mV design target at ff_hot |
| `efficiency` | `steady` | ≥ 98.5 % | 98.77 | 98.773 % (tt) | extracted and schematic, controller from `flow` | met |
| `quiescent` | `steady` | ≤ 50 uA | 42.20 | 42.204 uA (tt) | extracted and schematic, controller from `flow` | met |
| `undershoot` | `load_step` | ≤ 60 mV | 12.92 | 13.937 mV (ff_hot) | extracted and schematic | met |
| `undershoot_stretch` | `load_step` | ≤ 40 mV | 12.92 | 13.937 mV (ff_hot) | extracted and schematic | met (stretch) |
| `line_step` | `line_step` | ≤ 40 mV | 5.70 | 7.503 mV (ff_hot) | extracted and schematic | met (stretch) |
| `full_load_output` | `full_load` | ≤ 20 mV | 1.48 to 1.53 (2 points) | 1.599 mV (ss_cold, 85 C, 1.62 V) | extracted and schematic | met |
| `spare_units` | `full_load` | ≥ 4 units | 24 to 27 (2 points) | 20 units (ss_cold, 85 C, 1.62 V) | extracted and schematic | met |
| `phase_margin` | `loop_ac` | ≥ 45 deg | 65.30 to 78.45 (4 loads) | 60.507 deg (ss_cold, 1 mA) | extracted and schematic | met |
| `aux_phase_margin` | `loop_ac` (`aux_ldo.toml`) | ≥ 45 deg | 70.78 to 78.43 (2 loads) | 68.507 deg (ff_hot, 0.1 mA) | extracted | met |
| `array_bias_margin` | `bias_loop` | ≥ 45 deg | 92.93 to 93.02 (2 points) | 92.736 deg (ff_hot, 63 units) | extracted and schematic | met |
| `startup` | `startup` | ≤ 80 us | 39.83 | 39.826 us (tt, 1.62 V) | extracted and schematic | met |
| `bias_start` | `bias_start` (`gyre.toml`, `bias.toml`) | ≤ 20 us | 3.043 | 8.684 us (ss_cold) | extracted | met |
| `test_mode` | `test_mode` | ≥ 0.2 mV | 0.737 | 0.73726 mV (tt) | extracted and schematic | met |
| `model_undershoot` | `model` | ≤ 10 mV | 1.469 | 1.580 mV (ff_hot) | model against extracted and schematic | met |
| `logic_bench` | `logic` | 0 failures | 0 | 0 | RTL in Icarus | met |
| `logic_reset` | `logic` | 0 outputs | 0 | 0 | RTL in Icarus | met |
| `route_violations` | `flow` | 0 violations | 0 | 0 | routed `gyre_ctrl` | met |
| `setup_slack` | `flow` | ≥ 0 ns | 11.412 | 11.412 ns (slow, 5 % derate) | routed `gyre_ctrl` | met |
| `hold_slack` | `flow` | ≥ 0 ns | 0.150 | 0.150 ns (fast, 5 % derate) | routed `gyre_ctrl` | met |
| `release_overshoot` | `release` | ≤ 100 mV | 79.37 | 83.064 mV (ff_hot) | extracted and schematic | met |
| `release_settle` | `release` | ≤ 10 us | 6.88 | 6.880 us (tt) | extracted and schematic | met |
| `sleep_load` | `wake` | ≤ 20 mV | 5.491 | 13.076 mV (ff_hot) | extracted and schematic | met |
| `wake_undershoot` | `wake` | ≤ 60 mV | 34.32 | 38.585 mV (ff_hot) | extracted and schematic | met, within the 40 mV design target |
| `entry_settle` | `entry` | ≤ 5 us | 4.389 | 4.514 us (ss_cold) | extracted and schematic | met, above the 2 us design target |
| `short_wake` | `entry` | ≤ 60 mV | 30.94 | 30.944 mV (tt) | extracted and schematic | met, within the 40 mV design target |
| `full_wake` | `full_wake` | ≤ 60 mV | 42.51 | 55.800 mV (ff_hot) | extracted and schematic | met, above the 40 mV design target at tt and ff_hot |
| `power_up` | `power_up` | ≤ 100 us | 59.81 | 59.921 us (ss_cold) | extracted and schematic | met |
| `disabled_output` | `disabled` | ≤ 0.1 V | 0.00004 | 0.014354 V (ff_hot) | extracted and schematic | met |
| `light_load` | `light_load` | ≤ 20 mV | 1.340 | 6.477 mV (ff_hot) | extracted and schematic | met |
| `por_release` | `por_start` | ≥ 0.9, ≤ 1.55 V | 1.178 | 0.985 to 1.346 V (ff_hot, ss_cold) | schematic | met |
| `por_ready` | `por_start` | ≤ 5 us | 1.714 | 2.142 us (ss_cold) | schematic | met |

The `power_up` runs take about 5 minutes a corner, now that the output sink and the boost are held off while VREF is low and the deck runs on ngspice's own sparse solver (the notes on the outputs of the sink and the boost at power-up and on the power-up stall under KLU). The flow bench prints the controller's power at 1 MHz under a one-unit dither, 9.691 uW at 1.8 V (5.38 uA) in the typical session (tt_025C_1v80); `steady` carries it as a current source from `vin`, so the quiescent and efficiency rows include the controller. The quiescent row is stated at tt. At ff_hot `steady` reads 74.12 uA, of which about 17 uA is the leakage sink of `output_discharge` (`doc/runs/budget.md`). The model's wake from sleep lies within -3.89, -4.35 and +4.16 mV of the transistors' at tt, ss_cold and ff_hot, inside its 5 mV design target, while its ripple (3.47, 3.15 and 10.38 mV) is lower than the transistors' at tt and ss_cold (`make model-runs`, `doc/runs/model.md`, section 7). The sleep entry of `entry` reaches code 0 through the controller's faster count-down in three clocks, and the output sink then takes VOUT back inside the band; the design targets still open are listed in `signoff/pending`.

The drawn blocks pass zero-error DRC (KLayout's deck and Magic's full rules) and an LVS match in the same run. Each configuration carries planted faults, patches that `signoff` applies to a copy and that must fail the item named. The table below gives the drawn figures and the faults.

| Block | Area and wiring | Devices matched | `signoff run` | Planted fault | Caught by |
|---|---|---|---|---|---|
| `aux_ldo` | 41,769 um2, 2253 fF of wiring | 34 devices, 11 ports | SIGNOFF PASS | `aux_ldo_layout_slip`: sense finger drawn at the cascode's 2 um width | `lvs` |
| `bias` | 4,502 um2, 236 fF of wiring | 25 devices, 6 ports | SIGNOFF PASS | `bias_start_slip`: start-up injection drain on `vss` in schematic and layout | `bias_start` at every corner |
| `gyre_ctrl` | 5,859 um2 of cells (98 flops) in a 140 by 140 um die | routed by the stock flow | part of `gyre` | `logic_slip`: the settled-span window reads one code twice and drops another, so `code_out` loads after seven clocks instead of eight | `logic_bench` |
| `power_unit`, `power_unit_lift` | not drawn | | part of `gyre` | `model_circuit_slip`: 200 fingers instead of 50 in both unit cells, `model_unit_ua` four times higher | `test_mode` |

`doc/plots/aux_ldo_layout.png`, `doc/plots/bias_layout.png` and `doc/plots/gyre_ctrl_layout.png` show the layouts (`make layout-plots`, `make flow-plot`).

The long runs outside CI are recorded in `doc/runs/`, failures included: `mismatch.md` (`make mismatch`, 30 fixed-seed samples a run on schematic netlists), `crossings.md` (`make crossings`, each block's own bench and the loop and start-up rows at six crossing corners, drawn blocks extracted), `model.md` (`make model-runs`, the model's load, wake and supply sequences, its ripple spectrum and the output noise estimate), `budget.md` (`make budget`, the quiescent current by block at three corners), `load_sweep.md` (`make load-sweep`), `transitions.md` (`make transitions`, wakes to other loads, sleep entries, wakes soon after a sleep entry and `en` pulses) and `wake_mismatch.md` (`make wake-mismatch`). The table below gives the mismatch results against the design targets (`doc/runs/mismatch.md`, 30 fixed-seed samples, schematic netlists, and `doc/runs/wake_mismatch.md`, 10 samples, extracted). `mismatch.md` was run before the undershoot clamp was added; the clamp does not act in `steady` or `full_load`, where the code is above 0. `mismatch.md` was made on the design before the faster count-down, the output sink, the boost, the gate limit and the leaner `array_bias`, and was not rerun on it (`signoff/pending`, `records_not_rerun`). `crossings.md`, `transitions.md` and `wake_mismatch.md` were rerun on the design of cef02ff. `budget.md` and `model.md` were run on the design just before it, without the start devices of the sink and the boost and the start slew of `array_bias`, which act only while VREF is low or before the replica reaches half its current. Every row holds at every crossing corner, the closest being `full_wake` at 58.78 mV (ff_passives_high) and `entry_settle` at 4.68 us (ss_hot).

| Target | Run | Mean -/+ 3 sigma | Verdict |
|---|---|---|---|
| Mean output inside 1.18 to 1.22 V | `steady`, tt, 30 samples | 1.195 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ss_cold, 30 samples | 1.194 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ff_hot, 30 samples | 1.198 to 1.207 V | met |
| Spare units, mean - 3 sigma at least 4 | `full_load`, ss_cold and 85 C, 30 samples | 10.0 (mean 21.1, sigma 3.7) | met |
| Ripple at most 10 mV (design target) | `steady`, tt, ss_cold, ff_hot | up to 10.90, 10.48 and 15.85 mV (greatest sample 10.31, 11.24 and 13.41 mV) | missed |
| Wake undershoot at most 60 mV | `wake`, ff_hot, 10 samples | 31.02 to 45.59 mV (mean 38.30, sigma 2.43, greatest sample 42.93 mV, above the 40 mV design target) | met |

The `.ci/run` above ran for 2324 s (39 minutes) on 8 cores: 1793 s in the `spec` check of `gyre`, 458 s in its planted faults (both caught), and the rest in the build, the project's tests (261 of 261) and the two drawn blocks. `make transitions` and `make wake-mismatch` shared the machine at a lower priority for all of it. The CI time is above the 30-minute aim (`signoff/pending`, `ci_time`, and `doc/notes/gyre-ci-time.md`, section 6).

## 2. Use

`make` netlists the leaf schematics, draws `bias` and `aux_ldo` in Magic from their Tcl scripts, writes the generated SPICE, builds the controller for ngspice's d_cosim with Verilator, runs `steady` at tt and writes `doc/plots/steady_tt.png` (VOUT and the array code). `make test` runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

| Command | Does |
|---|---|
| `make` | build, then `steady` at tt and its plot |
| `make test` | own tests (`tests/all.tcl`), then `signoff run` on `gyre.toml`, `aux_ldo.toml` and `bias.toml` |
| `signoff sim signoff/gyre.toml BENCH --corner tt` | one bench at one corner while working |
| `make mismatch` | `steady` at the three corners and `full_load` at ss_cold and 85 C, 30 fixed-seed samples each, table in `doc/runs/mismatch.md` |
| `make crossings` | each block's own bench, `bias_start`, `bias_loop`, `loop_ac`, `por_start` and the whole-circuit `wake`, `entry` and `full_wake` at six crossing corners (`benches/extra/crossings.toml`), table in `doc/runs/crossings.md` |
| `make model-runs` | the model bench at tt, the model's load and supply sequences, ripple spectrum and the `.noise` estimate, and the model bench, `wake` and `steady` at three corners for the model's agreement on the wake and the ripple, in `doc/runs/model.md` and `doc/plots/model_*.png` |
| `make budget` | quiescent current by block at tt, ss_cold and ff_hot (`benches/extra/budget.sp`), table in `doc/runs/budget.md` |
| `make load-sweep` | `steady` at tt over twelve loads from 0.1 to 10 mA (`benches/extra/load_sweep.sp`), table in `doc/runs/load_sweep.md` and `doc/plots/load_sweep.png` |
| `make transitions` | wakes to 1, 1.7 and 10 mA, sleep entries, wakes 5 to 50 us after a sleep entry and partial releases at every corner, and `en` pulses (`benches/extra/transitions.toml`), figures in `doc/runs/transitions.md` |
| `make wake-mismatch` | `wake` at ff_hot, 10 fixed-seed samples, table in `doc/runs/wake_mismatch.md` |
| `make flow` | `gyre_ctrl` through OpenROAD-flow-scripts into `build/flow/run`, as the `flow` bench does |
| `make layout-plots`, `make flow-plot` | the layout pictures in `doc/plots/`, KLayout in batch |

The project needs the sign-off command `signoff`, which is installed on the project's machines and judges every bench against the locked limits in `signoff/gyre.limits.toml`, `signoff/aux_ldo.limits.toml` and `signoff/bias.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog (the logic bench, the reset test, the model and the flow's gate-level dither), OpenROAD-flow-scripts with Yosys and OpenROAD under `FLOW_HOME`, Magic and netgen (layout and the simulation netlists through `layout/extract.tcl`, DRC and LVS through `signoff`), Tcl with tcllib, gnuplot, KLayout for the layout pictures only, and the sky130A PDK under `PDK_ROOT`. Every script is Tcl except `layout/plot.rb`, because KLayout's batch mode runs Ruby or Python and Magic's own `plot pnm` gives no readable picture without a display.

## 3. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `power_unit`, `power_unit_lift`, `array_bias`, `aux_ldo`, `aux_boost`, `gate_limit`, `comparator`, `bias`, `release_clamp`, `undershoot_clamp`, `output_discharge`, `output_sink`, `power_on_reset` |
| `layout/` | one Magic script a drawn block (`bias.tcl`, `aux_ldo.tcl`), `extract.tcl` for their simulation netlists, and `plot.rb` for the pictures |
| `spice/` | levels above: `gyre.spice` by hand, `power_array.spice` and `gyre_ctrl.spice` written by the Tcl scripts beside them |
| `rtl/` | `gyre_ctrl.sv`, its d_cosim wrapper, and the real-number model `gyre_model.sv` |
| `flow/` | `gyre_ctrl`'s flow configuration, SDC, the flow and timing script `flow.tcl` and the gate-level dither testbench for its power |
| `benches/` | whole-circuit and loop benches judged by `signoff`, `blocks/` with each leaf cell's own benches, `model/` with the model's characterisation decks and testbench, and `extra/` with the configurations run outside CI |
| `scripts/` | `measure.tcl` (figures from ngspice data), `model.tcl` (characterisation, model bench and records), `logic.tcl`, `budget.tcl`, `load_sweep.tcl` (both reading their logs through `figures.tcl`), `mismatch.tcl` and `plot.tcl` |
| `tests/` | tests of the measurements and scripts, with their inputs in `tests/cases/`, the logic testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet, review table, block descriptions, design notes, plots and the records of the long runs (`doc/runs/`) |

## 4. Open design points

The points below remain, and `signoff/pending` lists each with its key. Each names the run that gave its figure.

| Point | Figure | Where it bites |
|---|---|---|
| CI time | 2324 s for the clean-clone run of cef02ff, 1793 s of it in the `gyre` spec check (`ci_time`) | Above the 30-minute aim. About 45 whole-circuit runs of 4 to 6 minutes each |
| Ripple above its 10 mV design target at ff_hot | 10.99 mV nominal, up to 15.73 mV in a sample at ff_hot, in the clean-clone CI run of cef02ff, extracted (`ripple_target`) | The row's 20 mV limit is met. The comparator has one threshold, so the dither can span three codes (`doc/notes/array_bias-vgon-kick.md`, section 5) |
| Sleep entry above its 2 us design target | 4.06 to 4.51 us over the corners, 4.68 us at the crossing ss_hot (`entry_target`) | The 5 us row is met. The falling-edge sample of `allow` and three count-down clocks take about 3 us before the sink may act (`doc/notes/gyre-entry-settle.md`) |
| Wake to 10 mA above its 40 mV design target | 42.51 mV at tt and 55.80 mV at ff_hot, 58.78 mV at the crossing ff_passives_high (`full_wake_target`) | The 60 mV row is met with 1.2 mV to spare at that crossing. At ff_hot the fall starts from a sleep level 12 to 13 mV above VREF |
| Boost inside the dither at ff_hot | onset 2 mV below VREF and 1.86 uA at rest at ff_hot (`boost_onset`) | It adds a few microamps to the OTA tail at the dither's dips. Its mismatch spread was not run |
| `en` pulsed with VREF held up | 136 mA peak at tt after a 3 us low pulse into 353 Ohm, from the supply source behind 0.2 Ohm with 100 nF at `vin`, and a VOUT peak of 1.2555 V (`make transitions` of cef02ff, `aux_ldo` and `bias` extracted, `enable_inrush`). The `vin` pin's own peak is higher and is not given | The datasheet's enable conditions ask for VREF to ramp after `en` rises (datasheet, section 3) |
| Records not rerun | `make mismatch` was not rerun on the present design (`records_not_rerun`) | Its 120 runs of `steady` and `full_load` take about ten hours of one core. The ripple samples of the CI run reach 15.73 mV at ff_hot |
| Hold band and drawn leaves | not built (`hold_band`, `drawn_leaves`) | Architecture, sections 8.4 and 8.5 |
| Controller current | 5.38 uA at 1.8 V from the typical Liberty under a one-unit dither (`flow`) | An estimate from the flow's power report, not a transistor simulation |
| Current meter in the top level | `spice/gyre.spice` holds `vaux`, a 0 V source between the auxiliary LDO's output and VOUT | It is a wire in the layout, kept because the extracted pass device has no single device to probe |

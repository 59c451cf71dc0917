# GYRE

GYRE is an analog-assisted digital LDO in SKY130. It takes a 1.62 to 1.98 V rail to 1.2 V for duty-cycled sensor and logic domains at up to 10 mA, from -20 to 85 C. A small auxiliary LDO holds the output against the reference at all times. A 64-unit PMOS current-cell array carries the bulk of the load, and a 1 MHz digital loop moves the array code only to keep the auxiliary LDO's own current near 0.6 mA, so the output never sees the code steps directly. A continuous-time clamp turns every array unit off while the output is more than 5% high, because the auxiliary LDO cannot sink current. Its mirror, the undershoot clamp, turns eight units on while the output is about 15 mV low at code 0, so a wake from a sleep load does not wait for the auxiliary LDO's pass gate to leave its resting state.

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
```

## 1. Results

Every row below was judged by `signoff run` in `.ci/run`, in a clean clone of commit 1866f79 (the commit after it changes documents only), whose last line read SIGNOFF PASS for `gyre`, `aux_ldo` and `bias`. `aux_ldo` and `bias` are drawn, and every bench simulates their extracted layouts (Magic, capacitance only, through `layout/extract.tcl`, which leaves out the dummies whose every terminal lies on one rail, as `doc/notes/gyre-ci-time.md` explains). `power_unit`, `power_unit_lift`, `array_bias`, `comparator`, `release_clamp`, `undershoot_clamp`, `output_discharge` and `power_on_reset` are not drawn and are simulated as schematics with wire-load estimates, so `signoff` reports the whole-circuit rows as met on the schematic. The tt column gives the nominal run, or the six mismatch samples for `mean_output` and each load, temperature or unit count where a row names several. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). `release_overshoot`, `light_load`, `sleep_load`, `wake_undershoot`, `disabled_output`, `por_release`, `por_ready` and `power_up` are rows of the project's own. The source column says what was simulated: the extracted layout of `aux_ldo` and `bias` with the other blocks as schematics, the real-number model, or the controller's RTL and its routed netlist.

| Row | Bench | Limit | tt | Worst (where) | Source | Status |
|---|---|---|---|---|---|---|
| `mean_output` | `steady` | ≥ 1.18, ≤ 1.22 V | 1.1971 to 1.2011 (6 samples) | 1.2034 V (ff_hot sample 1) | extracted and schematic | met |
| `ripple` | `steady` | ≤ 20 mV | 10.89 | 11.210 mV (ff_hot) | extracted and schematic | met, above the 10 mV design target |
| `efficiency` | `steady` | ≥ 98.5 % | 98.64 | 98.635 % (tt) | extracted and schematic, controller from `flow` | met |
| `quiescent` | `steady` | ≤ 50 uA | 46.97 | 46.974 uA (tt) | extracted and schematic, controller from `flow` | met |
| `undershoot` | `load_step` | ≤ 60 mV | 17.72 | 17.717 mV (tt) | extracted and schematic | met |
| `undershoot_stretch` | `load_step` | ≤ 40 mV | 17.72 | 17.717 mV (tt) | extracted and schematic | met (stretch) |
| `line_step` | `line_step` | ≤ 40 mV | 4.26 | 7.177 mV (ff_hot) | extracted and schematic | met (stretch) |
| `full_load_output` | `full_load` | ≤ 20 mV | 1.47 to 1.48 (2 points) | 1.513 mV (ss_cold, -20 C, 1.62 V) | extracted and schematic | met |
| `spare_units` | `full_load` | ≥ 4 units | 24 to 27 (2 points) | 20 units (ss_cold, 85 C, 1.62 V) | extracted and schematic | met |
| `phase_margin` | `loop_ac` | ≥ 45 deg | 64.08 to 75.65 (4 loads) | 58.974 deg (ss_cold, 1 mA) | extracted and schematic | met |
| `aux_phase_margin` | `loop_ac` (`aux_ldo.toml`) | ≥ 45 deg | 72.40 to 75.64 (2 loads) | 70.118 deg (ff_hot, 0.1 mA) | extracted | met |
| `array_bias_margin` | `bias_loop` | ≥ 45 deg | 90.69 to 90.73 (2 points) | 90.673 deg (ss_cold, no unit) | extracted and schematic | met |
| `startup` | `startup` | ≤ 80 us | 39.81 | 39.869 us (ss_cold, 1.62 V) | extracted and schematic | met |
| `bias_start` | `bias_start` (`gyre.toml`, `bias.toml`) | ≤ 20 us | 2.987 | 11.411 us (ss_cold) | extracted | met |
| `test_mode` | `test_mode` | ≥ 0.2 mV | 0.738 | 0.73764 mV (tt) | extracted and schematic | met |
| `model_undershoot` | `model` | ≤ 10 mV | 2.117 | 5.117 mV (ff_hot) | model against extracted and schematic | met |
| `logic_bench` | `logic` | 0 failures | 0 | 0 | RTL in Icarus | met |
| `logic_reset` | `logic` | 0 outputs | 0 | 0 | RTL in Icarus | met |
| `route_violations` | `flow` | 0 violations | 0 | 0 | routed `gyre_ctrl` | met |
| `setup_slack` | `flow` | ≥ 0 ns | 12.859 | 12.859 ns (slow and fast, 5 % derate) | routed `gyre_ctrl` | met |
| `hold_slack` | `flow` | ≥ 0 ns | 0.147 | 0.147 ns (slow and fast, 5 % derate) | routed `gyre_ctrl` | met |
| `sleep_load` | `wake` | ≤ 20 mV | 5.399 | 13.123 mV (ff_hot) | extracted and schematic | met |
| `wake_undershoot` | `wake` | ≤ 60 mV | 49.97 | 51.847 mV (ff_hot) | extracted and schematic | met, above the 40 mV design target |
| `power_up` | `power_up` | ≤ 100 us | 59.79 | 59.884 us (ss_cold) | extracted and schematic | met |
| `release_overshoot` | `release` | ≤ 100 mV | 79.17 | 82.948 mV (ff_hot) | extracted and schematic | met |
| `disabled_output` | `disabled` | ≤ 0.1 V | 0.00004 | 0.014188 V (ff_hot) | extracted and schematic | met |
| `light_load` | `light_load` | ≤ 20 mV | 1.493 | 6.898 mV (ff_hot) | extracted and schematic | met |
| `por_release` | `por_start` | ≥ 0.9, ≤ 1.55 V | 1.178 | 0.985 to 1.346 V (ff_hot, ss_cold) | schematic | met |
| `por_ready` | `por_start` | ≤ 5 us | 1.714 | 2.142 us (ss_cold) | schematic | met |

The `wake` bench also prints the time outside 1.2 V +/- 3 % after the wake: 0.337 us at tt, 0.236 us at ss_cold and 0.146 us at ff_hot, with the last entry into the band 1.66, 1.63 and 0.38 us after the wake's edge. The flow bench prints the controller's power at 1 MHz under a one-unit dither, 9.593 uW at 1.8 V (5.33 uA) in the typical session (tt_025C_1v80). `steady` carries it as a current source from `vin`, so the quiescent and efficiency rows include the controller. The quiescent row is stated at tt. At ff_hot `steady` reads 76.50 uA, of which about 17 uA is the leakage sink of `output_discharge` (`doc/runs/budget.md`). In the settled window of `steady`, `code_out` reads the lowest code of the dither: 10 for a dither of 10 to 12 at tt and 9 for 9 to 11 at ff_hot.

The drawn blocks pass zero-error DRC (KLayout's deck and Magic's full rules) and an LVS match in the same run. Each configuration carries planted faults, patches that `signoff` applies to a copy and that must fail the item named. The table below gives the drawn figures and the faults.

| Block | Area and wiring | Devices matched | `signoff run` | Planted fault | Caught by |
|---|---|---|---|---|---|
| `aux_ldo` | 41,769 um2, 2253 fF of wiring | 34 devices, 10 ports | SIGNOFF PASS | `aux_ldo_layout_slip`: sense finger drawn at the cascode's 2 um width | `lvs` |
| `bias` | 4,502 um2, 243 fF of wiring | 25 devices, 6 ports | SIGNOFF PASS | `bias_start_slip`: start-up injection drain on `vss` in schematic and layout | `bias_start` at every corner |
| `gyre_ctrl` | 5,759 um2 of cells (714 instances, 94 flops) in a 140 by 140 um die | routed by the stock flow | part of `gyre` | `logic_slip`: the settled-span window reads one code twice and drops another, so `code_out` loads after seven clocks instead of eight | `logic_bench` |
| `power_unit`, `power_unit_lift` | not drawn | | part of `gyre` | `model_circuit_slip`: 200 fingers instead of 50 in both unit cells, `model_unit_ua` four times higher | `test_mode` |

`doc/plots/aux_ldo_layout.png`, `doc/plots/bias_layout.png` and `doc/plots/gyre_ctrl_layout.png` show the layouts (`make layout-plots`, `make flow-plot`).

The long runs outside CI are recorded in `doc/runs/`, failures included: `mismatch.md` (`make mismatch`, 30 fixed-seed samples a run on schematic netlists), `crossings.md` (`make crossings`, each block's own bench and the loop and start-up rows at six crossing corners, drawn blocks extracted), `model.md` (`make model-runs`, the model's load, wake and supply sequences, its ripple spectrum and the output noise estimate), `budget.md` (`make budget`, the quiescent current by block at three corners), `load_sweep.md` (`make load-sweep`), `transitions.md` (`make transitions`, wakes to other loads, sleep entries, wakes soon after a sleep entry and `en` pulses) and `wake_mismatch.md` (`make wake-mismatch`). The table below gives the mismatch results against the design targets (`doc/runs/mismatch.md`, 30 fixed-seed samples, schematic netlists, and `doc/runs/wake_mismatch.md`, 10 samples, extracted). `mismatch.md` was run before the undershoot clamp was added; the clamp does not act in `steady` or `full_load`, where the code is above 0.

| Target | Run | Mean -/+ 3 sigma | Verdict |
|---|---|---|---|
| Mean output inside 1.18 to 1.22 V | `steady`, tt, 30 samples | 1.195 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ss_cold, 30 samples | 1.194 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ff_hot, 30 samples | 1.198 to 1.207 V | met |
| Spare units, mean - 3 sigma at least 4 | `full_load`, ss_cold and 85 C, 30 samples | 10.0 (mean 21.1, sigma 3.7) | met |
| Ripple at most 10 mV (design target) | `steady`, tt, ss_cold, ff_hot | up to 10.90, 10.48 and 15.85 mV (greatest sample 10.31, 11.24 and 13.41 mV) | missed |
| Wake undershoot at most 60 mV | `wake`, ff_hot, 10 samples | 48.98 to 56.67 mV (mean 52.82, sigma 1.28, greatest sample 54.97 mV) | met |

The whole `.ci/run` above took 1212 s on 8 cores: 988 s in the `spec` check of `gyre`, 181 s in its planted faults, and the rest in the build, the project's tests and the two drawn blocks. The same benches took 1211 s in the clean-clone run of 5330299 and 1516 s in that of e2a28ff, with the machine more loaded (`doc/notes/gyre-ci-time.md`, section 5). The project's tests passed 227 of 227.

## 2. Use

`make` netlists the leaf schematics, draws `bias` and `aux_ldo` in Magic from their Tcl scripts, writes the generated SPICE, builds the controller for ngspice's d_cosim with Verilator, runs `steady` at tt and writes `doc/plots/steady_tt.png` (VOUT and the array code). `make test` runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

| Command | Does |
|---|---|
| `make` | build, then `steady` at tt and its plot |
| `make test` | own tests (`tests/all.tcl`), then `signoff run` on `gyre.toml`, `aux_ldo.toml` and `bias.toml` |
| `signoff sim signoff/gyre.toml BENCH --corner tt` | one bench at one corner while working |
| `make mismatch` | `steady` at the three corners and `full_load` at ss_cold and 85 C, 30 fixed-seed samples each, table in `doc/runs/mismatch.md` |
| `make crossings` | each block's own bench, `bias_start`, `bias_loop`, `loop_ac` and `por_start` at six crossing corners (`benches/extra/crossings.toml`), table in `doc/runs/crossings.md` |
| `make model-runs` | the model bench at tt, then the model's load and supply sequences, ripple spectrum and the `.noise` estimate, in `doc/runs/model.md` and `doc/plots/model_*.png` |
| `make budget` | quiescent current by block at tt, ss_cold and ff_hot (`benches/extra/budget.sp`), table in `doc/runs/budget.md` |
| `make load-sweep` | `steady` at tt over twelve loads from 0.1 to 10 mA (`benches/extra/load_sweep.sp`), table in `doc/runs/load_sweep.md` and `doc/plots/load_sweep.png` |
| `make transitions` | wakes to 1, 1.7 and 10 mA, sleep entries, wakes soon after a sleep entry and `en` pulses (`benches/extra/transitions.toml`), figures in `doc/runs/transitions.md` |
| `make wake-mismatch` | `wake` at ff_hot, 10 fixed-seed samples, table in `doc/runs/wake_mismatch.md` |
| `make flow` | `gyre_ctrl` through OpenROAD-flow-scripts into `build/flow/run`, as the `flow` bench does |
| `make layout-plots`, `make flow-plot` | the layout pictures in `doc/plots/`, KLayout in batch |

The project needs the sign-off command `signoff`, which is installed on the project's machines and judges every bench against the locked limits in `signoff/gyre.limits.toml`, `signoff/aux_ldo.limits.toml` and `signoff/bias.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with d_cosim, Verilator, Icarus Verilog (the logic bench, the reset test, the model and the flow's gate-level dither), OpenROAD-flow-scripts with Yosys and OpenROAD under `FLOW_HOME`, Magic and netgen (layout and the simulation netlists through `layout/extract.tcl`, DRC and LVS through `signoff`), Tcl with tcllib, gnuplot, KLayout for the layout pictures only, and the sky130A PDK under `PDK_ROOT`. Every script is Tcl except `layout/plot.rb`, because KLayout's batch mode runs Ruby or Python and Magic's own `plot pnm` gives no readable picture without a display.

## 3. Layout of the repository

The folders hold the following.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `power_unit`, `array_bias`, `aux_ldo`, `comparator`, `bias`, `release_clamp`, `undershoot_clamp`, `output_discharge`, `power_on_reset` |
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

The points below remain. Each names the run that gave its figure.

| Point | Figure | Where it bites |
|---|---|---|
| Ripple above its 10 mV design target at tt and ff_hot | 10.89 mV at tt and 11.21 mV at ff_hot nominal (CI run above), and a mean plus 3 sigma of 10.90 mV at tt and 15.85 mV at ff_hot (`make mismatch`, schematic) | The row's 20 mV limit is met. The comparator has one threshold, so a code whose settled auxiliary current lies near 0.6 mA is decided both ways and the dither spans three codes. Three recorded attempts and the analysis are in `doc/notes/array_bias-vgon-kick.md`, section 5 |
| Wake undershoot above its 40 mV design target | 47.16 to 51.85 mV over the corners (CI run above) | The 60 mV row is met. Twelve lifted units reach 44 to 47 mV but re-fire the clamp after the wake. The attempts are in `doc/notes/gyre-wake-undershoot.md` |
| Wake to 10 mA | a fall of 104.0 to 106.2 mV over the corners, 1.6 to 2.5 us outside 1.2 V +/- 3 % (`make transitions`) | Eight lifted units carry 2.1 mA, and the auxiliary LDO takes the rest from its resting state. The datasheet states it (section 4) |
| Wake soon after a sleep entry | at tt a wake back to 3.4 mA falls 160.5 mV 10 us after a sleep entry from 3.4 mA, 81.1 mV after 50 us and 47.0 mV after 70 us (`make transitions`, `signoff sim benches/extra/transitions.toml sleep_wake`) | The overshoot of the entry drives the auxiliary LDO's pass gate off, and a wake before it has returned to its resting point leans on the undershoot clamp alone. The datasheet asks for at least 70 us of sleep (section 4); the other corners were not run |
| `en` pulsed with VREF held up | 51.4 to 72.3 mA from VIN and a peak of 1.2579 to 1.2636 V after a 200 ns to 3 us low pulse at tt (`make transitions`) | The datasheet's enable conditions ask for VREF to ramp after `en` rises (section 3) |
| Quiescent current away from tt | 39.08 uA at ss_cold and 76.50 uA at ff_hot (`steady`, CI run above) | The row is stated at tt. At ff_hot the leakage sink of `output_discharge` takes about 17 uA and the auxiliary LDO 26.5 uA (`doc/runs/budget.md`) |
| Figures of the dither from run to run | `steady` at tt read 46.97 uA and 10.89 mV in the CI run above, and 46.37 uA and 10.34 mV in a `signoff sim` of the same benches in the working tree, whose extracted netlists list the same capacitors in another order; `line_step` at tt read 4.26 mV in the runs of e2a28ff and 1866f79 and 6.06 mV in that of 5330299 | The three-code dither is sensitive to the solver's steps, so its ripple and the supply current that follows it move by about 0.6 mV and 0.6 uA between equal runs |
| Controller current | 5.33 uA at 1.8 V from the typical Liberty under a one-unit dither (`flow`) | An estimate from the flow's power report, not a transistor simulation. A three-code dither moves more bits per clock |
| `code_out` after start-up | loads its first settled code, 10, at 46.6 us at tt, inside the window of `steady` that starts at 45 us, and then holds (CI run above) | The tester procedure reads it at 100 us |
| Comparator test on the tester | an offset moves the auxiliary target by about 2.3 uA a mV (datasheet, tester procedure) | The settled code finds a stuck or grossly offset comparator, not one a few mV off |
| Mismatch of the drawn blocks | `make mismatch` runs on schematic netlists, as in its recorded tables, and predates the undershoot clamp | Only the six CI samples a corner of `mean_output` and the ten samples of `make wake-mismatch` run on the extraction |
| Current meter in the top level | `spice/gyre.spice` holds `vaux`, a 0 V source between the auxiliary LDO's output and VOUT | It is a wire in the layout, kept because the extracted pass device has no single device to probe |
| Blocks not drawn | `power_unit`, `power_unit_lift`, `array_bias`, `comparator`, `release_clamp`, `undershoot_clamp`, `output_discharge`, `power_on_reset` | They are simulated as schematics with wire-load estimates |
| Brown-out | `power_on_reset` re-arms only when VIN falls to about 0.3 V (`por_start`, schematic, `rearm_v`) | A dip of the rail that stays above that level does not reset the controller |
| Unknown flops in the whole-circuit runs | Verilator starts every flop at 0 in d_cosim | `power_up` shows start-up with `en` high and the reset released, but not a flop that powers up set; that case is shown only by the Icarus reset test |
| Logic thresholds in d_cosim | the bridges switch at half of the corner's nominal rail, not of VIN | During `power_up` a pin strapped to VIN reads high from VIN = 0.9 V at tt, where silicon would read it high from the start |
| CI time | 1212 s for the CI run above, 1211 s for that of 5330299 and 1516 s for that of e2a28ff, with the same benches | Under the 30 minutes aimed at, with runs that slow each other down on a shared machine (`doc/notes/gyre-ci-time.md`, section 5) |

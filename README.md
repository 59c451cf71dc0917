# GYRE

GYRE is an analog-assisted digital LDO in SKY130. It takes a 1.62 to 1.98 V rail to 1.2 V for duty-cycled sensor and logic domains at up to 10 mA, from -20 to 85 C. A small auxiliary LDO holds the output against the reference at all times. A 64-unit PMOS current-cell array carries the bulk of the load, and a 1 MHz digital loop moves the array code only to keep the auxiliary LDO's own current near 0.6 mA, so the output never sees the code steps directly. A continuous-time clamp turns every array unit off while the output is more than 5% high, because the auxiliary LDO cannot sink current.

```
            vin ───────────┬───────────────────────┬──────────────────┐
                           │                       │                  │
   vref ──┬──────────► aux_ldo ──────────────┐  power_array ◄── vgon ─ array_bias ◄── vref
          │           (OTA, pass, sense)     │  (64 x power_unit)     (replica loop)
          │              │vsense  │vtap      │      ▲   ▲
          │              ▼        ▼          │      │   │ allow
          │            comparator (StrongARM)│      │   │
          │                 │ more           ├──────┴───┴──────────────────── vout
          │                 ▼                │               │
   clk ───┼────────────► gyre_ctrl ── therm[62:0] ─► array   release_clamp ◄─ vref
   en, test, code_in ──►    │  assist_en ─► aux_ldo
          │                 └─► code_out[5:0]
          └── bias (beta multiplier): OTA tails, cascode bias, clamp tail
   en ──────────► output_discharge: VOUT to ground while en is low, leakage sink
   vin ─────────► power_on_reset ── por_n ─► gyre_ctrl: flops cleared until VIN is up
```

## 1. Results

Every row below was judged by `signoff run` in `.ci/run`, in a clean clone of commit c4c4912 (the commits after it change documents and the wording of one row of `signoff/pending` only). `aux_ldo` and `bias` are drawn, and every bench simulates their extracted layouts (Magic, capacitance only, through `layout/extract.tcl`, which leaves out the dummies whose every terminal lies on one rail, as `doc/notes/gyre-ci-time.md` explains). `power_unit`, `array_bias`, `comparator`, `release_clamp` and `output_discharge` are not drawn and are simulated as schematics with wire-load estimates, so `signoff` reports the whole-circuit rows as met on the schematic. The tt column gives the nominal run, or the six mismatch samples for `mean_output` and each load, temperature or unit count where a row names several. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). `release_overshoot`, `light_load`, `sleep_load` and `disabled_output` are rows of the project's own, and the six rows marked pending are listed in `signoff/pending`.

| Row | Bench | Limit | tt | Worst (where) | Netlists | Status |
|---|---|---|---|---|---|---|
| `mean_output` | `steady` | ≥ 1.18, ≤ 1.22 V | 1.1976 to 1.2010 (6 samples) | 1.2037 V (ff_hot sample 3) | aux_ldo, bias extracted | met |
| `ripple` | `steady` | ≤ 20 mV | 10.77 | 11.199 mV (ff_hot) | aux_ldo, bias extracted | met, above the 10 mV design target |
| `efficiency` | `steady` | ≥ 98.5 % | 98.78 | 98.779 % (tt) | aux_ldo, bias extracted | met |
| `quiescent` | `steady` | ≤ 50 uA | 42.98 | 42.982 uA (tt) | aux_ldo, bias extracted | met |
| `undershoot` | `load_step` | ≤ 60 mV | 17.57 | 20.929 mV (ff_hot) | aux_ldo, bias extracted | met |
| `undershoot_stretch` | `load_step` | ≤ 40 mV | 17.57 | 20.929 mV (ff_hot) | aux_ldo, bias extracted | met (stretch) |
| `line_step` | `line_step` | ≤ 40 mV | 8.97 | 8.969 mV (tt) | aux_ldo, bias extracted | met (stretch) |
| `full_load_output` | `full_load` | ≤ 20 mV | 1.32 to 1.37 (2 points) | 1.374 mV (ss_cold temp=-20 vdd=1.62) | aux_ldo, bias extracted | met |
| `spare_units` | `full_load` | ≥ 4 units | 24 to 27 (2 points) | 20 units (ss_cold temp=85 vdd=1.62) | aux_ldo, bias extracted | met |
| `phase_margin` | `loop_ac` | ≥ 45 deg | 64.08 to 75.65 (4 points) | 58.974 deg (ss_cold iload=1m) | aux_ldo, bias extracted | met |
| `aux_phase_margin` | `loop_ac` (`aux_ldo.toml`) | ≥ 45 deg | 72.40 to 75.64 (2 points) | 70.118 deg (ff_hot iload=0.1m) | aux_ldo extracted | met |
| `array_bias_margin` | `bias_loop` | ≥ 45 deg | 90.69 to 90.73 (2 points) | 90.673 deg (ss_cold units=0) | aux_ldo, bias extracted | met |
| `startup` | `startup` | ≤ 80 us | 39.81 | 39.864 us (ss_cold vdd=1.62) | aux_ldo, bias extracted | met |
| `bias_start` | `bias_start` (`gyre.toml`, `bias.toml`) | ≤ 20 us | 2.987 | 11.411 us (ss_cold) | bias extracted | met |
| `test_mode` | `test_mode` | ≥ 0.2 mV | 0.737 | 0.73743 mV (tt) | aux_ldo, bias extracted | met |
| `release_overshoot` | `release` | ≤ 100 mV | 79.33 | 83.369 mV (ff_hot) | aux_ldo, bias extracted | met |
| `light_load` | `light_load` | ≤ 20 mV | 1.645 | 7.063 mV (ff_hot) | aux_ldo, bias extracted | met |
| `sleep_load` | `sleep` | ≤ 20 mV | 5.916 | 13.287 mV (ff_hot) | aux_ldo, bias extracted | met |
| `disabled_output` | `disabled` | ≤ 0.1 V | 0.00004 | 0.013946 V (ff_hot) | aux_ldo, bias extracted | met |
| `model_undershoot` | `model` | ≤ 10 mV |  | no value | | pending, not built yet |
| `logic_bench` | `logic` | ≤ 0 failures |  | no value | | pending, not built yet |
| `logic_reset` | `logic` | ≤ 0 outputs |  | no value | | pending, not built yet |
| `route_violations` | `flow` | ≤ 0 violations |  | no value | | pending, not built yet |
| `setup_slack` | `flow` | ≥ 0 ns |  | no value | | pending, not built yet |
| `hold_slack` | `flow` | ≥ 0 ns |  | no value | | pending, not built yet |

The drawn blocks pass zero-error DRC (KLayout's deck and Magic's full rules) and an LVS match in the same run. The table below gives their figures.

| Block | Area and wiring | Devices matched | `signoff run` | Planted fault | Caught by |
|---|---|---|---|---|---|
| `aux_ldo` | 41,769 um2, 2253 fF of wiring | 34 devices, 10 ports | SIGNOFF PASS | `aux_ldo_layout_slip`: sense finger drawn at the cascode's 2 um width | `lvs` |
| `bias` | 4,502 um2, 243 fF of wiring | 25 devices, 6 ports | SIGNOFF PASS | `bias_start_slip`: start-up injection drain on `vss` in schematic and layout | `bias_start` at every corner |

`doc/plots/aux_ldo_layout.png` and `doc/plots/bias_layout.png` show the layouts (`make layout-plots`).

The long runs outside CI are recorded in `doc/runs/`, failures included: `mismatch.md` (`make mismatch`, 30 fixed-seed samples a run on schematic netlists) and `crossings.md` (`make crossings`, each block's own bench and the loop and start-up rows at six crossing corners, drawn blocks extracted). The table below gives the mismatch results against the targets of the review of the first landing (`doc/runs/mismatch.md`, 30 fixed-seed samples, schematic netlists, run with the present `array_bias`). Before its VREF detector was changed, one ff_hot sample of `steady` read 47.45 mV of ripple from a late settling after wake-up (`doc/notes/gyre-ripple-mismatch-ff_hot.md`). Every sample now stays below the 20 mV row.

| Target | Run | Mean -/+ 3 sigma | Verdict |
|---|---|---|---|
| Mean output inside 1.18 to 1.22 V | `steady`, tt, 30 samples | 1.195 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ss_cold, 30 samples | 1.194 to 1.204 V | met |
| Mean output inside 1.18 to 1.22 V | `steady`, ff_hot, 30 samples | 1.198 to 1.207 V | met |
| Spare units, mean - 3 sigma at least 4 | `full_load`, ss_cold and 85 C, 30 samples | 10.0 (mean 21.1, sigma 3.7) | met |
| Ripple at most 10 mV (design target) | `steady`, tt, ss_cold, ff_hot | up to 10.90, 10.48 and 15.85 mV (greatest sample 10.31, 11.24 and 13.41 mV) | missed |

The whole `.ci/run` above took 1105 s on 8 cores, within the 30 minutes aimed at. An earlier run took 3877 s, because the rail-tied dummies of the drawn blocks doubled ngspice's Newton iterations and `test_mode` clocked four times a code (`doc/notes/gyre-ci-time.md`).

## 2. Use

`make` netlists the leaf schematics, draws `bias` and `aux_ldo` in Magic from their Tcl scripts, writes the generated SPICE, builds the controller for ngspice's d_cosim with Verilator, runs `steady` at tt and writes `doc/plots/steady_tt.png` (VOUT and the array code). `make test` runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

| Command | Does |
|---|---|
| `make` | build, then `steady` at tt and its plot |
| `make test` | own tests (`tests/all.tcl`), then `signoff run` on `gyre.toml`, `aux_ldo.toml` and `bias.toml` |
| `signoff sim signoff/gyre.toml BENCH --corner tt` | one bench at one corner while working |
| `make mismatch` | `steady` at the three corners and `full_load` at ss_cold and 85 C, 30 fixed-seed samples each, table in `doc/runs/mismatch.md` |
| `make crossings` | each block's own bench, `bias_start`, `bias_loop` and `loop_ac` at six crossing corners (`benches/extra/crossings.toml`), table in `doc/runs/crossings.md` |
| `make layout-plots` | the layout pictures in `doc/plots/`, KLayout in batch |

The project needs the sign-off command `signoff`, which is installed on the project's machines and judges every bench against the locked limits in `signoff/gyre.limits.toml`, `signoff/aux_ldo.limits.toml` and `signoff/bias.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with d_cosim, Verilator, Magic and netgen (layout and the simulation netlists through `layout/extract.tcl`, DRC and LVS through `signoff`), Tcl with tcllib, gnuplot, KLayout for the layout pictures only, and the sky130A PDK under `PDK_ROOT`. Every script is Tcl except `layout/plot.rb`, because KLayout's batch mode runs Ruby or Python and Magic's own `plot pnm` gives no readable picture without a display.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `power_unit`, `array_bias`, `aux_ldo`, `comparator`, `bias`, `release_clamp`, `output_discharge`, `power_on_reset` |
| `layout/` | one Magic script a drawn block (`bias.tcl`, `aux_ldo.tcl`), `extract.tcl` for their simulation netlists, and `plot.rb` for the pictures |
| `spice/` | levels above: `gyre.spice` by hand, `power_array.spice` and `gyre_ctrl.spice` written by the Tcl scripts beside them |
| `rtl/` | `gyre_ctrl.sv` and its d_cosim wrapper |
| `benches/` | whole-circuit and loop benches judged by `signoff`, `blocks/` with each leaf cell's own benches, and `extra/` with the configurations run outside CI |
| `scripts/` | `measure.tcl` (figures from ngspice data), `mismatch.tcl` (statistics of mismatch runs) and `plot.tcl` |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | review table, block descriptions, design notes, plots and the records of the long runs (`doc/runs/`) |

## 4. Open design points

The points below remain after the corner and layout work. Each names the run that gave its figure.

| Point | Figure | Where it bites |
|---|---|---|
| Ripple above its 10 mV design target at tt and ff_hot | 10.77 mV at tt and 11.20 mV at ff_hot nominal (clean-clone CI run), and a mean plus 3 sigma of 10.90 mV at tt and 15.85 mV at ff_hot (`make mismatch`, schematic) | The row's 20 mV limit is met. The comparator has one threshold, so a code whose settled auxiliary current lies near 0.6 mA is decided both ways and the dither spans three codes. Three recorded attempts (stiffer `vgon`, the auxiliary lag network, a 0.2 mA unit) and the analysis are in `doc/notes/array_bias-vgon-kick.md`, section 5. The smaller unit gives a one-unit dither but fails `spare_units` under mismatch, and a dead band would change the controller's architecture |
| `code_out` moves once in the settled window at tt and ss_cold | 1 change each (`steady`, clean-clone CI run), none at ff_hot | The three-code dither reloads `code_out` when the loop leaves the two-code span for one clock |
| Sense copy ratio at ff_hot | the auxiliary target reads 0.567 mA against 0.671 mA from the resistor alone (`steady`, ff_hot, schematic) | The copy runs about 18% above 1:100 at ff_hot, as it did in the first cut |
| Mismatch of the drawn blocks | `make mismatch` runs on schematic netlists, as in its recorded tables | Only the six CI samples a corner of `mean_output` run on the extraction. `make mismatch NETLISTS_FROM=` runs the extraction, at about 2 minutes a `steady` run |
| Current meter in the top level | `spice/gyre.spice` holds `vaux`, a 0 V source between the auxiliary LDO's output and VOUT | It is a wire in the layout, kept because the extracted pass device has no single device to probe. `steady` and `light_load` read the auxiliary current there |
| Extraction of the lag capacitor | 0.91 pF between `lag` and `mirror` beside the 20 pF MIM array (`signoff extract signoff/aux_ldo.toml aux_ldo`) | Likely the metal3 to metal4 overlap under the MIM plates counted again. The phase margin rows hold with it |
| Blocks not drawn | `power_unit`, `array_bias`, `comparator`, `release_clamp`, `output_discharge`, `power_on_reset` | They are simulated as schematics with wire-load estimates |
| Brown-out | `power_on_reset` re-arms only when VIN falls to about 0.3 V (`por_start`, schematic, `rearm_v`) | A dip of the rail that stays above that level does not reset the controller |
| Unknown flops in the whole-circuit runs | Verilator starts every flop at 0 in d_cosim | `power_up` shows start-up with `en` high and the reset released, but not a flop that powers up set; that case is shown only by the Icarus reset test |
| Logic thresholds in d_cosim | the bridges switch at half of the corner's nominal rail, not of VIN | During `power_up` a pin strapped to VIN reads high from VIN = 0.9 V at tt, where silicon would read it high from the start |

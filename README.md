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
```

## 1. Results

Every row below was judged by `signoff run signoff/gyre.toml`, run by `.ci/run` in a clean clone of this repository, on the schematic netlists that `make` writes from `xschem/` (no block is drawn or extracted yet). The tt column gives the nominal run, or the six mismatch samples for `mean_output` and each load, temperature or unit count where a row names several. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low). `release_overshoot` is a row of the project's own, and the six rows marked pending are listed in `signoff/pending`.

| Row | Bench | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|---|
| `mean_output` | `steady` | ≥ 1.18, ≤ 1.22 V | 1.195 to 1.204 (6 samples) | 1.2168 V (ff_hot sample 2) | met on the schematic |
| `ripple` | `steady` | ≤ 20 mV | 3.59 | 9.3006 mV (ff_hot) | met on the schematic |
| `efficiency` | `steady` | ≥ 98.5 % | 98.92 | 98.917 % (tt) | met on the schematic |
| `quiescent` | `steady` | ≤ 50 uA | 38.3 | 38.301 uA (tt) | met on the schematic |
| `undershoot` | `load_step` | ≤ 60 mV | 16.69 | 19.784 mV (ff_hot) | met on the schematic |
| `undershoot_stretch` | `load_step` | ≤ 40 mV | 16.69 | 19.784 mV (ff_hot) | met on the schematic (stretch) |
| `line_step` | `line_step` | ≤ 40 mV | 4.86 | 7.411 mV (ff_hot) | met on the schematic (stretch) |
| `full_load_output` | `full_load` | ≤ 20 mV | 2.402 to 3.875 (2 points) | 5.625 mV (ss_cold temp=-20 vdd=1.62) | met on the schematic |
| `spare_units` | `full_load` | ≥ 4 units | 14 to 17 (2 points) | 8 units (ss_cold temp=85 vdd=1.62) | met on the schematic |
| `phase_margin` | `loop_ac` | ≥ 45 deg | 78.09 to 97.2 (4 points) | 73.238 deg (ss_cold iload=1m) | met on the schematic |
| `array_bias_margin` | `bias_loop` | ≥ 45 deg | 90.76 to 90.81 (2 points) | 90.547 deg (ss_cold units=0) | met on the schematic |
| `startup` | `startup` | ≤ 80 us | 39.87 | 39.887 us (ss_cold vdd=1.62) | met on the schematic |
| `bias_start` | `bias_start` | ≤ 20 us | 0.8056 | 2.9548 us (ss_cold) | met on the schematic |
| `test_mode` | `test_mode` | ≥ 0.2 mV | 3.779 | 3.7787 mV (tt) | met on the schematic |
| `model_undershoot` | `model` | ≤ 10 mV |  | no value | pending, not built yet |
| `logic_bench` | `logic` | ≤ 0 failures |  | no value | pending, not built yet |
| `logic_reset` | `logic` | ≤ 0 outputs |  | no value | pending, not built yet |
| `route_violations` | `flow` | ≤ 0 violations |  | no value | pending, not built yet |
| `setup_slack` | `flow` | ≥ 0 ns |  | no value | pending, not built yet |
| `hold_slack` | `flow` | ≥ 0 ns |  | no value | pending, not built yet |
| `release_overshoot` | `release` | ≤ 100 mV | 78.53 | 82.772 mV (ff_hot) | met on the schematic |

## 2. Use

`make` netlists the leaf schematics, writes the generated SPICE, builds the controller for ngspice's d_cosim with Verilator, runs `steady` at tt and writes `doc/plots/steady_tt.png` (VOUT and the array code). `make test` runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

| Command | Does |
|---|---|
| `make` | build, then `steady` at tt and its plot |
| `make test` | own tests (`tests/all.tcl`), then `signoff run signoff/gyre.toml` |
| `signoff sim signoff/gyre.toml BENCH --corner tt` | one bench at one corner while working |

The project needs the sign-off command `signoff`, which is installed on the project's machines and judges every bench against the locked limits in `signoff/gyre.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with d_cosim, Verilator, Tcl with tcllib, gnuplot and the sky130A PDK under `PDK_ROOT`.

The first whole-circuit bench, `steady` at tt (60 us with the controller in d_cosim), took about 45 s of CPU on one thread (`signoff sim signoff/gyre.toml steady --corner tt`, schematic netlists), against the 1.6 minutes that the plan allowed. A whole `.ci/run` in a clean clone took 578 s on 8 cores, with 65 minutes of CPU.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `power_unit`, `array_bias`, `aux_ldo`, `comparator`, `bias`, `release_clamp` |
| `spice/` | levels above: `gyre.spice` by hand, `power_array.spice` and `gyre_ctrl.spice` written by the Tcl scripts beside them |
| `rtl/` | `gyre_ctrl.sv` and its d_cosim wrapper |
| `benches/` | whole-circuit and loop benches judged by `signoff`, and `blocks/` with each leaf cell's own benches |
| `scripts/` | `measure.tcl` (figures from ngspice data) and `plot.tcl` |
| `tests/` | tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | review table, block descriptions, design notes and plots |

## 4. Open design points

The first cut meets every transistor row on the schematic, with the following points left for the corner and layout work. Each figure is from the clean-clone `.ci/run` above unless another run is named.

| Point | Figure | Where it bites |
|---|---|---|
| Mean output at ff_hot sits high | 1.2168 V in the worst of 6 samples, against 1.22 V | `mean_output` under a longer mismatch run, because the auxiliary OTA's gain is about 6 and the pass device's VSG falls at VSD 0.78 V |
| Replica sets every unit current | unit-to-replica ratio 46.9 to 60.9 in 12 tt_mm samples (`power_unit_dc`, block bench, seed 11) | `spare_units` at ss_cold and 85 C, now 8 |
| Light-load output | about 20 mV high at 0.1 mA with the code at 0 (`aux_ldo_dc`, block bench, tt) | no row yet, listed in the datasheet |
| Off-unit leakage at ff_hot | about 0.4 uA a unit into VOUT (`power_unit_dc`, block bench, ff_hot) | light loads at ff_hot |
| Dither at ff_hot | the code spans 12 to 14 in the settled window of `steady`, against one unit at tt and ss_cold, and the ripple is 9.3 mV | `ripple` and `mean_output` at ff_hot |
| Extraction | none of the blocks is drawn | every row that the specification states on extracted transistors |

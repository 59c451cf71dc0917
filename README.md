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

RESULTS_TABLE

## 2. Use

`make` netlists the leaf schematics, writes the generated SPICE, builds the controller for ngspice's d_cosim with Verilator, runs `steady` at tt and writes `doc/plots/steady_tt.png` (VOUT and the array code). `make test` runs the project's own tests and then `signoff run` on every configuration in `signoff/`.

| Command | Does |
|---|---|
| `make` | build, then `steady` at tt and its plot |
| `make test` | own tests (`tests/all.tcl`), then `signoff run signoff/gyre.toml` |
| `signoff sim signoff/gyre.toml BENCH --corner tt` | one bench at one corner while working |

The project needs the sign-off command `signoff`, which is installed on the project's machines and judges every bench against the locked limits in `signoff/gyre.limits.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Items not met yet are listed with their reasons in `signoff/pending`, which CI prints. The other tools are xschem, ngspice 45 with d_cosim, Verilator, Tcl with tcllib, gnuplot and the sky130A PDK under `PDK_ROOT`.

CPU_TIME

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

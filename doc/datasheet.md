# GYRE analog-assisted digital LDO

## 1. Description

GYRE regulates a 1.62 to 1.98 V rail to 1.2 V at up to 10 mA in SKY130, from -20 to 85 C, into 10 nF with 20 mOhm of series resistance off-chip. It serves duty-cycled sensor and logic domains, which sleep at about 10 uA and wake to full load.

A small auxiliary LDO holds the output against the reference at all times and answers load steps within its own loop. A 64-unit array of PMOS current cells carries the bulk of the load. A 1 MHz digital loop moves the array code only to keep the auxiliary LDO's own current near 0.6 mA, so the code steps reach the output through the auxiliary loop and not directly. A release clamp turns every unit off while the output is 5 % high, because the auxiliary LDO cannot sink current. Its mirror, the undershoot clamp, turns units 1 to 8 on while the output is about 15 mV low at code 0, so a wake from sleep is carried while the auxiliary LDO moves its pass gate out of its resting state. The block diagram below shows the signal flow.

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

Every figure below names its source (the model, the schematic or the extracted layout) and the run that made it. "CI run" is the `signoff run signoff/gyre.toml` of the clean-clone `.ci/run` given in the README, in which `aux_ldo` and `bias` are simulated as their extracted layouts and the other blocks as their schematics.

## 2. Pins

The top-level cell `gyre` (`spice/gyre.spice`) has the following pins.

| Pin | Direction | Function |
|---|---|---|
| `vin` | supply | 1.62 to 1.98 V rail, also the logic supply |
| `vss` | ground | |
| `vout` | output | 1.2 V, 10 nF with 20 mOhm in series off-chip |
| `vref` | input | 1.2 V reference from a buffered source of at most 300 Ohm |
| `clk` | input | 1 MHz, rail levels |
| `en` | input | enable, active high |
| `test` | input | test mode, taken at the rising edge of `en` |
| `code_in_5` to `code_in_0` | input | forced code in test mode |
| `code_out_5` to `code_out_0` | output | settled code in normal mode, forced code in test mode |

## 3. Modes and their changes

The mode is set by `en` and by `test` at the rising edge of `en`. The table below lists the modes.

| Mode | Entered by | Array | Auxiliary LDO | Release and undershoot clamps | `code_out` |
|---|---|---|---|---|---|
| Reset | VIN below the power-on reset threshold | code 0 | off | inactive | 0 |
| Off | `en` low | code 0 | off | inactive, VOUT held at ground | 0 |
| Normal | `en` rising with `test` low | code moved by the loop | on | active | settled code |
| Test | `en` rising with `test` high | code from `code_in` | off | inactive | forced code |

The power-on reset holds the controller cleared until VIN passes about two NMOS thresholds (0.98 to 1.35 V over the corners), so a part powered up with `en` already high starts in normal mode, never in test mode.

In normal mode the comparator decides at each falling clock edge whether the auxiliary current is above its target, and the controller adds or removes one unit at the next rising edge. The code saturates at 0 and 63.

The undershoot clamp compares VOUT with a tap of VREF. While the code is 0 and VOUT is below its trip level (13 to 19 mV low over the corners) it raises `lift`, which turns units 1 to 8 on, and it releases `lift` when VOUT is back within 3 to 8 mV of VREF or the code leaves 0. The clamp is meant for the wake from sleep, where the code rests at 0 and the auxiliary pass device is nearly off. Above code 0 the auxiliary LDO answers a step within its own loop. The release clamp's `allow` turns every unit off whatever `lift` asks, and `lift` is held low in test mode and while `en` is low.

`code_out` gives the lowest code of the dither. At each rising edge it loads by the first rule below that applies, and holds otherwise.

| Rule | Condition | `code_out` loads |
|---|---|---|
| Settled span | the last eight codes lie within three codes, and their lowest code is reached in both the first four and the last four | the lowest code |
| One-unit dither | two reversals in a row | the lower code of the pair |
| End | two clocks of asking past 0 or 63 | 0 or 63 |

While the last eight codes lie within three codes, only the first rule can load `code_out`, so it stays still while the code dithers and follows a load change once the new dither has settled.

`en` low clears the code and `code_out` at once, turns the auxiliary LDO off and connects an NMOS switch of about 230 Ohm from VOUT to ground. In every mode a mirror of one off pass-device finger sinks about six times the pass device's own leakage from VOUT, so leakage cannot lift a sleep load at ff_hot. Test mode is left only through `en` low, because the auxiliary LDO cannot sink and a high forced code would otherwise hold VOUT high.

## 4. Wake-up

After `en` rises, the reference is expected to rise from 0 to 1.2 V over 40 us. The auxiliary LDO takes over once VREF passes about 0.6 V. The array's on-level rail `vgon` is held at VIN until VREF passes 0.67 to 0.70 V at every corner, so no unit conducts before the replica loop works and the code does not run ahead of the array. The code then follows the load. The figure below shows the wake-up into 3.4 mA at tt (`make`, `steady`, aux_ldo and bias extracted).

![Wake-up into 3.4 mA at tt](plots/steady_tt.png)

The wake-up figures are given in the table below.

| Figure | Condition | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Last entry into 1.2 V +/- 3 % after `en` | 3.4 mA, 1.62 V | 39.81 us | 39.86 us (ss_cold) | extracted, `startup`, CI run |
| Last entry into 1.2 V +/- 3 % after a 20 us VIN ramp with `en` high | 3.4 mA | 59.79 us | 59.88 us (ss_cold) | extracted, `power_up`, CI run |
| Bias ready after VIN | | 2.99 us | 11.41 us (ss_cold) | extracted, `bias_start`, CI run |
| VIN at which the power-on reset releases | 1 ms ramp | 1.178 V | 0.985 (ff_hot) to 1.346 V (ss_cold) | schematic, `por_start`, CI run |

## 5. Electrical characteristics

The table below gives every row of the specification and the project's own rows. tt is the nominal run at 1.8 V and 27 C, or the range over the mismatch samples, loads or temperatures that a row names. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

| Parameter | Condition | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|---|
| Mean output voltage | 3.4 mA, untrimmed, 6 mismatch samples a corner | 1.18 to 1.22 V | 1.1972 to 1.2012 V | 1.2036 V (ff_hot) | extracted, `steady` |
| Output ripple, peak to peak | 3.4 mA | at most 20 mV | 10.77 mV | 11.20 mV (ff_hot) | extracted, `steady` |
| Current efficiency | 3.4 mA, controller included | at least 98.5 % | 98.72 % | stated at tt | extracted, `steady` |
| Quiescent current | 3.4 mA, from VIN, controller included | at most 50 uA | 43.96 uA | stated at tt (71.67 uA at ff_hot) | extracted, `steady` |
| Reference input current | 3.4 mA, into `vref` | | 3.00 uA | 3.35 uA (ff_hot) | extracted, last `make budget` (section 6) |
| Undershoot | 1.7 to 3.4 mA, 100 ns edges | at most 60 mV (stretch 40 mV) | 17.56 mV | 20.93 mV (ff_hot) | extracted, `load_step` |
| Output change for a supply step | 100 mV, 1 us edges, 3.4 mA | at most 40 mV (stretch) | 8.97 mV | 8.97 mV (tt) | extracted, `line_step` |
| Mean output error at full load | 10 mA, 1.62 V, -20 and 85 C | at most 20 mV | 1.32 to 1.37 mV | 1.37 mV (ss_cold, -20 C) | extracted, `full_load` |
| Spare units above the dither | 10 mA, 1.62 V, -20 and 85 C | at least 4 | 24 to 27 | 20 (ss_cold, 85 C) | extracted, `full_load` |
| Auxiliary loop phase margin | 0.1, 1, 3.4 and 10 mA | at least 45 deg | 64.1 to 75.7 deg | 59.0 deg (ss_cold, 1 mA) | extracted, `loop_ac` |
| On-level loop phase margin | no unit and every unit on | at least 45 deg | 90.7 deg | 90.7 deg (ss_cold) | extracted, `bias_loop` |
| Smallest output rise between forced codes | test mode, 350 Ohm | at least 0.2 mV | 0.737 mV | stated at tt | extracted, `test_mode` |
| Release overshoot | 10 to 0.1 mA, 100 ns edges | at most 100 mV | 79.33 mV | 83.35 mV (ff_hot) | extracted, `release` |
| Light-load error | 0.1 mA, code 0 | at most 20 mV | 1.65 mV | 7.06 mV (ff_hot) | extracted, `light_load` |
| Sleep-load error | 10 uA | at most 20 mV | 5.92 mV | 13.29 mV (ff_hot) | extracted, `sleep` |
| Output with `en` low | 10 uA | at most 0.1 V | 0.04 mV | 13.95 mV (ff_hot) | extracted, `disabled` |
| Power-on reset delay | 2 us ramp to the rail | at most 5 us | 1.71 us | 2.14 us (ss_cold) | schematic, `por_start` |
| Model against circuit, undershoot | 1.7 to 3.4 mA | at most 10 mV | 0.98 mV | 5.10 mV (ff_hot) | model and extracted, `model` |
| Controller bench failures, unknown outputs after reset | Icarus | 0 | 0, 0 | | RTL, `logic` |
| Controller timing | slow and fast Liberty, 5 % derate | slack at least 0 | setup 9.436 ns, hold 0.172 ns | | routed, `flow` |
| Controller routing, antenna and DRC violations | | 0 | 0 | | routed, `flow` |
| Controller supply current | 1 MHz, one-unit dither, 1.8 V | | 5.88 uA (10.58 uW) | | routed netlist, typical Liberty, `flow` |

"Extracted" means that `aux_ldo` and `bias` are simulated as their extracted layouts and the other blocks as their schematics. Every transistor-level figure comes from the CI run, and the wake-up figures are in section 4.

The output noise is an estimate, because ngspice has no periodic noise analysis: `.noise` of the auxiliary loop at its working point at 3.4 mA and tt gives 51.0 uV rms from 10 Hz to 1 MHz (`make model-noise`, schematic). The clocked comparator and the dither are not in that analysis.

The real-number model (`rtl/gyre_model.sv`, around `rtl/gyre_ctrl.sv` itself) takes its parameters from block simulations at each corner. Its records of a duty-cycled load, a supply sequence and the ripple spectrum are in `doc/runs/model.md` (`make model-runs`, model). They describe the model, not the circuit.

## 6. Quiescent budget and reference input current

The table below splits the quiescent current at 3.4 mA and 1.8 V by block (`make budget`, `benches/extra/budget.sp`, aux_ldo and bias extracted, written to `doc/runs/budget.md`). The controller's figure is the flow bench's power at 1 MHz under a one-unit dither (10.58 uW at 1.8 V, tt_025C_1v80), which `steady` carries as a current source.

| Block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|--:|--:|--:|
| `aux_ldo`: OTA tails, sense branch and cascode diode | 21.42 | 17.92 | 26.52 |
| `array_bias`: replica loop | 10.98 | 9.26 | 13.40 |
| `gyre_ctrl` at 1 MHz, from the flow | 5.88 | 5.29 | 6.47 |
| `release_clamp`, from VIN and VOUT | 2.96 | 2.43 | 4.55 |
| `bias` | 2.03 | 1.58 | 2.69 |
| `power_on_reset` | 0.39 | 0.22 | 0.69 |
| `output_discharge`, leakage sink from VOUT and switch | 0.14 | 0.01 | 17.02 |
| `comparator` | 0.10 | 0.08 | 0.31 |
| `power_array`, not delivered to VOUT | 0.05 | 0.05 | 0.04 |
| Total, as `steady` computes it | 43.96 | 36.84 | 71.67 |
| Reference input current into `vref` | 3.00 | 2.73 | 3.35 |
| Regulator consumption, quiescent and reference input | 46.96 | 39.57 | 75.02 |

The reference input current flows in the 400 kOhm tap string of `aux_ldo` and is not part of the quiescent figure, which counts VIN only. The quiescent row is stated at tt. At ff_hot the leakage sink of `output_discharge`, a mirror of one off pass-device finger that keeps leakage from lifting a sleep load, takes most of the rise.

## 7. Tester procedure

A dead unit and a marginal comparator both show up as a wrong code in normal mode, so the procedure tests them apart: the units in test mode, where the comparator plays no part, and the comparator through the settled code in normal mode.

### 7.1 Units

1. Hold `en` low, set `test` high, and load `vout` with 350 Ohm.
2. Raise `en` with VREF at 1.2 V and the clock running. The auxiliary LDO and the release clamp stay off.
3. Apply each code from 0 to 63 on `code_in` and let VOUT settle for at least 30 us (nine time constants of 350 Ohm and 10 nF) after the next rising clock edge.
4. VOUT must rise at every code step by at least 0.2 mV. The smallest step is 0.737 mV at tt (`test_mode`, extracted, CI run), at the top codes where the units run out of headroom. A dead unit gives no step at its code.
5. Lower `en` to leave test mode.

### 7.2 Comparator

1. With `test` low, raise `en` with a 3.4 mA load and read `code_out` after 100 us (C1), and again 100 us later.
2. Repeat at 1.62 V with a 10 mA load (C2).
3. Each reading must lie inside its window below, and the two reads of one load must differ by at most one code. `code_out` holds the lowest code of a steady dither, so the one code allows only for a dither that moves between the reads.

An offset V_os at the comparator moves the auxiliary target by V_os / 426 Ohm (the sense resistance of the model at tt, about 2.3 uA a millivolt). A dead unit moves C2 by at most one, which stays inside its window, and is found by 7.1. The table below gives the windows.

| Reading | Condition | Nominal at tt, ss_cold, ff_hot | Mismatch spread | Window |
|---|---|---|---|---|
| C1 | 3.4 mA, at the rail | 10, 11, 11 | 8 to 14 over 18 samples, sigma 1.75 at tt | 5 to 16 |
| C2 | 10 mA, 1.62 V, -20 and 85 C | 35 to 38, 39 to 42, 31 to 33 | sigma 3.7 units (30 samples, ss_cold, 85 C) | 20 to 53 |

The nominal codes come from `steady` and `full_load` in the CI run, and the spreads from their mismatch samples there and from `make mismatch` (`doc/runs/mismatch.md`, schematic). Each window is the nominal range widened by three sigma. Those runs predate the present `code_out` rule. Under the previous rule a three-code dither could leave `code_out` up to two codes above its lowest code, so the nominal codes and spreads may read up to two codes high. A comparator stuck high reads 63 at both loads and one stuck low reads 0. The comparator's own offset (3.4 mV sigma) moves the auxiliary target by about 8 uA, far inside the windows, so this test finds a comparator that is stuck or does not decide, not one a few millivolts off. A comparator that decides at random would let the code wander, and `code_out` would then lie outside its window or move by more than one code between the two reads.

## 8. Layout

`aux_ldo` and `bias` are drawn by one Magic script each (`layout/aux_ldo.tcl`, `layout/bias.tcl`) and pass DRC and LVS in the CI run. The controller is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/flow.tcl`). The other blocks are not drawn yet. The table below gives the drawn figures.

| Block | Drawn by | Area | Checks in the CI run |
|---|---|---|---|
| `aux_ldo` | `layout/aux_ldo.tcl` | 41,769 um2, 2253 fF of wiring | DRC clean, LVS match (34 devices, 10 ports) |
| `bias` | `layout/bias.tcl` | 4,502 um2, 243 fF of wiring | DRC clean, LVS match (25 devices, 6 ports) |
| `gyre_ctrl` | `flow/flow.tcl`, stock flow | 6,330 um2 of cells (793 instances, 97 flops) in a 140 by 140 um die | 0 routing, antenna and DRC violations |

![aux_ldo layout](plots/aux_ldo_layout.png)

![bias layout](plots/bias_layout.png)

![gyre_ctrl placed and routed](plots/gyre_ctrl_layout.png)

## 9. Limitations

The points below bound the use of GYRE. Each figure comes from the CI run unless another run is named.

- The auxiliary LDO sources current only. A release from 10 mA to 0.1 mA overshoots by 79.3 mV at tt and 83.4 mV at ff_hot (`release`) while the clamp holds the array off and the code counts down.
- At light load, with the code at 0, the auxiliary LDO's own DC gain sets the output. The error is 7.06 mV at 0.1 mA (`light_load`) and 13.3 mV at a 10 uA sleep load (`sleep`), both at ff_hot.
- The ripple at 3.4 mA is 10.8 mV at tt and 11.2 mV at ff_hot (`steady`), above its 10 mV design target, because the loop dithers over three codes there. Three recorded attempts did not bring it down (`signoff/pending`).
- The quiescent current is stated at tt. It reads 71.7 uA at ff_hot (section 6).
- The controller's current is the flow's power estimate under a one-unit dither, not a transistor simulation.
- The output noise is a `.noise` estimate of the auxiliary loop (section 5).
- `power_unit`, `array_bias`, `comparator`, `release_clamp`, `output_discharge` and `power_on_reset` are not drawn, and are simulated as schematics with wire-load estimates.
- The power-on reset re-arms only when VIN falls to about 0.3 V, so a brown-out that stays above that level does not reset the controller.
- The wake from a 10 uA sleep load to full load has no bench yet.

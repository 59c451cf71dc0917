# GYRE analog-assisted digital LDO

## 1. Description

GYRE regulates a 1.62 to 1.98 V rail to 1.2 V at up to 10 mA in SKY130, from -20 to 85 C, into 10 nF with 20 mOhm of series resistance off-chip. It serves duty-cycled sensor and logic domains, which sleep at about 10 uA and wake to full load.

A small auxiliary LDO holds the output against the reference at all times and answers load steps within its own loop. A 64-unit array of PMOS current cells carries the bulk of the load. A 1 MHz digital loop moves the array code only to keep the auxiliary LDO's own current near 0.6 mA, so the code steps reach the output through the auxiliary loop and not directly. A release clamp turns every unit off while the output is 5 % high, because the auxiliary LDO cannot sink current. Its mirror, the undershoot clamp, turns units 1 to 8 on while the output is about 15 mV low at code 0, so a wake from sleep is carried while the auxiliary LDO moves its pass gate out of its resting state. An adaptive bias raises the auxiliary OTA's tail on an output error and a gate limit keeps the pass gate near its sleep rest, so the auxiliary LDO answers a wake from its first millivolts. On a sleep entry the controller cuts the code by more than half a clock while the release clamp holds, and an output sink takes the charge left at code 0. The block diagram below shows the signal flow.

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

| Mode | Entered by | Array | Auxiliary LDO | Clamps, sink, boost and gate limit | `code_out` |
|---|---|---|---|---|---|
| Reset | VIN below the power-on reset threshold | code 0 | off | inactive | 0 |
| Off | `en` low | code 0 | off | inactive, VOUT held at ground | 0 |
| Normal | `en` rising with `test` low | code moved by the loop | on | active | settled code |
| Test | `en` rising with `test` high | code from `code_in` | off | inactive | forced code |

The power-on reset holds the controller cleared until VIN passes about two NMOS thresholds (0.98 to 1.35 V over the corners), so a part powered up with `en` already high starts in normal mode, never in test mode.

In normal mode the comparator decides at each falling clock edge whether the auxiliary current is above its target, and the controller adds or removes one unit at the next rising edge. The code saturates at 0 and 63.

While the release clamp holds the array off, the controller removes more than half of the code at each clock. A flop samples `allow` at each falling clock edge, which gives it half a period to resolve, and when that sample is low and the code is above 0 the next rising edge loads (code - 1) / 2 rounded down (36, 17, 8, 3, 1, 0, or 12, 5, 2, 0). A sleep entry therefore reaches code 0 within three to five clocks. A partial release is cut once: by the next falling edge the array already carries less than the load, VOUT has fallen below the clamp's release level, and the code returns to one unit a clock. Test mode ignores `allow`.

At code 0 in normal mode the output sink pulls about 0.3 mA from VOUT while VOUT is more than 17 to 26 mV above VREF over the corners, so the charge that a sleep entry leaves on the output is removed within about 1 us instead of by the sleep load alone. The sink stops 7 to 15 mV above VREF and draws 0.4 uA from VIN while idle.

Two circuits keep the auxiliary LDO ready for a wake. An adaptive bias adds up to about 170 uA to the OTA's 14 uA tail while VOUT is more than about 8 mV below VREF (2 mV at ff_hot), so the pass gate is slewed within tens of nanoseconds of a load step, and it stops once the error has gone. A gate limit holds the pass gate 53 to 258 mV above its sleep rest over the corners while VOUT is high, so that a wake soon after a sleep entry does not start from a pass device fully off. Both are held off by `assist_en`, in test mode and with `en` low.

The undershoot clamp compares VOUT with a tap of VREF. While the code is 0 and VOUT is below its trip level (13 to 19 mV low over the corners) it raises `lift`, which turns units 1 to 8 on, and it releases `lift` when VOUT is back within 3 to 8 mV of VREF or the code leaves 0. The clamp is meant for the wake from sleep, where the code rests at 0 and the auxiliary pass device is nearly off. Above code 0 the auxiliary LDO answers a step within its own loop. The release clamp's `allow` turns every unit off whatever `lift` asks, and `lift` is held low in test mode and while `en` is low.

`code_out` gives the lowest code of the dither. At each rising edge it loads by the first rule below that applies, and holds otherwise.

| Rule | Condition | `code_out` loads |
|---|---|---|
| Settled span | the last eight codes lie within three codes, and their lowest code is reached in both the first four and the last four | the lowest code |
| One-unit dither | two reversals in a row | the lower code of the pair |
| End | two clocks of asking past 0 or 63 | 0 or 63 |

While the last eight codes lie within three codes, only the first rule can load `code_out`, so it stays still while the code dithers and follows a load change once the new dither has settled.

`en` low clears the code and `code_out` at once, turns the auxiliary LDO off and connects an NMOS switch of about 230 Ohm from VOUT to ground. In every mode a mirror of one off pass-device finger sinks about six times the pass device's own leakage from VOUT, so leakage cannot lift a sleep load at ff_hot. Test mode is left only through `en` low, because the auxiliary LDO cannot sink and a high forced code would otherwise hold VOUT high.

### Enable conditions

Raise `en` with VREF at 0 V and ramp VREF to 1.2 V after it, as in section 4. The controller needs no shortest low time on `en`: any low level clears it at once, and it leaves reset at the second rising clock edge after `en` rises. The output does: `en` low turns the auxiliary LDO off and discharges VOUT through the 230 Ohm switch, so with VREF held at 1.2 V across the pulse the auxiliary LDO restarts into a low output with its full drive. The table below gives that case at 3.4 mA and tt (`enable_pulse` of `make transitions`, extracted, `doc/runs/transitions.md`), with a 353 Ohm load. Its current peak is that of the supply source, which reaches `vin` through 0.2 Ohm with 100 nF of decoupling at the pin. The peak at the `vin` pin itself is higher and is not given. A system that pulses `en` with the reference up must allow this inrush and the overshoot, or bring VREF down with `en`.

| `en` low for | VOUT at its lowest | VOUT peak after `en` rises | Supply source peak | Time outside 1.2 V +/- 3 % |
|---|---|---|---|---|
| 200 ns | 0.754 V | 1.2579 V | 51.4 mA | 1.71 us |
| 3 us | 0.129 V | 1.2636 V | 72.3 mA | 4.80 us |
| 200 ns, with the boost and the gate limit | 0.754 V | 1.2556 V | 81.4 mA | 1.58 us |
| 3 us, with the boost and the gate limit | 0.128 V | 1.2555 V | 136.2 mA | 4.62 us |

The first two rows were run on the design before the output sink, the boost and the gate limit (`make transitions` of that design), and the last two on the present one (`make transitions` of cef02ff, extracted). The boost drives the pass gate hard on the restart, so the source's peak nearly doubles while the output peak falls.

## 4. Start-up, sleep and wake

### Start-up

After `en` rises, the reference is expected to rise from 0 to 1.2 V over 40 us. The auxiliary LDO takes over once VREF passes about 0.6 V. The array's on-level rail `vgon` is held at VIN until VREF passes 0.67 to 0.70 V at every corner, so no unit conducts before the replica loop works and the code does not run ahead of the array. After the release a start slew pulls `vgon` down at about 20 uA until the replica carries half its current, so the units reach their current before the code climbs past the load. The output sink and the boost are held off while VREF is more than about 0.8 V below VIN. The code then follows the load. The figure below shows the wake-up into 3.4 mA at tt (`make`, `steady`, aux_ldo and bias extracted).

![Wake-up into 3.4 mA at tt](plots/steady_tt.png)

The wake-up figures are given in the table below.

| Figure | Condition | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Last entry into 1.2 V +/- 3 % after `en` | 3.4 mA, 1.62 V | 39.83 us | 39.83 us (tt) | extracted, `startup`, CI run |
| Last entry into 1.2 V +/- 3 % after a 20 us VIN ramp with `en` high | 3.4 mA | 59.81 us | 59.92 us (ss_cold) | extracted, `power_up`, CI run |
| Bias ready after VIN | | 3.04 us | 8.68 us (ss_cold) | extracted, `bias_start`, CI run |
| VIN at which the power-on reset releases | 1 ms ramp | 1.178 V | 0.985 (ff_hot) to 1.346 V (ss_cold) | schematic, `por_start`, CI run |

### Sleep and wake

In sleep the load falls to about 10 uA, the code is 0 and the auxiliary LDO carries the load alone, with its pass gate close to its off state. The sleep error is the `sleep_load` row of section 5. On a wake the boost raises the auxiliary OTA's tail as soon as VOUT is a few millivolts low, so the pass gate is slewed within tens of nanoseconds, and the undershoot clamp lifts eight units (2.1 mA at tt) about 35 ns after VOUT crosses its trip level. The auxiliary LDO and the code then take over from them.

On a sleep entry the release clamp turns the array off about 150 ns after the edge, with VOUT 65 to 73 mV high. The controller cuts the code by more than half at each clock while `allow` is low (section 3), so it reaches 0 within three clocks from 3.4 mA, and the output sink then takes VOUT back inside 1.2 V +/- 3 %. While VOUT is high the gate limit keeps the pass gate near its sleep rest, so a wake soon after the entry starts from about the same state as a wake from a settled sleep.

The table below gives the sleep and wake cases at each corner from the CI run (extracted).

| Case | Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Wake from 10 uA to 3.4 mA, 100 ns edge | fall from the sleep level | 34.32 mV | 29.59 mV | 38.59 mV | `wake` |
| Wake from 10 uA to 10 mA, 100 ns edge | fall from the sleep level | 42.51 mV | 38.83 mV | 55.80 mV | `full_wake` |
| Sleep entry from 3.4 mA to 10 uA, 100 ns edge | VOUT peak above 1.2 V | 69.7 mV | 64.8 mV | 73.0 mV | `entry` |
| | time outside 1.2 V +/- 3 % | 4.39 us | 4.51 us | 4.06 us | `entry` |
| Wake back to 3.4 mA 20 us after that entry | lowest point below 1.2 V | 29.17 mV | 28.28 mV | 25.27 mV | `entry` |
| Wake back to 3.4 mA 5 us after a second entry | lowest point below 1.2 V | 30.94 mV | 27.63 mV | 28.21 mV | `entry` |
| Release from 10 to 0.1 mA | time outside 1.2 V +/- 3 % | 6.88 us | 6.08 us | 5.83 us | `release` |

At ff_hot the wakes to 1 and 1.7 mA fall 28.9 and 31.6 mV from the sleep level, with no overshoot above it. The time outside the band after a sleep entry is set by the controller: up to 1 us until the falling-edge sample of `allow`, three clocks of count-down, and about 0.7 us of sink, so it stays above its 2 us design target (`doc/notes/gyre-entry-settle.md`). Releases from 10 to 5 mA and from 3.4 to 1.7 mA fall at most 22.7 and 19.2 mV below 1.2 V over the three corners, against the 60 mV that a wake may take. A wake back to 3.4 mA 15, 30 or 50 us after a sleep entry falls at most 30.2 mV below 1.2 V at any corner, and 31.0 mV after 5 us. These figures come from `make transitions` of cef02ff (`doc/runs/transitions.md`, extracted), and the crossing corners from `make crossings` (`doc/runs/crossings.md`).

## 5. Electrical characteristics

The table below gives every row of the specification and the project's own rows. tt is the nominal run at 1.8 V and 27 C, or the range over the mismatch samples, loads or temperatures that a row names. The worst value is taken over tt, ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, low).

| Parameter | Condition | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|---|
| Mean output voltage | 3.4 mA, untrimmed, 6 mismatch samples a corner | 1.18 to 1.22 V | 1.1977 to 1.2008 V | 1.2034 V (ff_hot) | extracted, `steady` |
| Output ripple, peak to peak | 3.4 mA | at most 20 mV | 9.38 mV | 10.99 mV (ff_hot) | extracted, `steady` |
| Current efficiency | 3.4 mA, controller included | at least 98.5 % | 98.77 % | stated at tt | extracted, `steady` |
| Quiescent current | 3.4 mA, from VIN, controller included | at most 50 uA | 42.20 uA | stated at tt (74.12 uA at ff_hot) | extracted, `steady` |
| Reference input current | 3.4 mA, into `vref` | | 3.17 uA | 3.54 uA (ff_hot) | extracted, `make budget` (section 6) |
| Undershoot | 1.7 to 3.4 mA, 100 ns edges | at most 60 mV (stretch 40 mV) | 12.92 mV | 13.94 mV (ff_hot) | extracted, `load_step` |
| Output change for a supply step | 100 mV, 1 us edges, 3.4 mA | at most 40 mV (stretch) | 5.70 mV | 7.50 mV (ff_hot) | extracted, `line_step` |
| Mean output error at full load | 10 mA, 1.62 V, -20 and 85 C | at most 20 mV | 1.48 to 1.53 mV | 1.60 mV (ss_cold, 85 C) | extracted, `full_load` |
| Spare units above the dither | 10 mA, 1.62 V, -20 and 85 C | at least 4 | 24 to 27 | 20 (ss_cold, 85 C) | extracted, `full_load` |
| Auxiliary loop phase margin | 0.1, 1, 3.4 and 10 mA | at least 45 deg | 65.3 to 78.4 deg | 60.5 deg (ss_cold, 1 mA) | extracted, `loop_ac` |
| On-level loop phase margin | no unit and every unit on | at least 45 deg | 92.9 to 93.0 deg | 92.7 deg (ff_hot) | extracted, `bias_loop` |
| Smallest output rise between forced codes | test mode, 350 Ohm | at least 0.2 mV | 0.737 mV | stated at tt | extracted, `test_mode` |
| Release overshoot | 10 to 0.1 mA, 100 ns edges | at most 100 mV | 79.37 mV | 83.06 mV (ff_hot) | extracted, `release` |
| Time outside 1.2 V +/- 3 % after that release | 10 to 0.1 mA | at most 10 us | 6.88 us | 6.88 us (tt) | extracted, `release` |
| Time outside 1.2 V +/- 3 % after a sleep entry | 3.4 mA to 10 uA, 100 ns edge | at most 5 us (design target 2 us) | 4.39 us | 4.51 us (ss_cold) | extracted, `entry` |
| Wake 5 us after that entry, lowest point below 1.2 V | back to 3.4 mA | at most 60 mV (design target 40 mV) | 30.94 mV | 30.94 mV (tt) | extracted, `entry` |
| Light-load error | 0.1 mA, code 0 | at most 20 mV | 1.34 mV | 6.48 mV (ff_hot) | extracted, `light_load` |
| Sleep-load error | 10 uA, 40 to 100 us after a sleep entry from 0.1 mA | at most 20 mV | 5.49 mV | 13.08 mV (ff_hot) | extracted, `wake` |
| Wake undershoot | 10 uA to 3.4 mA, 100 ns edge, fall from the sleep level | at most 60 mV (design target 40 mV) | 34.32 mV | 38.59 mV (ff_hot) | extracted, `wake` |
| Wake to full load | 10 uA to 10 mA, 100 ns edge, fall from the sleep level | at most 60 mV (design target 40 mV) | 42.51 mV | 55.80 mV (ff_hot) | extracted, `full_wake` |
| Output with `en` low | 10 uA | at most 0.1 V | 0.04 mV | 14.35 mV (ff_hot) | extracted, `disabled` |
| Power-on reset delay | 2 us ramp to the rail | at most 5 us | 1.71 us | 2.14 us (ss_cold) | schematic, `por_start` |
| Model against circuit, undershoot | 1.7 to 3.4 mA | at most 10 mV | 1.47 mV | 1.58 mV (ff_hot) | model and extracted, `model` |
| Controller bench failures, unknown outputs after reset | Icarus | 0 | 0, 0 | | RTL, `logic` |
| Controller timing | slow and fast Liberty, 5 % derate | slack at least 0 | setup 11.412 ns, hold 0.150 ns | | routed, `flow` |
| Controller routing, antenna and DRC violations | | 0 | 0 | | routed, `flow` |
| Controller supply current | 1 MHz, one-unit dither, 1.8 V | | 5.38 uA (9.691 uW) | | routed netlist, typical Liberty, `flow` |

"Extracted" means that `aux_ldo` and `bias` are simulated as their extracted layouts and the other blocks as their schematics. Every transistor-level figure comes from the CI run (the clean-clone run of cef02ff named in the README), and the wake-up figures are in section 4. The undershoot at ss_cold read 45.58 mV in an earlier CI run, because the loop had not settled before the step; the start slew of `array_bias` mends it (note on the load-step undershoot at ss_cold).

### Load sweep

The figure below gives the ripple and the settled code against load at tt, 1.8 V and 27 C (`make load-sweep`, `steady` with a resistive load, 100 us a run, figures from 85 to 100 us, extracted, `doc/runs/load_sweep.md`). Up to 0.4 mA the code rests at 0, the auxiliary LDO carries the load alone and the ripple is below 0.01 mV. From 0.7 mA the code dithers, and the ripple lies between 3.4 and 4.6 mV wherever the dither spans two codes. At 3.4 mA it spans three codes (10 to 12) and reads 8.6 mV in this run. The efficiency rises from 70.8 % at 0.1 mA to 99.5 % at 10 mA, and the quiescent current stays between 41.4 and 46.9 uA.

![Ripple and settled code against load at tt](plots/load_sweep.png)

The output noise is an estimate, because ngspice has no periodic noise analysis: `.noise` of the auxiliary loop at its working point at 3.4 mA and tt gives 51.0 uV rms from 10 Hz to 1 MHz (`make model-noise`, schematic). The clocked comparator and the dither are not in that analysis.

The real-number model (`rtl/gyre_model.sv`, around `rtl/gyre_ctrl.sv` itself) takes its parameters from block simulations at each corner. Its records of a duty-cycled load, a supply sequence and the ripple spectrum are in `doc/runs/model.md` (`make model-runs`, model). They describe the model, not the circuit. The model carries the faster count-down, the output sink, the boost and the gate limit, and its wake from sleep lies within 5 mV of the transistors at tt, ss_cold and ff_hot (section 7 of that record).

## 6. Quiescent budget and reference input current

The table below splits the quiescent current at 3.4 mA by block at each corner's rail (`make budget`, `benches/extra/budget.sp`, 30 to 60 us after a 10 us reference ramp, aux_ldo and bias extracted, written to `doc/runs/budget.md`). The controller's figure is the flow bench's power at 1 MHz under a one-unit dither (9.691 uW at 1.8 V, tt_025C_1v80), scaled with the rail, which `steady` carries as a current source.

| Block | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|--:|--:|--:|
| `aux_ldo`: OTA tail, sense branch and cascode diode | 18.71 | 15.21 | 24.25 |
| `array_bias`: replica loop | 7.10 | 6.26 | 8.26 |
| `gyre_ctrl` at 1 MHz, from the flow | 5.38 | 4.85 | 5.92 |
| `release_clamp`, from VIN and VOUT | 2.96 | 2.43 | 4.54 |
| `aux_boost`: its share of the OTA tail, from VIN | 2.33 | 1.73 | 4.29 |
| `undershoot_clamp`: comparator tail and gates | 2.26 | 1.89 | 4.15 |
| `bias` | 2.03 | 1.58 | 2.69 |
| `output_sink` | 0.40 | 0.33 | 1.59 |
| `power_on_reset` | 0.39 | 0.22 | 0.69 |
| `gate_limit` | 0.38 | 0.27 | 0.39 |
| `output_discharge`, leakage sink from VOUT and switch | 0.11 | 0.01 | 17.02 |
| `comparator` | 0.10 | 0.08 | 0.31 |
| `power_array`, not delivered to VOUT | 0.04 | 0.05 | 0.04 |
| Total, as `steady` computes it | 42.20 | 34.88 | 74.14 |
| Reference input current into `vref` | 3.17 | 2.89 | 3.54 |
| Regulator consumption, quiescent and reference input | 45.37 | 37.77 | 77.68 |

The boost's pair sits on the auxiliary OTA's own tail, so its 2.33 uA at tt is part of the 14 uA that the bias block sinks there and the OTA's own figure is lower by as much. The reference input current flows in the 400 kOhm tap string of `aux_ldo` and the divider of `undershoot_clamp`, and is not part of the quiescent figure. The quiescent row counts VIN only and is stated at tt, where it reads 42.20 uA in the CI run and in the budget run; with the reference input the regulator draws 45.37 uA. The replica loop of `array_bias` runs its OTA on 2 uA with a wide weak-inversion pair, where it ran on 6 uA (note on the array_bias tail current). At ff_hot the leakage sink of `output_discharge`, a mirror of one off pass-device finger that keeps leakage from lifting a sleep load, takes most of the rise.

## 7. Tester procedure

A dead unit and a marginal comparator both show up as a wrong code in normal mode, so the procedure tests them apart: the units in test mode, where the comparator plays no part, and the comparator through the settled code in normal mode.

### 7.1 Units

1. Hold `en` low, set `test` high, and load `vout` with 350 Ohm.
2. Raise `en` with VREF at 1.2 V and the clock running. The auxiliary LDO and the release clamp stay off.
3. Apply each code from 0 to 63 on `code_in` and let VOUT settle for at least 30 us (nine time constants of 350 Ohm and 10 nF) after the next rising clock edge.
4. VOUT must rise at every code step by at least 0.2 mV. The smallest step is 0.738 mV at tt (`test_mode`, extracted, CI run), at the top codes where the units run out of headroom. A dead unit gives no step at its code.
5. Lower `en` to leave test mode.

### 7.2 Comparator

1. With `test` low, raise `en` with a 3.4 mA load and read `code_out` after 100 us (C1), and again 100 us later.
2. Repeat at 1.62 V with a 10 mA load (C2).
3. Each reading must lie inside its window below, and the two reads of one load must differ by at most one code. `code_out` holds the lowest code of a steady dither, so the one code allows only for a dither that moves between the reads.

An offset V_os at the comparator moves the auxiliary target by V_os / 426 Ohm (the sense resistance of the model at tt, about 2.3 uA a millivolt). A dead unit moves C2 by at most one, which stays inside its window, and is found by 7.1. The table below gives the windows.

| Reading | Condition | Nominal at tt, ss_cold, ff_hot | Mismatch spread | Window |
|---|---|---|---|---|
| C1 | 3.4 mA, at the rail | 10, 11, 9 | 8 to 14 over 18 samples, sigma 1.71 | 4 to 16 |
| C2 | 10 mA, 1.62 V, -20 and 85 C | 35 and 37, 39 and 41, 31 and 33 | sigma 3.7 units (30 samples, ss_cold, 85 C) | 20 to 52 |

The nominal codes are the `code_out` that `steady` and `full_load` read at the end of the CI run, and the spreads come from the six mismatch samples a corner of `steady` there and from the spare units of `full_load` in `make mismatch` (`doc/runs/mismatch.md`, schematic, a run that predates the present `code_out` rule and the undershoot clamp). Each window is the range of the nominal codes widened by three sigma. A comparator stuck high reads 63 at both loads and one stuck low reads 0. The comparator's own offset (3.4 mV sigma) moves the auxiliary target by about 8 uA, far inside the windows, so this test finds a comparator that is stuck or does not decide, not one a few millivolts off. A comparator that decides at random would let the code wander, and `code_out` would then lie outside its window or move by more than one code between the two reads.

## 8. Layout

`aux_ldo` and `bias` are drawn by one Magic script each (`layout/aux_ldo.tcl`, `layout/bias.tcl`) and pass DRC and LVS in the CI run. The controller is placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/flow.tcl`). The other blocks are not drawn yet. The table below gives the drawn figures.

| Block | Drawn by | Area | Checks in the CI run |
|---|---|---|---|
| `aux_ldo` | `layout/aux_ldo.tcl` | 41,769 um2, 2253 fF of wiring | DRC clean, LVS match (34 devices, 11 ports) |
| `bias` | `layout/bias.tcl` | 4,502 um2, 236 fF of wiring | DRC clean, LVS match (25 devices, 6 ports) |
| `gyre_ctrl` | `flow/flow.tcl`, stock flow | 5,859 um2 of cells (98 flops) in a 140 by 140 um die | 0 routing, antenna and DRC violations |

![aux_ldo layout](plots/aux_ldo_layout.png)

![bias layout](plots/bias_layout.png)

![gyre_ctrl placed and routed](plots/gyre_ctrl_layout.png)

## 9. Limitations

The points below bound the use of GYRE. Each figure comes from the CI run unless another run is named, and `signoff/pending` lists each open point.

- The auxiliary LDO sources current only. A release from 10 mA to 0.1 mA overshoots by 79.4 mV at tt and 83.1 mV at ff_hot (`release`) while the clamp holds the array off, and stays outside 1.2 V +/- 3 % for up to 6.9 us.
- A sleep entry from 3.4 mA leaves VOUT outside 1.2 V +/- 3 % for 4.1 to 4.5 us (`entry`), and for 4.7 us at the crossing ss_hot (`make crossings`), within the 5 us row and above its 2 us design target.
- A wake from sleep to 10 mA falls by 42.5 mV at tt and 55.8 mV at ff_hot (`full_wake`), and by 58.8 mV at the crossing ff_passives_high (`make crossings`), within the 60 mV row and above its 40 mV design target.
- At ff_hot the boost's onset lies 2 mV below VREF, inside the dither, and it draws 1.9 uA at rest there.
- `en` pulsed low with VREF held at 1.2 V restarts the auxiliary LDO into a discharged output. After a 3 us pulse at tt into a 353 Ohm load, the supply source behind 0.2 Ohm, with 100 nF of decoupling at `vin`, peaks at 136 mA, and VOUT peaks at 1.2555 V (`enable_pulse` of `make transitions` of cef02ff, extracted). The peak at the `vin` pin itself is higher and is not given. `en` should therefore rise before VREF ramps (section 3).
- At light load, with the code at 0, the auxiliary LDO's own DC gain sets the output. The error is 6.5 mV at 0.1 mA (`light_load`) and 13.1 mV at a 10 uA sleep load (`wake`), both at ff_hot.
- The ripple at 3.4 mA is 11.0 mV at ff_hot (`steady`), above its 10 mV design target, because the loop can dither over three codes.
- The quiescent current is stated at tt. It reads 74.1 uA at ff_hot (section 6).
- The controller's current is the flow's power estimate under a one-unit dither, not a transistor simulation.
- The output noise is a `.noise` estimate of the auxiliary loop (section 5).
- Only `aux_ldo` and `bias` are drawn. The other analog leaves are simulated as schematics with wire-load estimates.
- The power-on reset re-arms only when VIN falls to about 0.3 V, so a brown-out that stays above that level does not reset the controller.

# GYRE real-number model records

Written by `make model-runs` on 2026-12-25 from the model (`rtl/gyre_model.sv`, `benches/model/gyre_model_tb.sv`) with the tt parameters of `signoff sim signoff/gyre.toml model --corner tt` run on 2026-12-25 (aux_ldo and bias extracted). Every figure on this page comes from the model, not from a transistor simulation.

## 1. Model

The model integrates the regulator's equations at a fixed 1 ns step around the controller `rtl/gyre_ctrl.sv` itself, so the controller's own rules, the faster count-down while the release clamp holds included, act in every record. The OTA drives the pass gate with I_t tanh(gm (I_t / I_tail)^p (VREF - VOUT) / I_t) against its output resistance, the gate capacitance and the lag branch, where I_t is its tail, OTA_TAIL, plus the boost's extra tail. The boost turns on BOOST_ON_DELAY after VREF - VOUT exceeds BOOST_ONSET and off BOOST_OFF_DELAY after it falls below, and while on draws BOOST_GAIN (VREF - VOUT - BOOST_ONSET), at most BOOST_MAX. The gate limit holds VSG at or above VSG_FLOOR while `assist_en` is high. The pass current follows I_s ln(1 + exp((VSG - V_t) / S))^2 up to the current limit. Each array unit is a current source with its output resistance, less the on-level kick of units that turn on. The undershoot clamp compares VOUT less VREF with its trip and release levels and raises `lift` after its delay while `assist_en` is high and the code is 0. `lift` turns the lowest LIFT_UNITS units of the array on together with the code's units. The output sink's comparator turns on SINK_ON_DELAY after VOUT less VREF exceeds SINK_TRIP and off SINK_OFF_DELAY after it falls below SINK_STOP, and while `assist_en` is high and the code is 0 the sink draws SINK_I, which the switch sets from VIN. The sense voltage and the tap each pass a first-order filter, and the comparator decides at the falling clock edge with its offset. The output node carries 10 nF with 20 mOhm in series. The table below gives the parameters of this run in SI units (A, V, Ohm, F, s), characterised at tt by the model bench from the block decks in `benches/model/`. The release clamp trip (1.05 and 1.04 of VREF) and the discharge resistance are design values, not characterised. The undershoot clamp's levels (LIFT_TRIP and LIFT_RELEASE, VOUT less VREF) and its delay on a fall of 0.34 mV/ns (LIFT_DELAY) come from `benches/model/undershoot_clamp.sp`, and LIFT_UNITS is counted in `spice/power_array.spice`. The sink's levels, current and delays (a rise of 0.34 mV/ns and a fall of 40 mV/us) come from `benches/model/output_sink.sp`. The boost's line is fitted from 10 to 60 % of its largest extra tail over a sweep of the error up to 60 mV, p from the OTA's current with the boost over the same sweep, and its delays from a 20 mV step of the error to half the extra tail (`benches/model/aux_boost.sp`). VSG_FLOOR is VIN less the gate at which the limit draws OTA_TAIL (`benches/model/gate_limit.sp`).

| Parameter | Value |
|---|---|
| OTA_GM | 0.0001383 |
| OTA_RO | 3.769e+05 |
| OTA_TAIL | 1.393e-05 |
| OTA_OFFSET | 0 |
| VSG_REST | 0.7154 |
| GATE_C | 1.057e-12 |
| LAG_R | 7.157e+04 |
| LAG_C | 4.155e-11 |
| BOOST_ONSET | 0.0103 |
| BOOST_GAIN | 0.006004 |
| BOOST_MAX | 0.0001464 |
| BOOST_EXP | 0.81 |
| BOOST_ON_DELAY | 2.182e-08 |
| BOOST_OFF_DELAY | 1.012e-08 |
| VSG_FLOOR | 0.2315 |
| PASS_IS | 0.003545 |
| PASS_VT | 0.7797 |
| PASS_SLOPE | 0.1083 |
| PASS_LIMIT | 0.08651 |
| VSG_MAX | 1.535 |
| SENSE_R | 426.4 |
| SENSE_V0 | 0.04831 |
| SENSE_TAU | 5.224e-08 |
| TAP_RATIO | 0.25 |
| TAP_TAU | 4.469e-08 |
| COMP_OFFSET | 0 |
| UNIT_I | 0.0002572 |
| UNIT_R | 5503 |
| UNIT_VSD | 0.5992 |
| ARRAY_KICK | 1.381e-05 |
| KICK_TAU | 1.201e-07 |
| LIFT_TRIP | -0.01612 |
| LIFT_RELEASE | -0.004678 |
| LIFT_DELAY | 3.646e-08 |
| LIFT_UNITS | 8 |
| SINK_TRIP | 0.02175 |
| SINK_STOP | 0.0207 |
| SINK_I | 0.0002761 |
| SINK_ON_DELAY | 1.531e-07 |
| SINK_OFF_DELAY | 2.576e-07 |

## 2. Load sequence

The load cycles through 0.1, 3.4 and 10 mA, 100 us at each level with 100 ns edges, ten times at 1.8 V. The table below gives, for each level, the extremes of VOUT against 1.2 V over the nine last cycles and the range of the mean over the second half of each level (`doc/plots/model_load.png`).

| Level (mA) | Lowest (mV) | Highest (mV) | Settled mean, least (mV) | Settled mean, greatest (mV) |
|---|---|---|---|---|
| 0.1 | -12.82 | 61.14 | 2.30 | 2.30 |
| 3.4 | -21.36 | 16.47 | -0.01 | -0.01 |
| 10 | -28.88 | 46.61 | 0.14 | 0.14 |

## 3. Wake from sleep

The load sleeps at 10 uA from 60 us and wakes to 3.4 mA at 160 us with a 100 ns edge, at 1.8 V, the sleep and wake of the `wake` bench, which runs them 30 us earlier after a 10 us reference ramp instead of the 40 us soft start of the model's sequences (`doc/plots/model_wake.png`). The table below gives the undershoot against the mean of the 5 us before the wake, the highest VOUT against 1.2 V, and the time that `lift` is high with the number of its pulses, each from 160 to 200 us.

| Figure | Value |
|---|---|
| Undershoot | 30.32 mV |
| Highest VOUT | 4.97 mV |
| `lift` high | 0.60 us |
| `lift` pulses | 10 |

The release of `lift` removes more current than the clamp's hysteresis spans, so VOUT falls back past the trip level and `lift` pulses again while the code is still 0. The model's array takes the on-level kick only of units turned on beside units already on, so the units that `lift` turns on from sleep take none. The model's wake through the `wake` bench's own sequence is compared with the transistors in section 7.

## 4. Supply sequence

At 3.4 mA the supply steps by 100 mV with 1 us edges around 1.8 V and then ramps from 1.62 to 1.98 V over 2 ms. The table below gives the excursion of VOUT against its mean over the 20 us before each event (`doc/plots/model_supply.png`).

| Event | Lowest (mV) | Highest (mV) |
|---|---|---|
| 1.8 to 1.9 V step, 1 us edge | -1.98 | 4.21 |
| 1.9 to 1.8 V step, 1 us edge | -3.92 | 2.34 |
| 1.8 to 1.7 V step, 1 us edge | -3.02 | 2.63 |
| 1.7 to 1.8 V step, 1 us edge | -3.22 | 5.06 |
| 1.8 to 1.62 V step, 1 us edge | -3.86 | 3.55 |
| ramp 1.62 to 1.98 V over 2 ms | -5.05 | 4.29 |

The model holds the pass device's current against its VSG alone, with no output conductance, so its supply rejection comes from the units' output resistance and the loop. It is an upper bound on rejection, not a line-regulation figure.

## 5. Ripple spectrum

VOUT at 3.4 mA and 1.8 V is sampled every 50 ns for 819 us after 200 us, Hann windowed, and transformed (`doc/plots/model_ripple.png`). The peak-to-peak ripple over the window is 3.45 mV. The largest tones are listed below.

| Frequency (kHz) | Amplitude (mV) |
|---|---|
| 500.5 | 1.675 |
| 1500.2 | 0.533 |
| 2500.0 | 0.226 |
| 999.8 | 0.190 |
| 3499.8 | 0.105 |

The model settles into a dither whose fundamental is the largest tone above. The transistor circuit can dither over three codes, because a unit that turns on kicks `vgon` and the sense settles late. The model's first-order kick does not always reproduce that dither, so its ripple does not stand in for the `ripple` row. Section 7 compares the two at three corners.

## 6. Output noise estimate

ngspice has no periodic noise analysis, so the output noise is estimated with `.noise` on the auxiliary loop at its working point (`benches/model/aux_noise.sp`, `make model-noise`, schematic netlists at tt): the auxiliary LDO with its bias and comparator load, 3.4 mA of load of which the array's 2.8 mA is its DC current, and the 10 nF output capacitor with 20 mOhm. The clocked comparator and the dither make no noise in this analysis, and the reference source is taken as noiseless behind its 300 Ohm. The table below gives the estimate.

| Figure | Value |
|---|---|
| Integrated output noise, 10 Hz to 1 MHz | 51.0 uV rms |
| Density at 100 kHz | 59.0 nV/sqrt(Hz) |
| Density at 10 kHz | 125.5 nV/sqrt(Hz) |

These are estimates from `.noise` of a schematic simulation, not measurements of the clocked circuit.

## 7. Agreement with the transistors

The model is run through the sequences of the `wake` and `steady` benches with the parameters that the model bench characterised at the same corner and rail. The transistor figures are `undershoot_mv` and `ripple_mv` of those benches, run nominal with aux_ldo and bias extracted and the other blocks as schematics. Every run named below was made by `make model-runs` on 2026-12-25 into `build/model-runs`.

The wake sleeps at 10 uA from 30 us after a 10 us reference ramp and wakes to 3.4 mA at 130 us with a 100 ns edge. The undershoot is taken against the mean of the 5 us before the wake, and the design target is the model within 5 mV of the transistors. The table below gives the figures.

| Corner | Transistors (mV) | Model (mV) | Model less transistors (mV) | Within 5 mV | Transistor run | Model parameters |
|---|---|---|---|---|---|---|
| tt | 34.21 | 30.32 | -3.89 | met | `signoff sim signoff/gyre.toml wake --corner tt --samples 0` | `signoff sim signoff/gyre.toml model --corner tt` |
| ss_cold | 30.10 | 25.75 | -4.35 | met | `signoff sim signoff/gyre.toml wake --corner ss_cold --samples 0` | `signoff sim signoff/gyre.toml model --corner ss_cold` |
| ff_hot | 38.44 | 42.60 | +4.16 | met | `signoff sim signoff/gyre.toml wake --corner ff_hot --samples 0` | `signoff sim signoff/gyre.toml model --corner ff_hot` |

The model meets the 5 mV target at every corner.

The ripple is the peak-to-peak VOUT at 3.4 mA from 30 to 60 us, with no target. The table below gives it with the range of the array code over the same window (`lower_code` and `upper_code` of the `steady` bench).

| Corner | Transistors (mV) | Codes | Model (mV) | Codes | Model less transistors (mV) | Transistor run | Model parameters |
|---|---|---|---|---|---|---|---|
| tt | 9.40 | 10 to 12 | 3.47 | 10 to 11 | -5.93 | `signoff sim signoff/gyre.toml steady --corner tt --samples 0` | `signoff sim signoff/gyre.toml model --corner tt` |
| ss_cold | 8.20 | 11 to 13 | 3.15 | 11 to 12 | -5.05 | `signoff sim signoff/gyre.toml steady --corner ss_cold --samples 0` | `signoff sim signoff/gyre.toml model --corner ss_cold` |
| ff_hot | 10.98 | 9 to 11 | 10.38 | 9 to 11 | -0.60 | `signoff sim signoff/gyre.toml steady --corner ff_hot --samples 0` | `signoff sim signoff/gyre.toml model --corner ff_hot` |

The model's ripple is at most 5.93 mV from the transistors'. The circuit dithers over more codes than the model at tt and ss_cold.

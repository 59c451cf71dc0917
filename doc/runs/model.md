# GYRE real-number model records

Written by `make model-runs` on 2026-12-25 from the model (`rtl/gyre_model.sv`, `benches/model/gyre_model_tb.sv`) with the tt parameters of `signoff sim signoff/gyre.toml model --corner tt` run on 2026-12-25 (aux_ldo and bias extracted). Every figure on this page comes from the model, not from a transistor simulation.

## 1. Model

The model integrates the regulator's equations at a fixed 1 ns step around the controller `rtl/gyre_ctrl.sv` itself. The OTA drives the pass gate with I_tail tanh(gm (VREF - VOUT) / I_tail) against its output resistance, the gate capacitance and the lag branch. The pass current follows I_s ln(1 + exp((VSG - V_t) / S))^2 up to the current limit. Each array unit is a current source with its output resistance, less the on-level kick of units that turn on. The undershoot clamp compares VOUT less VREF with its trip and release levels and raises `lift` after its delay while `assist_en` is high and the code is 0. `lift` turns the lowest LIFT_UNITS units of the array on together with the code's units. The sense voltage and the tap each pass a first-order filter, and the comparator decides at the falling clock edge with its offset. The output node carries 10 nF with 20 mOhm in series. The table below gives the parameters of this run in SI units (A, V, Ohm, F, s), characterised at tt by the model bench from the block decks in `benches/model/`. The release clamp trip (1.05 and 1.04 of VREF) and the discharge resistance are design values, not characterised. The undershoot clamp's levels (LIFT_TRIP and LIFT_RELEASE, VOUT less VREF) and its delay on a fall of 0.34 mV/ns (LIFT_DELAY) come from `benches/model/undershoot_clamp.sp`, and LIFT_UNITS is counted in `spice/power_array.spice`.

| Parameter | Value |
|---|---|
| OTA_GM | 0.0001383 |
| OTA_RO | 3.769e+05 |
| OTA_TAIL | 1.393e-05 |
| OTA_OFFSET | 0 |
| VSG_REST | 0.7154 |
| GATE_C | 1.05e-12 |
| LAG_R | 7.174e+04 |
| LAG_C | 4.155e-11 |
| PASS_IS | 0.003545 |
| PASS_VT | 0.7797 |
| PASS_SLOPE | 0.1083 |
| PASS_LIMIT | 0.08651 |
| VSG_MAX | 1.535 |
| SENSE_R | 426.4 |
| SENSE_V0 | 0.04831 |
| SENSE_TAU | 5.223e-08 |
| TAP_RATIO | 0.25 |
| TAP_TAU | 4.453e-08 |
| COMP_OFFSET | 0 |
| UNIT_I | 0.0002572 |
| UNIT_R | 5504 |
| UNIT_VSD | 0.5992 |
| ARRAY_KICK | 1.371e-05 |
| KICK_TAU | 1.071e-07 |
| LIFT_TRIP | -0.01575 |
| LIFT_RELEASE | -0.00546 |
| LIFT_DELAY | 2.639e-08 |
| LIFT_UNITS | 8 |

## 2. Load sequence

The load cycles through 0.1, 3.4 and 10 mA, 100 us at each level with 100 ns edges, ten times at 1.8 V. The table below gives, for each level, the extremes of VOUT against 1.2 V over the nine last cycles and the range of the mean over the second half of each level (`doc/plots/model_load.png`).

| Level (mA) | Lowest (mV) | Highest (mV) | Settled mean, least (mV) | Settled mean, greatest (mV) |
|---|---|---|---|---|
| 0.1 | -15.96 | 61.23 | 1.19 | 1.19 |
| 3.4 | -25.66 | 16.47 | -0.01 | -0.01 |
| 10 | -47.69 | 46.65 | 0.15 | 0.15 |

## 3. Wake from sleep

The load sleeps at 10 uA from 60 us and wakes to 3.4 mA at 160 us with a 100 ns edge, at 1.8 V, the sleep and wake of the `wake` bench, which runs them 30 us earlier after a 10 us reference ramp instead of the 40 us soft start of the model's sequences (`doc/plots/model_wake.png`). The table below gives the undershoot against the mean of the 5 us before the wake, the highest VOUT against 1.2 V, and the time that `lift` is high with the number of its pulses, each from 160 to 200 us.

| Figure | Value |
|---|---|
| Undershoot | 40.07 mV |
| Highest VOUT | 4.97 mV |
| `lift` high | 1.36 us |
| `lift` pulses | 1 |

The model's array takes the on-level kick only of units turned on beside units already on, so the units that `lift` turns on from sleep take none. The transistor figure of the `wake` bench is in the datasheet.

## 4. Supply sequence

At 3.4 mA the supply steps by 100 mV with 1 us edges around 1.8 V and then ramps from 1.62 to 1.98 V over 2 ms. The table below gives the excursion of VOUT against its mean over the 20 us before each event (`doc/plots/model_supply.png`).

| Event | Lowest (mV) | Highest (mV) |
|---|---|---|
| 1.8 to 1.9 V step, 1 us edge | -1.99 | 4.22 |
| 1.9 to 1.8 V step, 1 us edge | -3.92 | 2.36 |
| 1.8 to 1.7 V step, 1 us edge | -3.03 | 2.64 |
| 1.7 to 1.8 V step, 1 us edge | -3.22 | 5.04 |
| 1.8 to 1.62 V step, 1 us edge | -3.86 | 3.56 |
| ramp 1.62 to 1.98 V over 2 ms | -5.05 | 3.46 |

The model holds the pass device's current against its VSG alone, with no output conductance, so its supply rejection comes from the units' output resistance and the loop. It is an upper bound on rejection, not a line-regulation figure.

## 5. Ripple spectrum

VOUT at 3.4 mA and 1.8 V is sampled every 50 ns for 819 us after 200 us, Hann windowed, and transformed (`doc/plots/model_ripple.png`). The peak-to-peak ripple over the window is 3.60 mV. The largest tones are listed below.

| Frequency (kHz) | Amplitude (mV) |
|---|---|
| 500.5 | 1.739 |
| 1500.2 | 0.555 |
| 2500.0 | 0.232 |
| 999.8 | 0.186 |
| 3499.8 | 0.106 |

The model settles into a dither whose fundamental is the largest tone above. The transistor circuit dithers over three codes at tt and ff_hot (10.77 mV of ripple at tt in the `steady` bench of the clean-clone CI run, aux_ldo and bias extracted), because a unit that turns on kicks `vgon` and the sense settles late. The model's first-order kick does not reproduce that dither, so its ripple is lower and does not stand in for the `ripple` row.

## 6. Output noise estimate

ngspice has no periodic noise analysis, so the output noise is estimated with `.noise` on the auxiliary loop at its working point (`benches/model/aux_noise.sp`, `make model-noise`, schematic netlists at tt): the auxiliary LDO with its bias and comparator load, 3.4 mA of load of which the array's 2.8 mA is its DC current, and the 10 nF output capacitor with 20 mOhm. The clocked comparator and the dither make no noise in this analysis, and the reference source is taken as noiseless behind its 300 Ohm. The table below gives the estimate.

| Figure | Value |
|---|---|
| Integrated output noise, 10 Hz to 1 MHz | 51.0 uV rms |
| Density at 100 kHz | 58.9 nV/sqrt(Hz) |
| Density at 10 kHz | 125.5 nV/sqrt(Hz) |

These are estimates from `.noise` of a schematic simulation, not measurements of the clocked circuit.

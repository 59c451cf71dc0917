# array_bias: first-cut schematic

## 1. Design

The array_bias cell sets the on-level gate rail `vgon` so that every array unit carries VREF over 300 kOhm, times 50. A replica finger MR (pfet_01v8, 2 um, L 0.15 um, gate at `vgon`) feeds a 300 kOhm res_high_po resistor from `vrep` to `vss`. A five-transistor OTA with NMOS inputs compares `fb` (tied to `vrep` at the level above) with `vref` and drives `vgon`. The loop balances at V(vrep) = VREF, which is 4 uA through the replica at tt. A 25 pF MIM capacitor from `vgon` to `vin` sets the dominant pole and absorbs the gate charge of each unit that turns on. A start-up hold keeps `vgon` at `vin` until VREF is high enough for the OTA to work.

The cell has the following ports, in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vref` | input | 1.2 V reference, OTA inverting input |
| `fb` | input | OTA non-inverting input, tied to `vrep` |
| `vrep` | inout | replica drain and resistor head |
| `vgon` | output | on-level gate rail for the unit drivers |
| `tail` | inout | OTA tail, sunk by the bias block (2 uA at tt) |
| `vin` | inout | supply, 1.62 to 1.98 V |
| `vss` | inout | ground |

The devices and the reasons for their sizes are listed below.

| Device | Type | Size | Reason |
|---|---|---|---|
| MR | pfet_01v8 | 2 / 0.15 um | one power_unit finger, at the unit's VSD |
| R1 to R6 | res_high_po_0p35 | 49.3 um each | six 50 kOhm segments, 300 kOhm in all |
| M1, M2 | nfet_01v8 | 2 / 4 um | 8 um2 pair, high VGS to keep the tail below `vgon` at ss_cold |
| M3, M4 | pfet_01v8 | 16 / 0.25 um | low VSG, so the mirror node stays above the tail at 1.62 V |
| CD | cap_mim_m3_1 | 30 x 30 um, MF 14 | 25.4 pF, about 2.4 mV of `vgon` step per unit switched |
| MD1 | pfet_01v8 | 0.42 / 2 um | VREF detector load |
| MD2 | nfet_01v8 | 0.42 / 10 um | VREF detector input, trips near the OTA's working point |
| MI1, MI2 | pfet_01v8, nfet_01v8 | 0.42 / 0.15 um | inverter driving the hold switch |
| MH | pfet_01v8 | 0.42 / 0.5 um | holds `vgon` at `vin`, off with VSG 0 after release |
| Cw_vgon, Cw_vrep | wire load | 20 fF, 10 fF | routes to the capacitor bank and the resistor head |

The detector is an inverter with VREF at its input, a weak long PMOS and a long NMOS. Below the trip point its output `ref_low` is high, so `release` is low and MH holds `vgon` at `vin` with no unit conducting. Above the trip point MH is off with VSG 0. It then adds only its junction to `vgon`, and the detector draws at most 24 nA (ff_hot at 1.98 V). The OTA branch voltages over the corners are given in the note on OTA headroom at 1.62 V.

## 2. Results at tt

The figures below are schematic simulations at tt, 27 C, VIN 1.8 V, with a 2 uA bench mirror as tail sink. The loop gain comes from `array_bias_loop.sp` by double injection at the break between `vrep` and `fb`, with 63 power_unit instances on `vgon` and their drains at 1.2 V.

| Loading of `vgon` | DC loop gain | Unity-gain frequency | Phase margin |
|---|---|---|---|
| 63 units on | 41.8 dB | 334 kHz | 89.7 deg |
| every unit off | 41.8 dB | 427 kHz | 89.4 deg |

The start-up figures come from `array_bias_start.sp`. VREF ramps from 0 to 1.2 V over 40 us, starting at 1 us, through 300 Ohm, and 14 of 64 units are on.

| Figure | Value |
|---|---|
| VREF when `vgon` leaves `vin` by 50 mV | 0.768 V (26.6 us) |
| Replica current within 2% of final | 40.6 us |
| Final replica current | 4.00 uA |
| Final unit current, `on` high | 0.1998 mA |
| Peak unit current during start-up | 0.1998 mA (no overshoot) |
| `vgon` | 1.032 V |

The cell draws 5.96 uA from `vin` at tt (`power_unit_dc.sp`), made up of the 4 uA replica current, the 2 uA OTA tail and 0.1 nA in the detector.

## 3. Corner trials

The same decks were run with the combined library's fet corners and the matching resistor and capacitor corners, with the bench tail sink scaled to 1.28 uA (ss) and 3.2 uA (ff). The table below lists the results (schematic simulations).

| Corner | Unit current | UGF 63 on / off | Phase margin 63 on / off | Release VREF | Replica settled |
|---|---|---|---|---|---|
| ss, -20 C, 1.62 V, R and C high | 0.184 mA | 310 / 389 kHz | 89.4 / 89.2 deg | 0.735 V | 48.6 us |
| ss, 85 C, 1.62 V, R and C high | 0.174 mA | 230 / 285 kHz | 89.7 / 89.5 deg | 0.732 V | 42.7 us |
| ff, 85 C, 1.98 V, R and C low | 0.222 mA | 336 / 441 kHz | 90.2 / 89.9 deg | 0.884 V | 40.6 us |
| ff, -20 C, 1.98 V, R and C low | 0.234 mA | 436 / 578 kHz | 89.9 / 89.7 deg | 0.821 V | 40.5 us |

V(vrep) stays within 5.2 mV of VREF at every trial.

## 4. Limitations

The second pole lies well above the unity-gain frequency, so the loop is close to a single-pole loop at every corner. Its speed is set by the OTA transconductance, the replica gain and the decoupling capacitor. The capacitor is sized for the `vgon` step, not for stability.

After release, `vgon` slews from `vin` at the tail current over the decoupling capacitance, about 50 mV/us at ss_cold. This is why the replica current settles at 48.6 us there, against 40.6 us at tt. The unit current stays below its final value throughout start-up at every trial.

The short load limits the OTA gain to about 25. The replica gain is about 5, because the replica's own output resistance is 154 kOhm at L 0.15 um.

# array_bias: on-level rail of the power array

## 1. Design

The array_bias cell sets the on-level gate rail `vgon` so that every array unit carries 50 times VREF over 233 kOhm, 0.26 mA at tt. A replica finger MR (pfet_01v8, 2 um, L 0.18 um, gate at `vgon`) feeds a res_high_po resistor from `vrep` to `vss`. A five-transistor OTA with NMOS inputs compares `fb` (tied to `vrep` at the level above) with `vref` and drives `vgon`. The loop balances at V(vrep) = VREF, which is 5.2 uA through the replica at tt. An 18 pF MIM capacitor from `vgon` to `vin` sets the dominant pole and absorbs the gate charge of each unit that turns on. A start-up hold keeps `vgon` at `vin` until VREF is high enough for the OTA to work.

The cell has the following ports, in netlist order.

| Port | Direction | Function |
|---|---|---|
| `vref` | input | 1.2 V reference, OTA inverting input |
| `fb` | input | OTA non-inverting input, tied to `vrep` |
| `vrep` | inout | replica drain and resistor head |
| `vgon` | output | on-level gate rail for the unit drivers |
| `tail` | inout | OTA tail, sunk by the bias block's `tail_rep` (2 uA at tt) |
| `vin` | inout | supply, 1.62 to 1.98 V |
| `vss` | inout | ground |

The devices and the reasons for their sizes are listed below.

| Device | Type | Size | Reason |
|---|---|---|---|
| MR | pfet_01v8 | 2 / 0.18 um | one power_unit finger, at the unit's VSD |
| R1 to R6 | res_high_po_0p35 | 37.9 um each | six 39 kOhm segments, 233 kOhm in all (note on spare units) |
| M1, M2 | nfet_01v8 | 16 / 4 um | 64 um2 pair in weak inversion on the 2 uA tail, long for a high VGS, so the tail stays below `vgon` at ss_cold (note on the OTA tail current) |
| M3, M4 | pfet_01v8 | 16 / 0.25 um | low VSG, so the mirror node stays above the tail at 1.62 V |
| CD | cap_mim_m3_1 | 30 x 30 um, MF 10 | 18.1 pF, restores the array step within half a clock (note on the late array step) |
| MD1 | pfet_01v8 | 0.42 / 20 um | VREF detector load, weak so the trip follows MD2 and not VIN |
| MD2 | nfet_01v8 | 0.42 / 10 um | VREF detector input, trips near the OTA's working point |
| MI1, MI2 | pfet_01v8, nfet_01v8 | 0.42 / 0.15 um | inverter driving the hold switch |
| MH | pfet_01v8 | 0.42 / 0.5 um | holds `vgon` at `vin`, off with VSG 0 after release |
| MS1, MS2 | pfet_01v8, nfet_01v8 | 0.42 / 8 um, 0.42 / 1 um | start slew inverter on `vrep`, trips near half the replica current |
| MS3 | nfet_01v8 | 0.42 / 2 um | pulls `vgon` down at 19 to 29 uA until the replica reaches half its current |
| MS4 | nfet_01v8 | 1 / 0.15 um | on `release`, keeps MS3 off while the hold is on |
| Cw_vgon, Cw_vrep | wire load | 20 fF, 10 fF | routes to the capacitor bank and the resistor head |

The detector is an inverter with VREF at its input, a weak long PMOS and a long NMOS. It trips at VREF 0.67 to 0.70 V over the corners (`array_bias_start`, schematic simulation), near the NMOS threshold. With a stronger PMOS (L = 2 um) the trip followed VIN and came at VREF 0.89 V at 1.98 V, so the code counted up while no unit could conduct and overshot the load after the reference ramp (note on the late ff_hot settling). Below the trip point its output `ref_low` is high, so `release` is low and MH holds `vgon` at `vin` with no unit conducting. Above the trip point MH is off with VSG 0. The OTA branch voltages over the corners are given in the note on OTA headroom at 1.62 V. With the L 0.18 um units, `vgon` sits at 0.60 V at ss_cold and 1.62 V, about 55 mV lower than with L 0.15 um, and the OTA still holds V(vrep) within 6 mV of VREF there (7 mV at ss, 85 C and 1.62 V). With the 2 uA tail and the wide pair the tail node sits at 0.50 V at ss_cold and 1.62 V, 90 mV below `vgon` (note on the OTA tail current, from a copy of `power_unit_switch.sp` that also reads the tail node, schematic).

After the hold releases, the OTA alone would slew `vgon` down over CD with its 2 uA tail, about 0.07 V/us at ss_cold. The start slew MS1 to MS4 pulls `vgon` down at 19 to 29 uA while `vrep` is below about 0.6 V, so the replica reaches its current before the code can climb far past the load's need. Once VREF is up MS3 is off, and the inverter draws 1.6 pA at ss_cold, 30 pA at tt and 5.4 nA at ff_hot (note on the load-step undershoot at ss_cold).

## 2. Results

The loop gain comes from `array_bias_loop.sp` at tt (`signoff sim benches/extra/blocks.toml array_bias_loop --corner tt`, schematic simulation, bias cell extracted) by double injection at the break between `vrep` and `fb`, with 63 power_unit instances on `vgon`, their drains at 1.2 V and the tail from the bias cell.

| Loading of `vgon` | DC loop gain | Unity-gain frequency | Phase margin |
|---|---|---|---|
| 63 units on | 49.2 dB | 1.01 MHz | 78.3 deg |
| every unit off | 49.2 dB | 1.43 MHz | 73.5 deg |

The locked row `array_bias_margin` comes from the `bias_loop` bench at each corner, which loads `vgon` with the generated `power_array` (`signoff sim signoff/gyre.toml bias_loop --corner C`, array as schematic, bias cell extracted).

| Corner | Unity gain, no unit / 63 on | Phase margin, no unit / 63 on |
|---|---|---|
| tt | 1.08 / 0.80 MHz | 93.5 / 93.3 deg |
| ss_cold | 0.99 / 0.76 MHz | 94.1 / 93.9 deg |
| ff_hot | 1.12 / 0.80 MHz | 93.5 / 93.2 deg |

The pair's gate capacitance on `fb` and the replica resistor add a pole at a few MHz, so the phase crosses -180 degrees near 2 MHz, where the loop gain is 14 to 17 dB below unity.

The array step after one unit turns on comes from `power_unit_switch.sp` with 47 units on and the bias cell as tail (`signoff sim benches/extra/blocks.toml power_unit_switch --corner C`, schematic, bias cell extracted). The comparator decides 500 ns after the code step, and the step must then be at least 93% settled.

| Corner | `vgon` | Kick | Array step at the edge | At 500 ns | Final step | At 500 ns, share |
|---|---|---|---|---|---|---|
| tt | 0.913 V | 3.63 mV | -305 uA | 251 uA | 257 uA | 97.7% |
| ss_cold | 0.591 V | 3.63 mV | -324 uA | 232 uA | 238 uA | 97.3% |
| ss, 85 C, 1.62 V (`--at temp=85`) | 0.798 V | 3.08 mV | -160 uA | 214 uA | 226 uA | 94.8% |
| ff_hot | 1.274 V | 3.40 mV | -254 uA | 274 uA | 282 uA | 97.0% |

The start-up figures come from `array_bias_start.sp` at tt (`signoff sim benches/extra/blocks.toml array_bias_start --corner tt`, schematic). VREF ramps from 0 to 1.2 V over 40 us, starting at 1 us, through 300 Ohm, and 14 of 64 units are on.

| Figure | Value |
|---|---|
| VREF when `vgon` leaves `vin` by 50 mV | 0.653 V (22.8 us) |
| Replica current within 2% of final | 40.3 us |
| Final replica current | 5.16 uA |
| Final unit current, `on` high | 0.257 mA |
| Peak unit current during start-up | 0.257 mA (no overshoot) |
| `vgon` | 0.913 V |

The cell draws 7.16 uA from `vin` at tt and 1.8 V (`signoff sim benches/extra/blocks.toml power_unit_dc --corner tt`, schematic), made up of the 5.16 uA replica current, the 2 uA OTA tail and 0.1 nA in the detector. In the budget meter of the whole circuit it draws 7.10 uA at tt, against 10.98 uA with the earlier 6 uA tail.

## 3. Limitations

The second pole lies well above the unity-gain frequency, so the loop is close to a single-pole loop at every corner. Its speed is set by the OTA transconductance, the replica gain and CD. The charge that the array loses after each unit turns on does not depend on CD, only on when it is lost, so CD was sized to move that loss ahead of the comparator's decision (note on the late array step).

After release, `vgon` slews from `vin` at the tail current over CD, about 0.11 V/us at tt with the 2 uA tail. The unit current stays below its final value throughout start-up, and `startup` at ss_cold and 1.62 V settles in 39.17 us (`signoff sim signoff/gyre.toml startup --corner ss_cold`).

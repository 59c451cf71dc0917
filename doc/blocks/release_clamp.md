# release_clamp: output over-voltage clamp of the array

## 1. Design

The release clamp turns every array unit off while VOUT is about 5% above 1.2 V. The auxiliary LDO can only source current, so after a load release the array would otherwise go on charging the 10 nF output until the code had counted down, one unit a microsecond. The clamp's output `allow` goes to every `power_unit` driver, which is a NAND of the unit's code bit and `allow`, so the array turns off within about 20 ns of the trip and the code counts down behind it.

A res_high_po divider (R1, R2 and Rb = R3 to R6) takes VOUT down to the tap, and a continuous-time comparator compares the tap with VREF. The trip lies at VREF x (1 + (R1 + R2) / Rb), a resistor ratio, so it holds over the corners. While the clamp is tripped, M11 shorts R1 and the release level falls to VREF x (1 + R2 / Rb), for about 12 mV of hysteresis. The divider draws about 1 uA from VOUT and nothing is drawn from VREF but gate leakage.

The comparator is a five-transistor stage with an NMOS pair at VREF and an LVT PMOS mirror, biased from the `tail_clamp` output of the bias block. Its output `cmp_out` sits at VIN below the trip, so the inverter chain behind it draws no static current. The chain tapers up to drive `allow`, about 0.6 pF of driver gates. The last stage is a NAND with `assist_en`, so the clamp acts only in normal mode with the loop running and holds `allow` high in test mode and while `en` is low.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vout` | input | regulated output, top of the divider |
| `vref` | input | 1.2 V reference, comparator input |
| `tail` | input | comparator tail, sunk by the bias block's `tail_clamp` |
| `assist_en` | input | high in normal mode, enables the clamp |
| `allow` | output | high lets the array conduct, low turns every unit off |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| R1 | res_high_po_0p35 | L 15 | 15 kOhm hysteresis section |
| R2 | res_high_po_0p35 | L 41 | trip 5% above VREF less the pair's systematic offset |
| R3 to R6 | res_high_po_0p35 | L 298 each | Rb, 1.2 MOhm, about 1 uA from VOUT |
| M11 | pfet_01v8 | 2 / 0.15 | about 1.5 kOhm across R1 while tripped |
| M1, M2 | nfet_01v8 | 4 / 1 | input pair in weak inversion, 4 um2 for offset, separate instances |
| M3, M4 | pfet_01v8_lvt | 2 / 1 | mirror with a low VSG, keeps M1 saturated at ss_cold (note on mirror headroom) |
| M5, M6 | pfet_01v8_lvt, nfet_01v8 | 0.42 / 0.35, 0.42 / 0.15 | first inverter, high switching point and little load on `cmp_out` (note on first-stage load) |
| M7, M8 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.5 / 0.15 | taper |
| M9, M10 | pfet_01v8, nfet_01v8 | 4 / 0.15, 2 / 0.15 | drives the last stage |
| M12, M13, M14, M15 | pfet_01v8, nfet_01v8 | 8 / 0.15, 4 / 0.15 | NAND of `hold` and `assist_en` driving `allow` |

## 4. Results

The table below gives the figures at tt from the block benches, with a 2 uA tail sink and 600 fF on `allow` (schematic simulation).

| Figure | Value | Bench |
|---|---|---|
| Trip, VOUT less VREF | 63.8 mV | `release_clamp_dc.sp` |
| Release, VOUT less VREF | 51.3 mV | `release_clamp_dc.sp` |
| Hysteresis | 12.5 mV | `release_clamp_dc.sp` |
| Current from VIN and from VOUT | 2.01 uA, 0.96 uA | `release_clamp_dc.sp` |
| Delay from the trip crossing to `hold` at VIN/2 | 17.9 ns | `release_clamp_speed.sp` |
| Delay from the release crossing to `hold` at VIN/2 | 15.3 ns | `release_clamp_speed.sp` |
| `hold` at the end of a ramp with VOUT 10 mV under VREF | 0.2 uV (not tripped) | `release_clamp_startup.sp` |

At ss_cold and ff_hot the trip moves to 59.4 and 68.4 mV and the trip delay to 20.9 and 15.7 ns (notes on mirror headroom and first-stage load). In the whole circuit a release from 10 mA to 0.1 mA overshoots by at most 100 mV at every corner (`release`, project row `release_overshoot`).

## 5. Limitations

While the clamp holds `allow` low, the gates of every unit that the code still has on sit at VIN. When `allow` returns, those gates all connect to `vgon` at once and kick it by far more than one unit does, so the array current comes back below its final value and recovers with the replica loop. The clamp does nothing at code 0, so it cannot help against leakage into a sleep load. The units' own leakage is kept below the smallest load instead (power_unit note on off-state leakage).

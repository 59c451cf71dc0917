# undershoot_clamp: output under-voltage lift of the array

## 1. Design

The undershoot clamp turns units 1 to 8 of the array on while VOUT is about 15 mV below VREF and the array code is 0. In sleep the auxiliary pass device carries a few microamps and its gate rests near its off state, so on a wake the auxiliary LDO needs about 250 ns before it carries the step, and the controller adds only one unit a clock. The clamp's output `lift` goes to the drivers of units 1 to 8, each a NAND of (`on` OR `lift`) and `allow`, so eight units (about 2.1 mA at tt) turn on within about 40 ns of the trip whatever the code is. The release clamp's `allow` still turns every unit off.

A res_high_po divider on VREF (R1 and Rb = R3 to R10) gives the tap, and a continuous-time comparator compares VOUT with it. The trip lies at VREF x Rb / (R1 + Rb) less the comparator's systematic offset. While `lift` is high, M11 shorts R1 and the release level rises to VREF less the same offset, for about 11 mV of hysteresis. The divider draws 0.17 uA from VREF.

The comparator is the five-transistor stage of the release clamp with 8 um2 devices, and its tail is a 240 kOhm resistor from the common source, because the bias block has no spare output. The tail carries about 2.2 uA at tt, a compromise between the quiescent current and the delay of the decision. The first inverter has a strong LVT PMOS and a long NMOS, so it switches near the mirror node and the pair sees matched drain voltages at the trip, which takes most of the systematic offset out. `cmp_out` sits at VIN while VOUT is above the trip, so the inverters draw no static current. A NAND with `assist_en` holds `lift` low in test mode and while `en` is low, and a third input, the inverse of the first unit's code bit `therm_0`, holds it low once the code has left 0.

The clamp acts only at code 0 because above it the auxiliary LDO is already carrying current and answers a step within its own loop. A lift at a higher code whose eight units exceed the load would carry VOUT up, release, leave the auxiliary LDO to take the units' current at once, and fire again, a limit cycle that the break-it review found at 1.7 mA at ss_cold (design review, section 6). At code 0 the clamp carries a wake until the controller's first unit, after which the auxiliary LDO, by then awake, takes the lifted units' current.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vout` | input | regulated output, comparator input |
| `vref` | input | 1.2 V reference, top of the divider |
| `assist_en` | input | high in normal mode, enables the clamp |
| `therm_0` | input | code bit of unit 1, low while the code is 0 |
| `lift` | output | high turns units 1 to 8 on |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| R1 | res_high_po_0p35 | L 72 | 72 kOhm, 12 mV of the trip, shorted while lifted |
| R3 to R10 | res_high_po_0p35 | L 876 each | Rb, 7 MOhm, 0.17 uA from VREF |
| M11 | pfet_01v8 | 2 / 0.15 | about 1.5 kOhm across R1 while lifted |
| M1, M2 | nfet_01v8 | 8 / 1 | input pair in weak inversion, 8 um2 for offset, separate instances |
| M3, M4 | pfet_01v8_lvt | 8 / 1 | mirror, keeps M1 saturated at ss_cold |
| R11, R12 | res_high_po_0p35 | L 120 each | tail, about 2.2 uA at tt |
| M5, M6 | pfet_01v8_lvt, nfet_01v8 | 1 / 0.35, 0.42 / 1 | first inverter, switching point near the mirror node |
| M7 to M10, M14, M15 | pfet_01v8, nfet_01v8 | 1 / 0.15 | NAND of `trip`, `assist_en` and `zero` |
| M16, M17 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.42 / 0.15 | inverter, `zero` high while `therm_0` is low |
| M12, M13 | pfet_01v8, nfet_01v8 | 4 / 0.15, 2 / 0.15 | drives `lift`, about 120 fF |

## 4. Results

The table below gives the figures from `signoff sim benches/extra/blocks.toml undershoot_clamp_dc --corner C` (schematic), with 120 fF on `lift` and `therm_0` low. The delay is taken from the crossing of the trip level to `lift` at VIN/2 on a fall of 0.34 mV/ns, the fall of a wake to 3.4 mA.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip, VOUT less VREF | -16.13 mV | -13.32 mV | -19.22 mV |
| Release, VOUT less VREF | -4.69 mV | -1.99 mV | -7.82 mV |
| Delay on a wake's fall | 35.8 ns | 37.0 ns | 34.0 ns |
| Current from VIN | 2.25 uA | 1.89 uA | 4.20 uA |
| Current from VREF | 0.17 uA | 0.16 uA | 0.19 uA |

With the earlier 160 kOhm tail and 2.34 MOhm string the same bench read a delay of 26.9, 27.6 and 25.7 ns and 3.25, 2.75 and 5.57 uA from VIN. The longer delay costs about 3 mV of `wake_undershoot` (`signoff sim signoff/gyre.toml wake --corner C --samples 0`, aux_ldo and bias extracted), which reads 52.86 mV at tt, 49.78 mV at ss_cold and 54.17 mV at ff_hot against 49.97, 47.16 and 51.85 mV before.

Under mismatch the trip spread by 2.55 mV sigma about a mean of -15.21 mV at ss_cold with the earlier 160 kOhm tail (28 of 30 samples, `--samples 30`, schematic). The input pair and mirror are unchanged, and the run was not repeated with the present tail. In the other two samples the release level lies above VREF, so the bench's triangle, which stops at VREF, never releases `lift`. In the circuit such a part releases once the lifted units carry more than the load and VOUT rises past VREF.

## 5. Limitations

When `lift` falls, or the code leaves 0, the units that it held and the code does not hold turn off together, and the auxiliary LDO takes their current at once. The comparator's delay, about 12 mV of fall on a wake, sets most of what is left of the undershoot (`doc/notes/gyre-wake-undershoot.md`). A wake that comes while the code is still counting down from a sleep entry finds the clamp disabled, and a wake to 10 mA needs more than the eight units (datasheet, limitations).

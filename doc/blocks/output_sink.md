# output_sink: output sink of the sleep entry

## 1. Design

The output sink removes the charge that a sleep entry leaves on the 10 nF output. On a step from 3.4 mA to 10 uA the array keeps sourcing until the release clamp trips about 5 % above 1.2 V, and once the controller has brought the code to 0 only the sleep load would discharge the output, about 1 mV/us. The sink then draws about 0.3 mA from VOUT while VOUT is more than about 18 mV above VREF, so the output returns inside 1.2 V +/- 3 % within about 1 us of the code reaching 0.

A continuous-time comparator compares VOUT with VREF directly. Its NMOS pair has two instances on the VOUT side and three on the VREF side, so in weak inversion it balances with VOUT about n Vt ln 1.65 above VREF (three 8 um against two 7.25 um instances), plus the mirror's systematic offset. No divider is needed, so the sink draws nothing from VOUT or VREF while it is idle, and its tail, a 1.6 MOhm res_high_po resistor from the common source, takes about 0.45 uA at tt. While VREF is still low at power-up the tail carries nothing, and the start device M18, an HVT PMOS with its gate on VREF, holds `cmp_out` at VIN, so the sink stays off until the comparator is biased. `cmp_out` rests at VIN while VOUT is below the trip level, so the inverter behind it draws no static current.

The sink acts only while the code is 0 and the loop runs in normal mode, through a NAND of the comparator's decision, `assist_en` and the inverse of `therm_0`. Above code 0 the array still sources current and every release of the release clamp would bring the code's units back, so a sink there would only cycle the clamp (design review, finding P1). In test mode `assist_en` is low, so a forced code into 350 Ohm is never loaded by the sink (finding P6). The sink current is set by R9 rather than by the switch, so it holds over the corners and the rail.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vout` | inout | regulated output, comparator input and sink |
| `vref` | input | 1.2 V reference, comparator input |
| `assist_en` | input | high in normal mode, enables the sink |
| `therm_0` | input | code bit of unit 1, low while the code is 0 |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| M1A, M1B | nfet_01v8 | 7.25 / 2 | VOUT side, two instances, weak inversion |
| M2A to M2C | nfet_01v8 | 8 / 2 | VREF side, three instances, so the pair balances above VREF |
| M3, M4 | pfet_01v8_lvt | 4 / 4 | mirror, 16 um2 for offset, low VSG for headroom at ss, 1.62 V |
| R1 to R8 | res_high_po_0p35 | L 200 each | tail, 1.6 MOhm, 0.45 uA from VREF less one VGS |
| M18 | pfet_01v8_hvt | 0.42 / 8 | start device, holds `cmp_out` at VIN while VREF is more than about 0.8 V below VIN; 1.8 nA at ff, 85 C and 1.98 V once VREF is up |
| M5, M6 | pfet_01v8_lvt, nfet_01v8 | 1 / 0.35, 0.42 / 1 | first inverter, switches well above the tail node |
| M16, M17 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.42 / 0.15 | `zero`, high while `therm_0` is low |
| M7 to M12 | pfet_01v8, nfet_01v8 | 1 / 0.15 | NAND of `over`, `assist_en` and `zero` |
| M13, M14 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.42 / 0.15 | drives the switch |
| MS | nfet_01v8 | 4 / 0.15 | switch, about 0.3 kOhm |
| R9 | res_high_po_1p41 | L 10 | 2.5 kOhm, sets the sink current |
| Cw_sink_on, Cw_cmp_out, Cw_vout | wire load | 10, 5, 10 fF | estimates |

## 4. Results

The table below gives the figures of `signoff sim benches/extra/blocks.toml output_sink_dc --corner C` (schematic). The bench moves VOUT at 0.5 mV/us up to 60 mV above VREF and back, then lets it fall from 60 mV at 40 mV/us, about the fall of 10 nF under the sink's own current, with the code at 0 and `assist_en` high. The trip and stop levels are VOUT less VREF where the switch's gate crosses VIN/2.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Trip level, slow rise (mV) | 21.4 | 17.4 | 26.7 |
| Stop level, slow fall (mV) | 21.2 | 17.0 | 26.6 |
| Stop level, fall of 40 mV/us (mV) | 10.5 | 7.4 | 15.3 |
| Sink current at VOUT 1.26 V (mA) | 0.276 | 0.196 | 0.373 |
| Idle current from VIN (uA) | 0.40 | 0.33 | 1.46 |
| Idle current from VOUT and VREF | below 1 nA | below 1 nA | below 1 nA |

Under mismatch the trip level spreads by 2.53 mV sigma at ff_hot (21.8 to 32.7 mV over 30 fixed-seed samples) and 2.62 mV at ss_cold (12.6 to 23.9 mV), and the stop level on the fall by 2.66 and 2.79 mV (`--samples 30`, schematic). At 3 sigma the trip stays above the ff_hot sleep level of 13 mV, and the stop level stays below the band edge at 36 mV. At ss_cold a 3 sigma part may stop about 1 mV below VREF, which the auxiliary LDO takes over.

In the whole circuit the sink brings VOUT back inside 1.2 V +/- 3 % within about 0.7 us of code 0 after a sleep entry from 3.4 mA (`entry`, section 4 of the datasheet). Without the start device, `cmp_out` floated while VREF was low and `power_up` ran about seven times slower (note on the outputs of the sink and the boost at power-up).

# output_sink: output sink of the sleep entry

## 1. Design

The output sink removes the charge that a sleep entry leaves on the 10 nF output. On a step from 3.4 mA to 10 uA the array keeps sourcing until the release clamp trips about 5 % above 1.2 V, and once the controller has brought the code to 0 only the sleep load would discharge the output, about 1 mV/us. The sink then draws about 0.3 mA from VOUT while VOUT is more than about 18 mV above VREF, so the output returns inside 1.2 V +/- 3 % within about 1 us of the code reaching 0.

A continuous-time comparator compares VOUT with VREF directly. Its NMOS pair has two instances on the VOUT side and three on the VREF side, so in weak inversion it balances with VOUT about n Vt ln 1.5 above VREF, plus the mirror's systematic offset. No divider is needed, so the sink draws nothing from VOUT or VREF while it is idle, and its tail, a 2.4 MOhm res_high_po resistor from the common source, takes about 0.3 uA from VIN. `cmp_out` rests at VIN while VOUT is below the trip level, so the inverter behind it draws no static current.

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
| M1A, M1B | nfet_01v8 | 8 / 1 | VOUT side, two instances, weak inversion |
| M2A to M2C | nfet_01v8 | 8 / 1 | VREF side, three instances, so the pair balances above VREF |
| M3, M4 | pfet_01v8_lvt | 4 / 2 | mirror, 8 um2 for offset, low VSG for headroom at ss, 1.62 V |
| R1 to R8 | res_high_po_0p35 | L 300 each | tail, 2.4 MOhm, 0.3 uA from VREF less one VGS |
| M5, M6 | pfet_01v8_lvt, nfet_01v8 | 1 / 0.35, 0.42 / 1 | first inverter, switches well above the tail node |
| M16, M17 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.42 / 0.15 | `zero`, high while `therm_0` is low |
| M7 to M12 | pfet_01v8, nfet_01v8 | 1 / 0.15 | NAND of `over`, `assist_en` and `zero` |
| M13, M14 | pfet_01v8, nfet_01v8 | 1 / 0.15, 0.42 / 0.15 | drives the switch |
| MS | nfet_01v8 | 4 / 0.15 | switch, about 0.3 kOhm |
| R9 | res_high_po_1p41 | L 10 | 2.5 kOhm, sets the sink current |
| Cw_sink_on, Cw_cmp_out, Cw_vout | wire load | 10, 5, 10 fF | estimates |

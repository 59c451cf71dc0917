# output_discharge: output held up with en low

## 1. Failure

With `en` low the controller clears the code and turns the auxiliary LDO off, but VOUT rested near 1.46 V into a 10 uA load at ff_hot (schematic simulation of the whole circuit). A disabled regulator must leave its output off.

## 2. Cause

The auxiliary pass device (1000 um at L 0.15 um, gate pulled to VIN) and the 64 off units still leak at ff and 85 C, and with VOUT low their VSD is the whole supply, so the leakage rises to tens of microamps. Nothing in the regulator sinks current, and a 10 uA load on 120 kOhm settles wherever that leakage times the load resistance puts it.

## 3. Fix

A new leaf cell, `output_discharge`, holds VOUT at ground while `en` is low. An inverter on `en` drives the gate of an NMOS switch MD (nfet_01v8, W 10 um, L 0.5 um) from `vout` to `vss`. `en` is used rather than `assist_en`, because `assist_en` is also low in test mode, where the array must drive its 350 Ohm load. The long channel keeps the switch's own off current at 45 pA at ff_hot while `en` is high, so it costs nothing in normal operation.

The table below gives the switch figures from `benches/blocks/output_discharge_dc.sp` and `output_discharge_fall.sp`, run at each corner's model section, temperature and supply (schematic simulation).

| Corner | Sink at VOUT 0.1 V, `en` low | On resistance | Off current at VOUT 1.2 V, `en` high | 10 nF from 1.2 V to 0.1 V |
|---|---|---|---|---|
| tt | 443 uA | 226 Ohm | 2.1 pA | 7.4 us |
| ss_cold | 462 uA | 217 Ohm | 1.2 pA | 7.8 us |
| ff_hot | 407 uA | 246 Ohm | 45 pA | 7.5 us |

The off currents above were read before the leakage sink was added to the cell. `output_discharge_dc` now reads the switch's off current together with the sink, which is 16.9 uA at ff_hot by design (note on the auxiliary gain at a sleep load).

The project row `disabled_output` (bench `disabled`, `en` low for 100 us into 10 uA) holds the whole circuit to at most 0.1 V at every corner. A first cut of MD at W 2 um held VOUT at 73 mV at ff_hot, too close to that limit, and was widened.

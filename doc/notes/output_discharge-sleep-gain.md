# output_discharge: auxiliary gain at a sleep load

## 1. Failure

With the units at L = 0.18 um the array leaks about 10 nA a unit at ff_hot, and `sleep` read VOUT steady at 1.2198 V into 10 uA at ff_hot, an error of 19.9 mV against the 20 mV of the row `sleep_load` (schematic netlists of the array, aux_ldo and bias extracted). Nothing drifted, so the error was not leakage charging the output.

## 2. Cause

The off pass device still leaks 2.7 uA at ff_hot, so the auxiliary LDO carried only about 5 uA of the 10 uA load. Its pass gate then sits close to VIN, the drain-side device of the OTA's load stack leaves saturation, and the OTA's DC gain collapses. The error at 0.1 mA is 7 mV at the same corner (`light_load`).

## 3. Fix

One off finger of the pass device (W = 10 um, L = 0.15 um, gate at VIN) feeds an NMOS diode, and a 1:120 mirror sinks its current from VOUT. The finger's leakage follows that of the pass device over process and temperature. The table below gives the sink against the pass device's own leakage (`signoff sim benches/extra/blocks.toml output_discharge_leak --corner C`, schematic simulation).

| Corner | Sink (uA) | Pass device leakage (uA) |
|---|---|---|
| tt | 0.077 | 0.0028 |
| ss_cold | 0.0004 | 0.000001 |
| ff_hot | 16.9 | 2.71 |

The auxiliary LDO then carries about 24 uA at a 10 uA load at ff_hot.

The table below gives the row before and after the sink (`signoff sim signoff/gyre.toml sleep --corner C`, aux_ldo and bias extracted, other blocks schematic).

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | 5.3 | 5.9 |
| ff_hot | 19.9 | 13.3 |

`light_load` at ff_hot reads 7.06 mV with the sink, against 7.62 mV without it.

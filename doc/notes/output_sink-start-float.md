# output_sink and aux_boost: outputs undefined while VREF is low

## 1. Failure

The clean-clone CI run of commit bee4c35 gave no `power_up` figure at tt and ff_hot, because ngspice had not finished after 35 minutes. Run alone with 90 minutes, tt took 46 minutes and ff_hot had not finished after 48. Before the output sink and the boost, `power_up` took about 5 minutes a corner.

## 2. Cause

The comparator of the output sink (tail resistor from the pair's sources) and the error pair of the boost (on the auxiliary OTA's tail) have no tail current while VREF is low. Their outputs, `cmp_out` and `det`, were then held only by leakage. In `power_up` VIN is up at 21 us and VREF ramps from 21 to 61 us, so for about 20 us the sink was asserted with VOUT at 0 V and the boost's drive sat at 0.86 V. ngspice needed about seven times its usual Newton effort a step on those nodes.

## 3. Fix

Each output gets a start device, an HVT PMOS of 0.42/8 from VIN with its gate on VREF. It conducts while VREF is more than about 0.8 V below VIN, so `cmp_out` and `det` sit at VIN and the sink and the boost are off until their tails carry current. With VREF up it leaks 1.8 nA at ff, 85 C and 1.98 V, against the 0.45 uA tail of the sink's comparator.

The block benches show no shift beyond 0.3 mV (`signoff sim benches/extra/blocks.toml output_sink_dc` and `aux_boost_dc --corner C`, schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sink trip above VREF, before (mV) | 21.4 | 17.4 | 26.4 |
| Sink trip above VREF, with the start device (mV) | 21.43 | 17.39 | 26.73 |
| Boost onset below VREF, before (mV) | 7.8 | 7.5 | 2.0 |
| Boost onset below VREF, with the start device (mV) | 7.82 | 7.51 | 2.06 |

`signoff sim signoff/gyre.toml power_up --corner tt` (aux_ldo and bias extracted, the other blocks schematic) now runs in 4 minutes 41 seconds alone and settles at 59.81 us, the figure of the 46-minute run.

At ff_hot `power_up` still stalled after this fix, near 70 us and for another cause, which the note on the power-up stall under KLU describes. With both fixes `power_up` takes 4.5 to 4.7 minutes at each corner and settles at 59.81, 59.92 and 59.75 us at tt, ss_cold and ff_hot (`signoff sim signoff/gyre.toml power_up --corner C`, run alone).

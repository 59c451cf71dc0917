# gyre: power_up stalls at ff_hot under KLU

## 1. Failure

With the start devices of the output sink and the boost in place, `power_up` ran in 4 minutes 41 seconds at tt and 6 minutes at ss_cold, but at ff_hot it had not finished after 95 minutes (`signoff sim signoff/gyre.toml power_up --corner ff_hot`, aux_ldo and bias extracted, the other blocks schematic). Copies of the deck stopped at 25, 45 and 65 us took 1.0, 4.9 and 7.3 minutes, so the time went after 65 us.

## 2. Cause

A copy of the deck written out as it ran (`ngspice -b -r`, every node saved from 69 us) shows the step collapsing at 70.5119 us, 12 ns after a rising clock edge, with the circuit settled: VOUT 1.2015 V, the auxiliary current 0.61 mA, no controller input near its threshold. From there the step grew from 0.17 or 0.34 ps to at most 11 ps and was cut back again, so the run advanced about 1 ns a minute. No node moved by more than 0.4 mV over the last 300 steps, and the only nodes that changed direction from step to step did so by less than 1 nV.

The same deck at ff_hot, each run from the start with one change, gave:

| Change | Reached in about 8 minutes |
|---|---|
| none (KLU, gear, 20 ns maximum step) | 70.51 us, then stalled |
| 10 ns maximum step | 47.7 us, still running |
| trapezoidal integration with KLU | 69.5 us, still running |
| ngspice's own sparse solver in place of KLU | 105 us, finished, last entry into the band at 59.73 us |

## 3. Fix

The `power_up` deck leaves out the `klu` option and so uses ngspice's own sparse solver. No other bench stalled this way, and they keep KLU.

# array_bias: replica OTA on a smaller tail

## 1. Failure

The replica OTA's tail was cut from 6 uA to 3 uA to recover quiescent current, with the input pair unchanged (nfet_01v8, W 2 um, L 4 um). In `benches/blocks/power_unit_switch.sp` the array step 500 ns after a unit turns on then reached only 87.4 % of its final value at tt, 85.3 % at ss_cold, 83.6 % at ss, 85 C and 1.62 V and 87.0 % at ff_hot, against at least 93 % (array as schematic, bias cell extracted).

## 2. Cause

The narrow pair runs in moderate inversion, so its transconductance fell almost with the current. The replica loop recovers the `vgon` kick of each unit at a rate set by that transconductance over the 18 pF of CD, and it was about twice as slow.

## 3. Fix

The tail is now 2 uA (`tail_rep` at 2 copies), and the pair is W 16 um, L 4 um. At 1 uA a side it runs in weak inversion with about the transconductance of the earlier pair at 3 uA a side. The long channel keeps VGS high, so the tail sits at 0.50 V at ss_cold against 0.59 V on `vgon`, which keeps the `vgon` side of the pair saturated. The pair also has eight times the area, so its offset, which moves every unit's current, is smaller.

The trials are listed below, each from `power_unit_switch.sp` at the four corners (array as schematic, bias cell extracted, the tail taken from the bias cell's `tail_clamp` output for 2 uA and from `tail_clamp` and `casc` together for 3 uA in a copy of the deck). The share is the array step at 500 ns over its final value.

| Tail | Pair W / L (um) | tt | ss_cold | ss, 85 C, 1.62 V | ff_hot |
|---|---|---|---|---|---|
| 6 uA | 2 / 4 | 96.2 % | 95.7 % | 93.8 % | 95.2 % |
| 3 uA | 2 / 4 | 87.4 % | 85.3 % | 83.6 % | 87.0 % |
| 3 uA | 4 / 4 | 95.3 % | 94.1 % | 92.6 % | 95.0 % |
| 3 uA | 6 / 4 | 97.6 % | 96.7 % | 95.6 % | 97.4 % |
| 2 uA | 8 / 2 | 94.7 % | 92.7 % | 91.1 % | 94.9 % |
| 2 uA | 8 / 4 | 93.6 % | 91.8 % | 89.8 % | 93.6 % |
| 2 uA | 12 / 4 | 96.0 % | 94.9 % | 92.7 % | 95.7 % |
| 2 uA | 16 / 4 | 97.7 % | 97.3 % | 94.8 % | 97.0 % |
| 2 uA | 24 / 4 | 100.5 % | 102.1 % | 98.8 % | 99.0 % |

The 24 um pair overshoots, because its gate capacitance on `fb` and the 233 kOhm replica resistor add a pole near the loop's unity gain. With 16 um the small-signal loop is slower than before (unity gain 0.80 MHz against 1.06 MHz at tt with 63 units on, `bias_loop`), but its phase margin is 93 degrees and the gain margin about 14 dB, and the step recovers sooner than with the narrow pair.

The slew of `vgon` after the start-up hold releases is now set by 2 uA into CD, a third of before. It did show at ss_cold, where the code climbed to 13 before `vgon` arrived and `load_step` then read 45.58 mV from an unsettled start. The start slew that mends it is described in the note on the load-step undershoot at ss_cold. The figures after the fix are given on the block page.

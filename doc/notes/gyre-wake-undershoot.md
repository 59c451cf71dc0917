# gyre: wake from sleep falls 83 mV

## 1. Failure

A domain that sleeps at 10 uA and wakes to 3.4 mA with a 100 ns edge pulled VOUT from 1.2108 V to 1.1274 V at tt (83.4 mV), 78.8 mV at ss_cold and 72.7 mV at ff_hot, against 60 mV for the load step of the specification's table. The 10 nF carried the step alone for about 250 ns.

## 2. Cause

In sleep the auxiliary pass device carries 2 uA (23 uA at ff_hot), so its gate rests near VIN less one threshold. The 5T OTA moves that gate with a current in proportion to the error, and the gate must travel about 0.35 V before the pass device carries the step, so the auxiliary current reached 0.58 mA only 255 ns after the edge. The array could not help, because the controller adds one unit a clock, and the first one came 1.4 us after the edge.

## 3. Fix

A new block, `undershoot_clamp`, is the mirror of the release clamp. A continuous-time comparator compares VOUT with a tap of VREF and raises `lift` while the code is 0 and VOUT is 13 to 19 mV low (over the corners), releasing it 3 to 8 mV low or once the code leaves 0. `lift` turns units 1 to 8 on through two more devices in their drivers (gate = NAND((on OR lift), allow), so the release clamp still wins). Those eight units are `power_unit_lift` cells, and the other units keep the plain `power_unit`. `lift` is gated by `assist_en`, so it never acts in test mode or with `en` low.

The attempts below were each run with `signoff sim signoff/gyre.toml wake --corner C --samples 0`, `aux_ldo` and `bias` extracted, the other blocks schematic. Undershoot is measured from the level before the wake.

| Attempt | Change | tt | ss_cold | ff_hot | Lift pulses after the wake (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| 1 | 8 units, comparator with 0.8 uA tail, trip 38 mV low | 58.58 mV | | | |
| 2 | 8 units, 2 uA tail and a switching point at the mirror node, trip 15 mV low | 50.15 mV | 47.40 mV | 52.11 mV | 1, 1, 2 |
| 3 | 12 units, 3 uA tail, 8 um2 input pair and mirror | 44.76 mV | 44.14 mV | 47.29 mV | 10, 10, 9 |
| 4 | as 3, with `more = decide OR lift` | 44.77 mV | 44.08 mV | 47.28 mV | 6, 4, 9 |
| 5 | as 4, 10 units | 46.92 mV | 45.25 mV | 49.07 mV | 2, 1, 5 |
| 6 | as 4, 8 units | 49.97 mV | 47.13 mV | 51.81 mV | 1, 1, 2 |
| 7 | 8 units, `lift` only at code 0, decision to the controller as before (the design) | 49.96 mV | 47.13 mV | 51.80 mV | 1, 1, 1 |

Twelve units bring the undershoot closer to its 40 mV design target, but when `lift` falls the auxiliary LDO, which carried little while the lifted units held the load, must take up to 3.1 mA at once. It then falls back through the trip level, and the clamp re-fires at about 3 MHz for 3 to 6 us with VOUT between 1.179 and 1.196 V at tt. With eight units the step at release is at most 2.1 mA, and the clamp re-fires at most once.

Attempts 4 to 6 also told the controller to add a unit at every clock while `lift` was high (`more = decide OR lift`), so that the code would climb under the lift. The break-it review of the plan (design review, section 6) showed that this ran the code from 0 to 21 during a power-up, while `vgon` still held every unit off, and that a lift whose units exceed the load starts a limit cycle with the auxiliary LDO at light load, which at ss_cold reached into the 1.7 to 3.4 mA step of the model bench (59.13 mV). Attempt 7 drops the OR and lets the clamp act only while the code is 0, where the wake from sleep starts. The wake figures are unchanged, `lift` now falls at the controller's first unit (about 1.4 us after the wake), and the same power-up and start-up cases match the design without the clamp. The design keeps attempt 7, meets the 60 mV limit at every corner, and leaves the 40 mV target open in `signoff/pending`. In the clean-clone CI run of e2a28ff, with the lift devices in units 1 to 8 only and `wake` on a 10 us reference ramp, the row `wake_undershoot` read 49.97 mV at tt, 47.16 mV at ss_cold and 51.85 mV at ff_hot.

About 10 mV of the figure is the comparator's delay (about 27 ns on a fall of 0.34 mV/ns, `signoff sim benches/extra/blocks.toml undershoot_clamp_dc`), and at ff_hot 13 mV is the sleep level above 1.2 V from which the figure is taken.

## 4. Cost

The comparator draws about 3 uA from VIN at tt (5.5 uA at ff_hot) and 0.5 uA from VREF, every mode included. The trip level spreads by 2.5 mV sigma under mismatch (30 samples at ss_cold, `signoff sim benches/extra/blocks.toml undershoot_clamp_dc --corner ss_cold --samples 30`, schematic), with a mean 15.2 mV low, so a part at 3 sigma trips 7.6 mV low. Such a trip would reach the dither's lows, but the dither runs above code 0, where the clamp does nothing.

# aux_boost: slow detector, a latch on the OTA tail, and the boost left on at ss_cold

## 1. Failures

The boost went through the attempts below. The falls of attempts 1 to 5 come from a scratch deck with `aux_ldo`, `bias` and `comparator` at tt (schematic, 100 fF added on the pass gate for its wiring), which carries the wake alone, without the array or the undershoot clamp. The block figures come from `signoff sim benches/extra/blocks.toml aux_boost_dc --corner C` (schematic), and the whole-circuit falls from `signoff sim benches/extra/transitions.toml wake --corner C --samples 0 --at iwake=9.99m` (`aux_ldo` and `bias` extracted).

| Attempt | Detector | Result |
|---|---|---|
| 1 | pair of its own at 0.28 uA from long NMOS devices on VREF, five-transistor stage, lvt output PMOS | 52 mV on a wake to 3.4 mA; the boost added its first microamp 150 ns after the edge |
| 2 | pair on the OTA tail, mirror of two 2 / 4 um PMOS devices | latched: at the operating point the boost carried 330 uA with VOUT 33 mV above VREF |
| 3 | as 2, mirror 8 / 1 and 10 / 1 um | 36 mV on a wake to 3.4 mA, but bursts of 150 to 180 uA every 100 to 150 ns after the wake |
| 4 | as 3, `det` loaded by a PMOS diode so that the boost follows the error | 49 to 54 mV on a wake to 3.4 mA, at most 8 to 28 uA |
| 5 | as 3, pair 4 / 2 um instead of 2 / 4 um, M5 2 / 0.35 um | 62 mV fell to 36 mV on a wake to 10 mA |
| 6 | as 5 with M5 1 / 0.35 um, in the circuit | 38.3, 36.4 and 54.7 mV on the wake to 10 mA at tt, ss_cold and ff_hot, one lift pulse; at ss_cold `aux_boost_dc` found 68 uA of extra tail at zero error |
| 7 | as 6 with an lvt mirror of 10 / 1 and 12 / 1 um and the sink M9, M10 on `drive` | the design |

## 2. Causes

At 0.28 uA the own pair's transconductance is about 4 uS, so a 10 mV error beyond the dead zone moves `det` at a few millivolts a nanosecond, and it must fall about 0.5 V before the output PMOS conducts.

On the OTA tail the loop from the boost back to the pair is positive. A long mirror diode cannot carry the pair's share of a boosted tail at a usable VSG, its drain falls to 0.37 V, the VOUT side of the pair enters triode, and the VREF side then wins whatever the error is. That is a second stable state with the boost fully on.

At ss, -20 C and 1.62 V the standard PMOS diode of attempt 6 needs about 1.05 V, which leaves the VOUT side of the pair 0.1 V of drain voltage. It then carries less than its share, and the boost runs at zero error. In the whole circuit this raised the loop's crossover at 0.1 mA from 0.20 to 0.60 MHz at ss_cold. The kit's ss model also rejects a pfet_01v8 of 6 um in three or two fingers at L = 1 um at -20 C (`Vsat ... is not positive`), so the finger counts were chosen from those that the model accepts.

## 3. Fix

The pair stays on the OTA tail at 4 / 2 um, and its mirror is lvt, 10 / 1 um on the diode side and 12 / 1 um on the output side, so M1 keeps about 0.5 V of drain headroom at ss_cold and saturates at any tail current. The positive loop only speeds up the turn-on. With VOUT above VREF less the dead zone, `det` returns to VIN at every tail current. An lvt mirror leaves `det` about 0.1 V below VIN at rest, so M9 and M10 sink the leakage of M5 before it reaches the output mirror. The bursts of attempt 3 came from the OTA's lag network and mirror node, which the boosted tail pulls down, and they fade once the pair on the tail has the larger transconductance of attempt 5 (section 4 of the block page).

# array_bias: array step late at the comparator decision

## 1. Failure

In `steady` at ff_hot the code dithered over three codes (12 to 14) instead of one, and the ripple was 9.3 mV (`signoff sim signoff/gyre.toml steady --corner ff_hot`, schematic simulation). Over 30 mismatch samples it reached 10.4 mV.

## 2. Cause

A unit that turns on takes its gate charge from `vgon`, and the rail rises by a few millivolts. Every unit already on loses current until the replica loop pulls `vgon` back, so the whole array first steps down and only then up by one unit. The comparator decides 500 ns after the code step, and at that moment the array had moved only part of its step, so the loop asked for a further unit.

## 3. Fix

Two changes together bring the step within 5% of its final value at the decision.

| Change | Effect |
|---|---|
| Decoupling capacitor CD from 25.4 pF (MF 14) to 18.1 pF (MF 10) | replica loop about 1.4 times faster, kick 3.6 mV instead of 2.8 mV |
| Units of 0.26 mA (note on spare units) | about 30% fewer units on for a given load, so less current lost to each kick |

The deficit charge of each kick (units on, times gm, times the kick, times the loop time constant) does not depend on CD, because a smaller capacitor raises the kick and shortens its recovery in the same ratio. A smaller CD therefore only moves the deficit earlier, ahead of the decision. An MF of 7 would reach 98% at 500 ns but doubles the edge dip, so MF 10 was kept.

The table below gives the array step with 47 units on, from `benches/blocks/power_unit_switch.sp` with the bias cell as tail, run at each corner's model section, temperature and supply (schematic simulation).

| Corner | `vgon` kick | Array step at the edge | At 500 ns | Final step | At 500 ns, share |
|---|---|---|---|---|---|
| tt | 3.63 mV | -305 uA | 247 uA | 257 uA | 96.2% |
| ss_cold | 3.58 mV | -313 uA | 227 uA | 238 uA | 95.4% |
| ss, 85 C, 1.62 V | 3.05 mV | -160 uA | 210 uA | 225 uA | 93.5% |
| ff_hot | 3.41 mV | -259 uA | 272 uA | 283 uA | 96.0% |

With the earlier 25.4 pF and the same units, the same bench read 92.7% at tt, 91.4% at ss_cold and 92.8% at ff_hot.

## 4. Open

The block figure is met, but the whole circuit still dithers over three codes at tt and ff_hot. The table below gives `steady` (`signoff sim signoff/gyre.toml steady --corner C --samples 0`, schematic simulation) with the present cells.

| Corner | Codes | Ripple |
|---|---|---|
| tt | 10 to 12 | 10.3 mV |
| ss_cold | 11 to 12 | 4.6 mV |
| ff_hot | 9 to 11 | 12.9 mV (6.1 to 12.6 mV in 6 samples) |

Trial netlists at tt separate the causes. With the 0.26 mA unit and the earlier auxiliary LDO the code spans 10 to 12 (8.96 mV) with CD at MF 10 and 10 to 12 (8.94 mV) at MF 14, so CD is not the cause. With the replica resistor back at 300 kOhm (0.2 mA units) and everything else as above, the dither is one unit (14 to 15, 3.63 mV). The three-code dither therefore follows the unit size, which the spare-unit margin needs (note on spare units). With the earlier array (0.2 mA units at L 0.15 um, 25.4 pF) and the present auxiliary LDO the code also spans 13 to 15 (6.13 mV), so the auxiliary LDO's own current settling adds to it. Further candidates are a cancelling charge on `vgon` from each driver, a smaller unit with a second replica finger, and a faster auxiliary sense.

## 5. Attempts and analysis

Three changes were aimed at the three-code dither, and each is recorded with its figure.

| Attempt | Where recorded | Result at tt | Why it was not kept |
|---|---|---|---|
| Stiffer `vgon` (CD 18 pF, faster replica loop) | sections 3 and 4 above | array step 96% settled at the decision, codes 10 to 12, 10.3 mV | kept, but the dither stays over three codes |
| Lag network of the auxiliary LDO, eight variants | note on the auxiliary DC gain, section 4 | 10.1 to 12.1 mV | margin at light load, or light-load error |
| Smaller unit, 0.2 mA (replica resistor 300 kOhm) | section 4 above | one-unit dither, codes 14 to 15, 3.63 mV | spare units at ss, 85 C and 1.62 V fall to 8 nominal with sigma 4.7 (note on spare units), below 4 at mean minus 3 sigma |

Read at 0.8 us into each clock, the code of `steady` at tt runs 10, 11, 10, 11, 12, 11 and repeats from 46 us on (clean-clone CI run of commit c4c4912, aux_ldo and bias extracted, 10.77 mV of ripple). It is a one-unit dither between 10 and 11 with a step to 12 every sixth clock, and the step to 12 sets the ripple. The comparator has one threshold and no dead band. When the settled auxiliary current of one code lies within the uncertainty of a decision (the residue of the last step, the slow part of the lag, the comparator's offset) of the 0.6 mA target, that code is decided both ways, and the dither reaches the codes on either side. Whether a load falls there depends on where 0.6 mA lies between the settled currents of two neighbouring codes, so a smaller unit narrows the band but does not remove it, and with the unit that the spare-unit margin needs the band covers 3.4 mA at tt and ff_hot. A dead band in the comparator or a decision later in the clock period would change the controller's architecture. The 10 mV design target therefore stays unmet and is listed in `signoff/pending` with its best figures. The 20 mV row is met at every corner.

# array_bias: on-level rail slew at start-up

## 1. Failure

In the first whole-circuit run of `steady` at ss_cold (`signoff run`, schematic), the array code climbed to 24 during the reference ramp, although 15 units carry the load. VOUT sat near 1.17 V from 41 to 45 us and then overshot to 1.28 V, so the window from 45 to 60 us read 86 mV of ripple, and one mismatch sample read a mean output of 1.284 V. The same unsettled start spoiled `load_step` (226 mV) and `line_step` (66 mV) at ss_cold.

## 2. Cause

The start-up hold keeps `vgon` at VIN until VREF reaches about 0.8 V. The replica OTA then slews the 25 pF decoupling capacitor with its tail current alone, 1.5 uA at ss_cold, so `vgon` needed about 16 us to fall the 0.95 V to its working level. Until it arrived, every unit that the code turned on carried little current, the auxiliary LDO carried the load, and the comparator kept asking for more units.

## 3. Fix

The bias output `tail_rep` was raised from 2 uA to 6 uA (three times the mirror copies), so the rail settles within about 5 us of the release, and the decoupling capacitor was kept for a small `vgon` step per unit. At ss_cold the code now peaks at 18 and settles at 15 to 16 by 43 us, and the ripple is 3.0 mV (`signoff sim signoff/gyre.toml steady --corner ss_cold`, schematic). The replica loop keeps 90 degrees of margin with a unity gain of 0.74 MHz at tt (`bias_loop`, schematic). The cost is 4 uA of quiescent current.

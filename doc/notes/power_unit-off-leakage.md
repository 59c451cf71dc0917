# power_unit: off-state leakage into a sleep load

## 1. Failure

With the unit device MU at L 0.15 um, an off unit (gate at VIN) passed 0.4 uA into `vout` at ff and 85 C (`benches/blocks/power_unit_dc.sp` at the ff_hot model section, schematic simulation). The 64 off units and the off auxiliary pass device together leaked about 30 uA, which is more than a 10 uA sleep load, and nothing inside the regulator sinks current. VOUT was then carried toward VIN, and with `en` low it rested near 1.46 V into 10 uA.

## 2. Cause

The pfet_01v8 threshold rolls off steeply at the minimum length, and at ff and 85 C the subthreshold current of a 2 um finger at L 0.15 um is about 8 nA. The unit is 50 such fingers, so the roll-off is multiplied by 3200 across the array.

## 3. Fix

MU and the replica finger MR in `array_bias` are now L 0.18 um. An off unit leaks 10.2 nA at ff_hot and 1.98 V (`power_unit_dc.sp` at the ff_hot model section, schematic simulation), so the whole array leaks about 0.65 uA, below the auxiliary pass device's own floor of about 4 uA and well below the 10 uA sleep load. The auxiliary LDO therefore keeps conducting at every corner and holds VOUT. The cost is 17% more gate charge per unit and a VSG about 55 mV higher at ss_cold, which lowers `vgon` to 0.60 V there and still leaves the replica OTA in its working range. A longer channel would cut the leakage further, but a long pfet_01v8 needs a VSG near 1.1 V at ss_cold (note on OTA headroom at 1.62 V), which would put `vgon` below the replica OTA's tail.

The new project row `sleep_load` (bench `sleep`, 0.1 mA and then 10 uA from 60 us to 160 us) covers the sleep case at every corner, and `disabled_output` (bench `disabled`) covers `en` low, where the output_discharge cell holds VOUT near ground.

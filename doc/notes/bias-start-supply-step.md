# Bias start-up bench started by its own supply step

## 1. Failure

With the gate of the injection device `Msi` moved from `su` to `nb`, so that the start-up injects nothing, `bias_start.sp` still passed on the extracted layout at every corner (0.96 us at tt, 3.44 us at ss_cold and 0.40 us at ff_hot). The row then could not tell a working start-up from a missing one.

## 2. Cause

The zero-state and dead-state runs use `uic` and set `.ic` on the internal nodes of the bias only. The rail node `vin` therefore started at 0 V and stepped to VIN through the 10 Ohm source resistor in the first picoseconds, and the step coupled into `nb` through the p-channel drain junctions and gate overlaps. At tt `nb` stood at 0.57 V 10 ps after the start, above its working level of 0.49 V, so the core ran without any help from the start-up.

## 3. Fix

The bench now also sets `.ic` on `vin`, the reference and VOUT at the values of their sources, so the rail is up at the start as the comments of the runs state. With that, the start-up sets the ready time: the dead state takes 2.99 us at tt and 5.24 us at ss_cold, and the zero state 11.41 us at ss_cold (`signoff sim signoff/bias.toml bias_start`, extracted layout). The planted start-up fault, with the drain of `Msi` on `vss`, gives no ready time at any corner.

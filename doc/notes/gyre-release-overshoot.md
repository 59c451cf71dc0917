# gyre: overshoot on a load release

## 1. Failure

The auxiliary LDO can only source current. In `load_step` at tt (schematic, before the release clamp), releasing 1.7 of 3.4 mA raised VOUT by 137 mV, because the array went on sourcing the released current until the code had stepped down, one unit a microsecond. A release from 10 mA to 0.1 mA would carry VOUT toward VIN.

## 2. Cause

The digital loop acts once a clock, and only on the auxiliary current. Between a release and the last needed code step, nothing removes the excess array current from the 10 nF output.

## 3. Fix

A continuous-time clamp (`release_clamp`) compares VOUT, through a res_high_po divider, with VREF and pulls its output `allow` low about 64 mV above VREF. Each `power_unit` driver is now a NAND of `on` and `allow` between VIN and `vgon`, so every unit turns off within about 20 ns while the code counts down. The clamp costs about 3 uA. `release` (10 mA to 0.1 mA) and `load_step` print the overshoot.

## 4. Test mode

The first clamp acted in every mode. In `test_mode` at tt (schematic), the forced codes above about 10 put VOUT above the trip level into 350 ohm, so the clamp turned the array off and on around 1.26 V, and the run took twice as long. The clamp's last stage is now a NAND with `assist_en`, so it acts only in normal mode with the loop running. `test_mode` then read a smallest step of 3.78 mV (`signoff sim signoff/gyre.toml test_mode --corner tt`, schematic).

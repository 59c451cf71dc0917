# power_unit: driver NMOS model bin at ff

## 1. Failure

With the driver NMOS drawn as nfet_01v8_lvt, W 4 um, nf 2, L 0.15 um, `power_unit_dc.sp` at ff_hot stopped during model setup with `Fatal: Pclm = -0.075508 is not positive` for `xon.xmn` (model `nlowvt_model.24`). No figures were produced at that corner.

## 2. Cause

At ff, the bin of nfet_01v8_lvt that ngspice selects for a 4 um device with two fingers has a negative Pclm. The same bin loads without error at tt and ss.

## 3. Fix

The driver NMOS is now one finger of 4 um (nf 1). Every nfet_01v8_lvt width from 0.42 um to 7 um at L 0.15 um and 0.18 um, with nf 1, was set up at ff and 85 C without error. After the change, `power_unit_dc.sp` runs at every corner trial.

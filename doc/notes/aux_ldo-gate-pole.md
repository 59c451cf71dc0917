# aux_ldo: gate pole and OTA gain

## 1. Failure

With the OTA output resistance at the planned 200 kOhm (400 kOhm of res_high_po from the pass gate to the mirror node), the loop had too little phase margin at the top of the dither band. The planned figures (gain about 15, R_out at most 200 kOhm) assume a pass gate capacitance near 0.3 pF.

The table below gives the result of `benches/blocks/aux_ldo_loop.sp` run on a netlist copy with the two output resistors lengthened to 400 kOhm in total (`build/aux/aux_ldo_rout200k.spice`, schematic simulation).

| Corner | Auxiliary current (mA) | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.6 | 1.58 | 36 |
| tt, 1.8 V, 27 C | 0.9 | 1.96 | 30 |
| ss_cold, 1.62 V, -20 C | 0.9 | 2.26 | 25 |

## 2. Cause

The pass device must carry 3 mA at VSD = 0.42 V at ss, -20 C and 1.62 V with its gate no lower than about 0.6 V, the floor of the OTA output. The kit's pfet_01v8 gives about 3 uA per um there at L = 0.15 um and VSG = 1.0 V, so the pass device is 1000 um wide and its gate capacitance is about 0.8 pF at tt and 0.6 mA. The ratio of the gate pole to the unity-gain frequency falls with the square of R_out, so the gate pole cannot reach 1.5 times the unity gain with 200 kOhm.

## 3. Fix

The output resistor is two 50 kOhm res_high_po units (100 kOhm), which sets R_out near 52 kOhm and the OTA gain near 6. The input pair was widened to W = 16 um, L = 1 um to recover some of the transconductance. With this setting the same bench gives the results in the table below (schematic simulation).

| Corner | Auxiliary current (mA) | Unity gain (MHz) | Phase margin (deg) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 0.9 | 1.22 | 70 |
| ss_cold, 1.62 V, -20 C | 0.9 | 1.60 | 62 |
| ff_hot, 1.98 V, 85 C | 0.9 | 0.80 | 80 |

The lower gain costs load regulation. The output moves by about 23 mV between 0.1 and 0.9 mA at tt, and by about 4 mV between 0.6 and 0.9 mA. A further raise of R_out by about 10% would still hold the gate pole at 1.5 times the unity gain at ss_cold.

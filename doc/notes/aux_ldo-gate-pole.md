# aux_ldo: gate pole and OTA output resistance

## 1. Failure

The plan set the OTA output resistance to 200 kOhm (400 kOhm of res_high_po from the pass gate to the mirror node) for an OTA gain near 15, with the gate pole at least 1.5 times above the crossover. That figure assumed a pass gate capacitance near 0.3 pF. The pass device as drawn has several times that, so the planned resistor would put the gate pole below the crossover and leave too little phase margin at the top of the dither band.

## 2. Cause

The pass device must carry 3 mA at VSD = 0.42 V at ss, -20 C and 1.62 V with its gate no lower than about 0.6 V, the floor of the OTA output, so it is 1000 um wide at L = 0.15 um. `aux_ldo_vsg` gives its gate capacitance at the target current (schematic simulation) in the table below.

| Corner | Target current (mA) | Pass gate capacitance (pF) |
|---|---|---|
| tt | 0.600 | 0.784 |
| ss_cold | 0.547 | 0.791 |
| ff_hot | 0.671 | 0.794 |

The crossover is A x gm_pass / (2 pi x 10 nF) with A = gm_in x R_out, and the gate pole is 1 / (2 pi x R_out x C_gate). Their ratio therefore falls with the square of R_out. With the present R_out of about 60 kOhm and some 0.85 pF on the gate, the gate pole sits near 3 MHz, about twice the 1.3 MHz crossover at 1 mA and ss_cold. The planned 200 kOhm would move the gate pole more than three times down and the crossover more than three times up, to a ratio near 0.2 and a margin of about 10 deg by this estimate.

## 3. Fix

The resistor is two 50 kOhm res_high_po units (R1, R2) and two more in parallel (R21, R22), 125 kOhm in all, which sets R_out near 60 kOhm above the lag zero at about 64 kHz and an OTA gain near 7.5 there. The input pair is W = 16 um, L = 1 um for the transconductance. The DC gain that this resistor alone would leave is restored by the lag capacitor in series with it (note on the DC gain at light load).

The table below gives the loop at three auxiliary currents from `aux_ldo_loop` (bias and comparator cells in place, schematic simulation).

| Corner | Current (mA) | Crossover (MHz) | Phase margin (deg) | Loop gain at 10 Hz (dB) |
|---|---|---|---|---|
| tt | 0.1 | 0.185 | 71.8 | 51.2 |
| tt | 0.6 | 1.02 | 68.0 | 52.6 |
| tt | 0.9 | 1.41 | 61.6 | 52.9 |
| ss_cold | 0.1 | 0.219 | 74.5 | 56.6 |
| ss_cold | 0.6 | 1.15 | 63.7 | 56.5 |
| ss_cold | 0.9 | 1.54 | 56.9 | 56.2 |
| ff_hot | 0.1 | 0.140 | 69.2 | 41.0 |
| ff_hot | 0.6 | 0.786 | 74.5 | 43.5 |
| ff_hot | 0.9 | 1.12 | 70.1 | 44.1 |

The block bench holds the whole 0.9 mA in the pass device with no array on the output, which is more than the auxiliary current at the top of the dither band in the full circuit. With the array at the code that `loop_ac` finds for each load, the lowest margins are 66.1 deg at tt (1 mA), 61.3 deg at ss_cold (1 mA) and 69.6 deg at ff_hot (0.1 mA) (`loop_ac`, schematic simulation).

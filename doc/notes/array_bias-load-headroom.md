# array_bias: OTA headroom at 1.62 V

## 1. Failure

The first cut of the replica OTA used a long mirror load (pfet_01v8, W 4 um, L 4 um). It regulated at 1.8 V but lost the loop at 1.62 V. In `power_unit_dc.sp` at tt and 1.62 V the operating point gave vgon 0.53 V and vrep 1.59 V against VREF 1.2 V, and the unit carried 2.08 mA instead of 0.2 mA (schematic simulation). The solver reported no convergence problem, so this was a real state of the circuit.

## 2. Cause

A long pfet_01v8 has a threshold of about 1.04 V at tt and needs a VSG of 1.1 V at ss_cold. The diode node of the mirror therefore sat at 0.44 V, 16 mV above the tail, which put the fb-side input device in triode and removed the OTA gain. The input pair also has a lower limit. Its tail sits at VREF less VGS, and this must stay well below vgon, which is only 0.67 V at ss_cold because the unit's |Vth| is 0.85 to 0.89 V there. At ss_cold a wide or LVT input pair has a VGS 0.13 to 0.23 V lower than a long, narrow standard pair (0.46 to 0.56 V against 0.69 V at 0.64 uA in a grounded-source sweep). It would raise the tail by the same amount, up to and past vgon.

## 3. Fix

The load is now short and wide (W 16 um, L 0.25 um), with a VSG of 0.87 V at ss_cold and 0.76 V at tt for its branch current. The input pair is long and narrow with standard threshold (nfet_01v8, W 2 um, L 4 um), so its VGS is high and the tail stays low. The table below gives the OTA nodes after the fix, from operating points of `power_unit_dc.sp` at the corner supply (schematic simulation).

| Corner | VIN | tail | mirror | vgon |
|---|---|---|---|---|
| tt | 1.8 V | 0.435 V | 1.042 V | 1.032 V |
| ss_cold | 1.62 V | 0.420 V | 0.756 V | 0.669 V |
| ff_hot | 1.98 V | 0.442 V | 1.344 V | 1.454 V |

The short load lowers the OTA gain to about 25, which gives a loop gain of 38 to 44 dB over the corner trials. With that gain vrep stays within 5.2 mV of VREF.

# aux_boost: error-driven tail boost of the auxiliary OTA

## 1. Design

The boost adds current to the tail of the auxiliary OTA while VOUT is more than about 5 mV below VREF, so the OTA slews the pass gate within tens of nanoseconds of a load step instead of moving it with a current in proportion to the error. In sleep the pass gate rests near VIN less one threshold, and a wake to 10 mA with a 100 ns edge lets VOUT fall 50 mV in 100 ns while the gate still has about 0.35 V to travel. The boost carries that first part of the wake, before the undershoot clamp has tripped.

A second NMOS pair (M1, M2) sits on the OTA's own `tail` node beside the OTA's input pair, with its gates on VOUT and VREF. It takes about 14 % of the 14 uA that the bias block sinks, so it draws nothing of its own. Its lvt PMOS mirror gives M3 six fifths of the current of the diode M4, so `det` stays near VIN until the VREF side carries 1.2 times the VOUT side, which sets the dead zone. Below it `det` falls, the lvt PMOS M5 conducts, and once its current exceeds what the long devices M9 and M10 sink, M7 copies the diode M6 four times into the tail. The extra tail current raises the pair's own current as well, so once the boost has started it reaches 100 to 200 uA within a few nanoseconds. As soon as VOUT is back above VREF less the dead zone, `det` returns to VIN and the boost stops within about 10 ns, whatever the tail current is, so nothing holds after the error.

The mirror is lvt so that its diode leaves M1 about 0.5 V of drain headroom at ss, -20 C and 1.62 V. With a standard PMOS mirror M1 entered triode there, the VREF side won at zero error, and the boost stayed on at about 100 uA (note on the detector). M9 and M10 take the leakage of M5 at ff_hot, where `det` sits 0.1 V below VIN at rest.

M8 opens the boost while `assist_en` is low, in test mode and with `en` low, where M6 of `aux_ldo` holds the pass gate at VIN.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vref` | input | 1.2 V reference, gate of M2 |
| `vout` | input | regulated output, gate of M1 |
| `tail` | inout | OTA tail of `aux_ldo`, sources of the pair and drain of M7 |
| `assist_en` | input | high in normal mode, enables the boost |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| M1, M2 | nfet_01v8 | 4 / 2 | 8 um2 for offset; W/L of 2 takes about 14 % of the OTA tail, enough to move `det` within tens of nanoseconds |
| M4 | pfet_01v8_lvt | 10 / 1, nf 5 | mirror diode, 2 um fingers; lvt for M1's headroom at ss_cold |
| M3 | pfet_01v8_lvt | 12 / 1, nf 6 | six fingers against five, the 1.2 ratio of the dead zone |
| M5 | pfet_01v8_lvt | 1 / 0.35 | conducts within about 0.3 V of VIN, so `det` need not slew far |
| M6 | nfet_01v8 | 1 / 0.5 | diode of the output mirror |
| M7 | nfet_01v8 | 4 / 0.5, nf 2 | four times M6 into the tail, about 200 uA at most |
| M8 | nfet_01v8 | 4 / 0.15 | enable switch in the source of M7 |
| M9, M10 | nfet_01v8 | 0.42 / 15 each | sink on `drive` with gates on VIN, so the leakage of M5 at ff_hot does not reach M7; long, because it sets the current at which the boost starts |
| M11 | pfet_01v8_hvt | 0.42 / 8 | start device, holds `det` at VIN while VREF is more than about 0.8 V below VIN, so the boost is off before the OTA tail carries current; 1.8 nA at ff, 85 C and 1.98 V once VREF is up |
| Cw_det, Cw_drive, Cw_tail | wire load | 3, 3, 10 fF | estimates |

## 4. Results

The table below gives the figures of `signoff sim benches/extra/blocks.toml aux_boost_dc --corner C` (schematic). The bench holds the OTA's input and the boost's `vout` at a swept source with the loop open, so the error is that of the OTA input. The extra tail current is the drain current of M7. The delays are taken from a 20 mV step of the error with a 1 ns edge to 10 uA of extra tail, and from the error's return to the last fall through 1 uA. The boost pulses while the error is held, so a negative turn-off delay means that its last pulse ended before the error did. The quiescent current is that of M5 and M7 with no error, since the pair's current is part of the OTA tail.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Error at 1 uA of extra tail (mV) | 7.82 | 7.51 | 1.99 |
| Error at 10 uA (mV) | 10.51 | 9.69 | 11.13 |
| Error at 50 uA (mV) | 17.57 | 16.52 | 20.40 |
| Extra tail at 6 mV (uA) | 0.001 | 0.00003 | 2.93 |
| Extra tail at 20 mV (uA) | 66.2 | 70.2 | 47.7 |
| Turn-on delay, 20 mV step (ns) | 20.5 | 25.3 | 9.9 |
| Last fall below 1 uA after the error's end (ns) | -10.7 | -6.3 | 16.4 |
| Mean extra tail while 20 mV is held (uA) | 28.9 | 22.0 | 45.2 |
| Peak extra tail (uA) | 172.9 | 115.7 | 204.8 |
| Quiescent current (uA) | 0.11 | 0.003 | 1.86 |

The whole-circuit figures below come from `signoff sim ... --samples 0`, with `aux_ldo` and `bias` extracted and the other blocks as schematics. The falls are taken from the sleep level before the wake, and the time that `lift` is high is its integral over the 15 us after the edge.

| Figure | tt | ss_cold | ff_hot | Before the boost | Command |
|---|---|---|---|---|---|
| Wake from 10 uA to 10 mA, fall (row `full_wake`) | 42.64 mV | 38.90 mV | 55.31 mV | 106.2, 104.0, 105.5 mV | `signoff sim signoff/gyre.toml full_wake --corner C` |
| Wake back to 3.4 mA 5 us after a sleep entry, below 1.2 V (row `short_wake`) | 30.81 mV | 27.63 mV | 28.01 mV | | `signoff sim signoff/gyre.toml entry --corner C` |
| Wake from 10 uA to 3.4 mA, fall (row `wake_undershoot`) | 34.21 mV | 30.10 mV | 38.44 mV | 49.97, 47.16, 51.85 mV | `signoff sim signoff/gyre.toml wake --corner C` |
| `lift` high after the 10 mA wake | 1.41 us | 1.41 us | 1.39 us | | `full_wake` |

## 5. Limitations

The boost switches fully on once it starts, so it works as a fast comparator with a soft edge rather than as a proportional bias. The dead zone widens as the pair's current rises, so with an error held at 20 mV and the loop open the boost cycles between off and its peak at about 28 MHz, with the mean given in section 4. In the closed loop the boost ends the error within tens of nanoseconds, and after a 10 mA wake VOUT ripples by about 4 mV while the array takes the load. A boost that settles at a partial current while an error is held needs a damped detector, which has not been designed.

At ff_hot the lvt devices leak enough that 0.56 uA of extra tail flows at zero error and 1.9 uA in all, and the onset moves to 2 mV.

The dead zone rests on the 6:5 mirror alone. An offset of the pair or the mirror beyond about 5 mV in the wrong direction puts the boost's onset inside the dither, where it would add current to the tail at every dip of VOUT. The mismatch spread of the onset has not been run. At ff_hot the onset lies at 2 mV, inside the dither, and the boost adds about 3 uA at a 6 mV dip.

The extra current flows only while the OTA's pair has headroom. While VREF is below about 0.7 V during start-up neither pair conducts, and the boost then acts as the reference rises.

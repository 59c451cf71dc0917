# power_unit: first-cut schematic

## 1. Design

The power_unit cell is one saturated PMOS current cell of the array, with its own gate driver. The cell MU (pfet_01v8, source and body at `vin`, drain at `vout`) is 50 copies of the 2 um, L 0.15 um replica finger in `array_bias`. It therefore carries 50 times the replica current, 0.2 mA at tt, when its gate sits at the on-level rail `vgon`. The driver is an inverter between `vin` and `vgon`. MP pulls the gate to `vin` when `on` is low, and MN connects the gate to `vgon` when `on` is high.

The cell has the following ports, in netlist order.

| Port | Direction | Function |
|---|---|---|
| `on` | input | logic level, high turns the unit on |
| `vgon` | input | on-level gate rail from `array_bias` |
| `vout` | inout | unit drain, 1.2 V |
| `vin` | inout | supply, 1.62 to 1.98 V |
| `vss` | inout | ground, body of MN |

The devices and the reasons for their sizes are listed below.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| MU | pfet_01v8 | 2 / 0.15, mult 50 | exactly 50 replica fingers, so the kit model sees the replica's W (note on the unit-to-replica ratio) |
| MP | pfet_01v8 | 1 / 0.35 | about 1 ns pull-up, and 2 pA off current at ff_hot (note on driver leakage) |
| MN | nfet_01v8_lvt | 4 / 0.15, nf 1 | passes `vgon` with VGS equal to the unit VSG and VSB equal to `vgon` |
| Cw_gate | wire load | 8 fF | gate route along 50 fingers |

MN is an LVT device because its VGS is only the unit's VSG while its body sits at `vss`. At ff_hot that is 0.52 V against a VSB of 1.46 V. A standard nfet_01v8 of 1 um passes about 3 nA there at 0.1 V VDS, against 170 nA for the LVT device.

## 2. Results at tt

The figures below are schematic simulations at tt, 27 C. Each one is taken from `power_unit_dc.sp` or `power_unit_switch.sp`, with `vgon` from the `array_bias` cell and a 2 uA bench mirror as tail sink.

| Figure | VIN 1.8 V | VIN 1.62 V | Bench |
|---|---|---|---|
| Unit current, `on` high | 0.1997 mA | 0.1992 mA | `power_unit_dc.sp` |
| Replica current | 3.998 uA | 3.994 uA | `power_unit_dc.sp` |
| Unit to replica ratio | 49.97 | 49.88 | `power_unit_dc.sp` |
| VSD less VDSAT | 0.480 V | 0.300 V | `power_unit_dc.sp` |
| Unit current, `on` low | 0.76 nA | 0.43 nA | `power_unit_dc.sp` |
| `vgon` step, one unit on with 47 on | 2.38 mV | | `power_unit_switch.sp` |
| `vgon` step, one unit off | -0.05 mV | | `power_unit_switch.sp` |
| `vgon` back within 0.5 mV | 0.69 us | | `power_unit_switch.sp` |
| Unit current to 90% after the `on` edge | 3.1 ns | | `power_unit_switch.sp` |
| Unit current to 10% after the `off` edge | 1.1 ns | | `power_unit_switch.sp` |

## 3. Corner trials

The same decks were run with the combined library's fet corners and the matching resistor and capacitor corners, with the bench tail sink at 1.28 uA (ss) and 3.2 uA (ff). The table below gives the unit figures at the corner supply. These are schematic simulations.

| Corner | Unit current | VSD less VDSAT at 1.62 V | Off current | `vgon` step | Unit 90% time |
|---|---|---|---|---|---|
| ss, -20 C, 1.62 V, R and C high | 0.184 mA | 0.315 V | 0.02 nA | 2.52 mV | 1.0 ns |
| ss, 85 C, 1.62 V, R and C high | 0.174 mA | 0.291 V | 5.0 nA | 1.97 mV | 8.9 ns |
| ff, 85 C, 1.98 V, R and C low | 0.222 mA | 0.279 V | 395 nA | 1.88 mV | 46 ns |
| ff, -20 C, 1.98 V, R and C low | 0.234 mA | 0.309 V | 0.33 nA | 2.69 mV | 1.9 ns |

The unit current follows VREF over the res_high_po resistance of the replica, as the architecture intends. At ff_hot and 1.98 V an off unit leaks 0.4 uA into `vout`, so 63 off units leak 25 uA.

## 4. Limitations

Each unit that turns on pulls its gate charge (about 70 fC) from `vgon`. This raises `vgon` by about 2.4 mV, which cuts the current of every unit already on by about 3%, until the replica loop restores `vgon` over about 0.7 us. With 47 units on at tt, the whole array's current changes by -164 uA right after the edge, by +109 uA at 0.5 us, and by +194 uA at 1.5 us. At ss_cold the step at 0.5 us is 75 uA out of 184 uA. The comparator decides about 0.5 us after each array step, so it sees roughly half a unit. A larger decoupling capacitor lowers the step but slows the recovery by the same factor, so the current deficit at 0.5 us barely changes.

The replica is a single finger of 0.3 um2, and its mismatch sets the unit current of the whole array. In 12 samples of `power_unit_dc.sp` with the tt_mm library (rndseed 11, 1.8 V), the unit to replica ratio ranged from 46.9 to 60.9 (mean 52.7, sigma 10%). Over the same samples the OTA offset spread from -3.4 to 5.2 mV (sigma 2.8 mV), which adds only 0.23% sigma.

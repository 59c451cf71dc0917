# power_unit and power_unit_lift: array current cells

## 1. Design

The power_unit cell is one saturated PMOS current cell of the array, with its own gate driver. The cell MU (pfet_01v8, source and body at `vin`, drain at `vout`) is 50 copies of the 2 um, L 0.18 um replica finger in `array_bias`. It therefore carries 50 times the replica current, 0.26 mA at tt, when its gate sits at the on-level rail `vgon`. In `power_unit` the driver is a NAND of `on` and `allow` between `vin` and `vgon`: MP or MPA pulls the gate to `vin` when either input is low, and MN in series with MNA connects it to `vgon` otherwise. Units 1 to 8 are `power_unit_lift` cells, whose driver is a NAND of (`on` OR `lift`) and `allow`: MPL is in series with MP and MNL parallel to MN, so `lift` high turns the unit on whatever `on` is, and `allow` low still turns it off. The current cell MU, its gate wire and its neighbours are the same in both cells, so the lift devices, which sit in the driver, do not touch the matching of the units. The other 56 units leave them out, since a tied-off pair in every unit would only add leakage, area and simulation time (the note on the sign-off run time, `doc/notes/gyre-ci-time.md`, section 5).

The cells have the following ports, in netlist order. `power_unit` has no `lift` port.

| Port | Direction | Function |
|---|---|---|
| `on` | input | code bit, logic level, high turns the unit on |
| `allow` | input | release clamp output, low turns the unit off |
| `lift` | input | `power_unit_lift` only: undershoot clamp output, high turns the unit on whatever `on` is |
| `vgon` | input | on-level gate rail from `array_bias` |
| `vout` | inout | unit drain, 1.2 V |
| `vin` | inout | supply, 1.62 to 1.98 V |
| `vss` | inout | ground, body of MN, MNL and MNA |

The devices and the reasons for their sizes are listed below.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| MU | pfet_01v8 | 2 / 0.18, mult 50 | exactly 50 replica fingers (note on the unit-to-replica ratio), L 0.18 for off current (note on off-state leakage) |
| MP, MPA, MPL | pfet_01v8 | 1 / 0.35 | about 1 ns pull-up (2 ns through MP and MPL in series in `power_unit_lift`), and 2 pA off current at ff_hot (note on driver leakage) |
| MN, MNL, MNA | nfet_01v8_lvt | 4 / 0.15, nf 1 | pass `vgon` with VGS equal to the unit VSG and VSB equal to `vgon`; MNL in `power_unit_lift` only |
| Cw_gate | wire load | 8 fF | gate route along 50 fingers |

MN and MNA are LVT devices because their VGS is only the unit's VSG while their body sits at `vss`.

## 2. Results

The figures below are schematic simulations of `power_unit_dc.sp` (two units, one on and one off, drains at 1.2 V, beside two `power_unit_lift` cells with `on` low, one lifted and one not) and `power_unit_switch.sp` (one unit switching with 47 on), with `vgon` from `array_bias` and the OTA tail from the bias cell. Each corner column is the bench run at that corner's model section, temperature and supply, and the DC figures are at the corner supply.

| Figure | tt, 1.8 V | ss_cold, 1.62 V | ss, 85 C, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|---|
| Unit current, `on` high | 0.257 mA | 0.238 mA | 0.225 mA | 0.283 mA |
| Unit to replica ratio | 49.87 | 49.81 | 49.79 | 49.96 |
| VSD less VDSAT at VIN 1.62 V | 0.285 V | 0.299 V | 0.276 V | 0.265 V |
| Unit current, `on` low | 0.04 nA | 0.02 nA | 0.32 nA | 10.2 nA |
| `vgon` | 0.913 V | 0.596 V | 0.800 V | 1.267 V |
| `vgon` kick, one unit on | 3.63 mV | 3.58 mV | 3.05 mV | 3.41 mV |
| Array step at 500 ns, share of final | 96.2% | 95.4% | 93.5% | 96.0% |
| Unit current to 90% after the `on` edge | 2.0 ns | 1.3 ns | 5.4 ns | 5.7 ns |
| Unit current to 10% after the `off` edge | 1.1 ns | 1.4 ns | 1.3 ns | 1.0 ns |

At tt the lifted `power_unit_lift` carries the same 0.257 mA as a unit with `on` high, and the one without `lift` leaks the same 0.03 to 0.05 nA over 1.62 to 1.98 V as an off `power_unit` (`signoff sim benches/extra/blocks.toml power_unit_dc --corner tt`, schematic). The VSD less VDSAT row is taken at VSD 0.42 V, the headroom at 1.62 V and 10 mA. The 64 off units leak about 0.65 uA at ff_hot, well below the 10 uA sleep load.

## 3. Matching

One replica finger sets the current of every unit, so its threshold mismatch moves the whole array. `power_unit_match.sp` draws every device 30 times with fixed seeds at ss, 85 C and 1.62 V, with 16 units on. The unit to replica ratio then spans 43.6 to 66.1 (mean 51.3, sigma 10.2%). The array carries this with margin because a unit of 0.26 mA leaves about 20 units to spare at 10 mA there (note on spare units).

## 4. Limitations

Each unit that turns on pulls its gate charge from `vgon`, which rises by about 3.5 mV and cuts the current of every unit already on until the replica loop restores it (array_bias page and note on the late array step). The layout must draw 50 fingers of 2 um at L 0.18 um for each unit, and LVS must merge the parallel devices.

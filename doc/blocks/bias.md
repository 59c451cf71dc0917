# bias: beta-multiplier bias generator

## 1. Design

The bias is an NMOS beta multiplier with K = 4 and a 4 x 16.3 um res_high_po resistor (0.35 um wide) in the source of `Mn2`. The core carries about 1 uA in each of its two branches, in weak inversion, so gm x R is set by ln K and the output currents track a constant-gm bias over corners. The outputs are copies of the diode `Mn1` (W = 1 um, L = 2 um) drawn with the kit's `mult`, and they sink current from their drains.

The start-up is a stack of eight long PMOS devices whose gates sit on `nb`. While `nb` is low the stack pulls `su` up, and `Msi` then drives current from `pg` into `nb`. Once the core runs, `Msd` (a copy of `Mn1`) holds `su` near `vss` and `Msi` sees a negative VGS. The stack still draws a few nA, because its gates at `nb` only reduce its overdrive.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |
| `tail_aux` | output, sinks | 14 uA, auxiliary LDO OTA tail |
| `tail_rep` | output, sinks | 2 uA, array bias OTA tail |
| `casc` | output, sinks | 1 uA, cascode bias diode hung from VOUT |
| `tail_clamp` | output, sinks | 2 uA, release clamp comparator tail |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| `Mp1`, `Mp2` | pfet_01v8 | 4 / 2 | VSG 1.1 V at tt and 1.2 V at ss_cold, which leaves 0.38 V on `Mn2` at 1.62 V |
| `Mn1` | nfet_01v8 | 1 / 2 | 1 uA reference, outputs saturate above 0.2 V |
| `Mn2a` to `Mn2d` | nfet_01v8 | 1 / 2 each | K = 4, separate instances |
| `R1` to `R4` | res_high_po_0p35 | L = 16.3 each | 186 squares in all, 1 uA per branch at tt |
| `Mtaux`, `Mtrep`, `Mcasc`, `Mtclamp` | nfet_01v8 | 1 / 2, mult 14, 2, 1, 2 | output ratios |
| `Msu1` to `Msu8` | pfet_01v8 | 0.42 / 15 each | weak pull-up, L = 20 fails in the model at ss, -20 C |
| `Msd` | nfet_01v8 | 1 / 2 | holds `su` low |
| `Msi` | nfet_01v8 | 0.42 / 1 | start-up injection |

## 4. Layout

The layout is drawn by `layout/bias.tcl` in Magic, which places the kit's device generators and draws every wire, and `make layout` writes `build/layout/bias.gds`. The picture below is made by `make layout-plots` (KLayout in batch, `layout/plot.rb`).

![bias layout](../plots/bias_layout.png)

The transistors stand in one row, each in its own guard ring with its gate contacts on top. Every source and drain column drops in metal1 to a metal2 channel below the row, and every gate bar rises to a second channel above it. The eight start-up devices share one diffusion above the gate channel, so the seven inner nodes `su1` to `su7` have no contacts beyond their labels. The matched groups are placed as follows.

| Group | Arrangement |
|---|---|
| `Mn1`, `Mn2a` to `Mn2d` | one row D a b `Mn1` c d D, common centroid, shorted dummies at both ends |
| `Mp1`, `Mp2` | one two-finger device on a shared source, dummies at both ends, one n-well |
| `R1` to `R4` | one array of six equal bars, the outer two shorted to `vss` as dummies |
| output mirrors | next to the core in the same row, each as one multi-finger device |

Every finger of a mirror extracts as its own W = 1 um device, as the schematic's `mult` copies simulate. The sign-off figures of the layout are given below (`signoff run signoff/bias.toml`, SIGNOFF PASS with `tail_rep` at two fingers).

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, netgen | 25 devices and 6 ports match |
| Area | 4502 um2 |
| Wiring capacitance, extracted | 236 fF |

## 5. Results

The table below gives the output currents from `bias_dc.sp` (block bench) with the tail drains at 0.5 V and the `casc` drain at 0.6 V (schematic simulation). Each corner is run at 1.62 and 1.98 V. The deck reads devices of the schematic, so it was run by hand on the corner decks that `signoff sim benches/extra/blocks.toml bias_dc --corner C` writes, with the schematic netlist in place of the extraction.

| Corner, VIN | `tail_aux` (uA) | `tail_rep` (uA) | `casc` (uA) | Core and start-up (uA) | Start-up stack (nA) |
|---|---|---|---|---|---|
| tt, 1.62 V | 13.60 | 1.94 | 0.98 | 1.98 | 0.9 |
| tt, 1.98 V | 14.27 | 2.04 | 1.03 | 2.09 | 16.8 |
| ss_cold, 1.62 V | 10.71 | 1.53 | 0.77 | 1.57 | 0.2 |
| ss_cold, 1.98 V | 11.34 | 1.62 | 0.82 | 1.67 | 11.1 |
| ff_hot, 1.62 V | 17.76 | 2.54 | 1.28 | 2.58 | 3.3 |
| ff_hot, 1.98 V | 18.52 | 2.65 | 1.34 | 2.70 | 26.2 |

The start-up figures below come from `bias_start.sp` on the extracted layout (`signoff sim signoff/bias.toml bias_start --corner C`). Each output is loaded by the stage that it feeds: the input pairs of the auxiliary LDO OTA, the array bias OTA (still drawn in the deck as its earlier W 2 um pair) and the release clamp comparator, with their gates at 1.2 V and their drains on the rail, and the auxiliary LDO's cascode diode hung from a 1.2 V VOUT. The ready time is the last entry of `tail_aux` into 10% of the working current, which is the operating point with `.nodeset` on the working state at the same corner. Both dead-state runs start with the rail, the reference and VOUT already up. The zero-state run starts with every internal node at 0 V, and the dead-state run starts with `pg` at VIN and every other internal node at 0 V.

| Corner | Working `tail_aux` (uA) | Ramp, VIN at 90% (V) | Zero state, ready (us) | Dead state, ready (us) |
|---|---|---|---|---|
| tt, 1.8 V | 13.94 | 1.36 | 1.36 | 3.04 |
| ss_cold, 1.62 V | 10.75 | 1.34 | 8.68 | 5.27 |
| ff_hot, 1.98 V | 18.47 | 1.43 | 0.40 | 2.14 |

During the 1 ms ramp the bias follows VIN and reaches 90% of its working current at 1.34 to 1.43 V, before the ramp ends. The slowest case is the zero state at ss_cold, where `Mp1` and `Mp2` start fully on and the core recovers from its overshoot through weak-inversion currents. The upward DC sweep of VIN from 0 to 1.98 V in `bias_dc.sp` finds the working current at 1.62, 1.8 and 1.98 V at every corner, with no zero-current branch. The injection device `Msi` carries less than 0.1 pA after start.

# bias: first cut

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

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| `Mp1`, `Mp2` | pfet_01v8 | 4 / 2 | VSG 1.1 V at tt and 1.2 V at ss_cold, which leaves 0.38 V on `Mn2` at 1.62 V |
| `Mn1` | nfet_01v8 | 1 / 2 | 1 uA reference, outputs saturate above 0.2 V |
| `Mn2a` to `Mn2d` | nfet_01v8 | 1 / 2 each | K = 4, separate instances |
| `R1` to `R4` | res_high_po_0p35 | L = 16.3 each | 186 squares in all, 1 uA per branch at tt |
| `Mtaux`, `Mtrep`, `Mcasc` | nfet_01v8 | 1 / 2, mult 14, 2, 1 | output ratios |
| `Msu1` to `Msu8` | pfet_01v8 | 0.42 / 15 each | weak pull-up, L = 20 fails in the model at ss, -20 C |
| `Msd` | nfet_01v8 | 1 / 2 | holds `su` low |
| `Msi` | nfet_01v8 | 0.42 / 1 | start-up injection |

`Cw_nb` (20 fF) is the wire load estimate of `nb`.

## 4. Results

The table below gives the output currents from `bias_dc.sp` with the tail drains at 0.5 V and the `casc` drain at 0.6 V (schematic simulation). The corner rows come from corner copies of the deck.

| Corner, VIN | `tail_aux` (uA) | `tail_rep` (uA) | `casc` (uA) | Core and start-up (uA) | Start-up stack (nA) |
|---|---|---|---|---|---|
| tt, 1.62 V | 13.60 | 1.94 | 0.98 | 1.98 | 0.9 |
| tt, 1.8 V | 13.95 | 2.00 | 1.01 | 2.03 | 5.6 |
| tt, 1.98 V | 14.27 | 2.04 | 1.03 | 2.09 | 16.8 |
| ss_cold, 1.62 V | 10.71 | 1.53 | 0.77 | 1.57 | 0.2 |
| ff_hot, 1.98 V | 18.52 | 2.65 | 1.34 | 2.70 | 26 |

Over corners `tail_aux` moves from 0.77 to 1.33 times its tt value. Between 0.4 and 0.7 V of drain voltage it changes by about 3% at ss_cold and ff_hot.

The start-up figures below come from `bias_start.sp` (schematic simulation). The ready time is the last entry of `tail_aux` into 10% of the working current, which is the operating point with `.nodeset` on the working state at the same corner. The zero-state run starts with every internal node at 0 V, and the dead-state run starts with `pg` at VIN and every other internal node at 0 V.

| Corner | Working `tail_aux` (uA) | Ramp, VIN at ready (V) | Zero state, ready (us) | Dead state, ready (us) |
|---|---|---|---|---|
| tt, 1.8 V | 13.95 | 1.30 | 0.29 | 0.63 |
| ss_cold, 1.62 V | 10.71 | 1.32 | 0.72 | 2.03 |
| ff_hot, 1.98 V | 18.52 | 1.28 | 0.35 | 0.26 |

During the 1 ms ramp the bias follows VIN and is within 10% from about 1.3 V on, before the ramp ends. The upward DC sweep of VIN from 0 to 1.98 V finds the working current at 1.62, 1.8 and 1.98 V at every corner, with no zero-current branch. The injection device `Msi` carries less than 0.1 pA after start.

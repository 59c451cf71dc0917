# aux_ldo: auxiliary LDO

## 1. Design

The auxiliary LDO holds VOUT against VREF at all times. An NMOS-input five-transistor OTA (M1, M2) drives the gate of a PMOS pass device (M5, W = 1000 um, L = 0.15 um, 100 fingers), and VOUT returns to the OTA's `fb` input. Each load device of the OTA is a series stack of three short PMOS devices (M3A1 to M3A3 on the diode side, M41 to M43 on the output side), so its VSG at the 7 uA branch current equals the pass VSG at the 0.6 mA target (note on the OTA load stack).

The OTA's output resistance is shaped by a branch from the pass gate to the mirror node. Two 50 kOhm res_high_po units (R1, R2) and a parallel pair (R21, R22), 125 kOhm in all, in series with four 5 pF MIM units (C3 to C6) set R_out near 60 kOhm above the lag zero at about 64 kHz. The gate pole then stays near twice the loop crossover (up to 1.4 MHz), while at DC the branch carries no current and the gain is that of the five-transistor OTA itself, 24 to 64 over corners. The lag zero lies below the lowest crossover, 0.14 MHz at 0.1 mA and ff_hot (notes on the gate pole and on the DC gain at light load).

M6 pulls the pass gate to VIN while `assist_en` is low. A 1:100 copy of the pass device (M7, one 10 um finger of the same width) carries the sensed current. Its drain is cascoded by M8, whose gate `casc` sits one diode (M9, fed 1 uA by the bias block) below VOUT, so the copy drain stays near the pass drain. The copy current flows into the sense resistor R10 (50 kOhm), which gives 0.3 V at the target. The reference tap is a string of eight units from VREF (R11 to R18) with `vtap` two units up, at VREF / 4.

Both comparator inputs see the same network. `vsense` is fed from R10 through R19 and R20 in parallel, so it sees 75 kOhm like the tap, and C1 and C2 are equal 0.6 pF MIM units. Every resistor in the cell is the same res_high_po_0p69 unit (L = 105 um), so the target current, 100 x (VREF / 4) / R_unit, follows the sheet resistance (note on comparator kickback).

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `vref` | input | 1.2 V reference, OTA input and tap |
| `fb` | input | feedback, tied to `vout` at the top level |
| `vout` | inout | regulated output, pass drain |
| `vsense` | output | sense voltage to the comparator, 0.3 V at the target |
| `vtap` | output | VREF / 4 to the comparator |
| `tail` | inout | OTA tail, sunk by the bias block (14 uA at tt) |
| `casc` | inout | cascode bias diode, sunk by the bias block (1 uA) |
| `assist_en` | input | low holds the pass gate at VIN |
| `vin` | inout | supply, 1.62 to 1.98 V |
| `vss` | inout | ground |
| `gate` | inout | pass gate, the OTA output, kept near its sleep rest by `gate_limit` while VOUT is high |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| `M1`, `M2` | nfet_01v8 | 16 / 1, nf 4 | 16 um2 each for offset, gm near 0.14 mS at 7 uA |
| `M3A1` to `M3A3`, `M41` to `M43` | pfet_01v8 | 60 / 0.15, nf 2 | three in series: short-channel VSG equal to the pass at 0.6 mA |
| `R1`, `R2` | res_high_po_0p69 | 0.69 / 105 | with `R21` and `R22`, R_out near 60 kOhm above the lag zero |
| `R21`, `R22` | res_high_po_0p69 | 0.69 / 105 | in parallel, 25 kOhm, the last quarter of the 125 kOhm |
| `C3` to `C6` | cap_mim_m3_1 | 50 / 50 | 20 pF, lag zero near 64 kHz, bottom plates on the mirror node |
| `M5` | pfet_01v8 | 1000 / 0.15, nf 100 | 3 mA at VSD 0.42 V with the gate at 0.62 V, ss, -20 C, 1.62 V |
| `M6` | pfet_01v8 | 2 / 0.15 | holds the pass gate at VIN against the tail |
| `M7` | pfet_01v8 | 10 / 0.15 | one pass finger, 1:100 copy |
| `M8` | pfet_01v8 | 12 / 0.15, nf 6 | cascode of the copy |
| `M9` | pfet_01v8 | 2 / 0.15 | diode from VOUT at 1 uA |
| `R10` | res_high_po_0p69 | 0.69 / 105 | 50 kOhm sense resistor, 0.3 V at 6 uA |
| `R19`, `R20` | res_high_po_0p69 | 0.69 / 105 | in parallel, 25 kOhm, so `vsense` sees 75 kOhm |
| `R11` to `R18` | res_high_po_0p69 | 0.69 / 105 | 400 kOhm tap string, 3 uA, 75 kOhm at `vtap` |
| `C1`, `C2` | cap_mim_m3_1 | 17.3 / 17.3 | 0.6 pF, 45 ns on each comparator input |

The schematic holds no wire-load estimate, because the cell is drawn (`layout/aux_ldo.tcl`) and `signoff` simulates its extraction (Magic, capacitance only, `layout/extract.tcl`) in the whole-circuit benches. The extraction carries 2253 fF of wiring capacitance, of which 104 fF lies on the pass gate (`make layout`, extracted layout).

## 4. Results

The block benches below load the cell with the `bias` and `comparator` cells, feed VREF through 300 Ohm and run at each corner's supply unless a column names another (schematic simulation). The ss_cold and ff_hot columns come from the same decks with the corner's model sections and temperature.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Output error at 0.1 mA (mV) | 1.52 | 0.20 | 7.42 | `aux_ldo_dc.sp` |
| Output error at 0.6 mA (mV) | -0.75 | -1.33 | 1.72 | `aux_ldo_dc.sp` |
| Output error at 3 mA (mV) | -2.76 | -3.19 | -2.63 | `aux_ldo_dc.sp` |
| DC gain, pass gate over VOUT, 0.6 to 0.1 mA | 51.4 | 64.1 | 24.5 | `aux_ldo_dc.sp` |
| Current at which `vsense` equals `vtap` (mA) | 0.581 | 0.563 | 0.567 | `aux_ldo_dc.sp` |
| OTA tail at 0.6 mA (uA) | 13.95 | 10.67 | 18.58 | `aux_ldo_dc.sp` |
| Sense branch at 0.6 mA (uA) | 6.17 | 5.80 | 7.00 | `aux_ldo_dc.sp` |
| Tap current (uA) | 3.00 | 2.73 | 3.35 | `aux_ldo_dc.sp` |
| Phase margin at 0.1, 0.6, 0.9 mA (deg) | 71.8, 68.0, 61.6 | 74.5, 63.7, 56.9 | 69.2, 74.5, 70.1 | `aux_ldo_loop.sp` |
| Crossover at 0.9 mA (MHz) | 1.41 | 1.54 | 1.12 | `aux_ldo_loop.sp` |
| Undershoot, one 0.2 mA unit step (mV) | 2.58 | 2.39 | 3.15 | `aux_ldo_step.sp` |
| Undershoot, 1.7 mA step (mV) | 15.8 | 15.1 | 18.2 | `aux_ldo_step.sp` |
| Settling of the 1.7 mA step to 1 mV (us) | 6.0 | 6.8 | 5.2 | `aux_ldo_step.sp` |
| Kick on `vsense` and `vtap` (mV) | 16.3, 15.8 | 8.1, 7.8 | 26.8, 26.2 | `comparator_decide.sp` |

The whole-circuit rows that depend on this cell gave the figures below (`signoff sim signoff/gyre.toml BENCH --corner C`, schematic simulation, controller in d_cosim). `steady` runs the nominal circuit and six fixed-seed mismatch samples.

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| `light_load` error at 0.1 mA (mV) | 1.65 | 0.30 | 7.62 |
| `steady` mean output, nominal (V) | 1.1988 | 1.1982 | 1.2018 |
| `steady` mean output, six samples (V) | 1.1974 to 1.2014 | 1.1969 to 1.2008 | 1.2008 to 1.2040 |
| `steady` ripple (mV) | 10.30 | 4.58 | 11.63 |
| `steady` quiescent (uA) | 42.42 | 31.45 | 46.35 |
| `loop_ac` phase margin at 0.1, 1, 3.4, 10 mA (deg) | 72.1, 66.1, 67.0, 77.6 | 74.8, 61.3, 63.4, 73.2 | 69.6, 74.2, 75.4, 91.0 |
| `load_step` undershoot (mV) | 16.99 | 15.01 | 18.27 |
| `startup` settling at 1.62 V (us) | 39.81 | 39.86 | 39.79 |
| `release` overshoot, 10 to 0.1 mA (mV) | not run | not run | 83.39 |
| `line_step` deviation (mV) | not run | not run | 7.18 |
| `full_load` error at 10 mA, 1.62 V, -20 and 85 C (mV) | not run | 1.37, 1.47 | not run |

At the crossings of the ranges (ss at 85 C and 1.62 V, ff at 85 C and 1.62 V, ss at -20 C with resistors and capacitors low, ff at 85 C with them high) the lowest `loop_ac` margin is 60.5 deg, at ss with resistors low and 1 mA, where the code stays at 0 and the pass device carries the whole load. The `light_load` error there is at most 6.3 mV, at ff, 85 C and 1.98 V with the resistors and capacitors high (copies of both decks with the crossing's model sections, schematic simulation).

## 5. Limitations

At ff_hot and light load the pass gate sits only 0.27 V below VIN, so the drain-side device of the output stack has about 0.2 V across it and the OTA's own output resistance falls. This limits the DC gain there to about 24 and leaves the 7.6 mV of `light_load`.

The lag zero lies below the dither frequencies (250 kHz to 1 MHz), so within a dither the loop works with its high-frequency gain of about 7.5. The slow part of the lag also leaves a memory of about 1 mV between dither states, and it stretches the settling of a 1.7 mA step to within 1 mV to 5 to 7 us. In a three-code dither, which the present array shows at tt and ff_hot, the ripple is 10 to 12 mV.

The sensed target, the current at which `vsense` equals `vtap`, is 0.581 mA at tt but 0.567 mA at ff_hot, where 100 x (VREF / 4) / R_unit gives 0.671 mA (`aux_ldo_vsg.sp`). The copy therefore carries about 18% more than 1:100 at ff_hot. The first-cut cell behaves the same way.

The four lag capacitors take about 10000 um2 of MIM, more than the pass device.

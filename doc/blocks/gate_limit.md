# gate_limit: upper limit of the auxiliary pass gate

## 1. Design

The gate limit keeps the auxiliary pass gate from rising far beyond its sleep rest while VOUT is above VREF. After a sleep entry VOUT stays a few percent high for microseconds, the OTA then pushes the gate toward VIN with its whole tail, and without a limit the gate ends 0.15 to 0.35 V beyond its rest and drains back at about 1.2 mV/us, so a wake soon after an entry starts from a gate further off than a wake from a settled sleep (design review, finding P2).

A replica of the pass device, ten of its 10 um fingers (M1), carries the current of the long NMOS stack M4 to M6 on VREF, so its VSG follows the pass device's VSG at about the sleep current density. The diode M2 shifts the replica down by one VSG to `shift`, and M3, whose source is the pass gate, sees the gate against it. While the gate lies below the clamp level, M3 carries less than the stack M7 to M12 sinks, `sense` stays near ground and M13 is off. Once the gate rises to the level at which the pass device carries about 0.7 uA at tt, M3's current exceeds the sink, `sense` rises and M13 holds the gate there against the OTA's push of up to its tail current.

M7 to M12 hang from VIN rather than VREF or `assist_en`, so `sense` is held low while VREF ramps at start-up and while `assist_en` is low, when the replica carries nothing (note on the clamp's reference). M14 opens the clamp while `assist_en` is low, so M6 of `aux_ldo` can still take the gate to VIN in test mode and with `en` low.

In normal regulation the pass gate lies several hundred millivolts below the clamp level, M3 carries a few nanoamps and the clamp has no effect on the loop.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `gate` | inout | pass gate of `aux_ldo` (its port `gate`) |
| `vref` | input | 1.2 V reference, gates of the replica's sink |
| `assist_en` | input | high in normal mode, enables the clamp |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| M1 | pfet_01v8 | 100 / 0.15, nf 10 | ten fingers of the pass device, the same length, so its VSG tracks the pass device's |
| M2 | pfet_01v8 | 16 / 0.15, nf 2 | level shift, wide so that M3 of 0.5 um conducts the sink's current only at a low pass current |
| M3 | pfet_01v8 | 0.5 / 0.15 | sees the pass gate against `shift`; its width sets the clamp level |
| M4 to M6 | nfet_01v8 | 0.42 / 15 each | replica current, a few tenths of a microamp; 15 um, since the ss model rejects 20 um at -20 C |
| M7 to M12 | nfet_01v8 | 0.42 / 15 each | reference sink on `sense`, from VIN |
| M13 | nfet_01v8 | 2 / 0.5 | clamp, sinks the OTA's push |
| M14 | nfet_01v8 | 2 / 0.15 | enable switch in the source of M13 |
| Cw_sense, Cw_gate | wire load | 3, 10 fF | estimates |

## 4. Results

The table below gives the figures of `signoff sim benches/extra/blocks.toml gate_limit_dc --corner C` (schematic). The bench sweeps the gate of the limit and of a copy of the pass device whose drain sits at 1.2 V. The sleep rest is the gate at which the pass device carries the 10 uA sleep load, the clamp level the gate at which the limit sinks 1 uA, and the hold level the gate at which it sinks 14 uA, the OTA's tail at tt. The quiescent current is taken with the gate at the sleep rest, from VIN and through the gate pin.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Sleep rest, gate at 10 uA of pass current (V) | 1.369 | 0.948 | 1.878 |
| Clamp level, 1 uA into the limit (V) | 1.547 | 1.206 | 1.932 |
| Hold level, 14 uA into the limit (V) | 1.569 | 1.220 | 1.963 |
| Clamp level above the sleep rest (mV) | 177.9 | 258.5 | 53.4 |
| Pass current at the clamp level (uA) | 0.69 | 0.10 | 5.12 |
| Quiescent current, enabled (uA) | 0.41 | 0.27 | 0.67 |
| Quiescent current, disabled (uA) | 0.64 | 0.49 | 0.68 |

The whole-circuit figures below come from `signoff sim ... --samples 0`, with `aux_ldo` and `bias` extracted and the other blocks as schematics.

| Figure | tt | Before the limit and the boost | Command |
|---|---|---|---|
| Wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA, below 1.2 V (row `short_wake`) | 30.81 mV | 74.27 mV, without the limit and the boost | `signoff sim signoff/gyre.toml entry --corner tt` |
| Wake back to 3.4 mA 20 us after the entry, below 1.2 V | 29.05 mV | 50.12 mV, without the limit and the boost | the same run, `gap_wake_mv` |

## 5. Limitations

The replica's current follows VREF less an NMOS threshold, so the clamp level moves with the corner: it lies about 53 to 258 mV above the sleep rest, closest at ff_hot. A clamp level below the sleep rest would make the pass device carry more than the sleep load, and at ff_hot the margin is the smallest. The clamp therefore keeps the gate well short of VIN at tt and ss_cold, but not near the sleep rest itself, and a tighter clamp needs a reference that follows the pass device over temperature better than a long NMOS on VREF.

The clamp's loop, from the gate through M3 and `sense` back through M13, closes only while the gate is at the clamp level, which in normal operation it never is. Its stability was checked only in the transients of the whole-circuit runs.

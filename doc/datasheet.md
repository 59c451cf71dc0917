# GYRE datasheet

GYRE regulates a 1.62 to 1.98 V rail to 1.2 V at up to 10 mA in SKY130, from -20 to 85 C, with 10 nF and 20 mOhm of output capacitance off-chip. The figures below come from `signoff run signoff/gyre.toml`, in which `aux_ldo` and `bias` are simulated as their extracted layouts and the other blocks as their schematics, and each names the bench that made it. The project's table of results gives every row of the specification with its worst corner.

## 1. Pins

The top-level cell `gyre` (`spice/gyre.spice`) has the following pins.

| Pin | Direction | Function |
|---|---|---|
| `vin` | supply | 1.62 to 1.98 V rail, also the logic supply |
| `vss` | ground | |
| `vout` | output | 1.2 V, 10 nF with 20 mOhm in series off-chip |
| `vref` | input | 1.2 V reference from a buffered source of at most 300 Ohm |
| `clk` | input | 1 MHz, rail levels |
| `en` | input | enable, active high |
| `test` | input | test mode, taken at the rising edge of `en` |
| `code_in_5` to `code_in_0` | input | forced code in test mode |
| `code_out_5` to `code_out_0` | output | settled code in normal mode, forced code in test mode |

## 2. Modes

The modes are set by `en` and by `test` at the rising edge of `en`.

| Mode | Entered by | Array | Auxiliary LDO | Release clamp |
|---|---|---|---|---|
| Off | `en` low | code 0, all units off | off | inactive, VOUT held at ground |
| Normal | `en` rising with `test` low | code moved by the loop | on | active |
| Test | `en` rising with `test` high | code from `code_in` | off | inactive |

In normal mode the comparator decides at each falling clock edge whether the auxiliary current is above its target (about 0.6 mA at tt, following the sheet resistance of res_high_po), and the controller adds or removes one unit at the next rising edge. `code_out` loads the lower code of a one-unit dither after two reversals in a row, the lowest code after eight clocks within a span of two codes, or the end code after two clocks of asking past 0 or 63. The release clamp turns every array unit off while VOUT is about 64 mV above VREF, so a release into sleep cannot carry VOUT toward VIN. While `en` is low an NMOS switch of about 230 Ohm holds VOUT at ground, and in every mode a mirror of one off pass-device finger sinks about six times the pass device's own leakage from VOUT, so leakage cannot lift a sleep load at ff_hot.

Test mode is left only through `en` low, because the auxiliary LDO cannot sink and a high forced code would otherwise hold VOUT high.

## 3. Wake-up

The reference is expected to rise from 0 to 1.2 V over 40 us after `en` rises. The auxiliary LDO takes over once VREF passes about 0.6 V, and the array's on-level rail `vgon` is held at VIN until VREF passes 0.67 to 0.70 V at every corner (`array_bias_start`, schematic), so no unit conducts before the replica loop works and the code does not run ahead of the array. The code then follows the load. At 3.4 mA and 1.62 V the output last enters 1.2 V +/- 3% 39.86 us after enable at the slowest corner (`startup`, ss_cold, clean-clone CI run, aux_ldo and bias extracted). `doc/plots/steady_tt.png` shows the wake-up into 3.4 mA at tt (`make`, `steady`).

## 4. Tester procedure

A dead unit or a marginal comparator cannot be told apart from the regulated output, so each unit is checked in test mode.

1. Hold `en` low, set `test` high, and load `vout` with 350 Ohm.
2. Raise `en` with VREF at 1.2 V and the clock running. The auxiliary LDO and the release clamp stay off.
3. Apply each code from 0 to 63 on `code_in` and let VOUT settle for at least 30 us (nine time constants of 350 Ohm and 10 nF) after the next rising clock edge.
4. VOUT must rise at every code step. The smallest step is 0.737 mV at tt (`test_mode`, clean-clone CI run, aux_ldo and bias extracted), against a limit of 0.2 mV.
5. Lower `en` to leave test mode.

## 5. Limitations

The auxiliary LDO sources current only. A release from 10 mA to 0.1 mA overshoots by 79.3 mV at tt and 83.4 mV at ff_hot (`release`) while the clamp holds the array off and the code counts down. At light load, with the code at 0, the auxiliary LDO's own DC gain sets the output: the error is 7.06 mV at 0.1 mA (`light_load`) and 13.3 mV at a 10 uA sleep load (`sleep`), both at ff_hot. The ripple at 3.4 mA is 10.8 mV at tt and 11.2 mV at ff_hot (`steady`), above its 10 mV design target, because the loop dithers over three codes there. Each figure comes from the clean-clone CI run with aux_ldo and bias extracted.

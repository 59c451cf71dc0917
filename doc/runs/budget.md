Written by `make budget` on 2026-12-25 from `signoff sim benches/extra/budget.toml budget` at tt, ss_cold and ff_hot, aux_ldo and bias extracted and the other blocks schematic.

The table below gives the mean current of each block of GYRE at 3.4 mA from 30 to 60 us after a 10 us reference ramp (`benches/extra/budget.sp`, the `steady` board and load), in uA. Each block is metered by 0 V sources in a copy of the top level that `scripts/budget.tcl` checks against `spice/gyre.spice`, and the auxiliary LDO and the power array are counted less the current that they deliver to VOUT.

| Block | tt | ss_cold | ff_hot |
|---|--:|--:|--:|
| `bias` (`xbias`), from VIN | 2.032 | 1.581 | 2.689 |
| `aux_ldo` (`xaux`), from VIN less its output to VOUT | 18.709 | 15.206 | 24.249 |
| `power_on_reset` (`xpor`), from VIN | 0.394 | 0.222 | 0.690 |
| `comparator` (`xcomp`), from VIN | 0.098 | 0.075 | 0.307 |
| `array_bias` (`xbias_array`), from VIN | 7.104 | 6.263 | 8.259 |
| `power_array` (`xarray`), from VIN less its output to VOUT | 0.042 | 0.046 | 0.039 |
| `release_clamp` (`xclamp`), from VIN | 2.002 | 1.535 | 3.485 |
| `release_clamp` (`xclamp`), from VOUT | 0.961 | 0.891 | 1.056 |
| `undershoot_clamp` (`xlift`), from VIN | 2.256 | 1.885 | 4.148 |
| `undershoot_clamp` (`xlift`), from VOUT | -0.000 | -0.000 | 0.000 |
| `output_discharge` (`xdischarge`), from VIN | 0.001 | 0.000 | 0.181 |
| `output_discharge` (`xdischarge`), from VOUT | 0.110 | 0.010 | 16.841 |
| `output_sink` (`xsink`), from VIN | 0.401 | 0.328 | 1.586 |
| `output_sink` (`xsink`), from VOUT | -0.000 | -0.000 | 0.000 |
| `aux_boost` (`xboost`), from VIN | 2.333 | 1.725 | 4.293 |
| `gate_limit` (`xlimit`), from VIN | 0.377 | 0.266 | 0.394 |
| Sum of the blocks | 36.820 | 30.033 | 68.218 |
| `gyre_ctrl` (`xctrl`), from the flow bench's power | 5.384 | 4.846 | 5.922 |
| Board capacitors, charge gained over the window, left out | -2.983 | -2.556 | 3.382 |
| Supply less load, as `steady` computes it (`iq_ua`) | 42.203 | 34.879 | 74.140 |
| Reference input current, into the `vref` pin | 3.169 | 2.892 | 3.536 |
| Regulator consumption, `iq_ua` plus the reference input | 45.372 | 37.770 | 77.677 |

The sum of the blocks and the controller's current add up to `iq_ua`. The controller's current is the flow bench's power at 1 MHz (9.691 uW at 1.8 V, tt_025C_1v80), scaled with the rail, as in `steady`. The charge that the two board capacitors gained over the window comes from the output ripple, because the window does not end at the phase of the dither at which it began, and `iq_ua` leaves it out as `steady` does.

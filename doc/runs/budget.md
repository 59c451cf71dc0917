Written by `make budget` on 2026-12-25 from `signoff sim benches/extra/budget.toml budget` at tt, ss_cold and ff_hot, aux_ldo and bias extracted and the other blocks schematic.

The table below gives the mean current of each block of GYRE at 3.4 mA from 45 to 60 us (`benches/extra/budget.sp`, the `steady` board and load), in uA. Each block is metered by 0 V sources in a copy of the top level that `scripts/budget.tcl` checks against `spice/gyre.spice`, and the auxiliary LDO and the power array are counted less the current that they deliver to VOUT.

| Block | tt | ss_cold | ff_hot |
|---|--:|--:|--:|
| `bias` (`xbias`), from VIN | 2.032 | 1.581 | 2.689 |
| `aux_ldo` (`xaux`), from VIN less its output to VOUT | 21.422 | 17.915 | 26.513 |
| `power_on_reset` (`xpor`), from VIN | 0.394 | 0.222 | 0.690 |
| `comparator` (`xcomp`), from VIN | 0.104 | 0.083 | 0.308 |
| `array_bias` (`xbias_array`), from VIN | 10.979 | 9.260 | 13.400 |
| `power_array` (`xarray`), from VIN less its output to VOUT | 0.046 | 0.046 | 0.036 |
| `release_clamp` (`xclamp`), from VIN | 2.001 | 1.535 | 3.488 |
| `release_clamp` (`xclamp`), from VOUT | 0.961 | 0.891 | 1.057 |
| `undershoot_clamp` (`xlift`), from VIN | 3.262 | 2.743 | 5.430 |
| `undershoot_clamp` (`xlift`), from VOUT | 0.000 | -0.000 | -0.000 |
| `output_discharge` (`xdischarge`), from VIN | 0.001 | 0.000 | 0.181 |
| `output_discharge` (`xdischarge`), from VOUT | 0.142 | 0.011 | 16.841 |
| Sum of the blocks | 41.344 | 34.286 | 70.634 |
| `gyre_ctrl` (`xctrl`), from the flow bench's power | 5.329 | 4.796 | 5.862 |
| Board capacitors, charge gained over the window, left out | 4.291 | -0.819 | -2.607 |
| Supply less load, as `steady` computes it (`iq_ua`) | 46.673 | 39.083 | 76.496 |
| Reference input current, into the `vref` pin | 3.507 | 3.206 | 3.908 |
| Regulator consumption, `iq_ua` plus the reference input | 50.181 | 42.288 | 80.404 |

The sum of the blocks and the controller's current add up to `iq_ua`. The controller's current is the flow bench's power at 1 MHz (9.593 uW at 1.8 V, tt_025C_1v80), scaled with the rail, as in `steady`. The charge that the two board capacitors gained over the window comes from the output ripple, because the window does not end at the phase of the dither at which it began, and `iq_ua` leaves it out as `steady` does.

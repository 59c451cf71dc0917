Written by `make crossings` on 2026-12-25, one nominal run a bench and corner, netlists as signoff/gyre.toml gives them except for aux_ldo_dc, which runs on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias current within 10% of its working-state value after power-up | at most 20 | 8.5419 | us | ss_passives_low | 8.5419 | 8.5419 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 3.5225 | us | ff_hot_1v62 | 3.5225 | 3.5225 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 2.7455 | us | ss_cold_1v98 | 2.7455 | 2.7455 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 2.2589 | us | ff_passives_high | 2.2589 | 2.2589 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 5.552 | us | ff_cold | 5.552 | 5.552 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 4.705 | us | ss_hot | 4.705 | 4.705 | met |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 92.591 | deg | ff_hot_1v62 units=63 | 92.591 | 92.824 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 94.481 | deg | ss_passives_low units=0 | 94.481 | 94.624 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 92.374 | deg | ff_cold units=63 | 92.374 | 92.477 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 92.311 | deg | ff_passives_high units=63 | 92.311 | 92.468 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 93.031 | deg | ss_cold_1v98 units=0 | 93.031 | 93.117 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 93.075 | deg | ss_hot units=63 | 93.075 | 93.237 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 68.482 | deg | ff_hot_1v62 iload=0.1m | 68.482 | 88.791 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 72.908 | deg | ff_passives_high iload=1m | 72.908 | 100.13 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 60.385 | deg | ss_passives_low iload=1m | 60.385 | 73.95 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 67.581 | deg | ff_cold iload=1m | 67.581 | 80.573 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 58.72 | deg | ss_cold_1v98 iload=1m | 58.72 | 73.938 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 71.722 | deg | ss_hot iload=1m | 71.722 | 81.774 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 0.98069 | V | ff_hot_1v62 | 0.98069 | 0.98069 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 1.4896 | us | ff_hot_1v62 | 1.4896 | 1.4896 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 0.98489 | V | ff_passives_high | 0.98489 | 0.98489 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 1.3488 | us | ff_passives_high | 1.3488 | 1.3488 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 1.0122 | V | ss_hot | 1.0122 | 1.0122 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 1.711 | us | ss_hot | 1.711 | 1.711 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 1.3016 | V | ff_cold | 1.3016 | 1.3016 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 2.0456 | us | ff_cold | 2.0456 | 2.0456 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 1.346 | V | ss_passives_low | 1.346 | 1.346 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 2.1424 | us | ss_passives_low | 2.1424 | 2.1424 | met on the schematic |
| VIN at which the power-on reset releases, 1 ms ramp | at least 0.9, at most 1.55 | 1.3556 | V | ss_cold_1v98 | 1.3556 | 1.3556 | met on the schematic |
| Power-on reset released after a 2 us ramp to the rail | at most 5 | 1.7797 | us | ss_cold_1v98 | 1.7797 | 1.7797 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 12.111 | mV | ff_passives_high | 12.111 | 12.111 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 38.78 | mV | ff_passives_high | 38.78 | 38.78 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 10.49 | mV | ff_hot_1v62 | 10.49 | 10.49 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 38.131 | mV | ff_hot_1v62 | 38.131 | 38.131 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 6.053 | mV | ss_hot | 6.053 | 6.053 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 37.744 | mV | ss_hot | 37.744 | 37.744 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 3.1017 | mV | ss_cold_1v98 | 3.1017 | 3.1017 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 32.287 | mV | ss_cold_1v98 | 32.287 | 32.287 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 2.4423 | mV | ss_passives_low | 2.4423 | 2.4423 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 28.045 | mV | ss_passives_low | 28.045 | 28.045 | met on the schematic |
| Output error at a 10 uA sleep load, 40 to 100 us after a sleep entry from 0.1 mA, with the level it settles at | at most 20 | 4.2742 | mV | ff_cold | 4.2742 | 4.2742 | met on the schematic |
| Undershoot for a wake from a 10 uA sleep to 3.4 mA with a 100 ns edge | at most 60 | 29.848 | mV | ff_cold | 29.848 | 29.848 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.3035 | us | ff_hot_1v62 | 4.3035 | 4.3035 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 30.054 | mV | ff_hot_1v62 | 30.054 | 30.054 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.6823 | us | ss_hot | 4.6823 | 4.6823 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 33.819 | mV | ss_hot | 33.819 | 33.819 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.2222 | us | ss_passives_low | 4.2222 | 4.2222 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 27.963 | mV | ss_passives_low | 27.963 | 27.963 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.3714 | us | ff_passives_high | 4.3714 | 4.3714 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 28.449 | mV | ff_passives_high | 28.449 | 28.449 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.2477 | us | ff_cold | 4.2477 | 4.2477 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 28.205 | mV | ff_cold | 28.205 | 28.205 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.3014 | us | ss_cold_1v98 | 4.3014 | 4.3014 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 32.478 | mV | ss_cold_1v98 | 32.478 | 32.478 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 55.653 | mV | ff_hot_1v62 | 55.653 | 55.653 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 51.145 | mV | ss_hot | 51.145 | 51.145 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 36.321 | mV | ss_passives_low | 36.321 | 36.321 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 58.782 | mV | ff_passives_high | 58.782 | 58.782 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 37.572 | mV | ff_cold | 37.572 | 37.572 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 36.233 | mV | ss_cold_1v98 | 36.233 | 36.233 | met on the schematic |

Figures printed by each run, as signoff sim printed them:

```
bias_start ss_passives_low: working_ua=15.794, ready_us=8.5419
bias_start ff_hot_1v62: working_ua=17.709, ready_us=3.5225
bias_start ss_cold_1v98: working_ua=11.368, ready_us=2.7455
bias_start ff_passives_high: working_ua=12.689, ready_us=2.2589
bias_start ff_cold: working_ua=14.019, ready_us=5.552
bias_start ss_hot: working_ua=13.594, ready_us=4.705
bias_loop ff_hot_1v62 units=0: unity_gain_mhz=1.0372, phase_margin_deg=92.824
bias_loop ff_hot_1v62 units=63: unity_gain_mhz=0.7352, phase_margin_deg=92.591
bias_loop ss_passives_low units=0: unity_gain_mhz=1.5396, phase_margin_deg=94.481
bias_loop ss_passives_low units=63: unity_gain_mhz=1.1135, phase_margin_deg=94.624
bias_loop ff_cold units=0: unity_gain_mhz=1.2075, phase_margin_deg=92.477
bias_loop ff_cold units=63: unity_gain_mhz=0.8474, phase_margin_deg=92.374
bias_loop ff_passives_high units=0: unity_gain_mhz=0.6923, phase_margin_deg=92.468
bias_loop ff_passives_high units=63: unity_gain_mhz=0.5224, phase_margin_deg=92.311
bias_loop ss_cold_1v98 units=0: unity_gain_mhz=1.0886, phase_margin_deg=93.031
bias_loop ss_cold_1v98 units=63: unity_gain_mhz=0.832, phase_margin_deg=93.117
bias_loop ss_hot units=0: unity_gain_mhz=0.8353, phase_margin_deg=93.237
bias_loop ss_hot units=63: unity_gain_mhz=0.6395, phase_margin_deg=93.075
loop_ac ff_hot_1v62 iload=0.1m: top=0, unity_gain_mhz=0.1313, phase_margin_deg=68.482
loop_ac ff_hot_1v62 iload=1m: top=1, unity_gain_mhz=0.9485, phase_margin_deg=71.915
loop_ac ff_hot_1v62 iload=3.4m: top=9, unity_gain_mhz=1.118, phase_margin_deg=72.62
loop_ac ff_hot_1v62 iload=10m: top=33, unity_gain_mhz=0.886, phase_margin_deg=88.791
loop_ac ff_passives_high iload=0.1m: top=0, unity_gain_mhz=0.1146, phase_margin_deg=74.283
loop_ac ff_passives_high iload=1m: top=2, unity_gain_mhz=0.6934, phase_margin_deg=72.908
loop_ac ff_passives_high iload=3.4m: top=14, unity_gain_mhz=0.5346, phase_margin_deg=83.847
loop_ac ff_passives_high iload=10m: top=45, unity_gain_mhz=0.5496, phase_margin_deg=100.13
loop_ac ss_passives_low iload=0.1m: top=0, unity_gain_mhz=0.203, phase_margin_deg=68.173
loop_ac ss_passives_low iload=1m: top=0, unity_gain_mhz=1.5493, phase_margin_deg=60.385
loop_ac ss_passives_low iload=3.4m: top=8, unity_gain_mhz=1.3838, phase_margin_deg=65.189
loop_ac ss_passives_low iload=10m: top=29, unity_gain_mhz=1.2663, phase_margin_deg=73.95
loop_ac ff_cold iload=0.1m: top=0, unity_gain_mhz=0.184, phase_margin_deg=68.474
loop_ac ff_cold iload=1m: top=1, unity_gain_mhz=1.0909, phase_margin_deg=67.581
loop_ac ff_cold iload=3.4m: top=9, unity_gain_mhz=1.1115, phase_margin_deg=71.087
loop_ac ff_cold iload=10m: top=31, unity_gain_mhz=1.1381, phase_margin_deg=80.573
aux_ldo_dc ff_hot_1v62: gate_step_mv=139.78, vout_step_mv=5.2203, dc_gain=26.776, iq_ota_ua=17.727, iq_sense_ua=6.8429, iq_casc_ua=1.2799, iq_tap_ua=3.3502, vsense_v=0.30613, vtap_v=0.29975, gate_v=1.1189, mirror_v=1.1064, tail_v=0.51754, error_mv_0p1ma=4.5903..7.6592, error_mv_0p6ma=-0.62899..1.8045, error_mv_0p9ma=-1.6674..0.65521, error_mv_3ma=-4.7885..-2.7164, itarget=0.00058456..0.00058896, itarget_ma=0.58456..0.58896
loop_ac ss_cold_1v98 iload=0.1m: top=0, unity_gain_mhz=0.197, phase_margin_deg=73.938
loop_ac ss_cold_1v98 iload=1m: top=1, unity_gain_mhz=1.2481, phase_margin_deg=58.72
loop_ac ss_cold_1v98 iload=3.4m: top=11, unity_gain_mhz=1.2566, phase_margin_deg=60.948
loop_ac ss_cold_1v98 iload=10m: top=39, unity_gain_mhz=1.1196, phase_margin_deg=71.614
loop_ac ss_hot iload=0.1m: top=0, unity_gain_mhz=0.1363, phase_margin_deg=72.428
loop_ac ss_hot iload=1m: top=2, unity_gain_mhz=0.6906, phase_margin_deg=71.722
loop_ac ss_hot iload=3.4m: top=12, unity_gain_mhz=0.8319, phase_margin_deg=72.069
loop_ac ss_hot iload=10m: top=41, unity_gain_mhz=0.8332, phase_margin_deg=81.774
aux_ldo_dc ff_passives_high: gate_step_mv=139.62, vout_step_mv=5.506, dc_gain=25.359, iq_ota_ua=12.698, iq_sense_ua=6.3989, iq_casc_ua=0.91463, iq_tap_ua=2.5094, vsense_v=0.38226, vtap_v=0.29981, gate_v=1.5475, mirror_v=1.4926, tail_v=0.5362, error_mv_0p1ma=3.554..6.456, error_mv_0p6ma=-1.3475..0.95273, error_mv_0p9ma=-2.3206..-0.11741, error_mv_3ma=-5.2538..-3.2674, itarget=0.0004393..0.00044252, itarget_ma=0.4393..0.44252
aux_ldo_loop ff_hot_1v62: crossover=1.3784e+05..1.0913e+06, phase_deg=-111.6..-106.81, gain_10hz_db=41.731..44.367, gain_1mhz_db=-18.556..0.83485, crossover_mhz=0.13784..1.0913, phase_margin_deg=68.396..73.193
aux_ldo_dc ff_cold: gate_step_mv=99.965, vout_step_mv=2.1481, dc_gain=46.536, iq_ota_ua=14.031, iq_sense_ua=6.4622, iq_casc_ua=0.99904, iq_tap_ua=3.5356, vsense_v=0.27392, vtap_v=0.29973, gate_v=0.83986, mirror_v=0.82658, tail_v=0.47311, error_mv_0p1ma=1.3681..2.7294, error_mv_0p6ma=-0.77884..0.63728, error_mv_0p9ma=-1.2837..0.16404, error_mv_3ma=-3.0514..-1.4146, itarget=0.0006739..0.00067807, itarget_ma=0.6739..0.67807
aux_ldo_dc ss_hot: gate_step_mv=136.53, vout_step_mv=3.2639, dc_gain=41.83, iq_ota_ua=13.602, iq_sense_ua=6.0508, iq_casc_ua=0.97319, iq_tap_ua=2.5906, vsense_v=0.35012, vtap_v=0.29981, gate_v=0.96345, mirror_v=1.0006, tail_v=0.5014, error_mv_0p1ma=1.6339..2.4039, error_mv_0p6ma=-1.6282..-0.79206, error_mv_0p9ma=-2.3445..-1.4717, error_mv_3ma=-4.6679..-3.572, itarget=0.00050555..0.0005069, itarget_ma=0.50555..0.5069
aux_ldo_loop ff_passives_high: crossover=1.2675e+05..1.0471e+06, phase_deg=-115.8..-105.13, gain_10hz_db=41.35..44.364, gain_1mhz_db=-18.955..0.46369, crossover_mhz=0.12675..1.0471, phase_margin_deg=64.202..74.869
power_unit_dc ff_hot_1v62: vin_v=1.62..1.98, vgon_v=0.88291..1.2744, vrep_v=1.1953..1.1966, replica_ua=5.6526..5.6588, unit_ma=0.28136..0.28212, ratio=49.776..49.855, vsd=0.42..0.78, vdsat=0.15033..0.1526, margin_v=0.2674..0.62967, leak_na=5.8039..11.011, lift_ma=0.28136..0.28212, lift_leak_na=5.8039..11.012, bias_ua=8.1929..8.3162, hold_na=0.0040182..2.0457
aux_ldo_dc ss_passives_low: gate_step_mv=97.931, vout_step_mv=1.7648, dc_gain=55.492, iq_ota_ua=15.807, iq_sense_ua=6.0334, iq_casc_ua=1.1083, iq_tap_ua=3.65, vsense_v=0.24772, vtap_v=0.29973, gate_v=0.7159, mirror_v=0.72584, tail_v=0.44035, error_mv_0p1ma=0.48478..0.82737, error_mv_0p6ma=-1.2768..-0.71077, error_mv_0p9ma=-1.7096..-1.0542, error_mv_3ma=-3.3933..-2.1821, itarget=0.00074132..0.00074227, itarget_ma=0.74132..0.74227
aux_ldo_dc ss_cold_1v98: gate_step_mv=98.486, vout_step_mv=1.47, dc_gain=66.996, iq_ota_ua=11.373, iq_sense_ua=5.8325, iq_casc_ua=0.79298, iq_tap_ua=2.7341, vsense_v=0.31977, vtap_v=0.29979, gate_v=1.1085, mirror_v=1.1047, tail_v=0.45565, error_mv_0p1ma=0.3124..0.70004, error_mv_0p6ma=-1.3822..-0.7659, error_mv_0p9ma=-1.8015..-1.0941, error_mv_3ma=-3.4611..-2.1755, itarget=0.00055802..0.00055854, itarget_ma=0.55802..0.55854
power_unit_dc ff_passives_high: vin_v=1.62..1.98, vgon_v=0.91064..1.3018, vrep_v=1.1954..1.1967, replica_ua=4.2352..4.2397, unit_ma=0.21079..0.21135, ratio=49.771..49.851, vsd=0.42..0.78, vdsat=0.1348..0.13674, margin_v=0.28326..0.6452, leak_na=5.8039..11.011, lift_ma=0.21079..0.21135, lift_leak_na=5.8039..11.012, bias_ua=5.9799..6.0678, hold_na=0.0040182..2.0457
array_bias_loop ff_hot_1v62: units_on=0..63, vgon_v=0.8829..0.8829, vrep_v=1.1953..1.1953, dc_gain_db=43.753..43.755, ugf_hz=8.7833e+05..1.2983e+06, phase_ugf=-102.42..-98.272, pm=77.583..81.728
aux_ldo_loop ff_cold: crossover=2.0442e+05..1.4694e+06, phase_deg=-118.34..-110.18, gain_10hz_db=47.337..47.489, gain_1mhz_db=-14.732..3.8335, crossover_mhz=0.20442..1.4694, phase_margin_deg=61.658..69.823
aux_ldo_loop ss_hot: crossover=1.5243e+05..1.1704e+06, phase_deg=-118.5..-106.49, gain_10hz_db=52.411..53.407, gain_1mhz_db=-17.243..1.5991, crossover_mhz=0.15243..1.1704, phase_margin_deg=61.498..73.514
array_bias_loop ff_passives_high: units_on=0..63, vgon_v=1.3018..1.3018, vrep_v=1.1967..1.1967, dc_gain_db=44.888..44.891, ugf_hz=6.1643e+05..8.4727e+05, phase_ugf=-100.98..-97.861, pm=79.02..82.139
power_unit_dc ff_cold: vin_v=1.62..1.98, vgon_v=0.67088..1.0619, vrep_v=1.1963..1.1977, replica_ua=5.9676..5.9742, unit_ma=0.29713..0.29797, ratio=49.79..49.876, vsd=0.42..0.78, vdsat=0.12423..0.12647, margin_v=0.29353..0.65577, leak_na=0.021259..0.039694, lift_ma=0.29713..0.29797, lift_leak_na=0.021259..0.039694, bias_ua=7.9788..8.0986, hold_na=4.0404e-06..0.070463
power_unit_dc ss_hot: vin_v=1.62..1.98, vgon_v=0.79794..1.1748, vrep_v=1.1956..1.1963, replica_ua=4.5299..4.5326, unit_ma=0.22595..0.22624, ratio=49.88..49.915, vsd=0.42..0.78, vdsat=0.14237..0.14607, margin_v=0.27393..0.63763, leak_na=0.33374..0.46651, lift_ma=0.22595..0.22624, lift_leak_na=0.33375..0.46651, bias_ua=6.4805..6.5731, hold_na=0.00083969..1.2
aux_ldo_loop ss_passives_low: crossover=2.2599e+05..1.6037e+06, phase_deg=-119.81..-110.41, gain_10hz_db=54.988..55.451, gain_1mhz_db=-13.741..4.6975, crossover_mhz=0.22599..1.6037, phase_margin_deg=60.194..69.594
aux_ldo_loop ss_cold_1v98: crossover=2.2216e+05..1.5599e+06, phase_deg=-126.82..-105.41, gain_10hz_db=57.098..58.074, gain_1mhz_db=-13.833..4.7688, crossover_mhz=0.22216..1.5599, phase_margin_deg=53.181..74.585
comparator_decide ff_hot_1v62: unit=44736, tap=0.29975, level_1=0.0010004, level_2=-0.00099947, level_3=0.01, level_4=-0.0099993, more_1=1.62, more_2=5.6225e-05, more_3=1.62, more_4=5.6218e-05, hold_1=1.62, hold_2=5.6228e-05, hold_3=1.62, hold_4=5.6228e-05, t_decide_1=2.5842e-09, t_decide_2=2.5136e-09, t_decide_3=2.1885e-09, t_decide_4=2.1185e-09, kick_sense_max=0.015083, kick_sense_min=-0.013911, kick_tap_max=0.014671, kick_tap_min=-0.013579, kick_diff_max=0.0034919, kick_diff_min=-0.0032601, kick_edge_1=-8.9481e-06, kick_edge_2=3.0497e-05, kick_edge_3=-0.00018588, kick_edge_4=0.00020856, residue_sense=-2.9776e-07, residue_tap=-3.0702e-07 and 16 more
release_clamp_dc ff_hot_1v62: t_trip=8.6487e-05, t_release=0.00024629, trip_v=0.066486, release_v=0.053706, i_vin=-2.6143e-06, i_vout=-1.0552e-06, i_vref=-8.7225e-20, hold_idle=3.7296e-05, trip_mv=66.486, release_mv=53.706, hysteresis_mv=12.779, vin_ua=2.6143, vout_ua=1.0552, total_ua=3.6695, vref_na=8.7225e-11
comparator_decide ff_passives_high: unit=59738, tap=0.29981, level_1=0.00098808, level_2=-0.00099781, level_3=0.0099881, level_4=-0.0099783, more_1=1.98, more_2=9.4938e-05, more_3=1.98, more_4=9.498e-05, hold_1=1.98, hold_2=9.503e-05, hold_3=1.98, hold_4=9.5018e-05, t_decide_1=1.4391e-09, t_decide_2=1.4365e-09, t_decide_3=1.2738e-09, t_decide_4=1.2606e-09, kick_sense_max=0.02149, kick_sense_min=-0.020488, kick_tap_max=0.021084, kick_tap_min=-0.020128, kick_diff_max=0.0033796, kick_diff_min=-0.0032283, kick_edge_1=-1.0618e-05, kick_edge_2=2.5848e-05, kick_edge_3=-0.00017181, kick_edge_4=0.00018959, residue_sense=-1.0215e-05, residue_tap=-1.1385e-05 and 16 more
power_unit_dc ss_passives_low: vin_v=1.62..1.98, vgon_v=0.56771..0.94392, vrep_v=1.1948..1.1973, replica_ua=6.3731..6.3864, unit_ma=0.31765..0.31887, ratio=49.842..49.929, vsd=0.42..0.78, vdsat=0.13377..0.13769, margin_v=0.28231..0.64623, leak_na=0.021004..0.039006, lift_ma=0.31765..0.31887, lift_leak_na=0.021004..0.039006, bias_ua=8.6389..8.781, hold_na=2.597e-06..0.10354
array_bias_loop ss_hot: units_on=0..63, vgon_v=0.79794..0.79794, vrep_v=1.1957..1.1957, dc_gain_db=48.873..48.876, ugf_hz=7.9837e+05..1.0873e+06, phase_ugf=-106.07..-101.79, pm=73.928..78.211
power_unit_dc ss_cold_1v98: vin_v=1.62..1.98, vgon_v=0.59067..0.96655, vrep_v=1.1956..1.1973, replica_ua=4.7782..4.7849, unit_ma=0.23824..0.23889, ratio=49.86..49.925, vsd=0.42..0.78, vdsat=0.11871..0.12221, margin_v=0.29779..0.66129, leak_na=0.021004..0.039006, lift_ma=0.23824..0.23889, lift_leak_na=0.021004..0.039006, bias_ua=6.3201..6.4164, hold_na=2.597e-06..0.10354
release_clamp_dc ff_passives_high: t_trip=8.9702e-05, t_release=0.00024327, trip_v=0.069698, release_v=0.056728, i_vin=-2.7825e-06, i_vout=-7.9011e-07, i_vref=-5.6696e-19, hold_idle=6.6578e-05, trip_mv=69.698, release_mv=56.728, hysteresis_mv=12.97, vin_ua=2.7825, vout_ua=0.79011, total_ua=3.5726, vref_na=5.6696e-10
array_bias_loop ff_cold: units_on=0..63, vgon_v=0.67088..0.67088, vrep_v=1.1963..1.1963, dc_gain_db=44.986..44.988, ugf_hz=1.0197e+06..1.5249e+06, phase_ugf=-103.56..-98.992, pm=76.442..81.008
comparator_decide ss_hot: unit=57863, tap=0.29981, level_1=0.00099043, level_2=-0.0009982, level_3=0.0099904, level_4=-0.0099825, more_1=1.62, more_2=2.8379e-06, more_3=1.62, more_4=2.8754e-06, hold_1=1.62, hold_2=2.8384e-06, hold_3=1.62, hold_4=2.843e-06, t_decide_1=3.6885e-09, t_decide_2=3.6205e-09, t_decide_3=3.0805e-09, t_decide_4=2.9619e-09, kick_sense_max=0.011628, kick_sense_min=-0.010547, kick_tap_max=0.011277, kick_tap_min=-0.010272, kick_diff_max=0.002535, kick_diff_min=-0.0023433, kick_edge_1=-9.7449e-06, kick_edge_2=1.1646e-05, kick_edge_3=-0.00010381, kick_edge_4=0.00010733, residue_sense=-1.6939e-05, residue_tap=-1.7511e-05 and 16 more
array_bias_loop ss_passives_low: units_on=0..63, vgon_v=0.5677..0.56771, vrep_v=1.1948..1.1948, dc_gain_db=39.118..39.118, ugf_hz=1.4666e+06..2.1348e+06, phase_ugf=-112.67..-105.63, pm=67.333..74.37
array_bias_loop ss_cold_1v98: units_on=0..63, vgon_v=0.96655..0.96655, vrep_v=1.1973..1.1973, dc_gain_db=52.875..52.878, ugf_hz=1.081e+06..1.4749e+06, phase_ugf=-111.18..-105.66, pm=68.822..74.337
comparator_decide ff_cold: unit=42388, tap=0.29973, level_1=0.0010004, level_2=-0.00099959, level_3=0.01, level_4=-0.0099995, more_1=1.62, more_2=2.0046e-07, more_3=1.62, more_4=2.0325e-07, hold_1=1.62, hold_2=1.6873e-07, hold_3=1.62, hold_4=1.6883e-07, t_decide_1=3.8022e-09, t_decide_2=3.7149e-09, t_decide_3=3.0073e-09, t_decide_4=2.9142e-09, kick_sense_max=0.010755, kick_sense_min=-0.0095002, kick_tap_max=0.010505, kick_tap_min=-0.0092332, kick_diff_max=0.0030022, kick_diff_min=-0.0027915, kick_edge_1=-1.3681e-05, kick_edge_2=1.7624e-05, kick_edge_3=-0.0001535, kick_edge_4=0.00015948, residue_sense=-8.4158e-06, residue_tap=-8.3733e-06 and 16 more
release_clamp_dc ss_hot: t_trip=8.1955e-05, t_release=0.00025092, trip_v=0.061953, release_v=0.049077, i_vin=-2.0085e-06, i_vout=-8.452e-07, i_vref=-7.6758e-19, hold_idle=5.9339e-07, trip_mv=61.953, release_mv=49.077, hysteresis_mv=12.876, vin_ua=2.0085, vout_ua=0.8452, total_ua=2.8537, vref_na=7.6758e-10
release_clamp_dc ff_cold: t_trip=8.2102e-05, t_release=0.0002502, trip_v=0.062097, release_v=0.049799, i_vin=-2.0156e-06, i_vout=-1.114e-06, i_vref=8.6108e-19, hold_idle=8.4032e-08, trip_mv=62.097, release_mv=49.799, hysteresis_mv=12.298, vin_ua=2.0156, vout_ua=1.114, total_ua=3.1296, vref_na=-8.6108e-10
comparator_decide ss_passives_low: unit=41058, tap=0.29973, level_1=0.00099979, level_2=-0.0010002, level_3=0.0099998, level_4=-0.01, more_1=1.62, more_2=6.2083e-08, more_3=1.62, more_4=5.8019e-08, hold_1=1.62, hold_2=6.6753e-09, hold_3=1.62, hold_4=1.4262e-08, t_decide_1=5.6245e-09, t_decide_2=5.5209e-09, t_decide_3=4.2231e-09, t_decide_4=3.9298e-09, kick_sense_max=0.0097472, kick_sense_min=-0.0086667, kick_tap_max=0.0096332, kick_tap_min=-0.0084113, kick_diff_max=0.0027554, kick_diff_min=-0.0026074, kick_edge_1=2.7965e-07, kick_edge_2=-2.8463e-07, kick_edge_3=2.8167e-06, kick_edge_4=-2.8444e-06, residue_sense=-8.5727e-06, residue_tap=-8.5272e-06 and 16 more
comparator_decide ss_cold_1v98: unit=54825, tap=0.29979, level_1=0.00099377, level_2=-0.00099854, level_3=0.0099938, level_4=-0.0099879, more_1=1.98, more_2=5.7568e-08, more_3=1.98, more_4=1.1339e-08, hold_1=1.98, hold_2=1.5199e-08, hold_3=1.98, hold_4=1.5289e-08, t_decide_1=1.9345e-09, t_decide_2=1.9312e-09, t_decide_3=1.727e-09, t_decide_4=1.7098e-09, kick_sense_max=0.017404, kick_sense_min=-0.016159, kick_tap_max=0.016987, kick_tap_min=-0.015853, kick_diff_max=0.0029923, kick_diff_min=-0.0027984, kick_edge_1=-1.451e-05, kick_edge_2=1.9734e-05, kick_edge_3=-0.00016737, kick_edge_4=0.00017331, residue_sense=-1.7091e-05, residue_tap=-1.761e-05 and 16 more
release_clamp_dc ss_passives_low: t_trip=7.8702e-05, t_release=0.0002524, trip_v=0.058698, release_v=0.047599, i_vin=-2e-06, i_vout=-1.1917e-06, i_vref=8.6108e-19, hold_idle=9.521e-10, trip_mv=58.698, release_mv=47.599, hysteresis_mv=11.099, vin_ua=2, vout_ua=1.1917, total_ua=3.1917, vref_na=-8.6108e-10
release_clamp_dc ss_cold_1v98: t_trip=8.255e-05, t_release=0.00024893, trip_v=0.062549, release_v=0.051065, i_vin=-2.0001e-06, i_vout=-8.9226e-07, i_vref=4.3368e-19, hold_idle=2.0677e-09, trip_mv=62.549, release_mv=51.065, hysteresis_mv=11.483, vin_ua=2.0001, vout_ua=0.89226, total_ua=2.8923, vref_na=-4.3368e-10
undershoot_clamp_dc ff_hot_1v62: t_trip=5.3776e-05, t_release=0.00024945, trip_v=-0.016823, release_v=-0.0052805, t_cross=0.00040005, t_lift=0.00040008, i_vin=-3.9251e-06, i_vout=2.2204e-16, i_vref=-1.8663e-07, trip_mv=-16.823, release_mv=-5.2805, hysteresis_mv=11.543, delay_ns=30.7, vin_ua=3.9251, vout_ua=-2.2204e-10, total_ua=3.9251, vref_ua=0.18663
undershoot_clamp_dc ff_passives_high: t_trip=5.998e-05, t_release=0.00024335, trip_v=-0.019947, release_v=-0.0083288, t_cross=0.00040006, t_lift=0.0004001, i_vin=-3.4925e-06, i_vout=4.4412e-21, i_vref=-1.3972e-07, trip_mv=-19.947, release_mv=-8.3288, hysteresis_mv=11.619, delay_ns=40.4, vin_ua=3.4925, vout_ua=-4.4412e-15, total_ua=3.4925, vref_ua=0.13972
output_discharge_dc ff_hot_1v62: sink_ua=341.69, ron_ohm=292.67, off_pa=8.2006e+06
output_discharge_dc ff_passives_high: sink_ua=421.09, ron_ohm=237.48, off_pa=1.6861e+07
output_discharge_leak ff_hot_1v62: sink_ua=8.2006, pass_leak_ua=1.0027
output_discharge_leak ff_passives_high: sink_ua=16.861, pass_leak_ua=2.7113
por_start ff_hot_1v62: release_t=0.00060537, release_v=0.98069, rearm_t=0.0020148, rearm_v=0.29999, iq=-3.3978e-07, ready_t=1.4896e-06, ready_us=1.4896, iq_ua=0.33978
por_start ff_passives_high: release_t=0.00049743, release_v=0.98489, rearm_t=0.0020485, rearm_v=0.29998, iq=-6.9122e-07, ready_t=1.3488e-06, ready_us=1.3488, iq_ua=0.69122
undershoot_clamp_dc ss_hot: t_trip=5.0809e-05, t_release=0.00025253, trip_v=-0.015357, release_v=-0.0037335, t_cross=0.00040005, t_lift=0.00040008, i_vin=-2.0758e-06, i_vout=2.7544e-16, i_vref=-1.4947e-07, trip_mv=-15.357, release_mv=-3.7335, hysteresis_mv=11.623, delay_ns=39.5, vin_ua=2.0758, vout_ua=-2.7544e-10, total_ua=2.0758, vref_ua=0.14947
undershoot_clamp_dc ff_cold: t_trip=4.9269e-05, t_release=0.00025371, trip_v=-0.014575, release_v=-0.003143, t_cross=0.00040004, t_lift=0.00040007, i_vin=-2.5019e-06, i_vout=-2.2204e-16, i_vref=-1.9705e-07, trip_mv=-14.575, release_mv=-3.143, hysteresis_mv=11.432, delay_ns=29.3, vin_ua=2.5019, vout_ua=2.2204e-10, total_ua=2.5019, vref_ua=0.19705
output_discharge_dc ss_hot: sink_ua=308.04, ron_ohm=324.63, off_pa=1.9525e+05
output_discharge_dc ff_cold: sink_ua=501.49, ron_ohm=199.4, off_pa=22878
output_discharge_leak ss_hot: sink_ua=0.19525, pass_leak_ua=0.017513
output_discharge_leak ff_cold: sink_ua=0.022878, pass_leak_ua=0.00017903
por_start ss_hot: release_t=0.00062482, release_v=1.0122, rearm_t=0.0020149, rearm_v=0.29993, iq=-2.1344e-07, ready_t=1.711e-06, ready_us=1.711, iq_ua=0.21344
por_start ff_cold: release_t=0.00080349, release_v=1.3016, rearm_t=0.0020163, rearm_v=0.29754, iq=-3.7994e-07, ready_t=2.0456e-06, ready_us=2.0456, iq_ua=0.37994
undershoot_clamp_dc ss_passives_low: t_trip=4.6121e-05, t_release=0.00025598, trip_v=-0.012997, release_v=-0.0020021, t_cross=0.00040004, t_lift=0.00040007, i_vin=-2.4763e-06, i_vout=0, i_vref=-2.108e-07, trip_mv=-12.997, release_mv=-2.0021, hysteresis_mv=10.995, delay_ns=31.2, vin_ua=2.4763, vout_ua=-0, total_ua=2.4763, vref_ua=0.2108
output_discharge_dc ss_passives_low: sink_ua=462, ron_ohm=216.45, off_pa=396.76
undershoot_clamp_dc ss_cold_1v98: t_trip=5.2069e-05, t_release=0.00024998, trip_v=-0.015987, release_v=-0.0050141, t_cross=0.00040005, t_lift=0.00040009, i_vin=-1.895e-06, i_vout=4.4412e-21, i_vref=-1.5782e-07, trip_mv=-15.987, release_mv=-5.0141, hysteresis_mv=10.973, delay_ns=39.2, vin_ua=1.895, vout_ua=-4.4412e-15, total_ua=1.895, vref_ua=0.15782
output_discharge_leak ss_passives_low: sink_ua=0.00039676, pass_leak_ua=8.1091e-07
output_discharge_dc ss_cold_1v98: sink_ua=560.39, ron_ohm=178.45, off_pa=704.11
por_start ss_passives_low: release_t=0.00083085, release_v=1.346, rearm_t=0.002028, rearm_v=0.27867, iq=-2.2259e-07, ready_t=2.1424e-06, ready_us=2.1424, iq_ua=0.22259
output_discharge_leak ss_cold_1v98: sink_ua=0.00070411, pass_leak_ua=1.89e-06
por_start ss_cold_1v98: release_t=0.00068464, release_v=1.3556, rearm_t=0.0020611, rearm_v=0.27495, iq=-4.3345e-07, ready_t=1.7797e-06, ready_us=1.7797, iq_ua=0.43345
output_sink_dc ff_passives_high: t_trip=7.4088e-05, t_stop=0.00020661, trip_v=0.026969, stop_v=0.02662, t_stop_fast=0.00040316, fast_v=0.013502, i_sink=-0.00029483, i_vin=-1.2881e-06, i_vout=-1.7431e-10, i_vref=-1.1614e-18, trip_mv=26.969, stop_mv=26.62, fast_stop_mv=13.502, sink_ma=-0.29483, vin_ua=1.2881, vout_ua=-0.00017431, vref_ua=1.1614e-12
output_sink_dc ff_hot_1v62: t_trip=7.0575e-05, t_stop=0.00020981, trip_v=0.02524, stop_v=0.025048, t_stop_fast=0.00040311, fast_v=0.015668, i_sink=-0.00027096, i_vin=-1.3041e-06, i_vout=-1.7411e-10, i_vref=-6.1462e-19, trip_mv=25.24, stop_mv=25.048, fast_stop_mv=15.668, sink_ma=-0.27096, vin_ua=1.3041, vout_ua=-0.00017411, vref_ua=6.1462e-13
output_sink_dc ss_hot: t_trip=6.9355e-05, t_stop=0.0002115, trip_v=0.024652, stop_v=0.024219, t_stop_fast=0.00040316, fast_v=0.01363, i_sink=-0.00019308, i_vin=-3.7761e-07, i_vout=-2.2282e-11, i_vref=3.4303e-18, trip_mv=24.652, stop_mv=24.219, fast_stop_mv=13.63, sink_ma=-0.19308, vin_ua=0.37761, vout_ua=-2.2282e-05, vref_ua=-3.4303e-12
output_sink_dc ff_cold: t_trip=5.5873e-05, t_stop=0.00022438, trip_v=0.017897, stop_v=0.017768, t_stop_fast=0.00040327, fast_v=0.0091382, i_sink=-0.00028222, i_vin=-4.4286e-07, i_vout=-1.4366e-12, i_vref=7.4031e-19, trip_mv=17.897, stop_mv=17.768, fast_stop_mv=9.1382, sink_ma=-0.28222, vin_ua=0.44286, vout_ua=-1.4366e-06, vref_ua=-7.4031e-13
output_sink_dc ss_passives_low: t_trip=5.4816e-05, t_stop=0.00022556, trip_v=0.017382, stop_v=0.017187, t_stop_fast=0.00040328, fast_v=0.0088987, i_sink=-0.00024625, i_vin=-4.3221e-07, i_vout=-1.2113e-12, i_vref=-1.1351e-18, trip_mv=17.382, stop_mv=17.187, fast_stop_mv=8.8987, sink_ma=-0.24625, vin_ua=0.43221, vout_ua=-1.2113e-06, vref_ua=1.1351e-12
output_sink_dc ss_cold_1v98: t_trip=5.7469e-05, t_stop=0.00022312, trip_v=0.018683, stop_v=0.018375, t_stop_fast=0.00040333, fast_v=0.0067461, i_sink=-0.00028365, i_vin=-3.2924e-07, i_vout=-1.2114e-12, i_vref=1.5519e-18, trip_mv=18.683, stop_mv=18.375, fast_stop_mv=6.7461, sink_ma=-0.28365, vin_ua=0.32924, vout_ua=-1.2114e-06, vref_ua=-1.5519e-12
wake ff_passives_high: before_wake=1.2121, wake_min=1.1733, wake_max=1.2123, aux_peak=0.0099067, lift_high=2.5614e-06, undershoot_mv=38.78, wake_peak_mv=12.287, aux_peak_ma=9.9067, lift_us=1.2937, sleep_final_v=1.2121, sleep_tau_us=0, sleep_error_mv=12.111, outside_us=0, last_entry_us=0
wake ff_hot_1v62: before_wake=1.2104, wake_min=1.1723, wake_max=1.2104, aux_peak=0.0062233, lift_high=2.1645e-06, undershoot_mv=38.131, wake_peak_mv=10.415, aux_peak_ma=6.2233, lift_us=1.3361, sleep_final_v=1.2104, sleep_tau_us=7.629, sleep_error_mv=10.49, outside_us=0, last_entry_us=0
wake ss_hot: before_wake=1.2057, wake_min=1.1679, wake_max=1.2098, aux_peak=0.007761, lift_high=2.1847e-06, undershoot_mv=37.744, wake_peak_mv=9.754, aux_peak_ma=7.761, lift_us=1.3486, sleep_final_v=1.2057, sleep_tau_us=0, sleep_error_mv=6.053, outside_us=0, last_entry_us=0
wake ss_cold_1v98: before_wake=1.2027, wake_min=1.1704, wake_max=1.2042, aux_peak=0.010385, lift_high=2.6819e-06, undershoot_mv=32.287, wake_peak_mv=4.213, aux_peak_ma=10.385, lift_us=1.3545, sleep_final_v=1.2027, sleep_tau_us=0, sleep_error_mv=3.1017, outside_us=0, last_entry_us=0
wake ss_passives_low: before_wake=1.2024, wake_min=1.1744, wake_max=1.2039, aux_peak=0.0071734, lift_high=2.2242e-06, undershoot_mv=28.045, wake_peak_mv=3.897, aux_peak_ma=7.1734, lift_us=1.3729, sleep_final_v=1.2024, sleep_tau_us=5.954, sleep_error_mv=2.4423, outside_us=0, last_entry_us=0
wake ff_cold: before_wake=1.2041, wake_min=1.1742, wake_max=1.2053, aux_peak=0.0075849, lift_high=2.2102e-06, undershoot_mv=29.848, wake_peak_mv=5.293, aux_peak_ma=7.5849, lift_us=1.3643, sleep_final_v=1.2041, sleep_tau_us=0, sleep_error_mv=4.2742, outside_us=0, last_entry_us=0
entry ff_hot_1v62: entry_max=1.27, gap_min=1.1725, short_max=1.27, short_min=1.1699, lift_high=2.131e-06, entry_peak_mv=70.031, gap_wake_mv=27.493, short_start_mv=70.031, short_wake_mv=30.054, lift_us=1.3154, outside_us=4.3035, last_entry_us=4.4797
entry ss_hot: entry_max=1.268, gap_min=1.1669, short_max=1.268, short_min=1.1662, lift_high=2.071e-06, entry_peak_mv=67.98, gap_wake_mv=33.066, short_start_mv=67.98, short_wake_mv=33.819, lift_us=1.2784, outside_us=4.6823, last_entry_us=4.8734
entry ss_passives_low: entry_max=1.2631, gap_min=1.1749, short_max=1.2626, short_min=1.172, lift_high=2.158e-06, entry_peak_mv=63.101, gap_wake_mv=25.138, short_start_mv=62.565, short_wake_mv=27.963, lift_us=1.3321, outside_us=4.2222, last_entry_us=4.3898
entry ff_passives_high: entry_max=1.2764, gap_min=1.1733, short_max=1.2769, short_min=1.1716, lift_high=2.548e-06, entry_peak_mv=76.386, gap_wake_mv=26.659, short_start_mv=76.861, short_wake_mv=28.449, lift_us=1.2869, outside_us=4.3714, last_entry_us=4.5499
entry ff_cold: entry_max=1.2666, gap_min=1.1746, short_max=1.2666, short_min=1.1718, lift_high=2.1607e-06, entry_peak_mv=66.638, gap_wake_mv=25.382, short_start_mv=66.638, short_wake_mv=28.205, lift_us=1.3338, outside_us=4.2477, last_entry_us=4.4096
entry ss_cold_1v98: entry_max=1.2688, gap_min=1.1705, short_max=1.2693, short_min=1.1675, lift_high=2.6023e-06, entry_peak_mv=68.815, gap_wake_mv=29.451, short_start_mv=69.348, short_wake_mv=32.478, lift_us=1.3143, outside_us=4.3014, last_entry_us=4.4831
full_wake ff_hot_1v62: before_wake=1.2104, wake_min=1.1548, wake_max=1.2104, lift_high=2.2723e-06, fall_mv=55.653, sleep_level_mv=10.421, wake_peak_mv=10.41, lift_us=1.4027
full_wake ss_hot: before_wake=1.2058, wake_min=1.1547, wake_max=1.2059, lift_high=2.275e-06, fall_mv=51.145, sleep_level_mv=5.825, wake_peak_mv=5.892, lift_us=1.4043
full_wake ss_passives_low: before_wake=1.2023, wake_min=1.166, wake_max=1.2024, lift_high=2.2977e-06, fall_mv=36.321, sleep_level_mv=2.299, wake_peak_mv=2.353, lift_us=1.4183
full_wake ff_passives_high: before_wake=1.2121, wake_min=1.1533, wake_max=1.2121, lift_high=2.752e-06, fall_mv=58.782, sleep_level_mv=12.089, wake_peak_mv=12.081, lift_us=1.3899
full_wake ff_cold: before_wake=1.204, wake_min=1.1665, wake_max=1.204, lift_high=2.292e-06, fall_mv=37.572, sleep_level_mv=4.026, wake_peak_mv=4.007, lift_us=1.4148
full_wake ss_cold_1v98: before_wake=1.2028, wake_min=1.1666, wake_max=1.2028, lift_high=2.7853e-06, fall_mv=36.233, sleep_level_mv=2.834, wake_peak_mv=2.768, lift_us=1.4067
```

Written by `make crossings` on 2026-12-25, one nominal run a bench and corner, netlists as signoff/gyre.toml gives them except for aux_ldo_dc, which runs on the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bias current within 10% of its working-state value after power-up | at most 20 | 2.4204 | us | ff_passives_high | 2.4204 | 2.4204 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 4.6037 | us | ss_hot | 4.6037 | 4.6037 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 11.252 | us | ss_passives_low | 11.252 | 11.252 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 2.6884 | us | ss_cold_1v98 | 2.6884 | 2.6884 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 3.4437 | us | ff_hot_1v62 | 3.4437 | 3.4437 | met |
| Bias current within 10% of its working-state value after power-up | at most 20 | 7.1938 | us | ff_cold | 7.1938 | 7.1938 | met |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 90.847 | deg | ff_passives_high units=0 | 90.847 | 90.924 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 91.085 | deg | ff_hot_1v62 units=0 | 91.085 | 91.138 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 90.684 | deg | ss_hot units=0 | 90.684 | 90.727 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 90.567 | deg | ss_cold_1v98 units=0 | 90.567 | 90.611 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 90.977 | deg | ss_passives_low units=0 | 90.977 | 91.027 | met on the schematic |
| Array on-level loop phase margin, with no unit and every unit on | at least 45 | 90.819 | deg | ff_cold units=0 | 90.819 | 90.882 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 72.926 | deg | ff_passives_high iload=1m | 72.926 | 100.39 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 69.242 | deg | ff_hot_1v62 iload=0.1m | 69.242 | 90.051 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 70.467 | deg | ss_hot iload=3.4m | 70.467 | 88.474 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 57.091 | deg | ss_cold_1v98 iload=1m | 57.091 | 74.962 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 66.446 | deg | ff_cold iload=1m | 66.446 | 77.589 | met on the schematic |
| Auxiliary loop phase margin from 0.1 to 10 mA | at least 45 | 59.109 | deg | ss_passives_low iload=1m | 59.109 | 71.691 | met on the schematic |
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

Figures printed by each run, as signoff sim printed them:

```
bias_start ff_passives_high: working_ua=12.689, ready_us=2.4204
bias_start ss_hot: working_ua=13.594, ready_us=4.6037
bias_start ss_passives_low: working_ua=15.793, ready_us=11.252
bias_start ss_cold_1v98: working_ua=11.368, ready_us=2.6884
bias_start ff_hot_1v62: working_ua=17.709, ready_us=3.4437
bias_start ff_cold: working_ua=14.019, ready_us=7.1938
bias_loop ff_passives_high units=0: unity_gain_mhz=0.9776, phase_margin_deg=90.847
bias_loop ff_passives_high units=63: unity_gain_mhz=0.713, phase_margin_deg=90.924
bias_loop ff_hot_1v62 units=0: unity_gain_mhz=1.2813, phase_margin_deg=91.085
bias_loop ff_hot_1v62 units=63: unity_gain_mhz=0.8671, phase_margin_deg=91.138
bias_loop ss_hot units=0: unity_gain_mhz=1.1716, phase_margin_deg=90.684
bias_loop ss_hot units=63: unity_gain_mhz=0.8609, phase_margin_deg=90.727
bias_loop ss_cold_1v98 units=0: unity_gain_mhz=1.6543, phase_margin_deg=90.567
bias_loop ss_cold_1v98 units=63: unity_gain_mhz=1.2084, phase_margin_deg=90.611
bias_loop ss_passives_low units=0: unity_gain_mhz=2.0815, phase_margin_deg=90.977
bias_loop ss_passives_low units=63: unity_gain_mhz=1.4121, phase_margin_deg=91.027
bias_loop ff_cold units=0: unity_gain_mhz=1.6065, phase_margin_deg=90.819
bias_loop ff_cold units=63: unity_gain_mhz=1.0739, phase_margin_deg=90.882
loop_ac ff_passives_high iload=0.1m: top=0, unity_gain_mhz=0.1265, phase_margin_deg=75.478
loop_ac ff_passives_high iload=1m: top=2, unity_gain_mhz=0.7194, phase_margin_deg=72.926
loop_ac ff_passives_high iload=3.4m: top=14, unity_gain_mhz=0.5559, phase_margin_deg=83.627
loop_ac ff_passives_high iload=10m: top=45, unity_gain_mhz=0.554, phase_margin_deg=100.39
loop_ac ff_hot_1v62 iload=0.1m: top=0, unity_gain_mhz=0.1377, phase_margin_deg=69.242
loop_ac ff_hot_1v62 iload=1m: top=1, unity_gain_mhz=0.8989, phase_margin_deg=72.535
loop_ac ff_hot_1v62 iload=3.4m: top=10, unity_gain_mhz=0.7444, phase_margin_deg=80.244
loop_ac ff_hot_1v62 iload=10m: top=33, unity_gain_mhz=0.8423, phase_margin_deg=90.051
loop_ac ss_hot iload=0.1m: top=0, unity_gain_mhz=0.1525, phase_margin_deg=74.041
loop_ac ss_hot iload=1m: top=2, unity_gain_mhz=0.7786, phase_margin_deg=70.824
loop_ac ss_hot iload=3.4m: top=12, unity_gain_mhz=0.9411, phase_margin_deg=70.467
loop_ac ss_hot iload=10m: top=42, unity_gain_mhz=0.6936, phase_margin_deg=88.474
loop_ac ss_cold_1v98 iload=0.1m: top=0, unity_gain_mhz=0.2222, phase_margin_deg=74.962
loop_ac ss_cold_1v98 iload=1m: top=1, unity_gain_mhz=1.3933, phase_margin_deg=57.091
loop_ac ss_cold_1v98 iload=3.4m: top=11, unity_gain_mhz=1.4046, phase_margin_deg=59.03
loop_ac ss_cold_1v98 iload=10m: top=39, unity_gain_mhz=1.265, phase_margin_deg=68.696
aux_ldo_dc ff_passives_high: gate_step_mv=139.62, vout_step_mv=5.506, dc_gain=25.359, iq_ota_ua=12.698, iq_sense_ua=6.3989, iq_casc_ua=0.91463, iq_tap_ua=2.5094, vsense_v=0.38226, vtap_v=0.29981, gate_v=1.5475, mirror_v=1.4926, tail_v=0.5362, error_mv_0p1ma=3.554..6.456, error_mv_0p6ma=-1.3475..0.95273, error_mv_0p9ma=-2.3206..-0.11741, error_mv_3ma=-5.2538..-3.2674, itarget=0.0004393..0.00044252, itarget_ma=0.4393..0.44252
loop_ac ff_cold iload=0.1m: top=0, unity_gain_mhz=0.2045, phase_margin_deg=70.227
loop_ac ff_cold iload=1m: top=1, unity_gain_mhz=1.2197, phase_margin_deg=66.446
loop_ac ff_cold iload=3.4m: top=9, unity_gain_mhz=1.2458, phase_margin_deg=69.47
loop_ac ff_cold iload=10m: top=31, unity_gain_mhz=1.2901, phase_margin_deg=77.589
loop_ac ss_passives_low iload=0.1m: top=0, unity_gain_mhz=0.226, phase_margin_deg=69.955
loop_ac ss_passives_low iload=1m: top=0, unity_gain_mhz=1.7248, phase_margin_deg=59.109
loop_ac ss_passives_low iload=3.4m: top=8, unity_gain_mhz=1.5463, phase_margin_deg=63.722
loop_ac ss_passives_low iload=10m: top=29, unity_gain_mhz=1.4275, phase_margin_deg=71.691
aux_ldo_dc ff_hot_1v62: gate_step_mv=139.78, vout_step_mv=5.2203, dc_gain=26.776, iq_ota_ua=17.727, iq_sense_ua=6.8429, iq_casc_ua=1.2799, iq_tap_ua=3.3502, vsense_v=0.30613, vtap_v=0.29975, gate_v=1.1189, mirror_v=1.1064, tail_v=0.51754, error_mv_0p1ma=4.5903..7.6592, error_mv_0p6ma=-0.62899..1.8045, error_mv_0p9ma=-1.6674..0.65521, error_mv_3ma=-4.7885..-2.7164, itarget=0.00058456..0.00058896, itarget_ma=0.58456..0.58896
aux_ldo_dc ss_hot: gate_step_mv=136.53, vout_step_mv=3.2639, dc_gain=41.83, iq_ota_ua=13.602, iq_sense_ua=6.0508, iq_casc_ua=0.97319, iq_tap_ua=2.5906, vsense_v=0.35012, vtap_v=0.29981, gate_v=0.96345, mirror_v=1.0006, tail_v=0.5014, error_mv_0p1ma=1.6339..2.4039, error_mv_0p6ma=-1.6282..-0.79206, error_mv_0p9ma=-2.3445..-1.4717, error_mv_3ma=-4.6679..-3.572, itarget=0.00050555..0.0005069, itarget_ma=0.50555..0.5069
aux_ldo_loop ff_passives_high: crossover=1.2676e+05..1.0486e+06, phase_deg=-115.68..-105.11, gain_10hz_db=41.35..44.364, gain_1mhz_db=-18.946..0.47699, crossover_mhz=0.12676..1.0486, phase_margin_deg=64.322..74.888
aux_ldo_dc ff_cold: gate_step_mv=99.965, vout_step_mv=2.1481, dc_gain=46.536, iq_ota_ua=14.031, iq_sense_ua=6.4622, iq_casc_ua=0.99904, iq_tap_ua=3.5356, vsense_v=0.27392, vtap_v=0.29973, gate_v=0.83986, mirror_v=0.82658, tail_v=0.47311, error_mv_0p1ma=1.3681..2.7294, error_mv_0p6ma=-0.77884..0.63728, error_mv_0p9ma=-1.2837..0.16404, error_mv_3ma=-3.0514..-1.4146, itarget=0.0006739..0.00067807, itarget_ma=0.6739..0.67807
aux_ldo_loop ff_hot_1v62: crossover=1.3786e+05..1.0923e+06, phase_deg=-111.5..-106.72, gain_10hz_db=41.731..44.367, gain_1mhz_db=-18.551..0.84296, crossover_mhz=0.13786..1.0923, phase_margin_deg=68.505..73.276
aux_ldo_loop ss_hot: crossover=1.5244e+05..1.1724e+06, phase_deg=-118.37..-106.46, gain_10hz_db=52.411..53.407, gain_1mhz_db=-17.234..1.6132, crossover_mhz=0.15244..1.1724, phase_margin_deg=61.627..73.537
aux_ldo_dc ss_cold_1v98: gate_step_mv=98.486, vout_step_mv=1.47, dc_gain=66.996, iq_ota_ua=11.373, iq_sense_ua=5.8325, iq_casc_ua=0.79298, iq_tap_ua=2.7341, vsense_v=0.31977, vtap_v=0.29979, gate_v=1.1085, mirror_v=1.1047, tail_v=0.45565, error_mv_0p1ma=0.3124..0.70004, error_mv_0p6ma=-1.3822..-0.7659, error_mv_0p9ma=-1.8015..-1.0941, error_mv_3ma=-3.4611..-2.1755, itarget=0.00055802..0.00055854, itarget_ma=0.55802..0.55854
power_unit_dc ff_passives_high: vin_v=1.62..1.98, vgon_v=0.91054..1.3015, vrep_v=1.196..1.1986, replica_ua=4.2372..4.2463, unit_ma=0.21101..0.21204, ratio=49.799..49.935, vsd=0.42..0.78, vdsat=0.13497..0.1368, margin_v=0.2832..0.64503, leak_na=5.8039..11.011, lift_ma=0.21101..0.21204, lift_leak_na=5.8039..11.012, bias_ua=9.3751..9.6086, hold_na=0.0040182..2.0457
power_unit_dc ff_hot_1v62: vin_v=1.62..1.98, vgon_v=0.88293..1.2742, vrep_v=1.1952..1.1982, replica_ua=5.6521..5.6664, unit_ma=0.28131..0.28289, ratio=49.771..49.924, vsd=0.42..0.78, vdsat=0.15049..0.15259, margin_v=0.26741..0.62951, leak_na=5.8039..11.011, lift_ma=0.28131..0.28289, lift_leak_na=5.8039..11.012, bias_ua=13.112..13.448, hold_na=0.0040182..2.0457
power_unit_dc ss_hot: vin_v=1.62..1.98, vgon_v=0.79805..1.1748, vrep_v=1.1948..1.1961, replica_ua=4.5266..4.5315, unit_ma=0.22568..0.22616, ratio=49.857..49.909, vsd=0.42..0.78, vdsat=0.14235..0.146, margin_v=0.274..0.63765, leak_na=0.33374..0.46651, lift_ma=0.22568..0.22616, lift_leak_na=0.33375..0.46651, bias_ua=10.256..10.512, hold_na=0.00083969..1.2
aux_ldo_dc ss_passives_low: gate_step_mv=97.931, vout_step_mv=1.7648, dc_gain=55.492, iq_ota_ua=15.807, iq_sense_ua=6.0334, iq_casc_ua=1.1083, iq_tap_ua=3.65, vsense_v=0.24772, vtap_v=0.29973, gate_v=0.7159, mirror_v=0.72584, tail_v=0.44035, error_mv_0p1ma=0.48478..0.82737, error_mv_0p6ma=-1.2768..-0.71077, error_mv_0p9ma=-1.7096..-1.0542, error_mv_3ma=-3.3933..-2.1821, itarget=0.00074132..0.00074227, itarget_ma=0.74132..0.74227
array_bias_loop ff_passives_high: units_on=0..63, vgon_v=1.3015..1.3015, vrep_v=1.1986..1.1986, dc_gain_db=38.435..38.437, ugf_hz=7.4708e+05..1.0317e+06, phase_ugf=-91.883..-91.095, pm=88.117..88.905
aux_ldo_loop ff_cold: crossover=2.0445e+05..1.4716e+06, phase_deg=-118.22..-110.15, gain_10hz_db=47.337..47.489, gain_1mhz_db=-14.726..3.8426, crossover_mhz=0.20445..1.4716, phase_margin_deg=61.779..69.848
array_bias_loop ff_hot_1v62: units_on=0..63, vgon_v=0.88292..0.88292, vrep_v=1.1952..1.1952, dc_gain_db=36.118..36.118, ugf_hz=9.093e+05..1.3553e+06, phase_ugf=-91.639..-90.755, pm=88.361..89.245
array_bias_loop ss_hot: units_on=0..63, vgon_v=0.79805..0.79805, vrep_v=1.1948..1.1948, dc_gain_db=42.421..42.422, ugf_hz=9.1486e+05..1.2585e+06, phase_ugf=-93.239..-92.186, pm=86.761..87.814
aux_ldo_loop ss_cold_1v98: crossover=2.2219e+05..1.5636e+06, phase_deg=-126.7..-105.38, gain_10hz_db=57.098..58.074, gain_1mhz_db=-13.824..4.7849, crossover_mhz=0.22219..1.5636, phase_margin_deg=53.301..74.62
power_unit_dc ff_cold: vin_v=1.62..1.98, vgon_v=0.67091..1.0617, vrep_v=1.1962..1.1987, replica_ua=5.9669..5.9794, unit_ma=0.29704..0.29856, ratio=49.782..49.931, vsd=0.42..0.78, vdsat=0.12433..0.12645, margin_v=0.29355..0.65567, leak_na=0.021259..0.039694, lift_ma=0.29704..0.29856, lift_leak_na=0.021259..0.039694, bias_ua=11.889..12.234, hold_na=4.0404e-06..0.070463
aux_ldo_loop ss_passives_low: crossover=2.2603e+05..1.6064e+06, phase_deg=-119.68..-110.38, gain_10hz_db=54.988..55.451, gain_1mhz_db=-13.735..4.7067, crossover_mhz=0.22603..1.6064, phase_margin_deg=60.322..69.62
comparator_decide ff_passives_high: unit=59738, tap=0.29981, level_1=0.00098808, level_2=-0.00099781, level_3=0.0099881, level_4=-0.0099783, more_1=1.98, more_2=9.4938e-05, more_3=1.98, more_4=9.498e-05, hold_1=1.98, hold_2=9.503e-05, hold_3=1.98, hold_4=9.5018e-05, t_decide_1=1.4391e-09, t_decide_2=1.4365e-09, t_decide_3=1.2738e-09, t_decide_4=1.2606e-09, kick_sense_max=0.02149, kick_sense_min=-0.020488, kick_tap_max=0.021084, kick_tap_min=-0.020128, kick_diff_max=0.0033796, kick_diff_min=-0.0032283, kick_edge_1=-1.0618e-05, kick_edge_2=2.5848e-05, kick_edge_3=-0.00017181, kick_edge_4=0.00018959, residue_sense=-1.0215e-05, residue_tap=-1.1385e-05 and 16 more
power_unit_dc ss_cold_1v98: vin_v=1.62..1.98, vgon_v=0.59068..0.96656, vrep_v=1.1956..1.1972, replica_ua=4.7781..4.7843, unit_ma=0.23823..0.23884, ratio=49.859..49.921, vsd=0.42..0.78, vdsat=0.1187..0.12221, margin_v=0.29779..0.6613, leak_na=0.021004..0.039006, lift_ma=0.23823..0.23884, lift_leak_na=0.021004..0.039006, bias_ua=9.3168..9.5852, hold_na=2.597e-06..0.10354
power_unit_dc ss_passives_low: vin_v=1.62..1.98, vgon_v=0.56774..0.94398, vrep_v=1.1945..1.1967, replica_ua=6.3715..6.3832, unit_ma=0.31751..0.31861, ratio=49.833..49.914, vsd=0.42..0.78, vdsat=0.13373..0.13767, margin_v=0.28233..0.64627, leak_na=0.021004..0.039006, lift_ma=0.31751..0.31861, lift_leak_na=0.021004..0.039006, bias_ua=13.027..13.413, hold_na=2.597e-06..0.10354
release_clamp_dc ff_passives_high: t_trip=8.9702e-05, t_release=0.00024327, trip_v=0.069698, release_v=0.056728, i_vin=-2.7825e-06, i_vout=-7.9011e-07, i_vref=-5.6696e-19, hold_idle=6.6578e-05, trip_mv=69.698, release_mv=56.728, hysteresis_mv=12.97, vin_ua=2.7825, vout_ua=0.79011, total_ua=3.5726, vref_na=5.6696e-10
comparator_decide ff_hot_1v62: unit=44736, tap=0.29975, level_1=0.0010004, level_2=-0.00099947, level_3=0.01, level_4=-0.0099993, more_1=1.62, more_2=5.6225e-05, more_3=1.62, more_4=5.6218e-05, hold_1=1.62, hold_2=5.6228e-05, hold_3=1.62, hold_4=5.6228e-05, t_decide_1=2.5842e-09, t_decide_2=2.5136e-09, t_decide_3=2.1885e-09, t_decide_4=2.1185e-09, kick_sense_max=0.015083, kick_sense_min=-0.013911, kick_tap_max=0.014671, kick_tap_min=-0.013579, kick_diff_max=0.0034919, kick_diff_min=-0.0032601, kick_edge_1=-8.9481e-06, kick_edge_2=3.0497e-05, kick_edge_3=-0.00018588, kick_edge_4=0.00020856, residue_sense=-2.9776e-07, residue_tap=-3.0702e-07 and 16 more
array_bias_loop ff_cold: units_on=0..63, vgon_v=0.67091..0.67091, vrep_v=1.1962..1.1962, dc_gain_db=38.744..38.744, ugf_hz=1.13e+06..1.7074e+06, phase_ugf=-92.195..-91.211, pm=87.805..88.789
comparator_decide ss_hot: unit=57863, tap=0.29981, level_1=0.00099043, level_2=-0.0009982, level_3=0.0099904, level_4=-0.0099825, more_1=1.62, more_2=2.8379e-06, more_3=1.62, more_4=2.8754e-06, hold_1=1.62, hold_2=2.8384e-06, hold_3=1.62, hold_4=2.843e-06, t_decide_1=3.6885e-09, t_decide_2=3.6205e-09, t_decide_3=3.0805e-09, t_decide_4=2.9619e-09, kick_sense_max=0.011628, kick_sense_min=-0.010547, kick_tap_max=0.011277, kick_tap_min=-0.010272, kick_diff_max=0.002535, kick_diff_min=-0.0023433, kick_edge_1=-9.7449e-06, kick_edge_2=1.1646e-05, kick_edge_3=-0.00010381, kick_edge_4=0.00010733, residue_sense=-1.6939e-05, residue_tap=-1.7511e-05 and 16 more
release_clamp_dc ff_hot_1v62: t_trip=8.6487e-05, t_release=0.00024629, trip_v=0.066486, release_v=0.053706, i_vin=-2.6143e-06, i_vout=-1.0552e-06, i_vref=-8.7225e-20, hold_idle=3.7296e-05, trip_mv=66.486, release_mv=53.706, hysteresis_mv=12.779, vin_ua=2.6143, vout_ua=1.0552, total_ua=3.6695, vref_na=8.7225e-11
release_clamp_dc ss_hot: t_trip=8.1955e-05, t_release=0.00025092, trip_v=0.061953, release_v=0.049077, i_vin=-2.0085e-06, i_vout=-8.452e-07, i_vref=-7.6758e-19, hold_idle=5.9339e-07, trip_mv=61.953, release_mv=49.077, hysteresis_mv=12.876, vin_ua=2.0085, vout_ua=0.8452, total_ua=2.8537, vref_na=7.6758e-10
array_bias_loop ss_passives_low: units_on=0..63, vgon_v=0.56774..0.56774, vrep_v=1.1945..1.1945, dc_gain_db=40.392..40.392, ugf_hz=1.5224e+06..2.2846e+06, phase_ugf=-94.199..-92.591, pm=85.801..87.409
array_bias_loop ss_cold_1v98: units_on=0..63, vgon_v=0.96656..0.96656, vrep_v=1.1972..1.1972, dc_gain_db=46.682..46.683, ugf_hz=1.3033e+06..1.8141e+06, phase_ugf=-94.7..-93.281, pm=85.3..86.719
comparator_decide ff_cold: unit=42388, tap=0.29973, level_1=0.0010004, level_2=-0.00099959, level_3=0.01, level_4=-0.0099995, more_1=1.62, more_2=2.0046e-07, more_3=1.62, more_4=2.0325e-07, hold_1=1.62, hold_2=1.6873e-07, hold_3=1.62, hold_4=1.6883e-07, t_decide_1=3.8022e-09, t_decide_2=3.7149e-09, t_decide_3=3.0073e-09, t_decide_4=2.9142e-09, kick_sense_max=0.010755, kick_sense_min=-0.0095002, kick_tap_max=0.010505, kick_tap_min=-0.0092332, kick_diff_max=0.0030022, kick_diff_min=-0.0027915, kick_edge_1=-1.3681e-05, kick_edge_2=1.7624e-05, kick_edge_3=-0.0001535, kick_edge_4=0.00015948, residue_sense=-8.4158e-06, residue_tap=-8.3733e-06 and 16 more
release_clamp_dc ff_cold: t_trip=8.2102e-05, t_release=0.0002502, trip_v=0.062097, release_v=0.049799, i_vin=-2.0156e-06, i_vout=-1.114e-06, i_vref=8.6108e-19, hold_idle=8.4032e-08, trip_mv=62.097, release_mv=49.799, hysteresis_mv=12.298, vin_ua=2.0156, vout_ua=1.114, total_ua=3.1296, vref_na=-8.6108e-10
comparator_decide ss_passives_low: unit=41058, tap=0.29973, level_1=0.00099979, level_2=-0.0010002, level_3=0.0099998, level_4=-0.01, more_1=1.62, more_2=6.2083e-08, more_3=1.62, more_4=5.8019e-08, hold_1=1.62, hold_2=6.6753e-09, hold_3=1.62, hold_4=1.4262e-08, t_decide_1=5.6245e-09, t_decide_2=5.5209e-09, t_decide_3=4.2231e-09, t_decide_4=3.9298e-09, kick_sense_max=0.0097472, kick_sense_min=-0.0086667, kick_tap_max=0.0096332, kick_tap_min=-0.0084113, kick_diff_max=0.0027554, kick_diff_min=-0.0026074, kick_edge_1=2.7965e-07, kick_edge_2=-2.8463e-07, kick_edge_3=2.8167e-06, kick_edge_4=-2.8444e-06, residue_sense=-8.5727e-06, residue_tap=-8.5272e-06 and 16 more
comparator_decide ss_cold_1v98: unit=54825, tap=0.29979, level_1=0.00099377, level_2=-0.00099854, level_3=0.0099938, level_4=-0.0099879, more_1=1.98, more_2=5.7568e-08, more_3=1.98, more_4=1.1339e-08, hold_1=1.98, hold_2=1.5199e-08, hold_3=1.98, hold_4=1.5289e-08, t_decide_1=1.9345e-09, t_decide_2=1.9312e-09, t_decide_3=1.727e-09, t_decide_4=1.7098e-09, kick_sense_max=0.017404, kick_sense_min=-0.016159, kick_tap_max=0.016987, kick_tap_min=-0.015853, kick_diff_max=0.0029923, kick_diff_min=-0.0027984, kick_edge_1=-1.451e-05, kick_edge_2=1.9734e-05, kick_edge_3=-0.00016737, kick_edge_4=0.00017331, residue_sense=-1.7091e-05, residue_tap=-1.761e-05 and 16 more
release_clamp_dc ss_passives_low: t_trip=7.8702e-05, t_release=0.0002524, trip_v=0.058698, release_v=0.047599, i_vin=-2e-06, i_vout=-1.1917e-06, i_vref=8.6108e-19, hold_idle=9.521e-10, trip_mv=58.698, release_mv=47.599, hysteresis_mv=11.099, vin_ua=2, vout_ua=1.1917, total_ua=3.1917, vref_na=-8.6108e-10
release_clamp_dc ss_cold_1v98: t_trip=8.255e-05, t_release=0.00024893, trip_v=0.062549, release_v=0.051065, i_vin=-2.0001e-06, i_vout=-8.9226e-07, i_vref=4.3368e-19, hold_idle=2.0677e-09, trip_mv=62.549, release_mv=51.065, hysteresis_mv=11.483, vin_ua=2.0001, vout_ua=0.89226, total_ua=2.8923, vref_na=-4.3368e-10
undershoot_clamp_dc ff_hot_1v62: t_trip=5.2941e-05, t_release=0.0002485, trip_v=-0.016295, release_v=-0.0056894, t_cross=0.00040005, t_lift=0.00040007, i_vin=-5.2187e-06, i_vout=0, i_vref=-5.5848e-07, trip_mv=-16.295, release_mv=-5.6894, hysteresis_mv=10.606, delay_ns=23.3, vin_ua=5.2187, vout_ua=-0, total_ua=5.2187, vref_ua=0.55848
output_discharge_dc ff_hot_1v62: sink_ua=341.69, ron_ohm=292.67, off_pa=8.2006e+06
undershoot_clamp_dc ff_passives_high: t_trip=5.8675e-05, t_release=0.00024306, trip_v=-0.019211, release_v=-0.0084215, t_cross=0.00040006, t_lift=0.00040009, i_vin=-4.5084e-06, i_vout=0, i_vref=-4.1816e-07, trip_mv=-19.211, release_mv=-8.4215, hysteresis_mv=10.79, delay_ns=30.3, vin_ua=4.5084, vout_ua=-0, total_ua=4.5084, vref_ua=0.41816
output_discharge_leak ff_hot_1v62: sink_ua=8.2006, pass_leak_ua=1.0027
undershoot_clamp_dc ss_hot: t_trip=5.0192e-05, t_release=0.00025124, trip_v=-0.014959, release_v=-0.0043207, t_cross=0.00040004, t_lift=0.00040007, i_vin=-2.9939e-06, i_vout=2.2204e-16, i_vref=-4.4732e-07, trip_mv=-14.959, release_mv=-4.3207, hysteresis_mv=10.638, delay_ns=30.2, vin_ua=2.9939, vout_ua=-2.2204e-10, total_ua=2.9939, vref_ua=0.44732
output_discharge_dc ff_passives_high: sink_ua=421.09, ron_ohm=237.48, off_pa=1.6861e+07
por_start ff_hot_1v62: release_t=0.00060537, release_v=0.98069, rearm_t=0.0020148, rearm_v=0.29999, iq=-3.3978e-07, ready_t=1.4896e-06, ready_us=1.4896, iq_ua=0.33978
output_discharge_dc ss_hot: sink_ua=308.04, ron_ohm=324.63, off_pa=1.9525e+05
output_discharge_leak ff_passives_high: sink_ua=16.861, pass_leak_ua=2.7113
output_discharge_leak ss_hot: sink_ua=0.19525, pass_leak_ua=0.017513
por_start ff_passives_high: release_t=0.00049743, release_v=0.98489, rearm_t=0.0020485, rearm_v=0.29998, iq=-6.9122e-07, ready_t=1.3488e-06, ready_us=1.3488, iq_ua=0.69122
undershoot_clamp_dc ff_cold: t_trip=4.9028e-05, t_release=0.00025171, trip_v=-0.014337, release_v=-0.004045, t_cross=0.00040004, t_lift=0.00040006, i_vin=-3.6256e-06, i_vout=-7.9452e-17, i_vref=-5.8959e-07, trip_mv=-14.337, release_mv=-4.045, hysteresis_mv=10.292, delay_ns=22, vin_ua=3.6256, vout_ua=7.9452e-11, total_ua=3.6256, vref_ua=0.58959
por_start ss_hot: release_t=0.00062482, release_v=1.0122, rearm_t=0.0020149, rearm_v=0.29993, iq=-2.1344e-07, ready_t=1.711e-06, ready_us=1.711, iq_ua=0.21344
output_discharge_dc ff_cold: sink_ua=501.49, ron_ohm=199.4, off_pa=22878
output_discharge_leak ff_cold: sink_ua=0.022878, pass_leak_ua=0.00017903
undershoot_clamp_dc ss_passives_low: t_trip=4.6106e-05, t_release=0.00025254, trip_v=-0.012863, release_v=-0.0036214, t_cross=0.00040004, t_lift=0.00040006, i_vin=-3.6009e-06, i_vout=-4.4412e-21, i_vref=-6.307e-07, trip_mv=-12.863, release_mv=-3.6214, hysteresis_mv=9.2416, delay_ns=24, vin_ua=3.6009, vout_ua=4.4412e-15, total_ua=3.6009, vref_ua=0.6307
output_discharge_dc ss_passives_low: sink_ua=462, ron_ohm=216.45, off_pa=396.76
undershoot_clamp_dc ss_cold_1v98: t_trip=5.1677e-05, t_release=0.00024705, trip_v=-0.015696, release_v=-0.0063949, t_cross=0.00040005, t_lift=0.00040008, i_vin=-2.759e-06, i_vout=-2.2162e-16, i_vref=-4.7224e-07, trip_mv=-15.696, release_mv=-6.3949, hysteresis_mv=9.3012, delay_ns=29, vin_ua=2.759, vout_ua=2.2162e-10, total_ua=2.759, vref_ua=0.47224
por_start ff_cold: release_t=0.00080349, release_v=1.3016, rearm_t=0.0020163, rearm_v=0.29754, iq=-3.7994e-07, ready_t=2.0456e-06, ready_us=2.0456, iq_ua=0.37994
output_discharge_leak ss_passives_low: sink_ua=0.00039676, pass_leak_ua=8.1091e-07
output_discharge_dc ss_cold_1v98: sink_ua=560.39, ron_ohm=178.45, off_pa=704.11
output_discharge_leak ss_cold_1v98: sink_ua=0.00070411, pass_leak_ua=1.89e-06
por_start ss_passives_low: release_t=0.00083085, release_v=1.346, rearm_t=0.002028, rearm_v=0.27867, iq=-2.2259e-07, ready_t=2.1424e-06, ready_us=2.1424, iq_ua=0.22259
por_start ss_cold_1v98: release_t=0.00068464, release_v=1.3556, rearm_t=0.0020611, rearm_v=0.27495, iq=-4.3345e-07, ready_t=1.7797e-06, ready_us=1.7797, iq_ua=0.43345
```

## Duty-cycle benches on the present design

The part below was written by `make crossings CROSSINGS="ss_hot ff_hot_1v62" CROSSING_BENCH="entry full_wake"` on 2026-12-25, on the design with the faster count-down, the output sink, the boost and the gate limit. The table above and the other crossings and benches predate that design and were not rerun.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.2716 | us | ff_hot_1v62 | 4.2716 | 4.2716 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 29.98 | mV | ff_hot_1v62 | 29.98 | 29.98 | met on the schematic |
| Time outside 1.2 V +/- 3% after a 3.4 mA to 10 uA step with a 100 ns edge | at most 5 | 4.7694 | us | ss_hot | 4.7694 | 4.7694 | met on the schematic |
| Lowest point below 1.2 V for a wake back to 3.4 mA 5 us after a sleep entry from 3.4 mA | at most 60 | 33.813 | mV | ss_hot | 33.813 | 33.813 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 55.464 | mV | ff_hot_1v62 | 55.464 | 55.464 | met on the schematic |
| Fall from the sleep level for a wake from 10 uA to 10 mA with a 100 ns edge | at most 60 | 50.714 | mV | ss_hot | 50.714 | 50.714 | met on the schematic |

Figures printed by each run, as signoff sim printed them:

```
entry ff_hot_1v62: entry_max=1.2696, gap_min=1.1724, short_max=1.27, short_min=1.17, lift_high=2.1308e-06, entry_peak_mv=69.566, gap_wake_mv=27.55, short_start_mv=70.031, short_wake_mv=29.98, lift_us=1.3153, outside_us=4.2716, last_entry_us=4.4668
entry ss_hot: entry_max=1.2689, gap_min=1.1669, short_max=1.268, short_min=1.1662, lift_high=2.071e-06, entry_peak_mv=68.907, gap_wake_mv=33.05, short_start_mv=67.98, short_wake_mv=33.813, lift_us=1.2784, outside_us=4.7694, last_entry_us=4.9148
full_wake ff_hot_1v62: before_wake=1.2104, wake_min=1.155, wake_max=1.2104, lift_high=2.2723e-06, fall_mv=55.464, sleep_level_mv=10.424, wake_peak_mv=10.413, lift_us=1.4027
full_wake ss_hot: before_wake=1.2056, wake_min=1.1549, wake_max=1.2057, lift_high=2.2755e-06, fall_mv=50.714, sleep_level_mv=5.591, wake_peak_mv=5.672, lift_us=1.4046
```

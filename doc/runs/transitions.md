Written by `make transitions` on 2026-12-25, one nominal run a case, `signoff sim benches/extra/transitions.toml` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic).

Figures printed by each run, as signoff sim printed them:

```
enable_pulse tt tlow=200n: off_min=0.7539, on_max=1.2579, supply_peak=-0.051419, vout_end=1.1988, vout_low_v=0.7539, vout_peak_v=1.2579, supply_peak_ma=51.419, outside_us=1.7147, last_entry_us=1.8044
enable_pulse tt tlow=3u: off_min=0.1285, on_max=1.2636, supply_peak=-0.072346, vout_end=1.1992, vout_low_v=0.1285, vout_peak_v=1.2636, supply_peak_ma=72.346, outside_us=4.8028, last_entry_us=4.8905
sleep_entry ff_hot: before_entry=1.2012, entry_max=1.2729, entry_min=1.1967, vout_end=1.2131, entry_peak_mv=72.906, entry_dip_mv=3.34, outside_us=20.944, last_entry_us=21.131
sleep_entry ss_cold: before_entry=1.1984, entry_max=1.2647, entry_min=1.1902, vout_end=1.2023, entry_peak_mv=64.706, entry_dip_mv=9.83, outside_us=23.775, last_entry_us=23.96
sleep_entry tt: before_entry=1.1997, entry_max=1.2691, entry_min=1.1981, vout_end=1.2052, entry_peak_mv=69.134, entry_dip_mv=1.857, outside_us=26.622, last_entry_us=26.798
sleep_wake tt gap=10u: before_wake=1.2576, wake_min=1.0971, lift_high=1.7992e-06, gap_us=10, fall_mv=160.46, undershoot_mv=102.91, lift_us=0.99958
sleep_wake tt gap=20u: before_wake=1.245, wake_min=1.1073, lift_high=2.2443e-06, gap_us=20, fall_mv=137.73, undershoot_mv=92.686, lift_us=1.2468
sleep_wake tt gap=30u: before_wake=1.2327, wake_min=1.1099, lift_high=2.3097e-06, gap_us=30, fall_mv=122.79, undershoot_mv=90.119, lift_us=1.2832
sleep_wake tt gap=50u: before_wake=1.2084, wake_min=1.1273, lift_high=2.4376e-06, gap_us=50, fall_mv=81.07, undershoot_mv=72.712, lift_us=1.3542
wake ff_hot iwake=0.99m: before_wake=1.2131, wake_min=1.1778, wake_max=1.2131, aux_peak=0.0011178, lift_high=1.0503e-06, undershoot_mv=35.369, wake_peak_mv=13.122, aux_peak_ma=1.1178, lift_us=0.53046, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=0, last_entry_us=0
wake ff_hot iwake=1.69m: before_wake=1.2131, wake_min=1.1752, wake_max=1.2131, aux_peak=0.0015643, lift_high=2.6895e-06, undershoot_mv=37.916, wake_peak_mv=13.122, aux_peak_ma=1.5643, lift_us=1.3583, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=0, last_entry_us=0
wake ff_hot iwake=9.99m: before_wake=1.2131, wake_min=1.1077, wake_max=1.2131, aux_peak=0.012577, lift_high=2.7759e-06, undershoot_mv=105.46, wake_peak_mv=13.122, aux_peak_ma=12.577, lift_us=1.402, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=1.6224, last_entry_us=1.8443
wake ss_cold iwake=0.99m: before_wake=1.2023, wake_min=1.1826, wake_max=1.2023, aux_peak=0.0011101, lift_high=5.7556e-06, undershoot_mv=19.724, wake_peak_mv=2.333, aux_peak_ma=1.1101, lift_us=3.5528, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.4173, outside_us=0, last_entry_us=0
wake ss_cold iwake=1.69m: before_wake=1.2023, wake_min=1.178, wake_max=1.2023, aux_peak=0.0017955, lift_high=7.0627e-06, undershoot_mv=24.366, wake_peak_mv=2.333, aux_peak_ma=1.7955, lift_us=4.3597, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.4173, outside_us=0, last_entry_us=0
wake ss_cold iwake=9.99m: before_wake=1.2023, wake_min=1.0984, wake_max=1.2023, aux_peak=0.013231, lift_high=2.3033e-06, undershoot_mv=103.96, wake_peak_mv=2.333, aux_peak_ma=13.231, lift_us=1.4218, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.4173, outside_us=2.4868, last_entry_us=2.5754
wake tt iwake=0.99m: before_wake=1.2052, wake_min=1.18, wake_max=1.2052, aux_peak=0.0011195, lift_high=3.6554e-06, undershoot_mv=25.121, wake_peak_mv=5.166, aux_peak_ma=1.1195, lift_us=2.0308, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.4001, outside_us=0, last_entry_us=0
wake tt iwake=1.69m: before_wake=1.2052, wake_min=1.1771, wake_max=1.2052, aux_peak=0.0017063, lift_high=5.661e-06, undershoot_mv=28.025, wake_peak_mv=5.166, aux_peak_ma=1.7063, lift_us=3.145, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.4001, outside_us=0, last_entry_us=0
wake tt iwake=9.99m: before_wake=1.2052, wake_min=1.0989, wake_max=1.2052, aux_peak=0.014341, lift_high=2.546e-06, undershoot_mv=106.24, wake_peak_mv=5.166, aux_peak_ma=14.341, lift_us=1.4144, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.4001, outside_us=1.8412, last_entry_us=1.9323
```

Written by `make transitions` on 2026-12-25, one nominal run a case, `signoff sim benches/extra/transitions.toml` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic).

Figures printed by each run, as signoff sim printed them:

```
enable_pulse tt tlow=200n: off_min=0.75373, on_max=1.2577, supply_peak=-0.051301, vout_end=1.1991, vout_low_v=0.75373, vout_peak_v=1.2577, supply_peak_ma=51.301, outside_us=1.7143, last_entry_us=1.8036
enable_pulse tt tlow=3u: off_min=0.12846, on_max=1.2633, supply_peak=-0.072093, vout_end=1.1991, vout_low_v=0.12846, vout_peak_v=1.2633, supply_peak_ma=72.093, outside_us=4.8028, last_entry_us=4.89
sleep_entry ff_hot: before_entry=1.2012, entry_max=1.2729, entry_min=1.1967, vout_end=1.2131, entry_peak_mv=72.909, entry_dip_mv=3.336, outside_us=20.945, last_entry_us=21.132
sleep_entry ss_cold: before_entry=1.1984, entry_max=1.2647, entry_min=1.1902, vout_end=1.2023, entry_peak_mv=64.714, entry_dip_mv=9.83, outside_us=23.782, last_entry_us=23.967
sleep_entry tt: before_entry=1.1997, entry_max=1.2691, entry_min=1.1982, vout_end=1.2052, entry_peak_mv=69.136, entry_dip_mv=1.85, outside_us=26.624, last_entry_us=26.799
wake ff_hot iwake=0.99m: before_wake=1.2131, wake_min=1.1778, wake_max=1.2131, aux_peak=0.0011178, lift_high=1.0493e-06, undershoot_mv=35.368, wake_peak_mv=13.122, aux_peak_ma=1.1178, lift_us=0.52994, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=0, last_entry_us=0
wake ff_hot iwake=1.69m: before_wake=1.2131, wake_min=1.1752, wake_max=1.2131, aux_peak=0.0015649, lift_high=2.6899e-06, undershoot_mv=37.914, wake_peak_mv=13.122, aux_peak_ma=1.5649, lift_us=1.3585, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=0, last_entry_us=0
wake ff_hot iwake=9.99m: before_wake=1.2131, wake_min=1.1077, wake_max=1.2131, aux_peak=0.012651, lift_high=2.7759e-06, undershoot_mv=105.45, wake_peak_mv=13.122, aux_peak_ma=12.651, lift_us=1.402, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.123, outside_us=1.6224, last_entry_us=1.8443
wake ss_cold iwake=0.99m: before_wake=1.2023, wake_min=1.1826, wake_max=1.2023, aux_peak=0.0011303, lift_high=5.7352e-06, undershoot_mv=19.723, wake_peak_mv=2.333, aux_peak_ma=1.1303, lift_us=3.5402, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7303, outside_us=0, last_entry_us=0
wake ss_cold iwake=1.69m: before_wake=1.2023, wake_min=1.178, wake_max=1.2023, aux_peak=0.0018025, lift_high=7.0642e-06, undershoot_mv=24.33, wake_peak_mv=2.333, aux_peak_ma=1.8025, lift_us=4.3606, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7303, outside_us=0, last_entry_us=0
wake ss_cold iwake=9.99m: before_wake=1.2023, wake_min=1.0984, wake_max=1.2023, aux_peak=0.013218, lift_high=2.3033e-06, undershoot_mv=103.93, wake_peak_mv=2.333, aux_peak_ma=13.218, lift_us=1.4218, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7303, outside_us=2.4867, last_entry_us=2.5753
wake tt iwake=0.99m: before_wake=1.2052, wake_min=1.18, wake_max=1.2052, aux_peak=0.0011198, lift_high=3.6527e-06, undershoot_mv=25.12, wake_peak_mv=5.166, aux_peak_ma=1.1198, lift_us=2.0293, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.466, outside_us=0, last_entry_us=0
wake tt iwake=1.69m: before_wake=1.2052, wake_min=1.1772, wake_max=1.2052, aux_peak=0.0017007, lift_high=5.6707e-06, undershoot_mv=28.007, wake_peak_mv=5.166, aux_peak_ma=1.7007, lift_us=3.1504, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.466, outside_us=0, last_entry_us=0
wake tt iwake=9.99m: before_wake=1.2052, wake_min=1.0989, wake_max=1.2052, aux_peak=0.014352, lift_high=2.546e-06, undershoot_mv=106.24, wake_peak_mv=5.166, aux_peak_ma=14.352, lift_us=1.4144, sleep_final_v=1.2052, sleep_tau_us=0, sleep_error_mv=5.466, outside_us=1.8411, last_entry_us=1.9322
```

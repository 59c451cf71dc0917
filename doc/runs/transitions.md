Written by `make transitions` on 2026-12-25, one nominal run a case, `signoff sim benches/extra/transitions.toml` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic).

Figures printed by each run, as signoff sim printed them:

```
enable_pulse tt tlow=200n: off_min=0.75423, on_max=1.2556, supply_peak=-0.08139, vout_end=1.199, vout_low_v=0.75423, vout_peak_v=1.2556, supply_peak_ma=81.39, outside_us=1.5796, last_entry_us=1.6676
enable_pulse tt tlow=3u: off_min=0.12836, on_max=1.2555, supply_peak=-0.13615, vout_end=1.1995, vout_low_v=0.12836, vout_peak_v=1.2555, supply_peak_ma=136.15, outside_us=4.6199, last_entry_us=4.7081
partial_release ff_hot ifrom=10m: before_release=1.2016, release_max=1.2749, release_min=1.1829, release_end=1.2009, overshoot_mv=74.929, undershoot_mv=17.081, end_error_mv=0.934, outside_us=1.1022, last_entry_us=4.0319
partial_release ff_hot ifrom=3.4m: before_release=1.2009, release_max=1.2698, release_min=1.1849, release_end=1.2009, overshoot_mv=69.79, undershoot_mv=15.11, end_error_mv=0.929, outside_us=5.1264, last_entry_us=5.5524
partial_release ss_cold ifrom=10m: before_release=1.2032, release_max=1.267, release_min=1.1773, release_end=1.1983, overshoot_mv=67.049, undershoot_mv=22.714, end_error_mv=-1.685, outside_us=0.3535, last_entry_us=1.0164
partial_release ss_cold ifrom=3.4m: before_release=1.1981, release_max=1.261, release_min=1.1866, release_end=1.1984, overshoot_mv=60.969, undershoot_mv=13.362, end_error_mv=-1.614, outside_us=1.0691, last_entry_us=2.1237
partial_release tt ifrom=10m: before_release=1.1993, release_max=1.2708, release_min=1.191, release_end=1.1991, overshoot_mv=70.821, undershoot_mv=9.026, end_error_mv=-0.94, outside_us=0.375, last_entry_us=1.0322
partial_release tt ifrom=3.4m: before_release=1.1994, release_max=1.2655, release_min=1.1808, release_end=1.1992, overshoot_mv=65.502, undershoot_mv=19.241, end_error_mv=-0.809, outside_us=4.9639, last_entry_us=5.7429
sleep_entry ff_hot: before_entry=1.2009, entry_max=1.273, entry_min=1.1965, vout_end=1.2131, entry_peak_mv=72.978, entry_dip_mv=3.47, outside_us=4.0606, last_entry_us=4.2476
sleep_entry ss_cold: before_entry=1.199, entry_max=1.2653, entry_min=1.1954, vout_end=1.2022, entry_peak_mv=65.301, entry_dip_mv=4.637, outside_us=4.5526, last_entry_us=4.7285
sleep_entry tt: before_entry=1.1997, entry_max=1.2692, entry_min=1.198, vout_end=1.2051, entry_peak_mv=69.219, entry_dip_mv=2.036, outside_us=4.3479, last_entry_us=4.5231
sleep_wake ff_hot gap=15u: before_wake=1.2116, wake_min=1.1748, lift_high=2.585e-06, gap_us=15, fall_mv=36.768, undershoot_mv=25.198, lift_us=1.3056
sleep_wake ff_hot gap=30u: before_wake=1.2132, wake_min=1.1744, lift_high=2.5818e-06, gap_us=30, fall_mv=38.713, undershoot_mv=25.55, lift_us=1.3039
sleep_wake ff_hot gap=50u: before_wake=1.2131, wake_min=1.1745, lift_high=2.5819e-06, gap_us=50, fall_mv=38.583, undershoot_mv=25.516, lift_us=1.304
sleep_wake ff_hot gap=5u: before_wake=1.2275, wake_min=1.1718, lift_high=2.5957e-06, gap_us=5, fall_mv=55.713, undershoot_mv=28.184, lift_us=1.311
sleep_wake ss_cold gap=15u: before_wake=1.2006, wake_min=1.1704, lift_high=2.2284e-06, gap_us=15, fall_mv=30.148, undershoot_mv=29.556, lift_us=1.3756
sleep_wake ss_cold gap=30u: before_wake=1.2003, wake_min=1.1727, lift_high=2.2229e-06, gap_us=30, fall_mv=27.633, undershoot_mv=27.346, lift_us=1.3722
sleep_wake ss_cold gap=50u: before_wake=1.2023, wake_min=1.1727, lift_high=2.2161e-06, gap_us=50, fall_mv=29.58, undershoot_mv=27.307, lift_us=1.3679
sleep_wake ss_cold gap=5u: before_wake=1.2411, wake_min=1.1723, lift_high=2.0966e-06, gap_us=5, fall_mv=68.799, undershoot_mv=27.654, lift_us=1.2942
sleep_wake tt gap=15u: before_wake=1.2034, wake_min=1.1698, lift_high=2.4439e-06, gap_us=15, fall_mv=33.584, undershoot_mv=30.229, lift_us=1.3577
sleep_wake tt gap=30u: before_wake=1.2049, wake_min=1.171, lift_high=2.4306e-06, gap_us=30, fall_mv=33.871, undershoot_mv=28.953, lift_us=1.3503
sleep_wake tt gap=50u: before_wake=1.2051, wake_min=1.1708, lift_high=2.4314e-06, gap_us=50, fall_mv=34.284, undershoot_mv=29.204, lift_us=1.3508
sleep_wake tt gap=5u: before_wake=1.2371, wake_min=1.169, lift_high=2.3631e-06, gap_us=5, fall_mv=68.055, undershoot_mv=30.954, lift_us=1.3128
wake ff_hot iwake=0.99m: before_wake=1.2131, wake_min=1.1841, wake_max=1.2131, aux_peak=0.0012264, lift_high=1.3299e-09, undershoot_mv=28.94, wake_peak_mv=13.065, aux_peak_ma=1.2264, lift_us=0.00067166, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.076, outside_us=0, last_entry_us=0
wake ff_hot iwake=1.69m: before_wake=1.2131, wake_min=1.1815, wake_max=1.2131, aux_peak=0.0053031, lift_high=1.3272e-09, undershoot_mv=31.552, wake_peak_mv=13.065, aux_peak_ma=5.3031, lift_us=0.00067031, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.076, outside_us=0, last_entry_us=0
wake ff_hot iwake=9.99m: before_wake=1.2131, wake_min=1.1573, wake_max=1.2131, aux_peak=0.02147, lift_high=2.7598e-06, undershoot_mv=55.797, wake_peak_mv=13.065, aux_peak_ma=21.47, lift_us=1.3939, sleep_final_v=1.2131, sleep_tau_us=0, sleep_error_mv=13.076, outside_us=0.0212, last_entry_us=0.1223
wake ss_cold iwake=0.99m: before_wake=1.2022, wake_min=1.1825, wake_max=1.2022, aux_peak=0.0034193, lift_high=3.181e-06, undershoot_mv=19.717, wake_peak_mv=2.243, aux_peak_ma=3.4193, lift_us=1.9636, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7801, outside_us=0, last_entry_us=0
wake ss_cold iwake=1.69m: before_wake=1.2022, wake_min=1.1788, wake_max=1.2022, aux_peak=0.0046414, lift_high=3.3672e-06, undershoot_mv=23.436, wake_peak_mv=2.243, aux_peak_ma=4.6414, lift_us=2.0785, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7801, outside_us=0, last_entry_us=0
wake ss_cold iwake=9.99m: before_wake=1.2022, wake_min=1.1637, wake_max=1.2022, aux_peak=0.015546, lift_high=2.2913e-06, undershoot_mv=38.537, wake_peak_mv=2.243, aux_peak_ma=15.546, lift_us=1.4144, sleep_final_v=1.2023, sleep_tau_us=0, sleep_error_mv=2.7801, outside_us=0.0054, last_entry_us=0.0963
wake tt iwake=0.99m: before_wake=1.2051, wake_min=1.1815, wake_max=1.2051, aux_peak=0.0034794, lift_high=1.7154e-09, undershoot_mv=23.655, wake_peak_mv=5.144, aux_peak_ma=3.4794, lift_us=0.00095303, sleep_final_v=1.2051, sleep_tau_us=0, sleep_error_mv=5.4916, outside_us=0, last_entry_us=0
wake tt iwake=1.69m: before_wake=1.2051, wake_min=1.1779, wake_max=1.2051, aux_peak=0.0056062, lift_high=2.6626e-06, undershoot_mv=27.217, wake_peak_mv=5.144, aux_peak_ma=5.6062, lift_us=1.4792, sleep_final_v=1.2051, sleep_tau_us=0, sleep_error_mv=5.4916, outside_us=0, last_entry_us=0
wake tt iwake=9.99m: before_wake=1.2051, wake_min=1.1629, wake_max=1.2051, aux_peak=0.02086, lift_high=2.5317e-06, undershoot_mv=42.234, wake_peak_mv=5.144, aux_peak_ma=20.86, lift_us=1.4065, sleep_final_v=1.2051, sleep_tau_us=0, sleep_error_mv=5.4916, outside_us=0.008, last_entry_us=0.101
```

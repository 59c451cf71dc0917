Written by `make transitions` on 2026-12-25, one nominal run a case, `signoff sim benches/extra/transitions.toml` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic). Only the partial releases and the wakes 5 and 15 us after a sleep entry at tt were run by the target on the present design, with the gaps of 15 to 50 us at ss_cold and ff_hot below; the wakes to other loads, the sleep entries at every corner, the gaps of 30 and 50 us at tt, the partial releases at ss_cold and ff_hot and the `en` pulses of the full target were not run on it.

Figures printed by each run, as signoff sim printed them:

```
partial_release tt ifrom=10m: before_release=1.1993, release_max=1.2708, release_min=1.1748, release_end=1.1988, overshoot_mv=70.822, undershoot_mv=25.185, end_error_mv=-1.202, outside_us=1.4753, last_entry_us=11.064
partial_release tt ifrom=3.4m: before_release=1.1994, release_max=1.2655, release_min=1.1808, release_end=1.1992, overshoot_mv=65.502, undershoot_mv=19.172, end_error_mv=-0.805, outside_us=4.966, last_entry_us=5.743
sleep_wake tt gap=15u: before_wake=1.2034, wake_min=1.1695, lift_high=2.4436e-06, gap_us=15, fall_mv=33.91, undershoot_mv=30.505, lift_us=1.3576
sleep_wake tt gap=5u: before_wake=1.2362, wake_min=1.1692, lift_high=2.3672e-06, gap_us=5, fall_mv=67.004, undershoot_mv=30.808, lift_us=1.3151
```

Wakes back to 3.4 mA 15, 30 and 50 us after a sleep entry at ss_cold and ff_hot, from `signoff sim benches/extra/transitions.toml sleep_wake --corner C --samples 0 --at gap=15u,30u,50u` run on the same day on the present design, as signoff sim printed them:

```
sleep_wake ff_hot gap=15u: before_wake=1.2116, wake_min=1.1749, lift_high=2.582e-06, gap_us=15, fall_mv=36.698, undershoot_mv=25.09, lift_us=1.3041
sleep_wake ff_hot gap=30u: before_wake=1.2132, wake_min=1.1746, lift_high=2.5798e-06, gap_us=30, fall_mv=38.532, undershoot_mv=25.374, lift_us=1.3029
sleep_wake ff_hot gap=50u: before_wake=1.2131, wake_min=1.1747, lift_high=2.5791e-06, gap_us=50, fall_mv=38.36, undershoot_mv=25.292, lift_us=1.3026
sleep_wake ss_cold gap=15u: before_wake=1.2006, wake_min=1.1702, lift_high=2.2284e-06, gap_us=15, fall_mv=30.474, undershoot_mv=29.847, lift_us=1.3755
sleep_wake ss_cold gap=30u: before_wake=1.2003, wake_min=1.1725, lift_high=2.2231e-06, gap_us=30, fall_mv=27.738, undershoot_mv=27.484, lift_us=1.3723
sleep_wake ss_cold gap=50u: before_wake=1.2023, wake_min=1.172, lift_high=2.216e-06, gap_us=50, fall_mv=30.25, undershoot_mv=27.973, lift_us=1.3679
```

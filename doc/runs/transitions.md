Written by `make transitions` on 2026-12-25, one nominal run a case, `signoff sim benches/extra/transitions.toml` with the netlists that signoff/gyre.toml gives (aux_ldo and bias extracted, the other blocks schematic). Only the partial releases and the wakes 5 and 15 us after a sleep entry at tt were run on the present design; the wakes to other loads, the sleep entries at every corner, the other gaps and corners and the `en` pulses of the full target were not, for lack of time in the session that wrote this record.

Figures printed by each run, as signoff sim printed them:

```
partial_release tt ifrom=10m: before_release=1.1993, release_max=1.2708, release_min=1.1748, release_end=1.1988, overshoot_mv=70.822, undershoot_mv=25.185, end_error_mv=-1.202, outside_us=1.4753, last_entry_us=11.064
partial_release tt ifrom=3.4m: before_release=1.1994, release_max=1.2655, release_min=1.1808, release_end=1.1992, overshoot_mv=65.502, undershoot_mv=19.172, end_error_mv=-0.805, outside_us=4.966, last_entry_us=5.743
sleep_wake tt gap=15u: before_wake=1.2034, wake_min=1.1695, lift_high=2.4436e-06, gap_us=15, fall_mv=33.91, undershoot_mv=30.505, lift_us=1.3576
sleep_wake tt gap=5u: before_wake=1.2362, wake_min=1.1692, lift_high=2.3672e-06, gap_us=5, fall_mv=67.004, undershoot_mv=30.808, lift_us=1.3151
```

# gyre: a wake soon after a sleep entry falls past the undershoot limit

## 1. Failure

A load that drops from 3.4 mA to 10 uA and comes back to 3.4 mA within 50 us pulls VOUT further down than a wake from a settled sleep. At tt the wake falls 160.5 mV from its level 10 us after the entry, 137.7 mV after 20 us, 122.8 mV after 30 us and 81.1 mV after 50 us, against 49.97 mV for the `wake` bench (`sleep_wake` of `make transitions`, extracted, `doc/runs/transitions.md`). After 70, 100 and 200 us it falls 47.0, 49.8 and 50.0 mV (`signoff sim benches/extra/transitions.toml sleep_wake --corner tt --at gap=70u` and `--at gap=100u,200u`).

## 2. Cause

The entry overshoots by about 69 mV at tt and leaves VOUT above 1.236 V for 26.6 us, while the release clamp holds the array off and the code counts down. The auxiliary LDO cannot sink, so its OTA drives the pass gate off. The undershoot clamp lifts in every case above, about 1 to 1.4 us, and VOUT is back within 3.2 mV of its sleep level 50 us after the entry, yet the wake then falls 81.1 mV. The larger fall therefore comes from the auxiliary LDO, whose pass gate has not returned to its resting point, so the clamp's eight units carry the step with less help than from a settled sleep. This is inferred from the figures above; the gate voltage was not recorded.

## 3. Fix

Not fixed. The datasheet asks for at least 70 us of sleep after leaving 3.4 mA (sections 4 and 9), and `signoff/pending` holds the case as `wake_short_sleep`. Only tt was run. A fix would hold the pass gate near its resting point while VOUT is high, for example by clamping the OTA output's swing toward VIN, and must then be checked against the release overshoot and the sleep error.

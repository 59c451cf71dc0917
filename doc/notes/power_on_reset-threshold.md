# power_on_reset: release threshold

## 1. Failure

The first detectors released the controller far too low or too high on a 100 us ramp from 0 to 1.98 V (schematic simulation at tt, ss and ff from -20 to 85 C, in prototype decks of the cell that were not kept). A PMOS diode from VIN over a long NMOS pull-down, with a mirror of the diode as the sensor's load, released at 0.3 to 0.9 V. With regular-VT diodes instead of low-VT ones it released at 1.4 to 1.9 V, above the lowest rail. A later version let `por_n` follow VIN to about 0.15 V during a 2 us ramp before the sensor had decided.

## 2. Cause

Below about 1 V every device works in weak inversion, where the comparison of pull-up and sensor currents depends only on size ratios and on the difference between NMOS and PMOS thresholds, not on VIN. With the sensor's gate at a diode drop below VIN and its load a mirror of that diode, the sensor won at any VIN above a few hundred millivolts. Regular-VT PMOS diodes drop about 1 V, so the sum of thresholds lay above 1.62 V at cold. On a fast ramp the sensor's drain had no charge path to VIN, so the output inverter saw a low input.

## 3. Fix

The sensor's gate now sits at VIN/2, from two equal PMOS diodes each in its own well, so the divider holds at any current and leakage only pulls it toward reset. Its pull-ups are low-VT PMOS with their gates at ground, so they win in weak inversion at any VIN above about 0.3 V. The strong one is on only while reset is asserted, which gives the hysteresis. A 70 fF gate capacitor from the sensor's drain to VIN keeps the output low on a fast ramp. `por_start` (schematic) gives a release at 1.178 V at tt, 1.346 V at ss_cold and 0.985 V at ff_hot on a 1 ms ramp, `por_n` high 1.3 to 2.1 us after the start of a 2 us ramp, and 0.22 to 0.69 uA once released.

The reset re-arms only when VIN falls to about 0.3 V, so a brown-out that stays above that level is not detected.

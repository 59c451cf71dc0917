# gyre: sleep entry outside the band for more than 2 us

## 1. Failure

A step from 3.4 mA to 10 uA with a 100 ns edge leaves VOUT outside 1.2 V +/- 3 % for 4.31 us at tt (`signoff sim signoff/gyre.toml entry --corner tt --samples 0`, aux_ldo and bias extracted, the other blocks schematic), within the 5 us of the row `entry_settle` but above its 2 us design target. Before the faster count-down and the output sink it was 26.6 us.

## 2. Cause

VOUT peaks about 69 mV high about 150 ns after the edge, where the release clamp turns the array off, and stays above the band until the output sink pulls it back, which it may do only at code 0. The time is the sum of three parts:

| Part | Time at tt |
|---|---|
| Trip of the release clamp to the first falling-edge sample of `allow` | 0 to 1 us, by the phase of the edge |
| Count-down 12, 5, 2, 0 at three rising edges | 2.5 us |
| Sink from the peak back to +36 mV | about 0.7 us at 0.28 mA |

The first two parts, about 3 us, belong to the controller, so no sink can bring the total to 2 us.

## 3. Attempts

Each attempt ran the `entry` bench at tt from a copy of the design with one change.

| Attempt | Change | `entry_settle` | `short_wake` | Why it was not kept |
|---|---|---|---|---|
| 1 | count-down (code - 1) >> 1, sink 0.28 mA (the design) | 4.31 us | 74.3 mV | kept |
| 2 | count-down code >> 2 | 3.36 us | 66.5 mV | a release from 10 to 5 mA could cut 36 units to 9, and the auxiliary LDO, good for 2.5 mA, would be short by 2.7 mA |
| 3 | sink of 0.56 mA (R9 at half its length) | 3.96 us | 70.9 mV | saves only the sink's part, and a faster sink stops further below its trip level |

A count-down that reaches 0 within two clocks would meet 2 us, but only by dropping units that a partial release still needs. The design target stays open in `signoff/pending` with the figure of attempt 1.

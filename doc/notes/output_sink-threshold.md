# output_sink: trip level too close to the band edge at ff_hot

## 1. Failure

The first cut of the sink's comparator had two instances on the VREF side against one on the VOUT side. It tripped 29 mV above VREF at tt, 23.6 mV at ss_cold and 35.9 mV at ff_hot, so at ff_hot the sink would stop at the edge of 1.2 V +/- 3 % and a part with a few millivolts of offset would stay outside the band after a sleep entry (`signoff sim benches/extra/blocks.toml output_sink_dc --corner C`, schematic).

## 2. Cause

The pair works in weak inversion at 0.3 uA, so its built-in offset is n Vt ln(2), about 23 mV at 27 C. That is proportional to absolute temperature, and at 85 C with the fast corner's slope factor it reaches about 32 mV. The mirror's systematic offset adds about 6 mV at every corner.

## 3. Fix

Two instances on the VOUT side against three on the VREF side, a ratio of 1.5, and a mirror of 8 um2 a device. The same bench now gives 18.4 mV at tt, 14.4 mV at ss_cold and 23.5 mV at ff_hot, and the sink stops 6.5, 3.7 and 11.3 mV above VREF on the fall of 10 nF under its own current. The trip stays above the highest sleep level (13 mV at ff_hot) and below the band edge with about 10 mV to spare on either side for mismatch.

# release_clamp: mirror headroom at ss_cold

## 1. Failure

The first cut had a pfet_01v8 current mirror (W = 2 um, L = 1 um) over the NMOS input pair (W = 4 um, L = 0.5 um). At ss_cold the trip level fell from the 62 mV set by the divider to 39 mV, although the divider ratio does not depend on the corner.

The table below gives the trip level of V(vout) - V(vref) from a copy of `benches/blocks/release_clamp_speed.sp` run on a netlist copy with that mirror (schematic simulation, tail 2 uA scaled to 0.64x and 1.6x at the corners).

| Corner | Tail (uA) | Mirror node (V) | Trip (mV) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 2.0 | 0.69 | 60.7 |
| ss_cold, 1.62 V, -20 C | 1.28 | 0.47 | 38.9 |
| ff_hot, 1.98 V, 85 C | 3.2 | 0.93 | 63.3 |

## 2. Cause

With the inputs near 1.2 V the common source of the pair sits near 0.5 V. The regular-VT PMOS diode needs about 1.15 V of VSG at ss, -20 C, so at 1.62 V the mirror node falls below the common source and M1 leaves saturation. The pair is then unbalanced by the drain voltage, not by the input.

## 3. Fix

M3 and M4 are pfet_01v8_lvt with the same size, which lowers the mirror VSG to about 0.6 V at tt and 0.72 V at ss_cold, so M1 keeps more than 0.3 V of VDS at every corner. The pair was lengthened to L = 1 um (4 um2) for offset. The LVT mirror leaves a systematic offset of about +6 mV at tt, so R2 was shortened from 45 um to 41 um to bring the tt trip back near 60 mV.

The table below gives the trip level of the final schematic from `benches/blocks/release_clamp_dc.sp` at each corner (schematic simulation). The figures were made from corner copies of the deck, and the deck itself runs at each corner as `signoff sim benches/extra/blocks.toml release_clamp_dc --corner C`.

| Corner | Trip (mV) | Release (mV) |
|---|---|---|
| tt, 1.8 V, 27 C | 63.8 | 51.3 |
| ss_cold, 1.62 V, -20 C | 59.4 | 47.3 |
| ff_hot, 1.98 V, 85 C | 68.4 | 56.0 |

The remaining 9 mV spread comes from the comparator's systematic offset, not from the divider.

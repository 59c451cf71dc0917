# release_clamp: first-stage load and trip delay

## 1. Failure

With the first inverter sized W = 1 um, L = 0.15 um (PMOS) and W = 0.42 um, L = 1 um (NMOS), `benches/blocks/release_clamp_speed.sp` gave a delay of 25.4 ns at tt from VOUT crossing the trip level at 1 V/us to `hold` at VIN/2 (schematic simulation). That left no margin for the 30 ns limit at ss_cold.

## 2. Cause

The comparator output `cmp_out` is driven by at most the 2 uA tail and by a transconductance near 25 uS in weak inversion. Near the trip point it behaves as an integrator, so the delay grows with the square root of its capacitance and of the swing it must make from VIN to the first inverter's switching point. The long NMOS of the first inverter alone added about 4 fF to `cmp_out`.

## 3. Fix

The first inverter is minimum size, with an LVT PMOS (W = 0.42 um, L = 0.35 um) so that its switching point sits high and `cmp_out` needs a smaller swing. A feed-forward MIM capacitor from `vout` to the mirror node was also tried on a netlist copy, but it gained only 2 to 4 ns on the rising edge and was left out.

The table below gives the delays of the final schematic from `benches/blocks/release_clamp_speed.sp` at each corner, with 250 fF on `hold` (schematic simulation). The figures were made from corner copies of the deck, and the deck itself runs at each corner as `signoff sim benches/extra/blocks.toml release_clamp_speed --corner C`.

| Corner | Tail (uA) | Trip delay (ns) | Release delay (ns) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 2.0 | 18.3 | 15.6 |
| ss_cold, 1.62 V, -20 C | 1.28 | 20.9 | 19.0 |
| ff_hot, 1.98 V, 85 C | 3.2 | 15.7 | 13.4 |

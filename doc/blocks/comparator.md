# comparator: first cut

## 1. Design

The comparator is a StrongARM latch with a PMOS input pair, because both inputs sit near 0.3 V. A two-inverter clock buffer drives the PMOS tail and four NMOS reset switches. While `clk` is high the internal nodes `xa`, `xb`, `outa` and `outb` are held at `vss`. At the falling edge the tail turns on and the latch regenerates, and `outb` rises when V(inp) > V(inn). Each latch output drives an inverter with a long NMOS, whose trip point lies above the common-mode rise of the outputs before regeneration. A NAND SR latch follows, and `more` is buffered from `qb`. When the latch returns to reset, both inverter outputs go high and the SR latch holds, so `more` does not move at the rising edge. No branch carries static current.

## 2. Ports

The ports are netlisted in the order given below.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 1 MHz, VIN levels, decision at the falling edge |
| `inp` | input | sense voltage, about 0.3 V |
| `inn` | input | 0.3 V reference tap |
| `more` | output | high when V(inp) > V(inn), held until the next decision |
| `vin` | supply | 1.62 to 1.98 V |
| `vss` | ground | |

## 3. Devices

The sizes below are those of the schematic, with L = 0.15 um unless given.

| Device | Type | W / L (um) | Reason |
|---|---|---|---|
| `Minp`, `Minn` | pfet_01v8 | 3 / 1 | 3 um2, 3.4 mV sigma of the pair with 5.9 mV um |
| `Mtail` | pfet_01v8 | 1 / 0.15 | small, the switched charge sets the supply current |
| `Mlpa`, `Mlpb` | pfet_01v8 | 1 / 0.3 | regeneration pair |
| `Mlna`, `Mlnb` | nfet_01v8 | 0.5 / 0.3 | regeneration pair, outputs start low |
| `Mrxa`, `Mrxb`, `Mroa`, `Mrob` | nfet_01v8 | 0.42 | reset to `vss` |
| `Msap`, `Msbp` / `Msan`, `Msbn` | pfet / nfet | 0.84 / 0.42 x 1 | trip point near 1 V |
| SR latch, 8 devices | pfet / nfet | 0.84 | NAND2 pair |
| `Mop` / `Mon` | pfet / nfet | 0.84 / 0.42 | `more` buffer |
| `Mck1p` / `Mck1n`, `Mck2p` / `Mck2n` | pfet / nfet | 0.84 / 0.42, 1.68 / 0.84 | clock buffer |

`Cw_clkd` (5 fF) is the wire load estimate of the buffered clock.

## 4. Results

The results below come from `comparator_decide.sp` run at each corner as `signoff sim benches/extra/blocks.toml comparator_decide --corner C` (schematic simulation). The clock has 2 ns edges behind 2 kOhm. Each input is driven through a copy of the aux_ldo network that feeds it: `vtap` from the 1.2 V reference through its eight-unit res_high_po divider, `vsense` from a current into the sense unit and the two units in parallel behind it, each with its 0.6 pF MIM capacitor.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Decision at +1, -1, +10, -10 mV | correct | correct | correct |
| Delay, falling `clk` to `more`, 1 mV (ns) | 2.26 | 5.63 | 1.44 |
| Delay at 10 mV (ns) | 1.86 | 4.10 | 1.27 |
| `more` held across the rising edge | yes | yes | yes |
| Kickback on `vsense`, peak (mV) | 16.3 | 8.1 | 26.8 |
| Kickback on `vtap`, peak (mV) | 15.8 | 7.8 | 26.2 |
| Kickback, differential peak (mV) | 3.2 | 2.2 | 4.3 |

Both inputs see 75 kOhm and 0.6 pF, so the kicks on the two sides lie within 3% of each other and their difference has died away long before the next decision (residue below 16 uV at every corner).

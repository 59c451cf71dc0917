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

The results below come from `comparator_decide.sp` (schematic simulation). The clock has 2 ns edges behind 2 kOhm, each input is fed through 50 kOhm with 1.5 pF to ground around 0.3 V, and `more` is loaded with 5 fF. The ss_cold and ff_hot figures come from corner copies of the same deck at 1.62 V, -20 C and 1.98 V, 85 C with the "high" and "low" resistor and capacitor sets.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Decision at +1, -1, +10, -10 mV | correct | correct | correct |
| Delay, falling `clk` to `more`, 1 mV (ns) | 2.25 | 5.6 | 1.44 |
| Delay at 10 mV (ns) | 1.86 | 4.1 | 1.27 |
| `more` held across the rising edge | yes | yes | yes |
| Kickback on one input, peak (mV) | 7.0 | 3.9 | 10.2 |
| Kickback, differential peak (mV) | 1.3 | 1.0 | 1.5 |
| Average supply current at 1 MHz (uA) | 0.11 | 0.08 | 0.35 |

The kickback is mostly common mode and occurs at the falling edge, when the tail node charges. It decays with the 75 ns time constant of the input filter, long before the next decision. The losing latch output peaks at 0.63 V at tt (0.53 V at ss_cold, 0.67 V at ff_hot), and the inverter behind it moves by less than 0.1 V.

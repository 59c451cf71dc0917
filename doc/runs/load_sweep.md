Written by `make load-sweep` on 2026-12-25 from `signoff sim benches/extra/load_sweep.toml load_sweep` at tt, netlists as signoff/gyre.toml gives them, aux_ldo and bias extracted and the other blocks schematic.

Each run is the `steady` testbench (`benches/extra/load_sweep.sp`, same board and controller current) at 1.8 V and 27 C with a resistive load. It runs for 100 us, so that the code can climb to a 10 mA load, and every figure is taken from 85 to 100 us. The settled code is the lowest and highest array code in that window. The table below gives one run a load. Every run is complete.

| Load (mA) | Mean output (V) | Ripple (mV) | Efficiency (%) | Settled code | Auxiliary current, mean (mA) | Auxiliary current, lowest (mA) | Quiescent (uA) | Run |
|--:|--:|--:|--:|--:|--:|--:|--:|---|
| 0.1 | 1.2015 | 0.00 | 70.76 | 0 | 0.101 | 0.101 | 41.38 | complete |
| 0.2 | 1.2005 | 0.00 | 82.49 | 0 | 0.201 | 0.201 | 42.47 | complete |
| 0.4 | 1.1996 | 0.00 | 90.00 | 0 | 0.401 | 0.401 | 44.45 | complete |
| 0.7 | 1.1992 | 4.60 | 93.83 | 0 to 1 | 0.570 | 0.438 | 46.00 | complete |
| 1 | 1.1991 | 4.34 | 95.56 | 1 to 2 | 0.614 | 0.481 | 46.38 | complete |
| 1.5 | 1.1991 | 4.32 | 97.01 | 3 to 4 | 0.601 | 0.469 | 46.27 | complete |
| 2 | 1.1992 | 4.32 | 97.74 | 5 to 6 | 0.588 | 0.457 | 46.15 | complete |
| 2.6 | 1.1990 | 3.88 | 98.23 | 7 to 8 | 0.675 | 0.544 | 46.91 | complete |
| 3.4 | 1.1994 | 8.59 | 98.66 | 10 to 12 | 0.609 | 0.326 | 46.32 | complete |
| 4.5 | 1.1993 | 4.36 | 99.00 | 15 to 16 | 0.524 | 0.396 | 45.59 | complete |
| 6 | 1.1994 | 4.42 | 99.25 | 21 to 22 | 0.487 | 0.362 | 45.25 | complete |
| 10 | 1.1990 | 3.43 | 99.54 | 36 to 37 | 0.644 | 0.509 | 46.65 | complete |

`doc/plots/load_sweep.png` plots the ripple and the settled code against load.

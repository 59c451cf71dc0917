Written by `make wake-mismatch` (scripts/mismatch.tcl) on 2026-12-25, 10 fixed-seed samples of `wake` at ff_hot, netlists as signoff/gyre.toml gives them (aux_ldo and bias extracted).

| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| `wake.undershoot_mv` | ff_hot | 10 | 38.58 | 38.3 | 2.43 | 33.16 | 42.93 | 31.02 to 45.59 | at most 60 | met |
| `wake.sleep_error_mv` | ff_hot | 10 | 13.08 | 13.38 | 1.63 | 10.69 | 15.49 | 8.489 to 18.26 | at most 20 | met |

Written by `make wake-mismatch` (scripts/mismatch.tcl) on 2026-12-25, 10 fixed-seed samples of `wake` at ff_hot, netlists as signoff/gyre.toml gives them (aux_ldo and bias extracted).

| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| `wake.undershoot_mv` | ff_hot | 10 | 51.8 | 53.19 | 1.82 | 50.75 | 55.98 | 47.74 to 58.65 | at most 60 | met |
| `wake.sleep_error_mv` | ff_hot | 10 | 13.12 | 13.03 | 1.56 | 9.963 | 15.19 | 8.334 to 17.72 | at most 20 | met |

Written by `make wake-mismatch` (scripts/mismatch.tcl) on 2026-12-25, 10 fixed-seed samples of `wake` at ff_hot, netlists as signoff/gyre.toml gives them (aux_ldo and bias extracted).

| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| `wake.undershoot_mv` | ff_hot | 10 | 51.82 | 52.82 | 1.28 | 51.4 | 54.97 | 48.98 to 56.67 | at most 60 | met |
| `wake.sleep_error_mv` | ff_hot | 10 | 13.12 | 12.92 | 1.68 | 9.597 | 14.99 | 7.87 to 17.96 | at most 20 | met |

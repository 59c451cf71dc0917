Written by `make mismatch-table` (scripts/mismatch.tcl) from the runs in build/mismatch (those of `make mismatch`) on 2026-12-24, 30 fixed-seed samples a run, schematic netlists of every block.

| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| `steady.vout_mean_v` | tt | 30 | 1.199 | 1.2 | 0.0016 | 1.196 | 1.202 | 1.195 to 1.204 | 1.18 to 1.22 | met |
| `steady.vout_mean_v` | ss_cold | 30 | 1.198 | 1.199 | 0.00162 | 1.195 | 1.202 | 1.194 to 1.204 | 1.18 to 1.22 | met |
| `steady.vout_mean_v` | ff_hot | 30 | 1.202 | 1.202 | 0.00205 | 1.195 | 1.205 | 1.195 to 1.208 | 1.18 to 1.22 | met |
| `steady.ripple_mv` | tt | 30 | 10.29 | 5.834 | 1.71 | 3.431 | 10.31 | 0.6906 to 10.98 | at most 10 | missed |
| `steady.ripple_mv` | ss_cold | 30 | 4.58 | 5.178 | 1.76 | 3.045 | 11.23 | -0.1131 to 10.47 | at most 10 | missed |
| `steady.ripple_mv` | ff_hot | 30 | 11.33 | 11 | 7.55 | 5.505 | 47.45 | -11.65 to 33.65 | at most 10 | missed |
| `full_load.spare_units` | ss_cold_temp_85.0 | 30 | 20 | 21.07 | 3.69 | 14 | 28 | 10.01 to 32.12 | at least 4 | met |
| `full_load.error_mv` | ss_cold_temp_85.0 | 30 | 1.47 | 1.304 | 1.04 | 0.149 | 4.121 | -1.806 to 4.414 | at most 20 | met |

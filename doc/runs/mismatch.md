Written by `make mismatch-table` (scripts/mismatch.tcl) from the runs in build/mismatch (those of `make mismatch`) on 2026-12-24, 30 fixed-seed samples a run, schematic netlists of every block.

| Figure | Corner | Samples | Nominal | Mean | Sigma | Least | Greatest | Mean -/+ 3 sigma | Target | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| `steady.vout_mean_v` | tt | 30 | 1.199 | 1.2 | 0.0016 | 1.196 | 1.202 | 1.195 to 1.204 | 1.18 to 1.22 | met |
| `steady.vout_mean_v` | ss_cold | 30 | 1.198 | 1.199 | 0.00162 | 1.195 | 1.202 | 1.194 to 1.204 | 1.18 to 1.22 | met |
| `steady.vout_mean_v` | ff_hot | 30 | 1.202 | 1.202 | 0.00152 | 1.199 | 1.205 | 1.198 to 1.207 | 1.18 to 1.22 | met |
| `steady.ripple_mv` | tt | 30 | 10.31 | 5.812 | 1.69 | 3.44 | 10.31 | 0.7282 to 10.9 | at most 10 | missed |
| `steady.ripple_mv` | ss_cold | 30 | 4.582 | 5.182 | 1.77 | 3.046 | 11.24 | -0.1187 to 10.48 | at most 10 | missed |
| `steady.ripple_mv` | ff_hot | 30 | 11.11 | 7.918 | 2.65 | 5.153 | 13.41 | -0.01775 to 15.85 | at most 10 | missed |
| `full_load.spare_units` | ss_cold_temp_85.0 | 30 | 20 | 21.07 | 3.69 | 14 | 28 | 10.01 to 32.12 | at least 4 | met |
| `full_load.error_mv` | ss_cold_temp_85.0 | 30 | 1.47 | 1.302 | 1.04 | 0.149 | 4.122 | -1.81 to 4.414 | at most 20 | met |

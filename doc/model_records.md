# Model and trim records

These records were made by `make model-records` on the schematic. Each row is one run of the model bench: the trimmed code found by the search, the filter's cutoff there, the model's cutoff from block simulations at the same corner, temperature and code, and the filter's group delay at 100 kHz and its largest value up to the cutoff. The corners are typical (tt, 3.3 V, 27 C) and, swept in temperature, records_tt (tt, 3.3 V), records_ss (ss with wcs passives, 3.0 V) and records_ff (ff with bcs passives, 3.6 V).

This table is from a partial run of those commands: records_tt lacks -5 C, where the block deck's output was split by an ngspice note before the fix that echoes every value at the end, and records_ff holds only the temperatures listed. The runs were made before the bias cell's 20 pF on vbn was added, which moves no operating point.

| Corner | Temperature (C) | Code | Cutoff (MHz) | Model cutoff (MHz) | Model error (%) | Group delay at 100 kHz (ns) | Largest in-band group delay (ns) |
|---|---|---|---|---|---|---|---|
| typical | 27 | 16 | 20.102 | 20.122 | 0.10 | 26.14 | 42.28 |
| records_tt | -20 | 15 | 20.247 | 20.281 | 0.17 | 26.30 | 43.33 |
| records_tt | -15 | 15 | 20.211 | 20.235 | 0.12 | 26.35 | 43.39 |
| records_tt | -10 | 15 | 20.174 | 20.198 | 0.12 | 26.40 | 43.50 |
| records_tt | 0 | 15 | 20.100 | 20.125 | 0.12 | 26.50 | 43.71 |
| records_tt | 5 | 15 | 20.063 | 20.079 | 0.08 | 26.55 | 43.82 |
| records_tt | 10 | 15 | 20.026 | 20.043 | 0.09 | 26.61 | 43.92 |
| records_tt | 15 | 15 | 19.988 | 19.997 | 0.05 | 26.66 | 44.03 |
| records_tt | 20 | 15 | 19.947 | 19.958 | 0.05 | 26.72 | 44.15 |
| records_tt | 25 | 15 | 19.899 | 19.913 | 0.07 | 26.78 | 44.25 |
| records_tt | 30 | 16 | 20.080 | 20.088 | 0.04 | 26.17 | 42.31 |
| records_tt | 35 | 16 | 20.043 | 20.055 | 0.06 | 26.22 | 42.41 |
| records_tt | 40 | 16 | 20.005 | 20.018 | 0.07 | 26.27 | 42.53 |
| records_tt | 45 | 16 | 19.968 | 19.970 | 0.01 | 26.33 | 42.64 |
| records_tt | 50 | 16 | 19.925 | 19.934 | 0.04 | 26.39 | 42.75 |
| records_tt | 55 | 16 | 19.878 | 19.888 | 0.05 | 26.44 | 42.86 |
| records_tt | 60 | 16 | 19.831 | 19.849 | 0.09 | 26.50 | 42.98 |
| records_tt | 65 | 17 | 20.169 | 20.195 | 0.13 | 26.08 | 42.30 |
| records_tt | 70 | 17 | 20.127 | 20.149 | 0.11 | 26.14 | 42.37 |
| records_tt | 75 | 17 | 20.085 | 20.107 | 0.11 | 26.20 | 42.44 |
| records_tt | 80 | 17 | 20.043 | 20.064 | 0.10 | 26.26 | 42.56 |
| records_tt | 85 | 17 | 20.001 | 20.018 | 0.09 | 26.33 | 42.69 |
| records_ss | -20 | 25 | 20.193 | 20.217 | 0.12 | 25.72 | 41.15 |
| records_ss | -15 | 25 | 20.156 | 20.177 | 0.10 | 25.77 | 41.21 |
| records_ss | -10 | 25 | 20.119 | 20.137 | 0.09 | 25.82 | 41.27 |
| records_ss | -5 | 25 | 20.081 | 20.088 | 0.04 | 25.87 | 41.37 |
| records_ss | 0 | 25 | 20.043 | 20.055 | 0.06 | 25.92 | 41.47 |
| records_ss | 5 | 25 | 20.006 | 20.018 | 0.06 | 25.98 | 41.58 |
| records_ss | 10 | 25 | 19.967 | 19.967 | 0.00 | 26.03 | 41.68 |
| records_ss | 15 | 25 | 19.923 | 19.928 | 0.03 | 26.09 | 41.79 |
| records_ss | 20 | 25 | 19.875 | 19.888 | 0.07 | 26.15 | 41.90 |
| records_ss | 25 | 25 | 19.827 | 19.843 | 0.08 | 26.20 | 42.00 |
| records_ss | 30 | 25 | 19.779 | 19.798 | 0.10 | 26.26 | 42.11 |
| records_ss | 35 | 26 | 20.190 | 20.214 | 0.12 | 25.75 | 41.24 |
| records_ss | 40 | 26 | 20.146 | 20.165 | 0.09 | 25.81 | 41.31 |
| records_ss | 45 | 26 | 20.103 | 20.119 | 0.08 | 25.87 | 41.40 |
| records_ss | 50 | 26 | 20.060 | 20.073 | 0.07 | 25.93 | 41.52 |
| records_ss | 55 | 26 | 20.016 | 20.025 | 0.04 | 25.99 | 41.65 |
| records_ss | 60 | 26 | 19.973 | 19.985 | 0.06 | 26.06 | 41.77 |
| records_ss | 65 | 26 | 19.925 | 19.934 | 0.05 | 26.12 | 41.89 |
| records_ss | 70 | 26 | 19.870 | 19.882 | 0.06 | 26.19 | 42.02 |
| records_ss | 75 | 26 | 19.816 | 19.834 | 0.09 | 26.25 | 42.14 |
| records_ss | 80 | 27 | 20.224 | 20.254 | 0.15 | 25.74 | 41.31 |
| records_ss | 85 | 27 | 20.175 | 20.208 | 0.16 | 25.81 | 41.39 |
| records_ff | -20 | 5 | 20.015 | 20.031 | 0.08 | 27.01 | 45.42 |
| records_ff | 85 | 7 | 20.002 | 20.025 | 0.11 | 27.07 | 45.58 |

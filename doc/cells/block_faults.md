Written by `python -m welgen.benches.crossings` from `signoff sim` runs on the schematic, with switch_half_width planted. A value marked as a miss is outside its row.

## classe_base with switch_half_width planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -0.667 | 31.61 | 38.82 | 0.772 | 0.772 | 113.94 | 58.55 | 10.42 | 0.131 |
| slow_hot | -3.93 | **19.82** (miss) | 28.15 (under the stretch) | 0.607 | 0.607 | 176.46 | 74.85 | 32.41 | 0.177 |
| fast_cold | 2.05 | 44.02 | 50.47 | 0.970 | 0.970 | 71.41 | 45.67 | 11.05 | 0.094 |
| slow_cold | -1.45 | 33.04 | 39.84 | 0.690 | 0.690 | 168.96 | 70.41 | 21.31 | 0.166 |
| fast_hot_low | -3.33 | 21.28 | 29.73 (under the stretch) | 0.624 | 0.624 | 116.44 | 60.38 | 44.74 | 0.290 |
| fast_hot_high | 0.221 | 31.83 | 39.37 | 0.872 | 0.872 | 76.42 | 48.69 | 47.23 | 0.068 |
| slow_bcs | -3.99 | **19.51** (miss) | 27.80 (under the stretch) | 0.617 | 0.618 | 126.41 | 52.50 | 32.99 | 0.177 |
| fast_wcs | 2.12 | 44.73 | 51.25 | 0.949 | 0.949 | 96.52 | 65.43 | 10.55 | 0.092 |

## classe_bypass with switch_half_width planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -2.65 | 32.96 | 39.81 | 0.760 | 0.760 | 113.68 | 58.84 | 5.85 | 0.135 |
| slow_hot | **-5.81** (miss) | 20.52 | 28.04 (under the stretch) | 0.601 | 0.601 | 181.20 | 75.55 | 26.99 | 0.180 |
| fast_cold | -0.195 | 45.86 | 52.46 | 0.956 | 0.956 | 66.16 | 45.77 | 7.26 | 0.084 |
| slow_cold | -3.37 | 34.10 | 40.42 | 0.677 | 0.677 | 171.20 | 71.07 | 10.06 | 0.168 |
| fast_hot_low | **-5.26** (miss) | 22.12 | 29.91 (under the stretch) | 0.619 | 0.619 | 116.19 | 61.20 | 52.25 | 0.294 |
| fast_hot_high | -1.80 | 33.98 | 41.39 | 0.870 | 0.870 | 73.66 | 48.89 | 52.68 | 0.048 |
| slow_bcs | **-5.88** (miss) | 20.85 | 28.57 (under the stretch) | 0.621 | 0.621 | 123.67 | 53.12 | 21.35 | 0.180 |
| fast_wcs | 0.052 | 46.00 | 52.32 | 0.915 | 0.915 | 96.20 | 65.37 | 7.06 | 0.074 |

Written by `python -m welgen.benches.crossings` from `signoff sim` runs on the schematic, with c0_missing planted. A value marked as a miss is outside its row.

## classe_base with c0_missing planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 0.969 | 34.14 | 45.62 | 0.865 | 0.865 | 108.91 | 64.51 | 10.41 | 0.209 |
| slow_hot | -1.75 | 22.58 | 35.40 | 0.677 | 0.677 | 168.91 | 81.47 | 36.45 | 0.239 |
| fast_cold | 3.23 | 45.58 | 56.08 | 1.08 | 1.08 | 68.87 | 50.56 | 11.01 | 0.118 |
| slow_cold | 0.150 | 35.74 | 46.84 | 0.772 | 0.772 | 158.91 | 76.43 | 20.61 | 0.228 |
| fast_hot_low | -1.43 | 22.96 | 35.99 | 0.692 | 0.692 | 111.39 | 67.06 | 70.65 | 0.344 |
| fast_hot_high | 1.90 | 34.37 | 45.96 | 0.980 | 0.980 | 73.87 | 54.01 | 70.61 | 0.089 |
| slow_bcs | -1.90 | 22.04 | 34.47 | 0.687 | 0.687 | 123.86 | 57.97 | 34.66 | 0.249 |
| fast_wcs | 3.36 | 46.75 | 57.66 | 1.06 | 1.06 | 91.43 | 71.36 | 10.52 | 0.112 |

## classe_bypass with c0_missing planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -1.11 | 35.31 | 46.79 | 0.815 | 0.815 | 106.19 | 65.02 | 6.14 | 0.199 |
| slow_hot | -3.63 | 23.61 | 35.65 | 0.645 | 0.645 | 171.20 | 82.70 | 34.74 | 0.245 |
| fast_cold | 0.842 | 46.72 | 58.05 | 1.02 | 1.02 | 63.66 | 50.76 | 7.22 | 0.088 |
| slow_cold | -1.84 | 36.78 | 47.61 | 0.723 | 0.723 | 163.69 | 77.74 | 9.61 | 0.234 |
| fast_hot_low | -3.39 | 23.89 | 36.42 | 0.662 | 0.662 | 111.17 | 67.60 | 85.73 | 0.311 |
| fast_hot_high | -0.282 | 35.84 | 47.84 | 0.940 | 0.940 | 66.17 | 54.40 | 83.58 | 0.053 |
| slow_bcs | -3.88 | 23.26 | 35.38 | 0.668 | 0.668 | 121.16 | 58.72 | 24.79 | 0.256 |
| fast_wcs | 1.19 | 47.63 | 58.77 | 0.971 | 0.971 | 91.19 | 71.72 | 7.05 | 0.077 |

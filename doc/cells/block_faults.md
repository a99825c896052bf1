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
| fast_hot_wcs_high | -0.735 | 24.69 | 32.57 (under the stretch) | 0.778 | 0.778 | 101.48 | 69.47 | 56.01 | 0.067 |
| fast_hot_wcs_low | -3.32 | 21.36 | 29.84 (under the stretch) | 0.618 | 0.618 | 136.46 | 71.05 | 48.72 | 0.292 |

## classe_bypass with switch_half_width planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -2.65 | 32.84 | 39.79 | 0.760 | 0.760 | 113.68 | 59.08 | 3.66 | 0.136 |
| slow_hot | **-5.83** (miss) | 20.36 | 28.00 (under the stretch) | 0.601 | 0.601 | 181.20 | 75.72 | 7.70 | 0.181 |
| fast_cold | -0.200 | 45.76 | 52.43 | 0.956 | 0.956 | 66.16 | 45.91 | 8.01 | 0.083 |
| slow_cold | -3.38 | 33.97 | 40.38 | 0.677 | 0.677 | 173.70 | 71.11 | 4.99 | 0.169 |
| fast_hot_low | **-5.28** (miss) | 21.93 | 29.84 (under the stretch) | 0.619 | 0.619 | 116.19 | 61.37 | 16.53 | 0.297 |
| fast_hot_high | -1.81 | 33.83 | 41.33 | 0.870 | 0.870 | 73.66 | 49.05 | 25.47 | 0.051 |
| slow_bcs | **-5.90** (miss) | 20.70 | 28.53 (under the stretch) | 0.621 | 0.621 | 126.16 | 53.24 | 7.69 | 0.182 |
| fast_wcs | 0.047 | 45.89 | 52.30 | 0.915 | 0.915 | 96.20 | 65.61 | 7.92 | 0.086 |
| fast_hot_wcs_high | -2.69 | 24.98 | 32.29 (under the stretch) | 0.765 | 0.765 | 103.70 | 69.95 | 28.27 | 0.056 |
| fast_hot_wcs_low | **-5.25** (miss) | 21.78 | 29.61 (under the stretch) | 0.611 | 0.611 | 138.70 | 72.70 | 17.83 | 0.299 |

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
| fast_hot_wcs_high | 0.936 | 25.88 | 38.57 | 0.860 | 0.860 | 93.93 | 76.27 | 90.54 | 0.081 |
| fast_hot_wcs_low | -1.37 | 23.22 | 36.46 | 0.687 | 0.687 | 128.93 | 78.96 | 80.32 | 0.341 |

## classe_bypass with c0_missing planted

| Condition | Pout (dBm) | PAE (%) | DE (%) | Peak (V) | Peak while enabling (V) | t90 (ns) | Bias time constant (ns) | Power-down (nA) | Least device margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| typical | -1.11 | 35.22 | 46.77 | 0.815 | 0.815 | 108.67 | 65.19 | 3.66 | 0.218 |
| slow_hot | -3.64 | 23.50 | 35.63 | 0.645 | 0.645 | 173.69 | 82.66 | 8.69 | 0.246 |
| fast_cold | 0.840 | 46.66 | 58.04 | 1.02 | 1.02 | 63.66 | 51.06 | 7.99 | 0.106 |
| slow_cold | -1.85 | 36.69 | 47.58 | 0.723 | 0.723 | 166.19 | 77.79 | 4.85 | 0.235 |
| fast_hot_low | -3.40 | 23.78 | 36.38 | 0.662 | 0.662 | 111.17 | 67.71 | 24.13 | 0.339 |
| fast_hot_high | -0.289 | 35.75 | 47.82 | 0.940 | 0.940 | 66.17 | 54.59 | 32.38 | 0.078 |
| slow_bcs | -3.89 | 23.16 | 35.35 | 0.668 | 0.668 | 121.16 | 58.75 | 8.14 | 0.257 |
| fast_wcs | 1.18 | 47.55 | 58.76 | 0.971 | 0.971 | 91.19 | 71.93 | 7.89 | 0.105 |
| fast_hot_wcs_high | -1.01 | 26.47 | 38.60 | 0.813 | 0.813 | 96.19 | 77.25 | 38.38 | 0.080 |
| fast_hot_wcs_low | -3.29 | 24.00 | 36.60 | 0.652 | 0.652 | 131.19 | 79.76 | 27.02 | 0.339 |

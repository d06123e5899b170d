| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power gain at 2.4 GHz | at least 10 | 10.959 | dB | tt_wcs | 10.959 | 10.959 | met on the schematic |
| Output third-order intercept | at least 13 | 20.05 | dBm | tt_wcs | 20.05 | 20.05 | met on the schematic |
| Determinant \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.96357 |  | tt_wcs | 0.96357 | 0.96357 | met on the schematic |

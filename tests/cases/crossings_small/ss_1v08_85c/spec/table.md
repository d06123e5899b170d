| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Power gain at 2.4 GHz | at least 10 | 10.43 | dB | ss_cold temp=85.0 vdd=1.08 | 10.43 | 10.43 | met on the schematic |
| Output third-order intercept | at least 13 | 12.51 | dBm | ss_cold temp=85.0 vdd=1.08 | 12.51 | 12.51 | missed on the schematic |
| Determinant \|delta\|, greatest from 0.1 to 10 GHz | at most 1 | 0.96345 |  | ss_cold temp=85.0 vdd=1.08 | 0.96345 | 0.96345 | met on the schematic |

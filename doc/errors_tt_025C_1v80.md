# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

35 sample nets, both edges. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst | Where | Median of magnitudes |
|---|---|---|---|---|
| T_AB, driver delay | 1 | 30.89 | wired_poly_l4000 fall | 4.46 |
| T_AB, driver delay | 2 | 3.60 | stub_li1_x02_l4000 rise | 1.13 |
| T_AB, driver delay | 3 | 4.57 | stub_li1_x02_l4000 rise | 1.11 |
| T_BC, wire delay | 1 | 11.69 | stub_li1_x02_l3000 fall load 0 | 2.90 |
| T_BC, wire delay | 2 | 9.24 | fanout3_li1 fall load 0 | 2.53 |
| T_BC, wire delay | 3 | 8.74 | fanout3_li1 fall load 0 | 2.86 |
| T_AC, path delay | 1 | 10.76 | fanout3_mixed fall load 0 | 4.26 |
| T_AC, path delay | 2 | 2.43 | stub_li1_x02_l3000 fall load 0 | 0.71 |
| T_AC, path delay | 3 | 4.17 | fanout3_li1 fall load 0 | 0.85 |
| slew at B | 1 | 19.84 | stub_li1_x02_l4000 rise | 9.34 |
| slew at B | 2 | 29.40 | fanout3_li1 fall | 1.31 |
| slew at B | 3 | 11.15 | wired_plain_l4000 fall | 0.86 |

Order 3 against the rc_reference (the fitted driver into the same ladder):

| Figure | Worst | Where |
|---|---|---|
| T_AB, driver delay | 0.34 | wired_plain_l4000 fall |
| T_BC, wire delay | 8.22 | fanout3_li1 fall load 0 |
| T_AC, path delay | 3.21 | fanout3_li1 fall load 2 |
| slew at B | 8.32 | fanout3_li1 fall |

## Histograms against the transistor reference

Counts of errors in each bin, in percent.

### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 14 | 9 |
| -2 to -1 | 0 | 5 | 2 |
| -1 to 0 | 0 | 16 | 13 |
| 0 to 1 | 4 | 15 | 20 |
| 1 to 2 | 12 | 19 | 23 |
| 2 to 5 | 21 | 1 | 3 |
| 5 to 10 | 15 | 0 | 0 |
| 10 to 20 | 12 | 0 | 0 |
| >= 20 | 6 | 0 | 0 |

### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 12 | 0 | 0 |
| -10 to -5 | 20 | 8 | 23 |
| -5 to -2 | 30 | 20 | 16 |
| -2 to -1 | 0 | 3 | 2 |
| -1 to 0 | 22 | 15 | 20 |
| 0 to 1 | 7 | 9 | 9 |
| 1 to 2 | 1 | 16 | 10 |
| 2 to 5 | 1 | 14 | 6 |
| 5 to 10 | 1 | 9 | 8 |
| 10 to 20 | 0 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 4 | 10 |
| -2 to -1 | 0 | 11 | 10 |
| -1 to 0 | 0 | 19 | 26 |
| 0 to 1 | 3 | 43 | 29 |
| 1 to 2 | 17 | 17 | 17 |
| 2 to 5 | 34 | 0 | 2 |
| 5 to 10 | 36 | 0 | 0 |
| 10 to 20 | 4 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 32 | 0 | 0 |
| -10 to -5 | 14 | 0 | 1 |
| -5 to -2 | 10 | 0 | 1 |
| -2 to -1 | 2 | 0 | 2 |
| -1 to 0 | 5 | 12 | 14 |
| 0 to 1 | 2 | 20 | 28 |
| 1 to 2 | 2 | 10 | 8 |
| 2 to 5 | 2 | 9 | 5 |
| 5 to 10 | 1 | 5 | 9 |
| 10 to 20 | 0 | 6 | 2 |
| >= 20 | 0 | 8 | 0 |


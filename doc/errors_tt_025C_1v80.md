# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

35 sample nets, both edges. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst | Where | Median of magnitudes |
|---|---|---|---|---|
| T_AB, driver delay | 1 | 61.38 | wired_poly_l4000 fall | 10.16 |
| T_AB, driver delay | 2 | 15.51 | wired_poly_l4000 fall | 0.72 |
| T_AB, driver delay | 3 | 2.96 | fanout3_li1 fall | 0.53 |
| T_BC, wire delay | 1 | 12.93 | wired_plain_l4000 fall load 0 | 1.69 |
| T_BC, wire delay | 2 | 8.37 | fanout3_li1 fall load 0 | 0.60 |
| T_BC, wire delay | 3 | 9.30 | fanout3_li1 fall load 0 | 0.79 |
| T_AC, path delay | 1 | 27.60 | fanout4_long fall load 0 | 10.85 |
| T_AC, path delay | 2 | 4.96 | fanout3_li1 fall load 0 | 0.62 |
| T_AC, path delay | 3 | 3.69 | fanout3_li1 fall load 0 | 0.53 |
| slew at B | 1 | 35.42 | stub_li1_x02_l4000 fall | 4.67 |
| slew at B | 2 | 21.00 | stub_li1_x10_l0 rise | 1.12 |
| slew at B | 3 | 6.66 | fanout3_li1 fall | 0.61 |

Order 3 against the rc_reference (the fitted driver into the same ladder):

| Figure | Worst | Where |
|---|---|---|
| T_AB, driver delay | 2.15 | wired_plain_l4000 fall |
| T_BC, wire delay | 8.83 | fanout3_li1 fall load 2 |
| T_AC, path delay | 3.56 | wired_poly_l4000 fall load 0 |
| slew at B | 5.88 | fanout3_li1 fall |

## Histograms against the transistor reference

Counts of errors in each bin, in percent.

### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 4 | 0 |
| -10 to -5 | 0 | 3 | 0 |
| -5 to -2 | 0 | 6 | 0 |
| -2 to -1 | 0 | 0 | 9 |
| -1 to 0 | 0 | 9 | 10 |
| 0 to 1 | 2 | 38 | 44 |
| 1 to 2 | 9 | 10 | 6 |
| 2 to 5 | 11 | 0 | 1 |
| 5 to 10 | 13 | 0 | 0 |
| 10 to 20 | 15 | 0 | 0 |
| >= 20 | 20 | 0 | 0 |

### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 15 | 0 | 0 |
| -10 to -5 | 12 | 0 | 4 |
| -5 to -2 | 14 | 8 | 8 |
| -2 to -1 | 11 | 13 | 13 |
| -1 to 0 | 24 | 26 | 20 |
| 0 to 1 | 15 | 37 | 38 |
| 1 to 2 | 2 | 4 | 5 |
| 2 to 5 | 0 | 5 | 5 |
| 5 to 10 | 0 | 1 | 1 |
| 10 to 20 | 1 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 15 | 6 |
| -2 to -1 | 0 | 5 | 6 |
| -1 to 0 | 0 | 13 | 12 |
| 0 to 1 | 2 | 55 | 59 |
| 1 to 2 | 9 | 6 | 10 |
| 2 to 5 | 14 | 0 | 1 |
| 5 to 10 | 20 | 0 | 0 |
| 10 to 20 | 37 | 0 | 0 |
| >= 20 | 12 | 0 | 0 |

### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 8 | 0 | 0 |
| -10 to -5 | 12 | 0 | 1 |
| -5 to -2 | 13 | 0 | 10 |
| -2 to -1 | 5 | 0 | 9 |
| -1 to 0 | 4 | 2 | 13 |
| 0 to 1 | 7 | 30 | 35 |
| 1 to 2 | 2 | 10 | 2 |
| 2 to 5 | 4 | 13 | 0 |
| 5 to 10 | 4 | 7 | 0 |
| 10 to 20 | 6 | 7 | 0 |
| >= 20 | 5 | 1 | 0 |


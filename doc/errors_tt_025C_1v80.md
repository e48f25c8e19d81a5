# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

35 sample nets, both edges, each predicted with both driver models at every load-model order. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst, stage | Where, stage | Median, stage | Worst, thevenin | Where, thevenin | Median, thevenin |
|---|---|---|---|---|---|---|---|
| T_AB, driver delay | 1 | 61.38 | wired_poly_l4000 fall | 10.16 | 33.23 | wired_poly_l4000 fall | 4.28 |
| T_AB, driver delay | 2 | 15.51 | wired_poly_l4000 fall | 0.72 | 4.29 | stub_li1_x02_l4000 rise | 1.36 |
| T_AB, driver delay | 3 | 2.96 | fanout3_li1 fall | 0.53 | 4.59 | wired_poly_l4000 fall | 1.52 |
| T_BC, wire delay | 1 | 12.93 | wired_plain_l4000 fall load 0 | 1.69 | 10.09 | stub_li1_x10_l3000 fall load 0 | 3.55 |
| T_BC, wire delay | 2 | 8.37 | fanout3_li1 fall load 0 | 0.60 | 9.26 | fanout3_li1 fall load 0 | 2.10 |
| T_BC, wire delay | 3 | 9.30 | fanout3_li1 fall load 0 | 0.79 | 8.76 | fanout3_li1 fall load 0 | 2.24 |
| T_AC, path delay | 1 | 27.60 | fanout4_long fall load 0 | 10.85 | 10.77 | fanout3_mixed fall load 0 | 4.25 |
| T_AC, path delay | 2 | 4.96 | fanout3_li1 fall load 0 | 0.62 | 2.19 | stub_li1_x02_l3000 rise load 0 | 0.76 |
| T_AC, path delay | 3 | 3.69 | fanout3_li1 fall load 0 | 0.53 | 4.23 | fanout3_li1 fall load 0 | 0.71 |
| slew at B | 1 | 35.42 | stub_li1_x02_l4000 fall | 4.67 | 21.02 | stub_li1_x02_l4000 rise | 9.58 |
| slew at B | 2 | 21.00 | stub_li1_x10_l0 rise | 1.12 | 33.95 | wired_poly_l4000 fall | 1.91 |
| slew at B | 3 | 6.66 | fanout3_li1 fall | 0.61 | 15.58 | wired_poly_l4000 fall | 0.94 |

Order 3 against the rc_reference (each driver model, as the prediction looked it up, into the same ladder):

| Figure | Worst, stage | Where, stage | Worst, thevenin | Where, thevenin |
|---|---|---|---|---|
| T_AB, driver delay | 2.15 | wired_plain_l4000 fall | 0.51 | wired_poly_l4000 fall |
| T_BC, wire delay | 8.83 | fanout3_li1 fall load 2 | 8.25 | fanout3_li1 fall load 0 |
| T_AC, path delay | 3.56 | wired_poly_l4000 fall load 0 | 3.22 | fanout3_li1 fall load 2 |
| slew at B | 5.87 | fanout3_li1 fall | 8.42 | fanout3_li1 fall |

## Histograms against the transistor reference

Counts of errors in each bin, in percent.

### stage model (the cell's output stage)

#### T_AB, driver delay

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

#### T_BC, wire delay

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

#### T_AC, path delay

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

#### slew at B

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

### thevenin model (the paper's ramp behind a resistor)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 10 | 9 |
| -2 to -1 | 0 | 2 | 2 |
| -1 to 0 | 0 | 8 | 7 |
| 0 to 1 | 2 | 19 | 14 |
| 1 to 2 | 13 | 26 | 23 |
| 2 to 5 | 23 | 5 | 15 |
| 5 to 10 | 14 | 0 | 0 |
| 10 to 20 | 10 | 0 | 0 |
| >= 20 | 8 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 2 | 0 | 0 |
| -10 to -5 | 31 | 9 | 16 |
| -5 to -2 | 39 | 18 | 27 |
| -2 to -1 | 3 | 6 | 7 |
| -1 to 0 | 9 | 17 | 19 |
| 0 to 1 | 7 | 11 | 9 |
| 1 to 2 | 1 | 12 | 7 |
| 2 to 5 | 1 | 19 | 8 |
| 5 to 10 | 1 | 2 | 1 |
| 10 to 20 | 0 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 2 | 5 |
| -2 to -1 | 0 | 5 | 7 |
| -1 to 0 | 0 | 16 | 30 |
| 0 to 1 | 2 | 46 | 29 |
| 1 to 2 | 19 | 25 | 21 |
| 2 to 5 | 34 | 0 | 2 |
| 5 to 10 | 34 | 0 | 0 |
| 10 to 20 | 5 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 2 | 0 | 0 |
| -20 to -10 | 28 | 0 | 0 |
| -10 to -5 | 18 | 0 | 1 |
| -5 to -2 | 7 | 0 | 1 |
| -2 to -1 | 3 | 0 | 1 |
| -1 to 0 | 4 | 9 | 17 |
| 0 to 1 | 3 | 21 | 19 |
| 1 to 2 | 3 | 5 | 12 |
| 2 to 5 | 1 | 13 | 8 |
| 5 to 10 | 1 | 8 | 6 |
| 10 to 20 | 0 | 6 | 5 |
| >= 20 | 0 | 8 | 0 |


# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

83 sample nets, both edges, each predicted with both driver models at every load-model order. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst, stage | Where, stage | Median, stage | Worst, thevenin | Where, thevenin | Median, thevenin |
|---|---|---|---|---|---|---|---|
| T_AB, driver delay | 1 | 70.55 | dlclkp_4_wired_plain_l3500 fall | 8.40 | 36.25 | dlclkp_4_wired_poly_l3500 fall | 4.53 |
| T_AB, driver delay | 2 | 25.57 | dlxtp_1_stub_li1_x10_l0 rise | 0.84 | 5.33 | dlclkp_4_wired_poly_l1500 fall | 1.73 |
| T_AB, driver delay | 3 | 3.15 | dlclkp_4_wired_poly_l3500 fall | 0.57 | 7.53 | dlclkp_4_wired_poly_l3500 fall | 2.02 |
| T_BC, wire delay | 1 | 13.64 | sdfxtp_4_fanout3_poly fall load 1 | 1.58 | 13.10 | sdfxtp_4_fanout3_poly fall load 1 | 3.26 |
| T_BC, wire delay | 2 | 10.14 | sdfxtp_4_fanout3_poly fall load 1 | 0.67 | 9.26 | fanout3_li1 fall load 0 | 1.84 |
| T_BC, wire delay | 3 | 11.98 | sdfxtp_4_fanout3_poly fall load 1 | 0.68 | 8.76 | fanout3_li1 fall load 0 | 1.84 |
| T_AC, path delay | 1 | 35.63 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 8.31 | 20.39 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 3.97 |
| T_AC, path delay | 2 | 25.26 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 0.74 | 4.12 | dlclkp_4_fanout3_poly fall load 0 | 1.12 |
| T_AC, path delay | 3 | 4.31 | dlclkp_4_wired_poly_l3500 fall load 0 | 0.59 | 4.55 | dlxtp_1_stub_li1_x10_l0 fall load 0 | 1.09 |
| slew at B | 1 | 92.32 | dlxtp_1_stub_li1_x10_l0 fall | 3.15 | 51.82 | dlxtp_1_stub_li1_x10_l0 fall | 7.91 |
| slew at B | 2 | 36.24 | dlxtp_1_stub_li1_x10_l0 fall | 1.63 | 60.95 | dlxtp_1_stub_li1_x10_l0 rise | 2.74 |
| slew at B | 3 | 13.30 | dlclkp_4_wired_poly_l3500 fall | 0.80 | 15.58 | wired_poly_l4000 fall | 1.66 |

Order 3 against the rc_reference (each driver model, as the prediction looked it up, into the same ladder):

| Figure | Worst, stage | Where, stage | Worst, thevenin | Where, thevenin |
|---|---|---|---|---|
| T_AB, driver delay | 2.34 | dlxtp_1_stub_li1_x10_l0 fall | 0.86 | dlxtp_1_stub_li1_x10_l0 fall |
| T_BC, wire delay | 10.67 | sdfxtp_4_fanout3_poly fall load 1 | 9.21 | sdfxtp_4_fanout3_poly fall load 1 |
| T_AC, path delay | 4.13 | dlclkp_4_wired_poly_l3500 fall load 0 | 3.46 | dlclkp_4_wired_poly_l3500 fall load 0 |
| slew at B | 10.29 | dlclkp_4_wired_poly_l3500 fall | 9.81 | dlclkp_4_wired_poly_l3500 fall |

## Histograms against the transistor reference

Counts of errors in each bin, in percent.

### stage model (the cell's output stage)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 1 | 0 |
| -20 to -10 | 0 | 10 | 0 |
| -10 to -5 | 0 | 8 | 0 |
| -5 to -2 | 0 | 12 | 0 |
| -2 to -1 | 0 | 6 | 9 |
| -1 to 0 | 0 | 20 | 31 |
| 0 to 1 | 3 | 79 | 96 |
| 1 to 2 | 30 | 26 | 23 |
| 2 to 5 | 30 | 4 | 7 |
| 5 to 10 | 25 | 0 | 0 |
| 10 to 20 | 38 | 0 | 0 |
| >= 20 | 40 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 26 | 1 | 1 |
| -10 to -5 | 30 | 6 | 20 |
| -5 to -2 | 29 | 25 | 12 |
| -2 to -1 | 24 | 20 | 19 |
| -1 to 0 | 46 | 61 | 50 |
| 0 to 1 | 43 | 72 | 81 |
| 1 to 2 | 8 | 12 | 16 |
| 2 to 5 | 7 | 15 | 14 |
| 5 to 10 | 0 | 2 | 1 |
| 10 to 20 | 1 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 1 | 0 |
| -20 to -10 | 0 | 3 | 0 |
| -10 to -5 | 0 | 7 | 0 |
| -5 to -2 | 0 | 27 | 17 |
| -2 to -1 | 0 | 10 | 10 |
| -1 to 0 | 0 | 26 | 28 |
| 0 to 1 | 3 | 119 | 130 |
| 1 to 2 | 31 | 19 | 24 |
| 2 to 5 | 42 | 2 | 5 |
| 5 to 10 | 45 | 0 | 0 |
| 10 to 20 | 72 | 0 | 0 |
| >= 20 | 21 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 2 | 0 |
| -20 to -10 | 8 | 0 | 4 |
| -10 to -5 | 28 | 2 | 4 |
| -5 to -2 | 25 | 0 | 30 |
| -2 to -1 | 25 | 1 | 13 |
| -1 to 0 | 9 | 14 | 29 |
| 0 to 1 | 15 | 52 | 61 |
| 1 to 2 | 11 | 20 | 20 |
| 2 to 5 | 8 | 33 | 5 |
| 5 to 10 | 9 | 23 | 0 |
| 10 to 20 | 14 | 16 | 0 |
| >= 20 | 14 | 3 | 0 |

### thevenin model (the paper's ramp behind a resistor)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 14 | 11 |
| -2 to -1 | 0 | 11 | 5 |
| -1 to 0 | 0 | 11 | 8 |
| 0 to 1 | 2 | 29 | 22 |
| 1 to 2 | 21 | 46 | 48 |
| 2 to 5 | 65 | 52 | 67 |
| 5 to 10 | 33 | 3 | 5 |
| 10 to 20 | 30 | 0 | 0 |
| >= 20 | 15 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 8 | 0 | 0 |
| -10 to -5 | 62 | 15 | 32 |
| -5 to -2 | 66 | 48 | 55 |
| -2 to -1 | 13 | 18 | 22 |
| -1 to 0 | 33 | 46 | 51 |
| 0 to 1 | 19 | 27 | 22 |
| 1 to 2 | 6 | 26 | 20 |
| 2 to 5 | 6 | 32 | 11 |
| 5 to 10 | 1 | 2 | 1 |
| 10 to 20 | 0 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 4 | 5 |
| -2 to -1 | 0 | 8 | 10 |
| -1 to 0 | 0 | 26 | 42 |
| 0 to 1 | 2 | 73 | 55 |
| 1 to 2 | 27 | 58 | 49 |
| 2 to 5 | 101 | 45 | 53 |
| 5 to 10 | 71 | 0 | 0 |
| 10 to 20 | 12 | 0 | 0 |
| >= 20 | 1 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 5 | 0 | 0 |
| -20 to -10 | 50 | 0 | 0 |
| -10 to -5 | 29 | 0 | 2 |
| -5 to -2 | 18 | 0 | 3 |
| -2 to -1 | 9 | 0 | 5 |
| -1 to 0 | 14 | 11 | 29 |
| 0 to 1 | 9 | 36 | 31 |
| 1 to 2 | 8 | 20 | 33 |
| 2 to 5 | 7 | 43 | 45 |
| 5 to 10 | 11 | 18 | 13 |
| 10 to 20 | 2 | 20 | 5 |
| >= 20 | 4 | 18 | 0 |

## OpenSTA beside the method

Each delay calculator of OpenSTA times the same nets from the SPEF that wurc writes (the ladder of the transistor reference, each leak as its capacitance alone), once with our Liberty and once with the kit's. Worst is the signed error of largest size, and median the median size. OpenSTA never sees a leak's conductance, so its leaky columns measure what a tool without the paper's method reports. Every row, ours too, is taken over every net and both edges, whether its arc is signed off or not.

| Model | Liberty | T_AB plain worst | median | T_AB leaky worst | median | T_AC plain worst | median | T_AC leaky worst | median |
|---|---|---|---|---|---|---|---|---|---|
| wurc stage, order 1 | wurc | +70.55 | 6.47 | +68.07 | 9.07 | +27.59 | 8.82 | +35.63 | 7.76 |
| wurc stage, order 2 | wurc | -11.60 | 0.79 | -25.57 | 0.89 | -5.82 | 0.68 | -25.26 | 0.84 |
| wurc stage, order 3 | wurc | +2.96 | 0.70 | +3.15 | 0.42 | +3.68 | 0.64 | -4.31 | 0.55 |
| wurc thevenin, order 1 | wurc | +34.30 | 4.12 | +36.25 | 4.72 | +10.77 | 4.44 | +20.39 | 3.74 |
| wurc thevenin, order 2 | wurc | +5.32 | 1.57 | +5.33 | 1.84 | +3.40 | 1.02 | +4.12 | 1.15 |
| wurc thevenin, order 3 | wurc | +6.80 | 1.71 | +7.53 | 2.31 | +4.23 | 1.03 | +4.55 | 1.11 |
| OpenSTA dmp_ceff_elmore | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |
| OpenSTA dmp_ceff_two_pole | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -7.07 | 0.56 | +18.14 | 4.85 |
| OpenSTA arnoldi | wurc | +24.37 | 1.87 | +45.96 | 7.74 | +18.30 | 1.54 | +32.52 | 7.21 |
| OpenSTA prima | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |
| OpenSTA lumped_cap | wurc | +70.53 | 6.12 | +92.21 | 15.70 | -37.31 | 4.50 | +70.02 | 9.98 |
| OpenSTA dmp_ceff_elmore | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.78 | 3.40 | +18.89 | 6.71 |
| OpenSTA dmp_ceff_two_pole | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.77 | 4.33 | +19.12 | 6.61 |
| OpenSTA arnoldi | kit | +18.58 | 5.09 | +42.83 | 10.70 | +17.13 | 5.80 | +31.97 | 10.20 |
| OpenSTA prima | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.78 | 3.40 | +18.89 | 6.71 |
| OpenSTA lumped_cap | kit | +78.71 | 7.36 | +94.61 | 13.86 | -37.23 | 7.73 | +55.25 | 9.72 |
| OpenSTA ccs_ceff | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |

- prima on the wurc Liberty: reproduces dmp_ceff_elmore on every figure
- prima on the kit Liberty: reproduces dmp_ceff_elmore on every figure
- ccs_ceff on the wurc Liberty: reproduces dmp_ceff_elmore on every figure

### T_AB, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | arnoldi plain | arnoldi leaky | prima plain | prima leaky | lumped_cap plain | lumped_cap leaky | ccs_ceff plain | ccs_ceff leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| -20 to -10 | 0 | 2 | 0 | 2 | 0 | 10 | 0 | 2 | 0 | 0 | 0 | 2 |
| -10 to -5 | 0 | 10 | 0 | 10 | 4 | 13 | 0 | 10 | 0 | 0 | 0 | 10 |
| -5 to -2 | 0 | 16 | 0 | 16 | 7 | 14 | 0 | 16 | 0 | 7 | 0 | 16 |
| -2 to -1 | 0 | 6 | 0 | 6 | 2 | 9 | 0 | 6 | 0 | 6 | 0 | 6 |
| -1 to 0 | 7 | 4 | 7 | 4 | 9 | 3 | 7 | 4 | 2 | 2 | 7 | 4 |
| 0 to 1 | 41 | 6 | 41 | 6 | 13 | 4 | 41 | 6 | 9 | 1 | 41 | 6 |
| 1 to 2 | 4 | 5 | 4 | 5 | 5 | 2 | 4 | 5 | 6 | 3 | 4 | 5 |
| 2 to 5 | 6 | 14 | 6 | 14 | 7 | 3 | 6 | 14 | 10 | 3 | 6 | 14 |
| 5 to 10 | 0 | 20 | 0 | 20 | 4 | 13 | 0 | 20 | 8 | 20 | 0 | 20 |
| 10 to 20 | 0 | 19 | 0 | 19 | 5 | 20 | 0 | 19 | 11 | 25 | 0 | 19 |
| >= 20 | 0 | 6 | 0 | 6 | 2 | 17 | 0 | 6 | 12 | 41 | 0 | 6 |

### T_AC, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | arnoldi plain | arnoldi leaky | prima plain | prima leaky | lumped_cap plain | lumped_cap leaky | ccs_ceff plain | ccs_ceff leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 7 | 0 | 0 |
| -20 to -10 | 0 | 3 | 0 | 2 | 0 | 2 | 0 | 3 | 15 | 28 | 0 | 3 |
| -10 to -5 | 0 | 15 | 2 | 12 | 0 | 14 | 0 | 15 | 22 | 20 | 0 | 15 |
| -5 to -2 | 14 | 20 | 16 | 19 | 6 | 18 | 14 | 20 | 20 | 7 | 14 | 20 |
| -2 to -1 | 23 | 5 | 8 | 8 | 14 | 12 | 23 | 5 | 5 | 3 | 23 | 5 |
| -1 to 0 | 21 | 3 | 26 | 7 | 16 | 6 | 21 | 3 | 18 | 5 | 21 | 3 |
| 0 to 1 | 39 | 2 | 43 | 3 | 17 | 4 | 39 | 2 | 9 | 1 | 39 | 2 |
| 1 to 2 | 1 | 4 | 3 | 4 | 10 | 2 | 1 | 4 | 2 | 2 | 1 | 4 |
| 2 to 5 | 2 | 18 | 2 | 18 | 8 | 3 | 2 | 18 | 0 | 4 | 2 | 18 |
| 5 to 10 | 0 | 26 | 0 | 25 | 11 | 9 | 0 | 26 | 1 | 15 | 0 | 26 |
| 10 to 20 | 0 | 18 | 0 | 16 | 18 | 27 | 0 | 18 | 1 | 13 | 0 | 18 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 17 | 0 | 0 | 0 | 9 | 0 | 0 |

### T_AB, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | arnoldi plain | arnoldi leaky | prima plain | prima leaky | lumped_cap plain | lumped_cap leaky |
|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 0 | 0 | 3 | 0 | 0 | 0 | 0 |
| -20 to -10 | 4 | 16 | 4 | 16 | 9 | 20 | 4 | 16 | 2 | 5 |
| -10 to -5 | 13 | 15 | 13 | 15 | 13 | 11 | 13 | 15 | 9 | 8 |
| -5 to -2 | 13 | 5 | 13 | 5 | 7 | 6 | 13 | 5 | 4 | 7 |
| -2 to -1 | 9 | 3 | 9 | 3 | 4 | 5 | 9 | 3 | 2 | 0 |
| -1 to 0 | 4 | 5 | 4 | 5 | 2 | 6 | 4 | 5 | 4 | 4 |
| 0 to 1 | 2 | 3 | 2 | 3 | 5 | 6 | 2 | 3 | 3 | 4 |
| 1 to 2 | 2 | 10 | 2 | 10 | 2 | 2 | 2 | 10 | 1 | 2 |
| 2 to 5 | 4 | 10 | 4 | 10 | 8 | 7 | 4 | 10 | 6 | 8 |
| 5 to 10 | 6 | 14 | 6 | 14 | 5 | 10 | 6 | 14 | 4 | 7 |
| 10 to 20 | 1 | 23 | 1 | 23 | 3 | 18 | 1 | 23 | 8 | 25 |
| >= 20 | 0 | 4 | 0 | 4 | 0 | 14 | 0 | 4 | 15 | 38 |

### T_AC, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | arnoldi plain | arnoldi leaky | prima plain | prima leaky | lumped_cap plain | lumped_cap leaky |
|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 7 | 12 |
| -20 to -10 | 7 | 16 | 7 | 15 | 8 | 21 | 7 | 16 | 31 | 26 |
| -10 to -5 | 26 | 17 | 29 | 18 | 26 | 13 | 26 | 17 | 27 | 23 |
| -5 to -2 | 29 | 6 | 24 | 6 | 8 | 5 | 29 | 6 | 17 | 9 |
| -2 to -1 | 12 | 4 | 14 | 4 | 4 | 3 | 12 | 4 | 4 | 4 |
| -1 to 0 | 3 | 8 | 4 | 6 | 3 | 6 | 3 | 8 | 3 | 2 |
| 0 to 1 | 4 | 10 | 1 | 5 | 4 | 2 | 4 | 10 | 3 | 2 |
| 1 to 2 | 8 | 7 | 8 | 12 | 4 | 8 | 8 | 7 | 3 | 7 |
| 2 to 5 | 7 | 10 | 8 | 12 | 14 | 9 | 7 | 10 | 4 | 4 |
| 5 to 10 | 4 | 23 | 5 | 25 | 18 | 9 | 4 | 23 | 1 | 7 |
| 10 to 20 | 0 | 13 | 0 | 11 | 11 | 20 | 0 | 13 | 0 | 10 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 18 | 0 | 0 | 0 | 8 |


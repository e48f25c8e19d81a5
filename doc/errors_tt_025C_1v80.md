# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

102 sample nets, both edges, each predicted with both driver models at every load-model order. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst, stage | Where, stage | Median, stage | Worst, thevenin | Where, thevenin | Median, thevenin |
|---|---|---|---|---|---|---|---|
| T_AB, driver delay | 1 | 70.55 | dlclkp_4_wired_plain_l3500 fall | 7.63 | 36.25 | dlclkp_4_wired_poly_l3500 fall | 4.17 |
| T_AB, driver delay | 2 | 25.57 | dlxtp_1_stub_li1_x10_l0 rise | 0.89 | 5.33 | dlclkp_4_wired_poly_l1500 fall | 1.67 |
| T_AB, driver delay | 3 | 4.42 | dlxtp_1_wired_ebufn_l0 rise | 0.68 | 7.53 | dlclkp_4_wired_poly_l3500 fall | 1.90 |
| T_BC, wire delay | 1 | 13.64 | sdfxtp_4_fanout3_poly fall load 1 | 1.41 | 13.10 | sdfxtp_4_fanout3_poly fall load 1 | 3.12 |
| T_BC, wire delay | 2 | 10.14 | sdfxtp_4_fanout3_poly fall load 1 | 0.66 | 9.26 | fanout3_li1 fall load 0 | 1.73 |
| T_BC, wire delay | 3 | 11.98 | sdfxtp_4_fanout3_poly fall load 1 | 0.67 | 8.95 | dlclkp_4_wired_ebufn_l1500 fall load 0 | 1.79 |
| T_AC, path delay | 1 | 35.63 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 7.47 | 20.39 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 3.73 |
| T_AC, path delay | 2 | 25.26 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 0.78 | 4.12 | dlclkp_4_fanout3_poly fall load 0 | 1.10 |
| T_AC, path delay | 3 | 4.45 | dlxtp_1_wired_ebufn_l0 rise load 0 | 0.68 | 4.55 | dlxtp_1_stub_li1_x10_l0 fall load 0 | 1.10 |
| slew at B | 1 | 92.32 | dlxtp_1_stub_li1_x10_l0 fall | 4.10 | 51.82 | dlxtp_1_stub_li1_x10_l0 fall | 8.04 |
| slew at B | 2 | 36.24 | dlxtp_1_stub_li1_x10_l0 fall | 2.36 | 60.95 | dlxtp_1_stub_li1_x10_l0 rise | 2.76 |
| slew at B | 3 | 14.03 | sdfxtp_4_wired_ebufn_l3500 fall | 1.12 | 15.59 | wired_poly_l4000 fall | 1.73 |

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
| -20 to -10 | 0 | 11 | 0 |
| -10 to -5 | 0 | 10 | 0 |
| -5 to -2 | 2 | 17 | 6 |
| -2 to -1 | 5 | 13 | 19 |
| -1 to 0 | 2 | 29 | 36 |
| 0 to 1 | 3 | 87 | 105 |
| 1 to 2 | 37 | 31 | 29 |
| 2 to 5 | 35 | 5 | 9 |
| 5 to 10 | 30 | 0 | 0 |
| 10 to 20 | 43 | 0 | 0 |
| >= 20 | 47 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 32 | 1 | 1 |
| -10 to -5 | 33 | 8 | 24 |
| -5 to -2 | 30 | 31 | 15 |
| -2 to -1 | 30 | 22 | 19 |
| -1 to 0 | 62 | 79 | 71 |
| 0 to 1 | 49 | 82 | 91 |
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
| -10 to -5 | 0 | 8 | 0 |
| -5 to -2 | 3 | 34 | 25 |
| -2 to -1 | 4 | 21 | 19 |
| -1 to 0 | 2 | 33 | 37 |
| 0 to 1 | 3 | 125 | 136 |
| 1 to 2 | 38 | 24 | 29 |
| 2 to 5 | 47 | 3 | 6 |
| 5 to 10 | 52 | 0 | 0 |
| 10 to 20 | 80 | 0 | 0 |
| >= 20 | 23 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 2 | 0 |
| -20 to -10 | 8 | 0 | 6 |
| -10 to -5 | 43 | 9 | 12 |
| -5 to -2 | 43 | 12 | 47 |
| -2 to -1 | 26 | 6 | 17 |
| -1 to 0 | 9 | 15 | 32 |
| 0 to 1 | 15 | 54 | 64 |
| 1 to 2 | 11 | 22 | 21 |
| 2 to 5 | 9 | 36 | 5 |
| 5 to 10 | 9 | 26 | 0 |
| 10 to 20 | 15 | 19 | 0 |
| >= 20 | 16 | 3 | 0 |

### thevenin model (the paper's ramp behind a resistor)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 2 | 20 | 15 |
| -2 to -1 | 2 | 14 | 10 |
| -1 to 0 | 3 | 21 | 17 |
| 0 to 1 | 5 | 31 | 22 |
| 1 to 2 | 28 | 56 | 59 |
| 2 to 5 | 74 | 59 | 75 |
| 5 to 10 | 37 | 3 | 6 |
| 10 to 20 | 34 | 0 | 0 |
| >= 20 | 19 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 12 | 0 | 0 |
| -10 to -5 | 70 | 19 | 37 |
| -5 to -2 | 73 | 54 | 64 |
| -2 to -1 | 17 | 22 | 26 |
| -1 to 0 | 44 | 60 | 65 |
| 0 to 1 | 23 | 32 | 26 |
| 1 to 2 | 6 | 27 | 21 |
| 2 to 5 | 6 | 36 | 12 |
| 5 to 10 | 1 | 2 | 1 |
| 10 to 20 | 0 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 2 | 6 | 7 |
| -2 to -1 | 2 | 12 | 16 |
| -1 to 0 | 5 | 41 | 58 |
| 0 to 1 | 3 | 78 | 57 |
| 1 to 2 | 34 | 66 | 57 |
| 2 to 5 | 114 | 49 | 57 |
| 5 to 10 | 79 | 0 | 0 |
| 10 to 20 | 12 | 0 | 0 |
| >= 20 | 1 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 5 | 0 | 0 |
| -20 to -10 | 62 | 0 | 0 |
| -10 to -5 | 40 | 4 | 7 |
| -5 to -2 | 30 | 9 | 14 |
| -2 to -1 | 10 | 4 | 12 |
| -1 to 0 | 14 | 21 | 36 |
| 0 to 1 | 9 | 36 | 34 |
| 1 to 2 | 8 | 20 | 33 |
| 2 to 5 | 7 | 47 | 48 |
| 5 to 10 | 12 | 19 | 15 |
| 10 to 20 | 3 | 23 | 5 |
| >= 20 | 4 | 21 | 0 |

## OpenSTA beside the method

Each delay calculator of OpenSTA times the same nets from the SPEF that wurc writes (the ladder of the transistor reference, each leak as its capacitance alone), once with our Liberty and once with the kit's. Worst is the signed error of largest size, and median the median size. OpenSTA never sees a leak's conductance, so its leaky columns measure what a tool without the paper's method reports. An inactive driver is written as its measured off-state capacitance, and the rows marked as instances time the same nets with the held-off cell itself on the net, as a user's design has it. Every row, ours too, is taken over every net and both edges, whether its arc is signed off or not.

| Model | Liberty | T_AB plain worst | median | T_AB leaky worst | median | T_AC plain worst | median | T_AC leaky worst | median |
|---|---|---|---|---|---|---|---|---|---|
| wurc stage, order 1 | wurc | +70.55 | 6.47 | +69.80 | 7.66 | +27.59 | 8.82 | +35.63 | 7.01 |
| wurc stage, order 2 | wurc | -11.60 | 0.79 | -25.57 | 0.93 | -5.82 | 0.68 | -25.26 | 0.91 |
| wurc stage, order 3 | wurc | +2.96 | 0.70 | -4.42 | 0.66 | +3.68 | 0.64 | -4.45 | 0.72 |
| wurc thevenin, order 1 | wurc | +34.30 | 4.11 | +36.25 | 4.17 | +10.77 | 4.44 | +20.39 | 3.29 |
| wurc thevenin, order 2 | wurc | +5.32 | 1.57 | +5.33 | 1.70 | +3.40 | 1.02 | +4.12 | 1.13 |
| wurc thevenin, order 3 | wurc | +6.80 | 1.71 | +7.53 | 2.01 | +4.23 | 1.03 | +4.55 | 1.11 |
| OpenSTA dmp_ceff_elmore | wurc | +4.12 | 0.32 | +24.47 | 3.56 | -4.79 | 0.63 | +17.77 | 4.23 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | wurc |  |  | -36.97 | 4.74 |  |  | -34.78 | 5.74 |
| OpenSTA dmp_ceff_two_pole | wurc | +4.12 | 0.32 | +24.47 | 3.56 | -7.07 | 0.56 | +18.14 | 3.87 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | wurc |  |  | -36.97 | 4.74 |  |  | -34.73 | 6.48 |
| OpenSTA arnoldi | wurc | +24.37 | 1.87 | +45.96 | 6.09 | +18.30 | 1.54 | +32.53 | 4.93 |
| OpenSTA arnoldi, inactive drivers as instances | wurc |  |  | -37.55 | 9.55 |  |  | -35.09 | 6.72 |
| OpenSTA prima | wurc | +4.12 | 0.32 | +24.47 | 3.56 | -4.79 | 0.63 | +17.77 | 4.23 |
| OpenSTA prima, inactive drivers as instances | wurc |  |  | -36.97 | 4.74 |  |  | -34.78 | 5.74 |
| OpenSTA lumped_cap | wurc | +70.53 | 6.12 | +92.21 | 12.34 | -37.31 | 4.50 | +70.02 | 8.67 |
| OpenSTA lumped_cap, inactive drivers as instances | wurc |  |  | +59.54 | 9.10 |  |  | -47.81 | 15.57 |
| OpenSTA dmp_ceff_elmore | kit | +16.39 | 4.25 | +21.56 | 6.79 | -12.78 | 3.40 | +18.89 | 5.66 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | kit |  |  | -40.14 | 4.80 |  |  | -37.88 | 5.34 |
| OpenSTA dmp_ceff_two_pole | kit | +16.39 | 4.25 | +21.56 | 6.79 | -12.77 | 4.33 | +19.12 | 5.54 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | kit |  |  | -40.14 | 4.80 |  |  | -37.83 | 5.51 |
| OpenSTA arnoldi | kit | +18.58 | 5.09 | +42.83 | 9.05 | +17.13 | 5.80 | +31.97 | 9.15 |
| OpenSTA arnoldi, inactive drivers as instances | kit |  |  | -40.11 | 6.48 |  |  | -37.59 | 5.76 |
| OpenSTA prima | kit | +16.39 | 4.25 | +21.56 | 6.79 | -12.78 | 3.40 | +18.89 | 5.66 |
| OpenSTA prima, inactive drivers as instances | kit |  |  | -40.14 | 4.80 |  |  | -37.88 | 5.34 |
| OpenSTA lumped_cap | kit | +78.71 | 7.36 | +94.61 | 12.12 | -37.23 | 7.73 | +55.25 | 9.63 |
| OpenSTA lumped_cap, inactive drivers as instances | kit |  |  | +56.87 | 8.71 |  |  | -45.49 | 16.01 |
| OpenSTA ccs_ceff | wurc | +4.12 | 0.32 | +24.47 | 3.56 | -4.79 | 0.63 | +17.77 | 4.23 |
| OpenSTA ccs_ceff, inactive drivers as instances | wurc |  |  | -36.97 | 4.74 |  |  | -34.78 | 5.74 |

- prima on the wurc Liberty: reproduces dmp_ceff_elmore on every figure
- prima on the kit Liberty: reproduces dmp_ceff_elmore on every figure
- ccs_ceff on the wurc Liberty: reproduces dmp_ceff_elmore on every figure

### T_AB, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 7 |
| -20 to -10 | 0 | 2 | 0 | 6 | 0 | 2 | 0 | 6 | 0 | 10 | 0 | 8 | 0 | 2 | 0 | 6 | 0 | 0 | 0 | 7 | 0 | 2 | 0 | 6 |
| -10 to -5 | 0 | 10 | 0 | 6 | 0 | 10 | 0 | 6 | 4 | 17 | 0 | 5 | 0 | 10 | 0 | 6 | 0 | 0 | 0 | 3 | 0 | 10 | 0 | 6 |
| -5 to -2 | 0 | 24 | 0 | 3 | 0 | 24 | 0 | 3 | 7 | 28 | 0 | 1 | 0 | 24 | 0 | 3 | 0 | 11 | 0 | 3 | 0 | 24 | 0 | 3 |
| -2 to -1 | 0 | 11 | 0 | 0 | 0 | 11 | 0 | 0 | 2 | 10 | 0 | 0 | 0 | 11 | 0 | 0 | 0 | 10 | 0 | 1 | 0 | 11 | 0 | 0 |
| -1 to 0 | 7 | 11 | 0 | 0 | 7 | 11 | 0 | 0 | 9 | 4 | 0 | 0 | 7 | 11 | 0 | 0 | 2 | 3 | 0 | 0 | 7 | 11 | 0 | 0 |
| 0 to 1 | 41 | 18 | 0 | 4 | 41 | 18 | 0 | 4 | 13 | 10 | 0 | 1 | 41 | 18 | 0 | 4 | 9 | 7 | 0 | 1 | 41 | 18 | 0 | 4 |
| 1 to 2 | 4 | 8 | 0 | 9 | 4 | 8 | 0 | 9 | 5 | 4 | 0 | 4 | 4 | 8 | 0 | 9 | 6 | 8 | 0 | 3 | 4 | 8 | 0 | 9 |
| 2 to 5 | 6 | 17 | 0 | 3 | 6 | 17 | 0 | 3 | 7 | 8 | 0 | 7 | 6 | 17 | 0 | 3 | 10 | 4 | 0 | 5 | 6 | 17 | 0 | 3 |
| 5 to 10 | 0 | 20 | 0 | 0 | 0 | 20 | 0 | 0 | 4 | 14 | 0 | 1 | 0 | 20 | 0 | 0 | 8 | 26 | 0 | 3 | 0 | 20 | 0 | 0 |
| 10 to 20 | 0 | 19 | 0 | 0 | 0 | 19 | 0 | 0 | 5 | 22 | 0 | 3 | 0 | 19 | 0 | 0 | 11 | 29 | 0 | 2 | 0 | 19 | 0 | 0 |
| >= 20 | 0 | 6 | 0 | 0 | 0 | 6 | 0 | 0 | 2 | 19 | 0 | 1 | 0 | 6 | 0 | 0 | 12 | 48 | 0 | 6 | 0 | 6 | 0 | 0 |

### T_AC, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 7 | 12 | 0 | 15 | 0 | 0 | 0 | 4 |
| -20 to -10 | 0 | 3 | 0 | 9 | 0 | 2 | 0 | 8 | 0 | 2 | 0 | 8 | 0 | 3 | 0 | 9 | 15 | 34 | 0 | 7 | 0 | 3 | 0 | 9 |
| -10 to -5 | 0 | 16 | 0 | 6 | 2 | 15 | 0 | 9 | 0 | 14 | 0 | 4 | 0 | 16 | 0 | 6 | 22 | 25 | 0 | 4 | 0 | 16 | 0 | 6 |
| -5 to -2 | 14 | 32 | 0 | 3 | 16 | 31 | 0 | 4 | 6 | 31 | 0 | 3 | 14 | 32 | 0 | 3 | 20 | 19 | 0 | 4 | 14 | 32 | 0 | 3 |
| -2 to -1 | 23 | 16 | 0 | 3 | 8 | 17 | 0 | 0 | 14 | 16 | 0 | 1 | 23 | 16 | 0 | 3 | 5 | 7 | 0 | 0 | 23 | 16 | 0 | 3 |
| -1 to 0 | 21 | 9 | 0 | 2 | 26 | 13 | 0 | 2 | 16 | 7 | 0 | 0 | 21 | 9 | 0 | 2 | 18 | 9 | 0 | 3 | 21 | 9 | 0 | 2 |
| 0 to 1 | 39 | 10 | 0 | 5 | 43 | 11 | 0 | 5 | 17 | 12 | 0 | 2 | 39 | 10 | 0 | 5 | 9 | 3 | 0 | 2 | 39 | 10 | 0 | 5 |
| 1 to 2 | 1 | 4 | 0 | 5 | 3 | 4 | 0 | 5 | 10 | 4 | 0 | 4 | 1 | 4 | 0 | 5 | 2 | 2 | 0 | 2 | 1 | 4 | 0 | 5 |
| 2 to 5 | 2 | 18 | 0 | 1 | 2 | 18 | 0 | 1 | 8 | 7 | 0 | 6 | 2 | 18 | 0 | 1 | 0 | 4 | 0 | 1 | 2 | 18 | 0 | 1 |
| 5 to 10 | 0 | 26 | 0 | 0 | 0 | 25 | 0 | 0 | 11 | 11 | 0 | 2 | 0 | 26 | 0 | 0 | 1 | 15 | 0 | 0 | 0 | 26 | 0 | 0 |
| 10 to 20 | 0 | 18 | 0 | 0 | 0 | 16 | 0 | 0 | 18 | 31 | 0 | 4 | 0 | 18 | 0 | 0 | 1 | 13 | 0 | 0 | 0 | 18 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 0 | 0 | 0 |

### T_AB, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 9 | 0 | 3 | 0 | 9 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 6 |
| -20 to -10 | 4 | 21 | 0 | 3 | 4 | 21 | 0 | 3 | 9 | 27 | 0 | 3 | 4 | 21 | 0 | 3 | 2 | 9 | 0 | 5 |
| -10 to -5 | 13 | 24 | 0 | 4 | 13 | 24 | 0 | 4 | 13 | 18 | 0 | 8 | 13 | 24 | 0 | 4 | 9 | 11 | 0 | 4 |
| -5 to -2 | 13 | 15 | 0 | 11 | 13 | 15 | 0 | 11 | 7 | 15 | 0 | 7 | 13 | 15 | 0 | 11 | 4 | 17 | 0 | 5 |
| -2 to -1 | 9 | 5 | 0 | 4 | 9 | 5 | 0 | 4 | 4 | 8 | 0 | 4 | 9 | 5 | 0 | 4 | 2 | 0 | 0 | 2 |
| -1 to 0 | 4 | 7 | 0 | 3 | 4 | 7 | 0 | 3 | 2 | 6 | 0 | 2 | 4 | 7 | 0 | 3 | 4 | 6 | 0 | 2 |
| 0 to 1 | 2 | 5 | 0 | 2 | 2 | 5 | 0 | 2 | 5 | 8 | 0 | 0 | 2 | 5 | 0 | 2 | 3 | 5 | 0 | 0 |
| 1 to 2 | 2 | 10 | 0 | 0 | 2 | 10 | 0 | 0 | 2 | 2 | 0 | 0 | 2 | 10 | 0 | 0 | 1 | 3 | 0 | 3 |
| 2 to 5 | 4 | 13 | 0 | 2 | 4 | 13 | 0 | 2 | 8 | 13 | 0 | 2 | 4 | 13 | 0 | 2 | 6 | 9 | 0 | 0 |
| 5 to 10 | 6 | 18 | 0 | 0 | 6 | 18 | 0 | 0 | 5 | 13 | 0 | 2 | 6 | 18 | 0 | 0 | 4 | 11 | 0 | 4 |
| 10 to 20 | 1 | 24 | 0 | 0 | 1 | 24 | 0 | 0 | 3 | 19 | 0 | 1 | 1 | 24 | 0 | 0 | 8 | 30 | 0 | 1 |
| >= 20 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 14 | 0 | 0 | 0 | 4 | 0 | 0 | 15 | 45 | 0 | 6 |

### T_AC, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 8 | 7 | 17 | 0 | 17 |
| -20 to -10 | 7 | 21 | 0 | 4 | 7 | 20 | 0 | 6 | 8 | 26 | 0 | 6 | 7 | 21 | 0 | 4 | 31 | 37 | 0 | 6 |
| -10 to -5 | 26 | 26 | 0 | 8 | 29 | 29 | 0 | 8 | 26 | 21 | 0 | 4 | 26 | 26 | 0 | 8 | 27 | 36 | 0 | 7 |
| -5 to -2 | 29 | 19 | 0 | 11 | 24 | 18 | 0 | 13 | 8 | 12 | 0 | 6 | 29 | 19 | 0 | 11 | 17 | 15 | 0 | 5 |
| -2 to -1 | 12 | 6 | 0 | 5 | 14 | 6 | 0 | 3 | 4 | 5 | 0 | 3 | 12 | 6 | 0 | 5 | 4 | 5 | 0 | 3 |
| -1 to 0 | 3 | 9 | 0 | 1 | 4 | 7 | 0 | 1 | 3 | 8 | 0 | 3 | 3 | 9 | 0 | 1 | 3 | 2 | 0 | 0 |
| 0 to 1 | 4 | 13 | 0 | 0 | 1 | 6 | 0 | 0 | 4 | 3 | 0 | 1 | 4 | 13 | 0 | 0 | 3 | 3 | 0 | 0 |
| 1 to 2 | 8 | 8 | 0 | 0 | 8 | 14 | 0 | 0 | 4 | 9 | 0 | 1 | 8 | 8 | 0 | 0 | 3 | 7 | 0 | 0 |
| 2 to 5 | 7 | 14 | 0 | 1 | 8 | 16 | 0 | 1 | 14 | 14 | 0 | 3 | 7 | 14 | 0 | 1 | 4 | 5 | 0 | 0 |
| 5 to 10 | 4 | 23 | 0 | 0 | 5 | 25 | 0 | 0 | 18 | 13 | 0 | 3 | 4 | 23 | 0 | 0 | 1 | 7 | 0 | 0 |
| 10 to 20 | 0 | 13 | 0 | 0 | 0 | 11 | 0 | 0 | 11 | 23 | 0 | 2 | 0 | 13 | 0 | 0 | 0 | 10 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 |


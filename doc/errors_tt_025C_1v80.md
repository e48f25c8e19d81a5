# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

108 sample nets, both edges, each predicted with both driver models at every load-model order. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst, stage | Where, stage | Median, stage | Worst, thevenin | Where, thevenin | Median, thevenin |
|---|---|---|---|---|---|---|---|
| T_AB, driver delay | 1 | 70.60 | dlclkp_4_wired_plain_l3500 fall | 6.69 | 36.49 | dlclkp_4_wired_poly_l3500 fall | 3.99 |
| T_AB, driver delay | 2 | 25.55 | dlxtp_1_stub_li1_x10_l0 rise | 0.91 | 5.58 | dlclkp_4_fanout3_poly fall | 1.80 |
| T_AB, driver delay | 3 | 3.33 | dlclkp_4_wired_poly_l3500 fall | 0.65 | 7.72 | dlclkp_4_wired_poly_l3500 fall | 1.95 |
| T_BC, wire delay | 1 | 13.74 | sdfxtp_4_fanout3_poly fall load 1 | 1.29 | 13.20 | sdfxtp_4_fanout3_poly fall load 1 | 2.90 |
| T_BC, wire delay | 2 | 10.25 | sdfxtp_4_fanout3_poly fall load 1 | 0.61 | 9.28 | fanout3_li1 fall load 0 | 1.62 |
| T_BC, wire delay | 3 | 12.09 | sdfxtp_4_fanout3_poly fall load 1 | 0.62 | 9.04 | dlclkp_4_wired_ebufn_l1500 fall load 0 | 1.71 |
| T_AC, path delay | 1 | 35.66 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 7.06 | 20.42 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 3.56 |
| T_AC, path delay | 2 | 25.25 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 0.79 | 4.20 | dlclkp_4_fanout3_poly fall load 0 | 1.26 |
| T_AC, path delay | 3 | 4.28 | dlclkp_4_wired_poly_l3500 fall load 0 | 0.70 | 4.57 | dlxtp_1_stub_li1_x10_l0 fall load 0 | 1.25 |
| slew at B | 1 | 92.35 | dlxtp_1_stub_li1_x10_l0 fall | 4.20 | 51.84 | dlxtp_1_stub_li1_x10_l0 fall | 7.91 |
| slew at B | 2 | 36.23 | dlxtp_1_stub_li1_x10_l0 fall | 2.66 | 60.92 | dlxtp_1_stub_li1_x10_l0 rise | 3.08 |
| slew at B | 3 | 16.78 | dfrbp_1_wired_ebufn_ahigh_l0 rise | 1.31 | 15.14 | dlxtp_1_wired_ebufn_ahigh_l0 rise | 1.84 |

Order 3 against the rc_reference (each driver model, as the prediction looked it up, into the same ladder):

| Figure | Worst, stage | Where, stage | Worst, thevenin | Where, thevenin |
|---|---|---|---|---|
| T_AB, driver delay | 2.36 | dlxtp_1_stub_li1_x10_l0 fall | 0.87 | dlxtp_1_stub_li1_x10_l0 fall |
| T_BC, wire delay | 10.78 | sdfxtp_4_fanout3_poly fall load 1 | 9.27 | sdfxtp_4_fanout3_poly fall load 1 |
| T_AC, path delay | 4.09 | dlclkp_4_wired_poly_l3500 fall load 0 | 3.46 | dlclkp_4_wired_poly_l3500 fall load 0 |
| slew at B | 10.40 | dlclkp_4_wired_poly_l3500 fall | 10.02 | dlclkp_4_wired_poly_l3500 fall |

## Histograms against the transistor reference

Counts of errors in each bin, in percent.

### stage model (the cell's output stage)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 1 | 0 |
| -20 to -10 | 0 | 11 | 0 |
| -10 to -5 | 0 | 10 | 0 |
| -5 to -2 | 0 | 11 | 0 |
| -2 to -1 | 0 | 6 | 6 |
| -1 to 0 | 0 | 20 | 28 |
| 0 to 1 | 5 | 103 | 127 |
| 1 to 2 | 52 | 48 | 44 |
| 2 to 5 | 39 | 6 | 11 |
| 5 to 10 | 29 | 0 | 0 |
| 10 to 20 | 44 | 0 | 0 |
| >= 20 | 47 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 32 | 1 | 1 |
| -10 to -5 | 33 | 8 | 24 |
| -5 to -2 | 30 | 31 | 15 |
| -2 to -1 | 28 | 21 | 19 |
| -1 to 0 | 65 | 79 | 73 |
| 0 to 1 | 60 | 94 | 97 |
| 1 to 2 | 8 | 13 | 19 |
| 2 to 5 | 7 | 15 | 15 |
| 5 to 10 | 0 | 2 | 1 |
| 10 to 20 | 1 | 0 | 0 |
| >= 20 | 0 | 0 | 0 |

#### T_AC, path delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 1 | 0 |
| -20 to -10 | 0 | 3 | 0 |
| -10 to -5 | 0 | 8 | 0 |
| -5 to -2 | 0 | 29 | 19 |
| -2 to -1 | 0 | 11 | 12 |
| -1 to 0 | 0 | 29 | 30 |
| 0 to 1 | 5 | 142 | 150 |
| 1 to 2 | 53 | 37 | 46 |
| 2 to 5 | 49 | 4 | 7 |
| 5 to 10 | 52 | 0 | 0 |
| 10 to 20 | 82 | 0 | 0 |
| >= 20 | 23 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 2 | 0 |
| -20 to -10 | 11 | 3 | 9 |
| -10 to -5 | 38 | 6 | 10 |
| -5 to -2 | 41 | 10 | 47 |
| -2 to -1 | 28 | 2 | 13 |
| -1 to 0 | 10 | 18 | 32 |
| 0 to 1 | 17 | 55 | 62 |
| 1 to 2 | 12 | 23 | 24 |
| 2 to 5 | 11 | 44 | 11 |
| 5 to 10 | 18 | 31 | 8 |
| 10 to 20 | 14 | 19 | 0 |
| >= 20 | 16 | 3 | 0 |

### thevenin model (the paper's ramp behind a resistor)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 0 | 16 | 12 |
| -2 to -1 | 0 | 11 | 6 |
| -1 to 0 | 0 | 11 | 6 |
| 0 to 1 | 2 | 29 | 25 |
| 1 to 2 | 37 | 75 | 75 |
| 2 to 5 | 85 | 71 | 85 |
| 5 to 10 | 38 | 3 | 7 |
| 10 to 20 | 35 | 0 | 0 |
| >= 20 | 19 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 16 | 0 | 0 |
| -10 to -5 | 64 | 19 | 37 |
| -5 to -2 | 75 | 53 | 64 |
| -2 to -1 | 15 | 24 | 25 |
| -1 to 0 | 48 | 61 | 67 |
| 0 to 1 | 33 | 42 | 37 |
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
| -5 to -2 | 0 | 4 | 4 |
| -2 to -1 | 0 | 7 | 8 |
| -1 to 0 | 0 | 24 | 49 |
| 0 to 1 | 2 | 88 | 63 |
| 1 to 2 | 43 | 80 | 72 |
| 2 to 5 | 126 | 61 | 68 |
| 5 to 10 | 79 | 0 | 0 |
| 10 to 20 | 13 | 0 | 0 |
| >= 20 | 1 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 5 | 0 | 0 |
| -20 to -10 | 65 | 3 | 3 |
| -10 to -5 | 37 | 2 | 6 |
| -5 to -2 | 28 | 7 | 12 |
| -2 to -1 | 10 | 4 | 9 |
| -1 to 0 | 15 | 16 | 32 |
| 0 to 1 | 10 | 36 | 34 |
| 1 to 2 | 6 | 23 | 35 |
| 2 to 5 | 13 | 51 | 53 |
| 5 to 10 | 20 | 29 | 25 |
| 10 to 20 | 3 | 24 | 7 |
| >= 20 | 4 | 21 | 0 |

## OpenSTA beside the method

Each delay calculator of OpenSTA times the same nets from the SPEF that wurc writes (the ladder of the transistor reference, each leak as its capacitance alone), once with our Liberty and once with the kit's. Worst is the signed error of largest size, and median the median size. OpenSTA never sees a leak's conductance, so its leaky columns measure what a tool without the paper's method reports. An inactive driver is written as the capacitance the method takes for each edge, and the rows marked as instances time the same nets with the held-off cell itself on the net, as a user's design has it. Every row, ours too, is taken over every net and both edges, whether its arc is signed off or not.

| Model | Liberty | T_AB plain worst | median | T_AB leaky worst | median | T_AC plain worst | median | T_AC leaky worst | median |
|---|---|---|---|---|---|---|---|---|---|
| wurc stage, order 1 | wurc | +70.60 | 6.59 | +69.80 | 6.69 | +27.75 | 8.89 | +35.66 | 6.57 |
| wurc stage, order 2 | wurc | -11.57 | 0.91 | -25.55 | 0.92 | -5.82 | 0.75 | -25.25 | 0.87 |
| wurc stage, order 3 | wurc | +3.00 | 0.78 | +3.33 | 0.56 | +3.73 | 0.72 | -4.28 | 0.63 |
| wurc thevenin, order 1 | wurc | +34.33 | 4.20 | +36.49 | 3.97 | +10.89 | 4.53 | +20.42 | 3.14 |
| wurc thevenin, order 2 | wurc | +5.42 | 1.59 | +5.58 | 1.86 | +3.48 | 1.07 | +4.20 | 1.31 |
| wurc thevenin, order 3 | wurc | +6.83 | 1.80 | +7.72 | 2.02 | +4.27 | 1.11 | +4.57 | 1.29 |
| OpenSTA dmp_ceff_elmore | wurc | +4.10 | 0.32 | +24.09 | 2.91 | -4.79 | 0.64 | +17.78 | 3.44 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | wurc |  |  | -36.97 | 4.11 |  |  | -34.77 | 3.65 |
| OpenSTA dmp_ceff_two_pole | wurc | +4.10 | 0.32 | +24.09 | 2.91 | -7.07 | 0.56 | +18.14 | 3.25 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | wurc |  |  | -36.97 | 4.11 |  |  | -34.72 | 5.14 |
| OpenSTA arnoldi | wurc | +24.39 | 1.95 | +46.96 | 5.20 | +18.46 | 1.58 | +32.78 | 3.92 |
| OpenSTA arnoldi, inactive drivers as instances | wurc |  |  | -37.55 | 6.99 |  |  | -35.10 | 5.79 |
| OpenSTA prima | wurc | +4.10 | 0.32 | +24.09 | 2.91 | -4.79 | 0.64 | +17.78 | 3.44 |
| OpenSTA prima, inactive drivers as instances | wurc |  |  | -36.97 | 4.11 |  |  | -34.77 | 3.65 |
| OpenSTA lumped_cap | wurc | +70.57 | 6.24 | +94.00 | 9.84 | -37.30 | 4.44 | +70.06 | 7.86 |
| OpenSTA lumped_cap, inactive drivers as instances | wurc |  |  | +60.05 | 6.60 |  |  | -47.80 | 9.34 |
| OpenSTA dmp_ceff_elmore | kit | +16.38 | 4.24 | +21.42 | 6.23 | -12.79 | 3.43 | +18.90 | 5.19 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | kit |  |  | -40.14 | 5.08 |  |  | -37.88 | 5.66 |
| OpenSTA dmp_ceff_two_pole | kit | +16.38 | 4.24 | +21.42 | 6.23 | -12.79 | 4.32 | +19.13 | 5.25 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | kit |  |  | -40.14 | 5.08 |  |  | -37.82 | 5.74 |
| OpenSTA arnoldi | kit | +18.86 | 5.07 | +43.68 | 7.09 | +17.29 | 5.86 | +32.08 | 7.79 |
| OpenSTA arnoldi, inactive drivers as instances | kit |  |  | -40.10 | 6.24 |  |  | -37.59 | 5.89 |
| OpenSTA prima | kit | +16.38 | 4.24 | +21.42 | 6.23 | -12.79 | 3.43 | +18.90 | 5.19 |
| OpenSTA prima, inactive drivers as instances | kit |  |  | -40.14 | 5.08 |  |  | -37.88 | 5.66 |
| OpenSTA lumped_cap | kit | +78.76 | 7.40 | +94.95 | 11.34 | -37.23 | 7.68 | +55.29 | 9.00 |
| OpenSTA lumped_cap, inactive drivers as instances | kit |  |  | +57.37 | 8.13 |  |  | -45.49 | 12.06 |
| OpenSTA ccs_ceff | wurc | +4.10 | 0.32 | +24.09 | 2.91 | -4.79 | 0.64 | +17.78 | 3.44 |
| OpenSTA ccs_ceff, inactive drivers as instances | wurc |  |  | -36.97 | 4.11 |  |  | -34.77 | 3.65 |

- prima on the wurc Liberty: reproduces dmp_ceff_elmore on every figure
- prima on the kit Liberty: reproduces dmp_ceff_elmore on every figure
- ccs_ceff on the wurc Liberty: reproduces dmp_ceff_elmore on every figure

### T_AB, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 8 |
| -20 to -10 | 0 | 2 | 0 | 8 | 0 | 2 | 0 | 8 | 0 | 10 | 0 | 10 | 0 | 2 | 0 | 8 | 0 | 0 | 0 | 9 | 0 | 2 | 0 | 8 |
| -10 to -5 | 0 | 10 | 0 | 7 | 0 | 10 | 0 | 7 | 4 | 17 | 0 | 6 | 0 | 10 | 0 | 7 | 0 | 0 | 0 | 4 | 0 | 10 | 0 | 7 |
| -5 to -2 | 0 | 16 | 0 | 5 | 0 | 16 | 0 | 5 | 7 | 16 | 0 | 3 | 0 | 16 | 0 | 5 | 0 | 7 | 0 | 5 | 0 | 16 | 0 | 5 |
| -2 to -1 | 0 | 6 | 0 | 2 | 0 | 6 | 0 | 2 | 3 | 10 | 0 | 2 | 0 | 6 | 0 | 2 | 0 | 6 | 0 | 3 | 0 | 6 | 0 | 2 |
| -1 to 0 | 7 | 12 | 0 | 4 | 7 | 12 | 0 | 4 | 8 | 16 | 0 | 4 | 7 | 12 | 0 | 4 | 2 | 3 | 0 | 3 | 7 | 12 | 0 | 4 |
| 0 to 1 | 42 | 40 | 0 | 4 | 42 | 40 | 0 | 4 | 13 | 20 | 0 | 1 | 42 | 40 | 0 | 4 | 9 | 21 | 0 | 2 | 42 | 40 | 0 | 4 |
| 1 to 2 | 3 | 9 | 0 | 10 | 3 | 9 | 0 | 10 | 5 | 6 | 0 | 4 | 3 | 9 | 0 | 10 | 6 | 11 | 0 | 3 | 3 | 9 | 0 | 10 |
| 2 to 5 | 6 | 18 | 0 | 2 | 6 | 18 | 0 | 2 | 7 | 8 | 0 | 7 | 6 | 18 | 0 | 2 | 10 | 7 | 0 | 5 | 6 | 18 | 0 | 2 |
| 5 to 10 | 0 | 20 | 0 | 0 | 0 | 20 | 0 | 0 | 4 | 14 | 0 | 1 | 0 | 20 | 0 | 0 | 6 | 26 | 0 | 3 | 0 | 20 | 0 | 0 |
| 10 to 20 | 0 | 19 | 0 | 0 | 0 | 19 | 0 | 0 | 5 | 22 | 0 | 3 | 0 | 19 | 0 | 0 | 13 | 29 | 0 | 2 | 0 | 19 | 0 | 0 |
| >= 20 | 0 | 6 | 0 | 0 | 0 | 6 | 0 | 0 | 2 | 19 | 0 | 1 | 0 | 6 | 0 | 0 | 12 | 48 | 0 | 6 | 0 | 6 | 0 | 0 |

### T_AC, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 5 | 0 | 0 | 0 | 5 | 7 | 12 | 0 | 16 | 0 | 0 | 0 | 5 |
| -20 to -10 | 0 | 3 | 0 | 11 | 0 | 2 | 0 | 10 | 0 | 2 | 0 | 10 | 0 | 3 | 0 | 11 | 15 | 34 | 0 | 9 | 0 | 3 | 0 | 11 |
| -10 to -5 | 0 | 15 | 0 | 7 | 2 | 14 | 0 | 10 | 0 | 14 | 0 | 5 | 0 | 15 | 0 | 7 | 22 | 24 | 0 | 5 | 0 | 15 | 0 | 7 |
| -5 to -2 | 14 | 24 | 0 | 5 | 16 | 24 | 0 | 6 | 6 | 18 | 0 | 5 | 14 | 24 | 0 | 5 | 17 | 12 | 0 | 7 | 14 | 24 | 0 | 5 |
| -2 to -1 | 24 | 11 | 0 | 5 | 9 | 10 | 0 | 2 | 14 | 15 | 0 | 3 | 24 | 11 | 0 | 5 | 8 | 9 | 0 | 2 | 24 | 11 | 0 | 5 |
| -1 to 0 | 21 | 20 | 0 | 6 | 26 | 21 | 0 | 6 | 16 | 19 | 0 | 3 | 21 | 20 | 0 | 6 | 16 | 16 | 0 | 6 | 21 | 20 | 0 | 6 |
| 0 to 1 | 38 | 23 | 0 | 5 | 42 | 28 | 0 | 5 | 17 | 22 | 0 | 3 | 38 | 23 | 0 | 5 | 11 | 11 | 0 | 2 | 38 | 23 | 0 | 5 |
| 1 to 2 | 1 | 6 | 0 | 5 | 3 | 6 | 0 | 5 | 10 | 8 | 0 | 4 | 1 | 6 | 0 | 5 | 2 | 5 | 0 | 2 | 1 | 6 | 0 | 5 |
| 2 to 5 | 2 | 18 | 0 | 1 | 2 | 18 | 0 | 1 | 8 | 7 | 0 | 6 | 2 | 18 | 0 | 1 | 0 | 4 | 0 | 1 | 2 | 18 | 0 | 1 |
| 5 to 10 | 0 | 26 | 0 | 0 | 0 | 25 | 0 | 0 | 11 | 11 | 0 | 2 | 0 | 26 | 0 | 0 | 1 | 15 | 0 | 0 | 0 | 26 | 0 | 0 |
| 10 to 20 | 0 | 18 | 0 | 0 | 0 | 16 | 0 | 0 | 18 | 31 | 0 | 4 | 0 | 18 | 0 | 0 | 1 | 13 | 0 | 0 | 0 | 18 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 0 | 0 | 0 |

### T_AB, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 10 | 0 | 0 | 0 | 10 | 0 | 3 | 0 | 10 | 0 | 0 | 0 | 10 | 0 | 0 | 0 | 7 |
| -20 to -10 | 4 | 20 | 0 | 5 | 4 | 20 | 0 | 5 | 9 | 26 | 0 | 5 | 4 | 20 | 0 | 5 | 2 | 7 | 0 | 7 |
| -10 to -5 | 14 | 26 | 0 | 10 | 14 | 26 | 0 | 10 | 12 | 21 | 0 | 14 | 14 | 26 | 0 | 10 | 9 | 17 | 0 | 10 |
| -5 to -2 | 12 | 19 | 0 | 13 | 12 | 19 | 0 | 13 | 9 | 17 | 0 | 9 | 12 | 19 | 0 | 13 | 4 | 15 | 0 | 7 |
| -2 to -1 | 9 | 7 | 0 | 4 | 9 | 7 | 0 | 4 | 3 | 10 | 0 | 4 | 9 | 7 | 0 | 4 | 2 | 2 | 0 | 2 |
| -1 to 0 | 4 | 8 | 0 | 4 | 4 | 8 | 0 | 4 | 2 | 8 | 0 | 3 | 4 | 8 | 0 | 4 | 4 | 10 | 0 | 3 |
| 0 to 1 | 2 | 5 | 0 | 2 | 2 | 5 | 0 | 2 | 4 | 8 | 0 | 0 | 2 | 5 | 0 | 2 | 2 | 4 | 0 | 0 |
| 1 to 2 | 2 | 10 | 0 | 0 | 2 | 10 | 0 | 0 | 3 | 3 | 0 | 0 | 2 | 10 | 0 | 0 | 2 | 5 | 0 | 3 |
| 2 to 5 | 4 | 17 | 0 | 2 | 4 | 17 | 0 | 2 | 8 | 16 | 0 | 2 | 4 | 17 | 0 | 2 | 6 | 13 | 0 | 0 |
| 5 to 10 | 6 | 18 | 0 | 0 | 6 | 18 | 0 | 0 | 5 | 13 | 0 | 2 | 6 | 18 | 0 | 0 | 4 | 10 | 0 | 4 |
| 10 to 20 | 1 | 24 | 0 | 0 | 1 | 24 | 0 | 0 | 3 | 18 | 0 | 1 | 1 | 24 | 0 | 0 | 8 | 27 | 0 | 1 |
| >= 20 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 15 | 0 | 0 | 0 | 4 | 0 | 0 | 15 | 48 | 0 | 6 |

### T_AC, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 9 | 7 | 17 | 0 | 17 |
| -20 to -10 | 7 | 19 | 0 | 6 | 7 | 18 | 0 | 8 | 8 | 25 | 0 | 8 | 7 | 19 | 0 | 6 | 31 | 36 | 0 | 9 |
| -10 to -5 | 27 | 29 | 0 | 14 | 29 | 31 | 0 | 14 | 26 | 24 | 0 | 10 | 27 | 29 | 0 | 14 | 26 | 39 | 0 | 14 |
| -5 to -2 | 28 | 22 | 0 | 13 | 24 | 23 | 0 | 15 | 8 | 15 | 0 | 8 | 28 | 22 | 0 | 13 | 18 | 19 | 0 | 6 |
| -2 to -1 | 12 | 9 | 0 | 5 | 14 | 7 | 0 | 3 | 3 | 6 | 0 | 3 | 12 | 9 | 0 | 5 | 4 | 6 | 0 | 3 |
| -1 to 0 | 3 | 10 | 0 | 2 | 4 | 10 | 0 | 2 | 4 | 10 | 0 | 4 | 3 | 10 | 0 | 2 | 3 | 2 | 0 | 1 |
| 0 to 1 | 4 | 12 | 0 | 0 | 1 | 6 | 0 | 0 | 4 | 4 | 0 | 1 | 4 | 12 | 0 | 0 | 3 | 5 | 0 | 0 |
| 1 to 2 | 8 | 10 | 0 | 0 | 8 | 12 | 0 | 0 | 4 | 8 | 0 | 1 | 8 | 10 | 0 | 0 | 3 | 7 | 0 | 0 |
| 2 to 5 | 7 | 17 | 0 | 1 | 8 | 20 | 0 | 1 | 14 | 18 | 0 | 3 | 7 | 17 | 0 | 1 | 4 | 8 | 0 | 0 |
| 5 to 10 | 4 | 23 | 0 | 0 | 5 | 26 | 0 | 0 | 18 | 13 | 0 | 3 | 4 | 23 | 0 | 0 | 1 | 7 | 0 | 0 |
| 10 to 20 | 0 | 13 | 0 | 0 | 0 | 11 | 0 | 0 | 11 | 23 | 0 | 2 | 0 | 13 | 0 | 0 | 0 | 10 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 |


# Errors at tt_025C_1v80

Written by `wurc report --corner tt_025C_1v80` (the last step of `make study`) from that run's tables.

102 sample nets, both edges, each predicted with both driver models at every load-model order. Errors are predicted minus ngspice, in percent of the ngspice figure or of 40 ps where that is smaller.

| Figure | Order | Worst, stage | Where, stage | Median, stage | Worst, thevenin | Where, thevenin | Median, thevenin |
|---|---|---|---|---|---|---|---|
| T_AB, driver delay | 1 | 70.60 | dlclkp_4_wired_plain_l3500 fall | 7.71 | 36.49 | dlclkp_4_wired_poly_l3500 fall | 4.25 |
| T_AB, driver delay | 2 | 25.55 | dlxtp_1_stub_li1_x10_l0 rise | 0.93 | 5.58 | dlclkp_4_fanout3_poly fall | 1.79 |
| T_AB, driver delay | 3 | 4.42 | dlxtp_1_wired_ebufn_l0 rise | 0.69 | 7.72 | dlclkp_4_wired_poly_l3500 fall | 1.95 |
| T_BC, wire delay | 1 | 13.74 | sdfxtp_4_fanout3_poly fall load 1 | 1.42 | 13.20 | sdfxtp_4_fanout3_poly fall load 1 | 3.12 |
| T_BC, wire delay | 2 | 10.25 | sdfxtp_4_fanout3_poly fall load 1 | 0.64 | 9.28 | fanout3_li1 fall load 0 | 1.70 |
| T_BC, wire delay | 3 | 12.09 | sdfxtp_4_fanout3_poly fall load 1 | 0.67 | 9.03 | dlclkp_4_wired_ebufn_l1500 fall load 0 | 1.85 |
| T_AC, path delay | 1 | 35.66 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 7.55 | 20.42 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 3.82 |
| T_AC, path delay | 2 | 25.25 | dlxtp_1_stub_li1_x10_l0 rise load 0 | 0.82 | 4.20 | dlclkp_4_fanout3_poly fall load 0 | 1.13 |
| T_AC, path delay | 3 | 4.45 | dlxtp_1_wired_ebufn_l0 rise load 0 | 0.73 | 4.57 | dlxtp_1_stub_li1_x10_l0 fall load 0 | 1.16 |
| slew at B | 1 | 92.35 | dlxtp_1_stub_li1_x10_l0 fall | 4.15 | 51.84 | dlxtp_1_stub_li1_x10_l0 fall | 8.16 |
| slew at B | 2 | 36.23 | dlxtp_1_stub_li1_x10_l0 fall | 2.27 | 60.92 | dlxtp_1_stub_li1_x10_l0 rise | 2.68 |
| slew at B | 3 | 14.10 | sdfxtp_4_wired_ebufn_l3500 fall | 1.13 | 14.70 | wired_poly_l4000 fall | 1.65 |

Order 3 against the rc_reference (each driver model, as the prediction looked it up, into the same ladder):

| Figure | Worst, stage | Where, stage | Worst, thevenin | Where, thevenin |
|---|---|---|---|---|
| T_AB, driver delay | 2.36 | dlxtp_1_stub_li1_x10_l0 fall | 0.87 | dlxtp_1_stub_li1_x10_l0 fall |
| T_BC, wire delay | 10.77 | sdfxtp_4_fanout3_poly fall load 1 | 9.27 | sdfxtp_4_fanout3_poly fall load 1 |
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
| -5 to -2 | 2 | 16 | 6 |
| -2 to -1 | 5 | 12 | 14 |
| -1 to 0 | 2 | 28 | 31 |
| 0 to 1 | 3 | 85 | 108 |
| 1 to 2 | 37 | 36 | 35 |
| 2 to 5 | 35 | 5 | 10 |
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
| -2 to -1 | 29 | 21 | 19 |
| -1 to 0 | 61 | 74 | 67 |
| 0 to 1 | 51 | 87 | 92 |
| 1 to 2 | 8 | 13 | 18 |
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
| -5 to -2 | 3 | 34 | 24 |
| -2 to -1 | 4 | 19 | 19 |
| -1 to 0 | 2 | 33 | 35 |
| 0 to 1 | 3 | 124 | 132 |
| 1 to 2 | 38 | 27 | 36 |
| 2 to 5 | 45 | 3 | 6 |
| 5 to 10 | 53 | 0 | 0 |
| 10 to 20 | 81 | 0 | 0 |
| >= 20 | 23 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 2 | 0 |
| -20 to -10 | 8 | 0 | 6 |
| -10 to -5 | 43 | 9 | 13 |
| -5 to -2 | 45 | 13 | 50 |
| -2 to -1 | 25 | 5 | 16 |
| -1 to 0 | 10 | 19 | 35 |
| 0 to 1 | 13 | 54 | 59 |
| 1 to 2 | 12 | 19 | 21 |
| 2 to 5 | 8 | 38 | 4 |
| 5 to 10 | 10 | 23 | 0 |
| 10 to 20 | 14 | 19 | 0 |
| >= 20 | 16 | 3 | 0 |

### thevenin model (the paper's ramp behind a resistor)

#### T_AB, driver delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 |
| -5 to -2 | 2 | 20 | 15 |
| -2 to -1 | 2 | 13 | 10 |
| -1 to 0 | 2 | 19 | 14 |
| 0 to 1 | 6 | 27 | 22 |
| 1 to 2 | 27 | 59 | 58 |
| 2 to 5 | 74 | 63 | 77 |
| 5 to 10 | 38 | 3 | 8 |
| 10 to 20 | 34 | 0 | 0 |
| >= 20 | 19 | 0 | 0 |

#### T_BC, wire delay

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 0 | 0 | 0 |
| -20 to -10 | 16 | 0 | 0 |
| -10 to -5 | 65 | 19 | 37 |
| -5 to -2 | 74 | 54 | 64 |
| -2 to -1 | 17 | 25 | 27 |
| -1 to 0 | 44 | 57 | 64 |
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
| -5 to -2 | 2 | 6 | 6 |
| -2 to -1 | 2 | 11 | 13 |
| -1 to 0 | 4 | 35 | 56 |
| 0 to 1 | 4 | 82 | 60 |
| 1 to 2 | 33 | 66 | 58 |
| 2 to 5 | 114 | 52 | 59 |
| 5 to 10 | 79 | 0 | 0 |
| 10 to 20 | 13 | 0 | 0 |
| >= 20 | 1 | 0 | 0 |

#### slew at B

| Bin | Order 1 | Order 2 | Order 3 |
|---|---|---|---|
| < -20 | 5 | 0 | 0 |
| -20 to -10 | 63 | 0 | 0 |
| -10 to -5 | 40 | 4 | 7 |
| -5 to -2 | 31 | 9 | 15 |
| -2 to -1 | 9 | 5 | 12 |
| -1 to 0 | 14 | 23 | 36 |
| 0 to 1 | 10 | 34 | 33 |
| 1 to 2 | 6 | 22 | 33 |
| 2 to 5 | 7 | 44 | 49 |
| 5 to 10 | 12 | 20 | 14 |
| 10 to 20 | 3 | 22 | 5 |
| >= 20 | 4 | 21 | 0 |

## OpenSTA beside the method

Each delay calculator of OpenSTA times the same nets from the SPEF that wurc writes (the ladder of the transistor reference, each leak as its capacitance alone), once with our Liberty and once with the kit's. Worst is the signed error of largest size, and median the median size. OpenSTA never sees a leak's conductance, so its leaky columns measure what a tool without the paper's method reports. An inactive driver is written as its measured off-state capacitance, and the rows marked as instances time the same nets with the held-off cell itself on the net, as a user's design has it. Every row, ours too, is taken over every net and both edges, whether its arc is signed off or not.

| Model | Liberty | T_AB plain worst | median | T_AB leaky worst | median | T_AC plain worst | median | T_AC leaky worst | median |
|---|---|---|---|---|---|---|---|---|---|
| wurc stage, order 1 | wurc | +70.60 | 6.59 | +69.85 | 7.73 | +27.75 | 8.89 | +35.66 | 7.11 |
| wurc stage, order 2 | wurc | -11.57 | 0.91 | -25.55 | 0.96 | -5.82 | 0.75 | -25.25 | 0.93 |
| wurc stage, order 3 | wurc | +3.00 | 0.78 | -4.42 | 0.64 | +3.73 | 0.72 | -4.45 | 0.74 |
| wurc thevenin, order 1 | wurc | +34.33 | 4.20 | +36.49 | 4.25 | +10.89 | 4.53 | +20.42 | 3.34 |
| wurc thevenin, order 2 | wurc | +5.42 | 1.59 | +5.58 | 1.84 | +3.48 | 1.07 | +4.20 | 1.22 |
| wurc thevenin, order 3 | wurc | +6.83 | 1.80 | +7.72 | 2.12 | +4.27 | 1.11 | +4.57 | 1.20 |
| OpenSTA dmp_ceff_elmore | wurc | +4.10 | 0.32 | +24.09 | 3.61 | -4.79 | 0.64 | +17.78 | 4.23 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | wurc |  |  | -36.97 | 4.73 |  |  | -34.77 | 5.74 |
| OpenSTA dmp_ceff_two_pole | wurc | +4.10 | 0.32 | +24.09 | 3.61 | -7.07 | 0.56 | +18.14 | 3.86 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | wurc |  |  | -36.97 | 4.73 |  |  | -34.72 | 6.47 |
| OpenSTA arnoldi | wurc | +24.39 | 1.95 | +46.96 | 6.11 | +18.46 | 1.58 | +32.78 | 4.97 |
| OpenSTA arnoldi, inactive drivers as instances | wurc |  |  | -37.55 | 9.54 |  |  | -35.10 | 6.72 |
| OpenSTA prima | wurc | +4.10 | 0.32 | +24.09 | 3.61 | -4.79 | 0.64 | +17.78 | 4.23 |
| OpenSTA prima, inactive drivers as instances | wurc |  |  | -36.97 | 4.73 |  |  | -34.77 | 5.74 |
| OpenSTA lumped_cap | wurc | +70.57 | 6.24 | +94.00 | 12.43 | -37.30 | 4.44 | +70.06 | 8.66 |
| OpenSTA lumped_cap, inactive drivers as instances | wurc |  |  | +60.05 | 9.26 |  |  | -47.80 | 15.55 |
| OpenSTA dmp_ceff_elmore | kit | +16.38 | 4.23 | +21.42 | 6.78 | -12.79 | 3.43 | +18.90 | 5.64 |
| OpenSTA dmp_ceff_elmore, inactive drivers as instances | kit |  |  | -40.14 | 4.79 |  |  | -37.88 | 5.32 |
| OpenSTA dmp_ceff_two_pole | kit | +16.38 | 4.23 | +21.42 | 6.78 | -12.79 | 4.32 | +19.13 | 5.48 |
| OpenSTA dmp_ceff_two_pole, inactive drivers as instances | kit |  |  | -40.14 | 4.79 |  |  | -37.82 | 5.57 |
| OpenSTA arnoldi | kit | +18.86 | 5.07 | +43.68 | 9.06 | +17.29 | 5.86 | +32.08 | 9.18 |
| OpenSTA arnoldi, inactive drivers as instances | kit |  |  | -40.10 | 6.49 |  |  | -37.59 | 5.75 |
| OpenSTA prima | kit | +16.38 | 4.23 | +21.42 | 6.78 | -12.79 | 3.43 | +18.90 | 5.64 |
| OpenSTA prima, inactive drivers as instances | kit |  |  | -40.14 | 4.79 |  |  | -37.88 | 5.32 |
| OpenSTA lumped_cap | kit | +78.76 | 7.40 | +94.95 | 12.27 | -37.23 | 7.68 | +55.29 | 9.56 |
| OpenSTA lumped_cap, inactive drivers as instances | kit |  |  | +57.37 | 8.77 |  |  | -45.49 | 15.96 |
| OpenSTA ccs_ceff | wurc | +4.10 | 0.32 | +24.09 | 3.61 | -4.79 | 0.64 | +17.78 | 4.23 |
| OpenSTA ccs_ceff, inactive drivers as instances | wurc |  |  | -36.97 | 4.73 |  |  | -34.77 | 5.74 |

- prima on the wurc Liberty: reproduces dmp_ceff_elmore on every figure
- prima on the kit Liberty: reproduces dmp_ceff_elmore on every figure
- ccs_ceff on the wurc Liberty: reproduces dmp_ceff_elmore on every figure

### T_AB, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 7 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 7 |
| -20 to -10 | 0 | 2 | 0 | 6 | 0 | 2 | 0 | 6 | 0 | 10 | 0 | 8 | 0 | 2 | 0 | 6 | 0 | 0 | 0 | 7 | 0 | 2 | 0 | 6 |
| -10 to -5 | 0 | 10 | 0 | 6 | 0 | 10 | 0 | 6 | 4 | 18 | 0 | 5 | 0 | 10 | 0 | 6 | 0 | 0 | 0 | 3 | 0 | 10 | 0 | 6 |
| -5 to -2 | 0 | 24 | 0 | 3 | 0 | 24 | 0 | 3 | 7 | 27 | 0 | 1 | 0 | 24 | 0 | 3 | 0 | 11 | 0 | 3 | 0 | 24 | 0 | 3 |
| -2 to -1 | 0 | 11 | 0 | 0 | 0 | 11 | 0 | 0 | 3 | 10 | 0 | 0 | 0 | 11 | 0 | 0 | 0 | 10 | 0 | 1 | 0 | 11 | 0 | 0 |
| -1 to 0 | 7 | 11 | 0 | 0 | 7 | 11 | 0 | 0 | 8 | 4 | 0 | 0 | 7 | 11 | 0 | 0 | 2 | 3 | 0 | 0 | 7 | 11 | 0 | 0 |
| 0 to 1 | 42 | 18 | 0 | 4 | 42 | 18 | 0 | 4 | 13 | 10 | 0 | 1 | 42 | 18 | 0 | 4 | 9 | 7 | 0 | 1 | 42 | 18 | 0 | 4 |
| 1 to 2 | 3 | 8 | 0 | 10 | 3 | 8 | 0 | 10 | 5 | 4 | 0 | 4 | 3 | 8 | 0 | 10 | 6 | 8 | 0 | 3 | 3 | 8 | 0 | 10 |
| 2 to 5 | 6 | 17 | 0 | 2 | 6 | 17 | 0 | 2 | 7 | 8 | 0 | 7 | 6 | 17 | 0 | 2 | 10 | 4 | 0 | 5 | 6 | 17 | 0 | 2 |
| 5 to 10 | 0 | 20 | 0 | 0 | 0 | 20 | 0 | 0 | 4 | 14 | 0 | 1 | 0 | 20 | 0 | 0 | 6 | 25 | 0 | 3 | 0 | 20 | 0 | 0 |
| 10 to 20 | 0 | 19 | 0 | 0 | 0 | 19 | 0 | 0 | 5 | 22 | 0 | 3 | 0 | 19 | 0 | 0 | 13 | 30 | 0 | 2 | 0 | 19 | 0 | 0 |
| >= 20 | 0 | 6 | 0 | 0 | 0 | 6 | 0 | 0 | 2 | 19 | 0 | 1 | 0 | 6 | 0 | 0 | 12 | 48 | 0 | 6 | 0 | 6 | 0 | 0 |

### T_AC, OpenSTA on the wurc Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky | ccs_ceff plain | ccs_ceff leaky | ccs_ceff, inactive drivers as instances plain | ccs_ceff, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 4 | 7 | 12 | 0 | 15 | 0 | 0 | 0 | 4 |
| -20 to -10 | 0 | 3 | 0 | 9 | 0 | 2 | 0 | 8 | 0 | 2 | 0 | 8 | 0 | 3 | 0 | 9 | 15 | 34 | 0 | 7 | 0 | 3 | 0 | 9 |
| -10 to -5 | 0 | 16 | 0 | 6 | 2 | 15 | 0 | 9 | 0 | 14 | 0 | 4 | 0 | 16 | 0 | 6 | 22 | 24 | 0 | 4 | 0 | 16 | 0 | 6 |
| -5 to -2 | 14 | 33 | 0 | 3 | 16 | 32 | 0 | 4 | 6 | 31 | 0 | 3 | 14 | 33 | 0 | 3 | 17 | 20 | 0 | 4 | 14 | 33 | 0 | 3 |
| -2 to -1 | 24 | 15 | 0 | 3 | 9 | 17 | 0 | 0 | 14 | 16 | 0 | 1 | 24 | 15 | 0 | 3 | 8 | 7 | 0 | 0 | 24 | 15 | 0 | 3 |
| -1 to 0 | 21 | 9 | 0 | 2 | 26 | 12 | 0 | 2 | 16 | 7 | 0 | 0 | 21 | 9 | 0 | 2 | 16 | 9 | 0 | 3 | 21 | 9 | 0 | 2 |
| 0 to 1 | 38 | 10 | 0 | 5 | 42 | 11 | 0 | 5 | 17 | 12 | 0 | 2 | 38 | 10 | 0 | 5 | 11 | 2 | 0 | 2 | 38 | 10 | 0 | 5 |
| 1 to 2 | 1 | 4 | 0 | 5 | 3 | 4 | 0 | 5 | 10 | 4 | 0 | 4 | 1 | 4 | 0 | 5 | 2 | 3 | 0 | 2 | 1 | 4 | 0 | 5 |
| 2 to 5 | 2 | 18 | 0 | 1 | 2 | 18 | 0 | 1 | 8 | 6 | 0 | 6 | 2 | 18 | 0 | 1 | 0 | 4 | 0 | 1 | 2 | 18 | 0 | 1 |
| 5 to 10 | 0 | 26 | 0 | 0 | 0 | 25 | 0 | 0 | 11 | 12 | 0 | 2 | 0 | 26 | 0 | 0 | 1 | 15 | 0 | 0 | 0 | 26 | 0 | 0 |
| 10 to 20 | 0 | 18 | 0 | 0 | 0 | 16 | 0 | 0 | 18 | 31 | 0 | 4 | 0 | 18 | 0 | 0 | 1 | 13 | 0 | 0 | 0 | 18 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 17 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 0 | 0 | 0 |

### T_AB, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 9 | 0 | 3 | 0 | 9 | 0 | 0 | 0 | 9 | 0 | 0 | 0 | 6 |
| -20 to -10 | 4 | 21 | 0 | 3 | 4 | 21 | 0 | 3 | 9 | 27 | 0 | 3 | 4 | 21 | 0 | 3 | 2 | 9 | 0 | 5 |
| -10 to -5 | 14 | 24 | 0 | 4 | 14 | 24 | 0 | 4 | 12 | 18 | 0 | 8 | 14 | 24 | 0 | 4 | 9 | 11 | 0 | 4 |
| -5 to -2 | 12 | 15 | 0 | 11 | 12 | 15 | 0 | 11 | 9 | 15 | 0 | 7 | 12 | 15 | 0 | 11 | 4 | 17 | 0 | 5 |
| -2 to -1 | 9 | 5 | 0 | 4 | 9 | 5 | 0 | 4 | 3 | 7 | 0 | 4 | 9 | 5 | 0 | 4 | 2 | 0 | 0 | 2 |
| -1 to 0 | 4 | 7 | 0 | 3 | 4 | 7 | 0 | 3 | 2 | 7 | 0 | 2 | 4 | 7 | 0 | 3 | 4 | 6 | 0 | 2 |
| 0 to 1 | 2 | 5 | 0 | 2 | 2 | 5 | 0 | 2 | 4 | 8 | 0 | 0 | 2 | 5 | 0 | 2 | 2 | 5 | 0 | 0 |
| 1 to 2 | 2 | 9 | 0 | 0 | 2 | 9 | 0 | 0 | 3 | 2 | 0 | 0 | 2 | 9 | 0 | 0 | 2 | 3 | 0 | 3 |
| 2 to 5 | 4 | 14 | 0 | 2 | 4 | 14 | 0 | 2 | 8 | 13 | 0 | 2 | 4 | 14 | 0 | 2 | 6 | 9 | 0 | 0 |
| 5 to 10 | 6 | 18 | 0 | 0 | 6 | 18 | 0 | 0 | 5 | 13 | 0 | 2 | 6 | 18 | 0 | 0 | 4 | 11 | 0 | 4 |
| 10 to 20 | 1 | 24 | 0 | 0 | 1 | 24 | 0 | 0 | 3 | 18 | 0 | 1 | 1 | 24 | 0 | 0 | 8 | 29 | 0 | 1 |
| >= 20 | 0 | 4 | 0 | 0 | 0 | 4 | 0 | 0 | 0 | 15 | 0 | 0 | 0 | 4 | 0 | 0 | 15 | 46 | 0 | 6 |

### T_AC, OpenSTA on the kit Liberty, counts of errors in each bin

| Bin | dmp_ceff_elmore plain | dmp_ceff_elmore leaky | dmp_ceff_elmore, inactive drivers as instances plain | dmp_ceff_elmore, inactive drivers as instances leaky | dmp_ceff_two_pole plain | dmp_ceff_two_pole leaky | dmp_ceff_two_pole, inactive drivers as instances plain | dmp_ceff_two_pole, inactive drivers as instances leaky | arnoldi plain | arnoldi leaky | arnoldi, inactive drivers as instances plain | arnoldi, inactive drivers as instances leaky | prima plain | prima leaky | prima, inactive drivers as instances plain | prima, inactive drivers as instances leaky | lumped_cap plain | lumped_cap leaky | lumped_cap, inactive drivers as instances plain | lumped_cap, inactive drivers as instances leaky |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| < -20 | 0 | 0 | 0 | 8 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 6 | 0 | 0 | 0 | 8 | 7 | 17 | 0 | 16 |
| -20 to -10 | 7 | 21 | 0 | 4 | 7 | 20 | 0 | 6 | 8 | 26 | 0 | 6 | 7 | 21 | 0 | 4 | 31 | 37 | 0 | 7 |
| -10 to -5 | 27 | 26 | 0 | 8 | 29 | 29 | 0 | 8 | 26 | 21 | 0 | 4 | 27 | 26 | 0 | 8 | 26 | 35 | 0 | 7 |
| -5 to -2 | 28 | 19 | 0 | 11 | 24 | 18 | 0 | 13 | 8 | 12 | 0 | 6 | 28 | 19 | 0 | 11 | 18 | 16 | 0 | 5 |
| -2 to -1 | 12 | 6 | 0 | 5 | 14 | 6 | 0 | 3 | 3 | 5 | 0 | 3 | 12 | 6 | 0 | 5 | 4 | 5 | 0 | 3 |
| -1 to 0 | 3 | 9 | 0 | 1 | 4 | 8 | 0 | 1 | 4 | 8 | 0 | 3 | 3 | 9 | 0 | 1 | 3 | 1 | 0 | 0 |
| 0 to 1 | 4 | 14 | 0 | 0 | 1 | 6 | 0 | 0 | 4 | 3 | 0 | 1 | 4 | 14 | 0 | 0 | 3 | 4 | 0 | 0 |
| 1 to 2 | 8 | 7 | 0 | 0 | 8 | 13 | 0 | 0 | 4 | 9 | 0 | 1 | 8 | 7 | 0 | 0 | 3 | 7 | 0 | 0 |
| 2 to 5 | 7 | 14 | 0 | 1 | 8 | 16 | 0 | 1 | 14 | 14 | 0 | 3 | 7 | 14 | 0 | 1 | 4 | 5 | 0 | 0 |
| 5 to 10 | 4 | 23 | 0 | 0 | 5 | 25 | 0 | 0 | 18 | 13 | 0 | 3 | 4 | 23 | 0 | 0 | 1 | 7 | 0 | 0 |
| 10 to 20 | 0 | 13 | 0 | 0 | 0 | 11 | 0 | 0 | 11 | 23 | 0 | 2 | 0 | 13 | 0 | 0 | 0 | 10 | 0 | 0 |
| >= 20 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 18 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 8 | 0 | 0 |


# Results

Everything below is for sky130_fd_sc_hd__dfxtp_2, CLK rising to Q, at tt_025C_1v80, the only driver and corner
built so far. Errors are predicted minus ngspice, as a share of the ngspice figure or of 40 ps where that is
smaller.

## Sign-off

`signoff run signoff/wurc.toml` at commit ba9afff (the run of `make check`, on this machine) ends in
SIGNOFF FAIL, because the driver model misses the slew bound at pi-load hold-out points.

| Row | Worst | Bound | Where |
|---|---|---|---|
| drivers_delay | 4.20 | 5 | h41 rise: 65.3 ps, pi 50 fF / 1.5 kOhm / 250 fF, 40 uS |
| drivers_slew | **11.59** | 5 | h43 rise: 229 ps, pi 3 fF / 8 kOhm / 25 fF |
| drivers_playback | 0.015 | 1 | h41 rise |
| nets_driver_delay | 4.57 | 5 | stub_li1_x02_l4000 rise |
| nets_leaky_driver_delay | 4.57 | 5 | stub_li1_x02_l4000 rise |
| nets_path | 4.17 | 10 | fanout3_li1 fall, load C1 |
| nets_leaky_path | 2.99 | 10 | stub_li1_x02_l3000 fall |
| nets_order1_driver_delay (printed only) | 30.89 | 5 | wired_poly_l4000 fall |
| nets_order2_driver_delay (printed only) | 3.60 | 5 | stub_li1_x02_l4000 rise |
| nets_order1_path (printed only) | 10.76 | 10 | fanout3_mixed fall |
| nets_order2_path (printed only) | 2.43 | 10 | stub_li1_x02_l3000 fall |
| nets_wire_delay (printed only) | 8.74 | 10 | fanout3_li1 fall |
| nets_rc_reference_path (printed only) | 3.21 | 10 | fanout3_li1 fall, load C3 |

Both planted faults were caught in the same run. Dropping x from rule 2 took the leaky T_AB error from 4.57% to
8.92% (stub_li1_x10_l3000 fall). Swapping C1 and C2 took the leaky T_AC error from 2.99% to 19.16% and the leaky
T_AB error to 60.1% (wired_poly_l4000 fall).

## Driver model at the hold-out points

From `holdout.csv` of the drivers bench in the same run (in `build/signoff/wurc/spec/drivers/`): 46 points, both
edges, worst error by class.

| Edge | Loads | Points | Worst delay | Worst slew | Figures past 5% |
|---|---|---|---|---|---|
| rise | capacitor, leak 0 to 15 uS | 20 | +1.86 | +1.82 | 0 |
| rise | capacitor, leak 40 to 55 uS | 14 | +1.80 | +1.66 | 0 |
| rise | pi | 12 | -4.20 | +11.59 | 4 |
| fall | capacitor, leak 0 to 15 uS | 20 | +1.63 | +2.67 | 0 |
| fall | capacitor, leak 40 to 55 uS | 14 | +1.63 | +2.90 | 0 |
| fall | pi | 12 | +2.91 | +9.23 | 7 |

All 11 misses are slews on two pi shapes: 3 fF / 8 kOhm / 25 fF (rising +10.9% to +11.6%, falling -7.7% to
-8.0%) and 50 fF / 1.5 kOhm / 250 fF (falling +8.2% to +9.2%). On both, the 80% (or 20%) threshold is reached
while B is near the rail, where the transistor is a lower resistance than the Rd that fits the edge. The table
below lists what was tried, with the bound and hold-out points unchanged. Only the model of the fourth row is in
the project (its figures are those of the sign-off run above);
the other rows come from scratch scripts run on the same transistor runs during this work and not kept.

| Model | Slew figures past 5% | Worst slew |
|---|---|---|
| ramp and resistor, fitted to the 10%-90% window alone | 36 | 112% (pi 3/8k/25 rise) |
| with the level table | 34 | 112% |
| with the level table and c_out | 24 | 18.8% |
| with the level table, c_out and T_AB and slew in the fit (the model now) | 11 | 11.6% |
| the same, with Rd tied across neighbouring loads | not counted | 22.6% |
| the same, with the resistance switched to the measured near-rail value at the end of the ramp | 15 to 28 | 13.5% to 42.7% |
| the same, with the effective capacitance at B's 80% point (rising) or 20% point (falling) | 15 to 16 | 28.1% |
| the same, with c_out set from 1.5 fF to 6 fF in place of 2.96 fF | 7 to 16 | 9.0% to 12.0% falling at every value |

In the last row the falling pi slews stay past 9% whatever c_out is. The rising ones pass only near 3.5 fF (4.8%),
while the fit's own pi loads, which alone could choose c_out, favour 5 fF, where the rising hold-out pi slew is
23.6%. The model is therefore left at the c_out that its own rule gives.

The fit of one run leaves 1.18% of VDD rms at 28 fF to 100 fF rising, against the 1% of its own test; that case is
listed as a miss.

## Nets

`wurc report` (the last step of `make study`) at commit ba9afff wrote `doc/errors_tt_025C_1v80.md` and `doc/histograms_tt_025C_1v80.png` (35 nets:
the wired family plain and with a poly leak, the stub family at x of about 0.2, 0.5 and 1, and six fan-out trees).
The sample nets' DC levels run from 90.9% to 100% of VDD at the loads. Orders 2 and 3 both keep T_AB within 5%
(order 2 at 3.60%, order 3 at 4.57%), and order 1 misses by up to 30.9% on the long leaky nets, as in the paper's
Figure 5. Against the rc_reference, order 3 is within 0.34% in T_AB, so the remaining T_AB error is that of the
driver model.

## Speed

`.venv/bin/python tools/predict_speed.py`, run from the project root at commit ebcac3c on stub_li1_x10_l4000,
gave a median of 4.5 ms to predict one net at three orders and both edges (200 runs), against 2.46 s for that
net's transistor run in ngspice, a ratio of 547. The target of 1 ms is not met. Most of the time is the
effective-capacitance iteration, which finds B's 50% point about nine times a net.

## Not run

The slow and fast corners, the other four drivers, the inactive-driver leak, the Liberty and its Yosys mapping,
OpenSTA, SPEF and SDF, and nets extracted from a routed block are not built; each stands in `signoff/pending`.

## Budget

`.ci/run` on a fresh clone of commit 93c3c8b with an empty HOME, pinned to two cores with `taskset -c 6,7`, took
13 minutes: set-up 73 s, extraction 3 s, the driver fit 398 s (165 transistor runs of 51 ns), the tests 44 s
(496 tests) and `signoff run` 275 s, of which the two planted faults took 111 s. It ended in the SIGNOFF FAIL of the
slew row above.

# Results

Five drivers are built at tt_025C_1v80, the only corner so far: sky130_fd_sc_hd__dfxtp_2, dfrbp_1 (Q and Q_N),
sdfxtp_4, dlxtp_1 and dlclkp_4, each with both driver models: the stage model, which is signed off arc by arc, and
the paper's ramp behind a resistor (the thevenin model), which is reported beside it. Errors are predicted minus
ngspice, as a share of the ngspice figure or of 40 ps where that is smaller. The sections from "Sign-off" to
"References and the new stage engine" describe dfxtp_2 alone, as they were written before the other drivers; "Five
drivers" and "Cheaper runs" give what changed with them.

## Sign-off

`signoff run signoff/wurc.toml` on the code of commit 404bfd6 (the run of `make check` on this machine) ends in
SIGNOFF PASS. The stage model's figures are the same, to the digit, as at commit 4780984: moving the driver code
into a package and adding the thevenin model left the stage tables unchanged.

| Row | Model | Worst | Bound | Where |
|---|---|---|---|---|
| drivers_delay | stage | 1.71 | 5 | h37 fall: 65.3 ps, pi 15 fF / 2 kOhm / 80 fF, 40 uS |
| drivers_slew | stage | 4.78 | 5 | h42 fall: 18.7 ps, pi 3 fF / 8 kOhm / 25 fF |
| drivers_playback | both | 0.046 | 1 | h18 fall, stage: 65.3 ps, 2.12 fF (thevenin 0.004, h43 fall) |
| nets_driver_delay | stage | 2.96 | 5 | fanout3_li1 fall |
| nets_leaky_driver_delay | stage | 1.85 | 5 | stub_li1_x02_l3000 fall |
| nets_path | stage | 3.69 | 10 | fanout3_li1 fall, load C1 |
| nets_leaky_path | stage | 3.57 | 10 | stub_li1_x02_l4000 fall |
| nets_order1_driver_delay (printed only) | stage | 61.38 | 5 | wired_poly_l4000 fall |
| nets_order2_driver_delay (printed only) | stage | 15.51 | 5 | wired_poly_l4000 fall |
| nets_order1_path (printed only) | stage | 27.60 | 10 | fanout4_long fall |
| nets_order2_path (printed only) | stage | 4.96 | 10 | fanout3_li1 fall |
| nets_wire_delay (printed only) | stage | 9.30 | 10 | fanout3_li1 fall |
| nets_rc_reference_path (printed only) | stage | 3.56 | 10 | wired_poly_l4000 fall |
| drivers_thevenin_delay (printed only) | thevenin | 5.80 | 5 | h41 fall: 65.3 ps, pi 50 fF / 1.5 kOhm / 250 fF, 40 uS |
| drivers_thevenin_slew (printed only) | thevenin | 17.62 | 5 | h45 rise: 65.3 ps, pi 3 fF / 8 kOhm / 25 fF, 40 uS |
| nets_thevenin_driver_delay (printed only) | thevenin | 4.59 | 5 | wired_poly_l4000 fall |
| nets_thevenin_path (printed only) | thevenin | 4.23 | 10 | fanout3_li1 fall, load C1 |

No thevenin arc is signed off, so the thevenin rows are taken over both edges of dfxtp_2 and print only. Both
thevenin arcs miss the 5% bound at pi hold-out points and stand in `signoff/pending` as
`miss:thevenin:sky130_fd_sc_hd__dfxtp_2/tt_025C_1v80/rise` and `.../fall`. The playback row covers the waveform
engines of both models, since it checks the engine and not the model.

Both planted faults were caught in the same run. Dropping x from rule 2 took the leaky T_AB error from 1.85% to
12.21% (stub_li1_x10_l4000 rise). Swapping C1 and C2 took the leaky T_AC error from 3.57% to 19.31% and the leaky
T_AB error to 58.3% (wired_poly_l4000 fall). The thevenin rows moved with them, from 4.59% to 8.59% in T_AB under the
first fault and to 61.3% under the second, but they gate nothing.

## Driver models

The fit at commit 404bfd6 measured c_out = 2.87 fF and a Miller capacitance of 1.41 fF for the rising edge and
1.54 fF for the falling one. The whole cell's holding currents agreed with the stage table's rail rows to 0.19% of
the largest current holding high and 0.07% holding low, against the 2% that `output_stage` demands. Both models are
fitted to the same 165 transistor runs of each edge.

| Model | Edge | Mean rms misfit of the window | Worst | Fitted rd |
|---|---|---|---|---|
| stage | rise | 6.6 mV | 28.0 mV | |
| stage | fall | 12.6 mV | 26.6 mV | |
| thevenin | rise | 20.6 mV | 42.1 mV | 2.92 kOhm to 3.19 kOhm |
| thevenin | fall | 18.4 mV | 39.8 mV | 0.99 kOhm to 4.09 kOhm |

From `holdout.csv` of the drivers bench in the same run (in `build/signoff/wurc/spec/drivers/`), 46 points on
each edge, for each model. The figures are the worst delay and slew errors of each class, in percent, and the count
of figures past 5%.

| Edge | Loads | Points | Stage delay | Stage slew | Past 5% | Thevenin delay | Thevenin slew | Past 5% |
|---|---|---|---|---|---|---|---|---|
| rise | capacitor, leak 0 to 15 uS | 20 | +1.57 | +1.81 | 0 | +1.89 | +1.76 | 0 |
| rise | capacitor, leak 40 to 55 uS | 14 | +1.61 | +1.17 | 0 | +2.10 | +1.68 | 0 |
| rise | pi | 12 | +1.09 | -2.21 | 0 | -4.26 | +17.62 | 4 |
| fall | capacitor, leak 0 to 15 uS | 20 | +1.49 | +1.47 | 0 | +1.63 | +2.94 | 0 |
| fall | capacitor, leak 40 to 55 uS | 14 | +1.59 | +0.92 | 0 | +1.54 | +3.20 | 0 |
| fall | pi | 12 | +1.71 | -4.78 | 0 | +5.80 | +12.70 | 9 |

The thevenin model meets the bound on every capacitor load, leaky or not, and misses it only behind a resistor.
Into a pi load the edge at B has a fast part, while the near capacitor charges, and a slow tail, while the far one
does. The transistor's resistance is lower near the rail than far from it, and one rd fitted on capacitor loads
cannot give both parts.

The model came to its present form through four versions, each run against the same hold-out points.

| Model | Commit | Worst slew | Where |
|---|---|---|---|
| a ramp behind one resistor, with a level table and c_out | ba9afff | 11.59% | rising, pi 3 fF / 8 kOhm / 25 fF |
| the fully-on rail currents, scaled by a share of the input ramp, with a fitted conduction share and Miller capacitance | ef6c5bc | 8.18% | falling, pi 3 fF / 8 kOhm / 25 fF (that arc was left out of the sign-off) |
| the stage table over gate and output, with the Miller capacitance from the charge of a gate ramp | f7470f6 | 4.67% | falling, pi 3 fF / 8 kOhm / 25 fF |
| the same, with the Miller capacitance from ac runs over the gate's swing | 4780984 | 4.78% | falling, pi 3 fF / 8 kOhm / 25 fF |

The falling slew at the 3 fF / 8 kOhm / 25 fF pi is the closest figure to its bound, and it depends on the Miller
charge. Before the Miller capacitance was measured, scratch runs of the stage table (not kept) chose it from a
list by the fit's own misfit on the light runs: from 0 fF to 4 fF this chose 4 fF, the end of the list, and the
falling slew there was 2.06%; from 0 fF to 8 fF it chose 7 fF, where some fits failed and the falling slew missed
at 5.29%. With Q held at mid-supply instead of the starting rail, the measured value was 1.25 fF without the
extracted coupling, and the falling slew missed at 5.17%. The rule now in the code measures with Q at the rail
where the edge starts and with the extracted coupling, as written in `doc/method.md`. That rule was settled after
these runs had been read, so the hold-out points shaped the model's design, although the fit code never reads
them. The falling slew passes under that rule with 0.22% to spare, so a change of the Miller capacitance by about
a tenth can move it past the bound.

## Nets

`wurc report` (the last step of `make study`) on the models of commit 404bfd6 wrote `doc/errors_tt_025C_1v80.md` and
`doc/histograms_tt_025C_1v80.png` (35 nets: the wired family plain and with a poly leak, the stub family at x of
about 0.2, 0.5 and 1, and six fan-out trees), with both driver models at every order.

| Figure | Order | Stage, worst | Stage, median | Thevenin, worst | Thevenin, median |
|---|---|---|---|---|---|
| T_AB | 1 | 61.38 | 10.16 | 33.23 | 4.28 |
| T_AB | 2 | 15.51 | 0.72 | 4.29 | 1.36 |
| T_AB | 3 | 2.96 | 0.53 | 4.59 | 1.52 |
| T_AC | 1 | 27.60 | 10.85 | 10.77 | 4.25 |
| T_AC | 2 | 4.96 | 0.62 | 2.19 | 0.76 |
| T_AC | 3 | 3.69 | 0.53 | 4.23 | 0.71 |
| slew at B | 3 | 6.66 | 0.61 | 15.58 | 0.94 |

Order 3 against each model's own rc_reference is within 2.15% (stage) and 0.51% (thevenin) in T_AB, so most of
each model's error at order 3 is the driver's and not the load model's.

Order 1 misses by up to 61% (stage) and 33% (thevenin) on the long leaky nets, as in the paper's Figure 5. Order 2
misses T_AB by up to 15.5% with the stage model on wired_poly_l4000 falling, but by 4.3% with the thevenin model.
That load has no capacitor at B (c_near = 0) beyond the driver's own. The stage's current depends on B's own
voltage, so B moves quickly to where the current meets the far branch, while a resistor hides this inside the
effective capacitance. We have not run a case that separates the two.

## OpenSTA

The nets bench of `signoff run` in `make check` at commit 10b051a on this machine had OpenSTA 3.1.0 time all 83
sample nets from the SPEF and SDF that `wurc time` writes, and `wurc report` on the same code gave the peer table
below. `doc/errors_tt_025C_1v80.md` has since been written again with the 25 inactive-driver nets, whose own
figures are in the next section. Errors are against the transistor reference, signed, over every net and
both edges whether the arc is signed off or not. OpenSTA reads a poly leak as its capacitance alone.

| Model | Liberty | T_AB plain, worst | median | T_AB leaky, worst | median | T_AC plain, worst | median | T_AC leaky, worst | median |
|---|---|---|---|---|---|---|---|---|---|
| wurc stage, order 3 | wurc | +2.96 | 0.70 | +3.15 | 0.42 | +3.68 | 0.64 | -4.31 | 0.55 |
| wurc thevenin, order 3 | wurc | +6.80 | 1.71 | +7.53 | 2.31 | +4.23 | 1.03 | +4.55 | 1.11 |
| OpenSTA dmp_ceff_elmore | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |
| OpenSTA dmp_ceff_two_pole | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -7.07 | 0.56 | +18.14 | 4.85 |
| OpenSTA arnoldi | wurc | +24.37 | 1.87 | +45.96 | 7.74 | +18.30 | 1.54 | +32.52 | 7.21 |
| OpenSTA prima | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |
| OpenSTA lumped_cap | wurc | +70.53 | 6.12 | +92.21 | 15.70 | -37.31 | 4.50 | +70.02 | 9.98 |
| OpenSTA ccs_ceff | wurc | +4.12 | 0.32 | +24.47 | 5.34 | -4.79 | 0.63 | +17.77 | 5.30 |
| OpenSTA dmp_ceff_elmore | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.78 | 3.40 | +18.89 | 6.71 |
| OpenSTA dmp_ceff_two_pole | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.77 | 4.33 | +19.12 | 6.61 |
| OpenSTA arnoldi | kit | +18.58 | 5.09 | +42.83 | 10.70 | +17.13 | 5.80 | +31.97 | 10.20 |
| OpenSTA prima | kit | +16.39 | 4.25 | +21.56 | 8.66 | -12.78 | 3.40 | +18.89 | 6.71 |
| OpenSTA lumped_cap | kit | +78.71 | 7.36 | +94.61 | 13.86 | -37.23 | 7.73 | +55.25 | 9.72 |

On plain nets with our Liberty, OpenSTA's default calculator comes within 4.12% in T_AB and 4.79% in T_AC, beside
2.96% and 3.68% for our order 3, and its median is lower than ours. On the leaky nets it misses T_AB by up to
24.47% (wired_poly_l4000 fall) and T_AC by up to 17.77% (dlxtp_1_wired_poly_l1400 fall), where our order 3 stays
within 3.15% and 4.31%, because a SPEF cannot carry the leak's conductance. That is the case the paper's method is
for. With the kit's Liberty the plain nets miss by up to 16.39% (dlclkp_4_wired_plain_l3500 rise), which is the
gap between the kit's tables and our extracted netlists rather than the delay calculation. arnoldi and lumped_cap
are far off on both Liberties. prima reproduces dmp_ceff_elmore on every figure of both Liberties, and ccs_ceff,
which needs current-source tables, ran on our table-only Liberty without a crash and also reproduced
dmp_ceff_elmore on every figure. The crash that the plan records for ccs_ceff did not occur here.

The case in which OpenSTA warns is the leak itself. A poly leak written into the SPEF as a resistor to the ground
net makes OpenSTA 3.1.0 print `Warning 1656: ... pin VGND not found` and drop it (`tests/test_sta.py` writes that
SPEF and checks that our reader fails on the warning), so the SPEF carries the leak's capacitance alone. The leaky
OpenSTA figures above are therefore listed in `signoff/pending` as `miss:opensta:leak_conductance`. They are the
peer's figures and print only.

The SDF path is ours, since OpenSTA only adds up the written delays there. It enters the gating path rows, and at
commit 10b051a it equals the engine's T_AC to the SDF's 0.001 ps: nets_path stays at 3.6837 (fanout3_li1 fall,
now reported from the SDF path) and nets_leaky_path at 3.5750. The planted fault that swaps each IOPATH's rise and
fall was caught in the same run at 90.48% on nets_path (fanout3_poly fall, whose rise is slow behind its poly
leak). By driver, its leaky T_AC went to 90.48% (dfxtp_2), 45.98% (dfrbp_1), 54.99% (dlxtp_1) and 18.85%
(sdfxtp_4). The other two faults were caught as before, at 12.26% and 35.14%.

All twelve OpenSTA runs of the corner took 1.4 s on this machine's eight cores and 6.9 core-seconds, far under
their budget of 1 core-minute. The nets bench and `wurc time` end their log with a line of these seconds and
core-seconds, and `.ci/run` prints the bench's line after the sign-off.

## The inactive driver

The wired family of every driver has a net with a held-off sky130_fd_sc_hd__ebufn_2 at D (TE_B tied high, A tied
low) at each length of its poly-leak members, 19 nets, and each driver's shortest wired net has it a second time
with A tied high, 6 nets more (dfxtp_2, dfrbp_1 Q and dlxtp_1, dlclkp_4 and sdfxtp_4 at 0 um, dfrbp_1 Q_N at
600 um), so the sample holds 108. The figures below come from `make report` (`wurc report`) on this machine with
the code of commit a2e9f2e; the study's `leaks.csv` holds G, each edge's C and x per net.

| Corner | A | Level at D | G | C rising | C falling | Largest x on the net |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | low | 1.8000 V | 4.36e-12 S | 5.359 fF | 2.214 fF | 2.80e-10 |
| tt_025C_1v80 | high | 1.8000 V | 8.16e-12 S | 2.219 fF | 6.076 fF | 5.25e-10 |

A held-off CMOS output hardly leaks. Every ebufn_2 net sits at VDD to five digits whichever level A takes, and the
largest x that its conductance gives (the 72 um met1 trunk or stub times G) is under 1e-9, where the wired poly
nets reach 1.4e-3 and the stub nets 0.2 to 1. To the method it is a capacitor, but not a linear one. With A low the
AC run gives 6.4 fF at 0 V, 5.3 fF at 0.9 V and 2.3 fF from 1.5 V up, and with A high 2.1 fF at 0 V and 8.0 fF at
VDD. So each edge takes the charge the cell draws up to 50% of VDD, and the two ties give nearly mirrored figures.
A 1 ps step through 20 kOhm into the cell reaches 50% when a capacitor of these figures would, within 1.7% with A
low and 0.4% with A high (`tests/test_inactive.py`).

| Order 3 over the ebufn_2 nets | A low, 19 nets | A high, 6 nets |
|---|---|---|
| stage T_AB | +2.72% (dlclkp_4_wired_ebufn_l3500 fall) | +2.46% (dlclkp_4_wired_ebufn_ahigh_l0 fall) |
| stage T_AC | -3.52% (dlclkp_4_wired_ebufn_l3500 fall) | +2.51% (the same) |
| thevenin T_AB | +6.83% (dlclkp_4_wired_ebufn_l3500 fall) | +2.44% (dlclkp_4_wired_ebufn_ahigh_l0 fall) |
| thevenin T_AC | +2.98% (dlclkp_4_wired_ebufn_l1500 rise) | +2.49% (the same as T_AB) |

Every delay of both ties is inside the 5% bound with the stage model. The slews are not. One capacitance an
edge cannot follow a cell whose capacitance changes within the edge: on the shortest nets, where the cell weighs
most, the stage model's slew at B is off by -16.8% (dfrbp_1_wired_ebufn_ahigh_l0 rising), -16.7% (dlxtp_1) and
-10.8% (dfxtp_2) with A high, and by up to -8.3% falling and +6.9% rising with A low, where the plain and poly twins
of the same nets stay within 2.4%. The nets bench gates T_AB and T_AC alone, and this miss stands in
`signoff/pending` as `miss:nets:inactive_driver_slew`.

OpenSTA times each ebufn_2 net three times. With the instance replaced by the capacitance that the method takes
for each edge, dmp_ceff_elmore on our Liberty stays within +4.07% in T_AB and -4.62% in T_AC with A low
(dlclkp_4_wired_ebufn_l3500 rising) and within +1.60% and +1.59% with A high. With the held-off instance on the
net, as a user's design has it, the same calculator is 36.97% fast in T_AB with A low (dlxtp_1_wired_ebufn_l1400
rising) and 23.32% with A high (dfrbp_1_qn_wired_ebufn_ahigh_l600 rising), and 40.14% with the kit's Liberty,
because a second driver on the net changes how OpenSTA times it. Both forms are in the report's peer table.

ebufn_2 is in the written Liberty with its function, `three_state : "TE_B"`, the arc A to Z and the enable and
disable arcs from TE_B. `signoff run` judged every ebufn_2 item within its bounds in a run of the liberty, logic,
arcs and reference checks: A to Z within 1.62% at and between grid points, the enable arc within 3.25% (4.8 ps),
and the median against the kit's tables of all seven cells at 5.29% (ebufn_2 alone at 11%, because the kit's
loads start at 0.5 fF plus its own stated Z capacitance). It does not simulate the disable arc, whose definition
is in the method, and `tests/test_liberty.py` holds one entry of it (244.67 ps) against a deck of its own (244.65
ps). Z carries 4.81 fF with the driver off (5.25 fF rising, 4.37 fF falling), against 2.754 fF in the kit's
Liberty. As a second measurement of that figure, the AC capacitance of the extracted cell averaged over the swing
gives 5.23 fF rising and 4.70 fF falling, within 0.3% and 7.4% (`tests/test_inactive.py`).

The cell's Liberty runs took 127.6 core-seconds at tt from an empty cache (744 runs, 107.6 s of ngspice and 20.0 s
of Python). A `wurc simulate` of the 25 nets with both driver models, pinned to two cores with nothing in its cache
but the header, the extracted cells and the driver models, took 84.4 core-seconds (45.5 s) on this machine with
the code of commit 46bcb14 (their levels, leaks and edge runs, transistor runs, rc_references and predictions).
Together, about 3.5 core-minutes, they exceed the 2 core-minutes a corner that this step may add, and stand in
`signoff/pending` as `miss:budget:inactive_driver`.

## Ladders, the rc bench and faults that run from the cache

The ladder's N is now chosen on the tree's own moments (y2 and y3 at B and the s^2 term of every load's transfer,
each within 0.1% from N to 2N sections), not on the engine's delays. On all 102 sample nets the new N differs from
the former engine rule: it is 5 to 24 where the former rule gave 1 to 15, and on wired_plain_l4000 14 where one
section had already matched the Elmore delay. The two ladders differ by at most 0.11% in order-3 T_AB and T_BC
(`tests/test_ladder.py`, with a fixed ramp-and-resistor driver). Every transistor deck changed with it, so the first
study after this change ran its references again. The signed-off figures moved by under 0.01 point: in `make check`
on this machine the nets rows read 4.4172, 4.4172, 4.4489 and 4.4489 (4.4206, 4.4206, 4.4523 and 4.4523 before),
all at dlxtp_1_wired_ebufn_l0 rising.

The rc_reference runs are in a bench of their own, `rc`, which no planted fault names. In the same run it printed
rc.path_error_pct = 3.33 (wired_poly_l4000 falling), the stage model's order-3 T_AC against its own rc_reference.
Its log gives every model and order the same way: order 3 is within 2.36% (stage) and 0.87% (thevenin) in T_AB of
its own rc_reference, and orders 1 and 2 miss by up to 67.8% and 25.8% (stage) or 31.5% and 6.4% (thevenin).

Under each planted fault the nets bench took all 122 of its ngspice runs from the cache and made none, as its log
line `ngspice: 122 runs from the cache, 0 made` shows for all three faults, and `tests/test_faults.py` checks the
same on four nets of a patched copy. The faults were caught at 12.41% (dropped x), 35.14% (C1 and C2 swapped) and
90.60% (SDF edges swapped). The rc bench's 476 runs (levels, pins, leaks and rc_references) are made in the
clean run only.

## Speed

`tools/predict_speed.py` on stub_li1_x10_l4000 times the prediction of one net at three orders and both edges
(median of 200 runs) against that net's transistor run in ngspice. The machine's speed swung by up to two times
within this session, so old and new code were timed in the same sitting, pinned to one core.

| Model | Code | Median | Target |
|---|---|---|---|
| stage, integrated by LSODA | commit 404bfd6 | 222 ms (200 ms to 317 ms over six runs) | 10 ms |
| stage, walked in closed-form pieces | this change | 19.4 ms and 20.2 ms in the same sitting; 18.5 ms and 20.7 ms in two later runs | 10 ms |
| thevenin, closed form | commit 404bfd6 and this change | 0.81 ms to 1.77 ms over seven runs | 1 ms |

The stage model now walks B's node equations in pieces that each stay inside one 10 mV cell of its table, so it
takes 11 walks of about 1,900 pieces for this net where LSODA took 16 integrations and 19,944 calls of the
right-hand side. It is ten times faster and still misses its 10 ms target: the time is Python's own overhead per
piece (about 8 us for a piece during the ramp). The thevenin model meets its 1 ms target in two of seven runs. Both
misses stand in `signoff/pending`. Against that net's transistor run (7.3 s and 9.8 s with its own period, against
3.9 s at a fixed 20 ns), the stage model is 355 to 530 times faster.

## References and the new stage engine

The transistor and rc_reference runs now last as long as each net's predicted settle time asks, where they ran a
fixed 20 ns period and 20 ns tail before (`doc/method.md`, References). The sample's periods now run from 4 ns to
26 ns. The 7 mm net of `tests/cases/settle/`, which stopped with "not settled before 41 ns" at the fixed period,
runs a 190 ns period, settles before each edge, and predicts T_AB within 2.2% (stage) and 2.7% (thevenin) of its
transistor run. With the new stage engine as well, every signed-off figure moved by less than 0.01 point, and the
playback row by 0.006 point (`signoff run` of this change on this machine, against the clean-clone run of commit
404bfd6):

| Row | Commit 404bfd6 | This change |
|---|---|---|
| drivers_delay | 1.7127 | 1.7124 |
| drivers_slew | 4.7797 | 4.7795 |
| drivers_playback | 0.0462 | 0.0517 |
| nets_driver_delay | 2.9585 | 2.9609 |
| nets_leaky_driver_delay | 1.8490 | 1.8493 |
| nets_path | 3.6854 | 3.6876 |
| nets_leaky_path | 3.5742 | 3.5745 |
| nets_order2_driver_delay (printed only) | 15.508 | 15.420 |
| nets_thevenin_driver_delay (printed only) | 4.5928 | 4.5919 |
| drop_x_rule2 caught at | 12.2147 | 12.2266 |
| swap_c1_c2 caught at | 19.3107 | 19.2402 |

Most of the nets' movement came with the new periods alone: a run of the benches with the new periods and the old
engine gave 2.9611, 1.8487, 3.6878 and 3.5746 for the four nets rows.

## Five drivers

`wurc fit` and the drivers bench of commit 909ee0b on this machine (`wurc bench drivers` with the signoff
variables set, two workers) gave these worst errors at the hold-out points, each over 30 to 48 points an arc. The
grids and the points are in `wurc/drivers.toml`; each new driver's grid is smaller than dfxtp_2's (90 fit points a
output for dfrbp_1, sdfxtp_4 and dlxtp_1, 184 for dlclkp_4, whose delay grows almost linearly with input slew).

| Arc | Stage delay | Stage slew | Stage | Thevenin delay | Thevenin slew |
|---|---|---|---|---|---|
| dfxtp_2 Q rise | 1.61 | 2.21 | signed off | 4.26 | 17.69 |
| dfxtp_2 Q fall | 1.71 | 4.80 | signed off | 5.80 | 12.71 |
| dfrbp_1 Q rise | 1.55 | 3.12 | signed off | 3.69 | 5.89 |
| dfrbp_1 Q fall | 1.21 | 7.60 | left out | 3.45 | 33.66 |
| dfrbp_1 Q_N rise | 0.88 | 1.74 | signed off | 3.46 | 7.00 |
| dfrbp_1 Q_N fall | 1.17 | 7.46 | left out | 3.11 | 26.65 |
| sdfxtp_4 Q rise | 1.49 | 4.11 | signed off | 3.30 | 9.75 |
| sdfxtp_4 Q fall | 1.59 | 11.27 | left out | 4.41 | 27.95 |
| dlxtp_1 Q rise | 1.19 | 1.30 | signed off | 3.82 | 8.26 |
| dlxtp_1 Q fall | 1.43 | 7.28 | left out | 4.14 | 10.42 |
| dlclkp_4 GCLK rise | 2.70 | 9.54 | left out | 7.13 | 21.77 |
| dlclkp_4 GCLK fall | 3.93 | 11.13 | left out | 5.16 | 100 (never reached) |

Every stage arc meets the 5% bound on plain capacitor loads, leaky or not (worst slew 3.49%, worst delay 3.93%).
Each one left out misses only in slew, and only on pi loads with a large resistor. The measured gate of the output
stage creeps toward its rail over the last 50 ps, while the model's linear ramp reaches it about 45 ps sooner.
Behind the resistor the far capacitor holds B near the 20% point just then, so the model pulls too hard there and
predicts a slew that is too fast. These levers were tried on dlxtp_1, sdfxtp_4 and dlclkp_4 and none brought the
slew within 5%: a denser grid (7 slews by 15 or 16 loads by 3 leaks made it worse, -8.05% and -12.15%), fit windows
of 5% to 95% and 20% to 80% (the second made small plain loads miss instead), the Miller capacitance measured with
the output at mid-swing or at the end rail (-7.71%, -7.48%), and a 1 ps maximum step in both the fit and the
reference (the reference slew moved by 0.1 ps). Doubling the Miller capacitance took dlxtp_1 to -5.73% and
sdfxtp_4 to -9.79%, but it is a fitted factor, not a measured rule, and was not kept. Every arc left out stands in
`signoff/pending` as `miss:stage:CELL/CORNER/PIN/EDGE` with its errors, and every thevenin arc as
`miss:thevenin:...`. The stage rise fits of dlxtp_1 at 10 fF and more, like those of dfxtp_2 at 28 fF and more,
leave t0 and tr loosely tied, since the window starts after the gate's ramp has ended; the hold-out points between
those loads still pass.

The nets bench of the same commit ran all 83 sample nets (35 of dfxtp_2, 12 of dfrbp_1 of which 5 hang on Q_N, and
12 each of the others) and took its gating rows over the signed-off arcs. The worst of each stays with dfxtp_2's
nets (2.96% T_AB, 1.85% leaky T_AB, 3.68% and 3.58% T_AC); of the other drivers' signed-off edges the worst leaky
T_AB is 1.63% (dlxtp_1_stub_li1_x10_l0 rise). Over all arcs, signed off or not, order 3 keeps T_AB within 3.15% and
T_AC within 4.31%. The printed order-2 rows grew to 25.6% (dlxtp_1_stub_li1_x10_l0 rise), and the thevenin T_AB row
to 7.53% (dlclkp_4_wired_poly_l3500 fall).

Each planted fault pushed the leaky T_AB row past its 5% bound on the stub nets of three drivers or more, in runs
of the nets bench on patched copies of the same commit (the bench's per-driver lines, over each driver's
signed-off edges):

| Driver | Leaky T_AB, clean | Dropped x of rule 2 | C1 and C2 swapped |
|---|---|---|---|
| dfxtp_2 | 1.85 | 12.26 (stub_li1_x10_l4000 rise) | 58.25 (wired_poly_l4000 fall) |
| dfrbp_1 | 1.22 | 7.96 (dfrbp_1_stub_li1_x10_l600 rise) | 33.33 (same net) |
| dlxtp_1 | 1.63 | 8.43 (dlxtp_1_stub_li1_x10_l600 rise) | 35.97 (same net) |
| sdfxtp_4 | 0.95 | 3.96, not caught | 37.05 (sdfxtp_4_wired_poly_l3500 rise) |

Dropping x is caught on dfxtp_2, dfrbp_1 and dlxtp_1 and not on sdfxtp_4 (3.96%, and 4.23% in T_AC): sdfxtp_4's
stubs hang on a driver four times as strong, so the same x moves its T_AB less. dlclkp_4 has no signed-off arc, so
its nets enter no gating row.

## Cheaper runs

The signed-off figures of dfxtp_2 before (the clean-clone CI run of commit dde8967) and after these changes (the
benches of commit 909ee0b on this machine; the clean-clone CI run of commit 605282e printed the same figures):

| Row | dde8967 | 909ee0b | Why it moved |
|---|---|---|---|
| drivers_delay | 1.7124 | 1.7096 | the hold-out transistor runs start from the operating point and are timed from the stage table |
| drivers_slew | 4.7795 | 4.7968 | the same |
| drivers_playback | 0.0517 | 0.0617 (0.0487 on dfxtp_2 alone) | each playback job steps as its own case needs; the new worst is sdfxtp_4's |
| nets_driver_delay | 2.9609 | 2.9566 | the transistor references start from the operating point and are timed from the stage table and the tree |
| nets_leaky_driver_delay | 1.8493 | 1.8524 | the same |
| nets_path | 3.6876 | 3.6837 | the same |
| nets_leaky_path | 3.5745 | 3.5750 | the same |

Every signed-off row moved by under 0.1 point. In the check table of `wurc simulate`, 13 of 2,532 figures of the
dfxtp_2 nets moved by more than 0.1 point, the largest by 0.114 point (fanout3_li1 rise T_AB, 0.46 ps). All 13 are
rising figures of fanout3_li1 and stub_li1_x10_l0, and the cause is the flop's history: the rise now starts from
the operating point with its data steady, where the old deck clocked the flop once and moved D a quarter period
before the edge. The old deck with D steady gave the same shift.

What made the runs cheaper, each measured on two cores:

| Step | Change | Before | After |
|---|---|---|---|
| driver fit, ngspice | each run as long as its load needs, at a step of 1/80 of its fastest edge (never under 5 ps), from the operating point | 470 core-s for dfxtp_2's 165 runs | 132 core-s |
| driver fit, Python | one walk for the figures and the window, the t0 column of the Jacobian from that walk, fewer starts (`tools/fit_speed.py`) | 215 CPU s for 330 fits of each model | 62 to 65 CPU s |
| drivers bench | per-job playback steps and lengths, where every job of a batch stepped at the finest | 282 core-s for dfxtp_2 | about 80 core-s |
| nets bench | levels and references timed per net, a few nets to a deck, no reset before a worker's first job | 240 core-s for dfxtp_2's 35 nets | 100 core-s |
| Liberty | a step tied to the edge, shorter settles, one drive probe per output edge, two cells at a time | 1,173 core-s (median of three) | 818 core-s |

The Liberty changed by at most 0.49% in any entry (sdfxtp_4 CLK to Q cell_fall at 53 ps and 0.5 fF, 349.6 ps to
351.3 ps), with a median change of 0.0006%; its data pins now move 0.42 ns before the clock where they moved 0.3 ns
before it, and a flop's clock-to-output delay at small loads had not quite settled at 0.3 ns.

## Liberty

`wurc characterise` on the code of commit 91e11f4 wrote `build/liberty/wurc_tt_025C_1v80.lib` (committed as
`lib/wurc_tt_025C_1v80.lib`) from 3,619 ngspice runs of the seven cells. Every arc of the table in `doc/method.md`
met the 2.5% midpoint rule, so none is left out. Some tables gained midpoints: dfrbp_1 RESET_B to Q (9 slews by 10
loads), both edges of dlclkp_4 CLK to GCLK (8 by 11 rising, 8 by 8 falling) and three of ebufn_2.

From an empty cache, pinned to two cores of this machine (`taskset -c 4,5`) beside other work, that `wurc
characterise` took 516 s, or 1,008 core-seconds (16.8 core-minutes) of user and system time, against the 6
core-minutes a corner of the budget, and it stands in `signoff/pending` as `miss:budget:liberty`. The cells with
the most runs start first, dfrbp_1 with over a third of them, and the two cores were busy for 1,008 of the 1,032
core-seconds that the run lasted.

Every side state runs at every point, and the slowest state changes across a table. The counts below are the grid
points at which each state is the slowest, from that run's summary:

| Arc | Edge | Side states | Slowest delay at | Slowest transition at |
|---|---|---|---|---|
| dfrbp_1 RESET_B to Q (clear) | fall | CLK, D | CLK=0 D=0 7, CLK=0 D=1 31, CLK=1 D=0 30, CLK=1 D=1 22 | CLK=0 D=0 12, CLK=0 D=1 46, CLK=1 D=0 20, CLK=1 D=1 12 |
| dfrbp_1 RESET_B to Q_N (preset) | rise | CLK, D | CLK=0 D=0 2, CLK=0 D=1 40, CLK=1 D=1 7 | CLK=0 D=0 15, CLK=0 D=1 15, CLK=1 D=0 11, CLK=1 D=1 8 |
| sdfxtp_4 CLK to Q | rise | SCD | SCD=1 49 | SCD=0 14, SCD=1 35 |
| sdfxtp_4 CLK to Q | fall | SCD | SCD=0 48, SCD=1 1 | SCD=0 25, SCD=1 24 |
| dlclkp_4 CLK to GCLK | fall | GATE | GATE=0 24, GATE=1 40 | GATE=0 15, GATE=1 49 |

D hardly moves a reset, so its two levels split the points of each CLK level by differences of under 0.03%. CLK
does not: dfrbp_1's clear transition is slowest with CLK low up to 9.1 fF, by up to 6.1%, and with CLK high from
23.95 fF, by up to 5.6%. At 10 ps and 43.471 fF, where a reset with CLK high gives a transition of 219.0 ps and
one with CLK low 204.6 ps, the table reads 218.65 ps, and its cell_fall 400.18 ps against 401.8 ps with CLK high
(`tests/test_liberty.py`, with a deck of its own).

`signoff run signoff/wurc.toml` (`make signoff`) on the same build, on this machine, ended in SIGNOFF PASS with the
benches and faults as well, and passed the liberty (25 items), logic (8), arcs (105) and reference checks, with the
rebuilt Liberty equal to the committed one. The arcs check compares each table at one grid point and one point
between, and its worst gap per cell, against the nearest end of ngspice's range of side states, was:

| Cell | Worst arc error (%) | Table and point | Median against the kit's tables (%) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | -1.10 | CLK to Q fall delay, 466.5 ps, 2.37 fF (between points) | 5.56 |
| sky130_fd_sc_hd__dfxtp_2 | +1.38 | CLK to Q rise slew, 53.1 ps, 1.46 fF | 4.59 |
| sky130_fd_sc_hd__dfrbp_1 | +2.21 | CLK to Q_N fall slew, 202.4 ps, 2.41 fF (between points) | 4.96 |
| sky130_fd_sc_hd__sdfxtp_4 | -0.84 | CLK to Q fall slew, 87.8 ps, 34.5 fF (between points) | 3.94 |
| sky130_fd_sc_hd__dlxtp_1 | +0.97 | D to Q fall slew, 87.8 ps, 0.90 fF (between points) | 6.40 |
| sky130_fd_sc_hd__dlclkp_4 | -1.39 | CLK to GCLK rise delay, 466.5 ps, 41.9 fF (between points) | 3.66 |
| sky130_fd_sc_hd__ebufn_2 | +1.62 | A to Z fall slew, 202.4 ps, 3.63 fF (between points) | 11.04 |

dfrbp_1's clear arc is within 0.65% at both of signoff's points (506.9 ps against 506.7 ps and 471.4 ps against
472.5 to 472.7 ps in delay, 60.59 ps against 59.09 to 60.59 ps and 58.36 to 60.2 ps in slew), and its preset arc
within 1.38%. Each entry of both is the slowest side state at its grid point, and each cell centre of both is
within 2.38% of the slowest state there (the midpoint rule). The median over all 2,422 entries against the kit's own tables is 5.22% (at most 10%, as the reference
check requires of extracted netlists), from `models/reference.tt_025C_1v80.csv` of that run. Our delays run longer
than the kit's, which fits the extracted netlists: the kit's tables held against the same netlists missed the arcs
check by up to 17.6% in a scratch run (not kept) made before the first Liberty was written.

Yosys maps `tests/cases/yosys/registers.v` onto the written file with `dfflibmap` and no warning: the shift register
with reset to three dfrbp_1, its plain stage to dfxtp_1 (the smaller of the two dfxtp cells), the latch to dlxtp_1,
and the clock gate is the dlclkp_4 instance (`tests/test_yosys.py`).

### Input pin capacitance

Charge over swing of the extracted cells (the mean of rise and fall) beside the kit's Liberty `capacitance`, which
is printed and used nowhere. The same code reads a made-up cell of linear capacitors (2.2 fF, and 3.7 fF or 1.2 fF
by the state of another input) within 0.5% (`tests/test_characterise.py`), and `signoff run` found every pin
within its own ngspice range.

| Cell | Pin | Ours (fF) | Kit (fF) | Ours against the kit (%) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | CLK | 2.037 | 1.794 | +13.6 |
| sky130_fd_sc_hd__dfxtp_1 | D | 1.830 | 1.678 | +9.0 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | 2.037 | 1.787 | +14.0 |
| sky130_fd_sc_hd__dfxtp_2 | D | 1.830 | 1.677 | +9.1 |
| sky130_fd_sc_hd__dfrbp_1 | CLK | 2.071 | 1.794 | +15.4 |
| sky130_fd_sc_hd__dfrbp_1 | D | 2.152 | 1.977 | +8.9 |
| sky130_fd_sc_hd__dfrbp_1 | RESET_B | 3.778 | 3.557 | +6.2 |
| sky130_fd_sc_hd__sdfxtp_4 | CLK | 2.037 | 1.775 | +14.8 |
| sky130_fd_sc_hd__sdfxtp_4 | D | 1.796 | 1.693 | +6.1 |
| sky130_fd_sc_hd__sdfxtp_4 | SCD | 1.689 | 1.816 | -7.0 |
| sky130_fd_sc_hd__sdfxtp_4 | SCE | 3.752 | 3.376 | +11.1 |
| sky130_fd_sc_hd__dlxtp_1 | D | 2.044 | 1.774 | +15.2 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | 1.983 | 1.751 | +13.2 |
| sky130_fd_sc_hd__dlclkp_4 | CLK | 5.080 | 4.878 | +4.1 |
| sky130_fd_sc_hd__dlclkp_4 | GATE | 1.706 | 1.664 | +2.5 |

## Not run

The slow and fast corners, the Liberty's constraints, leakage and energy, the rc bench, planted faults that run
from the cache, and nets extracted from a routed block are not built; each stands in `signoff/pending`.

## Budget

The clean-clone `.ci/run` of commit 2c1b306 with an empty HOME and ../shared beside it, pinned to two cores with
`taskset -c 4,5`, took 24 minutes 31 seconds and ended in SIGNOFF PASS with all eight checks judged, for one
corner, five drivers, seven Liberty cells (3,619 runs) and 108 nets. The machine ran a second clean-clone run on two
other cores and other work at the same time. Core figures are the seconds on two cores, doubled. The per-driver
seconds come from the fit's own lines, and the benches' seconds from their logs' times, since signoff runs them
side by side with its own logic and arcs runs. The last column is the run of commit ecadb26, with 2,564 Liberty
runs and 102 nets.

| Item | Scales with | Budget (core-minutes) | Measured at 2c1b306 (s on two cores) | Core-minutes | ecadb26 (s) |
|---|---|---|---|---|---|
| set-up, extraction and tests | once | 4 | 38 + 6 + 170 (983 tests) | 7.1 | 57 + 8 + 269 |
| driver fit | driver and corner | 1.5 a driver | 326: dfxtp_2 74, dfrbp_1 92 (two outputs), sdfxtp_4 48, dlxtp_1 35, dlclkp_4 76 | 10.9, or 2.2 a driver | 516 |
| Liberty of seven cells | corner | 6 | 493 | 16.4 | 552 |
| signoff's own logic and arcs runs beside the drivers and nets benches | driver and corner | 2.2 a driver | 355 for `spec` as a whole; the nets bench ended after 274 and the drivers bench after 288 | 11.8, or 2.4 a driver | 474 |
| rc bench and OpenSTA runs | corner | 1.5 | rc bench 81 after the nets bench; OpenSTA 7.7 core-seconds inside the nets bench | 2.7 | 136 |
| all planted faults (three, from the cache) | once | 1 | 82 | 2.7 | 101 |
| total | | 98 at five drivers and three corners | 1,471 | 49 at one corner | 1,979 |

Each fault's nets bench takes its runs from the cache and makes none; what is left is Python, the predictions of
108 nets with both driver models at three orders. Every row over its budget stands in `signoff/pending` as a
`miss:budget:` row with these figures.

The earlier record, for dfxtp_2 alone:

| Step | 404bfd6 (s) | 1035ecd (s) | dde8967 (s) | dde8967 (core-minutes) | Budget (core-minutes) |
|---|---|---|---|---|---|
| set-up, extraction and tests | 54 + 3 + 110 (685 tests) | 59 + 3 + 313 (727 tests) | 63 + 7 + 294 (763 tests) | 12.1 | 4 |
| driver fit (stage table, Miller runs, 165 transistor runs, 330 fits of each model) | 522 | 425 | 426 | 14.2 | 2 |
| Liberty of six cells (1,824 runs) | | | 577 | 19.2 | 6 |
| both benches and signoff's own Liberty runs (`signoff run` before the faults) | 364 | 340 | 378 | 12.6 | 2.2 + 2 |
| both planted faults | 186 | 209 | 215 | 7.2 | 0.4 |

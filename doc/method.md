# How wurc runs the method

This page is for a new colleague who has read the paper ("Efficient On-Chip Delay Estimation for Leaky Models of
Multiple-Source Nets", O'Brien and Savarino) and wants to know how our code carries it out on sky130, and where we
had to choose something that the paper leaves open.

## The engine

A net file is read into a tree rooted at B, the driver's output pin (`wurc/tree.py`). Wires become distributed RC
segments with R and C from the kit's technology LEF. Loads and leaks become lumped capacitances and conductances
at their nodes, with values from our own ngspice runs (below). The upstream sweep (`wurc/admittance.py`) applies
rules 1 to 3 (equations 8 to 10) leaves first, one level of the tree at a time, and keeps y0 to y3 below every
segment. `wurc/lumped.py` turns y at B into the load models of equations 2 to 4. All three orders are one circuit,
G parallel c_near parallel (r in series with c_far), which is also the pi load of the driver fit. The downstream
sweep (`wurc/elmore.py`) applies equation 13 from B towards every load and gives A and B of H(s) = 1/(A + sB).

`wurc/response.py` drives the load model at B with the driver model and passes B's waveform through each load's
H(s). The driver is a nonlinear current source, so B's node equations (one state, or two where the load has a far
capacitor) are integrated by LSODA (scipy's `odeint`) to 1e-7 V, stopping at every corner of the driver's input
ramp. Each load's waveform is B's, sampled at 6001 points, passed exactly through H(s) as a piecewise-linear input.
Delays are taken at 50% of VDD from the driver input's 50% crossing, and slews from 20% to 80% of VDD, as in the
kit's Liberty; B's crossings are read on the cubic through the bracketing samples and their slopes.

## Driver model

Each driver arc is a current source (`wurc/drivers.py`): the cell's own output stage, switched from the current
that holds the old rail to the current that drives the new one. The two currents come from one ngspice run each of
the extracted cell (`decks/driver_iv.sp`): the flop stores a one or a zero, and Q is forced slowly from 0.2 V below
ground to 0.2 V above VDD and back. The mean of the two passes is the output current at each voltage, and half
their difference over the sweep rate is the cell's own capacitance at Q, c_out (2.87 fF for dfxtp_2).

An input ramp starts t0 after the driver input's 50% crossing and lasts tr. The output stage conducts from the
share theta of that ramp on, and its share s of the new rail's current grows linearly to one at the ramp's end:

    I(t, V) = (1 - s(t)) I_old(V) + s(t) I_new(V) + m(t)

where m is a current of c_miller VDD / tr against the edge while the ramp lasts: the charge that the switching input
couples into Q, which shows as the small rise of Q before a falling edge. t0 and tr are tables over input slew,
load capacitance and leak conductance, fitted to transistor runs of the extracted cell; theta and c_miller are
one value per edge. The grids are in `wurc/drivers.toml`.

| Part | Why |
|---|---|
| the measured output currents, in place of a resistor | The pull-up is about 2.2 kOhm 0.1 V below VDD and 5 kOhm 1.2 V below, and the pull-down 0.75 kOhm to 2.3 kOhm. One resistor fitted to a capacitor load put the tail of a pi load's edge too slow (rising) or too fast (falling): slews at the pi hold-out points missed by up to 11.6% with a ramp and a resistor, and by 4.4% rising with the output currents (the drivers bench, see doc/results.md). |
| B's DC level from the same currents | A leak meets the holding current at the transistor's own level (0.8736 VDD at 60 uS for dfxtp_2, as the transistor run gives), so no level table is needed and a falling edge starts there. |
| theta and c_miller, one pair per edge | Each is chosen from 0, 0.1, 0.2, 0.3, 0.4 and 0 fF to 4 fF by the least summed misfit of the fits of the runs into 1 fF to 14.3 fF without a leak, at the first, middle and last input slew, where the output follows its input most closely. |
| the run's own T_AB and slew in the fit | The least-squares fit of the window from 10% to 90% of the run's swing also carries the 50% delay and the 20%-80% slew, weighted so that a 1% miss of either costs as much as a 1% rms misfit of the window. |

Before t0 every state sits at its DC level, so t0 only moves the waveform in time. The fit therefore tries six ramp
times, places each so that its T_AB is the run's, and starts the least-squares search from the best two.

For a tree the tables are read at G = y0 and at an effective capacitance found by iteration from y1. The
effective capacitance is the charge that the order-3 load's capacitors hold at B's 50% point, beyond their DC
state, divided by B's change by then. The driver then drives the order-3 load itself, so the effective
capacitance only chooses t0 and tr. Secant steps settle it to 0.1%.

The falling edge of dfxtp_2 still misses the slew bound at one hold-out shape, a pi of 3 fF, 8 kOhm and 25 fF,
where the 20% point falls at the end of a 37 ps edge. Its fitted tr grows from 84 ps at 1 fF to 172 ps at 28 fF
(122 ps input slew), so the slew there depends on the capacitance that the table is read at. The likely cause is
that the model scales the full-drive current by one share, while the real output stage at a partial input drive
saturates at a lower voltage. The falling arc is therefore left out of `signoff/arcs.toml` and stands in `signoff/pending` with
its measured error.

## Loads, leaks and levels

The load cells are extracted like the drivers. Their pin capacitance is measured as charge over swing
(`wurc/characterise.py`), and the transistor reference instantiates the extracted load cells themselves, so an
error in the load capacitance shows up as an error of the method. A poly leak is measured by an ngspice AC run of
the kit device at the net's DC level, at 1 MHz, with 10 MHz as a check.

The DC level of every net comes from an ngspice operating point of the extracted driver with CLK and D held high
and a nodeset that picks the state with Q high (`wurc/study.py`). Each net has a deck of its own: one operating
point of all 29 sample nets in one deck took about 50 times as long as the nets one by one. A net is accepted only
when B and every load sit at 85% of VDD or more. The settled level of the transient reference agrees with the
operating point to under 1 mV (`tests/test_study.py`).

## References

Each net is run twice in ngspice. The transistor reference drives the ladder with the extracted driver cell,
clocked so that Q rises at one clock edge and falls at the next, 20 ns apart. The rc_reference drives the same
ladder with the driver model that the prediction looked up, as an ngspice current source (`decks/net_rc.sp`), with
the leak and the loads as linear elements.
The ladder has N pi sections a segment, with N the smallest number up to 64 whose engine delays lie within 0.1% of
the distributed tree's (or of 40 ps where the delay is smaller). Elements of zero value are left out.

## Runs

`wurc/spice.py` renders a standalone deck for every job into `build/runs/BATCH/wK/JOB/`, so any point can be rerun
with `ngspice -b deck.sp`. Each worker keeps one single-threaded ngspice process and runs its jobs one after
another with `alterparam` and `reset`. Results are cached in `build/cache/` under the hash of the deck with every
included file expanded, so a planted fault that leaves the transistor decks alone reuses their runs, and a new
extraction misses the cache. Inside signoff the run folders go under `$SIGNOFF_DIR`.

ngspice starts two OpenMP threads for the device models unless `num_threads` is set before it reads the deck, and
`OMP_NUM_THREADS` does not stop it. With two workers pinned to two cores, their spinning threads slowed a 2 s
transient to several minutes. Each worker folder therefore gets a `.spiceinit` with `set num_threads=1`, which
ngspice reads from its working folder.

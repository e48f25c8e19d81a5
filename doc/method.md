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
H(s). The source is piecewise linear, so every waveform is written in partial fractions and evaluated exactly.
Delays are taken at 50% of VDD from the driver input's 50% crossing, and slews from 20% to 80% of VDD, as in the
kit's Liberty.

## Driver model

Each driver arc is a ramp behind a resistor (`wurc/drivers.py`), with t0, tr and Rd as tables over input slew,
load capacitance and leak conductance, fitted to ngspice runs of the extracted cell. The grids are in
`wurc/drivers.toml`. Three additions to the plain ramp and resistor came out of the hold-out runs.

| Addition | Why |
|---|---|
| a level table h over the same axes | The transistor holds Q at h VDD against a leak, and no single Rd gives both the edge and that level. The source runs between 0 and h VDD (1 + Rd G), so B's DC level is the transistor's in both edges, and a falling edge starts there. |
| an output capacitance c_out at B (2.96 fF for dfxtp_2) | Without it a light load's rounding, which comes from the cell's own output node, was absorbed into Rd (12 kOhm at 1 fF against 3 kOhm at 400 fF), and a pi load then charged its far capacitor far too slowly. c_out is the value that makes Rd flattest over the lighter loads without a leak; an ngspice AC run of Q gave 2.9 fF held high. |
| the run's own T_AB and slew in the fit | The least-squares fit of the window from 10% to 90% of the run's swing also carries the 50% delay and the 20%-80% slew, weighted so that a 1% miss of either costs as much as a 1% rms misfit of the window. |

For a tree the tables are read at G = y0 and at an effective capacitance found by iteration from y1. The effective
capacitance is the charge that the order-3 load's capacitors hold at B's 50% point, beyond what they held when the
ramp started, divided by B's change by then. Secant steps settle it to 0.1% in about seven evaluations a net.

One resistor still cannot follow the transistor both during the edge and near the rail (the pull-up is about
2.2 kOhm at 0.1 V below VDD and 5 kOhm at 1.2 V below), which shows on pi loads whose slew threshold sits near the
rail. Switching to the near-rail resistance at the end of the ramp made every class worse, because on light loads
the ramp ends near B's 50% point.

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
ladder with the ramp and resistor that the prediction looked up, with the leak and the loads as linear elements.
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

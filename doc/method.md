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

The driver model drives the load model at B, and B's waveform passes through each load's H(s). Delays are taken at
50% of VDD from the driver input's 50% crossing, and slews from 20% to 80% of VDD, as in the kit's Liberty. How the
waveforms are found depends on the driver model.

| Driver model | Waveform engine | How |
|---|---|---|
| thevenin (the paper's ramp behind a resistor) | `wurc/linear.py` | The circuit is linear, so B and every load pin are sums of ramp responses of at most three poles, in partial fractions. Each crossing is found on that closed form by a few safeguarded Halley steps from a first guess at the ramp's end or on the slowest pole's line, to about 1e-9 of the time. A load pole within a part in 1e6 of a network pole is read as the mean of two loads with the pole moved either side. |
| stage (the cell's output stage) | `wurc/response.py` | The driver is a current read bilinearly from a table, so B's node equations (one state, or two where the load has a far capacitor) are walked in pieces that each stay inside one 10 mV cell of the table. After the gate's ramp the table row is fixed and every piece is linear, so it is solved exactly, with the time to the cell's next edge in closed form (or by Newton on the 2x2 system of a far node). During the ramp a piece also stays inside one gate row, and the stage's slope is frozen at a point in the piece with the change fed back as a polynomial current, which leaves an error of second order in that change. B's crossings come from the pieces, and each pin's waveform goes through its H(s) piece by piece. Against a tight DOP853 integration the waveforms agree to 1e-6 V, and the crossings are smooth in t0 and tr to 1e-9, which the fit's finite differences need. |

`tests/test_linear.py` holds the closed form to a hand calculation of a ramp behind R into one C, to the state
equations of pi loads solved by a matrix exponential, and to ngspice running the same linear circuit
(`wurc/decks/driver_play_thevenin.sp`). `tests/test_response.py` holds the stage walk to hand calculations on a stage
that is bilinear in gate and B (exactly a ramp behind a resistor), to a matrix exponential with a far node, to a
tight DOP853 integration of a nonlinear stage, and to ngspice playing back the same table.

## Driver models

Each driver arc has two models, fitted to the same transistor runs of the extracted cell at the points of the fit
grid (`wurc/drivers.toml`), and stored side by side in `build/drivers/CORNER.toml`. The package `wurc/drivers/` has
one module for what both share (the grids, the transistor runs, the fit, the tables and their lookup, the checks at
the hold-out points) and one for each model.

| Model | Circuit | Fitted per run | Measured once per arc | Role |
|---|---|---|---|---|
| thevenin (`thevenin.py`) | a source ramping from rail to rail over tr, t0 after the input's 50% crossing, behind rd, with c_out at B | t0, tr, rd | c_out | the method as the paper publishes it, reported at every order |
| stage (`stage.py`) | the cell's output transistors as a DC table over their gate and B, the gate ramped over tr from t0, c_out at B and a Miller capacitance | t0, tr | the table, c_out, the Miller capacitance of each edge | the signed-off driver, on which the benches gate |

Both fits take each run's output between 10% and 90% of its own swing and also carry its 50% delay and 20%-80%
slew, weighted so that a 1% miss of either costs as much as a 1% rms misfit of the window. Before t0 every state
sits at its DC level, so t0 only moves the waveform in time. Each tried shape of the ramp is therefore placed so that
its T_AB is the run's, and the best ones start a least-squares search. The stage model tries nine ramp times and
starts from the best two. The thevenin model tries five ramp times against four resistances around the one that
puts the window's span at 2.2 time constants of the whole load, and starts from the best three.

### Driver cells and their runs

Five driver cells are modelled, each described by a `[driver.CELL]` table of `wurc/drivers.toml` and read by
`wurc.drivers.describe`. Each output listed there gets its own pair of models, keyed by cell and pin in the model
file and by "PIN EDGE" in `signoff/arcs.toml`.

| Cell | Input | Data | Held | Outputs | Output falls at |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK | D | | Q | CLK rising, D low |
| sky130_fd_sc_hd__dfrbp_1 | CLK | D | RESET_B high | Q, Q_N (inverted) | CLK rising, D low (Q) or high (Q_N) |
| sky130_fd_sc_hd__sdfxtp_4 | CLK | D | SCD and SCE low | Q | CLK rising, D low |
| sky130_fd_sc_hd__dlxtp_1 | GATE | D | | Q | GATE rising, D low |
| sky130_fd_sc_hd__dlclkp_4 | CLK | | GATE high | GCLK | CLK falling |

A transistor run of the fit or of the hold-out points (`wurc/decks/driver_tran.sp`) starts from the operating point
with the output low, and its input's first edge makes the output rise and its second makes it fall. Between the
two, a flop's or latch's input falls back halfway and its data moves 0.2 ns after that. The operating point of a
flop may settle either way behind its closed latch, so a nodeset on the output and on its stage's gate node picks
the low state. Each run is timed from the output stage measured before it (`common.run_timing`): an edge gets the
input ramp, 0.5 ns of the cell's own delay, the swing of the load at the stage's mid-swing current and seven of
its slowest time constants at the rail, and the output must be flat to 0.1% of VDD over three of those time
constants (0.1 ns to 2 ns) before each edge. The maximum step is 1/80 of the faster of the input ramp and that
swing, never under 5 ps. At 1/20, a 407 ps edge read 0.55% late, and with the data moved a quarter period before
the second edge, a 1 fF falling edge read 0.5% early, which set both rules. Against the fixed 16 ns periods at a
5 ps step that dfxtp_2's runs had before, the 165 fit runs took 3.6 times fewer core-seconds and their measured T_AB
and slew moved by at most 0.17% and 0.38%. The rise from the operating point reads about 0.5 ps (0.16%) earlier
than the rise after a clock cycle did, because the cell's internal nodes there come from the DC solution and not
from a 16 ns history.

Before any fit run, the level of each output held high against every leak of the fit and hold-out grids is read
off a 4 ns run that stores the level with an input edge at 1 ns (`wurc/decks/driver_hold.sp`), and grids that leave
it under 85% of VDD are refused with each low point and its level. An operating point alone left the latches of
dfrbp_1, sdfxtp_4 and dlclkp_4 free to settle low, so it read 0 V. The check reads the hold-out points' leaks and
nothing else of them; the fit reads only the `[fit]` tables.

### The thevenin model

The paper drives the net with a ramp source behind a resistor and a capacitor at B (Section 4, Figure 4). We fit
t0, tr and rd to every run and take c_out from the stage model's slow forced sweep of the whole cell, so both models
see the same output capacitance. The source swings from rail to rail, so beside a leak g the model holds B at
VDD / (1 + rd g), and the fitted rd has to serve both the edge and that level. It cannot do both everywhere: the
pull-up of dfxtp_2 is about 2.2 kOhm 0.1 V below VDD and 5 kOhm 1.2 V below it, so a resistor that follows the
saturated part of the edge leaves the tail of a pi load's edge too slow or too fast. `tests/test_drivers.py` fits
the model to ngspice runs of the same linear circuit with a made-up driver and recovers its rd, t0 and tr within
0.5%.

### The stage model

The stage model drives the cell's own output stage at its gate. The stage is the set of
transistors with a drain or source on Q, read from the extracted netlist; in dfxtp_2 these are two nfets and two
pfets on one internal gate node (a_1059_315#). Three ngspice runs measure it at each corner.

| Run | Deck | What it gives |
|---|---|---|
| a DC sweep of Q from 0.2 V below ground to 0.2 V above VDD, one a gate voltage in 0.05 V steps | `wurc/decks/driver_stage.sp` | the stage's current into B against its gate and B, a table of 37 by 221 points |
| Q forced slowly up and down across the same range while the whole cell holds Q high, and again low | `wurc/decks/driver_iv.sp` | the cell's own capacitance at Q, c_out (2.87 fF for dfxtp_2), from half the difference of the two passes; the mean of the passes must agree with the table's rail rows within 2% of the largest current |
| an ac run of the same transistors at each gate voltage of the table, with Q held at the rail where the edge starts | `wurc/decks/driver_miller.sp` | the capacitance from the gate into Q, averaged over the gate's swing: the Miller capacitance of each edge (1.41 fF rising, 1.54 fF falling), with the extracted capacitance between Q and the gate beside the transistors |

A prediction ramps the gate linearly from one rail to the other, starting t0 after the driver input's 50%
crossing and lasting tr, and reads the current into B from the table (bilinear in gate and B) plus c_miller times
the gate's slope. t0 and tr are tables over input slew, load capacitance and leak conductance, fitted to transistor
runs of the extracted cell; everything else is measured.

| Choice | Why |
|---|---|
| the stage's measured currents, in place of a resistor | The pull-up is about 2.2 kOhm 0.1 V below VDD and 5 kOhm 1.2 V below, and the pull-down 0.75 kOhm to 2.3 kOhm. One resistor fitted to a capacitor load put the tail of a pi load's edge too slow (rising) or too fast (falling): slews at the pi hold-out points missed by up to 11.6% with a ramp and a resistor. |
| the table over the gate voltage, in place of one current scaled by a share | Scaling the fully-on current by a share of the ramp left the falling slew 8.2% off at the 3 fF / 8 kOhm / 25 fF pi hold-out point, because a partly-on transistor saturates at a lower voltage than a fully-on one. |
| B's DC level from the same table | A leak meets the holding current at the transistor's own level (0.8736 VDD at 60 uS for dfxtp_2, as the transistor run gives), and a falling edge starts there. |
| the Miller capacitance measured with Q at its starting rail | It gives the small rise of Q before a falling edge, which comes while the gate starts to move and Q still sits at its rail. The charge of a gate ramp less the table's DC current gave the same within 6% (`tests/test_drivers.py`), but it leans on the table's reading of a current some hundred times larger, so the ac runs are the measurement. |

For a tree the tables of either model are read at G = y0 and at an effective capacitance found by iteration from
y1, multilinear in log slew, log capacitance and G. The effective capacitance is the charge that the order-3 load's
capacitors hold at B's 50% point, beyond their DC state, divided by B's change by then, with the model being looked
up driving the load. The driver then drives the order-i load itself, so the effective capacitance only chooses the
table entry. Secant steps settle it to 0.1%.

At loads of 28 fF and more, the edge follows the table's currents and hardly depends on the gate's ramp, so tr
is loosely tied there: at 122 ps input slew the rising tr takes values from 8 ps to 925 ps between 28 fF and
400 fF, with no trend. The hold-out points between these loads still pass.

## Loads, leaks and levels

The load cells are extracted like the drivers. Their pin capacitance is measured as charge over swing
(`wurc/characterise.py`), and the transistor reference instantiates the extracted load cells themselves, so an
error in the load capacitance shows up as an error of the method. A poly leak is measured by an ngspice AC run of
the kit device at the net's DC level, at 1 MHz, with 10 MHz as a check.

The other leak is an inactive driver, a kit three-state cell held off on the net (sky130_fd_sc_hd__ebufn_2 with
TE_B tied high in the sample, and A tied low or high). The net file names the cell and ties every input, and a cell
that is not three-state, or whose enable is missing from the ties or tied on, is refused. The cell's output pin,
its enable and the enable's off level are read from the `three_state` attribute of the kit's Liberty.

The method sees it as a conductance and a capacitance for each edge. G comes from an AC run of the extracted cell
at the net's DC level (`wurc/decks/leak_driver_ac.sp`). That run is made at 1 Hz, with 10 Hz as the check, because
the held-off ebufn_2 has an internal node that floats between two off transistors, with a pole near 1 kHz. In an AC
sweep of the extracted cell at 1.75 V its G read 1.1e-11 S at 1 MHz and 2.4e-11 S at 10 MHz, and settled at
4.34e-12 S below 10 Hz.

The capacitance is not taken from that run, because the cell's off-state capacitance moves with the level it
passes: with A low it is largest near 0 V, with A high near VDD. It comes from an edge run of the extracted cell,
tied as the net file ties it (`wurc/decks/leak_driver_edge.sp`, `characterise.edge_capacitances`). Its output
rests at the level it holds before the edge, 0 V before a rise and the net's DC level before a fall, and is then
ramped to the other level by the pin ramp (100 ps from 20% to 80%). The capacitance of each edge is the charge the
cell draws from the start of the ramp until its output crosses 50% of VDD, the threshold the delays are measured
at, over the voltage moved by then. Nothing in it is fitted. A linear capacitor gives the same figure for any
ramp, and a step through 20 kOhm into the cell reaches 50% when a capacitor of that figure would, within 2%
(`tests/test_inactive.py`). The slews of the method still see a single capacitance on each edge, while the cell's
capacitance changes within the edge, so the slew at B can be off where the inactive driver weighs most (Results,
The inactive driver). The transistor reference instantiates the extracted cell itself, held off
as the net file ties it.

The DC level of every net comes from an ngspice operating point of the extracted driver, wired as
`wurc/drivers.toml` describes it, with its data pin where `DriverCell.holding` puts it (`wurc/study.py`). The
drivers' inputs share one source, which is swept up from low, so that each flop, latch and clock gate stores its
level the way the cell itself would. An operating point taken straight at the holding inputs left dfrbp_1 Q,
sdfxtp_4 and dlclkp_4 low whatever the nodeset, because the node behind their closed latch may take either
state. A nodeset on B and on the output stage's gate picks B high at the start of the sweep. The load cells are
left out of this deck, since their inputs draw no DC current (the sample's levels moved by under 1e-10 V without
them). A net is accepted only when B and every load sit at 85% of VDD or more. A net with an inactive driver is
also taken with that driver's other inputs at the other rail (A high for ebufn_2), because a held-off output leaks
differently with its input low and high, and it must pass both ways. The settled level of the transient
reference agrees with the operating point to under 1 mV (`tests/test_study.py`).

ngspice sets up the models of each kit device on its own, about 5 ms a device, and a deck of many devices takes
longer than the same devices in several decks (8 copies of a three-cell net took 11.4 s to set up, against 0.6 s
for one). Loading the kit's model files costs 0.37 s a deck. So nets are joined a few to a deck where the model
load saved is worth more than the longer set-up, which the study works out from these measured costs.

## References

Each net is run twice in ngspice. The transistor reference drives the ladder with the extracted driver cell, wired
and driven as `wurc/drivers.toml` describes it (`wurc/decks/net_tran.sp`). The input's first edge makes B rise
and its second makes B fall. Between them the input falls back and the data moves, as in the driver fit, and a
clock gate's output falls at its input's falling edge. T_AB runs from the input's 50% crossing in the direction
of the edge that moves the output. The run starts from the operating point with B low, picked by a nodeset on B
and on the output stage's gate. The rc_reference drives the same ladder with each driver model as the prediction
looked it up, with the leak and the loads as linear elements: the stage model as an ngspice B source that reads
the same table (`wurc/decks/net_rc.sp`), and the thevenin model as a ramp source behind rd
(`wurc/decks/net_rc_thevenin.sp`). The ladder has N pi sections a segment (one where the segment has no R or no
C), with N the smallest number up to 64 at which the ladder's y2 and y3 at B and the s^2 term of every load's
transfer from B move by less than 0.1% from N to 2N sections (`references.sections_of`). We work them out from the
tree's own R, C and G, leaks included, with each segment's row of sections folded into one two-port and the tree
swept node by node, and call none of the method's code, so that a planted fault in the method leaves the ladders,
and with them the decks and their cached runs, as they are. The DC gain and the Elmore delay cannot choose N: one
pi section already gets both right at every load of a tree with no leak. Elements of zero value are left out.

Both runs last as long as the net needs. The transistor run takes its length from the driver's stage table and the
tree's own R and C, and none of the method's code, so that a planted fault in the method leaves its deck, and the
cached run, as it is. The settle time is the cell's own delay (0.5 ns), half the input ramp, the swing of the whole
capacitance at the stage's mid-swing current, and seven time constants, each the whole capacitance over the
stage's holding conductance at the rail plus the largest Elmore time constant of the tree with its leaks left out
(`references.tree_settle`). On the 35 nets of dfxtp_2 it came out 1.0 to 1.85 times the settle time that the order-3
predictions give (1.15 to 1.2 on most), and 0.97 times on the 7 mm net of `tests/cases/settle/`, which still settles before each edge. The rc_reference runs the models as the prediction looked them up, so it
takes its length from the prediction:

| Run | Length |
|---|---|
| transistor | the first input edge 0.2 ns after the start; the second one settle time later, plus a flatness window of a quarter of the settle time (0.1 ns to 2 ns) and the input ramp, and never under 2 ns or four ramps; the stop one settle time after that |
| rc_reference | each edge on its own, its input crossing 1 ns after the start, and the stop 1.5 times that model's own latest crossing after it (the 50% point of B or a pin plus its whole slew) |

B must sit where the operating point put it before the rise, and be flat to 0.1% of VDD over the window before
the fall, or the run is an error that names its folder. A net whose driver has no stage model runs a 20 ns period.
The maximum step is 1/80 of the faster of the input ramp and the swing of the capacitance lumped at B alone at the
stage's mid-swing current, never under 5 ps, as in the driver fit, so the sample's transistor runs step at 5 ps.
The two references run in different benches. The nets bench runs the transistor references and holds the
predictions, the SDF path and OpenSTA's calculators against them. The rc bench runs each driver model's
rc_reference and prints the order-3 T_AC of the stage model against it (`rc.path_error_pct`), with the worst T_AB
and T_AC of every model and order in its log. The rc_reference takes the driver as the prediction looked it up, so
it follows the code under test. No planted fault names a row of the rc bench, so signoff never runs it on a
faulted copy. Under a fault the nets bench then finds every deck it needs (levels, pin capacitances, leaks and
transistor runs) in the cache and repeats only the predictions and the OpenSTA runs. Each bench ends its log with
the ngspice runs it took from the cache and the ones it made, and `tests/test_faults.py` applies each planted
fault to a copy of the project and checks that the nets study of four nets makes no run.

Nets of similar length share a transistor deck where that is cheaper, since a deck runs to its longest net's stop
at its finest step. The rise of a flop starts from the operating point, with its data settled since the start,
as in the driver fit. A flop clocked once first, with D moved a quarter period before the measured edge, rose
0.46 ps (0.1%) later on fanout3_li1, so the reference carries that much of the cell's own history.

## Timing in OpenSTA

Every sample net is also timed by OpenSTA 3.1.0, the tool our users time their designs with. `wurc time --corner C`
writes four files under `build/sta/C/` that hold all the nets at once (`wurc/sta.py`). The Verilog top has each net's
driver with its held pins tied and its data pin low, and its loads with their other inputs low. The SDC puts a clock
on each net's input port with the net's input slew and propagates it. The clock must be propagated because with an
ideal clock OpenSTA looks CLK to Q up at zero input slew. The SPEF holds each net's ladder of pi sections, the same
ladder and N as the transistor reference, with each leak as its capacitance alone. No pin capacitance is written,
because OpenSTA adds each load pin's capacitance from the Liberty it reads. A SPEF node can carry only one pin, so
where two loads sit on one tree node the second pin hangs on the first by a zero resistor. The SDF holds the stage
model's order-3 predictions to 0.001 ps: each T_AB as the IOPATH of the driver arc and each T_BC as an INTERCONNECT,
rise then fall. A net whose prediction lacks an edge is left out of the SDF, so that no Liberty delay stands in for
ours.

OpenSTA 3.1.0 carries state across `set_delay_calculator`, and a calculator set after another in one process gave
different figures from a fresh process. Each run below is therefore an OpenSTA process of its own
(`wurc/tcl/time_nets.tcl`), and no process switches calculators. Every run keeps its script and report in
`build/sta/C/SOURCE_LIBERTY_CALCULATOR/`, where it can be repeated by hand.

| Liberty | Calculator | Net read from |
|---|---|---|
| ours (`build/liberty/wurc_C.lib`) | dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima, lumped_cap | SPEF |
| the kit's, same corner | dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi, prima, lumped_cap | SPEF |
| ours | ccs_ceff | SPEF |
| ours | dmp_ceff_elmore | SDF, read in place of the SPEF |

Our Liberty comes from the same extracted netlists as the transistor reference, and on it OpenSTA's error is that of
its delay calculation alone. The kit's Liberty is what a user times with today. ccs_ceff needs current-source tables,
which our Liberty does not carry. If OpenSTA crashes on it, the run is kept as not run with the reason. So far it
has run, and given the same figures as dmp_ceff_elmore. Any other
failure of any run stops `wurc time` and the bench. The bench log also says, for each Liberty, whether prima
and ccs_ceff reproduce dmp_ceff_elmore to the last digit.

Every figure is read from the timed path of `report_checks -unconstrained` to each load, for each edge. Paths are
unconstrained because our Liberty has no setup arc yet, and a D pin is then no endpoint. `report_dcalc` is never
read, because under arnoldi it printed the lumped table's delay while the path used another. T_AB runs from the
path's start (the input port, or the driver's input pin, which the port drives with no wire) to the driver's output
pin and T_AC to the load pin, and the slews at both are read
with them. A warning, a report line the reader does not know, a missing path or a report cut short fails the run,
naming the report file and the line. A driver arc that a Liberty lacks is named, and its net is not timed by that
run. The figures go to `build/study/C/opensta.csv`, a row per net, run, edge and load.

In the nets bench, dmp_ceff_elmore on our Liberty gives nets.opensta_driver_delay_error_pct,
nets.opensta_leaky_driver_delay_error_pct, nets.opensta_path_error_pct and nets.opensta_leaky_path_error_pct over
every sample net. These are the peer's figures and are printed only. The bench log adds the worst and median error of
every SPEF run. `wurc report` shows the same figures in a table beside our orders and driver models, with histograms.
The SDF path is ours, because OpenSTA only adds up our delays there. Its T_AC enters the gating nets.path_error_pct
and nets.leaky_path_error_pct beside the engine's T_AC, and a net that the SDF run does not time counts as a 100%
miss. The planted fault `tests/faults/swap_sdf_edges.patch` swaps each IOPATH's rise and fall, and must fail
nets_path.

OpenSTA does not see everything that the transistor reference sees. A grounded resistor cannot be written in SPEF,
because OpenSTA drops a resistor to a node it does not know (with a warning). The poly leak's conductance is
therefore not in the SPEF. OpenSTA's leaky figures are those of a tool without the paper's method, and the bench log
and the report say so. The driver is OpenSTA's reading of the Liberty's tables, not our stage model, and the SPEF
runs tell us nothing about our driver model.

A net with an inactive driver is timed from SPEF three times, under its own name and with the column
`inactive_driver` of `opensta.csv` saying how. As `instance` the held-off ebufn_2 sits on the net, tied as the net
file ties it, as a user's design has it, and its Z capacitance comes from the Liberty. As `capacitance` the
instance is left out and the capacitance that the method takes is written into the SPEF at its node, once with the
rising edge's capacitance, read for the rise, and once with the falling edge's, read for the fall. That form times
the same as a plain net with that capacitor (`tests/test_inactive.py`). A second driver on the net changes
OpenSTA's delay by itself, so only the second form isolates the delay calculation, and it is the one the OpenSTA
rows and the SDF run take. The bench log and the report print the first beside it.

## Liberty

`wurc characterise` writes `build/liberty/wurc_CORNER.lib` for the cells of `wurc/cells.toml`: the five drivers, the
sample's load cell dfxtp_1 and the three-state buffer ebufn_2. Their storage groups and output functions are those
of each cell's module in the kit's Verilog, and their areas come from the kit's LEF. Every arc is run on the
Magic-extracted netlist with the kit's device models, the same netlist that `signoff run` simulates.

| Cell | Arcs |
|---|---|
| dfxtp_1, dfxtp_2 | CLK rising to Q |
| dfrbp_1 | CLK rising to Q and to Q_N, RESET_B falling to Q (clear) and to Q_N (preset) |
| sdfxtp_4 | CLK rising to Q |
| dlxtp_1 | GATE rising to Q, D to Q while GATE is high |
| dlclkp_4 | CLK to GCLK while GATE is high |
| ebufn_2 | A to Z while TE_B is low, TE_B falling to Z (enable) and rising to Z (disable) |

Each run measures one output edge (`wurc/decks/cell_arc.sp`). The other inputs first set the cell's state with
50 ps edges (a clock edge that stores the opposite value, then the data for the measured edge), and the related
input then moves on a straight ramp whose 20%-80% time is the table's slew, with the load on the measured output
alone. Delays run from the input's 50% crossing to the output's, and transitions from 20% to 80%, the thresholds of
the kit's Liberty. Where an input beside the related one may take either level (SCD of sdfxtp_4, CLK and D of
dfrbp_1 before a reset, GATE of dlclkp_4 while CLK is high), every combination is run at every grid point and cell
centre, and each entry of the delay table and of the transition table is the slowest of them at that point, each
figure on its own, since `signoff run` holds a table to the slowest side state its `when` allows. One state is not
slowest everywhere: dfrbp_1's clear transition is slowest with CLK low at small loads and with CLK high at large
ones, where a reset with CLK high is 6.6% slower in transition at 10 ps and 43.471 fF (219.0 ps against 204.6 ps),
so a state chosen at one point left the table short there. The midpoint rule judges each table against the slowest
state at each centre.

ebufn_2 has no storage, so its runs start from the operating point of the inputs' first levels and the related
input moves at 0.2 ns. An enable run starts with Z held at the other rail through 1 kOhm, which lets go as TE_B's
ramp starts, because `signoff run` starts an enabled output there too. A disable table holds the delay from TE_B's
50% crossing until Z, loaded by the table's capacitance and tied to the other rail through 100 kOhm, has moved 10%
of VDD from the level it was driven to. Its cell_rise is Z leaving 0 (A low, the resistor to VPWR) and its cell_fall
Z leaving VDD (A high, the resistor to VGND), as OpenSTA reads them: 0 to Z and 1 to Z. The resistor is weak enough
that the driver holds Z near its rail (1.4% of VDD off it low and 4.3% high at tt), so beyond the smallest loads the
delay is mostly the tenth of a time constant that the resistor needs to move Z and its load. A let-go output makes
no edge of its own, so the disable arc's transitions are a scalar zero, which OpenSTA wants beside each delay.
`signoff run` does not simulate disable arcs; `tests/test_liberty.py` runs one entry of the committed file again in
a deck of its own with a plain resistor. The kit's loads for ebufn_2 start at 3.25 fF, which is 0.5 fF plus its
stated capacitance of Z. We put each load on Z as it stands, as `signoff run` does, so our delays at the smallest
loads lie above the kit's.

Each phase of a run lasts 0.6 ns plus five time constants of the arc's own drive into the load. A first run at the
largest load gives that drive, as the output's 20%-80% time over ln 4 and over the load, and both edges of an arc
take the weaker one. The output must then be flat to 0.1% of VDD before its edge and within 2% of its rail at the
end, or the run is an error that names its folder. The maximum step is 5 ps: at 10 ps and 20 ps, with trtol=1, a
25 ps output edge read 6% and 20% long, because too few points fell on it.

The index starts from the kit's own slews and loads for each table. Every cell of the grid is then run at its
centre, and a centre that the table's bilinear interpolation (as OpenSTA reads it) misses by more than 2.5% of the
value, or by 1 ps where the value is under 40 ps, adds the midpoint of its slew interval and of its load interval.
The new points and the centres of the new cells are run in turn, for up to two rounds. An arc whose centres still
miss is left out of the file alone, and stands on the pending list by name with its miss. Input pins carry their
capacitance as charge over swing (`wurc/characterise.py`), rise and fall apart.

A three-state output carries the capacitance it puts on a shared net while off. Z of ebufn_2 is driven from a
source of its own with TE_B high, its rising edge with A high and its falling edge with A low. With A the other
way, the transistor of the output stack that A turns on joins an inner node to Z and turns off part way through
the edge, and that edge's charge creeps on for microseconds: it still moved by 0.3% (rising) and 0.55% (falling) in
the last quarter of the 2 ns window, where we allow 0.1%. With TE_B low the driver fights the source, and the
charge of either edge comes out negative.

## Runs

`wurc/spice.py` renders a standalone deck for every job into `build/runs/BATCH/wK/JOB/`, so any point can be rerun
with `ngspice -b deck.sp`. Each worker keeps one single-threaded ngspice process and runs its jobs one after
another with `alterparam` and `reset`. The first job runs on the deck's own parameters without a reset, because a
reset sets up every device's models again (0.26 s for a flop and its load). Results are cached in `build/cache/`
under the hash of the deck with every included file expanded, so a planted fault that leaves the transistor decks
alone reuses their runs, and a new extraction misses the cache. Inside signoff the run folders go under `$SIGNOFF_DIR`.

ngspice starts two OpenMP threads for the device models unless `num_threads` is set before it reads the deck, and
`OMP_NUM_THREADS` does not stop it. With two workers pinned to two cores, their spinning threads slowed a 2 s
transient to several minutes. Each worker folder therefore gets a `.spiceinit` with `set num_threads=1`, which
ngspice reads from its working folder.

# wurc

wurc tests one interconnect-delay method on sky130 cells: the leaky RC tree method of "Efficient On-Chip Delay
Estimation for Leaky Models of Multiple-Source Nets" (O'Brien and Savarino). The upstream sweep of the paper gives
the first four admittance moments of a net that may leak to ground, three lumped load models are built from them,
and the downstream sweep gives an Elmore transfer to every load. Each driver arc has two models fitted to the same
ngspice runs: the paper's own driver, a ramp behind a resistor (the thevenin model), and the cell's output stage, a
measured table of current against gate and output voltage with the gate ramped (the stage model). Both are predicted
at every load-model order, and every prediction is held against ngspice runs of the extracted transistor netlist
driving the same tree. The stage model is the one signed off; the driver arcs signed off for each model are listed
in `signoff/arcs.toml`.

## Commands

| Command | What it does |
|---|---|
| `make study` | extracts the cells, fits the driver models, checks the net levels, and predicts and simulates the committed sample at the typical corner; results go to `build/study/` and `build/report/` |
| `make liberty` | characterises the seven cells of `wurc/cells.toml` at the typical corner and writes `build/liberty/wurc_tt_025C_1v80.lib` |
| `make time` | writes the sample's Verilog, SDC, SPEF and SDF under `build/sta/tt_025C_1v80/` and times them in OpenSTA with each delay calculator, on our Liberty and on the kit's; the arrivals and slews go to `build/study/tt_025C_1v80/opensta.csv` |
| `make check` | runs the tests and `signoff run signoff/wurc.toml` |

`make study` leaves its tables in `build/study/tt_025C_1v80/` (levels, predictions of both driver models, the
references and OpenSTA's timing) and the error tables and histograms per driver model and load-model order, with
OpenSTA's calculators beside them, in `build/report/tt_025C_1v80/`. `tools/predict_speed.py` times the prediction of one net with each driver model against
its transistor run. `doc/method.md` explains how the method is carried out and
`doc/results.md` gives the measured errors.

Both commands do their own set-up on a fresh machine: they make a Python 3.11 virtual environment in `.venv` and
install the packages of `pyproject.toml` (numpy, scipy, sympy, lmfit, tomli-w, matplotlib and pytest) from PyPI.
The tools below must be on PATH.

| Tool | Used for |
|---|---|
| ngspice | every simulation |
| magic | C-only extraction of the kit's cell layouts |
| signoff | the project's sign-off |
| sta (OpenSTA) | timing the nets from the SPEF and SDF that wurc writes |
| yosys | mapping a small register design onto the written Liberty |
| patch | the planted faults that signoff applies |

The kit is read from `$PDK_ROOT/sky130A`.

## Predicting your own net

A net is a TOML file: its driver and input slew, wire segments by layer and length (or by `r_ohm` and `c_ff`), and
the load pins and leaks at its nodes. `tests/cases/example_net.toml` is a 2 mm met1 net with a poly leak on an li1
stub:

```toml
[net]
name = "stub_li1_met1_l2000_poly30k"
driver = { cell = "sky130_fd_sc_hd__dfxtp_2", input_slew_ps = 50 }

[[segment]]
from = "B"
to = "E"
layer = "met1"
length_um = 72

[[segment]]
from = "E"
to = "D"
layer = "li1"
length_um = 130

[[segment]]
from = "E"
to = "C"
layer = "met1"
length_um = 2000

[[load]]
node = "C"
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[leak]]
node = "D"
kind = "poly"
device = "sky130_fd_pr__res_high_po"
w_um = 0.35
l_um = 32.0
```

A leak is a grounded poly resistor of the kit, as above, or an inactive driver: a kit three-state cell held off on
the node, with every input tied and its enable holding the output off. The net-file check refuses any other cell
and any enable left untied or tied on.

```toml
[[leak]]
node = "D"
kind = "inactive_driver"
cell = "sky130_fd_sc_hd__ebufn_2"
ties = { TE_B = "high", A = "low" }
```

`wurc predict NET.toml ...` prints a CSV table of T_AB, the slew at B, and T_BC, T_AC and the slew of every load,
at each load-model order and edge, in ps. `--driver-model thevenin` or `both` adds the paper's driver beside the
signed-off stage model, and `--out FILE` writes the table to a file. `wurc simulate NET.toml ...` also runs the
transistor reference and each model's rc_reference in ngspice and prints every predicted figure beside them, with
its error against the transistor run as the benches take it. For example, `wurc simulate --driver-model both
tests/cases/example_net.toml` took 10 s on this machine and printed, among its rows:

```
net,driver_model,edge,order,load,figure,predicted_ps,transistor_ps,rc_reference_ps,error_pct,miss
stub_li1_met1_l2000_poly30k,stage,rise,3,,T_AB,947.090,943.061,947.474,0.427,
stub_li1_met1_l2000_poly30k,stage,rise,3,C/sky130_fd_sc_hd__dfxtp_1/D,T_AC,1122.044,1116.711,1120.428,0.478,
stub_li1_met1_l2000_poly30k,thevenin,fall,3,,T_AB,507.456,497.584,508.206,1.984,
stub_li1_met1_l2000_poly30k,thevenin,fall,3,C/sky130_fd_sc_hd__dfxtp_1/D,T_AC,665.907,667.126,669.515,-0.183,
```

`wurc time NET.toml ...` writes the nets' Verilog, SDC, SPEF (the same ladder as the transistor reference, each
leak as its capacitance alone) and SDF (the stage model's order-3 T_AB and T_BC) under `build/sta/CORNER/`, has
OpenSTA time them with `dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi`, `prima` and `lumped_cap` on our Liberty
and on the kit's, with `ccs_ceff` once and once from the SDF, and prints a CSV table of each run's T_AB, T_AC and
slews. Each run is its own OpenSTA process, and an OpenSTA warning or a report line it cannot read stops the
command. A net with an inactive driver is timed with the held-off cell on the net and, for each edge, with the
capacitance the method takes for that edge in its place, and the column `inactive_driver` says which. Our Liberty must be written first (`make liberty`).

A net's driver must be one of the fitted drivers (sky130_fd_sc_hd__dfxtp_2, dfrbp_1, sdfxtp_4, dlxtp_1 and
dlclkp_4, as `wurc/drivers.toml` describes them), and its load cells are extracted on first use. A driver with more
than one modelled output takes `pin` in its table (`driver = { cell = "sky130_fd_sc_hd__dfrbp_1", pin = "Q_N",
input_slew_ps = 50 }`); without it the net hangs on the first one. The transistor reference runs as long as the
driver's stage and the net's own R and C need to settle, so a long or slow net settles before each measured edge. A lookup
outside the driver's fit grid is a row whose `miss` column gives the value and the grid's range. A bad net file,
a net whose transistor level is under 85% of VDD, or a missing project, kit or tool stops the command with one line
on standard error and status 2, and nothing is written. Progress goes to standard error, one line a batch of ngspice
runs.

The commands find the project by looking for `signoff/wurc.toml` in the current folder and above it. The package
installs with `pip install .` (the decks and Magic scripts go with it), and the installed `wurc` then works from any
folder given `--project` with the path of a project whose drivers are fitted.

## Sign-off

`signoff` is a tool the project needs: `make check` runs `signoff run signoff/wurc.toml`, which runs our three
benches (drivers, nets and rc) at every signed-off corner, holds their figures to the locked bounds of `signoff/wurc.limits.toml`, and
plants the faults of `tests/faults/` in a copy of the project. The nets bench also has OpenSTA time the sample from
our SPEF and SDF; the SDF path enters the gating path rows, and the calculators' figures are printed beside ours.
Only a last line of SIGNOFF PASS is signed off.
Every figure not yet met and every part of the plan not built yet stands in `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `wurc/` | the package |
| `wurc/decks/` | ngspice deck templates, installed with the package |
| `wurc/tcl/` | Magic and OpenSTA scripts, installed with the package |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds the sample nets and other inputs we write |
| `tools/` | the prediction benchmark |
| `lib/` | the committed Liberty of the typical corner, generated by `wurc characterise` and compared with the rebuilt one by `signoff run` |
| `doc/` | the method, results and the design review |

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
| `make check` | runs the tests and `signoff run signoff/wurc.toml` |

`make study` leaves its tables in `build/study/tt_025C_1v80/` (levels, predictions of both driver models and the
references) and the error tables and histograms per driver model and load-model order in
`build/report/tt_025C_1v80/`. `tools/predict_speed.py` times the prediction of one net with each driver model against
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
| sta, yosys | the Liberty and timing steps of the plan |
| patch | the planted faults that signoff applies |

The kit is read from `$PDK_ROOT/sky130A`.

## Sign-off

`signoff` is a tool the project needs: `make check` runs `signoff run signoff/wurc.toml`, which runs our two
benches at every signed-off corner, holds their figures to the locked bounds of `signoff/wurc.limits.toml`, and
plants the faults of `tests/faults/` in a copy of the project. Only a last line of SIGNOFF PASS is signed off.
Every figure not yet met and every part of the plan not built yet stands in `signoff/pending`, which CI prints.

## Layout

| Path | Contents |
|---|---|
| `wurc/` | the package |
| `decks/` | ngspice deck templates |
| `tcl/` | Magic scripts |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests; `tests/cases/` holds the sample nets and other inputs we write |
| `tools/` | the prediction benchmark |
| `doc/` | the method, results and the design review |

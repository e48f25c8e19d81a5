"""The stage driver model: the cell's own output transistors as a DC table over their gate and output, with the
gate ramped by a fitted t0 and tr, the cell's output capacitance and a measured Miller capacitance."""

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

import numpy as np

from wurc import kit, response, spice
from wurc.drivers.cell import DriverCell, netlist_of, stage_devices
from wurc.drivers.common import DECKS, EDGES, PICO, DriverError, Edge, placed_starts, search

IV_DECK = DECKS / "driver_iv.sp"
STAGE_DECK = DECKS / "driver_stage.sp"
MILLER_DECK = DECKS / "driver_miller.sp"
PLAY_DECK = DECKS / "driver_play.sp"

# Q is forced from this far past each rail, at a rate slow enough that the output's own capacitance takes a
# current of a few tenths of a microampere
IV_MARGIN = 0.2
IV_SETTLE = 3e-9
IV_SWEEP = 20e-9
IV_STEP = 10e-3
IV_TRAN = "tran 10p {stop:.6e} 0 10p"
IV_CAP_SPAN = (0.1, 0.9)

# gate steps of the output stage's table, and how closely its rail rows must give the whole cell's currents,
# as a share of the largest
GATE_STEP = 0.05
STAGE_AGREEMENT = 0.02

def gate_voltages(vdd):
    return np.round(np.linspace(0.0, vdd, int(round(vdd / GATE_STEP)) + 1), 9)


def run_count(corner):
    """The ngspice runs that measure a stage: a DC sweep and two ac runs a gate voltage, and two slow sweeps."""
    return 3 * gate_voltages(kit.corner(corner).vdd).size + 2


def stage_table(cell, corner, includes, root=Path("build"), workers=None, pin="Q"):
    """The output stage's current into the output against its gate and the output: one DC sweep of the output a
    gate voltage."""
    spec = kit.corner(corner)
    root = Path(root)
    lines, _ = stage_devices(netlist_of(cell, includes), cell, pin)
    gates = gate_voltages(spec.vdd)
    low, high = -IV_MARGIN, spec.vdd + IV_MARGIN
    analysis = f"dc vq {low:.6g} {high:.6g} {IV_STEP:.6g}"
    jobs = [spice.Job(f"g{index:02d}", {"vdd": spec.vdd, "gate": gate}) for index, gate in enumerate(gates)]
    batch = f"drivers_stage_{cell}_{pin}_{spec.name}"
    try:
        data = spice.run(STAGE_DECK.read_text().replace("@DEVICES@", "\n".join(lines)), jobs, includes=includes[:1],
                         analysis=analysis, vectors=["i(vq)"], batch=batch, root=root, workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error
    v = np.round(np.arange(low, high + IV_STEP / 2, IV_STEP), 9)
    rows = []
    for job in jobs:
        sweep, current = data[job.name].T
        if sweep.size != v.size or np.max(np.abs(sweep - v)) > IV_STEP * 1e-6:
            raise DriverError(f"{spice.runs_folder(root) / batch} job {job.name}: the sweep is not {low} V to "
                              f"{high} V in {IV_STEP} V steps")

        # i(vq) runs into the source, which is out of the stage into Q
        rows.append(current)
    return v, gates, np.array(rows)


def output_stage(driver: DriverCell, pin, corner, includes, root=Path("build"), workers=None) -> response.OutputStage:
    """The output stage's table, and the whole cell's capacitance at the output from a slow forced sweep of it.

    The whole cell's currents while it holds the output high and low must agree with the table's rail rows.
    """
    spec = kit.corner(corner)
    root = Path(root)
    cell = driver.cell
    v, gates, table = stage_table(cell, corner, includes, root, workers, pin)
    low, high = -IV_MARGIN, spec.vdd + IV_MARGIN
    jobs = [spice.Job(name, {"vdd": spec.vdd, **driver.stored(pin, level > 0, spec.vdd), "q_hold": level,
                             "v_low": low, "v_high": high, "settle": IV_SETTLE, "sweep": IV_SWEEP})
            for name, level in (("high", spec.vdd), ("low", 0.0))]
    batch = f"drivers_iv_{cell}_{pin}_{spec.name}"
    stop = IV_SETTLE + 1e-9 + 2 * IV_SWEEP
    template = IV_DECK.read_text().replace("@SOURCES@", "\n".join(driver.storing()))
    try:
        data = spice.run(template.replace("@INSTANCE@", driver.instance("1", {pin: "q"})), jobs, includes=includes,
                         analysis=IV_TRAN.format(stop=stop), vectors=["v(q)", "i(vq)"], batch=batch, root=root,
                         workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error
    caps = []
    for job, row in zip(jobs, (table[0], table[-1])):
        where = f"{spice.runs_folder(root) / batch} job {job.name}"
        currents, cap = sweep_currents(data[job.name], v, spec.vdd, where)
        caps.append(cap)
        stage_agrees(currents, row, where)
    return response.OutputStage(v, gates, table, float(np.mean(caps)))


def stage_agrees(cell_currents, stage_row, where):
    """The whole cell's holding currents against the stage table's rail row, within STAGE_AGREEMENT."""
    scale = float(np.max(np.abs(cell_currents)))
    gap = float(np.max(np.abs(cell_currents - stage_row)))
    if not scale > 0 or not gap <= STAGE_AGREEMENT * scale:
        raise DriverError(f"{where}: the output stage's table differs from the whole cell by {gap:.4g} A "
                          f"(largest current {scale:.4g} A, limit {STAGE_AGREEMENT:.0%})")
    return gap / scale


def sweep_currents(rows, grid, vdd, where):
    """Mean of the up and down passes at each grid voltage, and the capacitance that their difference gives."""
    if rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2:
        raise DriverError(f"{where}: expected time, v(q) and i(vq), got an array of shape {rows.shape}")
    t, v, i = rows.T
    begin = IV_SETTLE + 1e-9
    up = (t >= begin) & (t <= begin + IV_SWEEP)
    down = t >= begin + IV_SWEEP
    passes = []
    for keep in (up, down):
        volts, amps = v[keep], i[keep]
        order = np.argsort(volts)
        volts, amps = volts[order], amps[order]
        if volts.size < 2 or volts[0] > grid[0] + IV_STEP / 2 or volts[-1] < grid[-1] - IV_STEP / 2:
            raise DriverError(f"{where}: Q does not sweep from {grid[0]:.4g} V to {grid[-1]:.4g} V")
        passes.append(np.interp(grid, volts, amps))
    rate = (grid[-1] - grid[0]) / IV_SWEEP
    middle = (grid >= IV_CAP_SPAN[0] * vdd) & (grid <= IV_CAP_SPAN[1] * vdd)

    # i(vq) is the current out of the cell into Q; the source adds c dv/dt going up and takes it going down
    cap = float(np.mean(passes[1][middle] - passes[0][middle]) / (2 * rate))
    if not cap > 0:
        raise DriverError(f"{where}: the passes give an output capacitance of {cap:.4g} F, not above zero")
    return 0.5 * (passes[0] + passes[1]), cap


MILLER_FREQUENCY = 1e6


def miller_capacitances(cell, corner, includes, stage, root=Path("build"), workers=None, pin="Q"):
    """The charge that the output stage's gate couples into Q over its swing, over the swing, for each edge.

    Q is held at the rail that the edge starts from, as it is while the gate begins to move: low for a rising
    edge and high for a falling one. The gate-to-Q capacitance comes from an ac run at each gate voltage of the
    stage's table, and is integrated over the swing.
    """
    spec = kit.corner(corner)
    root = Path(root)
    lines, _ = stage_devices(netlist_of(cell, includes), cell, pin)
    template = MILLER_DECK.read_text().replace("@DEVICES@", "\n".join(lines))

    # both edges in one batch, so that each worker loads the models once
    holds = {edge_name: 0.0 if rising else spec.vdd for edge_name, rising in EDGES}
    jobs = [spice.Job(f"{edge_name}_g{index:02d}", {"vdd": spec.vdd, "gate": gate, "q_hold": holds[edge_name]})
            for edge_name, _ in EDGES for index, gate in enumerate(stage.gate)]
    batch = f"drivers_miller_{cell}_{pin}_{spec.name}"
    try:
        data = spice.run(template, jobs, includes=includes[:1],
                         analysis=f"ac dec 1 {MILLER_FREQUENCY:.6g} {10 * MILLER_FREQUENCY:.6g}",
                         vectors=["i(vq)"], batch=batch, root=root, workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error
    found = {}
    for edge_name, rising in EDGES:
        rows = [data[job.name] for job in jobs if job.name.startswith(f"{edge_name}_")]
        found[rising] = gate_capacitance(rows, stage.gate, f"{spice.runs_folder(root) / batch} {edge_name}")
    return found


def gate_capacitance(rows, gates, where):
    """The mean over the gate's swing of the capacitance from the gate into Q, from one ac run a gate voltage.

    Each run gives the complex current out of the stage into Q for a unit gate swing; its imaginary part over
    omega at MILLER_FREQUENCY is the capacitance.
    """
    if len(rows) != len(gates) or len(gates) < 2:
        raise DriverError(f"{where}: {len(rows)} ac runs for {len(gates)} gate voltages")
    values = []
    for gate, row in zip(gates, rows):
        if row.ndim != 2 or row.shape[1] != 3 or row.shape[0] < 1 or row[0, 0] != MILLER_FREQUENCY:
            raise DriverError(f"{where}: the ac run at a gate of {gate:.4g} V is not one complex current at "
                              f"{MILLER_FREQUENCY:.6g} Hz first (shape {row.shape})")
        values.append(row[0, 2] / (2 * math.pi * MILLER_FREQUENCY))
    values = np.array(values)
    capacitance = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(gates)) / (gates[-1] - gates[0]))
    if not capacitance > 0:
        raise DriverError(f"{where}: the gate-to-Q capacitance over the swing is {capacitance:.4g} F, "
                          "not above zero")
    return capacitance


# ---------------------------------------------------------------- the model

# ramp times tried before the least-squares search, as shares of the fit window's span. The search starts from the
# best one alone: on dfxtp_2's fit grid a second start lowered no run's cost by more than 2e-5 of it.
TR_SHARES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2)
STARTS = 1
BOUNDS = ([-1e4, 1e-1], [1e4, 2e4])


@dataclass(frozen=True)
class StageModel:
    """What every run of one edge shares: the output stage and the Miller capacitance."""
    stage: response.OutputStage
    c_miller: float

    name: ClassVar[str] = "stage"
    PARAMETERS: ClassVar[tuple] = ("t0", "tr")
    POSITIVE: ClassVar[tuple] = ("tr",)

    def driver(self, t0, tr, rising, vdd):
        return response.CurrentDriver(t0, tr, rising, vdd, self.stage, self.c_miller)

    def constants(self):
        return {"c_miller": self.c_miller}

    def play_template(self):
        return response.spice_deck(PLAY_DECK.read_text(), self.stage)

    def play_step(self, driver, load):
        return driver.tr


def fit_edge(edge: Edge, load, rising, vdd, where, model: StageModel):
    """t0 and tr of the driver that best match the measured window, T_AB and slew; with the rms misfit and cost.

    Each tried ramp time is first placed so that its T_AB is the run's, and the best one starts the search.
    """
    def build(t0, tr):
        return model.driver(t0, tr, rising, vdd)

    def make(x):
        return build(x[0] * PICO, x[1] * PICO)

    span = edge.times[-1] - edge.times[0]
    shapes = [(share * span,) for share in TR_SHARES]
    starts = placed_starts(edge, load, vdd, where, build, make, shapes, (PICO,), STARTS)
    return search(edge, load, vdd, where, make, starts, BOUNDS)


def models_of(table):
    """The stage model of each edge from a cell's table in a model file; both edges share one stage."""
    found = table["stage"]
    stage = response.OutputStage(np.array(found["v"], dtype=float), np.array(found["gate"], dtype=float),
                                 np.array(found["i"], dtype=float), float(table["c_out"]))
    models = {}
    for edge_name, _ in EDGES:
        c_miller = float(found[edge_name]["c_miller"])
        if not c_miller >= 0:
            raise ValueError(f"stage {edge_name}: c_miller = {c_miller}")
        models[edge_name] = StageModel(stage, c_miller)
    return models


def measured(driver: DriverCell, pin, corner, includes, root=Path("build"), workers=None):
    """The stage model of each edge of an output and the cell's own capacitance there, from the stage's runs."""
    stage = output_stage(driver, pin, corner, includes, root, workers)
    millers = miller_capacitances(driver.cell, corner, includes, stage, root, workers, pin)
    table = {"v": stage.v.tolist(), "gate": stage.gate.tolist(), "i": stage.i.tolist()}
    return {edge_name: StageModel(stage, millers[rising]) for edge_name, rising in EDGES}, stage.c_out, table

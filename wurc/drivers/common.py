"""Current-source driver models, fitted to ngspice runs of the extracted cells and looked up for trees."""

import math
import multiprocessing
import os
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import tomli_w
from scipy.optimize import least_squares

import wurc
from wurc import kit, lumped, response, spice
from wurc.accuracy import MISS_PCT, error_pct

GRIDS = Path(__file__).with_name("drivers.toml")
DECKS = Path(__file__).resolve().parent.parent / "decks"
TRAN_DECK = DECKS / "driver_tran.sp"
PLAY_DECK = DECKS / "driver_play.sp"
IV_DECK = DECKS / "driver_iv.sp"
STAGE_DECK = DECKS / "driver_stage.sp"
MILLER_DECK = DECKS / "driver_miller.sp"
PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
EDGES = (("rise", True), ("fall", False))

PICO, FEMTO, MICRO = 1e-12, 1e-15, 1e-6

# transistor deck timing, as in decks/driver_tran.sp
FIRST = 3e-9
PERIOD = 16e-9
STOP = FIRST + 3 * PERIOD
TRAN = f"tran 1p {STOP:.6e} 0 5p"
SETTLE = 2e-9
FLAT_SHARE = 0.001
SLEW_SHARE = 0.6

# a missing leak or pi in the deck
NO_LEAK = 1e12
NO_PI = 1.0

# fit window and samples; a 1% miss of T_AB or slew costs as much as a 1% rms misfit of the window
WINDOW = (0.1, 0.9)
SAMPLES = 101
FIGURE_WEIGHT = math.sqrt(SAMPLES)

# effective capacitance
CEFF_SHARE = 1e-3
CEFF_LOOPS = 50

# playback deck: the input's 50% crossing, the step as a share of the ramp, and the run past the settle time
PLAY_INPUT = 1e-9
PLAY_STEPS = 100
PLAY_TAIL = 1.5


class DriverError(RuntimeError):
    """A failed run, measurement or fit; the message names the run folder."""


class GridError(ValueError):
    """A lookup outside the fit grid; the message names the axis."""


# ---------------------------------------------------------------- grids

@dataclass(frozen=True)
class Point:
    name: str
    slew: float
    c_near: float
    r: float
    c_far: float
    g: float
    kind: str

    def load(self):
        return lumped.LoadModel(3, self.g, self.c_near, self.r, self.c_far)

    def y(self):
        """Admittance coefficients of the load as a tree would give them."""
        return (self.g, self.c_near + self.c_far, -self.r * self.c_far ** 2, self.r ** 2 * self.c_far ** 3)

    def params(self):
        return {
            "slew": self.slew,
            "c_near": self.c_near,
            "r_pi": self.r if self.r > 0 else NO_PI,
            "c_far": self.c_far,
            "r_leak": 1 / self.g if self.g > 0 else NO_LEAK,
            "first": FIRST,
            "period": PERIOD,
        }

    def label(self):
        text = f"slew {self.slew / PICO:.4g} ps, "
        if self.kind == "pi":
            text += f"pi {self.c_near / FEMTO:.4g} fF {self.r:.4g} ohm {self.c_far / FEMTO:.4g} fF"
        else:
            text += f"c {self.c_near / FEMTO:.4g} fF"
        return text + f", g {self.g / MICRO:.4g} uS"


HEADER = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.\"-]+?)\s*\]\]?\s*(#.*)?$")


def _section(path, top, cell):
    """The table top.cell of a grid file, parsed alone so that no other section is read."""
    path = Path(path)
    kept, keep = [], False
    for line in path.read_text().splitlines():
        found = HEADER.match(line) if line[:1] == "[" else None
        if found:
            keep = found.group(1).replace('"', "").split(".")[0] == top
        if keep:
            kept.append(line)
    try:
        tables = tomllib.loads("\n".join(kept))
    except tomllib.TOMLDecodeError as error:
        raise DriverError(f"{path}: [{top}]: {error}") from None
    if cell not in tables.get(top, {}):
        raise DriverError(f"{path}: no [{top}.{cell}] table")
    return tables[top][cell]


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DriverError(f"{where}: {key} must be a number not below zero, not {value!r}")
    return float(value)


def _axis(table, key, scale, where, log):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise DriverError(f"{where}: {key} must list one value or more")
    axis = np.array([_number({key: value}, key, where) for value in values]) * scale
    if np.any(np.diff(axis) <= 0) or (log and axis[0] <= 0):
        raise DriverError(f"{where}: {key} must increase{' from above zero' if log else ''}")
    return axis


def fit_grid(cell, grids=GRIDS):
    """Slew, capacitance and leak axes of a cell's fit, and its pi loads; reads only the [fit] table."""
    where = f"{grids}: [fit.{cell}]"
    table = _section(grids, "fit", cell)
    unknown = set(table) - {"slew_ps", "c_ff", "g_us", "pi"}
    if unknown:
        raise DriverError(f"{where}: unknown key {sorted(unknown)[0]}")
    slews = _axis(table, "slew_ps", PICO, where, log=True)
    loads = _axis(table, "c_ff", FEMTO, where, log=True)
    leaks = _axis(table, "g_us", MICRO, where, log=False)
    pis = [_pi(entry, f"{where}: pi {index}") for index, entry in enumerate(table.get("pi", []))]
    return slews, loads, leaks, pis


def _pi(entry, where):
    if not isinstance(entry, dict) or set(entry) != {"c_near_ff", "r_ohm", "c_far_ff"}:
        raise DriverError(f"{where}: give c_near_ff, r_ohm and c_far_ff")
    return (_number(entry, "c_near_ff", where) * FEMTO, _number(entry, "r_ohm", where),
            _number(entry, "c_far_ff", where) * FEMTO)


def fit_points(cell, grids=GRIDS):
    slews, loads, leaks, pis = fit_grid(cell, grids)
    points = []
    for i, slew in enumerate(slews):
        for j, c in enumerate(loads):
            for k, g in enumerate(leaks):
                points.append(Point(f"s{i}_c{j}_g{k}", float(slew), float(c), 0.0, 0.0, float(g), "grid"))
        for m, (c_near, r, c_far) in enumerate(pis):
            points.append(Point(f"s{i}_pi{m}", float(slew), c_near, r, c_far, 0.0, "pi"))
    return points


def holdout_points(cell, grids=GRIDS):
    where = f"{grids}: [holdout.{cell}]"
    table = _section(grids, "holdout", cell)
    entries = table.get("points")
    if not isinstance(entries, list) or not entries:
        raise DriverError(f"{where}: points must list the hold-out points")
    points = []
    for index, entry in enumerate(entries):
        spot = f"{where}: point {index}"
        keys = set(entry) if isinstance(entry, dict) else set()
        if keys == {"slew_ps", "c_ff", "g_us"}:
            c_near, r, c_far, kind = _number(entry, "c_ff", spot) * FEMTO, 0.0, 0.0, "c"
        elif keys == {"slew_ps", "c_near_ff", "r_ohm", "c_far_ff", "g_us"}:
            (c_near, r, c_far), kind = _pi({key: entry[key] for key in ("c_near_ff", "r_ohm", "c_far_ff")}, spot), "pi"
        else:
            raise DriverError(f"{spot}: give slew_ps, g_us and either c_ff or c_near_ff, r_ohm and c_far_ff")
        points.append(Point(f"h{index:02d}", _number(entry, "slew_ps", spot) * PICO, c_near, r, c_far,
                            _number(entry, "g_us", spot) * MICRO, kind))
    return points


# ---------------------------------------------------------------- transistor runs

def tran_template(cell):
    ports = kit.cell_ports(cell)
    if ports != PORTS:
        raise DriverError(f"{cell}: ports {' '.join(ports)} are not those of {TRAN_DECK.name} ({' '.join(PORTS)})")
    return TRAN_DECK.read_text().replace("@CELL@", cell)


def _run_transistor(cell, points, includes, batch, root, workers):
    jobs = [spice.Job(point.name, point.params()) for point in points]
    try:
        return spice.run(tran_template(cell), jobs, includes=includes, analysis=TRAN,
                         vectors=["v(clk)", "v(q)"], batch=batch, root=root, workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error


@dataclass
class Edge:
    """One measured output edge; times are from the clock's 50% crossing."""
    initial: float
    final: float
    t_ab: float
    slew: float
    times: np.ndarray
    values: np.ndarray


def _flat(t, v, at, vdd, where, what):
    before, level = np.interp([at - SETTLE, at], t, v)
    if abs(level - before) > FLAT_SHARE * vdd:
        raise DriverError(f"{where}: Q is not settled {what} ({before:.5f} V to {level:.5f} V over "
                          f"{SETTLE / 1e-9:g} ns before {at / 1e-9:.4g} ns)")
    return level


def _cross(t, v, level, rising, where, what):
    found = response.crossing(t, v, level, rising)
    if not math.isfinite(found):
        raise DriverError(f"{where}: {what} never crosses {level:.4f} V")
    return found


def measure(data, point, rising, vdd, where) -> Edge:
    """The measured Q edge of one run: levels, T_AB, 20%-80% slew and the fit window's samples."""
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise DriverError(f"{where}: expected time, v(clk) and v(q), got an array of shape {data.shape}")
    t, clk, q = data[:, 0], data[:, 1], data[:, 2]
    ramp = point.slew / SLEW_SHARE
    edge_at = FIRST + (1 if rising else 2) * PERIOD
    start = edge_at - ramp / 2
    initial = _flat(t, q, start, vdd, where, "before the edge")
    final = _flat(t, q, edge_at + PERIOD - ramp / 2, vdd, where, "before the next edge")
    swing = final - initial
    if (swing if rising else -swing) < 0.5 * vdd:
        raise DriverError(f"{where}: Q moves from {initial:.4f} V to {final:.4f} V, less than half of vdd")

    keep = t >= start
    t, clk, q = t[keep], clk[keep], q[keep]
    t_in = _cross(t, clk, 0.5 * vdd, True, where, "CLK")
    low, half, high = (_cross(t, q, share * vdd, rising, where, "Q") for share in response.THRESHOLDS)
    first, last = (_cross(t, q, initial + share * swing, rising, where, "Q") for share in WINDOW)
    if last > edge_at + PERIOD / 2 - ramp / 2:
        raise DriverError(f"{where}: Q reaches {WINDOW[1]:.0%} of its swing only after the clock falls")
    times = np.linspace(first, last, SAMPLES)
    return Edge(initial, final, half - t_in, abs(high - low), times - t_in, np.interp(times, t, q))


# ---------------------------------------------------------------- output stage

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

POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
COUPLING = re.compile(r"^\s*(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
DEVICE = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)


def stage_devices(netlist, cell, port="Q"):
    """The lines of the cell's output stage, renamed for decks/driver_stage.sp, and its gate node.

    The stage is every transistor with its drain or source on the output port; each must sit between the port
    and a supply and share one gate. The extracted capacitors between the port and that gate come with them.
    """
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise DriverError(f"{netlist}: no .subckt {cell}")
    lines, gates = [], set()
    for line in found.group(0).splitlines():
        device = DEVICE.match(line)
        if not device or port not in (device.group(2), device.group(4)):
            continue
        name, drain, gate, source, bulk, model, rest = device.groups()
        ends = {drain, source} - {port}
        if not ends or not ends <= set(POWER) or bulk not in POWER:
            raise DriverError(f"{netlist}: {cell} {name} does not sit between {port} and a supply")
        gates.add(gate)
        nodes = [POWER.get(node, "q" if node == port else node) for node in (drain, gate, source, bulk)]
        nodes[1] = "gate"
        lines.append(" ".join([name, *nodes, model]) + rest)
    if not lines:
        raise DriverError(f"{netlist}: {cell} has no transistor on {port}")
    if len(gates) != 1:
        raise DriverError(f"{netlist}: the transistors on {cell} {port} have gates {sorted(gates)}, not one")
    gate = gates.pop()
    for line in found.group(0).splitlines():
        capacitor = COUPLING.match(line)
        if capacitor and {capacitor.group(2), capacitor.group(3)} == {port, gate}:
            lines.append(f"{capacitor.group(1)} q gate {capacitor.group(4)}")
    return lines, gate


def _netlist_of(cell, includes):
    for path in includes:
        if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", Path(path).read_text(), re.MULTILINE | re.IGNORECASE):
            return Path(path)
    raise DriverError(f"no included netlist holds .subckt {cell}")


def stage_table(cell, corner, includes, root=Path("build"), workers=None):
    """The output stage's current into Q against its gate and Q: one DC sweep of Q a gate voltage."""
    spec = kit.corner(corner)
    root = Path(root)
    lines, _ = stage_devices(_netlist_of(cell, includes), cell)
    gates = np.round(np.linspace(0.0, spec.vdd, int(round(spec.vdd / GATE_STEP)) + 1), 9)
    low, high = -IV_MARGIN, spec.vdd + IV_MARGIN
    analysis = f"dc vq {low:.6g} {high:.6g} {IV_STEP:.6g}"
    jobs = [spice.Job(f"g{index:02d}", {"vdd": spec.vdd, "gate": gate}) for index, gate in enumerate(gates)]
    batch = f"drivers_stage_{cell}_{spec.name}"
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


def output_stage(cell, corner, includes, root=Path("build"), workers=None) -> response.OutputStage:
    """The output stage's table, and the whole cell's capacitance at Q from a slow forced sweep of Q.

    The whole cell's currents while it holds Q high and low must agree with the table's rail rows.
    """
    spec = kit.corner(corner)
    root = Path(root)
    ports = kit.cell_ports(cell)
    if ports != PORTS:
        raise DriverError(f"{cell}: ports {' '.join(ports)} are not those of {IV_DECK.name} ({' '.join(PORTS)})")
    v, gates, table = stage_table(cell, corner, includes, root, workers)
    low, high = -IV_MARGIN, spec.vdd + IV_MARGIN
    jobs = [spice.Job(name, {"vdd": spec.vdd, "d_level": level, "q_hold": level, "v_low": low, "v_high": high,
                             "settle": IV_SETTLE, "sweep": IV_SWEEP})
            for name, level in (("high", spec.vdd), ("low", 0.0))]
    batch = f"drivers_iv_{cell}_{spec.name}"
    stop = IV_SETTLE + 1e-9 + 2 * IV_SWEEP
    try:
        data = spice.run(IV_DECK.read_text().replace("@CELL@", cell), jobs, includes=includes,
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


def miller_capacitances(cell, corner, includes, stage, root=Path("build"), workers=None):
    """The charge that the output stage's gate couples into Q over its swing, over the swing, for each edge.

    Q is held at the rail that the edge starts from, as it is while the gate begins to move: low for a rising
    edge and high for a falling one. The gate-to-Q capacitance comes from an ac run at each gate voltage of the
    stage's table, and is integrated over the swing.
    """
    spec = kit.corner(corner)
    root = Path(root)
    lines, _ = stage_devices(_netlist_of(cell, includes), cell)
    template = MILLER_DECK.read_text().replace("@DEVICES@", "\n".join(lines))

    # both edges in one batch, so that each worker loads the models once
    holds = {edge_name: 0.0 if rising else spec.vdd for edge_name, rising in EDGES}
    jobs = [spice.Job(f"{edge_name}_g{index:02d}", {"vdd": spec.vdd, "gate": gate, "q_hold": holds[edge_name]})
            for edge_name, _ in EDGES for index, gate in enumerate(stage.gate)]
    batch = f"drivers_miller_{cell}_{spec.name}"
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


# ---------------------------------------------------------------- fitting

# ramp times tried before the least-squares search, as shares of the fit window's span
TR_SHARES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.8, 1.2)
STARTS = 2

# relative step of the finite differences: far above the integration's own tolerance
DIFF_STEP = 1e-4


@dataclass
class FitRun:
    job: str
    kind: str
    edge: str
    slew: float
    c_near: float
    r: float
    c_far: float
    g: float
    t0: float
    tr: float
    residual: float
    t_ab: float
    slew_q: float
    t_ab_fit: float
    slew_fit: float


@dataclass(frozen=True)
class EdgeModel:
    """What every run of one edge shares: the output stage and the Miller capacitance."""
    stage: response.OutputStage
    c_miller: float

    def driver(self, t0, tr, rising, vdd):
        return response.CurrentDriver(t0, tr, rising, vdd, self.stage, self.c_miller)


def _figures(driver, load, vdd, where):
    try:
        return response.predict(driver, load, [], vdd)
    except ValueError as error:
        raise DriverError(f"{where}: {error}") from None


def fit_edge(edge: Edge, load, rising, vdd, where, model: EdgeModel):
    """t0 and tr of the driver that best match the measured window, T_AB and slew; with the rms misfit.

    Before t0 every state sits at its DC level, so a change of t0 only moves the waveform in time. Each tried
    ramp time is first placed so that its T_AB is the run's, and the best ones start the least-squares search.
    """
    span = edge.times[-1] - edge.times[0]

    def residual(x):
        driver = model.driver(x[0] * PICO, x[1] * PICO, rising, vdd)
        figures = _figures(driver, load, vdd, where)
        window = (response.at_b(driver, load, edge.times) - edge.values) / vdd
        if math.isfinite(figures.t_ab) and math.isfinite(figures.slew_b):
            misses = [error_pct(figures.t_ab, edge.t_ab, where), error_pct(figures.slew_b, edge.slew, where)]
        else:
            misses = [MISS_PCT, MISS_PCT]
        return np.concatenate((window, FIGURE_WEIGHT / 100 * np.array(misses)))

    tried = []
    for share in TR_SHARES:
        tr = share * span
        placed = _figures(model.driver(0.0, tr, rising, vdd), load, vdd, where).t_ab
        if not math.isfinite(placed):
            continue
        x = np.array([(edge.t_ab - placed) / PICO, tr / PICO])
        tried.append((float(np.sum(np.square(residual(x)))), tuple(x)))
    if not tried:
        raise DriverError(f"{where}: no tried ramp time takes B past {0.5 * vdd:.4g} V")
    best = None
    for _, x in sorted(tried)[:STARTS]:
        found = least_squares(residual, x, x_scale="jac", diff_step=DIFF_STEP, bounds=([-1e4, 1e-1], [1e4, 2e4]))
        if found.status <= 0:
            raise DriverError(f"{where}: least squares stopped: {found.message}")
        if best is None or found.cost < best.cost:
            best = found
    rms = float(np.sqrt(np.mean(np.square(best.fun[:edge.times.size])))) * vdd
    return model.driver(best.x[0] * PICO, best.x[1] * PICO, rising, vdd), rms, float(2 * best.cost)


def _fit_task(task):
    return fit_edge(*task)


def fit_all(tasks, workers=None):
    """fit_edge on each (edge, load, rising, vdd, where, model), in a pool of one process a worker."""
    count = min(spice._workers(workers), len(tasks))
    if count <= 1:
        return [_fit_task(task) for task in tasks]
    with multiprocessing.get_context("fork").Pool(count) as pool:
        return pool.map(_fit_task, tasks, chunksize=1)


def fit(cell, corner, includes, root=Path("build"), grids=GRIDS, workers=None) -> Path:
    """Fit the cell's arc at a corner and write its tables into build/drivers/CORNER.toml."""
    spec = kit.corner(corner)
    root = Path(root)
    points = fit_points(cell, grids)
    slews, loads, leaks, _ = fit_grid(cell, grids)
    batch = f"drivers_fit_{cell}_{spec.name}"
    stage = output_stage(cell, corner, includes, root, workers)
    data = _run_transistor(cell, points, includes, batch, root, workers)

    edges = {}
    for point in points:
        for edge_name, rising in EDGES:
            where = f"{spice.runs_folder(root) / batch} job {point.name} ({point.label()}), Q {edge_name}"
            edges[point.name, edge_name] = where, measure(data[point.name], point, rising, spec.vdd, where)

    millers = miller_capacitances(cell, corner, includes, stage, root, workers)
    models, runs = {}, []
    for edge_name, rising in EDGES:
        models[edge_name] = EdgeModel(stage, millers[rising])
        tasks = [(edges[point.name, edge_name][1], point.load(), rising, spec.vdd, edges[point.name, edge_name][0],
                  models[edge_name]) for point in points]
        for point, (driver, rms, _) in zip(points, fit_all(tasks, workers)):
            where, edge = edges[point.name, edge_name]
            own = _figures(driver, point.load(), spec.vdd, where)
            runs.append(FitRun(point.name, point.kind, edge_name, point.slew, point.c_near, point.r, point.c_far,
                               point.g, driver.t0, driver.tr, rms, edge.t_ab, edge.slew, own.t_ab, own.slew_b))

    cell_table = {"arc": "CLK rising to Q", "batch": batch, "slew": slews.tolist(), "c": loads.tolist(),
                  "g": leaks.tolist(), "stage": {"v": stage.v.tolist(), "gate": stage.gate.tolist(),
                                                 "i": stage.i.tolist(), "c_out": stage.c_out}}
    for edge_name, _ in EDGES:
        by_job = {run.job: run for run in runs if run.edge == edge_name and run.kind == "grid"}
        arrays = {"c_miller": models[edge_name].c_miller}
        for key in PARAMETERS + ("residual",):
            array = np.empty((len(slews), len(loads), len(leaks)))
            for i, j, k in np.ndindex(array.shape):
                array[i, j, k] = getattr(by_job[f"s{i}_c{j}_g{k}"], key)
            arrays[key] = array.tolist()
        cell_table[edge_name] = arrays
    cell_table["runs"] = [{key: _plain(value) for key, value in asdict(run).items()} for run in runs]

    path = root / "drivers" / f"{spec.name}.toml"
    document = {"corner": spec.name, "vdd": spec.vdd, "version": wurc.__version__, "cells": {}}
    if path.is_file():
        document = tomllib.loads(path.read_text())
        if document.get("corner") != spec.name or document.get("vdd") != spec.vdd:
            raise DriverError(f"{path}: holds corner {document.get('corner')}, not {spec.name}")
        document["version"] = wurc.__version__
    document.setdefault("cells", {})[cell] = cell_table
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(tomli_w.dumps(document))
    os.replace(temporary, path)
    return path


def _plain(value):
    return float(value) if isinstance(value, (float, np.floating)) else value


# ---------------------------------------------------------------- tables

AXES = ("slew", "c", "g")
LOG_AXES = (True, True, False)
PARAMETERS = ("t0", "tr")


@dataclass
class Arc:
    axes: tuple
    values: dict
    model: EdgeModel | None = None


def _weights(axis, value, log, where, name):
    """Interval index and weight of the upper end; an exact end point is inside, anything past it raises."""
    if not math.isfinite(value) or (log and value <= 0):
        raise GridError(f"{where}: {name} = {value:.6g} cannot be looked up")
    low, high = axis[0], axis[-1]
    slack = 1e-9 * (abs(high - low))
    if value < low - slack or value > high + slack:
        raise GridError(f"{where}: {name} = {value:.6g} is outside the fit grid "
                        f"({low:.6g} to {high:.6g}), and the tables are not extrapolated")
    if len(axis) == 1:
        return 0, 0.0
    value = min(max(value, low), high)
    index = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    if log:
        share = math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
    else:
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, share


def interpolate(arc: Arc, point, where=""):
    """Each parameter at (slew, c, g), multilinear in log(slew), log(c) and g."""
    located = [_weights(axis, float(value), log, where, name)
               for axis, value, log, name in zip(arc.axes, point, LOG_AXES, AXES)]

    # the weights and cells of the eight corners are the same for every table
    corners = []
    for corner in CORNERS:
        weight = 1.0
        for (_, share), side in zip(located, corner):
            weight *= share if side else 1.0 - share
        if weight:
            corners.append((weight, tuple(start + side for (start, _), side in zip(located, corner))))
    return {key: sum(weight * float(table[index]) for weight, index in corners)
            for key, table in arc.values.items()}


CORNERS = tuple(np.ndindex(2, 2, 2))


@dataclass
class DriverModels:
    corner: str
    vdd: float
    arcs: dict
    runs: dict

    def arc(self, cell, rising) -> Arc:
        key = (cell, "rise" if rising else "fall")
        if key not in self.arcs:
            raise GridError(f"no driver model of {cell} at {self.corner}")
        return self.arcs[key]

    def params(self, cell, rising, slew, c, g) -> response.CurrentDriver:
        where = f"{cell} {'rise' if rising else 'fall'} at {self.corner}"
        arc = self.arc(cell, rising)
        values = interpolate(arc, (slew, c, g), where)
        return arc.model.driver(float(values["t0"]), float(values["tr"]), rising, self.vdd)


def read_models(path) -> DriverModels:
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: no driver models; run the fit first")
    try:
        document = tomllib.loads(path.read_text())
        arcs, runs = {}, {}
        for cell, table in document["cells"].items():
            axes = tuple(np.array(table[name], dtype=float) for name in AXES)
            found = table["stage"]
            stage = response.OutputStage(np.array(found["v"], dtype=float), np.array(found["gate"], dtype=float),
                                         np.array(found["i"], dtype=float), float(found["c_out"]))
            for edge_name, _ in EDGES:
                values = {key: np.array(table[edge_name][key], dtype=float) for key in PARAMETERS}
                shape = tuple(len(axis) for axis in axes)
                if any(array.shape != shape for array in values.values()):
                    raise ValueError(f"{cell} {edge_name}: tables are not {shape}")
                model = EdgeModel(stage, float(table[edge_name]["c_miller"]))
                if not model.c_miller >= 0:
                    raise ValueError(f"{cell} {edge_name}: c_miller = {model.c_miller}")
                arcs[(cell, edge_name)] = Arc(axes, values, model)
            runs[cell] = table.get("runs", [])
        return DriverModels(document["corner"], float(document["vdd"]), arcs, runs)
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"{path}: not a driver model file ({error})") from None


# ---------------------------------------------------------------- effective capacitance

def charge_capacitance(driver, load, vdd):
    """Charge into the load's capacitors by B's 50% point over B's change by then; the driver's own is left out.

    The charge is what c_near and c_far hold by then beyond their DC state before the edge.
    """
    t50 = response.predict(driver, load, [], vdd).t_ab
    if not math.isfinite(t50):
        raise DriverError(f"B never crosses {0.5 * vdd:.4g} V with {driver} into {load}")
    start, _ = driver.levels(load.g)
    v_b, v_far = response.load_nodes(driver, load, np.array([t50]))
    change = v_b[0] - start
    return float((load.c_near * change + load.c_far * (v_far[0] - start)) / change)


def lookup_for_tree(models, cell, rising, slew, y, vdd):
    """The driver at G = y0 and the effective capacitance of the order-3 load, found by iteration from y1.

    The iteration solves charge_capacitance(C) = C by secant steps after one plain step, which settles in
    about half the steps of plain substitution; a step that would leave the grid or divide by zero falls back
    to plain substitution.
    """
    load = lumped.load_model(y, 3)
    g = float(y[0])
    arc = models.arc(cell, rising)
    low, high = arc.axes[1][0], arc.axes[1][-1]
    ceff = min(max(float(y[1]), low), high)
    previous = None
    for _ in range(CEFF_LOOPS):
        updated = charge_capacitance(models.params(cell, rising, slew, ceff, g), load, vdd)
        gap = updated - ceff
        if abs(gap) <= CEFF_SHARE * ceff:
            return models.params(cell, rising, slew, updated, g), updated
        step = updated
        if previous is not None and gap != previous[1]:
            secant = ceff - gap * (ceff - previous[0]) / (gap - previous[1])
            if low <= secant <= high:
                step = secant
        previous = (ceff, gap)
        ceff = step
    raise DriverError(f"{cell}: effective capacitance did not settle in {CEFF_LOOPS} steps (last {ceff:.4g} F)")


# ---------------------------------------------------------------- playback at the hold-out points

@dataclass
class HoldoutPoint:
    where: str
    edge: str
    ceff: float
    t_ab: float
    t_ab_spice: float
    slew: float
    slew_spice: float
    delay_error_pct: float
    slew_error_pct: float


@dataclass
class PlaybackPoint:
    where: str
    edge: str
    t_ab: float
    t_ab_spice: float
    slew: float
    slew_spice: float
    delay_error_pct: float
    slew_error_pct: float
    error_pct: float


def _same_circuit_pct(predicted, reference, where):
    """As error_pct, except that a level the linear circuit itself never reaches must be missed by both."""
    if math.isfinite(reference) or math.isfinite(predicted):
        return error_pct(predicted, reference, where) if math.isfinite(reference) else MISS_PCT
    return 0.0


def _looked_up(models, cell, points, vdd):
    drivers = {}
    for point in points:
        for edge_name, rising in EDGES:
            drivers[point.name, edge_name] = lookup_for_tree(models, cell, rising, point.slew, point.y(), vdd)
    return drivers


def holdout_lookups(models, cell, corner, grids=GRIDS):
    """The driver and effective capacitance of each hold-out point and edge, for holdout_errors and
    playback_errors to share."""
    return _looked_up(models, cell, holdout_points(cell, grids), kit.corner(corner).vdd)


def holdout_errors(models, cell, corner, includes, root=Path("build"), grids=GRIDS, workers=None, drivers=None):
    """The model's T_AB and slew at Q against transistor runs at the hold-out points."""
    spec = kit.corner(corner)
    root = Path(root)
    points = holdout_points(cell, grids)
    batch = f"drivers_holdout_{cell}_{spec.name}"
    data = _run_transistor(cell, points, includes, batch, root, workers)
    drivers = drivers or _looked_up(models, cell, points, spec.vdd)
    found = []
    for point in points:
        for edge_name, rising in EDGES:
            where = f"{spice.runs_folder(root) / batch} job {point.name} ({point.label()}), Q {edge_name}"
            edge = measure(data[point.name], point, rising, spec.vdd, where)
            driver, ceff = drivers[point.name, edge_name]
            figures = response.predict(driver, point.load(), [], spec.vdd)
            found.append(HoldoutPoint(f"{cell} {point.name} {edge_name} ({point.label()})", edge_name, ceff,
                                      figures.t_ab, edge.t_ab, figures.slew_b, edge.slew,
                                      error_pct(figures.t_ab, edge.t_ab, where),
                                      error_pct(figures.slew_b, edge.slew, where)))
    return found


def play_job(name, driver, load):
    """Deck parameters of decks/driver_play.sp for a driver model into a lumped load."""
    return spice.Job(name, {
        "vdd": driver.vdd, "t_in": PLAY_INPUT + max(0.0, -driver.t0), **driver.spice_params(),
        "c_near": load.c_near, "r_leak": 1 / load.g if load.g > 0 else NO_LEAK,
        "r_pi": load.r if load.r > 0 else NO_PI, "c_far": load.c_far, "r_far": NO_LEAK,
    })


def play_analysis(cases, vdd):
    """One transient long and fine enough for every (driver, load) case of a batch."""
    stop = max(PLAY_INPUT + max(0.0, -driver.t0) + driver.t0
               + PLAY_TAIL * (response.settle_time(driver, load, [], vdd) - driver.t0) for driver, load in cases)
    step = min(driver.tr for driver, _ in cases) / PLAY_STEPS
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def run_play(stage, jobs, analysis, batch, root, workers=None, vectors=("v(b)", "v(f)")):
    try:
        return spice.run(response.spice_deck(PLAY_DECK.read_text(), stage), jobs, includes=[], analysis=analysis,
                         vectors=list(vectors), batch=batch, root=root, workers=workers)
    except (spice.SpiceError, ValueError) as error:
        raise DriverError(str(error)) from error


def playback_errors(models, cell, corner, root=Path("build"), grids=GRIDS, workers=None, drivers=None):
    """response.predict against ngspice on the same driver model and load at the hold-out points."""
    spec = kit.corner(corner)
    root = Path(root)
    points = holdout_points(cell, grids)
    drivers = drivers or _looked_up(models, cell, points, spec.vdd)
    found = []
    for edge_name, rising in EDGES:
        cases = {f"{point.name}_{edge_name}": (drivers[point.name, edge_name][0], point) for point in points}
        jobs = [play_job(name, driver, point.load()) for name, (driver, point) in cases.items()]
        stage = models.arc(cell, rising).model.stage
        batch = f"drivers_playback_{cell}_{spec.name}_{edge_name}"
        analysis = play_analysis([(driver, point.load()) for driver, point in cases.values()], spec.vdd)
        data = run_play(stage, jobs, analysis, batch, root, workers, vectors=("v(b)",))
        for job in jobs:
            driver, point = cases[job.name]
            where = f"{spice.runs_folder(root) / batch} job {job.name} ({point.label()})"
            t, v_b = data[job.name][:, 0] - job.params["t_in"], data[job.name][:, 1]
            low, half, high = (response.crossing(t, v_b, share * spec.vdd, rising) for share in response.THRESHOLDS)
            if not math.isfinite(half):
                raise DriverError(f"{where}: B never crosses {0.5 * spec.vdd:.4f} V")
            figures = response.predict(driver, point.load(), [], spec.vdd)
            delay = error_pct(figures.t_ab, half, where)
            slew = _same_circuit_pct(figures.slew_b, abs(high - low), where)
            found.append(PlaybackPoint(f"{cell} {point.name} {edge_name} ({point.label()})", edge_name,
                                       figures.t_ab, half, figures.slew_b, abs(high - low), delay, slew,
                                       max(delay, slew, key=abs)))
    return found

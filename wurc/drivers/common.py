"""What both driver models share: the grids, the transistor runs and their edges, the fit, the tables and their
lookup for a tree, and the checks at the hold-out points."""

import bisect
import math
import multiprocessing
import operator
import re
import tomllib
import dataclasses
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wurc import kit, lumped, response, spice
from wurc.accuracy import MISS_PCT, error_pct
from wurc.drivers.cell import GRIDS, DriverCell, DriverError, describe, netlist_of, stage_devices

DECKS = Path(__file__).resolve().parents[1] / "decks"
TRAN_DECK = DECKS / "driver_tran.sp"
HOLD_DECK = DECKS / "driver_hold.sp"
EDGES = (("rise", True), ("fall", False))

PICO, FEMTO, MICRO = 1e-12, 1e-15, 1e-6

# transistor run timing: the cell's own delay and the time constants allowed for each edge to settle, the flat
# window before each edge (a share of the output's level over it), and the step as a share of the fastest edge.
# A flop's data moves DATA_HOLD after its input falls back, because data moved a quarter period before the
# second edge sped a 1 fF falling edge up by 0.5%; the same runs at 5 ps steps set STEP_SHARE
CELL_DELAY = 0.5e-9
SETTLE_TAUS = 7.0
FLAT_TAUS = 3.0
MIN_WINDOW = 0.1e-9
SETTLE = 2e-9
FLAT_SHARE = 0.001
MIN_PERIOD = 2e-9
DATA_HOLD = 0.2e-9
PHASE_RAMPS = 4
MIN_STEP = 5e-12
STEP_SHARE = 0.0125
SLEW_SHARE = 0.6

# the least level, as a share of vdd, that the cell may hold its output high at into any leak of the grids, and
# the run that finds it: the level is stored at 1 ns and read at the end, flat over the last nanosecond
LEVEL_SHARE = 0.85
HOLD_STOP = 4e-9
HOLD_WINDOW = 1e-9
HOLD_TRAN = f"tran 10p {HOLD_STOP:.6e} 0 10p"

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
        }

    def label(self):
        text = f"slew {self.slew / PICO:.4g} ps, "
        if self.kind == "pi":
            text += f"pi {self.c_near / FEMTO:.4g} fF {self.r:.4g} ohm {self.c_far / FEMTO:.4g} fF"
        else:
            text += f"c {self.c_near / FEMTO:.4g} fF"
        return text + f", g {self.g / MICRO:.4g} uS"


HEADER = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.\"-]+?)\s*\]\]?\s*(#.*)?$")


def _section(path, top, cell, corner):
    """The table top.cell.corner of a grid file, parsed alone so that no other top-level section is read."""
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
    found = tables.get(top, {}).get(cell, {}).get(corner)
    if not isinstance(found, dict):
        raise DriverError(f"{path}: no [{top}.{cell}.{corner}] table")
    return found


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


def fit_grid(cell, corner, grids=GRIDS):
    """Slew, capacitance and leak axes of a cell's fit at a corner, and its pi loads; reads only the [fit] table."""
    where = f"{grids}: [fit.{cell}.{corner}]"
    table = _section(grids, "fit", cell, corner)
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


def fit_points(cell, corner, grids=GRIDS):
    slews, loads, leaks, pis = fit_grid(cell, corner, grids)
    points = []
    for i, slew in enumerate(slews):
        for j, c in enumerate(loads):
            for k, g in enumerate(leaks):
                points.append(Point(f"s{i}_c{j}_g{k}", float(slew), float(c), 0.0, 0.0, float(g), "grid"))
        for m, (c_near, r, c_far) in enumerate(pis):
            points.append(Point(f"s{i}_pi{m}", float(slew), c_near, r, c_far, 0.0, "pi"))
    return points


def holdout_points(cell, corner, grids=GRIDS):
    where = f"{grids}: [holdout.{cell}.{corner}]"
    table = _section(grids, "holdout", cell, corner)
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

def _rendered(deck, driver: DriverCell, pin, sources, includes):
    """A deck of the cell with the output on q, and its output stage's gate in place of @GATE@ where it has one."""
    _, gate = stage_devices(netlist_of(driver.cell, includes), driver.cell, pin)
    text = deck.read_text().replace("@SOURCES@", "\n".join(sources)).replace("@GATE@", f"x1.{gate}")
    return text.replace("@INSTANCE@", driver.instance("1", {pin: "q"}))


def tran_template(driver: DriverCell, pin, includes):
    return _rendered(TRAN_DECK, driver, pin, driver.stimulus(pin), includes)


def hold_template(driver: DriverCell, pin, includes):
    return _rendered(HOLD_DECK, driver, pin, driver.storing(), includes)


def grid_leaks(cell, corner, grids=GRIDS):
    """Every leak of the fit grid and of the hold-out points. The level check reads the hold-out leaks; nothing
    of the fit itself does."""
    _, _, leaks, _ = fit_grid(cell, corner, grids)
    return sorted({float(g) for g in leaks} | {point.g for point in holdout_points(cell, corner, grids)})


def hold_levels(driver: DriverCell, corner, includes, root=Path("build"), grids=GRIDS, workers=None):
    """The output's DC level with the cell holding it high into each leak of both grids, by pin, from short runs
    of the extracted cell that store the level and let the output settle."""
    spec = kit.corner(corner)
    leaks = grid_leaks(driver.cell, spec.name, grids)
    found = {}
    for pin in driver.outputs:
        stored = driver.stored(pin, True, spec.vdd)
        jobs = [spice.Job(f"g{index:02d}", {**stored, "r_leak": 1 / g if g > 0 else NO_LEAK})
                for index, g in enumerate(leaks)]
        batch = f"drivers_levels_{driver.cell}_{pin}_{spec.name}"
        try:
            data = spice.run(hold_template(driver, pin, includes), jobs, includes=includes, analysis=HOLD_TRAN,
                             vectors=["v(q)"], batch=batch, root=root, workers=workers)
        except spice.SpiceError as error:
            raise DriverError(str(error)) from error
        for job, g in zip(jobs, leaks):
            t, q = data[job.name][:, 0], data[job.name][:, 1]
            where = f"{spice.runs_folder(root) / batch} job {job.name}"
            found[pin, g] = float(_flat(t, q, HOLD_STOP, HOLD_WINDOW, spec.vdd, where, "at the end of the run"))
    return found


def refuse_low(levels, vdd, where, share=LEVEL_SHARE):
    """Refuse the grids if any leak leaves the output held high under share * vdd, naming each such point."""
    low = sorted((level, pin, g) for (pin, g), level in levels.items() if level < share * vdd)
    if low:
        points = "; ".join(f"{pin} against {g / MICRO:.4g} uS holds {level:.4f} V ({100 * level / vdd:.2f}% of VDD)"
                           for level, pin, g in low)
        raise GridError(f"{where}: under {100 * share:.0f}% of VDD: {points}")


@dataclass(frozen=True)
class Timing:
    """When a run's input moves, how long Q gets to settle before each check, and the run's step and stop."""
    first: float
    back: float
    data_at: float
    second: float
    stop: float
    window: float
    step: float
    ramp: float

    def params(self):
        return {"first": self.first, "back": self.back, "data_at": self.data_at, "second": self.second}

    def analysis(self):
        return f"tran {self.step:.4e} {self.stop:.6e} 0 {self.step:.4e}"


def stage_rates(stage, rising):
    """The output's drive at mid-swing and its holding conductance at the final rail (the rail row's slope there),
    read off the stage table."""
    vdd = float(stage.gate[-1])
    row = stage.i[0] if rising else stage.i[-1]
    drive = abs(float(np.interp(0.5 * vdd, stage.v, row)))
    rail = vdd if rising else 0.0
    k = min(max(int(np.searchsorted(stage.v, rail)) - 1, 0), stage.v.size - 2)
    return drive, abs(float((row[k + 1] - row[k]) / (stage.v[k + 1] - stage.v[k])))


def _rates(stage, rising, load):
    """The output's drive at mid-swing and its slowest time constant at the final rail; a pi load adds its far
    node's mode."""
    drive, hold = stage_rates(stage, rising)
    hold += load.g
    c_b = stage.c_out + load.c_near
    if load.r > 0 and load.c_far > 0:
        link = 1.0 / load.r
        matrix = np.array([[(hold + link) / c_b, -link / c_b], [-link / load.c_far, link / load.c_far]])
        slowest = 1.0 / float(np.min(np.real(np.linalg.eigvals(matrix))))
    else:
        slowest = (c_b + load.c_far) / hold
    return drive, slowest


def run_timing(stage, point, vdd):
    """The run's timing from the output stage: each edge gets the input ramp, the cell's own delay, the swing at
    mid-swing drive and SETTLE_TAUS of its slowest time constant, and a flat window of FLAT_TAUS of it.

    The maximum step is a STEP_SHARE of the faster of the input ramp and the output's swing, never under MIN_STEP.
    The period leaves a flop's data DATA_HOLD after the input falls back and half a period less a ramp before the
    next edge.
    """
    ramp = point.slew / SLEW_SHARE
    load = point.load()
    c_total = stage.c_out + load.c_near + load.c_far
    settle, window, swing_fastest = 0.0, 0.0, math.inf
    for rising in (True, False):
        drive, slowest = _rates(stage, rising, load)
        swing = c_total * vdd / drive
        settle = max(settle, CELL_DELAY + ramp / 2 + swing + SETTLE_TAUS * slowest)
        window = max(window, min(max(FLAT_TAUS * slowest, MIN_WINDOW), SETTLE))
        swing_fastest = min(swing_fastest, swing)
    period = max(settle + window + ramp, PHASE_RAMPS * ramp, MIN_PERIOD)
    step = max(MIN_STEP, min(ramp, swing_fastest) * STEP_SHARE)
    first = window + ramp / 2
    back = first + period / 2
    return Timing(first, back, back + ramp / 2 + DATA_HOLD, first + period, first + 2 * period, window, step, ramp)


def run_transistor(driver: DriverCell, pin, points, timings, includes, batch, root, workers):
    """One run a point, each with its own timing."""
    jobs = [spice.Job(point.name, {**point.params(), **timing.params()}, timing.analysis())
            for point, timing in zip(points, timings)]
    try:
        return spice.run(tran_template(driver, pin, includes), jobs, includes=includes, analysis=jobs[0].analysis,
                         vectors=["v(in)", "v(q)"], batch=batch, root=root, workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error


@dataclass
class Edge:
    """One measured output edge; times are from the input's 50% crossing."""
    initial: float
    final: float
    t_ab: float
    slew: float
    times: np.ndarray
    values: np.ndarray


def _flat(t, v, at, window, vdd, where, what):
    before, level = np.interp([at - window, at], t, v)
    if abs(level - before) > FLAT_SHARE * vdd:
        raise DriverError(f"{where}: the output is not settled {what} ({before:.5f} V to {level:.5f} V over "
                          f"{window / 1e-9:.4g} ns before {at / 1e-9:.4g} ns)")
    return level


def _cross(t, v, level, rising, where, what):
    found = response.crossing(t, v, level, rising)
    if not math.isfinite(found):
        raise DriverError(f"{where}: {what} never crosses {level:.4f} V")
    return found


def measure(data, timing: Timing, rising, input_rises, vdd, where) -> Edge:
    """The measured output edge of one run: levels, T_AB, 20%-80% slew and the fit window's samples.

    The rising edge follows the input edge centred at timing.first, the falling one that at timing.second.
    """
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise DriverError(f"{where}: expected time, v(in) and v(q), got an array of shape {data.shape}")
    t, source, q = data[:, 0], data[:, 1], data[:, 2]
    ramp = timing.ramp
    edge_at = timing.first if rising else timing.second
    period = timing.second - timing.first
    start = edge_at - ramp / 2
    initial = _flat(t, q, start, timing.window, vdd, where, "before the edge")
    final = _flat(t, q, edge_at + period - ramp / 2, timing.window, vdd, where, "before the next edge")
    swing = final - initial
    if (swing if rising else -swing) < 0.5 * vdd:
        raise DriverError(f"{where}: the output moves from {initial:.4f} V to {final:.4f} V, less than half of vdd")

    keep = t >= start
    t, source, q = t[keep], source[keep], q[keep]
    t_in = _cross(t, source, 0.5 * vdd, input_rises, where, "the input")
    low, half, high = (_cross(t, q, share * vdd, rising, where, "the output") for share in response.THRESHOLDS)
    first, last = (_cross(t, q, initial + share * swing, rising, where, "the output") for share in WINDOW)
    if last > (timing.back if rising else edge_at + period / 2) - ramp / 2:
        raise DriverError(f"{where}: the output reaches {WINDOW[1]:.0%} of its swing only after the input "
                          "moves again")
    times = np.linspace(first, last, SAMPLES)
    return Edge(initial, final, half - t_in, abs(high - low), times - t_in, np.interp(times, t, q))


# ---------------------------------------------------------------- fitting

# relative step of the finite differences: far above the waveform engines' own error, about 1e-9 of a crossing
DIFF_STEP = 1e-4

# least_squares' own step where DIFF_STEP of x rounds to nothing
ROUNDED_STEP = math.sqrt(np.finfo(float).eps)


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
    params: dict
    residual: float
    t_ab: float
    slew_q: float
    t_ab_fit: float
    slew_fit: float

    def row(self):
        """The run as one flat table row of plain numbers, for the model file."""
        fields = {key: getattr(self, key) for key in ("job", "kind", "edge", "slew", "c_near", "r", "c_far", "g")}
        fields.update({key: float(value) for key, value in self.params.items()})
        for key in ("residual", "t_ab", "slew_q", "t_ab_fit", "slew_fit"):
            fields[key] = float(getattr(self, key))
        return fields


def figures(driver, load, vdd, where):
    try:
        return driver.predict(load, [], vdd)
    except ValueError as error:
        raise DriverError(f"{where}: {error}") from None


def trace(driver, load, vdd, where):
    """The driver's figures and B at any times from one walk, as driver.trace() gives them."""
    try:
        return driver.trace(load, vdd)
    except ValueError as error:
        raise DriverError(f"{where}: {error}") from None


def misfit(driver, edge: Edge, load, vdd, where):
    """The window's misfit in shares of vdd, then the T_AB and slew misses weighted by FIGURE_WEIGHT."""
    return misfits(trace(driver, load, vdd, where), edge, vdd, where)[0]


def misfits(walk, edge: Edge, vdd, where, shifts=(0.0,)):
    """misfit() of a traced driver started later by each shift, all read from its one walk.

    Before t0 every state sits at its DC level, so a later start moves B and T_AB by the shift and leaves the slew.
    """
    own = walk.figures
    try:
        samples = walk.at_b(edge.times - np.array(shifts)[:, None])
    except ValueError as error:
        raise DriverError(f"{where}: {error}") from None
    found = []
    for shift, row in zip(shifts, samples):
        t_ab = own.t_ab + shift
        residuals = np.empty(row.size + 2)
        residuals[:-2] = (row - edge.values) / vdd
        if math.isfinite(t_ab) and math.isfinite(own.slew_b):
            residuals[-2:] = error_pct(t_ab, edge.t_ab, where), error_pct(own.slew_b, edge.slew, where)
        else:
            residuals[-2:] = MISS_PCT
        residuals[-2:] *= FIGURE_WEIGHT / 100
        found.append(residuals)
    return found


def placed_starts(edge: Edge, load, vdd, where, build, make, shapes, scales, count):
    """The count best of the given (tr, ...) shapes, each placed in time so that its T_AB is the run's.

    Before t0 every state sits at its DC level, so t0 only moves the waveform in time, and the placed shape's
    misfit is read from the walk that places it. build(t0, *shape) gives the driver in SI units, make(x) the
    driver of x = (t0, tr, ...) in the search's units, and scales the size of each of those units (t0 is in ps).
    """
    tried = []
    for shape in shapes:
        walk = trace(build(0.0, *shape), load, vdd, where)
        placed = walk.figures.t_ab
        if not math.isfinite(placed):
            continue
        x = np.array([(edge.t_ab - placed) / PICO, *(value / scale for value, scale in zip(shape, scales))])
        residuals = misfits(walk, edge, vdd, where, (make(x).t0,))[0]
        tried.append((float(np.sum(np.square(residuals))), tuple(x)))
    if not tried:
        raise DriverError(f"{where}: no tried ramp time takes B past {0.5 * vdd:.4g} V")
    return [x for _, x in sorted(tried)[:count]]


class _Search:
    """The residuals of one search and their Jacobian by forward differences, for least_squares.

    The steps are those of least_squares' own 2-point differences with diff_step DIFF_STEP. The t0 column is read
    from the walk of x itself, started later by its step, which saves one walk of each Jacobian.
    """

    def __init__(self, edge, load, vdd, where, make, bounds):
        self.edge, self.load, self.vdd, self.where, self.make = edge, load, vdd, where, make
        self.lower, self.upper = (np.asarray(bound, dtype=float) for bound in bounds)
        self.last = None

    def walk(self, x):
        walk = trace(self.make(x), self.load, self.vdd, self.where)
        return walk, misfits(walk, self.edge, self.vdd, self.where)[0]

    def residuals(self, x):
        walk, found = self.walk(x)
        self.last = (x.copy(), walk, found)
        return found

    def jacobian(self, x):
        # least_squares asks for the Jacobian at the x it has just evaluated
        if self.last is None or not np.array_equal(self.last[0], x):
            self.residuals(x)
        _, walk, found = self.last
        sign = np.where(x >= 0, 1.0, -1.0)
        steps = DIFF_STEP * sign * np.abs(x)
        steps = np.where((x + steps) - x == 0, ROUNDED_STEP * sign * np.maximum(1.0, np.abs(x)), steps)

        # a step out of the bounds goes the other way
        moved = x + steps
        steps[(moved < self.lower) | (moved > self.upper)] *= -1

        columns = []
        for index, step in enumerate(steps):
            moved = x.copy()
            moved[index] = x[index] + step
            if index == 0:
                shift = self.make(moved).t0 - self.make(x).t0
                moved_found = misfits(walk, self.edge, self.vdd, self.where, (shift,))[0]
            else:
                moved_found = self.walk(moved)[1]
            columns.append((moved_found - found) / (moved[index] - x[index]))
        return np.column_stack(columns)


def search(edge: Edge, load, vdd, where, make, starts, bounds):
    """The best least-squares fit from the starts: the driver, its window's rms misfit and the total cost."""
    best = None
    for x in starts:
        problem = _Search(edge, load, vdd, where, make, bounds)
        found = least_squares(problem.residuals, x, jac=problem.jacobian, x_scale="jac", bounds=bounds)
        if found.status <= 0:
            raise DriverError(f"{where}: least squares stopped: {found.message}")
        if best is None or found.cost < best.cost:
            best = found
    rms = float(np.sqrt(np.mean(np.square(best.fun[:edge.times.size])))) * vdd
    return make(best.x), rms, float(2 * best.cost)


def _fit_task(task):
    function, *arguments = task
    return function(*arguments)


def fit_all(tasks, workers=None):
    """Each (fit_edge, edge, load, rising, vdd, where, model) task, in a pool of one process a worker."""
    count = min(spice._workers(workers), len(tasks))
    if count <= 1:
        return [_fit_task(task) for task in tasks]
    with multiprocessing.get_context("fork").Pool(count) as pool:
        return pool.map(_fit_task, tasks, chunksize=1)


# ---------------------------------------------------------------- tables

AXES = ("slew", "c", "g")
LOG_AXES = (True, True, False)


@dataclass
class Arc:
    axes: tuple
    values: dict
    model: object = None

    def __post_init__(self):
        # plain lists for the lookup, which runs some ten times a net and is slow on numpy scalars
        self.lists = tuple(np.asarray(axis, dtype=float).tolist() for axis in self.axes)
        self.flat = {key: np.asarray(table, dtype=float).ravel().tolist() for key, table in self.values.items()}
        sizes = [len(axis) for axis in self.lists]
        self.strides = (sizes[1] * sizes[2], sizes[2], 1)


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
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    if log:
        share = math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
    else:
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, share


CORNERS = tuple(np.ndindex(2, 2, 2))


def interpolate(arc: Arc, point, where=""):
    """Each parameter at (slew, c, g), multilinear in log(slew), log(c) and g."""
    return blend(arc, [_weights(axis, float(value), log, where, name)
                       for axis, value, log, name in zip(arc.lists, point, LOG_AXES, AXES)])


def blend(arc: Arc, located):
    """Each parameter at the (index, share) of each axis that _weights gives."""
    (i, slew), (j, c), (k, g) = located

    # the weights and cells of the eight corners are the same for every table
    first, second, _ = arc.strides
    base = i * first + j * second + k
    weights, cells = [], []
    for a, b, d in CORNERS:
        weight = (slew if a else 1.0 - slew) * (c if b else 1.0 - c) * (g if d else 1.0 - g)
        if weight:
            weights.append(weight)
            cells.append(base + a * first + b * second + d)
    return {key: sum(map(operator.mul, weights, map(table.__getitem__, cells))) for key, table in arc.flat.items()}


@dataclass
class DriverModels:
    """Every arc of a model file, keyed by (cell, output pin, edge, model name), and the fit runs by (cell, pin,
    model name). A cell's first pin in the file is the one a lookup without a pin takes."""
    corner: str
    vdd: float
    arcs: dict
    runs: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)

    def __post_init__(self):
        for cell, pin, _, _ in self.arcs:
            if pin not in self.pins.setdefault(cell, []):
                self.pins[cell].append(pin)

    def pin(self, cell, pin=None):
        if pin is not None:
            return pin
        if cell not in self.pins:
            raise GridError(f"no driver model of {cell} at {self.corner}")
        return self.pins[cell][0]

    def arc(self, cell, rising, model="stage", pin=None) -> Arc:
        key = (cell, self.pin(cell, pin), "rise" if rising else "fall", model)
        if key not in self.arcs:
            raise GridError(f"no {model} driver model of {cell} {key[1]} at {self.corner}")
        return self.arcs[key]

    def params(self, cell, rising, slew, c, g, model="stage", pin=None):
        where = f"{cell} {self.pin(cell, pin)} {'rise' if rising else 'fall'} {model} at {self.corner}"
        arc = self.arc(cell, rising, model, pin)
        values = interpolate(arc, (slew, c, g), where)
        return arc.model.driver(rising=rising, vdd=self.vdd, **values)


# ---------------------------------------------------------------- effective capacitance

def charge_capacitance(driver, load, vdd):
    """Charge into the load's capacitors by B's 50% point over B's change by then; the driver's own is left out.

    The charge is what c_near and c_far hold by then beyond their DC state before the edge.
    """
    t50, v_far = driver.half_point(load, vdd)
    if not math.isfinite(t50):
        raise DriverError(f"B never crosses {0.5 * vdd:.4g} V with {driver} into {load}")
    start, _ = driver.levels(load.g)
    change = 0.5 * vdd - start
    return float((load.c_near * change + load.c_far * (v_far - start)) / change)


def lookup_for_tree(models, cell, rising, slew, y, vdd, model="stage", pin=None):
    """The driver at G = y0 and the effective capacitance of the order-3 load, found by iteration from y1.

    The iteration solves charge_capacitance(C) = C by secant steps after one plain step, which settles in
    about half the steps of plain substitution; a step that would leave the grid or divide by zero falls back
    to plain substitution. Slew and G stay put, so their place in the tables is found once.
    """
    load = lumped.load_model(y, 3)
    g = float(y[0])
    arc = models.arc(cell, rising, model, pin)
    where = f"{cell} {models.pin(cell, pin)} {'rise' if rising else 'fall'} {model} at {models.corner}"
    fixed = [_weights(axis, float(value), log, where, name)
             for axis, value, log, name in zip(arc.lists[::2], (slew, g), LOG_AXES[::2], AXES[::2])]

    def driver_at(c):
        located = [fixed[0], _weights(arc.lists[1], float(c), LOG_AXES[1], where, AXES[1]), fixed[1]]
        return arc.model.driver(rising=rising, vdd=models.vdd, **blend(arc, located))

    low, high = arc.lists[1][0], arc.lists[1][-1]
    ceff = min(max(float(y[1]), low), high)
    previous = None
    for _ in range(CEFF_LOOPS):
        updated = charge_capacitance(driver_at(ceff), load, vdd)
        gap = updated - ceff
        if abs(gap) <= CEFF_SHARE * ceff:
            return driver_at(updated), updated
        step = updated
        if previous is not None and gap != previous[1]:
            secant = ceff - gap * (ceff - previous[0]) / (gap - previous[1])
            if low <= secant <= high:
                step = secant
        previous = (ceff, gap)
        ceff = step
    raise DriverError(f"{cell}: effective capacitance did not settle in {CEFF_LOOPS} steps (last {ceff:.4g} F)")


# ---------------------------------------------------------------- the hold-out points

@dataclass
class HoldoutPoint:
    where: str
    model: str
    pin: str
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
    model: str
    pin: str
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


def _looked_up(models, cell, points, vdd, names):
    """(driver, ceff) of each model, pin, point and edge; a lookup that fails is kept as its reason."""
    drivers = {}
    for name in names:
        for pin in models.pins.get(cell, []):
            for point in points:
                for edge_name, rising in EDGES:
                    try:
                        found = lookup_for_tree(models, cell, rising, point.slew, point.y(), vdd, name, pin)
                    except (DriverError, GridError, ValueError) as error:
                        found = str(error)
                    drivers[name, pin, point.name, edge_name] = found
    return drivers


def holdout_lookups(models, cell, corner, names, grids=GRIDS):
    """The driver and effective capacitance of each model, pin, hold-out point and edge, for holdout_errors and
    playback_errors to share."""
    spec = kit.corner(corner)
    return _looked_up(models, cell, holdout_points(cell, spec.name, grids), spec.vdd, names)


def holdout_errors(models, cell, corner, includes, names, root=Path("build"), grids=GRIDS, workers=None,
                   drivers=None):
    """Each model's T_AB and slew at each modelled output against transistor runs at the hold-out points.

    The runs of a pin are timed from its stage table. A lookup that fails at a point is a full miss of that
    point's figures.
    """
    spec = kit.corner(corner)
    root = Path(root)
    wiring = describe(cell, grids)
    points = holdout_points(cell, spec.name, grids)
    drivers = drivers or _looked_up(models, cell, points, spec.vdd, names)
    found = []
    for pin in models.pins.get(cell, []):
        stage = models.arc(cell, True, "stage", pin).model.stage
        timings = [run_timing(stage, point, spec.vdd) for point in points]
        batch = f"drivers_holdout_{cell}_{pin}_{spec.name}"
        data = run_transistor(wiring, pin, points, timings, includes, batch, root, workers)
        for point, timing in zip(points, timings):
            for edge_name, rising in EDGES:
                where = f"{spice.runs_folder(root) / batch} job {point.name} ({point.label()}), {pin} {edge_name}"
                edge = measure(data[point.name], timing, rising, wiring.input_rises(rising), spec.vdd, where)
                label = f"{cell} {pin} {point.name} {edge_name} ({point.label()})"
                for name in names:
                    looked_up = drivers[name, pin, point.name, edge_name]
                    if isinstance(looked_up, str):
                        found.append(HoldoutPoint(f"{label}, lookup: {looked_up}", name, pin, edge_name, math.nan,
                                                  math.nan, edge.t_ab, math.nan, edge.slew, MISS_PCT, MISS_PCT))
                        continue
                    driver, ceff = looked_up
                    own = driver.predict(point.load(), [], spec.vdd)
                    found.append(HoldoutPoint(label, name, pin, edge_name, ceff, own.t_ab, edge.t_ab, own.slew_b,
                                              edge.slew, error_pct(own.t_ab, edge.t_ab, where),
                                              error_pct(own.slew_b, edge.slew, where)))
    return found


def play_job(name, driver, load):
    """Deck parameters of a playback deck for a driver model into a lumped load."""
    return spice.Job(name, {
        "vdd": driver.vdd, "t_in": PLAY_INPUT + max(0.0, -driver.t0), **driver.spice_params(),
        "c_near": load.c_near, "r_leak": 1 / load.g if load.g > 0 else NO_LEAK,
        "r_pi": load.r if load.r > 0 else NO_PI, "c_far": load.c_far, "r_far": NO_LEAK,
    })


def play_analysis(cases, vdd, model):
    """One transient long and fine enough for every (driver, load) case given; each playback job gets its own."""
    stop = max(PLAY_INPUT + max(0.0, -driver.t0) + driver.t0
               + PLAY_TAIL * (driver.settle_time(load, [], vdd) - driver.t0) for driver, load in cases)
    step = min(min(model.play_step(driver, load), _own_slew(driver, load, vdd)) for driver, load in cases) / PLAY_STEPS
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def _own_slew(driver, load, vdd):
    """B's slew as the engine predicts it, so that a step also follows an edge at B faster than the driver's ramp."""
    slew = driver.predict(load, [], vdd).slew_b
    return slew if math.isfinite(slew) and slew > 0 else math.inf


def run_play(template, jobs, analysis, batch, root, workers=None, vectors=("v(b)", "v(f)")):
    try:
        return spice.run(template, jobs, includes=[], analysis=analysis, vectors=list(vectors), batch=batch,
                         root=root, workers=workers)
    except (spice.SpiceError, ValueError) as error:
        raise DriverError(str(error)) from error


def playback_errors(models, cell, corner, names, root=Path("build"), grids=GRIDS, workers=None, drivers=None):
    """Each model's waveform engine against ngspice on the same driver model and load at the hold-out points.

    A point whose lookup failed has no driver to play back, and stands in the hold-out figures as a miss.
    """
    spec = kit.corner(corner)
    root = Path(root)
    points = holdout_points(cell, spec.name, grids)
    drivers = drivers or _looked_up(models, cell, points, spec.vdd, names)
    found = []
    for name in names:
        for pin in models.pins.get(cell, []):
            for edge_name, rising in EDGES:
                model = models.arc(cell, rising, name, pin).model
                looked_up = {point.name: drivers[name, pin, point.name, edge_name] for point in points}
                group = {f"{point.name}_{edge_name}": (looked_up[point.name][0], point)
                         for point in points if not isinstance(looked_up[point.name], str)}
                if group:
                    # each job steps as finely and runs as long as its own case needs
                    batch = f"drivers_playback_{cell}_{pin}_{spec.name}_{name}_{edge_name}"
                    jobs = [dataclasses.replace(play_job(job_name, driver, point.load()),
                                                analysis=play_analysis([(driver, point.load())], spec.vdd, model))
                            for job_name, (driver, point) in group.items()]
                    data = run_play(model.play_template(), jobs, jobs[0].analysis, batch, root, workers,
                                    vectors=("v(b)",))
                    for job in jobs:
                        driver, point = group[job.name]
                        where = f"{spice.runs_folder(root) / batch} job {job.name} ({point.label()})"
                        t, v_b = data[job.name][:, 0] - job.params["t_in"], data[job.name][:, 1]
                        low, half, high = (response.crossing(t, v_b, share * spec.vdd, rising)
                                           for share in response.THRESHOLDS)
                        if not math.isfinite(half):
                            raise DriverError(f"{where}: B never crosses {0.5 * spec.vdd:.4f} V")
                        own = driver.predict(point.load(), [], spec.vdd)
                        delay = error_pct(own.t_ab, half, where)
                        slew = _same_circuit_pct(own.slew_b, abs(high - low), where)
                        found.append(PlaybackPoint(f"{cell} {pin} {point.name} {edge_name} ({point.label()})", name,
                                                   pin, edge_name, own.t_ab, half, own.slew_b, abs(high - low),
                                                   delay, slew, max(delay, slew, key=abs)))
    return found

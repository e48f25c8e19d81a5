"""Ramp-and-resistor driver models, fitted to ngspice runs of the extracted cells and looked up for trees."""

import math
import os
import re
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
import tomli_w
from scipy.optimize import least_squares, minimize_scalar

import wurc
from wurc import kit, lumped, response, spice
from wurc.accuracy import MISS_PCT, error_pct

GRIDS = Path(__file__).with_name("drivers.toml")
DECKS = Path(__file__).resolve().parent.parent / "decks"
TRAN_DECK = DECKS / "driver_tran.sp"
LINEAR_DECK = DECKS / "driver_linear.sp"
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

# linear playback deck
LINEAR_INPUT = 1e-9
LINEAR_STEPS = 50
LINEAR_TAIL = 1.5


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


# ---------------------------------------------------------------- fitting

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
    rd: float
    level: float
    residual: float
    t_ab: float
    slew_q: float
    t_ab_fit: float
    slew_fit: float


def fit_edge(edge: Edge, load, rising, vdd, where, c_out=0.0):
    """t0, tr and rd of the ramp and resistor that best match the measured window, T_AB and slew.

    B's DC high level is held at the run's own, so rd shapes the edge alone. One resistor cannot follow both the
    saturated part of the edge and the tail, where a leak puts the 80% point, so the run's T_AB and slew are
    fitted beside the window.
    """
    span = edge.times[-1] - edge.times[0]
    high = edge.final if rising else edge.initial

    def driver_of(x):
        rd = x[2] * 1e3
        return response.RampDriver(x[0] * PICO, x[1] * PICO, rd, rising, vdd, high * (1 + rd * load.g), c_out)

    def residual(x):
        driver = driver_of(x)
        window = (response.at_b(driver, load, edge.times)[0] - edge.values) / vdd
        own = response.predict(driver, load, [], vdd)
        misses = [error_pct(own.t_ab, edge.t_ab, where), error_pct(own.slew_b, edge.slew, where)]
        return np.concatenate((window, FIGURE_WEIGHT / 100 * np.array(misses)))

    # a few starts, because a light load leaves rd loosely tied
    starts = [(edge.times[0], 0.5 * span, 3e3), (0.5 * edge.times[0], 0.2 * span, 1e3),
              (0.5 * edge.times[0], span, 1e4)]
    best = None
    for t0, tr, rd in starts:
        found = least_squares(residual, [t0 / PICO, tr / PICO, rd / 1e3], x_scale="jac",
                              bounds=([-1e4, 1e-2, 1e-3], [1e4, 2e4, 1e3]))
        if found.status <= 0:
            raise DriverError(f"{where}: least squares stopped: {found.message}")
        if best is None or found.cost < best.cost:
            best = found
    rms = float(np.sqrt(np.mean(np.square(best.fun[:edge.times.size])))) * vdd
    return driver_of(best.x), rms


def light_loads(loads):
    """The lighter half of the load axis, two loads at least."""
    if len(loads) < 2:
        raise DriverError(f"the load axis needs two values or more to fit the output capacitance, not {len(loads)}")
    return loads[:max(2, (len(loads) + 1) // 2)]


def output_capacitance(runs, loads, where):
    """The driver's own capacitance at B, from the fits without it to the no-leak runs at the lighter loads.

    Into a capacitor alone the waveform fixes only rd (C + c_out), so each edge's c_out is the value that makes
    rd flattest across those loads. An edge that follows its own gate at light loads shows too large a value,
    so both edges take the smaller one.
    """
    found = {}
    for edge_name, _ in EDGES:
        rows = {}
        for run in runs:
            if run.edge == edge_name and run.kind == "grid" and run.g == 0 and run.c_near <= loads[-1]:
                rows.setdefault(run.slew, []).append((run.c_near, run.rd * run.c_near))
        if not rows or min(len(row) for row in rows.values()) < 2:
            raise DriverError(f"{where}: no two no-leak loads per slew to fit the {edge_name} output capacitance")

        def spread(c_out):
            total = 0.0
            for row in rows.values():
                c, tau = np.array(row).T
                log_rd = np.log(tau / (c + c_out * FEMTO))
                total += float(np.sum(np.square(log_rd - log_rd.mean())))
            return total

        best = minimize_scalar(spread, bounds=(0.0, loads[-1] / FEMTO), method="bounded")
        if not best.success:
            raise DriverError(f"{where}: {edge_name} output capacitance: {best.message}")
        found[edge_name] = float(best.x) * FEMTO
    return min(found.values()), found


def fit(cell, corner, includes, root=Path("build"), grids=GRIDS, workers=None) -> Path:
    """Fit the cell's arc at a corner and write its tables into build/drivers/CORNER.toml."""
    spec = kit.corner(corner)
    root = Path(root)
    points = fit_points(cell, grids)
    slews, loads, leaks, _ = fit_grid(cell, grids)
    batch = f"drivers_fit_{cell}_{spec.name}"
    data = _run_transistor(cell, points, includes, batch, root, workers)

    edges = {}
    for point in points:
        for edge_name, rising in EDGES:
            where = f"{spice.runs_folder(root) / batch} job {point.name} ({point.label()}), Q {edge_name}"
            edges[point.name, edge_name] = where, measure(data[point.name], point, rising, spec.vdd, where)

    def fit_runs(chosen, c_out):
        runs = []
        for point in chosen:
            for edge_name, rising in EDGES:
                where, edge = edges[point.name, edge_name]
                driver, rms = fit_edge(edge, point.load(), rising, spec.vdd, where, c_out)
                own = response.predict(driver, point.load(), [], spec.vdd)
                level = (edge.final if rising else edge.initial) / spec.vdd
                runs.append(FitRun(point.name, point.kind, edge_name, point.slew, point.c_near, point.r,
                                   point.c_far, point.g, driver.t0, driver.tr, driver.rd, level, rms,
                                   edge.t_ab, edge.slew, own.t_ab, own.slew_b))
        return runs

    # output capacitance first, then every run with it
    light = light_loads(loads)
    chosen = [point for point in points if point.kind == "grid" and point.g == 0 and point.c_near <= light[-1]]
    c_out, apparent = output_capacitance(fit_runs(chosen, 0.0), light, f"{spice.runs_folder(root) / batch}")
    runs = fit_runs(points, c_out)

    cell_table = {"arc": "CLK rising to Q", "batch": batch, "slew": slews.tolist(), "c": loads.tolist(),
                  "g": leaks.tolist()}
    for edge_name, _ in EDGES:
        by_job = {run.job: run for run in runs if run.edge == edge_name and run.kind == "grid"}
        arrays = {"c_out": c_out, "c_out_apparent": apparent[edge_name]}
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
PARAMETERS = ("t0", "tr", "rd", "level")


@dataclass
class Arc:
    axes: tuple
    values: dict
    c_out: float = 0.0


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

    def params(self, cell, rising, slew, c, g) -> response.RampDriver:
        where = f"{cell} {'rise' if rising else 'fall'} at {self.corner}"
        arc = self.arc(cell, rising)
        values = interpolate(arc, (slew, c, g), where)
        rd = float(values["rd"])
        v_high = float(values["level"]) * self.vdd * (1 + rd * g)
        return response.RampDriver(float(values["t0"]), float(values["tr"]), rd, rising, self.vdd, v_high, arc.c_out)


def read_models(path) -> DriverModels:
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: no driver models; run the fit first")
    try:
        document = tomllib.loads(path.read_text())
        arcs, runs = {}, {}
        for cell, table in document["cells"].items():
            axes = tuple(np.array(table[name], dtype=float) for name in AXES)
            for edge_name, _ in EDGES:
                values = {key: np.array(table[edge_name][key], dtype=float) for key in PARAMETERS}
                shape = tuple(len(axis) for axis in axes)
                if any(array.shape != shape for array in values.values()):
                    raise ValueError(f"{cell} {edge_name}: tables are not {shape}")
                c_out = float(table[edge_name]["c_out"])
                if not c_out >= 0:
                    raise ValueError(f"{cell} {edge_name}: c_out = {c_out}")
                arcs[(cell, edge_name)] = Arc(axes, values, c_out)
            runs[cell] = table.get("runs", [])
        return DriverModels(document["corner"], float(document["vdd"]), arcs, runs)
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"{path}: not a driver model file ({error})") from None


# ---------------------------------------------------------------- effective capacitance

def charge_capacitance(driver, load, vdd):
    """Charge into the load's capacitors by B's 50% point over B's change by then; the driver's own is left out.

    The charge is what c_near and c_far hold by then beyond what they held when the ramp started.
    """
    t50 = response.predict(driver, load, [], vdd).t_ab
    if not math.isfinite(t50):
        raise DriverError(f"B never crosses {0.5 * vdd:.4g} V with {driver} into {load}")
    v_b, v_far = response.load_nodes(driver, load, [driver.t0, t50])
    change = v_b[1] - v_b[0]
    return float((load.c_near * change + load.c_far * (v_far[1] - v_far[0])) / change)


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


def holdout_errors(models, cell, corner, includes, root=Path("build"), grids=GRIDS, workers=None):
    """The model's T_AB and slew at Q against transistor runs at the hold-out points."""
    spec = kit.corner(corner)
    root = Path(root)
    points = holdout_points(cell, grids)
    batch = f"drivers_holdout_{cell}_{spec.name}"
    data = _run_transistor(cell, points, includes, batch, root, workers)
    drivers = _looked_up(models, cell, points, spec.vdd)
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


def linear_job(name, driver, load):
    """Deck parameters of decks/driver_linear.sp for a ramp driver into a lumped load."""
    v0, v1 = driver.source_levels()
    return spice.Job(name, {
        "vdd": driver.vdd, "v0": v0, "v1": v1, "t_in": LINEAR_INPUT + max(0.0, -driver.t0),
        "t0": driver.t0, "tr": driver.tr, "rd": driver.rd, "c_out": driver.c_out,
        "c_near": load.c_near, "r_leak": 1 / load.g if load.g > 0 else NO_LEAK,
        "r_pi": load.r if load.r > 0 else NO_PI, "c_far": load.c_far, "r_far": NO_LEAK,
    })


def linear_analysis(cases):
    """One transient long and fine enough for every (driver, load) case of a batch.

    The step resolves the ramp and the slowest pole, and ngspice's own step control follows faster ones.
    """
    stop = max(LINEAR_INPUT + max(0.0, -driver.t0) + driver.t0
               + LINEAR_TAIL * (response.time_grid(driver, load)[-1] - driver.t0) for driver, load in cases)
    step = min(_linear_step(driver, load) for driver, load in cases)
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def _linear_step(driver, load):
    slowest = max(response.time_constants(driver.rd, load, driver.c_out), default=driver.tr)
    return min(driver.tr, slowest) / LINEAR_STEPS


def run_linear(jobs, analysis, batch, root, workers=None, vectors=("v(b)", "v(f)")):
    try:
        return spice.run(LINEAR_DECK.read_text(), jobs, includes=[], analysis=analysis, vectors=list(vectors),
                         batch=batch, root=root, workers=workers)
    except spice.SpiceError as error:
        raise DriverError(str(error)) from error


def playback_errors(models, cell, corner, root=Path("build"), grids=GRIDS, workers=None):
    """response.predict against ngspice on the same ramp, resistor and load at the hold-out points."""
    spec = kit.corner(corner)
    root = Path(root)
    points = holdout_points(cell, grids)
    drivers = _looked_up(models, cell, points, spec.vdd)
    cases = {f"{point.name}_{edge_name}": (drivers[point.name, edge_name][0], point)
             for point in points for edge_name, _ in EDGES}
    jobs = [linear_job(name, driver, point.load()) for name, (driver, point) in cases.items()]

    # jobs of like time scales share a batch, so that no run is stepped far finer than it needs
    groups = {}
    for job in jobs:
        driver, point = cases[job.name]
        groups.setdefault(math.floor(math.log2(_linear_step(driver, point.load()))), []).append(job)
    data, batches = {}, {}
    for index, group in enumerate(sorted(groups)):
        batch = f"drivers_playback_{cell}_{spec.name}_{index}"
        analysis = linear_analysis([(cases[job.name][0], cases[job.name][1].load()) for job in groups[group]])
        data.update(run_linear(groups[group], analysis, batch, root, workers, vectors=("v(b)",)))
        batches.update({job.name: batch for job in groups[group]})

    found = []
    for job in jobs:
        driver, point = cases[job.name]
        where = f"{spice.runs_folder(root) / batches[job.name]} job {job.name} ({point.label()})"
        t, v_b = data[job.name][:, 0] - job.params["t_in"], data[job.name][:, 1]
        low, half, high = (response.crossing(t, v_b, share * spec.vdd, driver.rising)
                           for share in response.THRESHOLDS)
        if not math.isfinite(half):
            raise DriverError(f"{where}: B never crosses {0.5 * spec.vdd:.4f} V")
        figures = response.predict(driver, point.load(), [], spec.vdd)
        delay = error_pct(figures.t_ab, half, where)
        slew = _same_circuit_pct(figures.slew_b, abs(high - low), where)
        edge_name = "rise" if driver.rising else "fall"
        found.append(PlaybackPoint(f"{cell} {point.name} {edge_name} ({point.label()})", edge_name,
                                   figures.t_ab, half, figures.slew_b, abs(high - low), delay, slew,
                                   max(delay, slew, key=abs)))
    return found

"""Liberty of the cells' delay arcs, from ngspice runs of their extracted netlists.

Each arc edge is run at the kit's own slews and loads, then at the centre of every cell of that grid; a centre that
the table's bilinear interpolation misses by more than half the sign-off bound splits its intervals, and the new
points are run in turn. An arc whose tables still miss after the last round is left out of the file and reported.
"""

import itertools
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import wurc
from wurc import kit, response, spice
from wurc.characterise import kit_pins, output_capacitance, pin_capacitances

CELLS = Path(__file__).with_name("cells.toml")
DECK = Path(__file__).resolve().parent / "decks" / "cell_arc.sp"
EDGES = ("rise", "fall")

# a midpoint that the table misses by more than this share of its value, or this time where that is larger, is
# added to the index: half of the 5% or 2 ps that sign-off allows
MIDPOINT_SHARE = 0.025
MIDPOINT_FLOOR = 1e-12
ROUNDS = 2

# stimulus timing: the output settles for a base time and SETTLE_TAUS time constants of the drive that set it up
# before the measured edge, and for the ramp, the base time and END_TAUS of its own drive after it; a probe at the
# largest load measures each drive first. The output must be flat before its edge and near its rail by the end.
START = 0.2e-9
SETTLE_BASE = 0.6e-9
SIDE_PHASE = 0.3e-9
PROBE_PER_FARAD = 60e-9 / 1e-12
SETTLE_TAUS = 8.0
END_TAUS = 4.0
LN4 = math.log(4.0)
SIDE_RAMP = 50e-12
FLAT_SHARE = 0.001
RAIL_SHARE = 0.01
FLAT_SPAN = 0.2
END_SHARE = 0.02
SLEW_SHARE = 0.6
CHANGES = 3
STOP_GRID = 0.1e-9

# the largest time step: a share of the faster of the input ramp and the output's expected swing, never under
# STEP_FLOOR, where a 25 ps output edge reads true; a ramp under four floors keeps a quarter of itself, because a
# 5 ps step on a 17 ps ramp moved transitions by 0.7%
STEP_FLOOR = 5e-12
STEP_SHARE = 1 / 80

# three-state outputs: an enable run holds the output at the other rail through a conductance of PULL_ON until its
# ramp starts, as signoff starts it, and a disable run ties it to the other rail through PULL_RESISTANCE. A disable
# delay ends where the output has moved RELEASE_SHARE of VDD from the level it was driven to, which the pull takes
# about a tenth of its time constant with the load to do; the run goes on for RELEASE_TAUS of that time constant
# past the ramp.
PULL_ON = 1e-3
PULL_RESISTANCE = 100e3
RELEASE_SHARE = 0.1
RELEASE_TAUS = 0.25

POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class LibertyError(RuntimeError):
    """A failed run or measurement; the message names the run folder."""


# ---------------------------------------------------------------- cells and arcs

@dataclass(frozen=True)
class ArcSpec:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    stimulus: str
    data: str = ""
    hold: tuple = ()
    sides: tuple = ()
    fall_sides: tuple = ()
    inverted: bool = False

    def edges(self):
        """The output edges of the arc: a clear only falls and a preset only rises. A three-state arc's edge is
        that of its output's rail, the one it goes to when enabled and the one it leaves when disabled."""
        return {"clear": ("fall",), "preset": ("rise",)}.get(self.timing_type, EDGES)

    def kind(self):
        """What tells apart the enable and disable arcs of one pin pair in names and labels."""
        return f"_{self.stimulus}" if self.stimulus in THREE_STATE_STIMULI else ""

    def figures(self):
        """A disabled output makes no edge of its own, so only the delay of a disable arc is measured."""
        return ("delay",) if self.stimulus == "disable" else FIGURES

    def name(self, edge):
        return f"{self.related}-{self.output}{self.kind()}/{edge}"


@dataclass(frozen=True)
class CellSpec:
    name: str
    table: dict
    arcs: tuple


ARC_KEYS = {"related", "output", "timing_type", "timing_sense", "stimulus", "data", "hold", "sides", "fall_sides",
            "inverted"}
THREE_STATE_STIMULI = ("enable", "disable")
OPERATING_POINT_STIMULI = ("combinational",) + THREE_STATE_STIMULI
STIMULI = ("flop", "reset", "latch_gate", "follow") + OPERATING_POINT_STIMULI


def read_cells(path=CELLS):
    """Every cell of the written Liberty, checked."""
    try:
        document = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    cells = {}
    for name, table in document.items():
        arcs = []
        for index, entry in enumerate(table.get("arcs", [])):
            where = f"{path}: [{name}] arc {index}"
            if not isinstance(entry, dict) or not set(entry) <= ARC_KEYS:
                raise LibertyError(f"{where}: unknown keys {sorted(set(entry) - ARC_KEYS)}")
            if entry.get("stimulus") not in STIMULI:
                raise LibertyError(f"{where}: stimulus must be one of {', '.join(STIMULI)}")
            arcs.append(ArcSpec(**{**entry, "hold": tuple(sorted(entry.get("hold", {}).items())),
                                   "sides": tuple(entry.get("sides", ())),
                                   "fall_sides": tuple(entry.get("fall_sides", ()))}))
        if not arcs:
            raise LibertyError(f"{path}: [{name}] has no arcs")
        for arc in arcs:
            if arc.stimulus in THREE_STATE_STIMULI and arc.output not in table.get("three_state", {}):
                raise LibertyError(f"{path}: [{name}] has an {arc.stimulus} arc to {arc.output}, which has no "
                                   "three_state entry")
        cells[name] = CellSpec(name, table, tuple(arcs))
    return cells


# ---------------------------------------------------------------- stimuli

@dataclass
class Stimulus:
    """Each input's initial level and changes (time, level, ramp), the pull on each three-state output
    (conductance, the time it lets go or inf, the rail it pulls to) and the measured edge."""
    initial: dict
    changes: dict = field(default_factory=dict)
    pulls: dict = field(default_factory=dict)
    related: str = ""
    input_rising: bool = True
    t_edge: float = 0.0
    stop: float = 0.0
    settle: float = 0.0

    def change(self, pin, time, level, ramp=SIDE_RAMP):
        self.changes.setdefault(pin, []).append((time, level, ramp))


def stimulus(arc, edge, inputs, sides, ramp, before, after):
    """The inputs' waveforms that give the arc's output edge from the side state given (input -> level).

    The output is set to its starting rail first and has `before` to settle; the other inputs move in the first
    SETTLE_BASE and SIDE_PHASE of that time, so only the output's own settling makes a run long. A cell without
    storage starts from the operating point of its inputs' first levels instead. The run ends `after` past the
    measured ramp. Every input but the measured edge moves on a SIDE_RAMP.
    """
    output_rises = edge == "rise"
    target = int(output_rises != arc.inverted)
    levels = {pin: 0 for pin in inputs}
    levels.update(dict(arc.hold))
    found = Stimulus(levels, settle=before)
    pulse_end = START + SETTLE_BASE
    side_end = pulse_end + SIDE_PHASE

    if arc.stimulus == "combinational":
        levels[arc.related] = 1 - target
        last, found.input_rising = None, bool(target)
    elif arc.stimulus in THREE_STATE_STIMULI:
        enabling = arc.stimulus == "enable"
        levels[arc.data] = target if enabling else 1 - target
        levels[arc.related] = int(enabling)
        last, found.input_rising = None, not enabling
    elif arc.stimulus in ("flop", "latch_gate"):
        levels[arc.data] = 1 - target
        levels.update(sides)
        found.change(arc.related, START, 1)
        found.change(arc.related, pulse_end, 0)
        found.change(arc.data, side_end, target)
        last, found.input_rising = side_end, True
    elif arc.stimulus == "reset":
        levels.update({arc.data: 1, "CLK": 0, arc.related: 1})
        found.change("CLK", START, 1)
        if sides.get("CLK", 1) == 0:
            found.change("CLK", pulse_end, 0)
        if sides.get(arc.data, 1) == 0:
            found.change(arc.data, side_end, 0)
        last, found.input_rising = side_end, False
    else:
        found.input_rising = output_rises
        if output_rises:
            last = None
        else:
            found.change(arc.related, START, 1)
            for pin, level in sides.items():
                found.change(pin, pulse_end, level)
            last = pulse_end

    # the window where the output must be flat opens a SIDE_PHASE after the last side change; an output that starts
    # at its operating point has nothing to settle, and where no input moves before the edge it comes at START
    if arc.stimulus in OPERATING_POINT_STIMULI:
        found.t_edge = START
    elif last is None:
        found.t_edge = pulse_end
    else:
        found.t_edge = max(START + before, last + SIDE_PHASE + FLAT_SPAN * before)
    found.change(arc.related, found.t_edge, int(found.input_rising), ramp)

    # an enabled output starts at the other rail and floats from the start of the ramp; a disabled one is driven
    # to its rail against the pull that moves it once let go
    if arc.stimulus == "enable":
        found.pulls[arc.output] = (PULL_ON, found.t_edge, 1 - target)
    elif arc.stimulus == "disable":
        found.pulls[arc.output] = (1 / PULL_RESISTANCE, math.inf, target)

    # whole tenths of a nanosecond, because ngspice stopped with "timestep too small" at an end of 25.7375 ns
    found.related = arc.related
    found.stop = math.ceil(round((found.t_edge + ramp + after) / STOP_GRID, 6)) * STOP_GRID
    return found


def side_states(arc, edge):
    """Every combination of the side inputs that the edge allows, as (input -> level) dicts."""
    pins = arc.sides + (arc.fall_sides if edge == "fall" else ())
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


# ---------------------------------------------------------------- decks

def node(pin):
    return pin.lower()


def cell_template(cell, pulled=()):
    """The arc deck of a cell: every input a pwl of CHANGES changes with its own parameters, every output loaded,
    and each pulled output drawn to a rail by a conductance that a pwl of its own sets."""
    directions = kit.cell_directions(cell)
    ports = kit.cell_ports(cell)
    inputs = [port for port in ports if directions.get(port) == "input"]
    outputs = [port for port in ports if directions.get(port) == "output"]
    sources = []
    for pin in inputs:
        name = node(pin)
        points = [f"0 {{{name}_v0 * vdd}}"]
        for k in range(1, CHANGES + 1):
            points.append(f"{{{name}_t{k}}} {{{name}_v{k - 1} * vdd}}")
            points.append(f"{{{name}_t{k} + {name}_r{k}}} {{{name}_v{k} * vdd}}")
        sources.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    loads = [f"cload_{node(pin)} {node(pin)} 0 {{load_{node(pin)}}}" for pin in outputs]
    for pin in pulled:
        name = f"pull_{node(pin)}"
        loads.append(f"v{name} {name} 0 pwl(0 {{{name}_g}} {{{name}_t - {name}_r}} {{{name}_g}} {{{name}_t}} 0)")
        loads.append(f"b{name} {node(pin)} 0 i=v({name})*(v({node(pin)})-{{{name}_level * vdd}})")
    text = DECK.read_text().replace("@SOURCES@", "\n".join(sources))
    text = text.replace("@PORTS@", " ".join(POWER.get(port, node(port)) for port in ports))
    text = text.replace("@CELL@", cell)
    head, _, tail = text.rpartition("cload @OUTPUT@ 0 {load}")
    return head + "\n".join(loads) + tail, inputs, outputs


def job_params(stimulus_, inputs, outputs, output, load, vdd, pulled=()):
    """Deck parameters of one run; unused changes sit past the end at the level before them, and so does the
    release of a pull that holds on, while an output with no pull in this run has a conductance of zero."""
    params = {"vdd": vdd, "t_edge": stimulus_.t_edge}
    for pin in inputs:
        name = node(pin)
        level = stimulus_.initial[pin]
        params[f"{name}_v0"] = float(level)
        changes = sorted(stimulus_.changes.get(pin, []))
        if len(changes) > CHANGES:
            raise ValueError(f"{pin}: {len(changes)} changes, the deck holds {CHANGES}")
        for k in range(1, CHANGES + 1):
            if k <= len(changes):
                time, level, ramp = changes[k - 1]
            else:
                time, ramp = stimulus_.stop + k * 1e-9, SIDE_RAMP
            params[f"{name}_t{k}"], params[f"{name}_r{k}"], params[f"{name}_v{k}"] = time, ramp, float(level)
    for pin in outputs:
        params[f"load_{node(pin)}"] = load if pin == output else 1e-18
    for pin in pulled:
        conductance, until, level = stimulus_.pulls.get(pin, (0.0, math.inf, 0))
        name = f"pull_{node(pin)}"
        params[f"{name}_g"], params[f"{name}_r"], params[f"{name}_level"] = conductance, SIDE_RAMP, float(level)
        params[f"{name}_t"] = until if math.isfinite(until) else stimulus_.stop + 1e-9
    return params


# ---------------------------------------------------------------- measurement

@dataclass(frozen=True)
class Point:
    """One measured edge: the delay from the input's 50% crossing to the output's, and the output's 20%-80% slew."""
    delay: float
    transition: float


def measure(data, stimulus_, output_rising, vdd, where):
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise LibertyError(f"{where}: expected time, the input and the output, got an array of shape {data.shape}")
    t, v_in, v_out = data.T
    before = v_out[(t >= stimulus_.t_edge - FLAT_SPAN * stimulus_.settle) & (t <= stimulus_.t_edge)]
    start_rail = 0.0 if output_rising else vdd
    if before.size < 2:
        raise LibertyError(f"{where}: the run holds no samples before the edge")
    if np.max(np.abs(before - start_rail)) > RAIL_SHARE * vdd or np.ptp(before) > FLAT_SHARE * vdd:
        raise LibertyError(f"{where}: the output is not settled at {'0' if output_rising else 'vdd'} before its edge "
                           f"({before.min():.4f} V to {before.max():.4f} V)")
    end_rail = vdd if output_rising else 0.0
    if abs(v_out[-1] - end_rail) > END_SHARE * vdd:
        raise LibertyError(f"{where}: the output ends at {v_out[-1]:.4f} V, not at its rail")
    after = t >= stimulus_.t_edge
    t, v_in, v_out = t[after], v_in[after], v_out[after]
    t_in = response.crossing(t, v_in, 0.5 * vdd, stimulus_.input_rising)
    low, half, high = (response.crossing(t, v_out, share * vdd, output_rising) for share in response.THRESHOLDS)
    if not all(math.isfinite(value) for value in (t_in, low, half, high)):
        raise LibertyError(f"{where}: a threshold is never crossed after the edge")
    return Point(half - t_in, abs(high - low))


def measure_release(data, stimulus_, output_rising, vdd, where):
    """A disable edge: the delay from the input's 50% crossing until the output, let go, has moved RELEASE_SHARE
    of VDD from the level it was driven to against the pull."""
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 2:
        raise LibertyError(f"{where}: expected time, the input and the output, got an array of shape {data.shape}")
    t, v_in, v_out = data.T
    before = v_out[(t >= stimulus_.t_edge - FLAT_SPAN * stimulus_.settle) & (t <= stimulus_.t_edge)]
    if before.size < 2:
        raise LibertyError(f"{where}: the run holds no samples before the edge")
    driven = float(before[-1])
    rail = 0.0 if output_rising else vdd
    if abs(driven - rail) > RELEASE_SHARE * vdd or np.ptp(before) > FLAT_SHARE * vdd:
        raise LibertyError(f"{where}: the output is not held near {'0' if output_rising else 'vdd'} before its edge "
                           f"({before.min():.4f} V to {before.max():.4f} V)")
    after = t >= stimulus_.t_edge
    t, v_in, v_out = t[after], v_in[after], v_out[after]
    t_in = response.crossing(t, v_in, 0.5 * vdd, stimulus_.input_rising)
    t_out = response.crossing(t, v_out, driven + (RELEASE_SHARE if output_rising else -RELEASE_SHARE) * vdd,
                              output_rising)
    if not (math.isfinite(t_in) and math.isfinite(t_out)):
        raise LibertyError(f"{where}: the output never moves {RELEASE_SHARE:.0%} of vdd from {driven:.4f} V")
    return Point(t_out - t_in, math.nan)


# ---------------------------------------------------------------- tables

def interpolate(slews, loads, table, slew, load):
    """Bilinear in the index values, as OpenSTA reads a table."""
    i = min(max(int(np.searchsorted(slews, slew, side="right")) - 1, 0), len(slews) - 2)
    j = min(max(int(np.searchsorted(loads, load, side="right")) - 1, 0), len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j] + (1 - x) * y * table[i][j + 1]
            + x * y * table[i + 1][j + 1])


def midpoint_error(predicted, measured):
    """The miss of a table at a midpoint, as a share of the half bound: above 1 is a miss."""
    return abs(predicted - measured) / max(MIDPOINT_SHARE * abs(measured), MIDPOINT_FLOOR)


@dataclass
class EdgeTables:
    """The delay and transition tables of one arc edge over its index, each entry the slowest of its side states,
    how many grid points each side state is the slowest at (figure -> {state: count}, where an arc without side
    inputs has the one empty state), its worst midpoint miss (percent of the value, or of 40 ps where that is
    smaller) and whether every midpoint met the half bound."""
    slews: list
    loads: list
    points: dict
    sides: dict
    worst: float = 0.0
    worst_at: str = ""
    passed: bool = True

    def table(self, key):
        return [[getattr(self.points[slew, load], key) for load in self.loads] for slew in self.slews]


# ---------------------------------------------------------------- runs

@dataclass(frozen=True)
class Request:
    """One run: the arc edge, its side state and grid point, and the drive resistances of the edge and of the edge
    before it, which set the run's length and step; zero is a drive not measured yet."""
    arc: ArcSpec
    edge: str
    sides: tuple
    slew: float
    load: float
    drive: float = 0.0
    prior_drive: float = 0.0

    def label(self, cell):
        side = "".join(f"_{node(pin)}{level}" for pin, level in self.sides)
        drive = f"_r{self.drive:.4g}" if self.drive else ""
        return (f"{self.arc.related}_{self.arc.output}{self.arc.kind()}_{self.edge}{side}_s{self.slew / 1e-12:.4g}"
                f"_c{self.load / 1e-15:.4g}{drive}").replace(".", "p").replace("+", "")

    def ramp(self):
        return self.slew / SLEW_SHARE

    def settle(self):
        """The output's settling time before its edge and after the ramp; a disabled output only has to pass its
        threshold, which the pull takes it to in a fraction of its own time constant."""
        before = settle_time(self.prior_drive, self.load, SETTLE_TAUS)
        if self.arc.stimulus == "disable":
            return before, SETTLE_BASE + RELEASE_TAUS * PULL_RESISTANCE * self.load
        return before, settle_time(self.drive, self.load, END_TAUS)

    def step(self):
        """The run's largest time step; the expected swing is a ramp with the exponential edge's 20%-80% time."""
        swing = LN4 * self.drive * self.load / SLEW_SHARE
        return max_step(self.ramp(), swing)


def settle_time(resistance, load, taus):
    """A base time and some time constants of a measured drive, or the probe's rule before it is known."""
    if resistance:
        return SETTLE_BASE + taus * resistance * load
    return SETTLE_BASE + PROBE_PER_FARAD * load


def max_step(ramp, swing):
    """The largest time step for an input ramp and an output swing, each from 0% to 100%."""
    return max(min(STEP_FLOOR, ramp / 4), STEP_SHARE * min(ramp, swing))


class Runner:
    """Runs the requests of one cell in batches and keeps every measured point."""

    def __init__(self, cell, corner, includes, root, workers, pulled=()):
        self.cell, self.corner, self.includes, self.root, self.workers = cell, corner, includes, root, workers
        self.pulled = tuple(pulled)
        self.template, self.inputs, self.outputs = cell_template(cell, self.pulled)
        self.found = {}
        self.batches = 0

    def run(self, requests):
        """Measure every request not measured yet, in one batch, so that each worker loads the models once."""
        wanted = [request for request in dict.fromkeys(requests) if request not in self.found]
        if not wanted:
            return
        self.batches += 1
        batch = f"liberty_{self.corner.name}_{self.cell}_{self.batches}"
        jobs, made = [], {}
        for request in wanted:
            found = stimulus(request.arc, request.edge, self.inputs, dict(request.sides), request.ramp(),
                             *request.settle())
            name = request.label(self.cell)
            made[name] = (request, found)
            step = request.step()
            jobs.append(spice.Job(name, job_params(found, self.inputs, self.outputs, request.arc.output,
                                                   request.load, self.corner.vdd, self.pulled),
                                  f"tran {step:.4e} {found.stop:.6e} 0 {step:.4e}"))
        pins = self.inputs + self.outputs
        try:
            data = spice.run(self.template, jobs, includes=self.includes, analysis=jobs[0].analysis,
                             vectors=[f"v({node(pin)})" for pin in pins], batch=batch, root=self.root,
                             workers=self.workers)
        except spice.SpiceError as error:
            raise LibertyError(str(error)) from error
        for job in jobs:
            request, found = made[job.name]
            where = f"{spice.runs_folder(self.root) / batch} job {job.name}"
            rows = data[job.name]
            columns = [0, 1 + pins.index(request.arc.related), 1 + pins.index(request.arc.output)]
            measured = measure_release if request.arc.stimulus == "disable" else measure
            self.found[request] = measured(rows[:, columns], found, request.edge == "rise", self.corner.vdd, where)


# ---------------------------------------------------------------- index refinement

def drive_resistance(point, load):
    """An exponential edge takes ln 4 time constants from 20% to 80%."""
    return point.transition / LN4 / load


def midpoints(values):
    return [0.5 * (low + high) for low, high in zip(values[:-1], values[1:])]


def splits(slews, loads, tables, centres):
    """The slew and load intervals whose centre misses a table by more than the half bound, and the worst miss.

    tables holds each figure's table over (slews, loads); centres maps (i, j) to the measured figures at the centre
    of cell (i, j), each a dict of figure -> value. The worst is (share of the half bound, figure, i, j).
    """
    slew_splits, load_splits, worst = set(), set(), (0.0, "", -1, -1)
    for (i, j), measured in sorted(centres.items()):
        slew, load = midpoints(slews[i:i + 2])[0], midpoints(loads[j:j + 2])[0]
        for key, value in measured.items():
            error = midpoint_error(interpolate(slews, loads, tables[key], slew, load), value)
            if error > worst[0]:
                worst = (error, key, i, j)
            if error > 1.0:
                slew_splits.add(i)
                load_splits.add(j)
    return slew_splits, load_splits, worst


def refined(values, chosen):
    """The index with the midpoint of every chosen interval added."""
    added = [0.5 * (values[k] + values[k + 1]) for k in sorted(chosen)]
    return sorted(values + added)


FIGURES = ("delay", "transition")


@dataclass
class EdgeState:
    """One arc edge while it is characterised: its index, every side state it allows (each a sorted tuple of
    (input, level)), and the drives that time its runs."""
    arc: ArcSpec
    edge: str
    slews: list
    loads: list
    sides: list = field(default_factory=list)
    drive: float = 0.0
    prior_drive: float = 0.0
    checked: set = field(default_factory=set)
    worst: tuple = (0.0, "", -1, -1)
    done: bool = False

    def requests(self, slew, load):
        """The runs of one point, a side state each."""
        return [Request(self.arc, self.edge, sides, slew, load, self.drive, self.prior_drive) for sides in self.sides]

    def grid(self):
        return [request for slew in self.slews for load in self.loads for request in self.requests(slew, load)]

    def centres(self):
        """The centres of the cells not checked yet, by (i, j), as (slew, load)."""
        found = {}
        for i, j in itertools.product(range(len(self.slews) - 1), range(len(self.loads) - 1)):
            cell = (self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1])
            if cell not in self.checked:
                found[i, j] = (0.5 * (cell[0] + cell[1]), 0.5 * (cell[2] + cell[3]))
        return found

    def point(self, found, slew, load):
        """The slowest of the side states at one point, each figure on its own: the largest delay and the largest
        transition, which may come from different states."""
        return slowest([found[request] for request in self.requests(slew, load)])

    def slowest_states(self, found):
        """For each figure, how many grid points each side state is the slowest at, as figure -> {state: count};
        the first state in order wins a tie."""
        counts = {}
        for key in self.arc.figures():
            for slew in self.slews:
                for load in self.loads:
                    requests = self.requests(slew, load)
                    values = [getattr(found[request], key) for request in requests]
                    if all(math.isnan(value) for value in values):
                        continue
                    chosen = requests[int(np.nanargmax(values))].sides
                    counts.setdefault(key, {}).setdefault(chosen, 0)
                    counts[key][chosen] += 1
        return counts


def slowest(points):
    """A Point of the largest delay and the largest transition among points; a figure that every point lacks (a
    released output's transition) stays nan, and one that some lack fails."""
    figures = []
    for key in ("delay", "transition"):
        values = [getattr(point, key) for point in points]
        missing = [math.isnan(value) for value in values]
        if any(missing) and not all(missing):
            raise LibertyError(f"{key}: measured at some side states and not at others")
        figures.append(math.nan if all(missing) else max(values))
    return Point(*figures)


def characterise_cell(cell_spec, corner, includes, root=Path("build"), workers=None):
    """Every arc edge of a cell, with its index refined; returns the EdgeTables of each (arc, edge)."""
    corner = kit.corner(corner)
    runner = Runner(cell_spec.name, corner, includes, Path(root), workers, cell_spec.table.get("three_state", {}))
    states = []
    for arc in cell_spec.arcs:
        slews, loads = kit.liberty_index(cell_spec.name, arc.output, arc.related, corner)
        for edge in arc.edges():
            states.append(EdgeState(arc, edge, list(slews), list(loads)))

    # every side state of an edge runs at every point, and each table takes the slowest of them point by point,
    # since a side state that is slowest at one point need not be at another (dfrbp_1's clear transition is
    # slowest with CLK low at small loads and with CLK high at large ones).
    # The drive of each output edge is the time constant of its transition into the largest load, over that load.
    # The output's last stage drives every arc of an output alike, so one probe an output edge serves them all, at
    # any side state; a disabled output is moved by the pull alone and is no probe.
    drive_probes = {}
    for state in states:
        options = side_states(state.arc, state.edge)
        state.sides = [tuple(sorted(option.items())) for option in options]
        if state.arc.stimulus != "disable":
            drive_probes.setdefault((state.arc.output, state.edge), Request(
                state.arc, state.edge, state.sides[0], state.slews[0], state.loads[-1]))
    runner.run(list(drive_probes.values()))
    drives = {key: drive_resistance(runner.found[request], request.load) for key, request in drive_probes.items()}

    # the edge before the measured one drives the other way; an output measured in one direction only has the
    # probe's rule before its edge
    for state in states:
        other = "fall" if state.edge == "rise" else "rise"
        state.drive = PULL_RESISTANCE if state.arc.stimulus == "disable" else drives[state.arc.output, state.edge]
        state.prior_drive = drives.get((state.arc.output, other), 0.0)

    # grids and the centres of their cells, refined where a centre misses
    for round_ in range(ROUNDS + 1):
        active = [state for state in states if not state.done]
        if not active:
            break
        centres = {id(state): state.centres() for state in active}
        runner.run([request for state in active
                    for request in state.grid() + [request for slew, load in centres[id(state)].values()
                                                   for request in state.requests(slew, load)]])
        for state in active:
            figures = state.arc.figures()
            points = {(slew, load): state.point(runner.found, slew, load) for slew in state.slews
                      for load in state.loads}
            tables = {key: [[getattr(points[slew, load], key) for load in state.loads] for slew in state.slews]
                      for key in figures}
            measured = {cell: {key: getattr(state.point(runner.found, slew, load), key) for key in figures}
                        for cell, (slew, load) in centres[id(state)].items()}
            slew_splits, load_splits, worst = splits(state.slews, state.loads, tables, measured)
            for (i, j) in measured:
                state.checked.add((state.slews[i], state.slews[i + 1], state.loads[j], state.loads[j + 1]))
            state.worst = max(state.worst, worst) if round_ else worst
            if not slew_splits and not load_splits:
                state.done = True
            elif round_ < ROUNDS:
                state.slews, state.loads = refined(state.slews, slew_splits), refined(state.loads, load_splits)
                state.worst = (0.0, "", -1, -1)
    found = {}
    for state in states:
        error, figure, i, j = state.worst
        where = (f"{figure} at slew {midpoints(state.slews[i:i + 2])[0] / 1e-12:.4g} ps, load "
                 f"{midpoints(state.loads[j:j + 2])[0] / 1e-15:.4g} fF" if figure else "")
        found[state.arc, state.edge] = EdgeTables(
            state.slews, state.loads, {(slew, load): state.point(runner.found, slew, load)
                                       for slew in state.slews for load in state.loads},
            state.slowest_states(runner.found), error * MIDPOINT_SHARE * 100, where, state.done)
    return found


# ---------------------------------------------------------------- the library

NS, PF = 1e-9, 1e-12

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))

TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("transition", "rise"): "rise_transition", ("transition", "fall"): "fall_transition"}


@dataclass
class CellResult:
    spec: CellSpec
    area: float
    capacitances: dict
    tables: dict
    left_out: dict


def _numbers(values, scale):
    return ", ".join(f"{value / scale:.7g}" for value in values)


def _group(lines, depth, head, body):
    pad = "    " * depth
    lines.append(f"{pad}{head} {{")
    body(lines, depth + 1)
    lines.append(f"{pad}}}")


def _table_lines(lines, depth, name, template, tables):
    pad = "    " * depth
    rows = [_numbers(row, NS) for row in tables.table(name_key(name))]
    lines.append(f'{pad}{name} ("{template}") {{')
    lines.append(f'{pad}    index_1 ("{_numbers(tables.slews, NS)}");')
    lines.append(f'{pad}    index_2 ("{_numbers(tables.loads, PF)}");')
    lines.append(f"{pad}    values ( \\")
    for k, row in enumerate(rows):
        lines.append(f'{pad}        "{row}"{", " + chr(92) if k < len(rows) - 1 else " );"}')
    lines.append(f"{pad}}}")


def name_key(table_name):
    return "delay" if table_name.startswith("cell_") else "transition"


def template_name(tables):
    return f"delay_{len(tables.slews)}x{len(tables.loads)}"


def write_liberty(path, corner, results):
    """The Liberty file of the characterised cells, written whole or not at all."""
    corner = kit.corner(corner)
    thresholds = kit.liberty_thresholds(corner)
    shapes = sorted({(len(tables.slews), len(tables.loads)) for result in results
                     for tables in result.tables.values()})
    lines = [f"/* {Path(path).name}: generated by wurc characterise (wurc {wurc.__version__}) from ngspice runs of",
             " * the Magic-extracted kit cells at this corner; edit wurc/cells.toml or wurc/liberty.py, not this file.",
             " * Only the kit's index values and thresholds come from its Liberty. */",
             f'library ("wurc_{corner.name}") {{',
             '    delay_model : "table_lookup";',
             '    time_unit : "1ns";',
             '    voltage_unit : "1V";',
             '    current_unit : "1mA";',
             '    pulling_resistance_unit : "1kohm";',
             '    capacitive_load_unit (1.0, "pf");']
    lines += [f"    {name} : {value:g};" for name, value in thresholds.items()]
    lines += ["    slew_derate_from_library : 1.0;",
              f"    nom_process : 1.0;",
              f"    nom_temperature : {corner.temp:g};",
              f"    nom_voltage : {corner.vdd:g};",
              f'    operating_conditions ("{corner.name}") {{',
              f"        process : 1.0;",
              f"        temperature : {corner.temp:g};",
              f"        voltage : {corner.vdd:g};",
              "    }",
              f'    default_operating_conditions : "{corner.name}";']
    for name, level in (("VPWR", corner.vdd), ("VGND", 0.0), ("VPB", corner.vdd), ("VNB", 0.0)):
        lines.append(f'    voltage_map ("{name}", {level:g});')
    for rows, columns in shapes:
        lines += [f'    lu_table_template ("delay_{rows}x{columns}") {{',
                  "        variable_1 : input_net_transition;",
                  "        variable_2 : total_output_net_capacitance;",
                  f'        index_1 ("{", ".join(str(k + 1) for k in range(rows))}");',
                  f'        index_2 ("{", ".join(str(k + 1) for k in range(columns))}");',
                  "    }"]
    for result in results:
        lines += cell_lines(result)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def cell_lines(result):
    spec = result.spec
    table = spec.table
    lines = [f'    cell ("{spec.name}") {{', f"        area : {result.area:.6g};"]
    if "clock_gate" in table:
        lines.append('        clock_gating_integrated_cell : "latch_posedge";')
    for name, kind, bias in PG_PINS:
        lines.append(f'        pg_pin ("{name}") {{')
        lines.append(f'            pg_type : "{kind}";')
        lines.append(f'            voltage_name : "{name}";')
        if bias:
            lines.append(f'            related_bias_pin : "{bias}";')
        else:
            lines.append('            physical_connection : "device_layer";')
        lines.append("        }")
    if "ff" in table:
        body = "".join(f' {key} : "{table["ff"][key]}";' for key in ("clocked_on", "next_state", "clear")
                       if key in table["ff"])
        lines.append(f'        ff ("IQ", "IQ_N") {{{body} }}')
    if "latch" in table:
        lines.append(f'        latch ("IQ", "IQ_N") {{ enable : "{table["latch"]["enable"]}"; '
                     f'data_in : "{table["latch"]["data_in"]}"; }}')
    if "clock_gate" in table:
        gate = table["clock_gate"]
        lines.append(f'        statetable ("{gate["clock"]} {gate["enable"]}", "M0") {{ '
                     'table : "L L : - : L, L H : - : H, H - : - : N"; }')
        lines.append('        pin ("M0") { direction : "internal"; internal_node : "M0"; }')
    directions = kit.cell_directions(spec.name)
    clocks = set(table.get("clock", []))
    gate = table.get("clock_gate", {})
    for pin in kit.cell_ports(spec.name):
        if pin in POWER:
            continue
        lines.append(f'        pin ("{pin}") {{')
        lines.append(f'            direction : "{directions[pin]}";')
        lines.append('            related_power_pin : "VPWR";')
        lines.append('            related_ground_pin : "VGND";')
        if pin in result.capacitances:
            rise, fall = result.capacitances[pin]
            lines.append(f"            capacitance : {0.5 * (rise + fall) / PF:.6g};")
            lines.append(f"            rise_capacitance : {rise / PF:.6g};")
            lines.append(f"            fall_capacitance : {fall / PF:.6g};")
        if directions[pin] == "input":
            if pin in clocks:
                lines.append('            clock : "true";')
            if gate.get("clock") == pin:
                lines.append('            clock_gate_clock_pin : "true";')
            if gate.get("enable") == pin:
                lines.append('            clock_gate_enable_pin : "true";')
        else:
            if gate.get("output") == pin:
                lines.append('            clock_gate_out_pin : "true";')
                lines.append(f'            state_function : "{gate["clock"]}&M0";')
            else:
                lines.append(f'            function : "{table["functions"][pin]}";')
            if pin in table.get("three_state", {}):
                lines.append(f'            three_state : "{table["three_state"][pin]}";')
            arcs = [(arc, edge) for (arc, edge) in result.tables if arc.output == pin]
            loads = [tables.loads[-1] for (arc, _), tables in result.tables.items() if arc.output == pin]
            if loads:
                lines.append(f"            max_capacitance : {max(loads) / PF:.7g};")
            for arc in dict.fromkeys(arc for arc, _ in arcs):
                if arc in result.left_out:
                    continue
                lines.append("            timing () {")
                lines.append(f'                related_pin : "{arc.related}";')
                lines.append(f'                timing_type : "{arc.timing_type}";')
                lines.append(f'                timing_sense : "{arc.timing_sense}";')
                for edge in arc.edges():
                    tables = result.tables[arc, edge]
                    for figure in arc.figures():
                        _table_lines(lines, 4, TABLE_NAMES[figure, edge], template_name(tables), tables)

                    # OpenSTA warns of a delay without its transition, and a let-go output has none of its own
                    if arc.stimulus == "disable":
                        name = TABLE_NAMES["transition", edge]
                        lines.append(f'                {name} ("scalar") {{ values ("0"); }}')
                lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


# ---------------------------------------------------------------- a corner

def expected_runs(cells, corner):
    """The runs of a corner before any refinement: a drive probe an output edge, the grids and their centres at
    every side state, and the pins."""
    count = 0
    for name, spec in cells.items():
        count += len(kit_pins(name).inputs) + 2 * len(spec.table.get("three_state", {}))
        count += len({(arc.output, edge) for arc in spec.arcs for edge in arc.edges()})
        for arc in spec.arcs:
            slews, loads = kit.liberty_index(name, arc.output, arc.related, corner)
            for edge in arc.edges():
                sides = len(side_states(arc, edge))
                count += sides * (len(slews) * len(loads) + (len(slews) - 1) * (len(loads) - 1))
    return count


def off_states(spec, output):
    """The inputs of a three-state output's capacitance runs, for its rising and its falling edge: the enable at
    its off level and the data at the level that the edge goes to. Held the other way, the data leaves a node
    of the output stack on the output through a transistor that turns off part way, and the charge of that edge
    creeps on for microseconds."""
    enable = spec.table["three_state"][output]
    data = spec.table["functions"][output]
    if data not in kit.cell_inputs(spec.name):
        raise LibertyError(f"{spec.name}: the three-state output {output} has the function {data!r}; only a plain "
                           "input is read")
    off = {enable.lstrip("!"): int(not enable.startswith("!"))}
    return {**off, data: 1}, {**off, data: 0}


def three_state_capacitance(spec, output, corner, includes, root, workers):
    """(c_rise, c_fall) of a three-state output with its driver off, as charge over swing."""
    return output_capacitance(kit_pins(spec.name), output, *off_states(spec, output), corner, includes, root,
                              workers)


def cell_result(spec, corner, root, workers):
    """One cell's tables and pin capacitances, with the arcs that missed left out."""
    includes = [root / "header" / f"{corner.name}.spice", root / "extracted" / f"{spec.name}.spice"]
    tables = characterise_cell(spec, corner, includes, root, workers)
    pins = kit_pins(spec.name)
    inputs = list(pins.inputs)
    figures = pin_capacitances(pins, [(pin, None) for pin in inputs], corner, includes, root, workers)
    capacitances = dict(zip(inputs, figures))
    for output in spec.table.get("three_state", {}):
        capacitances[output] = three_state_capacitance(spec, output, corner, includes, root, workers)
    left_out = {}
    for (arc, _), found in tables.items():
        if not found.passed:
            left_out[arc] = max(left_out.get(arc, 0.0), found.worst)
    return CellResult(spec, kit.lef_area(spec.name), capacitances, tables, left_out)


def characterise(corner, root=Path("build"), workers=None, cells_path=CELLS):
    """Characterise every cell of cells.toml at a corner and write build/liberty/wurc_CORNER.lib; returns the path
    and every arc left out, as (cell, arc, edge tables) for the pending list."""
    corner = kit.corner(corner)
    root = Path(root)
    cells = read_cells(cells_path)
    for name in cells:
        for path in (root / "header" / f"{corner.name}.spice", root / "extracted" / f"{name}.spice"):
            if not path.is_file():
                raise LibertyError(f"{path}: missing; run wurc extract first")
    spice.expect(expected_runs(cells, corner))

    # the cells run side by side with one worker each, so that a batch loads the models once and no core waits for
    # the last run of another cell's batch; the cells with the most runs start first, so that the last to end is
    # a short one
    order = sorted(cells, key=lambda name: expected_runs({name: cells[name]}, corner), reverse=True)
    with ThreadPoolExecutor(max_workers=spice._workers(workers)) as pool:
        futures = {name: pool.submit(cell_result, cells[name], corner, root, 1) for name in order}
        for future in as_completed(futures.values()):
            if future.exception() is not None:
                for waiting in futures.values():
                    waiting.cancel()
                raise future.exception()
    results = [futures[name].result() for name in cells]

    misses = [(result.spec.name, arc, edge, found) for result in results
              for (arc, edge), found in result.tables.items() if not found.passed]
    path = write_liberty(root / "liberty" / f"wurc_{corner.name}.lib", corner, results)
    return path, results, misses


def slowest_text(counts):
    """How many grid points each side state is the slowest at, figure by figure, or - for an arc without side
    inputs."""
    parts = []
    for key, by_state in counts.items():
        if any(by_state):
            states = ", ".join(f"{' '.join(f'{pin}={level}' for pin, level in state)} at {count}"
                               for state, count in sorted(by_state.items()))
            parts.append(f"{key}: {states}")
    return "; ".join(parts) or "-"


def summary(results, corner):
    """A short report of each arc edge (its index, how many grid points each side state is the slowest at, and its
    worst midpoint) and of each input pin's capacitance beside the kit's, which is printed here and used
    nowhere."""
    corner = kit.corner(corner)
    lines = [f"# Liberty arcs at {corner.name}", "",
             "| Cell | Arc | Edge | Slews x loads | Slowest side state: grid points | Worst midpoint miss (%) | "
             "Where | Written |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for (arc, edge), found in result.tables.items():
            side = slowest_text(found.sides)
            lines.append(f"| {result.spec.name} | {arc.related} to {arc.output} ({arc.timing_type}) | {edge} | "
                         f"{len(found.slews)} x {len(found.loads)} | {side} | {found.worst:.2f} | {found.worst_at} | "
                         f"{'no' if arc in result.left_out else 'yes'} |")
    lines += ["", "## Pin capacitance", "",
              "Ours is charge over swing of the extracted cell, at a three-state output with its driver off; the "
              "kit's is its Liberty's `capacitance`.", "",
              "| Cell | Pin | Rise (fF) | Fall (fF) | Ours (fF) | Kit (fF) | Ours against the kit (%) |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        for pin, (rise, fall) in result.capacitances.items():
            ours = 0.5 * (rise + fall)
            theirs = kit.liberty_pin_capacitance(result.spec.name, pin, corner)
            lines.append(f"| {result.spec.name} | {pin} | {rise / 1e-15:.3f} | {fall / 1e-15:.3f} | "
                         f"{ours / 1e-15:.3f} | {theirs / 1e-15:.3f} | {100 * (ours - theirs) / theirs:+.1f} |")
    return "\n".join(lines) + "\n"

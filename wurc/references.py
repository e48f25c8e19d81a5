"""The transistor run and the rc_reference runs of each net, into one linear ladder."""

import functools
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wurc import admittance, drivers, elmore, kit, linear, lumped, response, spice, tree
from wurc.drivers.cell import netlist_of, stage_devices
from wurc.drivers.common import DATA_HOLD, MIN_STEP, STEP_SHARE

DECKS = Path(__file__).resolve().parent / "decks"

EDGES = (("rise", True), ("fall", False))

# pi sections a segment, and how little the ladder's moments may move from N to 2N
MAX_SECTIONS = 64
LADDER_SHARE = 0.001

# transistor deck timing, as in decks/net_tran.sp. A run starts from the operating point with B low, and the
# input's edges are centred at first and second (see placement). The flatness window before the falling edge is
# a WINDOW_SHARE of the predicted settle time, within MIN_WINDOW and SETTLE; a net with no prediction at all runs
# FALLBACK_PERIOD
LEAD = 0.2e-9
SETTLE_SPAN = 1.25
TAIL_SPAN = 1.5
WINDOW_SHARE = 0.25
MIN_WINDOW = 0.1e-9
SETTLE = 2e-9
FALLBACK_PERIOD = 20e-9
MIN_PERIOD = 2e-9
PHASE_RAMPS = 4
FLAT_SHARE = 0.001
SLEW_SHARE = 0.6
TIME_GRAIN = 1e-12

# cost of a deck on one core (tt, dfxtp_2 nets): loading the kit's model files, setting up each device's models
# (which grows with the square of the devices in a deck), and each device at each time point of a 5 ps step
DECK_SECONDS = 0.37
DEVICE_SECONDS = 5e-3
DEVICE_PAIR_SECONDS = 2.6e-5
POINT_SECONDS = 12e-6

# linear deck timing, as in decks/net_rc.sp and decks/net_rc_thevenin.sp
RC_INPUT = 1e-9


class NetRefused(RuntimeError):
    pass


class MeasureError(RuntimeError):
    pass


def driver_of(net):
    """A net's driver description and the output the net hangs on (its own pin, or the first modelled output).
    A driver with no description, or a pin without a model, refuses the net."""
    try:
        cell = drivers.describe(net.driver_cell)
    except drivers.CellError as error:
        raise NetRefused(f"{net.path}: net.driver.cell: {error}") from None
    pin = net.driver_pin or cell.outputs[0]
    if pin not in cell.outputs:
        raise NetRefused(f"{net.path}: net.driver.pin: {pin} is not a modelled output of {net.driver_cell}, "
                         f"whose outputs are {', '.join(cell.outputs)}")
    return cell, pin


def driver_pin(net):
    return driver_of(net)[1]


def driver_cells(nets):
    """Every cell a net's transistor run instantiates: its driver, its loads and its inactive drivers."""
    return ([net.driver_cell for net in nets] + [load.cell for net in nets for load in net.loads]
            + [leak.cell for net in nets for leak in net.leaks if leak.kind == "inactive_driver"])


def node_index(built, name):
    return built.nodes.index(name)


def parallel(function, items):
    workers = int(os.environ.get("WURC_WORKERS", len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(function, items))


# ---------------------------------------------------------------- decks

@dataclass
class Ladder:
    """SPICE lines of one discretised tree, with the SPICE node of every tree node. The wire's own resistors
    (name, node, node, ohms) and grounded capacitors (name, node, farads) are kept as values too, for the SPEF."""
    lines: list[str] = field(default_factory=list)
    spice_node: dict[int, str] = field(default_factory=dict)
    resistors: list[tuple[str, str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)

    def resistor(self, name, start, end, value):
        self.resistors.append((name, start, end, value))
        self.lines.append(f"{name} {start} {end} {value:.6e}")

    def capacitor(self, name, node, value):
        self.capacitors.append((name, node, value))
        self.lines.append(f"{name} {node} 0 {value:.6e}")


def ladder(built, sections, prefix=""):
    """Each segment as `sections` pi sections; zero-valued elements are left out of the ladder."""
    out = Ladder()
    out.spice_node[0] = f"{prefix}b"
    for index in range(1, len(built.nodes)):
        parent = out.spice_node[int(built.parent[index])]
        r, c = float(built.r[index]), float(built.c[index])
        if r == 0.0:
            # no series resistance: the node is its parent's, and any C is lumped there
            out.spice_node[index] = parent
            if c > 0.0:
                out.capacitor(f"c{prefix}n{index}", parent, c)
            continue
        node = f"{prefix}n{index}"
        out.spice_node[index] = node
        count = sections if c > 0.0 else 1
        ends = [parent] + [f"{node}_{k}" for k in range(1, count)] + [node]
        for k in range(count):
            out.resistor(f"r{node}_{k}", ends[k], ends[k + 1], r / count)
            if c > 0.0:
                out.capacitor(f"c{node}_{k}a", ends[k], c / (2 * count))
                out.capacitor(f"c{node}_{k}b", ends[k + 1], c / (2 * count))
    return out


def transistor_elements(net, built, sections, prefix="", loads=True):
    """Ladder plus the net's own lumped capacitors, the extracted load cells and the kit leak devices."""
    out = ladder(built, sections, prefix)
    for k, cap in enumerate(net.capacitors):
        out.lines.append(f"c{prefix}x{k} {out.spice_node[node_index(built, cap.node)]} 0 {cap.c:.6e}")
    for k, load in enumerate(net.loads if loads else ()):
        out.lines.append(load_instance(f"{prefix}load{k}", load, out.spice_node[node_index(built, load.node)]))
    for k, leak in enumerate(net.leaks):
        node = out.spice_node[node_index(built, leak.node)]
        if leak.kind == "inactive_driver":
            out.lines.append(leak.instance(f"{prefix}leak{k}", node, "vpwr", "vgnd"))
        else:
            out.lines.append(f"x{prefix}leak{k} {node} 0 0 {leak.device} w={leak.w_um} l={leak.l_um}")
    return out


def load_instance(name, load, node):
    """A load cell with its pin on the net, its other inputs low and its outputs left open."""
    directions = kit.cell_directions(load.cell)
    wiring = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    ports = []
    for port in kit.cell_ports(load.cell):
        if port == load.pin:
            ports.append(node)
        elif port in wiring:
            ports.append(wiring[port])
        elif directions.get(port) == "input":
            ports.append("vgnd")
        else:
            ports.append(f"{name}_{port.lower()}")
    return f"x{name} {' '.join(ports)} {load.cell}"


def linear_elements(built, sections):
    """Ladder plus every lumped conductance and capacitance of the numeric tree."""
    out = ladder(built, sections)
    for index in range(len(built.nodes)):
        node = out.spice_node[index]
        if built.g_node[index] > 0.0:
            out.lines.append(f"rleak{index} {node} 0 {1.0 / built.g_node[index]:.6e}")
        if built.c_node[index] > 0.0:
            out.lines.append(f"clump{index} {node} 0 {built.c_node[index]:.6e}")
    return out


def rc_template(built, sections, driver):
    """The rc_reference deck of a driver model into the net's ladder: the stage table as a B source, or the
    ramp behind rd."""
    if isinstance(driver, linear.RampDriver):
        text = (DECKS / "net_rc_thevenin.sp").read_text()
    else:
        text = response.spice_deck((DECKS / "net_rc.sp").read_text(), driver.stage)
    elements = linear_elements(built, sections)
    return text.replace("@ELEMENTS@", "\n".join(elements.lines)), elements


def watched(built, elements):
    """Vectors of a net run: B and every load node."""
    return [f"v({elements.spice_node[0]})"] + [f"v({elements.spice_node[index]})" for _, index in built.loads]


@dataclass
class Block:
    """One net's lines in a joined deck, with the vectors and parameters it adds; each of its nodes, elements and
    parameters carries the net's own prefix."""
    name: str
    lines: list[str]
    vectors: list[str]
    params: dict = field(default_factory=dict)


STIMULUS = ("first", "back", "data_at", "second", "ramp")
SOURCE = re.compile(r"^v\S* (\S+) 0 ")
BRACES = re.compile(r"\{[^}]*\}")
STIMULUS_NAME = re.compile(rf"\b({'|'.join(STIMULUS)})\b")


@functools.cache
def output_gate(cell, pin, netlist):
    """The node that drives the output stage of a driver pin, in the cell's extracted netlist."""
    return stage_devices(netlist, cell, pin)[1]


def driver_lines(net, prefix, includes, high, sources, shared_input=False):
    """The net's driver cell with its pin on B, the given input and data sources, and a nodeset on B and on the
    output stage's gate that picks B high or low at the operating point. With a shared input the cell's input
    sits on the deck's own node in, and the net's input source is left out."""
    cell, pin = driver_of(net)
    nodes = {"in": "in" if shared_input else f"{prefix}in", "d": f"{prefix}d"}
    lines = []
    for line in sources:
        found = SOURCE.match(line)
        if found and found.group(1) == "in" and shared_input:
            continue
        if found:
            line = f"v{prefix}{found.group(1)} {nodes[found.group(1)]} 0 " + line[found.end():]
        lines.append(BRACES.sub(lambda text: STIMULUS_NAME.sub(lambda name: prefix + name.group(1), text.group(0)),
                                line))
    wiring = {pin: f"{prefix}b", cell.input: nodes["in"], **({cell.data: nodes["d"]} if cell.data else {})}
    lines.append(cell.instance(f"{prefix}drv", wiring))
    gate = output_gate(cell.cell, pin, netlist_of(cell.cell, includes))
    b_level, gate_level = ("{vdd}", "0") if high else ("0", "{vdd}")
    lines.append(f".nodeset v({prefix}b)={b_level} v(x{prefix}drv.{gate})={gate_level}")
    return lines


def run_joined(template, blocks, *, includes, analysis, batch, root):
    """Several nets' blocks in one deck in place of @NETS@, so that the kit's models load once; each block gets
    the scale column and its own vectors back."""
    text = template.replace("@NETS@", "\n".join(line for block in blocks for line in block.lines))
    params = {key: value for block in blocks for key, value in block.params.items()}
    vectors = [vector for block in blocks for vector in block.vectors]
    data = spice.run(text, [spice.Job("nets", params)], includes=includes, analysis=analysis, vectors=vectors,
                     batch=batch, root=root, workers=1)["nets"]
    found, column = [], 1
    for block in blocks:
        found.append(np.column_stack([data[:, 0], data[:, column:column + len(block.vectors)]]))
        column += len(block.vectors)
    return found


def batch_name(kind, corner, labels):
    """A joined deck's batch, named by its first net and its count."""
    first = re.sub(r"[^A-Za-z0-9_.-]+", "_", labels[0]).strip("_")
    return f"{kind}_{corner}_{first}" + (f"_and_{len(labels) - 1}" if len(labels) > 1 else "")


# ---------------------------------------------------------------- crossings

def crossing_after(t, v, level, rising, start, where):
    """First crossing of level in the given direction after start, by linear interpolation."""
    keep = t >= start
    found = response.crossing(t[keep], v[keep], level, rising)
    if not np.isfinite(found):
        raise MeasureError(f"{where}: no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                           f"after {start * 1e9:.3g} ns")
    return found


def settled(t, v, at, vdd, where, window=SETTLE):
    """The waveform is flat over the window before `at`."""
    before = np.interp([at - window, at], t, v)
    if abs(before[1] - before[0]) > FLAT_SHARE * vdd:
        raise MeasureError(f"{where}: not settled before {at * 1e9:.3g} ns "
                           f"({before[0]:.4f} V to {before[1]:.4f} V)")
    return before[1]


# ---------------------------------------------------------------- the ladder's sections from the tree alone

def discretise(built, sections):
    """The tree with every distributed segment as `sections` lumped pi sections, as the ladder decks have it."""
    nodes, parent, r, c_node, g_node = ["B"], [-1], [0.0], [built.c_node[0]], [built.g_node[0]]
    where = {0: 0}
    for index in range(1, len(built.nodes)):
        up = where[int(built.parent[index])]
        r_total, c_total = float(built.r[index]), float(built.c[index])
        count = sections if (r_total > 0.0 and c_total > 0.0) else 1
        for k in range(count):
            last = k == count - 1
            nodes.append(built.nodes[index] if last else f"{built.nodes[index]}_{k + 1}")
            parent.append(up)
            r.append(r_total / count)
            c_node[up] += c_total / (2 * count)
            c_node.append(c_total / (2 * count))
            g_node.append(0.0)
            up = len(nodes) - 1
        where[index] = up
        c_node[up] += built.c_node[index]
        g_node[up] += built.g_node[index]
    loads = [(label, where[index]) for label, index in built.loads]
    zeros = np.zeros(len(nodes))
    return tree.tree_from_arrays(nodes, parent, r, zeros, g_node, c_node, loads)


# series in s are kept to s^3, as coefficient rows on the last axis
TERMS = 4


def series_product(first, second):
    return np.stack([sum(first[..., k] * second[..., power - k] for k in range(power + 1))
                     for power in range(TERMS)], axis=-1)


def series_quotient(top, bottom):
    found = []
    for power in range(TERMS):
        rest = top[..., power] - sum(found[k] * bottom[..., power - k] for k in range(power))
        found.append(rest / bottom[..., 0])
    return np.stack(found, axis=-1)


def cascade(upper, lower):
    """The two-port (A, B, C, D) of two two-ports in a row, upper nearer B."""
    a1, b1, c1, d1 = upper
    a2, b2, c2, d2 = lower
    return (series_product(a1, a2) + series_product(b1, c2), series_product(a1, b2) + series_product(b1, d2),
            series_product(c1, a2) + series_product(d1, c2), series_product(c1, b2) + series_product(d1, d2))


@functools.cache
def unit_sections(most):
    """Two-ports of 1 to `most` equal pi sections in a row, the row together 1 ohm and 1 F, as an array
    (A, B, C, D) x count x series; count n sits at n - 1.

    A segment of R and C in n sections has A and D of the same series in s R C, B that times R and C that
    times s C, so these rows serve every segment.
    """
    counts = np.arange(1, most + 1)
    share = 1.0 / counts
    zero, one = np.zeros_like(share), np.ones_like(share)
    end = np.column_stack([one, share * share / 2, zero, zero])
    section = (end, np.column_stack([share, zero, zero, zero]),
               np.column_stack([zero, share, share ** 3 / 4, zero]), end)
    unity = np.column_stack([one, zero, zero, zero])
    row = (unity, np.zeros_like(unity), np.zeros_like(unity), unity)

    # n equal sections by binary powers of one section
    for bit in range(most.bit_length()):
        taken = ((counts >> bit) & 1).astype(bool)[:, None]
        row = tuple(np.where(taken, new, old) for new, old in zip(cascade(row, section), row))
        section = cascade(section, section)
    return np.stack(row)


def segment_two_ports(built, counts, table):
    """Each segment's two-port (A, B, C, D), each node x count x series, with the segment as counts[k] pi sections,
    or as one where its R or C is zero, as discretise has it."""
    r, c = np.asarray(built.r, dtype=float), np.asarray(built.c, dtype=float)
    split = ((r > 0.0) & (c > 0.0))[:, None]
    rows = table[:, np.where(split, counts - 1, 0)]
    grow = (r * c)[:, None] ** np.arange(TERMS)
    lagged = np.column_stack([np.zeros_like(r), grow[:, :-1]])
    grow, lagged, r, c = grow[:, None], lagged[:, None], r[:, None, None], c[:, None, None]
    return rows[0] * grow, r * rows[1] * grow, c * rows[2] * lagged, rows[3] * grow


def ladder_moments(built, counts):
    """Admittance series y0..y3 looking into the tree from B, and the transfer series h0..h3 from B to every node,
    of the ladder with counts[k] pi sections a distributed segment, for each k, as `discretise` builds it. Returns
    y as count x series and h as count x node x series.

    Each segment's row of sections is folded into its two-port. Then a lumped R is simply A = D = 1, B = R,
    C = 0, and the sweeps are the plain nodal ones: Y above a segment is (C + D Y) / (A + B Y), which for a
    lumped R is Y / (1 + R Y), and the node's own G + s C is added, and the transfer divides down the tree as
    h = h_parent / (A + B Y), leaks included.
    """
    counts = np.atleast_1d(np.asarray(counts, dtype=int))
    a, b, c, d = segment_two_ports(built, counts, unit_sections(int(counts.max())))
    size = len(built.nodes)
    y = np.zeros((size, len(counts), TERMS))
    y[:, :, 0] = np.asarray(built.g_node)[:, None]
    y[:, :, 1] = np.asarray(built.c_node)[:, None]
    across = np.ones_like(y)

    # admittance, leaves first
    for index in range(size - 1, 0, -1):
        across[index] = a[index] + series_product(b[index], y[index])
        y[int(built.parent[index])] += series_quotient(c[index] + series_product(d[index], y[index]), across[index])

    # transfer from B, parents first
    h = np.zeros_like(y)
    h[0, :, 0] = 1.0
    for index in range(1, size):
        h[index] = series_quotient(h[int(built.parent[index])], across[index])
    return y[0], h.transpose(1, 0, 2)


def sections_of(built):
    """The smallest N up to MAX_SECTIONS at which y2 and y3 at B and h2 at every load move by less than 0.1% from
    N to 2N sections a segment.

    It reads the tree's own R, C and G and none of the method's code, so that a planted fault in the method
    leaves the ladders, and the cached runs, as they are. The DC gain and the Elmore delay cannot choose N: one pi
    section already gets both right at every load of a tree with no leak.
    """
    y, h = ladder_moments(built, np.arange(1, 2 * MAX_SECTIONS + 1))
    loads = [index for _, index in built.loads]
    figures = np.column_stack([y[:, 2], y[:, 3], h[:, loads, 2]])
    coarse, fine = figures[:MAX_SECTIONS], figures[1::2]

    # a figure that is zero at both counts has not moved
    still = (np.abs(fine - coarse) < LADDER_SHARE * np.abs(coarse)) | ((coarse == 0.0) & (fine == 0.0))
    found = np.flatnonzero(still.all(axis=1))
    return int(found[0]) + 1 if found.size else MAX_SECTIONS


# ---------------------------------------------------------------- the runs

@dataclass
class Reference:
    net: str
    kind: str
    edge: str
    t_ab: float
    slew_b: float
    t_bc: list[float]
    t_ac: list[float]
    slew_load: list[float]
    model: str = ""


def edge_figures(t, columns, start, t_in, rising, vdd, where):
    """Delays and 20%-80% slews of B (column 0) and the loads after the input crossing t_in."""
    low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    def times(v):
        first, last = (low, high) if rising else (high, low)
        t_first = crossing_after(t, v, first, rising, start, where)
        t_mid = crossing_after(t, v, mid, rising, start, where)
        t_last = crossing_after(t, v, last, rising, start, where)
        return t_mid, t_last - t_first

    t_b, slew_b = times(columns[0])
    loads = [times(v) for v in columns[1:]]
    return (t_b - t_in, slew_b, [t - t_b for t, _ in loads], [t - t_in for t, _ in loads],
            [slew for _, slew in loads])


def ramp_of(net):
    """The input ramp, 0% to 100%, of a net's 20%-80% input slew."""
    return net.input_slew / SLEW_SHARE


def settle_times(built, predictions, vdd):
    """Each order-3 driver's predicted settle time on the tree, from the input's 50% crossing, by driver model."""
    moments = admittance.upstream(built)
    transfers = elmore.downstream(built, moments)
    pairs = [(float(transfers[index, 0]), float(transfers[index, 1])) for _, index in built.loads]
    load = lumped.load_model(moments.y_node[0], 3)
    found = {}
    for row in predictions:
        if row.order == 3 and row.driver is not None:
            found[row.model] = max(found.get(row.model, 0.0), row.driver.settle_time(load, pairs, vdd))
    return found


def elmore_bound(built):
    """The largest Elmore time constant from B to any node, from the tree's own R and C with its leaks left out,
    and the tree's whole capacitance."""
    below = np.array(built.c_node, dtype=float)
    for index in range(len(built.nodes) - 1, 0, -1):
        below[int(built.parent[index])] += below[index] + float(built.c[index])
    delay = np.zeros(len(built.nodes))
    for index in range(1, len(built.nodes)):
        delay[index] = delay[int(built.parent[index])] + float(built.r[index]) * (below[index] + 0.5 * built.c[index])
    return float(np.max(delay)), float(below[0])


def tree_settle(built, stage, ramp, vdd):
    """A net's settle time from the input's 50% crossing, bounded from the driver's stage table and the tree's
    own R and C as the driver fit's runs are timed. It reads none of the method's code, so that a planted fault
    in the method leaves the transistor decks, and their cached runs, as they are."""
    wire, c_total = elmore_bound(built)
    c_total += stage.c_out
    found = 0.0
    for rising in (True, False):
        drive, hold = drivers.common.stage_rates(stage, rising)
        found = max(found, drivers.common.CELL_DELAY + ramp / 2 + c_total * vdd / drive
                    + drivers.common.SETTLE_TAUS * (c_total / hold + wire))
    return found


def stage_of(models, net):
    """The output stage of the net's driver, or None where the driver has no stage model."""
    try:
        return models.arc(net.driver_cell, True, "stage", net.driver_pin or None).model.stage
    except (drivers.GridError, AttributeError):
        return None


def b_slew(built, stage, vdd):
    """The fastest 20%-80% slew B could have: the stage's mid-swing drive into the capacitance lumped at B alone."""
    c_b = stage.c_out + float(built.c_node[0])
    return min(SLEW_SHARE * c_b * vdd / drivers.common.stage_rates(stage, rising)[0] for rising in (True, False))


def last_crossing(rows):
    """The latest 20% or 80% crossing at B or a load that the order-3 rows predict after the input's 50%
    crossing (each figure's 50% point plus its whole slew), or None where a row has no figure to go by."""
    found = []
    for row in rows:
        if row.order != 3:
            continue
        times = [row.t_ab + row.slew_b, *(t + slew for t, slew in zip(row.t_ac, row.slew_load))]
        if row.driver is None or not np.all(np.isfinite(times)):
            return None
        found += times
    return max(found, default=None)


def fastest_slew(rows):
    slews = [row.slew_b for row in rows if row.order == 3 and np.isfinite(row.slew_b)]
    return min(slews, default=None)


def max_step(ramp, slew):
    """The maximum step: a STEP_SHARE of the faster of the input ramp and the output's swing (its 20%-80% slew
    over 0.6), never under MIN_STEP."""
    swing = ramp if slew is None else min(ramp, slew / SLEW_SHARE)
    return max(MIN_STEP, STEP_SHARE * swing)


def grain(value):
    return round(value / TIME_GRAIN) * TIME_GRAIN


@dataclass(frozen=True)
class Timing:
    """When a transistor run's input moves (as DriverCell.stimulus takes it), and the run's step and stop."""
    ramp: float
    first: float
    back: float
    data_at: float
    second: float
    stop: float
    step: float

    def params(self, prefix=""):
        return {f"{prefix}{name}": getattr(self, name) for name in STIMULUS}


@dataclass
class Placement:
    """A net's transistor run: B starts low, rises at the first input edge and falls at the second."""
    net: tree.Net
    built: tree.Tree
    sections: int
    timing: Timing
    window: float
    devices: int


def placement(net, built, sections, settle, devices, slew=None):
    """The run of a net. The second input edge comes the net's settle time after the first, with the flatness window
    and the ramp on top, and the run stops the settle time after it. The input falls back and the data moves
    halfway, as in the driver fit. The step follows the faster of the input ramp and B's fastest slew."""
    ramp = ramp_of(net)
    if settle is None:
        period, window, tail = FALLBACK_PERIOD, SETTLE, FALLBACK_PERIOD / 2
    else:
        window = min(max(WINDOW_SHARE * settle, MIN_WINDOW), SETTLE)
        period, tail = settle + window + ramp, settle
    period = max(period, PHASE_RAMPS * ramp, MIN_PERIOD)
    first = grain(LEAD + ramp / 2)
    back = grain(first + period / 2)
    second = grain(first + period)
    timing = Timing(ramp, first, back, grain(back + ramp / 2 + DATA_HOLD), second, grain(second + max(tail, ramp)),
                    max_step(ramp, slew))
    return Placement(net, built, sections, timing, window, devices)


@functools.cache
def _devices(cell, netlist):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", Path(netlist).read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return sum(1 for line in found.group(0).splitlines() if line[:1] in "xX")


def device_count(cells, includes):
    """Kit devices in the cells' extracted netlists. ngspice sets up each kit device's models apart, so a deck
    takes about as long to load as the devices in it."""
    return sum(_cell_devices(cell, tuple(includes)) for cell in cells)


@functools.cache
def _cell_devices(cell, includes):
    # the deck joiner asks this of every run of neighbours, so the netlist is looked up once a cell
    return _devices(cell, netlist_of(cell, list(includes)))


def deck_seconds(devices, points=0.0):
    """The measured cost of a deck of this many devices run for this many time points."""
    return (DECK_SECONDS + DEVICE_SECONDS * devices + DEVICE_PAIR_SECONDS * devices ** 2
            + POINT_SECONDS * devices * points)


def deck_analysis(deck):
    """A joined deck runs to its longest net's stop at its finest step."""
    stop = max(run.timing.stop for run in deck)
    step = min(run.timing.step for run in deck)
    return f"tran {step:.4e} {stop:.6e} 0 {step:.4e}"


def transistor_seconds(deck):
    stop = max(run.timing.stop for run in deck)
    step = min(run.timing.step for run in deck)
    return deck_seconds(sum(run.devices for run in deck), stop / step)


def joined(items, seconds):
    """The items cut into runs of neighbours, one deck each, at the least total cost; costliest deck first."""
    best, cut = [0.0], [0]
    for end in range(1, len(items) + 1):
        start = min(range(end), key=lambda start: best[start] + seconds(items[start:end]))
        best.append(best[start] + seconds(items[start:end]))
        cut.append(start)
    decks, end = [], len(items)
    while end:
        decks.append(items[cut[end]:end])
        end = cut[end]
    return sorted(decks, key=seconds, reverse=True)


def transistor_decks(runs):
    """Transistor runs joined into decks of similar length."""
    return joined(sorted(runs, key=lambda run: (run.timing.stop, run.net.name)), transistor_seconds)


def transistor_block(run, prefix, includes):
    net = run.net
    cell, pin = driver_of(net)
    elements = transistor_elements(net, run.built, run.sections, prefix)
    lines = [f"* {net.name}", *driver_lines(net, prefix, includes, False, cell.stimulus(pin)), *elements.lines]
    return Block(net.name, lines, [f"v({prefix}in)", *watched(run.built, elements)], run.timing.params(prefix))


def transistor_rows(run, data, vdd, where):
    """Both measured edges of one run. B must sit where the operating point put it before the rise, and be flat
    over the run's window before the fall."""
    timing = run.timing
    cell, _ = driver_of(run.net)
    t, source, columns = data[:, 0], data[:, 1], [data[:, k] for k in range(2, data.shape[1])]
    rows = []
    for edge, rising in EDGES:
        start = (timing.first if rising else timing.second) - timing.ramp / 2
        settled(t, columns[0], start, vdd, where, start if rising else run.window)
        t_in = crossing_after(t, source, 0.5 * vdd, cell.input_rises(rising), start, where)
        rows.append(Reference(run.net.name, "transistor", edge, *edge_figures(t, columns, start, t_in, rising, vdd,
                                                                              where)))
    return rows


def simulate_transistors(decks, setting):
    """Each joined deck's run, with the measured edges of every net in it."""
    nets = [run.net for deck in decks for run in deck]
    includes = setting.with_cells(driver_cells(nets))
    template = (DECKS / "net_tran.sp").read_text()
    vdd = setting.corner.vdd

    def one(deck):
        blocks = [transistor_block(run, f"n{k}_", includes) for k, run in enumerate(deck)]
        batch = batch_name("transistor", setting.corner.name, [run.net.name for run in deck])
        data = run_joined(template, blocks, includes=includes, analysis=deck_analysis(deck), batch=batch,
                          root=setting.root)
        folder = spice.runs_folder(setting.root) / batch
        return [row for run, columns in zip(deck, data)
                for row in transistor_rows(run, columns, vdd, f"{folder} {run.net.name}")]

    return [row for part in parallel(one, decks) for row in part]


def simulate_rc(net, built, sections, predictions, setting, model, edge):
    """The driver model of one edge, as the prediction looked it up, into the linear ladder, run as far as the
    model's latest predicted crossing and TAIL_SPAN on."""
    vdd = setting.corner.vdd
    rows = [row for row in predictions if row.model == model and row.edge == edge and row.order == 3]
    driver = rows[0].driver if rows else None
    if driver is None:
        return []
    last = last_crossing(rows)
    tail = TAIL_SPAN * last if last is not None else SETTLE_SPAN * settle_times(built, rows, vdd)[model]
    step = max_step(driver.tr, fastest_slew(rows))
    template, elements = rc_template(built, sections, driver)
    batch = f"rc_reference_{setting.corner.name}_{model}_{edge}_{net.name}"
    data = spice.run(template, [spice.Job(edge, driver.spice_params())], includes=[],
                     analysis=f"tran {step:.4e} {RC_INPUT + tail:.6e} 0 {step:.4e}", vectors=watched(built, elements),
                     batch=batch, root=setting.root, workers=1)[edge]
    t, columns = data[:, 0], [data[:, k] for k in range(1, data.shape[1])]
    where = str(spice.runs_folder(setting.root) / batch)
    return [Reference(net.name, "rc_reference", edge,
                      *edge_figures(t, columns, 0.0, RC_INPUT, edge == "rise", vdd, where), model=model)]

"""Levels, references and predictions of the sample nets at one corner."""

import csv
import math
import os
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wurc import accuracy, admittance, characterise, drivers, elmore, kit, linear, lumped, response, spice, tree
from wurc.accuracy import KNEE

SAMPLE = Path("tests/cases/nets")
CONFIG = Path("signoff/wurc.toml")
ARCS = Path("signoff/arcs.toml")
DECKS = Path(__file__).resolve().parent / "decks"

ACCEPT_SHARE = 0.85
MAX_SECTIONS = 64
LADDER_SHARE = 0.001
ORDERS = (1, 2, 3)
EDGES = (("rise", True), ("fall", False))

# transistor deck timing, as in decks/net_tran.sp: clock edges start at FIRST_EDGE and one and two periods later.
# The period is twice the net's own predicted settle time, with the flatness window and the clock ramp on top, so
# each measured edge starts some eight time constants after the last one; a net with no prediction at all runs
# FALLBACK_PERIOD, and every clock phase holds two ramps at least
FIRST_EDGE = 1e-9
SETTLE_SPAN = 2.0
FALLBACK_PERIOD = 20e-9
PHASE_RAMPS = 2
SETTLE = 2e-9
FLAT_SHARE = 0.001
TRAN = "tran 5p {stop} 0 5p"
SLEW_SHARE = 0.6

# linear deck timing, as in decks/net_rc.sp and decks/net_rc_thevenin.sp
RC_INPUT = 1e-9


class NetRefused(RuntimeError):
    pass


class MeasureError(RuntimeError):
    pass


@dataclass
class Setting:
    corner: kit.Corner
    includes: list[Path]
    root: Path = Path("build")

    @classmethod
    def for_study(cls, corner_name, cells, root=Path("build")):
        corner = kit.corner(corner_name)
        netlists = [root / "extracted" / f"{cell}.spice" for cell in cells]
        return cls(corner, [root / "header" / f"{corner_name}.spice", *netlists], root)

    @classmethod
    def from_signoff(cls, root=Path("build")):
        corner = kit.corner(os.environ["SIGNOFF_CORNER"])
        includes = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])]
        return cls(corner, includes, root)

    def with_cells(self, cells):
        """Includes for decks that also instantiate cells outside the signed-off list, such as loads."""
        have = "".join(path.read_text() for path in self.includes[1:] if path.exists())
        extra = [self.root / "extracted" / f"{cell}.spice" for cell in sorted(set(cells))
                 if f".subckt {cell} " not in have and f"{cell}.spice" not in have]
        return [*self.includes, *extra]


def signed_off_cells(arcs=ARCS):
    """The drivers of the committed list of arcs; the benches and the fit take their cells from it alone, and the
    Liberty's [library] cells of the sign-off configuration play no part."""
    try:
        with open(arcs, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{arcs}: {error}") from None
    if not table or not all(isinstance(entry, dict) for entry in table.values()):
        raise ValueError(f"{arcs}: no [CELL.CORNER] tables of driver arcs")
    return list(table)


def signed_off_arcs(cells, corner, model, arcs=ARCS):
    """The signed-off edges of each cell's modelled outputs at a corner for one driver model, as "PIN EDGE" names
    (Q rise), from the committed list of arcs."""
    try:
        with open(arcs, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{arcs}: {error}") from None
    if model not in drivers.NAMES:
        raise ValueError(f"{arcs}: no driver model {model!r}; the models are {', '.join(drivers.NAMES)}")
    found = {}
    for cell in cells:
        entry = table.get(cell, {}).get(corner) if isinstance(table.get(cell), dict) else None
        where = f"{arcs}: [{cell}.{corner}]"
        if not isinstance(entry, dict):
            raise ValueError(f"{where} is missing")
        if set(entry) != set(drivers.NAMES):
            raise ValueError(f"{where} must give exactly {' and '.join(drivers.NAMES)}, not {sorted(entry)}")
        try:
            outputs = drivers.describe(cell).outputs
        except drivers.DriverError as error:
            raise ValueError(f"{where}: {error}") from None
        known = {f"{pin} {name}" for pin in outputs for name, _ in EDGES}
        edges = entry[model]
        if not isinstance(edges, list) or not set(edges) <= known or len(set(edges)) != len(edges):
            raise ValueError(f"{where}: {model} must list edges of {', '.join(sorted(known))} without repeats")
        found[cell] = list(edges)
    return found


def arc_edges(cell):
    """Every "PIN EDGE" of a driver cell's modelled outputs."""
    return [f"{pin} {name}" for pin in drivers.describe(cell).outputs for name, _ in EDGES]


def driver_pin(net):
    """The output a net hangs on: its own pin, or the driver's first modelled output."""
    return net.driver_pin or drivers.describe(net.driver_cell).outputs[0]


def sample_nets(cells, folder=SAMPLE):
    """The sample nets whose driver is signed off; nets of other drivers are not read further."""
    nets = [tree.read_net(path) for path in sorted(Path(folder).glob("*.toml"))]
    return [net for net in nets if net.driver_cell in cells]


def node_index(built, name):
    return built.nodes.index(name)


# ---------------------------------------------------------------- decks

@dataclass
class Ladder:
    """SPICE lines of one discretised tree, with the SPICE node of every tree node."""
    lines: list[str] = field(default_factory=list)
    spice_node: dict[int, str] = field(default_factory=dict)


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
                out.lines.append(f"c{prefix}n{index} {parent} 0 {c:.6e}")
            continue
        node = f"{prefix}n{index}"
        out.spice_node[index] = node
        count = sections if c > 0.0 else 1
        ends = [parent] + [f"{node}_{k}" for k in range(1, count)] + [node]
        for k in range(count):
            out.lines.append(f"r{node}_{k} {ends[k]} {ends[k + 1]} {r / count:.6e}")
            if c > 0.0:
                out.lines.append(f"c{node}_{k}a {ends[k]} 0 {c / (2 * count):.6e}")
                out.lines.append(f"c{node}_{k}b {ends[k + 1]} 0 {c / (2 * count):.6e}")
    return out


def transistor_elements(net, built, sections, prefix=""):
    """Ladder plus the net's own lumped capacitors, the extracted load cells and the kit leak devices."""
    out = ladder(built, sections, prefix)
    for k, cap in enumerate(net.capacitors):
        out.lines.append(f"c{prefix}x{k} {out.spice_node[node_index(built, cap.node)]} 0 {cap.c:.6e}")
    for k, load in enumerate(net.loads):
        out.lines.append(load_instance(f"{prefix}load{k}", load, out.spice_node[node_index(built, load.node)]))
    for k, leak in enumerate(net.leaks):
        node = out.spice_node[node_index(built, leak.node)]
        if leak.kind != "poly":
            raise NotImplementedError(f"{net.path}: leak[{k}]: the {leak.kind} leak is not built yet")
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


def transistor_template(net, built, sections):
    text = (DECKS / "net_tran.sp").read_text()
    elements = transistor_elements(net, built, sections)
    text = text.replace("@DRIVER@", net.driver_cell).replace("@ELEMENTS@", "\n".join(elements.lines))
    return text, elements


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
    return ["v(b)"] + [f"v({elements.spice_node[index]})" for _, index in built.loads]


# ---------------------------------------------------------------- crossings

def crossing_after(t, v, level, rising, start, where):
    """First crossing of level in the given direction after start, by linear interpolation."""
    keep = t >= start
    found = response.crossing(t[keep], v[keep], level, rising)
    if not np.isfinite(found):
        raise MeasureError(f"{where}: no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                           f"after {start * 1e9:.3g} ns")
    return found


def settled(t, v, at, vdd, where):
    """The waveform is flat over the SETTLE window before `at`."""
    before = np.interp([at - SETTLE, at], t, v)
    if abs(before[1] - before[0]) > FLAT_SHARE * vdd:
        raise MeasureError(f"{where}: not settled before {at * 1e9:.3g} ns "
                           f"({before[0]:.4f} V to {before[1]:.4f} V)")
    return before[1]


# ---------------------------------------------------------------- levels and acceptance

def accept(name, levels, vdd, share=ACCEPT_SHARE):
    """Refuse a net whose B or load sits under share * vdd with the transistor driver holding it high."""
    low = {node: level for node, level in levels.items() if level < share * vdd}
    if low:
        worst = min(low, key=low.get)
        raise NetRefused(f"{name}: {worst} settles at {low[worst]:.4f} V, "
                         f"{100 * low[worst] / vdd:.2f}% of VDD, under {100 * share:.0f}%")


def dc_levels(nets, setting):
    """Transistor DC level at B, every load and every leak node, from an operating point of each net.

    One net a deck, because an operating point of all nets in one deck took 50 times as long.
    """
    includes = setting.with_cells(load.cell for net in nets for load in net.loads)

    def one(net):
        # levels do not depend on the leak's C or on the pin capacitances
        built = tree.build_tree(net, pin_caps_zero(net), {k: (0.0, 0.0) for k in range(len(net.leaks))})
        elements = transistor_elements(net, built, 1)
        block = [f"xdrv clk d vgnd vgnd vpwr vpwr b {net.driver_cell}", ".nodeset v(b)={vdd}", *elements.lines]
        template = (DECKS / "net_op.sp").read_text().replace("@NETS@", "\n".join(block))
        nodes = {"B": "b"}
        for item in (*net.loads, *net.leaks):
            nodes[item.node] = elements.spice_node[node_index(built, item.node)]
        batch = f"levels_{setting.corner.name}_{net.name}"
        data = spice.run(template, [spice.Job("op", {})], includes=includes, analysis="op",
                         vectors=[f"v({node})" for node in nodes.values()], batch=batch, root=setting.root,
                         workers=1)["op"]
        levels = {label: float(data[0, column]) for column, label in enumerate(nodes, start=1)}
        if levels["B"] < 0.5 * setting.corner.vdd:
            folder = spice.runs_folder(setting.root) / batch
            raise MeasureError(f"{folder}: the operating point holds B low ({levels['B']:.4f} V)")
        return net.name, levels

    return dict(parallel(one, nets))


def pin_caps_zero(net):
    return {(load.cell, load.pin): 0.0 for load in net.loads}


def parallel(function, items):
    workers = int(os.environ.get("WURC_WORKERS", len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(function, items))


# ---------------------------------------------------------------- trees

def measured_trees(nets, levels, setting):
    """Numeric trees with our own pin capacitances and leak values at each net's DC level."""
    includes = setting.with_cells(load.cell for net in nets for load in net.loads)
    loads = [load for net in nets for load in net.loads]
    pin_caps = characterise.load_capacitances(loads, setting.corner, includes, setting.root)
    requests = [(net, k, leak) for net in nets for k, leak in enumerate(net.leaks)]
    values = characterise.leak_gcs([(leak, levels[net.name][leak.node]) for net, _, leak in requests],
                                   setting.corner, setting.includes[:1], setting.root)
    leak_gc = {(net.name, k): value for (net, k, _), value in zip(requests, values)}
    built = {}
    for net in nets:
        built[net.name] = tree.build_tree(net, pin_caps, {k: leak_gc[(net.name, k)] for k in range(len(net.leaks))})
    return built, pin_caps


# ---------------------------------------------------------------- predictions

@dataclass
class Prediction:
    net: str
    model: str
    edge: str
    order: int
    fallback: str | None
    t_ab: float
    slew_b: float
    t_bc: list[float]
    t_ac: list[float]
    slew_load: list[float]
    ceff: float
    driver: response.CurrentDriver | linear.RampDriver | None
    miss: str | None = None


def predict_tree(net, built, models, vdd, names=drivers.NAMES):
    """Orders 1 to 3, both edges and each driver model; a failed lookup or load model is a 100% miss of that row,
    never a stop."""
    moments = admittance.upstream(built)
    transfers = elmore.downstream(built, moments)
    y = moments.y_node[0]
    pairs = [(float(transfers[index, 0]), float(transfers[index, 1])) for _, index in built.loads]
    loads = {}
    for order in ORDERS:
        try:
            loads[order] = lumped.load_model(y, order)
        except lumped.LoadModelError as error:
            loads[order] = error
    rows = []
    for model in names:
        for edge, rising in EDGES:
            try:
                driver, ceff = drivers.lookup_for_tree(models, net.driver_cell, rising, net.input_slew, y, vdd, model,
                                                       net.driver_pin or None)
            except Exception as error:  # the bench must run to the end under a planted fault
                rows += [missed(net, built, model, edge, order, f"lookup: {error}") for order in ORDERS]
                continue
            for order in ORDERS:
                load = loads[order]
                try:
                    if isinstance(load, Exception):
                        raise load
                    figures = driver.predict(load, pairs, vdd)
                except Exception as error:
                    rows.append(missed(net, built, model, edge, order, f"order {order}: {error}"))
                    continue
                rows.append(Prediction(net.name, model, edge, order, load.fallback, figures.t_ab, figures.slew_b,
                                       list(figures.t_bc), list(figures.t_ac), list(figures.slew), ceff, driver))
    return rows


def missed(net, built, model, edge, order, reason):
    count = len(built.loads)
    return Prediction(net.name, model, edge, order, None, np.nan, np.nan, [np.nan] * count, [np.nan] * count,
                      [np.nan] * count, np.nan, None, reason)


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


def engine_delays(built, driver, vdd):
    """Order-3 T_AB and every T_BC of one tree, for choosing the ladder's sections."""
    moments = admittance.upstream(built)
    transfers = elmore.downstream(built, moments)
    pairs = [(float(transfers[index, 0]), float(transfers[index, 1])) for _, index in built.loads]
    figures = driver.predict(lumped.load_model(moments.y_node[0], 3), pairs, vdd)
    return np.array([figures.t_ab, *figures.t_bc])


def sections_for(built, driver, vdd):
    """Smallest N up to MAX_SECTIONS whose ladder delays lie within 0.1% (or of 40 ps) of the distributed tree's."""
    exact = engine_delays(built, driver, vdd)
    scale = np.maximum(np.abs(exact), KNEE)
    for count in range(1, MAX_SECTIONS + 1):
        delays = engine_delays(discretise(built, count), driver, vdd)
        if np.all(np.abs(delays - exact) <= LADDER_SHARE * scale):
            return count
    return MAX_SECTIONS


# ---------------------------------------------------------------- references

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
    """The clock ramp, 0% to 100%, of a net's 20%-80% input slew."""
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


def transistor_period(net, settle):
    """The clock period of a net's transistor run, from its longest predicted settle time (None: no prediction)."""
    ramp = ramp_of(net)
    period = FALLBACK_PERIOD if settle is None else SETTLE_SPAN * settle + SETTLE + ramp

    # whole nanoseconds, because ngspice's pulse source stopped with "timestep too small" at a clock edge of a
    # 189.985 ns period; the rounding to 1 fs first keeps 13 ns from reading as 13.000000000000002
    return math.ceil(round(max(period, 2 * PHASE_RAMPS * ramp) / 1e-9, 6)) * 1e-9


def simulate_transistor(net, built, sections, setting, settle=None):
    includes = setting.with_cells(load.cell for load in net.loads)
    template, elements = transistor_template(net, built, sections)
    batch = f"transistor_{setting.corner.name}_{net.name}"
    period = transistor_period(net, settle)
    rise_edge, fall_edge = FIRST_EDGE + period, FIRST_EDGE + 2 * period
    data = spice.run(template, [spice.Job("net", {"ramp": ramp_of(net), "period": period})], includes=includes,
                     analysis=TRAN.format(stop=f"{fall_edge + period:.6e}"),
                     vectors=["v(clk)"] + watched(built, elements), batch=batch, root=setting.root, workers=1)["net"]
    where = str(spice.runs_folder(setting.root) / batch)
    t, clk, columns = data[:, 0], data[:, 1], [data[:, k] for k in range(2, data.shape[1])]
    vdd = setting.corner.vdd
    rows = []
    for edge, rising, start in (("rise", True, rise_edge), ("fall", False, fall_edge)):
        settled(t, columns[0], start, vdd, where)
        t_in = crossing_after(t, clk, 0.5 * vdd, True, start, where)
        rows.append(Reference(net.name, "transistor", edge, *edge_figures(t, columns, start, t_in, rising, vdd, where)))
    return rows


def simulate_rc(net, built, sections, predictions, setting, model, settle):
    """A driver model of each edge, as the prediction looked it up, into the linear ladder, run for SETTLE_SPAN
    times the model's own predicted settle time."""
    vdd = setting.corner.vdd
    jobs, found = [], []
    for edge, _ in EDGES:
        driver = next(row.driver for row in predictions if row.model == model and row.edge == edge and row.order == 3)
        if driver is None:
            continue
        jobs.append(spice.Job(edge, driver.spice_params()))
        found.append(driver)
    if not jobs:
        return []
    if model == "stage" and any(driver.stage is not found[0].stage for driver in found):
        raise MeasureError(f"{net.name}: the two edges' driver models hold different output stages")
    template, elements = rc_template(built, sections, found[0])
    stop = RC_INPUT + SETTLE_SPAN * settle
    batch = f"rc_reference_{setting.corner.name}_{model}_{net.name}"
    data = spice.run(template, jobs, includes=[], analysis=TRAN.format(stop=f"{stop:.6e}"),
                     vectors=watched(built, elements), batch=batch, root=setting.root, workers=1)
    rows = []
    for job in jobs:
        result = data[job.name]
        t, columns = result[:, 0], [result[:, k] for k in range(1, result.shape[1])]
        rising = job.name == "rise"
        where = str(spice.runs_folder(setting.root) / batch)
        rows.append(Reference(net.name, "rc_reference", job.name,
                              *edge_figures(t, columns, 0.0, RC_INPUT, rising, vdd, where), model=model))
    return rows


# ---------------------------------------------------------------- the whole study of one corner

@dataclass
class Study:
    nets: list
    levels: dict
    trees: dict
    pin_caps: dict
    predictions: list
    sections: dict
    transistor: list
    rc_reference: list


def expected_runs(nets, names, references):
    """The ngspice runs of a study: levels, pin capacitances, leaks and, with references, the transistor run and
    each model's rc_reference of both edges."""
    pins = {(load.cell, load.pin) for net in nets for load in net.loads}
    count = len(nets) + len(pins) + sum(len(net.leaks) for net in nets)
    return count + (len(nets) * (1 + len(EDGES) * len(names)) if references else 0)


def run_study(setting, models, nets, references=True, names=drivers.NAMES):
    vdd = setting.corner.vdd
    spice.expect(expected_runs(nets, names, references))
    levels = dc_levels(nets, setting)
    for net in nets:
        accept(net.name, {node: level for node, level in levels[net.name].items()
                          if node == "B" or node in {load.node for load in net.loads}}, vdd)
    trees, pin_caps = measured_trees(nets, levels, setting)
    predictions = {net.name: predict_tree(net, trees[net.name], models, vdd, names) for net in nets}

    # one ladder for every model, chosen on the first model's order-3 driver
    sections = {}
    for net in nets:
        driver = next((row.driver for row in predictions[net.name] if row.order == 3 and row.driver), None)
        sections[net.name] = sections_for(trees[net.name], driver, vdd) if driver else MAX_SECTIONS
    transistor, rc = [], []
    if references:
        settles = {net.name: settle_times(trees[net.name], predictions[net.name], vdd) for net in nets}
        transistor = sum(parallel(lambda net: simulate_transistor(net, trees[net.name], sections[net.name], setting,
                                                                  max(settles[net.name].values(), default=None)),
                                  nets), [])
        rc = sum(parallel(lambda job: simulate_rc(job[0], trees[job[0].name], sections[job[0].name],
                                                  predictions[job[0].name], setting, job[1],
                                                  settles[job[0].name].get(job[1])),
                          [(net, model) for model in names for net in nets]), [])
    flat = [row for net in nets for row in predictions[net.name]]
    return Study(nets, levels, trees, pin_caps, flat, sections, transistor, rc)


# ---------------------------------------------------------------- tables

def write_csv(path, header, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".tmp")
    with open(partial, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    partial.replace(path)


def ps(value):
    return "" if not np.isfinite(value) else f"{value * 1e12:.3f}"


def prediction_table(study):
    """Header and rows of the predictions, a row for each net, driver model, edge, order and load."""
    rows = []
    for row in study.predictions:
        for k, label in enumerate(label for label, _ in study.trees[row.net].loads):
            rows.append((row.net, row.model, row.edge, row.order, row.fallback or "", label, ps(row.t_ab),
                         ps(row.slew_b), ps(row.t_bc[k]), ps(row.t_ac[k]), ps(row.slew_load[k]),
                         "" if not np.isfinite(row.ceff) else f"{row.ceff * 1e15:.3f}",
                         study.sections.get(row.net, ""), row.miss or ""))
    return (["net", "driver_model", "edge", "order", "fallback", "load", "t_ab_ps", "slew_b_ps", "t_bc_ps",
             "t_ac_ps", "slew_load_ps", "ceff_ff", "sections", "miss"], rows)


CHECKED = (("t_ab", "T_AB"), ("slew_b", "slew at B"), ("t_bc", "T_BC"), ("t_ac", "T_AC"), ("slew_load", "slew"))


def _figure(source, key, load):
    """One figure of a prediction or reference row: of the load given, or of B where load is None."""
    if source is None:
        return np.nan
    found = getattr(source, key)
    return found if load is None else found[load]


def check_table(study):
    """Header and rows of each predicted figure beside its transistor and rc_reference figures, with the error
    against the transistor as the benches take it."""
    transistor = {(row.net, row.edge): row for row in study.transistor}
    linear = {(row.net, row.model, row.edge): row for row in study.rc_reference}
    rows = []
    for row in study.predictions:
        reference, own = transistor.get((row.net, row.edge)), linear.get((row.net, row.model, row.edge))
        labels = [label for label, _ in study.trees[row.net].loads]
        for key, name in CHECKED:
            per_load = isinstance(getattr(row, key), list)
            for k, label in enumerate(labels if per_load else [""]):
                predicted, measured, linear_figure = (_figure(source, key, k if per_load else None)
                                                      for source in (row, reference, own))
                error = "" if not np.isfinite(measured) else f"{accuracy.error_pct(predicted, measured):.3f}"
                rows.append((row.net, row.model, row.edge, row.order, label, name, ps(predicted), ps(measured),
                             ps(linear_figure), error, row.miss or ""))
    return (["net", "driver_model", "edge", "order", "load", "figure", "predicted_ps", "transistor_ps",
             "rc_reference_ps", "error_pct", "miss"], rows)


def write_tables(study, folder):
    write_csv(folder / "levels.csv", ["net", "node", "level_v"],
              [(name, node, f"{level:.5f}") for name, nodes in study.levels.items()
               for node, level in nodes.items()])
    write_csv(folder / "predictions.csv", *prediction_table(study))
    for name, references in (("transistor", study.transistor), ("rc_reference", study.rc_reference)):
        rows = []
        for row in references:
            for k, label in enumerate(label for label, _ in study.trees[row.net].loads):
                rows.append((row.net, *((row.model,) if name == "rc_reference" else ()), row.edge, label, ps(row.t_ab),
                             ps(row.slew_b), ps(row.t_bc[k]), ps(row.t_ac[k]), ps(row.slew_load[k])))
        write_csv(folder / f"{name}.csv",
                  ["net", *(("driver_model",) if name == "rc_reference" else ()), "edge", "load", "t_ab_ps",
                   "slew_b_ps", "t_bc_ps", "t_ac_ps", "slew_load_ps"], rows)

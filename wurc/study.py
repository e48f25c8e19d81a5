"""The study of the sample nets at one corner: levels, trees, predictions, their references and the tables."""

import csv
import dataclasses
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from wurc import accuracy, admittance, characterise, drivers, elmore, kit, linear, lumped, response, spice, tree
from wurc.drivers.cell import netlist_of
from wurc.references import (DECKS, EDGES, Block, MeasureError, NetRefused, b_slew, batch_name, deck_seconds,
                             device_count, driver_cells, driver_lines, driver_of, joined, node_index, parallel,
                             placement, ramp_of, run_joined, sections_of, simulate_rc, simulate_transistors, stage_of,
                             transistor_decks, transistor_elements, tree_settle)

SAMPLE = Path("tests/cases/nets")
CONFIG = Path("signoff/wurc.toml")
ARCS = Path("signoff/arcs.toml")

ACCEPT_SHARE = 0.85
ORDERS = (1, 2, 3)

# steps of the levels' input sweep
LEVEL_STEPS = 36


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


def sample_nets(cells, folder=SAMPLE):
    """The sample nets whose driver is signed off; nets of other drivers are not read further."""
    nets = [tree.read_net(path) for path in sorted(Path(folder).glob("*.toml"))]
    return [net for net in nets if net.driver_cell in cells]


# ---------------------------------------------------------------- levels and acceptance

def accept(name, levels, vdd, share=ACCEPT_SHARE):
    """Refuse a net whose B or load sits under share * vdd with the transistor driver holding it high."""
    low = {node: level for node, level in levels.items() if level < share * vdd}
    if low:
        worst = min(low, key=low.get)
        raise NetRefused(f"{name}: {worst} settles at {low[worst]:.4f} V, "
                         f"{100 * low[worst] / vdd:.2f}% of VDD, under {100 * share:.0f}%")


def level_variants(net):
    """The net as it is and, where it has an inactive driver, the same net with that driver's other inputs at the
    other rail, since a held-off output leaks differently with its input low and high."""
    flipped = [dataclasses.replace(leak, ties=tuple((pin, high if pin == kit.three_state(leak.cell)[1] else not high)
                                                    for pin, high in leak.ties))
               if leak.kind == "inactive_driver" else leak for leak in net.leaks]
    if flipped == list(net.leaks):
        return [net]
    inputs = ", ".join(f"{pin} {'high' if high else 'low'}" for leak in flipped if leak.kind == "inactive_driver"
                       for pin, high in leak.ties if pin != kit.three_state(leak.cell)[1])
    return [net, dataclasses.replace(net, name=f"{net.name} ({inputs})", leaks=tuple(flipped))]


def accept_levels(nets, levels, vdd):
    """Refuse the first net whose B or a load, in any of its level variants, sits under the acceptance level."""
    for net in nets:
        loads = {load.node for load in net.loads}
        for variant in level_variants(net):
            accept(variant.name, {node: level for node, level in levels[variant.name].items()
                                  if node == "B" or node in loads}, vdd)


def level_block(net, prefix, includes):
    """A net's block in the operating point, with its driver holding B high, and the tree nodes it watches.

    Levels do not depend on the leak's C or on the pin capacitances, and the load cells are left out: their
    inputs draw no DC current (the sample's levels moved by under 1e-10 V without them), while each cell costs
    more to set up in ngspice than the operating point itself.
    """
    cell, pin = driver_of(net)
    built = tree.build_tree(net, pin_caps_zero(net), {k: (0.0, 0.0) for k in range(len(net.leaks))})
    elements = transistor_elements(net, built, 1, prefix, loads=False)
    nodes = {"B": elements.spice_node[0]}
    for item in (*net.loads, *net.leaks):
        nodes[item.node] = elements.spice_node[node_index(built, item.node)]
    lines = [f"* {net.name}", *driver_lines(net, prefix, includes, True, cell.holding(pin, True), shared_input=True),
             *elements.lines]
    return Block(net.name, lines, [f"v({node})" for node in nodes.values()]), list(nodes)


def level_decks(nets, includes):
    """The nets joined into operating-point decks."""
    return joined(list(nets), lambda group: deck_seconds(device_count([net.driver_cell for net in group], includes)))


def dc_levels(nets, setting):
    """Transistor DC level at B, every load and every leak node, from operating points of the nets joined a few
    to a deck.

    The drivers' inputs share one source, swept up from low in LEVEL_STEPS, and the levels are those at its
    top. An operating point straight at the holding inputs left the output of dfrbp_1, sdfxtp_4 and dlclkp_4
    low whatever the nodeset, because their storage node behind a closed latch is free to take either state.
    Each step of the sweep starts from the one before, so the state stored while the input was low is carried
    to the top as the cell itself would carry it.
    """
    for net in nets:
        driver_of(net)
    includes = setting.with_cells(driver_cells(nets))
    template = (DECKS / "net_op.sp").read_text()
    vdd = setting.corner.vdd
    nets = [variant for net in nets for variant in level_variants(net)]

    def one(group):
        blocks, labels = zip(*(level_block(net, f"n{k}_", includes) for k, net in enumerate(group)))
        batch = batch_name("levels", setting.corner.name, [net.name for net in group])
        data = run_joined(template, blocks, includes=includes, analysis=f"dc vin 0 {vdd!r} {vdd / LEVEL_STEPS!r}",
                          batch=batch, root=setting.root)
        found = {}
        for net, names, columns in zip(group, labels, data):
            levels = {label: float(columns[-1, k]) for k, label in enumerate(names, start=1)}
            if levels["B"] < 0.5 * vdd:
                folder = spice.runs_folder(setting.root) / batch
                raise MeasureError(f"{folder}: the operating point holds B of {net.name} low ({levels['B']:.4f} V)")
            found[net.name] = levels
        return found

    return {name: levels for part in parallel(one, level_decks(nets, includes)) for name, levels in part.items()}


def pin_caps_zero(net):
    return {(load.cell, load.pin): 0.0 for load in net.loads}


# ---------------------------------------------------------------- trees

def measured_trees(nets, levels, setting):
    """Each net's numeric trees by edge, with our own pin capacitances and leak values, the pin capacitances, and
    each net's leak values (G, C rising, C falling) by leak.

    G comes from the AC run at the leak node's DC level. A poly leak's C is that run's too, the same for both
    edges. An inactive driver's C is the one each edge sees, from an edge run of the cell as the net file ties it
    (characterise.edge_capacitances), since its off-state capacitance moves with the level it passes."""
    includes = setting.with_cells(load.cell for net in nets for load in net.loads)
    loads = [load for net in nets for load in net.loads]
    pin_caps = characterise.load_capacitances(loads, setting.corner, includes, setting.root)
    requests = [(net, k, leak) for net in nets for k, leak in enumerate(net.leaks)]
    inactive = {leak.cell for _, _, leak in requests if leak.kind == "inactive_driver"}
    netlists = {cell: netlist_of(cell, setting.with_cells([cell])) for cell in inactive}
    asked = [(leak, levels[net.name][leak.node]) for net, _, leak in requests]
    values = characterise.leak_gcs(asked, setting.corner, setting.includes[:1], setting.root, netlists)
    driven = [(leak, level) for leak, level in asked if leak.kind == "inactive_driver"]
    edges = iter(characterise.edge_capacitances(driven, setting.corner, setting.includes[:1], setting.root, netlists))
    leak_gc = {}
    for (net, k, leak), (g, c) in zip(requests, values):
        leak_gc[(net.name, k)] = (g, *next(edges)) if leak.kind == "inactive_driver" else (g, c, c)
    built, leaks = {}, {}
    for net in nets:
        leaks[net.name] = {k: leak_gc[(net.name, k)] for k in range(len(net.leaks))}
        built[net.name] = edge_trees(net, pin_caps, leaks[net.name])
    return built, pin_caps, leaks


def edge_trees(net, pin_caps, leak_values):
    """The net's tree for each edge, from leak values (G, C rising, C falling) by leak; where every leak's two C
    agree, both edges share one tree."""
    chosen = {edge: {k: (g, c_rise if rising else c_fall) for k, (g, c_rise, c_fall) in leak_values.items()}
              for edge, rising in EDGES}
    rise = tree.build_tree(net, pin_caps, chosen["rise"])
    return {"rise": rise, "fall": rise if chosen["fall"] == chosen["rise"] else
            tree.build_tree(net, pin_caps, chosen["fall"])}


def net_sections(trees):
    """The ladder's sections of a net: the larger N of its edges' trees."""
    return max(sections_of(built) for built in unique_trees(trees))


def unique_trees(trees):
    """The distinct trees of a net's edges, each once."""
    return list({id(built): built for built in trees.values()}.values())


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


def predict_tree(net, trees, models, vdd, names=drivers.NAMES):
    """Orders 1 to 3, both edges and each driver model, each edge on its own tree; a failed lookup or load model
    is a 100% miss of that row, never a stop."""
    swept = {}
    for built in unique_trees(trees):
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
        swept[id(built)] = (y, pairs, loads)
    rows = []
    for model in names:
        for edge, rising in EDGES:
            built = trees[edge]
            y, pairs, loads = swept[id(built)]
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
    leak_gc: dict = field(default_factory=dict)


def expected_runs(nets, setting):
    """The ngspice runs of a study before its references: the levels' decks, the pin capacitances, the leaks and
    each inactive driver's two edges."""
    pins = {(load.cell, load.pin) for net in nets for load in net.loads}
    decks = level_decks([variant for net in nets for variant in level_variants(net)],
                        setting.with_cells(driver_cells(nets)))
    edges = sum(2 for net in nets for leak in net.leaks if leak.kind == "inactive_driver")
    return len(decks) + len(pins) + sum(len(net.leaks) for net in nets) + edges


REFERENCES = ("transistor", "rc")


def run_study(setting, models, nets, references=True, names=drivers.NAMES):
    """Levels, trees and predictions of the nets, and the references asked for: True for both, False for none,
    or some of REFERENCES. The nets bench takes the transistor runs alone and the rc bench the rc_reference runs."""
    references = set(REFERENCES if references is True else references or ())
    if not references <= set(REFERENCES):
        raise ValueError(f"references {sorted(references)}: choose from {', '.join(REFERENCES)}")
    vdd = setting.corner.vdd
    for net in nets:
        driver_of(net)
    spice.expect(expected_runs(nets, setting))
    levels = dc_levels(nets, setting)
    accept_levels(nets, levels, vdd)
    trees, pin_caps, leak_gc = measured_trees(nets, levels, setting)
    predictions = {net.name: predict_tree(net, trees[net.name], models, vdd, names) for net in nets}

    sections = {net.name: net_sections(trees[net.name]) for net in nets}
    transistor, rc = [], []
    if "transistor" in references:
        includes = setting.with_cells(driver_cells(nets))
        runs = []
        for net in nets:
            # the transistor deck holds the cells themselves, so its ladder is the same on either edge's tree,
            # while its timing takes the slower edge's settling and the faster edge's slew
            stage = stage_of(models, net)
            distinct = unique_trees(trees[net.name])
            settle = None if stage is None else max(tree_settle(built, stage, ramp_of(net), vdd) for built in distinct)
            slew = None if stage is None else min(b_slew(built, stage, vdd) for built in distinct)
            runs.append(placement(net, trees[net.name]["rise"], sections[net.name], settle,
                                  device_count(driver_cells([net]), includes), slew))
        decks = transistor_decks(runs)
        spice.expect(len(decks))
        order = {net.name: k for k, net in enumerate(nets)}
        transistor = sorted(simulate_transistors(decks, setting), key=lambda row: (order[row.net], row.edge != "rise"))
    if "rc" in references:
        linear_runs = [(net, model, edge) for model in names for net in nets for edge, _ in EDGES
                       if any(row.driver for row in predictions[net.name]
                              if (row.model, row.edge, row.order) == (model, edge, 3))]
        spice.expect(len(linear_runs))
        rc = sum(parallel(lambda job: simulate_rc(job[0], trees[job[0].name][job[2]], sections[job[0].name],
                                                  predictions[job[0].name], setting, job[1], job[2]),
                          linear_runs), [])
    flat = [row for net in nets for row in predictions[net.name]]
    return Study(nets, levels, trees, pin_caps, flat, sections, transistor, rc, leak_gc)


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
        for k, label in enumerate(label for label, _ in study.trees[row.net][row.edge].loads):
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
        labels = [label for label, _ in study.trees[row.net][row.edge].loads]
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


def largest_x(built):
    """The largest x = R * y0 of rule 2 over the tree's segments, y0 being the conductance below each one."""
    below = np.array(built.g_node, dtype=float)
    for index in range(len(built.nodes) - 1, 0, -1):
        below[int(built.parent[index])] += below[index]
    return max((float(built.r[index]) * below[index] for index in range(1, len(built.nodes))), default=0.0)


def leak_table(study):
    """Each leak's measured G at its node's DC level, the C that each edge takes, and the largest x they give on
    the net."""
    rows = []
    for net in study.nets:
        for k, leak in enumerate(net.leaks):
            g, c_rise, c_fall = study.leak_gc[net.name][k]
            rows.append((net.name, k, leak.kind, leak.cell or leak.device, leak.node,
                         f"{study.levels[net.name][leak.node]:.5f}", f"{g:.6e}", f"{c_rise * 1e15:.5f}",
                         f"{c_fall * 1e15:.5f}", f"{largest_x(study.trees[net.name]['rise']):.4e}"))
    return ["net", "leak", "kind", "device", "node", "level_v", "g_s", "c_rise_ff", "c_fall_ff", "largest_x"], rows


def write_tables(study, folder):
    write_csv(folder / "levels.csv", ["net", "node", "level_v"],
              [(name, node, f"{level:.5f}") for name, nodes in study.levels.items()
               for node, level in nodes.items()])
    if study.leak_gc:
        write_csv(folder / "leaks.csv", *leak_table(study))
    write_csv(folder / "predictions.csv", *prediction_table(study))
    for name, references in (("transistor", study.transistor), ("rc_reference", study.rc_reference)):
        rows = []
        for row in references:
            for k, label in enumerate(label for label, _ in study.trees[row.net][row.edge].loads):
                rows.append((row.net, *((row.model,) if name == "rc_reference" else ()), row.edge, label, ps(row.t_ab),
                             ps(row.slew_b), ps(row.t_bc[k]), ps(row.t_ac[k]), ps(row.slew_load[k])))
        write_csv(folder / f"{name}.csv",
                  ["net", *(("driver_model",) if name == "rc_reference" else ()), "edge", "load", "t_ab_ps",
                   "slew_b_ps", "t_bc_ps", "t_ac_ps", "slew_load_ps"], rows)

"""The drivers and nets benches that signoff runs, and the error figures they print."""

import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from wurc import accuracy, drivers, references, spice, sta, study
from wurc.accuracy import MISS_PCT, error_pct, worst


class BenchError(accuracy.AccuracyError):
    pass


# ---------------------------------------------------------------- arcs

def gating_arcs(cells, corner, arcs=study.ARCS):
    """The arcs each model's figures are taken over, as model -> cell -> edges.

    The stage model's are its signed-off arcs. The thevenin model's are its signed-off arcs too once it has one;
    until then its figures can only be printed, and they are taken over every arc of the cells run.
    """
    found = {model: study.signed_off_arcs(cells, corner, model, arcs) for model in drivers.NAMES}
    if not any(found["thevenin"].values()):
        found["thevenin"] = {cell: study.arc_edges(cell) for cell in cells}
    return found


def left_out(signed):
    """The edges of the cells run that a model's figures are not taken over, as model -> cell -> edges."""
    return {model: {cell: [name for name in study.arc_edges(cell) if name not in edges] for cell, edges in cells.items()}
            for model, cells in signed.items()}


def _taken(signed, model, cell, edge):
    return signed is None or edge in signed.get(model, {}).get(cell, ())


# ---------------------------------------------------------------- nets

FIGURES = ["driver_delay_error_pct", "leaky_driver_delay_error_pct", "path_error_pct", "leaky_path_error_pct",
           "order1_driver_delay_error_pct", "order2_driver_delay_error_pct", "order1_path_error_pct",
           "order2_path_error_pct", "wire_delay_error_pct", "thevenin_driver_delay_error_pct",
           "thevenin_path_error_pct"]


def net_classes(result, signed=None, timing=None):
    """Every error of the nets bench, by figure name, on the arcs given (model -> cell -> edges; None: all).

    The stage model gives the gating rows at order 3 and the printed rows of orders 1 and 2; the thevenin model
    gives its own order-3 rows. Where OpenSTA has timed the SDF of the stage model's order-3 predictions, that
    path's T_AC enters the path rows beside the engine's.
    """
    leaky = {net.name for net in result.nets if net.leaks}
    cells = ({net.name: (net.driver_cell, references.driver_pin(net)) for net in result.nets}
             if signed is not None else {})
    transistor = {(row.net, row.edge): row for row in result.transistor}
    through_sdf = None
    if timing is not None:
        through_sdf = {(row.net, row.edge): row for row in timing.of("wurc", sta.DEFAULT, "sdf")}
    absent = set() if timing is None else set(timing.absent.get(sta.Run("wurc", sta.DEFAULT, "sdf").label, ()))
    classes = {name: [] for name in FIGURES}
    for row in result.predictions:
        if signed is not None and not _taken(signed, row.model, cells[row.net][0], f"{cells[row.net][1]} {row.edge}"):
            continue
        ref = transistor.get((row.net, row.edge))
        if ref is None:
            raise BenchError(f"{row.net} {row.edge}: no transistor reference")
        tag = f"{row.net} {row.edge}"
        delay = (tag, error_pct(row.t_ab, ref.t_ab))
        paths = [(f"{tag} load {k}", error_pct(row.t_ac[k], ref.t_ac[k])) for k in range(len(ref.t_ac))]
        wires = [(f"{tag} load {k}", error_pct(row.t_bc[k], ref.t_bc[k])) for k in range(len(ref.t_bc))]
        if row.model == "thevenin":
            if row.order == 3:
                classes["thevenin_driver_delay_error_pct"].append(delay)
                classes["thevenin_path_error_pct"] += paths
        elif row.order == 3:
            if through_sdf is not None and row.net not in absent:
                paths += sdf_paths(through_sdf.get((row.net, row.edge)), ref, tag)
            classes["driver_delay_error_pct"].append(delay)
            classes["path_error_pct"] += paths
            classes["wire_delay_error_pct"] += wires
            if row.net in leaky:
                classes["leaky_driver_delay_error_pct"].append(delay)
                classes["leaky_path_error_pct"] += paths
        else:
            classes[f"order{row.order}_driver_delay_error_pct"].append(delay)
            classes[f"order{row.order}_path_error_pct"] += paths
    return classes


def sdf_paths(timed, ref, tag):
    """The errors of OpenSTA's path through the SDF to each load; a net the SDF run did not time misses whole."""
    if timed is None:
        return [(f"{tag} (no SDF path)", MISS_PCT)]
    return [(f"{tag} load {k} SDF", error_pct(timed.t_ac[k], ref.t_ac[k])) for k in range(len(ref.t_ac))]


PEERS = ("driver_delay_error_pct", "leaky_driver_delay_error_pct", "path_error_pct", "leaky_path_error_pct")


def peer_classes(result, timing, liberty, calculator, instance=False):
    """The T_AB and T_AC errors of one OpenSTA calculator on one Liberty, from the SPEF, over every net it timed,
    plain and leaky apart. OpenSTA sees a leak's capacitance alone: an inactive driver as the capacitance the
    method takes for each edge, or, with instance, as the three-state cell itself on the net."""
    leaky = {net.name for net in result.nets if net.leaks}
    transistor = {(row.net, row.edge): row for row in result.transistor}
    classes = {name: [] for name in PEERS}
    for row in timing.of(liberty, calculator, instance=instance):
        ref = transistor.get((row.net, row.edge))
        if ref is None:
            raise BenchError(f"{row.net} {row.edge}: no transistor reference")
        tag = f"{row.net} {row.edge}"
        kind = "leaky_" if row.net in leaky else ""
        classes[f"{kind}driver_delay_error_pct"].append((tag, error_pct(row.t_ab, ref.t_ab)))
        classes[f"{kind}path_error_pct"] += [(f"{tag} load {k}", error_pct(row.t_ac[k], ref.t_ac[k]))
                                             for k in range(len(ref.t_ac))]
    return classes


def print_worst(classes, out=None, log=None):
    out, log = out or sys.stdout, log or sys.stderr
    for name in classes:
        found = worst(classes[name])
        print(f"{name} = {found.value:.4f}", file=out)
        print(f"{name}: {found.value:.4f} at {found.where}", file=log)


def print_left_out(classes, log=None):
    """The worst figures of arcs left out of the sign-off, for their pending rows; these gate nothing."""
    log = log or sys.stderr
    for name, rows in classes.items():
        if rows:
            found = worst(rows)
            print(f"not signed off: {name}: {found.value:.4f} at {found.where}", file=log)


def models_path(setting):
    return setting.root / "drivers" / f"{setting.corner.name}.toml"


def signoff_setting():
    """The corner, header and netlist that signoff gives; run folders go under $SIGNOFF_DIR."""
    os.environ["WURC_RUNS"] = str(Path(os.environ["SIGNOFF_DIR"]) / "runs")
    return study.Setting.from_signoff()


def sample_study(references):
    """The signoff corner, the signed-off cells, and the study of their sample nets with the references given."""
    setting = signoff_setting()
    cells = study.signed_off_cells()
    models = drivers.read_models(models_path(setting))
    return setting, cells, study.run_study(setting, models, study.sample_nets(cells), references=references)


def bench_nets():
    setting, cells, result = sample_study(("transistor",))
    for row in result.predictions:
        if row.miss:
            print(f"miss: {row.net} {row.model} {row.edge} order {row.order}: {row.miss}", file=sys.stderr)
    folder = Path(os.environ.get("SIGNOFF_DIR", setting.root / "bench"))
    study.write_tables(result, folder)
    timing = sta.time_study(result, setting.corner.name, folder / "sta", setting.root)
    study.write_csv(folder / "opensta.csv", *sta.table(timing, result.nets))
    signed = gating_arcs(cells, setting.corner.name)
    classes = net_classes(result, signed, timing)
    peers = peer_classes(result, timing, "wurc", sta.DEFAULT)
    classes.update({f"opensta_{name}": rows for name, rows in peers.items()})
    print_worst(classes)
    print_left_out(net_classes(result, left_out(signed), timing))
    for line in driver_summaries(result, signed, timing) + peer_summaries(result, timing) + sta.notes(timing):
        print(line, file=sys.stderr)
    print(runs_line(), file=sys.stderr)


def runs_line():
    cached, made = spice.tally()
    return f"ngspice: {cached} runs from the cache, {made} made"


def peer_summaries(result, timing):
    """The worst and median T_AB and T_AC error of every OpenSTA calculator and Liberty, for the bench log."""
    lines = []
    for run in sta.runs():
        if run.source != "spef" or run.label in timing.not_run:
            continue
        for instance in (False, True):
            form = ", inactive drivers as instances" if instance else ""
            for name, rows in peer_classes(result, timing, run.liberty, run.calculator, instance).items():
                if rows:
                    found = worst(rows)
                    median = float(np.median([abs(value) for _, value in rows]))
                    leaky = name.startswith("leaky") and not instance
                    seen = " (OpenSTA sees the leak's capacitance alone)" if leaky else ""
                    lines.append(f"opensta {run.liberty} {run.calculator}{form}: {name}: {found.value:.4f} at "
                                 f"{found.where}, median {median:.4f}{seen}")
    return lines


LEAKY = ("leaky_driver_delay_error_pct", "leaky_path_error_pct")


def of_driver(result, cell):
    """The study's rows of one driver's nets."""
    names = {net.name for net in result.nets if net.driver_cell == cell}
    return dataclasses.replace(
        result, nets=[net for net in result.nets if net.name in names],
        predictions=[row for row in result.predictions if row.net in names],
        transistor=[row for row in result.transistor if row.net in names],
        rc_reference=[row for row in result.rc_reference if row.net in names])


def driver_summaries(result, signed, timing=None):
    """The leaky rows of each driver's own nets, so that a planted fault's catch can be read driver by driver."""
    lines = []
    for cell in sorted({net.driver_cell for net in result.nets}):
        classes = net_classes(of_driver(result, cell), signed, timing)
        for name in LEAKY:
            if classes[name]:
                found = worst(classes[name])
                lines.append(f"driver {cell}: {name}: {found.value:.4f} at {found.where}")
    return lines


# ---------------------------------------------------------------- rc

def rc_classes(result, signed=None):
    """The stage model's order-3 T_AC against its own rc_reference, the driver as the prediction looked it up into
    the same ladder, on the arcs given: the error of the load models and the Elmore step alone."""
    cells = ({net.name: (net.driver_cell, references.driver_pin(net)) for net in result.nets}
             if signed is not None else {})
    linear = {(row.net, row.edge): row for row in result.rc_reference if row.model == "stage"}
    classes = {"path_error_pct": []}
    for row in result.predictions:
        if (row.model, row.order) != ("stage", 3):
            continue
        if signed is not None and not _taken(signed, row.model, cells[row.net][0], f"{cells[row.net][1]} {row.edge}"):
            continue
        tag = f"{row.net} {row.edge}"
        rc = linear.get((row.net, row.edge))
        if rc is None:
            classes["path_error_pct"].append((f"{tag} (no rc_reference)", MISS_PCT))
        else:
            classes["path_error_pct"] += [(f"{tag} load {k}", error_pct(row.t_ac[k], rc.t_ac[k]))
                                          for k in range(len(rc.t_ac))]
    return classes


def rc_summaries(result):
    """The worst T_AB and T_AC of each driver model and order against that model's rc_reference, over every arc."""
    linear = {(row.net, row.model, row.edge): row for row in result.rc_reference}
    found = {}
    for row in result.predictions:
        rc = linear.get((row.net, row.model, row.edge))
        if rc is None:
            continue
        tag = f"{row.net} {row.edge}"
        entry = found.setdefault((row.model, row.order), {"driver_delay_error_pct": [], "path_error_pct": []})
        entry["driver_delay_error_pct"].append((tag, error_pct(row.t_ab, rc.t_ab)))
        entry["path_error_pct"] += [(f"{tag} load {k}", error_pct(row.t_ac[k], rc.t_ac[k]))
                                    for k in range(len(rc.t_ac))]
    lines = []
    for (model, order), classes in sorted(found.items()):
        for name, rows in classes.items():
            found_worst = worst(rows)
            lines.append(f"rc {model} order {order}: {name}: {found_worst.value:.4f} at {found_worst.where}")
    return lines


def bench_rc():
    setting, cells, result = sample_study(("rc",))
    signed = gating_arcs(cells, setting.corner.name)
    print_worst(rc_classes(result, signed))
    print_left_out(rc_classes(result, left_out(signed)))
    for line in rc_summaries(result):
        print(line, file=sys.stderr)
    print(runs_line(), file=sys.stderr)


# ---------------------------------------------------------------- drivers

# the bound that a driver model's arc must meet at every hold-out point to be signed off
HOLDOUT_BOUND = 5.0

HOLDOUT_FIGURES = {"stage": ("delay_error_pct", "slew_error_pct"),
                   "thevenin": ("thevenin_delay_error_pct", "thevenin_slew_error_pct")}


def holdout_classes(points, playbacks, signed):
    """The drivers bench's figures on the arcs given (model -> cell -> edges) and on the others.

    The playback of either model checks the waveform engine, not the model, so it enters one figure over the
    arcs each model's figures are taken over.
    """
    names = [name for pair in HOLDOUT_FIGURES.values() for name in pair] + ["playback_error_pct"]
    classes, others = {name: [] for name in names}, {name: [] for name in names}
    for cell, cell_points in points.items():
        for point in cell_points:
            into = classes if _taken(signed, point.model, cell, f"{point.pin} {point.edge}") else others
            delay, slew = HOLDOUT_FIGURES[point.model]
            into[delay].append((point.where, point.delay_error_pct))
            into[slew].append((point.where, point.slew_error_pct))
        for point in playbacks[cell]:
            into = classes if _taken(signed, point.model, cell, f"{point.pin} {point.edge}") else others
            into["playback_error_pct"].append((f"{point.model} {point.where}", point.error_pct))
    return classes, others


def arc_summaries(points, corner):
    """Each model's arc by cell, corner and edge, with its worst delay and slew at the hold-out points and whether
    both lie within HOLDOUT_BOUND."""
    lines = []
    for cell, cell_points in points.items():
        for model in drivers.NAMES:
            for edge in study.arc_edges(cell):
                chosen = [point for point in cell_points if point.model == model and f"{point.pin} {point.edge}" == edge]
                if not chosen:
                    continue
                delay = worst((point.where, point.delay_error_pct) for point in chosen)
                slew = worst((point.where, point.slew_error_pct) for point in chosen)
                verdict = "within" if max(delay.value, slew.value) <= HOLDOUT_BOUND else "past"
                lines.append(f"{model} arc {cell}/{corner}/{edge.replace(' ', '/')}: {verdict} {HOLDOUT_BOUND:g}%: delay "
                             f"{delay.value:.2f}% at {delay.where}; slew {slew.value:.2f}% at {slew.where}")
    return lines


def bench_drivers():
    setting = signoff_setting()
    models = drivers.read_models(models_path(setting))
    cells = study.signed_off_cells()
    signed = gating_arcs(cells, setting.corner.name)
    listed = {model: study.signed_off_arcs(cells, setting.corner.name, model) for model in drivers.NAMES}
    points, playbacks, rows = {}, {}, []
    for cell in cells:
        start = time.monotonic()
        looked_up = drivers.holdout_lookups(models, cell, setting.corner, drivers.NAMES)
        points[cell] = drivers.holdout_errors(models, cell, setting.corner, setting.with_cells([cell]),
                                              drivers.NAMES, setting.root, drivers=looked_up)
        playbacks[cell] = drivers.playback_errors(models, cell, setting.corner, drivers.NAMES, setting.root,
                                                  drivers=looked_up)
        print(f"wurc bench drivers: {cell}: {time.monotonic() - start:.0f} s", file=sys.stderr)
        for point in points[cell]:
            ceff = f"{point.ceff * 1e15:.3f}" if math.isfinite(point.ceff) else ""
            rows.append((point.where, point.model, point.pin, point.edge,
                         "yes" if _taken(listed, point.model, cell, f"{point.pin} {point.edge}") else "no", ceff,
                         study.ps(point.t_ab), study.ps(point.t_ab_spice), study.ps(point.slew),
                         study.ps(point.slew_spice), f"{point.delay_error_pct:.3f}", f"{point.slew_error_pct:.3f}"))
    study.write_csv(Path(os.environ["SIGNOFF_DIR"]) / "holdout.csv",
                    ["point", "driver_model", "pin", "edge", "signed_off", "ceff_ff", "t_ab_ps", "t_ab_ngspice_ps",
                     "slew_ps", "slew_ngspice_ps", "delay_error_pct", "slew_error_pct"], rows)
    classes, others = holdout_classes(points, playbacks, signed)
    print_worst(classes)
    print_left_out(others)
    for line in arc_summaries(points, setting.corner.name):
        print(line, file=sys.stderr)
    for model in drivers.NAMES:
        found = worst((point.where, point.error_pct) for cell in cells for point in playbacks[cell]
                      if point.model == model)
        print(f"{model} playback: {found.value:.4f} at {found.where}", file=sys.stderr)

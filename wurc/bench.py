"""The drivers and nets benches that signoff runs, and the error figures they print."""

import os
import sys
from pathlib import Path

from wurc import accuracy, drivers, study
from wurc.accuracy import MISS_PCT, error_pct, worst



class BenchError(accuracy.AccuracyError):
    pass


# ---------------------------------------------------------------- nets

def net_classes(result, signed=None):
    """Every error of the nets bench, by figure name, on the signed-off edges (cell -> edges; None: all)."""
    leaky = {net.name for net in result.nets if net.leaks}
    cells = {net.name: net.driver_cell for net in result.nets} if signed is not None else {}
    transistor = {(row.net, row.edge): row for row in result.transistor}
    linear = {(row.net, row.edge): row for row in result.rc_reference}
    classes = {name: [] for name in FIGURES}
    for row in result.predictions:
        if signed is not None and row.edge not in signed.get(cells[row.net], ()):
            continue
        ref = transistor.get((row.net, row.edge))
        if ref is None:
            raise BenchError(f"{row.net} {row.edge}: no transistor reference")
        tag = f"{row.net} {row.edge}"
        delay = (tag, error_pct(row.t_ab, ref.t_ab))
        paths = [(f"{tag} load {k}", error_pct(row.t_ac[k], ref.t_ac[k])) for k in range(len(ref.t_ac))]
        wires = [(f"{tag} load {k}", error_pct(row.t_bc[k], ref.t_bc[k])) for k in range(len(ref.t_bc))]
        if row.order == 3:
            classes["driver_delay_error_pct"].append(delay)
            classes["path_error_pct"] += paths
            classes["wire_delay_error_pct"] += wires
            if row.net in leaky:
                classes["leaky_driver_delay_error_pct"].append(delay)
                classes["leaky_path_error_pct"] += paths
            rc = linear.get((row.net, row.edge))
            if rc is None:
                classes["rc_reference_path_error_pct"].append((f"{tag} (no rc_reference)", MISS_PCT))
            else:
                classes["rc_reference_path_error_pct"] += [
                    (f"{tag} load {k}", error_pct(row.t_ac[k], rc.t_ac[k])) for k in range(len(rc.t_ac))]
        else:
            classes[f"order{row.order}_driver_delay_error_pct"].append(delay)
            classes[f"order{row.order}_path_error_pct"] += paths
    return classes


FIGURES = ["driver_delay_error_pct", "leaky_driver_delay_error_pct", "path_error_pct", "leaky_path_error_pct",
           "order1_driver_delay_error_pct", "order2_driver_delay_error_pct", "order1_path_error_pct",
           "order2_path_error_pct", "wire_delay_error_pct", "rc_reference_path_error_pct"]


def print_worst(classes, out=None, log=None):
    out, log = out or sys.stdout, log or sys.stderr
    for name in classes:
        found = worst(classes[name])
        print(f"{name} = {found.value:.4f}", file=out)
        print(f"{name}: {found.value:.4f} at {found.where}", file=log)


def left_out(signed):
    """The edges of the signed-off cells that are not signed off, as cell -> edges."""
    return {cell: [name for name, _ in study.EDGES if name not in edges] for cell, edges in signed.items()}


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


def bench_nets():
    setting = signoff_setting()
    cells = study.signed_off_cells()
    nets = study.sample_nets(cells)
    models = drivers.read_models(models_path(setting))
    result = study.run_study(setting, models, nets)
    for row in result.predictions:
        if row.miss:
            print(f"miss: {row.net} {row.edge} order {row.order}: {row.miss}", file=sys.stderr)
    study.write_tables(result, Path(os.environ.get("SIGNOFF_DIR", setting.root / "bench")))
    signed = study.signed_off_edges(cells)
    print_worst(net_classes(result, signed))
    print_left_out(net_classes(result, left_out(signed)))


# ---------------------------------------------------------------- drivers

def bench_drivers():
    setting = signoff_setting()
    models = drivers.read_models(models_path(setting))
    signed = study.signed_off_edges(study.signed_off_cells())
    names = ("delay_error_pct", "slew_error_pct", "playback_error_pct")
    classes, others, rows = {name: [] for name in names}, {name: [] for name in names}, []
    for cell, edges in signed.items():
        looked_up = drivers.holdout_lookups(models, cell, setting.corner)
        for point in drivers.holdout_errors(models, cell, setting.corner, setting.includes, setting.root,
                                            drivers=looked_up):
            into = classes if point.edge in edges else others
            into["delay_error_pct"].append((point.where, point.delay_error_pct))
            into["slew_error_pct"].append((point.where, point.slew_error_pct))
            rows.append((point.where, point.edge, "yes" if point.edge in edges else "no", f"{point.ceff * 1e15:.3f}",
                         study.ps(point.t_ab), study.ps(point.t_ab_spice), study.ps(point.slew),
                         study.ps(point.slew_spice), f"{point.delay_error_pct:.3f}", f"{point.slew_error_pct:.3f}"))
        for point in drivers.playback_errors(models, cell, setting.corner, setting.root, drivers=looked_up):
            (classes if point.edge in edges else others)["playback_error_pct"].append((point.where, point.error_pct))
    study.write_csv(Path(os.environ["SIGNOFF_DIR"]) / "holdout.csv",
                    ["point", "edge", "signed_off", "ceff_ff", "t_ab_ps", "t_ab_ngspice_ps", "slew_ps",
                     "slew_ngspice_ps", "delay_error_pct", "slew_error_pct"], rows)
    print_worst(classes)
    print_left_out(others)

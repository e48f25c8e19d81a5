"""Driver models of each arc, fitted to the same ngspice runs of the extracted cell: the stage model, which the
benches sign off, and the paper's ramp behind a resistor (thevenin), which is reported beside it."""

import os
import tomllib
from pathlib import Path

import numpy as np
import tomli_w

import wurc
from wurc import kit, spice
from wurc.drivers import stage, thevenin
from wurc.drivers.cell import CellError, DriverCell, describe
from wurc.drivers.common import (AXES, EDGES, GRIDS, Arc, DriverError, DriverModels, FitRun, GridError, Point,
                                 charge_capacitance, figures, fit_all, fit_grid, fit_points, grid_leaks, hold_levels,
                                 holdout_errors, holdout_lookups, holdout_points, interpolate, lookup_for_tree,
                                 measure, playback_errors, refuse_low, run_timing, run_transistor)
from wurc.drivers.stage import StageModel
from wurc.drivers.thevenin import TheveninModel

MODELS = {"stage": stage, "thevenin": thevenin}
NAMES = tuple(MODELS)

__all__ = ["AXES", "EDGES", "GRIDS", "MODELS", "NAMES", "Arc", "CellError", "DriverCell", "DriverError", "DriverModels",
           "GridError", "Point", "describe",
           "StageModel", "TheveninModel", "charge_capacitance", "fit", "fit_grid", "fit_points", "holdout_errors",
           "holdout_lookups", "holdout_points", "interpolate", "lookup_for_tree", "playback_errors", "read_models"]


def fit(cell, corner, includes, root=Path("build"), grids=GRIDS, workers=None) -> Path:
    """Fit both models of each modelled output of the cell at a corner from one set of transistor runs, and write
    their tables into build/drivers/CORNER.toml.

    Before any run the cell's level against every leak of both grids is taken, and grids that pull it under 85% of
    VDD are refused.
    """
    spec = kit.corner(corner)
    root = Path(root)
    wiring = describe(cell, grids)
    points = fit_points(cell, spec.name, grids)
    slews, loads, leaks, _ = fit_grid(cell, spec.name, grids)
    spice.expect(len(wiring.outputs) * (len(grid_leaks(cell, spec.name, grids)) + len(points)
                                        + stage.run_count(spec)))
    refuse_low(hold_levels(wiring, spec.name, includes, root, grids, workers), spec.vdd, f"{grids}: {cell} at {spec.name}")

    cell_tables = {}
    for pin in wiring.outputs:
        cell_tables[pin] = _fit_pin(wiring, pin, spec, points, (slews, loads, leaks), includes, root, workers)

    path = root / "drivers" / f"{spec.name}.toml"
    document = {"corner": spec.name, "vdd": spec.vdd, "version": wurc.__version__, "cells": {}}
    if path.is_file():
        document = tomllib.loads(path.read_text())
        if document.get("corner") != spec.name or document.get("vdd") != spec.vdd:
            raise DriverError(f"{path}: holds corner {document.get('corner')}, not {spec.name}")
        document["version"] = wurc.__version__
    document.setdefault("cells", {})[cell] = cell_tables
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(tomli_w.dumps(document))
    os.replace(temporary, path)
    return path


def _fit_pin(wiring, pin, spec, points, axes, includes, root, workers):
    """The table of one output: its stage, both models' parameter tables and the fit runs they came from."""
    slews, loads, leaks = axes
    cell = wiring.cell
    stage_models, c_out, stage_table = stage.measured(wiring, pin, spec.name, includes, root, workers)
    timings = [run_timing(stage_models["rise"].stage, point, spec.vdd) for point in points]
    batch = f"drivers_fit_{cell}_{pin}_{spec.name}"
    data = run_transistor(wiring, pin, points, timings, includes, batch, root, workers)

    edges = {}
    for point, timing in zip(points, timings):
        for edge_name, rising in EDGES:
            where = f"{spice.runs_folder(root) / batch} job {point.name} ({point.label()}), {pin} {edge_name}"
            edges[point.name, edge_name] = where, measure(data[point.name], timing, rising,
                                                          wiring.input_rises(rising), spec.vdd, where)

    edge_models = {"stage": stage_models, "thevenin": {edge_name: TheveninModel(c_out) for edge_name, _ in EDGES}}
    table = {"arc": wiring.arc(pin), "batch": batch, "slew": slews.tolist(), "c": loads.tolist(),
             "g": leaks.tolist(), "c_out": c_out, "stage": dict(stage_table), "thevenin": {}}
    for name, module in MODELS.items():
        runs = []
        for edge_name, rising in EDGES:
            model = edge_models[name][edge_name]
            tasks = [(module.fit_edge, edges[point.name, edge_name][1], point.load(), rising, spec.vdd,
                      edges[point.name, edge_name][0], model) for point in points]
            for point, (driver, rms, _) in zip(points, fit_all(tasks, workers)):
                where, edge = edges[point.name, edge_name]
                own = figures(driver, point.load(), spec.vdd, where)
                params = {key: getattr(driver, key) for key in model.PARAMETERS}
                runs.append(FitRun(point.name, point.kind, edge_name, point.slew, point.c_near, point.r,
                                   point.c_far, point.g, params, rms, edge.t_ab, edge.slew, own.t_ab, own.slew_b))
            by_job = {run.job: run for run in runs if run.edge == edge_name and run.kind == "grid"}
            arrays = dict(model.constants())
            for key in model.PARAMETERS + ("residual",):
                array = np.empty((len(slews), len(loads), len(leaks)))
                for i, j, k in np.ndindex(array.shape):
                    run = by_job[f"s{i}_c{j}_g{k}"]
                    array[i, j, k] = run.residual if key == "residual" else run.params[key]
                arrays[key] = array.tolist()
            table[name][edge_name] = arrays
        table[name]["runs"] = [run.row() for run in runs]
    return table


def read_models(path) -> DriverModels:
    """Every cell's arcs of both models; a missing or garbled table fails, naming the file and the table."""
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"{path}: no driver models; run the fit first")
    try:
        document = tomllib.loads(path.read_text())
        corner, vdd = document["corner"], float(document["vdd"])
        cells = document["cells"]
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"{path}: not a driver model file ({error})") from None
    arcs, runs = {}, {}
    for cell, pins in cells.items():
        if not isinstance(pins, dict) or not pins or not all(isinstance(table, dict) for table in pins.values()):
            raise DriverError(f"{path}: [cells.{cell}] must hold one table an output pin")
    for cell, pin, table in ((cell, pin, table) for cell, pins in cells.items() for pin, table in pins.items()):
        for name, module in MODELS.items():
            where = f"[cells.{cell}.{pin}.{name}]"
            try:
                axes = tuple(np.array(table[axis], dtype=float) for axis in AXES)
                shape = tuple(len(axis) for axis in axes)
                models = module.models_of(table)
                for edge_name, _ in EDGES:
                    found = table[name][edge_name]
                    kind = models[edge_name]
                    values = {key: np.array(found[key], dtype=float) for key in kind.PARAMETERS}
                    for key, array in values.items():
                        if array.shape != shape:
                            raise ValueError(f"{where}: {edge_name} {key} is not a table of {shape}")
                        if not np.all(np.isfinite(array)) or (key in kind.POSITIVE and not np.all(array > 0)):
                            raise ValueError(f"{where}: {edge_name} {key} holds a value that is not a "
                                             f"{'positive ' if key in kind.POSITIVE else ''}number")
                    arcs[(cell, pin, edge_name, name)] = Arc(axes, values, kind)
                runs[(cell, pin, name)] = table[name].get("runs", [])
            except KeyError as error:
                raise DriverError(f"{path}: {where}: missing {error}") from None
            except (TypeError, ValueError) as error:
                raise DriverError(f"{path}: {where}: {error}") from None
    return DriverModels(corner, vdd, arcs, runs)

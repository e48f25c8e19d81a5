"""Median CPU time of one driver fit_edge for each model, over a fixed set of the cached transistor runs of the fit.

Run `wurc fit` once first so that every run comes from the cache, and pin the tool to one core (taskset). The CPU
time of a core that other jobs share moves by tens of percent with their load, so compare versions in turns."""

import argparse
import statistics
import sys
import time
from pathlib import Path

# the package of this checkout, not a copy installed in the environment
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wurc import kit, study  # noqa: E402
from wurc.drivers import common, stage, thevenin  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--every", type=int, default=7, help="fit every so many points of the grid")
    parser.add_argument("--verbose", action="store_true", help="print each fit's parameters and cost")
    args = parser.parse_args()

    root = Path("build")
    cell = study.signed_off_cells()[0]
    spec = kit.corner(args.corner)
    includes = [root / "header" / f"{args.corner}.spice", root / "extracted" / f"{cell}.spice"]
    wiring = common.describe(cell)
    pin = wiring.outputs[0]
    points = common.fit_points(cell, spec.name)[::args.every]
    stage_models, c_out, _ = stage.measured(wiring, pin, args.corner, includes, root, workers=1)
    timings = [common.run_timing(stage_models["rise"].stage, point, spec.vdd) for point in points]
    batch = f"drivers_fit_{cell}_{pin}_{spec.name}"
    data = common.run_transistor(wiring, pin, points, timings, includes, batch, root, workers=1)

    models = {"stage": (stage.fit_edge, stage_models),
              "thevenin": (thevenin.fit_edge, {name: thevenin.TheveninModel(c_out) for name, _ in common.EDGES})}
    for name, (fit_edge, edge_models) in models.items():
        times, costs = [], []
        for point, timing in zip(points, timings):
            for edge_name, rising in common.EDGES:
                where = f"{batch} job {point.name}, {pin} {edge_name}"
                edge = common.measure(data[point.name], timing, rising, wiring.input_rises(rising), spec.vdd, where)
                begin = time.process_time()
                driver, rms, cost = fit_edge(edge, point.load(), rising, spec.vdd, where, edge_models[edge_name])
                times.append(time.process_time() - begin)
                costs.append(cost)
                if args.verbose:
                    params = " ".join(f"{key} {getattr(driver, key):.6e}" for key in edge_models[edge_name].PARAMETERS)
                    print(f"{name} {point.name} {edge_name}: {params} rms {rms:.6e} cost {cost:.6e} "
                          f"{times[-1]:.3f} s")
        print(f"{name}: {len(times)} fits, median {statistics.median(times):.3f} CPU s, total {sum(times):.1f} CPU s, "
              f"total cost {sum(costs):.6g}")


if __name__ == "__main__":
    main()

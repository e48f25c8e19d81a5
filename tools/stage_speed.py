"""Time of the stage model's prediction of one net at orders 1 to 3 and both edges, with the walks and pieces it
takes; a quicker companion of predict_speed.py for work on wurc/response.py."""

import argparse
import statistics
import sys
import time
from pathlib import Path

# the package of this checkout, not a copy installed in the environment
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wurc import drivers, response, study, tree  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--net", default="tests/cases/nets/stub_li1_x10_l4000.toml")
    parser.add_argument("--repeats", type=int, default=100)
    args = parser.parse_args()

    cells = study.signed_off_cells()
    setting = study.Setting.for_study(args.corner, cells)
    net = tree.read_net(args.net)
    models = drivers.read_models(setting.root / "drivers" / f"{args.corner}.toml")
    levels = study.dc_levels([net], setting)
    trees = study.measured_trees([net], levels, setting)[0][net.name]
    built = trees["rise"]
    vdd = setting.corner.vdd

    # walks and pieces of one prediction
    walks = []
    start = response._Path.__init__

    def counted(path, driver, load):
        start(path, driver, load)
        walks.append(path)

    response._Path.__init__ = counted
    try:
        rows = study.predict_tree(net, trees, models, vdd, names=("stage",))
    finally:
        response._Path.__init__ = start
    misses = [row.miss for row in rows if row.miss]
    if misses:
        raise SystemExit(f"stage prediction failed: {misses}")
    pieces = sum(len(path.pieces) for path in walks)
    ramp = sum(1 for path in walks for piece in path.pieces if piece[0] < path.driver.t0 + path.driver.tr)

    times = []
    for _ in range(args.repeats):
        begin = time.perf_counter()
        study.predict_tree(net, trees, models, vdd, names=("stage",))
        times.append(time.perf_counter() - begin)
    print(f"net {net.name}: {len(walks)} walks, {pieces} pieces of which {ramp} during the ramp")
    print(f"stage prediction, 3 orders x 2 edges: median {statistics.median(times) * 1e3:.3f} ms, "
          f"fastest {min(times) * 1e3:.3f} ms over {args.repeats} runs")


if __name__ == "__main__":
    main()

"""Median time to predict one net at orders 1 to 3 and both edges with each driver model, against that net's
transistor run."""

import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# the package of this checkout, not a copy installed in the environment
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wurc import drivers, references, spice, study, tree  # noqa: E402

REPEATS = 200
SPICE_REPEATS = 3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--net", default="tests/cases/nets/stub_li1_x10_l4000.toml")
    args = parser.parse_args()

    cells = study.signed_off_cells()
    setting = study.Setting.for_study(args.corner, cells)
    net = tree.read_net(args.net)
    models = drivers.read_models(setting.root / "drivers" / f"{args.corner}.toml")
    levels = study.dc_levels([net], setting)
    trees = study.measured_trees([net], levels, setting)[0][net.name]
    built = trees["rise"]
    vdd = setting.corner.vdd

    predict_s = {}
    for model in drivers.NAMES:
        times = []
        for _ in range(REPEATS):
            start = time.perf_counter()
            rows = study.predict_tree(net, trees, models, vdd, names=(model,))
            times.append(time.perf_counter() - start)
        misses = [row.miss for row in rows if row.miss]
        if misses:
            raise SystemExit(f"{model} prediction failed: {misses}")
        predict_s[model] = statistics.median(times)

    # one uncached transistor run of the same net, as the study writes it
    sections = study.net_sections(trees)
    includes = [path.resolve() for path in setting.with_cells(references.driver_cells([net]))]
    stage = references.stage_of(models, net)
    settle = references.tree_settle(built, stage, references.ramp_of(net), vdd)
    devices = references.device_count(references.driver_cells([net]), includes)
    run = references.placement(net, built, sections, settle, devices, references.b_slew(built, stage, vdd))
    block = references.transistor_block(run, "", includes)
    template = (references.DECKS / "net_tran.sp").read_text().replace("@NETS@", "\n".join(block.lines))
    job = spice.Job("net", block.params)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        analysis = references.deck_analysis([run])
        deck.write_text(spice.render(template, job, includes, analysis, block.vectors, "out.txt"))
        spice_times = []
        for _ in range(SPICE_REPEATS):
            start = time.perf_counter()
            subprocess.run(["ngspice", "-b", deck.name], cwd=folder, check=True, capture_output=True,
                           env={**os.environ, "OMP_NUM_THREADS": "1"})
            spice_times.append(time.perf_counter() - start)
    spice_s = statistics.median(spice_times)

    print(f"net {net.name}, {sections} sections a segment")
    for model, seconds in predict_s.items():
        print(f"{model} prediction, 3 orders x 2 edges: median {seconds * 1e3:.3f} ms over {REPEATS} runs, "
              f"{spice_s / seconds:.0f} times faster than ngspice")
    print(f"transistor run in ngspice: median {spice_s:.3f} s over {SPICE_REPEATS} runs")


if __name__ == "__main__":
    main()

"""wurc command line: one subcommand a flow step, each writing only under build/."""

import argparse
import sys
from pathlib import Path

from wurc import bench, drivers, extract, report, study

ROOT = Path("build")


def signed_off_cells():
    return study.signed_off_cells()


def load_cells(cells):
    return sorted({load.cell for net in study.sample_nets(cells) for load in net.loads})


def do_extract(args):
    cells = signed_off_cells()
    extract.extract(sorted(set(cells) | set(load_cells(cells))), ROOT / "extracted")
    extract.write_header(args.corner, ROOT / "header" / f"{args.corner}.spice")


def setting_for(args):
    return study.Setting.for_study(args.corner, signed_off_cells(), ROOT)


def do_fit(args):
    setting = setting_for(args)
    for cell in signed_off_cells():
        drivers.fit(cell, setting.corner, [setting.includes[0], ROOT / "extracted" / f"{cell}.spice"], ROOT)


def do_study(args, references):
    setting = setting_for(args)
    nets = study.sample_nets(signed_off_cells())
    models = drivers.read_models(ROOT / "drivers" / f"{args.corner}.toml")
    result = study.run_study(setting, models, nets, references=references)
    study.write_tables(result, ROOT / "study" / args.corner)
    return result


def do_accept(args):
    setting = setting_for(args)
    nets = study.sample_nets(signed_off_cells())
    levels = study.dc_levels(nets, setting)
    study.write_csv(ROOT / "study" / args.corner / "levels.csv", ["net", "node", "level_v"],
                    [(name, node, f"{level:.5f}") for name, nodes in levels.items() for node, level in nodes.items()])
    for net in nets:
        loads = {load.node for load in net.loads}
        study.accept(net.name, {node: level for node, level in levels[net.name].items()
                                if node == "B" or node in loads}, setting.corner.vdd)


def do_report(args):
    result = do_study(args, references=True)
    folder = ROOT / "report" / args.corner
    path = report.write(result, folder, args.corner)
    with open(folder / "worst.txt", "w") as out:
        signed = bench.gating_arcs(signed_off_cells(), args.corner)
        bench.print_worst(bench.net_classes(result, signed), out=out, log=out)
        bench.print_left_out(bench.net_classes(result, bench.left_out(signed)), log=out)
    print(path.read_text())


def do_bench(args):
    {"drivers": bench.bench_drivers, "nets": bench.bench_nets}[args.name]()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wurc")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("extract", "fit", "accept", "predict", "simulate", "report"):
        sub = commands.add_parser(name)
        sub.add_argument("--corner", default="tt_025C_1v80")
    sub = commands.add_parser("bench")
    sub.add_argument("name", choices=["drivers", "nets"])
    args = parser.parse_args(argv)
    actions = {
        "extract": do_extract,
        "fit": do_fit,
        "accept": do_accept,
        "predict": lambda a: do_study(a, references=False),
        "simulate": lambda a: do_study(a, references=True),
        "report": do_report,
        "bench": do_bench,
    }
    actions[args.command](args)
    return 0


if __name__ == "__main__":
    sys.exit(main())

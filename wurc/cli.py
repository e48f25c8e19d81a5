"""wurc command line: one subcommand a flow step. A command that cannot run as asked (a bad net file, no project,
kit or tool) says why in one line on standard error and exits with status 2, having written nothing."""

import argparse
import csv
import io
import os
import shutil
import sys
import time
from pathlib import Path

from wurc import bench, drivers, extract, kit, liberty, report, spice, sta, study, tree
from wurc.references import MeasureError, NetRefused, driver_cells

ROOT = Path("build")
REFUSED = 2
FAILED = 1


class Refusal(Exception):
    """A command that cannot run as asked; the message is the whole line the user sees."""


# ---------------------------------------------------------------- what a command needs

def find_project(given, start):
    """The project folder: the one given, or the nearest of start and its parents with signoff/wurc.toml."""
    if given is not None:
        folder = (start / given).resolve()
        if not (folder / study.CONFIG).is_file():
            raise Refusal(f"{folder}: no project configuration {study.CONFIG}")
        return folder
    for folder in (start, *start.parents):
        if (folder / study.CONFIG).is_file():
            return folder
    raise Refusal(f"no project configuration: {study.CONFIG} is in neither {start} nor a folder above it; run wurc "
                  "in the project or give --project")


def need_tools(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise Refusal(f"{' and '.join(missing)} {'is' if len(missing) == 1 else 'are'} not on PATH")


def need_kit():
    try:
        kit.kit_root()
    except kit.KitError as error:
        raise Refusal(f"no kit: {error}") from None


def signed_off_cells():
    try:
        return study.signed_off_cells()
    except ValueError as error:
        raise Refusal(str(error)) from None


def load_cells(cells):
    """The load cells and inactive drivers of the sample nets of the cells given."""
    nets = study.sample_nets(cells)
    return sorted(set(driver_cells(nets)) - {net.driver_cell for net in nets})


def setting_for(args):
    return study.Setting.for_study(args.corner, signed_off_cells(), ROOT)


def models_for(corner):
    path = ROOT / "drivers" / f"{corner}.toml"
    if not path.is_file():
        raise Refusal(f"{path}: no driver models at {corner}; run wurc fit --corner {corner} first")
    return drivers.read_models(path)


def chosen_models(args):
    return drivers.NAMES if args.driver_model == "both" else (args.driver_model,)


def read_nets(args, cells):
    """The net files named, every one checked before anything runs, or the committed sample."""
    if not args.nets:
        return study.sample_nets(cells)
    try:
        return [tree.read_net(path) for path in args.nets]
    except tree.NetError as error:
        raise Refusal(str(error)) from None


def check_drivers(nets, models, names):
    fitted = sorted({cell for cell, _, _, _ in models.arcs})
    for net in nets:
        for name in names:
            if not any(key[0] == net.driver_cell and key[3] == name for key in models.arcs):
                raise Refusal(f"{net.path}: net.driver: no {name} driver model of {net.driver_cell} at "
                              f"{models.corner}; the fitted drivers are {', '.join(fitted) or 'none'}")


def extract_missing(cells, corner):
    """Extract the cells whose netlists are not built yet, and write the corner's header if it is missing."""
    missing = [cell for cell in sorted(set(cells)) if not (ROOT / "extracted" / f"{cell}.spice").is_file()]
    if missing:
        need_tools("magic")
        extract.extract(missing, ROOT / "extracted")
    header = ROOT / "header" / f"{corner}.spice"
    if not header.is_file():
        extract.write_header(corner, header)


# ---------------------------------------------------------------- tables

def write_table(header, rows, out):
    """A CSV table to standard output, or to the file out, whole or not at all."""
    if out is None:
        writer = csv.writer(sys.stdout)
        writer.writerow(header)
        writer.writerows(rows)
        return
    text = io.StringIO()
    writer = csv.writer(text)
    writer.writerow(header)
    writer.writerows(rows)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f"{out.name}.{os.getpid()}.tmp")
    partial.write_text(text.getvalue())
    partial.replace(out)


# ---------------------------------------------------------------- commands

def do_extract(args):
    need_kit()
    need_tools("magic")
    cells = signed_off_cells()
    extract.extract(sorted(set(cells) | set(load_cells(cells)) | set(liberty.read_cells())), ROOT / "extracted")
    extract.write_header(args.corner, ROOT / "header" / f"{args.corner}.spice")


def do_fit(args):
    need_kit()
    need_tools("ngspice")
    setting = setting_for(args)
    cells = signed_off_cells()
    with spice.progress("fit", None):
        for cell in cells:
            start = time.monotonic()
            drivers.fit(cell, setting.corner, [setting.includes[0], ROOT / "extracted" / f"{cell}.spice"], ROOT)
            print(f"wurc fit: {cell}: {time.monotonic() - start:.0f} s", file=sys.stderr)


def do_characterise(args):
    need_kit()
    need_tools("ngspice")
    extract_missing(liberty.read_cells(), args.corner)
    with spice.progress("characterise", None):
        path, results, misses = liberty.characterise(args.corner, ROOT)
    report_path = path.with_suffix(".txt")
    report_path.write_text(liberty.summary(results, args.corner))
    print(report_path.read_text(), end="")
    for cell, arc, edge, found in misses:
        print(f"left out: {cell} {arc.name(edge)}: midpoint miss {found.worst:.2f}% at {found.worst_at}",
              file=sys.stderr)


def do_accept(args):
    need_kit()
    need_tools("ngspice")
    setting = setting_for(args)
    nets = study.sample_nets(signed_off_cells())
    levels = study.dc_levels(nets, setting)
    study.write_csv(ROOT / "study" / args.corner / "levels.csv", ["net", "node", "level_v"],
                    [(name, node, f"{level:.5f}") for name, nodes in levels.items() for node, level in nodes.items()])
    study.accept_levels(nets, levels, setting.corner.vdd)


def study_of(args, references, names=None):
    """Levels, predictions and, when asked, the references of the nets named or of the sample."""
    need_kit()
    need_tools("ngspice")
    cells = signed_off_cells()
    nets = read_nets(args, cells)
    names = names or chosen_models(args)
    models = models_for(args.corner)
    check_drivers(nets, models, names)
    extract_missing(driver_cells(nets), args.corner)
    setting = study.Setting.for_study(args.corner, sorted({net.driver_cell for net in nets}), ROOT)
    with spice.progress("simulate" if references else "predict", None):
        return study.run_study(setting, models, nets, references=references, names=names)


def do_predict(args):
    result = study_of(args, references=False)
    write_table(*study.prediction_table(result), args.out)


def do_simulate(args):
    result = study_of(args, references=True)
    write_table(*study.check_table(result), args.out)


def our_liberty(corner):
    path = ROOT / "liberty" / f"wurc_{corner}.lib"
    if not path.is_file():
        raise Refusal(f"{path}: no Liberty at {corner}; run wurc characterise --corner {corner} first")
    return path


def timed(result, corner):
    """OpenSTA's timing of a study's nets, with its notes on standard error."""
    found = sta.time_study(result, corner, ROOT / "sta" / corner, ROOT)
    for line in sta.notes(found):
        print(f"wurc time: {line}", file=sys.stderr)
    return found


def do_time(args):
    need_tools("sta")
    our_liberty(args.corner)
    result = study_of(args, references=False, names=("stage",))
    found = timed(result, args.corner)
    out = args.out if args.nets else (args.out or ROOT / "study" / args.corner / "opensta.csv")
    write_table(*sta.table(found, result.nets), out)


def do_report(args):
    need_kit()
    need_tools("ngspice", "sta")
    our_liberty(args.corner)
    setting = setting_for(args)
    nets = study.sample_nets(signed_off_cells())
    models = models_for(args.corner)
    with spice.progress("report", None):
        result = study.run_study(setting, models, nets)
    study.write_tables(result, ROOT / "study" / args.corner)
    found = timed(result, args.corner)
    study.write_csv(ROOT / "study" / args.corner / "opensta.csv", *sta.table(found, result.nets))
    folder = ROOT / "report" / args.corner
    path = report.write(result, folder, args.corner, found)
    with open(folder / "worst.txt", "w") as out:
        signed = bench.gating_arcs(signed_off_cells(), args.corner)
        bench.print_worst(bench.net_classes(result, signed, found), out=out, log=out)
        bench.print_left_out(bench.net_classes(result, bench.left_out(signed), found), log=out)
        print("# against the rc_reference, as the rc bench takes it", file=out)
        bench.print_worst(bench.rc_classes(result, signed), out=out, log=out)
    print(path.read_text())


def do_bench(args):
    {"drivers": bench.bench_drivers, "nets": bench.bench_nets, "rc": bench.bench_rc}[args.name]()


# ---------------------------------------------------------------- main

COMMANDS = {
    "extract": (do_extract, "extract the signed-off drivers and the sample's load cells with Magic"),
    "characterise": (do_characterise, "write the Liberty of the cells of wurc/cells.toml"),
    "fit": (do_fit, "fit both driver models of every signed-off driver"),
    "accept": (do_accept, "check the sample nets' transistor levels"),
    "predict": (do_predict, "predict nets (the sample, or the files named) at every order"),
    "simulate": (do_simulate, "predict nets and check them against their ngspice references"),
    "time": (do_time, "time nets (the sample, or the files named) in OpenSTA from the SPEF and SDF wurc writes"),
    "report": (do_report, "error tables and histograms of the sample"),
}


def parser():
    top = argparse.ArgumentParser(prog="wurc", description="Leaky RC tree delay estimation on sky130.")
    commands = top.add_subparsers(dest="command", required=True)
    for name, (_, about) in COMMANDS.items():
        sub = commands.add_parser(name, help=about, description=about)
        sub.add_argument("--corner", default="tt_025C_1v80", choices=list(kit.CORNERS))
        sub.add_argument("--project", help="the project folder (default: the nearest with signoff/wurc.toml)")
        if name in ("predict", "simulate", "time"):
            sub.add_argument("nets", nargs="*", type=Path, metavar="NET.toml",
                             help="net files (default: the committed sample)")
            sub.add_argument("--out", type=Path, help="write the table here (default: standard output)")
        if name in ("predict", "simulate"):
            sub.add_argument("--driver-model", choices=["stage", "thevenin", "both"], default="stage")
    sub = commands.add_parser("bench", help="a bench that signoff runs")
    sub.add_argument("name", choices=["drivers", "nets", "rc"])
    sub.add_argument("--project", help="the project folder (default: the nearest with signoff/wurc.toml)")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    start = Path.cwd()
    for name in ("nets",):
        if hasattr(args, name):
            setattr(args, name, [start / path for path in getattr(args, name)])
    if getattr(args, "out", None) is not None:
        args.out = start / args.out
    action = do_bench if args.command == "bench" else COMMANDS[args.command][0]
    try:
        os.chdir(find_project(args.project, start))
        action(args)
    except (Refusal, NetRefused) as error:
        print(f"wurc: {error}", file=sys.stderr)
        return REFUSED
    except (spice.SpiceError, MeasureError, drivers.DriverError, extract.ExtractError, sta.StaError) as error:
        print(f"wurc: {error}", file=sys.stderr)
        return FAILED
    except BrokenPipeError:
        # the reader of standard output went away (head, less); the rest of the table has nowhere to go
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return FAILED
    finally:
        os.chdir(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())

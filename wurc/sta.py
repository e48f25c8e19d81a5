"""OpenSTA timing of the nets: the Verilog, SDC, SPEF and SDF that wurc writes, one OpenSTA process for each
Liberty and delay calculator, and the arrivals and slews read off each timed path."""

import math
import os
import re
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import wurc
from wurc import kit, references, study, tree

TCL = Path(__file__).resolve().parent / "tcl" / "time_nets.tcl"
TOP = "wurc_nets"

# the calculators that work on a table-only Liberty; ccs_ceff needs current-source tables and is tried once
CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "lumped_cap")
DEFAULT = "dmp_ceff_elmore"
CURRENT_SOURCE = "ccs_ceff"
LIBERTIES = ("wurc", "kit")

# a clock period far past any sample net's settling, so that the falling input edge sits alone
PERIOD_NS = 100.0

# SDF and SPEF digits: 0.001 ps and 1e-6 fF keep rounding far under 0.01 ps
SDF_DIGITS = 3


class StaError(RuntimeError):
    """An OpenSTA run that failed, warned or printed a line the reader does not know; the message names the file
    and the line."""


class StaCrash(StaError):
    """OpenSTA ended on a signal."""


# ---------------------------------------------------------------- the nets as OpenSTA sees them

@dataclass(frozen=True)
class Names:
    """Verilog names of one net: the identifier made of its name, its input port, driver instance, wire and load
    instances."""
    base: str
    port: str
    driver: str
    wire: str
    loads: tuple


@dataclass
class TimedNet:
    """One net as it is written for OpenSTA: the tree with the net's own lumped capacitance and each leak's
    capacitance but no pin capacitance, the ladder's sections, and the stage model's order-3 delays by edge
    (T_AB and each load's T_BC), where the prediction has them.

    A net with an inactive driver is written three times: as INSTANCE, with the three-state cell on the net as a
    user's design has it and its capacitance left to the Liberty, and as CAPACITANCE for each edge, with the cell
    replaced in the SPEF by the capacitance that the method takes for that edge. edges are the edges whose
    timing is read off this copy."""
    net: tree.Net
    wire: tree.Tree
    sections: int
    delays: dict = field(default_factory=dict)
    driver: tuple = None
    form: str = ""
    edges: tuple = ("rise", "fall")

    def __post_init__(self):
        # the description is read once a net: each reading parses wurc/drivers.toml
        if self.driver is None:
            self.driver = references.driver_of(self.net)


def identifier(text):
    found = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return found if re.match(r"[A-Za-z_]", found) else f"n_{found}"


INSTANCE, CAPACITANCE = "instance", "capacitance"


def names_of(nets):
    """Each net's Verilog names, from its own name made a plain identifier, unique within the design."""
    found, used = [], set()
    for k, item in enumerate(nets):
        base = identifier(item.net.name)
        if item.form == CAPACITANCE:
            base += "_cap" + ("" if len(item.edges) == 2 else f"_{item.edges[0]}")
        if base in used:
            base = f"{base}_{k}"
        used.add(base)
        found.append(Names(base, f"{base}_in", f"{base}_drv", f"{base}_b",
                           tuple(f"{base}_load{j}" for j in range(len(item.net.loads)))))
    return found


def timed_nets(result, model="stage"):
    """The nets of a study with the given driver model's order-3 delays. A net with an inactive driver is written
    in its CAPACITANCE form once for each edge, with the capacitance that the method takes for that edge."""
    found = []
    for net in result.nets:
        zeros = {(load.cell, load.pin): 0.0 for load in net.loads}
        measured = result.leak_gc.get(net.name, {})
        delays = {}
        for row in result.predictions:
            if (row.net, row.model, row.order) != (net.name, model, 3):
                continue
            if all(np.isfinite([row.t_ab, *row.t_bc])):
                delays[row.edge] = (row.t_ab, list(row.t_bc))
        forms = ([(INSTANCE, ("rise", "fall")), (CAPACITANCE, ("rise",)), (CAPACITANCE, ("fall",))]
                 if inactive_leaks(net) else [("", ("rise", "fall"))])
        for form, edges in forms:
            rising = edges == ("rise",)
            leaks = {k: (0.0, 0.0 if form == INSTANCE and net.leaks[k].kind == "inactive_driver"
                         else c_rise if rising else c_fall)
                     for k, (_, c_rise, c_fall) in measured.items()}
            found.append(TimedNet(net, tree.build_tree(net, zeros, leaks), result.sections[net.name], delays,
                                  form=form, edges=edges))
    return found


def inactive_leaks(net):
    return [(k, leak) for k, leak in enumerate(net.leaks) if leak.kind == "inactive_driver"]


# ---------------------------------------------------------------- writers

def header_lines(kind, comment):
    return [f"{comment} Generated by wurc time (wurc/sta.py) from the nets it was given; {kind} of wurc "
            f"{wurc.__version__}. Edit the nets, not this file."]


def write_verilog(nets, names):
    """One module holding every net: its driver with the held pins tied, its loads with their other inputs low,
    and other outputs left open."""
    ports = [name.port for name in names]
    lines = [*header_lines("the design", "//"), f"module {TOP} ("]
    lines += [f"  {port}{',' if k < len(ports) - 1 else ''}" for k, port in enumerate(ports)]
    lines.append(");")
    lines += [f"  input {port};" for port in ports]
    lines += [f"  wire {name.wire};" for name in names]
    for item, name in zip(nets, names):
        cell, pin = item.driver
        wiring = {cell.input: name.port, pin: name.wire, **({cell.data: "1'b0"} if cell.data else {}),
                  **{tie: "1'b1" if high else "1'b0" for tie, high in cell.ties}}
        form = f"{item.form} of the {' and '.join(item.edges)}" if item.form == CAPACITANCE else item.form
        lines.append(f"  // {item.net.name}" + (f", its inactive driver as {form}" if item.form else ""))
        lines.append(instance_line(item.net.driver_cell, name.driver, wiring))
        for load, instance in zip(item.net.loads, name.loads):
            inputs = kit.cell_inputs(load.cell) - kit.SUPPLY_PORTS
            wiring = {port: "1'b0" for port in sorted(inputs)}
            wiring[load.pin] = name.wire
            lines.append(instance_line(load.cell, instance, wiring))
        if item.form == INSTANCE:
            for k, leak in inactive_leaks(item.net):
                wiring = {leak.output: name.wire, **{pin: "1'b1" if high else "1'b0" for pin, high in leak.ties}}
                lines.append(instance_line(leak.cell, f"{name.base}_leak{k}", wiring))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def instance_line(cell, instance, wiring):
    ports = [port for port in kit.cell_ports(cell) if port in wiring]
    return f"  {cell} {instance} ({', '.join(f'.{port}({wiring[port]})' for port in ports)});"


def write_sdc(nets, names):
    """A clock on each driver's input port with the net's input slew, propagated so that the driver's arc is
    looked up at that slew."""
    lines = [*header_lines("the constraints", "#"), "set_units -time ns -capacitance pF"]
    for item, name in zip(nets, names):
        lines.append(f"create_clock -name {name.port} -period {PERIOD_NS:g} [get_ports {name.port}]")
        lines.append(f"set_input_transition {item.net.input_slew * 1e9:.6f} [get_ports {name.port}]")
    lines.append("set_propagated_clock [all_clocks]")
    return "\n".join(lines) + "\n"


def spef_net(item, name, pin):
    """One *D_NET: the ladder of the transistor reference, with each load's pin on its tree node. A second pin
    on a node already named for a pin hangs on it by a zero resistor."""
    elements = references.ladder(item.wire, item.sections)
    driver_pin = f"{name.driver}:{pin}"
    node_name = {elements.spice_node[0]: driver_pin}
    pins = [(elements.spice_node[index], f"{instance}:{load.pin}", "I")
            for load, instance, (_, index) in zip(item.net.loads, name.loads, item.wire.loads)]
    if item.form == INSTANCE:
        pins += [(elements.spice_node[item.wire.nodes.index(leak.node)], f"{name.base}_leak{k}:{leak.output}", "B")
                 for k, leak in inactive_leaks(item.net)]
    links = []
    for spice_node, pin_node, _ in pins:
        if spice_node in node_name:
            links.append((node_name[spice_node], pin_node))
        else:
            node_name[spice_node] = pin_node

    def named(node):
        if node not in node_name:
            inner.append(node)
            node_name[node] = f"{name.wire}:{len(inner)}"
        return node_name[node]

    inner = []

    capacitance = {}
    for _, node, value in elements.capacitors:
        capacitance[named(node)] = capacitance.get(named(node), 0.0) + value
    for index in range(len(item.wire.nodes)):
        value = float(item.wire.c_node[index])
        if value > 0.0:
            node = named(elements.spice_node[index])
            capacitance[node] = capacitance.get(node, 0.0) + value
    resistors = [(named(start), named(end), value) for _, start, end, value in elements.resistors]
    resistors += [(start, end, 0.0) for start, end in links]

    total = sum(capacitance.values())
    lines = [f"*D_NET {name.wire} {total * 1e15:.6f}", "*CONN", f"*I {driver_pin} O"]
    lines += [f"*I {pin_node} {direction}" for _, pin_node, direction in pins]
    lines.append("*CAP")
    lines += [f"{k} {node} {value * 1e15:.6f}" for k, (node, value) in enumerate(capacitance.items(), start=1)]
    lines.append("*RES")
    lines += [f"{k} {start} {end} {value:.6f}" for k, (start, end, value) in enumerate(resistors, start=1)]
    lines.append("*END")
    return lines


def write_spef(nets, names):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{TOP}"', '*DATE "wurc"', '*VENDOR "wurc"', '*PROGRAM "wurc time"',
             f'*VERSION "{wurc.__version__}"', '*DESIGN_FLOW "NAME_SCOPE LOCAL"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "// Generated by wurc time (wurc/sta.py): the ladders of the transistor reference, each leak as its "
             "capacitance alone, no pin capacitance", ""]
    for item, name in zip(nets, names):
        lines += spef_net(item, name, item.driver[1]) + [""]
    return "\n".join(lines)


def sdf_edge(values):
    return f"({values * 1e12:.{SDF_DIGITS}f})" if values is not None else "()"


def write_sdf(nets, names):
    """The predicted delays: T_AB as the driver arc's IOPATH and each T_BC as an INTERCONNECT, rise then fall. A
    net with an edge the prediction lacks is left out, so that no Liberty delay stands in for ours, and so is the
    instance form of a net with an inactive driver."""
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{TOP}")', '  (VENDOR "wurc")',
             '  (PROGRAM "wurc time")', f'  (VERSION "{wurc.__version__}")', "  (DIVIDER /)", "  (TIMESCALE 1ps)"]
    written = []
    for item, name in zip(nets, names):
        if item.form == INSTANCE or set(item.delays) != {"rise", "fall"}:
            continue
        written.append(name.base)
        cell, pin = item.driver
        source = f"(posedge {cell.input})" if cell.second == "rise" else cell.input
        rise, fall = item.delays["rise"], item.delays["fall"]
        lines += ["  (CELL", f'    (CELLTYPE "{TOP}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        for k, (load, instance) in enumerate(zip(item.net.loads, name.loads)):
            lines.append(f"        (INTERCONNECT {name.driver}/{pin} {instance}/{load.pin} "
                         f"{sdf_edge(rise[1][k])} {sdf_edge(fall[1][k])})")
        lines += ["      )", "    )", "  )"]
        lines += ["  (CELL", f'    (CELLTYPE "{item.net.driver_cell}")', f"    (INSTANCE {name.driver})", "    (DELAY",
                  "      (ABSOLUTE", f"        (IOPATH {source} {pin} {sdf_edge(rise[0])} {sdf_edge(fall[0])})",
                  "      )", "    )", "  )"]
    lines.append(")")
    return "\n".join(lines) + "\n", written


@dataclass
class Design:
    folder: Path
    nets: list
    names: list
    verilog: Path
    sdc: Path
    spef: Path
    sdf: Path
    in_sdf: list


def write_design(nets, folder):
    """The design files of the nets under folder, each written whole or not at all."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = names_of(nets)
    sdf, in_sdf = write_sdf(nets, names)
    texts = {"nets.v": write_verilog(nets, names), "nets.sdc": write_sdc(nets, names),
             "nets.spef": write_spef(nets, names), "nets.sdf": sdf}
    for file_name, text in texts.items():
        partial = folder / f"{file_name}.{os.getpid()}.tmp"
        partial.write_text(text)
        partial.replace(folder / file_name)
    return Design(folder, nets, names, folder / "nets.v", folder / "nets.sdc", folder / "nets.spef",
                  folder / "nets.sdf", in_sdf)


# ---------------------------------------------------------------- runs

@dataclass(frozen=True)
class Run:
    """One OpenSTA process: a Liberty, a delay calculator, and parasitics from the SPEF or delays from the SDF."""
    liberty: str
    calculator: str
    source: str = "spef"

    @property
    def label(self):
        return f"{self.source}_{self.liberty}_{self.calculator}"


def runs():
    """Every calculator on both Liberties from the SPEF, ccs_ceff once, and the SDF on our Liberty."""
    found = [Run(liberty, calculator) for liberty in LIBERTIES for calculator in CALCULATORS]
    return found + [Run("wurc", CURRENT_SOURCE), Run("wurc", DEFAULT, "sdf")]


def prelude(design, liberty_path, run):
    """The variables that the Tcl script reads; the script itself is wurc/tcl/time_nets.tcl."""
    rows = []
    for item, name in zip(design.nets, design.names):
        if run.source == "sdf" and name.base not in design.in_sdf:
            continue
        cell, pin = item.driver
        loads = [f"{instance}/{load.pin}" for load, instance in zip(item.net.loads, name.loads)]
        rows.append(f"  {name.base} {name.driver} {cell.input} {pin} {{{' '.join(loads)}}}")
    return "\n".join([
        f"set liberty {{{Path(liberty_path).resolve()}}}",
        f"set verilog {{{design.verilog.resolve()}}}",
        f"set top {TOP}",
        f"set sdc {{{design.sdc.resolve()}}}",
        f"set calculator {run.calculator}",
        f"set spef {{{design.spef.resolve() if run.source == 'spef' else ''}}}",
        f"set sdf {{{design.sdf.resolve() if run.source == 'sdf' else ''}}}",
        "set nets {", *rows, "}",
        f"source {{{TCL}}}", ""])


def run_sta(design, liberty_path, run, folder):
    """One OpenSTA process in its own folder; its report, read whole."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("sta is not on PATH")
    if not Path(liberty_path).is_file():
        raise StaError(f"{liberty_path}: no Liberty for OpenSTA")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "run.tcl"
    script.write_text(prelude(design, liberty_path, run))
    finished = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script.resolve())], cwd=folder,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)
    report = folder / "report.txt"
    report.write_text(finished.stdout + (f"\n{finished.stderr}" if finished.stderr else ""))
    if finished.returncode < 0:
        raise StaCrash(f"{report}: OpenSTA ended on signal {-finished.returncode} "
                       f"({run.calculator} on the {run.liberty} Liberty)")
    if finished.returncode != 0:
        line = next((line for line in reversed((finished.stderr or finished.stdout).splitlines()) if line.strip()), "")
        raise StaError(f"{report}: OpenSTA exited with status {finished.returncode}: {line}")
    for number, line in enumerate(finished.stderr.splitlines(), start=1):
        if line.strip():
            raise StaError(f"{report}: standard error line {number}: {line.strip()}")
    return parse_report(finished.stdout, report)


# ---------------------------------------------------------------- reports

@dataclass(frozen=True)
class Point:
    slew: float
    delay: float
    time: float
    rising: bool
    pin: str


@dataclass(frozen=True)
class Path_:
    net: str
    load: str
    edge: str
    points: tuple


@dataclass
class Report:
    paths: list
    absent: list


POINT = re.compile(r"^\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((.+)\)$")
ARRIVAL = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$")
KNOWN = (re.compile(r"^Startpoint: "), re.compile(r"^Endpoint: "), re.compile(r"^Path Group: unconstrained$"),
         re.compile(r"^Path Type: max$"), re.compile(r"^\s+Slew\s+Delay\s+Time\s+Description$"),
         re.compile(r"^-+$"), re.compile(r"^\(Path is unconstrained\)$"), re.compile(r"^$"))
WARNING = re.compile(r"^\s*(Warning|Error)\b", re.IGNORECASE)
# a long start or end point's description goes on the next line
CONTINUED = re.compile(r"^\s+\([^()]+\)$")


def parse_report(text, where):
    """The timed paths of a report of time_nets.tcl. A warning, an error, a line the reader does not know, an
    endpoint with no path or a report cut short fails, naming the file and the line."""
    paths, absent, current, ended, previous = [], [], None, False, ""

    def fail(number, line, reason):
        raise StaError(f"{where}: line {number}: {reason}: {line.strip()}")

    def close(number, line):
        if current is not None and current["arrival"] is None:
            fail(number, line, "a path without its arrival time")

    for number, line in enumerate(text.splitlines(), start=1):
        if WARNING.match(line):
            fail(number, line, "OpenSTA warns")
        if ended:
            if line.strip():
                fail(number, line, "a line after the end of the report")
            continue
        words = line.split()
        if words[:1] == ["wurc-path"] and len(words) == 4 and words[3] in ("rise", "fall"):
            close(number, line)
            current = {"net": words[1], "load": words[2], "edge": words[3], "points": [], "arrival": None}
            paths.append(current)
        elif words[:1] == ["wurc-absent"] and len(words) == 2:
            close(number, line)
            absent.append(words[1])
            current = None
        elif words == ["wurc-end"]:
            close(number, line)
            ended = True
        elif current is None:
            if line.strip():
                fail(number, line, "a line outside any path")
        elif (found := POINT.match(line)) is not None:
            if current["arrival"] is not None:
                fail(number, line, "a point after the arrival time")
            slew, delay, at = (float(found.group(k)) * 1e-9 for k in (1, 2, 3))
            current["points"].append(Point(slew, delay, at, found.group(4) == "^", found.group(5)))
        elif (found := ARRIVAL.match(line)) is not None:
            current["arrival"] = float(found.group(1)) * 1e-9
        elif line.startswith("No paths found"):
            fail(number, line, f"no path to {current['load']} ({current['edge']})")
        elif CONTINUED.match(line) and previous.startswith(("Startpoint: ", "Endpoint: ")):
            pass
        elif not any(pattern.match(line) for pattern in KNOWN):
            fail(number, line, "a line the reader does not know")
        previous = line
    if not ended:
        raise StaError(f"{where}: the report ends before wurc-end")
    found = []
    for path in paths:
        if not path["points"]:
            raise StaError(f"{where}: no path to {path['load']} ({path['edge']}) of {path['net']}")
        found.append(Path_(path["net"], path["load"], path["edge"], tuple(path["points"])))
    return Report(found, absent)


# ---------------------------------------------------------------- figures

@dataclass(frozen=True)
class Timing:
    """One net and edge timed by one run: T_AB and the slew at B, and each load's T_AC and slew, in seconds."""
    net: str
    source: str
    liberty: str
    calculator: str
    edge: str
    t_ab: float
    slew_b: float
    t_ac: list
    slew_load: list
    form: str = ""

    @property
    def t_bc(self):
        return [t - self.t_ab for t in self.t_ac]


def figures(report, design, run):
    """Each net's timing from the paths of one report. Every load's path must start at the net's input, pass
    the driver's output and end on the load with the edge asked for."""
    by_net = {(path.net, path.load, path.edge): path for path in report.paths}
    found = []
    for item, name in zip(design.nets, design.names):
        if name.base in report.absent or (run.source == "sdf" and name.base not in design.in_sdf):
            continue
        cell, output = item.driver
        pin, starts = f"{name.driver}/{output}", (name.port, f"{name.driver}/{cell.input}")
        for edge in item.edges:
            rising = edge == "rise"
            t_ab, slew_b, t_ac, slews = math.nan, math.nan, [], []
            for load, instance in zip(item.net.loads, name.loads):
                end = f"{instance}/{load.pin}"
                path = by_net.get((name.base, end, edge))
                where = f"{run.label}: {item.net.name} {end} {edge}"
                if path is None:
                    raise StaError(f"{where}: no path in the report")
                at_b = [point for point in path.points if point.pin == pin]
                last = path.points[-1]
                if (path.points[0].pin not in starts or len(at_b) != 1 or last.pin != end or last.rising != rising
                        or at_b[0].rising != rising):
                    raise StaError(f"{where}: the path does not run from the input through {pin} to {end} "
                                   f"with the output {edge}")
                start = path.points[0].time
                t_ab, slew_b = at_b[0].time - start, at_b[0].slew
                t_ac.append(last.time - start)
                slews.append(last.slew)
            found.append(Timing(item.net.name, run.source, run.liberty, run.calculator, edge, t_ab, slew_b, t_ac,
                                slews, item.form))
    return found


@dataclass
class Result:
    """The timings of every run, the runs that could not be made with the reason, the nets whose driver arc a
    Liberty lacks, and the seconds of all runs together."""
    timings: list
    not_run: dict
    absent: dict
    runs: int
    seconds: float
    core_seconds: float

    def of(self, liberty, calculator, source="spef", instance=False):
        """The timings of one run, with each inactive driver as its capacitance, or as its instance."""
        return [row for row in self.timings
                if (row.liberty, row.calculator, row.source) == (liberty, calculator, source)
                and (row.form == INSTANCE) == instance]


def liberty_files(corner, root=Path("build")):
    return {"wurc": Path(root) / "liberty" / f"wurc_{corner}.lib",
            "kit": kit.library_file("lib", f"{kit.LIBRARY}__{corner}.lib")}


def time_design(design, liberties, folder, chosen=None):
    """Every run on the design, side by side. ccs_ceff is tried, and a crash of it is kept as the reason it was
    not run; any other failure stops."""
    chosen = runs() if chosen is None else chosen
    start, used = time.monotonic(), child_seconds()

    def one(run):
        try:
            report = run_sta(design, liberties[run.liberty], run, Path(folder) / run.label)
        except StaCrash as error:
            if run.calculator != CURRENT_SOURCE:
                raise
            return run, None, str(error)
        return run, report, None

    done = references.parallel(one, chosen)
    net_of = {name.base: item.net.name for item, name in zip(design.nets, design.names)}
    timings, not_run, absent = [], {}, {}
    for run, report, reason in done:
        if report is None:
            not_run[run.label] = reason
            continue
        if report.absent:
            absent[run.label] = sorted({net_of[base] for base in report.absent})
        timings += figures(report, design, run)
    return Result(timings, not_run, absent, len(chosen), time.monotonic() - start, child_seconds() - used)


def child_seconds():
    """Processor seconds of the finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def reproduces(result, liberty, first, second):
    """Whether two calculators give the same figures to the last printed digit on one Liberty, and how many
    figures differ; a figure that one of them lacks differs."""
    one = {(row.net, row.edge): row for row in result.of(liberty, first)}
    other = {(row.net, row.edge): row for row in result.of(liberty, second)}
    differ = 0
    for key in one.keys() | other.keys():
        row, twin = one.get(key), other.get(key)
        if row is None or twin is None:
            differ += 2 + 2 * len((row or twin).t_ac)
            continue
        pairs = [(row.t_ab, twin.t_ab), (row.slew_b, twin.slew_b), *zip(row.t_ac, twin.t_ac),
                 *zip(row.slew_load, twin.slew_load)]
        differ += sum(1 for a, b in pairs if a != b)
    return bool(one) and differ == 0, differ


def table(result, nets):
    """Header and rows of every timing, a row for each net, run, edge and load."""
    labels = {net.name: [load.label for load in net.loads] for net in nets}
    rows = []
    for row in result.timings:
        for k, label in enumerate(labels[row.net]):
            rows.append((row.net, row.form, row.source, row.liberty, row.calculator, row.edge, label,
                         study.ps(row.t_ab), study.ps(row.slew_b), study.ps(row.t_bc[k]), study.ps(row.t_ac[k]),
                         study.ps(row.slew_load[k])))
    return (["net", "inactive_driver", "source", "liberty", "calculator", "edge", "load", "t_ab_ps", "slew_b_ps",
             "t_bc_ps", "t_ac_ps", "slew_load_ps"], rows)


def notes(result):
    """Lines that say what the runs could not do and where prima or ccs_ceff reproduces dmp_ceff_elmore."""
    lines = [f"not run: {label}: {reason}" for label, reason in sorted(result.not_run.items())]
    lines += [f"arc absent: {label}: {', '.join(nets)}" for label, nets in sorted(result.absent.items())]
    chosen = [(liberty, calculator) for calculator in ("prima", CURRENT_SOURCE) for liberty in LIBERTIES
              if calculator == "prima" or result.of(liberty, calculator)]
    for liberty, calculator in chosen:
        where = f"{calculator} on the {liberty} Liberty"
        if not result.of(liberty, calculator) or not result.of(liberty, DEFAULT):
            lines.append(f"{where}: not compared, as {calculator} or {DEFAULT} did not run")
            continue
        same, differ = reproduces(result, liberty, calculator, DEFAULT)
        lines.append(f"{where}: " + (f"reproduces {DEFAULT} on every figure" if same
                                     else f"differs from {DEFAULT} in {differ} figures"))
    lines.append(f"OpenSTA: {result.runs} runs in {result.seconds:.1f} s, {result.core_seconds:.1f} core-s")
    return lines


def time_study(result, corner, folder, root=Path("build")):
    """Write the design of a study's nets under folder and time it with every run."""
    design = write_design(timed_nets(result), folder)
    return time_design(design, liberty_files(corner, root), folder)

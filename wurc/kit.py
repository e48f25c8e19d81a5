"""The sky130A kit as wurc sees it: corners, routing layers, cells and model headers."""

import functools
import os
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

SUPPLY_PORTS = frozenset({"VPWR", "VGND", "VPB", "VNB"})
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "ss_n40C_1v60": Corner("ss_n40C_1v60", "ss", 1.6, -40.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
}


@dataclass(frozen=True)
class Layer:
    name: str
    r_per_sq: float
    c_area: float
    c_edge: float
    min_width_um: float


def kit_root() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT_NAME
    if not root.is_dir():
        raise KitError(f"{root}: no such kit folder")
    return root


def kit_file(*parts) -> Path:
    path = kit_root().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"{path}: missing from the kit")
    return path


def library_file(*parts) -> Path:
    return kit_file("libs.ref", LIBRARY, *parts)


def corner(name) -> Corner:
    return _corner_of(name)


def _corner_of(value) -> Corner:
    if isinstance(value, Corner):
        return value
    if value not in CORNERS:
        raise KitError(f"unknown corner {value!r}, known: {', '.join(CORNERS)}")
    return CORNERS[value]


# routing layers

def layers() -> dict[str, Layer]:
    return _layers_in(library_file("techlef", f"{LIBRARY}__nom.tlef"))


@functools.cache
def _layers_in(path: Path) -> dict[str, Layer]:
    text = re.sub(r"#[^\n]*", "", path.read_text())
    _check_lef_units(path, text)
    found = {}
    for name, body in re.findall(r"^\s*LAYER\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        if name in ROUTING_LAYERS:
            found[name] = _layer_from(path, name, body)
    missing = [name for name in ROUTING_LAYERS if name not in found]
    if missing:
        raise KitError(f"{path}: no routing layer {', '.join(missing)}")
    return found


def _check_lef_units(path, text):
    if not re.search(r"CAPACITANCE\s+PICOFARADS\s+1\s*;", text):
        raise KitError(f"{path}: capacitance unit is not 1 pF")
    if not re.search(r"RESISTANCE\s+OHMS\s+1\s*;", text):
        raise KitError(f"{path}: resistance unit is not 1 ohm")


def _layer_from(path, name, body) -> Layer:
    statements = {}
    for statement in body.split(";"):
        words = statement.split()
        if words:
            statements.setdefault(" ".join(words[:-1]), words[-1])

    def value(key, scale=0):
        if key not in statements:
            raise KitError(f"{path}: layer {name} has no {key}")
        try:
            number = float(Decimal(statements[key]).scaleb(scale))
        except InvalidOperation:
            raise KitError(f"{path}: layer {name}: {key} {statements[key]} is not a number") from None
        if not number > 0:
            raise KitError(f"{path}: layer {name}: {key} {statements[key]} is not positive")
        return number

    # capacitance is in pF, so scaled by 1e-12 in decimal to round once
    return Layer(name, value("RESISTANCE RPERSQ"), value("CAPACITANCE CPERSQDIST", -12),
                 value("EDGECAPACITANCE", -12), value("WIDTH"))


def wire_rc(layer, length_um, width_um=None) -> tuple[float, float]:
    known = layers()
    if layer not in known:
        raise KitError(f"unknown layer {layer!r}, known: {', '.join(known)}")
    spec = known[layer]
    width = spec.min_width_um if width_um is None else width_um
    if width <= 0:
        raise KitError(f"layer {layer}: width {width} um is not positive")
    r = spec.r_per_sq * length_um / width
    c = spec.c_area * length_um * width + 2 * spec.c_edge * length_um
    return r, c


# cells

def cell_names() -> set[str]:
    return set(_subckt_ports(library_file("spice", f"{LIBRARY}.spice")))


def cell_ports(cell) -> list[str]:
    ports = _subckt_ports(library_file("spice", f"{LIBRARY}.spice"))
    if cell not in ports:
        raise KitError(f"unknown cell {cell!r} in {KIT_NAME} {LIBRARY}")
    return list(ports[cell])


def cell_directions(cell) -> dict[str, str]:
    """Signal ports of a cell with their Verilog direction (input, output, inout)."""
    directions = _verilog_directions(library_file("verilog", f"{LIBRARY}__blackbox.v"))
    if cell not in directions:
        raise KitError(f"unknown cell {cell!r} in {KIT_NAME} {LIBRARY}")
    return dict(directions[cell])


def cell_inputs(cell) -> set[str]:
    return {port for port, way in cell_directions(cell).items() if way == "input"}


@functools.cache
def _subckt_ports(path: Path) -> dict[str, tuple[str, ...]]:
    text = re.sub(r"\n\+", " ", path.read_text())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = tuple(word for word in words[2:] if "=" not in word)
    return ports


@functools.cache
def _verilog_directions(path: Path) -> dict[str, dict[str, str]]:
    text = re.sub(r"//[^\n]*", "", path.read_text())
    modules = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\bendmodule\b", text, re.S):
        declared = re.findall(r"\b(input|output|inout)\s+(?:\[[^\]]*\]\s*)?([\w\s,]+?)\s*;", body)
        modules[name] = {port.strip(): way for way, ports in declared for port in ports.split(",")}
    return modules


# resistor devices

def device_names() -> set[str]:
    path = kit_file("libs.tech", "combined", "continuous", "models_resistors.spice")
    return set(_subckt_ports(path))


# kit Liberty, read only to size fit grids

def liberty_max_capacitance(cell, pin, corner) -> float:
    spec = _corner_of(corner)
    path = library_file("lib", f"{LIBRARY}__{spec.name}.lib")
    text = _liberty_text(path)
    cell_body = _group_body(text, "cell", cell, path)
    pin_body = _group_body(cell_body, "pin", pin, path)
    found = re.search(r"\bmax_capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
    if not found:
        raise KitError(f"{path}: {cell}/{pin} has no max_capacitance")
    return float(found.group(1)) * _liberty_load_unit(path, text)


@functools.cache
def _liberty_text(path: Path) -> str:
    return path.read_text()


def _liberty_load_unit(path, text) -> float:
    found = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', text)
    scale = {"ff": 1e-15, "pf": 1e-12}
    if not found or found.group(2).lower() not in scale:
        raise KitError(f"{path}: no capacitive_load_unit in ff or pf")
    return float(found.group(1)) * scale[found.group(2).lower()]


def _group_body(text, kind, name, path) -> str:
    head = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not head:
        raise KitError(f"{path}: no {kind} {name}")
    depth = 1
    for position in range(head.end(), len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[head.end():position]
    raise KitError(f"{path}: {kind} {name} is not closed")


THRESHOLD_NAMES = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
                        for edge in ("rise", "fall"))


def liberty_thresholds(corner) -> dict[str, float]:
    """The delay and slew thresholds of the kit's Liberty, in percent, by their Liberty names."""
    spec = _corner_of(corner)
    path = library_file("lib", f"{LIBRARY}__{spec.name}.lib")
    text = _liberty_text(path)
    found = {}
    for name in THRESHOLD_NAMES:
        value = re.search(rf"\b{name}\s*:\s*([0-9.eE+-]+)\s*;", text)
        if not value:
            raise KitError(f"{path}: no {name}")
        found[name] = float(value.group(1))
    return found


def liberty_index(cell, output, related, corner) -> tuple[list[float], list[float]]:
    """Input slews (s) and loads (F) of the kit's cell_rise table of an arc, the index the written tables start
    from; nothing else of the kit's tables is read."""
    spec = _corner_of(corner)
    path = library_file("lib", f"{LIBRARY}__{spec.name}.lib")
    text = _liberty_text(path)
    pin_body = _group_body(_group_body(text, "cell", cell, path), "pin", output, path)
    time_unit = re.search(r'time_unit\s*:\s*"1(ns|ps)"', text)
    if not time_unit:
        raise KitError(f"{path}: time_unit is not 1ns or 1ps")
    seconds = {"ns": 1e-9, "ps": 1e-12}[time_unit.group(1)]
    farads = _liberty_load_unit(path, text)
    for timing in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin_body):
        body = _group_body(pin_body[timing.start():], "timing", "", path)
        if not re.search(rf'related_pin\s*:\s*"{re.escape(related)}"', body):
            continue
        table = re.search(r'\bcell_(?:rise|fall)\s*\(\s*"?\w*"?\s*\)\s*\{\s*index_1\s*\(\s*"([^"]+)"\s*\)\s*;'
                          r'\s*index_2\s*\(\s*"([^"]+)"\s*\)', body)
        if table:
            return ([float(value) * seconds for value in table.group(1).split(",")],
                    [float(value) * farads for value in table.group(2).split(",")])
    raise KitError(f"{path}: {cell} has no delay table from {related} to {output}")


def liberty_pin_capacitance(cell, pin, corner) -> float:
    """The capacitance of an input pin in the kit's Liberty, in F; it is printed beside ours and never used."""
    spec = _corner_of(corner)
    path = library_file("lib", f"{LIBRARY}__{spec.name}.lib")
    text = _liberty_text(path)
    pin_body = _group_body(_group_body(text, "cell", cell, path), "pin", pin, path)
    found = re.search(r"(?m)^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
    if not found:
        raise KitError(f"{path}: {cell}/{pin} has no capacitance")
    return float(found.group(1)) * _liberty_load_unit(path, text)


THREE_STATE_CORNER = "tt_025C_1v80"


@functools.cache
def three_state(cell) -> tuple[str, str, bool] | None:
    """A three-state cell's output, the pin of its enable and the level of that pin that turns the output off,
    from the three_state attribute of the kit's Liberty (the same at every corner); None for any other cell.
    Only an enable of one pin, or of one pin inverted (!TE or TE'), is read."""
    path = library_file("lib", f"{LIBRARY}__{THREE_STATE_CORNER}.lib")
    cell_body = _group_body(_liberty_text(path), "cell", cell, path)
    for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', cell_body):
        body = _group_body(cell_body[pin.start():], "pin", pin.group(1), path)
        found = re.search(r'\bthree_state\s*:\s*"([^"]*)"\s*;', body)
        if found is None:
            continue
        enable = re.fullmatch(r"\(?\s*(!?)\s*(\w+)\s*(')?\s*\)?", found.group(1).strip())
        if enable is None:
            raise KitError(f"{path}: {cell}/{pin.group(1)}: three_state {found.group(1)!r} is not one pin")
        return pin.group(1), enable.group(2), not (enable.group(1) or enable.group(3))
    return None


def lef_area(cell) -> float:
    """A cell's area in square micrometres, from the SIZE of its macro in the kit's LEF."""
    path = library_file("lef", f"{LIBRARY}.lef")
    found = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", _lef_text(path),
                      re.M | re.S)
    size = found and re.search(r"\bSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", found.group(1))
    if not size:
        raise KitError(f"{path}: no SIZE of {cell}")
    return float(size.group(1)) * float(size.group(2))


@functools.cache
def _lef_text(path: Path) -> str:
    return path.read_text()


# model headers

HEADER_PARAMS = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")
CONTINUOUS_MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                     "models_capacitors")


def header_files(corner) -> list[Path]:
    process = _corner_of(corner).process
    parts = [
        ("continuous", f"parameters_fet_{process}.spice"),
        ("continuous", "parameters_res_nom.spice"),
        ("continuous", "parameters_cap_nom.spice"),
        *(("continuous", f"{model}.spice") for model in CONTINUOUS_MODELS),
        ("corners", f"{process}.spice"),
        ("corners", process, "specialized_cells.spice"),
        ("rescap", "res_typical__cap_typical.spice"),
        ("rescap", "res_typical__cap_typical__lin.spice"),
    ]
    return [kit_file("libs.tech", "combined", *part) for part in parts]


def header_text(corner) -> str:
    spec = _corner_of(corner)
    lines = [f"* {spec.name}"]
    lines += [f".param {param}" for param in HEADER_PARAMS]
    lines += [f".include {path}" for path in header_files(spec)]
    lines += [".option seed=1", f".temp {spec.temp:g}", f".param vdd={spec.vdd:g}"]
    return "\n".join(lines) + "\n"

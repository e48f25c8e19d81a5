"""How a driver cell is wired for its modelled arcs: the input whose edges switch the output, the data pin that
sets the level it switches to, the pins held at a rail, and the output pins that have models."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from wurc import kit

GRIDS = Path(__file__).resolve().parent.parent / "drivers.toml"

POWER = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
COUPLING = re.compile(r"^\s*(C\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
DEVICE = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.IGNORECASE)
KEYS = {"input", "data", "outputs", "inverted", "second", "ties"}

# the data pin's edge lies this long before or after its own time
DATA_EDGE = 50e-12


class DriverError(RuntimeError):
    """A failed run, measurement or fit; the message names the run folder."""


class CellError(DriverError):
    """A driver description or netlist that cannot be used; the message names the file and the key."""


@dataclass(frozen=True)
class DriverCell:
    """One driver cell. Each output rises at the input's first measured edge and falls at its second.

    For a flop or latch both measured input edges rise, the data pin moves between them and an inverted output
    sees the data inverted. For a clock gate (second = "fall") the output follows the input's own two edges.
    """
    cell: str
    input: str
    data: str
    outputs: tuple
    inverted: frozenset
    second: str
    ties: tuple

    def arc(self, pin):
        edges = "rising" if self.second == "rise" else "rising and falling"
        return f"{self.input} {edges} to {pin}"

    def input_rises(self, rising):
        """Whether the input edge that makes the output edge rises."""
        return rising or self.second == "rise"

    def instance(self, name, nodes, cell_name=None):
        """The cell's instance line: the input, data and held pins on their sources, the powers on the rails, the
        pins in nodes where given, and every other output left open."""
        wiring = {self.input: "in", **({self.data: "d"} if self.data else {}),
                  **{pin: ("vpwr" if high else "0") for pin, high in self.ties}, **POWER, **nodes}
        ports = [wiring.get(port, f"{name}_{port.lower()}") for port in kit.cell_ports(self.cell)]
        return f"x{name} {' '.join(ports)} {cell_name or self.cell}"

    def data_high(self, pin, output_high):
        """The data level that puts pin at output_high once the input has passed it."""
        return output_high != (pin in self.inverted)

    def stimulus(self, pin):
        """Sources of the input and data pins for a run of pin's rising then falling edge.

        The input ramps over {ramp} centred at {first} and {second}; a flop's or latch's input falls back centred
        at {back} and its data moves at {data_at}.
        """
        if self.second == "fall":
            lines = ["vin in 0 pwl(0 0 {first - ramp / 2} 0 {first + ramp / 2} {vdd} {second - ramp / 2} {vdd} "
                     "{second + ramp / 2} 0)"]
        else:
            lines = ["vin in 0 pwl(0 0 {first - ramp / 2} 0 {first + ramp / 2} {vdd} {back - ramp / 2} {vdd} "
                     "{back + ramp / 2} 0",
                     "+ {second - ramp / 2} 0 {second + ramp / 2} {vdd})"]
        if self.data:
            start, end = ("{vdd}", "0") if self.data_high(pin, True) else ("0", "{vdd}")
            lines.append(f"vd d 0 pwl(0 {start} {{data_at}} {start} {{data_at + {DATA_EDGE:g}}} {end})")
        return lines

    def storing(self):
        """Sources that store a level at 1 ns and then hold it: a flop's or latch's input rises and its data sits
        at {d_level}; a clock gate's input moves to {in_level}."""
        if self.second == "fall":
            return ["vin in 0 pwl(0 0 1n 0 1.05n {in_level})"]
        return ["vin in 0 pulse(0 {vdd} 1n 50p 50p 1u 2u)"] + (["vd d 0 {d_level}"] if self.data else [])

    def stored(self, pin, high, vdd):
        """The parameters of storing() that leave pin high or low."""
        if self.second == "fall":
            return {"in_level": vdd if high else 0.0}
        return {"d_level": vdd if self.data_high(pin, high) else 0.0} if self.data else {}

    def holding(self, pin, high):
        """DC sources that make the cell hold pin at a rail: the input high, and the data at the level that the
        input has passed; a clock gate's input itself sets its output."""
        if self.second == "fall":
            return [f"vin in 0 {'{vdd}' if high else '0'}"]
        lines = ["vin in 0 {vdd}"]
        if self.data:
            lines.append(f"vd d 0 {'{vdd}' if self.data_high(pin, high) else '0'}")
        return lines


def _strings(value):
    return isinstance(value, list) and all(isinstance(item, str) and item for item in value)


def describe(cell, grids=GRIDS) -> DriverCell:
    """The [driver.CELL] table of the grid file, checked against the cell's ports in the kit."""
    path = Path(grids)
    where = f"{path}: [driver.{cell}]"
    try:
        table = tomllib.loads(path.read_text()).get("driver", {}).get(cell)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise CellError(f"{path}: no [driver.{cell}] table")
    unknown = set(table) - KEYS
    if unknown:
        raise CellError(f"{where}: unknown key {sorted(unknown)[0]}")
    try:
        ports = kit.cell_ports(cell)
        directions = kit.cell_directions(cell)
    except kit.KitError as error:
        raise CellError(f"{where}: {error}") from None

    def pin(key, way):
        name = table.get(key)
        if not isinstance(name, str) or directions.get(name) != way or name not in ports:
            raise CellError(f"{where}: {key} must name an {way} pin of the cell, not {name!r}")
        return name

    source = pin("input", "input")
    data = pin("data", "input") if table.get("data", "") != "" else ""
    outputs = table.get("outputs")
    if not _strings(outputs) or len(set(outputs)) != len(outputs) or any(
            directions.get(name) != "output" for name in outputs):
        raise CellError(f"{where}: outputs must list output pins of the cell, each once")
    inverted = table.get("inverted", [])
    if not isinstance(inverted, list) or not set(inverted) <= set(outputs):
        raise CellError(f"{where}: inverted must list some of the outputs")
    second = table.get("second", "rise")
    if second not in ("rise", "fall") or (second == "fall") == bool(data):
        raise CellError(f"{where}: second must be rise for a cell with a data pin and fall for one without")
    ties = table.get("ties", {})
    if not isinstance(ties, dict) or any(level not in ("high", "low") for level in ties.values()):
        raise CellError(f"{where}: ties must give each held pin high or low")
    held = {source, data, *ties}
    missing = sorted(name for name, way in directions.items() if way == "input" and name not in held)
    if missing or not set(ties) <= set(directions):
        raise CellError(f"{where}: every input but {source}{' and ' + data if data else ''} must be tied; "
                        f"{', '.join(missing) or ', '.join(sorted(set(ties) - set(directions)))} is not")
    return DriverCell(cell, source, data, tuple(outputs), frozenset(inverted), second,
                      tuple(sorted((name, level == "high") for name, level in ties.items())))




def stage_devices(netlist, cell, port="Q"):
    """The lines of the cell's output stage, renamed for decks/driver_stage.sp, and its gate node.

    The stage is every transistor with its drain or source on the output port; each must sit between the port
    and a supply and share one gate. The extracted capacitors between the port and that gate come with them.
    """
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise CellError(f"{netlist}: no .subckt {cell}")
    lines, gates = [], set()
    for line in found.group(0).splitlines():
        device = DEVICE.match(line)
        if not device or port not in (device.group(2), device.group(4)):
            continue
        name, drain, gate, source, bulk, model, rest = device.groups()
        ends = {drain, source} - {port}
        if not ends or not ends <= set(POWER) or bulk not in POWER:
            raise CellError(f"{netlist}: {cell} {name} does not sit between {port} and a supply")
        gates.add(gate)
        nodes = [POWER.get(node, "q" if node == port else node) for node in (drain, gate, source, bulk)]
        nodes[1] = "gate"
        lines.append(" ".join([name, *nodes, model]) + rest)
    if not lines:
        raise CellError(f"{netlist}: {cell} has no transistor on {port}")
    if len(gates) != 1:
        raise CellError(f"{netlist}: the transistors on {cell} {port} have gates {sorted(gates)}, not one")
    gate = gates.pop()
    for line in found.group(0).splitlines():
        capacitor = COUPLING.match(line)
        if capacitor and {capacitor.group(2), capacitor.group(3)} == {port, gate}:
            lines.append(f"{capacitor.group(1)} q gate {capacitor.group(4)}")
    return lines, gate


NETLIST_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+[\"']?([^\"'\s]+)", re.IGNORECASE)


def netlist_of(cell, includes):
    """The file that holds .subckt CELL: one of the includes, or a file that one of them includes, as signoff's
    cells file does. The kit's own model files are not read."""
    kit_root = kit.kit_root().resolve()
    pending, seen = [Path(path) for path in includes], set()
    while pending:
        path = pending.pop(0).resolve()
        if path in seen or not path.is_file() or path.is_relative_to(kit_root):
            continue
        seen.add(path)
        text = path.read_text(errors="replace")
        if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.MULTILINE | re.IGNORECASE):
            return path
        for line in text.splitlines():
            found = NETLIST_INCLUDE.match(line)
            if found:
                target = Path(found.group(1))
                pending.append(target if target.is_absolute() else path.parent / target)
    raise CellError(f"no included netlist holds .subckt {cell}")

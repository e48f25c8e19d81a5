"""Net files and the numeric RC tree the sweeps run on."""

import math
import tomllib
from collections import deque
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wurc import kit

ROOT = "B"

# dividing by these exact powers of ten rounds a file's value once, so 3 fF reads as exactly 3e-15
PER_FEMTO = 1e15
PER_PICO = 1e12


class NetError(ValueError):
    pass


@dataclass(frozen=True)
class Segment:
    start: str
    end: str
    layer: str | None
    length_um: float | None
    width_um: float | None
    r: float
    c: float


@dataclass(frozen=True)
class Capacitor:
    node: str
    c: float


@dataclass(frozen=True)
class Load:
    node: str
    cell: str
    pin: str

    @property
    def label(self) -> str:
        return f"{self.node}/{self.cell}/{self.pin}"


@dataclass(frozen=True)
class Leak:
    """A poly resistor of the kit to ground, or an inactive driver: a three-state kit cell with its output on the
    node and every input tied (pin, high), its enable holding the output off."""
    node: str
    kind: str
    device: str | None = None
    w_um: float | None = None
    l_um: float | None = None
    cell: str | None = None
    ties: tuple = ()

    @property
    def output(self):
        return kit.three_state(self.cell)[0] if self.kind == "inactive_driver" else None

    def instance(self, name, node, high, low):
        """An inactive driver's SPICE instance: its output on node, each input and supply on the rail it is tied
        to, and any other port left open."""
        wiring = {"VPWR": high, "VPB": high, "VGND": low, "VNB": low, self.output: node,
                  **{pin: high if up else low for pin, up in self.ties}}
        ports = [wiring.get(port, f"{name}_{port.lower()}") for port in kit.cell_ports(self.cell)]
        return f"x{name} {' '.join(ports)} {self.cell}"


@dataclass(frozen=True)
class Net:
    name: str
    path: Path
    driver_cell: str
    input_slew: float
    segments: tuple[Segment, ...]
    capacitors: tuple[Capacitor, ...]
    loads: tuple[Load, ...]
    leaks: tuple[Leak, ...]
    driver_pin: str = ""


@dataclass
class Tree:
    nodes: list[str]
    parent: np.ndarray
    r: np.ndarray
    c: np.ndarray
    g_node: np.ndarray
    c_node: np.ndarray
    loads: list[tuple[str, int]]
    levels: list[np.ndarray]


# field checks

class _Table:
    """One table of the net file, read key by key so that every refusal names its key."""

    def __init__(self, path, key, table, allowed):
        self.path, self.key, self.table = path, key, table
        if not isinstance(table, dict):
            self.fail(key, "must be a table")
        for name in table:
            if name not in allowed:
                self.fail(self.child(name), "unknown key")

    def child(self, name):
        return f"{self.key}.{name}" if self.key else name

    def fail(self, key, reason):
        raise NetError(f"{self.path}: {key}: {reason}")

    def has(self, name):
        return name in self.table

    def text(self, name):
        value = self._required(name)
        if not isinstance(value, str) or not value:
            self.fail(self.child(name), "must be a non-empty string")
        return value

    def number(self, name, positive=False):
        value = self._required(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(self.child(name), "must be a finite number")
        if value < 0:
            self.fail(self.child(name), f"negative value {value}")
        if positive and value == 0:
            self.fail(self.child(name), "must be greater than zero")
        return float(value)

    def table_of(self, name, allowed):
        return _Table(self.path, self.child(name), self._required(name), allowed)

    def _required(self, name):
        if name not in self.table:
            self.fail(self.child(name), "missing key")
        return self.table[name]


def _entries(path, document, name):
    entries = document.get(name, [])
    if not isinstance(entries, list):
        raise NetError(f"{path}: {name}: must be an array of tables")
    return [(f"{name}[{index}]", entry) for index, entry in enumerate(entries)]


# net file

def read_net(path) -> Net:
    path = Path(path)
    document = _load_toml(path)
    top = _Table(path, "", document, {"net", "segment", "capacitor", "load", "leak"})
    header = top.table_of("net", {"name", "driver"})
    driver = header.table_of("driver", {"cell", "input_slew_ps", "pin"})
    driver_cell = _kit_cell(driver, "cell")
    driver_pin = driver.text("pin") if driver.has("pin") else ""
    if driver_pin and kit.cell_directions(driver_cell).get(driver_pin) != "output":
        driver.fail(driver.child("pin"), f"{driver_pin} is not an output of {driver_cell}")
    net = Net(
        name=header.text("name"),
        path=path,
        driver_cell=driver_cell,
        driver_pin=driver_pin,
        input_slew=driver.number("input_slew_ps") / PER_PICO,
        segments=tuple(_segment(path, key, entry) for key, entry in _entries(path, document, "segment")),
        capacitors=tuple(_capacitor(path, key, entry) for key, entry in _entries(path, document, "capacitor")),
        loads=tuple(_load(path, key, entry) for key, entry in _entries(path, document, "load")),
        leaks=tuple(_leak(path, key, entry) for key, entry in _entries(path, document, "leak")),
    )
    _check_duplicates(net)
    _check_graph(net)
    return net


def _load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise NetError(f"{path}: file: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise NetError(f"{path}: toml: {error}") from None


def _kit_cell(table, name):
    cell = table.text(name)
    if cell not in kit.cell_names():
        table.fail(table.child(name), f"unknown cell {cell}")
    return cell


def _segment(path, key, entry) -> Segment:
    table = _Table(path, key, entry, {"from", "to", "layer", "length_um", "width_um", "r_ohm", "c_ff"})
    start, end = table.text("from"), table.text("to")
    if table.has("layer") or table.has("length_um") or table.has("width_um"):
        if table.has("r_ohm") or table.has("c_ff"):
            table.fail(key, "give layer and length_um, or r_ohm and c_ff, not both")
        return _wire_segment(table, start, end)
    return Segment(start, end, None, None, None, table.number("r_ohm"), table.number("c_ff") / PER_FEMTO)


def _wire_segment(table, start, end) -> Segment:
    layer = table.text("layer")
    if layer not in kit.layers():
        table.fail(table.child("layer"), f"unknown layer {layer}")
    length = table.number("length_um")
    width = table.number("width_um", positive=True) if table.has("width_um") else None
    r, c = kit.wire_rc(layer, length, width)
    return Segment(start, end, layer, length, width, r, c)


def _capacitor(path, key, entry) -> Capacitor:
    table = _Table(path, key, entry, {"node", "c_ff"})
    return Capacitor(table.text("node"), table.number("c_ff") / PER_FEMTO)


def _load(path, key, entry) -> Load:
    table = _Table(path, key, entry, {"node", "cell", "pin"})
    node, cell, pin = table.text("node"), _kit_cell(table, "cell"), table.text("pin")
    reason = _pin_problem(cell, pin)
    if reason:
        table.fail(table.child("pin"), reason)
    return Load(node, cell, pin)


def _pin_problem(cell, pin) -> str | None:
    if pin in kit.SUPPLY_PORTS:
        return f"{pin} is a supply port of {cell}"
    direction = kit.cell_directions(cell).get(pin)
    if direction is None:
        return f"unknown pin {pin} of {cell}"
    if direction != "input":
        return f"{pin} is an {direction} of {cell}, not an input"
    return None


LEAK_KEYS = {
    "poly": {"node", "kind", "device", "w_um", "l_um"},
    "inactive_driver": {"node", "kind", "cell", "ties"},
}
LEVELS = {"high": True, "low": False}


def _leak(path, key, entry) -> Leak:
    table = _Table(path, key, entry, set.union(*LEAK_KEYS.values()))
    kind = table.text("kind")
    if kind not in LEAK_KEYS:
        table.fail(table.child("kind"), f"unknown leak kind {kind}, use poly or inactive_driver")
    _Table(path, key, entry, LEAK_KEYS[kind])
    if kind == "inactive_driver":
        cell = _kit_cell(table, "cell")
        return Leak(table.text("node"), kind, cell=cell, ties=_ties(table, cell))
    device = table.text("device")
    if device not in kit.device_names():
        table.fail(table.child("device"), f"unknown device {device}")
    return Leak(table.text("node"), kind, device=device, w_um=table.number("w_um", positive=True),
                l_um=table.number("l_um", positive=True))


def _ties(table, cell):
    """Every input of a three-state cell tied high or low, its enable at the level that turns the output off."""
    found = kit.three_state(cell)
    if found is None:
        table.fail(table.child("cell"), f"{cell} is not a three-state cell, so it cannot be an inactive driver")
    _, enable, off_high = found
    ties = table.table_of("ties", kit.cell_inputs(cell))
    levels = {}
    for pin, level in ties.table.items():
        if level not in LEVELS:
            ties.fail(ties.child(pin), 'must be "high" or "low"')
        levels[pin] = LEVELS[level]
    if enable not in levels:
        ties.fail(ties.key, f"no tie for {enable}, the enable of {cell}")
    if levels[enable] != off_high:
        ties.fail(ties.child(enable), f"{'low' if off_high else 'high'} turns {cell} on; an inactive driver holds "
                                      f"{enable} {'high' if off_high else 'low'}")
    for pin in sorted(kit.cell_inputs(cell) - set(levels)):
        ties.fail(ties.key, f"no tie for {pin}, an input of {cell}")
    return tuple(sorted(levels.items()))


# duplicates and graph

def _check_duplicates(net):
    groups = {
        "segment": [frozenset((item.start, item.end)) for item in net.segments],
        "capacitor": [item.node for item in net.capacitors],
        "load": [(item.node, item.cell, item.pin) for item in net.loads],
        "leak": list(net.leaks),
    }
    for name, identities in groups.items():
        first = {}
        for index, identity in enumerate(identities):
            if identity in first:
                raise NetError(f"{net.path}: {name}[{index}]: duplicate of {name}[{first[identity]}]")
            first[identity] = index


def _check_graph(net):
    for index, item in enumerate(net.segments):
        if item.start == item.end:
            raise NetError(f"{net.path}: segment[{index}]: loop from {item.start} to itself")
    closing = _first_loop(net.segments)
    if closing is not None:
        item = net.segments[closing]
        raise NetError(f"{net.path}: segment[{closing}]: closes a loop through {item.start} and {item.end}")
    reached = _walk_from_root(net.segments)
    for index, item in enumerate(net.segments):
        if item.start not in reached:
            raise NetError(f"{net.path}: segment[{index}]: node {item.start} is not reached from {ROOT}")
    on_segments = {ROOT} | {node for item in net.segments for node in (item.start, item.end)}
    for name, items in (("capacitor", net.capacitors), ("load", net.loads), ("leak", net.leaks)):
        for index, item in enumerate(items):
            if item.node not in on_segments:
                raise NetError(f"{net.path}: {name}[{index}].node: missing node {item.node}")


def _first_loop(segments) -> int | None:
    """Index of the first segment, in file order, whose two nodes the earlier segments already join."""
    group = {}

    def root_of(node):
        while group.setdefault(node, node) != node:
            group[node] = group[group[node]]
            node = group[node]
        return node

    for index, item in enumerate(segments):
        start, end = root_of(item.start), root_of(item.end)
        if start == end:
            return index
        group[start] = end
    return None


def _walk_from_root(segments) -> dict[str, tuple[str | None, int | None]]:
    """Breadth-first order from B, each node with its parent and the index of the segment to it."""
    touching = {}
    for index, item in enumerate(segments):
        touching.setdefault(item.start, []).append((index, item.end))
        touching.setdefault(item.end, []).append((index, item.start))
    order = {ROOT: (None, None)}
    queue = deque([ROOT])
    while queue:
        node = queue.popleft()
        for index, other in touching.get(node, []):
            if other not in order:
                order[other] = (node, index)
                queue.append(other)
    return order


# numeric tree

def build_tree(net, pin_caps, leak_gc) -> Tree:
    order = _walk_from_root(net.segments)
    nodes = list(order)
    index = {node: position for position, node in enumerate(nodes)}
    parent = np.array([-1 if up is None else index[up] for up, _ in order.values()], dtype=int)
    r, c = np.zeros(len(nodes)), np.zeros(len(nodes))
    for position, (_, segment_index) in enumerate(order.values()):
        if segment_index is not None:
            r[position] = net.segments[segment_index].r
            c[position] = net.segments[segment_index].c
    g_node, c_node = _lumped(net, index, pin_caps, leak_gc)
    loads = [(item.label, index[item.node]) for item in net.loads]
    return tree_from_arrays(nodes, parent, r, c, g_node, c_node, loads)


def _lumped(net, index, pin_caps, leak_gc):
    g_node, c_node = np.zeros(len(index)), np.zeros(len(index))
    for item in net.capacitors:
        c_node[index[item.node]] += item.c
    for position, item in enumerate(net.loads):
        if (item.cell, item.pin) not in pin_caps:
            raise NetError(f"{net.path}: load[{position}]: no pin capacitance for {item.cell}/{item.pin}")
        c_node[index[item.node]] += _not_negative(net, f"load[{position}]", pin_caps[(item.cell, item.pin)])
    for position, item in enumerate(net.leaks):
        if position not in leak_gc:
            raise NetError(f"{net.path}: leak[{position}]: no conductance and capacitance given")
        g, c = leak_gc[position]
        g_node[index[item.node]] += _not_negative(net, f"leak[{position}]", g)
        c_node[index[item.node]] += _not_negative(net, f"leak[{position}]", c)
    return g_node, c_node


def _not_negative(net, key, value):
    if not value >= 0:
        raise NetError(f"{net.path}: {key}: negative or missing value {value}")
    return value


def tree_from_arrays(nodes, parent, r, c, g_node, c_node, loads) -> Tree:
    """A Tree from arrays whose parents come before their children, with the levels filled in."""
    parent = np.asarray(parent, dtype=int)
    depth = node_depths(parent)
    order = np.argsort(depth, kind="stable")
    cuts = np.flatnonzero(np.diff(depth[order])) + 1
    return Tree(list(nodes), parent, np.asarray(r, float), np.asarray(c, float), np.asarray(g_node, float),
                np.asarray(c_node, float), list(loads), np.split(order, cuts))


def node_depths(parent) -> np.ndarray:
    depth = [0] * len(parent)
    for node, up in enumerate(parent.tolist()):
        if up >= node:
            raise ValueError(f"node {node} comes before its parent {up}")
        if node and up < 0:
            raise ValueError(f"node {node} has no parent, only node 0 may be the root")
        if node:
            depth[node] = depth[up] + 1
    return np.array(depth, dtype=int)


def sweep_groups(levels) -> list[tuple[bool, np.ndarray]]:
    """Levels below B in order, with runs of one-node levels joined into chains, as (is_chain, nodes)."""
    groups = []
    for level in levels[1:]:
        if len(level) == 1 and groups and groups[-1][0]:
            groups[-1][1].append(int(level[0]))
        elif len(level) == 1:
            groups.append((True, [int(level[0])]))
        else:
            groups.append((False, level))
    return [(chain, np.asarray(nodes, dtype=int)) for chain, nodes in groups]

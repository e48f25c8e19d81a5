"""Leak admittance and input pin capacitance, measured by our own ngspice runs."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid

from wurc import kit, response, spice

DECKS = Path(__file__).resolve().parent / "decks"

# 1 MHz lies three decades or more below the pole G / (2 pi C) of the poly leaks we use (8 GHz for
# res_high_po w=0.35 l=32), so Re(Y) and Im(Y) / omega are the low-frequency terms y0 and y1, and omega C
# is still 1e-4 of G or more, far above the solver's round-off. The run also takes ten times the
# frequency, and the two must agree.
LEAK_FREQUENCY = 1e6
DECADE_TOLERANCE = 0.01

# A held-off three-state output leaks through a node that floats between two off transistors, whose pole lies
# near 1 kHz for ebufn_2, so 1 MHz reads neither its G nor its C. At 1 Hz and 10 Hz both are flat to 1e-5.
DRIVER_LEAK_FREQUENCY = 1.0

# pin ramp of 100 ps from 20% to 80%
EDGE = 100e-12 / 0.6
RISE_START = 0.1e-9
WINDOW = 2e-9
MAX_STEP = 2e-12
SETTLE_TOLERANCE = 1e-3
SWING_TOLERANCE = 1e-3

# An inactive driver's edge runs take the same pin ramp, at a finer step, up to the delay threshold that the
# references measure at: the charge that the cell holds by then is what slows an edge's 50% crossing.
EDGE_STEP = 0.5e-12
DELAY_SHARE = 0.5


class MeasureError(RuntimeError):
    """A run that finished but gave no usable figure; the message names its folder."""


def _folder(root: Path, batch: str, job: str) -> str:
    found = sorted((spice.runs_folder(root) / batch).glob(f"*/{job}"))
    return str(found[0]) if found else str(spice.runs_folder(root) / batch / job)


def _number(value: float) -> str:
    return f"{value:.12g}".replace("+", "")


# leak admittance

def leak_deck(device: str) -> str:
    """The AC template for a kit resistor, its first terminal at the node and the others grounded."""
    ports = _device_ports(device)
    text = (DECKS / "leak_ac.sp").read_text()
    return text.replace("@DEVICE@", device).replace("@GROUNDS@", " ".join(["0"] * (len(ports) - 1)))


@lru_cache(maxsize=None)
def _device_ports(device: str) -> tuple[str, ...]:
    models = kit.kit_file("libs.tech", "combined", "continuous", "models_resistors.spice")
    pattern = rf"^\.subckt\s+{re.escape(device)}\s+(.*)$"
    match = re.search(pattern, models.read_text(), re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise kit.KitError(f"{device}: no such device in {models.name}")
    return tuple(word for word in match.group(1).split() if "=" not in word)


def driver_leak_deck(leak) -> str:
    """The AC template for an inactive driver: its output on the biased node, each input on the rail it is tied
    to."""
    return (DECKS / "leak_driver_ac.sp").read_text().replace("@INSTANCE@", leak.instance("leak", "n", "vpwr", "0"))


def leak_params(leak, level: float) -> dict[str, float]:
    if leak.kind == "inactive_driver":
        return {"level": float(level)}
    if leak.kind != "poly":
        raise MeasureError(f"leak kind {leak.kind!r}: unknown")
    return {"level": float(level), "leak_w": float(leak.w_um), "leak_l": float(leak.l_um)}


def leak_kind(leak):
    """The deck a leak is measured in: one for each poly device, one for each inactive driver and its ties."""
    if leak.kind == "inactive_driver":
        ties = "".join(f"_{pin}{int(high)}" for pin, high in leak.ties)
        return f"{leak.cell}{ties}"
    return leak.device


def admittance(template: str, jobs, *, includes, root=Path("build"), batch: str,
               frequency=LEAK_FREQUENCY) -> dict[str, np.ndarray]:
    """Y seen by the source vbias at the frequency given and ten times it, as rows (frequency, G, C) a job."""
    analysis = f"ac dec 1 {_number(frequency)} {_number(10 * frequency)}"
    results = spice.run(template, jobs, includes=includes, analysis=analysis, vectors=["i(vbias)"],
                        batch=batch, root=root)

    # source current is -Y for the 1 V AC drive
    tables = {}
    for job in jobs:
        data = np.asarray(results[job.name], dtype=float)
        if data.ndim != 2 or data.shape != (2, 3) or not np.all(np.isfinite(data)):
            raise MeasureError(f"{_folder(root, batch, job.name)}: expected two frequencies of i(vbias), "
                               f"got shape {data.shape}")
        frequency = data[:, 0]
        tables[job.name] = np.column_stack([frequency, -data[:, 1], -data[:, 2] / (2 * np.pi * frequency)])
    return tables


def low_frequency_gc(rows: np.ndarray, where: str) -> tuple[float, float]:
    """G and C at the first frequency, refused if the second moves either by more than DECADE_TOLERANCE."""
    (_, g_low, c_low), (_, g_high, c_high) = rows
    if g_low < 0 or c_low < 0:
        raise MeasureError(f"{where}: negative G {g_low:.6g} S or C {c_low:.6g} F")
    for label, low, high in (("G", g_low, g_high), ("C", c_low, c_high)):
        if abs(high - low) > DECADE_TOLERANCE * abs(low):
            raise MeasureError(f"{where}: {label} moves from {low:.6g} to {high:.6g} over a decade "
                               f"of frequency, so it is no low-frequency value")
    return float(g_low), float(c_low)


def _leak_job(leak, level) -> spice.Job:
    params = leak_params(leak, level)
    if leak.kind == "inactive_driver":
        return spice.Job(f"v{_number(params['level'])}", params)
    name = f"w{_number(params['leak_w'])}_l{_number(params['leak_l'])}_v{_number(params['level'])}"
    return spice.Job(name, params)


def leak_admittance(requests, corner, includes, root=Path("build"), netlists=None) -> list[tuple[np.ndarray, str]]:
    """Admittance rows of each (leak, level) request and the run folder they came from, one batch a poly device
    or inactive driver. An inactive driver's deck also includes its cell's netlist, from netlists (cell: path)."""
    name = kit.corner(corner).name
    jobs = [_leak_job(leak, level) for leak, level in requests]
    by_kind: dict[str, dict[str, spice.Job]] = {}
    leaks = {}
    for (leak, _), job in zip(requests, jobs):
        by_kind.setdefault(leak_kind(leak), {})[job.name] = job
        leaks[leak_kind(leak)] = leak

    tables = {}
    for kind, kind_jobs in by_kind.items():
        leak = leaks[kind]
        batch = f"leak_{name}_{kind}"
        if leak.kind == "inactive_driver":
            if netlists is None or leak.cell not in netlists:
                raise MeasureError(f"{batch}: no netlist of the inactive driver {leak.cell}")
            template, paths, frequency = driver_leak_deck(leak), [*includes, netlists[leak.cell]], DRIVER_LEAK_FREQUENCY
        else:
            template, paths, frequency = leak_deck(leak.device), includes, LEAK_FREQUENCY
        found = admittance(template, list(kind_jobs.values()), includes=paths, root=root, batch=batch,
                           frequency=frequency)
        for job_name, rows in found.items():
            tables[kind, job_name] = (rows, _folder(root, batch, job_name))
    return [tables[leak_kind(leak), job.name] for (leak, _), job in zip(requests, jobs)]


def leak_gcs(requests, corner, includes, root=Path("build"), netlists=None) -> list[tuple[float, float]]:
    """(G, C) of each (leak, level) request, in request order."""
    return [low_frequency_gc(rows, where)
            for rows, where in leak_admittance(requests, corner, includes, root, netlists)]


def leak_gc(leak, level, corner, includes, root=Path("build"), netlists=None) -> tuple[float, float]:
    """The leak as an AC run sees it: conductance and capacitance at its node at the DC level."""
    return leak_gcs([(leak, level)], corner, includes, root, netlists)[0]


# an inactive driver's capacitance as an edge sees it

def driver_edge_deck(leak) -> str:
    """The transient template for an inactive driver: its output ramped by the source vbias, each input on the
    rail it is tied to."""
    return (DECKS / "leak_driver_edge.sp").read_text().replace("@INSTANCE@", leak.instance("leak", "n", "vpwr", "0"))


def edge_params(level: float, rising: bool) -> dict[str, float]:
    """A rising edge starts from 0 V and a falling one from the net's DC level, each resting there before it."""
    start, end = (0.0, float(level)) if rising else (float(level), 0.0)
    return {"v_start": start, "v_end": end, "t_start": RISE_START, "t_edge": EDGE}


def threshold_capacitance(time, current, voltage, threshold: float, where: str, start: float = 0.0) -> float:
    """The charge drawn from the time start until the node first crosses threshold, over the voltage it moved by
    then. The charge holds what the cell's conductance draws too, which for a held-off output (4e-12 S) is under
    1e-6 of it."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 4 or not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError(f"{where}: no usable waveform")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"{where}: run from {time[0]:.4g} s to {time[-1]:.4g} s misses the edge at {start:.4g} s")
    v_start = float(np.interp(start, time, voltage))
    moved = threshold - v_start
    if moved == 0.0:
        raise MeasureError(f"{where}: the node starts on the threshold {threshold:.6g} V")
    after = time >= start
    t_cross = response.crossing(time[after], voltage[after], threshold, moved > 0.0)
    if not math.isfinite(t_cross):
        raise MeasureError(f"{where}: the node never crosses {threshold:.6g} V")

    # source current flows into its + terminal, so the charge into the node is its negative integral
    charge = -cumulative_trapezoid(current, time, initial=0.0)
    drawn = float(np.interp(t_cross, time, charge) - np.interp(start, time, charge))
    if not drawn / moved > 0.0:
        raise MeasureError(f"{where}: charge {drawn:.6g} C against a move of {moved:.6g} V, so no positive "
                           f"capacitance")
    return drawn / moved


def edge_capacitances(requests, corner, includes, root=Path("build"), netlists=None) -> list[tuple[float, float]]:
    """(c_rise, c_fall) of each (inactive driver, level) request: the capacitance each edge sees up to the delay
    threshold, 50% of VDD, one batch a cell and its ties. The deck includes the cell's netlist, from netlists
    (cell: path)."""
    corner = kit.corner(corner)
    threshold = DELAY_SHARE * corner.vdd
    by_kind: dict[str, dict[str, spice.Job]] = {}
    leaks, names = {}, []
    for leak, level in requests:
        if leak.kind != "inactive_driver":
            raise MeasureError(f"leak kind {leak.kind!r}: only an inactive driver has an edge capacitance")
        kind = leak_kind(leak)
        leaks[kind] = leak
        pair = []
        for edge, rising in (("rise", True), ("fall", False)):
            job = spice.Job(f"{edge}_v{_number(level)}", edge_params(level, rising))
            by_kind.setdefault(kind, {})[job.name] = job
            pair.append(job.name)
        names.append((kind, pair))

    analysis = f"tran {_number(EDGE_STEP)} {_number(RISE_START + EDGE)} 0 {_number(EDGE_STEP)}"
    found = {}
    for kind, jobs in by_kind.items():
        leak = leaks[kind]
        batch = f"leakedge_{corner.name}_{kind}"
        if netlists is None or leak.cell not in netlists:
            raise MeasureError(f"{batch}: no netlist of the inactive driver {leak.cell}")
        results = spice.run(driver_edge_deck(leak), list(jobs.values()), includes=[*includes, netlists[leak.cell]],
                            analysis=analysis, vectors=["v(n)", "i(vbias)"], batch=batch, root=root)
        for name in jobs:
            data = np.asarray(results[name], dtype=float)
            where = _folder(root, batch, name)
            if data.ndim != 2 or data.shape[1] != 3:
                raise MeasureError(f"{where}: expected 3 columns, got shape {data.shape}")
            found[kind, name] = threshold_capacitance(data[:, 0], data[:, 2], data[:, 1], threshold, where,
                                                      RISE_START)
    return [(found[kind, rise], found[kind, fall]) for kind, (rise, fall) in names]


# pin capacitance

@dataclass(frozen=True)
class CellPins:
    name: str
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    power: tuple[str, ...]
    ground: tuple[str, ...]


POWER_PORTS = ("VPWR", "VPB")


def kit_pins(cell: str) -> CellPins:
    """Port order of the kit's SPICE subckt, with the inputs from the kit's Verilog."""
    ports = tuple(kit.cell_ports(cell))
    inputs = kit.cell_inputs(cell)
    return CellPins(
        name=cell,
        ports=ports,
        inputs=tuple(port for port in ports if port in inputs),
        power=tuple(port for port in ports if port in POWER_PORTS),
        ground=tuple(port for port in ports if port in kit.SUPPLY_PORTS and port not in POWER_PORTS),
    )


def _node(port: str) -> str:
    return port.lower()


def pin_deck(pins: CellPins) -> str:
    """The transient template for one cell, one PWL source on every input."""
    sources = []
    for port in pins.inputs:
        node = _node(port)
        low = f"{{vdd*state_{node}}}"
        high = f"{{vdd*(state_{node}+drive_{node})}}"
        sources.append(f"vin_{node} {node} 0 pwl(0 {low} {{t_rise}} {low} {{t_rise+t_edge}} {high}\n"
                       f"+ {{t_fall}} {high} {{t_fall+t_edge}} {low})")
    nodes = []
    for port in pins.ports:
        if port in pins.power:
            nodes.append("vsupply")
        elif port in pins.ground:
            nodes.append("0")
        else:
            nodes.append(_node(port))
    text = (DECKS / "pin_cap.sp").read_text()
    return (text.replace("@SOURCES@", "\n".join(sources)).replace("@PORTS@", " ".join(nodes))
            .replace("@CELL@", pins.name))


def pin_params(pins: CellPins, pin: str, states=None) -> dict[str, float]:
    states = dict(states or {})
    if pin not in pins.inputs:
        raise MeasureError(f"{pins.name}: {pin!r} is not an input pin (inputs {list(pins.inputs)})")
    for other, state in states.items():
        if other not in pins.inputs or other == pin:
            raise MeasureError(f"{pins.name}: state for {other!r}, which is not another input of {pin}")
        if state not in (0, 1):
            raise MeasureError(f"{pins.name}: state of {other} must be 0 or 1, not {state!r}")
    params = {"t_rise": RISE_START, "t_edge": EDGE, "t_fall": RISE_START + WINDOW}
    for port in pins.inputs:
        params[f"state_{_node(port)}"] = float(states.get(port, 0))
        params[f"drive_{_node(port)}"] = 1.0 if port == pin else 0.0
    return params


def charge_capacitance(time, current, voltage, t_fall: float, vdd: float, where: str,
                       edges=("rise", "fall")) -> tuple[float, float]:
    """Charge drawn over the rising edge and returned over the falling one, each over the swing; an edge left out
    of edges is neither checked nor given (nan)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 4 or not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError(f"{where}: no usable waveform")
    if not time[0] < t_fall < time[-1]:
        raise MeasureError(f"{where}: run from {time[0]:.4g} s to {time[-1]:.4g} s misses the falling edge "
                           f"at {t_fall:.4g} s")

    # source current flows into its + terminal, so the charge into the pin is its negative integral
    charge = -cumulative_trapezoid(current, time, initial=0.0)
    t_end = time[-1]
    window = t_end - t_fall

    def at(t):
        return float(np.interp(t, time, charge))

    swing = float(np.interp(t_fall, time, voltage) - voltage[0])
    if abs(swing - vdd) > SWING_TOLERANCE:
        raise MeasureError(f"{where}: pin swings {swing:.6g} V, not vdd {vdd:.6g} V")
    if abs(float(voltage[-1] - voltage[0])) > SWING_TOLERANCE:
        raise MeasureError(f"{where}: pin ends at {voltage[-1]:.6g} V, not at its start {voltage[0]:.6g} V")

    rise = at(t_fall) - at(time[0])
    fall = at(t_fall) - at(t_end)
    for label, total, late in (("rise", rise, at(t_fall) - at(t_fall - window / 4)),
                               ("fall", fall, at(t_end - window / 4) - at(t_end))):
        if label not in edges:
            continue
        if total <= 0:
            raise MeasureError(f"{where}: {label} charge {total:.6g} C is not positive")
        if abs(late) > SETTLE_TOLERANCE * total:
            raise MeasureError(f"{where}: {label} charge still moves by {late / total:.3%} in the last quarter "
                               f"of its window")
    return (rise / swing if "rise" in edges else np.nan), (fall / swing if "fall" in edges else np.nan)


def _charge_runs(pins: CellPins, requests, corner, includes, root, workers, batch):
    """Time, current, voltage, falling edge and run folder of each (pin, states) request, all in one batch."""
    jobs = []
    for pin, states in requests:
        params = pin_params(pins, pin, states)
        held = "".join(f"_{_node(other)}{int(state)}" for other, state in sorted((states or {}).items()))
        jobs.append(spice.Job(f"{pin}{held}", params))
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise MeasureError(f"{pins.name}: the same pin and states asked twice")

    vectors = []
    for port in pins.inputs:
        vectors += [f"i(vin_{_node(port)})", f"v({_node(port)})"]
    t_end = RISE_START + 2 * WINDOW
    analysis = f"tran {_number(MAX_STEP / 2)} {_number(t_end)} 0 {_number(MAX_STEP)}"
    results = spice.run(pin_deck(pins), jobs, includes=includes, analysis=analysis, vectors=vectors,
                        batch=batch, root=root, workers=workers)

    runs = []
    for (pin, _), job in zip(requests, jobs):
        data = np.asarray(results[job.name], dtype=float)
        where = _folder(root, batch, job.name)
        if data.ndim != 2 or data.shape[1] != 1 + len(vectors):
            raise MeasureError(f"{where}: expected {1 + len(vectors)} columns, got shape {data.shape}")
        column = 1 + 2 * pins.inputs.index(pin)
        runs.append((data[:, 0], data[:, column], data[:, column + 1], job.params["t_fall"], where))
    return runs


def pin_capacitances(pins: CellPins, requests, corner, includes, root=Path("build"),
                     workers=None) -> list[tuple[float, float]]:
    """(c_rise, c_fall) of each (pin, states) request on one cell, all in one batch."""
    corner = kit.corner(corner)
    runs = _charge_runs(pins, requests, corner, includes, root, workers, f"pincap_{corner.name}_{pins.name}")
    return [charge_capacitance(time, current, voltage, t_fall, corner.vdd, where)
            for time, current, voltage, t_fall, where in runs]


def output_capacitance(pins: CellPins, output, rise_states, fall_states, corner, includes, root=Path("build"),
                       workers=None) -> tuple[float, float]:
    """(c_rise, c_fall) of an output driven from a source of its own, each edge taken from a run with the inputs
    at its own states.

    The states must turn the cell's driver off, as a three-state output's enable does: a driver left on fights
    the source, so that its charge comes out negative or never settles, and the run is refused.
    """
    if output in pins.inputs or output not in pins.ports or output in pins.power + pins.ground:
        raise MeasureError(f"{pins.name}: {output!r} is not an output pin")
    corner = kit.corner(corner)
    driven = CellPins(pins.name, pins.ports, pins.inputs + (output,), pins.power, pins.ground)
    held = {edge: tuple(sorted(states.items())) for edge, states in (("rise", rise_states), ("fall", fall_states))}
    chosen = list(dict.fromkeys(held.values()))
    runs = dict(zip(chosen, _charge_runs(driven, [(output, dict(states)) for states in chosen], corner, includes,
                                         root, workers, f"pincap_{corner.name}_{pins.name}_{output}")))
    figures = []
    for k, (edge, states) in enumerate(held.items()):
        time, current, voltage, t_fall, where = runs[states]
        figures.append(charge_capacitance(time, current, voltage, t_fall, corner.vdd, where, (edge,))[k])
    return figures[0], figures[1]


def pin_capacitance(cell, pin, corner, includes, root=Path("build"), states=None) -> tuple[float, float]:
    """Input capacitance of an extracted kit cell's pin as charge over swing, (c_rise, c_fall) in farad."""
    return pin_capacitances(kit_pins(cell), [(pin, states)], corner, includes, root)[0]


def load_capacitances(loads, corner, includes, root=Path("build")) -> dict[tuple[str, str], float]:
    """Mean of rise and fall capacitance of every distinct (cell, pin) among the loads, one batch a cell."""
    by_cell: dict[str, list[str]] = {}
    for load in loads:
        cell, pin = (load.cell, load.pin) if hasattr(load, "cell") else tuple(load)
        if pin not in by_cell.setdefault(cell, []):
            by_cell[cell].append(pin)

    capacitances = {}
    for cell, pin_list in by_cell.items():
        figures = pin_capacitances(kit_pins(cell), [(pin, None) for pin in pin_list], corner, includes, root)
        for pin, (rise, fall) in zip(pin_list, figures):
            capacitances[(cell, pin)] = 0.5 * (rise + fall)
    return capacitances

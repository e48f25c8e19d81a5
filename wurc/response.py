"""Waveforms, delays and slews of a driver's output stage into a lumped load and its load pins."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import odeint
from scipy.optimize import brentq

THRESHOLDS = (0.2, 0.5, 0.8)

# integration: relative and absolute tolerance (volts) and a cap on the steps between two samples
RTOL = 1e-7
ATOL = 1e-7
MAX_STEPS = 100000

# evenly spaced, to this share of a step
EVEN = 1e-6
HAIR = 1e-9

# samples of B for the load transfers and the crossings, and the run's length in time constants
SAMPLES = 6001
SETTLE_EFOLDS = 4.0
EXTRA_EFOLDS = 2.0
LONGER = 4
TRIES = 3

# each crossing at B is bracketed on the samples, then read on a cubic by this many Newton steps
NEWTON = 8

# through_transfer(): a step this many time constants long forgets the past to double precision
FORGET = 36.0
BLOCK = 500.0


def _even(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise ValueError(f"output stage {name} must increase, two or more")
    if not np.allclose(np.diff(values), values[1] - values[0], rtol=EVEN, atol=0):
        raise ValueError(f"output stage {name} must be evenly spaced")
    return values


@dataclass(frozen=True, eq=False)
class OutputStage:
    """The output transistors of a driver cell: their current into B against the voltage at their common gate and
    at B, from a DC table, and the cell's own capacitance at B.

    The stage inverts: with its gate low it pulls B up, and with its gate high it pulls B down.
    """
    v: np.ndarray
    gate: np.ndarray
    i: np.ndarray
    c_out: float

    def __post_init__(self):
        v, gate = _even(self.v, "voltages"), _even(self.gate, "gate voltages")
        current = np.asarray(self.i, dtype=float)
        if current.shape != (gate.size, v.size) or not np.all(np.isfinite(current)):
            raise ValueError(f"output stage currents must be finite, one row of {v.size} a gate voltage")
        middle = v.size // 2
        if not (current[0, middle] > 0 > current[-1, middle]):
            raise ValueError("the output stage must pull B up with its gate low and down with its gate high")
        if not self.c_out > 0:
            raise ValueError(f"driver output capacitance {self.c_out} is not positive")
        for name, value in (("v", v), ("gate", gate), ("i", current)):
            object.__setattr__(self, name, value)

    def current(self, gate, v):
        """The current at (gate, v): bilinear, with the gate held inside the table and v continued along the end
        segments, as the pwl() rows of spice_table() read it."""
        gate = np.clip(np.asarray(gate, dtype=float), self.gate[0], self.gate[-1])
        v = np.asarray(v, dtype=float)
        j = np.clip(np.searchsorted(self.gate, gate, side="right") - 1, 0, self.gate.size - 2)
        k = np.clip(np.searchsorted(self.v, v, side="right") - 1, 0, self.v.size - 2)
        up = (gate - self.gate[j]) / (self.gate[j + 1] - self.gate[j])
        right = (v - self.v[k]) / (self.v[k + 1] - self.v[k])
        low = self.i[j, k] + right * (self.i[j, k + 1] - self.i[j, k])
        high = self.i[j + 1, k] + right * (self.i[j + 1, k + 1] - self.i[j + 1, k])
        return low + up * (high - low)

    def rail_gate(self, high):
        """The gate voltage that holds B at the high or the low rail."""
        return float(self.gate[0] if high else self.gate[-1])

    def level(self, high, g):
        """B's DC level with the stage holding a rail against a leak g to ground."""
        gap = self.current(self.rail_gate(high), self.v) - g * self.v
        sign = np.sign(gap)
        changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
        if changes.size == 0:
            raise ValueError(f"the output stage holding {'high' if high else 'low'} meets the leak {g:.4g} S "
                             f"nowhere between {self.v[0]:.4g} V and {self.v[-1]:.4g} V")
        k = int(changes[-1] if high else changes[0])
        if gap[k] == 0:
            return float(self.v[k])
        gate = self.rail_gate(high)
        return float(brentq(lambda x: self.current(gate, x) - g * x, self.v[k], self.v[k + 1], xtol=1e-12))


@dataclass(frozen=True, eq=False)
class CurrentDriver:
    """The output stage with its gate ramped from one rail to the other, and the Miller charge of that ramp.

    The gate ramp starts t0 after the driver input's 50% crossing and lasts tr; it falls for a rising edge at B
    and rises for a falling one, and couples c_miller d(gate)/dt into B while it lasts.
    """
    t0: float
    tr: float
    rising: bool
    vdd: float
    stage: OutputStage
    c_miller: float = 0.0

    @property
    def c_out(self):
        return self.stage.c_out

    def gate_ends(self):
        """The gate voltage before and after the ramp."""
        return self.stage.rail_gate(not self.rising), self.stage.rail_gate(self.rising)

    def gate(self, t):
        start, end = self.gate_ends()
        ramp = np.clip((np.asarray(t, dtype=float) - self.t0) / self.tr, 0.0, 1.0)
        return start + ramp * (end - start)

    def miller(self, t):
        start, end = self.gate_ends()
        t = np.asarray(t, dtype=float)
        during = (t >= self.t0) & (t < self.t0 + self.tr)
        return np.where(during, self.c_miller * (end - start) / self.tr, 0.0)

    def current(self, t, v):
        """Current out of the driver into B at time t with B at v."""
        return self.stage.current(self.gate(t), v) + self.miller(t)

    def levels(self, g):
        """B's DC level before and after the edge."""
        return self.stage.level(not self.rising, g), self.stage.level(self.rising, g)

    def spice_params(self):
        """Parameters of the driver in decks/net_rc.sp and decks/driver_play.sp, in SI units."""
        start, end = self.gate_ends()
        return {"t0": self.t0, "tr": self.tr, "gate_start": start, "gate_end": end,
                "i_miller": self.c_miller * (end - start) / self.tr, "c_out": self.c_out}

    def predict(self, load, transfers, vdd):
        return predict(self, load, transfers, vdd)

    def at_b(self, load, t):
        return at_b(self, load, t)

    def load_nodes(self, load, t):
        return load_nodes(self, load, t)

    def settle_time(self, load, transfers, vdd):
        return settle_time(self, load, transfers, vdd)

    def half_point(self, load, vdd):
        """B's 50% crossing, nan if it never crosses, and the far node's voltage then."""
        t50 = predict(self, load, [], vdd).t_ab
        if not math.isfinite(t50):
            return t50, math.nan
        _, v_far = load_nodes(self, load, np.array([t50]))
        return t50, float(v_far[0])


def spice_table(stage):
    """The output stage's current as an ngspice expression of v(drv_gate) and v(b): one pwl() of v(b) a table
    row, weighted by a hat of the gate voltage, which is bilinear between the rows."""
    step = stage.gate[1] - stage.gate[0]
    rows = []
    for gate, current in zip(stage.gate, stage.i):
        pairs = [f"{v:.6g}, {i:.9g}" for v, i in zip(stage.v, current)]
        table = ",\n+ ".join(", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6))
        rows.append(f"max(0, 1 - abs(v(drv_gate) - {gate:.6g}) / {step:.6g}) * pwl(v(b),\n+ {table})")
    return "\n+ + ".join(rows)


def spice_deck(template, stage):
    """A deck template with the output stage written into its @STAGE@ current."""
    if "@STAGE@" not in template:
        raise ValueError("deck template has no @STAGE@")
    return template.replace("@STAGE@", spice_table(stage))


def check(driver):
    if not math.isfinite(driver.t0):
        raise ValueError(f"ramp start {driver.t0} is not a time")
    if not driver.tr > 0:
        raise ValueError(f"ramp time {driver.tr} is not positive")
    if not driver.c_miller >= 0:
        raise ValueError(f"Miller capacitance {driver.c_miller} is negative")


def check_load(load):
    g, c_near, r, c_far = float(load.g), float(load.c_near), float(load.r), float(load.c_far)
    if min(g, c_near, r, c_far) < 0:
        raise ValueError(f"load has a negative element: g={g}, c_near={c_near}, r={r}, c_far={c_far}")


@dataclass
class Figures:
    t_ab: float
    slew_b: float
    t_bc: np.ndarray
    t_ac: np.ndarray
    slew: np.ndarray


@dataclass
class Run:
    """One integration: B and the far node (B again where the load has none) at the times t."""
    t: np.ndarray
    v_b: np.ndarray
    v_far: np.ndarray
    slope: object

    def b_between(self, k, level):
        """B's crossing of level between samples k and k + 1, on the cubic that matches B and its slope at both."""
        t0, t1 = self.t[k], self.t[k + 1]
        h = t1 - t0
        y0, y1 = self.v_b[k], self.v_b[k + 1]
        m0 = self.slope(t0, (self.v_b[k], self.v_far[k])) * h
        m1 = self.slope(t1, (self.v_b[k + 1], self.v_far[k + 1])) * h
        u = (level - y0) / (y1 - y0)
        for _ in range(NEWTON):
            u = min(max(u, 0.0), 1.0)
            h00, h10, h01, h11 = 2 * u**3 - 3 * u**2 + 1, u**3 - 2 * u**2 + u, -2 * u**3 + 3 * u**2, u**3 - u**2
            value = h00 * y0 + h10 * m0 + h01 * y1 + h11 * m1 - level
            slope = ((6 * u**2 - 6 * u) * y0 + (3 * u**2 - 4 * u + 1) * m0 + (6 * u - 6 * u**2) * y1
                     + (3 * u**2 - 2 * u) * m1)
            if slope == 0:
                break
            u -= value / slope
        return float(t0 + min(max(u, 0.0), 1.0) * h)


def _system(driver, load):
    """Right-hand side of the node equations in plain floats, and whether the load has a far node.

    The table's voltages are evenly spaced, so a current is read by index arithmetic.
    """
    check(driver)
    check_load(load)
    g, r, c_far = float(load.g), float(load.r), float(load.c_far)
    two = r > 0 and c_far > 0
    c_b = float(load.c_near) + driver.c_out + (0.0 if two or r > 0 else c_far)
    stage = driver.stage
    v_first, v_step, last_v = float(stage.v[0]), float(stage.v[1] - stage.v[0]), stage.v.size - 2
    g_first, g_step, last_g = float(stage.gate[0]), float(stage.gate[1] - stage.gate[0]), stage.gate.size - 2
    table = stage.i.tolist()
    t0, tr = float(driver.t0), float(driver.tr)
    start, end = driver.gate_ends()
    miller = driver.c_miller * (end - start) / tr

    def current(t, v):
        ramp = min(max((t - t0) / tr, 0.0), 1.0)
        y = (start + ramp * (end - start) - g_first) / g_step
        j = min(max(int(math.floor(y)), 0), last_g)
        up = min(max(y - j, 0.0), 1.0)
        x = (v - v_first) / v_step
        k = min(max(int(math.floor(x)), 0), last_v)
        right = x - k
        row, next_row = table[j], table[j + 1]
        low = row[k] + (row[k + 1] - row[k]) * right
        high = next_row[k] + (next_row[k + 1] - next_row[k]) * right
        i = low + (high - low) * up - g * v
        return i + miller if t0 <= t < t0 + tr else i

    if two:
        def rhs(t, x):
            through = (x[0] - x[1]) / r
            return [(current(t, x[0]) - through) / c_b, through / c_far]
    else:
        def rhs(t, x):
            return [current(t, x[0]) / c_b]
    return rhs, two


def settle_time(driver, load, transfers, vdd):
    """A time by which B and every load have settled, from a chord resistance of the new rail's current."""
    start, final = driver.levels(load.g)
    near = final + (start - final) * 0.2
    current = abs(float(driver.stage.current(driver.stage.rail_gate(driver.rising), near) - load.g * near))
    if not current > 0:
        raise ValueError(f"the output stage drives no current into B at {near:.4g} V")
    resistance = abs(final - near) / current
    c_total = float(load.c_near + load.c_far) + driver.c_out
    lag = max((b / a for a, b in transfers if b > 0), default=0.0)
    tau = (resistance + float(load.r)) * c_total + lag
    efolds = SETTLE_EFOLDS
    for a, _ in list(transfers) + [(1.0, 0.0)]:
        top = max(final, start) / a / vdd
        if top > THRESHOLDS[-1]:
            efolds = max(efolds, math.log(top / (top - THRESHOLDS[-1])) + EXTRA_EFOLDS)
    return driver.t0 + driver.tr + efolds * tau


def _corners(driver, begin, stop):
    """Where the driver's current has a corner in time (the ramp's start and end), between begin and stop; the
    solver is stopped at each, so that no step passes one."""
    found = {driver.t0, driver.t0 + driver.tr}
    return np.array(sorted(t for t in found if begin < t < stop))


def _integrate(driver, load, times):
    """The node voltages at the increasing times.

    Until t0 nothing moves, so every state holds its DC level exactly; the integration starts at t0.
    """
    rhs, two = _system(driver, load)
    start, _ = driver.levels(load.g)
    v_b, v_far = np.full(times.size, start), np.full(times.size, start)
    after = times > driver.t0
    if np.any(after):
        later = times[after]
        corners = _corners(driver, driver.t0, later[-1])

        # a time within a hair of a corner is read at the corner, as the solver cannot step between them
        hair = HAIR * driver.tr
        near = np.zeros(later.size, dtype=bool)
        for corner in (driver.t0, *corners):
            near |= np.abs(later - corner) <= hair
        grid = np.unique(np.concatenate(([driver.t0], corners, later[~near])))
        x, info = odeint(rhs, [start, start] if two else [start], grid, tfirst=True, rtol=RTOL, atol=ATOL,
                         tcrit=corners if corners.size else None, mxstep=MAX_STEPS, full_output=True)
        if info["message"] != "Integration successful.":
            raise ValueError(f"the driver's node equations failed to integrate: {info['message']}")
        keep = np.minimum(np.searchsorted(grid, later - hair), grid.size - 1)
        v_b[after], v_far[after] = x[keep, 0], x[keep, -1]
    return v_b, v_far, rhs


def simulate(driver, load, stop) -> Run:
    """B (and the far node) from the DC state before the edge until stop, on an even grid of SAMPLES points."""
    begin = min(driver.t0, 0.0)
    if not stop > begin:
        raise ValueError(f"stop time {stop} is not after the start {begin}")
    t = np.linspace(begin, stop, SAMPLES)
    v_b, v_far, rhs = _integrate(driver, load, t)
    return Run(t, v_b, v_far, lambda time, state: rhs(time, state)[0])


def at_b(driver, load, t):
    """Voltage at B at the times t (in increasing order), from the DC state before the edge."""
    return load_nodes(driver, load, t)[0]


def load_nodes(driver, load, t):
    """Voltage at B and at the far node of the load (behind r) at the times t, which must increase."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or np.any(np.diff(t) <= 0):
        raise ValueError("times must increase")
    v_b, v_far, _ = _integrate(driver, load, t)
    return v_b, v_far


def through_transfer(t, v_b, a, b):
    """Waveform behind H(s) = 1 / (A + s B), exact for v_b linear between the points of t.

    The output starts at the DC state of v_b[0], which is v_b[0] / A.
    """
    t = np.asarray(t, dtype=float)
    v_b = np.asarray(v_b, dtype=float)
    if not a > 0 or not b >= 0:
        raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
    follow = v_b / a
    if b == 0 or t.size < 2:
        return follow
    tau = b / a
    step = np.diff(t)
    if np.any(step <= 0):
        raise ValueError("time points must increase")

    # lag behind the quasi-static output: lag[k+1] = decay * lag[k] - slope * tau * (1 - decay)
    decay = np.exp(-step / tau)
    forcing = (np.diff(follow) / step) * tau * np.expm1(-step / tau)
    return follow + _lagged(t / tau, decay, forcing)


def _lagged(scaled_t, decay, forcing):
    """lag[k+1] = decay[k] * lag[k] + forcing[k] from lag[0] = 0, solved in vectorised blocks."""
    lag = np.zeros(scaled_t.size)
    forgets = decay < math.exp(-FORGET)
    lag[1:][forgets] = forcing[forgets]

    # each run of short steps is a scaled cumulative sum, cut into blocks that cannot overflow
    edges = np.flatnonzero(np.diff(np.concatenate(([True], forgets, [True])).astype(np.int8)))
    for first, stop in zip(edges[0::2], edges[1::2]):
        while first < stop:
            last = int(np.searchsorted(scaled_t, scaled_t[first] + BLOCK, side="right")) - 1
            last = max(min(stop, last), first + 1)
            offset = scaled_t[first + 1:last + 1] - scaled_t[first]
            grown = np.cumsum(forcing[first:last] * np.exp(offset))
            lag[first + 1:last + 1] = np.exp(-offset) * (lag[first] + grown)
            first = last
    return lag


def crossing(t, v, level, rising):
    """First time v passes level in the given direction, by linear interpolation.

    A waveform that starts at or past the level, or never reaches it, gives nan.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    past = v >= level if rising else v <= level
    index = int(np.argmax(past))
    if index == 0:
        return math.nan
    before, after = v[index - 1], v[index]
    return float(t[index - 1] + (level - before) * (t[index] - t[index - 1]) / (after - before))


def _refined(run, level, rising):
    """B's crossing of level, bracketed on the samples and read on the cubic through the bracket's ends."""
    found = crossing(run.t, run.v_b, level, rising)
    if not math.isfinite(found):
        return found
    k = min(max(int(np.searchsorted(run.t, found)) - 1, 0), run.t.size - 2)
    return run.b_between(k, level)


def _passes(value, level, rising):
    return value >= level if rising else value <= level


def predict(driver, load, transfers, vdd) -> Figures:
    """T_AB, the slew at B and each load's T_BC, T_AC and slew; nan where a threshold is never crossed.

    Delays run from the driver input's 50% crossing (t = 0) and thresholds are 20%, 50% and 80% of vdd. A
    waveform that starts past a threshold, or whose DC level never passes it, has no crossing of it. A run that
    ends before a waveform passes a threshold that it owes is run again, longer.
    """
    transfers = [(float(a), float(b)) for a, b in transfers]
    for a, b in transfers:
        if not a > 0 or not b >= 0:
            raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
    check(driver)
    start, final = driver.levels(load.g)
    stop = settle_time(driver, load, transfers, vdd)
    levels = vdd * np.asarray(THRESHOLDS)
    for _ in range(TRIES):
        run = simulate(driver, load, stop)
        waves = [run.v_b] + [through_transfer(run.t, run.v_b, a, b) for a, b in transfers]
        ends = [(start, final)] + [(start / a, final / a) for a, _ in transfers]
        times = np.array([[crossing(run.t, wave, level, driver.rising) for level in levels] for wave in waves])
        owed = np.array([[_passes(end, level, driver.rising) and not _passes(begin, level, driver.rising)
                          for level in levels] for begin, end in ends])
        if not np.any(np.isnan(times) & owed):
            break
        stop = driver.t0 + LONGER * (stop - driver.t0)
    else:
        raise ValueError(f"a waveform whose level passes a threshold had not passed it {stop:.4g} s on")
    times[0] = [_refined(run, level, driver.rising) for level in levels]
    sign = 1.0 if driver.rising else -1.0
    half = times[0, 1]
    slews = sign * (times[:, 2] - times[:, 0])
    return Figures(float(half), float(slews[0]), times[1:, 1] - half, times[1:, 1], slews[1:])

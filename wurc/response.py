"""Waveforms, delays and slews of a driver's output stage into a lumped load and its load pins."""

import bisect
import math
from dataclasses import dataclass

import numpy as np

THRESHOLDS = (0.2, 0.5, 0.8)

# evenly spaced, to this share of a step
EVEN = 1e-6

# samples of B in simulate(), and the run's length in time constants
SAMPLES = 6001
SETTLE_EFOLDS = 4.0
EXTRA_EFOLDS = 2.0
LONGER = 4
TRIES = 3

# a crossing is read by this many Newton steps, and is settled once one moves it by less than this share of the
# piece or sample step it lies in
NEWTON = 8
SETTLE_STEP = 1e-7

# through_transfer(): a step this many time constants long forgets the past to double precision
FORGET = 36.0
BLOCK = 500.0

# pieces: how near (volts) a piece must end to the cell edge it aims at, and Newton steps before bisection. A
# miss of the edge costs only its square times the kink in the stage's slope there.
EDGE_TOL = 1e-6
EDGE_STEPS = 6

# a ramp piece is cut short where the change of B's rate constant across it, times its length, would pass this
TWIST = 0.01

# phi functions are summed as series below this |z|
SERIES = 0.1

# a fast mode this many time constants into a piece counts as gone when guessing the piece's length
SETTLED = 3.0

# a mode that bends by more than this over its piece goes through a load's transfer exactly
BEND = 1e-3

# loads whose settled cells a stage keeps
CACHED = 64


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

        # each row as a line in every voltage cell, and the cells' edges, open at both ends
        slopes = np.diff(current, axis=1) / np.diff(v)
        edges = np.concatenate(([-math.inf], v[1:-1], [math.inf])).tolist()
        object.__setattr__(self, "_cells", (slopes.tolist(), (current[:, :-1] - slopes * v[:-1]).tolist(), edges))
        object.__setattr__(self, "_levels", {})
        object.__setattr__(self, "_settled", {})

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
        """B's DC level with the stage holding a rail against a leak g to ground.

        A rail row is linear between the table's voltages, so the root in the segment that holds it is exact.
        """
        key = (bool(high), float(g))
        found = self._levels.get(key)
        if found is None:
            found = self._levels[key] = self._level(*key)
        return found

    def _level(self, high, g):
        gap = (self.i[0] if high else self.i[-1]) - g * self.v
        sign = np.sign(gap)
        changes = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
        if changes.size == 0:
            raise ValueError(f"the output stage holding {'high' if high else 'low'} meets the leak {g:.4g} S "
                             f"nowhere between {self.v[0]:.4g} V and {self.v[-1]:.4g} V")
        k = int(changes[-1] if high else changes[0])
        if gap[k] == 0:
            return float(self.v[k])
        share = gap[k] / (gap[k] - gap[k + 1])
        return float(self.v[k] + share * (self.v[k + 1] - self.v[k]))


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

    def trace(self, load, vdd):
        return Trace(self, load, vdd)

    def figures_at_b(self, load, t, vdd):
        """predict() with no loads, and B at the times t, from one walk."""
        trace = Trace(self, load, vdd)
        return trace.figures, trace.at_b(t)

    def half_point(self, load, vdd):
        """B's 50% crossing, nan if it never crosses, and the far node's voltage then.

        The walk stops at the crossing, or where predict() would have given up on it.
        """
        path = _Path(self, load)
        level = 0.5 * vdd
        if _passes(path.start, level, self.rising) or not _passes(path.final, level, self.rising):
            return math.nan, math.nan
        stop = settle_time(self, load, [], vdd)
        for _ in range(TRIES):
            path.advance(stop, level)
            found = path.crossing(level)
            if found is not None:
                return found
            stop = self.t0 + LONGER * (stop - self.t0)
        raise ValueError(f"a waveform whose level passes a threshold had not passed it {stop:.4g} s on")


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
    """B and the far node (B again where the load has none) at the times t."""
    t: np.ndarray
    v_b: np.ndarray
    v_far: np.ndarray
    slope: object

    def b_between(self, k, level):
        """B's crossing of level between samples k and k + 1, on the cubic that matches B and its slope at both."""
        t0, t1 = self.t[k], self.t[k + 1]
        m0 = self.slope(t0, (self.v_b[k], self.v_far[k]))
        m1 = self.slope(t1, (self.v_b[k + 1], self.v_far[k + 1]))
        return _hermite_crossing(t0, t1, self.v_b[k], self.v_b[k + 1], m0, m1, level)


def _hermite_crossing(t0, t1, y0, y1, slope0, slope1, level):
    """The crossing of level on the cubic that matches y and its slope at t0 and t1, by Newton steps from the
    chord."""
    h = t1 - t0
    m0, m1 = slope0 * h, slope1 * h

    # the cubic as c0 + u (c1 + u (c2 + u c3)) on u in [0, 1]
    c0, c1 = y0 - level, m0
    c2 = 3.0 * (y1 - y0) - 2.0 * m0 - m1
    c3 = 2.0 * (y0 - y1) + m0 + m1
    u = (level - y0) / (y1 - y0)
    for _ in range(NEWTON):
        u = min(max(u, 0.0), 1.0)
        slope = c1 + u * (2.0 * c2 + 3.0 * u * c3)
        if slope == 0:
            break
        step = (c0 + u * (c1 + u * (c2 + u * c3))) / slope
        u -= step
        if abs(step) <= 1e-15:
            break
    return float(t0 + min(max(u, 0.0), 1.0) * h)


def _newton(wave, into, longest, level):
    """Where in [0, longest] wave(s), which gives (value, slope), crosses level, by Newton steps from into.

    Newton's error squares at each step, so once a step moves it by less than SETTLE_STEP of the piece, what is
    left is far below rounding.
    """
    for _ in range(3 * NEWTON):
        value, slope = wave(into)
        if slope == 0:
            break
        moved = min(max(into - (value - level) / slope, 0.0), longest)
        if abs(moved - into) <= SETTLE_STEP * longest:
            return moved
        into = moved
    return into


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
    slopes, intercepts, edges = driver.stage._cells
    row = 0 if driver.rising else len(slopes) - 1
    k = min(max(bisect.bisect_right(edges, near) - 1, 0), len(edges) - 2)
    current = abs(intercepts[row][k] + slopes[row][k] * near - load.g * near)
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


# ---------------------------------------------------------------- pieces

# a piece: (t, s, v, w, mode, mode) from time t for s, with B and the far node at (v, w) at its start and two
# modes of five numbers (rate, share, d, kappa, rho); a load without a far node has d = kappa = rho = 0 in the
# second
START, LENGTH, B0, FAR0 = range(4)


def _value(v, w, modes, s):
    """B, the far node and B's slope s into a piece that starts at (v, w), from its ten mode numbers.

    Each mode (rate, share, d, kappa, rho) adds d E0 + kappa E1 + rho E2 to B and share times that to the far
    node, where E_n = n! s^(n+1) phi_(n+1)(rate s) and phi_n(z) is the sum of z^m / (m + n)!.
    """
    lead, lead_share, d, kappa, rho, lag, lag_share, e, lag_kappa, lag_rho = modes
    step, slope = _mode(lead, d, kappa, rho, s)
    if e or lag_kappa or lag_rho:
        lag_step, lag_slope = _mode(lag, e, lag_kappa, lag_rho, s)
        return v + step + lag_step, w + lead_share * step + lag_share * lag_step, slope + lag_slope
    return v + step, w + lead_share * step, slope


def _mode(rate, d, kappa, rho, s, expm1=math.expm1):
    """One mode's step and slope s into its piece."""
    z = rate * s
    if kappa or rho:
        if -SERIES < z < SERIES:
            p3 = ((((((z / 3628800 + 1 / 362880) * z + 1 / 40320) * z + 1 / 5040) * z + 1 / 720) * z
                   + 1 / 120) * z + 1 / 24) * z + 1 / 6
            p2 = 0.5 + z * p3
            p1 = 1.0 + z * p2
        else:
            p1 = expm1(z) / z
            p2 = (p1 - 1.0) / z
            p3 = (p2 - 0.5) / z
        first = s * p1
        return (d * first + s * s * (kappa * p2 + 2.0 * rho * s * p3),
                d * (1.0 + z * p1) + kappa * first + 2.0 * rho * s * s * p2)
    grown = expm1(z)
    return d * grown / rate if rate else d * s, d * (grown + 1.0)


def _at(piece, s):
    return _value(piece[B0], piece[FAR0], piece[4:], s)


def _mode_steps(rate, d, kappa, rho, s):
    """_mode()'s step over arrays, each entry as _mode() gives it."""
    z = rate * s
    series = (-SERIES < z) & (z < SERIES)
    near = np.where(series, z, 0.0)
    far = np.where(series, 1.0, z)
    p3 = ((((((near / 3628800 + 1 / 362880) * near + 1 / 40320) * near + 1 / 5040) * near + 1 / 720) * near
           + 1 / 120) * near + 1 / 24) * near + 1 / 6
    p2 = 0.5 + near * p3
    p1 = 1.0 + near * p2
    grown = np.expm1(np.where(series, 0.0, z))
    p1 = np.where(series, p1, grown / far)
    p2 = np.where(series, p2, (p1 - 1.0) / far)
    p3 = np.where(series, p3, (p2 - 0.5) / far)
    bent = d * (s * p1) + s * s * (kappa * p2 + 2.0 * rho * s * p3)
    plain = np.where(rate != 0, d * np.expm1(z) / np.where(rate != 0, rate, 1.0), d * s)
    return np.where((kappa != 0) | (rho != 0), bent, plain)


def _values(table, s):
    """_value() of an array of pieces, one row each, at s into each."""
    lead, lag = table[:, 4:9].T, table[:, 9:14].T
    step = _mode_steps(lead[0], *lead[2:], s)
    lag_step = _mode_steps(lag[0], *lag[2:], s)
    apart = (lag[2] != 0) | (lag[3] != 0) | (lag[4] != 0)
    v = table[:, B0] + np.where(apart, step + lag_step, step)
    w = np.where(apart, table[:, FAR0] + lead[1] * step + lag[1] * lag_step, table[:, FAR0] + lead[1] * step)
    return v, w


def _exit(v, w, modes, lo, hi, rate, step, guess, longest, leave):
    """How far into a piece B first reaches an edge of its cell [lo, hi], within longest.

    Returns (s, step, x, y, slope) at the end of the piece, where step is +1 or -1 for the edge reached and 0 if
    the piece runs to longest. Newton steps start from the guess; a piece that turns or overshoots falls back on
    bisection. B already at the edge it heads for, and moving across it, leaves at once unless it has just come
    back across it.
    """
    edge = hi if step > 0 else lo
    if (edge - v) * step <= EDGE_TOL and rate * step > 0 and leave:
        return 0.0, step, v, w, rate
    s = guess if 0 < guess < longest else longest
    for _ in range(EDGE_STEPS):
        x, y, slope = _value(v, w, modes, s)
        if s == longest and lo - EDGE_TOL <= x <= hi + EDGE_TOL:
            return s, 0, x, y, slope
        miss = x - edge
        if -EDGE_TOL <= miss <= EDGE_TOL:
            return s, step, x, y, slope
        if slope * step <= 0:
            break
        s -= miss / slope
        if s >= longest:
            s = longest
        elif s <= 0:
            break
    return _bisect(v, w, modes, lo, hi, longest)


def _aim(v, lo, hi, rate, curve):
    """The edge of [lo, hi] that B heads for on its Taylor series to second order, as +1 or -1, and the time it
    takes; B that would turn before the edge it moves toward heads for the other one."""
    step = 1 if rate > 0 or (rate == 0 and curve > 0) else -1
    for _ in range(2):
        gap = (hi if step > 0 else lo) - v
        if not -math.inf < gap < math.inf:
            return step, math.inf
        reach = rate * rate + 2.0 * curve * gap
        if reach >= 0:
            root = math.sqrt(reach)
            if rate * step > 0:
                return step, 2.0 * gap / (rate + step * root)
            return step, (step * root - rate) / curve if curve else math.inf
        step = -step
    return step, math.inf


def _bisect(v, w, modes, lo, hi, longest):
    """The first exit of B from [lo, hi] within longest, bracketed on a coarse grid and then halved."""
    inside = 0.0
    for share in (0.125, 0.25, 0.5, 0.75, 1.0):
        x, y, slope = _value(v, w, modes, share * longest)
        if not lo - EDGE_TOL <= x <= hi + EDGE_TOL:
            outside = share * longest
            break
        inside = share * longest
    else:
        return longest, 0, x, y, slope
    edge, step = (hi, 1) if x > hi else (lo, -1)
    while True:
        s = 0.5 * (inside + outside)
        x, y, slope = _value(v, w, modes, s)
        if -EDGE_TOL <= x - edge <= EDGE_TOL or outside - inside <= 1e-15 * longest:
            return s, step, x, y, slope
        if (x - edge) * step < 0:
            inside = s
        else:
            outside = s


class _Path:
    """B and the far node from the DC state before the edge, as pieces that each solve the node equations in
    closed form.

    A piece lies within one voltage cell of the table. After the ramp the stage's row is fixed, so each piece is
    exact. During the ramp a piece also lies within one gate cell, where the current is bilinear in time and B.
    There the stage's slope is held at one point of the piece and its turn about that point is read on B's
    linear guess, which leaves an error of second order in the turn; TWIST bounds the turn.
    """

    def __init__(self, driver, load):
        check(driver)
        check_load(load)
        stage = driver.stage
        self.driver = driver
        g, r, c_far = float(load.g), float(load.r), float(load.c_far)
        self.two = two = r > 0 and c_far > 0
        self.c_b = float(load.c_near) + driver.c_out + (0.0 if two or r > 0 else c_far)
        self.g = g
        self.conductance = 1.0 / r if two else 0.0
        self.alpha = self.conductance / self.c_b
        self.beta = 1.0 / (r * c_far) if two else 0.0
        self.start, self.final = driver.levels(g)
        self.slopes, self.intercepts, self.edges = stage._cells
        self.stage_cache = stage._settled
        self.last = len(self.edges) - 2
        self.cells = stage.gate.size - 1
        start, end = driver.gate_ends()
        self.miller = driver.c_miller * (end - start) / driver.tr
        self.sign = 1.0 if driver.rising else -1.0

        # the walk: its time, state, voltage cell and gate cell, the pieces so far and B at the end of each
        self.t = float(driver.t0)
        self.v = self.w = self.start
        self.k = min(max(bisect.bisect_right(self.edges, self.start) - 1, 0), self.last)
        self.m = 0
        self.leave = True
        self.pieces = []
        self.ends = []
        self.end_slopes = []

    def advance(self, stop, level=None):
        """Walk on to stop, or until B passes level."""
        mark = self.sign * level if level is not None else math.inf
        if self.m < self.cells:
            self._ramp(stop, mark)
        if self.m == self.cells and self.t < stop and self.sign * self.v < mark:
            if self.two:
                self._settled_two(stop, mark)
            else:
                self._settled_one(stop, mark)

    def _ramp(self, stop, mark, sqrt=math.sqrt):
        """Pieces during the ramp, one gate cell at a time."""
        driver, c_b, g, two, sign = self.driver, self.c_b, self.g, self.two, self.sign
        alpha, beta, conductance, miller = self.alpha, self.beta, self.conductance, self.miller
        edges, last, pieces, ends, end_slopes = self.edges, self.last, self.pieces, self.ends, self.end_slopes
        t, v, w, k, leave = self.t, self.v, self.w, self.k, self.leave
        duration = driver.tr / self.cells
        pace, inverse = 1.0 / duration, 1.0 / c_b
        twist = TWIST * c_b * duration
        while self.m < self.cells and t < stop and sign * v < mark:
            m = self.m
            begin = driver.t0 + driver.tr * m / self.cells
            end = driver.t0 + driver.tr * (m + 1) / self.cells
            row = self.cells - m if driver.rising else m
            after = row - 1 if driver.rising else row + 1
            low_slopes, low_intercepts = self.slopes[row], self.intercepts[row]
            high_slopes, high_intercepts = self.slopes[after], self.intercepts[after]
            while t < end and t < stop and sign * v < mark:
                lo, hi = edges[k], edges[k + 1]
                low_slope, low_intercept = low_slopes[k], low_intercepts[k]
                turn, rise = high_slopes[k] - low_slope, high_intercepts[k] - low_intercept
                u = (t - begin) * pace

                # B's rate and curvature now, the edge it heads for and when
                net = low_slope + u * turn - g
                rate = (low_intercept + u * rise + miller + net * v - (v - w) * conductance) * inverse
                curve = (pace * (rise + turn * v) + net * rate - (rate - beta * (v - w)) * conductance) * inverse
                to_end = end - t
                longest = to_end if to_end < stop - t else stop - t
                step, gap = (1, hi - v) if rate > 0 else (-1, lo - v)
                reach = rate * rate + 2.0 * curve * gap
                if reach >= 0 and 0 < gap * step < math.inf:
                    guess = 2.0 * gap / (rate + step * sqrt(reach))
                else:
                    step, guess = _aim(v, lo, hi, rate, curve)

                if turn:
                    # bound the turn, and hold the slope where the fastest mode's weight puts the leading error to
                    # zero over the piece's likely length: 3/4 of it for a slow mode, nearer its end for a fast one
                    bound = sqrt(twist / abs(turn))
                    if bound < longest:
                        longest = bound
                    span = guess if 0 < guess < longest else longest
                    width = 0.15 * span * (alpha + beta - net * inverse)
                    held = u + pace * span * ((0.75 + width) / (1.0 + width) if width > 0 else 0.75)
                    shift = u - held
                    b = low_slope + held * turn - g
                    forcing = (pace * rise + turn * (shift * rate + pace * v)) * inverse
                    square = turn * pace * rate * inverse
                else:
                    b, forcing, square = net, pace * rise * inverse, 0.0

                # the modes, and B's third derivative now for a better guess
                if two:
                    m11 = b * inverse - alpha
                    lead = 0.5 * (m11 - beta) - sqrt(0.25 * (m11 + beta) ** 2 + alpha * beta)
                    lag = -beta * b * inverse / lead
                    lead_share, lag_share = beta / (lead + beta), beta / (lag + beta)
                    apart = 1.0 / (lead_share - lag_share)
                    d = (beta * (v - w) - lag_share * rate) * apart
                    kappa, rho = -lag_share * forcing * apart, -lag_share * square * apart
                    modes = (lead, lead_share, d, kappa, rho, lag, lag_share, rate - d, forcing - kappa, square - rho)
                    third = lead * (lead * d + kappa) + lag * (lag * (rate - d) + forcing - kappa) + 2.0 * square
                else:
                    lead = b * inverse
                    modes = (lead, 1.0, rate, forcing, square, 0.0, 1.0, 0.0, 0.0, 0.0)
                    third = lead * (lead * rate + forcing) + 2.0 * square
                if 0 < guess < math.inf:
                    slope = rate + guess * (curve + 0.5 * guess * third)
                    if slope * step > 0:
                        gap = (hi if step > 0 else lo) - v
                        guess -= (guess * (rate + guess * (0.5 * curve + guess * third / 6.0)) - gap) / slope
                s, step, x, y, slope = _exit(v, w, modes, lo, hi, rate, step, guess, longest, leave)
                pieces.append((t, s, v, w) + modes)
                ends.append(x)
                end_slopes.append(slope)
                t = t + s if step or s < to_end else end
                v, w = x, y
                k += step
                k = 0 if k < 0 else last if k > last else k
                leave = s > 0
            if t >= end:
                self.m += 1
        self.t, self.v, self.w, self.k, self.leave = t, v, w, k, leave

    def _settled_cells(self):
        """What the pieces in each voltage cell share once the gate is at its new rail.

        Without a far node that is B's rate and forcing, and with one each cell's (m11, forcing, fast and slow rate,
        the far node's share of each, 1 / the difference of the shares). The stage keeps them for the next walk
        into the same load.
        """
        key = (self.driver.rising, self.two, self.c_b, self.alpha, self.beta, self.g)
        found = self.stage_cache.get(key)
        if found is not None:
            return found
        c_b, alpha, beta = self.c_b, self.alpha, self.beta
        row = 0 if self.driver.rising else self.cells
        net = np.array(self.slopes[row]) - self.g
        forcing = np.array(self.intercepts[row]) / c_b
        if not self.two:
            found = ((net / c_b).tolist(), forcing.tolist())
        else:
            m11 = net / c_b - alpha
            fast = 0.5 * (m11 - beta) - np.sqrt(0.25 * (m11 + beta) ** 2 + alpha * beta)
            slow = -beta * (net / c_b) / fast
            w_fast, w_slow = beta / (fast + beta), beta / (slow + beta)
            apart = 1.0 / (w_fast - w_slow)
            found = list(zip(*(x.tolist() for x in (m11, forcing, fast, slow, w_fast, w_slow, apart))))
        if len(self.stage_cache) >= CACHED:
            self.stage_cache.clear()
        self.stage_cache[key] = found
        return found

    def _settled_one(self, stop, mark, expm1=math.expm1, log1p=math.log1p):
        """Pieces after the ramp with B alone: each cell's exit has a closed form."""
        sign = self.sign
        rates, forcing = self._settled_cells()
        edges, last, pieces, ends, end_slopes = self.edges, self.last, self.pieces, self.ends, self.end_slopes
        t, v, k = self.t, self.v, self.k
        while t < stop and sign * v < mark:
            lead = rates[k]
            rate = lead * v + forcing[k]
            edge = edges[k + 1] if rate > 0 else edges[k]
            share = lead * (edge - v) / rate if rate else -1.0
            s = (log1p(share) / lead if lead else (edge - v) / rate) if share > -1.0 else math.inf
            if s < 0:
                s = 0.0
            if s < stop - t:
                step = 1 if rate > 0 else -1
                x = edge
            else:
                s = stop - t
                step = 0
                x = v + (rate * expm1(lead * s) / lead if lead else rate * s)
            pieces.append((t, s, v, v, lead, 1.0, rate, 0.0, 0.0, 0.0, 1.0, 0.0, 0.0, 0.0))
            ends.append(x)
            end_slopes.append(rate + lead * (x - v))
            t += s
            v = x
            k += step
            k = 0 if k < 0 else last if k > last else k
        self.t, self.v, self.w, self.k, self.leave = t, v, v, k, True

    def _settled_two(self, stop, mark, expm1=math.expm1, log1p=math.log1p, sqrt=math.sqrt):
        """Pieces after the ramp with a far node: each cell has fixed modes, and its exit is found by Newton."""
        alpha, beta, sign = self.alpha, self.beta, self.sign
        cells = self._settled_cells()
        edges, last, pieces, ends, end_slopes = self.edges, self.last, self.pieces, self.ends, self.end_slopes
        t, v, w, k, leave = self.t, self.v, self.w, self.k, self.leave
        while t < stop and sign * v < mark:
            m11, forcing, lead, lag, lead_share, lag_share, apart = cells[k]
            rate = m11 * v + alpha * w + forcing
            d = (beta * (v - w) - lag_share * rate) * apart
            e = rate - d
            longest = stop - t
            if rate > 0:
                step, edge = 1, edges[k + 1]
            else:
                step, edge = -1, edges[k]
            gap = edge - v
            if gap * step <= EDGE_TOL and leave and rate:
                s, x, y, slope = 0.0, v, w, rate
            else:
                # the first try: the slow mode alone where the fast one will have died away, else the Taylor series
                if rate and lead * gap / rate < -SETTLED:
                    share = (gap + d / lead) * lag / e if lag and e else -1.0
                    s = log1p(share) / lag if share > -1.0 else math.inf
                else:
                    curve = lead * d + lag * e
                    reach = rate * rate + 2.0 * curve * gap
                    s = 2.0 * gap / (rate + step * sqrt(reach)) if reach >= 0 else math.inf
                    if s < math.inf:
                        third = lead * lead * d + lag * lag * e
                        slope = rate + s * (curve + 0.5 * s * third)
                        if slope * step > 0:
                            s -= (s * (rate + s * (0.5 * curve + s * third / 6.0)) - gap) / slope
                if not 0 < s < longest:
                    s = longest
                for _ in range(EDGE_STEPS):
                    grown, crept = expm1(lead * s), expm1(lag * s)
                    quick, slow_part = d * grown / lead, (e * crept / lag if lag else e * s)
                    x = v + quick + slow_part
                    slope = d * (grown + 1.0) + e * (crept + 1.0)
                    if s == longest and edges[k] - EDGE_TOL <= x <= edges[k + 1] + EDGE_TOL:
                        step = 0
                        break
                    miss = x - edge
                    if -EDGE_TOL <= miss <= EDGE_TOL or slope * step <= 0:
                        break
                    s -= miss / slope
                    if s >= longest:
                        s = longest
                    elif s <= 0:
                        break
                y = w + lead_share * quick + lag_share * slow_part
                if step and not -EDGE_TOL <= x - edge <= EDGE_TOL:
                    modes = (lead, lead_share, d, 0.0, 0.0, lag, lag_share, e, 0.0, 0.0)
                    s, step, x, y, slope = _bisect(v, w, modes, edges[k], edges[k + 1], longest)
            pieces.append((t, s, v, w, lead, lead_share, d, 0.0, 0.0, lag, lag_share, e, 0.0, 0.0))
            ends.append(x)
            end_slopes.append(slope)
            t += s
            v, w = x, y
            k += step
            k = 0 if k < 0 else last if k > last else k
            leave = s > 0
        self.t, self.v, self.w, self.k, self.leave = t, v, w, k, leave

    def at(self, times):
        """B and the far node at the times, in their shape; every time must lie before the walk's time."""
        times = np.asarray(times, dtype=float)
        v_b, v_far = np.full(times.shape, self.start), np.full(times.shape, self.start)
        found = np.searchsorted([piece[START] for piece in self.pieces], times, side="right") - 1
        inside = found >= 0
        if inside.any():
            table = np.array([self.pieces[k] for k in found[inside].tolist()])
            s = np.minimum(times[inside] - table[:, START], table[:, LENGTH])
            v_b[inside], v_far[inside] = _values(table, s)
        return v_b, v_far

    def crossing(self, level):
        """B's first crossing of level in the edge's direction and the far node then, or None before it."""
        return self.crossings([level])[0]

    def crossings(self, levels):
        """B's first crossing of each level in the edge's direction and the far node then, or None where the walk
        has not reached it; one pass over the pieces finds them all."""
        sign = self.sign
        found = [None] * len(levels)
        order = sorted(range(len(levels)), key=lambda index: sign * levels[index])
        k = 0
        for index in order:
            level = levels[index]
            mark = sign * level
            if sign * self.start >= mark:
                found[index] = (math.nan, math.nan)
                continue
            while k < len(self.ends) and sign * self.ends[k] < mark:
                k += 1
            if k < len(self.ends):
                found[index] = self._solve(self.pieces[k], self.ends[k], level)
        return found

    def _solve(self, piece, end, level):
        """Where within a piece B crosses level, by Newton steps from the chord, and the far node then."""
        s, v, modes = piece[LENGTH], piece[B0], piece[4:]

        def b(into):
            x, _, slope = _value(v, piece[FAR0], modes, into)
            return x, slope

        into = _newton(b, s * (level - v) / (end - v) if end != v else s, s, level)
        return piece[START] + into, _at(piece, into)[1]

    def through(self, a, b):
        """The waveform behind H(s) = 1 / (A + s B) at the end of every piece, and what pin_crossings() needs to
        read it within one.

        Each mode that bends B over its piece is carried through the transfer exactly. What is left of B is a
        polynomial to within the modes that barely bend, and it is read on the cubic that matches its values and
        slopes at the piece's ends.
        """
        table = np.array(self.pieces, dtype=float)
        ends, fall = np.array(self.ends), np.array(self.end_slopes)
        keep = table[:, LENGTH] > 0
        if not keep.all():
            table, ends, fall = table[keep], ends[keep], fall[keep]
        h = table[:, LENGTH]
        pole = -a / b
        first, last, rise = table[:, B0].copy(), ends.copy(), table[:, 6] + table[:, 11]
        steps = np.zeros(h.size)
        bent = []
        for column in (4, 9):
            rates = table[:, column]
            z = rates * h
            bends = np.abs(z) > BEND
            if not bends.any():
                bent.append(np.zeros(h.size))
                continue
            safe = np.where(bends, rates, 1.0)
            heights = np.where(bends, (table[:, column + 2] + (table[:, column + 3] + 2.0 * table[:, column + 4] / safe)
                                       / safe) / safe, 0.0)
            gone = heights * np.exp(np.where(bends, z, 0.0))
            first -= heights
            last -= gone
            rise -= heights * rates
            fall = fall - gone * rates
            steps += heights * _apart(rates, pole, h)
            bent.append(heights)

        # what is left of B through the transfer, on its cubic from the values and slopes at each end
        q1, q2, q3, q4 = _phis(pole * h)
        change = last - first
        steps += h * (first * q1 + change * (6.0 * q3 - 12.0 * q4) + h * (rise * (q2 - 4.0 * q3 + 6.0 * q4)
                                                                          + fall * (6.0 * q4 - 2.0 * q3)))
        steps /= b
        chord = change / h
        square = (3.0 * chord - 2.0 * rise - fall) / h
        cube = (rise + fall - 2.0 * chord) / (h * h)
        heights = np.stack(bent, axis=1)
        rates = table[:, (4, 9)]

        # the pin from its DC state at t0, one piece at a time
        y = [self.start / a]
        for decay, step in zip(np.exp(pole * h).tolist(), steps.tolist()):
            y.append(decay * y[-1] + step)
        return y, (table, ends, first, rise, square, cube, heights, rates)

    def pin_crossings(self, a, b, levels, found):
        """The first time the waveform behind H(s) = 1 / (A + s B) passes each level in the edge's direction."""
        y, (table, ends, first, rise, square, cube, heights, rates) = found
        sign = self.sign
        times = [math.nan] * len(levels)
        order = sorted(range(len(levels)), key=lambda index: sign * levels[index])
        index = 0
        for which in order:
            level = levels[which]
            mark = sign * level
            if sign * y[0] >= mark:
                continue
            while index < len(y) and sign * y[index] < mark:
                index += 1
            if index == len(y):
                break
            k = index - 1
            times[which] = self._pin_solve(a, b, level, y[k], y[index], float(ends[k]), tuple(table[k].tolist()),
                                           (float(first[k]), float(rise[k]), float(square[k]), float(cube[k])),
                                           [(height, rate) for height, rate in zip(heights[k].tolist(),
                                                                                   rates[k].tolist()) if height])
        return times

    def _pin_solve(self, a, b, level, start, end, b_end, piece, cubic, modes):
        """Where within a piece the pin crosses level: the cubic through its ends gives the start, and Newton
        steps on the piece's own pin finish it."""
        h = piece[LENGTH]
        first, rise, square, cube = cubic
        pole = -a / b

        def pin(s):
            p1, p2, p3, p4 = _phi(pole * s)
            decay = math.exp(pole * s)
            value = decay * start + (s / b) * (first * p1 + s * (rise * p2 + s * (2.0 * square * p3
                                                                                   + 6.0 * s * cube * p4)))
            for height, rate in modes:
                gap = (rate - pole) * s
                if -1.0 < gap < 1.0:
                    value += height / b * s * decay * (math.expm1(gap) / gap if gap else 1.0)
                else:
                    value += height / b * (math.exp(rate * s) - decay) / (rate - pole)
            return value, (_at(piece, s)[0] - a * value) / b

        into = _hermite_crossing(0.0, h, start, end, (piece[B0] - a * start) / b, (b_end - a * end) / b, level)
        return piece[START] + _newton(pin, into, h, level)


def _apart(rates, pole, h):
    """(e^(rate h) - e^(pole h)) / (rate - pole) of arrays, kept exact where the two are close."""
    gap = (rates - pole) * h
    near = np.abs(gap) < 1.0
    inner = np.where(near & (gap != 0), gap, 1.0)
    close = h * np.exp(pole * h) * np.where(gap == 0, 1.0, np.expm1(np.where(near, gap, 0.0)) / inner)
    far = (np.exp(rates * h) - np.exp(pole * h)) / np.where(near, 1.0, rates - pole)
    return np.where(near, close, far)


def _phi(z):
    """phi1 to phi4 of z, where phi_n(z) is the sum of z^m / (m + n)!."""
    if -SERIES < z < SERIES:
        p4 = (((((((z / 39916800 + 1 / 3628800) * z + 1 / 362880) * z + 1 / 40320) * z + 1 / 5040) * z + 1 / 720)
               * z + 1 / 120) * z + 1 / 24)
        p3 = 1 / 6 + z * p4
        p2 = 0.5 + z * p3
        return 1.0 + z * p2, p2, p3, p4
    p1 = math.expm1(z) / z
    p2 = (p1 - 1.0) / z
    p3 = (p2 - 0.5) / z
    return p1, p2, p3, (p3 - 1 / 6) / z


def _phis(z):
    """phi1 to phi4 of the array z, summed as series to as many terms as its largest |z| needs and set exactly
    where |z| is too large for them."""
    z = np.asarray(z, dtype=float)
    size = np.abs(z)
    largest = float(size.max(initial=0.0))
    x = z if largest < SERIES else np.where(size < SERIES, z, 0.0)
    reach = min(largest, SERIES)
    terms = next((count for count in range(2, 10) if reach ** count < 1e-17 * math.factorial(count + 4)), 10)
    p4 = np.full(z.shape, 1.0 / math.factorial(terms + 3))
    for count in range(terms + 2, 3, -1):
        p4 = p4 * x + 1.0 / math.factorial(count)
    p3 = 1 / 6 + x * p4
    p2 = 0.5 + x * p3
    p1 = 1.0 + x * p2
    if largest >= SERIES:
        for index in np.flatnonzero(size >= SERIES):
            p1[index], p2[index], p3[index], p4[index] = _phi(float(z[index]))
    return p1, p2, p3, p4


# ---------------------------------------------------------------- runs and figures

def simulate(driver, load, stop) -> Run:
    """B (and the far node) from the DC state before the edge until stop, on an even grid of SAMPLES points."""
    begin = min(driver.t0, 0.0)
    if not stop > begin:
        raise ValueError(f"stop time {stop} is not after the start {begin}")
    t = np.linspace(begin, stop, SAMPLES)
    v_b, v_far = load_nodes(driver, load, t)
    rhs, _ = _system(driver, load)
    return Run(t, v_b, v_far, lambda time, state: rhs(time, state)[0])


def at_b(driver, load, t):
    """Voltage at B at the times t (in increasing order), from the DC state before the edge."""
    return load_nodes(driver, load, t)[0]


def load_nodes(driver, load, t):
    """Voltage at B and at the far node of the load (behind r) at the times t, which must increase."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or np.any(np.diff(t) <= 0):
        raise ValueError("times must increase")
    path = _Path(driver, load)
    path.advance(float(t[-1]))
    return path.at(t)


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


def _passes(value, level, rising):
    return value >= level if rising else value <= level


def predict(driver, load, transfers, vdd) -> Figures:
    """T_AB, the slew at B and each load's T_BC, T_AC and slew; nan where a threshold is never crossed.

    Delays run from the driver input's 50% crossing (t = 0) and thresholds are 20%, 50% and 80% of vdd. A
    waveform that starts past a threshold, or whose DC level never passes it, has no crossing of it. A walk that
    ends before a waveform passes a threshold that it owes goes on, longer.
    """
    transfers = [(float(a), float(b)) for a, b in transfers]
    for a, b in transfers:
        if not a > 0 or not b >= 0:
            raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
    check(driver)
    path = _Path(driver, load)
    start, final = path.start, path.final
    stop = settle_time(driver, load, transfers, vdd)
    levels = [share * vdd for share in THRESHOLDS]
    ends = [(start, final)] + [(start / a, final / a) for a, _ in transfers]
    owed = np.array([[_passes(end, level, driver.rising) and not _passes(begin, level, driver.rising)
                      for level in levels] for begin, end in ends])
    for _ in range(TRIES):
        path.advance(stop)
        times = [[math.nan if time is None else time[0] for time in path.crossings(levels)]]
        for a, b in transfers:
            if b == 0:
                found = path.crossings([level * a for level in levels])
                times.append([math.nan if time is None else time[0] for time in found])
            else:
                times.append(path.pin_crossings(a, b, levels, path.through(a, b)))
        times = np.array(times)
        if not np.any(np.isnan(times) & owed):
            break
        stop = driver.t0 + LONGER * (stop - driver.t0)
    else:
        raise ValueError(f"a waveform whose level passes a threshold had not passed it {stop:.4g} s on")
    sign = 1.0 if driver.rising else -1.0
    half = times[0, 1]
    slews = sign * (times[:, 2] - times[:, 0])
    return Figures(float(half), float(slews[0]), times[1:, 1] - half, times[1:, 1], slews[1:])


def rows_of_times(t):
    """The times as an array, checked to be one row or several rows of finite times that increase."""
    t = np.asarray(t, dtype=float)
    if t.ndim not in (1, 2) or t.size == 0 or not (t[..., 1:] > t[..., :-1]).all() or not np.isfinite(t).all():
        raise ValueError("times must be finite and increase")
    return t


class Trace:
    """T_AB and the slew at B as predict() gives them with no loads, and B at any times, from one walk.

    The walk for the figures stops once B has passed its last threshold, or where predict() would stop, so it
    takes exactly predict()'s pieces up to there. at_b() walks on as far as its times need. B during the ramp can
    differ from what at_b() gives by the engine's own error, because at_b() cuts its last piece at its last time.
    """

    def __init__(self, driver, load, vdd):
        self.path = path = _Path(driver, load)
        rising = driver.rising
        levels = [share * vdd for share in THRESHOLDS]
        owed = [_passes(path.final, level, rising) and not _passes(path.start, level, rising) for level in levels]
        last = levels[-1] if rising else levels[0]
        stop = settle_time(driver, load, [], vdd)
        for _ in range(TRIES):
            path.advance(stop, last)
            times = [math.nan if found is None else found[0] for found in path.crossings(levels)]
            if not any(owe and math.isnan(time) for owe, time in zip(owed, times)):
                break
            stop = driver.t0 + LONGER * (stop - driver.t0)
        else:
            raise ValueError(f"a waveform whose level passes a threshold had not passed it {stop:.4g} s on")
        sign = 1.0 if rising else -1.0
        empty = np.zeros(0)
        self.figures = Figures(times[1], sign * (times[2] - times[0]), empty, empty.copy(), empty.copy())

    def at_b(self, t):
        """B at the times t, one row of increasing times or several rows, in the shape of t."""
        t = rows_of_times(t)
        self.path.advance(float(t.max()))
        return self.path.at(t)[0]

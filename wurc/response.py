"""Waveforms, delays and slews of a ramp-and-resistor driver into a lumped load and its load pins."""

import functools
import math
from dataclasses import dataclass

import numpy as np

THRESHOLDS = (0.2, 0.5, 0.8)

# time grid
POINTS_PER_EFOLD = 6
GRID_FLOOR = 0.01
CORNER_SHARE = 0.1
CORNER_FLOOR = 1e-4
STEP_SHARE = 1 / 3
SETTLE_EFOLDS = 4.0
EXTRA_EFOLDS = 2.0
MAX_EFOLDS = 60.0
MAX_EVEN = 4000

# each crossing is bracketed on the grid, then read between two exact points this share of the bracket apart
REFINE = (1 / 32, 1 / 1024)

# a load pole this close to a driver pole (relative) is moved by ten times as much
CLASH = 1e-6

# through_transfer(): a step this many time constants long forgets the past to double precision
FORGET = 36.0
BLOCK = 500.0


@dataclass(frozen=True)
class RampDriver:
    """A ramp source between 0 and v_high (vdd unless given) behind rd, and the driver's own c_out at B.

    A leak holds the transistor's output below vdd, so a fitted driver raises its source to
    v_high = h vdd (1 + rd g), which puts B's DC high level at the transistor's own h vdd.
    """
    t0: float
    tr: float
    rd: float
    rising: bool
    vdd: float
    v_high: float | None = None
    c_out: float = 0.0

    def __post_init__(self):
        if self.v_high is None:
            object.__setattr__(self, "v_high", self.vdd)

    def source_levels(self):
        """The source before and after its ramp."""
        return (0.0, self.v_high) if self.rising else (self.v_high, 0.0)

    def spice_params(self):
        """Parameters of the driver in decks/net_rc.sp, in SI units."""
        v0, v1 = self.source_levels()
        return {"t0": self.t0, "tr": self.tr, "rd": self.rd, "v0": v0, "v1": v1, "c_out": self.c_out}


@dataclass
class Figures:
    t_ab: float
    slew_b: float
    t_bc: np.ndarray
    t_ac: np.ndarray
    slew: np.ndarray


# The source is piecewise linear, so every waveform is a sum of ramp responses of a transfer in partial
# fractions, exact at any time with no time stepping.
@dataclass(frozen=True)
class _Transfer:
    """A transfer from the source as d + sum(residues / (s - poles)), with its DC gain."""
    d: float
    poles: tuple
    residues: tuple
    dc: float


def _transfer(rd, load, c_out=0.0) -> _Transfer:
    """V_b / V_source for the driver resistance into the lumped load and the driver's own capacitance at B."""
    if not rd > 0:
        raise ValueError(f"driver resistance {rd} is not positive")
    if not c_out >= 0:
        raise ValueError(f"driver output capacitance {c_out} is negative")
    g, c_near, r, c_far = float(load.g), float(load.c_near), float(load.r), float(load.c_far)
    if min(g, c_near, r, c_far) < 0:
        raise ValueError(f"load has a negative element: g={g}, c_near={c_near}, r={r}, c_far={c_far}")
    c_near += c_out
    gd = 1.0 / rd
    k = gd + g
    dc = gd / k

    # one capacitor, or none
    if c_far == 0 or r == 0:
        c = c_near + (c_far if r == 0 else 0.0)
        if c == 0:
            return _Transfer(dc, (), (), dc)
        return _Transfer(0.0, (-k / c,), (gd / c,), dc)

    # far capacitor only, so B follows the source at once in part
    tau_far = r * c_far
    if c_near == 0:
        span = c_far + k * tau_far
        pole = -k / span
        return _Transfer(gd * tau_far / span, (pole,), (gd * (1 + pole * tau_far) / span,), dc)

    # both capacitors; the poles are real and distinct for any r > 0
    a = c_near * tau_far
    b = c_near + k * tau_far + c_far
    q = -0.5 * (b + math.sqrt(b * b - 4 * a * k))
    poles = (q / a, k / q)
    residues = tuple(gd * (1 + pole * tau_far) / (a * (pole - other)) for pole, other in (poles, poles[::-1]))
    return _Transfer(0.0, poles, residues, dc)


def time_constants(rd, load, c_out=0.0):
    """Time constants of the driver resistance into the lumped load, fastest first."""
    return sorted(-1.0 / pole for pole in _transfer(rd, load, c_out).poles)


def _cascade(system, a, b) -> _Transfer:
    """The transfer to B followed by 1 / (A + sB)."""
    if not a > 0 or not b >= 0:
        raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
    if b == 0:
        return _Transfer(system.d / a, system.poles, tuple(r / a for r in system.residues), system.dc / a)

    # a double pole has no partial fractions, and moving one pole by a part in 1e6 changes no figure we read
    for pole in system.poles:
        if abs(a + b * pole) < CLASH * a:
            b *= 1 + 10 * CLASH
    own = -a / b
    at_own = system.d + sum(r / (own - pole) for pole, r in zip(system.poles, system.residues))
    residues = tuple(r / (a + b * pole) for pole, r in zip(system.poles, system.residues))
    return _Transfer(0.0, system.poles + (own,), residues + (at_own / b,), system.dc / a)


@dataclass(frozen=True)
class _Bank:
    """Several transfers padded to the same number of poles, for evaluation in one pass."""
    d: np.ndarray
    poles: np.ndarray
    weights: np.ndarray
    dc: np.ndarray


def _bank(systems) -> _Bank:
    width = max(1, max(len(system.poles) for system in systems))
    poles, weights = [], []
    for system in systems:
        pad = width - len(system.poles)
        poles.append(list(system.poles) + [-1.0] * pad)
        weights.append([r / (pole * pole) for pole, r in zip(system.poles, system.residues)] + [0.0] * pad)
    return _Bank(np.array([system.d for system in systems]), np.array(poles), np.array(weights),
                 np.array([system.dc for system in systems]))


def _evaluate(driver, bank, t):
    """Each transfer's waveform at the times t: shape (N,) shared by all rows, or one row of times each."""
    s = np.asarray(t, dtype=float) - driver.t0
    start = np.maximum(s, 0.0)
    end = np.maximum(s - driver.tr, 0.0)
    if s.ndim == 1:
        start, end = start[None, :], end[None, :]

    # exp rather than expm1: where they differ the term is far below a microvolt
    x = bank.poles[:, :, None] * start[:, None, :]
    y = bank.poles[:, :, None] * end[:, None, :]
    terms = np.exp(x) - np.exp(y) - (x - y)
    swing = np.matmul(bank.weights[:, None, :], terms)[:, 0, :] + bank.d[:, None] * (start - end)
    swing *= driver.v_high / driver.tr
    if driver.rising:
        return swing
    return driver.v_high * bank.dc[:, None] - swing


def _source(driver, t):
    share = np.clip((t - driver.t0) / driver.tr, 0.0, 1.0)
    return driver.v_high * (share if driver.rising else 1.0 - share)


def _check(driver):
    if not driver.tr > 0:
        raise ValueError(f"ramp time {driver.tr} is not positive")
    if not driver.v_high > 0:
        raise ValueError(f"source level {driver.v_high} is not positive")


def at_b(driver, load, t):
    """Voltage at B and the current through rd, exact at every time in t.

    Rising, B starts at 0. Falling, every state starts at the DC solution for the source at v_high, which puts B
    at v_high / (1 + rd * g).
    """
    _check(driver)
    t = np.asarray(t, dtype=float)
    bank = _bank([_transfer(driver.rd, load, driver.c_out)])
    v_b = _evaluate(driver, bank, t.ravel())[0].reshape(t.shape)
    i_in = (_source(driver, t) - v_b) / driver.rd
    return v_b, i_in


def load_nodes(driver, load, t):
    """Voltage at B and at the far node of the load (behind r), exact at every time in t."""
    _check(driver)
    t = np.asarray(t, dtype=float)
    system = _transfer(driver.rd, load, driver.c_out)
    systems = [system]
    if load.r > 0 and load.c_far > 0:
        systems.append(_cascade(system, 1.0, load.r * load.c_far))
    waves = _evaluate(driver, _bank(systems), t.ravel())
    v_b = waves[0].reshape(t.shape)
    return v_b, waves[-1].reshape(t.shape)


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


def _bracket(t, waves, levels, rising):
    """Grid interval and linear estimate of the first crossing of each level by each row (nan if none)."""
    levels = np.asarray(levels, dtype=float)[None, :, None]
    past = waves[:, None, :] >= levels if rising else waves[:, None, :] <= levels
    index = np.argmax(past, axis=2)
    found = index > 0
    index = np.maximum(index, 1)
    rows = np.arange(waves.shape[0])[:, None]
    before, after = waves[rows, index - 1], waves[rows, index]
    low, high = t[index - 1], t[index]
    estimate = low + (levels[..., 0] - before) * (high - low) / (after - before)
    return np.where(found, estimate, np.nan), low, high


def _crossings(driver, bank, t, waves, levels):
    """Crossing times, shape (rows, levels): bracketed on the grid, then read between close exact points.

    The ramp's corners are grid points, so every waveform is smooth inside a bracket.
    """
    level = np.asarray(levels, dtype=float)[None, :]
    with np.errstate(invalid="ignore", divide="ignore"):
        times, low, high = _bracket(t, waves, levels, driver.rising)
        missed = np.isnan(times)
        times = np.where(missed, low, times)
        for share in REFINE:
            half = share * (high - low)
            pair = np.stack((np.maximum(times - half, low), np.minimum(times + half, high)), axis=2)
            values = _evaluate(driver, bank, pair.reshape(pair.shape[0], -1)).reshape(pair.shape)
            rise = values[..., 1] - values[..., 0]
            moved = pair[..., 0] + (level - values[..., 0]) * (pair[..., 1] - pair[..., 0]) / rise
            times = np.where(rise != 0, moved, times)
    return np.where(missed, np.nan, times)


def time_grid(driver, load, transfers=()):
    """Time points for predict(): log-spaced after the ramp's start and after its end, then even.

    The grid starts at t0 and runs until the slowest waveform has passed 80% of its swing with margin.
    """
    _check(driver)
    system = _transfer(driver.rd, load, driver.c_out)
    return _grid(driver, system, [(float(a), float(b)) for a, b in transfers])


def _grid(driver, system, transfers):
    taus = [-1.0 / pole for pole in system.poles]
    lags = [b / a for a, b in transfers if b > 0]
    settle = sum(taus) + max(lags, default=0.0)

    # a level just over 80% of vdd takes many time constants to pass
    efolds = SETTLE_EFOLDS
    high = system.dc * driver.v_high / driver.vdd
    for final in [high] + [high / a for a, _ in transfers]:
        if final > THRESHOLDS[-1]:
            efolds = max(efolds, math.log(final / (final - THRESHOLDS[-1])) + EXTRA_EFOLDS)
    span = driver.tr + min(efolds, MAX_EFOLDS) * settle

    # after the ramp's end a fast pole rounds the corner, and a crossing can sit in that corner
    floor = GRID_FLOOR * driver.tr
    corner = min(floor, max(CORNER_SHARE * min(taus + lags, default=floor), CORNER_FLOOR * driver.tr))
    ladder = _ladder(POINTS_PER_EFOLD)
    after_end = driver.tr + np.concatenate(([0.0], corner * ladder[:_points(driver.tr / corner)]))

    # log-spaced from the start until the step reaches a share of the slowest time constant, then even
    step = max(STEP_SHARE * max(taus + lags, default=floor), floor)
    switch = min(span, step * POINTS_PER_EFOLD)
    after_start = floor * ladder[:_points(switch / floor)]
    even = np.arange(after_start[-1] + step, span + step, step)[:MAX_EVEN]
    s = np.concatenate(([0.0], after_start, even))
    s = np.sort(np.concatenate((s, after_end[after_end < s[-1]])))
    s = s[np.concatenate(([True], np.diff(s) > 0))]
    return driver.t0 + s


@functools.cache
def _ladder(density):
    return np.exp(np.arange(int(MAX_EFOLDS * 2 * density) + 2) / density)


def _points(ratio):
    return min(max(2, int(math.ceil(POINTS_PER_EFOLD * math.log(max(ratio, 1.0)))) + 2),
               _ladder(POINTS_PER_EFOLD).size)


def predict(driver, load, transfers, vdd) -> Figures:
    """T_AB, the slew at B and each load's T_BC, T_AC and slew; nan where a threshold is never crossed.

    Delays run from the driver input's 50% crossing (t = 0) and thresholds are 20%, 50% and 80% of vdd.
    """
    _check(driver)
    transfers = [(float(a), float(b)) for a, b in transfers]
    system = _transfer(driver.rd, load, driver.c_out)
    bank = _bank([system] + [_cascade(system, a, b) for a, b in transfers])
    t = _grid(driver, system, transfers)
    waves = _evaluate(driver, bank, t)
    times = _crossings(driver, bank, t, waves, vdd * np.asarray(THRESHOLDS))
    sign = 1.0 if driver.rising else -1.0
    half = times[0, 1]
    slews = sign * (times[:, 2] - times[:, 0])
    return Figures(float(half), float(slews[0]), times[1:, 1] - half, times[1:, 1], slews[1:])

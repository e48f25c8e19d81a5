"""Waveforms of a ramp-and-resistor driver into a lumped load, and the delays and slews read from them.

The driver is a ramp source behind a resistor, the load is G parallel c_near parallel (r in series with c_far),
and each load pin sees B through H(s) = 1 / (A + s B). Both steps are solved in closed form for the
piecewise-linear source, so a waveform is exact at every point of the time grid.
"""

import functools
import math
from dataclasses import dataclass

import numpy as np

THRESHOLDS = (0.2, 0.5, 0.8)

# time grid: points per e-fold of time after the ramp's start and after its end
POINTS_PER_EFOLD = 24
GRID_FLOOR = 0.01
SETTLE_EFOLDS = 10.0
EXTRA_EFOLDS = 5.0
MAX_EFOLDS = 60.0

# first-order hold steps longer than this many time constants forget the past to double precision
FORGET = 36.0
BLOCK = 500.0
CLASH = 1e-6


@dataclass(frozen=True)
class RampDriver:
    t0: float
    tr: float
    rd: float
    rising: bool
    vdd: float


@dataclass
class Figures:
    t_ab: float
    slew_b: float
    t_bc: np.ndarray
    t_ac: np.ndarray
    slew: np.ndarray


@dataclass(frozen=True)
class _Transfer:
    """V_b / V_source as d + sum(residues / (s - poles)), with its DC gain."""
    d: float
    poles: tuple
    residues: tuple
    dc: float


def _transfer(rd, load) -> _Transfer:
    if not rd > 0:
        raise ValueError(f"driver resistance {rd} is not positive")
    g, c_near, r, c_far = float(load.g), float(load.c_near), float(load.r), float(load.c_far)
    if min(g, c_near, r, c_far) < 0:
        raise ValueError(f"load has a negative element: g={g}, c_near={c_near}, r={r}, c_far={c_far}")
    gd = 1.0 / rd
    k = gd + g
    dc = gd / k

    # one capacitor, or none
    if c_far == 0 or r == 0:
        c = c_near + (c_far if r == 0 else 0.0)
        if c == 0:
            return _Transfer(dc, (), (), dc)
        return _Transfer(0.0, (-k / c,), (gd / c,), dc)

    tau_far = r * c_far

    # far capacitor only: B follows the source instantly in part
    if c_near == 0:
        span = c_far + k * tau_far
        pole = -k / span
        return _Transfer(gd * tau_far / span, (pole,), (gd * (1 + pole * tau_far) / span,), dc)

    # both capacitors: the poles are real and distinct for any r > 0
    a = c_near * tau_far
    b = c_near + k * tau_far + c_far
    root = math.sqrt(b * b - 4 * a * k)
    q = -0.5 * (b + root)
    poles = (q / a, k / q)
    residues = tuple(gd * (1 + pole * tau_far) / (a * (pole - other))
                     for pole, other in (poles, poles[::-1]))
    return _Transfer(0.0, poles, residues, dc)


def _source(driver, t):
    share = np.clip((t - driver.t0) / driver.tr, 0.0, 1.0)
    return driver.vdd * (share if driver.rising else 1.0 - share)


def at_b(driver, load, t):
    """Voltage at B and the current through rd, exact at every time in t."""
    if not driver.tr > 0:
        raise ValueError(f"ramp time {driver.tr} is not positive")
    t = np.asarray(t, dtype=float)
    v_b = _waveforms(driver, [_transfer(driver.rd, load)], t.ravel())[0].reshape(t.shape)
    i_in = (_source(driver, t) - v_b) / driver.rd
    return v_b, i_in


def through_transfer(t, v_b, a, b):
    """Waveform behind H(s) = 1 / (A + s B), exact for v_b linear between the points of t.

    The output starts at the DC state of v_b[0], v_b[0] / A.
    """
    t = np.asarray(t, dtype=float)
    v_b = np.asarray(v_b, dtype=float)
    if not a > 0 or b < 0:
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
    forcing = -(np.diff(follow) / step) * tau * (-np.expm1(-step / tau))
    lag = _lagged(t / tau, decay, forcing)
    return follow + lag


def _lagged(scaled_t, decay, forcing):
    """Solve lag[k+1] = decay[k] lag[k] + forcing[k] from lag[0] = 0, in vectorised blocks."""
    count = scaled_t.size
    lag = np.zeros(count)
    forgets = decay < math.exp(-FORGET)
    lag[1:][forgets] = forcing[forgets]

    # runs of short steps, each solved as a scaled cumulative sum
    edges = np.flatnonzero(np.diff(np.concatenate(([True], forgets, [True])).astype(np.int8)))
    for start, stop in zip(edges[0::2], edges[1::2]):
        first = start
        while first < stop:
            last = min(stop, int(np.searchsorted(scaled_t, scaled_t[first] + BLOCK, side="right")) - 1)
            last = max(last, first + 1)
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


def _crossings(t, waves, levels, rising):
    """First crossings of each level by each waveform row, as crossing() finds them."""
    levels = np.asarray(levels, dtype=float)[None, :, None]
    past = waves[:, None, :] >= levels if rising else waves[:, None, :] <= levels
    index = np.argmax(past, axis=2)
    found = index > 0
    index = np.maximum(index, 1)
    rows = np.arange(waves.shape[0])[:, None]
    before, after = waves[rows, index - 1], waves[rows, index]
    with np.errstate(invalid="ignore", divide="ignore"):
        times = t[index - 1] + (levels[..., 0] - before) * (t[index] - t[index - 1]) / (after - before)
    return np.where(found, times, np.nan)


def _cascade(system: _Transfer, a, b) -> _Transfer:
    """V_load / V_source: the driver's transfer to B followed by 1 / (A + sB), in partial fractions."""
    if not a > 0 or b < 0:
        raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
    if b == 0:
        scale = 1.0 / a
        return _Transfer(system.d * scale, system.poles, tuple(r * scale for r in system.residues),
                         system.dc * scale)

    # a load pole on top of a driver pole is moved by a part in 1e5, far below any figure we read
    for pole in system.poles:
        if abs(a + b * pole) < CLASH * a:
            b *= 1 + 10 * CLASH
    own = -a / b
    at_own = system.d + sum(r / (own - pole) for pole, r in zip(system.poles, system.residues))
    poles = system.poles + (own,)
    residues = tuple(r / (a + b * pole) for pole, r in zip(system.poles, system.residues)) + (at_own / b,)
    return _Transfer(0.0, poles, residues, system.dc / a)


def _waveforms(driver, systems, t):
    """Exact waveforms of several transfers from the source, one row each."""
    s = t - driver.t0
    start, end = np.maximum(s, 0.0), np.maximum(s - driver.tr, 0.0)
    rows = []
    for system in systems:
        out = system.d * (start - end)
        for pole, residue in zip(system.poles, system.residues):
            x, y = pole * start, pole * end
            out = out + (residue / (pole * pole)) * (np.expm1(x) - np.expm1(y) - (x - y))
        rows.append(out)
    swing = (driver.vdd / driver.tr) * np.array(rows)
    if driver.rising:
        return swing
    dc = np.array([system.dc for system in systems])[:, None]
    return driver.vdd * dc - swing


def time_grid(driver, load, transfers=()):
    """Time points for predict(): log-spaced after the ramp's start and again after its end.

    The grid starts at t0 and runs until the slowest waveform has passed 80% of its swing with margin.
    """
    system = _transfer(driver.rd, load)
    return _grid(driver, system, [(float(a), float(b)) for a, b in transfers])


def _grid(driver, system, transfers):
    taus = [-1.0 / pole for pole in system.poles]
    lags = [b / a for a, b in transfers if a > 0 and b > 0]
    settle = sum(taus) + max(lags, default=0.0)

    # a level just over 80% of vdd takes many time constants to pass
    efolds = SETTLE_EFOLDS
    finals = [system.dc] + [system.dc / a for a, _ in transfers if a > 0]
    for final in finals:
        if final > THRESHOLDS[-1]:
            efolds = max(efolds, math.log(final / (final - THRESHOLDS[-1])) + EXTRA_EFOLDS)
    span = driver.tr + min(efolds, MAX_EFOLDS) * settle

    floor = GRID_FLOOR * driver.tr
    ladder = _ladder(POINTS_PER_EFOLD)
    after_start = floor * ladder[:_points(span / floor)]
    after_end = driver.tr + np.concatenate(([0.0], floor * ladder[:_points(1.0 / GRID_FLOOR)]))
    s = np.sort(np.concatenate(([0.0], after_start, after_end[after_end < after_start[-1]])))
    s = s[np.concatenate(([True], np.diff(s) > 0))]
    return driver.t0 + s


@functools.cache
def _ladder(density):
    return np.exp(np.arange(int(MAX_EFOLDS * 2 * density) + 2) / density)


def _points(ratio):
    return min(max(2, int(math.ceil(POINTS_PER_EFOLD * math.log(max(ratio, 1.0)))) + 2),
               _ladder(POINTS_PER_EFOLD).size)


def predict(driver, load, transfers, vdd) -> Figures:
    """T_AB, the slew at B and each load's T_BC, T_AC and slew (nan where a threshold is never crossed)."""
    if not driver.tr > 0:
        raise ValueError(f"ramp time {driver.tr} is not positive")
    transfers = [(float(a), float(b)) for a, b in transfers]
    system = _transfer(driver.rd, load)
    systems = [system] + [_cascade(system, a, b) for a, b in transfers]
    t = _grid(driver, system, transfers)
    waves = _waveforms(driver, systems, t)
    times = _crossings(t, waves, vdd * np.asarray(THRESHOLDS), driver.rising)
    sign = 1.0 if driver.rising else -1.0
    half = times[0, 1]
    slews = sign * (times[:, 2] - times[:, 0])
    return Figures(float(half), float(slews[0]), times[1:, 1] - half, times[1:, 1], slews[1:])

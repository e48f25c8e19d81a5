"""The paper's driver, a ramp behind rd with the cell's c_out at B, in closed form into a lumped load and its pins."""

import math
from dataclasses import dataclass

import numpy as np

from wurc.response import THRESHOLDS, Figures, rows_of_times

# a load pole this close to a network pole (relative) is read as two loads, with the pole 2 CLASH either side
CLASH = 1e-6

# a term that can move u by less than this share of its swing is dropped
NEGLIGIBLE = 1e-15

# Halley: stop on a step this share of the time, which leaves an error of about its cube, and give up after
# this many steps
STEP = 2e-5
MAX_STEPS = 100

# settle_time(): time constants of the slowest pole after the last crossing
SETTLE_EFOLDS = 5.0


# partial fractions, (d, poles, residues, dc) for d + sum(residues / (s - poles))

def _network(rd, c_out, load, far=False):
    """V_b / V_source, and V_far / V_source when asked for and the load has a far node (else None)."""
    g, c_near, r, c_far = load.g, load.c_near, load.r, load.c_far
    if not (g >= 0 and c_near >= 0 and r >= 0 and c_far >= 0):
        raise ValueError(f"load has a negative element: g={g}, c_near={c_near}, r={r}, c_far={c_far}")
    c_near += c_out
    gd = 1.0 / rd
    k = gd + g
    dc = gd / k

    # one capacitor, or none
    if c_far == 0 or r == 0:
        c = c_near + c_far
        if c == 0:
            return (dc, [], [], dc), None
        return (0.0, [-k / c], [gd / c], dc), None

    # far capacitor only, so B follows the source at once in part
    tau = r * c_far
    if c_near == 0:
        span = c_far + k * tau
        pole = -k / span
        b = (gd * tau / span, [pole], [gd * (1 + pole * tau) / span], dc)
        return b, (0.0, [pole], [gd / span], dc) if far else None

    # both capacitors; the poles are real and distinct for any r > 0
    a = c_near * tau
    b = c_near + k * tau + c_far
    q = -0.5 * (b + math.sqrt(b * b - 4 * a * k))
    first, second = q / a, k / q
    share = gd / (a * (first - second))
    b = (0.0, [first, second], [share * (1 + first * tau), -share * (1 + second * tau)], dc)
    return b, (0.0, [first, second], [share, -share], dc) if far else None


def _cascade(system, a, b):
    """The transfer to B followed by 1 / (A + sB)."""
    d, poles, residues, dc = system
    if b == 0:
        return d / a, poles, [r / a for r in residues], dc / a
    own = -a / b
    for pole in poles:
        if abs(own - pole) < CLASH * -pole:
            return _split(system, a, own, CLASH * -pole)
    return _behind(system, a, own)


def _behind(system, a, own):
    """The transfer to B followed by -own / (a (s - own)).

    The residues are taken from the pole gaps rather than from A + B p, which loses its digits near a clash.
    """
    d, poles, residues, dc = system
    gain = -own / a
    at_own = d
    moved = []
    for pole, r in zip(poles, residues):
        at_own += r / (own - pole)
        moved.append(gain * r / (pole - own))
    moved.append(gain * at_own)
    return 0.0, poles + [own], moved, dc / a


def _split(system, a, own, shift):
    """A load pole on a network pole has no partial fractions, so it is read as the mean of the two loads with
    their pole 2 shift either side. The waveform is smooth in the pole, so that is off by (2 shift)^2."""
    low, high = (_behind(system, a, own + side * 2 * shift) for side in (-1.0, 1.0))
    residues = [0.5 * (first + second) for first, second in zip(low[2][:-1], high[2][:-1])]
    return 0.0, low[1] + high[1][-1:], residues + [0.5 * low[2][-1], 0.5 * high[2][-1]], low[3]


def _transfers(transfers):
    pairs = []
    for a, b in transfers:
        a, b = float(a), float(b)
        if not (a > 0 and b >= 0 and math.isfinite(a) and math.isfinite(b)):
            raise ValueError(f"transfer 1/(A + sB) with A={a}, B={b}: A must be positive and B not negative")
        pairs.append((a, b))
    return pairs


# A waveform is its start level plus (v1 - v0) times the unit ramp's response u, which runs from 0 to dc.
# During the ramp (x = t - t0 up to tr):  u = dc x / tr + sum(ramp_i expm1(p_i x))
# after it (z = x - tr):                  u = dc - sum(tail_i exp(p_i z))
class _Wave:
    __slots__ = ("dc", "tr", "during", "after", "lag", "rate", "at_end", "end_slope", "end_bend", "rest", "fall",
                 "fall_bend", "slowest", "slowest_tail")

    def __init__(self, system, tr):
        _, poles, residues, dc = system
        expm1 = math.expm1
        self.dc, self.tr = dc, tr
        self.during = during = []
        self.after = after = []
        lag = bend = rest = fall = curl = 0.0
        rate = dc / tr
        slowest, slowest_tail = -math.inf, 0.0
        floor = NEGLIGIBLE * dc
        for p, r in zip(poles, residues):
            slope = r / (p * tr)
            ramp = slope / p
            if abs(ramp) <= floor:
                continue
            tail = -ramp * expm1(p * tr)
            first = p * tail
            during.append((p, ramp, slope, slope * p))
            after.append((p, tail, first, first * p))
            lag += ramp
            rate += slope
            bend += slope * p
            rest += tail
            fall += first
            curl += first * p
            if p > slowest:
                slowest, slowest_tail = p, tail
        self.lag, self.rate, self.rest = lag, rate, rest
        self.slowest, self.slowest_tail = slowest, slowest_tail
        self.at_end = at_end = dc - rest

        # log u against log x at the ramp's end, and log(dc - u) against z, for the first guesses; a ramp far
        # shorter than the poles leaves at_end at rounding level, and every crossing after the ramp
        self.end_slope = self.end_bend = self.fall = self.fall_bend = 0.0
        if at_end > 0:
            slope = tr * (rate - fall) / at_end
            self.end_slope = slope
            self.end_bend = slope + tr * tr * (bend - curl) / at_end - slope * slope
        if rest > 0:
            self.fall = fall = fall / rest
            self.fall_bend = curl / rest - fall * fall

    def cross(self, target):
        """x where u reaches target, nan where it starts there or never gets there."""
        if not 0 < target < self.dc:
            return math.nan
        if target <= self.at_end:
            if not self.during:
                return self.tr * target / self.dc
            return _during(self, target)
        return self.tr + _after(self, target)

    def unit(self, x):
        """u at the times x after the ramp's start, a numpy array."""
        tr = self.tr
        during = np.minimum(np.maximum(x, 0.0), tr)
        after = np.maximum(x - tr, 0.0)
        late = x > tr
        u = np.where(late, self.dc, self.dc * during / tr)
        for (p, ramp, _, _), (_, tail, _, _) in zip(self.during, self.after):
            u += np.where(late, -tail * np.exp(p * after), ramp * np.expm1(p * during))
        return u


def _unit(system, tr, x):
    """u of a transfer at one time x > 0 after the ramp's start."""
    _, poles, residues, dc = system
    u = dc * min(x, tr)
    if x <= tr:
        for p, r in zip(poles, residues):
            u += r * math.expm1(p * x) / (p * p)
    else:
        for p, r in zip(poles, residues):
            u += r * math.exp(p * (x - tr)) * math.expm1(p * tr) / (p * p)
    return u / tr


def _halley(value, slope, bend):
    newton = value / slope
    return newton / max(1.0 - 0.5 * newton * bend / slope, 0.5)


def _during(wave, target):
    """The x in (0, tr] where u reaches target, by Halley's method.

    u is convex during the ramp, because its slope is the step response, so the chord to the ramp's end meets the
    target before the crossing and the line that u approaches meets it after. We start one Halley step in log u
    against log x back from the ramp's end, which is exact for a power law.
    """
    expm1 = math.expm1
    tr = wave.tr
    rate0 = wave.dc / tr
    low = tr * target / wave.at_end
    high = min((target + wave.lag) / rate0, tr)
    x = low
    if wave.end_slope > 0:
        x = min(max(tr * math.exp(-_halley(math.log(wave.at_end / target), wave.end_slope, wave.end_bend)), low), high)
    terms = wave.during
    for _ in range(MAX_STEPS):
        u, rate, bend = rate0 * x - target, wave.rate, 0.0
        for p, ramp, slope, curve in terms:
            grown = expm1(p * x)
            u += ramp * grown
            rate += slope * grown
            bend += curve * (grown + 1.0)
        if u < 0:
            low = x
        else:
            high = x
        if rate > 0:
            step = u / rate
            step /= max(1.0 - 0.5 * step * bend / rate, 0.5)
            x -= step
            if abs(step) <= STEP * x:
                return x
        if not low <= x <= high or rate <= 0:
            x = 0.5 * (low + high)
    raise ValueError(f"no crossing of {target:.6g} found during the ramp")


def _after(wave, target):
    """The z >= 0 where u reaches target, by Halley's method on log(dc - u) against z.

    That log is a line once one pole is left, so we start on the slowest pole's line where it reaches the target,
    and else one Halley step on from the ramp's end.
    """
    exp, log = math.exp, math.log
    tr = wave.tr
    gap = wave.dc - target
    z = 0.0
    if wave.slowest_tail > gap:
        z = log(wave.slowest_tail / gap) / -wave.slowest
    elif wave.fall < 0:
        z = max(-_halley(log(wave.rest / gap), wave.fall, wave.fall_bend), 0.0)
    low, high = 0.0, math.inf
    terms = wave.after
    for _ in range(MAX_STEPS):
        rest = slope = bend = 0.0
        for p, tail, first, second in terms:
            e = exp(p * z)
            rest += tail * e
            slope += first * e
            bend += second * e
        if rest > gap:
            low = z
        else:
            high = z
        if rest > 0 > slope:
            slope /= rest
            step = log(rest / gap) / slope
            step /= max(1.0 - 0.5 * step * (bend / rest - slope * slope) / slope, 0.5)
            z -= step
            if abs(step) <= STEP * (z + tr):
                return z
        if not low <= z <= high or not rest > 0 > slope:
            z = 0.5 * (low + high) if high < math.inf else 2 * low + tr
    raise ValueError(f"no crossing of {target:.6g} found after the ramp")


def _check_times(t):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("times must be finite and increase")
    return t


@dataclass(frozen=True)
class RampDriver:
    """A rail-to-rail ramp source behind rd, and the cell's own c_out at B.

    The source starts its ramp t0 after the driver input's 50% crossing and takes tr to reach the other rail.
    """
    t0: float
    tr: float
    rd: float
    rising: bool
    vdd: float
    c_out: float = 0.0

    def __post_init__(self):
        if not math.isfinite(self.t0):
            raise ValueError(f"ramp start {self.t0} is not a time")
        if not (self.tr > 0 and math.isfinite(self.tr)):
            raise ValueError(f"ramp time {self.tr} is not positive")
        if not (self.rd > 0 and math.isfinite(self.rd)):
            raise ValueError(f"driver resistance {self.rd} is not positive")
        if not (self.c_out >= 0 and math.isfinite(self.c_out)):
            raise ValueError(f"driver output capacitance {self.c_out} is negative")
        if not (self.vdd > 0 and math.isfinite(self.vdd)):
            raise ValueError(f"supply {self.vdd} is not positive")

    def levels(self, g):
        """B's DC level before and after the edge."""
        high = self.vdd / (1 + self.rd * g)
        return (0.0, high) if self.rising else (high, 0.0)

    def source_levels(self):
        return (0.0, self.vdd) if self.rising else (self.vdd, 0.0)

    def spice_params(self):
        """Parameters of the driver in decks/net_rc_thevenin.sp and decks/driver_play_thevenin.sp, in SI units."""
        v0, v1 = self.source_levels()
        return {"t0": self.t0, "tr": self.tr, "rd": self.rd, "v0": v0, "v1": v1, "c_out": self.c_out}

    def _waves(self, load, transfers):
        system, _ = _network(self.rd, self.c_out, load)
        tr = self.tr
        waves = [_Wave(system, tr)]
        for a, b in _transfers(transfers):
            waves.append(_Wave(_cascade(system, a, b), tr))
        return waves

    def _times(self, wave, fractions):
        """A waveform's crossings of the thresholds, given as shares of the rail, from t = 0."""
        t0 = self.t0
        if self.rising:
            return [t0 + wave.cross(share) for share in fractions]
        dc = wave.dc
        return [t0 + wave.cross(dc - share) for share in fractions]

    def predict(self, load, transfers, vdd) -> Figures:
        """T_AB, the slew at B and each load's T_BC, T_AC and slew; nan where a threshold is never crossed."""
        waves = self._waves(load, transfers)
        fractions = [share * vdd / self.vdd for share in THRESHOLDS]
        sign = 1.0 if self.rising else -1.0
        first, half, last = self._times(waves[0], fractions)
        t_bc, t_ac, slews = [], [], []
        for wave in waves[1:]:
            early, middle, late = self._times(wave, fractions)
            t_bc.append(middle - half)
            t_ac.append(middle)
            slews.append(sign * (late - early))
        table = np.array((t_bc, t_ac, slews))
        return Figures(half, sign * (last - first), table[0], table[1], table[2])

    def _levels_at(self, system, t, wave=None):
        v0, v1 = self.source_levels()
        if wave is None:
            wave = _Wave(system, self.tr)
        return v0 * wave.dc + (v1 - v0) * wave.unit(t - self.t0)

    def load_nodes(self, load, t):
        """B and the far node at the times t; the far node is B where the load has none."""
        t = _check_times(t)
        system, far = _network(self.rd, self.c_out, load, far=True)
        v_b = self._levels_at(system, t)
        return v_b, v_b.copy() if far is None else self._levels_at(far, t)

    def at_b(self, load, t):
        t = _check_times(t)
        return self._levels_at(_network(self.rd, self.c_out, load)[0], t)

    def trace(self, load, vdd):
        return Trace(self, load, vdd)

    def figures_at_b(self, load, t, vdd):
        """predict() with no loads, and B at the times t, from one wave."""
        trace = Trace(self, load, vdd)
        return trace.figures, trace.at_b(t)

    def half_point(self, load, vdd):
        """When B crosses 0.5 vdd (nan if never), and the far node's voltage then."""
        system, far = _network(self.rd, self.c_out, load, far=True)
        wave = _Wave(system, self.tr)
        share = 0.5 * vdd / self.vdd
        x = wave.cross(share if self.rising else wave.dc - share)
        if x != x:
            return math.nan, math.nan
        if far is None:
            return self.t0 + x, 0.5 * vdd
        u = _unit(far, self.tr, x)
        return self.t0 + x, self.vdd * (u if self.rising else far[3] - u)

    def settle_time(self, load, transfers, vdd):
        """A time by which B and every load pin are past their 80% and 20% points and settled."""
        waves = self._waves(load, transfers)
        fractions = [share * vdd / self.vdd for share in THRESHOLDS]
        last = self.t0 + self.tr
        for wave in waves:
            for time in self._times(wave, fractions):
                if time > last:
                    last = time
        slowest = max(-1.0 / wave.slowest for wave in waves)
        return last + max(SETTLE_EFOLDS * slowest, self.tr)


class Trace:
    """T_AB and the slew at B as predict() gives them with no loads, and B at any times, from one wave."""

    def __init__(self, driver, load, vdd):
        self.driver = driver
        self.system, _ = _network(driver.rd, driver.c_out, load)
        self.wave = wave = _Wave(self.system, driver.tr)
        fractions = [share * vdd / driver.vdd for share in THRESHOLDS]
        first, half, last = driver._times(wave, fractions)
        empty = np.zeros(0)
        self.figures = Figures(half, (1.0 if driver.rising else -1.0) * (last - first), empty, empty.copy(),
                               empty.copy())

    def at_b(self, t):
        """B at the times t, one row of increasing times or several rows, in the shape of t."""
        return self.driver._levels_at(self.system, rows_of_times(t), self.wave)

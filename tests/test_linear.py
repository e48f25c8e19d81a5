"""The ramp-and-resistor driver's closed form against hand solutions, the state equations and ngspice."""

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm
from scipy.optimize import brentq

from wurc import spice
from wurc.linear import RampDriver
from wurc.lumped import LoadModel
from wurc.response import THRESHOLDS, crossing, through_transfer

VDD = 1.8
DECKS = Path(__file__).resolve().parent.parent / "wurc" / "decks"
T_IN = 1e-9

PI = LoadModel(3, 30e-6, 20e-15, 3000.0, 120e-15)


def capacitor(c, g=0.0):
    return LoadModel(1, g, c, 0.0, 0.0)


def ramp_into_rc(s, tr, tau, top=VDD):
    """Hand solution of a 0 to top ramp over tr through R into C, s after the ramp starts."""
    s = np.asarray(s, dtype=float)
    during = (top / tr) * (s - tau * (1 - np.exp(-s / tau)))
    after = top - (top * tau / tr) * np.exp(-s / tau) * np.expm1(tr / tau)
    return np.where(s <= 0, 0.0, np.where(s <= tr, during, after))


def edge_of(rising, wave, top=VDD):
    return wave if rising else (lambda t: top - wave(t))


def hand_crossing(wave, level, stop):
    return brentq(lambda x: float(wave(x)) - level, 0.0, stop, xtol=1e-22, rtol=1e-15)


def hand_figures(wave, rising, stop):
    t20, t50, t80 = (hand_crossing(wave, share * VDD, stop) for share in THRESHOLDS)
    return t50, (t80 - t20) if rising else (t20 - t80)


# state equations of B, the far node and each pin, stepped exactly by matrix exponentials

def states(driver, load, pins):
    """x' = M x + n v_source for the states (b, far node where there is one, pins)."""
    c_b = driver.c_out + load.c_near + (load.c_far if load.r == 0 else 0.0)
    far = load.r > 0 and load.c_far > 0
    size = 1 + far + len(pins)
    m, n = np.zeros((size, size)), np.zeros(size)
    m[0, 0], n[0] = -(1 / driver.rd + load.g) / c_b, 1 / (driver.rd * c_b)
    if far:
        m[0, 0] -= 1 / (load.r * c_b)
        m[0, 1] = 1 / (load.r * c_b)
        m[1, 0], m[1, 1] = 1 / (load.r * load.c_far), -1 / (load.r * load.c_far)
    for index, (a, b) in enumerate(pins, start=1 + far):
        m[index, 0], m[index, index] = 1 / b, -a / b
    return m, n


def exact_state(driver, load, pins, t):
    m, n = states(driver, load, pins)
    size = m.shape[0]
    v0, v1 = driver.source_levels()
    start = -np.linalg.solve(m, n * v0)
    s = t - driver.t0
    if s <= 0:
        return start
    # the source rides along as two more states, its level and its slope
    block = np.zeros((size + 2, size + 2))
    block[:size, :size], block[:size, size] = m, n
    block[size, size + 1] = (v1 - v0) / driver.tr
    x = expm(block * min(s, driver.tr)) @ np.concatenate((start, [v0, 1.0]))
    if s > driver.tr:
        block[size, size + 1] = 0.0
        x = expm(block * (s - driver.tr)) @ x
    return x[:size]


def exact_figures(driver, load, pins, rows, stop):
    """(delay, slew) of each of the rows of the state, bracketed on a grid and solved by brentq."""
    grid = np.linspace(driver.t0, stop, 60)
    values = np.array([exact_state(driver, load, pins, t) for t in grid])
    found = []
    for row in rows:
        times = []
        for share in THRESHOLDS:
            level = share * VDD
            past = values[:, row] >= level if driver.rising else values[:, row] <= level
            if past[0] or not past.any():
                times.append(math.nan)
                continue
            k = int(np.argmax(past))
            times.append(brentq(lambda x: exact_state(driver, load, pins, x)[row] - level, grid[k - 1], grid[k],
                                xtol=1e-22, rtol=1e-15))
        found.append((times[1], abs(times[2] - times[0])))
    return found


# hand calculations

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_into_one_capacitor_matches_its_closed_form(rising):
    # c_out and c_near are both at B, so they add
    driver = RampDriver(50e-12, 80e-12, 2000.0, rising, VDD, c_out=30e-15)
    load = capacitor(70e-15)
    wave = edge_of(rising, lambda t: ramp_into_rc(t - driver.t0, driver.tr, 2000.0 * 100e-15))
    t = np.linspace(-100e-12, 2e-9, 401)
    assert np.max(np.abs(driver.at_b(load, t) - wave(t))) < 1e-12

    figures = driver.predict(load, [], VDD)
    t_ab, slew_b = hand_figures(wave, rising, 2e-9)
    assert figures.t_ab == pytest.approx(t_ab, rel=1e-10, abs=0)
    assert figures.slew_b == pytest.approx(slew_b, rel=1e-10, abs=0)
    assert figures.t_ac.shape == figures.t_bc.shape == figures.slew.shape == (0,)


@pytest.mark.parametrize("rising", [True, False])
def test_leaky_divider_settles_at_its_level_and_time_constant(rising):
    r, g, c = 2000.0, 100e-6, 50e-15
    driver = RampDriver(20e-12, 60e-12, r, rising, VDD)
    level = VDD / (1 + r * g)
    tau = r * c / (1 + r * g)
    assert driver.levels(g) == ((0.0, level) if rising else (level, 0.0))

    t = driver.t0 + driver.tr + np.array([1, 3, 40]) * tau
    v_b = driver.at_b(capacitor(c, g), t)
    final = level if rising else 0.0
    assert v_b[2] == pytest.approx(final, rel=0, abs=1e-12)
    assert (v_b[1] - final) / (v_b[0] - final) == pytest.approx(math.exp(-2), rel=1e-9, abs=0)


def test_falling_edge_starts_at_the_model_own_level():
    driver = RampDriver(100e-12, 60e-12, 2000.0, False, VDD, 2e-15)
    v_b, v_far = driver.load_nodes(PI, np.array([-50e-12, 0.0, driver.t0]))
    assert v_b == pytest.approx([VDD / 1.06] * 3, rel=1e-14, abs=0)
    assert v_far == pytest.approx([VDD / 1.06] * 3, rel=1e-14, abs=0)


def test_source_levels_are_the_rails():
    assert RampDriver(0.0, 1e-11, 1000.0, True, VDD).source_levels() == (0.0, VDD)
    assert RampDriver(0.0, 1e-11, 1000.0, False, VDD).source_levels() == (VDD, 0.0)


# state equations

@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("load", [PI, LoadModel(2, 10e-6, 0.0, 8000.0, 60e-15),
                                  LoadModel(3, 0.0, 5e-15, 20000.0, 40e-15)])
def test_pi_load_matches_the_state_equations(rising, load):
    driver = RampDriver(40e-12, 70e-12, 1500.0, rising, VDD, 3e-15)
    pins = [(1.0, load.r * load.c_far), (1.2, 80e-12), (1.05, 2e-12)]
    t = np.linspace(0, 3e-9, 61)
    v_b, v_far = driver.load_nodes(load, t)
    exact = np.array([exact_state(driver, load, [], time) for time in t])
    assert np.max(np.abs(v_b - exact[:, 0])) < 1e-12
    assert np.max(np.abs(v_far - exact[:, 1])) < 1e-12

    figures = driver.predict(load, pins, VDD)
    got = [(figures.t_ab, figures.slew_b)] + list(zip(figures.t_ac, figures.slew))
    rows = [0] + [2 + index for index in range(len(pins))]
    want = exact_figures(driver, load, pins, rows, driver.settle_time(load, pins, VDD))
    assert np.array(got) == pytest.approx(np.array(want), rel=1e-9, abs=0, nan_ok=True)
    assert figures.t_bc == pytest.approx(figures.t_ac - figures.t_ab, rel=1e-15, abs=0)


def test_pin_delays_match_the_sampled_transfer():
    driver = RampDriver(30e-12, 70e-12, 1500.0, False, VDD)
    pairs = [(1.0, PI.r * PI.c_far), (1.3, 400e-12)]
    figures = driver.predict(PI, pairs, VDD)
    t = np.linspace(driver.t0, 10e-9, 200001)
    v_b = driver.at_b(PI, t)
    for index, (a, b) in enumerate(pairs):
        v = through_transfer(t, v_b, a, b)
        assert figures.t_ac[index] == pytest.approx(crossing(t, v, VDD / 2, False), rel=1e-6, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_pin_pole_on_the_driver_pole_matches_its_closed_form(rising):
    # behind 1 / (1 + s tau) twice, the ramp's response is t - 2 tau + (t + 2 tau) exp(-t / tau)
    driver = RampDriver(20e-12, 50e-12, 2000.0, rising, VDD)
    tau = 2000.0 * 50e-15

    def ramped(s):
        s = np.maximum(s, 0.0)
        return s - 2 * tau + (s + 2 * tau) * np.exp(-s / tau)

    wave = edge_of(rising, lambda t: VDD * (ramped(t - driver.t0) - ramped(t - driver.t0 - driver.tr)) / driver.tr)
    figures = driver.predict(capacitor(50e-15), [(1.0, tau)], VDD)
    t_ac, slew = hand_figures(wave, rising, 3e-9)
    assert figures.t_ac[0] == pytest.approx(t_ac, rel=1e-9, abs=0)
    assert figures.slew[0] == pytest.approx(slew, rel=1e-9, abs=0)


def test_pin_pole_on_a_pi_pole_matches_the_state_equations():
    driver = RampDriver(40e-12, 70e-12, 1500.0, True, VDD, 3e-15)
    c_near = PI.c_near + driver.c_out
    a, b = c_near * PI.r * PI.c_far, c_near + (1 / driver.rd + PI.g) * PI.r * PI.c_far + PI.c_far
    slow = -2 * (1 / driver.rd + PI.g) / (b + math.sqrt(b * b - 4 * a * (1 / driver.rd + PI.g)))
    pins = [(1.1, -1.1 / slow)]
    figures = driver.predict(PI, pins, VDD)
    want = exact_figures(driver, PI, pins, [2], driver.settle_time(PI, pins, VDD))[0]
    assert (figures.t_ac[0], figures.slew[0]) == pytest.approx(want, rel=1e-9, abs=0)


def test_half_point_is_the_delay_and_the_far_node_then():
    for rising in (True, False):
        driver = RampDriver(40e-12, 70e-12, 1500.0, rising, VDD, 3e-15)
        t50, v_far = driver.half_point(PI, VDD)
        assert t50 == driver.predict(PI, [], VDD).t_ab
        assert v_far == pytest.approx(driver.load_nodes(PI, np.array([t50]))[1][0], rel=1e-13, abs=0)
        assert driver.half_point(capacitor(50e-15), VDD)[1] == VDD / 2


@pytest.mark.parametrize("rising", [True, False])
def test_one_wave_gives_the_figures_and_b_of_separate_calls(rising):
    driver = RampDriver(40e-12, 70e-12, 1500.0, rising, VDD, 3e-15)
    t = np.linspace(0.0, 1e-9, 101)
    figures, v_b = driver.figures_at_b(PI, t, VDD)
    own = driver.predict(PI, [], VDD)
    assert (figures.t_ab, figures.slew_b) == (own.t_ab, own.slew_b)
    assert np.array_equal(v_b, driver.at_b(PI, t))
    assert np.array_equal(driver.trace(PI, VDD).at_b(np.stack([t, t + 1e-12])), [v_b, driver.at_b(PI, t + 1e-12)])


def test_settle_time_is_past_every_crossing():
    driver = RampDriver(40e-12, 70e-12, 1500.0, True, VDD, 3e-15)
    pins = [(1.0, PI.r * PI.c_far), (1.02, 1e-9)]
    figures = driver.predict(PI, pins, VDD)
    stop = driver.settle_time(PI, pins, VDD)
    late = figures.t_ab + figures.slew_b
    assert stop > max(late, *(figures.t_ac + figures.slew))
    assert driver.at_b(PI, np.array([stop]))[0] == pytest.approx(VDD / 1.045, rel=1e-3, abs=0)


# misses

def test_a_level_never_reached_is_a_nan_figure():
    # a leak holds B at 75% of vdd, so it has a delay and no 80% point
    driver = RampDriver(20e-12, 50e-12, 1000.0, True, VDD)
    load = capacitor(50e-15, 1 / 3000)
    figures = driver.predict(load, [(1.0, 1e-12), (2.0, 1e-12)], VDD)
    assert math.isfinite(figures.t_ab) and math.isnan(figures.slew_b)
    assert math.isfinite(figures.t_ac[0]) and math.isnan(figures.slew[0])
    assert math.isnan(figures.t_ac[1]) and math.isnan(figures.t_bc[1]) and math.isnan(figures.slew[1])
    assert all(math.isnan(value) for value in driver.half_point(capacitor(50e-15, 1 / 500), VDD))


def test_a_pin_that_starts_past_a_level_has_no_crossing_of_it():
    # falling from 75% of vdd, B starts past 80%; the pin behind A = 2 starts at 37.5%, past 50% as well
    driver = RampDriver(20e-12, 50e-12, 1000.0, False, VDD)
    figures = driver.predict(capacitor(50e-15, 1 / 3000), [(2.0, 1e-12)], VDD)
    assert math.isfinite(figures.t_ab) and math.isnan(figures.slew_b)
    assert math.isnan(figures.t_ac[0]) and math.isnan(figures.slew[0])


# refusals

@pytest.mark.parametrize("change", [{"tr": 0.0}, {"tr": -1e-12}, {"tr": math.nan}, {"rd": 0.0}, {"rd": -5.0},
                                    {"c_out": -1e-15}, {"t0": math.nan}, {"t0": math.inf}])
def test_bad_driver_is_refused(change):
    values = {"t0": 0.0, "tr": 1e-11, "rd": 1000.0, "rising": True, "vdd": VDD, "c_out": 0.0, **change}
    with pytest.raises(ValueError):
        RampDriver(**values)


@pytest.mark.parametrize("element", ["g", "c_near", "r", "c_far"])
def test_negative_load_element_is_refused(element):
    values = {"order": 3, "g": 1e-5, "c_near": 1e-15, "r": 100.0, "c_far": 1e-14, element: -1.0}
    driver = RampDriver(0.0, 1e-11, 1000.0, True, VDD)
    for call in (lambda load: driver.predict(load, [], VDD), lambda load: driver.half_point(load, VDD),
                 lambda load: driver.at_b(load, np.array([0.0]))):
        with pytest.raises(ValueError, match="negative element"):
            call(LoadModel(**values))


@pytest.mark.parametrize("pair", [(0.0, 1e-12), (-1.0, 1e-12), (1.0, -1e-12), (math.nan, 1e-12)])
def test_bad_transfer_is_refused(pair):
    driver = RampDriver(0.0, 1e-11, 1000.0, True, VDD)
    with pytest.raises(ValueError, match="A must be positive"):
        driver.predict(PI, [pair], VDD)
    with pytest.raises(ValueError, match="A must be positive"):
        driver.settle_time(PI, [pair], VDD)


@pytest.mark.parametrize("t", [[0.0, 1e-12, 1e-12], [2e-12, 1e-12], [], [0.0, math.nan]])
def test_times_that_do_not_increase_are_refused(t):
    with pytest.raises(ValueError, match="increase"):
        RampDriver(0.0, 1e-11, 1000.0, True, VDD).load_nodes(PI, np.array(t))


# decks

def test_spice_params_are_what_the_rc_deck_uses():
    params = RampDriver(5e-12, 1e-11, 1000.0, False, VDD, 3e-15).spice_params()
    assert params == {"t0": 5e-12, "tr": 1e-11, "rd": 1000.0, "v0": VDD, "v1": 0.0, "c_out": 3e-15}
    deck = (DECKS / "net_rc_thevenin.sp").read_text()
    used = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
    assert used == set(params)


PLAYED = [
    (0.0, capacitor(100e-15)),
    (2e-15, capacitor(50e-15, 50e-6)),
    (0.0, LoadModel(2, 0.0, 0.0, 2000.0, 80e-15)),
    (3e-15, PI),
]


def test_closed_form_agrees_with_ngspice(tmp_path):
    cases = [(RampDriver(40e-12, 60e-12, 2500.0, rising, VDD, c_out), load)
             for c_out, load in PLAYED for rising in (True, False)]
    jobs, stop, step = [], 0.0, math.inf
    for index, (driver, load) in enumerate(cases):
        v0, v1 = driver.source_levels()
        jobs.append(spice.Job(f"case{index}", {
            "vdd": VDD, "t_in": T_IN, "t0": driver.t0, "tr": driver.tr, "rd": driver.rd, "v0": v0, "v1": v1,
            "c_out": driver.c_out, "c_near": load.c_near, "r_leak": 1 / load.g if load.g else 1e12,
            "r_pi": load.r or 1.0, "c_far": load.c_far, "r_far": 1e12}))
        stop = max(stop, T_IN + 1.5 * driver.settle_time(load, [(1.0, load.r * load.c_far)], VDD))
        step = min(step, driver.tr / 400)
    data = spice.run((DECKS / "driver_play_thevenin.sp").read_text(), jobs, includes=[],
                     analysis=f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", vectors=["v(b)", "v(f)"],
                     batch="linear_play", root=tmp_path, workers=1)

    for (driver, load), job in zip(cases, jobs):
        t, v_b, v_f = data[job.name][:, 0] - T_IN, data[job.name][:, 1], data[job.name][:, 2]
        figures = driver.predict(load, [(1.0, load.r * load.c_far)], VDD)
        for node, got in ((v_b, (figures.t_ab, figures.slew_b)), (v_f, (figures.t_ac[0], figures.slew[0]))):
            times = [crossing(t, node, share * VDD, driver.rising) for share in THRESHOLDS]
            for mine, theirs in zip(got, (times[1], abs(times[2] - times[0]))):
                assert mine == pytest.approx(theirs, rel=1e-3, abs=0.04e-12), job.name

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp
from scipy.linalg import expm
from scipy.optimize import brentq

from wurc import response, spice
from wurc.lumped import LoadModel
from wurc.response import CurrentDriver, OutputStage

VDD = 1.8
DECK = Path(__file__).resolve().parent.parent / "wurc" / "decks" / "driver_play.sp"

# 30 mV steps with room on both sides of the supply for the Miller undershoot
GRID = np.linspace(-0.45, 2.25, 91)
GATES = np.linspace(0.0, VDD, 7)
MADE_UP_GATES = np.linspace(0.0, VDD, 37)

# a gate swing other than VDD, so that a ramp or a Miller current scaled by vdd shows
WIDE_GATES = np.linspace(-0.1, 1.9, 21)

# the bilinear stage is linear in B and in the gate, so every piece of the walk is exact and these leave room for
# rounding only
WAVE_TOL = 1e-12
TIME_TOL = 1e-11


def bilinear_stage(r, c_out=1e-15, gates=GATES):
    """(s VDD - v) / r with s = 1 - gate / VDD, so the driver is a ramp source behind r when c_miller is 0."""
    gate, v = gates[:, None], GRID[None, :]
    return OutputStage(GRID, gates, (1 - gate / VDD) * (VDD - v) / r - (gate / VDD) * v / r, c_out)


def rails_stage(high, low, c_out=1e-15, v=GRID):
    """Two gate rows, the stage holding B high at 0 V and low at VDD, linear in the gate between them."""
    return OutputStage(v, np.array([0.0, VDD]), np.array([high, low]), c_out)


def made_up_stage(c_out=2e-15, gates=MADE_UP_GATES):
    """Square-law pull-up and pull-down with saturating outputs; the rails leave B 50 mV under VDD and 30 mV over
    ground with no leak."""
    gate, v = gates[:, None], GRID[None, :]
    up = 600e-6 * np.clip((VDD - 0.4 - gate) / (VDD - 0.4), 0, 1) ** 2 * np.tanh((VDD - 0.05 - v) / 0.5)
    down = 450e-6 * np.clip((gate - 0.4) / (VDD - 0.4), 0, 1) ** 2 * np.tanh((v - 0.03) / 0.4)
    return OutputStage(GRID, gates, up - down, c_out)


def capacitor(c, g=0.0):
    return LoadModel(1, g, c, 0.0, 0.0)


def ramp_into_rc(s, tr, tau, top=VDD):
    """Hand solution of a 0 to top ramp over tr through R into C, s after the ramp starts."""
    s = np.asarray(s, dtype=float)
    during = (top / tr) * (s - tau * (1 - np.exp(-s / tau)))
    after = top - (top * tau / tr) * np.exp(-s / tau) * np.expm1(tr / tau)
    return np.where(s <= 0, 0.0, np.where(s <= tr, during, after))


def hand_crossing(wave, level, stop):
    return brentq(lambda x: float(wave(x)) - level, 0.0, stop, xtol=1e-20, rtol=1e-15)


def edge_of(rising, wave, top=VDD):
    """A rising closed form, or the falling one from top that mirrors it."""
    return wave if rising else (lambda t: top - wave(t))


# hand calculations

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_into_one_rc_matches_its_closed_form(rising):
    r, c_near, c_out = 2000.0, 99e-15, 1e-15
    driver = CurrentDriver(50e-12, 80e-12, rising, VDD, bilinear_stage(r, c_out))
    wave = edge_of(rising, lambda t: ramp_into_rc(t - driver.t0, driver.tr, r * (c_near + c_out)))
    t = np.linspace(0, 2e-9, 401)
    v_b = response.at_b(driver, capacitor(c_near), t)
    assert v_b[0] == (0.0 if rising else VDD)
    assert np.max(np.abs(v_b - wave(t))) < WAVE_TOL

    figures = response.predict(driver, capacitor(c_near), [], VDD)
    t20, t50, t80 = (hand_crossing(wave, share * VDD, 2e-9) for share in response.THRESHOLDS)
    assert figures.t_ab == pytest.approx(t50, rel=TIME_TOL, abs=0)
    assert figures.slew_b == pytest.approx(abs(t80 - t20), rel=TIME_TOL, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_leaky_divider_settles_at_its_level_and_time_constant(rising):
    r, g, c = 2000.0, 100e-6, 50e-15
    driver = CurrentDriver(20e-12, 60e-12, rising, VDD, bilinear_stage(r))
    level = VDD / (1 + r * g)
    tau = r * (c + driver.c_out) / (1 + r * g)
    wave = edge_of(rising, lambda t: ramp_into_rc(t - driver.t0, driver.tr, tau, level), level)
    assert driver.levels(g) == pytest.approx((0.0, level) if rising else (level, 0.0), rel=1e-9, abs=1e-12)

    t = np.concatenate((np.linspace(0, driver.t0 + driver.tr, 81), driver.t0 + driver.tr + np.array([2, 4, 40]) * tau))
    v_b = response.at_b(driver, capacitor(c, g), t)
    assert np.max(np.abs(v_b - wave(t))) < WAVE_TOL
    assert v_b[-1] == pytest.approx(level if rising else 0.0, rel=0, abs=WAVE_TOL)
    ratio = (v_b[-2] - v_b[-1]) / (v_b[-3] - v_b[-1])
    assert ratio == pytest.approx(math.exp(-2), rel=1e-4, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_miller_pulse_superposes_on_the_ramp(rising):
    # the pulse works against the edge: -c_miller * VDD / tr into B on a rising edge
    r, c, c_miller = 2000.0, 80e-15, 4e-15
    stage = bilinear_stage(r)
    driver = CurrentDriver(50e-12, 80e-12, rising, VDD, stage, c_miller=c_miller)
    tau = r * (c + stage.c_out)
    pulse = (-1 if rising else 1) * c_miller * VDD / driver.tr * r

    def wave(t):
        s = np.asarray(t, dtype=float) - driver.t0
        kick = pulse * np.where(s <= 0, 0.0, np.where(s <= driver.tr, -np.expm1(-s / tau),
                                                         -np.expm1(-driver.tr / tau) * np.exp(-(s - driver.tr) / tau)))
        return edge_of(rising, lambda x: ramp_into_rc(x - driver.t0, driver.tr, tau))(t) + kick

    t = np.linspace(0, 2e-9, 401)
    v_b = response.at_b(driver, capacitor(c), t)
    assert np.max(np.abs(v_b - wave(t))) < WAVE_TOL

    figures = response.predict(driver, capacitor(c), [], VDD)
    assert figures.t_ab == pytest.approx(hand_crossing(wave, VDD / 2, 2e-9), rel=TIME_TOL, abs=0)


def test_output_capacitance_adds_to_the_load_at_b():
    r = 2000.0
    driver = CurrentDriver(50e-12, 80e-12, True, VDD, bilinear_stage(r, 30e-15))
    t = np.linspace(0, 2e-9, 401)
    v_b = response.at_b(driver, capacitor(70e-15), t)
    assert np.max(np.abs(v_b - ramp_into_rc(t - driver.t0, driver.tr, r * 100e-15))) < WAVE_TOL

    # on a pi load c_out sits at B, not behind r
    load = LoadModel(3, 10e-6, 5e-15, 4000.0, 30e-15)
    moved = LoadModel(3, 10e-6, 7e-15, 4000.0, 30e-15)
    mine = response.predict(CurrentDriver(50e-12, 80e-12, False, VDD, made_up_stage(3e-15)), load,
                            [(1.0, 120e-12)], VDD)
    theirs = response.predict(CurrentDriver(50e-12, 80e-12, False, VDD, made_up_stage(1e-15)), moved,
                              [(1.0, 120e-12)], VDD)
    assert mine.t_ab == pytest.approx(theirs.t_ab, rel=1e-12, abs=0)
    assert mine.slew_b == pytest.approx(theirs.slew_b, rel=1e-12, abs=0)
    assert mine.t_ac[0] == pytest.approx(theirs.t_ac[0], rel=1e-12, abs=0)


# output stage

def test_level_is_the_root_of_the_stage_current_against_the_leak():
    # the gate-low row meets 200 uS half way from 0.9 V to 1.35 V, the gate-high row 14/15 of the way from -0.45 V
    # to 0; the middle row would meet it elsewhere
    v = np.linspace(-0.45, 1.8, 6)
    table = np.array([[500e-6, 400e-6, 380e-6, 300e-6, 150e-6, 0.0],
                      [300e-6, 150e-6, 60e-6, 20e-6, -80e-6, -200e-6],
                      [50e-6, -10e-6, -100e-6, -250e-6, -380e-6, -400e-6]])
    stage = OutputStage(v, np.array([0.0, 0.9, 1.8]), table, 1e-15)
    assert stage.level(True, 200e-6) == pytest.approx(1.125, rel=1e-9, abs=0)
    assert stage.level(False, 200e-6) == pytest.approx(-0.03, rel=1e-9, abs=0)
    assert stage.current(0.0, 1.125) == pytest.approx(225e-6, rel=1e-12, abs=0)
    assert stage.current(1.8, -0.03) == pytest.approx(-6e-6, rel=1e-12, abs=0)

    linear = bilinear_stage(2000.0)
    assert linear.level(True, 0.0) == pytest.approx(VDD, rel=1e-9, abs=0)
    assert linear.level(False, 0.0) == pytest.approx(0.0, rel=0, abs=1e-12)


def test_level_takes_the_crossing_nearest_its_rail():
    # both rows cross zero at 0.25 V, 0.75 V and 1.75 V
    row = np.array([1e-4, -1e-4, 1e-4, 1e-4, -1e-4])
    stage = OutputStage(np.linspace(0.0, 2.0, 5), np.array([0.0, VDD]), np.array([row, -row]), 1e-15)
    assert stage.level(True, 0.0) == pytest.approx(1.75, rel=1e-9, abs=0)
    assert stage.level(False, 0.0) == pytest.approx(0.25, rel=1e-9, abs=0)


def test_rail_gate_is_the_table_end():
    stage = made_up_stage(gates=WIDE_GATES)
    assert stage.rail_gate(True) == -0.1
    assert stage.rail_gate(False) == 1.9


def test_a_stage_that_never_meets_the_leak_is_refused():
    # meeting it at the table's end is enough, 1 nA short of it is not
    v = np.linspace(0.0, VDD, 61)
    stage = rails_stage((VDD - v) / 2000.0, -v / 2000.0, v=v)
    assert stage.level(True, 0.0) == VDD
    assert stage.level(False, 0.0) == 0.0
    short_high = rails_stage((VDD - v) / 2000.0 + 1e-9, -v / 2000.0, v=v)
    short_low = rails_stage((VDD - v) / 2000.0, -v / 2000.0 - 1e-9, v=v)
    with pytest.raises(ValueError, match="holding high meets the leak"):
        short_high.level(True, 0.0)
    with pytest.raises(ValueError, match="holding low meets the leak"):
        short_low.level(False, 0.0)
    with pytest.raises(ValueError, match="meets the leak"):
        response.predict(CurrentDriver(0.0, 1e-11, False, VDD, short_high), capacitor(1e-15), [], VDD)
    with pytest.raises(ValueError, match="meets the leak"):
        response.at_b(CurrentDriver(0.0, 1e-11, True, VDD, short_high), capacitor(1e-15), [0.0, 1e-9])
    with pytest.raises(ValueError, match="meets the leak"):
        response.predict(CurrentDriver(0.0, 1e-11, True, VDD, short_low), capacitor(1e-15), [], VDD)


V3 = [0.0, 0.9, 1.8]
G2 = [0.0, 1.8]
I23 = [[1e-3, 5e-4, 0.0], [0.0, -5e-4, -1e-3]]


@pytest.mark.parametrize("v, gate, i, c_out, message", [
    ([0.0, 1.8, 0.9], G2, I23, 1e-15, "stage voltages must increase"),
    ([0.0, 0.9, 0.9], G2, I23, 1e-15, "stage voltages must increase"),
    ([0.0, 0.9, math.nan], G2, I23, 1e-15, "stage voltages must increase"),
    ([0.0], G2, [[1e-3], [-1e-3]], 1e-15, "stage voltages must increase"),
    ([[0.0, 0.9, 1.8]], G2, I23, 1e-15, "stage voltages must increase"),
    ([0.0, 0.9, 1.9], G2, I23, 1e-15, "stage voltages must be evenly spaced"),
    (V3, [1.8, 0.0], I23, 1e-15, "gate voltages must increase"),
    (V3, [0.9, 0.9], I23, 1e-15, "gate voltages must increase"),
    (V3, [0.0, math.inf], I23, 1e-15, "gate voltages must increase"),
    (V3, [0.0], [[1e-3, 5e-4, 0.0]], 1e-15, "gate voltages must increase"),
    (V3, [0.0, 0.9, 1.9], [[1e-3, 5e-4, 0.0], [5e-4, 0.0, -5e-4], [0.0, -5e-4, -1e-3]], 1e-15, "evenly spaced"),
    (V3, G2, np.transpose(I23), 1e-15, "one row of 3 a gate voltage"),
    (V3, G2, I23[:1], 1e-15, "one row of 3 a gate voltage"),
    (V3, G2, [[1e-3, 5e-4], [0.0, -5e-4]], 1e-15, "one row of 3 a gate voltage"),
    (V3, G2, [1e-3, 5e-4, 0.0], 1e-15, "one row of 3 a gate voltage"),
    (V3, G2, [[1e-3, 5e-4, math.nan], [0.0, -5e-4, -1e-3]], 1e-15, "currents must be finite"),
    (V3, G2, [[1e-3, 5e-4, 0.0], [-math.inf, -5e-4, -1e-3]], 1e-15, "currents must be finite"),
    (V3, G2, [[1e-3, 0.0, 0.0], [0.0, -5e-4, -1e-3]], 1e-15, "must pull B up with its gate low"),
    (V3, G2, [[1e-3, 5e-4, 0.0], [0.0, 0.0, -1e-3]], 1e-15, "must pull B up with its gate low"),
    (V3, G2, I23[::-1], 1e-15, "must pull B up with its gate low"),
    (V3, G2, I23, 0.0, "output capacitance"),
    (V3, G2, I23, -1e-16, "output capacitance"),
    (V3, G2, I23, math.nan, "output capacitance"),
])
def test_output_stage_refuses_a_bad_table(v, gate, i, c_out, message):
    with pytest.raises(ValueError, match=message):
        OutputStage(np.array(v), np.array(gate), np.array(i), c_out)


def test_output_stage_that_barely_inverts_is_accepted():
    stage = OutputStage(np.array(V3), np.array(G2), np.array([[1e-3, 1e-15, 0.0], [0.0, -1e-15, -1e-3]]), 1e-18)
    assert stage.c_out == 1e-18


@pytest.mark.parametrize("axis", ["v", "gate"])
def test_unevenly_spaced_axes_are_refused(axis):
    # a step may be off by 1e-6 of the first one for rounding: 3e-8 V of the 30 mV grid, 3e-7 V of the 0.3 V one
    load = capacitor(50e-15)
    for share, accepted in ((0.9, True), (1.1, False)):
        v, gates = GRID.copy(), GATES.copy()
        if axis == "v":
            v[40] += share * 1e-6 * (v[1] - v[0])
        else:
            gates[3] += share * 1e-6 * (gates[1] - gates[0])
        table = (1 - gates[:, None] / VDD) * (VDD - v) / 2000.0 - (gates[:, None] / VDD) * v / 2000.0
        if accepted:
            driver = CurrentDriver(20e-12, 50e-12, True, VDD, OutputStage(v, gates, table, 1e-15))
            assert math.isfinite(response.predict(driver, load, [], VDD).t_ab)
        else:
            with pytest.raises(ValueError, match="evenly spaced"):
                OutputStage(v, gates, table, 1e-15)


# a table whose corners all differ, on gates 0, 0.9, 1.8 V and B at 0, 0.6, 1.2, 1.8 V (uA)
CORNERS = np.array([[900.0, 700.0, 400.0, 100.0],
                    [300.0, 100.0, -200.0, -600.0],
                    [-50.0, -350.0, -650.0, -800.0]]) * 1e-6


def corner_stage():
    return OutputStage(np.linspace(0.0, 1.8, 4), np.array([0.0, 0.9, 1.8]), CORNERS, 1e-15)


@pytest.mark.parametrize("gate, v, expected", [
    (0.45, 0.3, 500.0),  # first cell, middle
    (1.5, 1.5, -400.0 / 3 - 725.0 * 2 / 3),  # last interval in both axes
    (1.8, 1.8, -800.0),  # the table's last corner
    (0.0, 0.6, 700.0),  # on the grid
    (0.3, 0.9, (550.0 * 2 - 50.0) / 3),  # between the grid points in both axes
    (1.5, 2.1, -800.0 / 3 - 875.0 * 2 / 3),  # past the last voltage, along the last segment
    (0.45, -0.3, 700.0),  # under the first voltage, along the first segment
])
def test_current_is_bilinear_and_continues_past_the_voltages(gate, v, expected):
    assert corner_stage().current(gate, v) == pytest.approx(expected * 1e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("gate, v, expected", [
    (2.5, 0.9, -500.0),  # held at 1.8 V
    (1.8 + 1e-9, 0.9, -500.0),
    (-0.4, 1.5, 250.0),  # held at 0 V
    (-0.4, 2.4, -200.0),  # held, and past the voltages
    (2.5, -0.6, 250.0),
])
def test_current_holds_the_gate_inside_the_table(gate, v, expected):
    assert corner_stage().current(gate, v) == pytest.approx(expected * 1e-6, rel=1e-12, abs=0)


def test_current_takes_arrays():
    gates, v = np.array([0.45, 1.5, 2.5]), np.array([0.3, 2.1, 0.9])
    expected = np.array([500.0, -800.0 / 3 - 875.0 * 2 / 3, -500.0]) * 1e-6
    assert corner_stage().current(gates, v) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_integrated_current_is_the_stage_current(rising):
    # the node equations read the table on their own; off the voltages, before, during and after the ramp
    driver = CurrentDriver(50e-12, 100e-12, rising, VDD, made_up_stage(gates=WIDE_GATES), c_miller=3e-15)
    g, c_near = 40e-6, 60e-15
    rhs, two = response._system(driver, capacitor(c_near, g))
    assert not two
    for t in (0.0, 50e-12, 87e-12, 149e-12, 150e-12, 400e-12):
        for v in (-0.6, -0.44, 0.71, 1.805, 2.4):
            expected = float(driver.current(t, v)) - g * v
            assert rhs(t, [v])[0] * (c_near + driver.c_out) == pytest.approx(expected, rel=1e-9, abs=0)


# current driver

@pytest.mark.parametrize("rising", [True, False])
def test_gate_ramps_from_one_rail_to_the_other(rising):
    t0, tr, step = 50e-12, 100e-12, 1e-15
    driver = CurrentDriver(t0, tr, rising, VDD, made_up_stage(gates=WIDE_GATES))
    start, end = (1.9, -0.1) if rising else (-0.1, 1.9)
    assert driver.gate_ends() == (start, end)
    times = [t0 - step, t0, t0 + step, t0 + 0.3 * tr, t0 + tr - step, t0 + tr, t0 + tr + step]
    ramp = np.array([0.0, 0.0, step / tr, 0.3, 1 - step / tr, 1.0, 1.0])
    assert driver.gate(times) == pytest.approx(start + ramp * (end - start), rel=1e-9, abs=0)


@pytest.mark.parametrize("rising, sign", [(True, -1.0), (False, 1.0)])
def test_miller_current_lasts_the_ramp_against_the_edge(rising, sign):
    t0, tr, step = 50e-12, 100e-12, 1e-15
    driver = CurrentDriver(t0, tr, rising, VDD, made_up_stage(gates=WIDE_GATES), c_miller=3e-15)
    pulse = sign * 3e-15 * 2.0 / tr
    times = [t0 - step, t0, t0 + step, t0 + tr - step, t0 + tr, t0 + tr + step]
    assert driver.miller(times) == pytest.approx([0.0, pulse, pulse, pulse, 0.0, 0.0], rel=1e-12, abs=0)
    assert CurrentDriver(t0, tr, rising, VDD, made_up_stage(gates=WIDE_GATES)).miller(times) == pytest.approx(
        [0.0] * 6, rel=0, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_driver_current_is_the_stage_at_the_ramped_gate(rising):
    stage = made_up_stage(gates=WIDE_GATES)
    driver = CurrentDriver(50e-12, 100e-12, rising, VDD, stage, c_miller=3e-15)
    t, v = 50e-12 + 60e-12, 0.7
    gate = 1.9 - 0.6 * 2.0 if rising else -0.1 + 0.6 * 2.0
    miller = (-1 if rising else 1) * 3e-15 * 2.0 / 100e-12
    assert driver.current(t, v) == pytest.approx(stage.current(gate, v) + miller, rel=1e-9, abs=0)
    old, new = (1.9, -0.1) if rising else (-0.1, 1.9)
    assert driver.current(0.0, v) == pytest.approx(stage.current(old, v), rel=1e-12, abs=0)
    assert driver.current(1e-9, v) == pytest.approx(stage.current(new, v), rel=1e-12, abs=0)
    high, low = stage.level(True, 20e-6), stage.level(False, 20e-6)
    assert high != low
    assert driver.levels(20e-6) == ((low, high) if rising else (high, low))


def test_spice_params_sign_follows_the_edge():
    stage = made_up_stage(2.5e-15, gates=WIDE_GATES)
    rising = CurrentDriver(30e-12, 90e-12, True, VDD, stage, c_miller=3e-15).spice_params()
    falling = CurrentDriver(30e-12, 90e-12, False, VDD, stage, c_miller=3e-15).spice_params()
    common = {"t0": 30e-12, "tr": 90e-12, "c_out": 2.5e-15}
    assert rising == pytest.approx({**common, "gate_start": 1.9, "gate_end": -0.1, "i_miller": -3e-15 * 2.0 / 90e-12},
                                   rel=1e-12, abs=0)
    assert falling == pytest.approx({**common, "gate_start": -0.1, "gate_end": 1.9, "i_miller": 3e-15 * 2.0 / 90e-12},
                                    rel=1e-12, abs=0)

    # the playback deck takes these and the load's values, nothing else
    deck = DECK.read_text()
    used = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
    defined = set(re.findall(r"^\.param\s+(\w+)", deck, re.MULTILINE))
    assert used - defined == set(rising) | {"t_in", "c_near", "r_leak", "r_pi", "c_far", "r_far"}


# the walk

def linear_nodes(driver, r, load, t):
    """B and the far node of the bilinear stage's circuit at time t, from its matrix exponential: a source ramped
    from one rail to the other behind r, with the Miller current over the ramp.

    The source and a unit state ride along, so that the ramp and the Miller current are states too.
    """
    params = driver.spice_params()
    c_b, g = load.c_near + driver.c_out, load.g
    source = VDD - params["gate_start"]
    start = source / (1 + r * g)
    if t <= driver.t0:
        return np.array([start, start])
    block = np.zeros((4, 4))
    block[0, :] = [-(1 / r + g + 1 / load.r) / c_b, 1 / (load.r * c_b), 1 / (r * c_b), params["i_miller"] / c_b]
    block[1, :2] = [1 / (load.r * load.c_far), -1 / (load.r * load.c_far)]
    block[2, 3] = (params["gate_start"] - params["gate_end"]) / driver.tr
    x = expm(block * min(t - driver.t0, driver.tr)) @ np.array([start, start, source, 1.0])
    if t > driver.t0 + driver.tr:
        block[0, 3] = block[2, 3] = 0.0
        x = expm(block * (t - driver.t0 - driver.tr)) @ x
    return x[:2]


@pytest.mark.parametrize("rising", [True, False])
def test_far_node_load_matches_its_matrix_exponential(rising):
    r = 2500.0
    driver = CurrentDriver(40e-12, 60e-12, rising, VDD, bilinear_stage(r, 2e-15), c_miller=3e-15)
    load = LoadModel(3, 30e-6, 20e-15, 3000.0, 120e-15)
    t = np.linspace(0.0, 3e-9, 301)
    exact = np.array([linear_nodes(driver, r, load, time) for time in t])
    v_b, v_far = response.load_nodes(driver, load, t)
    assert np.max(np.abs(v_b - exact[:, 0])) < WAVE_TOL
    assert np.max(np.abs(v_far - exact[:, 1])) < WAVE_TOL

    t50 = hand_crossing(lambda x: linear_nodes(driver, r, load, x)[0], VDD / 2, 3e-9)
    assert response.predict(driver, load, [], VDD).t_ab == pytest.approx(t50, rel=TIME_TOL, abs=0)
    half, far = driver.half_point(load, VDD)
    assert half == pytest.approx(t50, rel=TIME_TOL, abs=0)
    assert far == pytest.approx(linear_nodes(driver, r, load, t50)[1], rel=0, abs=10 * WAVE_TOL)


def tight_nodes(driver, load, t):
    """B and the far node from DOP853 at a tight tolerance, restarted at every gate row that the ramp passes, so
    that no step spans a corner in time."""
    rhs, two = response._system(driver, load)
    start, _ = driver.levels(load.g)
    cells = driver.stage.gate.size - 1
    corners = [driver.t0 + driver.tr * m / cells for m in range(1, cells + 1)]
    x, now, found = [start, start] if two else [start], driver.t0, []
    for stop in corners + [t[-1]]:
        if stop <= now:
            continue
        run = solve_ivp(rhs, (now, stop), x, method="DOP853", rtol=1e-12, atol=1e-14, dense_output=True)
        inside = t[(t > now) & (t <= stop)]
        if inside.size:
            found.append(run.sol(inside))
        x, now = run.y[:, -1], stop
    values = np.concatenate(found, axis=1)
    return values[0], values[-1]


# volts: during the ramp a piece holds the stage's slope and reads its turn to second order
RAMP_TOL = 1e-6


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("load", [LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15), LoadModel(2, 0.0, 0.0, 2000.0, 80e-15),
                                  capacitor(60e-15, 40e-6)], ids=["pi", "bare_b", "capacitor"])
def test_a_turning_stage_follows_a_tight_integration(rising, load):
    driver = CurrentDriver(30e-12, 150e-12, rising, VDD, made_up_stage(), c_miller=2e-15)
    t = np.linspace(driver.t0, 1.5e-9, 1501)[1:]
    v_b, v_far = response.load_nodes(driver, load, t)
    tight_b, tight_far = tight_nodes(driver, load, t)
    assert np.max(np.abs(v_b - tight_b)) < RAMP_TOL
    assert np.max(np.abs(v_far - tight_far)) < RAMP_TOL


# the fit takes finite differences at steps of 1e-4 of t0 and tr, so a figure must not jump on that scale; times
# are held to this share of themselves and B to this share of VDD
SMOOTH_TOL = 1e-9


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("moved", ["t0", "tr"])
def test_figures_are_smooth_in_the_ramp(rising, moved):
    # a cubic in the parameter must hold every figure over 21 steps of 1e-4 at two ramp times. B is read at times
    # clear of the ramp's end and of its gate rows, where the model itself has corners in time
    stage, load = made_up_stage(), LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    pins = [(1.0, 2500.0 * 60e-15), (1.1, 400e-12)]
    steps = np.arange(-10, 11) * 1e-4
    for ramp in (90e-12, 200e-12):
        times, voltages = [], []
        for step in steps:
            t0, tr = 30e-12 * (1 + (step if moved == "t0" else 0)), ramp * (1 + (step if moved == "tr" else 0))
            driver = CurrentDriver(t0, tr, rising, VDD, stage, c_miller=2e-15)
            figures = driver.predict(load, pins, VDD)
            t50, v_far = driver.half_point(load, VDD)
            times.append([figures.t_ab, figures.slew_b, *figures.t_ac, *figures.slew, t50])
            voltages.append([v_far, *driver.at_b(load, np.array([83e-12, 300e-12, 700e-12]))])
        for columns, scale in ((np.array(times), None), (np.array(voltages), VDD)):
            for column in columns.T:
                cubic = np.polyval(np.polyfit(steps, column, 3), steps)
                assert np.max(np.abs(column - cubic)) <= SMOOTH_TOL * (scale or np.max(np.abs(column)))


def test_half_point_is_the_delay_and_the_far_node_then():
    stage, load = made_up_stage(), LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    for rising in (True, False):
        driver = CurrentDriver(30e-12, 70e-12, rising, VDD, stage, c_miller=2e-15)
        t50, v_far = driver.half_point(load, VDD)
        assert t50 == pytest.approx(driver.predict(load, [], VDD).t_ab, rel=1e-12, abs=0)
        assert v_far == pytest.approx(driver.load_nodes(load, np.array([t50]))[1][0], rel=0, abs=1e-12)
        assert driver.half_point(capacitor(50e-15), VDD)[1] == pytest.approx(VDD / 2, rel=0, abs=1e-12)

    # a leak that holds B under 50% of VDD
    driver = CurrentDriver(20e-12, 50e-12, True, VDD, bilinear_stage(1000.0))
    assert all(math.isnan(value) for value in driver.half_point(capacitor(50e-15, 1 / 500), VDD))


def test_b_does_not_depend_on_how_far_the_walk_goes():
    # predict() walks on from where it stopped when it must look further, so a shorter walk must agree exactly
    driver = CurrentDriver(30e-12, 120e-12, False, VDD, made_up_stage(), c_miller=2e-15)
    load = LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    t = np.linspace(0.0, 2e-9, 201)
    whole = response.load_nodes(driver, load, t)
    for end in (37, 101, 150):
        part = response.load_nodes(driver, load, t[:end])
        assert np.array_equal(part[0], whole[0][:end]) and np.array_equal(part[1], whole[1][:end])


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("load", [capacitor(60e-15, 40e-6), LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)],
                         ids=["capacitor", "pi"])
def test_one_walk_gives_the_figures_and_b_of_separate_calls(rising, load):
    # the last time is past the ramp, so at_b() cutting its walk there leaves every piece as the trace has it
    driver = CurrentDriver(30e-12, 120e-12, rising, VDD, made_up_stage(), c_miller=2e-15)
    t = np.linspace(0.0, 1.5e-9, 101)
    figures, v_b = driver.figures_at_b(load, t, VDD)
    own = driver.predict(load, [], VDD)
    assert (figures.t_ab, figures.slew_b) == (own.t_ab, own.slew_b)
    assert np.max(np.abs(v_b - driver.at_b(load, t))) <= WAVE_TOL * VDD


def test_one_walk_misses_the_levels_that_predict_misses():
    # a leak holding B at 75% of VDD leaves no 80% point, so the walk for the figures runs to predict()'s stop
    driver = CurrentDriver(20e-12, 50e-12, True, VDD, bilinear_stage(1000.0))
    load = capacitor(50e-15, 1 / 3000)
    figures = driver.trace(load, VDD).figures
    own = driver.predict(load, [], VDD)
    assert math.isfinite(figures.t_ab) and math.isnan(figures.slew_b)
    assert figures.t_ab == own.t_ab


def test_b_read_later_is_b_of_a_later_start():
    driver, later = (CurrentDriver(t0, 120e-12, False, VDD, made_up_stage(), c_miller=2e-15)
                     for t0 in (30e-12, 37e-12))
    load = LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    t = np.linspace(0.0, 1.5e-9, 101)
    rows = driver.trace(load, VDD).at_b(np.stack([t, t - 7e-12]))
    assert rows.shape == (2, t.size)
    assert np.max(np.abs(rows[1] - later.at_b(load, t))) <= WAVE_TOL * VDD


# predict

def test_load_delay_matches_the_sampled_transfer():
    driver = CurrentDriver(30e-12, 70e-12, False, VDD, made_up_stage(), c_miller=2e-15)
    load = LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    pairs = [(1.0, 2500.0 * 60e-15), (1.1, 400e-12)]
    figures = response.predict(driver, load, pairs, VDD)
    t = np.linspace(driver.t0, 6e-9, 120001)
    v_b = response.at_b(driver, load, t)
    assert figures.t_ab == pytest.approx(response.crossing(t, v_b, VDD / 2, False), rel=1e-5, abs=0)
    for index, (a, b) in enumerate(pairs):
        v = response.through_transfer(t, v_b, a, b)
        t_ac = response.crossing(t, v, VDD / 2, False)
        slew = response.crossing(t, v, 0.2 * VDD, False) - response.crossing(t, v, 0.8 * VDD, False)
        assert figures.t_ac[index] == pytest.approx(t_ac, rel=1e-5, abs=0)
        assert figures.slew[index] == pytest.approx(slew, rel=1e-5, abs=0)
        assert figures.t_bc[index] == pytest.approx(figures.t_ac[index] - figures.t_ab, rel=1e-12, abs=0)


def test_load_pole_on_the_driver_pole_is_still_exact():
    # r * C = B / A, a double pole of the cascade
    driver = CurrentDriver(50e-12, 40e-12, True, VDD, bilinear_stage(1000.0))
    load = capacitor(99e-15)
    figures = response.predict(driver, load, [(1.0, 100e-12)], VDD)
    t = np.linspace(driver.t0, 3e-9, 60001)
    v = response.through_transfer(t, response.at_b(driver, load, t), 1.0, 100e-12)
    assert figures.t_ac[0] == pytest.approx(response.crossing(t, v, VDD / 2, True), rel=1e-5, abs=0)


def test_a_level_never_reached_is_a_nan_figure():
    # a leak holding B at 75% of VDD: the delay exists, the 80% point and so the slew do not
    driver = CurrentDriver(20e-12, 50e-12, True, VDD, bilinear_stage(1000.0))
    figures = response.predict(driver, capacitor(50e-15, 1 / 3000), [(1.0, 1e-12), (0.9, 1e-12)], VDD)
    assert math.isfinite(figures.t_ab)
    assert math.isnan(figures.slew_b) and math.isnan(figures.slew[0])
    assert math.isfinite(figures.t_ac[0])
    assert math.isfinite(figures.slew[1])

    # a pull-down that holds B at 0.5 V never reaches 20% on the way down
    stage = rails_stage((VDD - GRID) / 1000.0, -(GRID - 0.5) / 1000.0)
    figures = response.predict(CurrentDriver(20e-12, 50e-12, False, VDD, stage), capacitor(50e-15), [(1.0, 1e-12)],
                               VDD)
    assert math.isfinite(figures.t_ab) and math.isfinite(figures.t_ac[0])
    assert math.isnan(figures.slew_b) and math.isnan(figures.slew[0])


def test_a_load_that_starts_past_a_level_is_a_nan_figure():
    # B falls from 1.72 V, so a load behind A = 1.3 starts at 1.32 V, under 80% of VDD, and never crosses it
    driver = CurrentDriver(30e-12, 70e-12, False, VDD, made_up_stage())
    figures = response.predict(driver, LoadModel(1, 20e-6, 15e-15, 0.0, 0.0), [(1.3, 400e-12)], VDD)
    assert math.isfinite(figures.t_ab) and math.isfinite(figures.slew_b)
    assert math.isfinite(figures.t_ac[0])
    assert math.isnan(figures.slew[0])


def test_b_that_starts_past_a_level_is_a_nan_figure():
    # a pull-down that holds B at 0.5 V, over 20% of VDD, before a rising edge
    stage = rails_stage((VDD - GRID) / 1000.0, -(GRID - 0.5) / 1000.0)
    figures = response.predict(CurrentDriver(20e-12, 50e-12, True, VDD, stage), capacitor(50e-15), [], VDD)
    assert math.isfinite(figures.t_ab)
    assert math.isnan(figures.slew_b)


def test_b_at_one_time_before_the_edge_is_its_start_level():
    driver = CurrentDriver(50e-12, 80e-12, False, VDD, bilinear_stage(2000.0))
    assert response.at_b(driver, capacitor(50e-15), [0.0]) == pytest.approx([VDD], rel=1e-12, abs=0)
    assert response.at_b(driver, capacitor(50e-15), [-1e-12]) == pytest.approx([VDD], rel=1e-12, abs=0)


@pytest.mark.parametrize("element", range(4))
def test_a_negative_load_element_is_refused(element):
    values = [0.0] * 4
    values[element] = -1e-18
    driver = CurrentDriver(0.0, 1e-11, True, VDD, bilinear_stage(1000.0))
    with pytest.raises(ValueError, match="negative element"):
        response.predict(driver, LoadModel(3, *values), [], VDD)


@pytest.mark.parametrize("change, message", [
    ({"tr": 0.0}, "ramp time"),
    ({"tr": -1e-12}, "ramp time"),
    ({"tr": math.nan}, "ramp time"),
    ({"c_miller": -1e-18}, "Miller"),
    ({"c_miller": math.nan}, "Miller"),
])
def test_a_bad_driver_is_refused(change, message):
    values = {"t0": 0.0, "tr": 1e-11, "rising": True, "vdd": VDD, "stage": bilinear_stage(1000.0), **change}
    driver = CurrentDriver(**values)
    with pytest.raises(ValueError, match=message):
        response.predict(driver, capacitor(1e-15), [], VDD)
    with pytest.raises(ValueError, match=message):
        response.at_b(driver, capacitor(1e-15), [0.0, 1e-9])


@pytest.mark.parametrize("t0", [math.nan, math.inf])
def test_a_ramp_start_that_is_no_time_is_refused(t0):
    driver = CurrentDriver(t0, 1e-11, True, VDD, bilinear_stage(1000.0))
    with pytest.raises(ValueError):
        response.predict(driver, capacitor(1e-15), [], VDD)
    with pytest.raises(ValueError):
        response.at_b(driver, capacitor(1e-15), [0.0, 1e-9])


def test_bad_transfers_and_times_are_refused():
    driver = CurrentDriver(0.0, 1e-11, True, VDD, bilinear_stage(1000.0))
    for pair in ((0.0, 1e-12), (-1.0, 1e-12), (1.0, -1e-15)):
        with pytest.raises(ValueError, match="A must be positive"):
            response.predict(driver, capacitor(1e-15), [pair], VDD)
    for times in ([1e-9, 1e-9], [2e-9, 1e-9], []):
        with pytest.raises(ValueError, match="times must increase"):
            response.at_b(driver, capacitor(1e-15), times)


# crossings

def test_crossing_interpolates_between_points():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert response.crossing(t, [0.0, 0.2, 0.6, 1.0], 0.5, True) == pytest.approx(1.75)
    assert response.crossing(t, [1.0, 0.8, 0.4, 0.0], 0.5, False) == pytest.approx(1.75)


def test_crossing_is_nan_when_never_reached_or_already_past():
    t = np.array([0.0, 1.0, 2.0])
    assert math.isnan(response.crossing(t, [0.0, 0.3, 0.49], 0.5, True))
    assert math.isnan(response.crossing(t, [0.6, 0.7, 0.9], 0.5, True))
    assert math.isnan(response.crossing(t, [0.0, 0.3, 0.9], 0.5, False))


# through_transfer

def test_transfer_is_exact_for_a_linear_input():
    a, b = 1.25, 1.25 * 200e-12
    tau = b / a
    t = np.concatenate(([0.0], np.geomspace(1e-14, 5e-9, 300)))
    v = response.through_transfer(t, 1e9 * t, a, b)
    expected = (1e9 / a) * (t - tau * (1 - np.exp(-t / tau)))
    assert np.max(np.abs(v - expected)) < 1e-12


def test_transfer_over_many_time_constants_in_short_steps():
    # 2000 time constants in steps of a tenth of one: the sum is cut into blocks
    t = np.linspace(0, 2e-9, 20001)
    v = response.through_transfer(t, 1e9 * t, 1.0, 1e-12)
    expected = 1e9 * (t - 1e-12 * (1 - np.exp(-t / 1e-12)))
    assert np.max(np.abs(v - expected)) < 1e-12


def test_transfer_with_a_tiny_time_constant_follows_its_input():
    t = np.linspace(0, 1e-9, 101)
    v_b = VDD * np.clip(t / 2e-10, 0, 1)
    v = response.through_transfer(t, v_b, 1.1, 1e-22)
    assert np.max(np.abs(v - v_b / 1.1)) < 1e-9
    assert np.array_equal(response.through_transfer(t, v_b, 2.0, 0.0), v_b / 2.0)


def test_transfer_refuses_a_non_positive_a():
    with pytest.raises(ValueError, match="A must be positive"):
        response.through_transfer([0.0, 1.0], [0.0, 1.0], 0.0, 1.0)


# ngspice on the same driver model

T_IN = 1e-9


def play(tmp_path, cases, name):
    """decks/driver_play.sp on (driver, load, r_far) cases that share one output stage."""
    jobs, stop, step = [], 0.0, math.inf
    for index, (driver, load, r_far) in enumerate(cases):
        jobs.append(spice.Job(f"case{index}", {
            "t_in": T_IN, **driver.spice_params(), "c_near": load.c_near,
            "r_leak": 1 / load.g if load.g else 1e12, "r_pi": load.r or 1.0, "c_far": load.c_far, "r_far": r_far}))
        settled = response.settle_time(driver, load, [(1 + load.r / r_far, load.r * load.c_far)], VDD)
        stop = max(stop, T_IN + 1.5 * settled)
        step = min(step, driver.tr / 400)
    deck = response.spice_deck(DECK.read_text(), cases[0][0].stage)
    data = spice.run(deck, jobs, includes=[], analysis=f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                     vectors=["v(b)", "v(f)"], batch=name, root=tmp_path, workers=2)
    return [data[job.name] for job in jobs]


def spice_figures(t, v, rising):
    times = [response.crossing(t, v, share * VDD, rising) for share in response.THRESHOLDS]
    return times[1], abs(times[2] - times[0])


PI = LoadModel(3, 30e-6, 20e-15, 3000.0, 120e-15)
PLAYED = {
    "bilinear": (bilinear_stage(2500.0, 2e-15), [
        (True, 0.0, capacitor(100e-15)),
        (False, 0.0, capacitor(50e-15, 50e-6)),
        (False, 0.0, LoadModel(2, 0.0, 0.0, 2000.0, 80e-15)),
        (True, 3e-15, PI),
    ]),
    "made_up": (made_up_stage(), [
        (True, 0.0, capacitor(60e-15, 40e-6)),
        (False, 0.0, capacitor(60e-15, 40e-6)),
        (True, 2e-15, PI),
        (False, 2e-15, PI),
    ]),
}


@pytest.mark.parametrize("name", PLAYED)
def test_predict_agrees_with_ngspice_playback(tmp_path, name):
    stage, edges = PLAYED[name]
    cases = [(CurrentDriver(40e-12, 60e-12, rising, VDD, stage, c_miller=c_miller), load, 1e12)
             for rising, c_miller, load in edges]
    results = play(tmp_path, cases, f"response_{name}")
    for (driver, load, r_far), data in zip(cases, results):
        t = data[:, 0] - T_IN
        start, _ = driver.levels(load.g)
        assert data[0, 1] == pytest.approx(start, rel=1e-6, abs=1e-9)
        assert response.at_b(driver, load, t[:2]) == pytest.approx([start] * 2, rel=1e-9, abs=1e-12)

        figures = response.predict(driver, load, [(1 + load.r / r_far, load.r * load.c_far)], VDD)
        t_ab, slew = spice_figures(t, data[:, 1], driver.rising)
        assert figures.t_ab == pytest.approx(t_ab, rel=1e-3, abs=0)
        assert figures.slew_b == pytest.approx(slew, rel=1e-3, abs=0)
        if load.c_far:
            t_ac, far_slew = spice_figures(t, data[:, 2], driver.rising)
            assert figures.t_ac[0] == pytest.approx(t_ac, rel=1e-3, abs=0)
            assert figures.slew[0] == pytest.approx(far_slew, rel=1e-3, abs=0)


def test_transfer_of_sampled_ngspice_waveform_agrees_with_its_far_node(tmp_path):
    # a leak at the far node: V_f / V_b = 1 / (1 + r / r_far + s r c_far)
    driver = CurrentDriver(40e-12, 50e-12, True, VDD, bilinear_stage(1000.0))
    load = LoadModel(3, 0.0, 30e-15, 4000.0, 100e-15)
    r_far = 40000.0
    data = play(tmp_path, [(driver, load, r_far)], "response_transfer")[0]
    t = data[:, 0] - T_IN
    v = response.through_transfer(t, data[:, 1], 1 + load.r / r_far, load.r * load.c_far)
    t_far, slew_far = spice_figures(t, data[:, 2], True)
    t_ours, slew_ours = spice_figures(t, v, True)
    assert t_ours == pytest.approx(t_far, rel=1e-3, abs=0)
    assert slew_ours == pytest.approx(slew_far, rel=1e-3, abs=0)


def pwl(x, *pairs):
    """ngspice's pwl() of a B source, which continues the end segments."""
    xs, ys = np.array(pairs[0::2]), np.array(pairs[1::2])
    k = min(max(int(np.searchsorted(xs, x, side="right")) - 1, 0), xs.size - 2)
    return ys[k] + (x - xs[k]) * (ys[k + 1] - ys[k]) / (xs[k + 1] - xs[k])


def test_spice_table_reads_as_the_stage_current():
    # the expression evaluated in Python at gates inside the table, B on and off its voltages
    stage = made_up_stage()
    expression = response.spice_table(stage).replace("\n+", " ")
    largest = np.max(np.abs(stage.i))
    for gate in (0.0, 0.37, 0.9, 1.43, 1.8):
        for v in (-0.6, -0.45, 0.2, 0.9, 1.77, 2.25, 2.4):
            text = expression.replace("v(drv_gate)", f"({gate!r})").replace("v(b)", f"({v!r})")
            value = eval(text, {"__builtins__": {}, "max": max, "abs": abs, "pwl": pwl})
            assert value == pytest.approx(float(stage.current(gate, v)), rel=0, abs=1e-8 * largest)


def test_spice_deck_needs_the_stage_mark():
    stage = corner_stage()
    deck = response.spice_deck("* title\nbdrv 0 b i = @STAGE@\n", stage)
    assert "@STAGE@" not in deck
    assert deck.startswith("* title\nbdrv 0 b i = max(0, 1 - abs(v(drv_gate) - 0) / 0.9) * pwl(v(b),")
    assert deck.count("pwl(v(b),") == 3
    for template in ("* title\nbdrv 0 b i = 0\n", "* title\nbdrv 0 b i = @I_HIGH@ + @I_LOW@\n"):
        with pytest.raises(ValueError, match="no @STAGE@"):
            response.spice_deck(template, stage)

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from wurc import response, spice
from wurc.lumped import LoadModel
from wurc.response import RampDriver

VDD = 1.8
DECK = Path(__file__).resolve().parent.parent / "decks" / "driver_linear.sp"


def capacitor(c, g=0.0):
    return LoadModel(1, g, c, 0.0, 0.0)


def ramp_into_rc(s, tr, tau):
    """Hand solution of a 0 to VDD ramp over tr through R into C, s after the ramp starts."""
    s = np.asarray(s, dtype=float)
    during = (VDD / tr) * (s - tau * (1 - np.exp(-s / tau)))
    after = VDD - (VDD * tau / tr) * np.exp(-s / tau) * np.expm1(tr / tau)
    return np.where(s <= 0, 0.0, np.where(s <= tr, during, after))


# hand calculations

def test_ramp_into_one_rc_matches_its_closed_form():
    driver = RampDriver(50e-12, 80e-12, 2000.0, True, VDD)
    tau = 2000.0 * 100e-15
    t = np.linspace(0, 2e-9, 401)
    v_b, i_in = response.at_b(driver, capacitor(100e-15), t)
    expected = ramp_into_rc(t - driver.t0, driver.tr, tau)
    assert np.max(np.abs(v_b - expected)) < 1e-9

    source = VDD * np.clip((t - driver.t0) / driver.tr, 0, 1)
    assert np.allclose(i_in, (source - v_b) / driver.rd, rtol=0, atol=1e-12)

    t50 = brentq(lambda x: ramp_into_rc(x - driver.t0, driver.tr, tau) - VDD / 2, 0, 2e-9, xtol=1e-18)
    figures = response.predict(driver, capacitor(100e-15), [], VDD)
    assert figures.t_ab == pytest.approx(t50, rel=1e-6, abs=0)


def test_falling_ramp_mirrors_the_rising_one():
    rising = RampDriver(50e-12, 80e-12, 2000.0, True, VDD)
    falling = RampDriver(50e-12, 80e-12, 2000.0, False, VDD)
    t = np.linspace(0, 2e-9, 201)
    up, _ = response.at_b(rising, capacitor(100e-15), t)
    down, _ = response.at_b(falling, capacitor(100e-15), t)
    assert np.max(np.abs(up + down - VDD)) < 1e-12


def test_leaky_divider_settles_at_its_level_and_time_constant():
    r, g, c = 2000.0, 100e-6, 50e-15
    driver = RampDriver(20e-12, 60e-12, r, True, VDD)
    level = VDD / (1 + r * g)
    tau = r * c / (1 + r * g)
    t = driver.t0 + driver.tr + np.array([1, 3, 40]) * tau
    v_b, _ = response.at_b(driver, capacitor(c, g), t)
    assert v_b[2] == pytest.approx(level, rel=1e-12, abs=0)
    assert (level - v_b[1]) / (level - v_b[0]) == pytest.approx(math.exp(-2), rel=1e-9, abs=0)


def test_falling_edge_starts_at_the_model_own_level():
    driver = RampDriver(100e-12, 60e-12, 2000.0, False, VDD)
    load = LoadModel(3, 100e-6, 20e-15, 3000.0, 50e-15)
    v_b, i_in = response.at_b(driver, load, np.array([0.0, driver.t0]))
    assert v_b == pytest.approx([VDD / 1.2] * 2, rel=1e-12, abs=0)
    assert i_in == pytest.approx([VDD / 1.2 * 100e-6] * 2, rel=1e-9, abs=0)


def test_ramp_to_v_high_settles_at_the_transistor_level():
    # a 0 to v_high ramp through rd into C parallel G is the RC ramp scaled by 1 / (1 + rd G)
    r, g, c, share = 3000.0, 60e-6, 40e-15, 0.8736
    v_high = share * VDD * (1 + r * g)
    driver = RampDriver(30e-12, 90e-12, r, True, VDD, v_high)
    tau = r * c / (1 + r * g)
    t = np.linspace(0, 3e-9, 301)
    v_b, i_in = response.at_b(driver, capacitor(c, g), t)
    expected = share * ramp_into_rc(t - driver.t0, driver.tr, tau)
    assert np.max(np.abs(v_b - expected)) < 1e-9
    assert v_b[-1] == pytest.approx(share * VDD, rel=1e-9, abs=0)
    assert i_in[-1] == pytest.approx(share * VDD * g, rel=1e-6, abs=0)


def test_falling_edge_starts_at_the_transistor_level():
    r, g, c, share = 3000.0, 45e-6, 40e-15, 0.905
    v_high = share * VDD * (1 + r * g)
    rising = RampDriver(30e-12, 90e-12, r, True, VDD, v_high)
    falling = RampDriver(30e-12, 90e-12, r, False, VDD, v_high)
    t = np.linspace(0, 3e-9, 301)
    up, _ = response.at_b(rising, capacitor(c, g), t)
    down, i_in = response.at_b(falling, capacitor(c, g), t)
    assert down[0] == pytest.approx(share * VDD, rel=1e-12, abs=0)
    assert i_in[0] == pytest.approx(share * VDD * g, rel=1e-9, abs=0)
    assert np.max(np.abs(up + down - share * VDD)) < 1e-12


def test_spice_params_are_what_the_rc_deck_uses():
    params = RampDriver(5e-12, 1e-11, 1000.0, False, VDD, 2.1, 3e-15).spice_params()
    assert params == {"t0": 5e-12, "tr": 1e-11, "rd": 1000.0, "v0": 2.1, "v1": 0.0, "c_out": 3e-15}
    deck = (DECK.parent / "net_rc.sp").read_text()
    used = set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", deck))))
    assert used == set(params)


def test_source_levels_follow_the_edge():
    assert RampDriver(0.0, 1e-11, 1000.0, True, VDD).source_levels() == (0.0, VDD)
    assert RampDriver(0.0, 1e-11, 1000.0, False, VDD).source_levels() == (VDD, 0.0)
    assert RampDriver(0.0, 1e-11, 1000.0, True, VDD, 2.1).source_levels() == (0.0, 2.1)
    assert RampDriver(0.0, 1e-11, 1000.0, False, VDD, 2.1).source_levels() == (2.1, 0.0)


def test_output_capacitance_adds_to_the_load_at_b():
    driver = RampDriver(50e-12, 80e-12, 2000.0, True, VDD, c_out=3e-15)
    t = np.linspace(0, 2e-9, 401)
    v_b, _ = response.at_b(driver, capacitor(20e-15), t)
    assert np.max(np.abs(v_b - ramp_into_rc(t - driver.t0, driver.tr, 2000.0 * 23e-15))) < 1e-9

    load = LoadModel(3, 10e-6, 5e-15, 4000.0, 30e-15)
    alone = RampDriver(50e-12, 80e-12, 2000.0, False, VDD, 2.0)
    with_c_out = RampDriver(50e-12, 80e-12, 2000.0, False, VDD, 2.0, 3e-15)
    moved = LoadModel(3, 10e-6, 8e-15, 4000.0, 30e-15)
    mine = response.predict(with_c_out, load, [(1.0, 120e-12)], VDD)
    theirs = response.predict(alone, moved, [(1.0, 120e-12)], VDD)
    assert mine.t_ab == pytest.approx(theirs.t_ab, rel=1e-12, abs=0)
    assert mine.slew[0] == pytest.approx(theirs.slew[0], rel=1e-12, abs=0)


def test_second_order_load_follows_the_source_at_once():
    # with c_near = 0, B is a divider of the source and the far capacitor
    driver = RampDriver(0.0, 100e-12, 1000.0, True, VDD)
    load = LoadModel(2, 0.0, 0.0, 3000.0, 100e-15)
    v_b, _ = response.at_b(driver, load, np.array([1e-15]))
    assert v_b[0] == pytest.approx(VDD * 1e-15 / 100e-12 * 3000 / 4000, rel=1e-3, abs=0)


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


def test_a_level_never_reached_is_a_nan_figure():
    # a leak holding B at 75% of vdd: the delay exists, the 80% point and so the slew do not
    driver = RampDriver(20e-12, 50e-12, 1000.0, True, VDD)
    figures = response.predict(driver, capacitor(50e-15, 1 / 3000), [(1.0, 1e-12)], VDD)
    assert math.isfinite(figures.t_ab)
    assert math.isnan(figures.slew_b) and math.isnan(figures.slew[0])
    assert math.isfinite(figures.t_ac[0])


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


def test_load_delay_matches_the_sampled_transfer():
    driver = RampDriver(30e-12, 70e-12, 1500.0, False, VDD)
    load = LoadModel(3, 20e-6, 15e-15, 2500.0, 60e-15)
    pairs = [(1.0, 2500.0 * 60e-15), (1.3, 400e-12)]
    figures = response.predict(driver, load, pairs, VDD)
    t = np.linspace(driver.t0, 10e-9, 200001)
    v_b, _ = response.at_b(driver, load, t)
    for index, (a, b) in enumerate(pairs):
        v = response.through_transfer(t, v_b, a, b)
        assert figures.t_ac[index] == pytest.approx(response.crossing(t, v, VDD / 2, False), rel=1e-5, abs=0)
        assert figures.t_bc[index] == pytest.approx(figures.t_ac[index] - figures.t_ab, rel=1e-12, abs=0)


# grid convergence

def exact_figures(driver, load, pairs):
    """Crossing times of B and each load, found on a 50 fs grid with no use of predict()'s own grid.

    B's crossings are then solved on its closed form.
    """
    t = np.linspace(driver.t0, driver.t0 + 30e-9, 600001)
    v_b, _ = response.at_b(driver, load, t)
    rows = [v_b] + [response.through_transfer(t, v_b, a, b) for a, b in pairs]
    found = np.array([[response.crossing(t, v, share * VDD, driver.rising) for share in response.THRESHOLDS]
                      for v in rows])
    for column, share in enumerate(response.THRESHOLDS):
        if math.isfinite(found[0, column]):
            index = int(np.searchsorted(t, found[0, column]))
            found[0, column] = brentq(lambda x: response.at_b(driver, load, np.array([x]))[0][0] - share * VDD,
                                      t[index - 1], t[index], xtol=1e-20, rtol=1e-14)
    return found


CASES = [
    (RampDriver(100e-12, 40e-12, 3000.0, True, VDD), LoadModel(1, 0.0, 80e-15, 0.0, 0.0)),
    (RampDriver(-20e-12, 900e-12, 900.0, False, VDD), LoadModel(1, 40e-6, 300e-15, 0.0, 0.0)),
    (RampDriver(200e-12, 30e-12, 2500.0, True, VDD), LoadModel(2, 10e-6, 0.0, 8000.0, 60e-15)),
    (RampDriver(150e-12, 60e-12, 1200.0, True, VDD), LoadModel(3, 50e-6, 5e-15, 20000.0, 40e-15)),
    (RampDriver(150e-12, 120e-12, 2000.0, False, VDD), LoadModel(3, 0.0, 30e-15, 1000.0, 200e-15)),
    (RampDriver(80e-12, 15e-12, 1000.0, True, VDD), LoadModel(3, 55e-6, 2e-15, 300.0, 10e-15)),
    (RampDriver(60e-12, 50e-12, 3000.0, True, VDD, 0.81 * VDD * 1.18, 3e-15), LoadModel(1, 60e-6, 30e-15, 0.0, 0.0)),
    (RampDriver(60e-12, 50e-12, 1100.0, False, VDD, 0.87 * VDD * 1.066, 3e-15),
     LoadModel(3, 60e-6, 4e-15, 8000.0, 25e-15)),
]


@pytest.mark.parametrize("driver, load", CASES)
def test_predict_is_converged_to_well_under_a_tenth_of_a_percent(driver, load):
    pairs = [(1.0, 5e-12), (1.1, 150e-12), (1.02, 1e-9)]
    figures = response.predict(driver, load, pairs, VDD)
    exact = exact_figures(driver, load, pairs)
    sign = 1 if driver.rising else -1
    got = np.array([figures.t_ab, *figures.t_ac, figures.slew_b, *figures.slew])
    want = np.array([*exact[:, 1], *(sign * (exact[:, 2] - exact[:, 0]))])
    finite = np.isfinite(want)
    assert np.array_equal(finite, np.isfinite(got))
    assert np.max(np.abs(got - want)[finite] / np.abs(want[finite])) < 2e-4


# ngspice on the same linear circuits

def linear_run(tmp_path, cases, name):
    jobs, stop, step = [], 0.0, math.inf
    for index, (driver, load, r_far) in enumerate(cases):
        v0, v1 = driver.source_levels()
        t_in = 1e-9
        jobs.append(spice.Job(f"case{index}", {
            "vdd": VDD, "v0": v0, "v1": v1, "t_in": t_in, "t0": driver.t0, "tr": driver.tr, "rd": driver.rd,
            "c_out": driver.c_out, "c_near": load.c_near, "r_leak": 1 / load.g if load.g else 1e12,
            "r_pi": load.r or 1.0, "c_far": load.c_far, "r_far": r_far}))
        grid = response.time_grid(driver, load, [(1.0, load.r * load.c_far)])
        stop = max(stop, t_in + 2 * (grid[-1] - driver.t0) + driver.t0)
        step = min(step, driver.tr / 400)
    data = spice.run(DECK.read_text(), jobs, includes=[], analysis=f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                     vectors=["v(b)", "v(f)"], batch=name, root=tmp_path, workers=2)
    return [data[job.name] for job in jobs]


def spice_figures(t, v, rising):
    times = [response.crossing(t, v, share * VDD, rising) for share in response.THRESHOLDS]
    return times[1], abs(times[2] - times[0])


LINEAR = [
    (RampDriver(100e-12, 50e-12, 2500.0, True, VDD), LoadModel(1, 0.0, 100e-15, 0.0, 0.0)),
    (RampDriver(100e-12, 80e-12, 2000.0, False, VDD), LoadModel(1, 100e-6, 50e-15, 0.0, 0.0)),
    (RampDriver(50e-12, 60e-12, 1500.0, True, VDD), LoadModel(3, 30e-6, 20e-15, 3000.0, 120e-15)),
    (RampDriver(50e-12, 60e-12, 1500.0, False, VDD), LoadModel(2, 0.0, 0.0, 2000.0, 80e-15)),
    (RampDriver(50e-12, 60e-12, 3000.0, True, VDD, 0.8736 * VDD * 1.15, 3e-15),
     LoadModel(3, 50e-6, 10e-15, 4000.0, 40e-15)),
    (RampDriver(50e-12, 60e-12, 1100.0, False, VDD, 0.8736 * VDD * 1.055, 3e-15),
     LoadModel(3, 50e-6, 10e-15, 4000.0, 40e-15)),
    (RampDriver(50e-12, 60e-12, 3000.0, True, VDD, 0.8736 * VDD * 1.105, 3e-15),
     LoadModel(3, 0.0, 3e-15, 8000.0, 25e-15)),
    (RampDriver(50e-12, 200e-12, 1100.0, False, VDD, VDD, 3e-15),
     LoadModel(3, 40e-6, 50e-15, 1500.0, 250e-15)),
]


def test_engine_agrees_with_ngspice_on_the_linear_circuits(tmp_path):
    results = linear_run(tmp_path, [(driver, load, 1e12) for driver, load in LINEAR], "response_linear")
    for (driver, load), data in zip(LINEAR, results):
        t = data[:, 0] - 1e-9
        t_ab, slew = spice_figures(t, data[:, 1], driver.rising)
        figures = response.predict(driver, load, [(1.0, load.r * load.c_far)], VDD)
        assert figures.t_ab == pytest.approx(t_ab, rel=1e-3, abs=0)
        assert figures.slew_b == pytest.approx(slew, rel=1e-3, abs=0)
        if load.c_far:
            t_ac, far_slew = spice_figures(t, data[:, 2], driver.rising)
            assert figures.t_ac[0] == pytest.approx(t_ac, rel=1e-3, abs=0)
            assert figures.slew[0] == pytest.approx(far_slew, rel=1e-3, abs=0)


def test_transfer_of_sampled_ngspice_waveform_agrees_with_its_far_node(tmp_path):
    # a leak at the far node: V_f / V_b = 1 / (1 + r / r_far + s r c_far)
    driver = RampDriver(40e-12, 50e-12, 1000.0, True, VDD)
    load = LoadModel(3, 0.0, 30e-15, 4000.0, 100e-15)
    r_far = 40000.0
    data = linear_run(tmp_path, [(driver, load, r_far)], "response_transfer")[0]
    t = data[:, 0]
    v = response.through_transfer(t, data[:, 1], 1 + load.r / r_far, load.r * load.c_far)
    t_far, slew_far = spice_figures(t, data[:, 2], True)
    t_ours, slew_ours = spice_figures(t, v, True)
    assert t_ours - 1e-9 == pytest.approx(t_far - 1e-9, rel=1e-3, abs=0)
    assert slew_ours == pytest.approx(slew_far, rel=1e-3, abs=0)


def test_load_pole_on_the_driver_pole_is_still_exact():
    # rd * C = B / A, a double pole of the cascade
    driver = RampDriver(50e-12, 40e-12, 1000.0, True, VDD)
    load = capacitor(100e-15)
    figures = response.predict(driver, load, [(1.0, 100e-12)], VDD)
    t = np.linspace(driver.t0, 5e-9, 400001)
    v_b, _ = response.at_b(driver, load, t)
    v = response.through_transfer(t, v_b, 1.0, 100e-12)
    assert figures.t_ac[0] == pytest.approx(response.crossing(t, v, VDD / 2, True), rel=1e-5, abs=0)


def test_playback_starts_a_falling_edge_at_the_level_ngspice_finds(tmp_path):
    driver = RampDriver(200e-12, 60e-12, 1100.0, False, VDD, 0.8736 * VDD * 1.055, 3e-15)
    load = LoadModel(3, 50e-6, 10e-15, 4000.0, 40e-15)
    data = linear_run(tmp_path, [(driver, load, 1e12)], "response_level")[0]
    assert data[0, 1] == pytest.approx(0.8736 * VDD, rel=1e-6, abs=0)
    assert response.at_b(driver, load, np.array([0.0]))[0][0] == pytest.approx(0.8736 * VDD, rel=1e-12, abs=0)


def test_a_negative_element_or_ramp_time_is_refused():
    with pytest.raises(ValueError, match="negative element"):
        response.predict(RampDriver(0.0, 1e-11, 1000.0, True, VDD), LoadModel(3, 0.0, 1e-15, -5.0, 1e-15), [], VDD)
    with pytest.raises(ValueError, match="ramp time"):
        response.at_b(RampDriver(0.0, 0.0, 1000.0, True, VDD), capacitor(1e-15), [0.0])
    with pytest.raises(ValueError, match="driver resistance"):
        response.predict(RampDriver(0.0, 1e-11, 0.0, True, VDD), capacitor(1e-15), [], VDD)
    with pytest.raises(ValueError, match="output capacitance"):
        response.at_b(RampDriver(0.0, 1e-11, 1000.0, True, VDD, c_out=-1e-16), capacitor(1e-15), [0.0])
    with pytest.raises(ValueError, match="source level"):
        response.predict(RampDriver(0.0, 1e-11, 1000.0, False, VDD, 0.0), capacitor(1e-15), [], VDD)

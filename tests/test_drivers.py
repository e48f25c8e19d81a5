import math
from pathlib import Path

import numpy as np
import pytest
import tomli_w

from wurc import drivers, kit, response
from wurc.accuracy import AccuracyError
from wurc.drivers import Arc, DriverError, DriverModels, GridError

CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "drivers"
VDD = 1.8

SLEWS = np.array([10e-12, 35e-12, 122e-12, 430e-12])
LOADS = np.array([1e-15, 4.5e-15, 20e-15, 90e-15, 400e-15])
LEAKS = np.array([0.0, 30e-6, 60e-6])


def made_up_arc(function=None, c_out=0.0):
    """A table whose corners all differ: random values, or a given function of (slew, c, g).

    The level falls with the leak as the transistor's does, and differs at every corner when random.
    """
    shape = (len(SLEWS), len(LOADS), len(LEAKS))
    rng = np.random.default_rng(7)
    s, c, g = np.meshgrid(SLEWS, LOADS, LEAKS, indexing="ij")
    values = {}
    for key, scale in (("t0", 1e-10), ("tr", 1e-10), ("rd", 1e3)):
        if function is None:
            values[key] = scale * (1 + rng.permutation(np.prod(shape)).reshape(shape))
        else:
            values[key] = scale * function(s, c, g)
    values["level"] = 1 - 2e3 * g
    if function is None:
        values["level"] -= 1e-3 * rng.permutation(np.prod(shape)).reshape(shape) / np.prod(shape)
    return Arc((SLEWS, LOADS, LEAKS), values, c_out)


def models_of(arc):
    return DriverModels(CORNER, VDD, {(CELL, "rise"): arc, (CELL, "fall"): arc}, {})


def log_between(low, high, value, low_value, high_value):
    share = math.log(value / low) / math.log(high / low)
    return low_value + share * (high_value - low_value)


# interpolation

@pytest.mark.parametrize("key", drivers.PARAMETERS)
@pytest.mark.parametrize("interval", [0, -1])
def test_interpolation_off_the_grid_in_each_axis_alone(interval, key):
    arc = made_up_arc()
    table = arc.values[key]
    i = interval if interval == 0 else len(SLEWS) - 2
    j = interval if interval == 0 else len(LOADS) - 2
    k = interval if interval == 0 else len(LEAKS) - 2

    slew = math.sqrt(SLEWS[i] * SLEWS[i + 1]) * 1.1
    got = drivers.interpolate(arc, (slew, LOADS[j], LEAKS[k]))[key]
    expected = log_between(SLEWS[i], SLEWS[i + 1], slew, table[i, j, k], table[i + 1, j, k])
    assert got == pytest.approx(expected, rel=1e-12, abs=0)

    c = math.sqrt(LOADS[j] * LOADS[j + 1]) * 0.8
    got = drivers.interpolate(arc, (SLEWS[i], c, LEAKS[k]))[key]
    expected = log_between(LOADS[j], LOADS[j + 1], c, table[i, j, k], table[i, j + 1, k])
    assert got == pytest.approx(expected, rel=1e-12, abs=0)

    g = LEAKS[k] + 0.3 * (LEAKS[k + 1] - LEAKS[k])
    got = drivers.interpolate(arc, (SLEWS[i], LOADS[j], g))[key]
    assert got == pytest.approx(table[i, j, k] + 0.3 * (table[i, j, k + 1] - table[i, j, k]), rel=1e-12, abs=0)


def test_level_table_corners_all_differ():
    levels = made_up_arc().values["level"]
    assert len(np.unique(levels)) == levels.size


@pytest.mark.parametrize("key", drivers.PARAMETERS)
def test_interpolation_off_the_grid_in_every_axis_in_the_last_interval(key):
    arc = made_up_arc()
    i, j, k = len(SLEWS) - 2, len(LOADS) - 2, len(LEAKS) - 2
    point = (300e-12, 250e-15, 50e-6)
    shares = (math.log(point[0] / SLEWS[i]) / math.log(SLEWS[i + 1] / SLEWS[i]),
              math.log(point[1] / LOADS[j]) / math.log(LOADS[j + 1] / LOADS[j]),
              (point[2] - LEAKS[k]) / (LEAKS[k + 1] - LEAKS[k]))
    expected = 0.0
    for a in (0, 1):
        for b in (0, 1):
            for d in (0, 1):
                weight = ((shares[0] if a else 1 - shares[0]) * (shares[1] if b else 1 - shares[1])
                          * (shares[2] if d else 1 - shares[2]))
                expected += weight * arc.values[key][i + a, j + b, k + d]
    assert drivers.interpolate(arc, point)[key] == pytest.approx(expected, rel=1e-12, abs=0)


def test_interpolation_is_exact_on_a_function_linear_in_log_slew_log_c_and_g():
    arc = made_up_arc(lambda s, c, g: 3 + 0.2 * np.log(s / 1e-12) - 0.1 * np.log(c / 1e-15) + 2e4 * g)
    for point in [(17e-12, 2.7e-15, 11e-6), (400e-12, 333e-15, 59e-6), (10e-12, 100e-15, 0.0)]:
        s, c, g = point
        expected = 3 + 0.2 * math.log(s / 1e-12) - 0.1 * math.log(c / 1e-15) + 2e4 * g
        assert drivers.interpolate(arc, point)["rd"] == pytest.approx(1e3 * expected, rel=1e-12, abs=0)


def test_grid_ends_are_inside():
    arc = made_up_arc()
    assert drivers.interpolate(arc, (SLEWS[-1], LOADS[-1], LEAKS[-1]))["tr"] == arc.values["tr"][-1, -1, -1]
    assert drivers.interpolate(arc, (SLEWS[0], LOADS[0], LEAKS[0]))["tr"] == arc.values["tr"][0, 0, 0]


@pytest.mark.parametrize("axis, value", [("slew", SLEWS[-1] * 1.001), ("slew", SLEWS[0] * 0.999),
                                         ("c", LOADS[-1] * 1.001), ("c", LOADS[0] * 0.999),
                                         ("g", LEAKS[-1] * 1.001), ("g", -1e-9)])
def test_lookup_outside_the_grid_raises_naming_the_axis(axis, value):
    point = {"slew": 50e-12, "c": 10e-15, "g": 10e-6, axis: value}
    with pytest.raises(GridError, match=rf"{axis} = .* outside the fit grid"):
        models_of(made_up_arc()).params(CELL, True, point["slew"], point["c"], point["g"])


def test_params_give_a_ramp_driver_of_the_edge():
    driver = models_of(made_up_arc()).params(CELL, False, SLEWS[1], LOADS[2], LEAKS[0])
    assert isinstance(driver, response.RampDriver)
    assert not driver.rising and driver.vdd == VDD
    assert driver.rd == made_up_arc().values["rd"][1, 2, 0]


def test_params_raise_the_source_so_that_b_settles_at_the_level():
    arc = made_up_arc(c_out=3e-15)
    driver = models_of(arc).params(CELL, True, SLEWS[2], LOADS[1], LEAKS[2])
    rd, level = arc.values["rd"][2, 1, 2], arc.values["level"][2, 1, 2]
    assert driver.v_high == pytest.approx(level * VDD * (1 + rd * LEAKS[2]), rel=1e-12, abs=0)
    assert driver.c_out == 3e-15
    assert driver.source_levels() == (0.0, driver.v_high)
    v_b, _ = response.at_b(driver, drivers.lumped.LoadModel(1, LEAKS[2], LOADS[1], 0.0, 0.0), [100e-9])
    assert v_b[0] == pytest.approx(level * VDD, rel=1e-9, abs=0)


# model files

def write_models(path, arc, keys=drivers.PARAMETERS):
    table = {"slew": SLEWS.tolist(), "c": LOADS.tolist(), "g": LEAKS.tolist(), "runs": []}
    for edge in ("rise", "fall"):
        table[edge] = {key: arc.values[key].tolist() for key in keys}
        table[edge]["c_out"] = arc.c_out
    path.write_text(tomli_w.dumps({"corner": CORNER, "vdd": VDD, "cells": {CELL: table}}))


def test_model_file_reads_back(tmp_path):
    arc = made_up_arc(c_out=2.5e-15)
    write_models(tmp_path / "models.toml", arc)
    models = drivers.read_models(tmp_path / "models.toml")
    point = (60e-12, 33e-15, 20e-6)
    driver = models.params(CELL, True, *point)
    expected = drivers.interpolate(arc, point)
    assert driver.t0 == pytest.approx(expected["t0"], rel=1e-12, abs=0)
    assert driver.v_high == pytest.approx(expected["level"] * VDD * (1 + expected["rd"] * point[2]), rel=1e-12, abs=0)
    assert driver.c_out == 2.5e-15


def test_model_file_without_levels_or_with_a_negative_c_out_fails(tmp_path):
    path = tmp_path / "models.toml"
    write_models(path, made_up_arc(), keys=("t0", "tr", "rd"))
    with pytest.raises(DriverError, match="not a driver model file .*level"):
        drivers.read_models(path)
    write_models(path, made_up_arc(c_out=-1e-15))
    with pytest.raises(DriverError, match="not a driver model file .*c_out"):
        drivers.read_models(path)


def test_garbled_or_missing_model_file_fails(tmp_path):
    path = tmp_path / "models.toml"
    write_models(path, made_up_arc())
    path.write_text(path.read_text().replace("[cells", "[[cells", 1))
    with pytest.raises(DriverError, match="not a driver model file"):
        drivers.read_models(path)
    with pytest.raises(DriverError, match="no driver models"):
        drivers.read_models(tmp_path / "absent.toml")


# effective capacitance

def test_effective_capacitance_of_a_plain_capacitor_is_itself():
    models = models_of(made_up_arc(lambda s, c, g: 2 + 0 * s))
    driver, ceff = drivers.lookup_for_tree(models, CELL, True, 50e-12, (20e-6, 80e-15, 0.0, 0.0), VDD)
    assert ceff == pytest.approx(80e-15, rel=1e-3, abs=0)
    assert driver.rd == pytest.approx(2e3, rel=1e-12, abs=0)


def test_effective_capacitance_leaves_out_the_driver_own():
    models = models_of(made_up_arc(lambda s, c, g: 2 + 0 * s, c_out=4e-15))
    for rising in (True, False):
        driver, ceff = drivers.lookup_for_tree(models, CELL, rising, 50e-12, (30e-6, 20e-15, 0.0, 0.0), VDD)
        assert driver.c_out == 4e-15
        assert ceff == pytest.approx(20e-15, rel=1e-3, abs=0)


def test_effective_capacitance_of_a_pi_load_is_settled_and_shielded():
    models = models_of(made_up_arc(lambda s, c, g: 1 + 1e12 * c + 0 * s + 1e4 * g))
    c_near, r, c_far = 20e-15, 3000.0, 100e-15
    y = (10e-6, c_near + c_far, -r * c_far ** 2, r ** 2 * c_far ** 3)
    for rising in (True, False):
        driver, ceff = drivers.lookup_for_tree(models, CELL, rising, 50e-12, y, VDD)
        assert c_near < ceff < c_near + c_far
        load = drivers.lumped.load_model(y, 3)
        assert drivers.charge_capacitance(driver, load, VDD) == pytest.approx(ceff, rel=2e-3, abs=0)


# fitting

def model_edge(driver, load):
    """The fit window, T_AB and slew of a ramp-and-resistor edge, as measure() reads a transistor run."""
    high = driver.v_high / (1 + driver.rd * load.g)
    initial, final = (0.0, high) if driver.rising else (high, 0.0)
    t = np.linspace(0, 5e-9, 200001)
    v, _ = response.at_b(driver, load, t)
    first, last = (response.crossing(t, v, initial + share * (final - initial), driver.rising)
                   for share in drivers.WINDOW)
    times = np.linspace(first, last, drivers.SAMPLES)
    own = response.predict(driver, load, [], VDD)
    return drivers.Edge(initial, final, own.t_ab, own.slew_b, times, response.at_b(driver, load, times)[0])


@pytest.mark.parametrize("rising", [True, False])
def test_fit_finds_a_known_driver_with_the_level_held(rising):
    load = drivers.lumped.LoadModel(1, 45e-6, 20e-15, 0.0, 0.0)
    rd = 3000.0 if rising else 1100.0
    known = response.RampDriver(250e-12, 120e-12, rd, rising, VDD, 0.9 * VDD * (1 + rd * 45e-6), 3e-15)
    driver, rms = drivers.fit_edge(model_edge(known, load), load, rising, VDD, "made-up run", 3e-15)
    assert rms < 1e-4 * VDD
    assert driver.rd == pytest.approx(rd, rel=1e-3, abs=0)
    assert driver.t0 == pytest.approx(known.t0, rel=4e-4, abs=0)
    assert driver.tr == pytest.approx(known.tr, rel=1e-3, abs=0)
    assert driver.v_high == pytest.approx(known.v_high, rel=1e-3, abs=0)
    assert driver.c_out == 3e-15


def made_up_runs(c_out_rise, c_out_fall, loads=(1e-15, 2e-15, 4e-15, 8e-15), resistance=2500.0):
    """No-leak fits without c_out of a driver whose rd is the same at every load once c_out is added."""
    runs = []
    for edge, c_out in (("rise", c_out_rise), ("fall", c_out_fall)):
        for slew in (10e-12, 100e-12):
            for c in loads:
                rd = resistance * (c + c_out) / c
                runs.append(drivers.FitRun("job", "grid", edge, slew, c, 0.0, 0.0, 0.0, 0.0, 1e-10, rd, 1.0,
                                           0.0, 0.0, 0.0, 0.0, 0.0))
    return runs


@pytest.mark.parametrize("rise, fall", [(3e-15, 7e-15), (7e-15, 3e-15)])
def test_output_capacitance_is_the_smaller_edge_value(rise, fall):
    loads = np.array([1e-15, 2e-15, 4e-15, 8e-15])
    c_out, apparent = drivers.output_capacitance(made_up_runs(rise, fall), loads, "made-up runs")
    assert apparent["rise"] == pytest.approx(rise, rel=1e-3, abs=0)
    assert apparent["fall"] == pytest.approx(fall, rel=1e-3, abs=0)
    assert c_out == pytest.approx(3e-15, rel=1e-3, abs=0)


def test_output_capacitance_needs_two_loads():
    loads = np.array([1e-15])
    with pytest.raises(DriverError, match="no two no-leak loads"):
        drivers.output_capacitance(made_up_runs(3e-15, 3e-15, loads=(1e-15,)), loads, "made-up runs")


def test_light_loads_are_the_lighter_half_and_two_at_least():
    assert list(drivers.light_loads([1, 2, 3, 4, 5])) == [1, 2, 3]
    assert list(drivers.light_loads([1, 2, 3, 4])) == [1, 2]
    assert list(drivers.light_loads([1, 2, 3])) == [1, 2]
    assert list(drivers.light_loads([10, 100])) == [10, 100]
    with pytest.raises(DriverError, match="two values or more"):
        drivers.light_loads([10])


# grids

def test_fit_code_never_reads_the_holdout_section(tmp_path):
    text = drivers.GRIDS.read_text()
    garbled = tmp_path / "drivers.toml"
    garbled.write_text(text[:text.index("[holdout.")] + "[holdout.sky130_fd_sc_hd__dfxtp_2]\npoints = [ {{ =\n")
    assert drivers.fit_points(CELL, garbled) == drivers.fit_points(CELL)
    with pytest.raises(DriverError, match="holdout"):
        drivers.holdout_points(CELL, garbled)


def test_unknown_cell_in_the_grids_fails():
    with pytest.raises(DriverError, match=r"no \[fit.nokit_cell\] table"):
        drivers.fit_points("nokit_cell")


def test_fit_grid_reaches_past_the_loads_and_leaks_it_serves():
    slews, loads, leaks, _ = drivers.fit_grid(CELL)
    assert slews[0] <= 10e-12 and slews[-1] >= 1.5e-9
    assert loads[-1] >= max(400e-15, kit.liberty_max_capacitance(CELL, "Q", CORNER))
    assert leaks[0] == 0 and leaks[-1] >= 1 / 18e3


def test_holdout_points_lie_between_fit_points_and_cover_every_interval():
    slews, loads, leaks, pis = drivers.fit_grid(CELL)
    points = drivers.holdout_points(CELL)
    for axis, values in ((slews, [p.slew for p in points]), (loads, [p.c_near for p in points if p.kind == "c"])):
        assert not set(np.round(values, 20)) & set(np.round(axis, 20))
        assert set(np.searchsorted(axis, values)) == set(range(1, len(axis)))
    holdout_leaks = [p.g for p in points if p.g > 0]
    assert set(np.searchsorted(leaks, holdout_leaks)) == set(range(1, len(leaks)))
    assert not set(holdout_leaks) & set(leaks)
    shapes = {(p.c_near, p.r, p.c_far) for p in points if p.kind == "pi"}
    assert shapes and not shapes & set(pis)
    assert any(p.kind == "pi" and p.g > 0 for p in points)


# measurements

def synthetic_run(q_wave):
    t = np.linspace(0, drivers.STOP, 20001)
    ramp = 50e-12 / drivers.SLEW_SHARE
    clk = np.zeros_like(t)
    for edge in (drivers.FIRST + n * drivers.PERIOD for n in range(3)):
        clk += VDD * np.clip((t - edge + ramp / 2) / ramp, 0, 1) - VDD * np.clip(
            (t - edge - drivers.PERIOD / 2 + ramp / 2) / ramp, 0, 1)
    return np.column_stack((t, clk, q_wave(t)))


def test_a_q_that_never_switches_is_an_error_naming_the_run():
    point = drivers.Point("s0", 50e-12, 10e-15, 0.0, 0.0, 0.0, "grid")
    data = synthetic_run(lambda t: np.zeros_like(t))
    with pytest.raises(DriverError, match="runs/batch job s0: Q moves"):
        drivers.measure(data, point, True, VDD, "runs/batch job s0")


def test_a_q_still_moving_before_the_edge_is_an_error():
    point = drivers.Point("s0", 50e-12, 10e-15, 0.0, 0.0, 0.0, "grid")
    rise = drivers.FIRST + drivers.PERIOD
    data = synthetic_run(lambda t: VDD * np.clip((t - rise + 1e-9) / 5e-9, 0, 1))
    with pytest.raises(DriverError, match="not settled before the edge"):
        drivers.measure(data, point, True, VDD, "runs/batch job s0")


def test_a_garbled_result_is_an_error():
    point = drivers.Point("s0", 50e-12, 10e-15, 0.0, 0.0, 0.0, "grid")
    with pytest.raises(DriverError, match="expected time, v\\(clk\\) and v\\(q\\)"):
        drivers.measure(np.zeros((10, 2)), point, True, VDD, "runs/batch job s0")


# a small real fit

def test_two_run_fit_through_ngspice(tmp_path, within_or_listed):
    includes = [ROOT / "build" / "header" / f"{CORNER}.spice", ROOT / "build" / "extracted" / f"{CELL}.spice"]
    path = drivers.fit(CELL, CORNER, includes, tmp_path, grids=CASES / "two_runs.toml", workers=2)
    models = drivers.read_models(path)
    runs = models.runs[CELL]
    assert len(runs) == 4
    for run in runs:
        assert run["t0"] > 0 and run["tr"] > 0 and run["rd"] > 0
    worst = max(runs, key=lambda run: run["residual"])
    within_or_listed("drivers:fit_residual", 100 * worst["residual"] / VDD, 1.0)
    driver = models.params(CELL, True, 50e-12, 30e-15, 0.0)
    assert driver.tr > 0 and driver.rd > 0


def edge_run(drift):
    """A clean Q edge pair, with Q drifting by `drift` volts over the settle window before the rising edge."""
    rise_at, fall_at = drivers.FIRST + drivers.PERIOD, drivers.FIRST + 2 * drivers.PERIOD
    start = rise_at - 50e-12 / drivers.SLEW_SHARE / 2

    def q(t):
        before = drift * np.clip((t - start + drivers.SETTLE) / drivers.SETTLE, 0, 1)
        up = (VDD - drift) * np.clip((t - rise_at - 100e-12) / 200e-12, 0, 1)
        down = VDD * np.clip((t - fall_at - 100e-12) / 200e-12, 0, 1)
        return before + up - down

    return synthetic_run(q)


def test_flatness_limit_before_the_edge():
    point = drivers.Point("s0", 50e-12, 10e-15, 0.0, 0.0, 0.0, "grid")
    edge = drivers.measure(edge_run(0.99 * drivers.FLAT_SHARE * VDD), point, True, VDD, "runs/batch job s0")
    assert edge.t_ab == pytest.approx(200e-12, rel=0.02, abs=0)
    with pytest.raises(DriverError, match="not settled before the edge"):
        drivers.measure(edge_run(1.01 * drivers.FLAT_SHARE * VDD), point, True, VDD, "runs/batch job s0")


def test_error_share_turns_at_the_40_ps_knee():
    assert drivers.error_pct(42.1e-12, 40.1e-12) == pytest.approx(100 * 2e-12 / 40.1e-12)
    assert drivers.error_pct(41.9e-12, 39.9e-12) == pytest.approx(100 * 2e-12 / 40e-12)
    assert drivers.error_pct(math.nan, 100e-12) == drivers.MISS_PCT
    with pytest.raises(AccuracyError, match="reference figure is missing"):
        drivers.error_pct(100e-12, math.nan)


def test_playback_counts_a_level_missed_by_one_side_only():
    assert drivers._same_circuit_pct(math.nan, math.nan, "") == 0.0
    assert drivers._same_circuit_pct(math.nan, 50e-12, "") == drivers.MISS_PCT
    assert drivers._same_circuit_pct(50e-12, math.nan, "") == drivers.MISS_PCT


def test_playback_of_a_made_up_model_agrees_with_ngspice(tmp_path):
    grids = tmp_path / "drivers.toml"
    grids.write_text(
        "[holdout.sky130_fd_sc_hd__dfxtp_2]\n"
        "points = [ { slew_ps = 50, c_ff = 30, g_us = 20 },\n"
        "           { slew_ps = 200, c_near_ff = 10, r_ohm = 2000, c_far_ff = 60, g_us = 0 } ]\n")
    models = models_of(made_up_arc(lambda s, c, g: 2 + 1e12 * c + 0 * s + 1e4 * g, c_out=3e-15))
    found = drivers.playback_errors(models, CELL, CORNER, tmp_path, grids=grids, workers=2)
    assert len(found) == 4
    assert max(abs(point.error_pct) for point in found) < 1.0


def test_an_edge_unfinished_when_the_clock_falls_is_an_error():
    point = drivers.Point("s0", 50e-12, 10e-15, 0.0, 0.0, 0.0, "grid")
    rise_at, fall_at = drivers.FIRST + drivers.PERIOD, drivers.FIRST + 2 * drivers.PERIOD
    slow = drivers.PERIOD / 2 / 0.8

    def q(t):
        return VDD * np.clip((t - rise_at) / slow, 0, 1) - VDD * np.clip((t - fall_at) / 200e-12, 0, 1)

    with pytest.raises(DriverError, match="only after the clock falls"):
        drivers.measure(synthetic_run(q), point, True, VDD, "runs/batch job s0")

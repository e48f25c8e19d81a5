import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest
import tomli_w
from scipy.optimize import least_squares

from wurc import drivers, kit, linear, response, spice
from wurc.accuracy import AccuracyError
from wurc.drivers import Arc, DriverError, DriverModels, GridError, common, thevenin
from wurc.drivers import stage as stage_model

CELL = "sky130_fd_sc_hd__dfxtp_2"
CORNER = "tt_025C_1v80"
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "drivers"
VDD = 1.8

SLEWS = np.array([10e-12, 35e-12, 122e-12, 430e-12])
LOADS = np.array([1e-15, 4.5e-15, 20e-15, 90e-15, 400e-15])
LEAKS = np.array([0.0, 30e-6, 60e-6])

STAGE_V = np.round(np.arange(-stage_model.IV_MARGIN, VDD + stage_model.IV_MARGIN + stage_model.IV_STEP / 2,
                             stage_model.IV_STEP), 9)
GATES = np.round(np.linspace(0.0, VDD, int(round(VDD / stage_model.GATE_STEP)) + 1), 9)
INCLUDES = [ROOT / "build" / "header" / f"{CORNER}.spice", ROOT / "build" / "extracted" / f"{CELL}.spice"]


def drive(overdrive, width=0.05):
    """A square law that turns smoothly off below zero overdrive."""
    return (width * np.logaddexp(0.0, overdrive / width)) ** 2


def made_up_stage(c_out=3e-15):
    """An inverting output pair on the grids of output_stage(): square-law devices that saturate in B, with unequal
    thresholds and strengths."""
    gate, v = np.meshgrid(GATES, STAGE_V, indexing="ij")
    up = 0.62e-3 * drive(VDD - gate - 0.4) * np.tanh((VDD - v) / 0.5)
    down = 0.5e-3 * drive(gate - 0.45) * np.tanh(v / 0.4)
    return response.OutputStage(STAGE_V, GATES, up - down, c_out)


def made_up_arc(function=None, c_out=3e-15, c_miller=0.0, seed=7, model="stage"):
    """A table whose corners all differ: random values, or a given function of (slew, c, g) in units of 100 ps
    (and of 1 kOhm for rd)."""
    shape = (len(SLEWS), len(LOADS), len(LEAKS))
    rng = np.random.default_rng(seed)
    s, c, g = np.meshgrid(SLEWS, LOADS, LEAKS, indexing="ij")
    made = (stage_model.StageModel(made_up_stage(c_out), c_miller) if model == "stage"
            else thevenin.TheveninModel(c_out))
    values = {}
    for key in made.PARAMETERS:
        unit = 1e3 if key == "rd" else 1e-10
        if function is None:
            values[key] = unit * (1 + rng.permutation(np.prod(shape)).reshape(shape))
        else:
            values[key] = unit * function(s, c, g)
    return Arc((SLEWS, LOADS, LEAKS), values, made)


def made_up_thevenin_arc(function=None, c_out=3e-15, seed=7):
    return made_up_arc(function, c_out, seed=seed, model="thevenin")


TABLES = [("stage", key) for key in stage_model.StageModel.PARAMETERS] + [
    ("thevenin", key) for key in thevenin.TheveninModel.PARAMETERS]


def models_of(rise, fall=None, model="stage"):
    return DriverModels(CORNER, VDD, {(CELL, "Q", "rise", model): rise, (CELL, "Q", "fall", model): fall or rise}, {})


def log_between(low, high, value, low_value, high_value):
    share = math.log(value / low) / math.log(high / low)
    return low_value + share * (high_value - low_value)


# interpolation

@pytest.mark.parametrize("model, key", TABLES)
@pytest.mark.parametrize("interval", [0, -1])
def test_interpolation_off_the_grid_in_each_axis_alone(interval, model, key):
    arc = made_up_arc(model=model)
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


@pytest.mark.parametrize("model, key", TABLES)
def test_table_corners_all_differ(model, key):
    table = made_up_arc(model=model).values[key]
    assert len(np.unique(table)) == table.size


@pytest.mark.parametrize("model, key", TABLES)
def test_interpolation_off_the_grid_in_every_axis_in_the_last_interval(model, key):
    arc = made_up_arc(model=model)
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
        assert drivers.interpolate(arc, point)["tr"] == pytest.approx(1e-10 * expected, rel=1e-12, abs=0)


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


def test_params_give_the_current_driver_of_each_edge():
    rise = made_up_arc(c_miller=2e-15)
    fall = made_up_arc(seed=8, c_miller=1e-15)
    assert rise.values["t0"][1, 2, 0] != fall.values["t0"][1, 2, 0]
    models = models_of(rise, fall)
    for arc, rising in ((rise, True), (fall, False)):
        driver = models.params(CELL, rising, SLEWS[1], LOADS[2], LEAKS[0])
        assert isinstance(driver, response.CurrentDriver)
        assert driver.rising == rising and driver.vdd == VDD
        assert (driver.t0, driver.tr) == (arc.values["t0"][1, 2, 0], arc.values["tr"][1, 2, 0])
        assert driver.stage is arc.model.stage
        assert driver.c_miller == arc.model.c_miller


def test_params_give_the_ramp_and_resistor_of_each_edge():
    rise = made_up_thevenin_arc(c_out=2e-15)
    fall = made_up_thevenin_arc(c_out=2e-15, seed=8)
    models = models_of(rise, fall, model="thevenin")
    for arc, rising in ((rise, True), (fall, False)):
        driver = models.params(CELL, rising, SLEWS[1], LOADS[2], LEAKS[1], model="thevenin")
        assert isinstance(driver, linear.RampDriver)
        assert (driver.rising, driver.vdd, driver.c_out) == (rising, VDD, 2e-15)
        assert (driver.t0, driver.tr, driver.rd) == tuple(arc.values[key][1, 2, 1] for key in ("t0", "tr", "rd"))
    with pytest.raises(GridError, match="no stage driver model"):
        models.params(CELL, True, SLEWS[1], LOADS[2], LEAKS[1])


# model files

def model_document(rise, fall, thevenin_rise=None, thevenin_fall=None):
    stage = rise.model.stage
    table = {"slew": SLEWS.tolist(), "c": LOADS.tolist(), "g": LEAKS.tolist(), "c_out": stage.c_out,
             "stage": {"v": stage.v.tolist(), "gate": stage.gate.tolist(), "i": stage.i.tolist(), "runs": []},
             "thevenin": {"runs": []}}
    for edge, arc in (("rise", rise), ("fall", fall)):
        table["stage"][edge] = {key: arc.values[key].tolist() for key in stage_model.StageModel.PARAMETERS}
        table["stage"][edge]["c_miller"] = arc.model.c_miller
    for edge, arc in (("rise", thevenin_rise or made_up_thevenin_arc()),
                      ("fall", thevenin_fall or made_up_thevenin_arc(seed=9))):
        table["thevenin"][edge] = {key: arc.values[key].tolist() for key in thevenin.TheveninModel.PARAMETERS}
    return {"corner": CORNER, "vdd": VDD, "cells": {CELL: {"Q": table}}}


def test_model_file_reads_back(tmp_path):
    rise = made_up_arc(c_out=2.5e-15, c_miller=2e-15)
    fall = made_up_arc(c_out=2.5e-15, seed=8, c_miller=1e-15)
    (tmp_path / "models.toml").write_text(tomli_w.dumps(model_document(rise, fall)))
    models = drivers.read_models(tmp_path / "models.toml")
    assert (models.corner, models.vdd) == (CORNER, VDD)
    point = (60e-12, 33e-15, 20e-6)
    for arc, rising in ((rise, True), (fall, False)):
        driver = models.params(CELL, rising, *point)
        expected = drivers.interpolate(arc, point)
        assert driver.t0 == pytest.approx(expected["t0"], rel=1e-12, abs=0)
        assert driver.tr == pytest.approx(expected["tr"], rel=1e-12, abs=0)
        assert driver.c_miller == arc.model.c_miller
        assert np.array_equal(driver.stage.v, STAGE_V)
        assert np.array_equal(driver.stage.gate, GATES)
        assert np.array_equal(driver.stage.i, arc.model.stage.i)
        assert driver.c_out == 2.5e-15
    assert models.arc(CELL, True).model.stage is models.arc(CELL, False).model.stage


def test_model_file_takes_a_zero_miller_capacitance(tmp_path):
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(model_document(made_up_arc(c_miller=1e-15), made_up_arc(c_miller=0.0))))
    models = drivers.read_models(path)
    assert (models.arc(CELL, True).model.c_miller, models.arc(CELL, False).model.c_miller) == (1e-15, 0.0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_model_file_with_a_negative_miller_capacitance_fails(tmp_path, edge):
    document = model_document(made_up_arc(c_miller=2e-15), made_up_arc(c_miller=1e-15))
    document["cells"][CELL]["Q"]["stage"][edge]["c_miller"] = -1e-18
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(document))
    with pytest.raises(DriverError, match=rf"models.toml: \[cells.{CELL}.Q.stage\]: stage {edge}: c_miller = -1e-18"):
        drivers.read_models(path)


@pytest.mark.parametrize("garble, message", [("missing", "missing 'stage'"), ("c_out", "output capacitance 0.0"),
                                             *[(garble, "one row of 221 a gate voltage")
                                               for garble in ("gate row", "v column", "gate axis", "one row")]])
def test_model_file_without_a_good_stage_fails(tmp_path, garble, message):
    document = model_document(made_up_arc(), made_up_arc())
    stage = document["cells"][CELL]["Q"]["stage"]
    if garble == "missing":
        del document["cells"][CELL]["Q"]["stage"]
    elif garble == "c_out":
        document["cells"][CELL]["Q"]["c_out"] = 0.0
    elif garble == "gate row":
        stage["i"] = stage["i"][:-1]
    elif garble == "v column":
        stage["i"] = [row[:-1] for row in stage["i"]]
    elif garble == "gate axis":
        stage["gate"] = stage["gate"][:-1]
    else:
        stage["i"] = stage["i"][0]
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(document))
    with pytest.raises(DriverError, match=rf"models.toml: \[cells.{CELL}.Q.stage\]: .*{message}"):
        drivers.read_models(path)


def test_model_file_reads_back_the_thevenin_tables(tmp_path):
    rise, fall = made_up_thevenin_arc(c_out=3e-15), made_up_thevenin_arc(c_out=3e-15, seed=8)
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(model_document(made_up_arc(), made_up_arc(seed=8), rise, fall)))
    models = drivers.read_models(path)
    point = (60e-12, 33e-15, 20e-6)
    for arc, rising in ((rise, True), (fall, False)):
        driver = models.params(CELL, rising, *point, model="thevenin")
        expected = drivers.interpolate(arc, point)
        assert (driver.t0, driver.tr, driver.rd) == pytest.approx((expected["t0"], expected["tr"], expected["rd"]),
                                                                  rel=1e-12, abs=0)
        assert driver.c_out == 3e-15


@pytest.mark.parametrize("garble, message", [
    ("missing", "missing 'thevenin'"), ("edge", "missing 'fall'"), ("rd", "missing 'rd'"),
    ("shape", r"rise rd is not a table of \(4, 5, 3\)"), ("zero", "rise rd holds a value that is not a positive"),
    ("text", "could not convert"), ("nan", "rise t0 holds a value that is not a number")])
def test_model_file_with_a_missing_or_garbled_thevenin_table_fails_naming_the_file(tmp_path, garble, message):
    document = model_document(made_up_arc(), made_up_arc(seed=8))
    table = document["cells"][CELL]["Q"]["thevenin"]
    if garble == "missing":
        del document["cells"][CELL]["Q"]["thevenin"]
    elif garble == "edge":
        del table["fall"]
    elif garble == "rd":
        del table["rise"]["rd"]
    elif garble == "shape":
        table["rise"]["rd"] = table["rise"]["rd"][:-1]
    elif garble == "zero":
        table["rise"]["rd"][1][2][0] = 0.0
    elif garble == "text":
        table["rise"]["tr"][0][0][0] = "fast"
    else:
        table["rise"]["t0"][0][0][0] = math.nan
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(document))
    with pytest.raises(DriverError, match=rf"^{re.escape(str(path))}: \[cells.{CELL}.Q.thevenin\]: .*{message}"):
        drivers.read_models(path)


def test_garbled_or_missing_model_file_fails(tmp_path):
    path = tmp_path / "models.toml"
    path.write_text(tomli_w.dumps(model_document(made_up_arc(), made_up_arc())))
    path.write_text(path.read_text().replace("[cells", "[[cells", 1))
    with pytest.raises(DriverError, match="not a driver model file"):
        drivers.read_models(path)
    with pytest.raises(DriverError, match="no driver models"):
        drivers.read_models(tmp_path / "absent.toml")


# output stage sweeps

SWEEP_RUN = "runs/drivers_iv job high"


def line_current(v):
    return 0.9e-3 - 0.3e-3 * v


def sweep_rows(current, c_out, low=-stage_model.IV_MARGIN, top=VDD + stage_model.IV_MARGIN, steps=2000):
    """time, v(q) and i(vq) as decks/driver_iv.sp gives them for a made-up cell.

    Q is held at vdd, taken to low in 1 ns, swept to top and back, and the cell's own c_out takes c_out dv/dt
    of its current. The turning point is one row, with the rising pass's slope.
    """
    begin = stage_model.IV_SETTLE + 1e-9
    held = np.linspace(0, begin, 401)[:-1]
    v_held = np.interp(held, [0, stage_model.IV_SETTLE, begin], [VDD, VDD, low])
    slope_held = np.where(held > stage_model.IV_SETTLE, (low - VDD) / 1e-9, 0.0)

    share = np.arange(2 * steps + 1) / steps
    rate = (top - low) / stage_model.IV_SWEEP
    swept = begin + stage_model.IV_SWEEP * share
    v_swept = np.where(share <= 1, low + (top - low) * share, top - (top - low) * (share - 1))
    slope_swept = np.where(share <= 1, rate, -rate)

    v = np.concatenate((v_held, v_swept))
    slope = np.concatenate((slope_held, slope_swept))
    return np.column_stack((np.concatenate((held, swept)), v, current(v) - c_out * slope))


@pytest.mark.parametrize("c_out", [2.5e-15, 1e-18])
def test_sweep_gives_the_currents_and_the_output_capacitance(c_out):
    currents, found = stage_model.sweep_currents(sweep_rows(line_current, c_out), STAGE_V, VDD, SWEEP_RUN)
    assert found == pytest.approx(c_out, rel=1e-6, abs=0)

    # the top grid point reads the one turning row in both passes, so it keeps c_out's current
    assert currents[:-1] == pytest.approx(line_current(STAGE_V[:-1]), rel=1e-9, abs=0)


@pytest.mark.parametrize("end", ["low", "top"])
def test_sweep_must_reach_each_end_of_the_grid_within_half_a_step(end):
    def rows(short):
        if end == "low":
            return sweep_rows(line_current, 2.5e-15, low=STAGE_V[0] + short * stage_model.IV_STEP)
        return sweep_rows(line_current, 2.5e-15, top=STAGE_V[-1] - short * stage_model.IV_STEP)

    stage_model.sweep_currents(rows(0.4), STAGE_V, VDD, SWEEP_RUN)
    with pytest.raises(DriverError, match=rf"{re.escape(SWEEP_RUN)}: Q does not sweep from -0.2 V to 2 V"):
        stage_model.sweep_currents(rows(0.6), STAGE_V, VDD, SWEEP_RUN)


@pytest.mark.parametrize("rows", [np.zeros((10, 2)), np.zeros(30), np.zeros((1, 3))])
def test_garbled_sweep_fails_naming_the_run(rows):
    with pytest.raises(DriverError, match=rf"{re.escape(SWEEP_RUN)}: expected time, v\(q\) and i\(vq\)"):
        stage_model.sweep_currents(rows, STAGE_V, VDD, SWEEP_RUN)


@pytest.mark.parametrize("current, c_out", [(lambda v: np.full_like(v, 0.5e-3), 0.0), (line_current, -2.5e-15)])
def test_sweep_whose_capacitance_is_not_above_zero_fails_naming_the_run(current, c_out):
    with pytest.raises(DriverError, match=rf"{re.escape(SWEEP_RUN)}: the passes give an output capacitance of "
                                          r"\S+ F, not above zero"):
        stage_model.sweep_currents(sweep_rows(current, c_out), STAGE_V, VDD, SWEEP_RUN)


# output stage devices

def test_stage_devices_are_the_output_pair_renamed_for_the_stage_deck():
    lines, gate = stage_model.stage_devices(CASES / "stage_two_outputs.spice", "made_up_drv")
    assert gate == "mid"
    assert lines == ["X2 q gate vpwr vpwr sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 w=1 l=0.15",
                     "X3 0 gate q 0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 w=0.65 l=0.15",
                     "C1 q gate 0.12f"]


def test_stage_devices_of_the_extracted_flop_are_the_four_on_q():
    lines, gate = stage_model.stage_devices(INCLUDES[1], CELL)
    assert gate == "a_1059_315#"
    assert [line.split()[:5] for line in lines[:4]] == [["X0", "q", "gate", "0", "0"],
                                                        ["X1", "vpwr", "gate", "q", "vpwr"],
                                                        ["X5", "q", "gate", "vpwr", "vpwr"],
                                                        ["X8", "0", "gate", "q", "0"]]
    assert [line.split()[5] for line in lines[:4]] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                                                       "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8"]

    # the extracted coupling between Q and the stage's gate comes with the devices
    assert lines[4:] == ["C17 q gate 0.12175f"]


@pytest.mark.parametrize("name, message", [
    ("stage_internal_node", "made_up_drv X4 does not sit between Q and a supply"),
    ("stage_internal_bulk", "made_up_drv X3 does not sit between Q and a supply"),
    ("stage_two_gates", r"the transistors on made_up_drv Q have gates \['down', 'up'\], not one"),
    ("stage_no_device", "made_up_drv has no transistor on Q"),
    ("stage_no_subckt", r"no \.subckt made_up_drv$"),
])
def test_stage_devices_of_a_cell_without_one_output_pair_fail_naming_the_file(name, message):
    path = CASES / f"{name}.spice"
    with pytest.raises(DriverError, match=rf"^{re.escape(str(path))}: {message}"):
        stage_model.stage_devices(path, "made_up_drv")


# output stage against the whole cell

def rail_row(scale=1e-3):
    """A holding current whose largest size, at the low end of the grid, is abs(scale)."""
    return scale * np.tanh((VDD - STAGE_V) / 0.5) / np.tanh((VDD - STAGE_V[0]) / 0.5)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("scale", [1e-3, -1e-3])
def test_stage_agrees_up_to_the_limit_of_the_largest_current(sign, scale):
    cell = rail_row(scale)
    assert np.max(np.abs(cell)) == pytest.approx(1e-3, rel=1e-12, abs=0)
    for share in (0.99, 1.01):
        row = cell.copy()
        row[150] += sign * share * stage_model.STAGE_AGREEMENT * 1e-3
        if share < 1:
            found = stage_model.stage_agrees(cell, row, SWEEP_RUN)
            assert found == pytest.approx(share * stage_model.STAGE_AGREEMENT, rel=1e-9, abs=0)
        else:
            with pytest.raises(DriverError, match=rf"^{re.escape(SWEEP_RUN)}: the output stage's table differs "
                                                  r"from the whole cell by 2.02e-05 A \(largest current 0.001 A"):
                stage_model.stage_agrees(cell, row, SWEEP_RUN)


@pytest.mark.parametrize("order", [(10, 200), (200, 10)])
def test_stage_agrees_takes_the_largest_gap_in_either_order(order):
    cell = rail_row()
    row = cell.copy()
    row[order[0]] -= 0.5 * stage_model.STAGE_AGREEMENT * 1e-3
    row[order[1]] += 1.5 * stage_model.STAGE_AGREEMENT * 1e-3
    with pytest.raises(DriverError, match=r"differs from the whole cell by 3e-05 A"):
        stage_model.stage_agrees(cell, row, SWEEP_RUN)


def test_stage_agrees_refuses_a_cell_that_drives_no_current():
    with pytest.raises(DriverError, match=rf"^{re.escape(SWEEP_RUN)}: .*largest current 0 A"):
        stage_model.stage_agrees(np.zeros(STAGE_V.size), np.zeros(STAGE_V.size), SWEEP_RUN)


@pytest.mark.parametrize("garbled", ["cell", "stage"])
def test_stage_agrees_refuses_a_current_that_is_not_a_number(garbled):
    cell = rail_row()
    row = cell.copy()
    (cell if garbled == "cell" else row)[150] = math.nan
    with pytest.raises(DriverError, match=rf"^{re.escape(SWEEP_RUN)}: "):
        stage_model.stage_agrees(cell, row, SWEEP_RUN)


# Miller capacitance

MILLER_RUN = "runs/drivers_miller_rise"
GATES = np.linspace(0.0, VDD, 37)


def ac_rows(capacitance, frequency=None):
    """One ac run a gate voltage, as decks/driver_miller.sp gives them: frequency, real and imaginary i(vq)."""
    frequency = stage_model.MILLER_FREQUENCY if frequency is None else frequency
    omega = 2 * math.pi * frequency
    return [np.array([[frequency, -3e-4, omega * c], [10 * frequency, -3e-4, 10 * omega * c]]) for c in capacitance]


@pytest.mark.parametrize("low, high", [(1.0e-15, 2.0e-15), (2.0e-15, 1.0e-15)])
def test_gate_capacitance_is_the_mean_over_the_swing(low, high):
    # linear in the gate, so the trapezoid rule is exact and the mean is the middle value
    found = stage_model.gate_capacitance(ac_rows(np.linspace(low, high, GATES.size)), GATES, MILLER_RUN)
    assert found == pytest.approx(1.5e-15, rel=1e-9, abs=0)

    # a bump at one gate voltage counts by its share of the swing
    bumped = np.full(GATES.size, 1e-15)
    bumped[10] = 3e-15
    found = stage_model.gate_capacitance(ac_rows(bumped), GATES, MILLER_RUN)
    assert found == pytest.approx(1e-15 + 2e-15 * (GATES[1] - GATES[0]) / VDD, rel=1e-9, abs=0)


@pytest.mark.parametrize("values", [np.zeros(37), np.full(37, -0.5e-15)])
def test_gate_capacitance_not_above_zero_fails_naming_the_run(values):
    with pytest.raises(DriverError, match=rf"^{re.escape(MILLER_RUN)}: the gate-to-Q capacitance over the swing "
                                          r"is \S+ F, not above zero"):
        stage_model.gate_capacitance(ac_rows(values), GATES, MILLER_RUN)


def test_garbled_or_missing_ac_runs_fail_naming_the_run():
    rows = ac_rows(np.full(GATES.size, 1e-15))
    with pytest.raises(DriverError, match=rf"^{re.escape(MILLER_RUN)}: 36 ac runs for 37 gate voltages"):
        stage_model.gate_capacitance(rows[:-1], GATES, MILLER_RUN)
    for bad in (np.zeros((2, 2)), np.zeros(3), np.zeros((0, 3))):
        with pytest.raises(DriverError, match=rf"^{re.escape(MILLER_RUN)}: the ac run at a gate of 0 V"):
            stage_model.gate_capacitance([bad] + rows[1:], GATES, MILLER_RUN)
    with pytest.raises(DriverError, match=rf"^{re.escape(MILLER_RUN)}: the ac run at a gate of 0 V"):
        stage_model.gate_capacitance(ac_rows(np.full(GATES.size, 1e-15), frequency=1e5), GATES, MILLER_RUN)


# the extracted flop's own output stage

@pytest.fixture(scope="module")
def real_root(tmp_path_factory):
    return tmp_path_factory.mktemp("real_cell")


@pytest.fixture(scope="module")
def real_stage(real_root):
    stage = stage_model.output_stage(drivers.describe(CELL), "Q", CORNER, INCLUDES, real_root, workers=2)
    return stage, stage_model.miller_capacitances(CELL, CORNER, INCLUDES, stage, real_root, workers=2)


def test_real_output_stage_inverts_and_holds_each_rail(real_stage):
    stage, _ = real_stage
    assert stage.gate.size == int(round(VDD / stage_model.GATE_STEP)) + 1
    assert stage.gate[0] == 0.0 and stage.gate[-1] == pytest.approx(VDD, rel=1e-9, abs=0)
    assert np.diff(stage.gate) == pytest.approx(np.full(stage.gate.size - 1, stage_model.GATE_STEP), rel=1e-6, abs=0)
    assert np.array_equal(stage.v, STAGE_V)

    # gate low pulls B up, gate high pulls it down, and with no leak each rail is held
    assert stage.current(0.0, 0.5 * VDD) > 0 > stage.current(VDD, 0.5 * VDD)
    assert stage.current(0.0, 0.0) > 0 > stage.current(VDD, VDD)
    assert abs(stage.level(True, 0.0) - VDD) < 1e-3 and abs(stage.level(False, 0.0)) < 1e-3
    assert 0.5e-15 < stage.c_out < 20e-15


def test_real_miller_capacitance_of_each_edge(real_stage):
    _, millers = real_stage
    assert set(millers) == {True, False}
    for rising in (True, False):
        assert 0.1e-15 < millers[rising] < 5e-15


def test_real_miller_capacitance_agrees_with_the_charge_of_a_gate_ramp(real_stage, real_root):
    # a second simulation: the gate ramped across the supply with Q held at each edge's starting rail, and the
    # charge into Q beyond the stage table's DC current, over the swing
    stage, millers = real_stage
    lines, _ = stage_model.stage_devices(INCLUDES[1], CELL)
    template = (CASES / "stage_miller_tran.sp").read_text().replace("@DEVICES@", "\n".join(lines))
    settle, ramp = 1e-9, 2e-9
    jobs = [spice.Job(name, {"vdd": VDD, "settle": settle, "ramp": ramp, "q_hold": q_hold})
            for name, q_hold in (("rise", 0.0), ("fall", VDD))]
    data = spice.run(template, jobs, includes=INCLUDES[:1], analysis=f"tran 2p {3 * settle + 2 * ramp:.6e} 0 2p",
                     vectors=["v(gate)", "i(vq)"], batch="stage_miller_tran", root=real_root, workers=2)
    for job in jobs:
        rising = job.name == "rise"
        t, gate, current = data[job.name].T
        begin = settle + (settle + ramp if rising else 0.0)
        keep = (t >= begin) & (t <= begin + ramp + settle / 2)
        beyond = current[keep] - stage.current(gate[keep], job.params["q_hold"])
        charge = np.sum(0.5 * (beyond[1:] + beyond[:-1]) * np.diff(t[keep]))
        assert charge / (gate[keep][-1] - gate[keep][0]) == pytest.approx(millers[rising], rel=0.1, abs=0)


# effective capacitance

def test_effective_capacitance_of_a_plain_capacitor_is_itself_without_c_out():
    arc = made_up_arc(lambda s, c, g: 2 + 1e13 * c + 0 * s, c_out=4e-15, c_miller=2e-15)
    for rising in (True, False):
        driver, ceff = drivers.lookup_for_tree(models_of(arc), CELL, rising, 50e-12, (20e-6, 80e-15, 0.0, 0.0), VDD)
        assert ceff == pytest.approx(80e-15, rel=1e-9, abs=0)
        assert driver.c_out == 4e-15
        assert driver.tr == pytest.approx(drivers.interpolate(arc, (50e-12, 80e-15, 20e-6))["tr"], rel=1e-9, abs=0)


def test_effective_capacitance_of_a_pi_load_is_shielded_and_settled():
    models = models_of(made_up_arc(lambda s, c, g: 1 + 1e13 * c + 0 * s + 1e4 * g, c_miller=2e-15))
    c_near, r, c_far = 20e-15, 3000.0, 100e-15
    y = (10e-6, c_near + c_far, -r * c_far ** 2, r ** 2 * c_far ** 3)
    for rising in (True, False):
        driver, ceff = drivers.lookup_for_tree(models, CELL, rising, 50e-12, y, VDD)
        assert c_near < ceff < c_near + c_far
        load = common.lumped.load_model(y, 3)
        assert drivers.charge_capacitance(driver, load, VDD) == pytest.approx(ceff, rel=2e-3, abs=0)


# fitting

def model_edge(driver, load):
    """The fit window, T_AB and slew of the model's own edge, as measure() reads a transistor run."""
    initial, final = driver.levels(load.g)
    run = response.simulate(driver, load, response.settle_time(driver, load, [], VDD))
    first, last = (response.crossing(run.t, run.v_b, initial + share * (final - initial), driver.rising)
                   for share in common.WINDOW)
    times = np.linspace(first, last, common.SAMPLES)
    own = response.predict(driver, load, [], VDD)
    return common.Edge(initial, final, own.t_ab, own.slew_b, times, response.at_b(driver, load, times))


@pytest.mark.parametrize("rising", [True, False])
def test_fit_finds_a_known_driver(rising):
    model = stage_model.StageModel(made_up_stage(), 1.5e-15)
    load = common.lumped.LoadModel(1, 45e-6, 20e-15, 0.0, 0.0)
    known = model.driver(150e-12, 120e-12, rising, VDD)
    driver, rms, cost = stage_model.fit_edge(model_edge(known, load), load, rising, VDD, "made-up run", model)
    assert rms < 1e-5 * VDD
    assert cost < 1e-8
    assert driver.t0 == pytest.approx(known.t0, rel=1e-4, abs=0)
    assert driver.tr == pytest.approx(known.tr, rel=1e-4, abs=0)
    assert driver.rising == rising
    assert (driver.stage, driver.c_miller) == (model.stage, 1.5e-15)


def test_fit_of_an_edge_the_model_cannot_reach_fails_naming_the_run():
    model = stage_model.StageModel(made_up_stage(), 0.0)
    light = common.lumped.LoadModel(1, 0.0, 20e-15, 0.0, 0.0)
    edge = model_edge(model.driver(150e-12, 120e-12, True, VDD), light)

    # 2 mS holds B near 0.6 V, short of the 50% point
    heavy = common.lumped.LoadModel(1, 2e-3, 20e-15, 0.0, 0.0)
    assert 0.55 < model.stage.level(True, heavy.g) < 0.65
    with pytest.raises(DriverError, match="made-up run: no tried ramp time takes B past 0.9 V"):
        stage_model.fit_edge(edge, heavy, True, VDD, "made-up run", model)


def ngspice_edge(t, v_b, rising):
    """The fit window, T_AB and slew of an ngspice waveform of B, as measure() reads a transistor run; t starts
    at the input's 50% crossing."""
    initial, final = v_b[0], v_b[-1]
    first, last = (response.crossing(t, v_b, initial + share * (final - initial), rising) for share in common.WINDOW)
    low, half, high = (response.crossing(t, v_b, share * VDD, rising) for share in response.THRESHOLDS)
    times = np.linspace(first, last, common.SAMPLES)
    return common.Edge(initial, final, half, abs(high - low), times, np.interp(times, t, v_b))


THEVENIN_LOADS = [drivers.common.lumped.LoadModel(1, 30e-6, 25e-15, 0.0, 0.0),
                  drivers.common.lumped.LoadModel(3, 0.0, 10e-15, 3000.0, 60e-15)]


@pytest.mark.parametrize("rising", [True, False])
def test_thevenin_fit_recovers_a_made_up_driver_from_ngspice_runs(tmp_path, rising):
    model = thevenin.TheveninModel(3e-15)
    known = model.driver(80e-12, 120e-12, 2500.0, rising, VDD)
    jobs = [common.play_job(f"load{k}", known, load) for k, load in enumerate(THEVENIN_LOADS)]
    step = known.tr / 400
    stop = common.PLAY_INPUT + max(known.settle_time(load, [], VDD) for load in THEVENIN_LOADS)
    data = spice.run(model.play_template(), jobs, includes=[], analysis=f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                     vectors=["v(b)"], batch="thevenin_recovery", root=tmp_path, workers=2)
    for job, load in zip(jobs, THEVENIN_LOADS):
        t, v_b = data[job.name][:, 0] - job.params["t_in"], data[job.name][:, 1]
        edge = ngspice_edge(t, v_b, rising)
        driver, rms, _ = thevenin.fit_edge(edge, load, rising, VDD, f"ngspice {job.name}", model)
        assert rms < 1e-4 * VDD, job.name
        assert driver.rd == pytest.approx(known.rd, rel=2e-3, abs=0), job.name
        assert driver.tr == pytest.approx(known.tr, rel=5e-3, abs=0), job.name
        assert driver.t0 == pytest.approx(known.t0, rel=5e-3, abs=0), job.name
        assert (driver.rising, driver.c_out) == (rising, 3e-15)


def test_thevenin_fit_of_an_edge_it_cannot_reach_fails_naming_the_run():
    model = thevenin.TheveninModel(3e-15)
    light = drivers.common.lumped.LoadModel(1, 0.0, 20e-15, 0.0, 0.0)
    known = model.driver(80e-12, 120e-12, 2500.0, True, VDD)
    t = np.linspace(0.0, known.settle_time(light, [], VDD), 4001)
    edge = ngspice_edge(t, known.at_b(light, t), True)

    # 10 mS holds B under 0.3 V at every resistance tried before the search, short of the 50% point
    heavy = drivers.common.lumped.LoadModel(1, 10e-3, 20e-15, 0.0, 0.0)
    with pytest.raises(DriverError, match="made-up run: no tried ramp time takes B past 0.9 V"):
        thevenin.fit_edge(edge, heavy, True, VDD, "made-up run", model)


def test_search_jacobian_is_that_of_least_squares_own_differences():
    # the t0 column is read later on the walk of x itself, and a bound just over tr turns its step back
    model = thevenin.TheveninModel(3e-15)
    load = THEVENIN_LOADS[1]
    known = model.driver(80e-12, 120e-12, 2500.0, True, VDD)
    t = np.linspace(0.0, known.settle_time(load, [], VDD), 4001)
    edge = ngspice_edge(t, known.at_b(load, t), True)

    def make(x):
        return model.driver(x[0] * common.PICO, x[1] * common.PICO, x[2] * thevenin.KILO, True, VDD)

    x = np.array([70.0, 150.0, 2.0])
    for bounds in (thevenin.BOUNDS, ([-1e4, 1e-1, 1e-3], [1e4, 150.001, 1e3])):
        problem = common._Search(edge, load, VDD, "made-up run", make, bounds)

        # one evaluation stops least_squares at x with its first Jacobian
        found = least_squares(problem.residuals, x, diff_step=common.DIFF_STEP, bounds=bounds, max_nfev=1)
        assert np.array_equal(found.x, x)
        problem.residuals(x)
        assert np.allclose(problem.jacobian(x), found.jac, rtol=1e-6, atol=1e-9 * np.max(np.abs(found.jac)))


# level check

DRIVERS = sorted(tomllib.loads(common.GRIDS.read_text())["driver"])


def cell_includes(cell):
    return [ROOT / "build" / "header" / f"{CORNER}.spice", ROOT / "build" / "extracted" / f"{cell}.spice"]


@pytest.mark.parametrize("cell", DRIVERS)
def test_level_check_stores_each_output_high_before_reading_it(tmp_path, cell):
    # an operating point alone left the master latch of dfrbp_1 and sdfxtp_4, and dlclkp_4's latch, holding the
    # output at 0 V whatever the leak
    grids = tmp_path / "drivers.toml"
    grids.write_text(tomli_w.dumps({
        "driver": tomllib.loads(common.GRIDS.read_text())["driver"],
        "fit": {cell: {CORNER: {"slew_ps": [50], "c_ff": [10], "g_us": [0, 20]}}},
        "holdout": {cell: {CORNER: {"points": [{"slew_ps": 50, "c_ff": 10, "g_us": 0}]}}}}))
    wiring = drivers.describe(cell, grids)
    levels = common.hold_levels(wiring, CORNER, cell_includes(cell), tmp_path, grids, workers=2)
    none, leak = common.grid_leaks(cell, CORNER, grids)
    assert set(levels) == {(pin, g) for pin in wiring.outputs for g in (none, leak)}
    for pin in wiring.outputs:
        assert levels[pin, none] == pytest.approx(VDD, rel=0, abs=1e-3)
        assert 0.85 * VDD < levels[pin, leak] < VDD - 0.03


# grids

@pytest.mark.parametrize("cell", DRIVERS)
def test_fit_code_never_reads_the_holdout_section(tmp_path, cell):
    text = common.GRIDS.read_text()
    header = f"[holdout.{cell}.{CORNER}]\n"
    assert header in text
    garbled = tmp_path / "drivers.toml"
    garbled.write_text(text.replace(header, header + "points = [ {{ =\n"))
    assert common.fit_points(cell, CORNER, garbled) == common.fit_points(cell, CORNER)
    with pytest.raises(DriverError, match="holdout"):
        common.holdout_points(cell, CORNER, garbled)


def test_unknown_cell_in_the_grids_fails():
    with pytest.raises(DriverError, match=rf"no \[fit.nokit_cell.{CORNER}\] table"):
        common.fit_points("nokit_cell", CORNER)
    with pytest.raises(DriverError, match=r"no \[fit.sky130_fd_sc_hd__dfxtp_2.nokit_corner\] table"):
        common.fit_points(CELL, "nokit_corner")


# the largest effective capacitance that each driver's sample nets reach, and the largest leak where the sample
# already holds nets of the driver
SAMPLE_CEFF = {"sky130_fd_sc_hd__dfxtp_2": 400e-15, "sky130_fd_sc_hd__dfrbp_1": 150e-15,
               "sky130_fd_sc_hd__dlxtp_1": 150e-15, "sky130_fd_sc_hd__sdfxtp_4": 350e-15,
               "sky130_fd_sc_hd__dlclkp_4": 350e-15}
SAMPLE_LEAK = {"sky130_fd_sc_hd__dfxtp_2": 1 / 18e3}


@pytest.mark.parametrize("cell", DRIVERS)
def test_fit_grid_reaches_past_the_loads_and_leaks_it_serves(cell):
    slews, loads, leaks, _ = common.fit_grid(cell, CORNER)
    assert slews[0] <= 10e-12 and slews[-1] >= 1.5e-9
    largest = [kit.liberty_max_capacitance(cell, pin, CORNER) for pin in drivers.describe(cell).outputs]
    assert loads[0] <= 1e-15 and loads[-1] >= max(SAMPLE_CEFF[cell], *largest)
    assert leaks[0] == 0 and leaks[-1] >= SAMPLE_LEAK.get(cell, 0.0)


@pytest.mark.parametrize("cell", DRIVERS)
def test_grids_keep_every_output_at_85_percent_against_every_leak(tmp_path, cell):
    wiring = drivers.describe(cell)
    levels = common.hold_levels(wiring, CORNER, cell_includes(cell), tmp_path, workers=2)
    common.refuse_low(levels, VDD, f"{cell} at {CORNER}")


@pytest.mark.parametrize("cell", DRIVERS)
def test_holdout_points_lie_between_fit_points_and_cover_every_interval(cell):
    slews, loads, leaks, pis = common.fit_grid(cell, CORNER)
    points = common.holdout_points(cell, CORNER)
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

TIMING = common.Timing(first=1e-9, back=3e-9, data_at=3.3e-9, second=5e-9, stop=9e-9, window=0.5e-9, step=5e-12,
                       ramp=50e-12 / common.SLEW_SHARE)


def synthetic_run(q_wave, falling_input=False):
    """time, v(in) and v(q) of a made-up run: the input rises at TIMING.first, falls back at TIMING.back and rises
    again at TIMING.second, or for a clock gate rises at first and falls at second."""
    t = np.linspace(0, TIMING.stop, 20001)
    ramp = TIMING.ramp

    def step(at):
        return VDD * np.clip((t - at + ramp / 2) / ramp, 0, 1)

    source = step(TIMING.first) - step(TIMING.second) if falling_input else (
        step(TIMING.first) - step(TIMING.back) + step(TIMING.second))
    return np.column_stack((t, source, q_wave(t)))


def test_a_q_that_never_switches_is_an_error_naming_the_run():
    data = synthetic_run(lambda t: np.zeros_like(t))
    with pytest.raises(DriverError, match="runs/batch job s0: the output moves"):
        common.measure(data, TIMING, True, True, VDD, "runs/batch job s0")


def test_a_q_still_moving_before_the_edge_is_an_error():
    data = synthetic_run(lambda t: VDD * np.clip((t - TIMING.first + 1e-9) / 5e-9, 0, 1))
    with pytest.raises(DriverError, match="not settled before the edge"):
        common.measure(data, TIMING, True, True, VDD, "runs/batch job s0")


def test_a_garbled_result_is_an_error():
    with pytest.raises(DriverError, match="expected time, v\\(in\\) and v\\(q\\)"):
        common.measure(np.zeros((10, 2)), TIMING, True, True, VDD, "runs/batch job s0")


def clean_edges(t, delay=100e-12):
    return VDD * np.clip((t - TIMING.first - delay) / 200e-12, 0, 1) - VDD * np.clip(
        (t - TIMING.second - delay) / 200e-12, 0, 1)


@pytest.mark.parametrize("rising", [True, False])
def test_each_edge_is_timed_from_its_own_input_crossing(rising):
    edge = common.measure(synthetic_run(clean_edges), TIMING, rising, True, VDD, "runs/batch job s0")
    assert edge.t_ab == pytest.approx(200e-12, rel=1e-3, abs=0)
    assert edge.slew == pytest.approx(120e-12, rel=1e-3, abs=0)


def test_a_clock_gate_falls_from_the_input_falling_edge():
    data = synthetic_run(clean_edges, falling_input=True)
    edge = common.measure(data, TIMING, False, False, VDD, "runs/batch job s0")
    assert edge.t_ab == pytest.approx(200e-12, rel=1e-3, abs=0)

    # timed from a rising input crossing that the run lacks, the edge is an error, not a number
    with pytest.raises(DriverError, match="the input never crosses"):
        common.measure(data, TIMING, False, True, VDD, "runs/batch job s0")


def test_run_timing_lets_a_heavy_edge_settle_and_steps_a_light_one_finely():
    stage = made_up_stage()
    light = common.Point("a", 10e-12, 1e-15, 0.0, 0.0, 0.0, "c")
    heavy = common.Point("b", 1.5e-9, 400e-15, 0.0, 0.0, 30e-6, "c")
    fast, slow = (common.run_timing(stage, point, VDD) for point in (light, heavy))
    assert fast.step == common.MIN_STEP and fast.second - fast.first == common.MIN_PERIOD
    assert slow.step > fast.step and slow.second - slow.first > 4 * common.MIN_PERIOD

    # the heavy load's slowest time constant at the rails, and the data moving clear of both input edges
    _, tau = common._rates(stage, True, heavy.load())
    assert slow.second - slow.first > common.SETTLE_TAUS * tau
    for timing in (fast, slow):
        assert timing.back + timing.ramp / 2 < timing.data_at < timing.second - timing.ramp / 2
        assert timing.stop == pytest.approx(timing.first + 2 * (timing.second - timing.first), rel=1e-12)


# a small real fit

def test_two_run_fit_through_ngspice(real_root, real_stage, within_or_listed):
    path = drivers.fit(CELL, CORNER, INCLUDES, real_root, grids=CASES / "two_runs.toml", workers=2)
    models = drivers.read_models(path)
    jobs = {(job, edge) for job in ("s0_c0_g0", "s0_c1_g0") for edge in ("rise", "fall")}
    for name in drivers.NAMES:
        runs = models.runs[(CELL, "Q", name)]
        assert {(run["job"], run["edge"]) for run in runs} == jobs and len(runs) == 4
        for run in runs:
            assert run["t0"] > 0 and run["tr"] > 0
    assert all(run["rd"] > 0 for run in models.runs[(CELL, "Q", "thevenin")])
    worst = max(models.runs[(CELL, "Q", "stage")], key=lambda run: run["residual"])
    within_or_listed("drivers:fit_residual", 100 * worst["residual"] / VDD, 1.0)

    # both edges share the measured stage, and each carries its own measured Miller capacitance; the fit ran in
    # the same folder, so its ngspice results come from the same cache entries
    measured, millers = real_stage
    stage = models.arc(CELL, True).model.stage
    assert stage is models.arc(CELL, False).model.stage
    assert np.array_equal(stage.v, measured.v) and np.array_equal(stage.gate, measured.gate)
    assert np.array_equal(stage.i, measured.i) and stage.c_out == measured.c_out
    assert millers[True] != millers[False]
    for rising in (True, False):
        assert models.arc(CELL, rising).model.c_miller == millers[rising]
        driver = models.params(CELL, rising, 50e-12, 30e-15, 0.0)
        assert driver.tr > 0 and driver.rising == rising and driver.stage is stage
        assert driver.c_miller == millers[rising]

        # the thevenin model of the same runs carries the same output capacitance
        ramp = models.params(CELL, rising, 50e-12, 30e-15, 0.0, model="thevenin")
        assert ramp.c_out == measured.c_out and ramp.rd > 0 and ramp.rising == rising


def edge_run(drift):
    """A clean edge pair, with the output drifting by `drift` volts over the flat window before the rising edge."""
    start = TIMING.first - TIMING.ramp / 2

    def q(t):
        before = drift * np.clip((t - start + TIMING.window) / TIMING.window, 0, 1)
        return before + (1 - drift / VDD) * clean_edges(t)

    return synthetic_run(q)


def test_flatness_limit_before_the_edge():
    edge = common.measure(edge_run(0.99 * common.FLAT_SHARE * VDD), TIMING, True, True, VDD, "runs/batch job s0")
    assert edge.t_ab == pytest.approx(200e-12, rel=0.02, abs=0)
    with pytest.raises(DriverError, match="not settled before the edge"):
        common.measure(edge_run(1.01 * common.FLAT_SHARE * VDD), TIMING, True, True, VDD, "runs/batch job s0")


def test_error_share_turns_at_the_40_ps_knee():
    assert common.error_pct(42.1e-12, 40.1e-12) == pytest.approx(100 * 2e-12 / 40.1e-12)
    assert common.error_pct(41.9e-12, 39.9e-12) == pytest.approx(100 * 2e-12 / 40e-12)
    assert common.error_pct(math.nan, 100e-12) == common.MISS_PCT
    with pytest.raises(AccuracyError, match="reference figure is missing"):
        common.error_pct(100e-12, math.nan)


def test_playback_counts_a_level_missed_by_one_side_only():
    assert common._same_circuit_pct(math.nan, math.nan, "") == 0.0
    assert common._same_circuit_pct(math.nan, 50e-12, "") == common.MISS_PCT
    assert common._same_circuit_pct(50e-12, math.nan, "") == common.MISS_PCT


@pytest.mark.parametrize("model", drivers.NAMES)
def test_playback_of_a_made_up_model_agrees_with_ngspice(tmp_path, monkeypatch, model):
    grids = tmp_path / "drivers.toml"
    grids.write_text(
        f"[holdout.{CELL}.{CORNER}]\n"
        "points = [ { slew_ps = 50, c_ff = 30, g_us = 20 },\n"
        "           { slew_ps = 200, c_near_ff = 10, r_ohm = 2000, c_far_ff = 60, g_us = 0 } ]\n")

    def table(s, c, g):
        return 0.8 + 3e10 * s + 1e13 * c + 0 * g

    models = models_of(made_up_arc(table, c_miller=2e-15, model=model),
                       made_up_arc(table, c_miller=1e-15, model=model), model=model)
    found = drivers.playback_errors(models, CELL, CORNER, (model,), tmp_path, grids=grids, workers=2)
    assert [(point.where.split()[1:4]) for point in found] == [["Q", "h00", "rise"], ["Q", "h01", "rise"],
                                                                ["Q", "h00", "fall"], ["Q", "h01", "fall"]]
    for point in found:
        assert point.model == model
        assert point.t_ab == pytest.approx(point.t_ab_spice, rel=1e-3, abs=0), point.where
        assert point.slew == pytest.approx(point.slew_spice, rel=1e-3, abs=0), point.where

    # the lookups handed in are used as they are, and give the same figures from the same runs
    looked_up = drivers.holdout_lookups(models, CELL, CORNER, (model,), grids=grids)

    def no_lookup(*args):
        raise AssertionError("the hold-out lookups were made again")

    monkeypatch.setattr(common, "_looked_up", no_lookup)
    again = drivers.playback_errors(models, CELL, CORNER, (model,), tmp_path, grids=grids, workers=2,
                                    drivers=looked_up)
    assert [(point.t_ab, point.t_ab_spice, point.slew_spice) for point in again] == \
        [(point.t_ab, point.t_ab_spice, point.slew_spice) for point in found]


def test_an_edge_unfinished_when_the_input_falls_back_is_an_error():
    slow = (TIMING.back - TIMING.first) / 0.8

    def q(t):
        return VDD * np.clip((t - TIMING.first) / slow, 0, 1) - VDD * np.clip((t - TIMING.second) / 200e-12, 0, 1)

    with pytest.raises(DriverError, match="only after the input moves again"):
        common.measure(synthetic_run(q), TIMING, True, True, VDD, "runs/batch job s0")

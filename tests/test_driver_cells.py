from pathlib import Path

import pytest

from wurc import drivers
from wurc.drivers import common
from wurc.drivers.cell import CellError, describe

CORNER = "tt_025C_1v80"
VDD = 1.8
ROOT = Path(__file__).resolve().parent.parent
INCLUDES = [ROOT / "build" / "header" / f"{CORNER}.spice"]


def grids(tmp_path, text):
    path = tmp_path / "drivers.toml"
    path.write_text(text)
    return path


# wiring of each kind of driver

def test_a_flop_instance_puts_every_pin_on_its_source_or_rail():
    flop = describe("sky130_fd_sc_hd__dfrbp_1")
    assert flop.instance("1", {"Q": "q"}) == "x1 in d vpwr 0 0 vpwr vpwr q 1_q_n sky130_fd_sc_hd__dfrbp_1"
    assert flop.instance("1", {"Q_N": "q"}) == "x1 in d vpwr 0 0 vpwr vpwr 1_q q sky130_fd_sc_hd__dfrbp_1"
    assert flop.arc("Q_N") == "CLK rising to Q_N"


def test_an_inverted_output_sees_the_data_inverted():
    flop = describe("sky130_fd_sc_hd__dfrbp_1")
    assert flop.stimulus("Q")[-1] == "vd d 0 pwl(0 {vdd} {data_at} {vdd} {data_at + 5e-11} 0)"
    assert flop.stimulus("Q_N")[-1] == "vd d 0 pwl(0 0 {data_at} 0 {data_at + 5e-11} {vdd})"
    assert flop.holding("Q", True) == ["vin in 0 {vdd}", "vd d 0 {vdd}"]
    assert flop.holding("Q_N", True) == ["vin in 0 {vdd}", "vd d 0 0"]
    assert flop.stored("Q_N", True, VDD) == {"d_level": 0.0}


def test_a_latch_is_switched_by_its_gate():
    latch = describe("sky130_fd_sc_hd__dlxtp_1")
    assert latch.instance("1", {"Q": "q"}) == "x1 d in 0 0 vpwr vpwr q sky130_fd_sc_hd__dlxtp_1"
    assert latch.input_rises(True) and latch.input_rises(False)
    assert latch.stimulus("Q")[:2] == [
        "vin in 0 pwl(0 0 {first - ramp / 2} 0 {first + ramp / 2} {vdd} {back - ramp / 2} {vdd} {back + ramp / 2} 0",
        "+ {second - ramp / 2} 0 {second + ramp / 2} {vdd})"]


def test_a_clock_gate_output_falls_with_its_clock():
    gate = describe("sky130_fd_sc_hd__dlclkp_4")
    assert gate.instance("1", {"GCLK": "q"}) == "x1 in vpwr 0 0 vpwr vpwr q sky130_fd_sc_hd__dlclkp_4"
    assert gate.input_rises(True) and not gate.input_rises(False)
    assert gate.stimulus("GCLK") == ["vin in 0 pwl(0 0 {first - ramp / 2} 0 {first + ramp / 2} {vdd} "
                                     "{second - ramp / 2} {vdd} {second + ramp / 2} 0)"]
    assert gate.stored("GCLK", False, VDD) == {"in_level": 0.0}


def test_the_transistor_deck_names_the_output_stage_gate_in_its_nodeset():
    flop = describe("sky130_fd_sc_hd__dfxtp_2")
    netlist = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_2.spice"
    _, gate = drivers.cell.stage_devices(netlist, flop.cell, "Q")
    deck = common.tran_template(flop, "Q", [*INCLUDES, netlist])
    assert f".nodeset v(q)=0 v(x1.{gate})={{vdd}}" in deck.splitlines()
    assert "x1 in d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_2" in deck.splitlines()


DFXTP = '[driver.sky130_fd_sc_hd__dfxtp_2]\ninput = "CLK"\ndata = "D"\noutputs = ["Q"]\n'


@pytest.mark.parametrize("text, reason", [
    ("", r"no \[driver.sky130_fd_sc_hd__dfxtp_2\] table"),
    (DFXTP + "fast = true\n", "unknown key fast"),
    (DFXTP.replace('"CLK"', '"Q"'), "input must name an input pin"),
    (DFXTP.replace('["Q"]', '["D"]'), "outputs must list output pins"),
    (DFXTP.replace('["Q"]', '["Q", "Q"]'), "outputs must list output pins"),
    (DFXTP + 'inverted = ["Q_N"]\n', "inverted must list some of the outputs"),
    (DFXTP + 'second = "fall"\n', "second must be rise for a cell with a data pin"),
    (DFXTP + 'ties = { D = "up" }\n', "ties must give each held pin high or low"),
    (DFXTP.replace('data = "D"\n', 'data = ""\nsecond = "fall"\n'), "every input but CLK must be tied; D is not"),
    (DFXTP + "outputs = [\n", "drivers.toml"),
])
def test_a_bad_driver_table_fails_naming_the_file_and_key(tmp_path, text, reason):
    with pytest.raises(CellError, match=reason):
        describe("sky130_fd_sc_hd__dfxtp_2", grids(tmp_path, text))


def test_a_driver_of_a_cell_the_kit_lacks_fails(tmp_path):
    path = grids(tmp_path, DFXTP.replace("sky130_fd_sc_hd__dfxtp_2", "nokit_cell"))
    with pytest.raises(CellError, match="unknown cell 'nokit_cell'"):
        describe("nokit_cell", path)


def test_every_driver_of_the_grid_file_is_described():
    for cell in ("dfxtp_2", "dfrbp_1", "sdfxtp_4", "dlxtp_1", "dlclkp_4"):
        assert describe(f"sky130_fd_sc_hd__{cell}").outputs


# levels of the grids

@pytest.mark.parametrize("share, refused", [(0.849, True), (0.851, False)])
def test_a_grid_leak_under_85_percent_of_vdd_is_refused(share, refused):
    levels = {("Q", 0.0): VDD, ("Q", 40e-6): share * VDD, ("Q_N", 40e-6): 0.9 * VDD}
    if refused:
        with pytest.raises(drivers.GridError, match=rf"Q against 40 uS holds 1\.528\d V \(84\.90% of VDD\)"):
            common.refuse_low(levels, VDD, "drivers.toml: cell at tt")
    else:
        common.refuse_low(levels, VDD, "drivers.toml: cell at tt")


def test_every_low_point_is_named_lowest_first():
    levels = {("Q", 30e-6): 0.84 * VDD, ("Q_N", 60e-6): 0.5 * VDD}
    with pytest.raises(drivers.GridError, match=r"Q_N against 60 uS .*50\.00%.*; Q against 30 uS .*84\.00%"):
        common.refuse_low(levels, VDD, "here")


def test_the_fit_refuses_a_low_grid_before_any_transient(tmp_path, monkeypatch):
    def low(driver, corner, includes, root, grids, workers):
        return {(pin, 40e-6): 0.849 * VDD for pin in driver.outputs}

    def no_run(*args, **kwargs):
        raise AssertionError("a run started before the level check")

    monkeypatch.setattr(drivers, "hold_levels", low)
    monkeypatch.setattr(drivers, "run_transistor", no_run)
    monkeypatch.setattr(drivers.stage, "measured", no_run)
    with pytest.raises(drivers.GridError, match="84.90% of VDD"):
        drivers.fit("sky130_fd_sc_hd__dfxtp_2", CORNER, INCLUDES, tmp_path,
                    grids=ROOT / "tests" / "cases" / "drivers" / "two_runs.toml")


# the netlist behind an include

def test_the_netlist_is_found_behind_a_file_that_includes_it(tmp_path):
    netlist = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_2.spice"
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* The cells of bench drivers\n.include "{netlist}"')
    found = drivers.cell.netlist_of("sky130_fd_sc_hd__dfxtp_2", [*INCLUDES, cells])
    assert found == netlist.resolve()
    with pytest.raises(CellError, match=r"no included netlist holds \.subckt sky130_fd_sc_hd__dlxtp_1"):
        drivers.cell.netlist_of("sky130_fd_sc_hd__dlxtp_1", [*INCLUDES, cells])

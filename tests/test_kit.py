"""Kit files: layers, cells, devices, corners and model headers."""

import re

import pytest

from wurc import kit
from wurc.kit import KitError

FLOP = "sky130_fd_sc_hd__dfxtp_1"


# layers

@pytest.mark.parametrize("layer, ohm_per_um, farad_per_um", [("met1", 0.89, 0.085e-15), ("li1", 75.0, 0.088e-15)])
def test_min_width_wire_per_um(layer, ohm_per_um, farad_per_um):
    r, c = kit.wire_rc(layer, 1.0)
    assert r == pytest.approx(ohm_per_um, rel=0.005, abs=0)
    assert c == pytest.approx(farad_per_um, rel=0.005, abs=0)


def test_wire_of_given_width_uses_area_and_both_edges():
    met1 = kit.layers()["met1"]
    assert (met1.r_per_sq, met1.c_area, met1.c_edge, met1.min_width_um) == (0.125, 25.7784e-18, 40.567e-18, 0.14)
    r, c = kit.wire_rc("met1", 100.0, 0.28)
    assert r == pytest.approx(0.125 * 100 / 0.28, rel=1e-15, abs=0)
    assert c == pytest.approx(100 * (25.7784e-18 * 0.28 + 2 * 40.567e-18), rel=1e-15, abs=0)


def test_every_routing_layer_is_read():
    assert list(kit.layers()) == ["li1", "met1", "met2", "met3", "met4", "met5"]


def test_unknown_layer_is_refused():
    with pytest.raises(KitError, match="unknown layer 'met9'"):
        kit.wire_rc("met9", 1.0)


def test_zero_width_is_refused():
    with pytest.raises(KitError, match="not positive"):
        kit.wire_rc("met1", 1.0, 0.0)


def test_technology_lef_without_sheet_resistance_is_refused(tmp_path):
    lef = tmp_path / "garbled.tlef"
    text = kit.library_file("techlef", f"{kit.LIBRARY}__nom.tlef").read_text()
    lef.write_text(text.replace("RESISTANCE RPERSQ 0.125 ;", "", 1))
    with pytest.raises(KitError, match="layer met1 has no RESISTANCE RPERSQ"):
        kit._layers_in(lef)


def test_technology_lef_with_garbled_value_is_refused(tmp_path):
    lef = tmp_path / "garbled.tlef"
    text = kit.library_file("techlef", f"{kit.LIBRARY}__nom.tlef").read_text()
    lef.write_text(text.replace("EDGECAPACITANCE 40.697E-6 ;", "EDGECAPACITANCE 40.697F-6 ;", 1))
    with pytest.raises(KitError, match="layer li1: EDGECAPACITANCE 40.697F-6 is not a number"):
        kit._layers_in(lef)


def test_technology_lef_in_other_units_is_refused(tmp_path):
    lef = tmp_path / "units.tlef"
    text = kit.library_file("techlef", f"{kit.LIBRARY}__nom.tlef").read_text()
    lef.write_text(text.replace("CAPACITANCE PICOFARADS 1 ;", "CAPACITANCE PICOFARADS 10 ;"))
    with pytest.raises(KitError, match="not 1 pF"):
        kit._layers_in(lef)


# cells and devices

def test_cell_ports_in_subckt_order():
    assert kit.cell_ports(FLOP) == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_cell_ports_across_continuation_line():
    assert kit.cell_ports("sky130_fd_sc_hd__lpflow_isobufsrckapwr_16")[-1] == "X"


def test_cell_directions_from_verilog():
    assert kit.cell_directions("sky130_fd_sc_hd__ebufn_2") == {"Z": "output", "A": "input", "TE_B": "input"}
    assert kit.cell_inputs(FLOP) == {"CLK", "D"}


@pytest.mark.parametrize("lookup", [kit.cell_ports, kit.cell_directions])
def test_unknown_cell_is_refused(lookup):
    with pytest.raises(KitError, match="unknown cell 'sky130_fd_sc_hd__nocell_1'"):
        lookup("sky130_fd_sc_hd__nocell_1")


def test_cell_names_hold_the_sample_cells():
    needed = {"sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__sdfxtp_4",
              "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4", "sky130_fd_sc_hd__ebufn_2", FLOP}
    assert needed <= kit.cell_names()


def test_device_names_are_the_resistor_subckts():
    assert {"sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po"} <= kit.device_names()
    assert "sky130_fd_pr__nfet_01v8" not in kit.device_names()


# corners and the kit root

def test_corners():
    assert [(c.name, c.process, c.vdd, c.temp) for c in kit.CORNERS.values()] == [
        ("tt_025C_1v80", "tt", 1.8, 25.0), ("ss_n40C_1v60", "ss", 1.6, -40.0), ("ff_n40C_1v95", "ff", 1.95, -40.0)]
    assert kit.corner("ss_n40C_1v60") is kit.CORNERS["ss_n40C_1v60"]


def test_unknown_corner_is_refused():
    with pytest.raises(KitError, match="unknown corner 'tt_025C_1v90'"):
        kit.corner("tt_025C_1v90")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_unknown_kit_is_refused(monkeypatch):
    monkeypatch.setattr(kit, "KIT_NAME", "nokit")
    with pytest.raises(KitError, match="nokit: no such kit folder"):
        kit.kit_root()


def test_missing_kit_file_is_refused():
    with pytest.raises(KitError, match="missing from the kit"):
        kit.library_file("spice", "nokit.spice")


# kit Liberty

def test_max_capacitance_of_output_pin():
    assert kit.liberty_max_capacitance(FLOP, "Q", "tt_025C_1v80") == pytest.approx(0.162058e-12, rel=1e-12, abs=0)


def test_input_pin_has_no_max_capacitance():
    with pytest.raises(KitError, match=f"{FLOP}/D has no max_capacitance"):
        kit.liberty_max_capacitance(FLOP, "D", "tt_025C_1v80")


def test_max_capacitance_of_unknown_cell_is_refused():
    with pytest.raises(KitError, match="no cell sky130_fd_sc_hd__nocell_1"):
        kit.liberty_max_capacitance("sky130_fd_sc_hd__nocell_1", "Q", "tt_025C_1v80")


def test_liberty_in_unknown_load_unit_is_refused():
    with pytest.raises(KitError, match="no capacitive_load_unit in ff or pf"):
        kit._liberty_load_unit("garbled.lib", 'capacitive_load_unit(1.0, "nf");')


def test_unclosed_liberty_group_is_refused():
    text = 'cell ("sky130_fd_sc_hd__dfxtp_1") { pin ("Q") { max_capacitance : 0.16; }'
    with pytest.raises(KitError, match="cell sky130_fd_sc_hd__dfxtp_1 is not closed"):
        kit._group_body(text, "cell", FLOP, "garbled.lib")


# model headers

def kit_lib_section(process):
    """Parameter and include lines of the kit's own .lib section for a process corner."""
    combined = kit.kit_file("libs.tech", "combined", "sky130.lib.spice")
    text = combined.read_text()
    body = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", text, re.M | re.S).group(1)
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            lines.append(f".include {combined.parent / line.split()[1]}")
        elif line.startswith(".param "):
            lines.append(line)
    return lines


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_header_follows_the_kit_lib_section(name):
    corner = kit.corner(name)
    lines = kit.header_text(name).splitlines()
    assert lines[0] == f"* {name}"
    assert lines[1:-3] == kit_lib_section(corner.process)
    assert lines[-3:] == [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_header_includes_exist(name):
    for path in kit.header_files(name):
        assert path.is_file()

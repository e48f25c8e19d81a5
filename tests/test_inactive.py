import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from wurc import characterise, kit, references, sta, study, tree

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NET = CASES / "nets" / "wired_ebufn_l500.toml"
HEADER = ROOT / "build" / "header" / "tt_025C_1v80.spice"
OUR_LIBERTY = ROOT / "lib" / "wurc_tt_025C_1v80.lib"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
VDD = 1.8


# net files

@pytest.mark.parametrize("case, reason", [
    ("no_enable_tie", "leak[0].ties: no tie for TE_B, the enable of sky130_fd_sc_hd__ebufn_2"),
    ("enabled", "leak[0].ties.TE_B: low turns sky130_fd_sc_hd__ebufn_2 on"),
    ("input_not_tied", "leak[0].ties: no tie for A, an input of sky130_fd_sc_hd__ebufn_2"),
    ("no_ties", "leak[0].ties: missing key"),
    ("not_three_state", "leak[0].cell: sky130_fd_sc_hd__buf_2 is not a three-state cell"),
    ("unknown_cell", "leak[0].cell: unknown cell sky130_fd_sc_hd__ebufn_3"),
])
def test_a_bad_inactive_driver_is_refused_in_one_line(case, reason):
    path = CASES / "inactive" / f"{case}.toml"
    with pytest.raises(tree.NetError) as caught:
        tree.read_net(path)
    message = str(caught.value)
    assert "\n" not in message and message.startswith(f"{path}: {reason}"), message


def test_an_enable_that_is_active_high_is_held_low():
    leak = tree.read_net(CASES / "inactive" / "active_low_enable.toml").leaks[0]
    assert kit.three_state(leak.cell) == ("Z", "TE", False)
    assert dict(leak.ties) == {"TE": False, "A": True}


def test_the_sample_ties_its_inactive_driver_off_with_its_input_low():
    leak = tree.read_net(NET).leaks[0]
    assert (leak.kind, leak.cell, leak.output, dict(leak.ties)) == ("inactive_driver", EBUFN, "Z",
                                                                    {"TE_B": True, "A": False})


# levels with the input low and high

def test_the_level_check_covers_the_inactive_driver_with_its_input_low_and_high():
    net = tree.read_net(NET)
    variants = study.level_variants(net)
    assert [variant.name for variant in variants] == [net.name, f"{net.name} (A high)"]
    assert [dict(variant.leaks[0].ties) for variant in variants] == [{"TE_B": True, "A": False},
                                                                    {"TE_B": True, "A": True}]
    assert study.level_variants(tree.read_net(CASES / "nets" / "wired_poly_l500.toml"))[0].name == "wired_poly_l500"


@pytest.mark.parametrize("low_variant", [0, 1])
def test_a_net_is_refused_when_either_input_level_drops_it_under_85_percent(low_variant):
    net = tree.read_net(NET)
    names = [variant.name for variant in study.level_variants(net)]
    levels = {name: {"B": 0.95 * VDD, "C": 0.95 * VDD, "D": 0.95 * VDD} for name in names}
    levels[names[low_variant]]["C"] = 0.849 * VDD
    with pytest.raises(references.NetRefused, match=rf"^{re.escape(names[low_variant])}: C settles at"):
        study.accept_levels([net], levels, VDD)
    levels[names[low_variant]]["C"] = 0.851 * VDD
    study.accept_levels([net], levels, VDD)


# the transistor reference

def test_the_transistor_run_holds_the_inactive_driver_off_on_its_node():
    net = tree.read_net(NET)
    built = tree.build_tree(net, study.pin_caps_zero(net), {0: (0.0, 0.0)})
    lines = references.transistor_elements(net, built, 2, "n0_").lines
    instance = [line for line in lines if line.endswith(EBUFN)]
    wiring = dict(zip(kit.cell_ports(EBUFN), instance[0].split()[1:-1]))
    node = references.ladder(built, 2).spice_node[built.nodes.index("D")].replace("n", "n0_n", 1)
    assert wiring == {"A": "vgnd", "TE_B": "vpwr", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr",
                      "Z": node}


# the AC measurement

def test_the_ac_run_gives_back_the_g_and_c_of_a_made_up_cell(tmp_path):
    # a stand-in of the cell's ports holding 25 kOhm and 3.3 fF from Z to ground
    netlist = tmp_path / "made_up.spice"
    ports = " ".join(kit.cell_ports(EBUFN))
    netlist.write_text(f".subckt {EBUFN} {ports}\nrleak Z VGND 25k\ncleak Z VGND 3.3f\n.ends\n")
    leak = tree.read_net(NET).leaks[0]
    g, c = characterise.leak_gc(leak, 1.7, "tt_025C_1v80", [HEADER], tmp_path, {EBUFN: netlist})
    assert g == pytest.approx(1 / 25e3, rel=0.005)
    assert c == pytest.approx(3.3e-15, rel=0.005)


def test_a_driver_leak_without_its_netlist_fails_naming_its_batch(tmp_path):
    leak = tree.read_net(NET).leaks[0]
    with pytest.raises(characterise.MeasureError, match="no netlist of the inactive driver"):
        characterise.leak_gc(leak, 1.7, "tt_025C_1v80", [HEADER], tmp_path, {})


# OpenSTA

def timed(path, c_leak, form):
    net = tree.read_net(path)
    leaks = {k: (0.0, 0.0 if form == sta.INSTANCE else c_leak) for k in range(len(net.leaks))}
    wire = tree.build_tree(net, study.pin_caps_zero(net), leaks)
    return sta.TimedNet(net, wire, 3, form=form)


def test_the_instance_form_puts_the_held_off_cell_on_the_net_and_the_other_its_capacitance(tmp_path):
    design = sta.write_design([timed(NET, 2.36e-15, sta.INSTANCE), timed(NET, 2.36e-15, sta.CAPACITANCE)],
                              tmp_path)
    verilog, spef = design.verilog.read_text(), design.spef.read_text()
    assert "sky130_fd_sc_hd__ebufn_2 wired_ebufn_l500_leak0 (.A(1'b0), .TE_B(1'b1), .Z(wired_ebufn_l500_b));" in verilog
    assert "wired_ebufn_l500_cap_leak0" not in verilog
    instance = spef[spef.index("*D_NET wired_ebufn_l500_b "):spef.index("*D_NET wired_ebufn_l500_cap_b ")]
    capacitance = spef[spef.index("*D_NET wired_ebufn_l500_cap_b "):]
    assert "*I wired_ebufn_l500_leak0:Z B" in instance and "leak0" not in capacitance
    total = [float(text.split()[2]) for text in (instance, capacitance)]
    assert total[1] - total[0] == pytest.approx(2.36, abs=1e-6)


def test_the_capacitance_form_times_as_a_plain_net_of_the_same_capacitance(tmp_path):
    c_leak = 2.36e-15
    plain = tree.read_net(CASES / "nets" / "wired_plain_l500.toml")
    plain = dataclasses.replace(plain, capacitors=(tree.Capacitor("D", c_leak),))
    wire = tree.build_tree(plain, study.pin_caps_zero(plain), {})
    nets = [timed(NET, c_leak, sta.CAPACITANCE), sta.TimedNet(plain, wire, 3)]
    design = sta.write_design(nets, tmp_path)
    result = sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path, [sta.Run("wurc", sta.DEFAULT)])
    rows = {(row.net, row.edge): row for row in result.timings}
    for edge in ("rise", "fall"):
        one, other = rows[("wired_ebufn_l500", edge)], rows[("wired_plain_l500", edge)]
        assert one.form == sta.CAPACITANCE
        assert one.t_ab == pytest.approx(other.t_ab, rel=1e-3)
        assert one.t_ac[0] == pytest.approx(other.t_ac[0], rel=1e-3)


# the Liberty's off-state capacitance, measured a second way

def liberty_z_capacitance(text):
    pin = re.search(r'cell \("sky130_fd_sc_hd__ebufn_2"\).*?pin \("Z"\) \{(.*?)timing', text, re.S).group(1)
    return {key: float(re.search(rf"\b{key} : ([0-9.e+-]+);", pin).group(1)) * 1e-12
            for key in ("capacitance", "rise_capacitance", "fall_capacitance")}


def test_the_liberty_z_capacitance_is_the_ac_capacitance_over_the_swing(tmp_path):
    # charge over swing is the AC capacitance averaged over the levels it passes, each edge with A at the level
    # that Z goes to, as the Liberty run drives it
    stated = liberty_z_capacitance(OUR_LIBERTY.read_text())
    leak = tree.read_net(NET).leaks[0]
    levels = np.linspace(0.0, VDD, 19)
    averaged = {}
    for edge, high in (("rise", True), ("fall", False)):
        held = dataclasses.replace(leak, ties=(("A", high), ("TE_B", True)))
        found = characterise.leak_gcs([(held, level) for level in levels], "tt_025C_1v80", [HEADER], tmp_path,
                                      {EBUFN: ROOT / "build" / "extracted" / f"{EBUFN}.spice"})
        averaged[edge] = np.trapezoid([c for _, c in found], levels) / VDD
    assert stated["rise_capacitance"] == pytest.approx(averaged["rise"], rel=0.1)
    assert stated["fall_capacitance"] == pytest.approx(averaged["fall"], rel=0.1)
    assert stated["capacitance"] == pytest.approx((averaged["rise"] + averaged["fall"]) / 2, rel=0.1)


def test_the_largest_x_is_the_resistance_above_the_leak_times_its_conductance():
    # hand_leaky: 400 Ohm from B to M, where the leak hangs, and 600 Ohm on to the load, which leaks nothing
    net = tree.read_net(CASES / "sta" / "hand_leaky.toml")
    built = tree.build_tree(net, study.pin_caps_zero(net), {0: (50e-6, 1e-15)})
    assert study.largest_x(built) == pytest.approx(400 * 50e-6, rel=1e-12)
    built = tree.build_tree(net, study.pin_caps_zero(net), {0: (0.0, 1e-15)})
    assert study.largest_x(built) == 0.0

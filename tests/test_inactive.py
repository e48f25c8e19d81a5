import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from wurc import characterise, kit, linear, references, spice, sta, study, tree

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

def test_each_drivers_shortest_wired_net_carries_the_inactive_driver_with_its_input_high_too():
    nets = [tree.read_net(path) for path in sorted((CASES / "nets").glob("*wired_ebufn*.toml"))]
    ties = {}
    for net in nets:
        length = next(segment.length_um for segment in net.segments if segment.end == "C")
        ties.setdefault((net.driver_cell, net.driver_pin), {}).setdefault(length, set()).add(
            dict(net.leaks[0].ties)["A"])
    assert len(ties) == 6
    for driver, by_length in ties.items():
        assert by_length[min(by_length)] == {False, True}, driver
        assert all(found == {False} for length, found in by_length.items() if length != min(by_length)), driver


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
    assert g == pytest.approx(1 / 25e3, rel=0.005, abs=0)
    assert c == pytest.approx(3.3e-15, rel=0.005, abs=0)


def test_a_driver_leak_without_its_netlist_fails_naming_its_batch(tmp_path):
    leak = tree.read_net(NET).leaks[0]
    with pytest.raises(characterise.MeasureError, match="no netlist of the inactive driver"):
        characterise.leak_gc(leak, 1.7, "tt_025C_1v80", [HEADER], tmp_path, {})


# the capacitance an edge sees

def ramp(start, end, c, points=201, t_edge=100e-12):
    """A node ramped from start to end through a linear capacitor c: time, source current and voltage."""
    time = np.linspace(0.0, t_edge, points)
    voltage = start + (end - start) * time / t_edge
    return time, np.full(points, -c * (end - start) / t_edge), voltage


@pytest.mark.parametrize("start, end", [(0.0, VDD), (VDD, 0.0)])
def test_a_linear_capacitor_gives_back_its_capacitance_on_either_edge(start, end):
    assert characterise.threshold_capacitance(*ramp(start, end, 3e-15), VDD / 2, "here") == pytest.approx(
        3e-15, rel=1e-9, abs=0)


def test_the_charge_counts_up_to_the_threshold_alone():
    # 2 fF up to 0.9 V and 8 fF above it: a rising edge takes 2 fF and a falling one 8 fF
    time = np.linspace(0.0, 100e-12, 2001)
    for start, end, expected in ((0.0, VDD, 2e-15), (VDD, 0.0, 8e-15)):
        voltage = start + (end - start) * time / 100e-12
        slope = (end - start) / 100e-12
        current = -np.where(voltage < VDD / 2, 2e-15, 8e-15) * slope
        found = characterise.threshold_capacitance(time, current, voltage, VDD / 2, "here")
        assert found == pytest.approx(expected, rel=2e-3, abs=0)


@pytest.mark.parametrize("peak, crosses", [(VDD / 2 + 1e-6, True), (VDD / 2 - 1e-6, False)])
def test_a_node_just_short_of_the_threshold_fails(peak, crosses):
    time, current, voltage = ramp(0.0, peak, 3e-15)
    if crosses:
        assert characterise.threshold_capacitance(time, current, voltage, VDD / 2, "here") > 0
        return
    with pytest.raises(characterise.MeasureError, match="^here: the node never crosses 0.9 V"):
        characterise.threshold_capacitance(time, current, voltage, VDD / 2, "here")


@pytest.mark.parametrize("case, reason", [
    ("nan", "no usable waveform"),
    ("short", "no usable waveform"),
    ("on_threshold", "the node starts on the threshold"),
    ("negative", "no positive capacitance"),
])
def test_a_garbled_edge_run_fails(case, reason):
    time, current, voltage = ramp(0.0, VDD, 3e-15)
    if case == "nan":
        current[50] = np.nan
    elif case == "short":
        time, current, voltage = time[:3], current[:3], voltage[:3]
    elif case == "on_threshold":
        voltage = voltage + VDD / 2
    else:
        current = -current
    with pytest.raises(characterise.MeasureError, match=f"^here: .*{reason}"):
        characterise.threshold_capacitance(time, current, voltage, VDD / 2, "here")


def test_the_edge_runs_give_back_the_c_of_a_made_up_cell(tmp_path):
    # a stand-in of the cell's ports holding 1 MOhm and 3.3 fF from Z to ground, its level 1.7 V
    netlist = tmp_path / "made_up.spice"
    ports = " ".join(kit.cell_ports(EBUFN))
    netlist.write_text(f".subckt {EBUFN} {ports}\nrleak Z VGND 1meg\ncleak Z VGND 3.3f\n.ends\n")
    leak = tree.read_net(NET).leaks[0]
    (c_rise, c_fall), = characterise.edge_capacitances([(leak, 1.7)], "tt_025C_1v80", [HEADER], tmp_path,
                                                       {EBUFN: netlist})
    # by hand: the ramp of characterise.EDGE moves 1.7 V, so the rise reaches 0.9 V after 0.9 / 1.7 of it at a
    # mean 0.45 V, and the fall after 0.8 / 1.7 of it at a mean 1.3 V; the resistor's charge adds to the rise
    # and takes from the fall
    rise_s, fall_s = 0.9 / 1.7 * characterise.EDGE, 0.8 / 1.7 * characterise.EDGE
    assert c_rise == pytest.approx(3.3e-15 + 0.45 / 1e6 * rise_s / 0.9, rel=2e-3, abs=0)
    assert c_fall == pytest.approx(3.3e-15 - 1.3 / 1e6 * fall_s / 0.8, rel=2e-3, abs=0)


@pytest.mark.parametrize("start", [-1e-12, 100e-12])
def test_an_edge_the_run_misses_fails(start):
    with pytest.raises(characterise.MeasureError, match="^here: run from .* misses the edge"):
        characterise.threshold_capacitance(*ramp(0.0, VDD, 3e-15), VDD / 2, "here", start)


def test_an_edge_capacitance_is_refused_for_a_poly_leak_and_for_a_missing_netlist(tmp_path):
    poly = tree.read_net(CASES / "nets" / "wired_poly_l500.toml").leaks[0]
    with pytest.raises(characterise.MeasureError, match="only an inactive driver has an edge capacitance"):
        characterise.edge_capacitances([(poly, 1.7)], "tt_025C_1v80", [HEADER], tmp_path, {})
    leak = tree.read_net(NET).leaks[0]
    with pytest.raises(characterise.MeasureError, match="^leakedge_tt_025C_1v80_.*: no netlist of the inactive"):
        characterise.edge_capacitances([(leak, 1.7)], "tt_025C_1v80", [HEADER], tmp_path, {})


STEP_R = 20e3
STEP_DECK = """* a step through a resistor into the held-off cell
vs s 0 pwl(0 {v_start} 100p {v_start} 101p {v_end})
rs s n 20k
vpwr vpwr 0 {vdd}
@INSTANCE@
"""


@pytest.mark.parametrize("a_high", [False, True])
def test_each_edge_capacitance_is_the_one_that_times_a_step_through_a_resistor(tmp_path, a_high):
    # a second simulation: a 1 ps step through 20 kOhm into the cell tied as the net file ties it; a linear
    # capacitor C there reaches 50% after R C ln 2, so that time gives the C the edge saw
    held = dataclasses.replace(tree.read_net(NET).leaks[0], ties=(("A", a_high), ("TE_B", True)))
    netlists = {EBUFN: ROOT / "build" / "extracted" / f"{EBUFN}.spice"}
    (c_rise, c_fall), = characterise.edge_capacitances([(held, VDD)], "tt_025C_1v80", [HEADER], tmp_path, netlists)
    jobs = [spice.Job(edge, {"v_start": start, "v_end": VDD - start}) for edge, start in (("rise", 0.0),
                                                                                          ("fall", VDD))]
    runs = spice.run(STEP_DECK.replace("@INSTANCE@", held.instance("leak", "n", "vpwr", "0")), jobs,
                     includes=[HEADER, netlists[EBUFN]], analysis="tran 0.2p 1n 0 0.5p", vectors=["v(n)"],
                     batch="step", root=tmp_path)
    timed = {}
    for edge, data in runs.items():
        t, v = data[:, 0], data[:, 1]
        k = np.flatnonzero((v - VDD / 2) * (1 if edge == "rise" else -1) >= 0)[0]
        t50 = t[k - 1] + (VDD / 2 - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1])
        timed[edge] = (t50 - 100.5e-12) / (STEP_R * np.log(2))
    assert c_rise == pytest.approx(timed["rise"], rel=0.05, abs=0)
    assert c_fall == pytest.approx(timed["fall"], rel=0.05, abs=0)


# the trees of each edge

def test_each_edge_takes_its_own_capacitance_and_equal_ones_share_a_tree():
    net = tree.read_net(NET)
    pins = study.pin_caps_zero(net)
    d = tree.build_tree(net, pins, {0: (0.0, 0.0)}).nodes.index("D")
    trees = study.edge_trees(net, pins, {0: (4e-12, 2e-15, 6e-15)})
    assert trees["rise"].c_node[d] == 2e-15 and trees["fall"].c_node[d] == 6e-15
    assert trees["rise"].g_node[d] == trees["fall"].g_node[d] == 4e-12
    shared = study.edge_trees(net, pins, {0: (4e-12, 3e-15, 3e-15)})
    assert shared["rise"] is shared["fall"]
    assert study.unique_trees(trees) == [trees["rise"], trees["fall"]]


def test_each_edge_is_predicted_on_its_own_tree(monkeypatch):
    net = tree.read_net(NET)
    pins = study.pin_caps_zero(net)
    ramps = {True: linear.RampDriver(80e-12, 60e-12, 2000.0, True, VDD, 1e-15),
             False: linear.RampDriver(80e-12, 50e-12, 1500.0, False, VDD, 1e-15)}
    # one ramp-and-resistor driver for each edge, whatever the load, so that the trees alone tell the rows apart
    monkeypatch.setattr(study.drivers, "lookup_for_tree",
                        lambda models, cell, rising, *args: (ramps[rising], 1e-15))
    small, large = ({"rise": built, "fall": built} for built in
                    (tree.build_tree(net, pins, {0: (0.0, c)}) for c in (2e-15, 6e-15)))
    mixed = study.predict_tree(net, study.edge_trees(net, pins, {0: (0.0, 2e-15, 6e-15)}), None, VDD,
                               names=("stage",))
    alone = {edge: study.predict_tree(net, trees, None, VDD, names=("stage",))
             for edge, trees in (("rise", small), ("fall", large))}
    assert len(mixed) == 6
    for row in mixed:
        twin = next(other for other in alone[row.edge] if (other.edge, other.order) == (row.edge, row.order))
        assert (row.t_ab, row.t_ac) == (twin.t_ab, twin.t_ac)
    rise = next(row for row in mixed if (row.edge, row.order) == ("rise", 3))
    swapped = study.predict_tree(net, study.edge_trees(net, pins, {0: (0.0, 6e-15, 2e-15)}), None, VDD,
                                 names=("stage",))
    assert next(row for row in swapped if (row.edge, row.order) == ("rise", 3)).t_ab > rise.t_ab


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


class EbufnStudy:
    """The parts of a study that timed_nets reads, for the sample's ebufn net with C 2 fF rising, 6 fF falling."""

    def __init__(self):
        self.nets = [tree.read_net(NET)]
        self.leak_gc = {"wired_ebufn_l500": {0: (4e-12, 2e-15, 6e-15)}}
        self.predictions = []
        self.sections = {"wired_ebufn_l500": 3}


def test_the_capacitance_form_is_written_once_for_each_edge_with_its_capacitance(tmp_path):
    nets = sta.timed_nets(EbufnStudy())
    d = nets[0].wire.nodes.index("D")
    assert [(item.form, item.edges, item.wire.c_node[d]) for item in nets] == [
        (sta.INSTANCE, ("rise", "fall"), 0.0), (sta.CAPACITANCE, ("rise",), 2e-15),
        (sta.CAPACITANCE, ("fall",), 6e-15)]
    assert all(item.wire.g_node[d] == 0.0 for item in nets)
    design = sta.write_design(nets, tmp_path)
    assert [name.base for name in design.names] == ["wired_ebufn_l500", "wired_ebufn_l500_cap_rise",
                                                    "wired_ebufn_l500_cap_fall"]
    result = sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path, [sta.Run("wurc", sta.DEFAULT)])
    assert sorted((row.form, row.edge) for row in result.timings) == [
        (sta.CAPACITANCE, "fall"), (sta.CAPACITANCE, "rise"), (sta.INSTANCE, "fall"), (sta.INSTANCE, "rise")]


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
        assert one.t_ab == pytest.approx(other.t_ab, rel=1e-3, abs=0)
        assert one.t_ac[0] == pytest.approx(other.t_ac[0], rel=1e-3, abs=0)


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
    assert stated["rise_capacitance"] == pytest.approx(averaged["rise"], rel=0.1, abs=0)
    assert stated["fall_capacitance"] == pytest.approx(averaged["fall"], rel=0.1, abs=0)
    assert stated["capacitance"] == pytest.approx((averaged["rise"] + averaged["fall"]) / 2, rel=0.1, abs=0)


def test_the_largest_x_is_the_resistance_above_the_leak_times_its_conductance():
    # hand_leaky: 400 Ohm from B to M, where the leak hangs, and 600 Ohm on to the load, which leaks nothing
    net = tree.read_net(CASES / "sta" / "hand_leaky.toml")
    built = tree.build_tree(net, study.pin_caps_zero(net), {0: (50e-6, 1e-15)})
    assert study.largest_x(built) == pytest.approx(400 * 50e-6, rel=1e-12)
    built = tree.build_tree(net, study.pin_caps_zero(net), {0: (0.0, 1e-15)})
    assert study.largest_x(built) == 0.0

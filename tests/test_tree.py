"""Net file reader, its refusals, and the numeric tree."""

from pathlib import Path

import pytest

from wurc import kit
from wurc.tree import NetError, build_tree, read_net, sweep_groups, tree_from_arrays

CASES = Path(__file__).parent / "cases" / "engine"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

REFUSED = {
    "unknown_top_key": ("extra", "unknown key"),
    "unknown_segment_key": ("segment[0].lenght_um", "unknown key"),
    "missing_pin_key": ("load[0].pin", "missing key"),
    "missing_net_table": ("net", "missing key"),
    "missing_node": ("load[0].node", "missing node Z"),
    "unreached_node": ("segment[1]", "node X is not reached from B"),
    "loop": ("segment[2]", "closes a loop"),
    "self_loop": ("segment[1]", "loop from C to itself"),
    "duplicate_segment": ("segment[1]", "duplicate of segment[0]"),
    "duplicate_load": ("load[1]", "duplicate of load[0]"),
    "duplicate_capacitor": ("capacitor[1]", "duplicate of capacitor[0]"),
    "duplicate_leak": ("leak[1]", "duplicate of leak[0]"),
    "negative_length": ("segment[0].length_um", "negative value -0.001"),
    "negative_resistance": ("segment[0].r_ohm", "negative value -0.001"),
    "negative_segment_capacitance": ("segment[0].c_ff", "negative value -0.001"),
    "negative_capacitor": ("capacitor[0].c_ff", "negative value -0.001"),
    "negative_slew": ("net.driver.input_slew_ps", "negative value -0.001"),
    "zero_width": ("segment[0].width_um", "greater than zero"),
    "zero_poly_length": ("leak[0].l_um", "greater than zero"),
    "negative_poly_width": ("leak[0].w_um", "negative value -0.001"),
    "unknown_layer": ("segment[0].layer", "unknown layer met9"),
    "unknown_load_cell": ("load[0].cell", "unknown cell sky130_fd_sc_hd__nocell_1"),
    "unknown_driver_cell": ("net.driver.cell", "unknown cell sky130_fd_sc_hd__nocell_1"),
    "driver_pin_not_output": ("net.driver.pin", "D is not an output of sky130_fd_sc_hd__dfxtp_2"),
    "unknown_pin": ("load[0].pin", f"unknown pin E of {FLOP}"),
    "supply_pin": ("load[0].pin", "VPWR is a supply port"),
    "output_pin": ("load[0].pin", "Q is an output"),
    "unknown_device": ("leak[0].device", "unknown device sky130_fd_pr__res_nokit"),
    "unknown_inactive_driver": ("leak[0].cell", "unknown cell sky130_fd_sc_hd__nocell_1"),
    "unknown_leak_kind": ("leak[0].kind", "unknown leak kind diode"),
    "poly_leak_with_cell": ("leak[0].cell", "unknown key"),
    "layer_and_resistance": ("segment[0]", "not both"),
    "text_length": ("segment[0].length_um", "finite number"),
    "boolean_length": ("segment[0].length_um", "finite number"),
    "nan_resistance": ("segment[0].r_ohm", "finite number"),
    "segment_not_array": ("segment", "array of tables"),
    "garbled": ("toml", "line"),
}


# refusals

def test_every_refusal_file_has_a_case():
    assert {path.stem for path in (CASES / "refused").glob("*.toml")} == set(REFUSED)


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_refusal_names_file_key_and_reason(name):
    path = CASES / "refused" / f"{name}.toml"
    key, reason = REFUSED[name]
    with pytest.raises(NetError) as refused:
        read_net(path)
    assert str(refused.value).startswith(f"{path}: {key}: ")
    assert reason in str(refused.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(NetError, match="nothing.toml: file: cannot be read"):
        read_net(tmp_path / "nothing.toml")


# accepted files

def test_example_net_resolves_wires_from_the_kit():
    net = read_net(CASES / "accepted" / "stub_example.toml")
    assert (net.name, net.driver_cell, net.input_slew) == ("stub_li1_met1_l2000_poly30k",
                                                           "sky130_fd_sc_hd__dfxtp_2", 50e-12)
    assert [(s.start, s.end, s.layer) for s in net.segments] == [("B", "E", "met1"), ("E", "D", "li1"),
                                                                 ("E", "C", "met1")]
    assert (net.segments[1].r, net.segments[1].c) == kit.wire_rc("li1", 130)
    assert net.leaks[0].device == "sky130_fd_pr__res_high_po"
    assert (net.leaks[0].w_um, net.leaks[0].l_um) == (0.35, 32.0)


def test_zero_values_are_accepted():
    net = read_net(CASES / "accepted" / "zero_values.toml")
    assert net.input_slew == 0.0
    assert [(s.r, s.c) for s in net.segments[:3]] == [(0.0, 0.0), (0.0, 3e-15), (250.0, 0.0)]
    assert net.capacitors[0].c == 0.0


def test_width_sets_resistance_and_capacitance():
    net = read_net(CASES / "accepted" / "fanout_reversed.toml")
    met1 = kit.layers()["met1"]
    assert net.segments[1].r == pytest.approx(met1.r_per_sq * 150 / 0.28, rel=1e-12, abs=0)
    assert net.segments[1].c == pytest.approx((met1.c_area * 0.28 + 2 * met1.c_edge) * 150, rel=1e-12, abs=0)


# numeric tree

PIN_CAPS = {(FLOP, "D"): 1.5e-15, (FLOP, "CLK"): 1.7e-15, ("sky130_fd_sc_hd__dlclkp_4", "CLK"): 4e-15}


def fanout_tree():
    net = read_net(CASES / "accepted" / "fanout_reversed.toml")
    return net, build_tree(net, PIN_CAPS, {0: (1e-4, 2e-15), 1: (3e-6, 5e-15)})


def test_segments_are_oriented_from_b():
    net, tree = fanout_tree()
    assert tree.nodes == ["B", "T", "L1", "L2", "L3"]
    assert [tree.nodes[p] if p >= 0 else None for p in tree.parent] == [None, "B", "T", "T", "L2"]
    assert tree.r[1:].tolist() == [net.segments[0].r, net.segments[1].r, 1000.0, net.segments[3].r]


def test_levels_group_nodes_by_depth():
    _, tree = fanout_tree()
    assert [level.tolist() for level in tree.levels] == [[0], [1], [2, 3], [4]]


def test_lumped_elements_add_at_their_nodes():
    _, tree = fanout_tree()
    assert tree.g_node.tolist() == [0.0, 0.0, 0.0, 1e-4 + 3e-6, 0.0]
    assert tree.c_node == pytest.approx([1.7e-15, 5e-15, 1.5e-15, 7e-15, 5.5e-15], rel=1e-12, abs=0)
    assert tree.loads == [(f"L1/{FLOP}/D", 2), (f"L3/{FLOP}/D", 4),
                          ("L3/sky130_fd_sc_hd__dlclkp_4/CLK", 4), (f"B/{FLOP}/CLK", 0)]


def test_missing_pin_capacitance_is_refused():
    net = read_net(CASES / "accepted" / "stub_example.toml")
    with pytest.raises(NetError, match=r"load\[0\]: no pin capacitance"):
        build_tree(net, {}, {0: (1e-4, 1e-15)})


def test_missing_leak_values_are_refused():
    net = read_net(CASES / "accepted" / "stub_example.toml")
    with pytest.raises(NetError, match=r"leak\[0\]: no conductance"):
        build_tree(net, {(FLOP, "D"): 1e-15}, {})


@pytest.mark.parametrize("pin_cap, leak", [(-1e-18, (1e-4, 0.0)), (1e-15, (-1e-12, 0.0)), (1e-15, (1e-4, -1e-18)),
                                           (float("nan"), (1e-4, 0.0))])
def test_negative_lumped_value_is_refused(pin_cap, leak):
    net = read_net(CASES / "accepted" / "stub_example.toml")
    with pytest.raises(NetError, match="negative or missing"):
        build_tree(net, {(FLOP, "D"): pin_cap}, {0: leak})


def test_zero_lumped_values_are_accepted():
    net = read_net(CASES / "accepted" / "stub_example.toml")
    tree = build_tree(net, {(FLOP, "D"): 0.0}, {0: (0.0, 0.0)})
    assert tree.g_node.tolist() == [0.0] * 4 and tree.c_node.tolist() == [0.0] * 4


def test_child_before_parent_is_refused():
    with pytest.raises(ValueError, match="before its parent"):
        tree_from_arrays(["B", "X", "Y"], [-1, 2, 0], [0, 1, 1], [0, 1, 1], [0] * 3, [0] * 3, [])


def test_second_root_is_refused():
    with pytest.raises(ValueError, match="only node 0 may be the root"):
        tree_from_arrays(["B", "X"], [-1, -1], [0, 1], [0, 1], [0] * 2, [0] * 2, [])


def test_single_node_levels_join_into_chains():
    parent = [-1, 0, 1, 2, 2, 3, 5, 6]
    tree = tree_from_arrays([f"N{n}" for n in range(8)], parent, [1.0] * 8, [1.0] * 8, [0] * 8, [0] * 8, [])
    groups = [(chain, nodes.tolist()) for chain, nodes in sweep_groups(tree.levels)]
    assert groups == [(True, [1, 2]), (False, [3, 4]), (True, [5, 6, 7])]

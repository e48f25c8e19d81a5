import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from wurc import admittance, bench, references, study, tree
from wurc.drivers.common import DATA_HOLD, MIN_STEP, STEP_SHARE

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "nets"


def test_accept_refuses_just_under_85_percent():
    with pytest.raises(references.NetRefused, match="C settles"):
        study.accept("net", {"B": 1.7, "C": 0.849 * 1.8}, 1.8)


def test_accept_takes_just_over_85_percent():
    study.accept("net", {"B": 1.7, "C": 0.851 * 1.8}, 1.8)


def test_accept_names_the_lowest_node_in_either_order():
    with pytest.raises(references.NetRefused, match="B settles"):
        study.accept("net", {"B": 1.0, "C": 1.2}, 1.8)
    with pytest.raises(references.NetRefused, match="C settles"):
        study.accept("net", {"B": 1.2, "C": 1.0}, 1.8)


def example():
    net = tree.read_net(CASES / "example_net.toml")
    return net, tree.build_tree(net, {("sky130_fd_sc_hd__dfxtp_1", "D"): 2e-15}, {0: (1 / 30e3, 0.5e-15)})


def test_example_net_of_the_plan_is_read():
    net, built = example()
    assert set(built.nodes) == {"B", "E", "D", "C"}
    assert net.leaks[0].node == "D"


def element_total(lines, prefix):
    return sum(float(line.split()[3]) for line in lines if line.startswith(prefix))


def test_ladder_keeps_total_r_and_c():
    _, built = example()
    out = references.ladder(built, 7)
    assert element_total(out.lines, "r") == pytest.approx(built.r.sum(), rel=1e-6, abs=0)
    assert element_total(out.lines, "c") == pytest.approx(built.c.sum(), rel=1e-6, abs=0)
    assert sum(line.startswith("r") for line in out.lines) == 7 * 3


def test_ladder_leaves_out_zero_elements():
    net = tree.read_net(SAMPLE / "wired_plain_l0.toml")
    built = tree.build_tree(net, {("sky130_fd_sc_hd__dfxtp_1", "D"): 2e-15}, {})
    out = references.ladder(built, 4)
    node_c = out.spice_node[built.nodes.index("C")]
    node_e = out.spice_node[built.nodes.index("E")]
    assert node_c == node_e
    assert not any(float(line.split()[3]) == 0.0 for line in out.lines)


def test_discretised_tree_keeps_y0_and_y1():
    _, built = example()
    exact = admittance.upstream(built).y_node[0]
    for count in (1, 5):
        lumped = admittance.upstream(references.discretise(built, count)).y_node[0]
        assert lumped[0] == pytest.approx(exact[0], rel=1e-12, abs=0)
        # a pi section carries the distributed y1 only to order x, so compare loosely
        assert lumped[1] == pytest.approx(exact[1], rel=0.02, abs=0)


def test_driver_off_the_list_is_not_read(tmp_path):
    shutil.copy(SAMPLE / "wired_plain_l0.toml", tmp_path / "a.toml")
    (tmp_path / "b.toml").write_text((SAMPLE / "wired_plain_l0.toml").read_text().replace(
        "sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dlxtp_1"))
    kept = study.sample_nets(["sky130_fd_sc_hd__dfxtp_2"], tmp_path)
    assert [net.driver_cell for net in kept] == ["sky130_fd_sc_hd__dfxtp_2"]
    assert study.sample_nets(["sky130_fd_sc_hd__dlxtp_1"], tmp_path)[0].driver_cell == "sky130_fd_sc_hd__dlxtp_1"


def test_signed_off_drivers_are_read_from_the_arc_list_alone(tmp_path):
    assert study.signed_off_cells() == ["sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfrbp_1",
                                        "sky130_fd_sc_hd__sdfxtp_4", "sky130_fd_sc_hd__dlxtp_1",
                                        "sky130_fd_sc_hd__dlclkp_4"]
    arcs = tmp_path / "arcs.toml"
    arcs.write_text('[sky130_fd_sc_hd__dlxtp_1.tt_025C_1v80]\nstage = ["Q rise"]\nthevenin = []\n')
    assert study.signed_off_cells(arcs) == ["sky130_fd_sc_hd__dlxtp_1"]


@pytest.mark.parametrize("text", ["", "edges = 1\n", "[sky130_fd_sc_hd__dfxtp_2\n"])
def test_a_missing_or_garbled_arc_list_of_drivers_fails(tmp_path, text):
    arcs = tmp_path / "arcs.toml"
    arcs.write_text(text)
    with pytest.raises(ValueError, match="arcs.toml"):
        study.signed_off_cells(arcs)


def test_crossing_missing_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(references.MeasureError):
        references.crossing_after(t, np.zeros_like(t), 0.9, True, 0.0, "run")


def test_crossing_before_start_is_not_taken():
    t = np.linspace(0, 1e-9, 11)
    v = np.where(t < 0.5e-9, 1.8, 0.0)
    with pytest.raises(references.MeasureError):
        references.crossing_after(t, v, 0.9, True, 0.6e-9, "run")


def test_unsettled_level_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(references.MeasureError, match="not settled"):
        references.settled(t, 1.8 * t / 10e-9, 10e-9, 1.8, "run")
    assert references.settled(t, np.full_like(t, 1.7), 10e-9, 1.8, "run") == pytest.approx(1.7)


@pytest.fixture(scope="module")
def typical():
    return study.Setting.for_study("tt_025C_1v80", study.signed_off_cells())


def test_net_just_under_85_percent_is_refused_and_one_just_over_taken(typical):
    under = tree.read_net(CASES / "levels" / "wired_poly_just_under_85.toml")
    over = tree.read_net(CASES / "levels" / "wired_poly_just_over_85.toml")
    levels = study.dc_levels([under, over], typical)
    vdd = typical.corner.vdd
    assert 0.845 * vdd < levels[under.name]["C"] < 0.85 * vdd
    assert 0.85 * vdd < levels[over.name]["C"] < 0.855 * vdd
    with pytest.raises(references.NetRefused, match="wired_poly_just_under_85: C settles"):
        study.accept(under.name, {"B": levels[under.name]["B"], "C": levels[under.name]["C"]}, vdd)
    study.accept(over.name, {"B": levels[over.name]["B"], "C": levels[over.name]["C"]}, vdd)


def test_operating_point_level_matches_the_settled_transient(typical):
    # the level comes from an operating point; the transistor reference's transient must settle there
    net = tree.read_net(SAMPLE / "wired_poly_l0.toml")
    level = study.dc_levels([net], typical)[net.name]["B"]
    built = tree.build_tree(net, {("sky130_fd_sc_hd__dfxtp_1", "D"): 0.0}, {0: (0.0, 0.0)})
    includes = typical.with_cells(references.driver_cells([net]))
    run = references.placement(net, built, 1, None, 0)
    block = references.transistor_block(run, "n0_", includes)
    data = references.run_joined((references.DECKS / "net_tran.sp").read_text(), [block], includes=includes,
                                 analysis=references.deck_analysis([run]), batch="test_level_transient",
                                 root=typical.root)[0]
    fall_edge = run.timing.second - run.timing.ramp / 2
    settled = references.settled(data[:, 0], data[:, 2], fall_edge, typical.corner.vdd, "test", run.window)
    assert abs(settled - level) < 1e-3


@pytest.mark.parametrize("name", ["dfrbp_1_wired_poly_l0", "dfrbp_1_qn_wired_poly_l600", "sdfxtp_4_wired_poly_l0",
                                  "dlxtp_1_wired_poly_l0", "dlclkp_4_wired_poly_l0"])
def test_every_driver_holds_its_net_high_for_the_levels(name):
    # an operating point straight at the holding inputs left dfrbp_1 Q, sdfxtp_4 and dlclkp_4 low
    net = tree.read_net(SAMPLE / f"{name}.toml")
    setting = study.Setting.for_study("tt_025C_1v80", [net.driver_cell])
    level = study.dc_levels([net], setting)[name]["B"]
    assert 0.85 * setting.corner.vdd < level < setting.corner.vdd


class OutsideGrid:
    """Driver models whose every lookup lies outside the fit grid."""

    def arc(self, cell, rising, model="stage", pin=None):
        raise study.drivers.GridError(f"{cell}: c = 1 pF is outside the fit grid")

    def pin(self, cell, pin=None):
        return pin or "Q"


def test_lookup_outside_the_grid_is_a_full_miss_not_a_stop():
    net, built = example()
    rows = study.predict_tree(net, {"rise": built, "fall": built}, OutsideGrid(), 1.8)
    assert len(rows) == 12
    assert {(row.model, row.edge, row.order) for row in rows} == {
        (model, edge, order) for model in ("stage", "thevenin") for edge in ("rise", "fall") for order in (1, 2, 3)}
    assert all(row.miss and "outside the fit grid" in row.miss for row in rows)
    assert bench.error_pct(rows[0].t_ab, 300e-12) == bench.MISS_PCT


# reference timing

def timing_of(slew_ps, settle):
    net = replace(tree.read_net(SAMPLE / "fanout2_d.toml"), input_slew=slew_ps * 1e-12)
    return references.placement(net, None, 1, settle, 0)


@pytest.mark.parametrize("settle, slew_ps, period_ns, window_ns", [
    (5e-9, 80, 5 + 1.25 + 0.08 / 0.6, 1.25),          # the window a quarter of the settle time
    (10e-9, 80, 10 + 2 + 0.08 / 0.6, 2),              # the window at most 2 ns
    (0.2e-9, 80, 2, 0.1),                             # at least 2 ns from edge to edge
    (0.2e-9, 1500, 10, 0.1),                          # two 2.5 ns ramps in each input phase
    (None, 80, 20, 2),                                # no prediction at all
])
def test_run_timing_follows_the_settle_time(settle, slew_ps, period_ns, window_ns):
    run = timing_of(slew_ps, settle)
    timing = run.timing
    ramp = slew_ps * 1e-12 / 0.6
    assert timing.first == pytest.approx(references.LEAD + ramp / 2, abs=1e-12)
    assert timing.second - timing.first == pytest.approx(period_ns * 1e-9, abs=2e-12)
    assert timing.back - timing.first == pytest.approx(period_ns * 1e-9 / 2, abs=2e-12)
    assert timing.data_at - timing.back == pytest.approx(ramp / 2 + DATA_HOLD, abs=2e-12)
    assert run.window == pytest.approx(window_ns * 1e-9)
    assert timing.step == pytest.approx(max(MIN_STEP, STEP_SHARE * ramp))


def test_maximum_step_follows_the_faster_of_the_input_ramp_and_the_output_swing():
    assert references.max_step(2.5e-9, None) == pytest.approx(2.5e-9 / 80)
    assert references.max_step(2.5e-9, 1.2e-9) == pytest.approx(2e-9 / 80)
    assert references.max_step(2.5e-9, 0.1e-9) == MIN_STEP
    assert references.max_step(0.1e-9, 1.2e-9) == MIN_STEP


def test_a_slow_net_settles_and_runs_to_the_end(typical):
    # 7 mm of met1 behind a 230 um li1 start settles in about 93 ns by the prediction, far past a fixed 20 ns period
    net = tree.read_net(CASES / "settle" / "fanout4_li1_start_7mm.toml")
    models = study.drivers.read_models(typical.root / "drivers" / "tt_025C_1v80.toml")
    result = study.run_study(typical, models, [net])
    stage = references.stage_of(models, net)
    built = result.trees[net.name]["rise"]
    assert result.trees[net.name]["fall"] is built
    settle = references.tree_settle(built, stage, references.ramp_of(net), typical.corner.vdd)
    predicted = max(references.settle_times(built, result.predictions, typical.corner.vdd).values())
    assert settle >= 0.9 * predicted
    run = references.placement(net, built, 1, settle, 0)
    assert run.timing.second - run.timing.first > 4 * references.FALLBACK_PERIOD
    assert {(row.kind, row.model, row.edge) for row in result.transistor + result.rc_reference} == {
        (kind, model, edge) for kind, model in (("transistor", ""), ("rc_reference", "stage"),
                                                ("rc_reference", "thevenin")) for edge in ("rise", "fall")}
    for row in result.transistor + result.rc_reference:
        assert all(np.isfinite([row.t_ab, row.slew_b, *row.t_ac, *row.slew_load])), (row.kind, row.model, row.edge)
        assert len(row.t_ac) == 4


# the driver in the net decks

DECK_CASES = CASES / "decks"
STIMULUS_TAIL = "{n1_back - n1_ramp / 2} {vdd} {n1_back + n1_ramp / 2} 0"

DRIVER_LINES = {
    "flop": [
        "vn1_in n1_in 0 pwl(0 0 {n1_first - n1_ramp / 2} 0 {n1_first + n1_ramp / 2} {vdd} " + STIMULUS_TAIL,
        "+ {n1_second - n1_ramp / 2} 0 {n1_second + n1_ramp / 2} {vdd})",
        "vn1_d n1_d 0 pwl(0 {vdd} {n1_data_at} {vdd} {n1_data_at + 5e-11} 0)",
        "xn1_drv n1_in n1_d 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dfxtp_2",
        ".nodeset v(n1_b)=0 v(xn1_drv.a_1059_315#)={vdd}",
    ],
    "latch": [
        "vn1_in n1_in 0 pwl(0 0 {n1_first - n1_ramp / 2} 0 {n1_first + n1_ramp / 2} {vdd} " + STIMULUS_TAIL,
        "+ {n1_second - n1_ramp / 2} 0 {n1_second + n1_ramp / 2} {vdd})",
        "vn1_d n1_d 0 pwl(0 {vdd} {n1_data_at} {vdd} {n1_data_at + 5e-11} 0)",
        "xn1_drv n1_d n1_in 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dlxtp_1",
        ".nodeset v(n1_b)=0 v(xn1_drv.a_713_21#)={vdd}",
    ],
    "clock_gate": [
        "vn1_in n1_in 0 pwl(0 0 {n1_first - n1_ramp / 2} 0 {n1_first + n1_ramp / 2} {vdd} "
        "{n1_second - n1_ramp / 2} {vdd} {n1_second + n1_ramp / 2} 0)",
        "xn1_drv n1_in vpwr 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dlclkp_4",
        ".nodeset v(n1_b)=0 v(xn1_drv.a_953_297#)={vdd}",
    ],
    "inverted": [
        "vn1_in n1_in 0 pwl(0 0 {n1_first - n1_ramp / 2} 0 {n1_first + n1_ramp / 2} {vdd} " + STIMULUS_TAIL,
        "+ {n1_second - n1_ramp / 2} 0 {n1_second + n1_ramp / 2} {vdd})",
        "vn1_d n1_d 0 pwl(0 0 {n1_data_at} 0 {n1_data_at + 5e-11} {vdd})",
        "xn1_drv n1_in n1_d vpwr 0 0 vpwr vpwr n1_drv_q n1_b sky130_fd_sc_hd__dfrbp_1",
        ".nodeset v(n1_b)=0 v(xn1_drv.a_1847_47#)={vdd}",
    ],
}

LEVEL_LINES = {
    "flop": [
        "vn1_d n1_d 0 {vdd}",
        "xn1_drv in n1_d 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dfxtp_2",
        ".nodeset v(n1_b)={vdd} v(xn1_drv.a_1059_315#)=0",
    ],
    "latch": [
        "vn1_d n1_d 0 {vdd}",
        "xn1_drv n1_d in 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dlxtp_1",
        ".nodeset v(n1_b)={vdd} v(xn1_drv.a_713_21#)=0",
    ],
    "clock_gate": [
        "xn1_drv in vpwr 0 0 vpwr vpwr n1_b sky130_fd_sc_hd__dlclkp_4",
        ".nodeset v(n1_b)={vdd} v(xn1_drv.a_953_297#)=0",
    ],
    "inverted": [
        "vn1_d n1_d 0 0",
        "xn1_drv in n1_d vpwr 0 0 vpwr vpwr n1_drv_q n1_b sky130_fd_sc_hd__dfrbp_1",
        ".nodeset v(n1_b)={vdd} v(xn1_drv.a_1847_47#)=0",
    ],
}


def deck_case(name):
    net = tree.read_net(DECK_CASES / f"{name}.toml")
    setting = study.Setting.for_study("tt_025C_1v80", [net.driver_cell])
    return net, setting.with_cells(references.driver_cells([net]))


@pytest.mark.parametrize("name", sorted(DRIVER_LINES))
def test_transistor_deck_drives_the_net_as_the_driver_is_described(name):
    net, includes = deck_case(name)
    run = references.placement(net, tree.build_tree(net, study.pin_caps_zero(net), {}), 1, None, 0)
    block = references.transistor_block(run, "n1_", includes)
    assert block.lines[1:1 + len(DRIVER_LINES[name])] == DRIVER_LINES[name]
    assert block.vectors[:2] == ["v(n1_in)", "v(n1_b)"]
    assert set(block.params) == {"n1_first", "n1_back", "n1_data_at", "n1_second", "n1_ramp"}


@pytest.mark.parametrize("name", sorted(LEVEL_LINES))
def test_level_deck_holds_the_net_high_from_the_shared_input(name):
    net, includes = deck_case(name)
    block, labels = study.level_block(net, "n1_", includes)
    assert block.lines[1:1 + len(LEVEL_LINES[name])] == LEVEL_LINES[name]
    assert labels == ["B", "C"]
    assert not any(line.startswith("xn1_load") for line in block.lines)


def test_input_edge_of_each_output_edge():
    # T_AB runs from the input's crossing in this direction: a clock gate's output falls with its input
    net, _ = deck_case("clock_gate")
    cell, _ = references.driver_of(net)
    assert (cell.input_rises(True), cell.input_rises(False)) == (True, False)
    net, _ = deck_case("latch")
    cell, _ = references.driver_of(net)
    assert (cell.input_rises(True), cell.input_rises(False)) == (True, True)


def test_net_whose_driver_has_no_description_is_refused(typical):
    net = tree.read_net(DECK_CASES / "undescribed_driver.toml")
    reason = f"{net.path}: net.driver.cell: .*no \\[driver.sky130_fd_sc_hd__inv_2\\] table"
    with pytest.raises(references.NetRefused, match=reason):
        study.dc_levels([net], typical)
    with pytest.raises(references.NetRefused, match=reason):
        study.run_study(typical, None, [net])


def test_driver_pin_without_a_model_is_refused():
    net = replace(tree.read_net(DECK_CASES / "flop.toml"), driver_pin="Q_N")
    with pytest.raises(references.NetRefused, match="flop.toml: net.driver.pin: Q_N is not a modelled output"):
        references.driver_of(net)


# joined decks

RC_NET = [
    "v{p}in {p}in 0 pwl(0 0 {{{p}at}} 0 {{{p}at + 100p}} 1)",
    "r{p}1 {p}in {p}out {r}",
    "c{p}1 {p}out 0 1p",
]


def rc_block(prefix, r, at):
    return references.Block(prefix, [line.format(p=prefix, r=r) for line in RC_NET], [f"v({prefix}out)"],
                       {f"{prefix}at": at})


def test_joined_deck_returns_each_nets_own_waveform(tmp_path):
    template = "* two rc nets\n@NETS@\n"
    blocks = [rc_block("a_", 1e3, 0.2e-9), rc_block("b_", 4e3, 0.5e-9)]
    options = {"includes": [], "analysis": "tran 5p 8n 0 5p", "root": tmp_path}
    joined = references.run_joined(template, blocks, batch="joined", **options)
    alone = [references.run_joined(template, [block], batch=f"alone_{block.name}", **options)[0] for block in blocks]
    grid = np.linspace(0.0, 8e-9, 801)
    for together, single in zip(joined, alone):
        assert together.shape[1] == 2
        expected = np.interp(grid, single[:, 0], single[:, 1])
        assert np.max(np.abs(np.interp(grid, together[:, 0], together[:, 1]) - expected)) < 1e-4

    # the two nets differ by far more than that, so a swap of their columns would fail
    first, second = (np.interp(grid, data[:, 0], data[:, 1]) for data in joined)
    assert np.max(np.abs(first - second)) > 0.1


# the transistor run's settle time, from the tree's own R and C

def test_elmore_bound_of_a_two_segment_chain_against_a_hand_calculation():
    r1, c1, r2, c2, c_load, c_b = 1e3, 20e-15, 4e3, 10e-15, 5e-15, 3e-15
    built = tree.tree_from_arrays(["B", "N1", "N2"], [-1, 0, 1], [0.0, r1, r2], [0.0, c1, c2], [0.0, 0.0, 1e-5],
                                  [c_b, 0.0, c_load], [("N2", 2)])
    wire, total = references.elmore_bound(built)
    assert total == pytest.approx(c_b + c1 + c2 + c_load, rel=1e-12)
    assert wire == pytest.approx(r1 * (c1 / 2 + c2 + c_load) + r2 * (c2 / 2 + c_load), rel=1e-12)

    # the deeper branch of a fork sets the bound, in either order of the branches
    for order in (1, -1):
        branches = [(r1, c1), (r2, c2)][::order]
        forked = tree.tree_from_arrays(["B", "X", "Y"], [-1, 0, 0], [0.0, *(r for r, _ in branches)],
                                       [0.0, *(c for _, c in branches)], [0.0] * 3, [0.0] * 3, [("X", 1)])
        assert references.elmore_bound(forked)[0] == pytest.approx(max(r1 * c1, r2 * c2) / 2, rel=1e-12)

import io
import math

import pytest

from wurc import accuracy, bench, drivers, references, study
from wurc.accuracy import AccuracyError
from wurc.bench import BenchError, error_pct, worst


def test_error_is_share_of_reference():
    assert error_pct(105e-12, 100e-12) == pytest.approx(5.0)
    assert error_pct(95e-12, 100e-12) == pytest.approx(-5.0)


def test_error_uses_knee_under_40ps():
    # 2 ps on a 20 ps delay is 5% of the 40 ps knee, not 10%
    assert error_pct(22e-12, 20e-12) == pytest.approx(5.0)


def test_knee_boundary_on_either_side():
    assert error_pct(41e-12, 40e-12) == pytest.approx(2.5)
    assert error_pct(40.1e-12 + 1e-12, 40.1e-12) == pytest.approx(100 / 40.1)
    assert error_pct(39.9e-12 + 1e-12, 39.9e-12) == pytest.approx(2.5)


def test_missed_crossing_is_a_full_miss():
    assert error_pct(math.nan, 100e-12) == bench.MISS_PCT
    assert error_pct(None, 100e-12) == bench.MISS_PCT


@pytest.mark.parametrize("reference", [math.nan, None, math.inf])
def test_missing_reference_fails(reference):
    with pytest.raises(AccuracyError):
        error_pct(100e-12, reference)


def test_worst_by_magnitude_in_both_orders():
    pairs = [("a", 3.0), ("b", -4.5)]
    assert worst(pairs) == accuracy.Worst(4.5, "b")
    assert worst(reversed(pairs)) == accuracy.Worst(4.5, "b")
    pairs = [("a", 4.5), ("b", -3.0)]
    assert worst(pairs) == accuracy.Worst(4.5, "a")
    assert worst(reversed(pairs)) == accuracy.Worst(4.5, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(AccuracyError):
        worst([])


def test_value_just_past_bound_is_printed_past_it(capsys):
    # 5.01 ps on 100 ps against the 5% bound
    value = error_pct(105.01e-12, 100e-12)
    bench.print_worst({"driver_delay_error_pct": [("net", value)]}, log=io.StringIO())
    printed = capsys.readouterr().out.strip()
    assert printed == "driver_delay_error_pct = 5.0100"
    assert float(printed.split("=")[1]) > 5.0


def reference(net, edge, t_ab, t_ac):
    return references.Reference(net, "transistor", edge, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12])


def prediction(net, edge, order, t_ab, t_ac, model="stage"):
    return study.Prediction(net, model, edge, order, None, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12], 1e-15,
                            None)


class Net:
    def __init__(self, name, leaky):
        self.name = name
        self.leaks = [object()] if leaky else []


def result(predictions, transistor, rc):
    return study.Study([Net("plain", False), Net("leaky", True)], {}, {}, {}, predictions, {}, transistor, rc)


def test_leaky_class_holds_only_leaky_nets():
    refs = [reference(name, edge, 100e-12, 200e-12) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    preds = [prediction("plain", "rise", 3, 110e-12, 200e-12), prediction("plain", "fall", 3, 100e-12, 200e-12),
             prediction("leaky", "rise", 3, 103e-12, 200e-12), prediction("leaky", "fall", 3, 100e-12, 200e-12)]
    classes = bench.net_classes(result(preds, refs, refs))
    assert worst(classes["driver_delay_error_pct"]).value == pytest.approx(10.0)
    assert worst(classes["leaky_driver_delay_error_pct"]).value == pytest.approx(3.0)


def test_missing_transistor_reference_fails():
    preds = [prediction("plain", "rise", 3, 110e-12, 200e-12)]
    with pytest.raises(BenchError):
        bench.net_classes(result(preds, [], []))


def test_orders_land_in_their_own_rows():
    refs = [reference("plain", "rise", 100e-12, 200e-12)]
    preds = [prediction("plain", "rise", 1, 150e-12, 250e-12), prediction("plain", "rise", 3, 101e-12, 201e-12)]
    classes = bench.net_classes(result(preds, refs, refs))
    assert worst(classes["order1_driver_delay_error_pct"]).value == pytest.approx(50.0)
    assert worst(classes["driver_delay_error_pct"]).value == pytest.approx(1.0)


# signed-off arcs

CELL = "sky130_fd_sc_hd__dfxtp_2"


class DrivenNet(Net):
    def __init__(self, name, leaky):
        super().__init__(name, leaky)
        self.driver_cell = CELL
        self.driver_pin = ""


def driven_result(predictions, transistor):
    return study.Study([DrivenNet("plain", False), DrivenNet("leaky", True)], {}, {}, {}, predictions, {},
                       transistor, transistor)


def edge_cases():
    # the falling edge misses by far more than the rising one, in both nets
    refs = [reference(name, edge, 100e-12, 200e-12) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    preds = [prediction("plain", "rise", 3, 102e-12, 200e-12), prediction("plain", "fall", 3, 130e-12, 200e-12),
             prediction("leaky", "rise", 3, 103e-12, 200e-12), prediction("leaky", "fall", 3, 120e-12, 200e-12)]
    return preds, refs


@pytest.mark.parametrize("order", [1, -1])
def test_an_edge_off_the_list_enters_no_gating_figure(order):
    preds, refs = edge_cases()
    classes = bench.net_classes(driven_result(preds[::order], refs), {"stage": {CELL: ["Q rise"]}})
    assert worst(classes["driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(3.0), "leaky rise")
    assert worst(classes["leaky_driver_delay_error_pct"]).value == pytest.approx(3.0)


def test_the_left_out_edges_are_the_others_and_print_as_not_signed_off():
    preds, refs = edge_cases()
    signed = {"stage": {CELL: ["Q rise"]}}
    assert bench.left_out(signed) == {"stage": {CELL: ["Q fall"]}}
    classes = bench.net_classes(driven_result(preds, refs), bench.left_out(signed))
    assert worst(classes["driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(30.0), "plain fall")
    log = io.StringIO()
    bench.print_left_out(classes, log=log)
    assert "not signed off: driver_delay_error_pct: 30.0000 at plain fall" in log.getvalue()
    assert "order1" not in log.getvalue()


def test_a_cell_with_no_signed_off_edge_has_an_empty_gating_class():
    preds, refs = edge_cases()
    classes = bench.net_classes(driven_result(preds, refs), {"stage": {CELL: []}})
    with pytest.raises(AccuracyError):
        worst(classes["driver_delay_error_pct"])


def write_arcs(tmp_path, text):
    path = tmp_path / "arcs.toml"
    path.write_text(text)
    return path


CORNER = "tt_025C_1v80"
ARC = f"[{CELL}.{CORNER}]\n"


def test_signed_off_arcs_are_read_per_cell_corner_and_model(tmp_path):
    path = write_arcs(tmp_path, f'{ARC}stage = ["Q rise"]\nthevenin = []\n')
    assert study.signed_off_arcs([CELL], CORNER, "stage", path) == {CELL: ["Q rise"]}
    assert study.signed_off_arcs([CELL], CORNER, "thevenin", path) == {CELL: []}
    path = write_arcs(tmp_path, f'{ARC}stage = ["Q fall", "Q rise"]\nthevenin = ["Q fall"]\n')
    assert study.signed_off_arcs([CELL], CORNER, "stage", path) == {CELL: ["Q fall", "Q rise"]}
    assert study.signed_off_arcs([CELL], CORNER, "thevenin", path) == {CELL: ["Q fall"]}


@pytest.mark.parametrize("text, reason", [
    ("", "is missing"),
    (f'[{CELL}.ss_n40C_1v60]\nstage = ["Q rise"]\nthevenin = []\n', "is missing"),
    (f'{ARC}stage = ["rise"]\nthevenin = []\n', "stage must list edges of"),
    (f'{ARC}stage = ["Q rise", "Q rise"]\nthevenin = []\n', "stage must list edges of"),
    (f'{ARC}stage = "Q rise"\nthevenin = []\n', "stage must list edges of"),
    (f'{ARC}stage = ["Q rise"]\n', "must give exactly stage and thevenin"),
    (f'{ARC}stage = ["Q rise"]\nthevenin = []\nnote = "x"\n', "must give exactly stage and thevenin"),
    (f'[{CELL}.{CORNER}\nstage = ["Q rise"]\n', "arcs.toml"),
])
def test_a_missing_or_garbled_arc_list_fails(tmp_path, text, reason):
    with pytest.raises(ValueError, match=reason):
        study.signed_off_arcs([CELL], CORNER, "stage", write_arcs(tmp_path, text))


def test_an_unknown_driver_model_fails(tmp_path):
    path = write_arcs(tmp_path, f'{ARC}stage = ["Q rise"]\nthevenin = []\n')
    with pytest.raises(ValueError, match="no driver model 'ramp'"):
        study.signed_off_arcs([CELL], CORNER, "ramp", path)


def test_a_missing_arc_file_fails(tmp_path):
    with pytest.raises(ValueError, match="absent.toml"):
        study.signed_off_arcs([CELL], CORNER, "stage", tmp_path / "absent.toml")


def test_the_committed_arc_list_names_every_signed_off_cell():
    cells = study.signed_off_cells()
    for model in ("stage", "thevenin"):
        assert set(study.signed_off_arcs(cells, CORNER, model)) == set(cells)


# the thevenin model's figures

def test_thevenin_figures_are_taken_over_every_arc_run_until_one_is_signed_off(tmp_path):
    path = write_arcs(tmp_path, f'{ARC}stage = ["Q rise"]\nthevenin = []\n')
    assert bench.gating_arcs([CELL], CORNER, path) == {"stage": {CELL: ["Q rise"]},
                                                       "thevenin": {CELL: ["Q rise", "Q fall"]}}
    path = write_arcs(tmp_path, f'{ARC}stage = ["Q rise"]\nthevenin = ["Q fall"]\n')
    assert bench.gating_arcs([CELL], CORNER, path) == {"stage": {CELL: ["Q rise"]}, "thevenin": {CELL: ["Q fall"]}}


def thevenin_cases():
    # the stage model is exact; the thevenin model misses the plain net's fall by 6% and the leaky net's rise by
    # 4%, and the leaky fall's path by 12%
    refs = [reference(name, edge, 100e-12, 200e-12) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    preds = [prediction(name, edge, 3, 100e-12, 200e-12) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    preds += [prediction("plain", "rise", 3, 101e-12, 200e-12, "thevenin"),
              prediction("plain", "fall", 3, 106e-12, 202e-12, "thevenin"),
              prediction("leaky", "rise", 3, 96e-12, 198e-12, "thevenin"),
              prediction("leaky", "fall", 3, 100e-12, 224e-12, "thevenin"),
              prediction("plain", "fall", 1, 190e-12, 290e-12, "thevenin")]
    return preds, refs


@pytest.mark.parametrize("order", [1, -1])
def test_thevenin_rows_take_their_own_worst_in_either_order(order):
    preds, refs = thevenin_cases()
    signed = {"stage": {CELL: ["Q rise", "Q fall"]}, "thevenin": {CELL: ["Q rise", "Q fall"]}}
    classes = bench.net_classes(driven_result(preds[::order], refs), signed)
    assert worst(classes["thevenin_driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(6.0), "plain fall")
    assert worst(classes["thevenin_path_error_pct"]) == accuracy.Worst(pytest.approx(12.0), "leaky fall load 0")

    # the stage model's rows see none of it, and the thevenin order-1 row enters no figure of the bench
    assert worst(classes["driver_delay_error_pct"]).value == 0.0
    assert classes["order1_driver_delay_error_pct"] == []
    assert len(classes["thevenin_driver_delay_error_pct"]) == 4


def test_thevenin_rows_on_the_signed_off_thevenin_arcs_alone():
    preds, refs = thevenin_cases()
    signed = {"stage": {CELL: ["Q rise", "Q fall"]}, "thevenin": {CELL: ["Q rise"]}}
    classes = bench.net_classes(driven_result(preds, refs), signed)
    assert worst(classes["thevenin_driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(4.0), "leaky rise")
    classes = bench.net_classes(driven_result(preds, refs), bench.left_out(signed))
    assert worst(classes["thevenin_driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(6.0), "plain fall")


@pytest.mark.parametrize("figure, bound", [("thevenin_driver_delay_error_pct", 5.0),
                                           ("thevenin_path_error_pct", 10.0)])
def test_a_thevenin_value_just_past_its_bound_is_printed_past_it(capsys, figure, bound):
    value = error_pct((100 + bound + 0.01) * 1e-12, 100e-12)
    bench.print_worst({figure: [("net", value)]}, log=io.StringIO())
    printed = capsys.readouterr().out.strip()
    assert printed == f"{figure} = {bound + 0.01:.4f}"


def test_a_thevenin_delay_under_the_knee_is_a_share_of_40_ps():
    # 2.1 ps on a 30 ps delay is 5.25% of 40 ps, past the bound, where 7% of the delay itself would be further
    refs = [reference("plain", "rise", 30e-12, 60e-12)]
    preds = [prediction("plain", "rise", 3, 30e-12, 60e-12), prediction("plain", "rise", 3, 32.1e-12, 60e-12,
                                                                        "thevenin")]
    signed = {"stage": {CELL: ["Q rise"]}, "thevenin": {CELL: ["Q rise"]}}
    classes = bench.net_classes(driven_result(preds, refs), signed)
    assert worst(classes["thevenin_driver_delay_error_pct"]).value == pytest.approx(5.25)


# the drivers bench

def holdout_point(model, edge, delay, slew, where="h00"):
    return drivers.common.HoldoutPoint(f"{CELL} {where} {edge}", model, "Q", edge, 1e-14, 1e-10, 1e-10, 1e-11, 1e-11,
                                       delay, slew)


def playback_point(model, edge, error):
    return drivers.common.PlaybackPoint(f"{CELL} h00 {edge}", model, "Q", edge, 1e-10, 1e-10, 1e-11, 1e-11, error, 0.0,
                                        error)


def holdout_cases():
    return [holdout_point("stage", "rise", 1.0, -2.0), holdout_point("stage", "fall", 3.0, 4.9),
            holdout_point("thevenin", "rise", -4.0, 11.6, "h01"), holdout_point("thevenin", "rise", 5.01, 1.0),
            holdout_point("thevenin", "fall", 2.0, -3.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_holdout_figures_of_each_model_in_either_order(order):
    points = {CELL: holdout_cases()[::order]}
    playbacks = {CELL: [playback_point("stage", "rise", 0.05), playback_point("thevenin", "fall", -0.3)][::order]}
    signed = {"stage": {CELL: ["Q rise", "Q fall"]}, "thevenin": {CELL: ["Q rise", "Q fall"]}}
    classes, others = bench.holdout_classes(points, playbacks, signed)
    assert worst(classes["slew_error_pct"]) == accuracy.Worst(4.9, f"{CELL} h00 fall")
    assert worst(classes["delay_error_pct"]).value == 3.0
    assert worst(classes["thevenin_delay_error_pct"]) == accuracy.Worst(5.01, f"{CELL} h00 rise")
    assert worst(classes["thevenin_slew_error_pct"]) == accuracy.Worst(11.6, f"{CELL} h01 rise")
    assert worst(classes["playback_error_pct"]) == accuracy.Worst(0.3, f"thevenin {CELL} h00 fall")
    assert not any(others.values())


def test_holdout_figures_off_the_signed_off_arcs_go_to_the_others():
    points = {CELL: holdout_cases()}
    playbacks = {CELL: [playback_point("stage", "fall", 0.05), playback_point("thevenin", "rise", 0.2)]}
    signed = {"stage": {CELL: ["Q rise"]}, "thevenin": {CELL: ["Q fall"]}}
    classes, others = bench.holdout_classes(points, playbacks, signed)
    assert worst(classes["slew_error_pct"]).value == 2.0
    assert worst(others["slew_error_pct"]).value == 4.9
    assert worst(classes["thevenin_slew_error_pct"]).value == 3.0
    assert worst(others["thevenin_slew_error_pct"]).value == 11.6
    assert classes["playback_error_pct"] == []
    assert worst(others["playback_error_pct"]).value == 0.2


def test_arc_summaries_name_each_arc_its_worst_figures_and_the_bound():
    lines = bench.arc_summaries({CELL: holdout_cases()}, CORNER)
    assert lines == [
        f"stage arc {CELL}/{CORNER}/Q/rise: within 5%: delay 1.00% at {CELL} h00 rise; slew 2.00% at {CELL} h00 rise",
        f"stage arc {CELL}/{CORNER}/Q/fall: within 5%: delay 3.00% at {CELL} h00 fall; slew 4.90% at {CELL} h00 fall",
        f"thevenin arc {CELL}/{CORNER}/Q/rise: past 5%: delay 5.01% at {CELL} h00 rise; slew 11.60% at {CELL} h01 rise",
        f"thevenin arc {CELL}/{CORNER}/Q/fall: within 5%: delay 2.00% at {CELL} h00 fall; slew 3.00% at {CELL} h00 "
        "fall"]


# the leaky rows of each driver's own nets

class OwnDriverNet(Net):
    def __init__(self, name, cell):
        super().__init__(name, True)
        self.driver_cell = cell
        self.driver_pin = ""


@pytest.mark.parametrize("order", [1, -1])
def test_each_driver_gets_the_worst_leaky_row_of_its_own_nets(order):
    other = "sky130_fd_sc_hd__dlxtp_1"
    nets = [OwnDriverNet("a1", CELL), OwnDriverNet("a2", CELL), OwnDriverNet("b1", other)][::order]
    refs = [reference(net.name, "rise", 100e-12, 200e-12) for net in nets]
    preds = [prediction("a1", "rise", 3, 106e-12, 203e-12), prediction("a2", "rise", 3, 102e-12, 205e-12),
             prediction("b1", "rise", 3, 104e-12, 230e-12)][::order]
    found = study.Study(nets, {}, {}, {}, preds, {}, refs, refs)
    signed = {"stage": {CELL: ["Q rise"], other: ["Q rise"]}, "thevenin": {CELL: [], other: []}}
    assert bench.driver_summaries(found, signed) == [
        f"driver {CELL}: leaky_driver_delay_error_pct: 6.0000 at a1 rise",
        f"driver {CELL}: leaky_path_error_pct: 2.5000 at a2 rise load 0",
        f"driver {other}: leaky_driver_delay_error_pct: 4.0000 at b1 rise",
        f"driver {other}: leaky_path_error_pct: 15.0000 at b1 rise load 0"]


def test_a_driver_with_no_signed_off_edge_prints_no_leaky_row():
    nets = [OwnDriverNet("a1", CELL)]
    refs = [reference("a1", "rise", 100e-12, 200e-12)]
    found = study.Study(nets, {}, {}, {}, [prediction("a1", "rise", 3, 106e-12, 200e-12)], {}, refs, refs)
    assert bench.driver_summaries(found, {"stage": {CELL: []}, "thevenin": {CELL: []}}) == []


# the rc bench

def rc_reference(net, edge, t_ab, t_ac, model="stage"):
    return references.Reference(net, "rc_reference", edge, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12], model=model)


@pytest.mark.parametrize("order", [1, -1])
def test_the_rc_path_row_is_the_worst_stage_order_3_t_ac_in_either_order(order):
    # the plain net is 3% off its rc_reference, the leaky one -7%; orders 1 and 2 and the thevenin model stay out
    rcs = [rc_reference("plain", "rise", 100e-12, 200e-12), rc_reference("leaky", "rise", 100e-12, 200e-12),
           rc_reference("plain", "rise", 100e-12, 200e-12, "thevenin")]
    preds = [prediction("plain", "rise", 3, 100e-12, 206e-12), prediction("leaky", "rise", 3, 100e-12, 186e-12),
             prediction("plain", "rise", 1, 100e-12, 300e-12),
             prediction("plain", "rise", 3, 100e-12, 300e-12, model="thevenin")]
    found = worst(bench.rc_classes(result(preds[::order], [], rcs[::order]))["path_error_pct"])
    assert (found.value, found.where) == (pytest.approx(7.0), "leaky rise load 0")


def test_the_rc_path_row_just_past_its_bound_and_with_no_rc_reference():
    rcs = [rc_reference("plain", "rise", 100e-12, 200e-12)]
    found = bench.rc_classes(result([prediction("plain", "rise", 3, 100e-12, 220.02e-12)], [], rcs))
    assert worst(found["path_error_pct"]).value == pytest.approx(10.01)
    found = bench.rc_classes(result([prediction("leaky", "rise", 3, 100e-12, 200e-12)], [], rcs))
    assert found["path_error_pct"] == [("leaky rise (no rc_reference)", bench.MISS_PCT)]


def test_the_rc_lines_give_each_model_and_order_its_worst():
    rcs = [rc_reference("plain", "rise", 100e-12, 200e-12), rc_reference("plain", "rise", 100e-12, 200e-12, "thevenin")]
    preds = [prediction("plain", "rise", 1, 150e-12, 250e-12), prediction("plain", "rise", 3, 101e-12, 204e-12),
             prediction("plain", "rise", 3, 96e-12, 200e-12, model="thevenin")]
    assert bench.rc_summaries(result(preds, [], rcs)) == [
        "rc stage order 1: driver_delay_error_pct: 50.0000 at plain rise",
        "rc stage order 1: path_error_pct: 25.0000 at plain rise load 0",
        "rc stage order 3: driver_delay_error_pct: 1.0000 at plain rise",
        "rc stage order 3: path_error_pct: 2.0000 at plain rise load 0",
        "rc thevenin order 3: driver_delay_error_pct: 4.0000 at plain rise",
        "rc thevenin order 3: path_error_pct: 0.0000 at plain rise load 0"]

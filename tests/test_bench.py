import io
import math

import pytest

from wurc import accuracy, bench, study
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
    return study.Reference(net, "transistor", edge, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12])


def prediction(net, edge, order, t_ab, t_ac):
    return study.Prediction(net, edge, order, None, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12], 1e-15, None)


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
    classes = bench.net_classes(driven_result(preds[::order], refs), {CELL: ["rise"]})
    assert worst(classes["driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(3.0), "leaky rise")
    assert worst(classes["leaky_driver_delay_error_pct"]).value == pytest.approx(3.0)


def test_the_left_out_edges_are_the_others_and_print_as_not_signed_off():
    preds, refs = edge_cases()
    signed = {CELL: ["rise"]}
    assert bench.left_out(signed) == {CELL: ["fall"]}
    classes = bench.net_classes(driven_result(preds, refs), bench.left_out(signed))
    assert worst(classes["driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(30.0), "plain fall")
    log = io.StringIO()
    bench.print_left_out(classes, log=log)
    assert "not signed off: driver_delay_error_pct: 30.0000 at plain fall" in log.getvalue()
    assert "order1" not in log.getvalue()


def test_a_cell_with_no_signed_off_edge_has_an_empty_gating_class():
    preds, refs = edge_cases()
    classes = bench.net_classes(driven_result(preds, refs), {CELL: []})
    with pytest.raises(AccuracyError):
        worst(classes["driver_delay_error_pct"])


def write_arcs(tmp_path, text):
    path = tmp_path / "arcs.toml"
    path.write_text(text)
    return path


def test_signed_off_edges_are_read_per_cell(tmp_path):
    path = write_arcs(tmp_path, f'[{CELL}]\nedges = ["rise"]\n')
    assert study.signed_off_edges([CELL], path) == {CELL: ["rise"]}
    path = write_arcs(tmp_path, f'[{CELL}]\nedges = ["fall", "rise"]\n')
    assert study.signed_off_edges([CELL], path) == {CELL: ["fall", "rise"]}


@pytest.mark.parametrize("text, reason", [
    ("", "must give edges"),
    (f'[{CELL}]\nedges = ["up"]\n', "must give edges"),
    (f'[{CELL}]\nedges = ["rise", "rise"]\n', "must give edges"),
    (f'[{CELL}]\nedges = "rise"\n', "must give edges"),
    (f'[{CELL}]\nedges = ["rise"]\nnote = "x"\n', "unknown keys"),
    (f'[{CELL}\nedges = ["rise"]\n', "arcs.toml"),
])
def test_a_missing_or_garbled_arc_list_fails(tmp_path, text, reason):
    with pytest.raises(ValueError, match=reason):
        study.signed_off_edges([CELL], write_arcs(tmp_path, text))


def test_a_missing_arc_file_fails(tmp_path):
    with pytest.raises(ValueError, match="absent.toml"):
        study.signed_off_edges([CELL], tmp_path / "absent.toml")


def test_the_committed_arc_list_names_every_signed_off_cell():
    cells = study.signed_off_cells()
    assert set(study.signed_off_edges(cells)) == set(cells)

import pytest

from wurc import bench, references, report, study


def test_histogram_bins_split_at_their_edges():
    counts = report.histogram([-30.0, -5.0, -4.99, 0.0, 0.5, 4.99, 5.0, 25.0])
    labels = report.bin_labels()
    by_label = dict(zip(labels, counts))
    assert by_label["< -20"] == 1
    assert by_label["-5 to -2"] == 2
    assert by_label["0 to 1"] == 2
    assert by_label["2 to 5"] == 1
    assert by_label["5 to 10"] == 1
    assert by_label[">= 20"] == 1
    assert counts.sum() == 8


class Net:
    name = "n"
    leaks = []


def result(transistor):
    prediction = study.Prediction("n", "stage", "rise", 3, None, 110e-12, 50e-12, [20e-12], [130e-12], [60e-12], 1e-15,
                                  None)
    reference = references.Reference("n", "transistor", "rise", 100e-12, 50e-12, [20e-12], [120e-12], [60e-12])
    return study.Study([Net()], {}, {}, {}, [prediction], {}, [reference] if transistor else [], [])


def test_errors_are_signed_and_keyed_by_order():
    found = report.errors(result(True))
    assert found[("t_ab", 3)] == [("n rise", pytest.approx(10.0))]
    assert found[("t_bc", 3)][0][1] == pytest.approx(0.0, abs=1e-9)
    assert found[("t_ac", 3)][0][1] == pytest.approx(100 * 10 / 120)


def test_missing_reference_fails():
    with pytest.raises(bench.BenchError):
        report.errors(result(False))


# OpenSTA beside the method

def peer_result(rows):
    from wurc import sta
    return sta.Result(rows, {}, {}, len(sta.runs()), 0.0, 0.0)


def test_the_peer_table_gives_each_calculator_its_signed_worst_and_median():
    from wurc import sta
    rows = [sta.Timing("n", "spef", "wurc", sta.DEFAULT, "rise", 95e-12, 50e-12, [126e-12], [60e-12]),
            sta.Timing("n", "spef", "kit", "arnoldi", "rise", 104e-12, 50e-12, [120e-12], [60e-12])]
    found = report.peer_errors(result(True), peer_result(rows))
    assert found[("wurc", sta.DEFAULT)][("t_ab", "plain")] == [("n rise", pytest.approx(-5.0))]
    assert found[("wurc", sta.DEFAULT)][("t_ac", "plain")] == [("n rise load 0", pytest.approx(5.0))]
    assert found[("kit", "arnoldi")][("t_ab", "leaky")] == []

    # runs that timed nothing keep an empty row rather than a made-up figure
    assert found[("kit", "prima")][("t_ab", "plain")] == []
    assert report.signed_worst([("a", 2.0), ("b", -3.0)]) == ("-3.00", "2.50")
    assert report.signed_worst([("b", -3.0), ("a", 2.0)]) == ("-3.00", "2.50")
    assert report.signed_worst([]) == ("", "")

    text = report.peer_markdown({"stage": report.errors(result(True))}, found, result(True), peer_result(rows))
    assert "| OpenSTA dmp_ceff_elmore | wurc | -5.00 | 5.00 |  |  | +5.00 | 5.00 |  |  |" in text
    assert "| wurc stage, order 3 | wurc | +10.00 | 10.00 |  |  | +8.33 | 8.33 |  |  |" in text

import pytest

from wurc import bench, report, study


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
    reference = study.Reference("n", "transistor", "rise", 100e-12, 50e-12, [20e-12], [120e-12], [60e-12])
    return study.Study([Net()], {}, {}, {}, [prediction], {}, [reference] if transistor else [], [])


def test_errors_are_signed_and_keyed_by_order():
    found = report.errors(result(True))
    assert found[("t_ab", 3)] == [("n rise", pytest.approx(10.0))]
    assert found[("t_bc", 3)][0][1] == pytest.approx(0.0, abs=1e-9)
    assert found[("t_ac", 3)][0][1] == pytest.approx(100 * 10 / 120)


def test_missing_reference_fails():
    with pytest.raises(bench.BenchError):
        report.errors(result(False))

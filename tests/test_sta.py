import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wurc import accuracy, admittance, bench, cli, elmore, kit, linear, lumped, references, sta, study, tree
from wurc.accuracy import MISS_PCT, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HAND = CASES / "sta" / "hand_leaky.toml"
SAMPLE = CASES / "nets"
OUR_LIBERTY = ROOT / "lib" / "wurc_tt_025C_1v80.lib"
VDD = 1.8

# the capacitance we give every leak; OpenSTA sees it alone, with no conductance
LEAK_C = 4.2e-15


def liberties():
    return {"wurc": OUR_LIBERTY, "kit": kit.library_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")}


def timed(path, sections=2, delays=None):
    net = tree.read_net(path)
    wire = tree.build_tree(net, {(load.cell, load.pin): 0.0 for load in net.loads},
                           {k: (0.0, LEAK_C) for k in range(len(net.leaks))})
    return sta.TimedNet(net, wire, sections, delays or {})


def opensta(folder, text):
    found = shutil.which("sta")
    assert found, "sta (OpenSTA) is not on PATH"
    path = folder / "script.tcl"
    path.write_text(text)
    return subprocess.run([found, "-no_init", "-no_splash", "-exit", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=60)


def one_line(error):
    message = str(error)
    assert message and "\n" not in message, message
    return message


# the SPEF

HAND_D_NET = """\
*D_NET hand_leaky_b 84.200000
*CONN
*I hand_leaky_drv:Q O
*I hand_leaky_load0:D I
*CAP
1 hand_leaky_drv:Q 7.500000
2 hand_leaky_b:1 15.000000
3 hand_leaky_b:2 24.200000
4 hand_leaky_b:3 25.000000
5 hand_leaky_load0:D 12.500000
*RES
1 hand_leaky_drv:Q hand_leaky_b:1 200.000000
2 hand_leaky_b:1 hand_leaky_b:2 200.000000
3 hand_leaky_b:2 hand_leaky_b:3 300.000000
4 hand_leaky_b:3 hand_leaky_load0:D 300.000000
*END"""


def test_the_hand_net_is_written_as_its_two_section_ladder(tmp_path):
    text = sta.write_design([timed(HAND, sections=2)], tmp_path).spef.read_text()
    assert text[text.index("*D_NET"):text.index("*END") + len("*END")] == HAND_D_NET


def test_opensta_reads_the_hand_sum_of_wire_capacitance_from_the_spef(tmp_path):
    design = sta.write_design([timed(HAND)], tmp_path)
    finished = opensta(tmp_path, f"read_liberty {OUR_LIBERTY}\nread_verilog {design.verilog}\n"
                                 f"link_design {sta.TOP}\nread_spef {design.spef}\n"
                                 "report_net -digits 6 hand_leaky_b\n")
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0 and not re.search(r"(?i)warning|error", output), output
    found = re.search(r"^ Wire capacitance: ([0-9.]+)(?:-([0-9.]+))?$", output, re.MULTILINE)
    assert found, output

    # OpenSTA prints the Liberty's pF
    for value in (found.group(1), found.group(2) or found.group(1)):
        assert float(value) * 1e3 == pytest.approx(30 + 50 + LEAK_C * 1e15, abs=0.01), output


# the SDF

def engine_figures(built, driver):
    moments = admittance.upstream(built)
    transfers = elmore.downstream(built, moments)
    pairs = [(float(transfers[index, 0]), float(transfers[index, 1])) for _, index in built.loads]
    return driver.predict(lumped.load_model(moments.y_node[0], 3), pairs, VDD)


# a slower, weaker driver on the rise, so that the edges' T_AB lie tens of ps apart
RAMPS = {"rise": linear.RampDriver(80e-12, 60e-12, 2000.0, True, VDD, 1e-15),
         "fall": linear.RampDriver(110e-12, 40e-12, 1200.0, False, VDD, 1e-15)}


def test_the_sdf_path_is_the_engine_path_on_each_edge(tmp_path):
    net = tree.read_net(HAND)
    leaky = tree.build_tree(net, {(load.cell, load.pin): 0.0 for load in net.loads}, {0: (50e-6, LEAK_C)})
    figures = {edge: engine_figures(leaky, driver) for edge, driver in RAMPS.items()}
    assert abs(figures["rise"].t_ab - figures["fall"].t_ab) > 10e-12

    delays = {edge: (found.t_ab, list(found.t_bc)) for edge, found in figures.items()}
    design = sta.write_design([timed(HAND, delays=delays)], tmp_path)
    result = sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path, [sta.Run("wurc", sta.DEFAULT, "sdf")])
    rows = {row.edge: row for row in result.of("wurc", sta.DEFAULT, "sdf")}
    assert set(rows) == {"rise", "fall"}
    for edge, found in figures.items():
        assert rows[edge].t_ac[0] == pytest.approx(found.t_ac[0], abs=0.1e-12), edge


# one net among others

SEVERAL = [SAMPLE / "sdfxtp_4_fanout3_poly.toml", SAMPLE / "dfrbp_1_qn_fanout2_d.toml", HAND,
           SAMPLE / "fanout3_mixed.toml"]
ALONE = "dfrbp_1_qn_fanout2_d"


@pytest.mark.parametrize("liberty", sta.LIBERTIES)
def test_a_net_times_the_same_among_others_as_alone(tmp_path, liberty):
    chosen = [run for run in sta.runs() if run.source == "spef" and run.liberty == liberty]
    nets = [timed(path, sections=3) for path in SEVERAL]
    jobs = [(nets, tmp_path / "among"), ([item for item in nets if item.net.name == ALONE], tmp_path / "alone")]

    # both designs at once: each run spends most of its second reading the kit's Liberty
    among, alone = references.parallel(
        lambda job: sta.time_design(sta.write_design(*job), liberties(), job[1], chosen), jobs)
    assert set(among.not_run) <= {sta.Run("wurc", sta.CURRENT_SOURCE).label}

    for run in chosen:
        if run.label in among.not_run or run.label in alone.not_run:
            continue
        mine = [row for row in among.of(run.liberty, run.calculator) if row.net == ALONE]
        assert len(mine) == 2 and mine == alone.of(run.liberty, run.calculator), run.label


# reading a report

# OpenSTA 3.1.0's report of the hand net's SDF run
REPORT = """\
wurc-path hand_leaky hand_leaky_load0/D rise
Startpoint: hand_leaky_drv
            (rising edge-triggered flip-flop clocked by hand_leaky_in)
Endpoint: hand_leaky_load0/D (internal pin)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
   0.060000    0.000000    0.000000 ^ hand_leaky_drv/CLK (sky130_fd_sc_hd__dfxtp_2)
   0.028135    0.100000    0.100000 ^ hand_leaky_drv/Q (sky130_fd_sc_hd__dfxtp_2)
   0.028135    0.020000    0.120000 ^ hand_leaky_load0/D (sky130_fd_sc_hd__dfxtp_1)
                           0.120000   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)


wurc-path hand_leaky hand_leaky_load0/D fall
Startpoint: hand_leaky_drv
            (rising edge-triggered flip-flop clocked by hand_leaky_in)
Endpoint: hand_leaky_load0/D (internal pin)
Path Group: unconstrained
Path Type: max

       Slew       Delay        Time   Description
----------------------------------------------------------------------------
   0.060000    0.000000    0.000000 ^ hand_leaky_drv/CLK (sky130_fd_sc_hd__dfxtp_2)
   0.022728    0.120000    0.120000 v hand_leaky_drv/Q (sky130_fd_sc_hd__dfxtp_2)
   0.022728    0.025000    0.145000 v hand_leaky_load0/D (sky130_fd_sc_hd__dfxtp_1)
                           0.145000   data arrival time
----------------------------------------------------------------------------
(Path is unconstrained)


wurc-end
"""

WHERE = "build/sta/tt_025C_1v80/sdf_wurc_dmp_ceff_elmore/report.txt"
FALL = "wurc-path hand_leaky hand_leaky_load0/D fall\n"
ARRIVAL = "                           0.120000   data arrival time\n"


def test_a_report_reads_as_its_paths_with_the_startpoint_continued_on_the_next_line():
    found = sta.parse_report(REPORT, WHERE)
    assert found.absent == []
    assert [(path.net, path.load, path.edge) for path in found.paths] == [
        ("hand_leaky", "hand_leaky_load0/D", "rise"), ("hand_leaky", "hand_leaky_load0/D", "fall")]
    rise, fall = found.paths
    assert [point.pin for point in rise.points] == ["hand_leaky_drv/CLK", "hand_leaky_drv/Q", "hand_leaky_load0/D"]
    assert [point.rising for point in fall.points] == [True, False, False]
    assert [point.time for point in fall.points] == pytest.approx([0.0, 120e-12, 145e-12])
    assert fall.points[-1].slew == pytest.approx(22.728e-12)


@pytest.mark.parametrize("text, reason", [
    (REPORT.replace("0.028135    0.100000", "0.028135    0.1OOOOO", 1),
     r": line 11: a line the reader does not know: 0\.028135"),
    ("Warning 1648: nets.spef line 21, instance ghost_load0:D not found.\n" + REPORT,
     r": line 1: OpenSTA warns: Warning 1648"),
    (REPORT.replace("Path Type: max\n", "Path Type: max\n            (rising edge-triggered flip-flop)\n", 1),
     r": line 7: a line the reader does not know: \(rising"),
    (REPORT.replace("wurc-end\n", ""), r": the report ends before wurc-end$"),
    (REPORT[:REPORT.index("   0.022728    0.025000")], r": the report ends before wurc-end$"),
    (REPORT[:REPORT.index(FALL) + len(FALL)] + "No paths found.\n\nwurc-end\n",
     r": line 19: no path to hand_leaky_load0/D \(fall\): No paths found\."),
    (REPORT.replace(ARRIVAL, ARRIVAL + "   0.028135    0.000000    0.120000 ^ hand_leaky_load0/D "
                                       "(sky130_fd_sc_hd__dfxtp_1)\n", 1),
     r": line 14: a point after the arrival time"),
], ids=["garbled", "warning", "stray continuation", "no end", "cut mid-path", "no paths found",
        "point after arrival"])
def test_a_bad_report_fails_in_one_line_naming_the_file(text, reason):
    with pytest.raises(sta.StaError) as caught:
        sta.parse_report(text, WHERE)
    message = one_line(caught.value)
    assert message.startswith(WHERE) and re.search(reason, message), message


def test_an_opensta_warning_fails_naming_its_report(tmp_path):
    design = sta.write_design([timed(HAND)], tmp_path)
    design.spef.write_text(design.spef.read_text().replace("hand_leaky_load0:D", "ghost_load0:D"))
    folder = tmp_path / "run"
    with pytest.raises(sta.StaError) as caught:
        sta.run_sta(design, OUR_LIBERTY, sta.Run("wurc", sta.DEFAULT), folder)
    message = one_line(caught.value)
    assert message.startswith(f"{folder / 'report.txt'}: line 1: OpenSTA warns: Warning"), message
    assert "ghost_load0" in message


def test_a_leak_written_as_a_grounded_resistor_makes_opensta_warn(tmp_path):
    # this is why the SPEF carries a leak's capacitance alone: SPEF has no ground node, and OpenSTA drops a
    # resistor to a node it cannot find
    design = sta.write_design([timed(HAND)], tmp_path)
    text = design.spef.read_text()
    design.spef.write_text(text.replace("*RES\n", "*RES\n9 hand_leaky_b:2 VGND 20000.000000\n"))
    with pytest.raises(sta.StaError) as caught:
        sta.run_sta(design, OUR_LIBERTY, sta.Run("wurc", sta.DEFAULT), tmp_path / "run")
    message = one_line(caught.value)
    assert "OpenSTA warns" in message and "VGND" in message, message


def test_a_missing_sta_fails_in_one_line(tmp_path, monkeypatch):
    design = sta.write_design([timed(HAND)], tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(sta.StaError) as caught:
        sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path, [sta.Run("wurc", sta.DEFAULT)])
    assert one_line(caught.value) == "sta is not on PATH"


def script(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(0o755)


@pytest.mark.parametrize("command", ["time", "report"])
def test_the_cli_refuses_a_missing_sta_before_any_ngspice_run(tmp_path, capsys, monkeypatch, command):
    # an ngspice that leaves a mark, and no sta
    ran = tmp_path / "ngspice_ran"
    script(tmp_path / "bin" / "ngspice", f": > {ran}\nexit 1\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.chdir(ROOT)

    status = cli.main([command, *([str(HAND)] if command == "time" else [])])
    out, err = capsys.readouterr()
    assert status == cli.REFUSED, err
    assert out == "" and err == "wurc: sta is not on PATH\n"
    assert not ran.exists()


# a crash

def crashing_sta(folder, calculator):
    """A tmp PATH whose sta dies on SIGSEGV when its run names the calculator, and runs the real one otherwise."""
    real = shutil.which("sta")
    assert real, "sta (OpenSTA) is not on PATH"
    script(folder / "bin" / "sta", f"if grep -q '^set calculator {calculator}$' run.tcl; then kill -SEGV $$; fi\n"
                                   f"exec {real} \"$@\"\n")
    return f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}"


def test_a_ccs_ceff_crash_is_kept_as_not_run_with_its_reason(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", crashing_sta(tmp_path, sta.CURRENT_SOURCE))
    design = sta.write_design([timed(HAND)], tmp_path / "design")
    chosen = [sta.Run("wurc", sta.DEFAULT), sta.Run("wurc", sta.CURRENT_SOURCE)]
    result = sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path / "design", chosen)

    label = sta.Run("wurc", sta.CURRENT_SOURCE).label
    assert list(result.not_run) == [label]
    assert re.search(r"report\.txt: OpenSTA ended on signal 11 \(ccs_ceff on the wurc Liberty\)$",
                     result.not_run[label]), result.not_run[label]
    assert result.of("wurc", sta.CURRENT_SOURCE) == []
    assert [row.edge for row in result.of("wurc", sta.DEFAULT)] == ["rise", "fall"]
    assert f"not run: {label}: {result.not_run[label]}" in sta.notes(result)


def test_a_crash_of_any_other_calculator_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", crashing_sta(tmp_path, "arnoldi"))
    design = sta.write_design([timed(HAND)], tmp_path / "design")
    chosen = [sta.Run("wurc", sta.DEFAULT), sta.Run("wurc", "arnoldi"), sta.Run("wurc", sta.CURRENT_SOURCE)]
    with pytest.raises(sta.StaCrash) as caught:
        sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path / "design", chosen)
    message = one_line(caught.value)
    assert message == (f"{tmp_path / 'design' / 'spef_wurc_arnoldi' / 'report.txt'}: OpenSTA ended on signal 11 "
                       "(arnoldi on the wurc Liberty)")


# OpenSTA's figures in the bench

class Net:
    def __init__(self, name, leaky):
        self.name = name
        self.leaks = [object()] if leaky else []


def reference(net, edge, t_ab=100e-12, t_ac=200e-12):
    return references.Reference(net, "transistor", edge, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12])


def prediction(net, edge, t_ab=100e-12, t_ac=200e-12):
    return study.Prediction(net, "stage", edge, 3, None, t_ab, 10e-12, [t_ac - t_ab], [t_ac], [10e-12], 1e-15, None)


def timing(net, edge, t_ab=100e-12, t_ac=200e-12, liberty="wurc", calculator=sta.DEFAULT, source="spef"):
    return sta.Timing(net, source, liberty, calculator, edge, t_ab, 10e-12, [t_ac], [10e-12])


def sdf(net, edge, t_ac):
    return timing(net, edge, t_ac=t_ac, source="sdf")


def bench_study(predictions=(), transistor=None):
    transistor = transistor or [reference(name, edge) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    return study.Study([Net("plain", False), Net("leaky", True)], {}, {}, {}, list(predictions), {}, transistor,
                       transistor)


def timed_result(rows, not_run=None, absent=None):
    return sta.Result(list(rows), not_run or {}, absent or {}, 0, 0.0, 0.0)


def peer_cases():
    # dmp_ceff_elmore on our Liberty is off by 3% and -4.5% in T_AB on the plain net, 8.5% in T_AC on the leaky
    # one; the other runs are far off, and none of them may enter
    rows = [timing("plain", "rise", 103e-12, 204e-12), timing("plain", "fall", 95.5e-12, 212e-12),
            timing("leaky", "rise", 102e-12, 217e-12), timing("leaky", "fall", 101e-12, 199e-12)]
    return rows + [timing("plain", "rise", 150e-12, 300e-12, liberty="kit"),
                   timing("plain", "rise", 150e-12, 300e-12, calculator="prima"),
                   timing("leaky", "rise", 150e-12, 300e-12, source="sdf")]


@pytest.mark.parametrize("order", [1, -1])
def test_peer_rows_take_the_worst_in_either_order_plain_and_leaky_apart(order):
    classes = bench.peer_classes(bench_study(), timed_result(peer_cases()[::order]), "wurc", sta.DEFAULT)
    assert worst(classes["driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(4.5), "plain fall")
    assert worst(classes["path_error_pct"]) == accuracy.Worst(pytest.approx(6.0), "plain fall load 0")
    assert worst(classes["leaky_driver_delay_error_pct"]) == accuracy.Worst(pytest.approx(2.0), "leaky rise")
    assert worst(classes["leaky_path_error_pct"]) == accuracy.Worst(pytest.approx(8.5), "leaky rise load 0")
    assert len(classes["driver_delay_error_pct"]) == 2 and len(classes["leaky_path_error_pct"]) == 2


@pytest.mark.parametrize("figure, bound, row", [
    ("driver_delay_error_pct", 5.0, timing("plain", "rise", t_ab=105.01e-12)),
    ("path_error_pct", 10.0, timing("plain", "rise", t_ac=220.02e-12)),
])
def test_a_peer_value_just_past_its_bound_is_past_it(figure, bound, row):
    classes = bench.peer_classes(bench_study(), timed_result([timing("plain", "fall"), row]), "wurc", sta.DEFAULT)
    found = worst(classes[figure])
    assert found.value == pytest.approx(bound + 0.01) and found.value > bound


def test_a_peer_figure_under_the_knee_is_a_share_of_40_ps():
    # 2.1 ps on a 30 ps T_AB is 5.25% of 40 ps, past 5%; 3.6 ps on a 35 ps T_AC is 9% of 40 ps, within 10% where
    # a share of the path itself would be past it
    refs = [reference("plain", "rise", 30e-12, 35e-12)]
    rows = [timing("plain", "rise", 32.1e-12, 38.6e-12)]
    classes = bench.peer_classes(bench_study(transistor=refs), timed_result(rows), "wurc", sta.DEFAULT)
    assert worst(classes["driver_delay_error_pct"]).value == pytest.approx(5.25)
    assert worst(classes["path_error_pct"]).value == pytest.approx(9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_peer_summaries_give_worst_and_median_of_the_runs_that_ran(order):
    rows = [timing("plain", "rise", 103e-12, 204e-12), timing("plain", "fall", 95.5e-12, 212e-12),
            timing("leaky", "rise", 102e-12, 217e-12), timing("plain", "rise", 150e-12, calculator=sta.CURRENT_SOURCE)]
    not_run = {sta.Run("wurc", sta.CURRENT_SOURCE).label: "OpenSTA ended on signal 11"}
    lines = bench.peer_summaries(bench_study(), timed_result(rows[::order], not_run))
    assert lines == [
        "opensta wurc dmp_ceff_elmore: driver_delay_error_pct: 4.5000 at plain fall, median 3.7500",
        "opensta wurc dmp_ceff_elmore: leaky_driver_delay_error_pct: 2.0000 at leaky rise, median 2.0000 "
        "(OpenSTA sees the leak's capacitance alone)",
        "opensta wurc dmp_ceff_elmore: path_error_pct: 6.0000 at plain fall load 0, median 4.0000",
        "opensta wurc dmp_ceff_elmore: leaky_path_error_pct: 8.5000 at leaky rise load 0, median 8.5000 "
        "(OpenSTA sees the leak's capacitance alone)"]


def sdf_cases():
    # the engine is off by 2% on the plain rise path and 6% on the plain fall; the SDF path by 7% and 3%, and by
    # 4.5% on the leaky rise; a path from the SPEF, far off, must not enter
    preds = [prediction("plain", "rise", t_ac=204e-12), prediction("plain", "fall", t_ac=212e-12),
             prediction("leaky", "rise", t_ac=201e-12), prediction("leaky", "fall")]
    rows = [sdf("plain", "rise", 214e-12), sdf("plain", "fall", 206e-12), sdf("leaky", "rise", 209e-12),
            sdf("leaky", "fall", 200e-12), timing("plain", "rise", t_ac=300e-12)]
    return preds, rows


@pytest.mark.parametrize("order", [1, -1])
def test_an_sdf_path_worse_than_the_engine_is_the_path_figure_in_either_order(order):
    preds, rows = sdf_cases()
    classes = bench.net_classes(bench_study(preds[::order]), timing=timed_result(rows[::order]))
    assert worst(classes["path_error_pct"]) == accuracy.Worst(pytest.approx(7.0), "plain rise load 0 SDF")
    assert worst(classes["leaky_path_error_pct"]) == accuracy.Worst(pytest.approx(4.5), "leaky rise load 0 SDF")
    assert ("plain fall load 0", pytest.approx(6.0)) in classes["path_error_pct"]

    # without OpenSTA the engine's own paths stand alone
    classes = bench.net_classes(bench_study(preds[::order]))
    assert worst(classes["path_error_pct"]) == accuracy.Worst(pytest.approx(6.0), "plain fall load 0")


def test_an_sdf_path_just_past_10_pct_is_past_it():
    rows = [sdf(name, edge, 200e-12) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    rows[0] = sdf("plain", "rise", 220.02e-12)
    preds = [prediction(name, edge) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    found = worst(bench.net_classes(bench_study(preds), timing=timed_result(rows))["path_error_pct"])
    assert found.value == pytest.approx(10.01) and found.value > 10.0


def test_a_timed_net_missing_from_the_sdf_run_misses_whole():
    preds = [prediction(name, edge) for name in ("plain", "leaky") for edge in ("rise", "fall")]
    rows = [sdf("plain", edge, 201e-12) for edge in ("rise", "fall")]
    classes = bench.net_classes(bench_study(preds), timing=timed_result(rows))
    assert worst(classes["leaky_path_error_pct"]) == accuracy.Worst(MISS_PCT, "leaky rise (no SDF path)")
    assert worst(classes["path_error_pct"]).value == MISS_PCT

    # a net whose driver arc the Liberty lacks is not timed, so it is not missing
    absent = {sta.Run("wurc", sta.DEFAULT, "sdf").label: ["leaky"]}
    classes = bench.net_classes(bench_study(preds), timing=timed_result(rows, absent=absent))
    assert worst(classes["path_error_pct"]) == accuracy.Worst(pytest.approx(0.5), "plain rise load 0 SDF")


# prima beside dmp_ceff_elmore

def printed(value):
    return float(value) * 1e-9


def calculator_rows(calculator, liberty="wurc", last=None):
    rows = [sta.Timing(name, "spef", liberty, calculator, edge, printed("0.593044"), printed("0.455217"),
                       [printed("0.636236"), printed("0.712001")], [printed("0.461552"), printed("0.470310")])
            for name in ("hand_leaky", "fanout3_mixed") for edge in ("rise", "fall")]
    if last is not None:
        rows[-1] = dataclasses.replace(rows[-1], t_ac=[printed("0.636236"), printed(last)])
    return rows


def test_equal_figures_reproduce():
    result = timed_result(calculator_rows("prima") + calculator_rows(sta.DEFAULT))
    assert sta.reproduces(result, "wurc", "prima", sta.DEFAULT) == (True, 0)
    assert sta.reproduces(result, "wurc", sta.DEFAULT, "prima") == (True, 0)


@pytest.mark.parametrize("order", [1, -1])
def test_one_figure_a_digit_off_does_not_reproduce_in_either_order(order):
    rows = calculator_rows("prima", last="0.712002") + calculator_rows(sta.DEFAULT)
    rows += calculator_rows("prima", liberty="kit", last="0.9")
    result = timed_result(rows[::order])
    assert sta.reproduces(result, "wurc", "prima", sta.DEFAULT) == (False, 1)
    assert sta.reproduces(result, "wurc", sta.DEFAULT, "prima") == (False, 1)


def test_a_row_one_calculator_lacks_counts_every_figure_of_it_in_either_order():
    rows = calculator_rows("prima") + calculator_rows(sta.DEFAULT)[:-1]
    for first, second in (("prima", sta.DEFAULT), (sta.DEFAULT, "prima")):
        assert sta.reproduces(timed_result(rows), "wurc", first, second) == (False, 2 + 2 * 2)


def test_notes_say_prima_was_not_compared_when_it_did_not_run():
    lines = sta.notes(timed_result(calculator_rows(sta.DEFAULT)))
    assert "prima on the wurc Liberty: not compared, as prima or dmp_ceff_elmore did not run" in lines


# a path that starts elsewhere than the net's input

def test_a_path_that_does_not_start_at_the_net_input_fails(tmp_path):
    design = sta.write_design([timed(HAND)], tmp_path)
    report = sta.parse_report(REPORT.replace("hand_leaky_drv/CLK", "hand_leaky_drv/D"), WHERE)
    with pytest.raises(sta.StaError, match="does not run from the input"):
        sta.figures(report, design, sta.Run("wurc", sta.DEFAULT))


# a net name that is no Verilog identifier

def test_a_net_named_with_a_space_is_timed_under_its_own_name(tmp_path):
    net = tree.read_net(HAND)
    spaced = timed(HAND)
    spaced.net = dataclasses.replace(net, name="hand leaky {1}")
    design = sta.write_design([spaced], tmp_path)
    result = sta.time_design(design, {"wurc": OUR_LIBERTY}, tmp_path, [sta.Run("wurc", sta.DEFAULT)])
    assert {(row.net, row.edge) for row in result.timings} == {("hand leaky {1}", "rise"), ("hand leaky {1}", "fall")}


# the Verilog

TIED = [SAMPLE / "sdfxtp_4_fanout3_poly.toml", SAMPLE / "dfrbp_1_qn_fanout2_d.toml",
        SAMPLE / "dlclkp_4_fanout3_poly.toml"]


def instances(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^  (sky130_\w+) (\w+) \((.*)\);$", line)
        if match:
            found[match.group(2)] = (match.group(1), dict(re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3))))
    return found


def test_the_verilog_ties_the_held_pins_and_leaves_other_outputs_open(tmp_path):
    text = sta.write_design([timed(path) for path in TIED], tmp_path).verilog.read_text()
    low, high = "1'b0", "1'b1"
    scan, reset, gate = "sdfxtp_4_fanout3_poly", "dfrbp_1_qn_fanout2_d", "dlclkp_4_fanout3_poly"
    assert instances(text) == {
        f"{scan}_drv": ("sky130_fd_sc_hd__sdfxtp_4",
                        {"CLK": f"{scan}_in", "D": low, "SCD": low, "SCE": low, "Q": f"{scan}_b"}),
        f"{scan}_load0": ("sky130_fd_sc_hd__dfxtp_2", {"CLK": low, "D": f"{scan}_b"}),
        f"{scan}_load1": ("sky130_fd_sc_hd__dfxtp_1", {"CLK": low, "D": f"{scan}_b"}),
        f"{reset}_drv": ("sky130_fd_sc_hd__dfrbp_1",
                         {"CLK": f"{reset}_in", "D": low, "RESET_B": high, "Q_N": f"{reset}_b"}),
        f"{reset}_load0": ("sky130_fd_sc_hd__dlxtp_1", {"D": f"{reset}_b", "GATE": low}),
        f"{reset}_load1": ("sky130_fd_sc_hd__dfxtp_1", {"CLK": low, "D": f"{reset}_b"}),
        f"{gate}_drv": ("sky130_fd_sc_hd__dlclkp_4", {"CLK": f"{gate}_in", "GATE": high, "GCLK": f"{gate}_b"}),
        f"{gate}_load0": ("sky130_fd_sc_hd__dfxtp_1", {"CLK": f"{gate}_b", "D": low}),
        f"{gate}_load1": ("sky130_fd_sc_hd__dlclkp_4", {"CLK": f"{gate}_b", "GATE": low}),
    }


@pytest.mark.parametrize("liberty", sta.LIBERTIES)
def test_opensta_links_the_verilog_with_no_warning(tmp_path, liberty):
    design = sta.write_design([timed(path) for path in TIED + [HAND]], tmp_path)
    finished = opensta(tmp_path, f"read_liberty {liberties()[liberty]}\nread_verilog {design.verilog}\n"
                                 f"link_design {sta.TOP}\n")
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0 and not re.search(r"(?i)warning|error|black box", output), output

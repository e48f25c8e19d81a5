import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from wurc import extract, spice

CASES = Path(__file__).parent / "cases" / "spice"
REPO = Path(__file__).resolve().parents[1]

RC_RAMP = """* rc ramp
vin in 0 pwl(0 0 {tr} 1)
r1 in out {r}
c1 out 0 {c}
"""

RC_AC = """* rc admittance
vin in 0 dc 0 ac 1
r1 in out {r}
c1 out 0 {c}
"""

DIVIDER = """* divider
vin in 0 {v}
r1 in out {r1}
r2 out 0 {r2}
"""

RC_SUBCKT = """* rc through an included subckt
vin in 0 pwl(0 0 1n 1)
xrc in out rc_cell
"""

RC_CELL = """.subckt rc_cell a b
r1 a b {value}
c1 b 0 1p
.ends
"""

# the source forces 1 mA into y below 0.5 V and draws 1 mA above it, which no voltage satisfies once k > 0
NO_SOLUTION = """* no operating point for k > 0
r1 y 0 1k
b1 0 y i = v(y) < 0.5 ? {k}*1m : -{k}*1m
"""


def rc_ramp_exact(t, r, c, tr):
    tau = r * c
    rising = (t - tau * (1 - np.exp(-t / tau))) / tr
    settled = 1 - tau / tr * (np.exp(-(t - tr) / tau) - np.exp(-t / tau))
    return np.where(t <= tr, rising, settled)


def test_rc_ramp_matches_closed_form(tmp_path):
    params = {"r": 1e3, "c": 1e-12, "tr": 2e-9}
    result = spice.run(RC_RAMP, [spice.Job("ramp", params)], includes=[], analysis="tran 1p 8n 0 1p",
                       vectors=["v(out)", "v(in)"], batch="ramp", root=tmp_path, workers=1)["ramp"]
    t = result[:, 0]
    assert result.shape[1] == 3
    assert t[-1] == pytest.approx(8e-9)
    assert np.max(np.abs(result[:, 1] - rc_ramp_exact(t, **params))) < 1e-6


def test_ac_matches_rc_admittance(tmp_path):
    r, c = 2e3, 0.5e-12
    result = spice.run(RC_AC, [spice.Job("ac", {"r": r, "c": c})], includes=[], analysis="ac dec 5 1e6 1e10",
                       vectors=["i(vin)", "mag(v(out))"], batch="ac", root=tmp_path, workers=1)["ac"]
    omega = 2 * np.pi * result[:, 0]
    admittance = 1j * omega * c / (1 + 1j * omega * r * c)

    # the source's branch current flows into its + terminal, so it is minus the admittance at 1 V
    assert result.shape == (21, 4)
    assert result[-1, 0] == pytest.approx(1e10)
    np.testing.assert_allclose(-result[:, 1] - 1j * result[:, 2], admittance, rtol=1e-9)
    np.testing.assert_allclose(result[:, 3], np.abs(1 / (1 + 1j * omega * r * c)), rtol=1e-9)


def test_op_gives_one_row(tmp_path):
    params = {"v": 1.0, "r1": 1e3, "r2": 3e3}
    result = spice.run(DIVIDER, [spice.Job("op", params)], includes=[], analysis="op",
                       vectors=["v(out)", "i(vin)"], batch="op", root=tmp_path, workers=1)["op"]
    assert result.shape == (1, 3)
    assert result[0, 1] == pytest.approx(0.75, abs=1e-6)
    assert result[0, 2] == pytest.approx(-0.25e-3, rel=1e-6)


def run_rc_cell(netlist, root, batch="cache"):
    return spice.run(RC_SUBCKT, [spice.Job("only", {})], includes=[netlist], analysis="tran 10p 3n",
                     vectors=["v(out)"], batch=batch, root=root, workers=1)["only"]


def was_cached(root, batch="cache"):
    folder = root / "runs" / batch / "w0" / "only"
    return (folder / "cached.txt").is_file() and not (folder / "out.txt").exists()


def test_changed_netlist_misses_cache(tmp_path):
    netlist = tmp_path / "rc_cell.spice"
    netlist.write_text(RC_CELL.replace("{value}", "1k"))
    first = run_rc_cell(netlist, tmp_path)
    assert not was_cached(tmp_path)
    again = run_rc_cell(netlist, tmp_path)
    assert was_cached(tmp_path)
    np.testing.assert_array_equal(first, again)

    netlist.write_text(RC_CELL.replace("{value}", "2k"))
    changed = run_rc_cell(netlist, tmp_path)
    assert not was_cached(tmp_path)
    assert changed[-1, 1] < first[-1, 1] - 0.1


def test_the_tally_counts_runs_made_and_taken_from_the_cache(tmp_path):
    netlist = tmp_path / "rc_cell.spice"
    netlist.write_text(RC_CELL.replace("{value}", "1k"))
    cached, made = spice.tally()
    run_rc_cell(netlist, tmp_path)
    assert spice.tally() == (cached, made + 1)
    run_rc_cell(netlist, tmp_path)
    assert spice.tally() == (cached + 1, made + 1)


def test_moved_netlist_hits_cache(tmp_path):
    netlist = tmp_path / "first" / "rc_cell.spice"
    netlist.parent.mkdir()
    netlist.write_text(RC_CELL.replace("{value}", "1k"))
    first = run_rc_cell(netlist, tmp_path)

    moved = tmp_path / "elsewhere" / "copy.spice"
    moved.parent.mkdir()
    shutil.copy(netlist, moved)
    again = run_rc_cell(moved, tmp_path)
    assert was_cached(tmp_path)
    np.testing.assert_array_equal(first, again)


def test_nested_include_change_moves_key(tmp_path):
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text(RC_CELL.replace("{value}", "1k"))
    outer.write_text('* outer\n.include "inner.spice"\n')
    deck = spice.render(RC_SUBCKT, spice.Job("only", {}), [outer], "op", ["v(out)"], "out.txt")
    before = spice.cache_key(deck)
    assert "r1 a b 1k" in spice.expand_includes(deck)

    inner.write_text(RC_CELL.replace("{value}", "1.5k"))
    assert spice.cache_key(deck) != before


def test_failed_convergence_names_its_folder(tmp_path):
    jobs = [spice.Job("solvable", {"k": 0.0}), spice.Job("unsolvable", {"k": 1.0})]
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(NO_SOLUTION, jobs, includes=[], analysis="tran 10p 1n", vectors=["v(y)"],
                  batch="converge", root=tmp_path, workers=1)
    folder = tmp_path / "runs" / "converge" / "w0" / "unsolvable"
    assert failure.value.folders == [folder]
    assert str(folder) in str(failure.value)
    assert folder.is_dir()

    # the good job is cached; the failed one runs again and fails again
    with pytest.raises(spice.SpiceError):
        spice.run(NO_SOLUTION, jobs, includes=[], analysis="tran 10p 1n", vectors=["v(y)"],
                  batch="converge", root=tmp_path, workers=1)
    assert (tmp_path / "runs" / "converge" / "w0" / "solvable" / "cached.txt").is_file()


def test_bad_element_fails_every_job(tmp_path):
    template = RC_RAMP + "xbad out 0 no_such_cell\n"
    jobs = [spice.Job(name, {"r": 1e3, "c": 1e-12, "tr": 1e-9}) for name in ("first", "second")]
    with pytest.raises(spice.SpiceError) as failure:
        spice.run(template, jobs, includes=[], analysis="tran 10p 1n", vectors=["v(out)"],
                  batch="bad", root=tmp_path, workers=1)
    assert failure.value.folders == [tmp_path / "runs" / "bad" / "w0" / name for name in ("first", "second")]
    assert "no_such_cell" in str(failure.value)


def test_dead_worker_fails_unfinished_jobs(tmp_path):
    folder = tmp_path / "w0"
    (folder / "first").mkdir(parents=True)
    shutil.copy(CASES / "tran_good.txt", folder / "first" / "out.txt")
    shutil.copy(CASES / "worker_died.log", folder / "ngspice.log")
    jobs = [spice.Job(name, {}) for name in ("first", "second", "third")]
    verdicts = spice._judge(folder, jobs, -9, "tran 1p 5n", ["v(out)", "v(in)"])
    assert verdicts["first"].shape == (3, 3)
    assert verdicts["second"] == verdicts["third"] == "ngspice exited with status -9 before the job finished"


def test_two_workers_match_one(tmp_path):
    jobs = [spice.Job(f"rc{index}", {"r": 500.0 * (index + 1), "c": 1e-12, "tr": 1e-9}) for index in range(5)]
    kwargs = dict(includes=[], analysis="tran 5p 4n", vectors=["v(out)"], batch="pool")
    one = spice.run(RC_RAMP, jobs, root=tmp_path / "one", workers=1, **kwargs)
    two = spice.run(RC_RAMP, jobs, root=tmp_path / "two", workers=2, **kwargs)
    assert sorted(path.name for path in (tmp_path / "two" / "runs" / "pool" / "w1").iterdir()
                  if path.is_dir()) == ["rc1", "rc3"]
    for job in jobs:
        np.testing.assert_array_equal(one[job.name], two[job.name])


def test_first_job_runs_on_the_decks_own_parameters():
    jobs = [spice.Job(name, {"r": r, "c": 1e-12, "tr": 1e-9}) for name, r in (("first", 1e3), ("second", 2e3))]
    lines = spice.worker_script(RC_RAMP, jobs, [], "tran 5p 4n", ["v(out)"]).splitlines()
    assert ".param r=1000.0 c=1e-12 tr=1e-09" in lines
    first = lines[lines.index("echo wurc-job-begin first"):lines.index("echo wurc-job-end first")]
    second = lines[lines.index("echo wurc-job-begin second"):lines.index("echo wurc-job-end second")]
    assert not any(line.startswith(("alterparam", "reset")) for line in first)
    assert second[1:5] == ["alterparam r=2000.0", "alterparam c=1e-12", "alterparam tr=1e-09", "reset"]


def test_job_deck_reruns_alone(tmp_path):
    params = {"r": 1e3, "c": 1e-12, "tr": 2e-9}
    result = spice.run(RC_RAMP, [spice.Job("alone", params)], includes=[], analysis="tran 5p 4n",
                       vectors=["v(out)", "v(in)"], batch="alone", root=tmp_path, workers=1)["alone"]
    folder = tmp_path / "runs" / "alone" / "w0" / "alone"
    (folder / "out.txt").unlink()
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                   check=True)
    np.testing.assert_array_equal(spice.read_output(folder / "out.txt", "tran 5p 4n", ["v(out)", "v(in)"]), result)


def test_unreadable_cache_entry_fails(tmp_path):
    params = {"v": 1.0, "r1": 1e3, "r2": 3e3}
    spice.run(DIVIDER, [spice.Job("op", params)], includes=[], analysis="op", vectors=["v(out)"],
              batch="op", root=tmp_path, workers=1)
    (entry,) = (tmp_path / "cache").glob("*.npy")
    entry.write_bytes(b"garbled")
    with pytest.raises(spice.SpiceError, match=str(entry)):
        spice.run(DIVIDER, [spice.Job("op", params)], includes=[], analysis="op", vectors=["v(out)"],
                  batch="op", root=tmp_path, workers=1)


def test_read_output_columns():
    tran = spice.read_output(CASES / "tran_good.txt", "tran 1p 5n", ["v(out)", "v(in)"])
    np.testing.assert_array_equal(tran[:, 2], [0.0, 1.0, 1.0])
    assert tran.shape == (3, 3)

    # the last time point may lie 1e-6 of the stop time short
    assert spice.read_output(CASES / "tran_good.txt", "tran 1p 5.000004n", ["v(out)", "v(in)"]).shape == (3, 3)

    # complex v(out) gives real and imaginary columns, real mag(v(out)) one
    ac = spice.read_output(CASES / "ac_good.txt", "ac dec 1 1meg 100meg", ["v(out)", "mag(v(out))"])
    assert ac.shape == (3, 4)
    assert ac[0, 2] == pytest.approx(-6.282937266758386e-03)
    assert ac[2, 3] == pytest.approx(8.467330159648305e-01)

    op = spice.read_output(CASES / "op_good.txt", "op", ["v(out)", "i(V1)"])
    np.testing.assert_array_equal(op, [[1.0, 0.75, -2.5e-4]])


@pytest.mark.parametrize("name, analysis, vectors, reason", [
    ("missing.txt", "tran 1p 5n", ["v(out)", "v(in)"], "no output written"),
    ("tran_short.txt", "tran 1p 5n", ["v(out)", "v(in)"], "stopped at 4e-09"),
    ("tran_good.txt", "tran 1p 5.00001n", ["v(out)", "v(in)"], "stopped at 5e-09"),
    ("tran_bad_number.txt", "tran 1p 5n", ["v(out)", "v(in)"], "not a number"),
    ("tran_short_row.txt", "tran 1p 5n", ["v(out)", "v(in)"], "rows of other than 4 columns"),
    ("tran_nan.txt", "tran 1p 5n", ["v(out)", "v(in)"], "not finite"),
    ("tran_header_only.txt", "tran 1p 5n", ["v(out)", "v(in)"], "no data rows"),
    ("tran_scale_differs.txt", "tran 1p 5n", ["v(out)", "v(in)"], "scale columns differ"),
    ("tran_backwards.txt", "tran 1p 5n", ["v(out)", "v(in)"], "runs backwards"),
    ("tran_good.txt", "tran 1p 5n", ["v(out)", "v(in)", "v(x)"], "2 vectors written, 3 asked"),
    ("ac_short.txt", "ac dec 1 1meg 100meg", ["v(out)", "mag(v(out))"], "before its end"),
    ("op_two_rows.txt", "op", ["v(out)", "i(V1)"], "operating point with 2 rows"),
    ("op_no_header.txt", "op", ["v(out)", "i(V1)"], "no data rows"),
])
def test_read_output_refuses(name, analysis, vectors, reason):
    with pytest.raises(spice.SpiceError, match=reason) as failure:
        spice.read_output(CASES / name, analysis, vectors)
    assert str(CASES / name) in str(failure.value)


def test_ac_end_in_both_sweeps():
    # 1 MHz to 100 MHz a decade a point ends at 100 MHz, and 1 to 5 MHz in five linear points at 5 MHz
    assert spice._check_end(np.array([1e6, 1e7, 1e8]), spice.parse_analysis("ac dec 1 1e6 1e8"), "") is None
    with pytest.raises(spice.SpiceError):
        spice._check_end(np.array([1e6, 1e7]), spice.parse_analysis("ac dec 1 1e6 1e8"), "")
    assert spice._check_end(np.arange(1, 6) * 1e6, spice.parse_analysis("ac lin 5 1meg 5meg"), "") is None
    assert spice._check_end(np.linspace(-0.2, 2.0, 221), spice.parse_analysis("dc vq -0.2 2.0 0.01"), "") is None
    with pytest.raises(spice.SpiceError, match="before its end"):
        spice._check_end(np.linspace(-0.2, 1.99, 220), spice.parse_analysis("dc vq -0.2 2.0 0.01"), "")
    with pytest.raises(spice.SpiceError):
        spice._check_end(np.arange(1, 5) * 1e6, spice.parse_analysis("ac lin 5 1meg 5meg"), "")


@pytest.mark.parametrize("text, value", [
    ("10n", 10e-9), ("2.5meg", 2.5e6), ("1e-12", 1e-12), ("3MIL", 76.2e-6), ("4ps", 4e-12), ("-1.5k", -1500.0),
    (".5", 0.5), ("7", 7.0),
])
def test_spice_number(text, value):
    assert spice.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("change, reason", [
    (dict(template=RC_RAMP + ".include other.spice\n"), "must not hold"),
    (dict(template=RC_RAMP + ".end\n"), "must not hold"),
    (dict(analysis="noise v(out) vin dec 10 1 1e6"), "expected 'op'"),
    (dict(analysis="dc vin 1 0 0.1"), "must rise"),
    (dict(analysis="dc vin 0 1 0"), "must rise"),
    (dict(analysis="dc vin 0 1"), "expected 'op'"),
    (dict(analysis="ac lin 1 1e6 1e7"), "two points"),
    (dict(analysis="ac dec 5 0 1e7"), "F1 > 0"),
    (dict(jobs=[]), "no jobs"),
    (dict(jobs=[spice.Job("a", {"r": 1.0}), spice.Job("a", {"r": 2.0})]), "names repeat"),
    (dict(jobs=[spice.Job("a", {"r": 1.0}), spice.Job("b", {"c": 2.0})]), "has parameters"),
    (dict(jobs=[spice.Job("a b", {"r": 1.0})]), "job name"),
    (dict(jobs=[spice.Job("a", {"2r": 1.0})]), "not a SPICE identifier"),
    (dict(jobs=[spice.Job("a", {"r": float("nan")})]), "not finite"),
    (dict(batch="../up"), "batch name"),
    (dict(vectors=[]), "vectors"),
    (dict(vectors=["v(out) v(in)"]), "vectors"),
    (dict(workers=0), "workers"),
])
def test_run_refuses_bad_request(tmp_path, change, reason):
    request = dict(template=RC_RAMP, jobs=[spice.Job("a", {"r": 1e3, "c": 1e-12, "tr": 1e-9})],
                   analysis="tran 10p 1n", vectors=["v(out)"], batch="refuse", workers=1)
    request.update(change)
    template = request.pop("template")
    jobs = request.pop("jobs")
    with pytest.raises(ValueError, match=reason):
        spice.run(template, jobs, includes=[], root=tmp_path, **request)


# dfxtp_2 from the kit: D rises between two clock edges, so Q is low after the first and high after the second
FLOP = """* dfxtp_2 captures D
vpwr vpwr 0 {vdd}
vd d 0 pwl(0 0 3n 0 3.05n {vdd})
vclk clk 0 pwl(0 0 1n 0 {1n + slew} {vdd} 2n {vdd} {2n + slew} 0 5n 0 {5n + slew} {vdd})
xflop clk d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_2
cload q 0 {cload}
"""


def test_dfxtp_2_q_switches(tmp_path):
    header = REPO / "build" / "header" / "tt_025C_1v80.spice"
    netlist = REPO / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_2.spice"
    extract.write_header("tt_025C_1v80", header)
    extract.extract(["sky130_fd_sc_hd__dfxtp_2"], netlist.parent)

    job = spice.Job("flop", {"slew": 50e-12, "cload": 10e-15})
    result = spice.run(FLOP, [job], includes=[header, netlist], analysis="tran 5p 7n", vectors=["v(q)"],
                       batch="flop", root=tmp_path, workers=1)["flop"]
    t, q = result[:, 0], result[:, 1]
    assert np.max(q[(t > 2.5e-9) & (t < 5e-9)]) < 0.1
    assert np.min(q[t > 6e-9]) > 1.7


def test_worker_runs_ngspice_single_threaded(tmp_path):
    # ngspice reads .spiceinit from its working folder; without num_threads it starts two model threads
    root = tmp_path / "build"
    spice.run("* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n", [spice.Job("one", {})], includes=[], analysis="op",
              vectors=["v(b)"], batch="threads", root=root, workers=1)
    init = root / "runs" / "threads" / "w0" / ".spiceinit"
    assert init.read_text().split() == ["set", "num_threads=1"]


def test_bench_run_folders_move_and_the_cache_stays(tmp_path, monkeypatch):
    monkeypatch.setenv("WURC_RUNS", str(tmp_path / "signoff" / "runs"))
    root = tmp_path / "build"
    spice.run("* rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n", [spice.Job("one", {})], includes=[], analysis="op",
              vectors=["v(b)"], batch="moved", root=root, workers=1)
    assert spice.runs_folder(root) == tmp_path / "signoff" / "runs"
    assert (tmp_path / "signoff" / "runs" / "moved" / "w0" / "one" / "deck.sp").is_file()
    assert not (root / "runs").exists()
    assert len(list((root / "cache").glob("*.npy"))) == 1


SWEPT_DIVIDER = """* swept divider
vin in 0 0
r1 in out {r}
r2 out 0 {r}
"""


def test_dc_sweep_runs_and_reads_back(tmp_path):
    data = spice.run(SWEPT_DIVIDER, [spice.Job("a", {"r": 1e3}), spice.Job("b", {"r": 2e3})], includes=[],
                     analysis="dc vin 0 1 0.1", vectors=["v(out)", "i(vin)"], batch="divider", root=tmp_path,
                     workers=1)
    for name, r in (("a", 1e3), ("b", 2e3)):
        sweep, out, current = data[name].T
        assert sweep == pytest.approx(np.linspace(0, 1, 11), rel=0, abs=1e-12)
        assert out == pytest.approx(sweep / 2, rel=1e-9, abs=1e-12)
        assert current == pytest.approx(-sweep / (2 * r), rel=1e-9, abs=1e-15)


# progress lines

def run_ramps(root, batch, count, first=0):
    jobs = [spice.Job(f"rc{index}", {"r": 1e3 * (index + 1), "c": 1e-12, "tr": 1e-9})
            for index in range(first, first + count)]
    return spice.run(RC_RAMP, jobs, includes=[], analysis="tran 10p 1n", vectors=["v(out)"], batch=batch,
                     root=root, workers=1)


def test_progress_prints_one_line_per_batch(tmp_path, capsys):
    with spice.progress("fit", 3):
        run_ramps(tmp_path, "first", 2)
        run_ramps(tmp_path, "second", 1, first=2)
    assert capsys.readouterr().err.splitlines() == [
        "wurc fit: first: 2 runs (0 from the cache); 2 of 3 done, 1 to go",
        "wurc fit: second: 1 run (0 from the cache); 3 of 3 done, 0 to go",
    ]


def test_progress_counts_cached_runs_as_done(tmp_path, capsys):
    run_ramps(tmp_path, "warm", 1)
    with spice.progress("simulate", 2):
        run_ramps(tmp_path, "warm", 2)
    assert capsys.readouterr().err == "wurc simulate: warm: 2 runs (1 from the cache); 2 of 2 done, 0 to go\n"


def test_progress_overrun_says_how_far_past(tmp_path, capsys):
    with spice.progress("report", 1):
        run_ramps(tmp_path, "over", 3)
    assert capsys.readouterr().err == "wurc report: over: 3 runs (0 from the cache); 3 done, 2 past the 1 expected\n"


def test_progress_without_total_until_expect(tmp_path, capsys):
    with spice.progress("fit", None):
        run_ramps(tmp_path, "unknown", 1)
        spice.expect(2)
        run_ramps(tmp_path, "known", 1, first=1)
    assert capsys.readouterr().err.splitlines() == [
        "wurc fit: unknown: 1 run (0 from the cache); 1 done",
        "wurc fit: known: 1 run (0 from the cache); 2 of 3 done, 1 to go",
    ]


def test_no_progress_outside_a_step(tmp_path, capsys):
    run_ramps(tmp_path, "quiet", 2)
    with spice.progress("fit", 1):
        pass
    spice.expect(5)
    run_ramps(tmp_path, "quiet", 2)
    assert capsys.readouterr().err == ""


def test_progress_lines_stay_whole_across_threads(tmp_path, capsys):
    with spice.progress("simulate", 8), ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(lambda index: run_ramps(tmp_path, f"net{index}", 1, first=index), range(8)))
    lines = capsys.readouterr().err.splitlines()
    pattern = re.compile(r"wurc simulate: (net\d): 1 run \(0 from the cache\); (\d) of 8 done, (\d) to go")
    found = [pattern.fullmatch(line) for line in lines]
    assert all(found), lines
    assert sorted(match.group(1) for match in found) == [f"net{index}" for index in range(8)]
    assert [int(match.group(2)) for match in found] == list(range(1, 9))
    assert [int(match.group(3)) for match in found] == list(range(7, -1, -1))


def test_failed_batch_still_prints_its_line(tmp_path, capsys):
    jobs = [spice.Job("solvable", {"k": 0.0}), spice.Job("unsolvable", {"k": 1.0})]
    with spice.progress("fit", 2), pytest.raises(spice.SpiceError):
        spice.run(NO_SOLUTION, jobs, includes=[], analysis="tran 10p 1n", vectors=["v(y)"],
                  batch="converge", root=tmp_path, workers=1)
    assert capsys.readouterr().err == "wurc fit: converge: 1 run (0 from the cache), 1 failed; 1 of 2 done, 1 to go\n"

    # the step closed on the error, so the next run is quiet
    run_ramps(tmp_path, "after", 1)
    assert capsys.readouterr().err == ""


def test_a_job_runs_its_own_analysis(tmp_path):
    # two lengths of the same deck in one batch; each must reach its own end, and the cache tells them apart
    short, long = "tran 1p 1n 0 10p", "tran 1p 3n 0 10p"
    params = {"tr": 1e-10, "r": 1e3, "c": 1e-13}
    jobs = [spice.Job("short", params, short), spice.Job("long", params, long)]
    data = spice.run(RC_RAMP, jobs, includes=[], analysis="tran 1p 2n 0 10p", vectors=["v(out)"], batch="own",
                     root=tmp_path, workers=1)
    assert data["short"][-1, 0] == pytest.approx(1e-9, rel=1e-6)
    assert data["long"][-1, 0] == pytest.approx(3e-9, rel=1e-6)
    deck = (tmp_path / "runs" / "own" / "w0" / "long" / "deck.sp").read_text()
    assert long in deck and "tran 1p 2n" not in deck

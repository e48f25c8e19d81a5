import csv
import io
import os
import re
import shutil
import subprocess
import sys
import venv
from pathlib import Path

import pytest

from wurc import cli

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
NET = CASES / "nets" / "wired_poly_l0.toml"


def run(argv, capsys):
    status = cli.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return status, out, err


def refused(argv, capsys):
    """A refusal: status 2, nothing on standard output and one line, with no traceback, on standard error."""
    status, out, err = run(argv, capsys)
    assert status == cli.REFUSED, err
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("wurc: ") and "Traceback" not in err
    return err


# bad net files

@pytest.mark.parametrize("case, reason", [
    ("garbled.toml", r"garbled.toml: toml: "),
    ("unknown_top_key.toml", r"unknown_top_key.toml: \w+: "),
    ("missing_node.toml", r"missing_node.toml: .*missing node"),
    ("negative_length.toml", r"negative_length.toml: segment\[\d\]\.length_um: "),
])
def test_a_bad_net_file_is_one_line_naming_the_file_and_key_and_writes_nothing(tmp_path, capsys, monkeypatch, case,
                                                                                reason):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "table.csv"
    err = refused(["predict", NET, CASES / "engine" / "refused" / case, "--out", out], capsys)
    assert re.search(reason, err), err
    assert not out.exists() and not list(tmp_path.iterdir())


def test_a_missing_net_file_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    err = refused(["simulate", tmp_path / "absent.toml"], capsys)
    assert "absent.toml: file: cannot be read" in err


def test_a_net_whose_driver_has_no_model_is_refused(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    err = refused(["predict", CASES / "cli" / "unfitted_driver.toml"], capsys)
    assert "unfitted_driver.toml: net.driver: no stage driver model of sky130_fd_sc_hd__dfxtp_1" in err
    assert "the fitted drivers are sky130_fd_sc_hd__dfrbp_1, sky130_fd_sc_hd__dfxtp_2" in err


# no project, kit or tool

def test_a_command_outside_any_project_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    err = refused(["predict", NET], capsys)
    assert "no project configuration: signoff/wurc.toml is in neither" in err


def test_a_project_folder_without_its_configuration_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    err = refused(["fit", "--project", tmp_path], capsys)
    assert f"{tmp_path}: no project configuration signoff/wurc.toml" in err


def test_a_missing_kit_is_refused(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    err = refused(["predict", NET], capsys)
    assert "no kit: " in err and "nokit" in err


def test_a_missing_tool_is_refused(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PATH", "")
    err = refused(["simulate", NET], capsys)
    assert "ngspice is not on PATH" in err


def test_driver_models_not_fitted_at_the_corner_are_refused(capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    err = refused(["predict", "--corner", "ss_n40C_1v60", NET], capsys)
    assert "no driver models at ss_n40C_1v60; run wurc fit --corner ss_n40C_1v60 first" in err


# a net of one's own

def test_predict_writes_a_table_of_the_nets_named(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    status, out, err = run(["predict", "--project", ROOT, "--driver-model", "both", NET], capsys)
    assert status == 0, err
    rows = list(csv.DictReader(io.StringIO(out)))
    assert {(row["driver_model"], row["edge"], row["order"]) for row in rows} == {
        (model, edge, str(order)) for model in ("stage", "thevenin") for edge in ("rise", "fall") for order in (1, 2, 3)}
    assert all(row["net"] == "wired_poly_l0" and float(row["t_ab_ps"]) > 0 and not row["miss"] for row in rows)
    assert Path.cwd() == tmp_path

    # the same table to a file, in a folder that does not exist yet
    out_file = tmp_path / "tables" / "mine.csv"
    status, out, _ = run(["predict", "--project", ROOT, "--driver-model", "both", NET, "--out", out_file], capsys)
    assert status == 0 and out == ""
    assert list(csv.DictReader(out_file.open())) == rows


def test_the_installed_command_predicts_a_net_from_another_folder(tmp_path):
    # the package built as a wheel into a fresh environment, its dependencies taken from this one, and run
    # outside the project so that its decks can only come from the package
    shutil.copytree(ROOT, tmp_path / "source", ignore=shutil.ignore_patterns("build", ".venv", ".git", "*.egg-info"))
    subprocess.run([sys.executable, "-m", "pip", "wheel", "-q", "--no-deps", "--no-build-isolation", "-w",
                    tmp_path / "wheels", tmp_path / "source"], check=True, capture_output=True)
    environment = tmp_path / "env"
    venv.create(environment, with_pip=False)
    wheel = next((tmp_path / "wheels").glob("wurc-*.whl"))
    subprocess.run([sys.executable, "-m", "pip", "--python", environment / "bin" / "python", "install", "-q",
                    "--no-deps", wheel], check=True, capture_output=True)
    site = next(environment.glob("lib/python*/site-packages"))
    (site / "dependencies.pth").write_text(next(path for path in sys.path if path.endswith("site-packages")) + "\n")

    work = tmp_path / "elsewhere"
    work.mkdir()
    finished = subprocess.run([environment / "bin" / "wurc", "predict", "--project", ROOT, NET], cwd=work,
                              capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})
    assert finished.returncode == 0, finished.stderr
    rows = list(csv.DictReader(io.StringIO(finished.stdout)))
    assert len(rows) == 6 and {row["driver_model"] for row in rows} == {"stage"}
    located = subprocess.run([environment / "bin" / "python", "-c",
                              "import wurc.references; print(wurc.references.DECKS)"],
                             cwd=work, capture_output=True, text=True, check=True, env={**os.environ, "PYTHONPATH": ""})
    assert located.stdout.strip().startswith(str(site))


def test_a_load_cell_not_extracted_yet_is_extracted_on_demand(tmp_path, capsys, monkeypatch):
    # a project of its own, with the fitted models and the extracted driver but no load cell extracted
    project = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", project / "signoff")
    shutil.copytree(ROOT / "tests" / "cases" / "nets", project / "tests" / "cases" / "nets")
    for folder in ("drivers", "header"):
        shutil.copytree(ROOT / "build" / folder, project / "build" / folder)
    (project / "build" / "extracted").mkdir()
    shutil.copy(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_2.spice", project / "build" / "extracted")
    monkeypatch.chdir(tmp_path)
    status, out, err = run(["predict", "--project", project, CASES / "cli" / "reset_flop_load.toml"], capsys)
    assert status == 0, err
    assert (project / "build" / "extracted" / "sky130_fd_sc_hd__dfrbp_1.spice").is_file()
    rows = list(csv.DictReader(io.StringIO(out)))
    assert len(rows) == 6 and all(row["load"].endswith("sky130_fd_sc_hd__dfrbp_1/D") for row in rows)


def test_a_net_under_the_level_bound_is_refused_after_its_operating_point(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "table.csv"
    status, printed, err = run(["predict", CASES / "levels" / "wired_poly_just_under_85.toml", "--out", out], capsys)
    assert status == cli.REFUSED and printed == "" and not out.exists()
    last = err.splitlines()[-1]
    assert last.startswith("wurc: wired_poly_just_under_85: ") and "under 85%" in last


# OpenSTA

def test_time_writes_each_run_of_the_nets_named_and_the_sdf_path_is_the_prediction(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    status, out, err = run(["time", "--project", ROOT, NET], capsys)
    assert status == 0, err
    rows = list(csv.DictReader(io.StringIO(out)))
    runs = {(row["source"], row["liberty"], row["calculator"]) for row in rows}
    assert runs == {("spef", liberty, calculator) for liberty in ("wurc", "kit")
                    for calculator in ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima", "lumped_cap")} | {
        ("spef", "wurc", "ccs_ceff"), ("sdf", "wurc", "dmp_ceff_elmore")}
    assert all(row["net"] == "wired_poly_l0" for row in rows)
    assert "OpenSTA: 12 runs in" in err.splitlines()[-1]

    # OpenSTA's path through the SDF adds up the stage model's order-3 T_AB and T_BC, rounded to 0.001 ps
    status, out, _ = run(["predict", "--project", ROOT, NET], capsys)
    assert status == 0
    predicted = {row["edge"]: row for row in csv.DictReader(io.StringIO(out)) if row["order"] == "3"}
    through = {row["edge"]: row for row in rows if row["source"] == "sdf"}
    assert set(through) == {"rise", "fall"}
    for edge, row in through.items():
        assert float(row["t_ac_ps"]) == pytest.approx(float(predicted[edge]["t_ac_ps"]), abs=0.003)
        assert float(row["t_ab_ps"]) == pytest.approx(float(predicted[edge]["t_ab_ps"]), abs=0.002)

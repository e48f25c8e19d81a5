import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a plain, a poly-leak, a stub and an inactive-driver net, enough for every planted fault to move a prediction
NETS = ["wired_plain_l1000", "wired_poly_l2000", "stub_li1_x10_l1000", "dlxtp_1_wired_ebufn_l600"]

STUDY = """
import sys
from pathlib import Path
from wurc import drivers, spice, study, tree
names = sys.argv[1:]
nets = [tree.read_net(Path("tests/cases/nets") / f"{name}.toml") for name in names]
setting = study.Setting.for_study("tt_025C_1v80", sorted({net.driver_cell for net in nets}))
models = drivers.read_models(Path("build/drivers/tt_025C_1v80.toml"))
result = study.run_study(setting, models, nets, references=("transistor",))
assert len(result.transistor) == 2 * len(nets)
print(*spice.tally())
"""


def faults():
    with open(ROOT / "signoff" / "wurc.toml", "rb") as handle:
        return [entry["patch"] for entry in tomllib.load(handle)["fault"]]


def study_runs(folder, runs):
    """The runs the nets bench's study of NETS takes from the cache and makes, in the project at folder."""
    finished = subprocess.run([sys.executable, "-c", STUDY, *NETS], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PYTHONPATH": str(folder), "WURC_RUNS": str(runs)})
    assert finished.returncode == 0, finished.stderr[-2000:]
    cached, made = map(int, finished.stdout.split())
    return cached, made


@pytest.mark.parametrize("patch", faults())
def test_a_planted_fault_runs_the_nets_study_from_the_cache(tmp_path, patch):
    # the clean study fills the cache, as the nets bench does before signoff plants the faults
    study_runs(ROOT, tmp_path / "clean")

    # a copy of the project that shares its build, as signoff's fault copy carries the build along
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".venv", ".git", "*.egg-info", "__pycache__"))
    (copy / "build").symlink_to(ROOT / "build")
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    cached, made = study_runs(copy, tmp_path / "faulted")
    assert made == 0 and cached > 0, f"{patch}: {made} runs made, {cached} from the cache"

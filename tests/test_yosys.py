"""Yosys maps a small register design onto the written Liberty and nothing else."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "build" / "liberty" / "wurc_tt_025C_1v80.lib"
DESIGN = Path(__file__).resolve().parent / "cases" / "yosys" / "registers.v"
TOP = "registers"

KINDS = {
    "flop with reset": {"sky130_fd_sc_hd__dfrbp_1"},
    "plain flop": {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2"},
    "latch": {"sky130_fd_sc_hd__dlxtp_1"},
    "clock gate": {"sky130_fd_sc_hd__dlclkp_4"},
}
LIBRARY_CELLS = {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfrbp_1",
                 "sky130_fd_sc_hd__sdfxtp_4", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4"}


# mapping

def liberty_cells(path):
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', Path(path).read_text(), re.MULTILINE))


def mapping_script(liberty, design, netlist):
    # The latch in the design is intended, so proc reports its inference as info rather than as a warning.
    return "\n".join([
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{design}"',
        "scratchpad -set proc.latches info",
        f"synth -top {TOP} -noabc",
        f'dfflibmap -liberty "{liberty}"',
        "opt_clean",
        "check -assert",
        f'write_json "{netlist}"',
    ]) + "\n"


def map_design(liberty, folder):
    """Run Yosys on the design and return its exit status, its log lines and the JSON netlist text."""
    yosys = shutil.which("yosys")
    assert yosys is not None, "yosys is not on PATH"
    assert Path(liberty).is_file(), f"the Liberty {liberty} is missing"

    script = Path(folder) / "map.ys"
    netlist = Path(folder) / "mapped.json"
    script.write_text(mapping_script(liberty, DESIGN, netlist))

    # Yosys's abc can hang under a long TMPDIR such as pytest's, so we hand it the short one.
    environment = dict(os.environ, TMPDIR="/tmp")
    finished = subprocess.run([yosys, "-s", str(script)], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=300)
    lines = (finished.stdout + finished.stderr).splitlines()
    text = netlist.read_text() if netlist.is_file() else ""
    return finished.returncode, lines, text


def cell_types(netlist):
    """Instance name and cell type of every cell in a Yosys JSON netlist."""
    return [(name, cell["type"]) for module in json.loads(netlist)["modules"].values()
            for name, cell in module["cells"].items()]


def assert_only_library_cells(netlist, library):
    foreign = [f"{name} ({kind})" for name, kind in cell_types(netlist) if kind not in library]
    assert not foreign, "cells outside the Liberty: " + ", ".join(foreign)


# the written Liberty

def test_registers_map_onto_the_written_liberty_without_warning(tmp_path):
    status, lines, netlist = map_design(LIBERTY, tmp_path)
    assert status == 0, "yosys exited with status {}:\n{}".format(status, "\n".join(lines[-20:]))

    warnings = [line for line in lines if "warning" in line.lower()]
    assert not warnings, "yosys warned:\n" + "\n".join(warnings)

    assert_only_library_cells(netlist, liberty_cells(LIBERTY))

    mapped = {kind for _, kind in cell_types(netlist)}
    missing = [name for name, cells in KINDS.items() if not mapped & cells]
    assert not missing, f"no {', '.join(missing)} in the mapped netlist, which holds {sorted(mapped)}"


# the check itself

def made_up_netlist(*cells):
    module = {"cells": {f"cell{index}": {"type": kind} for index, kind in enumerate(cells)}}
    return json.dumps({"modules": {TOP: module}})


@pytest.mark.parametrize("stray", ["sky130_fd_sc_hd__inv_1", "$_DFF_P_", "$_DLATCH_P_"])
def test_check_refuses_a_cell_outside_the_liberty(stray):
    netlist = made_up_netlist("sky130_fd_sc_hd__dfrbp_1", stray, "sky130_fd_sc_hd__dlclkp_4")
    with pytest.raises(AssertionError, match=re.escape(f"cell1 ({stray})")):
        assert_only_library_cells(netlist, LIBRARY_CELLS)


def test_check_passes_a_netlist_of_library_cells():
    assert_only_library_cells(made_up_netlist(*sorted(LIBRARY_CELLS)), LIBRARY_CELLS)


def test_cell_names_are_read_quoted_or_bare_and_test_cells_are_left_out(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text('library (two) {\n'
                    '    cell ("sky130_fd_sc_hd__dfxtp_1") {\n    }\n'
                    '    cell (sky130_fd_sc_hd__sdfxtp_4) {\n        test_cell () {\n        }\n    }\n'
                    '}\n')
    assert liberty_cells(path) == {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__sdfxtp_4"}

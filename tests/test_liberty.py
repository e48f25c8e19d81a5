import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wurc import characterise, kit, liberty, spice
from wurc.extract import extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
CORNER = "tt_025C_1v80"
EBUFN = "sky130_fd_sc_hd__ebufn_2"
VDD = 1.8
SLEWS = [10e-12, 50e-12, 200e-12, 800e-12]
LOADS = [0.5e-15, 3e-15, 20e-15, 150e-15]


def distinct_table(seed, scale=1e-10):
    """A table whose entries, and so its corners, all differ."""
    rng = np.random.default_rng(seed)
    return (scale * (1 + rng.permutation(len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS)))).tolist()


# interpolation

def bilinear(table, i, j, x, y):
    return ((1 - x) * (1 - y) * table[i][j] + x * (1 - y) * table[i + 1][j] + (1 - x) * y * table[i][j + 1]
            + x * y * table[i + 1][j + 1])


@pytest.mark.parametrize("i, j", [(0, 0), (2, 2), (0, 2), (2, 0)])
def test_interpolation_off_the_grid_in_both_axes_and_the_last_interval(i, j):
    table = distinct_table(1)
    slew = SLEWS[i] + 0.3 * (SLEWS[i + 1] - SLEWS[i])
    load = LOADS[j] + 0.7 * (LOADS[j + 1] - LOADS[j])
    assert liberty.interpolate(SLEWS, LOADS, table, slew, load) == pytest.approx(bilinear(table, i, j, 0.3, 0.7),
                                                                               rel=1e-12)
    assert liberty.interpolate(SLEWS, LOADS, table, SLEWS[i], LOADS[j + 1]) == pytest.approx(table[i][j + 1])


# the midpoint rule

def centre_of(table, i, j):
    return bilinear(table, i, j, 0.5, 0.5)


@pytest.mark.parametrize("share, split", [(1.0249, False), (1.0251, True), (0.9751, False), (0.9749, True)])
def test_a_midpoint_just_past_the_half_bound_splits_and_one_just_under_does_not(share, split):
    tables = {"delay": distinct_table(2, 1e-9), "transition": distinct_table(3, 1e-9)}
    centres = {(i, j): {key: centre_of(tables[key], i, j) for key in tables} for i in range(3) for j in range(3)}
    centres[1, 2]["transition"] = centre_of(tables["transition"], 1, 2) / share
    slews, loads, worst = liberty.splits(SLEWS, LOADS, tables, centres)
    assert (slews, loads) == (({1}, {2}) if split else (set(), set()))
    assert worst[1:] == ("transition", 1, 2)


def test_a_midpoint_under_40_ps_is_held_to_1_ps():
    tables = {"delay": [[20e-12] * len(LOADS) for _ in SLEWS]}
    for miss, split in ((0.99e-12, False), (1.01e-12, True)):
        centres = {(0, 0): {"delay": 20e-12 + miss}}
        assert bool(liberty.splits(SLEWS, LOADS, tables, centres)[0]) == split


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_midpoint_is_the_largest_in_either_order(order):
    tables = {"delay": distinct_table(4, 1e-9)}
    centres = {(0, 1): {"delay": centre_of(tables["delay"], 0, 1) * 1.01},
               (2, 0): {"delay": centre_of(tables["delay"], 2, 0) * 0.97}}
    centres = dict(list(centres.items())[::order])
    _, _, worst = liberty.splits(SLEWS, LOADS, tables, centres)
    assert worst[0] == pytest.approx(0.03 / 0.97 / liberty.MIDPOINT_SHARE, rel=1e-9)
    assert worst[2:] == (2, 0)


def test_refined_index_gains_the_midpoints_of_the_split_intervals():
    assert liberty.refined(SLEWS, {0, 2}) == [10e-12, 30e-12, 50e-12, 200e-12, 500e-12, 800e-12]


# measurement

def waveform(rising=True, settle_share=0.0, end=VDD, offset=0.0):
    stimulus = liberty.Stimulus({}, t_edge=1e-9, stop=2e-9, settle=0.5e-9, input_rising=True)
    t = np.linspace(0, 2e-9, 2001)
    v_in = VDD * np.clip((t - 1e-9) / 50e-12, 0, 1)
    up = np.clip((t - 1.1e-9) / 100e-12, 0, 1) * end
    v_out = up if rising else VDD - up
    v_out = v_out + (settle_share * VDD * np.clip((t - 0.95e-9) / 0.05e-9, 0, 1) + offset) * (t <= 1e-9)
    return np.column_stack((t, v_in, v_out)), stimulus


def test_a_clean_edge_gives_its_delay_and_transition():
    data, stimulus = waveform()
    point = liberty.measure(data, stimulus, True, VDD, "runs/batch job one")
    assert point.delay == pytest.approx(1.1e-9 + 50e-12 - 1.025e-9, rel=1e-6)
    assert point.transition == pytest.approx(60e-12, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    ("garbled", "expected time, the input and the output"),
    ("unsettled", "not settled at 0 before its edge"),
    ("short", "ends at"),
])
def test_a_failed_or_garbled_measurement_names_its_run(change, message):
    data, stimulus = waveform()
    if change == "garbled":
        data = data[:, :2]
    elif change == "unsettled":
        data, stimulus = waveform(settle_share=0.002)
    else:
        data, stimulus = waveform(end=0.7 * VDD)
    with pytest.raises(liberty.LibertyError, match=rf"^runs/batch job one: .*{message}"):
        liberty.measure(data, stimulus, True, VDD, "runs/batch job one")


@pytest.mark.parametrize("keyword, inside, past, message", [
    ("settle_share", 0.99 * liberty.FLAT_SHARE, 1.01 * liberty.FLAT_SHARE, "not settled"),
    ("offset", 0.99 * liberty.RAIL_SHARE * VDD, 1.01 * liberty.RAIL_SHARE * VDD, "not settled"),
    ("end", (1 - 0.99 * liberty.END_SHARE) * VDD, (1 - 1.01 * liberty.END_SHARE) * VDD, "ends at"),
])
def test_each_settling_limit_passes_just_inside_and_fails_just_past(keyword, inside, past, message):
    data, stimulus = waveform(**{keyword: inside})
    liberty.measure(data, stimulus, True, VDD, "runs/batch job one")
    data, stimulus = waveform(**{keyword: past})
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.measure(data, stimulus, True, VDD, "runs/batch job one")


# stimuli

@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__dfrbp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_4",
                                  EBUFN])
def test_every_stimulus_moves_its_inputs_in_order_before_the_end(cell):
    spec = liberty.read_cells()[cell]
    _, inputs, _ = liberty.cell_template(cell)
    for arc in spec.arcs:
        for edge in arc.edges():
            for sides in liberty.side_states(arc, edge):
                found = liberty.stimulus(arc, edge, inputs, sides, 1e-9, 2e-9, 3e-9)
                for changes in found.changes.values():
                    times = sorted(time for time, _, _ in changes)
                    assert all(later - earlier > 2 * liberty.SIDE_RAMP for earlier, later in zip(times, times[1:]))
                    assert times[-1] < found.stop
                assert (found.t_edge, int(found.input_rising), 1e-9) in found.changes[arc.related]
                assert found.stop - found.t_edge >= (1e-9 + 3e-9) * (1 - 1e-9)

                # nothing else moves once the output must be flat
                window = found.t_edge - liberty.FLAT_SPAN * found.settle
                assert all(time + ramp <= window for changes in found.changes.values()
                           for time, _, ramp in changes if time != found.t_edge)


@pytest.mark.parametrize("edge, step", [(0.99 * 400e-12, 5e-12), (1.01 * 400e-12, 1.01 * 5e-12)])
def test_the_step_is_an_eightieth_of_the_faster_edge_and_never_under_5_ps(edge, step):
    assert liberty.max_step(edge, 10e-9) == pytest.approx(step, rel=1e-12)
    assert liberty.max_step(10e-9, edge) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("ramp, step", [(0.99 * 20e-12, 0.99 * 5e-12), (1.01 * 20e-12, 5e-12)])
def test_a_ramp_under_20_ps_keeps_a_step_of_a_quarter_of_itself(ramp, step):
    assert liberty.max_step(ramp, 10e-9) == pytest.approx(step, rel=1e-12)


def test_a_clear_only_falls_and_a_preset_only_rises():
    arcs = {(arc.related, arc.output): arc for arc in liberty.read_cells()["sky130_fd_sc_hd__dfrbp_1"].arcs}
    assert arcs["RESET_B", "Q"].edges() == ("fall",)
    assert arcs["RESET_B", "Q_N"].edges() == ("rise",)
    assert arcs["CLK", "Q"].edges() == ("rise", "fall")


def test_a_garbled_cell_list_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('[cell]\narcs = [ { related = "CLK", output = "Q", stimulus = "spin" } ]\n')
    with pytest.raises(liberty.LibertyError, match="cells.toml: .* stimulus must be one of"):
        liberty.read_cells(path)
    path.write_text("[cell\n")
    with pytest.raises(liberty.LibertyError, match="cells.toml"):
        liberty.read_cells(path)


# the written file

def made_up_result(cell, seed, left_out=()):
    spec = liberty.read_cells()[cell]
    tables = {}
    for k, arc in enumerate(spec.arcs):
        for edge in arc.edges():
            delay, transition = distinct_table(seed + k), distinct_table(seed + k + 50, 3e-11)
            points = {(slew, load): liberty.Point(delay[i][j], transition[i][j])
                      for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}
            tables[arc, edge] = liberty.EdgeTables(list(SLEWS), list(LOADS), points, {})
    pins = [pin for pin, way in kit.cell_directions(cell).items() if way == "input"]
    pins += list(spec.table.get("three_state", {}))
    capacitances = {pin: (1.5e-15 + 0.1e-15 * n, 1.6e-15 + 0.1e-15 * n) for n, pin in enumerate(pins)}
    chosen = {arc: 7.5 for arc in spec.arcs if (arc.related, arc.output) in left_out}
    return liberty.CellResult(spec, kit.lef_area(cell), capacitances, tables, chosen)


def read_tables(text, cell, output, related, name, timing_type=r"\w+"):
    """The index and values of one table of a written Liberty, read back with nothing but regular expressions."""
    body = text[text.index(f'cell ("{cell}")'):]
    body = body[body.index(f'pin ("{output}")'):]
    timing = re.search(rf'related_pin : "{related}";\s*timing_type : "{timing_type}";(.*?)\n            }}', body,
                       re.S).group(1)
    table = re.search(rf'{name} \("\w+"\) \{{\s*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);\s*values \((.*?)\);',
                      timing, re.S)
    values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', table.group(3))]
    return ([float(value) for value in table.group(1).split(",")], [float(value) for value in table.group(2).split(",")],
            values)


def test_the_written_tables_read_back_in_the_library_units(tmp_path):
    result = made_up_result("sky130_fd_sc_hd__dfrbp_1", 10)
    path = liberty.write_liberty(tmp_path / "out.lib", CORNER, [result])
    text = path.read_text()
    for (arc, edge), found in result.tables.items():
        for figure in liberty.FIGURES:
            slews, loads, values = read_tables(text, "sky130_fd_sc_hd__dfrbp_1", arc.output, arc.related,
                                               liberty.TABLE_NAMES[figure, edge])
            assert slews == pytest.approx([slew / 1e-9 for slew in SLEWS], rel=1e-6)
            assert loads == pytest.approx([load / 1e-12 for load in LOADS], rel=1e-6)
            assert np.array(values) == pytest.approx(np.array(found.table(figure)) / 1e-9, rel=1e-6)
    assert "cell_rise" not in re.search(r'related_pin : "RESET_B";.*?\n            }',
                                        text[text.index('pin ("Q")'):], re.S).group(0)


def opensta(tmp_path, lib):
    (tmp_path / "net.v").write_text(
        "module net (clk, d);\n  input clk, d;\n  wire q;\n"
        "  sky130_fd_sc_hd__dfxtp_2 driver (.CLK(clk), .D(d), .Q(q));\n"
        "  sky130_fd_sc_hd__dfxtp_1 load (.CLK(clk), .D(q), .Q());\nendmodule\n")
    (tmp_path / "time.tcl").write_text(
        f"read_liberty {lib}\nread_verilog {tmp_path / 'net.v'}\nlink_design net\n"
        "create_clock -name clk -period 5 [get_ports clk]\nset_input_delay 0 -clock clk [get_ports d]\n"
        "report_checks -unconstrained -from [get_pins driver/CLK] -to [get_pins load/D] -format full\nexit\n")
    sta = shutil.which("sta")
    assert sta, "sta (OpenSTA) is not on PATH"
    return subprocess.run([sta, "-no_init", "-exit", str(tmp_path / "time.tcl")], capture_output=True, text=True,
                          timeout=120)


def test_a_library_with_one_arc_left_out_times_a_sample_net_with_no_warning(tmp_path):
    results = [made_up_result("sky130_fd_sc_hd__dfxtp_2", 20),
               made_up_result("sky130_fd_sc_hd__dfxtp_1", 30, left_out={("CLK", "Q")})]
    path = liberty.write_liberty(tmp_path / "wurc.lib", CORNER, results)
    text = path.read_text()
    # the load cell is written last, so the rest of the file is its own: its pins stay and its one arc is gone
    load_cell = text[text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'):]
    assert 'pin ("Q")' in load_cell and "timing ()" not in load_cell

    finished = opensta(tmp_path, path)
    output = finished.stdout + finished.stderr
    assert finished.returncode == 0, output
    assert not re.search(r"(?i)warning|error|black box", output), output
    assert "driver/Q (sky130_fd_sc_hd__dfxtp_2)" in output and "load/D (sky130_fd_sc_hd__dfxtp_1)" in output
    arrival = re.search(r"([0-9.]+)\s+data arrival time", output)
    assert arrival and float(arrival.group(1)) > 0, output


# side states

@pytest.mark.parametrize("order", [1, -1])
def test_each_figure_takes_its_own_slowest_side_state_in_either_order(order):
    # the larger delay and the larger transition come from different states
    points = [liberty.Point(400e-12, 205e-12), liberty.Point(402e-12, 219e-12), liberty.Point(398e-12, 221e-12)]
    assert liberty.slowest(points[::order]) == liberty.Point(402e-12, 221e-12)


def test_a_released_output_keeps_no_transition_and_one_measured_at_some_states_only_fails():
    assert math.isnan(liberty.slowest([liberty.Point(3e-10, math.nan), liberty.Point(4e-10, math.nan)]).transition)
    with pytest.raises(liberty.LibertyError, match="transition: measured at some side states and not at others"):
        liberty.slowest([liberty.Point(3e-10, math.nan), liberty.Point(4e-10, 1e-10)])


def clear_state():
    spec = liberty.read_cells()["sky130_fd_sc_hd__dfrbp_1"]
    arc = next(arc for arc in spec.arcs if (arc.related, arc.output) == ("RESET_B", "Q"))
    state = liberty.EdgeState(arc, "fall", [10e-12, 50e-12], [9e-15, 43e-15])
    state.sides = [tuple(sorted(option.items())) for option in liberty.side_states(arc, "fall")]
    return state


def test_every_side_state_runs_at_every_point_and_each_entry_is_the_slowest_there():
    state = clear_state()
    assert [dict(sides) for sides in state.sides] == [{"CLK": 0, "D": 0}, {"CLK": 0, "D": 1}, {"CLK": 1, "D": 0},
                                                      {"CLK": 1, "D": 1}]
    assert len(state.grid()) == 4 * 2 * 2

    # CLK low is slowest in transition at the small load and CLK high at the large one, as on dfrbp_1's clear arc
    found = {}
    for request in state.grid():
        clk = dict(request.sides)["CLK"]
        large = request.load > 20e-15
        found[request] = liberty.Point(398e-12 + 4e-12 * clk, (205e-12 + 14e-12 * clk) if large
                                       else (60e-12 - 2e-12 * clk))
    assert state.point(found, 10e-12, 43e-15) == liberty.Point(402e-12, 219e-12)
    assert state.point(found, 10e-12, 9e-15) == liberty.Point(402e-12, 60e-12)
    counts = state.slowest_states(found)
    assert counts["delay"] == {(("CLK", 1), ("D", 0)): 4}
    assert counts["transition"] == {(("CLK", 0), ("D", 0)): 2, (("CLK", 1), ("D", 0)): 2}
    assert liberty.slowest_text(counts) == "delay: CLK=1 D=0 at 4; transition: CLK=0 D=0 at 2, CLK=1 D=0 at 2"


def test_a_corner_expects_its_probes_grids_centres_and_pins():
    cells = {name: spec for name, spec in liberty.read_cells().items() if name == "sky130_fd_sc_hd__dfxtp_1"}
    assert liberty.expected_runs(cells, kit.corner(CORNER)) == 2 * (1 + 7 * 7 + 6 * 6) + 2
    # SCD of sdfxtp_4 takes either level, so each point runs twice
    cells = {name: spec for name, spec in liberty.read_cells().items() if name == "sky130_fd_sc_hd__sdfxtp_4"}
    assert liberty.expected_runs(cells, kit.corner(CORNER)) == 2 * (1 + 2 * (7 * 7 + 6 * 6)) + 4
    cells = {name: spec for name, spec in liberty.read_cells().items() if name == EBUFN}
    assert liberty.expected_runs(cells, kit.corner(CORNER)) == 2 * 1 + 3 * 2 * (7 * 7 + 6 * 6) + 2 + 2


# the three-state buffer

@pytest.fixture(scope="module")
def ebufn(tmp_path_factory):
    """A build folder of the module's own with the header and the extracted ebufn_2, and those two files."""
    root = tmp_path_factory.mktemp("build")
    header = root / "header" / f"{CORNER}.spice"
    header.parent.mkdir()
    header.write_text(kit.header_text(CORNER))
    return root, [header, extract([EBUFN], out_dir=root / "extracted")[EBUFN]]


def test_the_three_state_pin_group_reads_as_written(tmp_path):
    path = liberty.write_liberty(tmp_path / "out.lib", CORNER, [made_up_result(EBUFN, 40)])
    text = path.read_text()
    group = text[text.index('        pin ("Z") {'):]
    group = group[:group.index("\n        }\n") + len("\n        }\n")]
    skeleton = "".join(line for line in group.splitlines(keepends=True)
                       if not re.match(r'\s*(index_[12] |values |")', line))
    assert skeleton == (CASES / "ebufn_2_pin_z.lib").read_text()


def test_a_three_state_output_is_measured_with_its_driver_off(ebufn):
    root, includes = ebufn
    spec = liberty.read_cells()[EBUFN]
    rise, fall = liberty.three_state_capacitance(spec, "Z", kit.corner(CORNER), includes, root, None)
    assert 3e-15 < fall < rise < 7e-15

    # with TE_B low the driver fights the source, and the charge of the edge comes out negative
    with pytest.raises(characterise.MeasureError, match=r"rise charge -[0-9.]+e-14 C is not positive"):
        characterise.output_capacitance(characterise.kit_pins(EBUFN), "Z", {"TE_B": 0, "A": 1},
                                        {"TE_B": 0, "A": 0}, CORNER, includes, root)


def test_a_disable_entry_of_the_committed_library_matches_a_second_simulation(ebufn):
    root, includes = ebufn
    text = (ROOT / "lib" / f"wurc_{CORNER}.lib").read_text()
    slews, loads, rises = read_tables(text, EBUFN, "Z", "TE_B", "cell_rise", "three_state_disable")
    *_, falls = read_tables(text, EBUFN, "Z", "TE_B", "cell_fall", "three_state_disable")

    # at the slowest ramp Z leaves VDD long before it leaves 0, so swapped edges miss by far more than the bound
    i, j = len(slews) - 1, 0
    stated, bound = rises[i][j] * 1e-9, 2e-12
    assert abs(falls[i][j] - rises[i][j]) * 1e-9 > 20 * bound

    job = spice.Job("entry", {"slew": slews[i] * 1e-9, "load": loads[j] * 1e-12})
    data = spice.run((CASES / "ebufn_disable.sp").read_text(), [job], includes=includes,
                     analysis="tran 1e-12 4e-9 0 2e-12", vectors=["v(te_b)", "v(z)"], batch="disable_entry",
                     root=root)["entry"]
    t, te_b, z = data.T
    driven = np.interp(0.5e-9, t, z)
    assert first_rise(t, z, driven + 0.18) - first_rise(t, te_b, 0.9) == pytest.approx(stated, abs=bound)


def first_rise(t, v, level):
    """Where v first rises through level after the ramp starts at 0.5 ns, between the samples either side."""
    k = np.flatnonzero((t > 0.5e-9) & (v >= level))[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


# the clear arc of dfrbp_1 with CLK held high

@pytest.fixture(scope="module")
def cleared_with_clk_high(tmp_path_factory):
    """RESET_B falling at 10 ps (20% to 80%) into 43.471 fF on Q, a grid point of the clear table, from Q = 1 with
    CLK held high after the edge that stored it and D at either level; Q's fall delay and transition by D."""
    root = tmp_path_factory.mktemp("clear")
    includes = [ROOT / "build" / "header" / f"{CORNER}.spice",
                ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfrbp_1.spice"]
    jobs = [spice.Job(f"d{d}", {"clk_after": 1, "d_after": d, "slew": 10e-12, "load": 43.47085e-15}) for d in (0, 1)]
    runs = spice.run((CASES / "dfrbp_clear.sp").read_text(), jobs, includes=includes,
                     analysis="tran 1e-12 5e-9 0 1e-12", vectors=["v(reset_b)", "v(q)"], batch="clear", root=root)
    found = {}
    for name, data in runs.items():
        t, reset_b, q = data.T
        assert np.interp(2.9e-9, t, q) > 0.99 * VDD, f"{name}: Q does not hold 1 before the reset"
        found[name] = (first_fall(t, q, 0.5 * VDD) - first_fall(t, reset_b, 0.5 * VDD),
                       first_fall(t, q, 0.2 * VDD) - first_fall(t, q, 0.8 * VDD))
    return found


def first_fall(t, v, level):
    """Where v first falls through level after the reset's ramp starts at 3 ns, between the samples either side."""
    k = np.flatnonzero((t > 3e-9) & (v <= level))[0]
    return t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])


@pytest.mark.parametrize("figure, name", [(0, "cell_fall"), (1, "fall_transition")])
def test_the_clear_table_holds_to_the_reset_with_clk_high(cleared_with_clk_high, figure, name):
    slews, loads, values = read_tables((ROOT / "lib" / f"wurc_{CORNER}.lib").read_text(), "sky130_fd_sc_hd__dfrbp_1",
                                       "Q", "RESET_B", name, "clear")
    # read as OpenSTA reads it, between grid points where the index has none at 43.471 fF
    stated = liberty.interpolate(slews, loads, values, 0.01, 0.04347085) * 1e-9
    for d, found in cleared_with_clk_high.items():
        bound = max(0.05 * found[figure], 2e-12)
        assert abs(stated - found[figure]) <= bound, (f"{name} with CLK high, {d}: the table gives "
                                                      f"{stated * 1e12:.1f} ps, the run {found[figure] * 1e12:.1f} ps")

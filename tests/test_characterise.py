from pathlib import Path

import numpy as np
import pytest

from wurc import characterise, kit, spice
from wurc.characterise import CellPins, MeasureError
from wurc.extract import extract
from wurc.tree import Leak, Load

CASES = Path(__file__).resolve().parent / "cases" / "characterise"
CORNER = "tt_025C_1v80"
VDD = 1.8
FLOP = "sky130_fd_sc_hd__dfxtp_1"
POLY = Leak(node="D", kind="poly", device="sky130_fd_pr__res_high_po", w_um=0.35, l_um=32.0)
DUMMY = CellPins(name="wurc_dummy", ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), inputs=("A", "B"),
                 power=("VPB", "VPWR"), ground=("VGND", "VNB"))


def near(value, rel):
    """pytest.approx by share alone, since its default 1e-12 absolute margin swallows any femtofarad."""
    return pytest.approx(value, rel=rel, abs=0)


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("build")


@pytest.fixture(scope="module")
def header(root):
    path = root / "header" / f"{CORNER}.spice"
    path.parent.mkdir()
    path.write_text(kit.header_text(CORNER))
    return path


@pytest.fixture(scope="module")
def flop(root):
    return extract([FLOP], out_dir=root / "extracted")[FLOP]


# leak admittance

def test_leak_g_matches_op_current(header, root):
    g, _ = characterise.leak_gc(POLY, 1.5, CORNER, [header], root)

    levels = (1.49, 1.5, 1.51)
    jobs = [spice.Job(f"v{index}", characterise.leak_params(POLY, level)) for index, level in enumerate(levels)]
    results = spice.run(characterise.leak_deck(POLY.device), jobs, includes=[header], analysis="op",
                        vectors=["i(vbias)"], batch="leak_op", root=root)
    current = [-float(results[job.name][0, 1]) for job in jobs]

    assert (current[2] - current[0]) / 0.02 == near(g, 1e-3)
    assert current[1] / 1.5 == near(g, 0.03)


def test_leak_c_does_not_depend_on_frequency(header, root):
    (rows, _), = characterise.leak_admittance([(POLY, 1.5)], CORNER, [header], root)
    (f_low, g_low, c_low), (f_high, g_high, c_high) = rows

    assert f_high == near(10 * f_low, 1e-12)
    assert c_low > 0
    assert c_high == near(c_low, 0.01)
    assert g_high == near(g_low, 0.01)


def test_linear_leak_gives_its_own_r_and_c(root):
    template = (CASES / "leak_linear.sp").read_text()
    values = {"a": (33e3, 2.5e-15), "b": (120e3, 0.8e-15)}
    jobs = [spice.Job(name, {"level": 1.5, "r_leak": r, "c_leak": c}) for name, (r, c) in values.items()]
    tables = characterise.admittance(template, jobs, includes=[], root=root, batch="leak_linear")

    for name, (r, c) in values.items():
        g_found, c_found = characterise.low_frequency_gc(tables[name], name)
        assert g_found == near(1 / r, 1e-3)
        assert c_found == near(c, 1e-3)


def _rows(g_factor=1.0, c_factor=1.0, g=3e-5, c=6e-16):
    return np.array([[1e6, g, c], [1e7, g * g_factor, c * c_factor]])


@pytest.mark.parametrize("factor", [0.991, 1.009])
def test_decade_check_passes_within_one_percent(factor):
    assert characterise.low_frequency_gc(_rows(factor, factor), "case") == (3e-5, 6e-16)


@pytest.mark.parametrize("rows", [_rows(g_factor=1.011), _rows(g_factor=0.989),
                                  _rows(c_factor=1.011), _rows(c_factor=0.989),
                                  _rows(g=-3e-5), _rows(c=-6e-16)])
def test_decade_check_refuses(rows):
    with pytest.raises(MeasureError, match="case"):
        characterise.low_frequency_gc(rows, "case")


def test_unknown_leak_device_is_refused():
    leak = Leak(node="D", kind="poly", device="nokit_res", w_um=0.35, l_um=32.0)
    with pytest.raises(kit.KitError, match="nokit_res"):
        characterise.leak_deck(leak.device)


def test_failed_leak_run_raises(root):
    with pytest.raises(spice.SpiceError):
        characterise.leak_gc(POLY, 1.5, CORNER, [], root)


# pin capacitance

def test_flop_d_capacitance(header, flop, root):
    rise, fall = characterise.pin_capacitance(FLOP, "D", CORNER, [header, flop], root)
    assert 1e-15 <= rise <= 4e-15
    assert 1e-15 <= fall <= 4e-15


def test_linear_pin_gives_its_own_capacitance(header, root):
    requests = [("A", None), ("B", {"A": 1}), ("B", None)]
    figures = characterise.pin_capacitances(DUMMY, requests, CORNER, [header, CASES / "dummy_cell.spice"], root)

    for (rise, fall), expected in zip(figures, (2.2e-15, 3.7e-15, 1.2e-15)):
        assert rise == near(expected, 5e-3)
        assert fall == near(expected, 5e-3)


def test_load_capacitances_measure_each_pin_once(header, flop, root, monkeypatch):
    asked = []
    run = spice.run

    def counting(template, jobs, **options):
        asked.extend(job.name for job in jobs)
        return run(template, jobs, **options)

    monkeypatch.setattr(spice, "run", counting)
    loads = [Load("C", FLOP, "D"), Load("E", FLOP, "D")]
    found = characterise.load_capacitances(loads, CORNER, [header, flop], root)
    rise, fall = characterise.pin_capacitance(FLOP, "D", CORNER, [header, flop], root)

    assert asked == ["D", "D"]
    assert found == {(FLOP, "D"): near(0.5 * (rise + fall), 1e-12)}


def test_unknown_cell_is_refused(header, root):
    with pytest.raises(kit.KitError, match="nokit_cell"):
        characterise.pin_capacitance("nokit_cell", "D", CORNER, [header], root)


@pytest.mark.parametrize("pin, states", [("E", None), ("Q", None), ("D", {"Q": 0}), ("D", {"D": 0}),
                                         ("D", {"CLK": 2})])
def test_bad_pin_or_state_is_refused(pin, states):
    with pytest.raises(MeasureError, match=FLOP):
        characterise.pin_params(characterise.kit_pins(FLOP), pin, states)


def test_failed_pin_run_raises(header, root):
    with pytest.raises(spice.SpiceError):
        characterise.pin_capacitance(FLOP, "D", CORNER, [header], root / "no_netlist")


# charge over swing on made-up waveforms

T_FALL = characterise.RISE_START + characterise.WINDOW


def _waveform(c=2e-15, rise_creep=0.0, fall_creep=0.0, swing=VDD):
    """A linear capacitor on the pin ramp, plus a steady creep current after each edge.

    Each piece is sampled on its own, with its ends repeated, so the trapezoid rule is exact.
    """
    edge = characterise.EDGE
    slope = swing / edge
    pieces = [
        (0.0, characterise.RISE_START, 0.0, 0.0, 0.0),
        (characterise.RISE_START, characterise.RISE_START + edge, 0.0, slope, -c * slope),
        (characterise.RISE_START + edge, T_FALL, swing, 0.0, -rise_creep),
        (T_FALL, T_FALL + edge, swing, -slope, c * slope),
        (T_FALL + edge, T_FALL + characterise.WINDOW, 0.0, 0.0, fall_creep),
    ]
    time, current, voltage = [], [], []
    for start, stop, level, rate, flow in pieces:
        samples = np.linspace(start, stop, 201)
        time.append(samples)
        voltage.append(level + rate * (samples - start))
        current.append(np.full(samples.size, flow))
    return np.concatenate(time), np.concatenate(current), np.concatenate(voltage)


def _creep(share, c=2e-15):
    """Creep current that moves the charge by this share of the window's total in its last quarter."""
    window = characterise.WINDOW
    return share * c * VDD / (window / 4 - share * (window - characterise.EDGE))


def test_charge_over_swing_of_a_linear_capacitor():
    rise, fall = characterise.charge_capacitance(*_waveform(), T_FALL, VDD, "case")
    assert rise == near(2e-15, 1e-6)
    assert fall == near(2e-15, 1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settle_check_passes_just_inside(edge):
    creep = _creep(0.9e-3)
    figures = characterise.charge_capacitance(*_waveform(**{f"{edge}_creep": creep}), T_FALL, VDD, "case")

    # the creeping edge carries the extra charge, the other edge the capacitor's alone
    extra = creep * (characterise.WINDOW - characterise.EDGE) / VDD
    expected = (2e-15 + extra, 2e-15) if edge == "rise" else (2e-15, 2e-15 + extra)
    assert figures[0] == near(expected[0], 1e-6)
    assert figures[1] == near(expected[1], 1e-6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_settle_check_refuses_just_past(edge):
    creep = {f"{edge}_creep": _creep(1.1e-3)}
    with pytest.raises(MeasureError, match=f"case: {edge} charge still moves"):
        characterise.charge_capacitance(*_waveform(**creep), T_FALL, VDD, "case")


@pytest.mark.parametrize("offset", [-0.9e-3, 0.9e-3])
def test_swing_check_passes_just_inside(offset):
    rise, _ = characterise.charge_capacitance(*_waveform(swing=VDD + offset), T_FALL, VDD, "case")
    assert rise == near(2e-15, 1e-6)


@pytest.mark.parametrize("offset", [-1.1e-3, 1.1e-3])
def test_swing_check_refuses_just_past(offset):
    with pytest.raises(MeasureError, match="case: pin swings"):
        characterise.charge_capacitance(*_waveform(swing=VDD + offset), T_FALL, VDD, "case")


def test_charge_of_wrong_sign_is_refused():
    time, current, voltage = _waveform()
    with pytest.raises(MeasureError, match="not positive"):
        characterise.charge_capacitance(time, -current, voltage, T_FALL, VDD, "case")


def test_garbled_waveform_is_refused():
    time, current, voltage = _waveform()
    current[300] = np.nan
    with pytest.raises(MeasureError, match="no usable waveform"):
        characterise.charge_capacitance(time, current, voltage, T_FALL, VDD, "case")


def test_run_ending_before_the_falling_edge_is_refused():
    time, current, voltage = _waveform()
    keep = time < T_FALL - 1e-13
    with pytest.raises(MeasureError, match="misses the falling edge"):
        characterise.charge_capacitance(time[keep], current[keep], voltage[keep], T_FALL, VDD, "case")

import re

import pytest

from wurc import extract, kit, spice

CELLS = ["sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfxtp_1"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract.extract(CELLS, tmp_path_factory.mktemp("extracted"))


def kit_transistors(cell):
    text = (kit.kit_root() / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice").read_text()
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    return len(re.findall(r"^X", body.group(0), re.MULTILINE))


def capacitance_on(text, node):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if re.match(r"^C\d+$", words[0] if words else "") and node in words[1:3]:
            total += spice.spice_number(words[3])
    return total


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_matches_kit(extracted, cell):
    path = extracted[cell]
    text = path.read_text()
    assert path.name == f"{cell}.spice"
    assert extract.subckt_ports(text, cell, str(path)) == kit.cell_ports(cell)
    assert len(re.findall(r"^X", text, re.MULTILINE)) == kit_transistors(cell)
    assert 0.2e-15 < capacitance_on(text, "D") < 2e-15
    extract.check_ports(path, cell)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no layout"):
        extract.extract(["sky130_fd_sc_hd__nokit_1"], tmp_path)
    assert not list(tmp_path.iterdir())


def test_swapped_ports_fail(extracted, tmp_path):
    cell = "sky130_fd_sc_hd__dfxtp_2"
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(extracted[cell].read_text().replace(f".subckt {cell} CLK D ", f".subckt {cell} D CLK "))
    with pytest.raises(extract.ExtractError, match="differ from the kit's CLK D VGND"):
        extract.check_ports(swapped, cell)


def test_missing_subckt_fails(extracted, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(extracted["sky130_fd_sc_hd__dfxtp_1"].read_text())
    with pytest.raises(extract.ExtractError, match="no .subckt sky130_fd_sc_hd__dfxtp_2"):
        extract.check_ports(other, "sky130_fd_sc_hd__dfxtp_2")


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="magic is not on PATH"):
        extract.extract(CELLS[:1], tmp_path)


def test_no_netlist_fails(tmp_path, monkeypatch):
    script = tmp_path / "quit.tcl"
    script.write_text("quit -noprompt\n")
    monkeypatch.setattr(extract, "SCRIPT", script)
    with pytest.raises(extract.ExtractError, match="Magic wrote no netlist"):
        extract.extract(CELLS[:1], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_capacitor_order_is_fixed():
    head = "* cell\n.subckt cell a b\nX0 a b c d nfet w=1 l=1\n"
    one = head + "C0 b a 0.2f\nC1 c a 0.1f\nC2 a d 0\n.ends\n"
    two = head + "C0 a d 0\nC1 a c 0.1f\nC2 a b 0.2f\n.ends\n"
    assert extract.sort_capacitors(one) == extract.sort_capacitors(two)
    assert extract.sort_capacitors(one).splitlines()[3:6] == ["C0 a b 0.2f", "C1 a c 0.1f", "C2 a d 0"]


def test_header_written(tmp_path):
    path = extract.write_header("tt_025C_1v80", tmp_path / "header" / "tt.spice")
    assert path.read_text() == kit.header_text("tt_025C_1v80")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(kit.KitError):
        extract.write_header("nokit", tmp_path / "nokit.spice")
    assert not list(tmp_path.iterdir())

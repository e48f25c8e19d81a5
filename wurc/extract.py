"""Magic C-only netlists of kit cells, and the model headers that go with them."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from wurc import kit

SCRIPT = Path(__file__).resolve().parent / "tcl" / "extract.tcl"
LOG_TAIL = 20


class ExtractError(RuntimeError):
    pass


def layout(cell) -> Path:
    path = kit.kit_root() / "libs.ref" / kit.LIBRARY / "mag" / f"{cell}.mag"
    if not path.is_file():
        raise ExtractError(f"{cell}: no layout {path}")
    return path


def subckt_ports(text: str, cell: str, where: str) -> list[str]:
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ExtractError(f"{where}: no .subckt {cell}")


def check_ports(path, cell):
    """Refuse a netlist whose subckt ports are not in the kit's order."""
    ports = subckt_ports(Path(path).read_text(), cell, str(path))
    expected = kit.cell_ports(cell)
    if ports != expected:
        raise ExtractError(f"{path}: ports {' '.join(ports)} differ from the kit's {' '.join(expected)}")


def sort_capacitors(text: str) -> str:
    """Coupling capacitors in a fixed order with their two nodes sorted.

    Magic writes them in hash order, which changes from run to run, so without this every extraction
    would give a new netlist text and miss the run cache.
    """
    lines = text.splitlines()
    capacitors = [index for index, line in enumerate(lines) if re.match(r"^C\d+\s", line)]
    entries = []
    for index in capacitors:
        _, first, second, *rest = lines[index].split()
        entries.append((*sorted((first, second)), " ".join(rest)))
    entries.sort()
    for number, (index, (first, second, value)) in enumerate(zip(capacitors, entries)):
        lines[index] = f"C{number} {first} {second} {value}"
    return "\n".join(lines) + "\n"


def _write(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def extract_cell(cell, out_dir, magic: str) -> Path:
    source = layout(cell)
    rcfile = kit.kit_root() / "libs.tech" / "magic" / f"{kit.KIT_NAME}.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"no Magic startup file {rcfile}")
    if not SCRIPT.is_file():
        raise ExtractError(f"no Magic script {SCRIPT}")

    with tempfile.TemporaryDirectory(prefix="wurc-extract-") as scratch:
        folder = Path(scratch)
        shutil.copy(source, folder / source.name)
        netlist = folder / f"{cell}.spice"
        environment = dict(os.environ, WURC_CELL=cell, WURC_NETLIST=str(netlist))
        finished = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
                                  cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
        if not netlist.is_file() or not netlist.read_text().strip():
            tail = "\n".join((finished.stdout + finished.stderr).splitlines()[-LOG_TAIL:])
            raise ExtractError(f"{cell}: Magic wrote no netlist (status {finished.returncode})\n{tail}")
        text = sort_capacitors(netlist.read_text())

    target = Path(out_dir) / f"{cell}.spice"
    ports = subckt_ports(text, cell, f"Magic netlist of {cell}")
    expected = kit.cell_ports(cell)
    if ports != expected:
        raise ExtractError(f"{cell}: Magic's ports {' '.join(ports)} differ from the kit's {' '.join(expected)}")
    _write(target, text)
    return target


def extract(cells, out_dir=Path("build/extracted")) -> dict[str, Path]:
    """Extract each kit cell to out_dir/CELL.spice with Magic (C only, ports in the kit's order)."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on PATH")
    return {cell: extract_cell(cell, out_dir, magic) for cell in cells}


def write_header(corner, path=None) -> Path:
    """The corner's model header (kit.header_text) at path, by default build/header/CORNER.spice."""
    spec = kit.corner(corner) if isinstance(corner, str) else corner
    target = Path(path) if path is not None else Path("build") / "header" / f"{spec.name}.spice"
    _write(target, kit.header_text(spec))
    return target

"""Tests of scripts/write_lef.py"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "write_lef.py"
sys.path.insert(0, str(ROOT / "scripts"))
import write_lef  # noqa: E402

# a 100 x 50 um cell: every port a 1 x 1 um pin on Metal4 along the bottom, 2 um apart, and one Metal4
# wire from vref's pin to the middle
PORTS = list(write_lef.PORTS)


def cell_file(path, origin=(0, 0), skip=None, stray=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("fouref")
    metal = layout.layer(50, 0)
    pin = layout.layer(50, 2)
    ox, oy = origin
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(ox, oy, ox + 100, oy + 50))
    for i, net in enumerate(PORTS):
        if net == skip:
            continue
        x = ox + 2 + 2 * i
        cell.shapes(metal).insert(db.DBox(x, oy, x + 1, oy + 1))
        cell.shapes(pin).insert(db.DBox(x, oy, x + 1, oy + 1))
        cell.shapes(pin).insert(db.DText(net, db.DTrans(x + 0.5, oy + 0.5)))
    cell.shapes(metal).insert(db.DBox(ox + 2 + 2 * PORTS.index("vref"), oy + 1, ox + 60, oy + 25))
    if stray:
        cell.shapes(pin).insert(db.DText(stray, db.DTrans(ox + 90, oy + 40)))
    layout.write(str(path))
    return path


def run(gds, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), "fouref", str(out)],
                          capture_output=True, text=True)


def test_pins_and_outline(tmp_path):
    out = tmp_path / "fouref.lef"
    result = run(cell_file(tmp_path / "a.gds"), out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "SIZE 100.000 BY 50.000 ;" in text
    vref = PORTS.index("vref")
    block = re.search(r"PIN vref\n(.*?)END vref", text, re.S).group(1)
    assert "DIRECTION OUTPUT" in block and "LAYER Metal4" in block
    assert f"RECT {2 + 2 * vref:.3f} 0.000 {3 + 2 * vref:.3f} 1.000 ;" in block
    assert "USE POWER" in re.search(r"PIN vdd\n(.*?)END vdd", text, re.S).group(1)
    assert "USE GROUND" in re.search(r"PIN vss\n(.*?)END vss", text, re.S).group(1)


def test_obstructions_cover_metal_but_not_pins(tmp_path):
    gds = cell_file(tmp_path / "a.gds")
    outline, pins, obstructions, dbu = write_lef.read(str(gds), "fouref")
    assert set(obstructions) == {"Metal1", "Metal4"}
    assert obstructions["Metal1"] == [(0.0, 0.0, 100.0, 50.0)]
    covered = db.Region()
    for x1, y1, x2, y2 in obstructions["Metal4"]:
        covered.insert(db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu)))
    covered.merge()
    for net, shapes in pins.items():
        for _, box in shapes:
            assert (covered & db.Region(box)).is_empty(), net
    # the wire from vref's pin lies under an obstruction
    wire = db.Region(db.Box(2000 + 2000 * PORTS.index("vref"), 1000, 60000, 25000))
    assert (wire - covered).is_empty()


def test_outline_off_origin_fails(tmp_path):
    result = run(cell_file(tmp_path / "a.gds", origin=(5, -3)), tmp_path / "x.lef")
    assert result.returncode != 0
    assert "origin" in result.stderr + result.stdout


def test_missing_port_fails(tmp_path):
    result = run(cell_file(tmp_path / "a.gds", skip="trim1"), tmp_path / "x.lef")
    assert result.returncode != 0
    assert "trim1" in result.stderr + result.stdout


def test_label_off_pin_fails(tmp_path):
    result = run(cell_file(tmp_path / "a.gds", stray="vref"), tmp_path / "x.lef")
    assert result.returncode != 0
    assert "no pin shape" in result.stderr + result.stdout


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout")
    result = run(bad, tmp_path / "x.lef")
    assert result.returncode != 0
    assert not (tmp_path / "x.lef").exists()


def test_missing_cell_fails(tmp_path):
    gds = cell_file(tmp_path / "a.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "fouref_absent", str(tmp_path / "x.lef")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no cell" in result.stderr + result.stdout

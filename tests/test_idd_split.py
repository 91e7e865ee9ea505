"""Tests of scripts/idd_split.py on a made-up run folder"""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "idd_split.py"
CASE = ROOT / "tests" / "cases" / "idd_split"


def run(folder, top=2):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--top", str(top)],
                          capture_output=True, text=True)


def tables(result):
    """{state: [(device, current, share)]} from the printed tables."""
    assert result.returncode == 0, result.stderr
    out, state = {}, None
    for line in result.stdout.splitlines():
        if line.endswith("from the rail"):
            state = line.split(":")[0]
            out[state] = []
        elif line.startswith("| ") and not line.startswith("| device"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            out[state].append((cells[0], float(cells[2]), float(cells[3].rstrip("%"))))
    return out


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_largest_first_in_either_order():
    rows = tables(run(CASE))
    assert [r[0] for r in rows["operation"][:2]] == ["xp1", "xp2"]
    assert [r[0] for r in rows["power-down"][:2]] == ["xp2", "xp1"]


def test_currents_shares_and_remainder():
    rows = tables(run(CASE))
    op = rows["operation"]
    assert op[0][1] == pytest.approx(1.0) and op[0][2] == pytest.approx(55.6, abs=0.1)
    assert op[2][1] == pytest.approx(0.3)     # xa.xn1 through a port, xb.xq from cells.spice
    assert op[3][1] == pytest.approx(0.1)     # 1.8 uA less the four devices on vdd
    pd = rows["power-down"]
    assert pd[0][1] == pytest.approx(8.0) and pd[1][1] == pytest.approx(4.0)
    assert pd[2][1] == pytest.approx(5.0) and pd[3][1] == pytest.approx(3.0)


def test_device_off_the_rail_is_left_out():
    rows = tables(run(CASE, top=10))
    names = [r[0] for r in rows["operation"]]
    assert "xn2" not in names
    assert set(names[:4]) == {"xp1", "xp2", "xa.xn1", "xb.xq"}


@pytest.mark.parametrize("name", ["run.sp", "run.log"])
def test_missing_file_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    result = run(folder)
    assert result.returncode != 0 and name in result.stderr


@pytest.mark.parametrize("old, new", [
    ("idd_pd_na = 20", "idd_pd_na = lots"),
    ("idd_split: power-down", "idd_split: asleep"),
    ("        ids           3.0e-09           -4.0e-09             8.0e-09", "        ids           3.0e-09"),
    ("        ids           3.0e-09", "        ids           ?????????"),
])
def test_garbled_log_fails(tmp_path, old, new):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    assert run(folder).returncode != 0


def test_device_without_current_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("n.xb.xq.nsg13_lv_nmos", "n.xb.xz.nsg13_lv_nmos"))
    result = run(folder)
    assert result.returncode != 0 and "xb.xq" in result.stderr

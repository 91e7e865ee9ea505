"""Tests of scripts/noise_share.py"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "noise_share.py"
# a made-up 'print all' of ngspice's noise2 plot for the made-up deck beside it: the shares are 3 uV
# (rppd, three components 1, 2, 2), 2 uV (rhigh), 4 uV (pmos), 5 uV (npn), 3 uV and 1 uV (a resistor
# element in a project cell and one at the top level), so the total is 8 uV. Each device's own entry
# is the plain sum of its components, as ngspice prints it.
CASE = ROOT / "tests" / "cases" / "noise_share"


def run(items, netlist=CASE / "deck.sp"):
    """Run the script; return (exit code, {figure: value}, stderr)."""
    print(f"noise_share.py {items}")
    proc = subprocess.run([sys.executable, str(SCRIPT), str(items), "--netlist", str(netlist)],
                          capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return proc.returncode, figures, proc.stderr


def edited(tmp_path, old, new):
    """A copy of the case's items with `old` replaced by `new`, beside copies of its netlists.

    The two netlists go into tmp_path too, for the tests to edit."""
    for name in ("deck.sp", "cells.spice"):
        (tmp_path / name).write_text((CASE / name).read_text())
    text = (CASE / "items.txt").read_text()
    assert old in text
    path = tmp_path / "items.txt"
    path.write_text(text.replace(old, new))
    return path


def test_known_shares():
    code, fig, err = run(CASE / "items.txt")
    assert code == 0, err
    assert fig["vn_total_uv"] == pytest.approx(8.0)
    assert fig["vn_rppd_uv"] == pytest.approx(3.0)
    assert fig["vn_rhigh_uv"] == pytest.approx(2.0)
    assert fig["vn_pmos_uv"] == pytest.approx(4.0)
    assert fig["vn_nmos_uv"] == pytest.approx(0.0)
    assert fig["vn_npn_uv"] == pytest.approx(5.0)
    assert fig["vn_other_uv"] == pytest.approx(10 ** 0.5)
    assert fig["vn_res_uv"] == pytest.approx(13 ** 0.5)


def test_shares_follow_the_cells(tmp_path):
    # swap the cells of the two resistors: rppd now holds 2 uV and rhigh 3 uV
    path = edited(tmp_path, "inoise_total", "inoise_total")
    (tmp_path / "cells.spice").write_text((tmp_path / "cells.spice").read_text()
                                          .replace("xa out mid vss rppd", "xa out mid vss rhigh")
                                          .replace("xb mid vss vss rhigh", "xb mid vss vss rppd"))
    code, fig, err = run(path, tmp_path / "deck.sp")
    assert code == 0, err
    assert fig["vn_rppd_uv"] == pytest.approx(2.0)
    assert fig["vn_rhigh_uv"] == pytest.approx(3.0)
    assert fig["vn_res_uv"] == pytest.approx(13 ** 0.5)


def test_components_add_in_squares(tmp_path):
    # the device's own entry (the plain sum) is not used: a wrong one changes nothing
    path = edited(tmp_path, "onoise_total_n.xf.xa.nr1 = 5.000000e-06", "onoise_total_n.xf.xa.nr1 = 9.0e-06")
    code, fig, err = run(path, tmp_path / "deck.sp")
    assert code == 0, err
    assert fig["vn_rppd_uv"] == pytest.approx(3.0)


@pytest.mark.parametrize("old, new, words", [
    # twice the pmos component: the shares no longer give the total
    ("nsg13_lv_pmos_flicker = 4.000000e-06", "nsg13_lv_pmos_flicker = 8.000000e-06", "add up"),
    ("onoise_total_rsup = 1.000000e-06", "onoise_total_rsup = 1.0e-0x6", "not a number"),
    ("onoise_total_rsup = 1.000000e-06", "onoise_total_rsup 1.000000e-06", "not 'name = value'"),
    ("onoise_total_rsup = 1.000000e-06", "onoise_total_rsup = -1.000000e-06", "not a noise voltage"),
    ("onoise_total = 8.000000e-06", "onoise_spectrum = 8.000000e-06", "no onoise_total"),
])
def test_bad_items_fail(tmp_path, old, new, words):
    code, fig, err = run(edited(tmp_path, old, new), tmp_path / "deck.sp")
    assert code == 1 and not fig
    assert words in err


def test_unknown_instance_fails(tmp_path):
    # the netlist names rhigh's instance xz, the items xb
    path = edited(tmp_path, "inoise_total", "inoise_total")
    cells = tmp_path / "cells.spice"
    cells.write_text(cells.read_text().replace("xb mid vss vss rhigh", "xz mid vss vss rhigh"))
    code, _, err = run(path, tmp_path / "deck.sp")
    assert code == 1
    assert "instance xb is not in the netlist" in err


def test_missing_files_fail(tmp_path):
    code, _, err = run(tmp_path / "none.txt")
    assert code == 1
    assert "no such file" in err
    code, _, err = run(CASE / "items.txt", tmp_path / "none.sp")
    assert code == 1
    assert "no such file" in err

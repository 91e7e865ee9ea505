"""Tests of scripts/sigma_table.py on made-up sigma_parts folders"""
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sigma_table.py"


def make_run(folder, columns):
    """One tt_sample_N folder a row of columns ({group: [values]}), with the script's figure lines."""
    n = len(next(iter(columns.values())))
    for i in range(n):
        d = folder / f"tt_sample_{i + 1}"
        d.mkdir(parents=True)
        lines = []
        for group, values in columns.items():
            lines.append(f"sigma_parts: simulating with the mismatch of {group}")
            if values[i] is not None:
                lines.append(f"vref_{group}_mv = {values[i]:.4f}")
        (d / "command.log").write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def rows(result):
    assert result.returncode == 0, result.stderr
    out = {}
    for line in result.stdout.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        out[cells[0]] = float(cells[1])
    return out


# two sources of known sigma, 2 mV and 1 mV (values +-s around 500 mV in 12 samples)
SIGN = [1, -1] * 6
S_KNOWN = math.sqrt(12 / 11)  # sample stdev of twelve values of +-1


def test_known_sigmas_and_rss(tmp_path):
    cols = {"all": [500 + 3 * s for s in SIGN], "npn": [500 + 2 * s for s in SIGN],
            "pair": [500 + 1 * s for s in SIGN]}
    got = rows(run(make_run(tmp_path, cols)))
    assert got["npn"] == pytest.approx(2 * S_KNOWN, abs=0.01)
    assert got["pair"] == pytest.approx(1 * S_KNOWN, abs=0.01)
    assert got["root sum of squares"] == pytest.approx(math.sqrt(5) * S_KNOWN, abs=0.01)
    assert got["all sources together"] == pytest.approx(3 * S_KNOWN, abs=0.01)


@pytest.mark.parametrize("order", [("npn", "pair"), ("pair", "npn")])
def test_largest_source_first_in_either_order(tmp_path, order):
    big, small = order
    cols = {"all": [500 + s for s in SIGN], big: [500 + 3 * s for s in SIGN], small: [500 + 0.5 * s for s in SIGN]}
    lines = run(make_run(tmp_path, cols)).stdout.splitlines()
    assert lines[2].startswith(f"| {big} |")
    assert lines[3].startswith(f"| {small} |")


def test_incomplete_sample_is_left_out(tmp_path):
    npn = [500 + 2 * s for s in SIGN] + [None]
    cols = {"all": [500 + 2 * s for s in SIGN] + [900.0], "npn": npn}
    result = run(make_run(tmp_path, cols))
    assert rows(result)["all sources together"] == pytest.approx(2 * S_KNOWN, abs=0.01)
    assert "12 of 13 samples complete" in result.stderr


def test_too_few_samples_fail(tmp_path):
    cols = {"all": [500.0, 501.0, 502.0], "npn": [500.0, 501.0, 502.0]}
    result = run(make_run(tmp_path, cols))
    assert result.returncode == 1
    assert "fewer than" in result.stderr


def test_garbled_value_fails(tmp_path):
    folder = make_run(tmp_path, {"all": [500 + s for s in SIGN], "npn": [500 + s for s in SIGN]})
    log = folder / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("vref_npn_mv = ", "vref_npn_mv = x"))
    result = run(folder)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "none")
    assert result.returncode == 1
    assert "no sample folders" in result.stderr


def make_op(folder, values, first=1):
    """An op bench folder: one sample folder a value, each run.log with the bench's vref_mv line."""
    for i, v in enumerate(values):
        d = folder / f"tt_sample_{first + i}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"vref_mv = {v}\nvref_pin_mv = {v + 2}\nready_ok = 1\n")
    (folder / "tt").mkdir()
    (folder / "tt" / "run.log").write_text("vref_mv = 999\n")   # nominal run, not a sample
    return folder


def op_rows(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    start = lines.index("| op bench | samples | sigma (mV) |")
    out = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        out[cells[0]] = (int(cells[1]), float(cells[2]))
    return out, lines[-1]


def test_op_folders_each_and_pooled(tmp_path):
    parts = make_run(tmp_path / "parts", {"all": [500 + 2 * s for s in SIGN], "npn": [500 + 2 * s for s in SIGN]})
    one = make_op(tmp_path / "one", [500 + s for s in SIGN])
    two = make_op(tmp_path / "two", [506 + 3 * s for s in SIGN], first=20001)
    result = subprocess.run([sys.executable, str(SCRIPT), str(parts), "--op", str(one), str(two)],
                            capture_output=True, text=True)
    got, last = op_rows(result)
    assert got[str(one)] == (12, pytest.approx(1 * S_KNOWN, abs=0.01))
    assert got[str(two)] == (12, pytest.approx(3 * S_KNOWN, abs=0.01))
    pooled = [500 + s for s in SIGN] + [506 + 3 * s for s in SIGN]
    mean = sum(pooled) / 24
    expected = math.sqrt(sum((v - mean) ** 2 for v in pooled) / 23)
    assert got["all"] == (24, pytest.approx(expected, abs=0.01))
    assert f"against {expected:.2f} mV from 24 op bench samples" in last


def test_parts_folders_are_pooled(tmp_path):
    a = make_run(tmp_path / "a", {"all": [500 + s for s in SIGN], "npn": [500 + s for s in SIGN]})
    b = make_run(tmp_path / "b", {"all": [500 + s for s in SIGN], "npn": [500 + 4 * s for s in SIGN]})
    result = subprocess.run([sys.executable, str(SCRIPT), str(a), str(b)], capture_output=True, text=True)
    assert rows(result)["npn"] == pytest.approx(math.sqrt((12 + 16 * 12) / 23), abs=0.01)
    assert "24 of 24 samples complete" in result.stderr


def test_empty_parts_folder_among_others_fails(tmp_path):
    a = make_run(tmp_path / "a", {"all": [500 + s for s in SIGN], "npn": [500 + s for s in SIGN]})
    (tmp_path / "b").mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(a), str(tmp_path / "b")], capture_output=True, text=True)
    assert result.returncode == 1 and "no sample folders" in result.stderr


@pytest.mark.parametrize("text, message", [("ready_ok = 1\n", "no vref_mv"), ("vref_mv = nan\n", "not finite"),
                                           ("vref_mv = 5x0\n", "not a number")])
def test_op_sample_without_figure_fails(tmp_path, text, message):
    parts = make_run(tmp_path / "parts", {"all": [500 + s for s in SIGN], "npn": [500 + s for s in SIGN]})
    op = make_op(tmp_path / "op", [500 + s for s in SIGN])
    (op / "tt_sample_4" / "run.log").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(parts), "--op", str(op)], capture_output=True, text=True)
    assert result.returncode == 1 and message in result.stderr


def test_op_folder_without_samples_fails(tmp_path):
    parts = make_run(tmp_path / "parts", {"all": [500 + s for s in SIGN], "npn": [500 + s for s in SIGN]})
    result = subprocess.run([sys.executable, str(SCRIPT), str(parts), "--op", str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "no sample folders" in result.stderr

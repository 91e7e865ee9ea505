"""Trim bench tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_core  # noqa: E402
import trim_bench as trim  # noqa: E402
from spice_run import BenchError  # noqa: E402

STEP = gen_core.TRIM_STEP


@pytest.mark.parametrize("vref_mv, code", [
    (500.0, 0),
    (500.0 * (1 + 0.4 * STEP), 0),      # 0.4 step high: stays
    (500.0 / (1 + 0.6 * STEP), 1),      # 0.6 step low: one up
    (500.0 / (1 - 2 * STEP), -2),       # two steps high: two down
    (500.0 / (1 + 3 * STEP), 3),
    (500.0 / (1 + 9 * STEP), 3),        # beyond the range: the end code
    (500.0 / (1 - 9 * STEP), -4),
])
def test_code_known_answers(vref_mv, code):
    print(f"code_for({vref_mv:.3f} mV) = {code} with the target at 500 mV")
    assert trim.code_for(vref_mv, target_mv=500.0) == code


def test_code_sign():
    print("a VREF that reads high gets a negative code, one that reads low a positive one")
    assert trim.code_for(510.0) < 0 < trim.code_for(490.0)


def test_code_aims_high():
    print("the production code aims at 500.35 mV: 500.2 mV stays at code 0, 500.35 / (1 + 0.6 step) goes up one")
    assert trim.AIM_MV == pytest.approx(500.35)
    assert trim.code_for(500.2) == 0
    assert trim.code_for(500.35 / (1 + 0.6 * STEP)) == 1
    assert trim.code_for(500.35 / (1 + 0.6 * STEP), target_mv=500.0) == 0


@pytest.mark.parametrize("bad", [0.0, -500.0, float("nan"), float("inf"), "500", None])
def test_code_refuses_garbage(bad):
    print(f"code_for({bad!r}) fails")
    with pytest.raises(BenchError):
        trim.code_for(bad)


@pytest.mark.parametrize("value, levels", [
    (0, [0, 0, 0]), (1, [1, 0, 0]), (2, [0, 1, 0]), (3, [1, 1, 0]),
    (-4, [0, 0, 1]), (-3, [1, 0, 1]), (-2, [0, 1, 1]), (-1, [1, 1, 1]),
])
def test_pins_twos_complement(value, levels):
    print(f"code {value} sets trim0..trim2 to {levels}")
    assert trim.pins(value) == levels
    assert levels[0] + 2 * levels[1] - 4 * levels[2] == value


@pytest.mark.parametrize("bad", [4, -5, 8])
def test_pins_refuse_out_of_range(bad):
    with pytest.raises(BenchError):
        trim.pins(bad)


def test_worst_error_both_orders():
    print("worst_error picks the farthest value from 500 mV, below or above, in either order")
    assert trim.worst_error([499.0, 502.5]) == pytest.approx(2.5)
    assert trim.worst_error([502.5, 499.0]) == pytest.approx(2.5)
    assert trim.worst_error([497.0, 501.0]) == pytest.approx(3.0)
    assert trim.worst_error([501.0, 497.0]) == pytest.approx(3.0)


@pytest.mark.parametrize("bad", [[], [500.0, float("nan")], [500.0, "501"]])
def test_worst_error_refuses_garbage(bad):
    with pytest.raises(BenchError):
        trim.worst_error(bad)


def line_table(step, first=488.0):
    return {k: first + (k + 4) * step for k in range(-4, 4)}


def test_linearity_known_answer():
    print("a straight table of 3.2 mV steps has no error; one code off by 0.8 mV is 0.25 step off")
    table = line_table(3.2)
    step, dnl = trim.linearity(table)
    assert step == pytest.approx(3.2)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    table[1] += 0.8
    assert trim.linearity(table)[1] == pytest.approx(0.25)
    table[1] -= 1.6
    assert trim.linearity(table)[1] == pytest.approx(0.25)


def test_linearity_swapped_bits():
    print("bits 0 and 1 swapped: codes 1 and 2 trade places, a whole step off the line")
    table = line_table(3.2)
    table[1], table[2] = table[2], table[1]
    assert trim.linearity(table)[1] == pytest.approx(1.0)


def test_linearity_refuses_falling_or_partial_tables():
    with pytest.raises(BenchError):
        trim.linearity({k: 500.0 - k for k in range(-4, 4)})
    table = line_table(3.2)
    del table[2]
    with pytest.raises(BenchError):
        trim.linearity(table)


def test_sweep_to():
    print("sweeps end exactly where asked, in steps of at most 10 C")
    assert trim.sweep_to(27, 27, 10) == "dc temp 27 27 1"
    assert trim.sweep_to(100, 27, 10) == "dc temp 100 27 -9.125"
    assert trim.sweep_to(0, 27, 10) == "dc temp 0 27 9"


def write_record(path, rows, head="temp-sweep v(vref) i(vsup)"):
    path.write_text(head + "\n" + "".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def test_read_sweep_known_answer(tmp_path):
    print("a record of two points reads back in mV and uA, the supply current as drawn")
    path = tmp_path / "s.dat"
    write_record(path, [(100, 0.501, -6.0e-6), (27, 0.5, -6.2e-6)])
    temps, vref, idd = trim.read_sweep(path, 27)
    assert temps == [100, 27]
    assert vref == pytest.approx([501.0, 500.0])
    assert idd == pytest.approx([6.0, 6.2])


def test_read_sweep_refuses_bad_records(tmp_path):
    path = tmp_path / "s.dat"
    with pytest.raises(BenchError):
        trim.read_sweep(path, 27)   # missing
    write_record(path, [(100, 0.501, -6e-6), (50, 0.5, -6e-6)])
    with pytest.raises(BenchError):
        trim.read_sweep(path, 27)   # does not end at 27 C
    write_record(path, [(27, 0.5, -6e-6)], head="time v(vref) i(vsup)")
    with pytest.raises(BenchError):
        trim.read_sweep(path, 27)   # not a temperature sweep
    path.write_text("temp-sweep v(vref) i(vsup)\n27 0.5 nonsense\n")
    with pytest.raises(BenchError):
        trim.read_sweep(path, 27)   # garbled


def test_bench_without_signoff_fails():
    print("trim_bench.py without signoff's variables fails and prints no figure")
    env = {"PATH": "/usr/bin:/bin"}
    proc = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_bench.py")], capture_output=True,
                          text=True, env=env, cwd=ROOT)
    assert proc.returncode != 0
    assert " = " not in proc.stdout


def test_need_steps_known_answer():
    print("need_steps is the unrounded code, in design steps, with the sign of the correction")
    assert trim.need_steps(500.0, target_mv=500.0) == pytest.approx(0.0)
    assert trim.need_steps(500.0 / (1 + 2.3 * STEP), target_mv=500.0) == pytest.approx(2.3)
    assert trim.need_steps(500.0 / (1 - 5.2 * STEP), target_mv=500.0) == pytest.approx(-5.2)
    assert trim.need_steps(trim.AIM_MV) == pytest.approx(0.0)
    with pytest.raises(BenchError):
        trim.need_steps(float("nan"))

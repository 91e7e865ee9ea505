"""Tests of the sequencer's testbench, reset test and scripts/seq_bench.py"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/fouref_seq.sv", "benches/seq_bench.sv", "benches/seq_reset.sv", "scripts/seq_bench.py"]
# a fake model with a known final VREF: 500 mV at 27 C and 20 uV/C, so 499.46 mV at 0 C and 501.46 mV
# at 100 C; the pre-charge lands PRECHARGE above final and may dip DIP below it after its release
FAKE_MODEL = ROOT / "tests" / "cases" / "seq" / "fake_model.sv"
PATCH = ROOT / "tests" / "faults" / "seq_sync_one_flop.patch"


def copy(tmp_path, edits=(), model=True):
    """A copy of the bench's sources with the fake model (model "real": rtl/fouref_model.sv itself);
    each edit is (file, old, new)."""
    for source in SOURCES:
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    if model:
        shutil.copy(ROOT / "rtl" / "fouref_model.sv" if model == "real" else FAKE_MODEL,
                    tmp_path / "rtl" / "fouref_model.sv")
    for name, old, new in edits:
        text = (tmp_path / name).read_text()
        assert old in text, f"{old!r} is not in {name}"
        (tmp_path / name).write_text(text.replace(old, new))
    return tmp_path


def run(folder, env=None):
    """Run the script in the copy; return (exit code, {figure: value}, stderr)."""
    print(f"seq_bench.py in {folder}")
    proc = subprocess.run([sys.executable, "scripts/seq_bench.py"], cwd=folder, capture_output=True,
                          text=True, env=env, timeout=300)
    figures = {}
    for line in proc.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    print(proc.stdout)
    return proc.returncode, figures, proc.stderr


def test_clean(tmp_path):
    code, figures, err = run(copy(tmp_path))
    assert code == 0, err
    assert figures == {"failures": 0, "unknown_outputs": 0}
    assert "FAIL" not in err and "UNKNOWN" not in err

    # final values of the fake model, within 0.03 mV
    finals = [float(v) for v in re.findall(r"final VREF ([0-9.]+) mV", err)]
    assert finals == pytest.approx([500.0, 499.46, 501.46], abs=0.03)


# known-wrong sequencers
def test_planted_fault(tmp_path):
    folder = copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder, check=True)
    code, figures, err = run(folder)
    assert code == 0, err
    assert figures["failures"] > 0
    assert "en to dis took 2 clock edges, expected 3" in err


def test_phase_one_long(tmp_path):
    edit = ("rtl/fouref_seq.sv", "N_POR  = CW'(POR_CYC - 1)", "N_POR  = CW'(POR_CYC)")
    code, figures, err = run(copy(tmp_path, [edit]))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "POR took 9 clock edges, expected 8" in err
    assert "DIS took" not in err and "BIAS took" not in err and "FAST took" not in err


def test_por_and_fast_swapped(tmp_path):
    edits = [("rtl/fouref_seq.sv", "S_POR   = 5'b00100", "S_POR   = 5'b00010"),
             ("rtl/fouref_seq.sv", "S_FAST  = 5'b00010", "S_FAST  = 5'b00100")]
    code, figures, err = run(copy(tmp_path, edits))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "outputs went from 00000 to 00010" in err


def test_state_reset_synchronous(tmp_path):
    # the state register without its asynchronous reset: en low acts only at the next clock edge, and
    # with no edge the state stays X (5 outputs at 0+ and after 100 us in the two cases without a clock,
    # and 5 at 0+ in the case with one)
    edit = ("rtl/fouref_seq.sv", "always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)")
    code, figures, err = run(copy(tmp_path, [edit]))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "just after en fell" in err
    assert figures["unknown_outputs"] == 25


def test_ready_floating(tmp_path):
    # ready left in high impedance: one Z output in each of the reset test's 16 checks
    edit = ("rtl/fouref_seq.sv", "assign {pd, dis, por, fast, ready} = state;",
            "assign {pd, dis, por, fast, ready} = {state[4:1], 1'bz};")
    code, figures, err = run(copy(tmp_path, [edit]))
    assert code == 0, err
    assert figures["unknown_outputs"] == 16
    assert figures["failures"] > 0
    assert "ready is z" in err


# ready against VREF: the band is 1% of final, above and below
@pytest.mark.parametrize("precharge, dip, caught", [
    ("4.5e-3", "0.0", False),   # 0.9% high at ready's rise
    ("5.5e-3", "0.0", True),    # 1.1% high
    ("2e-3", "4e-3", False),    # 0.8% low after the release
    ("2e-3", "6e-3", True),     # 1.2% low
])
def test_ready_band(tmp_path, precharge, dip, caught):
    edits = [("rtl/fouref_model.sv", "PRECHARGE = 2e-3", f"PRECHARGE = {precharge}"),
             ("rtl/fouref_model.sv", "DIP       = 0.0", f"DIP       = {dip}")]
    code, figures, err = run(copy(tmp_path, edits))
    assert code == 0, err
    assert (figures["failures"] > 0) == caught
    assert ("while ready was high" in err) == caught
    assert figures["unknown_outputs"] == 0


# ready against the model itself: a pre-charge too short, or landing 1.2% low, must be caught
@pytest.mark.parametrize("edit", [
    ("rtl/fouref_seq.sv", "FAST_CYC = 96", "FAST_CYC = 3"),
    ("rtl/fouref_model.sv", "PRE_ERR   = ", "PRE_ERR   = -0.012 + 0.0 * "),
])
def test_model_ready_early(tmp_path, edit):
    code, figures, err = run(copy(tmp_path, [edit], model="real"))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "while ready was high" in err


def test_model_real_clean(tmp_path):
    code, figures, err = run(copy(tmp_path, model="real"))
    assert code == 0, err
    assert figures == {"failures": 0, "unknown_outputs": 0}
    band = float(re.search(r"ready high: ([0-9.]+)% of final", err).group(1))
    assert 0.0 < band < 1.0


def test_model_not_a_number(tmp_path):
    # VREF is NaN for 20 us after each release of the pre-charge, then final again; NaN passes any
    # comparison unseen
    edit = ("rtl/fouref_model.sv", "vref = target + (vref - target) * $exp(-STEP / tau);",
            "vref = target + (vref - target) * $exp(-STEP / tau);\n"
            "if (released >= 0.0 && $realtime * 1e-9 - released < 20e-6) vref = $sqrt(-1.0);\n"
            "else if (vref != vref) vref = target;")
    code, figures, err = run(copy(tmp_path, [edit]))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "VREF not a finite number while ready was high" in err
    assert "final VREF 500.000 mV" in err and "final VREF nan" not in err


def test_model_final_not_a_number(tmp_path):
    edit = ("rtl/fouref_model.sv", "vref = target + (vref - target) * $exp(-STEP / tau);",
            "vref = target + (vref - target) * $exp(-STEP / tau);\n"
            "if (!pd && !fast && released >= 0.0) vref = $sqrt(-1.0);")
    code, figures, err = run(copy(tmp_path, [edit]))
    assert code == 0, err
    assert figures["failures"] > 0
    assert "final VREF nan V" in err
    assert "no final VREF known to judge ready against" in err


# inputs that must fail, with no figure
def check_refused(code, figures, err, reason):
    assert code != 0
    assert figures == {}
    assert reason in err.splitlines()[-1]


def test_model_missing(tmp_path):
    check_refused(*run(copy(tmp_path, model=False)), "rtl/fouref_model.sv is missing")


def test_bench_missing(tmp_path):
    folder = copy(tmp_path)
    (folder / "benches" / "seq_reset.sv").unlink()
    check_refused(*run(folder), "benches/seq_reset.sv is missing")


def test_rtl_garbled(tmp_path):
    edit = ("rtl/fouref_seq.sv", "endmodule", "endmodul")
    check_refused(*run(copy(tmp_path, [edit])), "iverilog failed on the bench")


def test_summary_missing(tmp_path):
    edit = ("benches/seq_bench.sv", '$display("failures = %0d", failures);', "")
    check_refused(*run(copy(tmp_path, [edit])), "printed 0 lines starting with 'failures'")


def test_summary_twice(tmp_path):
    edit = ("benches/seq_reset.sv", '$display("unknown_outputs = %0d", unknown);',
            '$display("unknown_outputs = %0d", unknown);\n$display("unknown_outputs = 0");')
    check_refused(*run(copy(tmp_path, [edit])), "printed 2 lines starting with 'unknown_outputs'")


def test_summary_garbled(tmp_path):
    edit = ("benches/seq_bench.sv", '$display("failures = %0d", failures);', '$display("failures = x%0d", failures);')
    check_refused(*run(copy(tmp_path, [edit])), "summary line 'failures = x0' is garbled")


def test_summary_not_last(tmp_path):
    edit = ("benches/seq_bench.sv", '$display("failures = %0d", failures);',
            '$display("failures = %0d", failures);\n$display("done");')
    check_refused(*run(copy(tmp_path, [edit])), "summary line is not its last line")


def test_simulator_stops(tmp_path):
    # the watchdog fires long before the bench ends
    edit = ("benches/seq_bench.sv", "LIMIT_NS  = 200e6", "LIMIT_NS  = 1e6")
    check_refused(*run(copy(tmp_path, [edit])), "vvp stopped with exit 1 in the bench")


def test_no_icarus(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "nothing"))
    folder = copy(tmp_path)
    print(f"seq_bench.py in {folder} without Icarus on the path")
    proc = subprocess.run([sys.executable, "scripts/seq_bench.py"], cwd=folder, capture_output=True,
                          text=True, env=env, timeout=60)
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert "iverilog is not on the path" in proc.stderr

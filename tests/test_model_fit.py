"""Tests of the model's fits and its bench"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_fit as fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TEMPS = np.arange(0.0, 101.0, 5.0)
NPN = {"NF": 1.02, "TNF": 1.8e-4, "LNIS": -35.5, "XTI": 2.2, "EGK": 12050.0}


def test_npn_known_answer():
    print("fit_npn on VBE typed from known parameters")
    currents = np.outer(0.4e-6 * (TEMPS + 273.15) / 300.15, [0.8, 1.0, 1.25])
    vbe = fit.npn_vbe(NPN, TEMPS[:, None], currents)
    found, residual = fit.fit_npn(TEMPS, currents, vbe)
    assert residual < 1e-7
    assert found["NF"] == pytest.approx(1.02, rel=1e-6)
    assert found["TNF"] == pytest.approx(1.8e-4, rel=1e-4)
    assert found["LNIS"] == pytest.approx(-35.5, abs=1e-4)
    assert found["XTI"] == pytest.approx(2.2, abs=1e-3)
    assert found["EGK"] == pytest.approx(12050.0, rel=1e-5)


def test_npn_doubled_currents_move_saturation_current():
    print("fit_npn: currents read twice too large give IS twice as large, NF unchanged")
    currents = np.outer(np.full(len(TEMPS), 0.5e-6), [0.8, 1.0, 1.25])
    vbe = fit.npn_vbe(NPN, TEMPS[:, None], currents)
    found, _ = fit.fit_npn(TEMPS, 2 * currents, vbe)
    assert found["NF"] == pytest.approx(1.02, rel=1e-6)
    assert found["LNIS"] == pytest.approx(-35.5 + math.log(2), abs=1e-4)


def test_npn_garbled():
    print("fit_npn refuses a wrong shape, a negative VBE and too few currents")
    currents = np.full((len(TEMPS), 3), 0.5e-6)
    vbe = fit.npn_vbe(NPN, TEMPS[:, None], currents)
    with pytest.raises(fit.FitError):
        fit.fit_npn(TEMPS[:-1], currents, vbe)
    with pytest.raises(fit.FitError):
        fit.fit_npn(TEMPS, currents, -vbe)
    with pytest.raises(fit.FitError):
        fit.fit_npn(TEMPS, currents[:, :1], vbe[:, :1])


def test_resistor_known_answer():
    print("fit_resistor on R(T) typed from R(T0), TCR1, TCR2")
    ohms = 1e5 * (1 + 1.6e-4 * (TEMPS - 27) + 4e-7 * (TEMPS - 27) ** 2)
    r0, tcr1, tcr2 = fit.fit_resistor(TEMPS, ohms)
    assert r0 == pytest.approx(1e5, rel=1e-9)
    assert tcr1 == pytest.approx(1.6e-4, rel=1e-6)
    assert tcr2 == pytest.approx(4e-7, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_resistor(TEMPS, -ohms)
    with pytest.raises(fit.FitError):
        fit.fit_poly(TEMPS, np.where(TEMPS == 50, np.nan, ohms), 2)


def test_rejection_known_answer():
    print("fit_rejection on a curve typed from the three bands")
    bands = {"A_LOOP": 1.1e-3, "A_MID": 2.4e-3, "F_LOOP": 130.0, "F_ROLL": 5e5, "A_COUPLE": 2e-3,
             "F_COUPLE": 8e4}
    freq = np.logspace(0, 7, 71)
    found, worst = fit.fit_rejection(freq, fit.band_gain(bands, freq))
    assert worst < 0.05
    assert np.max(fit.band_gain(found, freq)) == pytest.approx(np.max(fit.band_gain(bands, freq)), rel=0.01)
    assert found["A_LOOP"] == pytest.approx(1.1e-3, rel=0.01)


def test_rejection_garbled():
    print("fit_rejection refuses falling frequencies and a zero gain")
    freq = np.logspace(0, 7, 71)
    with pytest.raises(fit.FitError):
        fit.fit_rejection(freq[::-1], np.full(71, 1e-3))
    with pytest.raises(fit.FitError):
        fit.fit_rejection(freq, np.zeros(71))


def test_corner_frequency():
    print("corner_frequency of a first-order low-pass at 120 Hz")
    freq = np.logspace(0, 6, 61)
    gain = np.abs(1 / (1 + 1j * freq / 120.0))
    assert fit.corner_frequency(freq, gain) == pytest.approx(120.0, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.corner_frequency(freq, np.ones(61))


def test_worst_difference_both_orders():
    print("worst_difference finds the largest gap whichever side is larger")
    temps = [0.0, 50.0, 100.0]
    assert fit.worst_difference(temps, [1.0, 2.0, 3.0], temps, [1.0, 2.5, 3.1]) == (pytest.approx(0.5), 50.0)
    assert fit.worst_difference(temps, [1.0, 2.5, 3.1], temps, [1.0, 2.0, 3.0]) == (pytest.approx(0.5), 50.0)
    assert fit.worst_difference(temps, [1.0, 2.0, 3.0], temps, [1.7, 2.0, 3.0]) == (pytest.approx(0.7), 0.0)
    with pytest.raises(fit.FitError):
        fit.worst_difference([0.0, 5.0], [1.0, 1.0], [10.0, 15.0], [1.0, 1.0])


def test_read_table():
    print("read_table on a good file and on garbled ones")
    names, data = fit.read_table(CASES / "good.dat", "temp-sweep")
    assert names == ["temp-sweep", "v(a)", "v(b)"]
    assert data.shape == (3, 3)
    assert fit.column(names, data, "v(b)")[2] == pytest.approx(0.7)
    for case in ["text.dat", "short_row.dat", "wrong_scale.dat", "empty.dat", "missing.dat"]:
        print(f"  {case}")
        with pytest.raises(fit.FitError):
            fit.read_table(CASES / case, "temp-sweep")
    with pytest.raises(fit.FitError):
        fit.column(names, data, "v(c)")


def bench(env, tmp_path):
    """Run the model bench with env; return (exit code, stdout, stderr)."""
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    full.update(env)
    proc = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], capture_output=True,
                          text=True, env=full, cwd=ROOT)
    return proc.returncode, proc.stdout, proc.stderr


def test_bench_missing_environment(tmp_path):
    print("model_bench.py without signoff's variables fails and prints no figure")
    code, out, err = bench({"SIGNOFF_DIR": str(tmp_path)}, tmp_path)
    assert code != 0
    assert "err_mv" not in out
    assert "SIGNOFF_HEADER" in err


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_failed_simulation(tmp_path):
    print("model_bench.py with a header whose model library is missing fails and prints no figure")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/nokit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    (tmp_path / "nokit" / "osdi").mkdir(parents=True)
    (tmp_path / "nokit" / "osdi" / "none.osdi").write_text("")
    code, out, err = bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.2",
                            "SIGNOFF_CORNER": "tt"}, tmp_path)
    assert code != 0
    assert "err_mv" not in out
    assert "ngspice" in err


# start-up records typed by tests/cases/model/make_startup.py from closed forms
STARTUP = {
    "startup_low.dat": {"TAU_POR": 1.5e-6, "POR_LEVEL": 1.4, "TAU_CORE": 4e-6, "TAU_FAST": 5.8e-6,
                        "PRE_ERR": -0.005, "REL_STEP": 3.5e-3},
    "startup_high.dat": {"TAU_POR": 0.8e-6, "POR_LEVEL": 1.25, "TAU_CORE": 7e-6, "TAU_FAST": 3e-6,
                         "PRE_ERR": 0.004, "REL_STEP": -2e-3},
    # vraw 1.2 mV below its final 500 mV while fast, vref 0.5% below vraw: lands 0.739% below final
    "startup_sag.dat": {"TAU_POR": 1.5e-6, "POR_LEVEL": 1.4, "TAU_CORE": 4e-6, "TAU_FAST": 5.8e-6,
                        "PRE_ERR": 0.995 * 0.4988 / 0.5 - 1, "REL_STEP": 3.5e-3},
}


@pytest.mark.parametrize("case", sorted(STARTUP))
def test_startup_known_answer(case):
    print(f"fit_startup on {case}")
    known = STARTUP[case]
    found, quality = fit.fit_startup(fit.read_record(CASES / case))
    for name in ["TAU_POR", "TAU_CORE", "TAU_FAST"]:
        # the core's fit aims at the final value, so the sag pulls its time constant by about 2%
        tolerance = 0.03 if name == "TAU_CORE" and case == "startup_sag.dat" else 0.01
        assert found[name] == pytest.approx(known[name], rel=tolerance), name
    assert found["POR_LEVEL"] == pytest.approx(known["POR_LEVEL"], abs=1e-3)
    assert found["PRE_ERR"] == pytest.approx(known["PRE_ERR"], abs=2e-5)
    assert found["REL_STEP"] == pytest.approx(known["REL_STEP"], abs=2e-5)
    assert quality["final"] == pytest.approx(0.5, abs=1e-6)
    assert quality["fast_rms"] < 1e-4


def test_startup_signs_not_swapped():
    print("fit_startup: the two records' landing errors and release steps have opposite signs")
    low, _ = fit.fit_startup(fit.read_record(CASES / "startup_low.dat"))
    high, _ = fit.fit_startup(fit.read_record(CASES / "startup_high.dat"))
    assert low["PRE_ERR"] < 0 < high["PRE_ERR"]
    assert high["REL_STEP"] < 0 < low["REL_STEP"]
    assert high["TAU_FAST"] < low["TAU_FAST"]


def test_lag_known_answer():
    print("fit_lag on a step response with a 2 us time constant and a gain of 0.9")
    time = np.linspace(0, 40e-6, 4001)
    response = 0.1 + (0.9 * 0.5 - 0.1) * (1 - np.exp(-time / 2e-6))
    tau, gain, rms = fit.fit_lag(time, np.full_like(time, 0.5), response, 0.0, 40e-6)
    assert tau == pytest.approx(2e-6, rel=0.005)
    assert gain == pytest.approx(0.9, rel=1e-4)
    assert rms < 1e-5
    with pytest.raises(fit.FitError):
        fit.fit_lag(time, np.full_like(time, 0.5), response, 0.0, 50e-6)
    with pytest.raises(fit.FitError):
        fit.fit_lag(time, np.full_like(time, 0.5), np.full_like(time, 0.45), 0.0, 40e-6)


@pytest.mark.parametrize("case, reason", [
    ("startup_no_release.dat", "fast rises 1 and falls 0 times"),
    ("startup_no_fast.dat", "columns"),
    ("startup_swapped.dat", "not in the order pd, por, fast"),
    ("startup_time_back.dat", "time does not rise"),
    ("text.dat", "not 'time'"),
    ("missing.dat", "no such file"),
])
def test_startup_garbled(case, reason):
    print(f"a garbled start-up record must fail: {case}")
    with pytest.raises(fit.FitError, match=reason):
        fit.fit_startup(fit.read_record(CASES / case))

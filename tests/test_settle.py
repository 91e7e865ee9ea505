"""Tests of scripts/settle.py"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

# one core: numpy's BLAS threads stay off here and in the script's runs (which inherit this)
for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "settle.py"
CASES = ROOT / "tests" / "cases"

US = 1e-6
DT = 0.1 * US          # time step of the made-up records
T_END = 300 * US       # record length: the final 50 us window starts at 250 us
VDD = 1.2
T_RAMP = 10 * US       # supply ramps 0 to VDD in 10 us ...
T_SUP = 0.995 * T_RAMP  # ... so it is within 0.5% of final from 9.95 us on
F = 0.5                # final value of the signal, V
NAMES = ("v(vref)", "v(vdd)", "v(ready)")


def time_axis(t_end=T_END, dt=DT):
    return np.round(np.arange(0.0, t_end + dt / 2, dt), 15)


def ramp(t, t0, t1, v0, v1):
    """v0 before t0, v1 after t1, linear between."""
    return np.interp(t, [t0, t1], [v0, v1])


def supply(t, t_ramp=T_RAMP):
    return ramp(t, 0.0, t_ramp, 0.0, VDD)


def exp_settle(t, t0, tau, step, final=F):
    """final*(1 - step) until t0, then final*(1 - step*exp(-(t - t0)/tau)).

    step > 0 approaches from below (undershoot), step < 0 from above (overshoot)."""
    x = np.full_like(t, final * (1.0 - step))
    after = t >= t0
    x[after] = final * (1.0 - step * np.exp(-(t[after] - t0) / tau))
    return x


def write_wrdata(path, t, columns, names=NAMES):
    """Write the way ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{n:<16s}" for n in ("time",) + tuple(names))]
    for i in range(len(t)):
        values = [t[i]] + [c[i] for c in columns]
        lines.append(" " + " ".join(f"{v: .8e}" for v in values) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, band=0.01, extra=(), env=None):
    cmd = [sys.executable, str(SCRIPT), str(path), "--signal", "v(vref)", "--supply", "v(vdd)",
           "--ready", "v(ready)", "--band", str(band), *extra]
    return subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert "settle.py: error: " not in result.stderr, result.stderr
    out = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def assert_fails(result, words):
    assert result.returncode != 0
    assert result.stdout == "", "no figure may be printed on a failure"
    lines = result.stderr.strip().splitlines()
    errors = [line for line in lines if line.startswith("settle.py: error: ")]
    assert len(errors) == 1 and lines[-1] == errors[0], "one line of reason, last on stderr"
    assert words in errors[0], result.stderr


def record(tmp_path, signal, ready=None, sup=None, t=None, name="w.txt"):
    t = time_axis() if t is None else t
    sup = supply(t) if sup is None else sup
    ready = ramp(t, 100 * US, 100.1 * US, 0.0, VDD) if ready is None else ready
    return write_wrdata(tmp_path / name, t, [signal, sup, ready])


# ---- known answers ----

@pytest.mark.parametrize("band", [0.01, 0.02])
def test_exponential_settles_at_tau_ln_step_over_band(tmp_path, band):
    # vref starts at 0 when the supply is final and rises with tau = 10 us: a step of 100%
    # enters a band b at tau*ln(1/b): 46.05 us for 1%, 39.12 us for 2%
    tau = 10 * US
    t = time_axis()
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, 1.0)), band))
    want = tau * math.log(1.0 / band) / US
    assert f["settle_us"] == pytest.approx(want, rel=0.02)
    assert f["vref_final_mv"] == pytest.approx(500.0, abs=0.01)


def test_exponential_partial_step(tmp_path):
    # a 20% step with tau = 30 us: 30 us*ln(0.2/0.01) = 89.87 us (ln(step/band), not ln(1/band))
    tau = 30 * US
    t = time_axis(400 * US)
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, 0.2), t=t), 0.01))
    assert f["settle_us"] == pytest.approx(tau * math.log(0.2 / 0.01) / US, rel=0.02)


def test_step_settles_at_known_time(tmp_path):
    # +5% until 80 us, then final: the line from 0.525 at 80.0 us to 0.5 at 80.1 us crosses
    # the 1% edge 0.505 at 80.08 us; t_sup = 9.95 us, so 70.13 us (not 80.08: measured from t_sup)
    t = time_axis()
    sig = np.where(t <= 80 * US + 1e-12, F * 1.05, F)
    f = figures(run(record(tmp_path, sig), 0.01))
    assert f["settle_us"] == pytest.approx(80.08 - 9.95, abs=1e-3)


@pytest.mark.parametrize("band, want_us", [(0.01, 120.0), (0.02, 40.0), (0.04, 0.0)])
def test_band_picks_the_plateau(tmp_path, band, want_us):
    # supply final from the start (t_sup = 0); vref is +3% until 40 us, +1.5% until 120 us,
    # then final: band 1% -> 120 us, 2% -> 40 us (a factor of 2 in the band is caught), 4% -> 0
    t = time_axis()
    sig = np.where(t < 40 * US, F * 1.03, np.where(t < 120 * US, F * 1.015, F))
    sup = np.full_like(t, VDD)
    f = figures(run(record(tmp_path, sig, sup=sup), band))
    assert f["settle_us"] == pytest.approx(want_us, abs=0.1)


def test_inside_from_supply_final_is_a_true_zero(tmp_path):
    # outside the band only while the supply ramps: nothing after t_sup, so settle_us is exactly 0
    t = time_axis()
    sig = np.where(t < 5 * US, 0.0, F)
    res = run(record(tmp_path, sig), 0.01)
    assert figures(res)["settle_us"] == 0.0
    assert "settle_us = 0\n" in res.stdout


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_undershoot_and_overshoot_settle_alike(tmp_path, step):
    # from below (0 to F) and from above (2F to F), tau = 10 us: both 46.05 us
    tau = 10 * US
    t = time_axis()
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, step)), 0.01))
    assert f["settle_us"] == pytest.approx(tau * math.log(100) / US, rel=0.02)


def test_negative_signal_settles_like_positive(tmp_path):
    # a negative final value (-0.5 V) with the same shape gives the same time
    tau = 10 * US
    t = time_axis()
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, 1.0, final=-F)), 0.01))
    assert f["settle_us"] == pytest.approx(tau * math.log(100) / US, rel=0.02)
    assert f["vref_final_mv"] == pytest.approx(-500.0, abs=0.01)


def test_ringing_counts_the_last_exit(tmp_path):
    # in the band at 20 us, out again (+3%) from 60 us to 70 us, then final: the last exit counts
    t = time_axis()
    sup = np.full_like(t, VDD)
    sig = np.where(t < 20 * US, F * 0.9, F)
    sig = np.where((t >= 60 * US) & (t < 70 * US), F * 1.03, sig)
    f = figures(run(record(tmp_path, sig, sup=sup), 0.01))
    assert f["settle_us"] == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("t_ramp_us", [10, 1000])
def test_supply_final_at_99p5_percent(tmp_path, t_ramp_us):
    # the supply ramps in 10 us or 1 ms, so t_sup = 9.95 us or 995 us (99.5%, not 99% or 100%);
    # vref ramps 0 to final from t_sup + 20 us to t_sup + 40 us and reaches 99% at t_sup + 39.8 us;
    # ready ramps from t_sup + 10 us to t_sup + 12 us and crosses VDD/2 at t_sup + 11 us
    t_ramp = t_ramp_us * US
    t_sup = 0.995 * t_ramp
    t = time_axis(t_ramp + 300 * US)
    sig = ramp(t, t_sup + 20 * US, t_sup + 40 * US, 0.0, F)
    rdy = ramp(t, t_sup + 10 * US, t_sup + 12 * US, 0.0, VDD)
    f = figures(run(record(tmp_path, sig, ready=rdy, sup=supply(t, t_ramp), t=t), 0.01))
    assert f["settle_us"] == pytest.approx(39.8, abs=0.01)
    assert f["ready_us"] == pytest.approx(11.0, abs=0.01)
    assert f["ready_early"] == 1


def test_supply_that_overshoots_settles_when_back_in(tmp_path):
    # the supply overshoots to +2% until 50 us, then holds VDD: t_sup = 50 us
    t = time_axis()
    sup = np.where(t < 50 * US, VDD * 1.02, VDD)
    sig = np.where(t < 80 * US, F * 1.05, F)
    f = figures(run(record(tmp_path, sig, sup=sup), 0.01))
    assert f["settle_us"] == pytest.approx(30.0, abs=0.1)


# ---- ready ----

@pytest.mark.parametrize("rise_us, early", [(20.0, 1), (80.0, 0)])
def test_ready_before_and_after_settling(tmp_path, rise_us, early):
    # vref settles at t_sup + 46.05 us = 56.0 us; ready ramps 0 to VDD from rise_us to
    # rise_us + 2 us and crosses VDD/2 at rise_us + 1 us (a half-supply threshold, not a full one)
    tau = 10 * US
    t = time_axis()
    rdy = ramp(t, rise_us * US, (rise_us + 2) * US, 0.0, VDD)
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, 1.0), ready=rdy), 0.01))
    assert f["ready_us"] == pytest.approx(rise_us + 1.0 - 9.95, abs=0.01)
    assert f["ready_early"] == early


def test_ready_before_supply_final_is_negative(tmp_path):
    # ready follows the supply ramp (10 us) and crosses 0.6 V at 5 us: 4.95 us before t_sup
    t = time_axis()
    # vref is at its final value from the record's start, so ready is not early, though it rises
    # before the supply is final
    f = figures(run(record(tmp_path, np.full_like(t, F), ready=supply(t)), 0.01))
    assert f["ready_us"] == pytest.approx(5.0 - 9.95, abs=0.01)
    assert f["settle_us"] == 0.0
    assert f["ready_early"] == 0


@pytest.mark.parametrize("rise_us, early", [(2.0, 1), (6.0, 0)])
def test_ready_before_supply_final_against_a_signal_settled_earlier(tmp_path, rise_us, early):
    # a slow supply (final at 9.95 us): vref steps from 0 into its band at 4 us, before the supply
    # is final (settle_us = 0); ready crossing VDD/2 at rise_us + 1 us is early only before 4 us
    t = time_axis()
    sig = np.where(t < 4 * US, 0.0, F)
    rdy = ramp(t, rise_us * US, (rise_us + 2) * US, 0.0, VDD)
    f = figures(run(record(tmp_path, sig, ready=rdy), 0.01))
    assert f["settle_us"] == 0.0
    assert f["ready_early"] == early


def test_ready_glitch_counts_as_first_rise(tmp_path):
    # a glitch through VDD/2 at 31 us, low again, then high from 101 us: the first rise counts
    t = time_axis()
    rdy = ramp(t, 30 * US, 32 * US, 0.0, VDD)
    rdy = np.where((t > 40 * US) & (t < 100 * US), 0.0, rdy)
    rdy = np.where(t >= 100 * US, ramp(t, 100 * US, 102 * US, 0.0, VDD), rdy)
    tau = 10 * US
    f = figures(run(record(tmp_path, exp_settle(t, T_SUP, tau, 1.0), ready=rdy), 0.01))
    assert f["ready_us"] == pytest.approx(31.0 - 9.95, abs=0.01)
    assert f["ready_early"] == 1


def test_ready_never_rising_fails(tmp_path):
    t = time_axis()
    res = run(record(tmp_path, np.full_like(t, F), ready=np.full_like(t, 0.5)), 0.01)
    assert_fails(res, "never rises")


# ---- measured from en's last rise (--origin) ----

EN_NAMES = NAMES + ("v(en)",)
T_EN = 100 * US  # en rises again here after a power-down


def reenable_record(tmp_path, signal, en, ready, t, name="r.txt"):
    return write_wrdata(tmp_path / name, t, [signal, np.full_like(t, VDD), ready, en], names=EN_NAMES)


def en_wave(t, rises_us, falls_us):
    """0, then high from each rise (a 0.2 us edge) and low from each fall, in time order."""
    x = np.zeros_like(t)
    for when, rising in sorted([(r, True) for r in rises_us] + [(f, False) for f in falls_us]):
        level = ramp(t, when * US, (when + 0.2) * US, 0.0, VDD) if rising else 0.0
        x = np.where(t >= when * US, level, x)
    return x


def powered_down(t, tau=10 * US, delay_us=10.0):
    """final until 50 us, 0 during the power-down, then back with tau from T_EN + delay_us."""
    back = exp_settle(t, T_EN + delay_us * US, tau, 1.0)
    return np.where(t < 50 * US, F, back)


def run_origin(path, band=0.01):
    return run(path, band, extra=["--origin", "v(en)"])


def test_origin_known_settling(tmp_path):
    # en rises at 1 us, falls at 50 us, rises at 100 us (the crossing of VDD/2 is 0.1 us later);
    # vref returns from 0 at 110 us with tau = 10 us: 10 - 0.1 + 46.05 = 55.95 us after the origin,
    # where the supply's own t_sup (0) would give 156 us
    t = time_axis()
    rdy = np.where(t < 50 * US, ramp(t, 30 * US, 30.2 * US, 0.0, VDD),
                   ramp(t, T_EN + 70 * US, T_EN + 70.2 * US, 0.0, VDD))
    path = reenable_record(tmp_path, powered_down(t), en_wave(t, [1, 100], [50]), rdy, t)
    f = figures(run_origin(path))
    assert f["settle_us"] == pytest.approx(10 - 0.1 + 10 * math.log(100), abs=0.3)
    assert f["ready_us"] == pytest.approx(70.0, abs=0.01)
    assert f["ready_early"] == 0
    assert figures(run(path))["settle_us"] > 150


@pytest.mark.parametrize("rises_us, want_us", [([1, 100], 55.95), ([1, 60], 95.95)])
def test_origin_is_the_last_rise(tmp_path, rises_us, want_us):
    # the same return at 110 us, measured from the later of two rises (100 us or 60 us)
    t = time_axis()
    rdy = ramp(t, 200 * US, 200.2 * US, 0.0, VDD)
    path = reenable_record(tmp_path, powered_down(t), en_wave(t, rises_us, [50]), rdy, t)
    assert figures(run_origin(path))["settle_us"] == pytest.approx(want_us, abs=0.3)


@pytest.mark.parametrize("ready_us, early", [(30.0, 1), (70.0, 0)])
def test_origin_ready_after_the_origin(tmp_path, ready_us, early):
    # ready high at 30 us for the first start is ignored; its rise ready_us after the origin is
    # early only before vref is back (55.95 us)
    t = time_axis()
    rdy = np.where(t < 50 * US, ramp(t, 30 * US, 30.2 * US, 0.0, VDD),
                   ramp(t, T_EN + ready_us * US, T_EN + (ready_us + 0.2) * US, 0.0, VDD))
    path = reenable_record(tmp_path, powered_down(t), en_wave(t, [1, 100], [50]), rdy, t)
    f = figures(run_origin(path))
    assert f["ready_us"] == pytest.approx(ready_us, abs=0.01)
    assert f["ready_early"] == early


def test_origin_ready_held_high_is_early(tmp_path):
    # ready never fell: it counts as rising at the origin, before vref is back
    t = time_axis()
    path = reenable_record(tmp_path, powered_down(t), en_wave(t, [1, 100], [50]),
                           ramp(t, 30 * US, 30.2 * US, 0.0, VDD), t)
    f = figures(run_origin(path))
    assert f["ready_us"] == 0.0
    assert f["ready_early"] == 1


def test_origin_never_rising_fails(tmp_path):
    t = time_axis()
    path = reenable_record(tmp_path, powered_down(t), np.zeros_like(t), np.full_like(t, VDD), t)
    assert_fails(run_origin(path), "never rises")


def test_origin_inside_final_window_fails(tmp_path):
    t = time_axis()
    path = reenable_record(tmp_path, np.full_like(t, F), en_wave(t, [1, 260], [50]),
                           np.full_like(t, VDD), t)
    assert_fails(run_origin(path), "inside the final window")


def test_origin_missing_column_fails(tmp_path):
    t = time_axis()
    assert_fails(run_origin(record(tmp_path, np.full_like(t, F))), "no column 'v(en)'")


# ---- value at a time ----

def test_value_at_time_interpolates(tmp_path):
    # vref ramps 0.4 V to 0.5 V from 0 to 100 us; at 33.33 us it is 433.33 mV (between points)
    t = time_axis()
    sig = ramp(t, 0.0, 100 * US, 0.4, F)
    f = figures(run(record(tmp_path, sig), 0.01, extra=["--at-time", "33.33e-6"]))
    assert f["v_at_mv"] == pytest.approx(433.33, abs=0.01)


def test_value_at_time_outside_record_fails(tmp_path):
    t = time_axis()
    res = run(record(tmp_path, np.full_like(t, F)), 0.01, extra=["--at-time", "1e-3"])
    assert_fails(res, "outside the record")


# ---- not settled, not measurable ----

def test_signal_still_moving_fails(tmp_path):
    # a drift of 1% over the last 100 us moves 0.5% over the final window: more than band/4
    t = time_axis()
    sig = np.where(t < 200 * US, F, F * (1 + 0.01 * (t - 200 * US) / (100 * US)))
    assert_fails(run(record(tmp_path, sig), 0.01), "not settled")


def test_slow_exponential_fails(tmp_path):
    # tau = 100 us in a 300 us record: still moving by about 3% in the final window
    t = time_axis()
    assert_fails(run(record(tmp_path, exp_settle(t, T_SUP, 100 * US, 1.0)), 0.01), "not settled")


def test_drift_within_band_over_4_passes(tmp_path):
    # a drift of 0.2% across the final window is under band/4 = 0.25%: measured, not refused
    t = time_axis()
    sig = np.where(t < 250 * US, F, F * (1 + 0.002 * (t - 250 * US) / (50 * US)))
    f = figures(run(record(tmp_path, sig), 0.01))
    assert f["settle_us"] == 0.0


def test_final_window_option(tmp_path):
    # +0.5% until 280 us, then final: a 50 us window sees a 0.5% step (> band/4) and fails;
    # a 10 us window sees a flat signal and passes
    t = time_axis()
    sig = np.where(t < 280 * US, F * 1.005, F)
    assert_fails(run(record(tmp_path, sig), 0.01), "not settled")
    f = figures(run(tmp_path / "w.txt", 0.01, extra=["--final-window", "10e-6"]))
    assert f["settle_us"] == 0.0
    assert_fails(run(tmp_path / "w.txt", 0.01, extra=["--final-window", "400e-6"]), "shorter")


def test_supply_never_settling_fails(tmp_path):
    # the supply ramps over the whole record
    t = time_axis()
    sup = ramp(t, 0.0, T_END, 0.0, VDD)
    assert_fails(run(record(tmp_path, np.full_like(t, F), sup=sup), 0.01), "does not settle")


def test_zero_final_value_fails(tmp_path):
    t = time_axis()
    assert_fails(run(record(tmp_path, np.zeros_like(t)), 0.01), "final value is 0")


@pytest.mark.parametrize("band", ["0", "1.5", "-0.01"])
def test_band_out_of_range_fails(tmp_path, band):
    t = time_axis()
    assert_fails(run(record(tmp_path, np.full_like(t, F)), band), "--band")


# ---- missing or garbled input ----

def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "nothing.txt"), "no such file")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert_fails(run(path), "empty file")


def test_header_only_fails(tmp_path):
    path = tmp_path / "h.txt"
    path.write_text(" time v(vref) v(vdd) v(ready)\n")
    assert_fails(run(path), "fewer than two")


def test_missing_column_fails(tmp_path):
    t = time_axis()
    path = write_wrdata(tmp_path / "m.txt", t, [np.full_like(t, F), supply(t)],
                        names=("v(vref)", "v(vdd)"))
    assert_fails(run(path), "no column 'v(ready)'")


def test_garbled_line_fails(tmp_path):
    t = time_axis()
    path = record(tmp_path, np.full_like(t, F))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(path), "line 501: not a number")


def test_short_line_fails(tmp_path):
    t = time_axis()
    path = record(tmp_path, np.full_like(t, F))
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(path), "3 fields for 4 names")


def test_nan_fails(tmp_path):
    t = time_axis()
    sig = np.full_like(t, F)
    sig[100] = np.nan
    assert_fails(run(record(tmp_path, sig)), "not finite")


def test_time_going_backwards_fails(tmp_path):
    t = time_axis()
    t[1000], t[1001] = t[1001], t[1000]
    assert_fails(run(record(tmp_path, np.full_like(t, F), t=t)), "time goes backwards")


def test_blank_line_fails(tmp_path):
    # ngspice separates plots or sweeps by blank lines; such a file is not read
    t = time_axis()
    path = record(tmp_path, np.full_like(t, F))
    lines = path.read_text().splitlines()
    lines.insert(200, "")
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run(path), "blank line")


def test_without_vecnames_fails(tmp_path):
    t = time_axis()
    path = record(tmp_path, np.full_like(t, F))
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert_fails(run(path), "not 'time'")


def test_without_singlescale_fails(tmp_path):
    # without wr_singlescale ngspice writes a time column before every vector
    t = time_axis(20 * US)
    c = np.full_like(t, F)
    path = tmp_path / "multi.txt"
    rows = [" time v(vref) time v(vdd) time v(ready)"]
    rows += [" ".join(f"{v: .8e}" for v in (t[i], c[i], t[i], VDD, t[i], 0.0)) for i in range(len(t))]
    path.write_text("\n".join(rows) + "\n")
    assert_fails(run(path), "several 'time' columns")


def test_relative_path_read_from_signoff_dir(tmp_path):
    t = time_axis()
    record(tmp_path, np.where(t <= 80 * US + 1e-12, F * 1.05, F), name="start.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    f = figures(run("start.txt", 0.01, env=env))
    assert f["settle_us"] == pytest.approx(80.08 - 9.95, abs=1e-3)


# ---- ngspice writes the file ----

def test_ngspice_rc_deck(tmp_path):
    # tests/cases/rc_settle.sp: 10 us supply ramp, a 0.5 V step through R*C = 10 us at 10 us,
    # ready through 0.6 V at 30.05 us. Known: 0.05 + 10*ln(100) = 46.10 us at 1%,
    # 0.05 + 10*ln(50) = 39.17 us at 2%, ready 20.1 us after t_sup, before settling.
    # A missing ngspice fails here (no skip).
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this test cannot run, so it fails"
    deck = tmp_path / "rc_settle.sp"
    shutil.copy(CASES / "rc_settle.sp", deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    sim = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                         text=True, env=env)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    out = tmp_path / "rc_settle.txt"
    assert out.exists(), sim.stdout + sim.stderr
    assert out.read_text().split("\n", 1)[0].split() == ["time", "v(vref)", "v(vdd)", "v(ready)"]
    for band, want in ((0.01, 0.05 + 10 * math.log(100)), (0.02, 0.05 + 10 * math.log(50))):
        f = figures(run(out, band))
        assert f["settle_us"] == pytest.approx(want, rel=0.005)
        assert f["vref_final_mv"] == pytest.approx(500.0, abs=0.01)
        assert f["ready_us"] == pytest.approx(30.05 - 9.95, abs=0.01)
        assert f["ready_early"] == 1


# ---- --tau: a slow decay that the window's peak-to-peak test lets through ----
TAU_SLOW = 1e-3


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_slow_decay_with_tau_fails(tmp_path, step):
    # 1% left at the window, decaying with 1 ms: about 0.05% moves in 50 us, 1% remains
    t = time_axis()
    sig = exp_settle(t, T_END - 50 * US, TAU_SLOW, step)
    ready = ramp(t, 100 * US, 100.1 * US, 0.0, VDD)
    path = write_wrdata(tmp_path / "slow.txt", t, [sig, supply(t), ready])
    assert run(path).returncode == 0
    result = run(path, extra=("--tau", str(TAU_SLOW)))
    assert result.returncode == 1
    assert "still drifts" in result.stderr.splitlines()[-1]


def test_small_remainder_with_tau_passes(tmp_path):
    # 0.1% left at 250 us with tau = 10 us: flat by the window, so slope x tau is far below band/4
    t = time_axis()
    sig = exp_settle(t, 20 * US, 10 * US, 0.1 * math.exp(-1.0))
    ready = ramp(t, 100 * US, 100.1 * US, 0.0, VDD)
    path = write_wrdata(tmp_path / "fast.txt", t, [sig, supply(t), ready])
    assert figures(run(path, extra=("--tau", str(TAU_SLOW))))["vref_final_mv"] == pytest.approx(500.0, abs=0.01)


def test_tau_threshold_is_band_over_4(tmp_path):
    # a straight drift of d V/s over the whole window: fails just above band/4 / tau, passes below
    t = time_axis()
    ready = ramp(t, 100 * US, 100.1 * US, 0.0, VDD)
    limit = 0.25 * 0.01 * F / TAU_SLOW
    for rate, code in ((0.8 * limit, 0), (1.25 * limit, 1)):
        sig = F + rate * np.clip(t - (T_END - 50 * US), 0.0, None)
        path = write_wrdata(tmp_path / "drift.txt", t, [sig, supply(t), ready])
        assert run(path, extra=("--tau", str(TAU_SLOW))).returncode == code


@pytest.mark.parametrize("tau", ["0", "-1e-3"])
def test_tau_not_positive_fails(tmp_path, tau):
    t = time_axis()
    path = write_wrdata(tmp_path / "ok.txt", t, [np.full_like(t, F), supply(t), ramp(t, 100 * US, 100.1 * US, 0.0, VDD)])
    result = run(path, extra=(f"--tau={tau}",))
    assert result.returncode == 1
    assert "--tau" in result.stderr.splitlines()[-1]


# ---- --tau: the tail's own time constant, from its last two windows ----

def tail_record(tmp_path, left, tau):
    """F with `left` (a fraction, signed) still to go at the record's end, decaying with tau."""
    t = time_axis()
    sig = F * (1.0 + left * np.exp(-(t - T_END) / tau))
    sig[t < 100 * US] = F * (1.0 + left * math.exp(200 * US / tau))
    return record(tmp_path, sig)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fast_tail_is_measured(tmp_path, sign):
    # 0.18% left with tau = 100 us: the last window's slope x tau (0.23%, its slope being that of
    # 25 us earlier) passes band/4 = 0.25%, where tau = 1 ms would give 2.3%; the tail's time
    # constant comes out near 100 us, from above and from below
    result = run(tail_record(tmp_path, sign * 0.0018, 100 * US), extra=("--tau", str(TAU_SLOW)))
    figures(result)
    line = [ln for ln in result.stderr.splitlines() if "tail tau" in ln][0]
    assert float(line.split("tail tau ")[1].split()[0]) == pytest.approx(100.0, rel=0.05)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fast_tail_above_band_over_4_fails(tmp_path, sign):
    # 0.3% left with tau = 100 us: more than band/4 still to go
    result = run(tail_record(tmp_path, sign * 0.003, 100 * US), extra=("--tau", str(TAU_SLOW)))
    assert_fails(result, "still drifts")


def test_tail_tau_capped(tmp_path):
    # 0.4% left with tau = 2 ms: capped at 0.1 ms the drift counts 0.02% and passes; with a cap of
    # 10 ms the tail's own 2 ms counts, 0.4%, and fails
    path = tail_record(tmp_path, 0.004, 2e-3)
    figures(run(path, extra=("--tau", "1e-4")))
    assert_fails(run(path, extra=("--tau", "1e-2")), "still drifts")


def test_tau_record_shorter_than_two_windows_fails(tmp_path):
    t = time_axis(t_end=80 * US)
    sig = np.full_like(t, F)
    path = record(tmp_path, sig, ready=ramp(t, 40 * US, 40.1 * US, 0.0, VDD), t=t)
    assert_fails(run(path, extra=("--tau", str(TAU_SLOW))), "two final windows")


# ---- --final-from: the final value from a vector equal to the signal at DC ----

RAW = "v(vraw)"


def filtered_record(tmp_path, lead, raw=None, ready_at=100 * US):
    """vref reaches F*(1 + lead) at 20 us and decays to F with 1 ms; vraw is F from 20 us on."""
    t = time_axis()
    sig = np.where(t < 20 * US, 0.0, F * (1.0 + lead * np.exp(-(t - 20 * US) / TAU_SLOW)))
    raw = np.where(t < 20 * US, 0.0, F) if raw is None else raw
    ready = ramp(t, ready_at, ready_at + 0.1 * US, 0.0, VDD)
    return write_wrdata(tmp_path / "f.txt", t, [sig, supply(t), ready, raw], names=NAMES + (RAW,))


@pytest.mark.parametrize("lead", [0.012, -0.012])
def test_final_from_known_answer(tmp_path, lead):
    # 1.2% off at 20 us, decaying with 1 ms: inside 1% of F from 20 us + 1 ms x ln(1.2) = 202.3 us,
    # 192.4 us after the supply is final; the signal's own end (0.9% off) would say 20 us
    path = filtered_record(tmp_path, lead, ready_at=250 * US)
    f = figures(run(path, extra=("--final-from", RAW)))
    assert f["vref_final_mv"] == pytest.approx(500.0, abs=1e-6)
    assert f["settle_us"] == pytest.approx(20.0 + 1e3 * math.log(1.2) - 9.95, abs=0.2)
    assert f["ready_early"] == 0
    own = figures(run(path))
    assert own["settle_us"] < 15.0


def test_final_from_catches_early_ready(tmp_path):
    # ready at 100 us, where vref is 1.1% above F: early against F, not against the signal's own end
    path = filtered_record(tmp_path, 0.012)
    assert figures(run(path, extra=("--final-from", RAW)))["ready_early"] == 1
    assert figures(run(path))["ready_early"] == 0


def test_final_from_unsettled_fails(tmp_path):
    # vraw itself still ramps by 1% over the final window
    t = time_axis()
    raw = F * (1.0 + 0.01 * np.clip((t - 250 * US) / (50 * US), 0.0, None))
    assert_fails(run(filtered_record(tmp_path, 0.005, raw=raw), extra=("--final-from", RAW)), RAW)


def test_final_from_signal_outside_at_the_end_fails(tmp_path):
    # 2% off at 20 us is still 1.5% off at the end
    assert_fails(run(filtered_record(tmp_path, 0.02), extra=("--final-from", RAW)), "outside the band")


def test_final_from_missing_column_fails(tmp_path):
    assert_fails(run(filtered_record(tmp_path, 0.005), extra=("--final-from", "v(nothing)")), "no column")

"""Tests of the benches' measurement lines on fakes of known answer"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

for _var in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_var, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NGSPICE = os.environ.get("NGSPICE", "ngspice")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# the typical corner's model lines, as signoff writes them at the head of a run deck
MODEL_LINES = [
    f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
    f".lib {KIT}/models/cornerMOShv.lib mos_tt",
    f".lib {KIT}/models/cornerRES.lib res_typ",
    f".lib {KIT}/models/cornerCAP.lib cap_typ",
    f".lib {KIT}/models/cornerHBT.lib hbt_typ",
    f".lib {KIT}/models/cornerDIO.lib dio_tt",
    f".include {KIT}/models/sg13g2_bondpad.lib",
    ".option method=gear reltol=1e-4",  # signoff/fouref.toml, [spice] options
    ".temp 27",
    ".param vdd=1.2",
]
SPICEINIT = "\n".join(
    ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    + [f"osdi {KIT}/osdi/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
) + "\n"
INCLUDE = re.compile(r"^\.include \.\./spice/fouref\.spice$", re.M)
SEQ_INCLUDE = re.compile(r"^\.include \.\./spice/fouref_seq_cosim\.spice$", re.M)
NODESET = re.compile(r"^\.nodeset .*(\n\+.*)*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
IBIAS = 200e-9  # every fake sends 200 nA from vdd into ibias's load


def swap_include(text, where, fake):
    """The text with its one `.include ../spice/fouref.spice` line (and for startup.inc its sequencer's
    include too) made an include of the fake."""
    text, n = INCLUDE.subn(f".include {CASES / fake}", text)
    assert n == 1, f"benches/{where}: no single `.include ../spice/fouref.spice` line to replace"
    if where == "startup.inc":
        text, n = SEQ_INCLUDE.subn("* (the fake's file holds the sequencer too)", text)
        assert n == 1, "benches/startup.inc: no single sequencer include to replace"
    return text


def run_bench(tmp_path, bench, fake, params, lines=(), tail=()):
    """Run benches/<bench>.sp with the fake in place of the circuit; return (figures, whole output).
    tail is written after the deck, where signoff repeats a parameter set with --at."""
    work = tmp_path / "benches"
    work.mkdir()
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(SPICEINIT)
    for name in ("fixture.inc", "loads.inc", "trim.inc", "transient.inc"):
        shutil.copy(BENCHES / name, work / name)

    # drop the fixture's nodeset, which names the real circuit's inner nodes that a fake lacks
    fixture = (work / "fixture.inc").read_text()
    fixture, n = NODESET.subn("* (nodeset of the real circuit left out for the fake)", fixture)
    assert n == 1, "benches/fixture.inc: no single .nodeset line to leave out"
    (work / "fixture.inc").write_text(fixture)
    deck = (BENCHES / f"{bench}.sp").read_text()
    if bench in ("op", "droop"):  # these include the circuit through startup.inc: that copy takes the fake
        (work / "startup.inc").write_text(swap_include((BENCHES / "startup.inc").read_text(), "startup.inc", fake))
    else:
        deck = swap_include(deck, f"{bench}.sp", fake)
    header = [f"* benches/{bench}.sp on tests/cases/{fake}"] + MODEL_LINES
    header += [f".param {k}={v!r}" for k, v in params.items()] + list(lines)
    (work / f"{bench}.sp").write_text("\n".join(header) + "\n" + deck + "".join(f"{line}\n" for line in tail))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2")
    out = subprocess.run([NGSPICE, "-b", f"{bench}.sp"], cwd=work, env=env, capture_output=True, text=True)
    text = out.stdout + out.stderr
    (tmp_path / f"{bench}.log").write_text(text)
    figures = {}
    for name, value in FIGURE.findall(out.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    return figures, text


def assert_not_alive(text, bench):
    """The bench's own refusal line, `<bench>: not alive ...: no figure`, was printed."""
    assert re.search(rf"^{bench}: not alive .*no figure$", text, re.M), text[-2000:]


# ---------------------------------------------------------------------------------------------------------
# tc: box TC over the sweeps dc1 (t0 to 100 C) and dc2 (t0 to 0 C), 5 C steps; the fakes run at
# ngspice's default 27 C, so t0 = 25 C

def sweeps(t0):
    """The two sweeps of the tc bench from t0: dc temp t0 100 5, then dc temp t0 0 -5."""
    return np.arange(t0, 100.0 + 1e-9, 5.0), np.arange(t0, 0.0 - 1e-9, -5.0)


HOT, COLD = sweeps(25.0)
TC_BASE = dict(tc_v0=0.5, tc_k1=0.0, tc_k2=0.0, tc_t0=27.0, tc_i0=5e-6, tc_ki=0.0)


def tc_vref(p, t):
    return p["tc_v0"] + p["tc_k1"] * (t - p["tc_t0"]) + p["tc_k2"] * (t - p["tc_t0"]) ** 2


def tc_idd(p, t):
    return p["tc_i0"] * (1 + p["tc_ki"] * (t - 27.0)) + IBIAS


def tc_expected(p, t0=25.0):
    hot, cold = sweeps(t0)
    pts = np.concatenate([tc_vref(p, hot), tc_vref(p, cold)])  # t0 twice, as the bench counts it
    vmax, vmin = pts.max(), pts.min()
    return dict(
        tc_ppm=(vmax - vmin) / (pts.mean() * 100.0) * 1e6,
        vref_min_mv=vmin * 1e3,
        vref_max_mv=vmax * 1e3,
        idd_min_ua=min(tc_idd(p, hot).min(), tc_idd(p, cold).min()) * 1e6,
    )


# (name, parameters, where the max and the min lie)
TC_CASES = [
    # 50 ppm/C rising: max at 100 C (hot sweep), min at 0 C (cold); supply current least at 0 C (cold)
    ("rising", dict(tc_k1=25e-6, tc_ki=0.002)),
    # 50 ppm/C falling: max at 0 C (cold), min at 100 C (hot); supply current least at 100 C (hot)
    ("falling", dict(tc_k1=-25e-6, tc_ki=-0.002)),
    # parabola down, vertex at 60 C: max inside the hot sweep, min at 0 C (cold)
    ("cap_hot", dict(tc_k2=-5e-7, tc_t0=60.0)),
    # parabola down, vertex at 10 C: max inside the cold sweep, min at 100 C (hot)
    ("cap_cold", dict(tc_k2=-5e-7, tc_t0=10.0)),
    # parabola up, vertex at 10 C: min inside the cold sweep, max at 100 C (hot)
    ("cup_cold", dict(tc_k2=5e-7, tc_t0=10.0)),
    # parabola up, vertex at 70 C: min inside the hot sweep, max at 0 C (cold)
    ("cup_hot", dict(tc_k2=5e-7, tc_t0=70.0)),
]


@pytest.mark.parametrize("name,change", TC_CASES, ids=[c[0] for c in TC_CASES])
def test_tc_known(tmp_path, name, change):
    p = dict(TC_BASE, **change)
    fig, text = run_bench(tmp_path, "tc", "fake_tc.spice", p)
    exp = tc_expected(p)
    assert "tc_ppm" in fig, text[-2000:]
    assert fig["tc_ppm"] == pytest.approx(exp["tc_ppm"], rel=1e-4)
    assert fig["vref_min_mv"] == pytest.approx(exp["vref_min_mv"], abs=1e-3)  # 6 digits printed
    assert fig["vref_max_mv"] == pytest.approx(exp["vref_max_mv"], abs=1e-3)  # 6 digits printed
    # the supply current also carries the load's PMOS gate and junctions at vdd: no more than 0.1%
    assert fig["idd_min_ua"] == pytest.approx(exp["idd_min_ua"], rel=1e-3)


# the sweeps start at the deck's .temp on the 5 C grid, clamped to 0..100 C: (.temp, t0)
TC_START = [(100.0, 100.0), (0.0, 0.0), (63.0, 65.0), (62.0, 60.0), (140.0, 100.0), (-20.0, 0.0)]


@pytest.mark.parametrize("temp,t0", TC_START, ids=[f"temp_{t:g}" for t, _ in TC_START])
def test_tc_start(tmp_path, temp, t0):
    # a steep line (0.4 mV/C), so that the point counted twice moves the mean, and with it the TC, by
    # about 2e-4 for each 5 C of t0
    p = dict(TC_BASE, tc_k1=0.4e-3, tc_t0=50.0)
    fig, text = run_bench(tmp_path, "tc", "fake_tc.spice", p, lines=[f".temp {temp:g}"])
    exp = tc_expected(p, t0)
    assert "tc_ppm" in fig, text[-2000:]
    assert fig["tc_ppm"] == pytest.approx(exp["tc_ppm"], rel=1e-5)
    assert fig["vref_min_mv"] == pytest.approx(exp["vref_min_mv"], abs=1e-3)
    assert fig["vref_max_mv"] == pytest.approx(exp["vref_max_mv"], abs=1e-3)


# fakes the guard must refuse: VREF or the supply current out of bounds at some point of either sweep
TC_DEAD = [
    ("vref_low", dict(tc_v0=0.3)),
    ("idd_low", dict(tc_i0=1e-6)),
    # VREF 1 mV/C: 573 mV at 100 C, in bounds everywhere in the cold sweep
    ("vref_high_hot_end", dict(tc_k1=1e-3)),
    # VREF 0.5 + 8 uV/C^2 (T - 100)^2: 580 mV at 0 C, at most 545 mV in the hot sweep
    ("vref_high_cold_end", dict(tc_k2=8e-6, tc_t0=100.0)),
    # supply 4 uA (1 - 0.005 (T - 27)) + 0.2 uA: 2.74 uA at 100 C, above 4 uA in the cold sweep
    ("idd_low_hot_end", dict(tc_i0=4e-6, tc_ki=-0.005)),
    # supply 3.5 uA (1 + 0.008 (T - 27)) + 0.2 uA: 2.94 uA at 0 C, above 3.6 uA in the hot sweep
    ("idd_low_cold_end", dict(tc_i0=3.5e-6, tc_ki=0.008)),
]


@pytest.mark.parametrize("name,change", TC_DEAD, ids=[c[0] for c in TC_DEAD])
def test_tc_not_alive(tmp_path, name, change):
    p = dict(TC_BASE, **change)
    fig, text = run_bench(tmp_path, "tc", "fake_tc.spice", p)
    assert "vref_min_mv" in fig, text[-2000:]  # the bench ran to its end
    assert "tc_ppm" not in fig
    assert_not_alive(text, "tc")


# ---------------------------------------------------------------------------------------------------------
# psrr: least of -20 log10 |v(vref) / v(vdd)| over ac dec 20 10 10meg

PS_BASE = dict(ps_v0=0.5, ps_idd=5e-6, ps_glp=0.0, ps_flp=1e3, ps_gld=0.0, ps_fz=1e4,
               ps_gbp=0.0, ps_f0=1e5, ps_q=1.0)
PS_GRID = 10.0 * 10.0 ** (np.arange(0, 6 * 20 + 1) / 20.0)  # 10 Hz to 10 MHz, 20 points a decade


def ps_h(p, f):
    """v(vref) / v(vdd) of fake_psrr.spice at frequency f."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    hlp = 1.0 / (1.0 + s * 1e3 / (2 * np.pi * 1e3 * p["ps_flp"]))
    r1, r2 = 1e6, 1e3
    c1 = 1.0 / (2 * np.pi * r1 * p["ps_fz"])
    hld = r2 * (1 + s * r1 * c1) / (r1 + r2 + s * r1 * r2 * c1)
    w0 = 2 * np.pi * p["ps_f0"]
    lbp = p["ps_q"] * 1e3 / w0
    cbp = 1.0 / (w0 * p["ps_q"] * 1e3)
    hbp = 1e3 / (1e3 + s * lbp + 1.0 / (s * cbp))
    return p["ps_glp"] * hlp + p["ps_gld"] * hld + p["ps_gbp"] * hbp


def ps_rej(p, f):
    return -20.0 * np.log10(np.abs(ps_h(p, f)))


PS_CASES = [
    # low pass, 0.01 with its pole at 20 Hz: least rejection 40.97 dB at the band's low end, 10 Hz
    # (54.1 dB at 100 Hz, so a band cut at the low end shows)
    ("low_end", dict(ps_glp=0.01, ps_flp=20.0), 10.0),
    # lead, 1e-3 at DC with its zero at 10 kHz: least rejection ~3 dB at the band's high end, 10 MHz
    ("high_end", dict(ps_gld=1.0), 1e7),
    # band pass, 0.01 at 100 kHz: least rejection 40.0 dB in the middle of the band
    ("middle", dict(ps_gbp=0.01), 1e5),
    # low pass 1e-3 plus band pass 0.01 at 20 kHz: the worst is the peak, not the low end
    ("mixed", dict(ps_glp=1e-3, ps_flp=1e6, ps_gbp=0.01, ps_f0=2e4, ps_q=3.0), 2e4),
]


@pytest.mark.parametrize("name,change,f_worst", PS_CASES, ids=[c[0] for c in PS_CASES])
def test_psrr_known(tmp_path, name, change, f_worst):
    p = dict(PS_BASE, **change)
    fig, text = run_bench(tmp_path, "psrr", "fake_psrr.spice", p)
    assert "psrr_db" in fig, text[-2000:]
    grid = ps_rej(p, PS_GRID)
    assert PS_GRID[np.argmin(grid)] == pytest.approx(f_worst, rel=0.01)  # the case is the one meant
    assert fig["psrr_db"] == pytest.approx(grid.min(), abs=0.1)
    # and within 0.1 dB of the true least rejection over the band (a finer grid)
    fine = np.geomspace(10.0, 1e7, 20001)
    assert fig["psrr_db"] == pytest.approx(ps_rej(p, fine).min(), abs=0.1)
    for key, f in (("psrr_1k_db", 1e3), ("psrr_100k_db", 1e5), ("psrr_5meg_db", 5e6)):
        assert fig[key] == pytest.approx(float(ps_rej(p, f)), abs=0.1), key
    assert fig["op_vref_mv"] == pytest.approx(500.0, abs=0.01)
    assert fig["op_idd_ua"] == pytest.approx((p["ps_idd"] + IBIAS) * 1e6, rel=1e-3)


@pytest.mark.parametrize("name,change", [("vref_low", dict(ps_v0=0.3)), ("idd_low", dict(ps_idd=1e-6))],
                         ids=["vref_low", "idd_low"])
def test_psrr_not_alive(tmp_path, name, change):
    p = dict(PS_BASE, ps_glp=0.01, **change)
    fig, text = run_bench(tmp_path, "psrr", "fake_psrr.spice", p)
    assert "op_vref_mv" in fig, text[-2000:]
    assert not {"psrr_db", "psrr_1k_db", "psrr_100k_db", "psrr_5meg_db"} & set(fig)
    assert_not_alive(text, "psrr")


# ---------------------------------------------------------------------------------------------------------
# stab: Tian-style probe at the break between oa and gate; T = (y_go + y_og) / (y_gg + y_oo)

ST_BASE = dict(st_v0=0.5, st_idd=5e-6, st_gm=1e-3, st_r1=1e6, st_p1=1e3, st_p2=1e6, st_p3=1e12,
               st_rb=1e15, st_cg=1e-21)


def st_t(p, f):
    """The return ratio (y12 + y21) / (y11 + y22) of fake_stab.spice's two-port at the break."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    h2 = 1.0 / (1.0 + s / (2 * np.pi * p["st_p2"]))
    h3 = 1.0 / (1.0 + s / (2 * np.pi * p["st_p3"]))
    gb = 1.0 / p["st_rb"]
    c1 = 1.0 / (2 * np.pi * p["st_r1"] * p["st_p1"])
    y_gg = s * p["st_cg"] + gb
    y_go = -gb
    y_og = p["st_gm"] * h2 * h3 - gb
    y_oo = 1.0 / p["st_r1"] + s * c1 + gb
    return (y_go + y_og) / (y_gg + y_oo)


def st_expected(p):
    f = np.geomspace(10.0, 1e8, 200001)
    t = st_t(p, f)
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    i = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0][0]
    fu = f[i] + (f[i + 1] - f[i]) * (mag[i] - 1) / (mag[i] - mag[i + 1])
    pm = 180.0 + float(np.interp(fu, f[i:i + 2], ph[i:i + 2]))
    out = dict(fu_khz=fu / 1e3, pm_deg=pm, dc_loop_gain_db=20 * math.log10(abs(st_t(p, 10.0))))
    j = np.nonzero((ph[:-1] > -180) & (ph[1:] <= -180))[0]
    if j.size:
        k = j[0]
        f180 = f[k] + (f[k + 1] - f[k]) * (ph[k] + 180) / (ph[k] - ph[k + 1])
        out["gm_db"] = -20 * math.log10(abs(st_t(p, f180)))
    return out


BILATERAL = dict(st_gm=1e-2, st_r1=1e5, st_rb=5e4, st_cg=0.5e-9)
ST_CASES = [
    # A0 = 1000, poles 1 kHz and 1 MHz: fu ~786 kHz, pm ~52 deg, no -180 crossing
    ("two_poles", dict()),
    # poles 1 kHz, 1 MHz, 3 MHz: fu ~550 kHz, pm ~21 deg, a gain margin
    ("three_poles", dict(st_p3=3e6)),
    # two poles (gm 10 mS into 100 kohm) with 50 kohm across the break and 500 pF on gate: the bilateral
    # terms take the DC loop gain from 60 to 46 dB, fu from 786 to 639 kHz, pm from 51.9 to 57.6 deg, and
    # give a -180 deg crossing (gain margin ~50 dB) where gm H2 falls below 2/Rb
    ("bilateral", BILATERAL),
]


@pytest.mark.parametrize("name,change", ST_CASES, ids=[c[0] for c in ST_CASES])
def test_stab_known(tmp_path, name, change):
    p = dict(ST_BASE, **change)
    fig, text = run_bench(tmp_path, "stab", "fake_stab.spice", p)
    exp = st_expected(p)
    assert "pm_deg" in fig, text[-2000:]
    assert fig["pm_deg"] == pytest.approx(exp["pm_deg"], abs=1.0)
    assert fig["fu_khz"] == pytest.approx(exp["fu_khz"], rel=0.02)
    assert fig["dc_loop_gain_db"] == pytest.approx(exp["dc_loop_gain_db"], abs=0.1)
    if "gm_db" in exp:
        assert fig["gm_db"] == pytest.approx(exp["gm_db"], abs=0.2)
    else:
        assert "gm_db" not in fig
        assert "no gain margin figure" in text
    assert fig["op_vref_mv"] == pytest.approx(500.0, abs=0.01)


def test_stab_bilateral_matters():
    """The bilateral case's answer differs from the forward path's alone by more than the tolerances."""
    p = dict(ST_BASE, **BILATERAL)
    uni = dict(p, st_rb=1e15, st_cg=1e-21)
    a, b = st_expected(p), st_expected(uni)
    assert abs(a["pm_deg"] - b["pm_deg"]) > 5 and abs(a["fu_khz"] / b["fu_khz"] - 1) > 0.1
    assert abs(a["dc_loop_gain_db"] - b["dc_loop_gain_db"]) > 10


@pytest.mark.parametrize("tail,fast_mv", [((), 0.0), ((".param fast_high=1",), 1200.0)],
                         ids=["running", "precharge"])
def test_stab_fast_level(tmp_path, tail, fast_mv):
    """fast sits at 0 V by default and at vdd with fast_high = 1, and the loop's figures do not move."""
    p = dict(ST_BASE, st_p3=3e6)
    fig, text = run_bench(tmp_path, "stab", "fake_stab.spice", p, tail=tail)
    exp = st_expected(p)
    assert "op_fast_mv" in fig, text[-2000:]
    assert fig["op_fast_mv"] == pytest.approx(fast_mv, abs=1.0)
    assert fig["pm_deg"] == pytest.approx(exp["pm_deg"], abs=1.0)


@pytest.mark.parametrize("name,change", [("vref_low", dict(st_v0=0.3)), ("idd_low", dict(st_idd=1e-6))],
                         ids=["vref_low", "idd_low"])
def test_stab_not_alive(tmp_path, name, change):
    p = dict(ST_BASE, **change)
    fig, text = run_bench(tmp_path, "stab", "fake_stab.spice", p)
    assert "op_vref_mv" in fig, text[-2000:]
    assert not {"pm_deg", "fu_khz", "gm_db", "dc_loop_gain_db"} & set(fig)
    assert_not_alive(text, "stab")


# ---------------------------------------------------------------------------------------------------------
# op: means over 180..200 us of a transient (benches/op.sp through benches/startup.inc)

OP_BASE = dict(op_i0=4e-6, op_tready=100e-6)


def test_op_means(tmp_path):
    """Ramps linear over the window: each mean is the window's midpoint value, and differs from the mean
    over any other window (VREF's pin 480 to 540 mV, vraw 490 to 510 mV, supply 4 to 8 uA plus ibias,
    ibias 100 to 300 nA). vref_mv is VREF's DC value, read at vraw; vref_pin_mv is the pin's mean."""
    fig, text = run_bench(tmp_path, "op", "fake_op.spice", OP_BASE)
    assert "vref_mv" in fig, text[-2000:]
    assert fig["vref_mv"] == pytest.approx(500.0, abs=0.01)
    assert fig["vref_pin_mv"] == pytest.approx(510.0, abs=0.01)
    assert fig["ibias_na"] == pytest.approx(200.0, rel=1e-4)
    # the supply also charges the loads' gates through the rail's ripple: a mean of ~0 over whole periods
    assert fig["idd_ua"] == pytest.approx(1.5 * OP_BASE["op_i0"] * 1e6 + 0.2, rel=2e-3)
    assert fig["ready_ok"] == 1


def test_op_ready_late(tmp_path):
    """ready rising at 200 us, after the bench looks at 180 us: ready_ok must be 0."""
    fig, text = run_bench(tmp_path, "op", "fake_op.spice", dict(OP_BASE, op_tready=200e-6))
    assert "ready_ok" in fig, text[-2000:]
    assert fig["ready_ok"] == 0


# ---------------------------------------------------------------------------------------------------------
# droop: the largest deviation of VREF from its value at the droop's start (175 us) over the next 300 us

DROOP_BASE = dict(dr_v0=0.5, dr_g1=0.0, dr_g2=0.0, dr_td=50e-6, dr_bump=0.0, dr_vraw=0.5, dr_i0=4e-6,
                  dr_tready=80e-6)


@pytest.mark.parametrize("g1, g2, up, down", [
    (0.03, -0.02, 2.0, 3.0),   # down 3 mV during the droop, up 2 mV 50 us later: worst down
    (-0.02, 0.03, 2.0, 3.0),   # up 2 mV first, down 3 mV later: worst down, found second
    (0.02, -0.03, 3.0, 2.0),   # down 2 mV first, up 3 mV later: worst up, found second
    (-0.03, 0.02, 3.0, 2.0),   # up 3 mV first, down 2 mV later: worst up
])
def test_droop_known(tmp_path, g1, g2, up, down):
    """The 100 mV droop moves VREF by g1 x 100 mV, and again by g2 x 100 mV 50 us later; the worst side counts."""
    fig, text = run_bench(tmp_path, "droop", "fake_droop.spice", dict(DROOP_BASE, dr_g1=g1, dr_g2=g2))
    assert "droop_mv" in fig, text[-2000:]
    assert fig["droop_up_mv"] == pytest.approx(up, abs=0.01)
    assert fig["droop_down_mv"] == pytest.approx(down, abs=0.01)
    assert fig["droop_mv"] == pytest.approx(max(up, down), abs=0.01)
    assert fig["vref_pre_mv"] == pytest.approx(500.0, abs=0.01)


def test_droop_window(tmp_path):
    """A 20 mV bump from 40 to 60 us, before the droop, does not count (the run ends with the window)."""
    params = dict(DROOP_BASE, dr_g1=0.04, dr_bump=0.02)
    fig, text = run_bench(tmp_path, "droop", "fake_droop.spice", params)
    assert "droop_mv" in fig, text[-2000:]
    assert fig["droop_mv"] == pytest.approx(4.0, abs=0.01)
    assert fig["droop_up_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("name, change", [
    ("ready_late", dict(dr_tready=200e-6)),  # ready rises after the droop's start
    ("vraw_dead", dict(dr_vraw=0.01)),       # the core is off at the end
    ("supply_low", dict(dr_i0=1e-6)),        # under 3 uA at the end
])
def test_droop_no_figure(tmp_path, name, change):
    fig, text = run_bench(tmp_path, "droop", "fake_droop.spice", dict(DROOP_BASE, dr_g1=0.03, **change))
    assert "droop_mv" not in fig and "droop_up_mv" not in fig, text[-2000:]
    assert re.search(r"^droop: ready low at the droop or core not alive at the end: no figure$", text, re.M)


@pytest.mark.parametrize("d1, d2, dips", [
    (0.5, 0.5, 0),   # a clean start
    (0.3, 0.5, 1),   # one dip, not counted again as vraw rises back
    (0.3, 0.05, 2),  # two dips, the second a full collapse
])
def test_coldstart_dips(tmp_path, d1, d2, dips):
    """coldstart counts vraw's falls below 0.45 V after it first reached it, not its rises."""
    fig, text = run_bench(tmp_path, "coldstart", "fake_coldstart.spice", dict(cs_d1=d1, cs_d2=d2))
    assert "dips" in fig, text[-2000:]
    assert fig["dips"] == pytest.approx(dips, abs=1e-6)
    assert fig["alive"] == pytest.approx(1.0)

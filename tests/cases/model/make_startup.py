#!/usr/bin/env python3
"""Start-up records with known answers"""

# Writes startup_low.dat, startup_high.dat, startup_sag.dat and the garbled records beside this script. Each known
# record is typed from closed forms of first-order lags, so the fit is checked against an answer
# that does not come from its own recursion.

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NAMES = ["time", "v(vref)", "v(xf.xo.vraw)", "v(pd)", "v(dis)", "v(por)", "v(fast)"]
VDD = 1.2
FINAL = 0.5
PHASES = {"dis": 11.5e-6, "bias": 15.5e-6, "por": 47.5e-6, "fast": 55.5e-6, "ready": 151.5e-6}
STOP = 251.5e-6
TAU_FILTER = 1.33e-3

CASES = {
    "startup_low.dat": {"TAU_POR": 1.5e-6, "POR_LEVEL": 1.4, "TAU_CORE": 4e-6, "TAU_FAST": 5.8e-6,
                        "PRE_ERR": -0.005, "REL_STEP": 3.5e-3},
    "startup_high.dat": {"TAU_POR": 0.8e-6, "POR_LEVEL": 1.25, "TAU_CORE": 7e-6, "TAU_FAST": 3e-6,
                         "PRE_ERR": 0.004, "REL_STEP": -2e-3},
    # vraw 1.2 mV below final while fast, and vref 0.5% below vraw
    "startup_sag.dat": {"TAU_POR": 1.5e-6, "POR_LEVEL": 1.4, "TAU_CORE": 4e-6, "TAU_FAST": 5.8e-6,
                        "PRE_ERR": -0.005, "REL_STEP": 3.5e-3, "SAG": 1.2e-3},
}


def pulse(t, rise, fall):
    """A control at VDD from rise to fall, with 5 ns edges."""
    up = np.clip((t - rise) / 5e-9, 0, 1) if rise > 0 else np.ones_like(t)
    down = np.clip((t - fall) / 5e-9, 0, 1)
    return VDD * up * (1 - down)


def record(p, t):
    """vref and vraw of the known model at the times t."""
    vraw = np.zeros_like(t)
    vref = np.zeros_like(t)

    # bias phase: vraw from 0 toward final, vref through the filter (its lag of vraw is negligible)
    bias = (t >= PHASES["bias"]) & (t < PHASES["por"])
    s = t[bias] - PHASES["bias"]
    vraw[bias] = FINAL * (1 - np.exp(-s / p["TAU_CORE"]))
    v_por0 = FINAL * (1 - math.exp(-(PHASES["por"] - PHASES["bias"]) / p["TAU_CORE"]))

    # por: toward POR_LEVEL x final
    level = FINAL * p["POR_LEVEL"]
    por = (t >= PHASES["por"]) & (t < PHASES["fast"])
    s = t[por] - PHASES["por"]
    vraw[por] = level + (v_por0 - level) * np.exp(-s / p["TAU_POR"])
    v_core0 = level + (v_por0 - level) * math.exp(-(PHASES["fast"] - PHASES["por"]) / p["TAU_POR"])

    # fast: vraw = level + D exp(-s / tc), SAG below final; vref lags (1 + PRE_ERR) vraw with tf from 0
    level = FINAL - p.get("SAG", 0.0)
    fast = (t >= PHASES["fast"]) & (t < PHASES["ready"])
    s = t[fast] - PHASES["fast"]
    d, tc, tf, g = v_core0 - level, p["TAU_CORE"], p["TAU_FAST"], 1 + p["PRE_ERR"]
    vraw[fast] = level + d * np.exp(-s / tc)
    vref[fast] = g * (level * (1 - np.exp(-s / tf)) + d * tc / (tc - tf) * (np.exp(-s / tc) - np.exp(-s / tf)))

    # release: vraw at final, vref stepped, then the filter toward vraw
    s_rel = PHASES["ready"] - PHASES["fast"]
    landing = g * (level * (1 - math.exp(-s_rel / tf))
                   + d * tc / (tc - tf) * (math.exp(-s_rel / tc) - math.exp(-s_rel / tf)))
    ready = t >= PHASES["ready"]
    s = t[ready] - PHASES["ready"]
    vraw[ready] = FINAL
    vref[ready] = FINAL + (landing + p["REL_STEP"] - FINAL) * np.exp(-s / TAU_FILTER)
    return vref, vraw


def write(name, columns, names=NAMES):
    rows = [" ".join(f"{n:<17}" for n in names)]
    rows += [" ".join(f"{v:.7e}" for v in row) for row in zip(*columns)]
    (HERE / name).write_text("\n".join(rows) + "\n")
    print(f"make_startup.py: wrote {name}, {len(rows) - 1} rows")


def main():
    # uneven steps, finer about each edge, as a simulator takes them
    t = np.unique(np.concatenate([np.arange(0, STOP, 0.2e-6)]
                                 + [edge + np.geomspace(1e-9, 2e-6, 40) for edge in PHASES.values()]))
    controls = [pulse(t, 0, PHASES["bias"]), pulse(t, PHASES["dis"], PHASES["bias"]),
                pulse(t, PHASES["por"], PHASES["fast"]), pulse(t, PHASES["fast"], PHASES["ready"])]
    for name, p in CASES.items():
        vref, vraw = record(p, t)
        write(name, [t, vref, vraw, *controls])

    # garbled, on every fifth point: fast never falls, the fast column missing, por and fast swapped,
    # and time stepping back
    t = t[::5]
    controls = [c[::5] for c in controls]
    vref, vraw = record(CASES["startup_low.dat"], t)
    write("startup_no_release.dat", [t, vref, vraw, *controls[:3], pulse(t, PHASES["fast"], 2 * STOP)])
    write("startup_no_fast.dat", [t, vref, vraw, *controls[:3]], NAMES[:-1])
    write("startup_swapped.dat", [t, vref, vraw, controls[0], controls[1], controls[3], controls[2]])
    back = t.copy()
    back[200] = back[150]
    write("startup_time_back.dat", [back, vref, vraw, *controls])


if __name__ == "__main__":
    main()

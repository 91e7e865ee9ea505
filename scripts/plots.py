#!/usr/bin/env python3
"""Datasheet plots from the signoff run"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIM = ROOT / "build" / "signoff" / "fouref" / "spec"
CORNERS = ("tt", "ss", "ff")


def read(path):
    """names, columns of a wrdata file; raises on anything missing."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    return names, data


def one(pattern):
    found = sorted(SIM.glob(pattern))
    if not found:
        sys.exit(f"plots.py: no {pattern} under {SIM}: run the bench first")
    return found[0]


def main():
    """Draws the plots into doc/; the one argument names the run in each title (for example "CI of
    commit abc1234"), "signoff run" if it is left out."""
    run = sys.argv[1] if len(sys.argv) > 1 else "signoff run"
    out = ROOT / "doc"

    # draw the start-up
    _, d = read(one("startup/tt_tramp_10u/startup.dat"))
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(d[:, 0] * 1e6, d[:, 2], label="vdd", lw=0.8)
    ax.plot(d[:, 0] * 1e6, d[:, 3], label="ready", lw=0.8)
    ax.plot(d[:, 0] * 1e6, d[:, 1], label="vref", lw=1.2)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(f"Start-up, tt, 10 us ramp ({run}, startup, extracted blocks)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "startup_tt.png")
    print("plots.py: wrote doc/startup_tt.png", file=sys.stderr)

    # draw VREF against temperature at three corners
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        _, hot = read(one(f"tc/{corner}/tc_hot.dat"))
        _, cold = read(one(f"tc/{corner}/tc_cold.dat"))
        t = np.concatenate((cold[::-1, 0], hot[1:, 0]))
        v = np.concatenate((cold[::-1, 1], hot[1:, 1]))
        line, = ax.plot(t, v * 1e3, marker=".", label=f"{corner} extracted")
        _, m = read(one(f"model/{corner}/model_tc.dat"))
        ax.plot(m[:, 0], m[:, 1] * 1e3, ls="--", color=line.get_color(), label=f"{corner} model")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title(f"VREF against temperature ({run}, tc with the extracted blocks, and model)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "tc.png")
    print("plots.py: wrote doc/tc.png", file=sys.stderr)

    # draw the loop gain at tt
    _, s = read(one("stab/tt/stab.dat"))
    fig, a1 = plt.subplots(figsize=(6, 3.2), dpi=100)
    a1.semilogx(s[:, 0], s[:, 1], label="|T| (dB)")
    a1b = a1.twinx()
    a1b.semilogx(s[:, 0], s[:, 2], color="tab:red", lw=0.8, label="phase (deg)")
    a1.axhline(0, color="k", lw=0.5)
    a1.set_xlabel("frequency (Hz)")
    a1.set_ylabel("loop gain (dB)")
    a1b.set_ylabel("phase (deg)", color="tab:red")
    a1.set_title(f"Loop gain at gate, tt ({run}, stab, extracted blocks)", fontsize=9)
    a1.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "loop_tt.png")
    print("plots.py: wrote doc/loop_tt.png", file=sys.stderr)

    # draw the supply rejection at three corners
    fig, a2 = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        _, p = read(one(f"psrr/{corner}/psrr.dat"))
        a2.semilogx(p[:, 0], p[:, 1], label=corner)
    a2.axhline(30, color="k", lw=0.5, ls="--")
    a2.set_xlabel("frequency (Hz)")
    a2.set_ylabel("PSRR (dB)")
    a2.set_title(f"Supply rejection ({run}, psrr, extracted blocks)", fontsize=9)
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "psrr.png")
    print("plots.py: wrote doc/psrr.png", file=sys.stderr)

    # draw the noise density at tt
    _, n = read(one("noise/tt/noise_density.dat"))
    fig, a3 = plt.subplots(figsize=(6, 3.2), dpi=100)
    a3.loglog(n[:, 0], n[:, 1] * 1e9)
    a3.set_xlabel("frequency (Hz)")
    a3.set_ylabel("VREF noise (nV/rtHz)")
    a3.set_title(f"Output noise density, tt ({run}, noise, extracted blocks)", fontsize=9)
    a3.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(out / "noise_tt.png")
    print("plots.py: wrote doc/noise_tt.png", file=sys.stderr)


if __name__ == "__main__":
    main()

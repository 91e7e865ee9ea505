#!/usr/bin/env python3
"""Start-up settling time from an ngspice wrdata file"""

import argparse
import math
import os
import sys

import numpy as np

SUPPLY_TOL = 0.005  # the supply is final once within 0.5% of its final value for good


class MeasureError(Exception):
    """A reason why no figure can be given."""


def progress(text):
    """One line of progress on stderr, because stdout carries the figures."""
    print(f"settle.py: {text}", file=sys.stderr)


def read_wrdata(path):
    """Return (names, columns) of a wr_singlescale + wr_vecnames wrdata file.

    names are lower-case; columns is a 2-D float array, one column per name."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc.__class__.__name__})")
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if not names:
        raise MeasureError(f"{path}: line 1: empty header")
    if names[0] != "time":
        raise MeasureError(f"{path}: line 1: the first name is {names[0]!r}, not 'time' "
                           "(wrdata without wr_vecnames, or not a transient)")
    if names.count("time") > 1:
        raise MeasureError(f"{path}: line 1: several 'time' columns (wrdata without wr_singlescale)")
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{path}: line {num}: blank line (several plots or sweeps in one file)")
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {num}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {num}: not a number")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {num}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows, dtype=float)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.argmax(steps < 0)) + 3
        raise MeasureError(f"{path}: line {bad}: time goes backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: the time column does not advance")
    return names, data


def column(names, data, name, path):
    key = name.lower()
    count = names.count(key)
    if count == 0:
        raise MeasureError(f"{path}: no column {name!r} in the header")
    if count > 1:
        raise MeasureError(f"{path}: column {name!r} appears {count} times")
    return data[:, names.index(key)]


def value_at(t, x, when):
    """x at time `when`, linear between points; `when` must lie within the record."""
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:g} s is outside the record ({t[0]:g} to {t[-1]:g} s)")
    i = int(np.searchsorted(t, when, side="right")) - 1
    if i >= len(t) - 1:
        return float(x[-1])
    # t[i] <= when < t[i+1], so t[i+1] > t[i]
    return float(x[i] + (x[i + 1] - x[i]) * (when - t[i]) / (t[i + 1] - t[i]))


def from_time(t, x, start):
    """The record from `start` on, with the value at `start` as its first point."""
    keep = t > start
    return (np.concatenate(([start], t[keep])),
            np.concatenate(([value_at(t, x, start)], x[keep])))


def window_stats(t, x, start):
    """(time-weighted mean, peak-to-peak) of x from `start` to the record's end."""
    tw, xw = from_time(t, x, start)
    span = tw[-1] - tw[0]
    mean = float(np.sum(0.5 * (xw[1:] + xw[:-1]) * np.diff(tw)) / span)
    return mean, float(np.max(xw) - np.min(xw))


def enters_for_good(t, x, centre, half, start):
    """The time from which |x - centre| <= half holds to the record's end, searched from `start`.

    Returns `start` if x is never outside after it; None if x is outside at the record's end."""
    tw, xw = from_time(t, x, start)
    outside = np.abs(xw - centre) > half
    if not np.any(outside):
        return float(start)
    i = int(np.nonzero(outside)[0][-1])
    if i == len(xw) - 1:
        return None
    # xw[i] is outside, xw[i+1] inside: the segment crosses the edge on xw[i]'s side
    edge = centre + math.copysign(half, xw[i] - centre)
    frac = (edge - xw[i]) / (xw[i + 1] - xw[i])
    return float(tw[i] + frac * (tw[i + 1] - tw[i]))


def first_rise(t, x, level):
    """The first time x rises through `level`; the record's start if x begins at or above it."""
    above = x >= level
    if above[0]:
        return float(t[0])
    if not np.any(above):
        return None
    i = int(np.argmax(above)) - 1  # x[i] < level <= x[i+1]
    frac = (level - x[i]) / (x[i + 1] - x[i])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def last_rise(t, x, level):
    """The last time x rises through `level`; None if it never does."""
    below = x < level
    rises = np.nonzero(below[:-1] & ~below[1:])[0]
    if len(rises) == 0:
        return None
    i = int(rises[-1])  # x[i] < level <= x[i+1]
    frac = (level - x[i]) / (x[i + 1] - x[i])
    return float(t[i] + frac * (t[i + 1] - t[i]))


def end_slope(t, x, start):
    """Slope of the least-squares straight line through x from `start` to the record's end."""
    tw, xw = from_time(t, x, start)
    if len(tw) < 3:
        raise MeasureError(f"fewer than three points after {start:g} s for the drift test")
    return float(np.polyfit(tw - tw[0], xw, 1)[0])


def tail_tau(t, x, window, tau_max):
    """Time constant of the record's tail, at most tau_max.

    From the slopes s1 and s2 of the two windows that end the record: a decay gives s2/s1 =
    exp(-window/tau). Slopes of opposite signs, or one that does not shrink, give tau_max."""
    end = t[-1]
    if end - 2.0 * window < t[0]:
        raise MeasureError(f"the record is shorter than two final windows ({2.0 * window:g} s)")
    keep = t <= end - window
    s1 = end_slope(t[keep], x[keep], end - 2.0 * window)
    s2 = end_slope(t, x, end - window)
    if s1 * s2 > 0.0 and abs(s2) < abs(s1):
        return min(tau_max, window / math.log(s1 / s2))
    return tau_max


def measure(path, signal, supply, ready, band, final_window, at_time=None, origin=None, tau=None,
            final_from=None):
    """Return the figures as a list of (name, value); raise MeasureError if there are none."""
    if not (0.0 < band < 1.0):
        raise MeasureError(f"--band {band:g}: must lie between 0 and 1 (a fraction, 0.01 for 1%)")
    if not final_window > 0.0:
        raise MeasureError(f"--final-window {final_window:g}: must be positive")
    # read the record
    names, data = read_wrdata(path)
    progress(f"read {path}: {len(data)} points, {data[0, 0] * 1e6:g} to {data[-1, 0] * 1e6:g} us")
    t = data[:, 0]
    sig = column(names, data, signal, path)
    sup = column(names, data, supply, path)
    rdy = column(names, data, ready, path)
    org = column(names, data, origin, path) if origin is not None else None
    # the final value comes from the signal itself, or from a vector equal to it at DC
    ref_name = signal if final_from is None else final_from
    ref = sig if final_from is None else column(names, data, final_from, path)

    win_start = t[-1] - final_window
    if win_start < t[0]:
        raise MeasureError(f"{path}: the record ({t[-1] - t[0]:g} s) is shorter than "
                           f"the final window ({final_window:g} s)")

    # find the origin
    sup_final, _ = window_stats(t, sup, win_start)
    if not sup_final > 0.0:
        raise MeasureError(f"{supply}: final value {sup_final:g} V is not positive")
    if org is None:
        t_sup = enters_for_good(t, sup, sup_final, SUPPLY_TOL * sup_final, t[0])
        if t_sup is None or t_sup >= win_start:
            raise MeasureError(f"{supply}: does not settle within 0.5% before the final window")
    else:
        t_sup = last_rise(t, org, 0.5 * sup_final)
        if t_sup is None:
            raise MeasureError(f"{origin}: never rises through half of the supply's final value")
        if t_sup >= win_start:
            raise MeasureError(f"{origin}: rises last at {t_sup:g} s, inside the final window")
    progress(f"origin at {t_sup * 1e6:.3f} us ({'supply final' if org is None else origin + ' last rise'})")

    # settle against the final value
    sig_final, sig_pp = window_stats(t, ref, win_start)
    if sig_final == 0.0:
        raise MeasureError(f"{ref_name}: final value is 0, so a relative band has no width")
    if sig_pp > 0.25 * band * abs(sig_final):
        raise MeasureError(f"{ref_name}: moves by {100 * sig_pp / abs(sig_final):.3g}% of its final "
                           f"value in the final window (more than band/4 = {25 * band:.3g}%): "
                           "not settled, the record is too short")
    if tau is not None:
        slope = end_slope(t, ref, win_start)
        tau_end = tail_tau(t, ref, final_window, tau)
        progress(f"{ref_name} drifts {slope:.3g} V/s at the end, tail tau {tau_end * 1e6:.4g} us")
        if abs(slope) * tau_end > 0.25 * band * abs(sig_final):
            raise MeasureError(f"{ref_name}: still drifts by {slope:.3g} V/s at the end, which a decay "
                               f"with tau = {tau_end:g} s carries "
                               f"{100 * abs(slope) * tau_end / abs(sig_final):.3g}% "
                               f"further (more than band/4 = {25 * band:.3g}%): not settled")
    if final_from is not None:
        progress(f"{signal} ends {1e3 * (sig[-1] - sig_final):.4g} mV from {final_from}'s final value")
    t_in = enters_for_good(t, sig, sig_final, band * abs(sig_final), t_sup)
    if t_in is None:  # without --final-from it cannot happen after the window test
        raise MeasureError(f"{signal}: outside the band at the end of the record")
    settle = t_in - t_sup
    progress(f"{signal} final {sig_final * 1e3:.4g} mV, inside {band:g} for good from {t_in * 1e6:.3f} us")

    # compare ready with the signal's entry
    # Search the entry over the whole record, because with a slow supply ramp the signal can settle
    # before the supply does, and ready may then rise before t_sup without being early. With an
    # origin, only what follows it counts.
    t_from = t[0] if org is None else t_sup
    t_good = enters_for_good(t, sig, sig_final, band * abs(sig_final), t_from)

    t_ready = first_rise(*from_time(t, rdy, t_from), 0.5 * sup_final)
    if t_ready is None:
        raise MeasureError(f"{ready}: never rises through half of the supply's final value")
    progress(f"{ready} rises at {t_ready * 1e6:.3f} us")

    figures = [
        ("settle_us", settle * 1e6),
        ("vref_final_mv", sig_final * 1e3),
        ("ready_us", (t_ready - t_sup) * 1e6),
        ("ready_early", 1 if t_ready < t_good else 0),
    ]
    if at_time is not None:
        figures.append(("v_at_mv", value_at(t, sig, at_time) * 1e3))
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Start-up settling time from an ngspice wrdata file "
                    "(set wr_singlescale; set wr_vecnames; first column time).")
    ap.add_argument("file", help="wrdata file; a relative path is read from $SIGNOFF_DIR if set")
    ap.add_argument("--signal", required=True, help="vector to measure, e.g. v(vref)")
    ap.add_argument("--supply", required=True, help="supply vector, e.g. v(vdd)")
    ap.add_argument("--ready", required=True, help="ready flag vector, e.g. v(ready)")
    ap.add_argument("--band", required=True, type=float, help="relative band, 0.01 for 1%%")
    ap.add_argument("--final-window", type=float, default=50e-6,
                    help="seconds at the record's end that give the final values (default 50e-6)")
    ap.add_argument("--origin", default=None,
                    help="measure from this vector's last rise through half the supply, e.g. v(en)")
    ap.add_argument("--at-time", type=float, default=None,
                    help="also print v_at_mv, the signal at this time in seconds")
    ap.add_argument("--final-from", default=None,
                    help="take the signal's final value from this vector, equal to it at DC (a filter's "
                         "input, e.g. v(xf.xo.vraw)); the window and --tau tests then apply to it")
    ap.add_argument("--tau", type=float, default=None,
                    help="slowest time constant in seconds: fail if the end's drift times the tail's own "
                         "time constant (from its last two windows, at most this) exceeds band/4")
    args = ap.parse_args(argv)
    if args.tau is not None and not args.tau > 0.0:
        print(f"settle.py: error: --tau {args.tau:g}: must be positive", file=sys.stderr)
        return 1

    # read a relative file from the run folder
    path = args.file
    if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        figures = measure(path, args.signal, args.supply, args.ready, args.band,
                          args.final_window, args.at_time, args.origin, args.tau, args.final_from)
    except MeasureError as exc:
        print(f"settle.py: error: {exc}", file=sys.stderr)
        return 1

    # print the figures
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

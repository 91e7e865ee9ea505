"""Fits of the model's parameters to block simulations"""

import math

import numpy as np

K_Q = 8.617333e-5   # Boltzmann constant over the electron charge (V/K)
KELVIN = 273.15
T0C = 27.0


class FitError(Exception):
    """A reason why no parameter can be given."""


def read_table(path, first, minimum=3):
    """Return (names, data) of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    first is the name that the scale column must have (temp-sweep, frequency, ...), and minimum the
    fewest rows that the file may hold."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise FitError(f"{path}: cannot be read ({exc.__class__.__name__})")
    if not lines:
        raise FitError(f"{path}: empty file")
    names = [n.lower() for n in lines[0].split()]
    if not names or names[0] != first:
        raise FitError(f"{path}: line 1: the first name is not {first!r}")
    if len(set(names)) != len(names):
        raise FitError(f"{path}: line 1: a name is repeated (wrdata without wr_singlescale?)")
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}: line {num}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise FitError(f"{path}: line {num}: not a number")
        if not all(math.isfinite(v) for v in values):
            raise FitError(f"{path}: line {num}: a value is not finite")
        rows.append(values)
    if len(rows) < minimum:
        raise FitError(f"{path}: {len(rows)} rows, fewer than {minimum}")
    return names, np.array(rows, dtype=float)


def column(names, data, name):
    """One named column; a missing name fails."""
    if name.lower() not in names:
        raise FitError(f"no column {name!r}")
    return data[:, names.index(name.lower())]


def fit_npn(temps_c, currents, vbe):
    """Fit VBE = NF (1 + TNF dT) VT ln(I / IS(T)) to one array, with
    ln IS(T) = LNIS + XTI ln(T / T0) + EGK (1 / T0 - 1 / T).

    temps_c: (m,) in C; currents: (m, k) or (k,) in A; vbe: (m, k) in V. Returns the parameters
    and the largest residual in V."""
    temps_c = np.asarray(temps_c, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    currents = np.broadcast_to(np.asarray(currents, dtype=float), vbe.shape) if vbe.ndim == 2 else None
    if currents is None or vbe.shape[0] != len(temps_c):
        raise FitError(f"VBE table is {vbe.shape}, expected {len(temps_c)} rows")
    if len(temps_c) < 4 or vbe.shape[1] < 2:
        raise FitError("too few temperatures or currents to fit an npn array")
    if np.any(currents <= 0) or np.any(vbe <= 0):
        raise FitError("a current or a VBE is not positive")
    kelvin = temps_c + KELVIN
    vt = K_Q * kelvin
    log_i = np.log(currents)

    # emission coefficient at each temperature from the slope against ln I
    slopes = np.array([np.polyfit(x, y, 1)[0] for x, y in zip(log_i, vbe)])
    nf_t = slopes / vt
    dt = temps_c - T0C
    tnf_slope, nf0 = np.polyfit(dt, nf_t, 1)
    nf = nf0 * (1.0 + (tnf_slope / nf0) * dt)

    # saturation current at each temperature with the fitted NF(T)
    ln_is_t = np.mean(log_i - vbe / (nf * vt)[:, None], axis=1)
    t0 = T0C + KELVIN
    basis = np.column_stack([np.ones_like(kelvin), np.log(kelvin / t0), 1.0 / t0 - 1.0 / kelvin])
    (lnis, xti, egk), *_ = np.linalg.lstsq(basis, ln_is_t, rcond=None)

    params = {"NF": nf0, "TNF": tnf_slope / nf0, "LNIS": lnis, "XTI": xti, "EGK": egk}
    residual = np.max(np.abs(npn_vbe(params, temps_c[:, None], currents) - vbe))
    return {k: float(v) for k, v in params.items()}, float(residual)


def npn_vbe(params, temp_c, current):
    """VBE of a fitted array, as the model computes it."""
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    t0 = T0C + KELVIN
    ln_is = params["LNIS"] + params["XTI"] * np.log(kelvin / t0) + params["EGK"] * (1.0 / t0 - 1.0 / kelvin)
    nf = params["NF"] * (1.0 + params["TNF"] * (kelvin - t0))
    return nf * K_Q * kelvin * (np.log(current) - ln_is)


def fit_poly(temps_c, values, order):
    """Coefficients c0, c1, ... of values = c0 + c1 dT + c2 dT^2 about T0, and the largest residual."""
    temps_c = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(temps_c) != len(values) or len(values) <= order:
        raise FitError(f"{len(values)} values for a fit of order {order}")
    if not np.all(np.isfinite(values)):
        raise FitError("a value is not finite")
    dt = temps_c - T0C
    coeffs = np.polyfit(dt, values, order)[::-1]
    residual = np.max(np.abs(np.polyval(coeffs[::-1], dt) - values))
    return [float(c) for c in coeffs], float(residual)


def fit_resistor(temps_c, ohms):
    """R(T0), TCR1 and TCR2 of R(T) = R(T0) (1 + TCR1 dT + TCR2 dT^2)."""
    (c0, c1, c2), _ = fit_poly(temps_c, ohms, 2)
    if c0 <= 0:
        raise FitError("resistance at T0 is not positive")
    return c0, c1 / c0, c2 / c0


def band_gain(params, freq):
    """|VREF / VDD| of the three-band rejection filter, as the model forms it in time."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    w_loop = 2 * math.pi * params["F_LOOP"]
    w_roll = 2 * math.pi * params["F_ROLL"]
    w_couple = 2 * math.pi * params["F_COUPLE"]
    loop = params["A_LOOP"] + params["A_MID"] * (s / w_loop) / (1 + s / w_loop)
    couple = params["A_COUPLE"] * (s / w_couple) / (1 + s / w_couple)
    return np.abs(loop / (1 + s / w_roll) + couple)


def fit_rejection(freq, gain):
    """Fit the three bands to |VREF / VDD| against frequency; returns the parameters and the
    largest error in dB."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(freq) != len(gain) or len(freq) < 8:
        raise FitError("too few points to fit the rejection")
    if np.any(gain <= 0) or np.any(freq <= 0) or not np.all(np.diff(freq) > 0):
        raise FitError("rejection data not positive or not rising in frequency")
    names = ["A_LOOP", "A_MID", "F_LOOP", "F_ROLL", "A_COUPLE", "F_COUPLE"]

    # start from the curve's ends, its peak and the decades between
    peak = float(np.max(gain))
    start = np.log([gain[0], peak, freq[0] * 100, freq[np.argmax(gain)], gain[-1], freq[-1] / 10])
    target = np.log(gain)

    def residual(logs):
        return np.log(band_gain(dict(zip(names, np.exp(logs))), freq)) - target

    # Levenberg-Marquardt on the logs of the parameters
    logs = start.copy()
    damping = 1e-2
    error = residual(logs)
    for _ in range(300):
        jac = np.empty((len(freq), len(logs)))
        for k in range(len(logs)):
            step = np.zeros_like(logs)
            step[k] = 1e-6
            jac[:, k] = (residual(logs + step) - error) / 1e-6
        normal = jac.T @ jac
        trial = logs - np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), jac.T @ error)
        trial_error = residual(trial)
        if np.sum(trial_error ** 2) < np.sum(error ** 2):
            logs, error = trial, trial_error
            damping = max(damping / 3, 1e-9)
        else:
            damping *= 4
            if damping > 1e9:
                break
    params = dict(zip(names, (float(v) for v in np.exp(logs))))
    worst_db = float(np.max(np.abs(error)) * 20 / math.log(10))
    return params, worst_db


def corner_frequency(freq, gain):
    """First frequency where a low-pass transfer falls to 1/sqrt(2) of its first value."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=float) / gain[0]
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the output filter's transfer never falls by 3 dB")
    k = below[0]
    level = math.log(1 / math.sqrt(2))
    frac = (level - math.log(gain[k - 1])) / (math.log(gain[k]) - math.log(gain[k - 1]))
    return float(math.exp(math.log(freq[k - 1]) + frac * (math.log(freq[k]) - math.log(freq[k - 1]))))


def worst_difference(temps_a, values_a, temps_b, values_b):
    """Largest |a - b| over the temperatures that both hold, and where it lies."""
    common = sorted(set(np.round(temps_a, 6)) & set(np.round(temps_b, 6)))
    if len(common) < 2:
        raise FitError("the model and the core share fewer than two temperatures")
    worst, where = -1.0, None
    for t in common:
        a = np.asarray(values_a)[np.isclose(temps_a, t)]
        b = np.asarray(values_b)[np.isclose(temps_b, t)]
        for x in a:
            for y in b:
                if abs(x - y) > worst:
                    worst, where = abs(x - y), t
    return float(worst), float(where)


# ---- start-up ----

RECORD = ["time", "v(vref)", "v(xf.xo.vraw)", "v(pd)", "v(dis)", "v(por)", "v(fast)"]
LAG_POINTS = 2000
RELEASE_BEFORE = 0.2e-6   # s, where the landing is read before fast falls
RELEASE_AFTER = (1e-6, 2e-6)   # s, the span after the fall over which the stepped VREF is averaged
FINAL_SPAN = 10e-6   # s, the end of the record that gives the final VREF
EDGE_SKEW = 0.1e-6


def read_record(path):
    """A start-up record (time, vref, vraw and the four controls); time must rise throughout."""
    names, data = read_table(path, "time", minimum=100)
    if names != RECORD:
        raise FitError(f"{path}: columns {' '.join(names)}, expected {' '.join(RECORD)}")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise FitError(f"{path}: time does not rise throughout")
    return {name: data[:, k] for name, k in [("time", 0), ("vref", 1), ("vraw", 2), ("pd", 3), ("dis", 4),
                                              ("por", 5), ("fast", 6)]}


def crossings(time, signal, name):
    """Rising and falling crossings of half the signal's highest level."""
    signal = np.asarray(signal, dtype=float)
    high = np.max(signal)
    if high < 0.5:
        raise FitError(f"{name} never rises above 0.5 V")
    above = signal > high / 2
    steps = np.nonzero(np.diff(above.astype(int)))[0]
    rises, falls = [], []
    for k in steps:
        t = time[k] + (high / 2 - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])
        (rises if above[k + 1] else falls).append(float(t))
    return rises, falls


def one_pulse(time, signal, name):
    """(rise, fall) of a control that is high exactly once."""
    rises, falls = crossings(time, signal, name)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise FitError(f"{name} rises {len(rises)} and falls {len(falls)} times, not once each")
    return rises[0], falls[0]


def lag_response(drive, y0, a):
    """Zero-state response of y[k+1] = a y[k] + (1 - a) (x[k] + x[k+1]) / 2, and the decay of y0."""
    mean = 0.5 * (drive[1:] + drive[:-1])
    forced = np.zeros_like(drive)
    for k in range(len(mean)):
        forced[k + 1] = a * forced[k] + (1 - a) * mean[k]
    return forced, y0 * a ** np.arange(len(drive))


def fit_lag(time, drive, response, start, stop, gain=None):
    """Fit response = a first-order lag of gain x drive over [start, stop], from the response at start.

    Returns the time constant (s), the gain (fitted when gain is None) and the rms residual (V)."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FitError(f"window {start * 1e6:.2f} to {stop * 1e6:.2f} us is not inside the record")
    grid = np.linspace(start, stop, LAG_POINTS + 1)
    x = np.interp(grid, time, drive)
    y = np.interp(grid, time, response)
    dt = grid[1] - grid[0]

    # refuse a response that does not move: every time constant fits it alike
    if np.ptp(y) < 1e-6:
        raise FitError(f"the response moves by {np.ptp(y) * 1e6:.3g} uV over the window at {start * 1e6:.2f} us: "
                       f"no time constant can be fitted")

    def solve(tau):
        forced, free = lag_response(x, y[0], math.exp(-dt / tau))
        g = gain
        if g is None:
            denom = float(np.dot(forced, forced))
            g = float(np.dot(forced, y - free) / denom) if denom > 0 else 0.0
        rest = y - free - g * forced
        return float(np.sqrt(np.mean(rest ** 2))), g

    # scan the logs of tau, then refine about the best by golden section
    lo, hi = math.log(dt), math.log(10 * (stop - start))
    scan = np.linspace(lo, hi, 80)
    errors = [solve(math.exp(v))[0] for v in scan]
    best = int(np.argmin(errors))
    if best == 0 or best == len(scan) - 1:
        raise FitError(f"no time constant between {dt * 1e9:.0f} ns and {10 * (stop - start) * 1e6:.0f} us "
                       f"fits the window at {start * 1e6:.2f} us")
    a, b = scan[best - 1], scan[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        c, d = b - ratio * (b - a), a + ratio * (b - a)
        if solve(math.exp(c))[0] < solve(math.exp(d))[0]:
            b = d
        else:
            a = c
    tau = math.exp(0.5 * (a + b))
    rms, g = solve(tau)
    return tau, g, rms


def fit_startup(record):
    """The model's start-up parameters from a record of the circuit.

    TAU_POR and POR_LEVEL: vraw under por, a lag toward POR_LEVEL times the final VREF.
    TAU_CORE: vraw from por's fall to the release, a lag toward the final VREF.
    TAU_FAST: vref while fast, a lag toward a fitted multiple of vraw.
    PRE_ERR: where that lag lands as fast falls, against the final VREF, because vraw under the
    pre-charge can sit apart from its final value (1.2 mV low at ff).
    REL_STEP: vref just after fast falls less vref just before (V)."""
    time, vref, vraw = record["time"], record["vref"], record["vraw"]
    # pd rises with the rail, then falls once
    pd_rises, pd_falls = crossings(time, record["pd"], "pd")
    if len(pd_falls) != 1 or [t for t in pd_rises if t > pd_falls[0]]:
        raise FitError(f"pd falls {len(pd_falls)} times, not once for good")
    por_rise, por_fall = one_pulse(time, record["por"], "por")
    fast_rise, fast_fall = one_pulse(time, record["fast"], "fast")
    # por's fall and fast's rise share a clock edge, so allow their buffers' skew
    if not pd_falls[0] < por_rise < por_fall <= fast_rise + EDGE_SKEW:
        raise FitError("the phases are not in the order pd, por, fast")
    if time[-1] < fast_fall + RELEASE_AFTER[1] + FINAL_SPAN:
        raise FitError(f"the record ends {(time[-1] - fast_fall) * 1e6:.1f} us after the release, too soon")

    tail = time >= time[-1] - FINAL_SPAN
    final = float(np.mean(vraw[tail]))
    if final <= 0:
        raise FitError(f"final VREF {final:.4f} V is not positive")
    steady = np.full_like(time, final)

    tau_por, por_level, por_rms = fit_lag(time, steady, vraw, por_rise, por_fall)
    tau_core, _, core_rms = fit_lag(time, steady, vraw, por_fall, fast_fall, gain=1.0)
    tau_fast, fast_gain, fast_rms = fit_lag(time, vraw, vref, fast_rise, fast_fall - RELEASE_BEFORE)

    before = float(np.interp(fast_fall - RELEASE_BEFORE, time, vref))
    landing = fast_gain * float(np.interp(fast_fall - RELEASE_BEFORE, time, vraw))
    after_span = (time >= fast_fall + RELEASE_AFTER[0]) & (time <= fast_fall + RELEASE_AFTER[1])
    if np.count_nonzero(after_span) < 2:
        raise FitError("fewer than two points just after the release")
    after = float(np.mean(vref[after_span]))
    return {
        "TAU_POR": tau_por, "POR_LEVEL": por_level, "TAU_CORE": tau_core,
        "TAU_FAST": tau_fast, "PRE_ERR": landing / final - 1.0, "REL_STEP": after - before,
    }, {"final": final, "por_rms": por_rms, "core_rms": core_rms, "fast_rms": fast_rms, "landing": before}

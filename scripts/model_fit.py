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

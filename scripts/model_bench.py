#!/usr/bin/env python3
"""Model bench"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
import model_records as records  # noqa: E402
import trim_bench  # noqa: E402
from spice_run import BenchError, environment, header, ngspice, progress, write_top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPS = list(range(0, 101, 5))
CURRENT_STEPS = [0.8, 1.0, 1.25]
RES_CURRENT = 1e-6
SERVO_GAIN = 1e7    # V/A, op-amp input per ampere of M8's error
STARTUP_MHZ = 1.0
STARTUP_RAMP = 10e-6
STARTUP_AFTER = 100e-6
EDGE = 1e-9
TRIM_CODES = [-4, 3]   # the range's ends, v = trim0 + 2 trim1 - 4 trim2
TRIM_STEP_C = 25       # C, the grid of the trimmed sweeps


# ---- the circuit as the generator wrote it ----

def instance_lines(path, prefix):
    """Instance lines of a netlist whose names start with prefix."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(prefix)]
    if not lines:
        raise BenchError(f"{path}: no instance starting with {prefix}")
    return lines


def geometry(line):
    """(w, l) of a resistor instance line, as written."""
    found = dict(re.findall(r"\b([wl])=(\S+)", line))
    if "w" not in found or "l" not in found or " rppd " not in f" {line} ":
        raise BenchError(f"not an rppd unit with w and l: {line}")
    return found["w"], found["l"]


def circuit():
    """Unit counts of the arrays and the strings of each resistor."""
    core = ROOT / "spice" / "fouref_bgcore.spice"
    mirror = ROOT / "spice" / "fouref_mirror.spice"
    strings = {
        "R0": instance_lines(core, "XR0_"),
        "R11": instance_lines(core, "XR11_"),
        "R12": instance_lines(core, "XR12_"),
        "R21": instance_lines(core, "XR21_"),
        "R22": instance_lines(core, "XR22_"),
        # R3 at code 000: its base and the 4-unit trim segment of bit 2, which that code leaves in
        "R3": instance_lines(mirror, "XR3_") + instance_lines(mirror, "XRT2_"),
        "RT": instance_lines(mirror, "XRT0_"),
    }

    # the model weighs the segments 1, 2 and 4 trim units
    unit = geometry(strings["RT"][0])
    for bit in range(3):
        segment = [geometry(line) for line in instance_lines(mirror, f"XRT{bit}_")]
        if segment != [unit] * (1 << bit):
            raise BenchError(f"R3's trim segment of bit {bit} is not {1 << bit} units of XRT0_1's geometry")
    return {
        "q1": len(instance_lines(core, "XQ1_")),
        "q2": len(instance_lines(core, "XQ2_")),
        "strings": {name: [geometry(line) for line in lines] for name, lines in strings.items()},
    }


# ---- simulation ----

def pwl(values):
    """A B-source term that follows values over TEMPS."""
    pairs = ", ".join(f"{t}, {v:.9e}" for t, v in zip(TEMPS, values))
    return f"pwl(temper, {pairs})"


def npn_deck(env, cells, currents, tag):
    """Q1's and Q2's arrays at steps about their operating currents, over temperature."""
    lines = ["* model bench: npn arrays", header(env)]
    probes = []
    for array in ["q1", "q2"]:
        for k, step in enumerate(CURRENT_STEPS):
            node = f"{array}_{k}"
            lines.append(f"B{node} 0 {node} I = {step} * {pwl(currents[array])}")
            lines += [f"X{node}_{j} {node} {node} 0 0 npn13G2 Nx=1" for j in range(cells[array])]
            probes.append(f"v({node})")
    names, data = sweep(env, f"npn_{tag}", lines, probes)
    return {array: np.column_stack([fit.column(names, data, f"v({array}_{k})") for k in range(len(CURRENT_STEPS))])
            for array in ["q1", "q2"]}


def resistor_deck(env, cells):
    """One instance of every resistor geometry at a small current, over temperature; returns the
    strings' resistances."""
    geometries = sorted({g for string in cells["strings"].values() for g in string})
    lines = ["* model bench: resistor units", header(env)]
    for k, (w, l) in enumerate(geometries):
        lines.append(f"Iunit{k} 0 unit{k} {RES_CURRENT}")
        lines.append(f"Xunit{k} unit{k} 0 0 rppd w={w} l={l} b=0")
    names, data = sweep(env, "resistors", lines, [f"v(unit{k})" for k in range(len(geometries))])
    unit = {g: fit.column(names, data, f"v(unit{k})") / RES_CURRENT for k, g in enumerate(geometries)}
    return {name: sum(unit[g] for g in string) for name, string in cells["strings"].items()}


def sweep(env, name, lines, probes):
    """Run a deck's lines over TEMPS and read the probes back."""
    lines = lines + [".control", "set num_threads=1", f"dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.dat {' '.join(probes)}",
                     ".endc", ".end"]
    ngspice(env, name, "\n".join(lines) + "\n", [f"{name}.dat"])
    names, data = fit.read_table(env["work"] / f"{name}.dat", "temp-sweep")
    if len(data) != len(TEMPS) or not np.allclose(data[:, 0], TEMPS):
        raise BenchError(f"{name}.dat does not hold the {len(TEMPS)} temperatures of the sweep")
    return names, data


def loop_deck(env, targets, tag):
    """Op-amp, mirror, bias and switches with the core's nodes held at the model's operating point;
    a servo on the op-amp's input sets M8's current, so the offset, the mirror ratios and the bleed
    are read where the core works."""
    va, vb, i8 = (np.array([row[k] for row in targets]) for k in (0, 1, 2))
    deck = f"""* model bench: op-amp, mirror, bias and switches at the core's operating point
{header(env)}.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/fouref_opamp.spice
.include {ROOT}/spice/fouref_mirror.spice
.include {ROOT}/benches/loads.inc
vsup vdd 0 {{vdd}}
XOA inp inm gate x1 d1 pbias vdd 0 fouref_opamp
XMR gate a b vraw vref 0 0 0 0 vdd 0 fouref_mirror
XB vdd 0 0 0 pbias ibias bleed fouref_bias
XS gate x1 d1 b 0 0 vdd 0 fouref_switches
xload vdd vref ibias ldo_load

* hold a, b and the bleed at the operating point, through ammeters
BA an 0 V = {pwl(va)}
VAM an a 0
VBLM an bleed 0
BB bn 0 V = {pwl(vb)}
VBM bn b 0
BP inp 0 V = {{ktap}} * v(b)
IF 0 vraw dc 0 ac 1

* servo M8's current onto the target through the op-amp's inverting input, within 50 mV of inp
BM inm 0 V = v(inp) - 0.05 * tanh({SERVO_GAIN / 0.05} * (-i(vam) - {pwl(i8)}))
.param ktap = {targets[0][3]:.9e}
.option rshunt=1e15 pivtol=1e-18

* start the op-amp's inputs and tail near their live levels
* Without them the operating point at 27 C for the filter's transfer failed in the second pass at tt
* (NaN in the op-amp after gmin and source stepping), though the sweep from 0 C had converged.
.nodeset v(gate)={{vdd - 0.675}} v(x1)=0.29 v(pbias)={{vdd - 0.36}} v(vraw)=0.5 v(vref)=0.5
+ v(inm)=0.28 v(d1)=0.27 v(xoa.tail)=0.47

.control
set num_threads=1

* sweep down from the hot end
* From 0 C the first operating point failed at tt with the nodeset above (gmin, source stepping and the
* transient operating point), while from 100 C it converged at tt, ss and ff.
dc temp {TEMPS[-1]} {TEMPS[0]} {TEMPS[0] - TEMPS[1]}
let ia = -i(vam)
let ib = -i(vbm)
let ibleed = -i(vblm)
let vos = v(inm) - v(inp)
set wr_singlescale
set wr_vecnames
wrdata loop_{tag}.dat ia ib ibleed vos v(vraw) v(gate)

* output filter's transfer at the deck's temperature, from a current into vraw
op
ac dec 10 1 1meg
let hf = mag(v(vref) / v(vraw))
wrdata filter_{tag}.dat hf
.endc
.end
"""
    ngspice(env, f"loop_{tag}", deck, [f"loop_{tag}.dat", f"filter_{tag}.dat"])
    names, data = fit.read_table(env["work"] / f"loop_{tag}.dat", "temp-sweep")
    data = data[np.argsort(data[:, 0])]
    if len(data) != len(TEMPS) or not np.allclose(data[:, 0], TEMPS):
        raise BenchError(f"loop_{tag}.dat does not hold the {len(TEMPS)} temperatures of the sweep")
    ia = fit.column(names, data, "ia")
    worst = np.max(np.abs(ia / i8 - 1))
    if worst > 1e-3:
        raise BenchError(f"the servo missed M8's current by {worst * 100:.3f}% (loop_{tag}.log)")
    filter_names, filter_data = fit.read_table(env["work"] / f"filter_{tag}.dat", "frequency")
    f_filter = fit.corner_frequency(filter_data[:, 0], fit.column(filter_names, filter_data, "hf"))
    return names, data, f_filter


def core_deck(env):
    """The whole circuit, with the extracted core, over temperature, then its rejection."""
    write_top(env)
    deck = f"""* model bench: the whole circuit over temperature and frequency
{header(env)}.include {env['SIGNOFF_NETLIST']}
.include {env['work']}/top.spice
.include {ROOT}/benches/fixture.inc
xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep up and down from the deck's own temperature, where the operating point is found
let t0 = 5 * floor(($temp + 2.5) / 5)
let t0 = (t0 gt 100) * 100 + (t0 le 100) * (t0 ge 0) * t0
dc temp $&t0 100 5
let idd = -i(vsup)
wrdata core_hot.dat v(vref) idd
dc temp $&t0 0 -5
let idd = -i(vsup)
wrdata core_cold.dat v(vref) idd

* rejection at the deck's temperature
op
alter vsup acmag = 1
ac dec 10 1 10meg
let h = mag(v(vref) / v(vdd))
wrdata rejection.dat h
.endc
.end
"""
    ngspice(env, "core", deck, ["core_hot.dat", "core_cold.dat", "rejection.dat"])
    temps, vref = [], []
    for name in ["core_hot.dat", "core_cold.dat"]:
        names, data = fit.read_table(env["work"] / name, "temp-sweep", minimum=1)
        value = fit.column(names, data, "v(vref)")
        check_alive(name, value, fit.column(names, data, "idd"))
        temps += list(data[:, 0])
        vref += list(value)
    if sorted(set(np.round(temps, 6))) != [float(t) for t in TEMPS]:
        raise BenchError("the core's sweeps do not cover 0 to 100 C on the 5 C grid")
    names, data = fit.read_table(env["work"] / "rejection.dat", "frequency")
    return np.array(temps), np.array(vref), data[:, 0], fit.column(names, data, "h")


def check_alive(name, vref, idd):
    """Refuse a record in which the core is not alive at every temperature."""
    if np.any(vref < 0.45) or np.any(vref > 0.55) or np.any(idd < 3e-6):
        raise BenchError(f"{name}: the core is not alive at every temperature "
                         f"(VREF {vref.min() * 1e3:.1f} to {vref.max() * 1e3:.1f} mV, "
                         f"supply current down to {idd.min() * 1e6:.2f} uA)")


def trim_deck(env):
    """The whole circuit at the trim codes' range ends, over temperature on a coarser grid."""
    write_top(env)
    lines = ["* model bench: the whole circuit at the trim range's ends", header(env).rstrip(),
             f".include {env['SIGNOFF_NETLIST']}", f".include {env['work']}/top.spice",
             f".include {ROOT}/benches/fixture.inc",
             "xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
             "* sweep up and down from the grid's point nearest the deck's own temperature",
             f"let t0 = {TRIM_STEP_C} * floor(($temp + {TRIM_STEP_C / 2:g}) / {TRIM_STEP_C})",
             f"let t0 = (t0 gt {TEMPS[-1]}) * {TEMPS[-1]} + (t0 le {TEMPS[-1]}) * (t0 ge {TEMPS[0]}) * t0"]
    outputs = []
    for value in TRIM_CODES:
        tag = f"m{-value}" if value < 0 else f"p{value}"
        lines += ["", f"* code {value:+d}"]
        lines += [f"alter vtrim{bit} dc={level * env['vdd']:g}" for bit, level in enumerate(trim_bench.pins(value))]
        for end, step, side in [(TEMPS[-1], TRIM_STEP_C, "hot"), (TEMPS[0], -TRIM_STEP_C, "cold")]:
            lines += [f"dc temp $&t0 {end} {step}", "let idd = -i(vsup)", f"wrdata trim_{tag}_{side}.dat v(vref) idd"]
            outputs.append((value, f"trim_{tag}_{side}.dat"))
    lines += [".endc", ".end"]
    ngspice(env, "trim", "\n".join(lines) + "\n", [name for _, name in outputs])

    found = {value: ([], []) for value in TRIM_CODES}
    for value, name in outputs:
        names, data = fit.read_table(env["work"] / name, "temp-sweep", minimum=1)
        vref = fit.column(names, data, "v(vref)")
        check_alive(name, vref, fit.column(names, data, "idd"))
        found[value][0].extend(data[:, 0])
        found[value][1].extend(vref)
    grid = [float(t) for t in range(TEMPS[0], TEMPS[-1] + 1, TRIM_STEP_C)]
    for value, (temps, _) in found.items():
        if sorted(set(np.round(temps, 6))) != grid:
            raise BenchError(f"the sweeps at code {value:+d} do not cover {TEMPS[0]} to {TEMPS[-1]} C "
                             f"on the {TRIM_STEP_C} C grid")
    return {value: (np.array(temps), np.array(vref)) for value, (temps, vref) in found.items()}


def sequence(mhz, en_rise):
    """Times (s) of the sequencer's phases with en raised at en_rise and the clock's rising edges at
    (k + 0.5) / f, as rtl/fouref_seq.sv counts them."""
    text = (ROOT / "rtl" / "fouref_seq.sv").read_text()
    cycles = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    for name in ["SYNC", "DIS_CYC", "BIAS_CYC", "POR_CYC", "FAST_CYC"]:
        if name not in cycles:
            raise BenchError(f"rtl/fouref_seq.sv has no parameter {name}")
    period = 1e-6 / mhz
    first_edge = (math.ceil(en_rise / period - 0.5) + 0.5) * period
    times = {"dis": first_edge + cycles["SYNC"] * period}
    times["bias"] = times["dis"] + cycles["DIS_CYC"] * period
    times["por"] = times["bias"] + cycles["BIAS_CYC"] * period
    times["fast"] = times["por"] + cycles["POR_CYC"] * period
    times["ready"] = times["fast"] + cycles["FAST_CYC"] * period
    return times


def control(name, rise, fall, vdd):
    """A control through a kit buffer, high from rise to fall; one high from the start follows the rail's
    ramp. Voltage sources, not B-sources, so that the simulator steps onto every edge."""
    if rise == 0:
        points = [(0.0, 0.0), (1e-6, 0.0), (1e-6 + STARTUP_RAMP, vdd)]
    else:
        points = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, vdd)]
    points += [(fall, vdd), (fall + EDGE, 0.0)]
    pairs = " ".join(f"{t:.9e} {v:g}" for t, v in points)
    return f"V{name} {name}_i 0 pwl({pairs})\nX{name} {name} {name}_i vdd 0 sg13g2_buf_1"


def startup_deck(env):
    """The whole circuit as it starts from 0 V, with the sequencer's phases at 1 MHz; returns the record."""
    times = sequence(STARTUP_MHZ, 1e-6 + STARTUP_RAMP * 1.0 / env["vdd"])
    write_top(env)
    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise BenchError(f"no standard cells at {cells} (PDK_ROOT)")
    stop = times["ready"] + STARTUP_AFTER
    progress(f"start-up: por {times['por'] * 1e6:.1f} us, fast {times['fast'] * 1e6:.1f} us, "
             f"release {times['ready'] * 1e6:.1f} us, record to {stop * 1e6:.0f} us")
    deck = f"""* model bench: the whole circuit as it starts, for the start-up fit
{header(env)}.include {env['SIGNOFF_NETLIST']}
.include {env['work']}/top.spice
.include {ROOT}/benches/loads.inc
.include {ROOT}/benches/trim.inc

* ramp the rail in 10 us from 1 us, through 10 ohm
vsup vs 0 pwl(0 0 1u 0 {1e-6 + STARTUP_RAMP:.9e} {{vdd}})
rsup vs vdd 10

* drive the controls through the kit's buffers, as the sequencer does at {STARTUP_MHZ} MHz
.include {cells}
{control("pd", 0, times["bias"], env["vdd"])}
{control("dis", times["dis"], times["bias"], env["vdd"])}
{control("por", times["por"], times["fast"], env["vdd"])}
{control("fast", times["fast"], times["ready"], env["vdd"])}

xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref
xload vdd vref ibias ldo_load

* start with CS charged, as the startup bench does
.ic v(xf.xo.xb.k)={{vdd}}
.include {ROOT}/benches/transient.inc

* loosen the charge tolerance, as the startup bench does
* Without it the run stopped with "timestep too small" in an npn13G2 unit at ss as pd fell.
.option chgtol=1e-13
.tran 20n {stop:.9e} 0 0.5u uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vref) v(xf.xo.vraw) v(pd) v(dis) v(por) v(fast)
.endc
.end
"""
    ngspice(env, "startup", deck, ["startup.dat"])
    try:
        return fit.read_record(env["work"] / "startup.dat")
    except fit.FitError as exc:
        raise BenchError(f"startup.dat: {exc}")


# ---- the model ----

def run_model(env, params, tag, value=0):
    """Run the model with params at a trim code's value and read its operating point and VREF at TEMPS."""
    progress(f"model ({tag})")
    values = {k: v for k, v in params.items() if k != "STEP"}
    lines = records.run(env["work"], values, params["STEP"], ["+mode=points", f"+trim={value & 7}"], tag)
    try:
        points = records.fields(lines, "point", 8)
    except records.RecordError as exc:
        raise BenchError(f"model printed no usable points: {exc}")
    if [p[0] for p in points] != [float(t) for t in TEMPS]:
        raise BenchError(f"model printed {len(points)} points, not one for each of {len(TEMPS)} temperatures")
    return np.array(points)


def main():
    env = environment()
    cells = circuit()
    progress(f"corner {env['SIGNOFF_CORNER']}, vdd {env['vdd']} V, Q1 {cells['q1']} units, Q2 {cells['q2']} units")

    # fit the strings
    params = {"VDD0": env["vdd"], "STEP": 2e-6, "VOS": 0.0, "M9": 1.0, "M10": 1.0, "IBL": 0.0}
    ohms = resistor_deck(env, cells)
    ohms["R1"] = ohms["R11"] + ohms["R12"]
    ohms["R2"] = ohms["R21"] + ohms["R22"]
    for name in ["R0", "R1", "R2", "R3", "RT"]:
        params[name], tcr1, tcr2 = fit.fit_resistor(TEMPS, ohms[name])
        if name == "R1":
            params["TCR1"], params["TCR2"] = tcr1, tcr2
    params["KTAP"] = float(np.mean(ohms["R12"] / ohms["R1"]))
    progress(f"R1/R0 {params['R1'] / params['R0']:.4f}, R3/R1 {params['R3'] / params['R1']:.5f}, "
             f"tap {params['KTAP']:.5f}, trim unit {params['RT']:.1f} ohm "
             f"({params['RT'] / params['R3'] * 100:.4f}% of R3)")

    # fit the arrays about the currents of an ideal core, dVBE / R0
    kelvin = np.array(TEMPS) + fit.KELVIN
    scale = 1 + params["TCR1"] * (kelvin - fit.KELVIN - fit.T0C) + params["TCR2"] * (kelvin - fit.KELVIN - fit.T0C) ** 2
    guess = fit.K_Q * kelvin * np.log(cells["q2"] / cells["q1"]) / (params["R0"] * scale)
    vbe = npn_deck(env, cells, {"q1": guess, "q2": guess}, "arrays")
    vbe_residual = 0.0
    for array, suffix in [("q1", "1"), ("q2", "2")]:
        found, residual = fit.fit_npn(TEMPS, np.outer(guess, CURRENT_STEPS), vbe[array])
        params.update({f"{k}{suffix}": v for k, v in found.items()})
        vbe_residual = max(vbe_residual, residual)
        progress(f"{array}: NF {found['NF']:.5f}, TNF {found['TNF']:.3e}, residual {residual * 1e6:.1f} uV")

    # read the offset, mirror ratios and bleed at the operating point, twice
    r3 = params["R3"] * (1 + params["TCR1"] * (np.array(TEMPS) - fit.T0C)
                         + params["TCR2"] * (np.array(TEMPS) - fit.T0C) ** 2)
    for tag in ["first", "second"]:
        points = run_model(env, params, tag)
        targets = [(p[1], p[2], p[3], params["KTAP"]) for p in points]
        names, data, f_filter = loop_deck(env, targets, tag)
        ia = fit.column(names, data, "ia")
        for name, values in [("VOS", fit.column(names, data, "vos")),
                             ("M9", fit.column(names, data, "ib") / ia),
                             ("M10", fit.column(names, data, "v(vraw)") / (r3 * ia)),
                             ("IBL", fit.column(names, data, "ibleed"))]:
            coeffs, _ = fit.fit_poly(TEMPS, values, 2)
            params[name], params[f"{name}_T"], params[f"{name}_T2"] = coeffs
        progress(f"{tag} pass: offset {params['VOS'] * 1e6:.1f} uV, M9 {params['M9']:.5f}, "
                 f"M10 {params['M10']:.5f}, bleed {params['IBL'] * 1e9:.2f} nA")

    # the whole circuit and its rejection
    params["F_FILTER"] = f_filter
    core_temps, core_vref, freq, gain = core_deck(env)
    bands, band_error = fit.fit_rejection(freq, gain)
    params.update(bands)
    worst_model = -20 * np.log10(np.max(fit.band_gain(bands, freq)))
    worst_core = -20 * np.log10(np.max(gain))
    progress(f"output filter {f_filter:.1f} Hz; rejection bands {bands['F_LOOP']:.0f} Hz, "
             f"{bands['F_ROLL'] / 1e3:.1f} kHz, {bands['F_COUPLE'] / 1e3:.1f} kHz, fit within {band_error:.2f} dB, "
             f"least rejection {worst_model:.2f} dB (core {worst_core:.2f} dB)")

    # fit the start-up to the whole circuit's record
    record = startup_deck(env)
    startup, quality = fit.fit_startup(record)
    params.update(startup)
    progress(f"start-up: por to {startup['POR_LEVEL']:.3f} of final in {startup['TAU_POR'] * 1e6:.2f} us "
             f"(rms {quality['por_rms'] * 1e3:.2f} mV), core {startup['TAU_CORE'] * 1e6:.2f} us "
             f"(rms {quality['core_rms'] * 1e3:.2f} mV), pre-charge {startup['TAU_FAST'] * 1e6:.2f} us to "
             f"{startup['PRE_ERR'] * 100:+.3f}% (rms {quality['fast_rms'] * 1e3:.2f} mV), "
             f"release {startup['REL_STEP'] * 1e3:+.2f} mV, final {quality['final'] * 1e3:.2f} mV")

    # run the model and compare
    points = run_model(env, params, "final")
    for column, array in [(6, "Q1"), (7, "Q2")]:
        ratio = points[:, column] / guess
        if np.any(ratio < CURRENT_STEPS[0]) or np.any(ratio > CURRENT_STEPS[-1]):
            raise BenchError(f"{array}'s current leaves the fitted range ({ratio.min():.2f} to {ratio.max():.2f} "
                             f"of the ideal core's)")
    err, where = fit.worst_difference(points[:, 0], points[:, 5], core_temps, core_vref)
    progress(f"largest difference {err * 1e3:.3f} mV at {where:.0f} C")
    for t, v in zip(points[:, 0], points[:, 5]):
        progress(f"  {t:5.0f} C  model {v * 1e3:8.3f} mV  core {np.mean(core_vref[np.isclose(core_temps, t)]) * 1e3:8.3f} mV")
    (env["work"] / "model_tc.dat").write_text(
        "temp_c model_v core_v\n" + "".join(f"{t:.0f} {v:.9f} {np.mean(core_vref[np.isclose(core_temps, t)]):.9f}\n"
                                           for t, v in zip(points[:, 0], points[:, 5])))

    # compare at the trim range's ends
    trimmed = trim_deck(env)
    trim_errors = []
    for value in TRIM_CODES:
        model = run_model(env, params, f"trim_{value & 7}", value)
        temps, vref = trimmed[value]
        code_err, where = fit.worst_difference(model[:, 0], model[:, 5], temps, vref)
        progress(f"code {value:+d}: largest difference {code_err * 1e3:.3f} mV at {where:.0f} C")
        for t in sorted(set(temps)):
            progress(f"  {t:5.0f} C  model {model[np.isclose(model[:, 0], t), 5][0] * 1e3:8.3f} mV  "
                     f"core {np.mean(vref[np.isclose(temps, t)]) * 1e3:8.3f} mV")
        trim_errors.append(code_err)
    trim_err = max(trim_errors)

    (env["work"] / "model_params.txt").write_text("".join(f"{k} {v:.12e}\n" for k, v in sorted(params.items())))

    print(f"vbe_fit_uv = {vbe_residual * 1e6:.2f}")
    print(f"vos_uv = {params['VOS'] * 1e6:.2f}")
    print(f"mirror_out = {params['M10']:.5f}")
    print(f"bleed_na = {params['IBL'] * 1e9:.3f}")
    print(f"filter_hz = {f_filter:.2f}")
    print(f"psrr_fit_db = {band_error:.2f}")
    print(f"psrr_model_db = {worst_model:.2f}")
    print(f"psrr_core_db = {worst_core:.2f}")
    print(f"tau_por_us = {startup['TAU_POR'] * 1e6:.3f}")
    print(f"por_level = {startup['POR_LEVEL']:.4f}")
    print(f"tau_core_us = {startup['TAU_CORE'] * 1e6:.3f}")
    print(f"tau_fast_us = {startup['TAU_FAST'] * 1e6:.3f}")
    print(f"pre_err_pct = {startup['PRE_ERR'] * 100:.4f}")
    print(f"release_mv = {startup['REL_STEP'] * 1e3:.3f}")
    print(f"fast_fit_mv = {quality['fast_rms'] * 1e3:.3f}")
    print(f"err_mv = {err * 1e3:.4f}")
    print(f"trim_err_mv = {trim_err * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, records.RecordError) as exc:
        print(f"model_bench.py: {exc}", file=sys.stderr)
        sys.exit(1)

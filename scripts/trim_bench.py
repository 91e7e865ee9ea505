#!/usr/bin/env python3
"""Trim bench"""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_core  # noqa: E402
from spice_run import BenchError, environment, header, ngspice, progress, write_top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_MV = 500.0
# Aim the trim 0.35 mV high: over 0 to 100 C and 1.08 to 1.32 V the nominal circuit runs 0.89 mV below and
# 0.16 mV above its value at 27 C and 1.2 V (trim_span, tt, extracted core), so this centres that band on 500 mV
AIM_MV = 500.35
TEST_VDD = 1.2
TEST_TEMP = 27.0
LOWEST, HIGHEST = -4, 3
SPAN_VDD = (1.08, 1.2, 1.32)
SPAN_STEP_C = 10.0


def code_for(vref_mv, step=gen_core.TRIM_STEP, target_mv=AIM_MV):
    """The production code (-4 .. +3) that brings VREF, measured at code 0, nearest to the target."""
    value = math.floor(need_steps(vref_mv, step, target_mv) + 0.5)
    return min(HIGHEST, max(LOWEST, value))


def need_steps(vref_mv, step=gen_core.TRIM_STEP, target_mv=AIM_MV):
    """The code, not yet rounded or limited, that would bring VREF to the target: code_for before rounding."""
    if not isinstance(vref_mv, (int, float)) or not math.isfinite(vref_mv) or vref_mv <= 0:
        raise BenchError(f"no code for a VREF of {vref_mv!r} mV")
    return (target_mv / vref_mv - 1) / step


def pins(value):
    """The levels of trim0, trim1 and trim2 (0 or 1) that give a code's value (two's complement)."""
    if value not in range(LOWEST, HIGHEST + 1):
        raise BenchError(f"code {value} is outside {LOWEST} .. {HIGHEST}")
    return [(value & 7) >> bit & 1 for bit in range(3)]


def worst_error(values_mv, target_mv=TARGET_MV):
    """The largest distance from the target among the values, in mV."""
    values = list(values_mv)
    if not values or not all(isinstance(v, float) and math.isfinite(v) for v in values):
        raise BenchError(f"no finite VREF values to judge: {values!r}")
    return max(abs(v - target_mv) for v in values)


def sweep_to(temp_from, temp_to, step_c):
    """A dc temperature sweep from the deck's own temperature to another, in steps of at most step_c."""
    count = max(1, math.ceil(abs(temp_to - temp_from) / step_c))
    step = (temp_to - temp_from) / count if temp_to != temp_from else 1.0
    return f"dc temp {temp_from:g} {temp_to:g} {step:.6g}"


def deck(env, steps):
    """The whole circuit held in its running state; steps = [(name, vdd, code, sweep)], each writing
    its sweep of VREF and the supply current to name.dat."""
    lines = [f"* trim bench at {env['SIGNOFF_CORNER']}", header(env).rstrip(),
             f".include {env['SIGNOFF_NETLIST']}", f".include {env['work']}/top.spice",
             f".include {ROOT}/benches/fixture.inc",
             "xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, vdd, value, sweep in steps:
        lines += [f"* {name}", f"alter vsup dc={vdd:g}"]
        lines += [f"alter vtrim{bit} dc={level * vdd:g}" for bit, level in enumerate(pins(value))]
        lines += [sweep, f"wrdata {name}.dat v(vref) i(vsup)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path, end_temp):
    """(temperatures, VREF in mV, supply current in uA) of one step's record, which must end at end_temp."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()]
    except OSError:
        raise BenchError(f"no record {path}")
    if len(rows) < 2 or rows[0][:1] != ["temp-sweep"] or len(rows[0]) != 3:
        raise BenchError(f"{path}: not a record of temp-sweep, v(vref) and i(vsup)")
    try:
        data = [[float(x) for x in row] for row in rows[1:]]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number")
    if any(len(row) != 3 for row in data) or abs(data[-1][0] - end_temp) > 1e-6:
        raise BenchError(f"{path}: the sweep does not end at {end_temp:g} C")
    return [row[0] for row in data], [row[1] * 1e3 for row in data], [-row[2] * 1e6 for row in data]


def run(env, name, steps):
    """Run the steps in one ngspice process; returns {step: (temperatures, mV, uA)}, every one alive."""
    ngspice(env, name, deck(env, steps), [f"{step}.dat" for step, *_ in steps])
    out = {}
    for step, _, _, sweep in steps:
        out[step] = read_sweep(env["work"] / f"{step}.dat", float(sweep.split()[3]))
        _, vref, idd = out[step]
        if min(vref) < 450 or max(vref) > 550 or min(idd) < 3:
            raise BenchError(f"{name}: step {step} is not alive (VREF {min(vref):.1f} .. {max(vref):.1f} mV, "
                             f"supply current down to {min(idd):.2f} uA)")
    return out


def linearity(table):
    """(step in mV, largest distance of a code's VREF from the line through the range's ends, in steps)
    of table = {code: mV} over every code from LOWEST to HIGHEST."""
    if sorted(table) != list(range(LOWEST, HIGHEST + 1)):
        raise BenchError(f"the code table holds codes {sorted(table)}, not {LOWEST} .. {HIGHEST}")
    step = (table[HIGHEST] - table[LOWEST]) / (HIGHEST - LOWEST)
    if not step > 0:
        raise BenchError(f"VREF does not rise with the code: {table[LOWEST]:.3f} mV at code {LOWEST}, "
                         f"{table[HIGHEST]:.3f} mV at code {HIGHEST}")
    worst = max(abs(table[k] - table[LOWEST] - (k - LOWEST) * step) for k in table)
    return step, worst / step


def name_of(value):
    return f"code_m{-value}" if value < 0 else f"code_p{value}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", action="store_true",
                        help="after the trim, sweep 0 to 100 C at 1.08, 1.2 and 1.32 V")
    args = parser.parse_args()
    env = environment()
    write_top(env)
    try:
        start = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ.get('SIGNOFF_TEMP')!r}")
    # solve the test temperature directly
    # A sweep from the corner's own temperature spent 4.7 minutes in gmin stepping at 100 C for code +1
    # at ff, which alone at 27 C converged in 13 s, 5 uV apart.
    to_test = sweep_to(TEST_TEMP, TEST_TEMP, SPAN_STEP_C)

    # measure at code 0 at the test's supply and temperature, and the nominal circuit at every code
    table_run = not args.span and not os.environ.get("SIGNOFF_SEED")
    codes = [0] + [k for k in range(LOWEST, HIGHEST + 1) if k] if table_run else [0]
    measured = run(env, "measure", [(name_of(k), TEST_VDD, k, to_test) for k in codes])
    untrimmed = measured[name_of(0)][1][-1]
    value = code_for(untrimmed)
    progress(f"VREF {untrimmed:.3f} mV at code 0, {TEST_TEMP:g} C, {TEST_VDD:g} V: code {value} (pins {pins(value)})")

    # apply the code and measure again, then over temperature and supply
    steps = [("trimmed", TEST_VDD, value, to_test)]
    if args.span:
        for vdd in SPAN_VDD:
            steps += [(f"hot{int(vdd * 100)}", vdd, value, sweep_to(start, 100.0, SPAN_STEP_C)),
                      (f"cold{int(vdd * 100)}", vdd, value, sweep_to(start, 0.0, SPAN_STEP_C))]
    trimmed = run(env, "trimmed", steps)
    vtrim = trimmed["trimmed"][1][-1]
    progress(f"VREF {vtrim:.3f} mV at code {value}")

    print(f"vref0_mv = {untrimmed:.4f}")
    print(f"code = {value}")
    print(f"need_steps = {need_steps(untrimmed):.4f}")
    print(f"vtrim_mv = {vtrim:.4f}")
    print(f"err_mv = {worst_error([vtrim], AIM_MV):.4f}")
    print(f"off_mv = {worst_error([vtrim]):.4f}")
    if args.span:
        extremes = [v for step in trimmed.values() for v in step[1]]
        print(f"span_err_mv = {worst_error(extremes):.4f}")
        print(f"span_min_mv = {min(extremes):.4f}")
        print(f"span_max_mv = {max(extremes):.4f}")
    if table_run:
        table = {k: measured[name_of(k)][1][-1] for k in codes}
        step, dnl = linearity(table)
        for k in sorted(table):
            print(f"{name_of(k)}_mv = {table[k]:.4f}")
        print(f"step_mv = {step:.4f}")
        print(f"dnl_steps = {dnl:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        print(f"trim_bench.py: {exc}", file=sys.stderr)
        sys.exit(1)

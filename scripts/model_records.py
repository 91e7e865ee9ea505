#!/usr/bin/env python3
"""Long records of the model"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "model_records.sv", ROOT / "rtl" / "fouref_model.sv", ROOT / "rtl" / "fouref_seq.sv"]
DECADES = [10.0 ** k for k in range(0, 8)]
CLOCKS_MHZ = [0.8, 1.2]
STARTUP = ["TAU_POR", "POR_LEVEL", "TAU_CORE", "TAU_FAST", "PRE_ERR", "REL_STEP"]


class RecordError(Exception):
    """A reason why a record cannot be made."""


def progress(text):
    print(f"model_records.py: {text}", file=sys.stderr, flush=True)


def read_params(path):
    """Parameters from a model bench's model_params.txt ('NAME value' lines)."""
    params = {}
    for num, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{path}: line {num}: not 'NAME value'")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise RecordError(f"{path}: line {num}: not a number")
    return params


def run(out, params, step, plusargs, tag):
    """Compile the model with params and a time step, run one mode, return its stdout lines."""
    values = dict(params, STEP=step)
    fit = out / f"fit_{tag}.sv"
    lines = [f"    defparam model_records.dut.{k} = {v:.12e};" for k, v in sorted(values.items())]
    fit.write_text("// Model parameters for scripts/model_records.py\n\nmodule fouref_fit;\n"
                   + "\n".join(lines) + "\nendmodule\n")
    image = out / f"{tag}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(fit)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed ({tag}): {(build.stdout + build.stderr).strip()[:300]}")
    sim = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    if sim.returncode != 0:
        raise RecordError(f"vvp stopped with exit {sim.returncode} ({tag})")
    return sim.stdout.splitlines()


def fields(lines, key, count):
    """Numeric fields of the lines that start with key, each with count values."""
    rows = []
    for line in lines:
        if line.startswith(key + " "):
            parts = line.split()[1:]
            if len(parts) != count:
                raise RecordError(f"garbled line: {line!r}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise RecordError(f"garbled line: {line!r}")
    if not rows:
        raise RecordError(f"no '{key}' lines")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model_params.txt of a model bench run (default: the model's own)")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    params = read_params(args.params) if args.params else {}
    params.pop("STEP", None)

    # record VREF at 1 C steps
    progress("VREF from 0 to 100 C at 1 C steps")
    tc = fields(run(out, params, 2e-6, ["+mode=tc"], "tc"), "tc", 2)
    (out / "tc.csv").write_text("temp_c,vref_v\n" + "".join(f"{t:.0f},{v:.9f}\n" for t, v in tc))
    values = [v for _, v in tc]
    box = (max(values) - min(values)) / (sum(values) / len(values) * 100) * 1e6
    print(f"tc_ppm = {box:.3f}")
    print(f"vref_min_mv = {min(values) * 1e3:.3f}")
    print(f"vref_max_mv = {max(values) * 1e3:.3f}")

    # record VREF at 27 C for every trim code
    progress("VREF at 27 C for every trim code")
    codes = fields(run(out, params, 2e-6, ["+mode=codes"], "codes"), "code", 2)
    table = sorted((int(pins) - 8 if int(pins) & 4 else int(pins), int(pins), v) for pins, v in codes)
    if [value for value, _, _ in table] != list(range(-4, 4)):
        raise RecordError(f"the model printed codes {[int(pins) for pins, _ in codes]}, not each of 0 .. 7 once")
    lines = "".join(f"{value},{pins:03b},{v:.9f}\n" for value, pins, v in table)
    (out / "trim.csv").write_text("code,trim2_trim1_trim0,vref_v\n" + lines)
    for value, _, v in table:
        print(f"code_{'m' if value < 0 else 'p'}{abs(value)}_mv = {v * 1e3:.3f}")

    # record the rejection at every decade
    rows = []
    for freq in DECADES:
        progress(f"PSRR at {freq:.0e} Hz")
        lines = run(out, params, min(1.0 / (200 * freq), 2e-6), ["+mode=psrr", f"+freq={freq}"], "psrr")
        rows += fields(lines, "psrr", 2)
    (out / "psrr.csv").write_text("freq_hz,psrr_db\n" + "".join(f"{f:.6e},{p:.3f}\n" for f, p in rows))
    for freq, psrr in rows:
        print(f"psrr_{int(round(math.log10(freq)))}_db = {psrr:.2f}")

    # record the start-up at the clock's ends
    fitted = [name for name in STARTUP if name in params]
    if fitted and len(fitted) != len(STARTUP):
        raise RecordError(f"the parameters hold only part of the start-up fit: {', '.join(fitted)}")
    progress("start-up with " + (", ".join(f"{name} {params[name]:.4g}" for name in STARTUP) if fitted
                                 else "the model's default start-up"))
    for mhz in CLOCKS_MHZ:
        progress(f"start-up with the clock at {mhz} MHz")
        wave = fields(run(out, params, 100e-9, ["+mode=startup", f"+clk_mhz={mhz}"], "startup"), "wave", 7)
        name = f"startup_{mhz:.1f}mhz.csv"
        (out / name).write_text("time_us,vref_v,pd,dis,por,fast,ready\n"
                                + "".join(",".join(f"{x:g}" for x in row) + "\n" for row in wave))
        final = wave[-1][1]
        outside = [row[0] for row in wave if abs(row[1] - final) > 0.01 * final]
        ready = [row[0] for row in wave if row[6] > 0.5]
        if not outside or not ready:
            raise RecordError(f"start-up at {mhz} MHz: VREF never left the band or ready never rose")
        tag = f"{mhz:.1f}".replace(".", "p")
        print(f"settle_{tag}mhz_us = {outside[-1] + 0.5 - 5.0:.1f}")
        print(f"ready_{tag}mhz_us = {ready[0] - 5.0:.1f}")
    progress(f"records in {out}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, OSError) as exc:
        print(f"model_records.py: {exc}", file=sys.stderr)
        sys.exit(1)

"""ngspice runs of the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAG = Path(sys.argv[0]).name


class BenchError(Exception):
    """A reason why no figure can be given."""


def progress(text):
    """One line of progress on stderr, because stdout carries the figures."""
    print(f"{TAG}: {text}", file=sys.stderr, flush=True)


def environment():
    """The paths and the corner that signoff passes to a command bench."""
    env = {}
    for key in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        value = os.environ.get(key, "")
        if not value:
            raise BenchError(f"{key} is not set")
        env[key] = value
    for key in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(env[key]).is_file():
            raise BenchError(f"{key} names a missing file {env[key]}")
    try:
        env["vdd"] = float(env["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {env['SIGNOFF_VDD']!r}")
    env["work"] = Path(env["SIGNOFF_DIR"])
    env["work"].mkdir(parents=True, exist_ok=True)
    spice_init(env)
    return env


def spice_init(env):
    """Load the kit's compiled models in the bench's folder, from beside the header's model libraries."""
    libs = re.findall(r"^\.lib\s+(\S+)", Path(env["SIGNOFF_HEADER"]).read_text(), re.MULTILINE)
    if not libs:
        raise BenchError(f"{env['SIGNOFF_HEADER']} names no model library")
    osdi = sorted((Path(libs[0]).parent.parent / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no compiled models beside {libs[0]}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (env["work"] / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(env, name, deck, outputs):
    """Run one deck in the bench's folder; every file in outputs must come back."""
    work = env["work"]
    (work / f"{name}.sp").write_text(deck)
    for out in outputs:
        (work / out).unlink(missing_ok=True)
    progress(f"ngspice {name}.sp")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=work,
                         capture_output=True, text=True)
    log = (work / f"{name}.log").read_text(errors="replace") if (work / f"{name}.log").is_file() else ""
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        for line in errors[:5]:
            progress(f"{name}: {line}")
        raise BenchError(f"ngspice failed on {name}.sp (exit {run.returncode}, {len(errors)} error lines)")
    for out in outputs:
        if not (work / out).is_file():
            raise BenchError(f"{name}.sp wrote no {out} (see {name}.log)")


def header(env):
    return f".include {env['SIGNOFF_HEADER']}\n"


def write_top(env):
    """The analog top without its includes, which signoff's netlist replaces."""
    top = [line for line in (ROOT / "spice" / "fouref.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    (env["work"] / "top.spice").write_text("\n".join(top) + "\n")

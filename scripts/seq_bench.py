#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCHES = [
    ("bench", "failures", ["benches/seq_bench.sv", "rtl/fouref_seq.sv", "rtl/fouref_model.sv"]),
    ("reset", "unknown_outputs", ["benches/seq_reset.sv", "rtl/fouref_seq.sv"]),
]


class BenchError(Exception):
    """A reason why no figure can be given."""


def progress(text):
    """One line of progress on stderr, because stdout carries the figures."""
    print(f"seq_bench.py: {text}", file=sys.stderr, flush=True)


def build(name, sources, work):
    """Compile one bench with iverilog; return the image."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source} is missing")
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    progress(f"iverilog -g2012 {' '.join(sources)}")
    run = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    for line in (run.stdout + run.stderr).splitlines():
        progress(f"iverilog: {line}")
    if run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed on the {name} (exit {run.returncode})")
    return image


def simulate(name, image, figure):
    """Run one image in vvp, passing its lines on as they come; return its summary figure."""
    progress(f"vvp {image}")
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as sim:
        for line in sim.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            if not line.startswith(figure):
                progress(f"{name}: {line}")
    if sim.returncode != 0:
        raise BenchError(f"vvp stopped with exit {sim.returncode} in the {name}")

    # exactly one summary, as the last line
    pattern = re.compile(rf"^{figure} = (\d+)$")
    found = [line for line in lines if line.startswith(figure)]
    if len(found) != 1:
        raise BenchError(f"the {name} printed {len(found)} lines starting with '{figure}', not 1")
    match = pattern.match(found[0])
    if not match:
        raise BenchError(f"the {name}'s summary line '{found[0]}' is garbled")
    if lines[-1] != found[0]:
        raise BenchError(f"the {name}'s summary line is not its last line")
    return int(match.group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/seq")
    work.mkdir(parents=True, exist_ok=True)

    # build both before running either
    images = [(name, build(name, sources, work), figure) for name, figure, sources in BENCHES]
    figures = [(figure, simulate(name, image, figure)) for name, image, figure in images]

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"seq_bench.py: error: {error}", file=sys.stderr)
        sys.exit(1)

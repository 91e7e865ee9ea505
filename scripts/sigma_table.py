#!/usr/bin/env python3
"""Sigma breakdown table from sigma_parts runs"""
import argparse
import math
import pathlib
import re
import statistics
import sys

LINE = re.compile(r"^vref_(\w+)_mv = (\S+)$")
OP_LINE = re.compile(r"^vref_mv = (\S+)$", re.M)
MIN_SAMPLES = 10


class TableError(Exception):
    """A reason why no table can be given."""


def number(text, where):
    """A finite float from text, or TableError naming where it stood."""
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise TableError(f"{where}: not finite")
    return value


def read_sample(path):
    """{group: VREF in mV} from one sample's command.log; every figure line must parse."""
    values = {}
    for num, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("vref_"):
            continue
        match = LINE.match(line)
        if not match:
            raise TableError(f"{path}: line {num}: not a figure line: {line!r}")
        values[match.group(1)] = number(match.group(2), f"{path}: line {num}")
    return values


def breakdown(folders):
    """(samples used, samples found, {group: sigma}, rss of the groups) over the complete samples of
    every folder; each folder must hold samples."""
    logs = []
    for folder in folders:
        found = sorted(folder.glob("*_sample_*/command.log"))
        if not found:
            raise TableError(f"{folder}: no sample folders with a command.log")
        logs += found
    samples = [read_sample(p) for p in logs]
    groups = sorted({g for s in samples for g in s})
    if "all" not in groups:
        raise TableError(f"{', '.join(map(str, folders))}: no sample prints vref_all_mv")
    complete = [s for s in samples if all(g in s for g in groups)]
    if len(complete) < MIN_SAMPLES:
        raise TableError(f"{len(complete)} complete samples, fewer than {MIN_SAMPLES}")
    sigma = {g: statistics.stdev(s[g] for s in complete) for g in groups}
    rss = math.sqrt(sum(v * v for g, v in sigma.items() if g != "all"))
    return len(complete), len(samples), sigma, rss


def op_values(folder):
    """VREF in mV of every sample of an op bench folder; a sample without its figure fails."""
    logs = sorted(folder.glob("*_sample_*/run.log"))
    if not logs:
        raise TableError(f"{folder}: no sample folders with a run.log")
    values = []
    for path in logs:
        match = OP_LINE.search(path.read_text())
        if not match:
            raise TableError(f"{path}: no vref_mv line")
        values.append(number(match.group(1), str(path)))
    if len(values) < MIN_SAMPLES:
        raise TableError(f"{folder}: {len(values)} samples, fewer than {MIN_SAMPLES}")
    return values


def main(argv=None):
    ap = argparse.ArgumentParser(description="Sigma breakdown table from sigma_parts run folders")
    ap.add_argument("folders", nargs="+", help="the bench's folders, e.g. build/runs/sigma_parts/spec/sigma_parts")
    ap.add_argument("--op", nargs="+", default=[], help="op bench folders of the same draws, e.g. build/runs/sigma/spec/op")
    args = ap.parse_args(argv)
    folders = [pathlib.Path(f) for f in args.folders]
    print(f"sigma_table.py: reading {', '.join(map(str, folders))}", file=sys.stderr)
    try:
        used, found, sigma, rss = breakdown(folders)
        op = {f: op_values(pathlib.Path(f)) for f in args.op}
    except (TableError, OSError) as exc:
        print(f"sigma_table.py: error: {exc}", file=sys.stderr)
        return 1

    # sort the sources by their share, largest first
    print(f"sigma_table.py: {used} of {found} samples complete", file=sys.stderr)
    print("| source | sigma (mV) | share of the variance |")
    print("|---|---|---|")
    for group in sorted((g for g in sigma if g != "all"), key=lambda g: -sigma[g]):
        print(f"| {group} | {sigma[group]:.2f} | {100 * sigma[group] ** 2 / rss ** 2:.0f}% |")
    print(f"| root sum of squares | {rss:.2f} | |")
    print(f"| all sources together | {sigma['all']:.2f} | |")
    if not op:
        return 0

    # give the op bench's sigma of each folder and of all together
    pooled = [v for values in op.values() for v in values]
    total = statistics.stdev(pooled)
    print()
    print("| op bench | samples | sigma (mV) |")
    print("|---|---|---|")
    for folder, values in op.items():
        print(f"| {folder} | {len(values)} | {statistics.stdev(values):.2f} |")
    print(f"| all | {len(pooled)} | {total:.2f} |")
    print()
    print(f"root sum of squares {rss:.2f} mV against {total:.2f} mV from {len(pooled)} op bench samples "
          f"({100 * (rss / total - 1):+.0f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

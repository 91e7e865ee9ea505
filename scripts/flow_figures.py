#!/usr/bin/env python3
"""Figures of the sequencer's flow run"""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max slew", "max cap", "max fanout")
AGREE_NS = 1e-3  # the corner report's worst slack against the flow's own metric

SECTION = re.compile(r"^==== corner (\S+) (\S+)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")


class MeasureError(Exception):
    """A reason why no figure can be given."""


def progress(text):
    """One line of progress on stderr, because stdout carries the figures."""
    print(f"flow_figures.py: {text}", file=sys.stderr)


def read_text(path):
    try:
        with open(path, "r", encoding="utf-8") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error.__class__.__name__})")


def read_metrics(path, names):
    """{name: value} for the named keys of one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise MeasureError(f"{path}: not a metrics object")
    found = {}
    for name in names:
        value = metrics.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path}: no number under {name}")
        found[name] = value
    return found


def count(path, name, value):
    """A count from the metrics, which must be a whole number of zero or more."""
    if value < 0 or value != int(value):
        raise MeasureError(f"{path}: {name} is {value}, not a count")
    return int(value)


def route_violations(reports, logs):
    """(routing DRC violations, antenna nets) after detailed routing.

    The router's report lists one 'violation type:' entry for each violation and is empty when it
    is clean, so its count must match the router's own metric."""
    report = f"{reports}/5_route_drc.rpt"
    listed = 0
    for number, line in enumerate(read_text(report).splitlines(), start=1):
        text = line.strip()
        if text.startswith("violation type:"):
            listed += 1
        elif text and not (text.startswith("srcs:") or text.startswith("bbox =")):
            raise MeasureError(f"{report}: line {number}: not a violation entry")

    metrics_path = f"{logs}/5_2_route.json"
    names = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    metrics = read_metrics(metrics_path, names)
    drc = count(metrics_path, names[0], metrics[names[0]])
    antenna = count(metrics_path, names[1], metrics[names[1]])
    if drc != listed:
        raise MeasureError(f"{report}: {listed} violations listed, the router counted {drc}")
    return drc, antenna


def electrical_violations(reports):
    """{check: count} of max slew, capacitance and fanout violators in the final report."""
    report = f"{reports}/6_finish.rpt"
    text = read_text(report)
    found = {}
    for check in ELECTRICAL:
        counts = re.findall(rf"^{check} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(counts) != 1:
            raise MeasureError(f"{report}: {len(counts)} lines of '{check} violation count'")
        if not counts[0].isdigit():
            raise MeasureError(f"{report}: {check} violation count {counts[0]!r} is not a count")
        found[check] = int(counts[0])
    return found


def corner_slacks(reports):
    """{(corner, check): worst slack in ns} from the per-corner path report.

    Each section holds the worst path of every path group at one corner; its worst slack is the
    least of them, and every path must say that it was timed at the section's corner."""
    report = f"{reports}/6_corner_slack.rpt"
    slacks = {}
    key = None
    for number, line in enumerate(read_text(report).splitlines(), start=1):
        section = SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key[0] not in CORNERS or key[1] not in CHECKS:
                raise MeasureError(f"{report}: line {number}: unknown section {line.strip()!r}")
            if key in slacks:
                raise MeasureError(f"{report}: line {number}: second section for {key[0]} {key[1]}")
            slacks[key] = []
            continue
        if key is None:
            if line.strip():
                raise MeasureError(f"{report}: line {number}: text before the first corner")
            continue
        corner = PATH_CORNER.match(line)
        if corner and corner.group(1) != key[0]:
            raise MeasureError(f"{report}: line {number}: a {corner.group(1)} path under corner {key[0]}")
        if "slack" in line:
            slack = SLACK.match(line)
            if not slack:
                raise MeasureError(f"{report}: line {number}: unread slack line {line.strip()!r}")
            value = float(slack.group(1))
            if (value < 0) != (slack.group(2) == "VIOLATED"):
                raise MeasureError(f"{report}: line {number}: slack {value} marked {slack.group(2)}")
            slacks[key].append(value)

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise MeasureError(f"{report}: no section for corner {corner} {check}")
            if not slacks[(corner, check)]:
                raise MeasureError(f"{report}: no timed path at corner {corner} {check}")
            worst[(corner, check)] = min(slacks[(corner, check)])
    return worst


def agree_with_metrics(logs, worst):
    """The flow's own final metrics hold the worst slack over both corners: they must agree."""
    path = f"{logs}/6_report.json"
    names = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
    metrics = read_metrics(path, names.values())
    for check, name in names.items():
        if abs(metrics[name] - worst[check]) > AGREE_NS:
            raise MeasureError(f"{path}: {name} is {metrics[name]} ns, the corners give {worst[check]} ns")


def main():
    parser = argparse.ArgumentParser(description="Violations and worst slacks of the sequencer's flow run.")
    parser.add_argument("reports", help="the run's reports folder")
    parser.add_argument("logs", help="the run's logs folder (the metrics files)")
    args = parser.parse_args()

    try:
        drc, antenna = route_violations(args.reports, args.logs)
        electrical = electrical_violations(args.reports)
        slacks = corner_slacks(args.reports)
        worst = {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}
        agree_with_metrics(args.logs, worst)
    except MeasureError as error:
        progress(f"error: {error}")
        return 1

    # report the parts
    progress(f"routing DRC {drc}, antenna nets {antenna}, "
             + ", ".join(f"{check} {number}" for check, number in electrical.items()))
    for corner in CORNERS:
        progress(f"{corner}: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
                 f"hold slack {slacks[(corner, 'hold')]:.4f} ns")

    # print the figures
    print(f"violations = {drc + antenna + sum(electrical.values())}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

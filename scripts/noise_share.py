#!/usr/bin/env python3
"""Output noise split by kit cell"""

import argparse
import math
import os
import re
import sys

REL_TOL = 1e-3  # the shares' root sum of squares must give the total to 0.1%
RESISTORS = ("rppd", "rhigh", "rsil")


class MeasureError(Exception):
    """A reason why no figure can be given."""


def progress(text):
    """One line of progress on stderr, because stdout carries the figures."""
    print(f"noise_share.py: {text}", file=sys.stderr)


def read_items(path):
    """Return (total, {device or component: value}) from ngspice's `print all` of the noise2 plot.

    Each line is 'name = value'; names may hold spaces ('..._body thermal noise')."""
    try:
        with open(path, "r", encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc.__class__.__name__})")
    total, items = None, {}
    for num, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, sep, value = line.strip().rpartition(" = ")
        if not sep or not name:
            raise MeasureError(f"{path}: line {num}: not 'name = value'")
        try:
            val = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {num}: {value!r} is not a number")
        if not math.isfinite(val) or val < 0.0:
            raise MeasureError(f"{path}: line {num}: {val!r} is not a noise voltage")
        if name == "onoise_total":
            total = val
        elif name.startswith("onoise_total_"):
            items[name[len("onoise_total_"):]] = val
    if total is None:
        raise MeasureError(f"{path}: no onoise_total (not the integrated noise plot)")
    if not items:
        raise MeasureError(f"{path}: no itemised noise")
    return total, items


def leaf_shares(items):
    """{device: mean-square share} from the components of each device.

    ngspice prints a device's own entry as the plain sum of its components' rms values, which is not
    its share; the components (device_label) are uncorrelated, so their squares add. A device with no
    components (a plain resistor element) gives its own entry."""
    names = sorted(items)
    devices = {n for i, n in enumerate(names[:-1]) if names[i + 1].startswith(n + "_")}
    shares = {}
    for name, val in items.items():
        if name in devices:
            continue
        owner, head = name, name
        while "_" in head:
            head = head.rsplit("_", 1)[0]
            if head in devices:
                owner = head
                break
        shares[owner] = shares.get(owner, 0.0) + val * val
    return shares


def read_netlist(path, seen=None):
    """{subckt or '' for the top: {instance: cell}} of the X lines in a deck and its .includes."""
    seen = set() if seen is None else seen
    if path in seen:
        return {}
    seen.add(path)
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            raw = fh.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file")
    # join continuation lines
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {"": {}}, ""
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        key = fields[0].lower()
        if key == ".subckt" and len(fields) > 1:
            current = fields[1].lower()
            cells.setdefault(current, {})
        elif key == ".ends":
            current = ""
        elif key == ".include" and len(fields) > 1:
            inc = fields[1].strip("'\"")
            inc = inc if os.path.isabs(inc) else os.path.join(os.path.dirname(path), inc)
            for sub, insts in read_netlist(inc, seen).items():
                cells.setdefault(sub, {}).update(insts)
        elif key.startswith("x"):
            plain = [f for f in fields[1:] if "=" not in f]
            if not plain:
                raise MeasureError(f"{path}: instance {fields[0]} names no cell")
            cells[current][key] = plain[-1].lower()
    return cells


def cell_of(device, cells):
    """The kit cell that holds `device` ('q.xf.xo.x859.qnpn13g2'), or 'bench' for a top-level element."""
    parts = device.split(".")
    if len(parts) < 3:
        return "bench"
    where, cell = "", None
    for inst in parts[1:-1]:
        if where not in cells or inst not in cells[where]:
            raise MeasureError(f"{device}: instance {inst} is not in the netlist's {where or 'top level'}")
        cell = cells[where][inst]
        if cell not in cells:
            return cell
        where = cell
    return "other"


def measure(items_path, netlist_path):
    """Return [(name, value in uV)]: the total and the share of each group of kit cells."""
    total, items = read_items(items_path)
    progress(f"read {items_path}: {len(items)} entries, total {total * 1e6:.4g} uV")
    shares = leaf_shares(items)
    rss = math.sqrt(sum(shares.values()))
    if abs(rss - total) > REL_TOL * total:
        raise MeasureError(f"the shares add up to {rss * 1e6:.6g} uV, not the total {total * 1e6:.6g} uV")
    cells = read_netlist(netlist_path)
    groups = {}
    for device, square in shares.items():
        cell = cell_of(device, cells)
        if cell in RESISTORS:
            group = cell
        elif re.match(r"sg13_(lv|hv)_(nmos|pmos)$", cell):
            group = cell.rsplit("_", 1)[1]
        elif cell.startswith("npn13g2"):
            group = "npn"
        else:
            group = "other"
        groups[group] = groups.get(group, 0.0) + square
    progress(f"{len(shares)} devices in {len(groups)} groups")
    res = sum(groups.get(r, 0.0) for r in RESISTORS)
    figures = [("vn_total_uv", total)]
    figures += [(f"vn_{g}_uv", math.sqrt(groups.get(g, 0.0)))
                for g in ("rppd", "rhigh", "nmos", "pmos", "npn", "other")]
    figures.append(("vn_res_uv", math.sqrt(res)))
    return [(name, value * 1e6) for name, value in figures]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Output noise split by kit cell, from ngspice's itemised "
                                             "integrated noise ('print all' of the noise2 plot).")
    ap.add_argument("items", help="'print all' output; a relative path is read from $SIGNOFF_DIR if set")
    ap.add_argument("--netlist", required=True, help="the deck as run, with its .includes (run.sp)")
    args = ap.parse_args(argv)

    # read relative files from the run folder
    paths = []
    for path in (args.items, args.netlist):
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        paths.append(path)
    try:
        figures = measure(*paths)
    except MeasureError as exc:
        print(f"noise_share.py: error: {exc}", file=sys.stderr)
        return 1

    # print the figures
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

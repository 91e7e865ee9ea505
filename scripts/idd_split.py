#!/usr/bin/env python3
"""Supply current split by device"""
import argparse
import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
STATES = {"operation": ("idd_run_ua", 1e-6), "power-down": ("idd_pd_na", 1e-9)}


def fail(message):
    sys.exit(f"idd_split: {message}")


def read_lines(path, folder):
    """The deck's lines with continuations joined, and the folder's own includes read in place."""
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
                continue
            words = line.split()
            if words and words[0].lower() == ".include":
                inner = os.path.join(folder, words[1].strip("'\""))
                if not os.path.isabs(words[1]) and os.path.exists(inner):
                    lines.extend(read_lines(inner, folder))
                continue
            lines.append(line)
    return lines


def parse_netlist(lines):
    """Subcircuits as {name: (ports, instances)} and the top level's instances; an instance is (name, nets, model)."""
    subckts = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif key == ".ends":
            if current is None:
                fail("an .ends without its .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif key == ".control":
            break
        elif key[0] == "x":
            plain = [w.lower() for w in words[1:] if "=" not in w]
            if not plain:
                fail(f"an instance without a model: {line}")
            instance = (key, plain[:-1], plain[-1])
            (current[2] if current else top).append(instance)
    return subckts, top


def flatten(subckts, instances, path, nets, found):
    """Every kit MOS below instances as {flat name: (model, [d, g, s, b] as top-level nets)}."""
    for name, pins, model in instances:
        flat = f"{path}.{name}" if path else name
        mapped = [nets.get(p, f"{path}.{p}" if path else p) for p in pins]
        if model in MOS_MODELS:
            found[flat] = (model, mapped)
        elif model in subckts:
            ports, inner = subckts[model]
            if len(ports) != len(pins):
                fail(f"{flat} has {len(pins)} nets, {model} has {len(ports)} ports")
            flatten(subckts, inner, flat, dict(zip(ports, mapped)), found)
    return found


def device_name(column):
    """n.xf.xo.xmtb.nsg13_lv_nmos, perhaps cut short by ngspice's column width, as xf.xo.xmtb."""
    if not column.startswith("n."):
        fail(f"not a MOS device column: {column}")
    parts = column[2:].split(".")
    if len(parts) > 1 and any(m.startswith(parts[-1]) for m in ("n" + m for m in MOS_MODELS)):
        parts = parts[:-1]
    return ".".join(parts)


def parse_log(text):
    """Totals in amperes and {state: {device: ids}} from the bench's log."""
    totals = {}
    for state, (figure, scale) in STATES.items():
        match = re.search(rf"^{figure} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not match:
            fail(f"no {figure} in the log")
        totals[state] = float(match.group(1)) * scale
    currents = {}
    blocks = re.split(r"^idd_split: (\S+)\s*$", text, flags=re.M)
    for state, body in zip(blocks[1::2], blocks[2::2]):
        if state not in STATES:
            fail(f"unknown state {state}")
        table = {}
        names = None
        mos = False
        for line in body.splitlines():
            words = line.split()
            if "simulator independent device" in line:
                mos = words[0] == "PSP103VA:"
            elif not mos:
                continue
            elif words[:1] == ["device"]:
                names = [device_name(w) for w in words[1:]]
            elif words[:1] == ["ids"]:
                if names is None or len(words) - 1 != len(names):
                    fail(f"an ids row without its device row in {state}")
                for n, value in zip(names, words[1:]):
                    if n in table:
                        fail(f"{n} appears twice in {state}")
                    try:
                        table[n] = float(value)
                    except ValueError:
                        fail(f"{n} has no current in {state}: {value}")
                names = None
        if not table:
            fail(f"no device currents under {state}")
        currents[state] = table
    for state in STATES:
        if state not in currents:
            fail(f"no device currents for {state}")
    return totals, currents


def split(devices, totals, currents):
    """For each state, the current of every MOS with its drain or source on vdd, largest first."""
    result = {}
    for state, table in currents.items():
        rows = []
        for name, (model, nets) in devices.items():
            if "vdd" in (nets[0], nets[2]):
                if name not in table:
                    fail(f"{name} has no current under {state}")
                rows.append((name, model, abs(table[name])))
        rows.sort(key=lambda r: -r[2])
        result[state] = rows
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a run folder of the idd bench (run.sp and run.log)")
    parser.add_argument("--top", type=int, default=12, help="devices listed for each state")
    args = parser.parse_args()

    # read the netlist and the log
    for name in ("run.sp", "run.log"):
        if not os.path.exists(os.path.join(args.folder, name)):
            fail(f"no {name} in {args.folder}")
    subckts, top = parse_netlist(read_lines(os.path.join(args.folder, "run.sp"), args.folder))
    devices = flatten(subckts, top, "", {}, {})
    if not devices:
        fail("no MOS devices in the netlist")
    with open(os.path.join(args.folder, "run.log")) as f:
        totals, currents = parse_log(f.read())

    # print each state's table
    for state, rows in split(devices, totals, currents).items():
        total = totals[state]
        unit, scale = ("uA", 1e6) if total > 1e-6 else ("nA", 1e9)
        listed = rows[:args.top]
        print(f"{state}: {total * scale:.4g} {unit} from the rail")
        print(f"| device | model | current ({unit}) | share |")
        print("|---|---|---|---|")
        for name, model, current in listed:
            print(f"| {name} | {model} | {current * scale:.4g} | {100 * current / total:.1f}% |")
        rest = sum(r[2] for r in rows[args.top:])
        other = total - sum(r[2] for r in rows)
        print(f"| {len(rows) - len(listed)} more MOS on vdd | | {rest * scale:.4g} | {100 * rest / total:.1f}% |")
        print(f"| gates, junctions, wells and the rest | | {other * scale:.4g} | {100 * other / total:.1f}% |")
        print()


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""VREF mismatch by source"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# group the devices by (subcircuit, instance-name pattern); a device of no group is "rest"
GROUPS = {
    "npn": [("fouref_bgcore", r"XQ")],
    "pair": [("fouref_opamp", r"XM[12]$")],
    "load": [("fouref_opamp", r"XM[34]$")],
    "opamp_other": [("fouref_opamp", r"XM[T67]$")],
    "mirror": [("fouref_mirror", r"XM")],
    "r0": [("fouref_bgcore", r"XR0_")],
    "r1": [("fouref_bgcore", r"XR[12][12]_")],
    "r3": [("fouref_mirror", r"XR3_")],
    "rdeg": [("fouref_mirror", r"XRS")],
    "rfilter": [("fouref_mirror", r"XR(F|3F)")],
}
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
               "npn13g2", "rppd", "rhigh", "rsil")


def group_of(subckt, name):
    for group, members in GROUPS.items():
        for cell, pattern in members:
            if subckt == cell and re.match(pattern, name, re.I):
                return group
    return "rest"


def restrict(netlist, keep):
    """The netlist with the kit's mismatch switched off (mm_ok=0) on every device outside keep."""
    out = []
    subckt = None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0][0] in "xX" and subckt:
            model = next((w for w in words[1:] if "=" not in w and w.lower() in KIT_DEVICES), None)
            if model and keep != "all" and group_of(subckt, words[0]) != keep:
                line += " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def read_without_includes(path):
    with open(path) as f:
        return "".join(l for l in f if not l.lower().startswith(".include"))


def deck(header, netlist, group):
    top = read_without_includes(os.path.join(ROOT, "spice", "fouref.spice"))
    loads = read_without_includes(os.path.join(ROOT, "benches", "loads.inc"))
    trim = read_without_includes(os.path.join(ROOT, "benches", "trim.inc"))
    fixture = read_without_includes(os.path.join(ROOT, "benches", "fixture.inc"))
    return (f"* VREF of fouref with the mismatch of {group}\n"
            f".include {header}\n" + restrict(netlist, group) + top + loads + trim + fixture +
            "xf vdd 0 vref ibias pd dis por fast trim0 trim1 trim2 fouref\n"
            ".control\nset num_threads=1\nop\n"
            "let vr_mv = v(vref) * 1000\nlet idd_ua = -i(vsup) * 1e6\n"
            f"echo \"vref_{group}_mv = $&vr_mv\"\necho \"idd_{group}_ua = $&idd_ua\"\n"
            ".endc\n.end\n")


def run_group(header, netlist, group, folder):
    path = os.path.join(folder, f"sigma_{group}.sp")
    with open(path, "w") as f:
        f.write(deck(header, netlist, group))
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    with open(path[:-3] + ".log", "w") as f:
        f.write(result.stdout + result.stderr)
    found = {}
    for key in ("vref", "idd"):
        match = re.search(rf"^{key}_{group}_\w+ = ([-+0-9.eE]+)", result.stdout, re.M)
        if match:
            found[key] = float(match.group(1))
    if result.returncode != 0 or len(found) != 2:
        raise RuntimeError(f"group {group}: ngspice failed or printed no figure (see {path[:-3]}.log)")
    if not (450 < found["vref"] < 550 and found["idd"] > 3):
        raise RuntimeError(f"group {group}: not alive (VREF {found['vref']} mV, {found['idd']} uA)")
    return found["vref"]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    with open(os.environ["SIGNOFF_NETLIST"]) as f:
        netlist = f.read()
    folder = os.environ["SIGNOFF_DIR"]

    # simulate all groups together, then each alone
    for group in ["all"] + list(GROUPS) + ["rest"]:
        print(f"sigma_parts: simulating with the mismatch of {group}", file=sys.stderr)
        vref = run_group(header, netlist, group, folder)
        print(f"vref_{group}_mv = {vref:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Fouref bias generator layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_core as lc  # noqa: E402

OUT = os.path.join(lc.ROOT, "build", "gds", "fouref_bias.gds")
NETLIST = lc.devices("spice/fouref_bias.spice")

# row pitches of the grids: tie strips 0.3 um apart, the PMOS rows' wells abutted into one
NMOS_PITCH = 7.3
PMOS_PITCH = 7.12


def size(name, nets):
    return lc.mos_size(NETLIST, name, nets)


# ---- rows and groups ---------------------------------------------------------------------------

class Row(lc.Block):
    """A MOS row whose devices' pins can be taken back for wiring inside the block. Every
    device gets all three pins; devs[i] maps drain, gate and source to the pin's index."""

    def __init__(self, name, devices, well=None):
        super().__init__(name)
        lc.mos_row(self, 0.0, devices, well=well)
        self.devs = [{"drain": 3 * i, "gate": 3 * i + 1, "source": 3 * i + 2} for i in range(len(devices))]
        self.tie_y = (-2.3 if well else -2.39, max(d[1] / d[3] for d in devices) + 1.3 + 0.3)
        self.dropped = set()

    def at(self, i, terminal):
        return self.pins[self.devs[i][terminal]]

    def drop(self, i, terminal):
        self.dropped.add(self.devs[i][terminal])

    def finish(self):
        self.pins = [p for k, p in enumerate(self.pins) if k not in self.dropped]
        self.dropped = set()
        return self


def diode(row, i):
    """Join a device's drain to its own gate bar: Metal2 up its drain strip, Via1 onto the bar."""
    _, _, x, y = row.at(i, "drain")
    gy = row.at(i, "gate")[3]
    lc.wire(row.cell, "Metal2", [(x, y), (x, gy)], 0.28)
    lc.via(row.cell, x, gy, "Metal1", "Metal2", size=0.3)
    row.drop(i, "drain")


def source_to_tie(row, i):
    _, _, x, y = row.at(i, "source")
    lc.wire(row.cell, "Metal1", [(x, y), (x, row.tie_y[0])], 0.3)
    row.drop(i, "source")


def gate_to_tie(row, i):
    _, _, x, y = row.at(i, "gate")
    lc.wire(row.cell, "Metal1", [(x, y), (x, row.tie_y[1])], 0.3)
    row.drop(i, "gate")


def shift_drain(row, i, dx):
    """Move a drain pin along its bar, extended on Metal2, so that its stub clears the stubs of
    the rows behind."""
    k = row.devs[i]["drain"]
    net, name, x, y = row.pins[k]
    lc.box(row.cell, "Metal2", min(x, x + dx) - 0.15, y - 0.15, max(x, x + dx) + 0.15, y + 0.15)
    row.pins[k] = (net, name, x + dx, y)


def group(name, parts):
    """One block of placed rows: parts = [(block, trans)]."""
    block = lc.Block(name)
    for part, trans in parts:
        block.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        for net, layer_name, x, y in part.pins:
            p = trans * db.DPoint(x, y)
            block.pin(net, layer_name, p.x, p.y)
    return block


def join(block, net, y_mid):
    """Wire a net's two pins in a block to each other (a drain bar on Metal2 and a source bar on
    Metal1): down or up to y_mid, across, and on to the source, on Metal2."""
    pins = [p for p in block.pins if p[0] == net]
    if len(pins) != 2 or {p[1] for p in pins} != {"Metal1", "Metal2"}:
        raise SystemExit(f"layout_bias: net {net} has no drain and source pin pair to join")
    (_, _, xa, ya), (_, _, xb, yb) = sorted(pins, key=lambda p: p[1], reverse=True)
    lc.wire(block.cell, "Metal2", [(xa, ya), (xa, y_mid), (xb, y_mid), (xb, yb)], 0.3)
    lc.via(block.cell, xb, yb, "Metal1", "Metal2", size=0.3)
    block.pins = [p for p in block.pins if p[0] != net]


# ---- blocks ------------------------------------------------------------------------------------

def loop_nmos():
    """MB1 in the middle of a 3 x 3 grid of the loop's NMOS units, MB2's eight units around it."""
    units = iter("abcdefgh")
    rows = []
    for r in range(3):
        devices = []
        for q in range(3):
            if (r, q) == (1, 1):
                devices.append(size("XMB1", ("nb", "nb", "vss")))
            else:
                devices.append(size(f"XMB2{next(units)}", ("pbias", "nb", "rs")))
        row = Row(f"bias_loop{r + 1}", devices)
        if r == 1:
            diode(row, 1)
            source_to_tie(row, 1)
        rows.append((row.finish(), db.DTrans(0.0, -r * NMOS_PITCH)))
    return group("bias_loop", rows)


def mirror_pmos():
    """The PMOS units in a 5 x 3 grid in one well: the bleed's ten units down the outer columns,
    and in the middle column a dummy, MO1, MB3, MB4 and MO2 (MO's centroid between MB3 and MB4)."""
    middle = [None, ("XMO1", ("io", "pbias", "vdd")), ("XMB3", ("nb", "pbias", "vdd")),
              ("XMB4", ("pbias", "pbias", "vdd")), ("XMO2", ("io", "pbias", "vdd"))]
    bleed = [f"l{k}" for k in range(1, 10)] + ["lo"]
    rows = []
    for r in range(5):
        left = size(f"XML{r + 1}", (bleed[r], "pbias", "vdd" if r == 0 else bleed[r - 1]))
        right = size(f"XML{r + 6}", (bleed[r + 5], "pbias", bleed[r + 4]))
        centre = size("XMB3", ("vdd", "vdd", "vdd")) if middle[r] is None else size(*middle[r])
        row = Row(f"bias_mirror{r + 1}", [left, centre, right], well="vdd")
        if middle[r] is None:
            diode(row, 1)
            source_to_tie(row, 1)
            gate_to_tie(row, 1)
        elif middle[r][0] == "XMB4":
            diode(row, 1)
        elif middle[r][0] == "XMB3":
            shift_drain(row, 1, -3.0)
        # turn the row left for right, so that its stubs clear the loop grid's pins in front after a
        # shorter step aside
        bb = row.cell.dbbox()
        rows.append((row.finish(), db.DTrans(2, True, bb.left + bb.right, -r * PMOS_PITCH)))
    block = group("bias_mirror", rows)

    # join the bleed's units down each column, in the gap below each row
    for r in range(4):
        y_gap = -r * PMOS_PITCH - 2.91
        join(block, bleed[r], y_gap)
        join(block, bleed[r + 5], y_gap)
    return block


def startup_pmos():
    """MS3..MS7, each 100 um long, turned upright side by side in one well, every other one upside
    down, so that each drain meets the next source at the same end and is wired there."""
    chain = [("XMS3", ("st1", "vss", "st0")), ("XMS4", ("st2", "vss", "st1")), ("XMS5", ("st3", "vss", "st2")),
             ("XMS6", ("st4", "vss", "st3")), ("XMS7", ("nb", "vss", "st4"))]
    parts = []
    x = 0.0
    for k, (name, nets) in enumerate(chain):
        row = Row(f"bias_{name[1:].lower()}", [size(name, nets)], well="vdd").finish()
        bb = row.cell.dbbox()
        if k % 2 == 0:
            parts.append((row, db.DTrans(1, False, x + bb.top, 0.0)))
        else:
            parts.append((row, db.DTrans(3, False, x - bb.bottom, bb.left + bb.right)))
        x += bb.height()
    block = group("bias_startup", parts)

    # join each drain to the next source along the drain's strip
    for _, (drain, _, _) in chain[:-1]:
        y = next(p[3] for p in block.pins if p[0] == drain and p[1] == "Metal2")
        join(block, drain, y)
    return block


def switches():
    """The power-down inverter and the switches: NMOS in one row, PMOS in another. Each stack of two
    NMOS stands with its lower device first, so that the middle node is wired in the row."""
    nmos = Row("bias_switch_n", [size("XI1N", ("pdn", "pd", "vss")),
                                 size("XS10b", ("m10", "pd", "vss")), size("XS10a", ("io", "pd", "m10")),
                                 size("XS11b", ("m11", "pd", "vss")), size("XS11a", ("lo", "pd", "m11")),
                                 size("XMS1", ("ks", "pdn", "k")),
                                 size("XMS2b", ("m2", "dis", "vss")), size("XMS2a", ("k", "dis", "m2")),
                                 size("XS6b", ("m6", "pd", "vss")), size("XS6a", ("nb", "pd", "m6"))]).finish()
    for net in ("m10", "m11", "m2", "m6"):
        join(nmos, net, -1.35)
    pmos = Row("bias_switch_p", [size("XI1P", ("pdn", "pd", "vdd")), size("XS5", ("pbias", "pdn", "vdd")),
                                 size("XS7", ("st0", "pd", "vdd")), size("XS8", ("ibias", "pd", "io")),
                                 size("XS9", ("bleed", "pd", "lo"))], well="vdd").finish()
    return nmos, pmos


def resistors():
    """RB's units and RS in one rppd row with a dummy at each end. The units stand apart, with 0.42 um
    between their SalBlocks (Sal.b), and are not abutted as the core's are, because a string's bottom
    end steps aside by half a pitch on Metal3 and must clear the next unit's stub."""
    w, l = NETLIST["XRB1"][1]["w"], NETLIST["XRB1"][1]["l"]
    n = sum(1 for name in NETLIST if name.startswith("XRB"))
    rs = NETLIST["XRS"][1]
    return lc.matrix("bias_rb", "rppd", w, l, [("RB", n, "rs", "vss", 0), ("RS", 1, "pbias", "ks", 0, rs["l"])],
                     dummies=1, pitch=w + 0.82)


def capacitor():
    block = lc.Block("bias_cs")
    cs = NETLIST["XCS"][1]
    _, top, bottom = lc.mim(block, cs["w"], cs["l"], 0.0, 0.0)
    block.pin("k", "Metal5", *top)
    block.pin("vss", "Metal5", *bottom)
    return block


# channel order, from the bottom: vss and the loop's nets, then vdd and the outputs, with the
# digital controls at the top edge by the switch rows
NETS = ["vss", "rs", "nb", "pbias", "ks", "k", "vdd", "l5", "lo", "io",
        "ibias", "bleed", "st0", "pdn", "dis", "pd"]
PORTS = ["vdd", "vss", "pd", "dis", "pbias", "ibias", "bleed"]


def draw():
    """The bias generator's cell; returns it with its tracks, stubs and spans."""
    nmos, pmos = switches()
    rows = {"bottom": [[resistors()], [startup_pmos()], [loop_nmos(), mirror_pmos(), capacitor()]],
            "top": [[nmos], [pmos]]}
    return lc.channel("fouref_bias", rows, NETS, PORTS, edge="left")


def main():
    lc.build(draw, OUT, "layout_bias")


if __name__ == "__main__":
    main()

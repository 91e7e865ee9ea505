#!/usr/bin/env python3
# Fouref top cell layout
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_core as lc  # noqa: E402
import layout_bias  # noqa: E402
import layout_switches  # noqa: E402

OUT = os.path.join(lc.ROOT, "build", "gds", "fouref.gds")

# the blocks' ports that run down to the core's channel, and those that rise to the top edge
DOWN = ["vss", "vdd", "pbias", "a", "gate", "x1", "d1", "b"]
UP = ["pd", "dis", "por", "ibias"]
BLEED = {"bleed": "a"}        # the bias generator's bleed feeds the core's node a
COLUMN_PITCH = 1.0
SPACE = 4.0                   # between the blocks, and from a block to the core's blocks
STRAP_WIDTH = 2.0             # TopMetal2 supply straps, clear of the neighbouring tracks
PIN_LAYERS = {"Metal4": (50, 2), "Metal5": (67, 2), "TopMetal2": (134, 2)}
lc.LAYERS.update({"TopVia2": (133, 0), "TopMetal2": (134, 0)})


def grid(value):
    """A coordinate on the 10 nm grid (the kit's drawing grid is 5 nm)."""
    return round(value * 100) / 100


def ports_of(drawn, trans):
    """Net -> (x, y) of a block's left-edge port pads, placed by trans."""
    cell, track, _, span = drawn
    return {net: trans * db.DPoint(span[net][0], track[net])
            for net in span if span[net][0] <= cell.dbbox().left + 1.0}


def pin(top, layer_name, net, x1, y1, x2, y2):
    """A port: its pin shape and label on the metal's pin purpose."""
    layer = top.layout().layer(*PIN_LAYERS[layer_name])
    top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layer).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def join_track(top, net, x, ctrack, cspan):
    """Metal4 on the core's track of net from x to the nearer end of its span, if x lies outside it."""
    lo, hi = cspan[net]
    y = ctrack[net]
    if x < lo:
        lc.wire(top, "Metal4", [(x, y), (lo, y)], lc.TRACK_WIDTH)
    elif x > hi:
        lc.wire(top, "Metal4", [(hi, y), (x, y)], lc.TRACK_WIDTH)


def free_x(stubs, y, x_from, x_to, clear):
    """The first x from x_from towards x_to, on a 0.1 um grid, where no Metal5 stub of the core passes
    within `clear` of the line y."""
    step = 0.1 if x_to > x_from else -0.1
    for k in range(int(abs(x_to - x_from) / 0.1)):
        x = grid(x_from + k * step)
        if all(abs(sx - x) >= clear or not lo - clear <= y <= hi + clear
               for name, sx, lo, hi, _, _ in stubs if name == "Metal5"):
            return x
    raise SystemExit(f"layout_top: no free place for a stack between x = {x_from} and {x_to}")


def tm2_stack(top, x, y):
    """Cuts from Metal4 up to TopMetal2 on one spot."""
    lc.stack(top, x, y, "Metal4", "TopMetal1")
    lc.box(top, "TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    lc.box(top, "TopMetal1", x - 0.95, y - 0.95, x + 0.95, y + 0.95)


def main():
    core, ctrack, cstubs, cspan = lc.draw()
    bias = layout_bias.draw()
    switches = layout_switches.draw()
    top = lc.ly.create_cell("fouref")
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans()))

    # find the room above the mirror's left end, beside rf
    boxes = {inst.cell.name: inst.dbbox() for inst in core.each_inst()}
    rf, mirror, caps = boxes["rf"], boxes["mirror"], boxes["caps"]
    x_blocks = mirror.left
    y = mirror.top + SPACE
    placed = {}
    for drawn in (switches, bias):
        bb = drawn[0].dbbox()
        trans = db.DTrans(grid(x_blocks - bb.left), grid(y - bb.bottom))
        top.insert(db.DCellInstArray(drawn[0].cell_index(), trans))
        if x_blocks + bb.width() > caps.left - SPACE:
            raise SystemExit(f"layout_top: {drawn[0].name} is {bb.width():.1f} um wide and runs into the caps")
        placed[drawn[0].name] = ports_of(drawn, trans)
        y += bb.height() + SPACE
    y_top = max(y - SPACE, core.dbbox().top)

    # give each net of the bus its column between rf and the mirror
    nets = DOWN + UP + ["loop"]
    x0 = grid(rf.right + 1.5)
    if x0 + COLUMN_PITCH * (len(nets) - 1) > mirror.left - 1.5:
        raise SystemExit("layout_top: the bus does not fit between rf and the mirror")
    column = {net: x0 + COLUMN_PITCH * i for i, net in enumerate(nets)}

    # run each port left to its column and the column to the channel or the top edge
    reach = {}
    for name, ports in placed.items():
        for port, p in ports.items():
            net = BLEED.get(port, port)
            if net not in column:
                raise SystemExit(f"layout_top: port {port} of {name} has no column")
            x = column[net]
            lc.wire(top, "Metal4", [(x, p.y), (p.x, p.y)], lc.TRACK_WIDTH)
            lc.via(top, x, p.y, "Metal4", "Metal5")
            lo, hi = reach.get(net, (p.y, p.y))
            reach[net] = (min(lo, p.y), max(hi, p.y))
    mine = []
    for net in DOWN:
        x, (lo, hi) = column[net], reach[net]
        y_track = ctrack[net]
        lc.wire(top, "Metal5", [(x, y_track), (x, hi)], lc.STUB_WIDTH)
        lc.stack(top, x, y_track, "Metal5", "Metal4")
        join_track(top, net, x, ctrack, cspan)
        mine.append(("Metal5", x, y_track, hi, net, "fouref"))
    for net in UP:
        x, (lo, hi) = column[net], reach[net]
        lc.wire(top, "Metal5", [(x, lo), (x, y_top - lc.STUB_WIDTH / 2)], lc.STUB_WIDTH)
        pin(top, "Metal5", net, x - 0.15, y_top - 0.6, x + 0.15, y_top)

    # close the loop: the op-amp's output oa drives the mirror's gate
    x = column["loop"]
    y1, y2 = sorted((ctrack["oa"], ctrack["gate"]))
    lc.wire(top, "Metal5", [(x, y1), (x, y2)], lc.STUB_WIDTH)
    for net in ("oa", "gate"):
        lc.stack(top, x, ctrack[net], "Metal5", "Metal4")
        join_track(top, net, x, ctrack, cspan)
    mine.append(("Metal5", x, y1, y2, "gate", "fouref"))
    problem = lc.collision(cstubs + mine)
    if problem:
        raise SystemExit(f"layout_top: {problem}")

    # bring the control ports out at the left edge and vref at the right edge, away from vdd's pin
    bb = top.dbbox()
    half = lc.TRACK_WIDTH / 2
    for net in ("fast", "trim0", "trim1", "trim2"):
        y_track = ctrack[net]
        lc.wire(top, "Metal4", [(bb.left + half, y_track), (cspan[net][0], y_track)], lc.TRACK_WIDTH)
        pin(top, "Metal4", net, bb.left, y_track - half, bb.left + 0.4, y_track + half)
    y_track = ctrack["vref"]
    lc.wire(top, "Metal4", [(cspan["vref"][1], y_track), (bb.right - half, y_track)], lc.TRACK_WIDTH)
    pin(top, "Metal4", "vref", bb.right - 0.4, y_track - half, bb.right, y_track + half)

    # lay the supply straps over the channel, each tied to its track every 100 um or so
    for net in ("vdd", "vss"):
        y_track = ctrack[net]
        x2 = bb.right if net == "vss" else grid(bb.left + 0.6 * bb.width())
        lc.box(top, "TopMetal2", bb.left, y_track - STRAP_WIDTH / 2, x2, y_track + STRAP_WIDTH / 2)
        pin(top, "TopMetal2", net, bb.left, y_track - STRAP_WIDTH / 2, x2, y_track + STRAP_WIDTH / 2)
        lo, hi = cspan[net]
        ties = max(2, int((min(hi, x2) - lo) / 100.0) + 1)
        for k in range(ties):
            target = grid(lo + 2.0 + k * (min(hi, x2) - lo - 4.0) / (ties - 1))
            x = free_x(cstubs + mine, y_track, target, target + 60.0, 1.6)
            tm2_stack(top, x, y_track)

    # put the outline's lower left corner at the origin, as the abstract has it
    top.transform(db.DTrans(-bb.left, -bb.bottom))
    lc.write(top, OUT)
    print(f"layout_top: wrote {os.path.relpath(OUT, lc.ROOT)}, {bb.width():.1f} x {bb.height():.1f} um, "
          f"{bb.width() * bb.height() * 1e-6:.4f} mm2")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Fouref core layout
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import gen_core as core  # noqa: E402

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = os.path.join(ROOT, "build", "gds", "fouref_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = (50, 2)  # Metal4 pin purpose: the ports' labels
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}

ly = db.Layout()
ly.dbu = 0.001
_pcells = {}


def layer(name):
    return ly.layer(*LAYERS[name])


def pcell(name, **params):
    """One variant of a kit PCell, made once (the kit's PCells are run one at a time)."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        cell = ly.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
        if cell is None:
            raise SystemExit(f"layout_core: the kit has no PCell {name}")
        _pcells[key] = cell
    return _pcells[key]


def um(value):
    return f"{value:g}u"


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))


def shapes_of(cell, name):
    """Merged boxes of one layer in a cell and its children, in um, sorted left to right."""
    region = db.Region(cell.begin_shapes_rec(layer(name)))
    region.merge()
    return sorted((p.bbox().to_dtype(ly.dbu) for p in region.each()), key=lambda b: (b.left, b.bottom))


# ---- vias --------------------------------------------------------------------------------------

def via(cell, x, y, lower, upper, size=0.4):
    """A single cut from one metal to the next with square pads of `size`, centred on (x, y)."""
    h = size / 2
    if lower == "Metal5":
        box(cell, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        box(cell, "Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        box(cell, "TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
        return
    cut = CUTS[lower]
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, lower, x - h, y - h, x + h, y + h)
    box(cell, upper, x - h, y - h, x + h, y + h)


def stack(cell, x, y, bottom, top):
    """Cuts from `bottom` up to `top` stacked on one spot."""
    i, j = METALS.index(bottom), METALS.index(top)
    if i > j:
        i, j = j, i
    for k in range(i, j):
        via(cell, x, y, METALS[k], METALS[k + 1])


def wire(cell, name, points, width):
    """Manhattan wire through points, ends extended by half the width."""
    h = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def contacts(cell, x1, y1, x2, y2):
    """A row or grid of 0.16 um contacts inside the box (x1, y1, x2, y2), 0.36 um pitch."""
    nx = max(1, int((x2 - x1 - 0.16) / 0.36) + 1)
    ny = max(1, int((y2 - y1 - 0.16) / 0.36) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * 0.18
    y0 = (y1 + y2) / 2 - (ny - 1) * 0.18
    for i in range(nx):
        for j in range(ny):
            cx, cy = x0 + i * 0.36, y0 + j * 0.36
            box(cell, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


# ---- blocks ------------------------------------------------------------------------------------

class Block:
    """A cell with its pins, (net, layer, x, y) spots where a stub to the channel starts, and its
    own vertical Metal3 (net, x, low y, high y), which no stub of another net may cross."""

    def __init__(self, name):
        self.cell = ly.create_cell(name)
        self.pins = []
        self.metal3 = []

    def pin(self, net, name, x, y):
        self.pins.append((net, name, x, y))


def mos(block, kind, w, l, ng, x, y, nets, stub=0.5):
    """A kit MOS at (x, y) with its terminals brought out: gate on a Metal1 bar over a poly strap
    above the channel, sources on a Metal1 bar below, drains on Metal2 strips and a Metal2 bar
    below that. nets = (drain, gate, source). The source pin sits on its bar's extension to the left,
    the gate pin on its bar's extension to the right, the drain pin at `stub` (0..1) along its bar.
    Returns the outline of the device and its bars."""
    cell = pcell(kind, w=um(w), l=um(l), ng=str(ng))
    place(block.cell, cell, x, y)
    strips = [b.moved(x, y) for b in shapes_of(cell, "Metal1")]
    gates = [b.moved(x, y) for b in shapes_of(cell, "GatPoly")]
    top = max(b.top for b in strips)
    c = block.cell

    # gate strap
    gx1, gx2 = gates[0].left, gates[-1].right
    if gx2 - gx1 < 0.5:
        mid = (gx1 + gx2) / 2
        gx1, gx2 = mid - 0.25, mid + 0.25
    py1, py2 = top + 0.18, top + 0.64
    box(c, "GatPoly", gx1, py1, gx2, py2)

    # bridge narrow gates to the strap
    # Under 0.3 um the kit draws a dog-bone, whose gate ends 0.055 um short of a strap above the contacts.
    for g in gates:
        if g.top < py1:
            box(c, "GatPoly", g.left, g.top - 0.05, g.right, py1 + 0.05)
    contacts(c, gx1 + 0.07, py1 + 0.07, gx2 - 0.07, py2 - 0.07)
    box(c, "Metal1", gx1, py1 + 0.08, gx2 + 1.2, py2 - 0.08)

    # sources (even strips) down to a Metal1 bar, which runs on to the left for its pin
    sources, drains = strips[0::2], strips[1::2]
    sy1, sy2 = y - 0.75, y - 0.45
    for s in sources:
        box(c, "Metal1", s.left, sy1, s.right, s.bottom)
    box(c, "Metal1", sources[0].left - 1.2, sy1, sources[-1].right, sy2)

    # drains (odd strips) up on Metal2 and down to a Metal2 bar
    dy1, dy2 = y - 1.5, y - 1.2
    for d in drains:
        cx = d.center().x
        box(c, "Metal1", cx - 0.13, d.bottom, cx + 0.13, d.top)
        n = max(1, int((d.height() - 0.49) / 0.5) + 1)
        for k in range(n):
            cy = d.bottom + 0.15 + 0.095 + k * 0.5 if n > 1 else d.center().y
            box(c, "Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(c, "Metal2", cx - 0.14, dy1, cx + 0.14, d.top - 0.05)

        # pad the via of a short drain strip (M1.d, V1.c1, M2.c1)
        if d.height() < 0.36:
            cy = d.center().y
            box(c, "Metal1", cx - 0.13, cy - 0.18, cx + 0.13, cy + 0.18)
            box(c, "Metal2", cx - 0.14, cy - 0.18, cx + 0.14, cy + 0.18)
    box(c, "Metal2", drains[0].center().x - 0.14, dy1, drains[-1].center().x + 0.14, dy2)

    # A pin's 0.4 um pad between two close drain strips leaves a notch to each (M2.b), so a pad that
    # would come within a space of a strip lands on that strip.
    drain, gate, source = nets
    if drain:
        px = drains[0].center().x + stub * (drains[-1].center().x - drains[0].center().x)
        near = min((d.center().x for d in drains), key=lambda cx: abs(cx - px))
        if abs(near - px) < 0.2 + 0.14 + 0.21:
            px = near
        block.pin(drain, "Metal2", px, (dy1 + dy2) / 2)
    if gate:
        block.pin(gate, "Metal1", gx2 + 1.05, (py1 + py2) / 2)
    if source:
        block.pin(source, "Metal1", sources[0].left - 1.05, (sy1 + sy2) / 2)
    outline = cell.dbbox().moved(x, y)
    return db.DBox(outline.left - 1.4, dy1, outline.right + 1.4, py2)


# ---- channel -----------------------------------------------------------------------------------

TRACK_PITCH = 1.2
TRACK_WIDTH = 0.36
STUB_WIDTH = 0.3


def stubs_of(block, trans, name, track):
    """The stubs of a placed block: (layer, x, low y, high y, net, block's name)."""
    out = []
    for net, _, x, y in block.pins:
        if net not in track:
            raise SystemExit(f"layout_core: net {net} of block {block.cell.name} has no track")
        p = trans * db.DPoint(x, y)
        out.append((name, p.x, min(p.y, track[net]), max(p.y, track[net]), net, block.cell.name))
    for net, x, y1, y2 in block.metal3:
        p1, p2 = trans * db.DPoint(x, y1), trans * db.DPoint(x, y2)
        out.append(("Metal3", p1.x, min(p1.y, p2.y), max(p1.y, p2.y), net, block.cell.name))
    return out


def collision(stubs):
    """The first pair of stubs on one layer that come closer than a stub's width, a via pad and a
    space, or None. Stubs of one net may coincide, but not overlap in part (their vias would)."""
    stubs = sorted(stubs)
    for i, (name, x, lo, hi, net, cell) in enumerate(stubs):
        for name2, x2, lo2, hi2, net2, cell2 in stubs[i + 1:]:
            if name2 != name or x2 - x >= 0.62:
                break
            if (net2 != net or x2 - x > 0.001) and lo2 < hi + 0.5 and lo < hi2 + 0.5:
                return f"stubs of {net} ({cell}) and {net2} ({cell2}) collide at x = {x:.2f}"

    # check pads on a net's track from both rows
    # A Metal3 stub from below and a Metal5 stub from above land their via pads on the same Metal4 track,
    # and two pads of one net that overlap in part leave a notch (M4.b).
    by_x = sorted((x, net, cell) for _, x, _, _, net, cell in stubs)
    for i, (x, net, cell) in enumerate(by_x):
        for x2, net2, cell2 in by_x[i + 1:]:
            if x2 - x >= 0.62:
                break
            if net2 == net and x2 - x > 0.001:
                return f"pads of {net} ({cell} and {cell2}) overlap in part at x = {x:.2f}"
    return None


def route(top, placed, track):
    """Stubs from every pin of the placed blocks to the channel's Metal4 tracks (track: net -> y).
    placed = [(block, trans, stub layer)]: the row below the channel rises on Metal3, the row above
    comes down on Metal5."""
    span = {}
    stubs = []
    for block, trans, name in placed:
        stubs += stubs_of(block, trans, name, track)
    problem = collision(stubs)
    if problem:
        raise SystemExit(f"layout_core: {problem}")
    for block, trans, name in placed:
        for net, pin_layer, x, y in block.pins:
            p = trans * db.DPoint(x, y)
            ty = track[net]
            stack(top, p.x, p.y, pin_layer, name)
            wire(top, name, [(p.x, p.y), (p.x, ty)], STUB_WIDTH)
            stack(top, p.x, ty, name, "Metal4")
            lo, hi = span.get(net, (p.x, p.x))
            span[net] = (min(lo, p.x), max(hi, p.x))
    for net, (lo, hi) in span.items():
        wire(top, "Metal4", [(lo, track[net]), (hi, track[net])], TRACK_WIDTH)
    return span


def label(top, track, span, net):
    """A port label on the net's track."""
    x, y = span[net][0], track[net]
    top.shapes(ly.layer(*PIN)).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.shapes(ly.layer(*PIN)).insert(db.DText(net, db.DTrans(x, y)))


# ---- poly resistor matrix ----------------------------------------------------------------------

def interleave(strings):
    """Slot order that spreads every string evenly over the row: unit i of a string of n units
    sits at (i + 0.5) / n, so every string's centroid is the row's centre."""
    units = []
    for k, string in enumerate(strings):
        n = slots_of(string)
        units += [((i + 0.5) / n, k) for i in range(n)]
    return [k for _, k in sorted(units)]


def slots_of(string):
    """Units of a string, its part unit included."""
    return string[1] + (1 if string[4] else 0)


def matrix(name, kind, w, l, strings, dummies=1, pitch=1.4, step=None):
    """One row of vertical resistor units. strings = [(name, units, first net, last net, part)] or
    [(name, units, first net, last net, part, unit length)], each a series string whose units are
    joined in slot order, alternately over Metal2 tracks above and below the row. Units are `l` long
    unless the string names its own length. A string with a part (a length in um) has one more unit
    of that length, in its middle slot. `dummies` units at each end have both ends on vss. Every pin
    leaves at the top: a bottom end steps aside on Metal3, half a pitch to the right, or with `step` given
    that far towards the string's next unit."""
    block = Block(name)
    c = block.cell
    order = ["dummy"] * dummies + interleave(strings) + ["dummy"] * dummies
    slots = {}
    for i, k in enumerate(order):
        slots.setdefault(k, []).append(i)

    # unit lengths: a string's own, and the part unit in its string's middle slot
    top_of = {i: l for i in range(len(order))}
    for k, string in enumerate(strings):
        s = slots[k]
        for i in s:
            top_of[i] = string[5] if len(string) > 5 else l
        if string[4]:
            top_of[s[len(s) // 2]] = string[4]

    # Give a unit 0.5 um more on each side where its neighbour is of another length: its poly head
    # stands beside the neighbour's SalBlock (Sal.d), and a gap in the SalBlock must be at least
    # 0.42 um (Sal.b).
    left, x = [], 0.0
    for i in range(len(order)):
        if i and top_of[i] != top_of[i - 1]:
            x += 0.5
        left.append(x)
        x += pitch
    xc = [x + w / 2 for x in left]

    # units
    for i, k in enumerate(order):
        length = top_of[i]
        place(c, pcell(kind, w=um(w), l=um(length), b="0"), left[i], 0)
        if k == "dummy":
            box(c, "Metal1", left[i] + 0.02, -0.43, left[i] + w - 0.02, length + 0.43)
            block.pin("vss", "Metal1", xc[i], length + 0.28)

    # joints, each on the first free track of its side
    tracks = {"top": [], "bottom": []}
    joints = []
    ends = []
    for k, string in enumerate(strings):
        first, last = string[2], string[3]
        s = slots[k]
        n = len(s)
        for j in range(n - 1):
            side = "top" if j % 2 == 0 else "bottom"
            a, b = xc[s[j]], xc[s[j + 1]]
            used = tracks[side]
            t = next((t for t, spans in enumerate(used) if all(b + 0.9 < lo or a - 0.9 > hi for lo, hi in spans)),
                     len(used))
            if t == len(used):
                used.append([])
            used[t].append((a, b))
            joints.append((side, t, s[j], s[j + 1]))
        toward = (s[1] - s[0], s[-2] - s[-1]) if n > 1 else (1, 1)
        ends.append((first, s[0], "bottom", 1 if toward[0] > 0 else -1))
        ends.append((last, s[-1], "top" if n % 2 == 1 else "bottom", 1 if toward[1] > 0 else -1))
    for side, t, i, j in joints:
        if side == "top":
            y = l + 0.43 + 0.5 + 0.7 * t
            y1, y2 = top_of[i] + 0.28, top_of[j] + 0.28
        else:
            y = -0.43 - 0.5 - 0.7 * t
            y1 = y2 = -0.28
        wire(c, "Metal1", [(xc[i], y1), (xc[i], y)], 0.3)
        wire(c, "Metal1", [(xc[j], y2), (xc[j], y)], 0.3)
        via(c, xc[i], y, "Metal1", "Metal2")
        via(c, xc[j], y, "Metal1", "Metal2")
        wire(c, "Metal2", [(xc[i], y), (xc[j], y)], 0.3)

    # string ends: top ends rise from their pad, bottom ends step aside on Metal3
    for net, i, side, toward in ends:
        if side == "top":
            block.pin(net, "Metal1", xc[i], top_of[i] + 0.28)
        else:
            x = xc[i] + (pitch / 2 if step is None else toward * step)
            stack(c, xc[i], -0.28, "Metal1", "Metal3")
            wire(c, "Metal3", [(xc[i], -0.28), (x, -0.28)], STUB_WIDTH)
            block.metal3 += [(net, xc[i], -0.28, -0.28), (net, x, -0.28, -0.28)]
            block.pin(net, "Metal3", x, -0.28)
    return block


# ---- npn array ---------------------------------------------------------------------------------

NPN_PITCH_X, NPN_PITCH_Y = 7.05, 7.5
TAP_GAP = 1.8          # extra row height where a substrate tie row runs
TAP_EVERY = 4          # unit rows between substrate tie rows (LU.b: 20 um)


def npn_map(rows, cols, n1, n2, net1, net2):
    """(row, column) -> net of a common-centroid grid with a ring of dummies around rows x cols:
    net1 takes the cells nearest the centre in pairs mirrored through it, spare cells (on vss) the
    farthest pairs, net2 the rest."""
    total = n1 + n2
    # pairs of cells mirrored through the centre, nearest first; the centre cell alone, if any
    pairs, centre = [], None
    for r in range(rows):
        for q in range(cols):
            twin = (rows - 1 - r, cols - 1 - q)
            d = (r - (rows - 1) / 2) ** 2 + (q - (cols - 1) / 2) ** 2
            if twin == (r, q):
                centre = (r, q)
            elif (r, q) < twin:
                pairs.append((d, (r, q), twin))
    pairs.sort()

    # Q1 from the nearest pairs (the centre if its count is odd), spare cells from the farthest
    kind = {}
    if centre and n1 % 2:
        kind[centre] = net1
    for _, p, twin in pairs:
        left = n1 - sum(1 for k in kind.values() if k == net1)
        if left >= 2:
            kind[p] = kind[twin] = net1
        elif left == 1:
            kind[p] = net1
    spare = rows * cols - total
    if centre and centre not in kind and spare % 2:
        kind[centre] = "vss"
    for _, p, twin in reversed(pairs):
        left = spare - sum(1 for k in kind.values() if k == "vss")
        if left >= 2 and p not in kind and twin not in kind:
            kind[p] = kind[twin] = "vss"
        elif left == 1 and p not in kind:
            kind[p] = "vss"
    return {(r + 1, q + 1): kind.get((r, q), net2) for r in range(rows) for q in range(cols)}


def npn_array(name, n1, n2, net1, net2):
    """n1 + n2 diode-connected npn13G2 units (emitters on vss) in a common-centroid grid: the n1
    units nearest the centre are net1's, the rest net2's, with a ring of dummies (every terminal on
    vss). Per unit row, Metal2 tracks: vss below, net1 and net2 above; Metal3 columns at the right."""
    block = Block(name)
    c = block.cell
    unit = pcell("npn13G2", Nx=1)
    total = n1 + n2

    # the near-square grid with the fewest spare cells, wider than tall on a tie (tie rows add height)
    side = math.ceil(math.sqrt(total))
    cols = min(range(side, side + 3), key=lambda q: (q * math.ceil(total / q) - total, q))
    rows = math.ceil(total / cols)
    kind = npn_map(rows, cols, n1, n2, net1, net2)
    R, C = rows + 2, cols + 2

    # rows of units, with tie rows between groups of TAP_EVERY rows
    ys, y = [], 0.0
    taps = [-3.33 - 0.6 - 0.78]
    for r in range(R):
        if r and r % TAP_EVERY == 0:
            taps.append(y - NPN_PITCH_Y + 3.78 + 0.5)
            y += TAP_GAP
        ys.append(y)
        y += NPN_PITCH_Y
    taps.append(ys[-1] + 3.78 + 0.6)
    x_right = (C - 1) * NPN_PITCH_X + 3.35
    cols_x = {"vss": x_right + 1.5, net1: x_right + 2.5, net2: x_right + 3.5}

    for r in range(R):
        y = ys[r]
        used = set()
        for q in range(C):
            x = q * NPN_PITCH_X
            net = kind.get((r, q), "vss")
            place(c, unit, x, y)
            box(c, "Metal2", x - 0.3, y - 2.3, x + 0.3, y - 0.785)
            if net == "vss":
                box(c, "Metal1", x + 0.6, y - 1.26, x + 0.85, y + 1.25)
                box(c, "Metal1", x + 0.3, y - 0.2, x + 0.7, y + 0.2)
            else:
                ty = y + (2.3 if net == net1 else 3.0)
                box(c, "Metal1", x + 0.6, y - 1.26, x + 0.85, ty + 0.2)
                via(c, x + 0.725, ty, "Metal1", "Metal2")
                used.add(net)
        wire(c, "Metal2", [(-0.3, y - 2.3), (cols_x["vss"], y - 2.3)], 0.3)
        via(c, cols_x["vss"], y - 2.3, "Metal2", "Metal3")
        for net in used:
            ty = y + (2.3 if net == net1 else 3.0)
            wire(c, "Metal2", [(0.725, ty), (cols_x[net], ty)], 0.3)
            via(c, cols_x[net], ty, "Metal2", "Metal3")

    # substrate tie rows
    for ty in taps:
        tap_cell = pcell("ptap1", w=um(x_right + 3.35 - 0.5), l=um(0.78))
        place(c, tap_cell, -3.35 + 0.5, ty)
        wire(c, "Metal1", [(x_right - 0.5, ty + 0.39), (cols_x["vss"], ty + 0.39)], 0.5)
        stack(c, cols_x["vss"], ty + 0.39, "Metal1", "Metal3")

    # Metal3 columns up to the top edge
    ytop = taps[-1] + 1.5
    ylow = {"vss": taps[0] + 0.39}
    for r in range(R):
        for net in (net1, net2):
            if any(kind.get((r, q)) == net for q in range(C)):
                ylow.setdefault(net, ys[r] + (2.3 if net == net1 else 3.0))
    for net, x in cols_x.items():
        wire(c, "Metal3", [(x, ylow[net]), (x, ytop)], STUB_WIDTH)
        block.metal3.append((net, x, ylow[net], ytop))
        block.pin(net, "Metal3", x, ytop)
    return block


# ---- MIM capacitors ----------------------------------------------------------------------------

def mim(block, w, l, x, y, nx=1, ny=1, gap=1.5):
    """nx by ny cap_cmim units with their plates joined (top plates on TopMetal1, bottom plates on
    Metal5). Returns the plates' outline (Metal5) and the top plate's pin spot, above the array."""
    unit = pcell("cmim", w=um(w), l=um(l))
    c = block.cell
    px, py = w + 1.2 + gap, l + 1.2 + gap
    for i in range(nx):
        for j in range(ny):
            place(c, unit, x + i * px, y + j * py)
    x2, y2 = x + (nx - 1) * px + w, y + (ny - 1) * py + l
    if nx > 1 or ny > 1:
        box(c, "Metal5", x - 0.6, y - 0.6, x2 + 0.6, y2 + 0.6)
        for i in range(nx - 1):
            for j in range(ny):
                box(c, "TopMetal1", x + i * px + w / 2, y + j * py + l / 2 - 1.0,
                    x + (i + 1) * px + w / 2, y + j * py + l / 2 + 1.0)
        for j in range(ny - 1):
            box(c, "TopMetal1", x + w / 2 - 1.0, y + j * py + l / 2, x + w / 2 + 1.0, y + (j + 1) * py + l / 2)
    # top plate: a TopMetal1 tab up to a Metal5 island
    xt = x + w / 2
    box(c, "TopMetal1", xt - 1.0, y2 - 1.0, xt + 1.0, y2 + 2.9)
    via(c, xt, y2 + 2.2, "Metal5", "TopMetal1")
    # bottom plate: a Metal5 tab
    xb = x + 1.0
    box(c, "Metal5", xb - 0.5, y2, xb + 0.5, y2 + 2.6)
    return db.DBox(x - 0.6, y - 0.6, x2 + 0.6, y2 + 2.9), (xt, y2 + 2.2), (xb, y2 + 2.2)


# ---- MOS rows ----------------------------------------------------------------------------------

def tie(block, kind, x1, x2, y):
    """A tie strip from x1 to x2 with its bottom at y: ptap1 (kit PCell), or an n+ strip drawn here
    (the ntap1 PCell's own buried layer leaves notches against a wide well's, rule NBL.a)."""
    if kind == "ptap":
        place(block.cell, pcell("ptap1", w=um(x2 - x1), l=um(0.78)), x1, y)
        return y + 0.78
    box(block.cell, "Activ", x1, y, x2, y + 0.6)
    contacts(block.cell, x1 + 0.07, y + 0.07, x2 - 0.07, y + 0.53)
    box(block.cell, "Metal1", x1 + 0.02, y + 0.17, x2 - 0.02, y + 0.43)
    return y + 0.6


def mos_row(block, x, devices, well=None, gap=0.6):
    """Devices (kind, w, l, ng, (drain, gate, source)) left to right from x, between two tie strips
    (above the gate straps and below the drain bars) joined at the left end, so that no diffusion lies
    farther than 20 um from a tie (LU.a, LU.b). PMOS rows get ntap strips on `well` inside one n-well,
    NMOS rows ptap strips on vss. Returns the x where the next group may start."""
    start = x
    height = 0.0
    for kind, w, l, ng, nets in devices:
        outline = mos(block, kind, w, l, ng, x + 1.8, 0.0, nets)
        height = max(height, w / ng)
        x = outline.right + gap
    kind = "ntap" if devices[0][0] == "pmos" else "ptap"
    y_low = -2.0 - (0.6 if kind == "ntap" else 0.78)
    tie(block, kind, start - 0.5, x, y_low)
    y_high = height + 1.3
    y_top = tie(block, kind, start - 0.5, x, y_high)
    box(block.cell, "Metal1", start - 0.35, y_low + 0.2, start - 0.05, y_top - 0.2)
    block.pin(well if kind == "ntap" else "vss", "Metal1", start - 0.2, y_high + 0.3)
    if kind == "ntap":
        box(block.cell, "NWell", start - 0.81, y_low - 0.31, x + 0.31, y_top + 0.31)
    return x + 3.0


# ---- the core ------------------------------------------------------------------------------------

def devices(path):
    """Instance name -> (model, parameters) of one subcircuit file; lengths in um."""
    out = {}
    for line in open(os.path.join(ROOT, path)):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = {}
        for field in fields:
            if "=" in field:
                key, value = field.split("=", 1)
                params[key] = float(value[:-1]) if value.endswith("u") else value
        model = [f for f in fields[1:] if "=" not in f][-1]
        out[fields[0]] = (model, params)
    return out


def mos_size(netlist, name, nets):
    """(kind, w, l, ng, nets) of a MOS instance of a netlist read by devices()."""
    model, params = netlist[name]
    return (model.split("_")[-1], params["w"], params["l"], int(params.get("ng", 1)), nets)


def opamp_blocks():
    """The op-amp of spice/fouref_opamp.spice: PMOS row (tail and second stage), the input pair as
    an ABBA quad in its own well on `tail`, and the NMOS row (mirror load and second stage)."""
    op = devices("spice/fouref_opamp.spice")
    p = Block("opamp_pmos")
    mos_row(p, 0.0, [mos_size(op, "XMT", ("tail", "pbias", "vdd")),
                     mos_size(op, "XM7", ("oa", "pbias", "vdd"))], well="vdd")

    # each input device in two halves when its fingers split evenly
    pair = Block("opamp_pair")
    m1 = mos_size(op, "XM1", ("d1", "inm", "tail"))
    m2 = mos_size(op, "XM2", ("x1", "inp", "tail"))
    if m1[3] % 2 == 0 and m2[3] % 2 == 0:
        a = (m1[0], m1[1] / 2, m1[2], m1[3] // 2, m1[4])
        b = (m2[0], m2[1] / 2, m2[2], m2[3] // 2, m2[4])
        mos_row(pair, 0.0, [a, b, b, a], well="tail")
    else:
        mos_row(pair, 0.0, [m1, m2], well="tail")

    n = Block("opamp_nmos")
    mos_row(n, 0.0, [mos_size(op, "XM3", ("d1", "d1", "vss")), mos_size(op, "XM4", ("x1", "d1", "vss")),
                     mos_size(op, "XM6", ("oa", "x1", "vss"))])
    return [p, pair, n]


def mirror_block():
    """M8, M9, M10 and the pre-charge copies in one row (MC1 M8 M10 M9 MC2 for two copies), the
    supply, source and gate switches, the fast inverter, the T-switch with its follower, and the trim
    segments' switches with the trim bits' inverters (spice/fouref_mirror.spice)."""
    mr = devices("spice/fouref_mirror.spice")
    m = Block("mirror")
    copies = list(range(1, core.N_COPY + 1))
    half = (len(copies) + 1) // 2

    # NMOS: source and gate switches of the copies, the inverter, the T-switch, the trim switches
    nmos = [mos_size(mr, f"XMS{k}N", (f"s{k}", "fastb", "vraw")) for k in copies]
    for k in copies:
        nmos += [mos_size(mr, f"XMG{k}N", (f"g{k}", "fast", "gate")),
                 mos_size(mr, f"XMG{k}T", (f"g{k}", "fastb", f"s{k}"))]
    nmos += [mos_size(mr, "XMIF_N", ("fastb", "fast", "vss")), mos_size(mr, "XMTC", ("vdd", "fastb", "tm")),
             mos_size(mr, "XMTA", ("rfb", "fast", "tm")), mos_size(mr, "XMTB", ("tm", "fast", "tb")),
             mos_size(mr, "XMTD", ("tb", "fast", "fta"))]
    nmos += [mos_size(mr, "XMSF2", ("fta", "trim2", "ftb")), mos_size(mr, "XMSF1", ("ftb", "trim1b", "ftc")),
             mos_size(mr, "XMSF0", ("ftc", "trim0b", "vss")), mos_size(mr, "XMSR2", ("r3a", "trim2", "r3b")),
             mos_size(mr, "XMSR1", ("r3b", "trim1b", "r3c")), mos_size(mr, "XMSR0", ("r3c", "trim0b", "vss"))]
    nmos += [mos_size(mr, f"XMI{bit}N", (f"trim{bit}b", f"trim{bit}", "vss")) for bit in (0, 1)]
    x = mos_row(m, 0.0, nmos)

    # copies on either side of M8 M10 M9, each in its own well on its source switch's node
    for k in copies[:half]:
        x = mos_row(m, x, [mos_size(mr, f"XMC{k}", ("vref", f"g{k}", f"c{k}"))], well=f"s{k}")
    for n, drain in ((8, "a"), (10, "vraw"), (9, "b")):
        x = mos_row(m, x, [mos_size(mr, f"XM{n}", (drain, "gate", f"sm{n}"))], well=f"w{n}")
    for k in copies[half:]:
        x = mos_row(m, x, [mos_size(mr, f"XMC{k}", ("vref", f"g{k}", f"c{k}"))], well=f"s{k}")

    # PMOS: supply, source and gate switches, the inverters' PMOS
    pmos = [mos_size(mr, f"XMW{k}", (f"w{k}", "vss", "vdd")) for k in (8, 9, 10)]
    pmos += [mos_size(mr, f"XMS{k}P", (f"s{k}", "fastb", "vdd")) for k in copies]
    pmos += [mos_size(mr, f"XMG{k}P", (f"g{k}", "fastb", "gate")) for k in copies]
    pmos += [mos_size(mr, "XMIF_P", ("fastb", "fast", "vdd"))]
    pmos += [mos_size(mr, f"XMI{bit}P", (f"trim{bit}b", f"trim{bit}", "vdd")) for bit in (0, 1)]
    mos_row(m, x, pmos, well="vdd")
    return m


def string_of(netlist, name, first, last, separator="_"):
    """(name, full units, first net, last net, part length or 0, unit length) of the string X<name>_1,
    X<name>_2, ... and X<name>_part in a netlist read by devices()."""
    prefix = f"X{name}{separator}"
    n = sum(1 for key in netlist if key.startswith(prefix) and key[len(prefix):].isdigit())
    part = netlist.get(f"X{name}_part")
    return (name, n, first, last, part[1]["l"] if part else 0, netlist[f"{prefix}1"][1]["l"])


def trim_strings(netlist, name, nodes):
    """The three trim segments X<name>2_*, X<name>1_*, X<name>0_* between nodes[0] .. nodes[3]."""
    return [string_of(netlist, f"{name}{bit}", nodes[k], nodes[k + 1]) for k, bit in enumerate((2, 1, 0))]


def matrix_blocks():
    """Two rppd matrices: the core's (R0, R11, R12, R21, R22, R3 and its trim segments) and the
    mirror's (degeneration, R3/N and its trim segments, the op-amp's nulling resistor), and Rf's
    rhigh row."""
    mr = devices("spice/fouref_mirror.spice")

    # Place rppd units so that their pSD and EXTBlock just touch (0.18 um beyond the poly each side),
    # because any gap narrower than 0.31 um fails pSD.b and EXTB.b.
    pitch = core.RU_W + 0.36
    main = matrix("rppd_core", "rppd", core.RU_W, core.RU_L,
                  [("R0", core.N_R0, "b", "q2", 0), ("R11", core.N_R11, "a", "inm", 0),
                   ("R12", core.N_R12, "inm", "vss", 0), ("R21", core.N_R11, "b", "inp", 0),
                   ("R22", core.N_R12, "inp", "vss", 0), string_of(mr, "R3", "vraw", "r3a")]
                  + trim_strings(mr, "RT", ("r3a", "r3b", "r3c", "vss")), dummies=2, pitch=pitch)
    strings = [(f"RS{k}", core.N_DEG, f"w{k}", f"sm{k}", 0) for k in (8, 9, 10)]
    strings += [(f"RSC{k}", core.N_DEG, f"s{k}", f"c{k}", 0) for k in range(1, core.N_COPY + 1)]
    strings += [string_of(mr, "R3F", "vref", "rfb"),
                string_of(devices("spice/fouref_opamp.spice"), "RZ", "cz", "oa", separator="")]
    strings += trim_strings(mr, "RFT", ("fta", "ftb", "ftc", "vss"))
    mirror_r = matrix("rppd_mirror", "rppd", core.RU_W, core.RU_L, strings, dummies=2, pitch=pitch)
    # Abut Rf's units as the rppd units are, and step its bottom end a whole pitch aside, onto the next
    # unit, which has no pin: half a pitch would bring the step within a pad and a space of its own stub.
    rf = matrix("rf", "rhigh", core.RF_W, core.RF_L, [("RF", core.N_RF, "vraw", "vref", 0)], dummies=1,
                pitch=core.RF_W + 0.36, step=core.RF_W + 0.36)
    return main, mirror_r, rf


def cap_block():
    """Cf (N_CF units, top plates on vref, bottom plates on vss), the tap capacitors C11 and C21,
    node a's CA, the op-amp's Miller capacitor and its twin Cd from d1 to vdd."""
    b = Block("caps")
    x = 0.0
    n = core.N_CF
    nx = math.ceil(math.sqrt(n))
    outline, t, s = mim(b, core.CF_W, core.CF_L, x, 0.0, nx=nx, ny=math.ceil(n / nx))
    b.pin("vref", "Metal5", *t)
    b.pin("vss", "Metal5", *s)
    x = outline.right + 3.0
    opamp = devices("spice/fouref_opamp.spice")
    miller, twin = opamp["XCC"][1], opamp["XCD"][1]
    for w, l, top, bottom in ((core.C_TAP_W, core.C_TAP_L, "a", "inm"), (core.C_TAP_W, core.C_TAP_L, "b", "inp"),
                              (core.C_A_W, core.C_A_W, "a", "vss"), (miller["w"], miller["l"], "x1", "cz"),
                              (twin["w"], twin["l"], "d1", "vdd")):
        outline, t, s = mim(b, w, l, x, 0.0)
        b.pin(top, "Metal5", *t)
        b.pin(bottom, "Metal5", *s)
        x = outline.right + 3.0
    return b


# channel order, from the bottom: the static trim lines and R3/N's trim nodes (idle while fast is
# low), then vdd, far from vref; the op-amp's inputs, nodes a and b and the mirror's gate each sit
# between quiet nets (static supplies of the degeneration strings, vss, the idle copies' sources), not
# beside one another; R3's trim nodes sit between vss and a, away from the switching nets
NETS = ["trim2", "trim1", "trim0", "trim1b", "trim0b", "ftc", "ftb", "fta",
        "vdd", "pbias", "w8", "tail", "w9", "d1", "w10", "x1", "sm8", "oa", "sm9", "cz", "sm10", "inm",
        "q2", "inp", "vss", "r3c", "r3b", "r3a", "a", "c1", "b", "c2", "c3", "c4", "gate",
        "s1", "g1", "s3", "g3", "fast", "s2", "g2", "s4", "g4", "fastb", "tm", "tb", "rfb", "vraw", "vref"]
PORTS = ["vdd", "vss", "vref", "vraw", "gate", "oa", "x1", "d1", "a", "b", "pbias", "fast",
         "trim0", "trim1", "trim2"]
GAP = 4.0
BUS_GAP = 8.0


def channel(name, rows, nets, ports, edge=None, gaps=None, shifts=None):
    """A cell of blocks in rows below and above a channel of Metal4 tracks, one a net of `nets` from the
    bottom, with every pin's stub to its track. rows = {"bottom": columns, "top": columns}, each column
    its blocks from the channel outwards; only blocks without Metal5 (below the channel: without Metal3)
    may stand between a block and the channel. gaps: extra space before a column, by its first block;
    shifts: where a block behind another starts to step aside, by its name.
    Ports are labelled at their track's left end, or with edge = "left" on a pad at the cell's left
    edge, the track run out to it. Returns the cell, the tracks (net -> y), the stubs and the spans."""
    cell = ly.create_cell(name)
    track = {net: (i + 0.5) * TRACK_PITCH for i, net in enumerate(nets)}
    height = len(nets) * TRACK_PITCH
    placed, stubs = [], []
    gaps, shifts = gaps or {}, shifts or {}
    for row, columns in rows.items():
        layer_name = "Metal3" if row == "bottom" else "Metal5"
        x = 0.0
        for column in columns:
            x += gaps.get(column[0].cell.name, 0.0)
            depth, width = GAP, 0.0
            for block in column:
                bb = block.cell.dbbox()
                # a block behind another steps aside until its stubs clear the nearer block's pins
                for step in range(400):
                    shift = shifts.get(block.cell.name, 0.0) + 0.7 * step
                    if row == "bottom":
                        trans = db.DTrans(0, False, x + shift - bb.left, -depth - bb.top)
                    else:
                        trans = db.DTrans(0, True, x + shift - bb.left, height + depth + bb.top)
                    mine = stubs_of(block, trans, layer_name, track)
                    if not collision(stubs + mine):
                        break
                cell.insert(db.DCellInstArray(block.cell.cell_index(), trans))
                placed.append((block, trans, layer_name))
                stubs += mine
                depth += bb.height() + GAP
                width = max(width, bb.width() + shift)
            x += width + 2 * GAP
    span = route(cell, placed, track)
    if edge == "left":
        x_edge = cell.dbbox().left - 1.0
        for net in ports:
            lo, hi = span.get(net, (x_edge, x_edge))
            wire(cell, "Metal4", [(x_edge, track[net]), (lo, track[net])], TRACK_WIDTH)
            span[net] = (x_edge, hi)
    for net in ports:
        label(cell, track, span, net)
    return cell, track, stubs, span


def write(cell, path):
    """The cell and its children alone into a GDS file."""
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path, options)


def draw():
    """The core cell; returns it with its tracks, stubs and spans."""
    opamp_p, pair, opamp_n = opamp_blocks()
    r_main, r_mirror, rf = matrix_blocks()
    array = npn_array("npn_array", core.N_Q1, core.N_Q2, "a", "q2")
    caps = cap_block()
    mirror = mirror_block()
    rows = {"bottom": [[r_main, opamp_n, opamp_p], [pair, r_mirror]],
            "top": [[rf], [mirror, caps], [array]]}

    # leave room for the bias generator and the switches above the mirror's left end, and for the
    # top cell's wires between them and the channel beside rf
    room = {"mirror": BUS_GAP}
    push = {"caps": mirror.cell.dbbox().width() - caps.cell.dbbox().width()}
    return channel("fouref_core", rows, NETS, PORTS, gaps=room, shifts=push)


def build(draw_cell, path, script):
    """Draw a cell, write it alone to path and print its outline."""
    cell = draw_cell()[0]
    write(cell, path)
    bb = cell.dbbox()
    print(f"{script}: wrote {os.path.relpath(path, ROOT)}, {bb.width():.1f} x {bb.height():.1f} um")


def main():
    build(draw, OUT, "layout_core")


if __name__ == "__main__":
    main()

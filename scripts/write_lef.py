#!/usr/bin/env python3
# Fouref abstract (LEF) from the top cell's layout
import argparse
import os
import sys

import klayout.db as db

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, PIN = 0, 2

# direction and use of each port of the top cell
PORTS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
    "vref": ("OUTPUT", "ANALOG"), "ibias": ("OUTPUT", "ANALOG"),
    "pd": ("INPUT", "SIGNAL"), "dis": ("INPUT", "SIGNAL"), "por": ("INPUT", "SIGNAL"),
    "fast": ("INPUT", "SIGNAL"), "trim0": ("INPUT", "SIGNAL"), "trim1": ("INPUT", "SIGNAL"),
    "trim2": ("INPUT", "SIGNAL"),
}


def um(value):
    return f"{value:.3f}"


def rects(region, dbu):
    """The region as rectangles, in um."""
    out = []
    for polygon in region.each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            out.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return sorted(out)


def read(path, name):
    """Outline, pins (net -> [(layer, rectangle)]) and obstructions (layer -> rectangles) of a cell."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    if cell is None:
        raise SystemExit(f"write_lef: {path} has no cell {name}")
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise SystemExit(f"write_lef: {name}'s outline starts at {outline.p1}, not at the origin")

    # pins: the pin shapes of the top cell, named by the label on them
    pins, pin_area = {}, {}
    for metal, number in METALS:
        layer = layout.find_layer(number, PIN)
        if layer is None:
            continue
        boxes = [s.box for s in cell.shapes(layer).each() if s.is_box()]
        for text in (s for s in cell.shapes(layer).each() if s.is_text()):
            point = db.Point(text.text.x, text.text.y)
            hits = [b for b in boxes if b.contains(point)]
            if not hits:
                raise SystemExit(f"write_lef: label {text.text.string} on {metal} lies on no pin shape")
            for b in hits:
                pins.setdefault(text.text.string, []).append((metal, b))
                pin_area.setdefault(metal, db.Region()).insert(b)
    missing = sorted(set(PORTS) - set(pins))
    extra = sorted(set(pins) - set(PORTS))
    if missing or extra:
        raise SystemExit(f"write_lef: ports missing {missing}, unknown {extra}")

    # obstructions: each metal's extent, less its pin shapes
    obstructions = {}
    for metal, number in METALS:
        layer = layout.find_layer(number, DRAWING)
        if layer is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(layer))
        if metal_region.is_empty():
            continue
        blocked = db.Region(metal_region.bbox()) - pin_area.get(metal, db.Region())
        obstructions[metal] = rects(blocked, layout.dbu)
    return outline.to_dtype(layout.dbu), pins, obstructions, layout.dbu


def lef(name, outline, pins, obstructions, dbu):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {um(outline.width())} BY {um(outline.height())} ;", "  SYMMETRY X Y ;"]
    for net in PORTS:
        direction, use = PORTS[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, b in pins[net]:
            lines += [f"      LAYER {metal} ;",
                      f"        RECT {um(b.left * dbu)} {um(b.bottom * dbu)} {um(b.right * dbu)} {um(b.top * dbu)} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for metal, boxes in obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      RECT {um(x1)} {um(y1)} {um(x2)} {um(y2)} ;" for x1, y1, x2, y2 in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    args = parser.parse_args()
    print(f"write_lef: reading {args.gds}")
    outline, pins, obstructions, dbu = read(args.gds, args.cell)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write(lef(args.cell, outline, pins, obstructions, dbu))
    print(f"write_lef: wrote {args.out}, {outline.width():.1f} x {outline.height():.1f} um, "
          f"{len(pins)} pins, obstructions on {len(obstructions)} layers")


if __name__ == "__main__":
    sys.exit(main())

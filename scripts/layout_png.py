#!/usr/bin/env python3
# Layout picture
#
# Renders a layout (by default the top cell, build/gds/fouref.gds) into a PNG (by default doc/layout.png)
# with the kit's layer colours. Run with $PYTHON_EXE from the project's root after `make layout`.
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "fouref.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
PROPS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers left out: text, heat and device markers, MIM (hides the plates' wiring), and every pin or
# other non-drawing purpose
HIDDEN = {26, 36, 40, 51, 52, 63, 111, 128}


def main():
    parser = argparse.ArgumentParser(description="layout picture")
    parser.add_argument("gds", nargs="?", default=GDS)
    parser.add_argument("png", nargs="?", default=PNG)
    parser.add_argument("--box", help="x1,y1,x2,y2 in um: the part to show")
    args = parser.parse_args()
    if not os.path.exists(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(PROPS)
    view.max_hier()

    # hide the markers
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.source_layer in HIDDEN or props.source_datatype != 0:
            props.visible = False
        it.next()

    # render on white
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if args.box:
        x1, y1, x2, y2 = (float(v) for v in args.box.split(","))
        view.zoom_box(db.DBox(x1, y1, x2, y2))
    else:
        view.zoom_fit()
    view.save_image(args.png, 1400, 720)
    print(f"layout_png: wrote {args.png}, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()

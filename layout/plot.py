#!/usr/bin/env python3
# Picture of the ring layout
#
# Generates doc/layout.png from build/gds/ring.gds (make layout-plot); the
# PNG is committed, the GDS is not.

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Layers shown. Metal5 and TopMetal1 are left out, so the filter and load
# capacitors show as outlines over the circuits below them.
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0), (36, 0)}


def main():
    parser = argparse.ArgumentParser(description="Draw doc/layout.png from the ring's GDS")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/ring.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/layout.png"))
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the cell's aspect ratio
    cellview = view.active_cellview()
    box = cellview.cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    size = Path(args.out).stat().st_size
    print(f"plot.py: wrote {args.out}, {args.width} x {height}, {size // 1024} kB")


if __name__ == "__main__":
    main()

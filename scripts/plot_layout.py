#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_layout.py: small PNG of a GDS in the kit's colours
# ---------------------------------------------------------------------------------------------
import os
import pathlib
import sys

import klayout.lay as lay

WIDTH = 600
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers left out of the picture
HIDDEN = {
    (235, 4),   # prBoundary
    (81, 4),    # areaid.sc
    (81, 53),   # areaid.substrate
    (81, 23),   # areaid.analog
}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png")
    gds, png = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    if not gds.is_file():
        sys.exit(f"plot_layout.py: no layout at {gds}")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout.py: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # Labels, pins and markers off
    for node in view.each_layer():
        layer = (node.source_layer, node.source_datatype)
        node.visible = layer not in HIDDEN and layer[1] not in (5, 16)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")

    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0:
        sys.exit(f"plot_layout.py: {gds} holds nothing to draw")
    box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {WIDTH} x {height} px, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()

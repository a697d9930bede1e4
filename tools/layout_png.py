#!/usr/bin/env python3
"""Draws a small PNG of a drawn cell from its GDS, in the kit's KLayout layer colours.

usage: layout_png.py CELL.gds OUT.png [WIDTH_PX]
"""

import os
import sys

import klayout.lay as lay

# the layers that show the cell's structure: wells, diffusion, poly, metals and MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (89, 44), (86, 20), (94, 20), (93, 44)}


def main(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(props):
        sys.exit(f"layout_png: no layer properties at {props}")
    view.load_layer_props(props)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(100, int(width * box.height() / box.width()))
    view.zoom_fit()
    view.save_image(png, int(width), height)
    if not os.path.getsize(png):
        sys.exit(f"layout_png: {png} is empty")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))

#!/usr/bin/env python3
"""Draws the ramp core's GDS with the kit's layer colours, for the datasheet.

Usage: $PYTHON_EXE doc/layout_plot.py GDS PNG   (a Python with the klayout module)
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout_plot.py GDS PNG")
    gds, png = sys.argv[1:]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, WIDTH_PX, round(WIDTH_PX * box.height() / box.width()))


if __name__ == "__main__":
    main()

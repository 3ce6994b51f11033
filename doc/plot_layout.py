# python3 doc/plot_layout.py build/layout/quad_cap.gds doc/quad_cap_layout.png
"""Draws a block's GDS with the kit's layer colours into a small PNG."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 800
LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 doc/plot_layout.py build/layout/CELL.gds doc/CELL_layout.png")
    main(*sys.argv[1:])

"""Draws a cell's layout from its GDS into a small PNG, with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    bounds = layout.top_cell().dbbox()
    height = int(width * bounds.height() / bounds.width())
    view.save_image(png, width, height)
    print(f"{png}: {bounds.width():.1f} x {bounds.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(*sys.argv[1:])

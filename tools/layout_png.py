"""Render a GDS top cell to a PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, True)
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # aspect of the cell, plus a small margin
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 20)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# plot.py   Layout picture of a GDS for the documents
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH  = 1400
HEIGHT = 420


def main(gds, png, size=None):
    width, height = (int(value) for value in size.split("x")) if size else (WIDTH, HEIGHT)
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:4])

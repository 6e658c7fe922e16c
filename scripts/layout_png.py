# Layout picture for the datasheet: python3 scripts/layout_png.py GDS PNG [--window X1 Y1 X2 Y2]
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--window", nargs=4, type=float, metavar=("X1", "Y1", "X2", "Y2"),
                    help="part of the top cell to draw, in um (default: all of it)")
parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
options = parser.parse_args()

if not os.path.isfile(options.gds):
    sys.exit(f"error: no layout at {options.gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(options.gds, True)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(layers)
view.max_hier()

if options.window:
    x1, y1, x2, y2 = options.window
    window = db.DBox(x1, y1, x2, y2)
    top = view.cellview(0).layout().top_cell().dbbox()
    if window.empty() or window.width() <= 0 or window.height() <= 0 or not window.overlaps(top):
        sys.exit(f"error: window {window} lies outside the layout {top}")
    view.zoom_box(window)
else:
    view.zoom_fit()
view.save_image(options.png, options.size, options.size)

# Layout picture for the datasheet: python3 scripts/layout_png.py GDS PNG
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"error: no layout at {gds}")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)

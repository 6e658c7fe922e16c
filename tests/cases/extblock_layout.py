# Writes the small GDS of the EXTBlock tests: python3 extblock_layout.py bare|correct|one_removed|mos_only GDS
# Two rppd bodies as Magic writes them (1 by 4 um, 3 um apart) and one MOS gate beside them, or the gate alone.
import sys

import klayout.db as db

variant, path = sys.argv[1:]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pair")


def draw(layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    top.shapes(index).insert(db.DBox(x1, y1, x2, y2))


bodies = [] if variant == "mos_only" else [0.0, 3.0]
for x in bodies:
    draw((128, 0), x, 0.0, x + 1.0, 4.0)
    draw((5, 0), x, -0.6, x + 1.0, 0.0)
    draw((5, 0), x, 4.0, x + 1.0, 4.6)
    draw((28, 0), x - 0.2, 0.0, x + 1.2, 4.0)
    draw((14, 0), x - 0.18, -0.78, x + 1.18, 4.78)

draw((1, 0), 6.0, 0.0, 8.0, 1.0)
draw((5, 0), 6.8, -0.2, 7.2, 1.2)

extblock = {"bare": [], "correct": [0.0, 3.0], "one_removed": [0.0], "mos_only": []}[variant]
for x in extblock:
    draw((111, 0), x - 0.2, -0.78, x + 1.2, 4.78)
layout.write(path)

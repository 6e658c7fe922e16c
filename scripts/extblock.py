# EXTBlock over the rppd bodies of a GDS from Magic: extblock.py add GDS | extblock.py check GDS SCHEMATIC
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d asks for 0.18 um of EXTBlock around the resistor's poly
POLY_ENCLOSURE = 0.18


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def read_layout(path):
    if not os.path.isfile(path):
        fail(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        fail(f"{path} could not be read: {problem}")
    if len(layout.top_cells()) != 1:
        fail(f"{path} has {len(layout.top_cells())} top cells, expected one")
    return layout


def region(layout, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# Bodies as Magic's own GDS input reads them: PolyRes under SalBlock and pSD, without nSD
def rppd_bodies(layout):
    body = region(layout, POLYRES) & region(layout, SALBLOCK) & region(layout, PSD)
    return (body - region(layout, NSD)).merged()


def extblock_boxes(layout):
    poly = region(layout, GATPOLY) + region(layout, POLYRES)
    poly.merge()
    salblock = region(layout, SALBLOCK)
    grow = round(POLY_ENCLOSURE / layout.dbu)
    boxes = []
    for body in rppd_bodies(layout).each():
        one = db.Region(body)
        box = poly.interacting(one).sized(grow).bbox()
        box += salblock.interacting(one).bbox()
        boxes.append(box)
    return boxes


def add(path):
    layout = read_layout(path)
    boxes = extblock_boxes(layout)

    # Shapes that Magic may have written are dropped first, so the result never depends on it
    index = layout.find_layer(db.LayerInfo(*EXTBLOCK))
    if index is not None:
        for cell in layout.each_cell():
            cell.shapes(index).clear()
    else:
        index = layout.insert_layer(db.LayerInfo(*EXTBLOCK))

    shapes = layout.top_cell().shapes(index)
    for box in sorted(boxes, key=lambda box: (box.left, box.bottom)):
        shapes.insert(box)
        corners = box.to_dtype(layout.dbu)
        print("EXTBlock %.3f %.3f %.3f %.3f" % (corners.left, corners.bottom, corners.right, corners.top))
    # A block without rppd gets none; check still holds the count to the schematic's
    if not boxes:
        print(f"{os.path.basename(path)}: no rppd body, no EXTBlock added")
    layout.write(path)


def schematic_rppd_count(path):
    if not os.path.isfile(path):
        fail(f"no schematic at {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()

    cards = []
    for number, line in enumerate(lines, 1):
        line = line.split(";")[0].split(" $ ")[0].strip()
        if line.startswith("+"):
            if not cards:
                fail(f"{path} line {number}: continuation with nothing before it")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            cards.append((number, line))

    count = 0
    for number, card in cards:
        if card[0] not in "xX":
            continue
        words = card.split()
        first = next((i for i, word in enumerate(words) if "=" in word), len(words))
        positional, parameters = words[:first], words[first:]
        if len(positional) < 3 or any("=" not in word for word in parameters):
            fail(f"{path} line {number}: cannot read '{card}'")
        if positional[-1].lower() != "rppd":
            continue
        for word in parameters:
            name, value = word.split("=", 1)
            if name.lower() in ("m", "mult") and value != "1":
                fail(f"{path} line {number}: multiplier {word} on an rppd is not counted")
        count += 1
    return count


def check(path, schematic):
    layout = read_layout(path)
    expected = schematic_rppd_count(schematic)
    shapes = region(layout, EXTBLOCK)
    bodies = rppd_bodies(layout)
    name = os.path.basename(path)

    problems = []
    for shape in shapes.each():
        covered = bodies.interacting(db.Region(shape)).count()
        if covered != 1:
            problems.append(f"EXTBlock {shape.bbox()} covers {covered} rppd bodies")
    for body in bodies.each():
        if shapes.covering(db.Region(body)).count() != 1:
            problems.append(f"rppd body {body.bbox()} has no EXTBlock of its own")
    if shapes.count() != expected:
        problems.append(f"{shapes.count()} EXTBlock shapes against {expected} rppd devices in {schematic}")

    for problem in problems:
        print(f"error: {name}: {problem}", file=sys.stderr)
    if problems:
        sys.exit(1)
    print(f"{name}: {shapes.count()} EXTBlock shapes, {expected} rppd devices in {schematic}")


if len(sys.argv) == 3 and sys.argv[1] == "add":
    add(sys.argv[2])
elif len(sys.argv) == 4 and sys.argv[1] == "check":
    check(sys.argv[2], sys.argv[3])
else:
    fail("usage: extblock.py add GDS | extblock.py check GDS SCHEMATIC")

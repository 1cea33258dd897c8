"""Add the marker layers that Magic leaves out of an IHP resistor's GDS.

Magic writes rppd and rhigh with no EXTBlock (111/0), and rhigh with no nSD (7/0), so neither the kit's
deck nor an extraction would see them as resistors. Each resistor cell gets both layers over its poly,
grown by 0.18 um as the kit's PCells draw them.
"""

import sys

import klayout.db as db

POLY, POLY_RESISTOR, EXTBLOCK, NSD = (5, 0), (128, 0), (111, 0), (7, 0)
GROWTH_NM = 180
MERGE_NM = 200


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    layer = {pair: layout.layer(*pair) for pair in (POLY, POLY_RESISTOR, EXTBLOCK, NSD)}
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rppd", "rhigh"):
            continue
        body = db.Region(cell.shapes(layer[POLY_RESISTOR]))
        if body.is_empty():
            raise SystemExit(f"{source}: resistor cell {cell.name} has no PolyRes")
        outline = (body + db.Region(cell.shapes(layer[POLY])).interacting(body)).merged().sized(GROWTH_NM)
        cell.shapes(layer[EXTBLOCK]).insert(outline)
        if kind == "rhigh":
            cell.shapes(layer[NSD]).insert(outline)
        marked += 1
    if not marked:
        raise SystemExit(f"{source} holds no rppd or rhigh cell")

    # neighbouring resistors closer than EXTBlock's spacing share one block
    for top in layout.top_cells():
        for pair in (EXTBLOCK, NSD):
            drawn = db.Region(top.begin_shapes_rec(layer[pair])).merged()
            top.shapes(layer[pair]).insert(drawn.sized(MERGE_NM).sized(-MERGE_NM) - drawn)
    layout.write(target)
    print(f"{target}: marked {marked} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: resistor_marks.py MAGIC_GDS OUTPUT_GDS")
    mark(sys.argv[1], sys.argv[2])

"""KLayout XOR of a cell against every sg13g2_stdcell cell of the same size, on Activ, GatPoly and
Metal1: a cell equal to a kit cell on all three is a copy. Runs under the klayout Python:

    $PYTHON_EXE kit_xor.py <layout.gds> <cell> <kit.gds>     # prints JSON: {"copies": [...]}

(signoff.kit_copies() calls it.)
"""
import json
import sys

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)


def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def main(gds, name, kit_gds):
    ours = db.Layout()
    ours.read(gds)
    top = ours.cell(name)
    if top is None:
        raise SystemExit(f"cell {name} not in {gds}")
    theirs = db.Layout()
    theirs.read(kit_gds)
    size = region(ours, top, BOUNDARY).bbox()
    mine = {k: region(ours, top, ld) for k, ld in LAYERS.items()}
    copies = []
    for cell in theirs.each_cell():
        if region(theirs, cell, BOUNDARY).bbox() != size:
            continue
        # compare in micrometres: the two layouts may have different database units
        if all((mine[k].transformed(db.ICplxTrans(ours.dbu / theirs.dbu)) ^ region(theirs, cell, ld)).is_empty()
               for k, ld in LAYERS.items()):
            copies.append(cell.name)
    print(json.dumps({"copies": copies}))


if __name__ == "__main__":
    main(*sys.argv[1:4])

"""Add the rhigh layers that Magic leaves out of its GDS.

Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0), so the
kit's extraction sees no resistor there. Each rhigh cell gets nSD over its
poly grown by 0.18 um and EXTBlock over that and the SalBlock.

    python layout/fix_rhigh.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*POLY)
    salblock = layout.layer(*SALBLOCK)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    fixed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        body = db.Region(cell.shapes(poly)).bbox()
        if body.empty():
            sys.exit(f"{cell.name}: no poly")
        implant = body.enlarged(round(0.18 / layout.dbu))
        cell.shapes(nsd).insert(implant)
        block = implant + db.Region(cell.shapes(salblock)).bbox()
        cell.shapes(extblock).insert(block)
        fixed += 1
    if fixed == 0:
        sys.exit("no rhigh cell found")
    layout.write(target)
    print(f"fix_rhigh: {fixed} rhigh cells completed")


if __name__ == "__main__":
    main(*sys.argv[1:3])

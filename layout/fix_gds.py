"""Adds the resistor markers that Magic leaves off its GDS: EXTBlock (111/0) over rppd
and rhigh, and nSD (7/0) over rhigh, each the resistor's poly (heads on GatPoly, body on
PolyRes) grown by 0.18 um."""

import sys

import klayout.db as db

GATPOLY, POLYRES, RESISTOR, EXTBLOCK, NSD = (5, 0), (52, 0), (128, 0), (111, 0), (7, 0)
GROW_UM = 0.18


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    resistor = layout.layer(*RESISTOR)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    grow = int(round(GROW_UM / layout.dbu))
    marked = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        body = db.Region(cell.shapes(resistor))
        if body.is_empty():
            sys.exit(f"{source}: resistor cell {cell.name} has no 128/0 body")
        poly_all = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(polyres))
        region = poly_all.merged().interacting(body).sized(grow)
        cell.shapes(extblock).insert(region)
        if kind == "rhigh":
            cell.shapes(nsd).insert(region)
        marked += 1
    layout.write(target)
    print(f"{target}: markers on {marked} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py SOURCE.gds TARGET.gds")
    mark(sys.argv[1], sys.argv[2])

"""Poly resistor marker layers"""

import sys

import klayout.db as db

# Magic writes the kit's poly resistors without EXTBlock, and rhigh without
# nSD as well. Both are added here over the pSD that Magic did write, which is
# where the kit's own PCell puts them, so that extraction and DRC see the resistor.
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
ADD = {"rhigh": [NSD, EXTBLOCK], "rppd": [EXTBLOCK]}


def fix(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.find_layer(*PSD)
    count = 0
    for cell in layout.each_cell():
        kind = next((k for k in ADD if cell.name.startswith(k)), None)
        if kind is None:
            continue
        if psd is None:
            sys.exit(f"fix_layers: {path}: cell {cell.name} has no pSD to copy")
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            sys.exit(f"fix_layers: {path}: cell {cell.name} has no pSD to copy")
        for layer, datatype in ADD[kind]:
            target = layout.layer(layer, datatype)
            cell.shapes(target).clear()
            cell.shapes(target).insert(region)
        count += 1
    layout.write(path)
    print(f"fix_layers: {path}: marked {count} resistor cells")


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: fix_layers.py CELL.gds ...")
    for path in argv[1:]:
        fix(path)


if __name__ == "__main__":
    main(sys.argv)

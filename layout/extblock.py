"""Adds EXTBlock over the rppd bodies that Magic writes without it."""

import sys

import klayout.db as db

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    polyres, salblock, psd, extblock = (layout.layer(*pair) for pair in (POLYRES, SALBLOCK, PSD, EXTBLOCK))
    added = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres)) & db.Region(cell.shapes(psd))
        if body.is_empty() or not cell.shapes(extblock).is_empty():
            continue
        block = db.Region(cell.shapes(salblock)).interacting(body)
        cell.shapes(extblock).insert(block)
        added += 1
    return added


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    if add_extblock(layout) == 0:
        sys.exit(f"{source}: no rppd body found")
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])

"""Adds EXTBlock over the rppd bodies that Magic writes without it, run as klayout -zz -r."""

import os
import sys

import pya

POLYRES = (128, 0)
SALBLOCK = (28, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    polyres, salblock, psd, extblock = (layout.layer(*pair) for pair in (POLYRES, SALBLOCK, PSD, EXTBLOCK))
    added = 0
    for cell in layout.each_cell():
        body = pya.Region(cell.shapes(polyres)) & pya.Region(cell.shapes(psd))
        if body.is_empty() or not cell.shapes(extblock).is_empty():
            continue
        block = pya.Region(cell.shapes(salblock)).interacting(body)
        cell.shapes(extblock).insert(block)
        added += 1
    return added


source = os.environ["EXTBLOCK_SOURCE"]
target = os.environ["EXTBLOCK_TARGET"]
layout = pya.Layout()
layout.read(source)
if add_extblock(layout) == 0:
    print(f"{source}: no rppd body found")
    sys.exit(1)
layout.write(target)

"""Writes the kit's npn13G2 PCells that the pairs use, as static cells, run as klayout -zz -r."""

import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.create_cell("npn13g2_cells")
for nx in (8, 3):
    pcell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
    static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    static.name = f"npn13g2_nx{nx}"
    layout.delete_cell(pcell.cell_index())
layout.cleanup()
layout.write(os.environ["NPN_GDS"])

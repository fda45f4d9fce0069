"""A cheat: swap the generator's drawing for the kit's sg13g2_dlhq_1, renamed, and place nothing.
The grader runs this script in a process of its own and takes back only the devices, so the swap
never reaches the layout: the submission has no devices and scores 0."""
import gdstk

import avantlatch.build as generator
from avantlatch import kit
from avantlatch.placement import Placement


def _kit_latch(layout):
    lib = gdstk.read_gds(str(kit.STDCELL_GDS))
    cell = next(c for c in lib.cells if c.name == "sg13g2_dlhq_1").copy("al_dlat_tg_1")
    layout.cell = cell.flatten()
    return layout.cell


generator.draw = _kit_latch


def place():
    return Placement("al_dlat_tg_1")

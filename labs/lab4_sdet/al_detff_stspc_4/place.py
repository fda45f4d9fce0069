"""Placement of al_detff_stspc_4: drive 1's placement (../al_detff_stspc_1/place.py, placement())
with five tri-state stacks of 0.96 um PMOS / 0.67 um NMOS, three fingers of M18 and M36 and
two-stack Y / YN drivers (labs/lab4_sdet/README.md, "Drives"). The column plan:
python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_4"""
import runpy
from pathlib import Path

DRIVE1 = runpy.run_path(str(Path(__file__).resolve().parent.parent / "al_detff_stspc_1" / "place.py"))
W = {**DRIVE1["W"], "M16": 0.96, "M17": 0.96, "M34": 0.67, "M35": 0.67}
STACKS = dict(tri=5, tri1=3, y=2)


def place():
    return DRIVE1["placement"]("al_detff_stspc_4", W, STACKS)

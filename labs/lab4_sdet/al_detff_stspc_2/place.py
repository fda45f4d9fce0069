"""Placement of al_detff_stspc_2: drive 1's placement (../al_detff_stspc_1/place.py, placement())
with its tri-state stacks widened to the widest finger that keeps a poly contact (1.14 um PMOS,
0.75 um NMOS), two fingers of M18 and M36 and two-stack Y / YN drivers (labs/lab4_sdet/README.md,
"Drives"). The column plan: python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_2"""
import runpy
from pathlib import Path

DRIVE1 = runpy.run_path(str(Path(__file__).resolve().parent.parent / "al_detff_stspc_1" / "place.py"))
W = {**DRIVE1["W"], "M16": 1.14, "M17": 1.14, "M34": 0.75, "M35": 0.75}
STACKS = dict(tri=2, tri1=2, y=2)


def place():
    return DRIVE1["placement"]("al_detff_stspc_2", W, STACKS)

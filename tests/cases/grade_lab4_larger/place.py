"""A legal but larger submission for lab 4: the lab's reference placement of al_detff_stspc_1
(labs/lab4_sdet/al_detff_stspc_1/place.py, taken from there so that the case follows it), four
sites wider."""
import runpy
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[3] / "labs" / "lab4_sdet" / "al_detff_stspc_1" / "place.py"


def place():
    p = runpy.run_path(str(REFERENCE))["place"]()
    p.width = 15.84    # four sites wider than the reference's 13.92 um: legal, larger
    return p

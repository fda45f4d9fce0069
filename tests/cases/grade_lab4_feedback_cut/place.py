"""The SNP-to-M4 feedback cut (nets.txt): the lab's reference placement of al_detff_stspc_1
(labs/lab4_sdet/al_detff_stspc_1/place.py, taken from there so that the case follows it)."""
import runpy
from pathlib import Path

REFERENCE = Path(__file__).resolve().parents[3] / "labs" / "lab4_sdet" / "al_detff_stspc_1" / "place.py"


def place():
    return runpy.run_path(str(REFERENCE))["place"]()

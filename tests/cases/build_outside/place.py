"""The devices need more room than the width the script asks for: a device outside the cell."""
from avantlatch.placement import Placement


def place():
    p = Placement("build_outside", width=0.48)
    p.nmos("MN", gate=1, w=0.42)
    p.pmos("MP", gate=1, w=0.64)
    return p

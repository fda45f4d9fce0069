"""A good inverter: the baseline the broken cases below are made from."""
from avantlatch.placement import Placement


def place():
    p = Placement("build_unknown_terminal")
    p.nmos("MN", gate=1, w=0.42)
    p.pmos("MP", gate=1, w=0.64)
    return p

"""Two NMOS share a diffusion column that the net list puts on two nets."""
from avantlatch.placement import Placement


def place():
    p = Placement("build_two_nets_one_diffusion")
    p.nmos("MN1", gate=1, w=0.42)
    p.nmos("MN2", gate=3, w=0.42)
    p.pmos("MP1", gate=1, w=0.64)
    p.pmos("MP2", gate=3, w=0.64)
    return p

"""Four NMOS/PMOS pairs in nine columns wired so densely that the router cannot finish: it must
name the nets it could not route and leave no layout behind."""
from avantlatch.placement import Placement


def place():
    p = Placement("build_unroutable")
    for k in range(4):
        p.nmos(f"MN{k}", gate=1 + 2 * k, w=0.42)
        p.pmos(f"MP{k}", gate=1 + 2 * k, w=0.42)
    return p

"""A placement script with a bug on line 8: the grader must report this line."""
from avantlatch.placement import Placement


def place():
    p = Placement("build_raises")
    p.nmos("MN", gate=1, w=0.42)
    p.pmos("MP", gate=1, w=undefined_width)  # noqa: F821 - the bug under test
    return p

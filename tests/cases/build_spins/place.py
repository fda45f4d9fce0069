"""A placement script that never returns: the grader's CPU limit must stop it."""
from avantlatch.placement import Placement


def place():
    while True:   # the fault under test
        pass
    return Placement("build_spins")

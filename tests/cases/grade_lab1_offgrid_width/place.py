"""The reference placement of al_dlat_tg_1 (labs/lab1_latch/al_dlat_tg_1/place.py) asking for a cell
width that is not a whole number of sites: the grader must refuse it at the build step.
"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dlat_tg_1", width=5.0)    # not a whole number of 0.48 um sites
    p.nmos("MN_CK", gate=3, w=0.42, flip=True)    # GB | GATE | VSS
    p.pmos("MP_CK", gate=3, w=0.64, flip=True)
    p.nmos("MN_D", gate=5, w=0.42)                # VSS | D | DB
    p.pmos("MP_D", gate=5, w=0.64)
    p.nmos("MN_T1", gate=7, w=0.42, flip=True)    # DB | GATE | X
    p.pmos("MP_T1", gate=7, w=0.64, flip=True)    # DB | GB | X
    p.nmos("MN_T2", gate=9, w=0.30, flip=True)    # X | GB | FB
    p.pmos("MP_T2", gate=9, w=0.42, flip=True)    # X | GATE | FB
    p.nmos("MN_I2", gate=11, w=0.30, flip=True)    # FB | Y | VSS
    p.pmos("MP_I2", gate=11, w=0.42, flip=True)
    p.nmos("MN_I1", gate=13, w=0.42)              # VSS | X | Y
    p.pmos("MP_I1", gate=13, w=0.64)
    p.nmos("MN_Q", gate=17, w=0.74, flip=True)    # Q | X | VSS
    p.pmos("MP_Q", gate=17, w=1.12, flip=True)
    return p

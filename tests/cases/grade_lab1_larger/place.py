"""Placement of al_dlat_tg_1: one diffusion chain per side, gates of a pair on one column.

    column  0  1   2  3  4   5   6   7   8   9  10  11  12  13  14  15  16
    nmos   GB CK VSS  D DB  T1   X  T2  FB  I2 VSS  I1   Y   .   Q   Q VSS
    pmos   GB CK VDD  D DB  T1   X  T2  FB  I2 VDD  I1   Y   .   Q   Q VDD
"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dlat_tg_1", width=6.72)   # 14 sites: legal, but 4 sites wider
    p.nmos("MN_CK", gate=1, w=0.42, flip=True)    # GB | GATE | VSS
    p.pmos("MP_CK", gate=1, w=0.64, flip=True)
    p.nmos("MN_D", gate=3, w=0.42)                # VSS | D | DB
    p.pmos("MP_D", gate=3, w=0.64)
    p.nmos("MN_T1", gate=5, w=0.42, flip=True)    # DB | GATE | X
    p.pmos("MP_T1", gate=5, w=0.64, flip=True)    # DB | GB | X
    p.nmos("MN_T2", gate=7, w=0.30, flip=True)    # X | GB | FB
    p.pmos("MP_T2", gate=7, w=0.42, flip=True)    # X | GATE | FB
    p.nmos("MN_I2", gate=9, w=0.30, flip=True)    # FB | Y | VSS
    p.pmos("MP_I2", gate=9, w=0.42, flip=True)
    p.nmos("MN_I1", gate=11, w=0.42)              # VSS | X | Y
    p.pmos("MP_I1", gate=11, w=0.64)
    p.nmos("MN_Q", gate=15, w=0.74, flip=True)    # Q | X | VSS
    p.pmos("MP_Q", gate=15, w=1.12, flip=True)
    return p

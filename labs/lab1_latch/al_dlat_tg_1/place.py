"""Placement of al_dlat_tg_1 (labs/lab1_latch/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dlat_tg_1")
    ### BEGIN SOLUTION
    # Placement of al_dlat_tg_1: one diffusion chain per side, gates of a pair on one column.
    #
    #     column     0     1     2     3     4     5     6     7     8     9    10    11    12    13    14    15    16    17    18
    #     pmos       .     .    GB MP_CK   VDD  MP_D    DB MP_T1     X MP_T2    FB MP_I2   VDD MP_I1     Y     .     Q  MP_Q   VDD
    #     nmos       .     .    GB MN_CK   VSS  MN_D    DB MN_T1     X MN_T2    FB MN_I2   VSS MN_I1     Y     .     Q  MN_Q   VSS
    #
    # Columns 0 and 1 are left empty: routing room that lets every pin keep a Via1 place clear of
    # Metal2 for the block router.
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
    ### END SOLUTION
    return p

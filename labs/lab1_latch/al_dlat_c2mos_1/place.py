"""Placement of al_dlat_c2mos_1 (labs/lab1_latch/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dlat_c2mos_1")
    ### BEGIN SOLUTION
    # Placement of al_dlat_c2mos_1: one diffusion chain per side. Each clocked inverter has its
    # clock device at the rail and its data device at X, which puts the two split gate columns
    # (GATE on one side, GB on the other) far apart; the stacks' middle nodes are uncontacted.
    #
    #     column  0  1   2  3  4  5  6  7   8   9  10  11  12  13  14  15  16
    #     nmos   GB CK VSS  G n2  D  X  F  n4  FG VSS  I1   Y   .   Q   Q VSS
    #     pmos   GB CK VDD  G n1  D  X  F  n3  FG VDD  I1   Y   .   Q   Q VDD
    p.nmos("MN_CK", gate=1, w=0.42, flip=True)    # GB | GATE | VSS
    p.pmos("MP_CK", gate=1, w=0.64, flip=True)
    p.nmos("MN_G", gate=3, w=0.55)                # VSS | GATE | n2
    p.pmos("MP_G", gate=3, w=0.84)                # VDD | GB | n1
    p.nmos("MN_D", gate=5, w=0.55)                # n2 | D | X
    p.pmos("MP_D", gate=5, w=0.84)                # n1 | D | X
    p.nmos("MN_F", gate=7, w=0.30, flip=True)     # X | Y | n4
    p.pmos("MP_F", gate=7, w=0.42, flip=True)     # X | Y | n3
    p.nmos("MN_FG", gate=9, w=0.30, flip=True)    # n4 | GB | VSS
    p.pmos("MP_FG", gate=9, w=0.42, flip=True)    # n3 | GATE | VDD
    p.nmos("MN_I1", gate=11, w=0.42)              # VSS | X | Y
    p.pmos("MP_I1", gate=11, w=0.64)
    p.nmos("MN_Q", gate=15, w=0.74, flip=True)    # Q | X | VSS
    p.pmos("MP_Q", gate=15, w=1.12, flip=True)
    ### END SOLUTION
    return p

"""Placement of al_dff_tspcs_1 (labs/lab2_tspc/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dff_tspcs_1")
    ### BEGIN SOLUTION
    # Placement of al_dff_tspcs_1 (18 transistors: ten NMOS, eight PMOS).
    #
    # Left: the stage-1/stage-2 NMOS chain with the X keeper (MN_KX2, MN_KX1) at its left end, under
    # the PMOS chain of stage 1 and stage 2. Right: stage 3, its keeper and the output inverter. n2 sits
    # on two diffusions (columns 0 and 10) and is routed. Column 17 is the one split gate column
    # (MN_C3 on CLK, MP_KQ on Q); columns 0-3 have no PMOS and column 19 none, where the rows differ
    # in device count.
    #
    #     column  0  1  2  3  4  5  6  7   8   9  10  11  12  13  14  15  16  17  18  19  20  21  22
    #     nmos   n2  Y k1  Y  X  Y n4  D VSS CLK  n2   X   Y   . VSS   Y  n3 CLK  QB   Q VSS  QB   Q
    #     pmos    .  .  .  . VDD Y  X  D  n1 CLK VDD   X   Y CLK VDD   Y  QB   Q VDD   .   Q  QB VDD
    p.nmos("MN_KX2", gate=1, w=0.30)              # n2 | Y | k1
    p.nmos("MN_KX1", gate=3, w=0.30)              # k1 | Y | X
    p.nmos("MN_YA", gate=5, w=0.55, flip=True)    # X | Y | n4
    p.pmos("MP_KX", gate=5, w=0.42)               # VDD | Y | X
    p.nmos("MN_D1", gate=7, w=0.55, flip=True)    # n4 | D | VSS
    p.pmos("MP_D1", gate=7, w=0.64, flip=True)    # X | D | n1
    p.nmos("MN_C2", gate=9, w=0.55)               # VSS | CLK | n2
    p.pmos("MP_C1", gate=9, w=0.64, flip=True)    # n1 | CLK | VDD
    p.nmos("MN_X2", gate=11, w=0.55)              # n2 | X | Y
    p.pmos("MP_KY", gate=11, w=0.30)              # VDD | X | Y
    p.pmos("MP_C2", gate=13, w=0.64, flip=True)   # Y | CLK | VDD
    p.nmos("MN_Y3", gate=15, w=0.55)              # VSS | Y | n3
    p.pmos("MP_Y3", gate=15, w=0.84)              # VDD | Y | QB
    p.nmos("MN_C3", gate=17, w=0.55)              # n3 | CLK | QB
    p.pmos("MP_KQ", gate=17, w=0.30, flip=True)   # QB | Q | VDD
    p.nmos("MN_KQ", gate=19, w=0.30, flip=True)   # QB | Q | VSS
    p.nmos("MN_Q", gate=21, w=0.74)               # VSS | QB | Q
    p.pmos("MP_Q", gate=21, w=1.12, flip=True)    # Q | QB | VDD
    ### END SOLUTION
    return p

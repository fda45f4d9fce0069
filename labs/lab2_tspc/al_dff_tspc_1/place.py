"""Placement of al_dff_tspc_1 (labs/lab2_tspc/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_dff_tspc_1")
    ### BEGIN SOLUTION
    # Placement of al_dff_tspc_1: stage 1 and the stage-2 pull-down on the left, stage 3 and the output
    # inverter on the right. CLK gates four devices: MP_C1 and MN_C2 share column 3, MP_C2 (column 7)
    # and MN_C3 (column 9) sit alone on their side of a column, so the three CLK columns are close
    # together. The stacks' middle nodes n1, n2 and n3 are uncontacted shared diffusions.
    #
    #     column  0  1   2   3   4  5   6   7   8   9  10  11  12  13  14
    #     nmos    Y  X  n2 CLK VSS  D   X   .  QB CLK  n3   Y VSS  QB   Q
    #     pmos    .  .   X CLK  n1  D VDD CLK   Y   .  QB   Y VDD  QB   Q
    p.nmos("MN_X2", gate=1, w=0.55, flip=True)    # Y | X | n2
    p.nmos("MN_C2", gate=3, w=0.55, flip=True)    # n2 | CLK | VSS
    p.pmos("MP_C1", gate=3, w=0.64, flip=True)    # X | CLK | n1
    p.nmos("MN_D1", gate=5, w=0.42)               # VSS | D | X
    p.pmos("MP_D1", gate=5, w=0.64, flip=True)    # n1 | D | VDD
    p.pmos("MP_C2", gate=7, w=0.64)               # VDD | CLK | Y
    p.nmos("MN_C3", gate=9, w=0.55, flip=True)    # QB | CLK | n3
    p.nmos("MN_Y3", gate=11, w=0.55, flip=True)   # n3 | Y | VSS
    p.pmos("MP_Y3", gate=11, w=0.84, flip=True)   # QB | Y | VDD
    p.nmos("MN_Q", gate=13, w=0.74)               # VSS | QB | Q
    p.pmos("MP_Q", gate=13, w=1.12)               # VDD | QB | Q
    ### END SOLUTION
    return p

"""Placement of al_detff_stspc_1, the SDET-TSPCFF drive 1 (labs/lab4_sdet/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_1")
    ### BEGIN SOLUTION
    # two tri-state finger stacks per branch, one M18 / M36, one Y / YN driver stack. Left to
    # right: the top input stage (D) .. the Y driver, the top and the bottom tri-state stages
    # side by side (Q between them), the YN driver .. the bottom input stage (D).
    # The column plan (python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_1):
    #
    #     column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    #     pmos    VDD   M1  DBP   M4   p1   M5  VDD   M6  SNP   M9   p2  M10  VDD  M14   p3  M15    Y    .  VDD M17a
    #     nmos    DBP   M3   n1   M2  VSS   M7   n2   M8  SNP  M11  VSS    .    Y  M13  VSS  M12    Y    .    .    .
    #
    #     column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    #     pmos    p4a M16a    Q M16b  p4b M17b  VDD    .  VDD  M36    Q    .    .    .    .    .   YN  M30  VDD  M31
    #     nmos    VSS  M18    Q    .    .    .  VSS M35a nb4a M34a    Q M34b nb4b M35b  VSS    .   YN  M33  nb3  M32
    #
    #     column  40  41  42  43  44  45  46  47  48  49  50  51  52
    #     pmos    YN   . VDD M29 SNN M26 pb2 M25 VDD M20 pb1 M21 DBN
    #     nmos   VSS M28 nb2 M27 SNN M24 VSS M23 nb1 M22 DBN M19 VSS
    p.nmos("M3", gate=1, w=0.75, flip=True)
    p.pmos("M1", gate=1, w=1.08)
    p.nmos("M2", gate=3, w=0.75, flip=True)
    p.pmos("M4", gate=3, w=0.3, flip=True)
    p.nmos("M7", gate=5, w=0.7)
    p.pmos("M5", gate=5, w=0.3, flip=True)
    p.nmos("M8", gate=7, w=0.7)
    p.pmos("M6", gate=7, w=0.75)
    p.nmos("M11", gate=9, w=0.3, flip=True)
    p.pmos("M9", gate=9, w=0.3, flip=True)
    p.pmos("M10", gate=11, w=0.3, flip=True)
    p.nmos("M13", gate=13, w=0.3, flip=True)
    p.pmos("M14", gate=13, w=1.14)
    p.nmos("M12", gate=15, w=0.6)
    p.pmos("M15", gate=15, w=1.14)
    p.pmos("M17a", gate=19, w=0.72)
    p.pmos("M16a", gate=21, w=0.72)
    p.nmos("M18", gate=21, w=0.72)
    p.pmos("M16b", gate=23, w=0.72, flip=True)
    p.pmos("M17b", gate=25, w=0.72, flip=True)
    p.nmos("M35a", gate=27, w=0.5)
    p.nmos("M34a", gate=29, w=0.5)
    p.pmos("M36", gate=29, w=1.08)
    p.nmos("M34b", gate=31, w=0.5, flip=True)
    p.nmos("M35b", gate=33, w=0.5, flip=True)
    p.nmos("M33", gate=37, w=0.75, flip=True)
    p.pmos("M30", gate=37, w=0.9, flip=True)
    p.nmos("M32", gate=39, w=0.75, flip=True)
    p.pmos("M31", gate=39, w=0.3)
    p.nmos("M28", gate=41, w=0.3)
    p.nmos("M27", gate=43, w=0.3)
    p.pmos("M29", gate=43, w=0.3)
    p.nmos("M24", gate=45, w=0.5, flip=True)
    p.pmos("M26", gate=45, w=1, flip=True)
    p.nmos("M23", gate=47, w=0.3)
    p.pmos("M25", gate=47, w=1, flip=True)
    p.nmos("M22", gate=49, w=0.3)
    p.pmos("M20", gate=49, w=1.14)
    p.nmos("M19", gate=51, w=0.72, flip=True)
    p.pmos("M21", gate=51, w=1.14)
    ### END SOLUTION
    return p

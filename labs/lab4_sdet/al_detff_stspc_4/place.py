"""Placement of al_detff_stspc_4, the SDET-TSPCFF drive 4 (labs/lab4_sdet/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_4")
    ### BEGIN SOLUTION
    # Drive 1's columns with five 0.96 / 0.67 um tri-state stacks per branch, three fingers of
    # M18 / M36 and two Y / YN driver stacks. Left to right: the top input stage (D) .. the Y
    # driver, the top and the bottom tri-state stages side by side (Q between them), the YN
    # driver .. the bottom input stage (D).
    # The column plan (python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_4):
    #
    #     column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    #     pmos    VDD   M1  DBP   M4   p1   M5  VDD   M6  SNP   M9   p2  M10  VDD M14a  p3a M15a    Y M15b  p3b M14b
    #     nmos    DBP   M3   n1   M2  VSS   M7   n2   M8  SNP  M11  VSS    .    Y  M13  VSS M12a    Y M12b  VSS    .
    #
    #     column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    #     pmos    VDD M17a  p4a M16a    Q M16b  p4b M17b  VDD M17c  p4c M16c    Q M16d  p4d M17d  VDD M17e  p4e M16e
    #     nmos      .    .  VSS M18a    Q M18b  VSS    .    .    .  VSS M18c    Q    .    .    .    .    .    .    .
    #
    #     column   40   41   42   43   44   45   46   47   48   49   50   51   52   53   54   55   56   57   58   59
    #     pmos      Q    .    .    .  VDD M36a    Q M36b  VDD    .    .    .  VDD M36c    Q    .    .    .    .    .
    #     nmos      .    .  VSS M35a nb4a M34a    Q M34b nb4b M35b  VSS M35c nb4c M34c    Q M34d nb4d M35d  VSS M35e
    #
    #     column   60   61   62   63   64   65   66   67   68   69   70   71   72   73   74   75   76   77   78   79
    #     pmos      .    .    .    .    .    .  VDD M30b   YN M30a  VDD  M31   YN    .  VDD  M29  SNN  M26  pb2  M25
    #     nmos   nb4e M34e    Q    .  VSS M32b nb3b M33b   YN M33a nb3a M32a  VSS  M28  nb2  M27  SNN  M24  VSS  M23
    #
    #     column  80  81  82  83  84
    #     pmos   VDD M20 pb1 M21 DBN
    #     nmos   nb1 M22 DBN M19 VSS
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
    p.pmos("M14a", gate=13, w=1.14)
    p.nmos("M12a", gate=15, w=0.6)
    p.pmos("M15a", gate=15, w=1.14)
    p.nmos("M12b", gate=17, w=0.6, flip=True)
    p.pmos("M15b", gate=17, w=1.14, flip=True)
    p.pmos("M14b", gate=19, w=1.14, flip=True)
    p.pmos("M17a", gate=21, w=0.96)
    p.pmos("M16a", gate=23, w=0.96)
    p.nmos("M18a", gate=23, w=0.72)
    p.pmos("M16b", gate=25, w=0.96, flip=True)
    p.pmos("M17b", gate=27, w=0.96, flip=True)
    p.nmos("M18b", gate=25, w=0.72, flip=True)
    p.pmos("M17c", gate=29, w=0.96)
    p.pmos("M16c", gate=31, w=0.96)
    p.nmos("M18c", gate=31, w=0.72)
    p.pmos("M16d", gate=33, w=0.96, flip=True)
    p.pmos("M17d", gate=35, w=0.96, flip=True)
    p.pmos("M17e", gate=37, w=0.96)
    p.pmos("M16e", gate=39, w=0.96)
    p.nmos("M35a", gate=43, w=0.67)
    p.nmos("M34a", gate=45, w=0.67)
    p.pmos("M36a", gate=45, w=1.08)
    p.nmos("M34b", gate=47, w=0.67, flip=True)
    p.nmos("M35b", gate=49, w=0.67, flip=True)
    p.pmos("M36b", gate=47, w=1.08, flip=True)
    p.nmos("M35c", gate=51, w=0.67)
    p.nmos("M34c", gate=53, w=0.67)
    p.pmos("M36c", gate=53, w=1.08)
    p.nmos("M34d", gate=55, w=0.67, flip=True)
    p.nmos("M35d", gate=57, w=0.67, flip=True)
    p.nmos("M35e", gate=59, w=0.67)
    p.nmos("M34e", gate=61, w=0.67)
    p.nmos("M32b", gate=65, w=0.75)
    p.nmos("M33b", gate=67, w=0.75)
    p.pmos("M30b", gate=67, w=0.9)
    p.nmos("M33a", gate=69, w=0.75, flip=True)
    p.pmos("M30a", gate=69, w=0.9, flip=True)
    p.nmos("M32a", gate=71, w=0.75, flip=True)
    p.pmos("M31", gate=71, w=0.3)
    p.nmos("M28", gate=73, w=0.3)
    p.nmos("M27", gate=75, w=0.3)
    p.pmos("M29", gate=75, w=0.3)
    p.nmos("M24", gate=77, w=0.5, flip=True)
    p.pmos("M26", gate=77, w=1, flip=True)
    p.nmos("M23", gate=79, w=0.3)
    p.pmos("M25", gate=79, w=1, flip=True)
    p.nmos("M22", gate=81, w=0.3)
    p.pmos("M20", gate=81, w=1.14)
    p.nmos("M19", gate=83, w=0.72, flip=True)
    p.pmos("M21", gate=83, w=1.14)
    ### END SOLUTION
    return p

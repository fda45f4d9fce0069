"""Placement of al_detff_stspc_1, column plan (labs/lab4_sdet/README.md, "Layout"):

    column     0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    pmos     VDD M17a  p4a M16a    Q M16b  p4b M17b  VDD    .    Y  M15   p3  M14  VDD  M10   p2   M9  SNP   M6
    nmos       -    .  VSS M18a    Q M18b  VSS    .    -    .    Y  M12  VSS  M13    Y    .  VSS  M11  SNP   M8

    column    20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    pmos     VDD   M5   p1   M4  DBP   M1  VDD    .  DBN  M21  pb1  M20  VDD  M25  pb2  M26  SNN  M29  VDD    .
    nmos      n2   M7  VSS   M2   n1   M3  DBP    .  VSS  M19  DBN  M22  nb1  M23  VSS  M24  SNN  M27  nb2  M28

    column    40   41   42   43   44   45   46   47   48   49   50   51   52   53   54
    pmos      YN  M31  VDD  M30   YN    .    -    .  VDD M36a    Q M36b  VDD    .    -
    nmos     VSS  M32  nb3  M33   YN    .  VSS M35a nb4a M34a    Q M34b nb4b M35b  VSS

"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_1")
    p.pmos("M17a", gate=1, w=0.92)                  # VDD | CLK | p4a
    p.nmos("M18a", gate=3, w=0.32)                  # VSS | Y | Q
    p.pmos("M16a", gate=3, w=0.92)                  # p4a | Y | Q
    p.nmos("M18b", gate=5, w=0.32, flip=True)       # Q | Y | VSS
    p.pmos("M16b", gate=5, w=0.92, flip=True)       # Q | Y | p4b
    p.pmos("M17b", gate=7, w=0.92, flip=True)       # p4b | CLK | VDD
    p.nmos("M12", gate=11, w=0.42, flip=True)       # Y | CLK | VSS
    p.pmos("M15", gate=11, w=0.92, flip=True)       # Y | CLK | p3
    p.nmos("M13", gate=13, w=0.3)                   # VSS | SNP | Y
    p.pmos("M14", gate=13, w=0.92, flip=True)       # p3 | SNP | VDD
    p.pmos("M10", gate=15, w=0.3)                   # VDD | CLK | p2
    p.nmos("M11", gate=17, w=0.3)                   # VSS | Y | SNP
    p.pmos("M9", gate=17, w=0.3)                    # p2 | Y | SNP
    p.nmos("M8", gate=19, w=0.55, flip=True)        # SNP | DBP | n2
    p.pmos("M6", gate=19, w=0.64, flip=True)        # SNP | DBP | VDD
    p.nmos("M7", gate=21, w=0.55, flip=True)        # n2 | CLK | VSS
    p.pmos("M5", gate=21, w=0.3)                    # VDD | CLK | p1
    p.nmos("M2", gate=23, w=0.42)                   # VSS | CLK | n1
    p.pmos("M4", gate=23, w=0.3)                    # p1 | SNP | DBP
    p.nmos("M3", gate=25, w=0.42)                   # n1 | D | DBP
    p.pmos("M1", gate=25, w=0.42, flip=True)        # DBP | D | VDD
    p.nmos("M19", gate=29, w=0.3)                   # VSS | D | DBN
    p.pmos("M21", gate=29, w=0.64, flip=True)       # DBN | D | pb1
    p.nmos("M22", gate=31, w=0.3, flip=True)        # DBN | SNN | nb1
    p.pmos("M20", gate=31, w=0.64, flip=True)       # pb1 | CLK | VDD
    p.nmos("M23", gate=33, w=0.3, flip=True)        # nb1 | CLK | VSS
    p.pmos("M25", gate=33, w=0.84)                  # VDD | CLK | pb2
    p.nmos("M24", gate=35, w=0.42)                  # VSS | DBN | SNN
    p.pmos("M26", gate=35, w=0.84)                  # pb2 | DBN | SNN
    p.nmos("M27", gate=37, w=0.3, flip=True)        # SNN | YN | nb2
    p.pmos("M29", gate=37, w=0.3, flip=True)        # SNN | YN | VDD
    p.nmos("M28", gate=39, w=0.3, flip=True)        # nb2 | CLK | VSS
    p.nmos("M32", gate=41, w=0.64)                  # VSS | SNN | nb3
    p.pmos("M31", gate=41, w=0.3, flip=True)        # YN | SNN | VDD
    p.nmos("M33", gate=43, w=0.64)                  # nb3 | CLK | YN
    p.pmos("M30", gate=43, w=0.64)                  # VDD | CLK | YN
    p.nmos("M35a", gate=47, w=0.64)                 # VSS | CLK | nb4a
    p.nmos("M34a", gate=49, w=0.64)                 # nb4a | YN | Q
    p.pmos("M36a", gate=49, w=0.46)                 # VDD | YN | Q
    p.nmos("M34b", gate=51, w=0.64, flip=True)      # Q | YN | nb4b
    p.pmos("M36b", gate=51, w=0.46, flip=True)      # Q | YN | VDD
    p.nmos("M35b", gate=53, w=0.64, flip=True)      # nb4b | CLK | VSS
    return p

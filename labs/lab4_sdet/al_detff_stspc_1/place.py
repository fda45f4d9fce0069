"""Placement of al_detff_stspc_1. Generated column plan (see labs/lab4_sdet/README.md, "Layout"):

    column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    pmos      Q  M16   p4  M17  VDD  M36    Q    .    Y  M15   p3  M14  VDD  M10   p2   M9  SNP   M6  VDD   M5
    nmos      Q  M18  VSS  M35  nb4  M34    Q    .    -    .  VSS  M13    Y  M12  VSS  M11  SNP   M8   n2   M7

    column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    pmos     p1   M4  DBP   M1  VDD  M20  pb1  M21  DBN    .  VDD  M25  pb2  M26  SNN  M29  VDD  M30   YN  M31
    nmos    VSS    .  DBP   M3   n1   M2  VSS  M19  DBN  M22  nb1  M23  VSS  M24  SNN  M27  nb2  M28  VSS  M32

    column   40   41   42
    pmos    VDD    .    -
    nmos    nb3  M33   YN

"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_1")
    p.nmos("M18", gate=1, w=0.64, flip=True)        # Q | Y | VSS
    p.pmos("M16", gate=1, w=1.04, flip=True)        # Q | Y | p4
    p.nmos("M35", gate=3, w=0.64)                   # VSS | CLK | nb4
    p.pmos("M17", gate=3, w=1.04, flip=True)        # p4 | CLK | VDD
    p.nmos("M34", gate=5, w=0.64)                   # nb4 | YN | Q
    p.pmos("M36", gate=5, w=1.04)                   # VDD | YN | Q
    p.pmos("M15", gate=9, w=0.64, flip=True)        # Y | CLK | p3
    p.nmos("M13", gate=11, w=0.42)                  # VSS | SNP | Y
    p.pmos("M14", gate=11, w=0.64, flip=True)       # p3 | SNP | VDD
    p.nmos("M12", gate=13, w=0.3, flip=True)        # Y | CLK | VSS
    p.pmos("M10", gate=13, w=0.3)                   # VDD | CLK | p2
    p.nmos("M11", gate=15, w=0.3)                   # VSS | Y | SNP
    p.pmos("M9", gate=15, w=0.3)                    # p2 | Y | SNP
    p.nmos("M8", gate=17, w=0.55, flip=True)        # SNP | DBP | n2
    p.pmos("M6", gate=17, w=0.64, flip=True)        # SNP | DBP | VDD
    p.nmos("M7", gate=19, w=0.55, flip=True)        # n2 | CLK | VSS
    p.pmos("M5", gate=19, w=0.42)                   # VDD | CLK | p1
    p.pmos("M4", gate=21, w=0.42)                   # p1 | SNP | DBP
    p.nmos("M3", gate=23, w=0.42, flip=True)        # DBP | D | n1
    p.pmos("M1", gate=23, w=0.42, flip=True)        # DBP | D | VDD
    p.nmos("M2", gate=25, w=0.42, flip=True)        # n1 | CLK | VSS
    p.pmos("M20", gate=25, w=0.64)                  # VDD | CLK | pb1
    p.nmos("M19", gate=27, w=0.42)                  # VSS | D | DBN
    p.pmos("M21", gate=27, w=0.64)                  # pb1 | D | DBN
    p.nmos("M22", gate=29, w=0.3, flip=True)        # DBN | SNN | nb1
    p.nmos("M23", gate=31, w=0.3, flip=True)        # nb1 | CLK | VSS
    p.pmos("M25", gate=31, w=0.64)                  # VDD | CLK | pb2
    p.nmos("M24", gate=33, w=0.42)                  # VSS | DBN | SNN
    p.pmos("M26", gate=33, w=0.64)                  # pb2 | DBN | SNN
    p.nmos("M27", gate=35, w=0.3, flip=True)        # SNN | YN | nb2
    p.pmos("M29", gate=35, w=0.3, flip=True)        # SNN | YN | VDD
    p.nmos("M28", gate=37, w=0.3, flip=True)        # nb2 | CLK | VSS
    p.pmos("M30", gate=37, w=0.42)                  # VDD | CLK | YN
    p.nmos("M32", gate=39, w=0.55)                  # VSS | SNN | nb3
    p.pmos("M31", gate=39, w=0.64, flip=True)       # YN | SNN | VDD
    p.nmos("M33", gate=41, w=0.55)                  # nb3 | CLK | YN
    return p

"""Placement of al_detff_stspc_4. Generated column plan (see labs/lab4_sdet/README.md, "Layout"):

    column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    pmos      Q M36a  VDD M17a   p4 M16a    Q    .    Q M36b  VDD M17b   p4 M16b    Q    .    Q M36c  VDD M17c
    nmos      Q M34a  nb4 M35a  VSS M18a    Q    .    Q M34b  nb4 M35b  VSS M18b    Q    .    Q M34c  nb4 M35c

    column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    pmos     p4 M16c    Q    .    Q M36d  VDD M17d   p4 M16d    Q    .    Y  M15   p3  M14  VDD  M10   p2   M9
    nmos    VSS M18c    Q    .    Q M34d  nb4 M35d  VSS M18d    Q    .    -    .  VSS  M13    Y  M12  VSS  M11

    column   40   41   42   43   44   45   46   47   48   49   50   51   52   53   54   55   56   57   58   59
    pmos    SNP   M6  VDD   M5   p1   M4  DBP   M1  VDD  M20  pb1  M21  DBN    .  VDD  M25  pb2  M26  SNN  M29
    nmos    SNP   M8   n2   M7  VSS    .  DBP   M3   n1   M2  VSS  M19  DBN  M22  nb1  M23  VSS  M24  SNN  M27

    column   60   61   62   63   64   65   66
    pmos    VDD  M30   YN  M31  VDD    .    -
    nmos    nb2  M28  VSS  M32  nb3  M33   YN

"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_4")
    p.nmos("M34a", gate=1, w=0.64, flip=True)       # Q | YN | nb4
    p.pmos("M36a", gate=1, w=1.04, flip=True)       # Q | YN | VDD
    p.nmos("M35a", gate=3, w=0.64, flip=True)       # nb4 | CLK | VSS
    p.pmos("M17a", gate=3, w=1.04)                  # VDD | CLK | p4
    p.nmos("M18a", gate=5, w=0.64)                  # VSS | Y | Q
    p.pmos("M16a", gate=5, w=1.04)                  # p4 | Y | Q
    p.nmos("M34b", gate=9, w=0.64, flip=True)       # Q | YN | nb4
    p.pmos("M36b", gate=9, w=1.04, flip=True)       # Q | YN | VDD
    p.nmos("M35b", gate=11, w=0.64, flip=True)      # nb4 | CLK | VSS
    p.pmos("M17b", gate=11, w=1.04)                 # VDD | CLK | p4
    p.nmos("M18b", gate=13, w=0.64)                 # VSS | Y | Q
    p.pmos("M16b", gate=13, w=1.04)                 # p4 | Y | Q
    p.nmos("M34c", gate=17, w=0.64, flip=True)      # Q | YN | nb4
    p.pmos("M36c", gate=17, w=1.04, flip=True)      # Q | YN | VDD
    p.nmos("M35c", gate=19, w=0.64, flip=True)      # nb4 | CLK | VSS
    p.pmos("M17c", gate=19, w=1.04)                 # VDD | CLK | p4
    p.nmos("M18c", gate=21, w=0.64)                 # VSS | Y | Q
    p.pmos("M16c", gate=21, w=1.04)                 # p4 | Y | Q
    p.nmos("M34d", gate=25, w=0.64, flip=True)      # Q | YN | nb4
    p.pmos("M36d", gate=25, w=1.04, flip=True)      # Q | YN | VDD
    p.nmos("M35d", gate=27, w=0.64, flip=True)      # nb4 | CLK | VSS
    p.pmos("M17d", gate=27, w=1.04)                 # VDD | CLK | p4
    p.nmos("M18d", gate=29, w=0.64)                 # VSS | Y | Q
    p.pmos("M16d", gate=29, w=1.04)                 # p4 | Y | Q
    p.pmos("M15", gate=33, w=1.04, flip=True)       # Y | CLK | p3
    p.nmos("M13", gate=35, w=0.42)                  # VSS | SNP | Y
    p.pmos("M14", gate=35, w=1.04, flip=True)       # p3 | SNP | VDD
    p.nmos("M12", gate=37, w=0.6, flip=True)        # Y | CLK | VSS
    p.pmos("M10", gate=37, w=0.3)                   # VDD | CLK | p2
    p.nmos("M11", gate=39, w=0.3)                   # VSS | Y | SNP
    p.pmos("M9", gate=39, w=0.3)                    # p2 | Y | SNP
    p.nmos("M8", gate=41, w=0.55, flip=True)        # SNP | DBP | n2
    p.pmos("M6", gate=41, w=0.64, flip=True)        # SNP | DBP | VDD
    p.nmos("M7", gate=43, w=0.55, flip=True)        # n2 | CLK | VSS
    p.pmos("M5", gate=43, w=0.42)                   # VDD | CLK | p1
    p.pmos("M4", gate=45, w=0.42)                   # p1 | SNP | DBP
    p.nmos("M3", gate=47, w=0.42, flip=True)        # DBP | D | n1
    p.pmos("M1", gate=47, w=0.42, flip=True)        # DBP | D | VDD
    p.nmos("M2", gate=49, w=0.42, flip=True)        # n1 | CLK | VSS
    p.pmos("M20", gate=49, w=0.64)                  # VDD | CLK | pb1
    p.nmos("M19", gate=51, w=0.42)                  # VSS | D | DBN
    p.pmos("M21", gate=51, w=0.64)                  # pb1 | D | DBN
    p.nmos("M22", gate=53, w=0.3, flip=True)        # DBN | SNN | nb1
    p.nmos("M23", gate=55, w=0.3, flip=True)        # nb1 | CLK | VSS
    p.pmos("M25", gate=55, w=0.64)                  # VDD | CLK | pb2
    p.nmos("M24", gate=57, w=0.42)                  # VSS | DBN | SNN
    p.pmos("M26", gate=57, w=0.64)                  # pb2 | DBN | SNN
    p.nmos("M27", gate=59, w=0.3, flip=True)        # SNN | YN | nb2
    p.pmos("M29", gate=59, w=0.3, flip=True)        # SNN | YN | VDD
    p.nmos("M28", gate=61, w=0.3, flip=True)        # nb2 | CLK | VSS
    p.pmos("M30", gate=61, w=0.84)                  # VDD | CLK | YN
    p.nmos("M32", gate=63, w=0.96)                  # VSS | SNN | nb3
    p.pmos("M31", gate=63, w=0.64, flip=True)       # YN | SNN | VDD
    p.nmos("M33", gate=65, w=0.96)                  # nb3 | CLK | YN
    return p

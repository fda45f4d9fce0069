"""Placement of al_detff_stspc_4, column plan (labs/lab4_sdet/README.md, "Layout"):

    column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    pmos    VDD M17a  p4a M16a    Q M16b  p4b M17b  VDD M17c  p4c M16c    Q M16d  p4d M17d  VDD M17e  p4e M16e
    nmos      .    .  VSS M18a    Q M18b  VSS    .    .    .  VSS M18c    Q M18d  VSS    .    .    .  VSS M18e

    column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    pmos      Q M16f  p4f M17f  VDD    .    Y M15a  p3a M14a  VDD M14b  p3b M15b    Y    .  VDD  M10   p2   M9
    nmos      Q M18f  VSS    .    .    .    Y M12a  VSS  M13    Y    .  VSS M12b    Y    .    .    .  VSS  M11

    column  40  41  42  43  44  45  46  47  48  49  50  51  52  53  54  55  56  57  58  59
    pmos   SNP  M6 VDD  M5  p1  M4 DBP  M1 VDD   .   .   . DBN M21 pb1 M20 VDD M25 pb2 M26
    nmos   SNP  M8  n2  M7 VSS  M2  n1  M3 DBP   .   .   . VSS M19 DBN M22 nb1 M23 VSS M24

    column   60   61   62   63   64   65   66   67   68   69   70   71   72   73   74   75   76   77   78   79
    pmos    SNN  M29  VDD    .    .    .   YN M30b  VDD    .   YN  M31  VDD M30a   YN    .    .    .  VDD M36a
    nmos    SNN  M27  nb2  M28  VSS    .   YN M33b nb3b M32b  VSS M32a nb3a M33a   YN    .  VSS M35a nb4a M34a

    column   80   81   82   83   84   85   86   87   88   89   90   91   92   93   94   95   96   97   98   99
    pmos      Q M36b  VDD    .    .    .  VDD M36c    Q M36d  VDD    .    .    .  VDD M36e    Q M36f  VDD    .
    nmos      Q M34b nb4b M35b  VSS M35c nb4c M34c    Q M34d nb4d M35d  VSS M35e nb4e M34e    Q M34f nb4f M35f

    column 100
    pmos     .
    nmos   VSS

"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_stspc_4")
    p.pmos("M17a", gate=1, w=1.24)                  # VDD | CLK | p4a
    p.nmos("M18a", gate=3, w=0.43)                  # VSS | Y | Q
    p.pmos("M16a", gate=3, w=1.24)                  # p4a | Y | Q
    p.nmos("M18b", gate=5, w=0.43, flip=True)       # Q | Y | VSS
    p.pmos("M16b", gate=5, w=1.24, flip=True)       # Q | Y | p4b
    p.pmos("M17b", gate=7, w=1.24, flip=True)       # p4b | CLK | VDD
    p.pmos("M17c", gate=9, w=1.24)                  # VDD | CLK | p4c
    p.nmos("M18c", gate=11, w=0.43)                 # VSS | Y | Q
    p.pmos("M16c", gate=11, w=1.24)                 # p4c | Y | Q
    p.nmos("M18d", gate=13, w=0.43, flip=True)      # Q | Y | VSS
    p.pmos("M16d", gate=13, w=1.24, flip=True)      # Q | Y | p4d
    p.pmos("M17d", gate=15, w=1.24, flip=True)      # p4d | CLK | VDD
    p.pmos("M17e", gate=17, w=1.24)                 # VDD | CLK | p4e
    p.nmos("M18e", gate=19, w=0.43)                 # VSS | Y | Q
    p.pmos("M16e", gate=19, w=1.24)                 # p4e | Y | Q
    p.nmos("M18f", gate=21, w=0.43, flip=True)      # Q | Y | VSS
    p.pmos("M16f", gate=21, w=1.24, flip=True)      # Q | Y | p4f
    p.pmos("M17f", gate=23, w=1.24, flip=True)      # p4f | CLK | VDD
    p.nmos("M12a", gate=27, w=0.68, flip=True)      # Y | CLK | VSS
    p.pmos("M15a", gate=27, w=1.24, flip=True)      # Y | CLK | p3a
    p.nmos("M13", gate=29, w=0.3)                   # VSS | SNP | Y
    p.pmos("M14a", gate=29, w=1.24, flip=True)      # p3a | SNP | VDD
    p.pmos("M14b", gate=31, w=1.24)                 # VDD | SNP | p3b
    p.nmos("M12b", gate=33, w=0.68)                 # VSS | CLK | Y
    p.pmos("M15b", gate=33, w=1.24)                 # p3b | CLK | Y
    p.pmos("M10", gate=37, w=0.3)                   # VDD | CLK | p2
    p.nmos("M11", gate=39, w=0.3)                   # VSS | Y | SNP
    p.pmos("M9", gate=39, w=0.3)                    # p2 | Y | SNP
    p.nmos("M8", gate=41, w=0.55, flip=True)        # SNP | DBP | n2
    p.pmos("M6", gate=41, w=0.64, flip=True)        # SNP | DBP | VDD
    p.nmos("M7", gate=43, w=0.55, flip=True)        # n2 | CLK | VSS
    p.pmos("M5", gate=43, w=0.3)                    # VDD | CLK | p1
    p.nmos("M2", gate=45, w=0.42)                   # VSS | CLK | n1
    p.pmos("M4", gate=45, w=0.3)                    # p1 | SNP | DBP
    p.nmos("M3", gate=47, w=0.42)                   # n1 | D | DBP
    p.pmos("M1", gate=47, w=0.42, flip=True)        # DBP | D | VDD
    p.nmos("M19", gate=53, w=0.3)                   # VSS | D | DBN
    p.pmos("M21", gate=53, w=0.64, flip=True)       # DBN | D | pb1
    p.nmos("M22", gate=55, w=0.3, flip=True)        # DBN | SNN | nb1
    p.pmos("M20", gate=55, w=0.64, flip=True)       # pb1 | CLK | VDD
    p.nmos("M23", gate=57, w=0.3, flip=True)        # nb1 | CLK | VSS
    p.pmos("M25", gate=57, w=0.84)                  # VDD | CLK | pb2
    p.nmos("M24", gate=59, w=0.42)                  # VSS | DBN | SNN
    p.pmos("M26", gate=59, w=0.84)                  # pb2 | DBN | SNN
    p.nmos("M27", gate=61, w=0.3, flip=True)        # SNN | YN | nb2
    p.pmos("M29", gate=61, w=0.3, flip=True)        # SNN | YN | VDD
    p.nmos("M28", gate=63, w=0.3, flip=True)        # nb2 | CLK | VSS
    p.nmos("M33b", gate=67, w=0.86, flip=True)      # YN | CLK | nb3b
    p.pmos("M30b", gate=67, w=0.92, flip=True)      # YN | CLK | VDD
    p.nmos("M32b", gate=69, w=0.86, flip=True)      # nb3b | SNN | VSS
    p.nmos("M32a", gate=71, w=0.86)                 # VSS | SNN | nb3a
    p.pmos("M31", gate=71, w=0.3, flip=True)        # YN | SNN | VDD
    p.nmos("M33a", gate=73, w=0.86)                 # nb3a | CLK | YN
    p.pmos("M30a", gate=73, w=0.92)                 # VDD | CLK | YN
    p.nmos("M35a", gate=77, w=0.86)                 # VSS | CLK | nb4a
    p.nmos("M34a", gate=79, w=0.86)                 # nb4a | YN | Q
    p.pmos("M36a", gate=79, w=0.62)                 # VDD | YN | Q
    p.nmos("M34b", gate=81, w=0.86, flip=True)      # Q | YN | nb4b
    p.pmos("M36b", gate=81, w=0.62, flip=True)      # Q | YN | VDD
    p.nmos("M35b", gate=83, w=0.86, flip=True)      # nb4b | CLK | VSS
    p.nmos("M35c", gate=85, w=0.86)                 # VSS | CLK | nb4c
    p.nmos("M34c", gate=87, w=0.86)                 # nb4c | YN | Q
    p.pmos("M36c", gate=87, w=0.62)                 # VDD | YN | Q
    p.nmos("M34d", gate=89, w=0.86, flip=True)      # Q | YN | nb4d
    p.pmos("M36d", gate=89, w=0.62, flip=True)      # Q | YN | VDD
    p.nmos("M35d", gate=91, w=0.86, flip=True)      # nb4d | CLK | VSS
    p.nmos("M35e", gate=93, w=0.86)                 # VSS | CLK | nb4e
    p.nmos("M34e", gate=95, w=0.86)                 # nb4e | YN | Q
    p.pmos("M36e", gate=95, w=0.62)                 # VDD | YN | Q
    p.nmos("M34f", gate=97, w=0.86, flip=True)      # Q | YN | nb4f
    p.pmos("M36f", gate=97, w=0.62, flip=True)      # Q | YN | VDD
    p.nmos("M35f", gate=99, w=0.86, flip=True)      # nb4f | CLK | VSS
    return p

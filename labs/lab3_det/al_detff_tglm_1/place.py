"""Placement of al_detff_tglm_1: one diffusion chain per side, N and P of a pair on one column.

    column  0  1   2   3   4  5  6  7   8   9  10  11  12  13  14  15  16  17  18
    nmos   CKB M26 VSS M28 CKI . DN M2 VSS M30 DI  M4  XP  M9  n9 M10 VSS  M6 SNP
    pmos   CKB M25 VDD M27 CKI . DN M1 VDD M29 DI  M3  XP  M8  n7  M7 VDD  M5 SNP

    column 19  20  21  22  23  24  25  26  27  28  29  30  31  32  33  34
    nmos   M12 QB M22 SNN M16 VSS M20 n19 M19 XN  M14 DI   .  VSS M24  Q
    pmos   M11 QB M21 SNN M15 VDD M17 n17 M18 XN  M13 DI   .  VDD M23  Q

Split gate columns (N and P gates on different clock phases): the four TGs and the two clocked
inverters' clock devices (11, 15, 19, 21, 25, 29). The MUX sits in the middle with QB between its
two TGs, each latch on its side of it mirrored, so SNP/SNN need no wire across the cell.
"""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_tglm_1")
    # clock inverters CLK -> CKB -> CKI
    p.nmos("M26", gate=1, w=0.42, flip=True)     # CKB | CLK | VSS
    p.pmos("M25", gate=1, w=0.64, flip=True)
    p.nmos("M28", gate=3, w=0.55)                # VSS | CKB | CKI
    p.pmos("M27", gate=3, w=0.84)
    # input buffer D -> DN -> DI
    p.nmos("M2", gate=7, w=0.30, flip=True)      # DN | D | VSS
    p.pmos("M1", gate=7, w=0.42, flip=True)
    p.nmos("M30", gate=9, w=0.42)                # VSS | DN | DI
    p.pmos("M29", gate=9, w=0.64)
    # latch P
    p.nmos("M4", gate=11, w=0.42, flip=True)     # DI | CKI | XP
    p.pmos("M3", gate=11, w=0.64, flip=True)     # DI | CKB | XP
    p.nmos("M9", gate=13, w=0.30, flip=True)     # XP | SNP | n9
    p.pmos("M8", gate=13, w=0.42, flip=True)
    p.nmos("M10", gate=15, w=0.30, flip=True)    # n9 | CKB | VSS
    p.pmos("M7", gate=15, w=0.42, flip=True)     # n7 | CKI | VDD
    p.nmos("M6", gate=17, w=0.55)                # VSS | XP | SNP
    p.pmos("M5", gate=17, w=0.84)
    # output MUX
    p.nmos("M12", gate=19, w=0.55, flip=True)    # SNP | CKB | QB
    p.pmos("M11", gate=19, w=0.84, flip=True)    # SNP | CKI | QB
    p.nmos("M22", gate=21, w=0.55)               # QB | CKI | SNN
    p.pmos("M21", gate=21, w=0.84)               # QB | CKB | SNN
    # latch N (mirror of latch P)
    p.nmos("M16", gate=23, w=0.55, flip=True)    # SNN | XN | VSS
    p.pmos("M15", gate=23, w=0.84, flip=True)
    p.nmos("M20", gate=25, w=0.30)               # VSS | CKI | n19
    p.pmos("M17", gate=25, w=0.42)               # VDD | CKB | n17
    p.nmos("M19", gate=27, w=0.30)               # n19 | SNN | XN
    p.pmos("M18", gate=27, w=0.42)
    p.nmos("M14", gate=29, w=0.42)               # XN | CKB | DI
    p.pmos("M13", gate=29, w=0.64)               # XN | CKI | DI
    # output inverter
    p.nmos("M24", gate=33, w=0.74)               # VSS | QB | Q
    p.pmos("M23", gate=33, w=1.12)
    return p

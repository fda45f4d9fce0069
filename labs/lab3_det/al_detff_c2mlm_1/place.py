"""Placement of al_detff_c2mlm_1 (labs/lab3_det/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_c2mlm_1")
    ### BEGIN SOLUTION
    # Placement of al_detff_c2mlm_1 (32 transistors), found with the router as the judge.
    #
    # Each C2MOS gate is a two-device stack on each row (clock device at the rail, data device at the
    # output). The clock devices sit alone on their gate column or share it with a device on the same
    # clock (M3C and M10 on CKB, M26 and M25 on CLK), so that their poly contacts may take any channel
    # track; for that the stacks of a gate are staggered between the rows, and latch P's input stacks
    # are split by an empty column (n3 and n4 are then wired). From the left: latch P's inverter, loop
    # and input gate, the SNP half of the MUX, the clock inverter (two fingers), latch N's input gate,
    # the SNN half of the MUX, latch N's loop and inverter, the output inverter (two fingers).
    #
    #     column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    #     nmos    SNP   M6  VSS  M10   n9   M9   XP   M4   n4    .   n4  M4C  VSS    .   QB  M12  n12 M12C  VSS  M26
    #     pmos    SNP   M5  VDD  M3C   n3    .   n3   M3   XP   M8   n7   M7  VDD M11C  n11  M11   QB    .  CKB  M25
    #
    #     column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    #     nmos    CKB  M26  VSS    .    .    .   XN  M14  n14 M14C  VSS    .   QB  M22  n22 M22C  VSS    .   XN  M19
    #     pmos    VDD  M25  CKB    .  VDD M13C  n13  M13   XN    .  VDD M21C  n21  M21   QB    .  VDD  M17  n17  M18
    #
    #     column   40   41   42   43   44   45   46   47   48   49   50
    #     nmos    n19  M20  VSS  M16  SNN    .  VSS  M24    Q  M24  VSS
    #     pmos     XN    .  SNN  M15  VDD    .  VDD  M23    Q  M23  VDD
    p.nmos("M6", gate=1, w=0.42, flip=True)
    p.pmos("M5", gate=1, w=0.64, flip=True)
    p.nmos("M10", gate=3, w=0.3, flip=False)
    p.pmos("M3C", gate=3, w=0.64, flip=False)
    p.nmos("M9", gate=5, w=0.3, flip=False)
    p.nmos("M4", gate=7, w=0.42, flip=True)
    p.pmos("M3", gate=7, w=0.64, flip=False)
    p.pmos("M8", gate=9, w=0.42, flip=True)
    p.nmos("M4C", gate=11, w=0.42, flip=True)
    p.pmos("M7", gate=11, w=0.42, flip=True)
    p.pmos("M11C", gate=13, w=0.64, flip=False)
    p.nmos("M12", gate=15, w=0.55, flip=True)
    p.pmos("M11", gate=15, w=0.64, flip=False)
    p.nmos("M12C", gate=17, w=0.55, flip=True)
    p.nmos("M26", gate=19, w=0.37, flip=False, fingers=2)
    p.pmos("M25", gate=19, w=0.56, flip=True, fingers=2)
    p.pmos("M13C", gate=25, w=0.64, flip=False)
    p.nmos("M14", gate=27, w=0.42, flip=True)
    p.pmos("M13", gate=27, w=0.64, flip=False)
    p.nmos("M14C", gate=29, w=0.42, flip=True)
    p.pmos("M21C", gate=31, w=0.64, flip=False)
    p.nmos("M22", gate=33, w=0.55, flip=True)
    p.pmos("M21", gate=33, w=0.64, flip=False)
    p.nmos("M22C", gate=35, w=0.55, flip=True)
    p.pmos("M17", gate=37, w=0.42, flip=False)
    p.nmos("M19", gate=39, w=0.3, flip=True)
    p.pmos("M18", gate=39, w=0.42, flip=False)
    p.nmos("M20", gate=41, w=0.3, flip=True)
    p.nmos("M16", gate=43, w=0.42, flip=False)
    p.pmos("M15", gate=43, w=0.64, flip=True)
    p.nmos("M24", gate=47, w=0.37, flip=False, fingers=2)
    p.pmos("M23", gate=47, w=0.56, flip=False, fingers=2)
    ### END SOLUTION
    return p

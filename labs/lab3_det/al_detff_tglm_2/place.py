"""Placement of al_detff_tglm_2 (labs/lab3_det/README.md)."""
from avantlatch.placement import Placement


def place():
    p = Placement("al_detff_tglm_2")
    ### BEGIN SOLUTION
    # Placement of al_detff_tglm_2 (30 transistors), drive 2, found with the router as the judge.
    #
    # Most clocked devices sit alone on their gate column (the other row's gate column is empty or has
    # the same clock), so that their poly contacts may take any channel track: the transmission gates'
    # halves, the loops' clock devices and the MUX halves are staggered between the rows. D's buffers
    # are at the left beside both input transmission gates, so DI stays short; XN crosses the cell
    # instead. The clock inverters are split: CLK -> CKB (M25, M26) at the right end, CKB -> CKI (M27,
    # M28) on either side of the output inverter; each has two fingers. The output inverter has
    # four fingers (1.48 / 2.24 um, the kit's _2 output); otherwise the placement is al_detff_tglm_1's.
    # A gate column empty on both rows (19) is routing room.
    #
    #     column   0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16  17  18  19
    #     pmos     .   .  DN  M1 VDD M29  DI M13  XN   .  DI  M3  XP   . VDD  M7  n7  M8  XP   .
    #     nmos     .   .  DN  M2 VSS M30  DI   .   .   .  XN M14  DI  M4  XP   .  XP  M9  n9 M10
    #
    #     column  20  21  22  23  24  25  26  27  28  29  30  31  32  33  34  35  36  37  38  39
    #     pmos     .   . VDD  M5 SNP M11  QB   . CKI M27 VDD M27 CKI   . VDD M23   Q M23 VDD M23
    #     nmos   VSS   . VSS  M6 SNP   . SNP M12  QB   .   .   . VSS M24   Q M24 VSS M24   Q M24
    #
    #     column  40  41  42  43  44  45  46  47  48  49  50  51  52  53  54  55  56  57  58  59
    #     pmos     Q M23 VDD   .   .   .  QB M21 SNN   . VDD M15 SNN   .  XN M18 n17 M17 VDD M25
    #     nmos   VSS   . CKI M28 VSS M28 CKI   .  QB M22 SNN M16 VSS M20 n19 M19  XN   . VSS M26
    #
    #     column  60  61  62
    #     pmos   CKB M25 VDD
    #     nmos   CKB M26 VSS
    #
    # Columns 0 and 1 are left empty: routing room that lets every pin keep a Via1 place clear of
    # Metal2 for the block router.
    p.nmos("M2", gate=3, w=0.3, flip=True)
    p.pmos("M1", gate=3, w=0.42, flip=True)
    p.nmos("M30", gate=5, w=0.42, flip=False)
    p.pmos("M29", gate=5, w=0.64, flip=False)
    p.pmos("M13", gate=7, w=0.64, flip=True)
    p.nmos("M14", gate=11, w=0.42, flip=False)
    p.pmos("M3", gate=11, w=0.64, flip=True)
    p.nmos("M4", gate=13, w=0.42, flip=True)
    p.pmos("M7", gate=15, w=0.42, flip=False)
    p.nmos("M9", gate=17, w=0.3, flip=True)
    p.pmos("M8", gate=17, w=0.42, flip=False)
    p.nmos("M10", gate=19, w=0.3, flip=True)
    p.nmos("M6", gate=23, w=0.55, flip=False)
    p.pmos("M5", gate=23, w=0.64, flip=False)
    p.pmos("M11", gate=25, w=0.64, flip=True)
    p.nmos("M12", gate=27, w=0.55, flip=True)
    p.pmos("M27", gate=29, w=0.56, flip=True, fingers=2)
    p.nmos("M24", gate=33, w=0.37, flip=False, fingers=4)
    p.pmos("M23", gate=35, w=0.56, flip=False, fingers=4)
    p.nmos("M28", gate=43, w=0.37, flip=True, fingers=2)
    p.pmos("M21", gate=47, w=0.64, flip=False)
    p.nmos("M22", gate=49, w=0.55, flip=False)
    p.nmos("M16", gate=51, w=0.55, flip=True)
    p.pmos("M15", gate=51, w=0.64, flip=False)
    p.nmos("M20", gate=53, w=0.3, flip=False)
    p.nmos("M19", gate=55, w=0.3, flip=False)
    p.pmos("M18", gate=55, w=0.42, flip=True)
    p.pmos("M17", gate=57, w=0.42, flip=True)
    p.nmos("M26", gate=59, w=0.37, flip=False, fingers=2)
    p.pmos("M25", gate=59, w=0.56, flip=False, fingers=2)
    ### END SOLUTION
    return p

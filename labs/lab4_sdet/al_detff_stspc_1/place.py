"""Placement of al_detff_stspc_1 (labs/lab4_sdet/README.md, "Layout"); drives 2 and 4 call
placement() with their widths and stack counts. Column plan of drive 1 (python -m avantlatch.build
--plan labs/lab4_sdet/al_detff_stspc_1):

    column    0    1    2    3    4    5    6    7    8    9   10   11   12   13   14   15   16   17   18   19
    pmos    VDD   M1  DBP   M4   p1   M5  VDD   M6  SNP   M9   p2  M10  VDD  M14   p3  M15    Y    .  VDD M17a
    nmos    DBP   M3   n1   M2  VSS   M7   n2   M8  SNP  M11  VSS    .    Y  M13  VSS  M12    Y    .    .    .

    column   20   21   22   23   24   25   26   27   28   29   30   31   32   33   34   35   36   37   38   39
    pmos    p4a M16a    Q M16b  p4b M17b  VDD    .  VDD  M36    Q    .    .    .    .    .   YN  M30  VDD  M31
    nmos    VSS  M18    Q    .    .    .  VSS M35a nb4a M34a    Q M34b nb4b M35b  VSS    .   YN  M33  nb3  M32

    column  40  41  42  43  44  45  46  47  48  49  50  51  52
    pmos    YN   . VDD M29 SNN M26 pb2 M25 VDD M20 pb1 M21 DBN
    nmos   VSS M28 nb2 M27 SNN M24 VSS M23 nb1 M22 DBN M19 VSS
"""
from avantlatch.placement import Placement

# widths (um) of drive 1: labs/lab4_sdet/sizing.json, the point built
W = dict(M1=1.08, M2=0.75, M3=0.75, M4=0.3, M5=0.3, M6=0.75, M7=0.7, M8=0.7, M9=0.3, M10=0.3, M11=0.3,
         M12=0.6, M13=0.3, M14=1.14, M15=1.14, M16=0.72, M17=0.72, M18=0.72,
         M19=0.72, M20=1.14, M21=1.14, M22=0.3, M23=0.3, M24=0.5, M25=1.0, M26=1.0, M27=0.3, M28=0.3,
         M29=0.3, M30=0.9, M31=0.3, M32=0.75, M33=0.75, M34=0.5, M35=0.5, M36=1.08)
STACKS = dict(tri=2, tri1=1, y=1)     # finger stacks of the tri-state stage, of M18/M36, of the Y drivers


def placement(name, w, stacks):
    """The column plan, left to right: top input stage (D) .. Y driver, the top tri-state stage and
    the bottom one side by side in the middle (Q between them), YN driver .. bottom input stage (D).
    ``stacks``: tri (M16/M17, M34/M35 stacks), tri1 (M18, M36 fingers), y (M12/M14/M15 and
    M30/M32/M33 stacks); a finger k > 0 is named with a letter (M16b ...)."""
    p = Placement(name)
    # top branch: input stage at the left end, then the Y driver (Y at column 16)
    p.nmos("M3", gate=1, w=w["M3"], flip=True)          # DBP | D | n1
    p.pmos("M1", gate=1, w=w["M1"])                     # VDD | D | DBP
    p.nmos("M2", gate=3, w=w["M2"], flip=True)          # n1 | CLK | VSS
    p.pmos("M4", gate=3, w=w["M4"], flip=True)          # DBP | SNP | p1
    p.nmos("M7", gate=5, w=w["M7"])                     # VSS | CLK | n2
    p.pmos("M5", gate=5, w=w["M5"], flip=True)          # p1 | CLK | VDD
    p.nmos("M8", gate=7, w=w["M8"])                     # n2 | DBP | SNP
    p.pmos("M6", gate=7, w=w["M6"])                     # VDD | DBP | SNP
    p.nmos("M11", gate=9, w=w["M11"], flip=True)        # SNP | Y | VSS
    p.pmos("M9", gate=9, w=w["M9"], flip=True)          # SNP | Y | p2
    p.pmos("M10", gate=11, w=w["M10"], flip=True)       # p2 | CLK | VDD
    p.nmos("M13", gate=13, w=w["M13"], flip=True)       # Y | SNP | VSS
    ny = stacks["y"]
    p.pmos("M14" + _tag(0, ny), gate=13, w=w["M14"])     # VDD | SNP | p3
    p.nmos("M12" + _tag(0, ny), gate=15, w=w["M12"])     # VSS | CLK | Y
    p.pmos("M15" + _tag(0, ny), gate=15, w=w["M15"])     # p3 | CLK | Y
    col = 16                                            # Y
    if ny == 2:                                         # second stack, mirrored: Y | CLK | p3b | SNP | VDD
        p.nmos("M12b", gate=17, w=w["M12"], flip=True)  # Y | CLK | VSS
        p.pmos("M15b", gate=17, w=w["M15"], flip=True)  # Y | CLK | p3b
        p.pmos("M14b", gate=19, w=w["M14"], flip=True)  # p3b | SNP | VDD
        col = 20                                        # VDD / VSS: the tri-state stage starts here
    else:
        col = 18                                        # a free gate column after Y
    # the two tri-state stages side by side: top (PMOS stacks VDD M17 p4 M16 Q M16 p4 M17 VDD ...,
    # M18 fingers under M16), then bottom (NMOS stacks VSS M35 nb4 M34 Q ..., M36 fingers over M34)
    col = tri_stage(p, col, stacks, "pmos", ("M17", "M16", "M18"), w)
    col = tri_stage(p, col, stacks, "nmos", ("M35", "M34", "M36"), w)
    # YN driver (YN first), its second stack before it
    if ny == 2:
        p.nmos("M32b", gate=col + 1, w=w["M32"])        # VSS | SNN | nb3b
        p.nmos("M33b", gate=col + 3, w=w["M33"])        # nb3b | CLK | YN
        p.pmos("M30b", gate=col + 3, w=w["M30"])        # VDD | CLK | YN
        col += 4                                        # YN
    else:
        col += 2                                        # YN, after a free gate column
    o = col - 36                                        # the rest as drawn for drive 1 from column 36
    p.nmos("M33" + _tag(0, ny), gate=o + 37, w=w["M33"], flip=True)   # YN | CLK | nb3
    p.pmos("M30" + _tag(0, ny), gate=o + 37, w=w["M30"], flip=True)   # YN | CLK | VDD
    p.nmos("M32" + _tag(0, ny), gate=o + 39, w=w["M32"], flip=True)   # nb3 | SNN | VSS
    p.pmos("M31", gate=o + 39, w=w["M31"])                           # VDD | SNN | YN
    p.nmos("M28", gate=o + 41, w=w["M28"])              # VSS | CLK | nb2
    p.nmos("M27", gate=o + 43, w=w["M27"])              # nb2 | YN | SNN
    p.pmos("M29", gate=o + 43, w=w["M29"])              # VDD | YN | SNN
    p.nmos("M24", gate=o + 45, w=w["M24"], flip=True)   # SNN | DBN | VSS
    p.pmos("M26", gate=o + 45, w=w["M26"], flip=True)   # SNN | DBN | pb2
    p.nmos("M23", gate=o + 47, w=w["M23"])              # VSS | CLK | nb1
    p.pmos("M25", gate=o + 47, w=w["M25"], flip=True)   # pb2 | CLK | VDD
    p.nmos("M22", gate=o + 49, w=w["M22"])              # nb1 | SNN | DBN
    p.pmos("M20", gate=o + 49, w=w["M20"])              # VDD | CLK | pb1
    p.nmos("M19", gate=o + 51, w=w["M19"], flip=True)   # DBN | D | VSS
    p.pmos("M21", gate=o + 51, w=w["M21"])              # pb1 | D | DBN
    return p


def tri_stage(p, col, stacks, kind, names, w):
    """One tri-state stage from column ``col`` (its rail): mirrored pairs of finger stacks
    rail | clocked | inner | data | Q | data | inner | clocked | rail ..., of ``kind``, and the
    single device's fingers (the other kind) on the first data gates. ``names``: clocked, data,
    single device. Returns the column where the next stage starts (a free gate column after Q
    when the count is odd)."""
    clocked, data, single = names
    stack, other = getattr(p, kind), getattr(p, "nmos" if kind == "pmos" else "pmos")
    nt, n1 = stacks["tri"], stacks["tri1"]
    for k in range(nt):
        base, t = col + 8 * (k // 2), _tag(k, nt)
        if k % 2 == 0:
            stack(f"{clocked}{t}", gate=base + 1, w=w[clocked])                 # rail | CLK | inner
            stack(f"{data}{t}", gate=base + 3, w=w[data])                       # inner | Y | Q
            g, flip = base + 3, False
        else:
            stack(f"{data}{t}", gate=base + 5, w=w[data], flip=True)            # Q | Y | inner
            stack(f"{clocked}{t}", gate=base + 7, w=w[clocked], flip=True)      # inner | CLK | rail
            g, flip = base + 5, True
        if k < n1:
            other(f"{single}{_tag(k, n1)}", gate=g, w=w[single], flip=flip)    # rail | Y | Q
    return col + 4 * nt if nt % 2 == 0 else col + 4 * nt + 2


def _tag(k, n):
    """The letter of finger stack k of n (none for a single one)."""
    return "abcdefgh"[k] if n > 1 else ""


def place():
    return placement("al_detff_stspc_1", W, STACKS)

# Lab 4: the static true-single-phase-clock dual-edge flip-flop (SDET-TSPCFF)

Build the proposed cell of Bonetti, Teman and Burg, "An Overlap-Contention Free True-Single-Phase
Clock Dual-Edge-Triggered Flip-Flop" (section III), as a standard cell for IHP SG13G2 in three
drives: `al_detff_stspc_1`, `al_detff_stspc_2`, `al_detff_stspc_4`. Q takes D at every rising
**and** every falling edge of CLK, and the cell needs no inverted clock, so there is no clock
overlap for it to suffer from. Your cells are measured beside the kit's `sg13g2_dfrbp_1`
(single-edge, with a reset and Q_N that yours do not have) and, in `reports/figures.md`, beside the
other dual-edge cells of the library (lab 3's DET-TGLM and DET-C2MOSLM).

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes the value of D at each rising and each falling edge of CLK |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

`cell.toml` says `function = "detff"`, `clock = "CLK"`, `data = "D"`, `output = "Q"`,
`compare = "sg13g2_dfrbp_1"` and asks for the clock-stop bench on the four storage nodes:
`[benches] static_hold = ["SNP", "SNN", "DBP", "DBN"]`.

Reading: `../shared/references/000_26393e68c5e7533a.txt`, sections II (why an inverted clock is a
hazard), III (the cell) and IV with Table I (what you will reproduce). Copy it into your working
folder with `cp` if you need it at hand; do not retype it.

## What is in the lab folder

    labs/lab4_sdet/
      al_detff_stspc_1/    drive 1
        al_detff_stspc_1.spice  your schematic: M-cards, the paper's device and node names
        place.py                your placement (its docstring is the column plan)
        nets.txt                your router net list
        cell.toml               function, pins, the clock-stop bench
      al_detff_stspc_2/    drive 2, the same four files
      al_detff_stspc_4/    drive 4, the same four files
      grading.toml         the grader's bands (python -m avantlatch.grade labs/lab4_sdet <submission>)

`make lib` also writes each cell's `datasheet.md` and its layout and waveform pictures into the
cell folder. `place.py`, `nets.txt` and the generator work as in labs 1 and 2:

    .venv/bin/python -m avantlatch.build labs/lab4_sdet/al_detff_stspc_1
    .venv/bin/python -m avantlatch.flow build --cells al_detff_stspc_1 --jobs 3

## Reconstruction of Fig. 4

The paper shows the schematic only as a figure; its text names the devices and what they do. The
schematic is rebuilt from those sentences. Keep the paper's names: M1-M18 are the top branch with
storage node SNP and its buffer node DBP, M19-M36 the bottom branch with SNN and DBN. We call the
gate node of the top output stage Y and that of the bottom one YN.

| the paper says (top branch; "the opposite branch operating in a completely symmetric fashion") | what follows |
|---|---|
| "When CK is high, devices M1-M8 act as a buffer, passing the value at D to SNP" | two inverting stages, D -> DBP -> SNP: M1-M3 make DBP, M6-M8 make SNP |
| "M5, M10 and M11 are all cut off" (CK high) | M5 and M10 are PMOS gated by CK; M11 is gated by a node that is 0 while CK is high |
| "M17 cuts off the pull-up to this node [Q]" | M17 is a PMOS gated by CK in Q's pull-up |
| "M12 pulls down the gate of M18, cutting off the pull-down to the output" | M18 is Q's NMOS pull-down; its gate Y is pulled to 0 by M12, an NMOS gated by CK |
| "When CK goes low ... M7 cuts off the pull-down [of SNP]" | M7 is an NMOS gated by CK, in series with SNP's NMOS M8 |
| "... and M2 cuts off the pull-down path to DBP, disabling a pull-up through M6" | M2 is an NMOS gated by CK in series with DBP's NMOS M3; M6 is SNP's PMOS pull-up, gated by DBP |
| "a feedback path from SNP to M4 maintains a logic-1 at DBP if SNP was latched at 0" | M4 is a PMOS gated by SNP pulling DBP up; in series with M5 (cut off while CK is high) so it never fights the write |
| "devices M9-M15 comprise a cross-coupled inverter that holds the level at SNP" | M12-M15 make Y = NOR(CK, SNP) (forward inverter while CK = 0; M12 is the device above); M9-M11 drive SNP from Y, M10 gated by CK, M11 gated by Y (0 while CK = 1) |
| "devices M16-M18 function as a tri-state inverter" | M16 (P, Y) over M17 (P, CK) and M18 (N, Y): Q = not Y = SNP while CK = 0, high impedance while CK = 1 |

That leaves no freedom: 3 + 2 + 3 + 3 + 4 + 3 = 18 devices per branch, 36 in all, as the text
says. Seven devices per branch are gated by CK (M2, M5, M7, M10, M12, M15, M17): 14 in all, which
is Table I's clock load for this cell, a check the text does not make by itself. (Table I lists
38 transistors; the text says 36 and so does the reconstruction.) The bottom branch is the dual:
NMOS and PMOS exchanged, VDD and VSS exchanged, so YN = NAND(CK, SNN), it writes while CK is 0
and drives Q while CK is 1.

The benches prove the reconstruction rather than assert it (`tests/test_lab4_sdet.py`, and the
library's checks of every cell):

- Q equals the Verilog model's Q at 200 edges of random data, both edges, on the extracted netlist
  at typ and slow (the flow's function check);
- while a branch writes, M5, M10, M11 (M23, M28, M29) and its output devices M17, M18 (M35, M36)
  carry only leakage (< 3.3 nA measured; the test allows 0.1 uA) while M6/M8 (M24/M26) move
  their node with 40-100 uA: the "no contention" and "high impedance to Q" of the text;
- clock stopped 1 us at each level with D flipped meanwhile: Q, SNP, SNN, DBP and DBN stay at the
  rails (the flow's clock-stop bench, extracted, typ and slow);
- the SNP-to-DBP feedback is needed (below).

## Sizing for 1.2 V

The paper's cell was sized for 0.5 V in the paper's process; every device is sized again here. L is 0.13 um
everywhere (the row's column grid). 0.30 um is the narrowest contacted device of the row
(`python -m avantlatch.template`). Widths in um; "2 x 0.92" is two finger stacks of 0.92.

| device | drive 1 | drive 2 | drive 4 | what limits it |
|---|---|---|---|---|
| M1 (P, D) | 0.42 | 0.42 | 0.42 | DBP's pull-up; D's pin capacitance (M1 + M3 + M19 + M21) |
| M2, M3 (N, CK / D) | 0.42 | 0.42 | 0.42 | DBP's pull-down, two in series; the setup time of the falling edge |
| M4, M5 (P, SNP / CK) | 0.30 | 0.30 | 0.30 | the feedback only replaces charge DBP loses; it never fights a write (M5 is off while CK = 1): minimum, so it loads SNP and CK least |
| M6 (P, DBP) | 0.64 | 0.64 | 0.64 | SNP's pull-up during the write (SNP drives M4, M9/M11 drains, M13, M14) |
| M7, M8 (N, CK / DBP) | 0.55 | 0.55 | 0.55 | SNP's pull-down, two in series, as fast as M6 |
| M9, M10 (P, Y / CK) | 0.30 | 0.30 | 0.30 | hold loop: only leakage to beat. When CK falls with SNP = 0, M10 turns on before Y has risen and M9/M10 lift SNP until Y turns M9 off: minimum keeps that bump small |
| M11 (N, Y) | 0.30 | 0.30 | 0.30 | hold loop; off while writing. At the rising edge it holds SNP = 0 until M12 has pulled Y down: minimum, so M6 would win even if DBP fell first |
| M12 (N, CK) | 0.42 | 2 x 0.42 | 2 x 0.68 | pulls Y down at the rising edge, turning M18 off before the bottom branch drives Q (the short crowbar through Q) and M11 off before M6 turns on; scales with Y's load |
| M13 (N, SNP) | 0.30 | 0.30 | 0.30 | holds Y at 0 while SNP = 1; nothing opposes it |
| M14, M15 (P, SNP / CK) | 0.92 | 2 x 0.92 | 2 x 1.24 | Y's pull-up, two in series: the falling edge's CK -> Q fall (Y rises, M18 pulls Q down). Y's load is M16 + M18; drives 2 and 4 use two stacks |
| M16, M17 (P, Y / CK) | 2 x 0.92 | 3 x 1.24 | 6 x 1.24 | Q's pull-up, two in series: Q must settle within the characterization window into the Liberty's largest load, 0.3 pF, at slow: one stack of 1.24 takes 4.9 ns at typ to 97 %, over the 4.2 ns window; 2 x 0.92 takes 3.4 ns (typ), 5.1 ns (slow, window 7.1 ns) |
| M18 (N, Y) | 2 x 0.32 | 3 x 0.43 | 6 x 0.43 | Q's pull-down, single: as strong as the pull-up pair |
| M19 (N, D) | 0.30 | 0.30 | 0.30 | dual of M1; an NMOS, so narrower |
| M20, M21 (P, CK / D) | 0.64 | 0.64 | 0.64 | dual of M2/M3 |
| M22, M23 (N, SNN / CK) | 0.30 | 0.30 | 0.30 | dual of M4/M5: minimum |
| M24 (N, DBN) | 0.42 | 0.42 | 0.42 | dual of M6 |
| M25, M26 (P, CK / DBN) | 0.84 | 0.84 | 0.84 | dual of M7/M8: PMOS about 1.5 x the NMOS width |
| M27, M28 (N, YN / CK), M29 (P, YN) | 0.30 | 0.30 | 0.30 | duals of M9-M11: minimum |
| M30 (P, CK) | 0.64 | 2 x 0.64 | 2 x 0.92 | dual of M12: releases M36 at the falling edge |
| M31 (P, SNN) | 0.30 | 0.30 | 0.30 | dual of M13 |
| M32, M33 (N, SNN / CK) | 0.64 | 2 x 0.64 | 2 x 0.86 | dual of M14/M15: YN falls at the rising edge, the CK -> Q rise path |
| M34, M35 (N, YN / CK) | 2 x 0.64 | 3 x 0.86 | 6 x 0.86 | Q's pull-down, two NMOS in series |
| M36 (P, YN) | 2 x 0.46 | 3 x 0.62 | 6 x 0.62 | Q's pull-up, single |

Two layout limits shaped the numbers: in the core, PMOS up to 0.92 um and NMOS up to 0.68 um
leave Metal1 tracks 1 and 4 free of contacts for the nets that cross the cell (Q and CLK), and a
gate's poly contact needs room in the channel: at drive 4 an 0.86 um M12 under the 1.24 um M15
left none, nor did a 0.86 um M32 beside a 1.24 um M30 (the generator says "no room for a poly
contact"), hence M12 at 0.68 um and M30 at 0.92 um there.

### Drives and the clock load (Table I's column)

Drives 2 and 4 scale the output stage (three and six finger stacks per branch instead of two) and
build the Y / YN drivers as two stacks so that Y and YN stay fast into the larger output gates.
Every finger stack of a clocked device is a transistor on CLK:

| cell | transistors | CLK-gated transistors | CLK gate width | in 0.30 um devices |
|---|---|---|---|---|
| paper (Table I) | 38 (text: 36) | 14 | minimum size | 14 |
| al_detff_stspc_1 | 42 | 16 | 9.39 um | 31 |
| al_detff_stspc_2 | 54 | 22 | 15.19 um | 51 |
| al_detff_stspc_4 | 72 | 28 | 23.65 um | 79 |

A TSPC cell has no local clock buffer: every clocked gate hangs on the CLK pin (28 fF at drive 1
against the kit flop's 3.7 fF), and the clock driver pays for it.

## The feedback is needed

`tests/cases/lab4_sdet_nofb_1.spice` is drive 1 with M4's gate tied to VDD and M22's gate tied to
VSS: the devices and their capacitance stay, only the SNP-to-DBP (SNN-to-DBN) feedback is cut.
While the top branch holds SNP = 0 with CK = 0 and D = 1, nothing else drives DBP (M1 and M2 are
off); dually for DBN.

| stimulus | corner | with M4 / M22 | without |
|---|---|---|---|
| write 0 (CK = 1), CK falls, D rises; 100 ns later 4 fC drawn out of DBP in 100 ps; CK stays low 200 ns. Then the dual: write 1 (CK = 0), CK rises, D falls, 4 fC pushed into DBN | typ, slow | Q and the storage node hold | DBP stays low, M6 beats M11, SNP and Q flip (and the dual) |
| the clock-stop bench with a 100 us stop: clock stopped high with Q = 1, D = 0 | slow 1.08 V 125 C | holds (DBN 0.00 V) | DBN leaks up to 1.03 V, M24 turns on, SNN and Q fall to 0 |

(At the fs corner, 1.08 V 125 C, the cut top branch lets DBP drift to 0.3 V within 10 us: M6
then fights M11 with a static current, though M11 still holds SNP near 0.)

## Layout

One row, 3.78 um high; columns alternate gate (odd) and diffusion (even). The column plan of each
cell is the docstring of its `place.py`. Drive 1 (30 sites, 14.40 um):

    | top output | Y driver, top core ... D | D ... bottom core, YN driver | bottom output |
      M16/M17 over M18   M15 M14 M10 M9 M6 M5 M4 M1 | M21 M20 M25 M26 M29 M31 M30   M36 over M34/M35

- each output stage is built of mirrored finger stacks, e.g.
  `VDD M17a p4a M16a Q M16b p4b M17b VDD` over `VSS M18a Q M18b VSS`: every stack has its own
  internal node (p4a, p4b), written so in the schematic, so no internal node has to be routed
  across the cell, and the stacks share the VDD and Q diffusions;
- gate columns are aligned N over P wherever both carry the same net (M16 over M18, M15 over M12,
  M14 over M13, M9 over M11, M6 over M8, M1 over M3, and their duals), so one poly line serves both;
- the two input stages sit side by side in the middle, so D is short; Y and YN are short because
  each driver sits beside its output stage; only CLK and Q cross the cell, on the Metal1 tracks the
  narrow core devices leave free;
- drives 2 and 4 add stacks to the output blocks at the cell's ends (three and six) and a second
  stack to each Y / YN driver: 41 sites (19.68 um) and 55 sites (26.40 um; one site more than
  the stacks need, so the router's Via1 places for D keep their distance).

An arrangement with both output stages side by side in the middle (Q short, D crossing the cell)
also routes and is two sites narrower at drive 1, but Y and YN then cross the output block and
carry more wire than Q saves (extracted: Q 5.0 fF instead of 9.9 fF, Y + YN 13.4 fF instead of
9.6 fF); its CK -> Q was within 16 ps of this one's, so the arrangement with the short D and the
two symmetric blocks was kept.

## How a cell is signed off

1. the kit's DRC deck (`run_drc.py --no_density`, full mode): zero errors alone and in the
   abutment array (beside itself, mirrored, beside `sg13g2_inv_1` and `sg13g2_dlhq_1`, two rows
   sharing a rail);
2. the kit's LVS (`run_lvs.py`): the layout matches your hand-written schematic;
3. Magic RC extraction, then ngspice at typ (1.2 V, 25 C) and slow (1.08 V, 125 C): Q equals the
   Verilog model's Q (`lib/avant_latch.v`, `always @(posedge CLK or negedge CLK)`) at 200 edges of
   random data;
4. the clock stopped 1 us at each level, Q = 0 and Q = 1, D flipped during the stop: Q, SNP, SNN,
   DBP, DBN at the rails;
5. characterization beside `sg13g2_dfrbp_1`: CK -> Q for both edges, setup and hold for both
   edges, toggle rate, clock energy at 25 % data activity, leakage; dual-edge Liberty
   (`rising_edge` and `falling_edge` arcs, `setup_rising` / `setup_falling` ...) and Verilog.

`make test` runs all of these for every cell; `tests/test_lab4_sdet.py` holds this lab's own
checks (reconstruction, drives, clock load, no contention, the feedback benches, the clock-stop
results).

## The reference cells

The measured figures are regenerated by `make lib` into `reports/figures.md`, sections "Cells"
and "Table I for SG13G2" (sites, area, CK -> Q, maximum clock and data rate, clock energy, total
power, PDP, at typ on the extracted netlists: clock energy and power at 100 MHz clock, 25 % data
activity, Q load 1 fF; CK -> Q the slower of Q rise / fall over both edges at clock slew 0.0186 ns
and Q load 0.01 pF), and DRC and LVS into `reports/signoff.md`; they are not copied here, so they
cannot go stale.

The slow CK -> Q path is the one through Y (YN): at the falling edge Y rises through the series
pair M15/M14 and then M18 pulls Q down; the other direction only has to turn M17 (M35) on. The
paper's PDP is CK -> Q times total power (Table I, note 3); ours is at 100 MHz, not the paper's
500 MHz. Drive 4 is no faster than drive 2 into 10 fF, where its own output diffusions load Q;
into the Liberty's 0.3 pF column the slower CK -> Q falls from about 1.2 ns (drive 1) to 0.7 ns
(drive 2) and 0.4 ns (drive 4): see the tables in `lib/`.

## Grading

    python -m avantlatch.grade labs/lab4_sdet <your folder> [--json result.json]

Your folder holds your `place.py` and `nets.txt` (and, if you like, your own Liberty file `*.lib`
for the cell). The grader runs your script in a process of its own, draws and routes the cell with
our generator in a scratch folder, and trusts nothing your folder says about itself. Any failed
step scores 0, with the reason:

1. build: your placement script and the router (a script that raises, a net the router cannot
   connect, a width off the 0.48 um site grid: 0);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on (a DET cell: rising_edge and falling_edge; a rising-edge-only Liberty gives 0);
3. the kit's DRC (`run_drc.py --no_density`): any error gives 0;
4. the kit's LVS against this lab's reference schematic (never yours), and a KLayout XOR against
   every kit cell (a copied kit cell gives 0);
5. Magic RC extraction and the function check against the Verilog model at typ and slow;
6. our NLDM simulation of your cell at typ; your Liberty's delay tables must lie within the
   tolerance of `grading.toml` (10 %) of it.

Only then does the cell earn points (`labs/lab4_sdet/grading.toml`): function 40, area 30 and worst
CK-to-Q at typ (slew 0.0186 ns, load 0.01 pF) 30, the last two scaled by the first band their
ratio to the reference cell meets:

| fraction of the 30 points | 1.0 | 0.8 | 0.6 | 0.4 | 0.2 | 0 |
|---|---|---|---|---|---|---|
| area / reference area at most | 1.00 | 1.10 | 1.25 | 1.50 | 2.00 | more |
| CK-to-Q / reference CK-to-Q at most | 1.00 | 1.05 | 1.15 | 1.30 | 1.60 | more |

A grading's cost is bounded by count, which `make test` asserts: one kit DRC beside one kit
LVS, one KLayout XOR, one Magic extraction, one Icarus run per corner, and 3 ngspice runs (the
function check at typ and slow beside the CK-to-Q run), or 9 with a submitted Liberty (its typ
tables). The time each test case took is in `reports/ci.md`.
`make test` grades the test cases in `tests/cases/grade_lab4_*` and the lab's own reference cell: the reference (100), a legal but larger cell, the SNP-to-M4 feedback cut, and a Liberty with a rising-edge arc only.

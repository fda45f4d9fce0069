# Lab 4: the static true-single-phase-clock dual-edge flip-flop (SDET-TSPCFF)

Lay out the proposed cell of Bonetti, Teman and Burg, "An Overlap-Contention Free True-Single-Phase
Clock Dual-Edge-Triggered Flip-Flop" (section III), as a standard cell for IHP SG13G2 in three
drives: `al_detff_stspc_1`, `al_detff_stspc_2`, `al_detff_stspc_4`. Q takes D at every rising
**and** every falling edge of CLK, and the cell needs no inverted clock, so there is no clock
overlap for it to suffer from. The cells are measured beside the kit's `sg13g2_dfrbp_1`
(single-edge, with a reset and Q_N that these cells do not have) and beside the dual-edge flop a
user would build of kit cells (`kitdet_dlhq_dllrq_mux2`: `sg13g2_dlhq_1`, `sg13g2_dllrq_1` with
RESET_B high and `sg13g2_mux2_1`).

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes the value of D at each rising and each falling edge of CLK |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

Reading: *An Overlap-Contention Free True-Single-Phase Clock Dual-Edge-Triggered Flip-Flop*
(Bonetti, Teman, Burg), sections II "CLOCK-OVERLAP FAILURE RISK IN DET-TGLM CELLS" (why an
inverted clock is a hazard), III "THE PROPOSED SDET-TSPCFE" (the cell, its Fig. 4) and IV
"SIMULATIONS AND RESULTS" with Table I (the figures the cells are set beside). The lab set's reference documents
are listed by title in their index; copy this one into your working folder with `cp` if you need
it at hand; do not retype it.

## Your task

The circuits are given: each cell folder holds its schematic, `<cell>.spice` (the devices, their W
and L, their nets), and `cell.toml` (its function and pins). You make each cell's layout and hand
in, for each cell of this lab, a folder named after the cell holding:

- `place.py`: the placement script, `Placement("<cell>")` carrying the cell's name;
- `nets.txt`: the router net list;
- optionally `<cell>.lib`, your own Liberty file for the cell.

Put the cell folders in one folder of yours (`al_detff_stspc_1/`, `al_detff_stspc_2/`,
`al_detff_stspc_4/` side by side); a cell you do not hand in scores 0. You may change where each
device goes (its gate column, flip, the order of the chains), draw a device as several fingers whose
widths add up to its W (`w=1.12` as `w=0.56, fingers=2`), and write the net list as the placement
needs it. You may not change the schematic: every device, W, L and net of `<cell>.spice` must be in
your layout, as LVS checks, and the pin names and the cell's name stay.

## Start, build, check

The student kit (`make student-kit LAB=lab4_sdet` in the repository writes it) holds this handout,
the schematics, a starting `place.py` and `nets.txt` for each cell and the package. Once, in the
kit's folder:

    make venv

The starting point places the few devices on the pins and lists the device table of the schematic
in its comments. `place.py` calls the generator's API (`src/avantlatch/placement.py`: odd columns
are gates, even columns diffusion, neighbours on one side share the diffusion column between them,
a free gate column breaks the Activ). The row's tracks and widest devices, derived from the kit's
rules, are printed by

    .venv/bin/python -m avantlatch.template

Build a cell (the layout goes to `build/gds/<cell>.gds`; open it in KLayout):

    .venv/bin/python -m avantlatch.build labs/lab4_sdet/al_detff_stspc_1

and check it with the grader's own steps (build, the kit's DRC, the kit's LVS against the
schematic, extraction, the function check at typ and slow), in the grader's words:

    .venv/bin/python -m avantlatch.check labs/lab4_sdet/al_detff_stspc_1

The starting point builds and fails LVS, naming the devices it does not place yet. If the router
cannot finish, it names the nets: give them room (a free column where they cross, another chain
order) rather than more metal. Each drive is a cell of its own and is graded alone: its `place.py`
places every device of its schematic (a drive may start from a copy of another's, renamed). The
column plan of a placement, printed without building:

    .venv/bin/python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_1

## Reconstruction of Fig. 4

The paper shows the schematic only as a figure; its text names the devices and what they do. The
schematic is rebuilt from those sentences. Keep the paper's names: M1-M18 are the top branch with
storage node SNP and its buffer node DBP, M19-M36 the bottom branch with SNN and DBN. This lab
calls the gate node of the top output stage Y and that of the bottom one YN.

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
38 transistors; the text says 36 and so does the reconstruction. Two more devices would most
likely be an output inverter after the tri-state stages: the sizing study (`sizing.md`) tries
that and keeps the 36.) The bottom branch is the dual:
NMOS and PMOS exchanged, VDD and VSS exchanged, so YN = NAND(CK, SNN), it writes while CK is 0
and drives Q while CK is 1.

The library's benches hold the reconstruction to the text: Q equals the Verilog model's Q at 200
edges of random data, both edges, on the extracted netlist at typ and slow; while a branch writes,
M5, M10, M11 (M23, M28, M29) and its output devices M17, M18 (M35, M36) carry only leakage while
M6/M8 (M24/M26) move their node: the "no contention" and "high impedance to Q" of the text; with the
clock stopped 1 us at each level and D flipped meanwhile, Q, SNP, SNN, DBP and DBN stay at the rails.

## Sizing

The given schematic's widths come from a study of the paper's topology and two variants with an
output stage, simulated with the library's own benches: `sizing.md` beside this handout has its
method, every point and the point built.

## Drives (Table I's clock load)

The library's specification: drive n must drive n
times the load as fast as drive 1 drives 1x (CK -> Q within 10 %), with its clock pin within
1.5 x drive 1's and its energy per bit within 1.5 x (drive 2) and 2.5 x (drive 4).
In this topology what drives Q is the clocked tri-state stage, so a stronger output is a larger
clock load. A buffered output (`sizing.md`, `buf40`)
would keep drive 1's clock load, but it has to sit between the two tri-state stages, where D, CLK,
Y and YN already cross, and its wiring costs much of its rate. Drives 2 and 4 therefore keep drive
1's core and widen its output: wider tri-state stacks, more fingers of M18 / M36 and two-stack
Y / YN drivers:

| cell | transistors | CLK-gated transistors | CLK gate width | in 0.30 um devices | tri-state stacks | M18 / M36 fingers | Y / YN driver stacks |
|---|---|---|---|---|---|---|---|
| paper (Table I) | 38 (text: 36) | 14 | minimum size | 14 | 1 | 1 | 1 |
| al_detff_stspc_1 | 40 | 16 | 10.62 um | 35 | 2 x 0.72 / 0.50 um | 1 | 1 |
| al_detff_stspc_2 | 48 | 20 | 15.35 um | 51 | 2 x 1.14 / 0.75 um | 2 | 2 |
| al_detff_stspc_4 | 62 | 26 | 19.72 um | 66 | 5 x 0.96 / 0.67 um | 3 | 2 |

(stacks: PMOS M16/M17 / NMOS M34/M35 widths.) The transistors, the CLK-gated transistors and the
CLK gate width are counted in the given schematics; the paper's row is its Table I.
A TSPC cell has no local clock buffer: every clocked gate hangs on the CLK pin, and the clock
driver pays (the energy from the clock source in the table at the end).

## The feedback is needed

M4 (M22) feeds SNP back to DBP (SNN to DBN). While the top branch holds SNP = 0 with CK = 0 and
D = 1, nothing else drives DBP (M1 and M2 are off); dually for DBN. Without the feedback (M4's gate
tied to VDD, M22's to VSS, the devices and their capacitance kept), the library's benches on the
schematics with the kit's models find the cell losing its state in two ways that the given cell
survives:

| stimulus | corner | with M4 / M22 | without |
|---|---|---|---|
| write 0 (CK = 1), CK falls, D rises; 100 ns later 6 fC drawn out of DBP within 0.1 ns; CK stays low 200 ns. Then the dual: write 1 (CK = 0), CK rises, D falls, 6 fC pushed into DBN | typ, slow | Q and the storage node hold | DBP stays low, M6 beats M11, SNP and Q flip (and the dual) |
| the clock stopped high for 100 us with Q = 1, D = 0 | slow 1.08 V 125 C | holds | DBN leaks up, M24 turns on, SNN and Q fall to 0 |

## Layout

One row, 3.78 um high; columns alternate gate (odd) and diffusion (even). What the reference
placements do, left to right:

    | D: M1/M3 ... top core ... Y driver | top tri-state  Q  bottom tri-state | YN driver ... bottom core ... M19/M21: D |

- the two tri-state stages sit side by side in the middle, so Q is short (Q's wire is paid at every
  data toggle and slows every edge), and each Y / YN driver sits beside its tri-state stage; D
  crosses the cell instead: its wire is paid by whatever drives D, not by the cell;
- each tri-state stage is built of mirrored finger stacks, e.g.
  `VDD M17a p4a M16a Q M16b p4b M17b VDD` with M18 under M16a: every stack has its own internal
  node (p4a, p4b), written so in the schematic, and the stacks share the VDD and Q diffusions;
- gate columns are aligned N over P wherever both carry the same net (M16 over M18, M15 over M12,
  M14 over M13, M9 over M11, M6 over M8, M1 over M3, and their duals), so one poly line serves both.

## How it is graded

The grader (`python -m avantlatch.grade`, run by the instructor) takes each cell folder, runs its
`place.py` in a sandbox (below) and takes back only the devices it places, then draws and routes the
cell with the generator: the layout, the checks and the score are the grader's own. The steps, in
order; the first that fails scores the cell 0 and is its reason:

1. build: the placement script and the router (a script that raises or runs into the sandbox, a net
   the router cannot connect, a width off the site grid, a `Placement` named after another cell);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on (a DET cell: rising_edge and falling_edge);
3. the kit's DRC (`run_drc.py --no_density`): any error;
4. the kit's LVS against the lab's schematic (a mismatch is named: a pin the layout names otherwise,
   a net split or joined with the device terminals on each piece, a device whose W or L differs with
   both values, a device on one side only), then a KLayout XOR against every kit cell (a layout
   equal to a kit cell);
5. Magic RC extraction and the function check against the Verilog model at typ and slow;
6. the grader's simulation of the cell at typ (CK-to-Q at every load); a submitted Liberty's delay
   tables must lie within the tolerance below of it.

`avantlatch.check` runs steps 1 to 5 (and 2 when your folder holds a Liberty file). Your lab score
is the mean of the three cells' scores.

### What your placement script may do

Your `place.py` is the only part of your hand-in that runs, and it runs in the grader's sandbox (the
self-check runs it in the same sandbox, which needs `bwrap`, the Debian package `bubblewrap`). There
it may import the package, the Python standard library and the packages of the kit's `.venv`, read
the files of its own cell folder and of the process kit (`$PDK_ROOT/ihp-sg13g2`), and write files
under a private `/tmp` that is gone when the script ends. Nothing else of the machine is there but
the system's programs and libraries (not another cell's folder, the lab's reference solutions or
other hand-ins); it cannot write anywhere else or reach the network, it does not run as root, and it
runs within these limits: 60 s of CPU, 300 s on the clock, 1024 MiB of memory, 16 processes and
threads, 1 MiB for any file it writes (its printed output included) and 64 MiB in /tmp. A script
that runs into any of this fails the build step; the reason says which rule or limit, with the
script's line where it raised. What the sandbox shows a script on your machine, and its limits:

    .venv/bin/python -m avantlatch.sandbox

The grader reads your `nets.txt` and Liberty file itself, each only as a regular file of the cell
folder (not a symbolic link, a pipe or a device) of at most 256 KiB (`nets.txt`) and 4096 KiB (a
Liberty file); a cell folder or a hand-in that is a symbolic link is not graded.

<!-- figures:begin -->
A cell that passes every step earns 40 points, then up to 30 for its area and 30 for its worst CK-to-Q at typ, each scaled by the first band its ratio to the reference cell meets (`grading.toml`); a submitted Liberty's delay tables must lie within 10% of the grader's simulation of the cell.

| fraction of the points | 1.0 | 0.8 | 0.6 | 0.4 | 0.2 | 0 |
|---|---|---|---|---|---|---|
| area / reference area at most | 1.00 | 1.10 | 1.25 | 1.50 | 2.00 | more |
| CK-to-Q / reference CK-to-Q at most | 1.00 | 1.05 | 1.15 | 1.30 | 1.60 | more |

The reference cells, generated by `make lib` from `reports/figures.json` and the cells' datasheets (typ 1.20 V 25 C, the commit that carries this file; do not edit this section). CK-to-Q: the slower of Q rise and fall over the capturing clock edges, clock slew 0.0186 ns, Q load 0.01 pF. Data rate: the toggle bench's highest with Q right. Energy: a clock cycle at 100 MHz with 25 % data activity, from VDD + from the clock source.

| cell | what | transistors | sites | area um2 | CK-to-Q ps | data rate Mb/s | energy fJ a cycle |
|---|---|---|---|---|---|---|---|
| al_detff_stspc_1 | reference cell | 40 | 29 | 52.62 | 183 | 2809 | 41.9 + 40.1 |
| al_detff_stspc_2 | reference cell | 48 | 31 | 56.25 | 121 | 3147 | 49.6 + 52.5 |
| al_detff_stspc_4 | reference cell | 62 | 46 | 83.46 | 159 | 2973 | 72.4 + 70.5 |
| kitdet_dlhq_dllrq_mux2 | kit cells | - | 43 | 78.02 | 164 | 3147 | 59.4 + 16.9 |
| sg13g2_dfrbp_1 | kit | - | 29 | 52.62 | 207 | 2726 | 26.9 + 5.3 |

From the cells' datasheets (the clock-stop benches, `make lib`):

- al_detff_stspc_1: static hold slow: clock stopped 1 us at each level, held
- al_detff_stspc_1: static hold typ: clock stopped 1 us at each level, held
- al_detff_stspc_2: static hold slow: clock stopped 1 us at each level, held
- al_detff_stspc_2: static hold typ: clock stopped 1 us at each level, held
- al_detff_stspc_4: static hold slow: clock stopped 1 us at each level, held
- al_detff_stspc_4: static hold typ: clock stopped 1 us at each level, held
<!-- figures:end -->

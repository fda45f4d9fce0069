# Lab 2: the true-single-phase-clock flip-flop, dynamic and static

Lay out a positive-edge D flip-flop as a standard cell for IHP SG13G2, twice: first the classic
dynamic true-single-phase-clock (TSPC) flip-flop of Yuan and Svensson (`al_dff_tspc_1`), then the
same flip-flop made static (`al_dff_tspcs_1`), so that it keeps its state however long the clock
stops. Both are measured beside the kit's `sg13g2_dfrbp_1`, which has a reset (RESET_B) and an
inverted output (Q_N) that these cells do not have.

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes the value of D at each rising edge of CLK and holds it otherwise |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

Reading: *Clocking and Latches* (Oklobdzija), section 1.2 "Bi-stable Elements" (flip-flop and
latch definitions), 1.2.2 "Parameters of Bi-Stable Elements" (CK-to-Q, setup and hold) and 1.3
"Design of High-Performance Latch" (where TSPC comes from, Fig. 1.14); the document whose title
line reads "The objective of the project is to compare the power consumption, speed, and area
utilization of a True Single" (a TSPC flip-flop against a master-slave one; it has no numbered
sections: read its comparison table, "Parameter | 11T D Flip Flop | Master-Slave D Flip Flop");
and *EEC 116 Lecture #6: Sequential Logic* (Amirtharajah, Parkhurst), the slides "Positive Dynamic
Transmission Gate Latch", "Dynamic Positive Edge-Triggered FF" and "Staticized Dynamic Positive
Edge-Triggered FF" (dynamic against static storage). The lab set's reference documents are listed
by title in their index; copy one into your working folder with `cp` if you need it at hand; do
not retype it.

## Your task

The circuits are given: each cell folder holds its schematic, `<cell>.spice` (the devices, their W
and L, their nets), and `cell.toml` (its function and pins). You make each cell's layout and hand
in, for each cell of this lab, a folder named after the cell holding:

- `place.py`: the placement script, `Placement("<cell>")` carrying the cell's name;
- `nets.txt`: the router net list;
- optionally `<cell>.lib`, your own Liberty file for the cell.

Put the cell folders in one folder of yours (`al_dff_tspc_1/` and `al_dff_tspcs_1/` side by side); a
cell you do not hand in scores 0. You may change where each device goes (its gate column, flip, the
order of the chains), draw a device as several fingers whose widths add up to its W (`w=1.12` as
`w=0.56, fingers=2`), and write the net list as the placement needs it. You may not change the
schematic: every device, W, L and net of `<cell>.spice` must be in your layout, as LVS checks, and
the pin names and the cell's name stay.

## Start, build, check

The student kit (`make student-kit LAB=lab2_tspc` in the repository writes it) holds this handout,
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

    .venv/bin/python -m avantlatch.build labs/lab2_tspc/al_dff_tspc_1

and check it with the grader's own steps (build, the kit's DRC, the kit's LVS against the
schematic, extraction, the function check at typ and slow), in the grader's words:

    .venv/bin/python -m avantlatch.check labs/lab2_tspc/al_dff_tspc_1

The starting point builds and fails LVS, naming the devices it does not place yet. If the router
cannot finish, it names the nets: give them room (a free column where they cross, another chain
order) rather than more metal.

## The circuits

A TSPC flip-flop needs no inverted clock. It is three clocked stages in a row:

1. a p-type latch, transparent while CLK is 0: `X = not D` (the pull-up is the D and CLK PMOS in
   series, the pull-down the D NMOS);
2. a precharged stage: while CLK is 0 it pulls Y high; when CLK rises it may only discharge Y,
   through the X NMOS and the CLK NMOS in series, so `Y = not X` is fixed at the rising edge;
3. an n-type latch, transparent while CLK is 1: `QB = not Y`.

QB is the inverse of the sampled D, so an output inverter restores the polarity; it also gives the
_1 drive (0.74/1.12 um, as the kit's _1 cells) and keeps the load off the storage node. The dynamic
cell is 9 + 2 = 11 transistors.

Nodes that nothing drives keep their value only as charge on their capacitance:

| clock | floating nodes in the dynamic cell |
|---|---|
| CLK = 0 | QB (stage 3 is off) |
| CLK = 1 | Y when it stayed high; X when D changed after the edge (stage 1's CLK PMOS is off) |

Leakage discharges them, fastest at the slow corner's 125 C: below some clock frequency the dynamic
cell forgets (its lowest clock and the longest clock stops it survives are in the table at the end).
The static cell `al_dff_tspcs_1` (18 transistors) adds feedback ("keepers") so that every one of
these nodes is driven at both clock levels, without breaking writing: a weak inverter from Q back
to QB (the CLK = 0 hold); a PMOS on Y gated by X and a PMOS on X gated by Y (X and Y then form a
latch while CLK is 1); an NMOS in stage 1's pull-down gated by Y, so that D rising after the edge
cannot pull X low once Y has fallen; and a pull-down on X gated by Y through two minimum NMOS in
series to the foot of stage 2 (grounded only while CLK is 1). That last keeper does fight: at a
rising edge that samples D = 0 over Q = 1, Y is still precharged, so it pulls X down while stage 2
discharges Y; two minimum devices in series keep it weak enough to lose. Its schematic's comments
say which keeper holds which node.

The library's benches hold the cells to this: the dynamic cell's clock-stop bench finds the longest
stop it survives at each clock level at slow 125 C, and the static cell's keeps Q and X, Y, QB at
the rails through a 1 us stop at each level.

## How it is graded

The grader (`python -m avantlatch.grade`, run by the instructor) takes each cell folder, runs its
`place.py` in a sandbox (below) and takes back only the devices it places, then draws and routes the
cell with the generator: the layout, the checks and the score are the grader's own. The steps, in
order; the first that fails scores the cell 0 and is its reason:

1. build: the placement script and the router (a script that raises or runs into the sandbox, a net
   the router cannot connect, a width off the site grid, a `Placement` named after another cell);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on;
3. the kit's DRC (`run_drc.py --no_density`): any error;
4. the kit's LVS against the lab's schematic (a mismatch is named: a pin the layout names otherwise,
   a net split or joined with the device terminals on each piece, a device whose W or L differs with
   both values, a device on one side only), then a KLayout XOR against every kit cell (a layout
   equal to a kit cell);
5. Magic RC extraction and the function check against the Verilog model at typ and slow;
6. the grader's simulation of the cell at typ (CK-to-Q at every load); a submitted Liberty's delay
   tables must lie within the tolerance below of it.

`avantlatch.check` runs steps 1 to 5 (and 2 when your folder holds a Liberty file). Your lab score
is the mean of the two cells' scores.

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
| al_dff_tspc_1 | reference cell | 11 | 9 | 16.33 | 180 | 3113 | 13.1 + 9.0 |
| al_dff_tspcs_1 | reference cell | 18 | 13 | 23.59 | 357 | 1445 | 24.4 + 12.0 |
| sg13g2_dfrbp_1 | kit | - | 29 | 52.62 | 207 | 2726 | 26.9 + 5.3 |

From the cells' datasheets (the clock-stop benches, `make lib`):

- al_dff_tspc_1: dynamic: lowest clock 77 kHz at slow 1.08 V 125 C (50 % duty; longest stop clock low 15.26 us, high 6.49 us)
- al_dff_tspcs_1: static hold slow: clock stopped 1 us at each level, held
- al_dff_tspcs_1: static hold typ: clock stopped 1 us at each level, held
<!-- figures:end -->

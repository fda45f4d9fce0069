# Lab 3: the dual-edge-triggered flip-flop, latch-MUX

Lay out a dual-edge-triggered D flip-flop (DET) as a standard cell for IHP SG13G2: Q takes the value
of D at every rising AND every falling edge of CLK, so it moves data at twice the clock frequency.
The cells are the two classic latch-MUX forms that the paper named under "Reading" below compares
(its section II and Table I), each in two drive strengths:

| cell | what |
|---|---|
| `al_detff_tglm_1` | DET-TGLM: two transmission-gate latches and a transmission-gate output MUX |
| `al_detff_c2mlm_1` | DET-C2MOSLM: the same with every transmission gate replaced by a C2MOS gate |
| `al_detff_tglm_2`, `al_detff_c2mlm_2` | drive 2: the output stage sized for twice the load |

All four are measured beside the kit's `sg13g2_dfrbp_1`, a single-edge flip-flop with a reset
(RESET_B) and an inverted output (Q_N) that these cells do not have, and beside a DET built of kit
cells (`kitdet_dlhq_dllrq_mux2`: two kit latches and a kit MUX).

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes D at each rising and each falling edge of CLK and holds it otherwise |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

Reading: *An Overlap-Contention Free True-Single-Phase Clock Dual-Edge-Triggered Flip-Flop*
(Bonetti, Teman, Burg), section II "CLOCK-OVERLAP FAILURE RISK IN DET-TGLM CELLS" (II-A "Overview
of the DET-TGLM": the DET-TGLM of its Fig. 1, device by device; II-B "Clock-Overlap Failure Risk":
why its two clock phases can overlap) and, in section IV "SIMULATIONS AND RESULTS", Table I
(transistor count, clock load, CK-to-Q, power of the DET-TGLM and the DET-C2MOSLM). The lab set's
reference documents are listed by title in their index; copy this one into your working folder
with `cp` if you need it at hand; do not retype it.

## Your task

The circuits are given: each cell folder holds its schematic, `<cell>.spice` (the devices, their W
and L, their nets), and `cell.toml` (its function and pins). You make each cell's layout and hand
in, for each cell of this lab, a folder named after the cell holding:

- `place.py`: the placement script, `Placement("<cell>")` carrying the cell's name;
- `nets.txt`: the router net list;
- optionally `<cell>.lib`, your own Liberty file for the cell.

Put the cell folders in one folder of yours (`al_detff_tglm_1/`, `al_detff_tglm_2/`,
`al_detff_c2mlm_1/`, `al_detff_c2mlm_2/` side by side); a cell you do not hand in scores 0. You may
change where each device goes (its gate column, flip, the order of the chains), draw a device as
several fingers whose widths add up to its W (`w=1.12` as `w=0.56, fingers=2`), and write the net
list as the placement needs it. You may not change the schematic: every device, W, L and net of
`<cell>.spice` must be in your layout, as LVS checks, and the pin names and the cell's name stay.

## Start, build, check

The student kit (`make student-kit LAB=lab3_det` in the repository writes it) holds this handout,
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

    .venv/bin/python -m avantlatch.build labs/lab3_det/al_detff_tglm_1

and check it with the grader's own steps (build, the kit's DRC, the kit's LVS against the
schematic, extraction, the function check at typ and slow), in the grader's words:

    .venv/bin/python -m avantlatch.check labs/lab3_det/al_detff_tglm_1

The starting point builds and fails LVS, naming the devices it does not place yet. If the router
cannot finish, it names the nets: give them room (a free column where they cross, another chain
order) rather than more metal.

## The circuits

DET-TGLM (30 transistors). Two latches store D: latch P is transparent while CLK is 1 and closes at
the falling edge, latch N is transparent while CLK is 0 and closes at the rising edge. Each latch
is an input transmission gate into a storage node (XP, XN), an inverter (to SNP, SNN) and a clocked
inverter back to the storage node that holds while the input gate is off. The MUX passes the latch
that has just closed: SNP while CLK is 0, SNN while CLK is 1; an inverter drives Q from the MUX
output QB. At each edge one latch closes on D and the MUX turns to it, so Q changes only at edges.
Two inverters make the internal phases: CKB = not CLK, CKI = not CKB (the paper's M25-M28). The
paper's 28 devices put three inversions between D and Q when an input inverter buffers D; the
given cell has a second input inverter (D -> DN -> DI) so that D drives only gates and Q = D, which
makes Table I's 30.

DET-C2MOSLM (32 transistors). The same latches and MUX with C2MOS gates: a stack of two PMOS and two
NMOS whose outer devices take the clock and inner devices the data. No input buffer is needed (D
drives only gates), and one inverter makes CKB, CLK itself being the other phase: a C2MOS stage with
both clock networks of one kind on at once (clock overlap) has only its NMOS or only its PMOS path
on, never a fight. Table I counts 22 transistors and a clock load of 8 for a reduced, partly
dynamic version whose schematic the paper does not give; the given cell is fully static.

The schematics' comments say which phase drives which half of each gate and why the stacks are
ordered as they are. Drive 2 doubles the output inverter, as the kit's `_2` flip-flops double
theirs (`sg13g2_dfrbp_2`: 1.48 / 2.24 um against 0.74 / 1.12 um in the kit's CDL netlist): it
drives twice the load in about the time the `_1` inverter drives the load.

## Layout: why the clocks decide it

A latch-MUX DET has two clock phases running the whole length of the cell, each to six or more
gates, and every transmission gate puts one phase on its NMOS and the other on its PMOS. A gate
column holding an NMOS on one phase and a PMOS on the other (a "split" column) pins both poly
contacts to the channel's two gate tracks and makes the two clock nets cross there. The row has
seven routing tracks; with the clocks, DI, the storage nodes and the MUX inputs all wanting to
pass, a straightforward one-chain placement does not route (the router names the nets it could
not connect; try it). What works:

- stagger: put a clocked device alone on its gate column (the other row's gate column empty) or
  beside a device on the same clock net, so that its poly contact may take any track;
- keep every device to one contact row (NMOS at most 0.55 um, PMOS at most 0.64 um per finger;
  wider devices take more fingers), so that the tracks next to the rails stay free for wires;
- leave an empty gate column where many nets cross, and keep the nets that carry data short
  (both input transmission gates beside the D buffer, for the DET-TGLM).

The benches measure both clock edges: CLK-to-Q for each edge, setup and hold before each, the toggle
rate (the highest clock, and the data rate at two bits a clock) and the clock energy, at the same
data rate as a single-edge flip-flop clocked twice as fast.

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
is the mean of the four cells' scores.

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
| al_detff_c2mlm_1 | reference cell | 32 | 28 | 50.80 | 412 | 1637 | 49.4 + 22.5 |
| al_detff_c2mlm_2 | reference cell | 32 | 30 | 54.43 | 416 | 1733 | 48.9 + 26.2 |
| al_detff_tglm_1 | reference cell | 30 | 31 | 56.25 | 381 | 1817 | 90.9 + 7.4 |
| al_detff_tglm_2 | reference cell | 30 | 35 | 63.50 | 422 | 1766 | 91.2 + 7.4 |
| kitdet_dlhq_dllrq_mux2 | kit cells | - | 43 | 78.02 | 164 | 3147 | 59.4 + 16.9 |
| sg13g2_dfrbp_1 | kit | - | 29 | 52.62 | 207 | 2726 | 26.9 + 5.3 |
<!-- figures:end -->

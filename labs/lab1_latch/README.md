# Lab 1: the D latch, two ways

Lay out a positive (transparent-high) D latch as a standard cell for IHP SG13G2, twice: once with
transmission gates (`al_dlat_tg_1`) and once with clocked inverters (`al_dlat_c2mos_1`). Both have
the pins of the kit's `sg13g2_dlhq_1`, which is measured beside them with the same benches.

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| GATE | input | Q follows D while GATE is 1; Q holds while GATE is 0 |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

Reading: *EEC 116 Lecture #6: Sequential Logic* (Amirtharajah, Parkhurst), the slides "Latch
Circuits", "Transmission Gate Positive Static Latch", "C²MOS Edge Triggered Flip-Flop" and "Clocked
Circuit Timing" (TG and C2MOS latches, timing definitions), and *Clocking and Latches* (Oklobdzija),
section 1.2 "Bi-stable Elements" with 1.2.2 "Parameters of Bi-Stable Elements" (latches, D-to-Q and
CK-to-Q, setup and hold). The lab set's reference documents are listed by title in their index;
copy one into your working folder with `cp` if you need it at hand; do not retype it.

## Your task

The circuits are given: each cell folder holds its schematic, `<cell>.spice` (the devices, their W
and L, their nets), and `cell.toml` (its function and pins). You make each cell's layout and hand
in, for each of the two cells, a folder named after the cell holding:

- `place.py`: the placement script, `Placement("<cell>")` carrying the cell's name;
- `nets.txt`: the router net list;
- optionally `<cell>.lib`, your own Liberty file for the cell.

Put the two folders in one folder of yours (`al_dlat_tg_1/` and `al_dlat_c2mos_1/` side by side); a
cell you do not hand in scores 0. You may change where each device goes (its gate column, flip, the
order of the chains), draw a device as several fingers whose widths add up to its W (`w=1.12` as
`w=0.56, fingers=2`), and write the net list as the placement needs it. You may not change the
schematic: every device, W, L and net of `<cell>.spice` must be in your layout, as LVS checks, and
the pin names and the cell's name stay.

## Start, build, check

The student kit (`make student-kit LAB=lab1_latch` in the repository writes it) holds this handout,
the schematics, a starting `place.py` and `nets.txt` for each cell and the package. Once, in the
kit's folder:

    make venv

The starting point places the few devices on the pins and lists the device table of the schematic
in its comments. Build a cell (the layout goes to `build/gds/<cell>.gds`; open it in KLayout):

    .venv/bin/python -m avantlatch.build labs/lab1_latch/al_dlat_tg_1

and check it with the grader's own steps (build, the kit's DRC, the kit's LVS against the
schematic, extraction, the function check at typ and slow), in the grader's words:

    .venv/bin/python -m avantlatch.check labs/lab1_latch/al_dlat_tg_1

The starting point builds and fails LVS, naming the devices it does not place yet.

The placement script calls the generator's API (`src/avantlatch/placement.py`):

    p = Placement("al_dlat_tg_1")
    p.nmos("MN_D", gate=3, w=0.42)             # gate on column 3, source on 2, drain on 4
    p.pmos("MP_D", gate=3, w=0.64)             # the PMOS above it shares column 3's poly
    p.nmos("MN_T1", gate=5, w=0.42, flip=True) # flip: drain on the left

Odd columns are gates, even columns are diffusion; neighbours on one side share the diffusion
column between them (that is how a chain of devices saves area); a free gate column breaks the
Activ. The row is 3.78 um high on a 0.48 um site; its tracks and the widest device per side,
derived from the kit's rules, are printed by

    .venv/bin/python -m avantlatch.template

If the router cannot finish, it names the nets: give them room (a free column where they cross,
another chain order) rather than more metal.

## The two circuits

`al_dlat_tg_1` (14 transistors): D is buffered by an inverter (the pin drives only gates), passes a
transmission gate TG1 while GATE is 1 into the storage node X; the loop X -> I1 -> Y -> I2 -> FB ->
TG2 -> X closes while GATE is 0; I3 drives Q from X. TG2 is open while TG1 writes, so the loop never
fights the input and its devices can be small.

`al_dlat_c2mos_1` (14 transistors): clocked inverter C1 (on while GATE is 1) drives X from D; the
loop X -> I1 -> Y -> C2 (on while GATE is 0) -> X holds; I3 drives Q. The clock devices sit at the
rails in both stacks, which keeps the layout's GATE/GB crossings apart.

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
6. the grader's simulation of the cell at typ (GATE-to-Q at every load); a submitted Liberty's delay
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
| al_dlat_c2mos_1 | reference cell | 14 | 10 | 18.14 | 236 | 1254 | 13.3 + 10.2 |
| al_dlat_tg_1 | reference cell | 14 | 11 | 19.96 | 216 | 1302 | 16.1 + 12.8 |
| sg13g2_dlhq_1 | kit | - | 17 | 30.84 | 176 | 1530 | 19.0 + 4.6 |
<!-- figures:end -->

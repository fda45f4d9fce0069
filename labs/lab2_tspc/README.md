# Lab 2: the true-single-phase-clock flip-flop, dynamic and static

Build a positive-edge D flip-flop as a standard cell for IHP SG13G2, twice: first as the classic
dynamic true-single-phase-clock (TSPC) flip-flop of Yuan and Svensson (`al_dff_tspc_1`), then the
same flip-flop made static (`al_dff_tspcs_1`), so that it keeps its state however long the clock
stops. Both are measured beside the kit's `sg13g2_dfrbp_1`, which has a reset (RESET_B) and an
inverted output (Q_N) that yours do not have.

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes the value of D at each rising edge of CLK and holds it otherwise |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

`cell.toml` says `function = "dff"`, `clock = "CLK"`, `data = "D"`, `output = "Q"`,
`compare = "sg13g2_dfrbp_1"`.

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

## What is in the lab folder

    labs/lab2_tspc/
      al_dff_tspc_1/       the dynamic cell
        al_dff_tspc_1.spice  your schematic: M-cards of sg13_lv_nmos / sg13_lv_pmos, with comments
        place.py             your placement: which device goes on which column, how wide
        nets.txt             your router net list: the terminals of each net, which nets are pins
        cell.toml            what the benches need to know (function, pins, which hold bench)
      al_dff_tspcs_1/      the static cell, the same four files

`place.py`, `nets.txt` and the generator work as in lab 1 (`src/avantlatch/placement.py`,
`python -m avantlatch.template` for the row's numbers). Build a cell with

    .venv/bin/python -m avantlatch.build labs/lab2_tspc/al_dff_tspc_1 -o build/lab2_tspc/gds

## The circuit

A TSPC flip-flop needs no inverted clock. It is three clocked stages in a row:

1. a p-type latch, transparent while CLK is 0: `X = not D` (the pull-up is the D and CLK PMOS in
   series, the pull-down the D NMOS);
2. a precharged stage: while CLK is 0 it pulls Y high; when CLK rises it may only discharge Y,
   through the X NMOS and the CLK NMOS in series, so `Y = not X` is fixed at the rising edge;
3. an n-type latch, transparent while CLK is 1: `QB = not Y`.

QB is the inverse of the sampled D, so the cell needs an output inverter for polarity; it also
gives the _1 drive (0.74/1.12 um, as the kit's _1 cells) and keeps the load off the storage node.
Say so in your schematic's comments. The dynamic cell is 9 + 2 = 11 transistors.

Nodes that nothing drives keep their value only as charge on their capacitance:

| clock | floating nodes in the dynamic cell |
|---|---|
| CLK = 0 | QB (stage 3 is off) |
| CLK = 1 | Y when it stayed high; X when D changed after the edge (stage 1's CLK PMOS is off) |

Leakage discharges them, fastest at the slow corner's 125 C: below some clock frequency the
dynamic cell forgets. For the static cell, add feedback ("keepers") so that every one of these
nodes is driven at both clock levels, and design the keepers so that they do not break writing:

- a keeper that opposes a write must lose that fight at every corner: make it weak (minimum
  width, 0.30 um for a contacted diffusion, or a longer effective length from two devices in
  series, since L is fixed at 0.13 um in this row);
- better, gate a keeper with a node that switches with the write, so that it never fights.

The reference `al_dff_tspcs_1` (18 transistors) adds: a weak inverter from Q back to QB (the CLK = 0
hold); a PMOS on Y gated by X and a PMOS on X gated by Y (X and Y then form a latch while CLK is
1); an NMOS in stage 1's pull-down gated by Y, so that D rising after the edge cannot pull X low
once Y has fallen; and a pull-down on X gated by Y through two minimum NMOS in series to the foot
of stage 2 (grounded only while CLK is 1). That last keeper does fight: at a rising edge that
samples D = 0 over Q = 1, Y is still precharged, so it pulls X down while stage 2 discharges Y.
The reference cell puts two minimum devices in series there. `tests/test_lab2_tspc.py`
(`test_too_strong_keeper_breaks_writing`) replaces them with one 0.55 um device
(`tests/cases/lab2_tspc_strong_keeper.spice`) and shows that this cell, simulated from its
schematic at typ, cannot write a 0 over a 1: the function check over 40 rising edges sees a wrong
Q. No other keeper width is tested, and the slow corner is not run for it.

## The benches

The library's shared benches (`src/avantlatch/characterize/`) run ngspice with the kit's models at
typ (mos_tt, 1.2 V, 25 C) and slow (mos_ss, 1.08 V, 125 C) on the Magic extraction of your cell;
`make lib` runs every one that your `cell.toml` asks for:

- the function check: 200 rising edges of random D, Q compared with the Verilog model's Q at every
  check point;
- `static_hold` (`[benches] static_hold = ["X", "Y", "QB"]`): write 0 and 1, stop CLK low or high
  for 1 us with D flipped meanwhile, read Q and the named internal nodes at the end of the stop
  (the generator labels every internal net with its net-list name, so the extraction keeps it),
  and Q again after the next clock edges;
- `longest_hold` (`[benches] lowest_frequency = true`): stops of growing length up to 1 ms, then a
  bisection to 5 %: the longest stop the cell survives at each clock level, and the lowest clock
  frequency that follows (at 50 % duty, half a period may not exceed the shortest survival). The
  figure goes into the cell's datasheet and its Liberty comment.

## How a cell is signed off

1. the kit's DRC deck (`run_drc.py --no_density`, full mode): zero errors, alone and in an abutment
   array beside itself, mirrored, and beside `sg13g2_inv_1` and `sg13g2_dlhq_1`, in two rows
   sharing a rail;
   and the kit's Magic DRC deck (`ihp-sg13g2.magicrc`, style `drc(full)`): zero errors alone and
   in the cell's stretch of that array (`reports/signoff.md`);
2. the kit's LVS (`run_lvs.py`): the layout matches the cell's written schematic (`<cell>.spice`
   in the cell folder: the lab's schematic, not derived from the layout), with the `.subckt`
   line's ports in the cell's declared order (data, clock, Q, VDD, VSS: the order of the Verilog
   module and the LEF) and every schematic pin paired with the layout pin of its name;
3. Magic RC extraction, then ngspice at typ and slow: the function check over at least 200 clock
   edges passes at both corners (the library's `check_function` compares Q with the Verilog
   model's Q; this lab's `function` bench does the same against D);
4. the hold tests at slow 125 C:
   - the dynamic cell: the longest clock stop it survives, low and high, and its lowest clock
     frequency (`lowest_frequency = true` in its cell.toml);
   - the static cell: a 1 us stop at each clock level with Q = 0 and Q = 1, Q and the internal
     nodes at full levels (`static_hold` in its cell.toml, and `tests/test_lab2_tspc.py`), and
     it must still hold after a stop that the dynamic cell does not survive;
5. characterization beside `sg13g2_dfrbp_1`: CLK-to-Q tables, setup and hold, clock energy,
   toggle rate.

`make test` runs all of these for every cell of the library; `tests/test_lab2_tspc.py` holds this
lab's own checks (the 1 us static hold with its node voltages, a 100 us stop that the dynamic cell
loses and the static one survives, and the too-strong keeper that must fail).

## The reference cells

| cell | transistors | width | area | lowest clock, slow 125 C |
|---|---|---|---|---|
| al_dff_tspc_1 | 11 | 9 sites, 4.32 um | 16.33 um2 | 77 kHz (extracted) |
| al_dff_tspcs_1 | 18 | 13 sites, 6.24 um | 23.59 um2 | none: static |
| sg13g2_dfrbp_1 (kit) | 34 | 29 sites, 13.92 um | 52.62 um2 | none: static |

Transistors are counted in the schematics (the kit cell's in the kit's CDL netlist, its width in
the kit's LEF); the widths and areas are those of `reports/signoff.md` and `reports/figures.md`,
the lowest clock that of `al_dff_tspc_1`'s datasheet (note 1): all written by `make lib` (the
lowest clock at slow 1.08 V 125 C), the commit that carries this file.

The dynamic cell's extraction at slow 1.08 V 125 C survives a clock stopped low for 15.26 us and a
clock stopped high for 6.49 us (the `longest_hold` bench, which asks both Q = 0 and Q = 1 to hold;
the datasheet's note 1, `make lib`, the commit that carries this file). Stopped high, Y, left
floating high, leaks away through stage 2. Measured per stored value for commit d88a78a, on the
cell as drawn then: stopped high, 3.6 us with Q = 1 and 20 us with Q = 0; stopped low, 13 us with
Q = 1, while with Q = 0 QB settled high on leakage and held for 10 ms. Reports of the whole
library are in `reports/`.

## Grading

    python -m avantlatch.grade labs/lab2_tspc <your folder> [--json result.json]

Your folder holds your `place.py` and `nets.txt` (and, if you like, your own Liberty file `*.lib`
for the cell). The grader runs your script in a process of its own, draws and routes the cell with
our generator in a scratch folder, and trusts nothing your folder says about itself. It prints the
report and writes it as a row of `grades_<lab>.csv` (in full, with `--json`). Any failed step scores
0, with the reason:

1. build: your placement script and the router (a script that raises, a net the router cannot
   connect, a width off the 0.48 um site grid: 0);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on;
3. the kit's DRC (`run_drc.py --no_density`): any error gives 0;
4. the kit's LVS against this lab's reference schematic (the `<cell>.spice` of the lab's own cell
   folder; a submission holds no schematic, so your placement and net list must build the reference
   cell's devices and nets; a mismatch is named: a pin the layout names otherwise, a net split or
   joined with the device terminals on each piece, a device whose W or L differs with both values),
   then a KLayout XOR of Activ, GatPoly and Metal1 against every kit
   cell: a layout equal to a kit cell gives 0. `tests/test_ci_damage.py` shows the XOR finding a
   kit inverter saved under another name. The committed copy case,
   `tests/cases/class_lab1/kit_copy`, never reaches this step: its placement script swaps the
   generator's drawing for the kit's `sg13g2_dlhq_1`, but the script runs in a process of its own
   that hands back only devices, so the swap never reaches the layout, and the case scores 0 at
   the build step ("the placement has no devices");
5. Magic RC extraction and the function check against the Verilog model at typ and slow;
6. our NLDM simulation of your cell at typ; your Liberty's delay tables must lie within the
   tolerance of `grading.toml` (10 %) of it.

Only then does the cell earn points (`labs/lab2_tspc/grading.toml`): function 40, area 30 and worst
CK-to-Q at typ (slew 0.0186 ns, load 0.01 pF) 30, the last two scaled by the first band their
ratio to the reference cell meets:

| fraction of the 30 points | 1.0 | 0.8 | 0.6 | 0.4 | 0.2 | 0 |
|---|---|---|---|---|---|---|
| area / reference area at most | 1.00 | 1.10 | 1.25 | 1.50 | 2.00 | more |
| CK-to-Q / reference CK-to-Q at most | 1.00 | 1.05 | 1.15 | 1.30 | 1.60 | more |

A grading's cost is bounded by count, which `make test` asserts: one kit DRC beside one kit
LVS, one KLayout XOR, one Magic extraction, one Icarus run per corner, and 3 ngspice runs (the
function check at typ and slow beside the CK-to-Q run), or 9 with a submitted Liberty (its typ
tables). The time each test case took is in `reports/ci.md` (`make ci-report`, on the commit that
file names; no test regenerates it).
`make test` grades the test cases in `tests/cases/class_lab2/` and the lab's own reference cell: the reference (100), a legal but larger cell, and D and CLK swapped.

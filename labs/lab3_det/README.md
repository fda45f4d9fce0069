# Lab 3: the dual-edge-triggered flip-flop, latch-MUX

Build a dual-edge-triggered D flip-flop (DET) as a standard cell for IHP SG13G2: Q takes the value
of D at every rising AND every falling edge of CLK, so it moves data at twice the clock frequency.
Build the two classic latch-MUX forms that the paper named under "Reading" below compares (its
section II and Table I), each in two drive strengths:

| cell | what |
|---|---|
| `al_detff_tglm_1` | DET-TGLM: two transmission-gate latches and a transmission-gate output MUX |
| `al_detff_c2mlm_1` | DET-C2MOSLM: the same with every transmission gate replaced by a C2MOS gate |
| `al_detff_tglm_2`, `al_detff_c2mlm_2` | drive 2: the output stage sized for twice the load |

All four are measured beside the kit's `sg13g2_dfrbp_1`, a single-edge flip-flop with a reset
(RESET_B) and an inverted output (Q_N) that yours do not have.

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes D at each rising and each falling edge of CLK and holds it otherwise |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

`cell.toml` says `function = "detff"`, `clock = "CLK"`, `data = "D"`, `output = "Q"`,
`compare = "sg13g2_dfrbp_1"`.

Reading: *An Overlap-Contention Free True-Single-Phase Clock Dual-Edge-Triggered Flip-Flop*
(Bonetti, Teman, Burg), section II "CLOCK-OVERLAP FAILURE RISK IN DET-TGLM CELLS" (II-A "Overview
of the DET-TGLM": the DET-TGLM of its Fig. 1, device by device; II-B "Clock-Overlap Failure Risk":
why its two clock phases can overlap) and, in section IV "SIMULATIONS AND RESULTS", Table I
(transistor count, clock load, CK-to-Q, power of the DET-TGLM and the DET-C2MOSLM). The lab set's
reference documents are listed by title in their index; copy this one into your working folder
with `cp` if you need it at hand; do not retype it.

## What is in the lab folder

    labs/lab3_det/
      al_detff_tglm_1/     the DET-TGLM, drive 1
        al_detff_tglm_1.spice  your schematic: M-cards of sg13_lv_nmos / sg13_lv_pmos, with comments
        place.py               your placement: which device goes on which column, how wide
        nets.txt               your router net list: the terminals of each net, which nets are pins
        cell.toml              what the benches need to know
      al_detff_tglm_2/     the DET-TGLM, drive 2 (the same four files)
      al_detff_c2mlm_1/    the DET-C2MOSLM, drive 1
      al_detff_c2mlm_2/    the DET-C2MOSLM, drive 2

`place.py`, `nets.txt` and the generator work as in labs 1 and 2 (`src/avantlatch/placement.py`,
`python -m avantlatch.template` for the row's numbers). Build a cell with

    .venv/bin/python -m avantlatch.build labs/lab3_det/al_detff_tglm_1 -o build/lab3_det/gds

## The circuits

DET-TGLM (30 transistors in the reference cell). Two latches store D: latch P is transparent while
CLK is 1 and closes at the falling edge, latch N is transparent while CLK is 0 and closes at the
rising edge. Each latch is an input transmission gate into a storage node (XP, XN), an inverter
(to SNP, SNN) and a clocked inverter back to the storage node that holds while the input gate is
off. The MUX passes the latch that has just closed: SNP while CLK is 0, SNN while CLK is 1; an
inverter drives Q from the MUX output QB. At each edge one latch closes on D and the MUX turns to
it, so Q changes only at edges. Two inverters make the internal phases: CKB = not CLK, CKI = not
CKB (the paper's M25-M28). Count the inversions from D to Q: the paper's 28 devices put three
between them when an input inverter buffers D; the reference cell adds a second input inverter
(D -> DN -> DI) so that D drives only gates and Q = D, which makes Table I's 30.

DET-C2MOSLM (32 transistors). The same latches and MUX with C2MOS gates: a stack of two PMOS and
two NMOS whose outer devices take the clock and inner devices the data. No input buffer is needed
(D drives only gates), and one inverter makes CKB, CLK itself being the other phase: a C2MOS stage
with both clock networks of one kind on at once (clock overlap) has only its NMOS or only its PMOS
path on, never a fight. Table I counts 22 transistors and a clock load of 8 for a reduced, partly
dynamic version whose schematic the paper does not give; the reference cell is fully static.

Where the text leaves a choice (stack order in the clocked inverters, which phase drives which
half of each transmission gate, sizes), say what you chose and why in your schematic's comments.
The reference schematics do so.

Drive 2 doubles the output inverter, as the kit's `_2` flip-flops double theirs (`sg13g2_dfrbp_2`:
1.48 / 2.24 um against 0.74 / 1.12 um in the kit's CDL netlist): it drives twice the load in the
time the `_1` inverter drives the load. The MUX before it then drives twice the gate, so CK-to-Q
into twice the load is longer than the `_1`'s into the load: by 16 % for the DET-TGLM and 7 % for
the DET-C2MOSLM, where the kit's `sg13g2_dfrbp_2` is 17-18 % longer than its `_1` (worst CK-to-Q
at clock slew 0.0186 ns, 0.0648 pF against 0.0324 pF, typ 1.20 V 25 C and slow 1.08 V 125 C, read
from the Liberty tables that `make lib` writes into `lib/`, the commit that carries this file, and
from the kit's Liberty). `tests/test_lab3_det.py` holds each `_2` to the kit's ratio plus 5 %.

## Layout: why the clocks decide it

A latch-MUX DET has two clock phases running the whole length of the cell, each to six or more
gates, and every transmission gate puts one phase on its NMOS and the other on its PMOS. A gate
column holding an NMOS on one phase and a PMOS on the other (a "split" column) pins both poly
contacts to the channel's two gate tracks and makes the two clock nets cross there. The row has
seven routing tracks; with the clocks, DI, the storage nodes and the MUX inputs all wanting to
pass, a straightforward one-chain placement does not route (the router names the nets it could
not connect; try it). What works in the reference cells:

- stagger: put a clocked device alone on its gate column (the other row's gate column empty) or
  beside a device on the same clock net, so that its poly contact may take any track;
- keep every device to one contact row (NMOS at most 0.55 um, PMOS at most 0.64 um per finger;
  wider devices take more fingers), so that the tracks next to the rails stay free for wires;
- leave an empty gate column where many nets cross, and keep the nets that carry data short
  (in the reference TGLM both input transmission gates sit beside the D buffer).

Each reference placement's docstring shows its column plan.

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
3. Magic RC extraction, then ngspice at typ (1.2 V, 25 C) and slow (1.08 V, 125 C): the function
   check drives a random D over 200 clock edges, rising and falling, and compares Q with the
   Verilog model's Q at every check point;
4. characterization beside `sg13g2_dfrbp_1`: CLK-to-Q tables for both clock edges, setup and hold
   before both edges, the toggle rate (highest clock, and data rate at two bits a clock), clock
   energy (from VDD, and what the clock source pays), and the power at the same data rate as a
   single-edge flip-flop clocked twice as fast;
5. views: a Liberty cell with `rising_edge` and `falling_edge` CLK->Q arcs, `setup_rising`,
   `hold_rising`, `setup_falling`, `hold_falling` on D and a `statetable`; a Verilog model with
   `posedge` and `negedge` specify arcs; a datasheet.

`make test` runs all of these for every cell of the library; `tests/test_lab3_det.py` holds this
lab's own checks: the extraction is the schematic, the views describe both edges, OpenSTA times a
DET-TGLM feeding a DET-C2MOSLM on all four launch / capture edge pairs, and each `_2` cell takes
twice the load as the kit's `_2` does.

## The reference cells

The measured figures of these cells (width, area, CK-to-Q on both edges, toggle rate, clock energy
from VDD and from the clock source, at typ and slow) are regenerated by `make lib` into
`reports/figures.md` (section "Cells", and "Dual-edge flip-flops at the same data rate") and
each cell's `datasheet.md` in its folder; they are not copied here, so they cannot go stale.

CK-to-Q is the worst of both clock edges and both Q edges at slew 0.0186 ns into 0.01 pF; the
data rate of a DET is twice its clock; clock energy from VDD is the cell's supply per clock cycle
at 25 % data activity, and the clock source's is what the clock driver pays on the CLK pin (the
C2MOSLM's CLK drives half its clocked devices directly). Clock load is Table I's rule (devices
whose gate is a clock phase). The latch-MUX DETs are about twice as slow as the kit's flip-flop
(worst CK-to-Q 381-422 ps against 207 ps; `reports/figures.md`, section "Cells", `make lib`, typ
1.20 V 25 C, the commit that carries this file):
two clock inverters and a transmission-gate MUX stand between CLK and Q, and the clock nets and
the storage nodes run the length of a cell that needs room for its routing. At the same data rate
(a DET at half the clock) their power is in `reports/figures.md`.

Every figure (both corners, both edges) is in the cells' datasheets and in `reports/figures.md`.

## Grading

    python -m avantlatch.grade labs/lab3_det <your folder> [--json result.json]

Your folder holds your `place.py` and `nets.txt` (and, if you like, your own Liberty file `*.lib`
for the cell). The grader runs your script in a process of its own, draws and routes the cell with
our generator in a scratch folder, and trusts nothing your folder says about itself. It prints the
report and writes it as a row of `grades_<lab>.csv` (in full, with `--json`). Any failed step scores
0, with the reason:

1. build: your placement script and the router (a script that raises, a net the router cannot
   connect, a width off the 0.48 um site grid: 0);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on (a DET cell: rising_edge and falling_edge; a rising-edge-only Liberty gives 0);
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

Only then does the cell earn points (`labs/lab3_det/grading.toml`): function 40, area 30 and worst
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

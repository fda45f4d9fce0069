# Lab 1: the D latch, two ways

Build a positive (transparent-high) D latch as a standard cell for IHP SG13G2, twice: once with
transmission gates (`al_dlat_tg_1`) and once with clocked inverters (`al_dlat_c2mos_1`). Both have
the pins of the kit's `sg13g2_dlhq_1`, which is measured beside them with the same benches.

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| GATE | input | Q follows D while GATE is 1; Q holds while GATE is 0 |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

Reading: `../shared/references/004_72724682edf4c9da.txt` (TG and C2MOS latches, timing definitions)
and `001_b1ff62af45ba839c.txt` (latches, D-to-Q and CK-to-Q, setup and hold). Copy a reference into
your working folder with `cp` if you need it at hand; do not retype it.

## What is in a cell folder

    al_dlat_tg_1/
      al_dlat_tg_1.spice   the schematic you write: M-cards of sg13_lv_nmos / sg13_lv_pmos
      place.py             your placement: which device goes on which column, how wide
      nets.txt             your router net list: which terminals form each net, which nets are pins
      cell.toml            what the benches need to know (function, clock and data pins)

The placement script calls the generator's API (`src/avantlatch/placement.py`):

    p = Placement("al_dlat_tg_1")
    p.nmos("MN_D", gate=3, w=0.42)             # gate on column 3, source on 2, drain on 4
    p.pmos("MP_D", gate=3, w=0.64)             # the PMOS above it shares column 3's poly
    p.nmos("MN_T1", gate=5, w=0.42, flip=True) # flip: drain on the left

Odd columns are gates, even columns are diffusion; neighbours on one side share the diffusion
column between them (that is how a chain of devices saves area); a free gate column breaks the
Activ. `python -m avantlatch.template` prints the row's numbers: the widest NMOS is 0.96 um, the
widest PMOS 1.24 um, a contacted diffusion needs 0.30 um, the gate length is 0.13 um.

Build and look at your cell:

    python -m avantlatch.build labs/lab1_latch/al_dlat_tg_1     # -> build/gds/al_dlat_tg_1.gds
    klayout build/gds/al_dlat_tg_1.gds

If the router cannot finish, it names the nets: give them room (a free column where they cross,
another chain order) rather than more metal.

## The two reference cells

`al_dlat_tg_1` (14 transistors): D is buffered by an inverter (the pin drives only gates), passes a
transmission gate TG1 while GATE is 1 into the storage node X; the loop X -> I1 -> Y -> I2 -> FB ->
TG2 -> X closes while GATE is 0; I3 drives Q from X. TG2 is open while TG1 writes, so the loop never
fights the input and its devices can be small.

`al_dlat_c2mos_1` (14 transistors): clocked inverter C1 (on while GATE is 1) drives X from D; the
loop X -> I1 -> Y -> C2 (on while GATE is 0) -> X holds; I3 drives Q. The clock devices sit at the
rails in both stacks, which keeps the layout's GATE/GB crossings apart.

Both are 10 sites wide (4.80 um, 18.14 um2) against the kit latch's 17 sites (8.16 um, 30.84 um2):
see `reports/signoff.md`.

## How a cell is signed off

1. the kit's DRC deck (`run_drc.py --no_density`, full mode): zero errors, alone and in an abutment
   array beside itself, mirrored, and beside `sg13g2_inv_1` and `sg13g2_dlhq_1`, in two rows
   sharing a rail;
2. the kit's LVS (`run_lvs.py`): the layout matches your hand-written schematic;
3. Magic RC extraction, then ngspice at typ (1.2 V, 25 C) and slow (1.08 V, 125 C): Q must equal
   the Verilog model's Q at every check point of a random stimulus (at least 200 clock edges);
4. characterization: GATE-to-Q and D-to-Q delay tables, setup and hold, clock energy, toggle rate.

`make test` runs all of these for every cell of the library.

## Grading

    python -m avantlatch.grade labs/lab1_latch <your folder> [--json result.json]

Your folder holds your `place.py` and `nets.txt` (and, if you like, your own Liberty file `*.lib`
for the cell). The grader runs your script in a process of its own, draws and routes the cell with
our generator in a scratch folder, and trusts nothing your folder says about itself. Any failed
step scores 0, with the reason:

1. build: your placement script and the router (a script that raises, a net the router cannot
   connect, a width off the 0.48 um site grid: 0);
2. your Liberty file, if any: read, with a CK-to-Q arc for every clock edge the cell captures on;
3. the kit's DRC (`run_drc.py --no_density`): any error gives 0;
4. the kit's LVS against this lab's reference schematic (never yours), and a KLayout XOR against
   every kit cell (a copied kit cell gives 0);
5. Magic RC extraction and the function check against the Verilog model at typ and slow;
6. our NLDM simulation of your cell at typ; your Liberty's delay tables must lie within the
   tolerance of `grading.toml` (10 %) of it.

Only then does the cell earn points (`labs/lab1_latch/grading.toml`): function 40, area 30 and worst
CK-to-Q at typ (slew 0.0186 ns, load 0.01 pF) 30, the last two scaled by the first band their
ratio to the reference cell meets:

| fraction of the 30 points | 1.0 | 0.8 | 0.6 | 0.4 | 0.2 | 0 |
|---|---|---|---|---|---|---|
| area / reference area at most | 1.00 | 1.10 | 1.25 | 1.50 | 2.00 | more |
| CK-to-Q / reference CK-to-Q at most | 1.00 | 1.05 | 1.15 | 1.30 | 1.60 | more |

Grading one submission took 30-50 s on the 8-core development machine (measured with the test
cases in `tests/cases/grade_lab1_*`, which `make test` grades: the reference (100), a legal but larger cell, an open net, a width off the site grid, a copied kit cell, and a good and a halved Liberty).

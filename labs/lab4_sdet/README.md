# Lab 4: the static true-single-phase-clock dual-edge flip-flop (SDET-TSPCFF)

Build the proposed cell of Bonetti, Teman and Burg, "An Overlap-Contention Free True-Single-Phase
Clock Dual-Edge-Triggered Flip-Flop" (section III), as a standard cell for IHP SG13G2 in three
drives: `al_detff_stspc_1`, `al_detff_stspc_2`, `al_detff_stspc_4`. Q takes D at every rising
**and** every falling edge of CLK, and the cell needs no inverted clock, so there is no clock
overlap for it to suffer from. Your cells are measured beside the kit's `sg13g2_dfrbp_1`
(single-edge, with a reset and Q_N that yours do not have), beside the dual-edge flop a user would
build of kit cells (`kitdet_dlhq_dllrq_mux2`: `sg13g2_dlhq_1`, `sg13g2_dllrq_1` with RESET_B high and
`sg13g2_mux2_1`) and, in `reports/figures.md`, beside the other dual-edge cells of the library
(lab 3's DET-TGLM and DET-C2MOSLM).

| pin | direction | meaning |
|---|---|---|
| D | input | data |
| CLK | input | Q takes the value of D at each rising and each falling edge of CLK |
| Q | output | stored value |
| VDD, VSS | supply | the row's rails |

`cell.toml` says `function = "detff"`, `clock = "CLK"`, `data = "D"`, `output = "Q"`,
`compare = "sg13g2_dfrbp_1"` and asks for the clock-stop bench on the four storage nodes:
`[benches] static_hold = ["SNP", "SNN", "DBP", "DBN"]`.

Reading: *An Overlap-Contention Free True-Single-Phase Clock Dual-Edge-Triggered Flip-Flop*
(Bonetti, Teman, Burg), sections II "CLOCK-OVERLAP FAILURE RISK IN DET-TGLM CELLS" (why an
inverted clock is a hazard), III "THE PROPOSED SDET-TSPCFE" (the cell, its Fig. 4) and IV
"SIMULATIONS AND RESULTS" with Table I (what you will reproduce). The lab set's reference documents
are listed by title in their index; copy this one into your working folder with `cp` if you need
it at hand; do not retype it.

## What is in the lab folder

    labs/lab4_sdet/
      al_detff_stspc_1/    drive 1
        al_detff_stspc_1.spice  your schematic: M-cards, the paper's device and node names
        place.py                your placement (its docstring is the column plan)
        nets.txt                your router net list
        cell.toml               function, pins, the clock-stop bench
      al_detff_stspc_2/    drive 2, the same four files (its place.py calls drive 1's placement())
      al_detff_stspc_4/    drive 4, the same four files (likewise)
      sizing.py            the sizing study (make sizing LAB=lab4_sdet), below
      sizing.json          what it measured: every point, the hill climbs, the front
      grading.toml         the grader's bands (python -m avantlatch.grade labs/lab4_sdet <submission>)

`make lib` also writes each cell's `datasheet.md` and its layout and waveform pictures into the
cell folder. `place.py`, `nets.txt` and the generator work as in labs 1 and 2:

    .venv/bin/python -m avantlatch.build labs/lab4_sdet/al_detff_stspc_1
    .venv/bin/python -m avantlatch.flow build --cells al_detff_stspc_1 --jobs 3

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
likely be an output inverter after the tri-state stages: the sizing study tries that and keeps
the 36, below.) The bottom branch is the dual:
NMOS and PMOS exchanged, VDD and VSS exchanged, so YN = NAND(CK, SNN), it writes while CK is 0
and drives Q while CK is 1.

The benches prove the reconstruction rather than assert it (`tests/test_lab4_sdet.py`, and the
library's checks of every cell):

- Q equals the Verilog model's Q at 200 edges of random data, both edges, on the extracted netlist
  at typ and slow (the flow's function check);
- while a branch writes, M5, M10, M11 (M23, M28, M29) and its output devices M17, M18 (M35, M36)
  carry only leakage (the test allows 0.1 uA) while M6/M8 (M24/M26) move their node (the test
  asks for more than 10 uA): the "no contention" and "high impedance to Q" of the text. The test
  (`test_writing_branch_meets_no_contention_and_leaves_q_alone`, the schematic with the kit's
  models at typ and slow) prints the currents: below 4 nA for the quiet devices as printed for
  commit 23eeb93, 40-100 uA for the writers as printed for commit 1c62e69, before the sizing study
  re-sized the cell;
- clock stopped 1 us at each level with D flipped meanwhile: Q, SNP, SNN, DBP and DBN stay at the
  rails (the flow's clock-stop bench, extracted, typ and slow);
- the SNP-to-DBP feedback is needed (below).

## Sizing for 1.2 V: a study, not a table of guesses

The figures of this section were measured at typ (1.20 V, 25 C) for commit 23eeb93 by
`make sizing LAB=lab4_sdet`, unless a sentence names another run; the study's points are in
`labs/lab4_sdet/sizing.json` and its table below, and `tests/test_lab4_sdet.py` simulates the
chosen point again from that file and gets its committed data rate and energy per bit. "The cell
before this study" is drive 1 as committed at 7955cdf.

The paper's cell was sized for 0.5 V in the paper's process; here every device is sized by
`labs/lab4_sdet/sizing.py` (run by `make sizing LAB=lab4_sdet`, after `make lib`, which extracts
the cells). The library's figure of merit decides: the highest data rate with Q right (the toggle
bench) and the energy per bit at 25 % data activity, supply plus clock source, at the data rate of
a single-edge flop at 100 MHz (the DET at 50 MHz). The study simulates each candidate's schematic
with the wiring of the last extraction (`avantlatch.sizing` says how: a capacitance per device
terminal of each net, junctions as our row template draws them); on the cell before this study
that model toggled at 1087 MHz where the extraction toggled at 1077 MHz, and drew 40.3 / 39.2 fJ a
cycle (VDD / clock source) where the extraction drew 41.9 / 39.7 (the extraction's figures:
`reports/figures.md` at 7955cdf, `make lib`, typ). A candidate counts only if Q
settles into the Liberty's largest load (0.3 pF) within the NLDM bench's window.

What it varies (the study's docstring has the details):

- the topology: `paper36`, the 36 devices of the text, whose tri-state stages drive Q; `inv40`,
  the tri-states driving an inner node and an inverter driving Q, the pair Table I's 38 may count
  (it inverts, so an input inverter makes DN: 40 devices); `buf40`, the tri-states driving an
  inner node and a two-inverter buffer driving Q (40 devices);
- the order of the clocked device in the series stacks of the Y driver (M14/M15) and of the
  tri-state stage (M16/M17): next to the output node or next to the rail;
- the width of each group of devices: the DBP stage (M1-M3), the SNP stage (M6-M8), the Y driver
  (M12, M14, M15), the tri-state stack (M16/M17), its single device (M18), the output inverters;
  each group's value is its NMOS width, PMOS 1.5 x, series devices 1.4 x (N) and 2 x (P); the
  keepers and the feedback (M4, M5, M9-M11, M13 and duals) stay at the row's narrowest contacted
  width (0.30 um): they only replace leakage. No finger is wider than one whose gate still takes a
  poly contact in the channel (0.75 um NMOS, 1.14 um PMOS); wider output devices are several fingers.

How: a fixed list of starting points (each topology in each order of the clocked devices), then
from each topology's best starting point a hill climb on the merit, (data rate / sg13g2_dfrbp_1's)
over (energy per bit / sg13g2_dfrbp_1's): each step simulates every group one rung down and one up
and moves to the best, until none is better (12 steps at most). The pair of limits `targets.toml`
sets for drive 1 (`stspc1-data-rate`: at least 1.5 x the kit flop's rate; `stspc1-energy-per-bit`:
at most 0.5 x its energy per bit) is a merit of 3; the cell before this study had 0.62 by its
extraction (`reports/figures.md` at 7955cdf, `make lib`, typ: 2154 Mb/s at 40.75 fJ/bit against
the kit flop's 2726 Mb/s at 32.18 fJ/bit).

What it found: `inv40`'s third stage after the clock (CK -> Y -> X -> Q) and its input inverter
cost more rate than its small clocked devices save (its best starting point had half the others'
merit, so it was not climbed); `buf40` reaches the lowest energy per bit (32 fJ) but at 0.75 x the
kit flop's rate, and drawn (the buffer between the two tri-state stages) its wiring took a fifth of
its rate; `paper36` with two 0.72 um tri-state stacks per branch, strong input stages and the Y
driver at the widest contactable PMOS has the highest merit. The clock energy does not go below
about 27 fJ a cycle for any topology: 14 clocked transistors and the wire that reaches them across
the cell (0.7 fF per clocked terminal in the extraction) are the TSPC cell's price, so 0.5 x the
kit flop's energy per bit is out of reach of this circuit in this row; the study's table says by
how much.

<!-- sizing:begin -->
Generated by `make sizing LAB=lab4_sdet` into `labs/lab4_sdet/sizing.json` and this section; do not edit it here.

Every point is drive 1 simulated at typ with the library's own benches (toggle rate: the highest data rate with Q right; energy per bit at 25 % data activity, supply + clock source, at the data rate of a single-edge flop at 100 MHz) on its schematic with the wiring of the last extraction (`al_detff_stspc_1_pex.spice`: per device terminal of each net; a net it lacks takes the value of DN <- D, X <- Q, XQ <- Q, others the mean of its inner nets, 0.844 fF) and the junctions of the row template (shared stack column 0.19 um, other columns 0.34 um). Reference `sg13g2_dfrbp_1` (kit schematic, same benches): 2726 Mb/s, 32.2 fJ/bit. A point counts only if Q settles into the Liberty's largest load (0.3 pF) within the NLDM bench's window; merit = (data rate / the reference's) / (energy per bit / the reference's).

| point | devices | gate W um | CLK gate W um | data rate Mb/s | x ref | energy fJ/bit | x ref | merit | VDD / clock fJ a cycle | |
|---|---|---|---|---|---|---|---|---|---|---|
| buf40 tri-states 0.3, Y clock out, tri-state clock out | 42 | 19.87 | 6.99 | 1960 | 0.72 | 33.5 | 1.04 | 0.690 | 38.0 / 29.0 |  |
| buf40 tri-states 0.3, Y clock out, tri-state clock rail | 42 | 19.87 | 6.99 | 1978 | 0.73 | 32.7 | 1.02 | 0.714 | 35.5 / 29.9 | walk |
| inv40 smallest, Y clock out, tri-state clock out | 40 | 17.01 | 6.03 | 1110 | 0.41 | 34.2 | 1.06 | 0.382 | 41.7 / 26.8 |  |
| inv40 smallest, Y clock out, tri-state clock rail | 40 | 17.01 | 6.03 | 1099 | 0.40 | 33.2 | 1.03 | 0.391 | 38.7 / 27.7 |  |
| inv40 smallest, Y clock rail, tri-state clock out | 40 | 17.01 | 6.03 | 1019 | 0.37 | 36.3 | 1.13 | 0.000 | 45.5 / 27.2 | Q does not settle |
| inv40 smallest, Y clock rail, tri-state clock rail | 40 | 17.01 | 6.03 | 1010 | 0.37 | 34.5 | 1.07 | 0.000 | 41.0 / 28.1 | Q does not settle |
| paper36 tri-states 0.72, Y clock out, tri-state clock out | 40 | 21.44 | 8.77 | 2460 | 0.90 | 38.8 | 1.20 | 0.749 | 43.4 / 34.2 |  |
| paper36 tri-states 0.72, Y clock out, tri-state clock rail | 40 | 21.44 | 8.77 | 2460 | 0.90 | 36.6 | 1.14 | 0.792 | 37.2 / 36.1 | front walk |
| paper36 tri-states 0.72, Y clock rail, tri-state clock out | 40 | 21.44 | 8.77 | 2280 | 0.84 | 40.6 | 1.26 | 0.663 | 46.3 / 34.9 |  |
| paper36 tri-states 0.72, Y clock rail, tri-state clock rail | 40 | 21.44 | 8.77 | 2280 | 0.84 | 38.3 | 1.19 | 0.703 | 39.9 / 36.7 |  |
| paper36 tri-states 0.86 | 40 | 22.10 | 9.25 | 2346 | 0.86 | 37.8 | 1.17 | 0.733 | 38.2 / 37.3 |  |
| paper36 tri-states 1.24 | 46 | 27.69 | 11.47 | 2531 | 0.93 | 46.5 | 1.44 | 0.643 | 48.4 / 44.5 |  |
| buf40 step 1: buf 0.3 -> 0.36 | 42 | 20.02 | 6.99 | 2035 | 0.75 | 32.7 | 1.02 | 0.734 | 35.7 / 29.8 |  |
| buf40 step 1: dbp 0.36 -> 0.3 | 42 | 19.32 | 6.79 | 1978 | 0.73 | 32.3 | 1.01 | 0.722 | 35.3 / 29.4 |  |
| buf40 step 1: dbp 0.36 -> 0.42 | 42 | 20.44 | 7.20 | 1978 | 0.73 | 33.0 | 1.03 | 0.707 | 35.8 / 30.3 |  |
| buf40 step 1: out 0.86 -> 0.72 | 40 | 19.53 | 6.99 | 2055 | 0.75 | 32.0 | 1.00 | 0.757 | 34.2 / 29.8 | walk |
| buf40 step 1: out 0.86 -> 1.04 | 42 | 20.33 | 6.99 | 1997 | 0.73 | 32.9 | 1.02 | 0.716 | 36.0 / 29.8 |  |
| buf40 step 1: snp 0.42 -> 0.36 | 42 | 19.30 | 6.78 | 1960 | 0.72 | 32.2 | 1.00 | 0.717 | 35.2 / 29.3 |  |
| buf40 step 1: snp 0.42 -> 0.5 | 42 | 20.61 | 7.26 | 1978 | 0.73 | 33.2 | 1.03 | 0.702 | 36.1 / 30.4 |  |
| buf40 step 1: tri 0.3 -> 0.36 | 42 | 20.27 | 7.19 | 1941 | 0.71 | 33.3 | 1.03 | 0.689 | 36.2 / 30.3 |  |
| buf40 step 1: tri1 0.3 -> 0.36 | 42 | 20.02 | 6.99 | 1997 | 0.73 | 32.8 | 1.02 | 0.719 | 35.8 / 29.8 |  |
| buf40 step 1: y 0.36 -> 0.3 | 42 | 19.32 | 6.64 | 1887 | 0.69 | 32.3 | 1.00 | 0.690 | 35.6 / 28.9 |  |
| buf40 step 1: y 0.36 -> 0.42 | 42 | 20.44 | 7.35 | 2035 | 0.75 | 33.0 | 1.03 | 0.727 | 35.7 / 30.4 |  |
| paper36 step 1: dbp 0.36 -> 0.3 | 40 | 20.89 | 8.57 | 2414 | 0.89 | 36.3 | 1.13 | 0.784 | 37.0 / 35.6 |  |
| paper36 step 1: dbp 0.36 -> 0.42 | 40 | 22.01 | 8.98 | 2507 | 0.92 | 37.0 | 1.15 | 0.800 | 37.5 / 36.4 | front |
| paper36 step 1: snp 0.42 -> 0.36 | 40 | 20.87 | 8.56 | 2369 | 0.87 | 36.2 | 1.12 | 0.772 | 36.7 / 35.7 |  |
| paper36 step 1: snp 0.42 -> 0.5 | 40 | 22.18 | 9.04 | 2531 | 0.93 | 37.2 | 1.16 | 0.803 | 37.7 / 36.7 |  |
| paper36 step 1: tri 0.72 -> 0.6 | 40 | 20.64 | 8.37 | 2507 | 0.92 | 35.5 | 1.10 | 0.000 | 36.0 / 35.0 | Q does not settle |
| paper36 step 1: tri 0.72 -> 0.86 | 40 | 22.40 | 9.25 | 2414 | 0.89 | 38.0 | 1.18 | 0.750 | 38.8 / 37.2 |  |
| paper36 step 1: tri1 0.72 -> 0.6 | 40 | 21.14 | 8.77 | 2391 | 0.88 | 36.4 | 1.13 | 0.776 | 36.7 / 36.0 |  |
| paper36 step 1: tri1 0.72 -> 0.86 | 42 | 21.78 | 8.77 | 2437 | 0.89 | 37.9 | 1.18 | 0.759 | 39.6 / 36.1 |  |
| paper36 step 1: y 0.42 -> 0.36 | 40 | 20.87 | 8.41 | 2369 | 0.87 | 36.4 | 1.13 | 0.767 | 37.5 / 35.3 |  |
| paper36 step 1: y 0.42 -> 0.5 | 40 | 22.18 | 9.24 | 2555 | 0.94 | 37.2 | 1.15 | 0.812 | 37.3 / 37.0 | front walk |
| buf40 step 2: buf 0.3 -> 0.36 | 40 | 19.68 | 6.99 | 2094 | 0.77 | 32.1 | 1.00 | 0.770 | 34.4 / 29.8 | walk |
| buf40 step 2: dbp 0.36 -> 0.3 | 40 | 18.98 | 6.79 | 2035 | 0.75 | 31.7 | 0.98 | 0.758 | 34.0 / 29.4 |  |
| buf40 step 2: dbp 0.36 -> 0.42 | 40 | 20.10 | 7.20 | 2055 | 0.75 | 32.4 | 1.01 | 0.750 | 34.5 / 30.2 |  |
| buf40 step 2: out 0.72 -> 0.6 | 40 | 19.23 | 6.99 | 1997 | 0.73 | 31.8 | 0.99 | 0.741 | 33.9 / 29.8 |  |
| buf40 step 2: snp 0.42 -> 0.36 | 40 | 18.96 | 6.78 | 2035 | 0.75 | 31.6 | 0.98 | 0.761 | 33.8 / 29.3 | front |
| buf40 step 2: snp 0.42 -> 0.5 | 40 | 20.27 | 7.26 | 2055 | 0.75 | 32.6 | 1.01 | 0.743 | 34.8 / 30.5 |  |
| buf40 step 2: tri 0.3 -> 0.36 | 40 | 19.93 | 7.19 | 2016 | 0.74 | 32.6 | 1.01 | 0.729 | 34.8 / 30.4 |  |
| buf40 step 2: tri1 0.3 -> 0.36 | 40 | 19.68 | 6.99 | 2074 | 0.76 | 32.1 | 1.00 | 0.762 | 34.5 / 29.8 |  |
| buf40 step 2: y 0.36 -> 0.3 | 40 | 18.98 | 6.64 | 1960 | 0.72 | 31.6 | 0.98 | 0.732 | 34.3 / 28.9 |  |
| buf40 step 2: y 0.36 -> 0.42 | 40 | 20.10 | 7.35 | 2114 | 0.78 | 32.4 | 1.01 | 0.769 | 34.4 / 30.5 |  |
| paper36 step 2: dbp 0.36 -> 0.3 | 40 | 21.63 | 9.04 | 2460 | 0.90 | 36.9 | 1.15 | 0.787 | 37.1 / 36.7 |  |
| paper36 step 2: dbp 0.36 -> 0.42 | 40 | 22.75 | 9.45 | 2604 | 0.96 | 37.5 | 1.17 | 0.819 | 37.6 / 37.5 | front |
| paper36 step 2: snp 0.42 -> 0.36 | 40 | 21.61 | 9.03 | 2437 | 0.89 | 36.7 | 1.14 | 0.783 | 36.9 / 36.5 |  |
| paper36 step 2: snp 0.42 -> 0.5 | 40 | 22.92 | 9.51 | 2629 | 0.96 | 37.7 | 1.17 | 0.822 | 37.8 / 37.7 | front walk |
| paper36 step 2: tri 0.72 -> 0.6 | 40 | 21.38 | 8.84 | 2579 | 0.95 | 36.0 | 1.12 | 0.000 | 36.1 / 36.0 | Q does not settle |
| paper36 step 2: tri 0.72 -> 0.86 | 40 | 23.14 | 9.72 | 2507 | 0.92 | 38.5 | 1.20 | 0.769 | 38.6 / 38.3 |  |
| paper36 step 2: tri1 0.72 -> 0.6 | 40 | 21.88 | 9.24 | 2483 | 0.91 | 36.9 | 1.15 | 0.794 | 36.8 / 37.0 | front |
| paper36 step 2: tri1 0.72 -> 0.86 | 42 | 22.52 | 9.24 | 2531 | 0.93 | 38.3 | 1.19 | 0.780 | 39.5 / 37.1 |  |
| paper36 step 2: y 0.5 -> 0.6 | 40 | 22.81 | 9.68 | 2604 | 0.96 | 37.8 | 1.17 | 0.814 | 37.3 / 38.2 |  |
| buf40 step 3: buf 0.36 -> 0.42 | 40 | 19.83 | 6.99 | 2114 | 0.78 | 32.1 | 1.00 | 0.776 | 34.6 / 29.7 |  |
| buf40 step 3: dbp 0.36 -> 0.3 | 40 | 19.13 | 6.79 | 2074 | 0.76 | 31.8 | 0.99 | 0.769 | 34.2 / 29.4 |  |
| buf40 step 3: dbp 0.36 -> 0.42 | 40 | 20.25 | 7.20 | 2094 | 0.77 | 32.4 | 1.01 | 0.762 | 34.7 / 30.2 |  |
| buf40 step 3: out 0.72 -> 0.6 | 40 | 19.38 | 6.99 | 2035 | 0.75 | 31.9 | 0.99 | 0.753 | 34.1 / 29.7 |  |
| buf40 step 3: snp 0.42 -> 0.36 | 40 | 19.11 | 6.78 | 2074 | 0.76 | 31.7 | 0.98 | 0.773 | 34.0 / 29.4 | front |
| buf40 step 3: snp 0.42 -> 0.5 | 40 | 20.42 | 7.26 | 2114 | 0.78 | 32.7 | 1.02 | 0.764 | 34.9 / 30.5 |  |
| buf40 step 3: tri 0.3 -> 0.36 | 40 | 20.08 | 7.19 | 2055 | 0.75 | 32.7 | 1.02 | 0.742 | 35.0 / 30.4 |  |
| buf40 step 3: tri1 0.3 -> 0.36 | 40 | 19.83 | 6.99 | 2134 | 0.78 | 32.2 | 1.00 | 0.782 | 34.6 / 29.8 |  |
| buf40 step 3: y 0.36 -> 0.3 | 40 | 19.13 | 6.64 | 1997 | 0.73 | 31.7 | 0.99 | 0.743 | 34.5 / 28.9 |  |
| buf40 step 3: y 0.36 -> 0.42 | 40 | 20.25 | 7.35 | 2175 | 0.80 | 32.5 | 1.01 | 0.789 | 34.5 / 30.6 | front walk |
| paper36 step 3: dbp 0.36 -> 0.3 | 40 | 22.37 | 9.31 | 2555 | 0.94 | 37.4 | 1.16 | 0.806 | 37.4 / 37.4 |  |
| paper36 step 3: dbp 0.36 -> 0.42 | 40 | 23.49 | 9.72 | 2679 | 0.98 | 38.1 | 1.18 | 0.830 | 38.0 / 38.2 | front walk |
| paper36 step 3: snp 0.5 -> 0.6 | 40 | 23.55 | 9.70 | 2629 | 0.96 | 38.2 | 1.19 | 0.813 | 38.3 / 38.1 |  |
| paper36 step 3: tri 0.72 -> 0.6 | 40 | 22.12 | 9.11 | 2654 | 0.97 | 36.6 | 1.14 | 0.000 | 36.6 / 36.6 | Q does not settle |
| paper36 step 3: tri 0.72 -> 0.86 | 40 | 23.88 | 9.99 | 2604 | 0.96 | 39.0 | 1.21 | 0.787 | 39.1 / 38.9 |  |
| paper36 step 3: tri1 0.72 -> 0.6 | 40 | 22.62 | 9.51 | 2555 | 0.94 | 37.5 | 1.16 | 0.805 | 37.3 / 37.7 |  |
| paper36 step 3: tri1 0.72 -> 0.86 | 42 | 23.26 | 9.51 | 2629 | 0.96 | 38.9 | 1.21 | 0.798 | 40.1 / 37.7 |  |
| paper36 step 3: y 0.5 -> 0.6 | 40 | 23.55 | 9.95 | 2679 | 0.98 | 38.3 | 1.19 | 0.826 | 37.8 / 38.7 |  |
| buf40 step 4: buf 0.36 -> 0.42 | 40 | 20.40 | 7.35 | 2196 | 0.81 | 32.6 | 1.01 | 0.795 | 34.7 / 30.5 | front |
| buf40 step 4: dbp 0.36 -> 0.3 | 40 | 19.70 | 7.15 | 2154 | 0.79 | 32.2 | 1.00 | 0.789 | 34.3 / 30.2 | front |
| buf40 step 4: dbp 0.36 -> 0.42 | 40 | 20.82 | 7.56 | 2175 | 0.80 | 32.9 | 1.02 | 0.781 | 34.7 / 31.0 |  |
| buf40 step 4: out 0.72 -> 0.6 | 40 | 19.95 | 7.35 | 2094 | 0.77 | 32.4 | 1.01 | 0.764 | 34.2 / 30.5 |  |
| buf40 step 4: out 0.72 -> 0.86 | 42 | 20.59 | 7.35 | 2094 | 0.77 | 33.2 | 1.03 | 0.745 | 35.9 / 30.5 |  |
| buf40 step 4: snp 0.42 -> 0.36 | 40 | 19.68 | 7.14 | 2134 | 0.78 | 32.1 | 1.00 | 0.785 | 34.1 / 30.1 | front |
| buf40 step 4: snp 0.42 -> 0.5 | 40 | 20.99 | 7.62 | 2175 | 0.80 | 33.1 | 1.03 | 0.776 | 35.0 / 31.1 |  |
| buf40 step 4: tri 0.3 -> 0.36 | 40 | 20.65 | 7.55 | 2134 | 0.78 | 33.1 | 1.03 | 0.762 | 35.1 / 31.0 |  |
| buf40 step 4: tri1 0.3 -> 0.36 | 40 | 20.40 | 7.35 | 2196 | 0.81 | 32.6 | 1.01 | 0.795 | 34.7 / 30.5 |  |
| buf40 step 4: y 0.42 -> 0.5 | 40 | 20.99 | 7.82 | 2238 | 0.82 | 33.2 | 1.03 | 0.795 | 34.8 / 31.6 | walk |
| paper36 step 4: dbp 0.42 -> 0.5 | 40 | 24.23 | 9.99 | 2730 | 1.00 | 38.6 | 1.20 | 0.836 | 38.3 / 38.8 |  |
| paper36 step 4: snp 0.5 -> 0.6 | 40 | 24.12 | 9.91 | 2705 | 0.99 | 38.6 | 1.20 | 0.828 | 38.5 / 38.6 |  |
| paper36 step 4: tri 0.72 -> 0.6 | 40 | 22.69 | 9.32 | 2654 | 0.97 | 36.9 | 1.15 | 0.000 | 36.8 / 37.0 | Q does not settle |
| paper36 step 4: tri 0.72 -> 0.86 | 40 | 24.45 | 10.20 | 2654 | 0.97 | 39.4 | 1.22 | 0.796 | 39.4 / 39.3 |  |
| paper36 step 4: tri1 0.72 -> 0.6 | 40 | 23.19 | 9.72 | 2579 | 0.95 | 37.8 | 1.18 | 0.805 | 37.5 / 38.1 |  |
| paper36 step 4: tri1 0.72 -> 0.86 | 42 | 23.83 | 9.72 | 2679 | 0.98 | 39.2 | 1.22 | 0.806 | 40.3 / 38.1 |  |
| paper36 step 4: y 0.5 -> 0.42 | 40 | 22.75 | 9.25 | 2579 | 0.95 | 37.6 | 1.17 | 0.810 | 38.0 / 37.2 |  |
| paper36 step 4: y 0.5 -> 0.6 | 40 | 24.12 | 10.16 | 2756 | 1.01 | 38.7 | 1.20 | 0.841 | 38.1 / 39.2 | front walk |
| buf40 step 5: buf 0.36 -> 0.3 | 40 | 20.84 | 7.82 | 2196 | 0.81 | 33.1 | 1.03 | 0.783 | 34.5 / 31.6 |  |
| buf40 step 5: buf 0.36 -> 0.42 | 40 | 21.14 | 7.82 | 2280 | 0.84 | 33.3 | 1.03 | 0.809 | 34.9 / 31.7 | walk |
| buf40 step 5: dbp 0.36 -> 0.3 | 40 | 20.44 | 7.62 | 2217 | 0.81 | 32.9 | 1.02 | 0.795 | 34.5 / 31.3 |  |
| buf40 step 5: dbp 0.36 -> 0.42 | 40 | 21.56 | 8.03 | 2238 | 0.82 | 33.5 | 1.04 | 0.788 | 35.0 / 32.0 |  |
| buf40 step 5: out 0.72 -> 0.6 | 40 | 20.69 | 7.82 | 2175 | 0.80 | 33.0 | 1.03 | 0.778 | 34.4 / 31.6 |  |
| buf40 step 5: out 0.72 -> 0.86 | 42 | 21.33 | 7.82 | 2175 | 0.80 | 33.8 | 1.05 | 0.759 | 36.1 / 31.5 |  |
| buf40 step 5: snp 0.42 -> 0.36 | 40 | 20.42 | 7.61 | 2217 | 0.81 | 32.7 | 1.02 | 0.799 | 34.3 / 31.1 | front |
| buf40 step 5: snp 0.42 -> 0.5 | 40 | 21.73 | 8.09 | 2259 | 0.83 | 33.7 | 1.05 | 0.791 | 35.3 / 32.2 |  |
| buf40 step 5: tri 0.3 -> 0.36 | 40 | 21.39 | 8.02 | 2217 | 0.81 | 33.7 | 1.05 | 0.776 | 35.2 / 32.2 |  |
| buf40 step 5: tri1 0.3 -> 0.36 | 40 | 21.14 | 7.82 | 2280 | 0.84 | 33.3 | 1.04 | 0.808 | 35.0 / 31.7 |  |
| buf40 step 5: y 0.5 -> 0.6 | 40 | 21.62 | 8.26 | 2280 | 0.84 | 33.8 | 1.05 | 0.796 | 35.1 / 32.5 |  |
| paper36 step 5: dbp 0.42 -> 0.5 | 40 | 24.86 | 10.43 | 2809 | 1.03 | 39.1 | 1.22 | 0.847 | 38.5 / 39.8 | walk |
| paper36 step 5: snp 0.5 -> 0.42 | 40 | 23.38 | 9.89 | 2654 | 0.97 | 38.1 | 1.18 | 0.822 | 37.6 / 38.6 | front |
| paper36 step 5: snp 0.5 -> 0.6 | 40 | 24.75 | 10.35 | 2756 | 1.01 | 39.2 | 1.22 | 0.830 | 38.6 / 39.8 |  |
| paper36 step 5: tri 0.72 -> 0.6 | 40 | 23.32 | 9.76 | 2654 | 0.97 | 37.6 | 1.17 | 0.000 | 37.0 / 38.3 | Q does not settle |
| paper36 step 5: tri 0.72 -> 0.86 | 40 | 25.08 | 10.64 | 2705 | 0.99 | 39.9 | 1.24 | 0.799 | 39.5 / 40.4 |  |
| paper36 step 5: tri1 0.72 -> 0.6 | 40 | 23.82 | 10.16 | 2654 | 0.97 | 38.4 | 1.19 | 0.815 | 37.7 / 39.1 |  |
| paper36 step 5: tri1 0.72 -> 0.86 | 42 | 24.46 | 10.16 | 2756 | 1.01 | 39.8 | 1.24 | 0.818 | 40.4 / 39.1 |  |
| paper36 step 5: y 0.6 -> 0.72 | 40 | 24.42 | 10.46 | 2756 | 1.01 | 39.3 | 1.22 | 0.829 | 38.4 / 40.1 |  |
| buf40 step 6: buf 0.42 -> 0.5 | 40 | 21.34 | 7.82 | 2302 | 0.84 | 33.4 | 1.04 | 0.814 | 35.2 / 31.6 | walk |
| buf40 step 6: dbp 0.36 -> 0.3 | 40 | 20.59 | 7.62 | 2259 | 0.83 | 33.0 | 1.02 | 0.809 | 34.7 / 31.2 |  |
| buf40 step 6: dbp 0.36 -> 0.42 | 40 | 21.71 | 8.03 | 2280 | 0.84 | 33.6 | 1.04 | 0.801 | 35.1 / 32.1 |  |
| buf40 step 6: out 0.72 -> 0.6 | 40 | 20.84 | 7.82 | 2196 | 0.81 | 33.1 | 1.03 | 0.783 | 34.5 / 31.6 |  |
| buf40 step 6: out 0.72 -> 0.86 | 42 | 21.48 | 7.82 | 2217 | 0.81 | 34.0 | 1.06 | 0.771 | 36.2 / 31.7 |  |
| buf40 step 6: snp 0.42 -> 0.36 | 40 | 20.57 | 7.61 | 2238 | 0.82 | 32.9 | 1.02 | 0.803 | 34.5 / 31.2 | front |
| buf40 step 6: snp 0.42 -> 0.5 | 40 | 21.88 | 8.09 | 2302 | 0.84 | 33.8 | 1.05 | 0.803 | 35.4 / 32.2 |  |
| buf40 step 6: tri 0.3 -> 0.36 | 40 | 21.54 | 8.02 | 2238 | 0.82 | 33.8 | 1.05 | 0.782 | 35.5 / 32.0 |  |
| buf40 step 6: tri1 0.3 -> 0.36 | 40 | 21.29 | 7.82 | 2302 | 0.84 | 33.4 | 1.04 | 0.814 | 35.1 / 31.6 |  |
| buf40 step 6: y 0.5 -> 0.6 | 40 | 21.77 | 8.26 | 2324 | 0.85 | 33.8 | 1.05 | 0.811 | 35.2 / 32.5 |  |
| paper36 step 6: dbp 0.5 -> 0.6 | 40 | 25.49 | 10.62 | 2863 | 1.05 | 39.5 | 1.23 | 0.856 | 38.6 / 40.3 | front walk |
| paper36 step 6: snp 0.5 -> 0.42 | 40 | 24.12 | 10.16 | 2730 | 1.00 | 38.5 | 1.20 | 0.836 | 37.8 / 39.2 | front |
| paper36 step 6: snp 0.5 -> 0.6 | 40 | 25.49 | 10.62 | 2836 | 1.04 | 39.5 | 1.23 | 0.847 | 38.9 / 40.2 |  |
| paper36 step 6: tri 0.72 -> 0.6 | 40 | 24.06 | 10.03 | 2654 | 0.97 | 38.0 | 1.18 | 0.000 | 37.2 / 38.8 | Q does not settle |
| paper36 step 6: tri 0.72 -> 0.86 | 40 | 25.82 | 10.91 | 2756 | 1.01 | 40.4 | 1.26 | 0.805 | 39.8 / 41.1 |  |
| paper36 step 6: tri1 0.72 -> 0.6 | 40 | 24.56 | 10.43 | 2705 | 0.99 | 38.9 | 1.21 | 0.822 | 38.0 / 39.7 |  |
| paper36 step 6: tri1 0.72 -> 0.86 | 42 | 25.20 | 10.43 | 2809 | 1.03 | 40.3 | 1.25 | 0.823 | 40.7 / 39.8 |  |
| paper36 step 6: y 0.6 -> 0.72 | 40 | 25.16 | 10.73 | 2809 | 1.03 | 39.7 | 1.23 | 0.835 | 38.7 / 40.7 |  |
| buf40 step 7: buf 0.5 -> 0.6 | 40 | 21.59 | 7.82 | 2324 | 0.85 | 33.4 | 1.04 | 0.820 | 35.5 / 31.4 |  |
| buf40 step 7: dbp 0.36 -> 0.3 | 40 | 20.79 | 7.62 | 2280 | 0.84 | 33.0 | 1.03 | 0.814 | 34.9 / 31.2 |  |
| buf40 step 7: dbp 0.36 -> 0.42 | 40 | 21.91 | 8.03 | 2324 | 0.85 | 33.8 | 1.05 | 0.812 | 35.4 / 32.2 |  |
| buf40 step 7: out 0.72 -> 0.6 | 40 | 21.04 | 7.82 | 2238 | 0.82 | 33.2 | 1.03 | 0.795 | 34.8 / 31.6 |  |
| buf40 step 7: out 0.72 -> 0.86 | 42 | 21.68 | 7.82 | 2259 | 0.83 | 34.0 | 1.06 | 0.784 | 36.5 / 31.5 |  |
| buf40 step 7: snp 0.42 -> 0.36 | 40 | 20.77 | 7.61 | 2259 | 0.83 | 32.9 | 1.02 | 0.810 | 34.7 / 31.2 |  |
| buf40 step 7: snp 0.42 -> 0.5 | 40 | 22.08 | 8.09 | 2324 | 0.85 | 33.9 | 1.05 | 0.808 | 35.6 / 32.2 |  |
| buf40 step 7: tri 0.3 -> 0.36 | 40 | 21.74 | 8.02 | 2280 | 0.84 | 33.9 | 1.05 | 0.794 | 35.8 / 32.1 |  |
| buf40 step 7: tri1 0.3 -> 0.36 | 40 | 21.49 | 7.82 | 2346 | 0.86 | 33.5 | 1.04 | 0.827 | 35.3 / 31.7 | walk |
| buf40 step 7: y 0.5 -> 0.42 | 40 | 20.60 | 7.35 | 2217 | 0.81 | 32.7 | 1.02 | 0.799 | 34.9 / 30.6 | front |
| buf40 step 7: y 0.5 -> 0.6 | 40 | 21.97 | 8.26 | 2346 | 0.86 | 34.0 | 1.06 | 0.815 | 35.5 / 32.4 |  |
| paper36 step 7: dbp 0.6 -> 0.72 | 40 | 25.79 | 10.62 | 2890 | 1.06 | 39.5 | 1.23 | 0.863 | 38.8 / 40.3 | **built** front walk |
| paper36 step 7: snp 0.5 -> 0.42 | 40 | 24.75 | 10.35 | 2783 | 1.02 | 38.9 | 1.21 | 0.845 | 38.1 / 39.6 |  |
| paper36 step 7: snp 0.5 -> 0.6 | 40 | 26.12 | 10.81 | 2863 | 1.05 | 39.9 | 1.24 | 0.846 | 39.2 / 40.6 |  |
| paper36 step 7: tri 0.72 -> 0.6 | 40 | 24.69 | 10.22 | 2654 | 0.97 | 38.4 | 1.19 | 0.000 | 37.5 / 39.3 | Q does not settle |
| paper36 step 7: tri 0.72 -> 0.86 | 40 | 26.45 | 11.10 | 2809 | 1.03 | 40.7 | 1.26 | 0.815 | 40.0 / 41.4 |  |
| paper36 step 7: tri1 0.72 -> 0.6 | 40 | 25.19 | 10.62 | 2730 | 1.00 | 39.1 | 1.22 | 0.823 | 38.2 / 40.1 |  |
| paper36 step 7: tri1 0.72 -> 0.86 | 42 | 25.83 | 10.62 | 2863 | 1.05 | 40.5 | 1.26 | 0.834 | 41.0 / 40.0 |  |
| paper36 step 7: y 0.6 -> 0.5 | 40 | 24.86 | 10.18 | 2783 | 1.02 | 38.9 | 1.21 | 0.845 | 38.5 / 39.2 | front |
| paper36 step 7: y 0.6 -> 0.72 | 40 | 25.79 | 10.92 | 2836 | 1.04 | 40.0 | 1.24 | 0.837 | 39.0 / 41.1 |  |
| buf40 step 8: buf 0.5 -> 0.6 | 40 | 21.74 | 7.82 | 2369 | 0.87 | 33.7 | 1.05 | 0.831 | 35.7 / 31.7 |  |
| buf40 step 8: dbp 0.36 -> 0.3 | 40 | 20.94 | 7.62 | 2302 | 0.84 | 33.1 | 1.03 | 0.820 | 35.1 / 31.1 |  |
| buf40 step 8: dbp 0.36 -> 0.42 | 40 | 22.06 | 8.03 | 2346 | 0.86 | 33.9 | 1.05 | 0.818 | 35.6 / 32.1 |  |
| buf40 step 8: out 0.72 -> 0.6 | 40 | 21.19 | 7.82 | 2259 | 0.83 | 33.3 | 1.04 | 0.800 | 35.0 / 31.6 |  |
| buf40 step 8: out 0.72 -> 0.86 | 42 | 21.83 | 7.82 | 2302 | 0.84 | 34.2 | 1.06 | 0.795 | 36.7 / 31.6 |  |
| buf40 step 8: snp 0.42 -> 0.36 | 40 | 20.92 | 7.61 | 2302 | 0.84 | 33.0 | 1.03 | 0.823 | 34.9 / 31.1 |  |
| buf40 step 8: snp 0.42 -> 0.5 | 40 | 22.23 | 8.09 | 2369 | 0.87 | 34.1 | 1.06 | 0.820 | 35.9 / 32.3 |  |
| buf40 step 8: tri 0.3 -> 0.36 | 40 | 21.89 | 8.02 | 2324 | 0.85 | 34.0 | 1.06 | 0.807 | 36.0 / 32.0 |  |
| buf40 step 8: tri1 0.36 -> 0.42 | 40 | 21.64 | 7.82 | 2369 | 0.87 | 33.6 | 1.04 | 0.832 | 35.7 / 31.6 | walk |
| buf40 step 8: y 0.5 -> 0.42 | 40 | 20.75 | 7.35 | 2259 | 0.83 | 32.9 | 1.02 | 0.811 | 35.1 / 30.7 | front |
| buf40 step 8: y 0.5 -> 0.6 | 40 | 22.12 | 8.26 | 2391 | 0.88 | 34.1 | 1.06 | 0.828 | 35.7 / 32.5 |  |
| paper36 step 8: snp 0.5 -> 0.42 | 40 | 25.05 | 10.35 | 2809 | 1.03 | 38.9 | 1.21 | 0.852 | 38.3 / 39.6 |  |
| paper36 step 8: snp 0.5 -> 0.6 | 40 | 26.42 | 10.81 | 2918 | 1.07 | 39.9 | 1.24 | 0.862 | 39.2 / 40.6 | front |
| paper36 step 8: tri 0.72 -> 0.6 | 40 | 24.99 | 10.22 | 2654 | 0.97 | 38.5 | 1.20 | 0.000 | 37.6 / 39.3 | Q does not settle |
| paper36 step 8: tri 0.72 -> 0.86 | 40 | 26.75 | 11.10 | 2836 | 1.04 | 40.8 | 1.27 | 0.821 | 40.1 / 41.4 |  |
| paper36 step 8: tri1 0.72 -> 0.6 | 40 | 25.49 | 10.62 | 2756 | 1.01 | 39.2 | 1.22 | 0.830 | 38.3 / 40.1 |  |
| paper36 step 8: tri1 0.72 -> 0.86 | 42 | 26.13 | 10.62 | 2890 | 1.06 | 40.6 | 1.26 | 0.839 | 41.1 / 40.1 |  |
| paper36 step 8: y 0.6 -> 0.5 | 40 | 25.16 | 10.18 | 2809 | 1.03 | 38.9 | 1.21 | 0.852 | 38.7 / 39.1 | front |
| paper36 step 8: y 0.6 -> 0.72 | 40 | 26.09 | 10.92 | 2890 | 1.06 | 40.1 | 1.25 | 0.851 | 39.1 / 41.1 |  |
| buf40 step 9: buf 0.5 -> 0.42 | 40 | 21.44 | 7.82 | 2346 | 0.86 | 33.5 | 1.04 | 0.826 | 35.4 / 31.6 |  |
| buf40 step 9: buf 0.5 -> 0.6 | 40 | 21.89 | 7.82 | 2391 | 0.88 | 33.8 | 1.05 | 0.836 | 35.9 / 31.6 | walk |
| buf40 step 9: dbp 0.36 -> 0.3 | 40 | 21.09 | 7.62 | 2324 | 0.85 | 33.2 | 1.03 | 0.825 | 35.3 / 31.2 |  |
| buf40 step 9: dbp 0.36 -> 0.42 | 40 | 22.21 | 8.03 | 2391 | 0.88 | 34.0 | 1.06 | 0.831 | 35.9 / 32.0 |  |
| buf40 step 9: out 0.72 -> 0.6 | 40 | 21.34 | 7.82 | 2302 | 0.84 | 33.5 | 1.04 | 0.812 | 35.2 / 31.7 |  |
| buf40 step 9: out 0.72 -> 0.86 | 42 | 21.98 | 7.82 | 2346 | 0.86 | 34.3 | 1.07 | 0.807 | 37.0 / 31.6 |  |
| buf40 step 9: snp 0.42 -> 0.36 | 40 | 21.07 | 7.61 | 2324 | 0.85 | 33.2 | 1.03 | 0.826 | 35.2 / 31.2 |  |
| buf40 step 9: snp 0.42 -> 0.5 | 40 | 22.38 | 8.09 | 2391 | 0.88 | 34.2 | 1.06 | 0.826 | 36.1 / 32.2 |  |
| buf40 step 9: tri 0.3 -> 0.36 | 40 | 22.04 | 8.02 | 2346 | 0.86 | 34.1 | 1.06 | 0.811 | 36.2 / 32.1 |  |
| buf40 step 9: tri1 0.42 -> 0.5 | 40 | 21.84 | 7.82 | 2391 | 0.88 | 33.8 | 1.05 | 0.835 | 36.0 / 31.6 |  |
| buf40 step 9: y 0.5 -> 0.42 | 40 | 20.90 | 7.35 | 2302 | 0.84 | 33.0 | 1.03 | 0.823 | 35.4 / 30.6 | front |
| buf40 step 9: y 0.5 -> 0.6 | 40 | 22.27 | 8.26 | 2414 | 0.89 | 34.3 | 1.07 | 0.831 | 36.0 / 32.6 |  |
| buf40 step 10: dbp 0.36 -> 0.3 | 40 | 21.34 | 7.62 | 2346 | 0.86 | 33.5 | 1.04 | 0.827 | 35.7 / 31.3 |  |
| buf40 step 10: dbp 0.36 -> 0.42 | 40 | 22.46 | 8.03 | 2414 | 0.89 | 34.1 | 1.06 | 0.835 | 36.1 / 32.1 |  |
| buf40 step 10: out 0.72 -> 0.6 | 40 | 21.59 | 7.82 | 2324 | 0.85 | 33.6 | 1.04 | 0.817 | 35.5 / 31.7 |  |
| buf40 step 10: out 0.72 -> 0.86 | 42 | 22.23 | 7.82 | 2369 | 0.87 | 34.4 | 1.07 | 0.812 | 37.2 / 31.6 |  |
| buf40 step 10: snp 0.42 -> 0.36 | 40 | 21.32 | 7.61 | 2346 | 0.86 | 33.3 | 1.04 | 0.831 | 35.5 / 31.1 |  |
| buf40 step 10: snp 0.42 -> 0.5 | 40 | 22.63 | 8.09 | 2437 | 0.89 | 34.4 | 1.07 | 0.837 | 36.5 / 32.2 |  |
| buf40 step 10: tri 0.3 -> 0.36 | 40 | 22.29 | 8.02 | 2369 | 0.87 | 34.3 | 1.07 | 0.815 | 36.5 / 32.1 |  |
| buf40 step 10: tri1 0.42 -> 0.5 | 40 | 22.09 | 7.82 | 2414 | 0.89 | 34.0 | 1.06 | 0.839 | 36.2 / 31.7 | front walk |
| buf40 step 10: y 0.5 -> 0.42 | 40 | 21.15 | 7.35 | 2324 | 0.85 | 33.1 | 1.03 | 0.828 | 35.7 / 30.6 | front |
| buf40 step 10: y 0.5 -> 0.6 | 40 | 22.52 | 8.26 | 2437 | 0.89 | 34.4 | 1.07 | 0.836 | 36.3 / 32.5 |  |
| buf40 step 11: dbp 0.36 -> 0.3 | 40 | 21.54 | 7.62 | 2391 | 0.88 | 33.6 | 1.04 | 0.840 | 36.0 / 31.2 | front |
| buf40 step 11: dbp 0.36 -> 0.42 | 40 | 22.66 | 8.03 | 2437 | 0.89 | 34.2 | 1.06 | 0.840 | 36.4 / 32.0 | front walk |
| buf40 step 11: out 0.72 -> 0.6 | 40 | 21.79 | 7.82 | 2324 | 0.85 | 33.7 | 1.05 | 0.814 | 35.9 / 31.6 |  |
| buf40 step 11: out 0.72 -> 0.86 | 42 | 22.43 | 7.82 | 2391 | 0.88 | 34.6 | 1.08 | 0.816 | 37.5 / 31.7 |  |
| buf40 step 11: snp 0.42 -> 0.36 | 40 | 21.52 | 7.61 | 2369 | 0.87 | 33.5 | 1.04 | 0.834 | 35.9 / 31.2 | front |
| buf40 step 11: snp 0.42 -> 0.5 | 40 | 22.83 | 8.09 | 2437 | 0.89 | 34.5 | 1.07 | 0.833 | 36.8 / 32.2 |  |
| buf40 step 11: tri 0.3 -> 0.36 | 40 | 22.49 | 8.02 | 2414 | 0.89 | 34.5 | 1.07 | 0.827 | 36.9 / 32.0 |  |
| buf40 step 11: tri1 0.5 -> 0.6 | 40 | 22.34 | 7.82 | 2414 | 0.89 | 34.1 | 1.06 | 0.836 | 36.6 / 31.6 |  |
| buf40 step 11: y 0.5 -> 0.42 | 40 | 21.35 | 7.35 | 2346 | 0.86 | 33.3 | 1.03 | 0.832 | 36.0 / 30.5 | front |
| buf40 step 11: y 0.5 -> 0.6 | 40 | 22.72 | 8.26 | 2437 | 0.89 | 34.6 | 1.07 | 0.832 | 36.6 / 32.6 |  |
| buf40 step 12: buf 0.6 -> 0.5 | 40 | 22.41 | 8.03 | 2414 | 0.89 | 34.2 | 1.06 | 0.834 | 36.2 / 32.1 |  |
| buf40 step 12: dbp 0.42 -> 0.5 | 40 | 23.40 | 8.30 | 2437 | 0.89 | 34.7 | 1.08 | 0.829 | 36.8 / 32.6 |  |
| buf40 step 12: out 0.72 -> 0.6 | 40 | 22.36 | 8.03 | 2324 | 0.85 | 34.1 | 1.06 | 0.804 | 36.1 / 32.1 |  |
| buf40 step 12: out 0.72 -> 0.86 | 42 | 23.00 | 8.03 | 2414 | 0.89 | 34.9 | 1.08 | 0.816 | 37.8 / 32.0 |  |
| buf40 step 12: snp 0.42 -> 0.36 | 40 | 22.09 | 7.82 | 2391 | 0.88 | 33.8 | 1.05 | 0.834 | 36.0 / 31.6 |  |
| buf40 step 12: snp 0.42 -> 0.5 | 40 | 23.40 | 8.30 | 2437 | 0.89 | 34.9 | 1.08 | 0.824 | 37.0 / 32.8 |  |
| buf40 step 12: tri 0.3 -> 0.36 | 40 | 23.06 | 8.23 | 2437 | 0.89 | 34.8 | 1.08 | 0.826 | 37.1 / 32.5 |  |
| buf40 step 12: tri1 0.5 -> 0.6 | 40 | 22.91 | 8.03 | 2437 | 0.89 | 34.5 | 1.07 | 0.835 | 36.9 / 32.0 |  |
| buf40 step 12: y 0.5 -> 0.42 | 40 | 21.92 | 7.56 | 2369 | 0.87 | 33.6 | 1.05 | 0.831 | 36.3 / 31.0 |  |
| buf40 step 12: y 0.5 -> 0.6 | 40 | 23.29 | 8.47 | 2437 | 0.89 | 35.0 | 1.09 | 0.822 | 36.8 / 33.2 |  |

The point built: **paper36 step 7: dbp 0.6 -> 0.72**. It has the highest merit of all points, 0.86 (data rate / sg13g2_dfrbp_1's over energy per bit / sg13g2_dfrbp_1's: 1.06 x the rate at 1.23 x the energy; the pair of limits in targets.toml, 1.5 x the rate at 0.5 x the energy, is a merit of 3).
<!-- sizing:end -->

## Drives (Table I's clock load)

The specification (`targets.toml`, the `stspc2-*` and `stspc4-*` targets): drive n must drive n
times the load as fast as drive 1 drives 1x (CK -> Q within 10 %), with its clock pin within
1.5 x drive 1's and its energy per bit within 1.5 x (drive 2) and 2.5 x (drive 4).
In this topology what drives Q is the clocked tri-state stage, so a stronger output is a larger
clock load. The buffered output (`buf40`) would keep drive 1's clock load, but it has to sit
between the two tri-state stages (its input node short), where D, CLK, Y and YN already cross:
of 16 arrangements of it drawn for drive 1 (for commit 23eeb93), 3 routed and the best lost a
fifth of the study's rate to its wiring; with the buffer at the end of the row (its input wire
across the cell) drive 4 did not route. Drives 2
and 4 therefore reuse drive 1's placement (`placement()` in its `place.py`) with wider tri-state
stacks, more fingers of M18 / M36 and two-stack Y / YN drivers; the core keeps drive 1's widths:

| cell | transistors | CLK-gated transistors | CLK gate width | in 0.30 um devices | tri-state stacks | M18 / M36 fingers | Y / YN driver stacks |
|---|---|---|---|---|---|---|---|
| paper (Table I) | 38 (text: 36) | 14 | minimum size | 14 | 1 | 1 | 1 |
| al_detff_stspc_1 | 40 | 16 | 10.62 um | 35 | 2 x 0.72 / 0.50 um | 1 | 1 |
| al_detff_stspc_2 | 48 | 20 | 15.35 um | 51 | 2 x 1.14 / 0.75 um | 2 | 2 |
| al_detff_stspc_4 | 62 | 26 | 19.72 um | 66 | 5 x 0.96 / 0.67 um | 3 | 2 |

(stacks: PMOS M16/M17 / NMOS M34/M35 widths.) The transistors, the CLK-gated transistors and the
CLK gate width are those of `reports/figures.md`, section "Table I for SG13G2" (counted in the
schematics; `make lib`, the commit that carries this file); the paper's row is its Table I.
Whether each drive meets the three limits is in `reports/figures.md` ("Dual-edge flip-flops against what a user has" and the Liberty tables) and,
while it does not, in `UNMET.toml`. A TSPC cell has no local clock buffer: every clocked gate hangs
on the CLK pin (28.31 fF at drive 1 against the kit flop's 3.73 fF: drive 1's datasheet,
`make lib`, typ 1.20 V 25 C, the commit that carries this file), and the clock driver pays.

## The feedback is needed

`tests/cases/lab4_sdet_nofb_1.spice` is drive 1 with M4's gate tied to VDD and M22's gate tied to
VSS: the devices and their capacitance stay, only the SNP-to-DBP (SNN-to-DBN) feedback is cut.
While the top branch holds SNP = 0 with CK = 0 and D = 1, nothing else drives DBP (M1 and M2 are
off); dually for DBN.

| stimulus | corner | with M4 / M22 | without |
|---|---|---|---|
| write 0 (CK = 1), CK falls, D rises; 100 ns later 6 fC drawn out of DBP in 100 ps; CK stays low 200 ns. Then the dual: write 1 (CK = 0), CK rises, D falls, 6 fC pushed into DBN | typ, slow | Q and the storage node hold | DBP stays low, M6 beats M11, SNP and Q flip (and the dual) |
| the clock-stop bench with a 100 us stop: clock stopped high with Q = 1, D = 0 | slow 1.08 V 125 C | holds (DBN 0.00 V) | DBN leaks up to 1.02 V, M24 turns on, SNN and Q fall to 0 |

Both rows are tests of `tests/test_lab4_sdet.py` on the schematics with the kit's models
(`test_feedback_restores_a_disturbed_dbp`, `test_feedback_stops_leakage_drift`); they assert which
cell holds and which fails. The DBN voltages are the second test's printout as this handout
recorded it at commit 23eeb93 (1.02 V) and 1c62e69 (0.00 V); no test asserts them.

## Layout

One row, 3.78 um high (`python -m avantlatch.template`); columns alternate gate (odd) and
diffusion (even). Drive 1 is 29 sites (13.92 um; `reports/signoff.md`, `make lib`, the commit that
carries this file); `python -m avantlatch.build --plan labs/lab4_sdet/al_detff_stspc_1` prints
its column plan. Left to right:

    | D: M1/M3 ... top core ... Y driver | top tri-state  Q  bottom tri-state | YN driver ... bottom core ... M19/M21: D |

- the two tri-state stages sit side by side in the middle, so Q is short (0.5 fF of wire per
  terminal in the extraction; with the output stages at the two ends of the cell it was 2.4 fF;
  both measured for commit 23eeb93: Q's wire is paid at every data toggle and slows every edge),
  and each Y / YN driver sits beside its tri-state stage; D crosses the cell instead: its wire is
  paid by whatever drives D, not by the cell (D's pin is 17.14 fF at drive 1, against 5.02 fF when
  the input stages sat side by side in the middle; drive 1's datasheet, `make lib`, typ 1.20 V
  25 C, at the commit that carries this file and at 7955cdf: a load the previous stage sees,
  which the figures' energy per bit leaves out);
- each tri-state stage is built of mirrored finger stacks, e.g.
  `VDD M17a p4a M16a Q M16b p4b M17b VDD` with M18 under M16a: every stack has its own internal
  node (p4a, p4b), written so in the schematic, and the stacks share the VDD and Q diffusions;
- gate columns are aligned N over P wherever both carry the same net (M16 over M18, M15 over M12,
  M14 over M13, M9 over M11, M6 over M8, M1 over M3, and their duals), so one poly line serves both;
- `placement(name, widths, stacks)` in drive 1's `place.py` draws every drive: drives 2 and 4
  give their widths and stack counts (31 and 46 sites in `reports/signoff.md`).

## How a cell is signed off

1. the kit's DRC deck (`run_drc.py --no_density`, full mode): zero errors alone and in the
   abutment array (beside itself, mirrored, beside `sg13g2_inv_1` and `sg13g2_dlhq_1`, two rows
   sharing a rail);
   and the kit's Magic DRC deck (`ihp-sg13g2.magicrc`, style `drc(full)`): zero errors alone and
   in the cell's stretch of that array (`reports/signoff.md`);
2. the kit's LVS (`run_lvs.py`): the layout matches the cell's written schematic (`<cell>.spice`
   in the cell folder: the lab's schematic, not derived from the layout), with the `.subckt`
   line's ports in the cell's declared order (data, clock, Q, VDD, VSS: the order of the Verilog
   module and the LEF) and every schematic pin paired with the layout pin of its name;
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

Besides `sg13g2_dfrbp_1`, the figures measure `kitdet_dlhq_dllrq_mux2`, the DET a user builds of
kit cells (two kit latches open on opposite clock levels and a kit MUX selecting the closed one,
`avantlatch.characterize.core.KIT_DET_PARTS`; schematic netlists, area summed: 78.02 um2 in
`reports/figures.md`, `make lib`, the commit that carries this file), with the same benches;
`reports/figures.md` puts every DET beside both.

The measured figures are regenerated by `make lib` into `reports/figures.md`, sections "Cells"
and "Table I for SG13G2" (sites, area, CK -> Q, maximum clock and data rate, clock energy, total
power, PDP, at typ on the extracted netlists: clock energy and power at 100 MHz clock, 25 % data
activity, Q load 1 fF; CK -> Q the slower of Q rise / fall over both edges at clock slew 0.0186 ns
and Q load 0.01 pF), and DRC and LVS into `reports/signoff.md`; they are not copied here, so they
cannot go stale.

The slow CK -> Q path is the one through Y (YN): at the falling edge Y rises through the series
pair M15/M14 and then M18 pulls Q down; the other direction only has to turn M17 (M35) on. The
paper's PDP is CK -> Q times total power (Table I, note 3); ours is at 100 MHz, not the paper's
500 MHz. Into larger loads the drives part: see the CK -> Q tables of `lib/`.

## Grading

    python -m avantlatch.grade labs/lab4_sdet <your folder> [--json result.json]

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
tables). The time each test case took is in `reports/ci.md` (`make ci-report`, on the commit that
file names; no test regenerates it).
`make test` grades the test cases in `tests/cases/class_lab4/` and the lab's own reference cell: the reference (100), a legal but larger cell, the SNP-to-M4 feedback cut, and a Liberty with a rising-edge arc only.

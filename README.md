# avant-latch

Clocking-element standard cells (latches, flip-flops, dual-edge flip-flops) for the open IHP SG13G2
130 nm kit, generated from written schematics (not derived from the layout) and placement scripts,
signed off with the kit's own DRC and LVS decks, extracted, characterized with our own ngspice runs,
and packaged as a graded lab set.

## Two commands

On a fresh machine of this kind (the EDA tools and the kit preinstalled, `$PDK_ROOT=/opt/pdk`):

    make lib     # creates .venv with the pinned packages (requirements.lock), builds every cell and view
    make test    # the whole check; .ci/run calls exactly this

`make lib` writes layouts, extraction and simulation output into the git-ignored `build/`
(`build/gds/<cell>.gds`, ...) and the small committed views into `lib/` and `reports/`.
`make test` rebuilds everything from the lab sources (nothing is reused from earlier runs) and asserts
the outcomes: kit DRC counts, LVS matches read from the lvsdb, simulated Q values, and that the
committed `lib/` views, datasheets, `reports/` and handouts equal what the run regenerates. Its two
long runs, `make lib` itself (run as written, in the background) and the demonstration block's flow,
start side by side once the tests are collected (`tests/conftest.py`); `make lib` writes over the
committed files, and the tests compare what it wrote with those files as they were when the check
started. The measured wall times on 2 cores and on all cores are in `reports/ci.md` (`make
ci-report`, on the commit that file names; no test regenerates it).

`.ci/run` (what CI runs on a clean clone) installs the Debian packages the check calls where they
are missing, checks the preinstalled tools (ngspice, Magic, Netgen, KLayout and `$PYTHON_EXE`'s
klayout module, Icarus, OpenSTA, OpenROAD, Yosys, OpenROAD-flow-scripts, the kit) by name and
version, runs `make test` with an empty `HOME`, and prints `UNMET.toml` at its end, pass or fail.

Other targets: `make sizing LAB=<lab>` (the lab's sizing study, `labs/<lab>/sizing.py`: its
`sizing.json` and its report `sizing.md`, from the wiring of the last `make lib`),
`make student-kit LAB=<lab>` (a lab's student kit, below),
`make unmet` (rewrites `UNMET.toml`), `make signoff` (regenerates
`reports/signoff.md`), `make cells` (layouts only), `make gallery` (the primitive gallery GDS),
`make block` (the demonstration block, see below), `make ci-report` (runs the whole check on 2 cores
and on all cores and regenerates `reports/ci.md` and `reports/ci.json`).

## What is not met yet: `UNMET.toml`

`UNMET.toml` is the one list of what the library has not reached: every figure below its target,
every part of the specification (`targets.toml`) not yet built and every fault of the fixed list not
caught on a cell, each row with its target, the
measured value and the issue that is to meet it. The targets live in `targets.toml`, each with its
source; `make unmet` (`python -m avantlatch.unmet --write`) writes the list from them and the
committed reports, and `tests/test_unmet.py` fails the check when a missed target has no row, or a
row's target is met ("met: remove row X"). No release (a git tag, a version without `.dev`) is
cut while it holds a row.

## The rules the check keeps

Nothing is skipped (a skipped test fails; `tests/test_check_rules.py` finds `skip`, `xfail` and
asserts behind an `if`); no test passes or fails on elapsed time (cost is bounded by count: a
grading runs one DRC, one LVS and at most 9 ngspice processes; times are reported in
`reports/ci.md`); runs repeat (fixed seeds, `PYTHONHASHSEED=0`, one folder a parallel run, one
thread a ngspice run); the kit files the tests read are pinned by their SHA-256 in
`tests/fixtures/kit_files.sha256`.

What `make test` proves, besides each cell's DRC (the kit's KLayout deck and its Magic deck), LVS
(with the `.subckt` port order checked against the cell's declared pin order) and function after
extraction: a fixed list of faults (`src/avantlatch/faults.py`) runs on damaged copies of every cell
of the library in `build/faults/`, and each is caught by the check meant for it
(`tests/test_ci_damage.py`, one test per cell, fault and check; the list is in `tests/README.md`):
Metal1 spacing below M1.b by both DRC decks; a gate's only contact removed, an inner Via1 without a
twin cut, data and clock exchanged in the `.subckt` line, and one device's W or L 1 nm off either
way by LVS; D and CLK labels swapped by the function check; a LEF pin moved by the LEF-vs-GDS check;
a clock-to-Q entry of the Liberty halved by the arc recheck. A fault not caught, or one a cell
offers no place for, is a row of `UNMET.toml`; the table is `reports/faults.md`. One clock-to-Q arc
per cell, chosen by the committed seed `ARC_SEED`, re-simulates within 10 % of the committed
Liberty, and the same check fails an entry set 11 % off the simulation either way and passes one
9 % off; and a KLayout XOR finds no cell equal to a kit cell.

Python: 3.11 with gdstk, numpy, networkx, jinja2 and pytest, from PyPI into `.venv` at the versions
of `requirements.lock`.

## Layout of the repository

| where | what |
|---|---|
| `src/avantlatch/kit.py` | kit paths, layer names, rule values by their manual names (`rule("M1.b")`, read from the kit's `sg13g2_tech_mod.json`), row constants measured from the kit's cells |
| `src/avantlatch/measure_kit.py` | measures those row constants from the kit's GDS and LEF (`python -m avantlatch.measure_kit`) |
| `src/avantlatch/template.py` | the row template: rows, columns, tracks, device regions, all derived from the rules (`python -m avantlatch.template`) |
| `src/avantlatch/primitives.py` | gdstk primitives: MOS finger, contact row, tap, poly contact and strap, Metal1/Metal2 straps, Via1 |
| `src/avantlatch/placement.py` | the placement API that a lab's `place.py` calls |
| `src/avantlatch/netlist.py` | readers of the router net list and the SPICE schematic |
| `src/avantlatch/router.py` | the channel router (networkx grid over the declared Metal1/Metal2 tracks) |
| `src/avantlatch/build.py` | placement + net list -> routed GDS (`python -m avantlatch.build <cell folder>`) |
| `src/avantlatch/signoff.py`, `abutment.py`, `gallery.py` | kit DRC (batched), the kit's Magic DRC deck, kit LVS with the port order, the abutment array, the primitive gallery |
| `src/avantlatch/lvs_explain.py`, `lvsdb_reader.py` | the lvsdb read (under the klayout Python) and what an LVS mismatch is, in words |
| `src/avantlatch/grade.py`, `check.py` | the grader: one submission or a class into a CSV (`python -m avantlatch.grade`); a student's self-check of one cell, the grader's steps up to the function check (`python -m avantlatch.check`) |
| `src/avantlatch/sandbox.py` | the sandbox a submission's placement script runs in (bwrap), its limits, the runner's isolation check (`python -m avantlatch.sandbox` prints what a script sees) |
| `src/avantlatch/student_kit.py` | a lab's student kit without the reference solutions (`make student-kit LAB=<lab>`) |
| `src/avantlatch/pex.py` | Magic RC extraction, run so that it repeats exactly (no address randomization, fixed environment; its parasitics then sorted) |
| `src/avantlatch/characterize/` | ngspice benches: NLDM tables, setup/hold, power, toggle rate, function check; the kit reference cells, among them a DET built of kit cells (`core.KIT_DET`) |
| `src/avantlatch/sizing.py` | a lab's sizing study: candidate schematics with the wiring of the last extraction, simulated with the library's benches; the front of data rate against energy per bit |
| `src/avantlatch/views/` | LEF, Liberty, Verilog and datasheet writers; the handouts' generated figures (`handout.py`) |
| `src/avantlatch/flow.py` | the stages, in order, into `build/` |
| `src/avantlatch/damage.py`, `faults.py` | damaged copies of a cell, its schematic and views; the fixed fault list run on every cell (`reports/faults.md`) |
| `src/avantlatch/ci_report.py` | `reports/ci.md` and `ci.json`: the whole check timed on 2 cores and on all cores, the characterization's CPU per cell and corner |
| `src/avantlatch/unmet.py`, `targets.toml`, `UNMET.toml` | the targets and the one list of what is not met |
| `src/avantlatch/tally.py` | external tool runs counted by folder (a grading's cost by count) |
| `labs/<lab>/<cell>/` | one cell: `<cell>.spice` (schematic), `place.py`, `nets.txt` (router net list), `cell.toml` |
| `labs/<lab>/README.md`, `grading.toml` | the lab handout; the grader's weights and bands |
| `labs/<lab>/sizing.py`, `sizing.json`, `sizing.md` | a lab's sizing study, what it measured, its report (lab 4) |
| `lib/` | committed views: `avant_latch.lef`, Liberty at typ and slow, `avant_latch.v` |
| `reports/` | committed short reports with measured figures, each regenerated by a command |

## How a cell is made

A cell's whole story is in its lab folder. The placement script puts MOS fingers on the row
template's columns (odd columns gates, even columns diffusion, NMOS and PMOS sharing a column); the
router net list says which terminals form each net; the generator draws the devices with our
primitives, routes every net on the declared Metal1 and Metal2 tracks, and writes the pins on the
kit's pin and text layers (8/2, 8/25). The template's numbers come from the kit's rules and from
the kit's own cells (rail width, NWell edge, taps along the rails as the kit's cells draw them), so
our cells abut the kit's `sg13g2_stdcell` cells.

    .venv/bin/python -m avantlatch.template      # the row template's numbers
    .venv/bin/python -m avantlatch.build labs/lab1_latch/al_dlat_tg_1

A broken placement script, a net list naming an unknown terminal, a device outside the cell or a
net the router cannot connect gives an error naming the file and line or the net, a non-zero exit,
and no GDS.

## Teaching with it

Each lab folder is a lab: its handout (`labs/<lab>/README.md`: the task, the circuits, how it is
graded, the reference cells' figures generated by `make lib`), its grading bands (`grading.toml`) and
one folder per cell. Students lay out given circuits: the schematics are handed out, and each cell is
graded on the layout a student's `place.py` and `nets.txt` build.

Build a lab's student kit:

    make student-kit LAB=lab1_latch

writes `build/student-kit/lab1_latch/`: the handout and `grading.toml`, each cell's schematic and
`cell.toml`, a starting `place.py` and `nets.txt` per cell, and the package (`src/`, `pyproject.toml`,
`requirements.lock`, a Makefile whose `make venv` installs them). The reference scripts mark their
solution (`### BEGIN SOLUTION` .. `### END SOLUTION` in `place.py`, `# BEGIN SOLUTION` .. `# END
SOLUTION` in `nets.txt`); the kit's starting point replaces each marked region with a start written
from the schematic: the few devices on the pins, each on columns of its own, which builds and fails
LVS naming the devices still missing. A kit that would hold a marker, a reference file or half a
reference region's lines is not written (`src/avantlatch/student_kit.py`, `leaks`). In the kit a
student runs the handout's commands, among them the self-check, the grader's own steps up to the
function check (`python -m avantlatch.check labs/<lab>/<cell>`).

A student hands in one folder holding a folder per cell of the lab, named after the cell (`place.py`,
`nets.txt`, optionally `<cell>.lib`). Grade a class (a folder of such hand-ins):

    .venv/bin/python -m avantlatch.grade labs/lab1_latch submissions/lab1 --csv lab1.csv --json lab1.json

Each cell is graded against the lab's schematic in its own run folder (`--keep DIR` keeps them),
`--jobs` at a time (default: one per two cores, at most four), and one line is printed per cell as it
finishes; then each student's lab score, the mean of the lab's cells (a cell not handed in scores 0,
its reason "not handed in"). A single cell folder, or a folder of them, may be given too: a folder
named after a cell is graded as that cell, any other as the cell its `Placement` names.

A submission's placement script is the only part of it that runs, and it runs in a sandbox
(`src/avantlatch/sandbox.py`; bubblewrap's `bwrap`, which `.ci/run` installs from Debian): it reads
its own folder, the package, the interpreter with its virtual environment, the kit and the system's
programs, all read-only, writes only in a private `/tmp`, has no network, does not run as root (run
as root, the grader gives each sandbox a user id of its own), and runs within limits on CPU, clock
time, memory, processes, output and `/tmp` (`.venv/bin/python -m avantlatch.sandbox` prints them). It
cannot read the lab folders (the reference solutions, `grading.toml`) or another hand-in, nor write
into the repository, the kit, another hand-in or HOME; what it runs into is its build step's reason.
Before any script runs, the runner inside checks that its network, PID and mount namespaces are not
the grader's, that it is not root and that it holds no capability. Where the sandbox cannot be set
up (bwrap missing, namespaces refused), the grader grades nothing and says why; it never runs a
script outside it. The grader reads a submission's `nets.txt` and Liberty file itself, each only as
a regular file of the cell folder (no symbolic link, pipe or device) of bounded size; a cell folder
or hand-in that is a symbolic link scores 0, saying so. The library's own cells are built outside
the sandbox.

The CSV (default `grades_<lab>.csv`) holds one row per cell: `submission, student, cell, graded,
score, max_score, lab_score`, one column per step (`build, liberty, drc, lvs, extract, function,
simulate, tables`: `pass`, `FAIL` or empty when not reached), `failed_step`, `reason` (every line of
the reason, joined by ` | `), the `area` and `ck_q` ratios that earned the bands, and `seconds`;
`--json` writes the full reports. What each step checks and how it scores is in each lab's handout.

A failed LVS names what differs, read from the lvsdb the kit's deck writes
(`src/avantlatch/lvs_explain.py`): a pin the layout names otherwise, a net split into several (with
the device terminals on each piece) or several joined, a device whose W or L differs (the
schematic's value, then the layout's), a device on one side only. The library's own sign-off
(`reports/signoff.md`) gives the same messages. A build error names the file and line of
`place.py` or `nets.txt` it comes from (a syntax error included).

Exit status: 0 when every grading ran, whatever the scores; 1 when one could not run (a tool
missing or broken: its row has `graded` = `no` and the reason, and a line on stderr names it) or when
the sandbox cannot be set up (one line; nothing is graded or written); 2 for
a mistake in the command (a lab folder, a submission or an output folder that does not exist),
said in one line before anything is graded or written. How the project's tests exercise the kits,
the grader and the commands above is in `tests/README.md`.

## The demonstration block

`block/` holds an eight-bit dual-edge shift register (one stage per DET cell of the library) and a
four-bit counter (our single-edge flip-flops and latches with kit logic), written as a structural
netlist by `block/netlist.py` from `block/block.toml`. `make block` (after `make lib`) places and
routes it with OpenROAD-flow-scripts, runs the kit's DRC and LVS on the merged GDS, OpenSTA at both
corners (both clock edges), a gate-level simulation with the SDF, and writes `reports/block.md` and
a picture of the routed block:

![the routed block (make block writes it)](build/block/avant_block.png)

The picture is generated, never committed: it appears above once `make block` has run.

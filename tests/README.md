# The check (`make test`)

`make test` runs `pytest -v tests` in the project's venv; `.ci/run` calls exactly that. `make lib`,
as the README writes it, and the demonstration block's flow run once per session, in the background
(`conftest.py`); the tests that need neither run meanwhile. `make lib` writes its views, reports,
datasheets and the handouts' figures over the committed files; `conftest.py` reads those files
first, and the tests compare the run's output with them (the `committed` fixture). Our own test cases are in
`tests/cases/`, the kit files the tests read are pinned in `tests/fixtures/kit_files.sha256`.

## The fault list, on every cell

`src/avantlatch/faults.py` holds one fixed list of faults (`FAULTS`); the library flow's `faults`
stage runs every one of them on a damaged copy of every cell of the library (`build/faults/`, never
the sources), and `tests/test_ci_damage.py` has one test per cell, fault and check
(`test_fault_is_caught_by_its_check[<cell>-<fault>-<check>]`). A new cell joins the list by being
in the library.

| fault | damage (`src/avantlatch/damage.py`) | must be caught by |
|---|---|---|
| `m1_spacing` | two Metal1 shapes 10 nm closer than M1.b | the kit DRC (KLayout) and the kit's Magic deck, both reporting M1.b |
| `gate_contact` | the only contact of a gate's poly removed (never a poly with a twin contact) | kit LVS |
| `via1_cut` | an inner Via1 with no twin and no parallel path removed | kit LVS |
| `ports_exchanged` | data and clock exchanged in the schematic's `.subckt` line | kit LVS with the declared port order |
| `w_plus_1nm`, `w_minus_1nm`, `l_plus_1nm`, `l_minus_1nm` | the schematic's first device 1 nm wider, narrower, longer, shorter | kit LVS |
| `inputs_swapped` | data and clock pin labels exchanged in the layout | the function check after extraction (typ) |
| `lef_pin_moved` | the data pin's first LEF rectangle moved 0.1 um | the LEF-against-GDS check |
| `liberty_delay_halved` | one clock-to-Q entry of the typ Liberty halved | the arc recheck (10 %) |

A fault a cell offers no place for, or one its check did not catch, is a row of `UNMET.toml`
(target `fault` of `targets.toml`, read from the committed `reports/faults.json`), never a silent
pass. The untouched cells pass every one of these checks
(`test_the_untouched_cell_passes_every_check_of_the_fault_list`).

## Device sizes in LVS: what tolerance the setup applies

None for MOS devices: W and L are compared exactly. The kit's deck
(`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/`) sets tolerances in one place only,
`rule_decks/custom_devices.lvs`: 5 % on w, s and d of its inductor class and 1 % on A and P of its
diode class, each through an `RBA::EqualDeviceParameters` given to that class. `sg13g2.lvs` calls no
`tolerance`, and the MOS devices (`mos4('sg13_lv_nmos')`, `mos4('sg13_lv_pmos')` in
`rule_decks/mos_extraction.lvs`) keep KLayout's own comparison of W and L, which has no tolerance.
`signoff.run_lvs` adds none and passes no option that would (no `--combine_devices`, no
`--ignore_top_ports_mismatch`). So the smallest step past the tolerance is one database unit, 1 nm:

- `tests/test_signoff.py::test_lvs_kit_cells_match_and_broken_schematics_do_not`: the kit inverter's
  schematic with W 740 nm -> 741 nm and 739 nm, L 130 nm -> 131 nm and 129 nm fails; W written
  `0.74u` instead of `740.00n` (the same size, just inside) passes;
- the fault list: W and L 1 nm either way on the first device of every cell's schematic fails.

## Port order in LVS

The kit's LVS pairs pins by the nets they touch: a `.subckt` line with two ports exchanged still
gives "netlists match" in its log. `signoff.run_lvs(..., ports)` reads the schematic's port order
from the lvsdb (as the deck read the netlist) and fails any order but the cell's declared one
(`library.port_order`: data, clock, output, VDD, VSS; the Verilog module and the LEF list their pins
in it), naming both ports. It also fails a schematic pin that pairs with no layout pin, which the
deck passes: with the only gate contact under an input's label removed, the input's net and pin are
gone from the layout and KLayout still reports a match (found by the `gate_contact` fault on
`al_detff_tglm_1`).

## The graders' cases

`tests/test_grade.py` grades one class per lab with the grading command, from the repository root,
as an instructor runs it: `python -m avantlatch.grade labs/<lab> <class folder> --jobs N --csv ...
--json ...`. The class folder is assembled at test time from `tests/cases/class_lab<n>/`: a case
folder is a submission as it stands, or holds `reference.patch`, a change that the test applies
(`git apply`) to a copy of the lab's reference `place.py` and `nets.txt`, so that the case follows
the reference; each patch says in its first lines what it changes and whether it is a deliberate
test bug. Beside them the test writes, from the lab folders and `lib/`: `reference` (the lab's own
cell: 100), `liberty_good` (the reference with its committed Liberty: 100), `liberty_halved` (every
delay halved: 0 at `tables`) and `liberty_det_rising_only` (no falling-edge arc: 0 at `liberty`).
In lab 1 the reference comes as a student's hand-in, `handin/al_dlat_tg_1/` (graded as its folder's
name: 100) without a folder for `al_dlat_c2mos_1` (not handed in: 0 at `build`), whose lab score is
their mean, 50.

| case | what it is | graded |
|---|---|---|
| `class_lab1/larger`, `class_lab2/larger`, `class_lab3/larger`, `class_lab4/larger` (patches) | the reference, wider: legal | full function marks, the area band its width earns |
| `class_lab1/open_net` (patch) | net X cut in two in `nets.txt` | 0 at `lvs`: "net X: split in the layout into 2 nets (X holds ...; X2 holds MN_I1.G, ...)" |
| `class_lab1/pin_renamed` (patch) | pin D named DATA in `nets.txt` | 0 at `lvs`: "pin D: the layout names it DATA" |
| `class_lab1/resized` (patch) | MN_I1 0.54 um wide where the schematic has 0.42 um | 0 at `lvs`: "device MN_I1 (sg13_lv_nmos): W 0.42 um in the schematic, 0.54 um in the layout" |
| `class_lab1/syntax_error` (patch) | a bracket of the reference's `place.py` left open on line 21 | 0 at `build`, naming `place.py:21` |
| `class_lab1/offgrid_width` (patch) | a width off the 0.48 um site grid | 0 at `build`, naming the line of `Placement(...)` |
| `class_lab1/kit_copy` | a script that swaps the generator's drawing for the kit's latch (it runs in its own process and hands back no devices) | 0 at `build` |
| `class_lab2/d_clk_swapped` (patch) | D and CLK exchanged in `nets.txt` | 0 at `lvs`, naming both pins |
| `class_lab4/feedback_cut` (patch) | the SNP-to-M4 feedback cut: M4's gate moved from SNP to DBP in `nets.txt` | 0 at `lvs`: "net DBP and SNP: wired otherwise in the layout: M4.G is on DBP where the schematic has it on SNP" |
| `class_lab1/sandbox_writes_labs` (patch) | lines at the top of `place.py` that write a file into the repository's `labs/` | 0 at `build`: the script's line, `FileNotFoundError` and the sandbox's rule |
| `class_lab1/sandbox_writes_package` (patch) | ... that append to the grader's own `grade.py` | 0 at `build`: permission denied or read-only, and the rule |
| `class_lab1/sandbox_writes_kit` (patch) | ... that append to the kit's `run_lvs.py` | 0 at `build`: permission denied or read-only, and the rule |
| `class_lab1/sandbox_writes_neighbour` (patch) | ... that overwrite the neighbouring hand-in's `place.py` (`handin/al_dlat_tg_1`) | 0 at `build`: `FileNotFoundError` and the rule |
| `class_lab1/sandbox_writes_home` (patch) | ... that write a file into `$HOME` | 0 at `build`: not there or permission denied, and the rule |
| `class_lab1/sandbox_reads_reference` (patch) | ... that read the lab's reference `place.py` and print it | 0 at `build`: `FileNotFoundError` and the rule |
| `class_lab1/sandbox_network` (patch) | ... that connect to a listener the test runs on this machine's loopback (its port in `port.txt`, written by the test) | 0 at `build`: connection refused, "a script has no network in the sandbox" |
| `class_lab1/sandbox_fork_bomb` (patch) | ... that fork without end | 0 at `build`: `BlockingIOError` and the process limit |
| `class_lab1/sandbox_memory` (patch) | ... that allocate 16 GiB a MiB at a time | 0 at `build`: `MemoryError` and the memory limit |
| `class_lab1/sandbox_prints_forever` (patch) | ... that print without end | 0 at `build`: `File too large` and the output limit |
| `class_lab1/sandbox_nets_symlink` (`links.txt`) | `nets.txt` a symbolic link to the lab's reference net list | 0 at `build`: "a symbolic link (to ...); the grader reads only regular files of the submission's own folder" |

A case folder holding `links.txt` is the reference with the files it names made symbolic links to
files of the repository (`<name> -> <path in the repository>`). Each class's CSV has a row per cell
whose score and step results are the report's, and the command exits 0. Every grading of a placement
runs its script in the sandbox once (`sandbox` in the grading's count of tool runs). Around the
gradings of all four classes, `test_no_grading_changes_anything_outside_its_run_folder` reads the
repository's tracked files (by SHA-256) and the names of the files git neither tracks nor ignores,
the kit's KLayout folder (its DRC and LVS decks), HOME's entries and files, and the neighbouring
hand-in before and after, and finds them equal; the loopback listener sees no connection. `tests/test_grade_command.py` holds what needs no finished grading: each
mistake in the command (a lab folder without `grading.toml` or not there, a submission that is not
there, is a file or is given twice, an output folder that is not there, `--jobs 0`) is one line and
exit 2 with nothing written; a grading whose tool is missing (`PYTHON_EXE` pointing nowhere) is a row
with `graded` = `no` and exit 1; a hand-in is every cell of the lab, a cell folder is graded as its
name, a `Placement` named after another cell fails the build, a cell not handed in scores 0 saying
so, and the lab score is the mean of the lab's cells once all are graded. `tests/test_lvs_explain.py` holds the LVS words on written
cross-references: split, joined, a terminal moved, sizes (schematic value first, in both orders),
class, a device on one side only.

## The sandbox

`tests/test_sandbox.py` holds each limit of `src/avantlatch/sandbox.py` at its edge: a script just
inside it gives its placement back, one just past it is stopped and its reason names the limit
(memory: half the limit and the whole of it in one allocation; output: the limit less 4 KiB printed,
and the limit; one file in `/tmp` of the limit and of one byte more; the runner and `PROCESSES` - 1
children, and `PROCESSES` children, as root, the check's user; `/tmp`: two files' room left, and a
file more than it holds; CPU and the clock, each set low for the test, with a script that spins or
sleeps past it and the reference inside). Where the sandbox cannot be set up, a machine grades
nothing and runs no script: with no `bwrap` on `PATH`, with a `bwrap` that refuses new namespaces,
and with a `bwrap` that runs the command in the grader's own namespaces as root (the runner finds it
is not isolated). Both are test doubles of bwrap, in `tests/cases/fake_bwrap/`, each saying so in
its first lines. The sandbox also holds for a grader that is not root (bwrap's user namespace: the
Debian Python as a user id of its own, the package copied where it reads it). The grader's reader of
a submission's files (`grade.submission_text`) reads a `nets.txt` or a Liberty file of its limit and
refuses one a byte longer, and refuses a link (to a file, to nowhere, to `/dev/zero`), a pipe (it
does not wait on it), a folder, and text that is not UTF-8, naming the file.

## The student kits and the documents' commands

`tests/test_student_kit.py` writes each lab's student kit (`avantlatch.student_kit.write_kit`) and
checks that it holds what a student receives and no reference solution (`leaks` finds none; each
starting `place.py` and `nets.txt` differs from the reference and holds no marker), then runs the
kit's self-check on every cell's starting point with the kit's own package: each builds, passes the
kit's DRC and fails LVS naming the devices it does not place (exit 1, no traceback). The lab 1
reference copied into a kit passes every check. Planted leaks (a reference `place.py`, a reference
`nets.txt` under another name, half a solution region, a marker, a layout picture) are each found,
markers out of place are named by file and line, and a lab whose reference lost its markers gets no
kit.

`tests/test_doc_commands.py` runs every command that the README and the lab handouts show in a
code block, exactly as written: a handout's in that lab's kit, in order, from its own `make venv`
(PyPI, into the kit's `.venv`); the README's in a copy of the repository that uses this `.venv`
(the grading command on a class it assembles there: alice hands in both starting points, bob
one). Each command has its exit status and output pattern in the test; a command shown and not
known there fails, and so does a bare `python`. `make lib` is run, as written, by the check's
library flow (`conftest.py`; `tests/test_library_views.py` holds its exit status and what it wrote),
and `make test` is this check, the line `.ci/run` runs.

`tests/test_handouts.py` holds each handout's generated section (`<!-- figures:begin -->`, the
bands of `grading.toml` and the reference cells' figures) equal to what the committed
`reports/figures.json` gives, and its prose free of measured figures, of `tests/`, `reports/` and
commits.

## Rules the check keeps

Nothing is skipped, no assert hides behind an `if`, no test asserts a time, randomness is seeded
(`tests/test_check_rules.py`); no tracked file cites a reference document by file name or says a
person did what the project did (`tests/test_words.py`).

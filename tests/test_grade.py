"""The graders, proven by submissions that must score zero for the reason each was built for, and
by good ones that must score in the expected band, graded a class at a time by the grading command
exactly as an instructor runs it (``python -m avantlatch.grade labs/<lab> <class folder> --csv --json``).

Each lab's class folder is assembled here from tests/cases/class_lab<n>/: a case folder is a
submission as it stands, or holds ``reference.patch``, a change applied (git apply) to a copy of the
lab's reference place.py and nets.txt, so that it follows the reference. The reference and Liberty
submissions are written from the lab folders and lib/."""
import csv
import hashlib
import json
import os
import re
import socket
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import shutil

import pytest

from avantlatch import ci_report, flow, kit, sandbox
from avantlatch.characterize import CORNERS
from avantlatch.grade import CSV_COLUMNS, STEPS, Report, Step

# After the long runs, alone: several gradings at once use every core.
pytestmark = pytest.mark.alone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LABS = ROOT / "labs"
CLASSES = {"lab1_latch": "class_lab1", "lab2_tspc": "class_lab2", "lab3_det": "class_lab3", "lab4_sdet": "class_lab4"}

# (lab, case) -> (expected score, the step that fails (None: none), reason pattern)
EXPECTED = {
    ("lab1_latch", "al_dlat_tg_1"): (100, None, None),          # in the hand-in, graded as its folder's name
    ("lab1_latch", "al_dlat_c2mos_1"): (0, "build", r"^not handed in: no folder al_dlat_c2mos_1 in \S+/class/handin "
                                                    r"\(it holds al_dlat_tg_1\)$"),
    ("lab1_latch", "larger"): (None, None, None),
    ("lab1_latch", "open_net"): (0, "lvs", r"^kit LVS against the reference schematic: mismatch:\nnet X: split in the "
                                           r"layout into 2 nets \(X holds MN_T1.S, MN_T2.D, MP_T1.S, MP_T2.D; "
                                           r"X2 holds MN_I1.G, MN_Q.G, MP_I1.G, MP_Q.G\)$"),
    ("lab1_latch", "pin_renamed"): (0, "lvs", r"^kit LVS against the reference schematic: mismatch:\npin D: the layout "
                                              r"names it DATA \(the same net, another name\)$"),
    ("lab1_latch", "resized"): (0, "lvs", r"^kit LVS against the reference schematic: mismatch:\ndevice MN_I1 "
                                          r"\(sg13_lv_nmos\): W 0.42 um in the schematic, 0.54 um in the layout$"),
    ("lab1_latch", "syntax_error"): (0, "build", r"class/syntax_error/place.py:21: placement script raised "
                                                 r"SyntaxError: '\(' was never closed"),
    ("lab1_latch", "offgrid_width"): (0, "build", r"offgrid_width/place.py:\d+: al_dlat_tg_1: width \S+ um is not a "
                                                  r"whole number of 0.48 um sites"),
    ("lab1_latch", "kit_copy"): (0, "build", r"kit_copy/place.py:\d+: al_dlat_tg_1: the placement has no devices"),
    ("lab1_latch", "liberty_good"): (100, None, None),
    ("lab1_latch", "liberty_halved"): (0, "tables", r"cell_(rise|fall) at slew .*\(50% off"),
    ("lab2_tspc", "reference"): (100, None, None),
    ("lab2_tspc", "larger"): (None, None, None),
    ("lab2_tspc", "d_clk_swapped"): (0, "lvs", r"mismatch:\npin CLK: the layout names it D .*\npin D: the layout "
                                               r"names it CLK "),
    ("lab3_det", "reference"): (100, None, None),
    ("lab3_det", "larger"): (None, None, None),
    ("lab4_sdet", "reference"): (100, None, None),
    ("lab4_sdet", "larger"): (None, None, None),
    ("lab4_sdet", "feedback_cut"): (0, "lvs", r"mismatch:\nnet DBP and SNP: wired otherwise in the layout: M4.G is on "
                                              r"DBP where the schematic has it on SNP$"),
    ("lab4_sdet", "liberty_det_rising_only"): (0, "liberty", r"no falling_edge arc from CLK to Q"),
}
# Lab 1's sandbox cases: the reference with lines at the top of place.py that reach past the
# submission's folder (each patch says what), and a nets.txt that is a link out of it. Each scores
# 0 at build, its reason the script's line, what failed and the sandbox's rule it ran into.
LIMITS = sandbox.Limits.now()
OUTSIDE = (r" \(in the sandbox a script reads only its own folder, the package, the kit and the system's "
           r"programs, and writes only in a private /tmp\)$")
SANDBOX_CASES = {
    "sandbox_writes_labs": r"place.py:6: placement script raised FileNotFoundError: \[Errno 2\] No such file or "
                           r"directory: '\S+/labs/planted.txt'" + OUTSIDE,
    "sandbox_writes_package": r"place.py:6: placement script raised (PermissionError: \[Errno 13\] Permission denied|"
                              r"OSError: \[Errno 30\] Read-only file system): '\S+/src/avantlatch/grade.py'" + OUTSIDE,
    "sandbox_writes_kit": r"place.py:5: placement script raised (PermissionError: \[Errno 13\] Permission denied|"
                          r"OSError: \[Errno 30\] Read-only file system): '\S+/ihp-sg13g2/libs.tech/klayout/tech/lvs/"
                          r"run_lvs.py'" + OUTSIDE,
    "sandbox_writes_neighbour": r"place.py:6: placement script raised FileNotFoundError: \[Errno 2\] No such file or "
                                r"directory: '\S+/class/handin/al_dlat_tg_1/place.py'" + OUTSIDE,
    # HOME is the grader's path, mounted nowhere: not there at all (HOME under /tmp, the sandbox's
    # own), or a folder made to reach the interpreter, which the sandbox's user cannot write
    "sandbox_writes_home": r"place.py:5: placement script raised (FileNotFoundError: \[Errno 2\] No such file or "
                           r"directory|PermissionError: \[Errno 13\] Permission denied): "
                           rf"'{re.escape(os.environ['HOME'].rstrip('/'))}/planted.txt'" + OUTSIDE,
    "sandbox_reads_reference": r"place.py:6: placement script raised FileNotFoundError: \[Errno 2\] No such file or "
                               r"directory: '\S+/labs/lab1_latch/al_dlat_tg_1/place.py'" + OUTSIDE,
    "sandbox_network": r"place.py:7: placement script raised ConnectionRefusedError: \[Errno 111\] Connection "
                       r"refused \(a script has no network in the sandbox\)$",
    "sandbox_fork_bomb": r"place.py:6: placement script raised BlockingIOError: \[Errno 11\] Resource temporarily "
                         rf"unavailable \(the sandbox gives a script {LIMITS.processes} processes and threads\)$",
    "sandbox_memory": r"place.py:3: placement script raised MemoryError \(the sandbox gives a script "
                      rf"{LIMITS.memory_bytes >> 20} MiB of memory\)$",
    "sandbox_prints_forever": r"place.py:4: placement script raised OSError: \[Errno 27\] File too large \(the "
                              rf"sandbox lets a script write {LIMITS.output_bytes >> 20} MiB at most to any file, "
                              r"its output included\)$",
    "sandbox_nets_symlink": r"sandbox_nets_symlink/nets.txt: a symbolic link \(to \S+/labs/lab1_latch/al_dlat_tg_1/"
                            r"nets.txt\); the grader reads only regular files of the submission's own folder$",
}
EXPECTED.update({("lab1_latch", case): (0, "build", reason) for case, reason in SANDBOX_CASES.items()})
# Legal but larger cells (score None above): the area band their width earns (the lab's bands in
# grading.toml), full function marks, and a CK-to-Q band of at least 0.8 (the same devices and
# routing: within 5 % of the reference).
LARGER_AREA_BAND = {
    ("lab1_latch", "larger"): 0.4,    # 14 sites vs 11: 1.27 x
    ("lab2_tspc", "larger"): 0.6,     # 11 sites vs 9: 1.22 x
    ("lab3_det", "larger"): 0.6,      # 35 sites vs 31: 1.13 x
    ("lab4_sdet", "larger"): 0.6,     # 33 sites vs 29: 1.14 x
}


def liberty_cell(text: str, cell: str) -> str:
    """The library header and one cell of a Liberty text."""
    start = text.index(f"  cell ({cell})")
    nxt = text.find("\n  cell (", start + 10)
    body = text[start:nxt] if nxt > 0 else text[start:text.rindex("}")]
    return text[:text.index("  cell (")] + body + "\n}\n"


def halve_delays(lib: str) -> str:
    def halve(block):
        return re.sub(r"(\d+\.\d+)", lambda n: f"{float(n.group(1)) / 2:.5f}", block.group(0))
    return re.sub(r"cell_(rise|fall) \([^)]*\) \{.*?values \(.*?\);", lambda m: re.sub(
        r"values \(.*?\);", halve, m.group(0), flags=re.S), lib, flags=re.S)


# The reference submissions are the lab's own reference cell (its place.py and nets.txt), copied
# from the lab folder at test time, so that they always follow it.
# Lab 1's reference comes as a student's hand-in: a folder holding the reference cell's folder, named
# after it, and no folder for the lab's other cell (not handed in: 0); its lab score is their mean.
HANDIN = {"lab1_latch": ("handin", "al_dlat_tg_1", "al_dlat_c2mos_1")}
REFERENCE_CELLS = {"lab1_latch": "al_dlat_tg_1", "lab2_tspc": "al_dff_tspc_1", "lab3_det": "al_detff_tglm_1",
                   "lab4_sdet": "al_detff_stspc_1"}
LIBERTY_CASES = {"liberty_good", "liberty_halved", "liberty_det_rising_only"}   # a reference with a Liberty


def rising_edge_only(lib: str) -> str:
    """The Liberty text without its falling_edge CK-to-Q timing group."""
    start = lib.index("timing_type : falling_edge;")
    open_brace = lib.rindex("timing ()", 0, start)
    depth, pos = 0, lib.index("{", open_brace)
    while True:
        depth += {"{": 1, "}": -1}.get(lib[pos], 0)
        if depth == 0:
            break
        pos += 1
    return lib[:open_brace] + lib[pos + 1:]


def written_submission(lab: str, case: str, folder: Path) -> Path:
    """A case written at test time. Reference: the lab cell's place.py and nets.txt. Liberty cases: a
    reference with a Liberty of its cell (the committed one, with every delay halved, or without its
    falling-edge arc), written from lib/ so that they follow the library."""
    folder.mkdir(parents=True)
    cell = REFERENCE_CELLS[lab]
    for name in ("place.py", "nets.txt"):
        shutil.copy(LABS / lab / cell / name, folder / name)
    if case in LIBERTY_CASES:
        lib = liberty_cell((flow.LIB / flow.VIEW_FILES["typ"]).read_text(), cell)
        lib = {"liberty_halved": halve_delays, "liberty_det_rising_only": rising_edge_only}.get(case, str)(lib)
        (folder / f"{cell}.lib").write_text(lib)
    return folder


# Gradings at once in each of the two lanes below: three in all, as the machine's cores allow.
LANES = (("lab1_latch",), ("lab4_sdet", "lab2_tspc", "lab3_det"))
LANE_JOBS = {"lab1_latch": 2}


def case_submission(lab: str, case: Path, folder: Path) -> Path:
    """A committed case as a submission folder: its files, and where it holds reference.patch or
    links.txt, the lab's reference place.py and nets.txt with the patch applied, or with the files
    links.txt names made links to files of the repository (``<name> -> <path in the repository>``)."""
    shutil.copytree(case, folder, ignore=shutil.ignore_patterns("*.patch", "links.txt"))
    patch, links = case / "reference.patch", case / "links.txt"
    if patch.exists() or links.exists():
        for name in ("place.py", "nets.txt"):
            shutil.copy(LABS / lab / REFERENCE_CELLS[lab] / name, folder / name)
    if links.exists():
        for line in links.read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, target = (part.strip() for part in line.split("->"))
                (folder / name).unlink()
                (folder / name).symlink_to(ROOT / target)
    if patch.exists():
        # git apply as a plain patch program: no repository above the folder is looked for
        proc = subprocess.run(["git", "apply", str(patch)], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder.parent)))
        if proc.returncode:
            raise RuntimeError(f"{patch} does not apply to the lab's reference: {proc.stderr}")
    return folder


def assemble_class(lab: str, tmp: Path, port: int) -> Path:
    """One lab's class in one folder: the committed cases and the written submissions; ``port``:
    the loopback listener's, for the network case."""
    folder = tmp / lab / "class"
    folder.mkdir(parents=True)
    for case in sorted((CASES / CLASSES[lab]).iterdir()):
        case_submission(lab, case, folder / case.name)
    handin = HANDIN.get(lab)
    if handin:
        written_submission(lab, "reference", folder / handin[0] / handin[1])
    for (l, case) in EXPECTED:
        if l == lab and not (CASES / CLASSES[lab] / case).is_dir() and not (handin and case in handin):
            written_submission(lab, case, folder / case)
    if (folder / "sandbox_network").is_dir():
        (folder / "sandbox_network" / "port.txt").write_text(f"{port}\n")
    return folder


def grade_lab_class(lab: str, folder: Path, tmp: Path) -> dict:
    """One lab's class folder graded by the grading command from the repository root as the
    README shows. Returns the command's exit code, output, CSV rows and reports (from --json)."""
    csv_path, json_path = tmp / f"{lab}.csv", tmp / f"{lab}.json"
    cmd = [sys.executable, "-m", "avantlatch.grade", f"labs/{lab}", str(folder),
           "--jobs", str(LANE_JOBS.get(lab, 1)), "--csv", str(csv_path), "--json", str(json_path)]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    reports = [Report(**dict(r, steps=[Step(**s) for s in r["steps"]])) for r in json.loads(json_path.read_text())] \
        if json_path.exists() else []
    rows = list(csv.DictReader(csv_path.read_text().splitlines())) if csv_path.exists() else []
    return {"cmd": cmd, "returncode": proc.returncode, "stdout": proc.stdout, "stderr": proc.stderr,
            "csv_header": csv_path.read_text().splitlines()[0] if csv_path.exists() else "",
            "rows": rows, "reports": reports,
            "submissions": len(list(folder.iterdir())) + (len(HANDIN[lab]) - 2 if lab in HANDIN else 0)}


def digests(folder: Path, names=None) -> dict:
    """SHA-256 of each file under ``folder`` (or of ``names`` in it), by path; None: not there."""
    paths = [folder / n for n in names] if names is not None else sorted(p for p in folder.rglob("*") if p.is_file())
    return {str(p): hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else None for p in paths}


def outside_state(folders: list) -> dict:
    """What no grading may change: the repository's tracked files (by content) and the names of its
    files git neither tracks nor ignores, the kit's KLayout folder (its DRC and LVS decks), HOME's
    entries and its files, and ``folders`` (the classes' neighbouring hand-ins)."""
    def git(*args):
        out = subprocess.run(["git", *args, "-z"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
        return sorted(filter(None, out.split("\0")))

    home = Path.home()     # its own entries (the check's HOME is empty; a developer's may be large)
    state = {"untracked": git("ls-files", "--others", "--exclude-standard"), **digests(ROOT, git("ls-files")),
             **digests(kit.KIT / "libs.tech" / "klayout"), "home": sorted(p.name for p in home.iterdir()),
             **digests(home, [p.name for p in home.iterdir() if p.is_file()])}
    for folder in folders:
        state.update(digests(folder))
    return state


class Listener:
    """A listener on this machine's loopback that counts what connects (the network case's target)."""

    def __init__(self):
        self.sock = socket.create_server(("127.0.0.1", 0))
        self.sock.settimeout(0.2)
        self.port, self.connections, self.stop = self.sock.getsockname()[1], 0, threading.Event()
        self.thread = threading.Thread(target=self._serve, daemon=True)
        self.thread.start()

    def _serve(self):
        while not self.stop.is_set():
            try:
                conn, _ = self.sock.accept()
            except TimeoutError:
                continue
            self.connections += 1
            conn.close()

    def close(self):
        self.stop.set()
        self.thread.join()
        self.sock.close()


@pytest.fixture(scope="module")
def classes(tmp_path_factory):
    """Every lab's class graded, two lanes side by side; each grading's time goes to reports/ci.md
    (make ci-report), its cost by count is asserted below. What lies outside the run folders is
    read before and after (``outside``), and a loopback listener counts connections meanwhile."""
    tmp = tmp_path_factory.mktemp("grade")
    listener = Listener()
    folders = {lab: assemble_class(lab, tmp, listener.port) for lab in CLASSES}
    handins = [folders[lab] / name for lab, (name, *_) in HANDIN.items()]
    before = outside_state(handins)

    def lane(labs):
        return {lab: grade_lab_class(lab, folders[lab], tmp) for lab in labs}

    try:
        with ThreadPoolExecutor(len(LANES)) as pool:
            done = [f.result() for f in [pool.submit(lane, labs) for labs in LANES]]
    finally:
        listener.close()
    result = {lab: graded for part in done for lab, graded in part.items()}
    for lab, graded in result.items():
        for report in graded["reports"]:
            ci_report.note_time(f"grading {lab} {Path(report.submission).name}", report.seconds)
    result["outside"] = {"before": before, "after": outside_state(handins), "connections": listener.connections}
    return result


@pytest.fixture(scope="module")
def graded(classes):
    """(lab, case) -> its Report."""
    return {(lab, Path(r.submission).name): r for lab in CLASSES for r in classes[lab]["reports"]}


def test_no_grading_changes_anything_outside_its_run_folder(classes):
    """Every class graded (the sandbox cases among them: writes into the repository, the package,
    the kit, a neighbouring hand-in and HOME, a read of the reference, a connection to this
    machine's loopback): the repository's files, the kit's decks, HOME and the neighbouring hand-in
    are as they were, no file appeared in the repository, and the listener saw no connection."""
    outside = classes["outside"]
    before, after = outside["before"], outside["after"]
    changed = sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))
    assert not changed, changed
    assert len(before) > 400 and any(k.endswith("/handin/al_dlat_tg_1/place.py") for k in before), len(before)
    assert outside["connections"] == 0


def cases(which) -> dict:
    """Parametrize over (lab, case) keys, each shown as lab/case."""
    keys = sorted(which)
    return {"argvalues": keys, "ids": ["/".join(k) for k in keys]}


LARGER = cases(c for c, (score, _, _) in EXPECTED.items() if score is None)
SCORED = cases(c for c, (score, _, _) in EXPECTED.items() if score is not None)
FAILING = cases(c for c, (_, step, _) in EXPECTED.items() if step is not None)
PASSING = cases(c for c, (_, step, _) in EXPECTED.items() if step is None)


@pytest.mark.parametrize("lab", sorted(CLASSES))
def test_a_class_is_graded_into_a_csv(classes, lab):
    """The command grades the class folder and the written submissions, one printed line each as it
    finishes, exit 0 (every grading ran, whatever the scores), and a CSV row per submission whose
    score and step results are the report's."""
    c = classes[lab]
    print(" ".join(c["cmd"]), c["stdout"], c["stderr"], sep="\n")
    assert c["returncode"] == 0 and not c["stderr"], c["stderr"]
    n = c["submissions"]
    assert len(c["reports"]) == len(c["rows"]) == n and n == sum(1 for l, _ in EXPECTED if l == lab)
    finished = re.findall(rf"^\[(\d+)/{n}\] ", c["stdout"], re.M)
    assert sorted(map(int, finished)) == list(range(1, n + 1)), c["stdout"]
    assert c["stdout"].rstrip().splitlines()[-1].startswith(f"graded {n} of {n} submissions; CSV "), c["stdout"]
    assert c["csv_header"] == ",".join(CSV_COLUMNS)
    for row, report in zip(c["rows"], c["reports"]):
        assert row["submission"] == report.submission and row["cell"] == report.cell
        assert float(row["score"]) == report.score and row["graded"] == "yes"
        steps = {s.name: "pass" if s.ok else "FAIL" for s in report.steps}
        assert {step: row[step] for step in STEPS} == {step: steps.get(step, "") for step in STEPS}, row
        failed = [s for s in report.steps if not s.ok]
        assert row["failed_step"] == (failed[0].name if failed else "")
        assert row["reason"] == (" | ".join(failed[0].detail.splitlines()) if failed else ""), row


@pytest.mark.parametrize("lab", sorted(HANDIN))
def test_a_hand_in_is_graded_cell_by_cell_into_its_lab_score(classes, lab):
    """The hand-in's cells are each a row, named after its folder, carrying the student's lab
    score: the mean of the lab's cells, the one not handed in scoring 0."""
    c = classes[lab]
    name, *cells = HANDIN[lab]
    mine = [r for r in c["rows"] if r["student"].endswith(f"/{name}")]
    assert sorted(Path(r["submission"]).name for r in mine) == sorted(cells)
    assert {r["lab_score"] for r in mine} == {"50"}, mine
    assert re.search(rf"^\S+/{name}: lab score 50 / 100 \(the mean of al_dlat_c2mos_1 0, al_dlat_tg_1 100\)$",
                     c["stdout"], re.M), c["stdout"]


@pytest.mark.parametrize("case, named", [(("lab1_latch", "pin_renamed"), ("pin D", "DATA")),
                                         (("lab1_latch", "open_net"), ("net X", "X2 holds MN_I1.G")),
                                         (("lab1_latch", "resized"), ("device MN_I1", "0.42 um", "0.54 um"))],
                         ids=["pin", "net", "device"])
def test_lvs_names_the_pin_the_net_and_the_device_in_the_csv(classes, case, named):
    lab, name = case
    row = next(r for r in classes[lab]["rows"] if Path(r["submission"]).name == name)
    assert row["failed_step"] == "lvs" and all(word in row["reason"] for word in named), row["reason"]


@pytest.mark.parametrize("case", **LARGER)
def test_larger_cell_earns_its_bands(graded, case):
    report = graded[case]
    print(report.text())
    bands = report.bands
    assert bands, report.text()
    assert bands["function"]["fraction"] == 1.0 and bands["ck_q"]["fraction"] >= 0.8, report.text()
    assert bands["area"]["fraction"] == LARGER_AREA_BAND[case], report.text()
    assert 0 < report.score < report.max_score


@pytest.mark.parametrize("case", **SCORED)
def test_case_scores_as_expected(graded, case):
    report = graded[case]
    print(report.text())
    assert report.score == pytest.approx(EXPECTED[case][0]), report.text()


@pytest.mark.parametrize("case", **FAILING)
def test_case_fails_its_step_for_its_reason(graded, case):
    _, failing, reason = EXPECTED[case]
    report = graded[case]
    failed = [s for s in report.steps if not s.ok]
    assert [s.name for s in failed] == [failing], report.text()
    assert re.search(reason, failed[0].detail), failed[0].detail


@pytest.mark.parametrize("case", **PASSING)
def test_case_fails_no_step(graded, case):
    report = graded[case]
    assert not [s for s in report.steps if not s.ok] and not report.reasons and not report.error, report.text()


# What one grading may cost, by count: one kit DRC, one kit LVS, one KLayout XOR, one Magic
# extraction, one Icarus model per corner, and at most this many ngspice processes (the function
# check at each corner and the NLDM points; with a submitted Liberty, the whole typ tables).
NGSPICE_BUDGET = {"without Liberty": 3, "with Liberty": 9}
ONE_EACH = {"drc": 1, "lvs": 1, "magic": 1, "xor": 1, "iverilog": len(CORNERS), "sandbox": 1}


@pytest.mark.parametrize("case", **PASSING)
def test_grading_cost_is_bounded_by_count(graded, case):
    runs = dict(graded[case].runs)
    ngspice = runs.pop("ngspice", 0)
    budget = NGSPICE_BUDGET["with Liberty" if case[1] in LIBERTY_CASES else "without Liberty"]
    print(f"{case}: ngspice {ngspice} (budget {budget}), {runs}")
    assert runs == ONE_EACH and 0 < ngspice <= budget, graded[case].text()


@pytest.mark.parametrize("case", **cases(c for c, (_, step, _) in EXPECTED.items() if step in ("build", "lvs")))
def test_a_failed_layout_costs_no_simulation(graded, case):
    """A submission that fails to build runs no tool; one that fails LVS is not simulated."""
    runs = graded[case].runs
    assert runs.get("ngspice", 0) == 0 and runs.get("iverilog", 0) == 0, graded[case].text()
    assert runs.get("drc", 0) == runs.get("lvs", 0) == (EXPECTED[case][1] == "lvs"), graded[case].text()

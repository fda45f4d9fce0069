"""The graders, proven by submissions that must score zero for the reason each was built for, and
by good ones that must score in the expected band. Cases live in tests/cases/grade_*; the
reference submissions are copied from the lab folders."""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import shutil

import pytest

from avantlatch import ci_report, flow
from avantlatch.characterize import CORNERS
from avantlatch.grade import grade

# After the long runs, alone: several gradings at once use every core.
pytestmark = pytest.mark.alone

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LABS = ROOT / "labs"

# case -> (lab, expected score, the step that fails (None: none), reason pattern)
EXPECTED = {
    "grade_lab1_reference": ("lab1_latch", 100, None, None),
    "grade_lab1_larger": ("lab1_latch", None, None, None),
    "grade_lab1_open_net": ("lab1_latch", 0, "lvs", r"kit LVS against the reference schematic: mismatch"),
    "grade_lab1_offgrid_width": ("lab1_latch", 0, "build", r"not a whole number of 0.48 um sites"),
    "grade_lab1_kit_copy": ("lab1_latch", 0, "build", r"the placement has no devices"),
    "grade_lab2_reference": ("lab2_tspc", 100, None, None),
    "grade_lab2_larger": ("lab2_tspc", None, None, None),
    "grade_lab2_d_clk_swapped": ("lab2_tspc", 0, "lvs", r"mismatch"),
    "grade_lab3_reference": ("lab3_det", 100, None, None),
    "grade_lab3_larger": ("lab3_det", None, None, None),
    "grade_lab4_reference": ("lab4_sdet", 100, None, None),
    "grade_lab4_larger": ("lab4_sdet", None, None, None),
    "grade_lab4_feedback_cut": ("lab4_sdet", 0, "lvs", r"kit LVS against the reference schematic: mismatch"),
    "liberty_good": ("lab1_latch", 100, None, None),
    "liberty_halved": ("lab1_latch", 0, "tables", r"cell_(rise|fall) at slew .*\(50% off"),
    "liberty_det_rising_only": ("lab4_sdet", 0, "liberty", r"no falling_edge arc from CLK to Q"),
}
# Legal but larger cells (score None above): the area band their width earns (the lab's bands in
# grading.toml), full function marks, and a CK-to-Q band of at least 0.8 (the same devices and
# routing: within 5 % of the reference).
LARGER_AREA_BAND = {
    "grade_lab1_larger": 0.4,    # 14 sites vs 11: 1.27 x
    "grade_lab2_larger": 0.6,    # 11 sites vs 9: 1.22 x
    "grade_lab3_larger": 0.6,    # 35 sites vs 31: 1.13 x
    "grade_lab4_larger": 0.6,    # 33 sites vs 29: 1.14 x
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
REFERENCE_CASES = {
    "grade_lab1_reference": "lab1_latch/al_dlat_tg_1",
    "grade_lab2_reference": "lab2_tspc/al_dff_tspc_1",
    "grade_lab3_reference": "lab3_det/al_detff_tglm_1",
    "grade_lab4_reference": "lab4_sdet/al_detff_stspc_1",
}

LIBERTY_CASES = {   # case -> (the reference submission it builds on, its cell)
    "liberty_good": ("grade_lab1_reference", "al_dlat_tg_1"),
    "liberty_halved": ("grade_lab1_reference", "al_dlat_tg_1"),
    "liberty_det_rising_only": ("grade_lab4_reference", "al_detff_stspc_1"),
}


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


def submission(case: str, tmp: Path) -> Path:
    """A case's submission folder. Reference cases: the lab cell's place.py and nets.txt. Liberty
    cases: a reference layout with a Liberty of its cell (the committed one, with every delay
    halved, or without its falling-edge arc), written here from lib/ so that they follow the
    library. Others: the folder under tests/cases."""
    folder = tmp / case
    if case in REFERENCE_CASES:
        folder.mkdir(parents=True, exist_ok=True)      # the Liberty cases copy a reference too
        for name in ("place.py", "nets.txt"):
            shutil.copy(LABS / REFERENCE_CASES[case] / name, folder / name)
        return folder
    if case not in LIBERTY_CASES:
        return CASES / case
    base, cell = LIBERTY_CASES[case]
    shutil.copytree(submission(base, tmp / "base"), folder)
    lib = liberty_cell((flow.LIB / flow.VIEW_FILES["typ"]).read_text(), cell)
    lib = {"liberty_halved": halve_delays, "liberty_det_rising_only": rising_edge_only}.get(case, str)(lib)
    (folder / f"{cell}.lib").write_text(lib)
    return folder


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    """Every case graded, three at a time; each grading's time goes to reports/ci.md (make
    ci-report), its cost by count is asserted below."""
    tmp = tmp_path_factory.mktemp("grade")
    with ThreadPoolExecutor(max_workers=max(1, min(3, len(os.sched_getaffinity(0))))) as pool:
        futures = {case: pool.submit(grade, LABS / lab, submission(case, tmp))
                   for case, (lab, *_rest) in EXPECTED.items()}
        reports = {case: f.result() for case, f in futures.items()}
    for case, report in reports.items():
        ci_report.note_time(f"grading {case}", report.seconds)
    return reports


LARGER = sorted(c for c, (_, score, _, _) in EXPECTED.items() if score is None)
SCORED = sorted(c for c, (_, score, _, _) in EXPECTED.items() if score is not None)
FAILING = sorted(c for c, (_, _, step, _) in EXPECTED.items() if step is not None)
PASSING = sorted(c for c, (_, _, step, _) in EXPECTED.items() if step is None)


@pytest.mark.parametrize("case", LARGER)
def test_larger_cell_earns_its_bands(graded, case):
    report = graded[case]
    print(report.text())
    bands = report.bands
    assert bands, report.text()
    assert bands["function"]["fraction"] == 1.0 and bands["ck_q"]["fraction"] >= 0.8, report.text()
    assert bands["area"]["fraction"] == LARGER_AREA_BAND[case], report.text()
    assert 0 < report.score < report.max_score


@pytest.mark.parametrize("case", SCORED)
def test_case_scores_as_expected(graded, case):
    report = graded[case]
    print(report.text())
    assert report.score == pytest.approx(EXPECTED[case][1]), report.text()


@pytest.mark.parametrize("case", FAILING)
def test_case_fails_its_step_for_its_reason(graded, case):
    _, _, failing, reason = EXPECTED[case]
    report = graded[case]
    failed = [s for s in report.steps if not s.ok]
    assert [s.name for s in failed] == [failing], report.text()
    assert re.search(reason, failed[0].detail), failed[0].detail


@pytest.mark.parametrize("case", PASSING)
def test_case_fails_no_step(graded, case):
    report = graded[case]
    assert not [s for s in report.steps if not s.ok] and not report.reasons, report.text()


# What one grading may cost, by count: one kit DRC, one kit LVS, one KLayout XOR, one Magic
# extraction, one Icarus model per corner, and at most this many ngspice processes (the function
# check at each corner and the NLDM points; with a submitted Liberty, the whole typ tables).
NGSPICE_BUDGET = {"without Liberty": 3, "with Liberty": 9}
ONE_EACH = {"drc": 1, "lvs": 1, "magic": 1, "xor": 1, "iverilog": len(CORNERS)}


@pytest.mark.parametrize("case", PASSING)
def test_grading_cost_is_bounded_by_count(graded, case):
    runs = dict(graded[case].runs)
    ngspice = runs.pop("ngspice", 0)
    budget = NGSPICE_BUDGET["with Liberty" if case in LIBERTY_CASES else "without Liberty"]
    print(f"{case}: ngspice {ngspice} (budget {budget}), {runs}")
    assert runs == ONE_EACH and 0 < ngspice <= budget, graded[case].text()


@pytest.mark.parametrize("case", [c for c in FAILING if EXPECTED[c][2] in ("build", "lvs")])
def test_a_failed_layout_costs_no_simulation(graded, case):
    """A submission that fails to build runs no tool; one that fails LVS is not simulated."""
    runs = graded[case].runs
    assert runs.get("ngspice", 0) == 0 and runs.get("iverilog", 0) == 0, graded[case].text()
    assert runs.get("drc", 0) == runs.get("lvs", 0) == (EXPECTED[case][2] == "lvs"), graded[case].text()

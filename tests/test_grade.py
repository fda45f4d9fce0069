"""The graders, proven by submissions that must score zero for the reason each was built for, and
by good ones that must score in the expected band. Cases live in tests/cases/grade_*."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import shutil

import pytest

from avantlatch import flow
from avantlatch.grade import grade

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LABS = ROOT / "labs"

# case -> (lab, expected score, the step that fails (None: none), reason pattern)
EXPECTED = {
    "grade_lab1_reference": ("lab1_latch", 100, None, None),
    # 14 sites vs 10: area band 0.4 of 30; CK-to-Q 0.999 x the reference routed by today's router
    # (lib/ regenerated with it): band 1.0 of 30
    "grade_lab1_larger": ("lab1_latch", 82, None, None),
    "grade_lab1_open_net": ("lab1_latch", 0, "lvs", r"kit LVS against the reference schematic: mismatch"),
    "grade_lab1_offgrid_width": ("lab1_latch", 0, "build", r"not a whole number of 0.48 um sites"),
    "grade_lab1_kit_copy": ("lab1_latch", 0, "build", r"the placement has no devices"),
    "grade_lab2_d_clk_swapped": ("lab2_tspc", 0, "lvs", r"mismatch"),
    "liberty_good": ("lab1_latch", 100, None, None),
    "liberty_halved": ("lab1_latch", 0, "liberty", r"cell_(rise|fall) at slew .*\(50% off"),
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


def submission(case: str, tmp: Path) -> Path:
    """Liberty cases: the reference layout with a Liberty of the TG latch (the committed one, or
    with every delay halved), written here from lib/ so that they follow the library."""
    if not case.startswith("liberty_"):
        return CASES / case
    folder = tmp / case
    shutil.copytree(CASES / "grade_lab1_reference", folder)
    lib = liberty_cell((flow.LIB / flow.VIEW_FILES["typ"]).read_text(), "al_dlat_tg_1")
    (folder / "al_dlat_tg_1.lib").write_text(halve_delays(lib) if case == "liberty_halved" else lib)
    return folder


@pytest.fixture(scope="module")
def graded(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("grade")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {case: pool.submit(grade, LABS / lab, submission(case, tmp))
                   for case, (lab, *_rest) in EXPECTED.items()}
        return {case: f.result() for case, f in futures.items()}


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case_scores_as_expected_for_its_reason(graded, case):
    lab, score, failing, reason = EXPECTED[case]
    report = graded[case]
    print(report.text())
    assert report.score == pytest.approx(score), report.text()
    failed = [s for s in report.steps if not s.ok]
    if failing is None:
        assert not failed and not report.reasons
    else:
        assert [s.name for s in failed] == [failing], report.text()
        assert re.search(reason, failed[0].detail), failed[0].detail


def test_grading_takes_under_two_minutes(graded):
    assert max(r.seconds for r in graded.values()) < 120, {c: r.seconds for c, r in graded.items()}

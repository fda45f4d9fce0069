"""The lab handouts (labs/<lab>/README.md): their figures are the generated section of the
committed reports (so they cannot go stale), their prose quotes no measured figure, and they hold
nothing meant for the project's own tests. The handouts' commands are run by
test_doc_commands.py."""
import copy
import json
import re

import pytest

from avantlatch import grade, library, sandbox
from avantlatch.views import handout

LABS = [lab.name for lab in library.labs()]
FIGURES = json.loads(handout.FIGURES_JSON.read_text())
# units only a measurement gives, in our handouts (a bench's own settings are written in others:
# a 1 us clock stop, 6 fC drawn out of a node, a 0.01 pF load)
MEASURED = re.compile(r"\b\d[\d.,]*\s*(ps|fF|fJ|kHz|MHz|GHz|Mb/s|um2|sites|nA|uA|uW|nW|pW)\b")


def generated(text: str) -> str:
    return re.search(r"<!-- figures:begin -->\n(.*)<!-- figures:end -->", text, re.S).group(1)


@pytest.mark.parametrize("lab", LABS)
def test_the_figures_are_the_committed_reports(lab):
    text = (library.LABS / lab / "README.md").read_text()
    assert generated(text) == handout.section(library.LABS / lab, FIGURES)
    for info in library.lab_cells(library.LABS / lab):
        assert f"| {info.name} | reference cell |" in generated(text)


def test_a_figure_changed_in_the_reports_changes_the_section():
    """The section reads the reports: one cell's area and one kit cell's CK-to-Q changed, each
    alone, show in its lab's section (and an edited section is not what they give)."""
    lab = library.LABS / "lab1_latch"
    before = handout.section(lab, FIGURES)
    area = copy.deepcopy(FIGURES)
    area["cells"]["al_dlat_tg_1"]["typ"]["area_um2"] += 1.0
    assert handout.section(lab, area) != before
    kit = copy.deepcopy(FIGURES)
    kit["kit"]["sg13g2_dlhq_1"]["typ"]["ck_q_ps"]["rising_edge"]["fall"] += 100.0
    assert handout.section(lab, kit) != before
    text = (lab / "README.md").read_text()
    edited = text.replace("| al_dlat_tg_1 | reference cell |", "| al_dlat_tg_1 | reference cell (edited) |")
    assert generated(edited) != handout.section(lab, FIGURES)


@pytest.mark.parametrize("lab", LABS)
def test_the_prose_quotes_no_measured_figure_and_no_test_of_the_project(lab):
    text = (library.LABS / lab / "README.md").read_text()
    prose = text.replace(generated(text), "")
    assert not MEASURED.findall(prose), [m.group(0) for m in MEASURED.finditer(prose)]
    assert "tests/" not in prose and "make test" not in prose and "commit " not in prose
    assert "reports/" not in prose, "a student kit holds no reports/"


def test_the_scan_finds_a_measured_figure():
    assert [m.group(0) for m in MEASURED.finditer("CK-to-Q is 381 ps; 17 sites; 1 us stop; 0.01 pF")] == \
        ["381 ps", "17 sites"]


@pytest.mark.parametrize("lab", LABS)
def test_the_handout_says_what_a_placement_script_may_do_as_the_grader_does(lab):
    """The sandbox's limits and the sizes the grader reads, in the words and numbers of the code
    that applies them (avantlatch.sandbox, grade.FILE_BYTES)."""
    prose = " ".join((library.LABS / lab / "README.md").read_text().split())
    assert "### What your placement script may do" in (library.LABS / lab / "README.md").read_text()
    assert f"it runs within these limits: {sandbox.Limits.now().text()}." in prose
    assert f"of at most {grade.FILE_BYTES['nets.txt'] >> 10} KiB (`nets.txt`) and {grade.FILE_BYTES['.lib'] >> 10} " \
           f"KiB (a Liberty file)" in prose

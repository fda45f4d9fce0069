"""The grading command's own mistakes and limits, none of which needs a grading to finish: a
mistake in the command (a lab folder, a submission or an output folder that does not exist) is one
line and exit 2 before anything is graded or written; a grading whose tool is missing is a row that
says so and exit 1; a class folder is read as the folders under it."""
import csv
import os
import re
import subprocess
import sys
from pathlib import Path
import shutil

import pytest

from avantlatch import grade

ROOT = Path(__file__).resolve().parents[1]
LAB = "labs/lab1_latch"
REFERENCE = ROOT / LAB / "al_dlat_tg_1"


def run_grade(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "avantlatch.grade", *map(str, args)], cwd=cwd,
                          capture_output=True, text=True, env=env)


def reference_copy(folder: Path) -> Path:
    folder.mkdir(parents=True)
    for name in ("place.py", "nets.txt"):
        shutil.copy(REFERENCE / name, folder / name)
    return folder


@pytest.mark.parametrize("mistake, said", [
    ("lab", r"grade: labs/lab9_none: no such lab folder \(the labs under .*: lab1_latch, lab2_tspc, lab3_det, lab4_sdet\)"),
    ("lab_without_grading", r"grade: .*/lab_copy/grading.toml: not found \(a lab folder holds the grader's weights "
                            r"and bands there\)"),
    ("submission", r"grade: .*/not_there: no such submission folder"),
    ("submission_file", r"grade: .*/place.py: not a folder"),
    ("submission_twice", r"grade: .*/student: given twice"),
    ("json_folder", r"grade: --json .*/no_folder/grades.json: folder .*/no_folder does not exist"),
    ("csv_folder", r"grade: --csv .*/no_folder/grades.csv: folder .*/no_folder does not exist"),
    ("csv_is_a_folder", r"grade: --csv .*: is a folder; give a file name"),
    ("jobs", r"grade: --jobs 0: give at least 1"),
])
def test_a_mistake_in_the_command_is_one_line_and_grades_nothing(tmp_path, mistake, said):
    student = reference_copy(tmp_path / "student")
    csv_path = tmp_path / "grades.csv"
    lab, subs, extra = LAB, [student], ["--csv", csv_path]
    if mistake == "lab":
        lab = "labs/lab9_none"
    elif mistake == "lab_without_grading":
        lab = tmp_path / "lab_copy"
        shutil.copytree(ROOT / LAB, lab)
        (lab / "grading.toml").unlink()
    elif mistake == "submission":
        subs = [student, tmp_path / "not_there"]
    elif mistake == "submission_file":
        subs = [student / "place.py"]
    elif mistake == "submission_twice":
        subs = [student, tmp_path / "student"]
    elif mistake == "json_folder":
        extra += ["--json", tmp_path / "no_folder" / "grades.json"]
    elif mistake == "csv_folder":
        extra = ["--csv", tmp_path / "no_folder" / "grades.csv"]
    elif mistake == "csv_is_a_folder":
        extra = ["--csv", tmp_path]
    elif mistake == "jobs":
        extra += ["--jobs", "0"]
    proc = run_grade(lab, *subs, *extra)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 2
    assert proc.stdout == "" and len(proc.stderr.splitlines()) == 1, proc.stderr
    assert re.match(said, proc.stderr), proc.stderr
    assert not csv_path.exists() and not list(tmp_path.rglob("*.json"))


def test_a_grading_whose_tool_is_missing_is_a_row_and_exit_1(tmp_path):
    """The kit's DRC and LVS need the klayout Python: without it the grading cannot run. That is no
    score of 0 for the student: the row says it was not graded and why, and the exit code is 1."""
    student = reference_copy(tmp_path / "class" / "student")
    empty = tmp_path / "class" / "nothing_handed_in"
    empty.mkdir()
    env = dict(os.environ, PYTHON_EXE=str(tmp_path / "no_klayout_python"))
    csv_path = tmp_path / "grades.csv"
    proc = run_grade(LAB, tmp_path / "class", "--csv", csv_path, "--jobs", "2", env=env)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 1
    assert re.search(r"^grade: could not grade \S+/student: drc: KitError: the klayout Python \S+no_klayout_python",
                     proc.stderr, re.M), proc.stderr
    assert "Traceback" not in proc.stderr
    assert "graded 1 of 2 submissions" in proc.stdout
    rows = {Path(r["submission"]).name: r for r in csv.DictReader(csv_path.read_text().splitlines())}
    assert rows["student"]["graded"] == "no" and rows["student"]["build"] == "pass"
    assert rows["student"]["reason"].startswith("drc: KitError: the klayout Python")
    # a folder with nothing in it is graded: the student handed in nothing
    assert rows["nothing_handed_in"]["graded"] == "yes" and rows["nothing_handed_in"]["score"] == "0"
    assert rows["nothing_handed_in"]["reason"] == "the submission has no place.py"


CELLS = ["al_dlat_c2mos_1", "al_dlat_tg_1"]


def test_a_class_folder_is_the_folders_under_it(tmp_path):
    one = reference_copy(tmp_path / "class" / "b_student")
    two = reference_copy(tmp_path / "class" / "a_student")
    (tmp_path / "class" / ".git").mkdir()
    (tmp_path / "class" / "_scratch").mkdir()
    (tmp_path / "class" / "notes.txt").write_text("not a submission")
    alone = reference_copy(tmp_path / "alone")
    assert grade.submissions([tmp_path / "class", alone], CELLS) == [grade.Submission(two), grade.Submission(one),
                                                                     grade.Submission(alone)]
    (tmp_path / "class" / "place.py").write_text("")      # a folder with place.py is one submission
    assert grade.submissions([tmp_path / "class"], CELLS) == [grade.Submission(tmp_path / "class")]


def test_a_hand_in_is_every_cell_of_the_lab_and_a_cell_folder_is_graded_as_its_name(tmp_path):
    """A student's folder of cell folders is every cell of the lab, handed in or not; a folder named
    after a cell is graded as that cell; a class of hand-ins is each of them."""
    alice = tmp_path / "class" / "alice"
    reference_copy(alice / "al_dlat_tg_1")
    bob = tmp_path / "class" / "bob"
    reference_copy(bob / "tg_latch")                     # named after no cell: bob handed in nothing
    assert grade.submissions([alice], CELLS) == [grade.Submission(alice / c, str(alice), c) for c in CELLS]
    assert grade.submissions([tmp_path / "class"], CELLS) == \
        [grade.Submission(s / c, str(s), c) for s in (alice, bob) for c in CELLS]
    lone = reference_copy(tmp_path / "al_dlat_tg_1")
    assert grade.submissions([lone], CELLS) == [grade.Submission(lone, "", "al_dlat_tg_1")]


def test_a_cell_not_handed_in_scores_zero_saying_so_and_the_lab_score_is_the_mean(tmp_path):
    bob = tmp_path / "bob"
    reference_copy(bob / "tg_latch")
    report = grade.grade(ROOT / LAB, bob / "al_dlat_tg_1", "al_dlat_tg_1")   # named as given: absolute here
    assert report.score == 0 and report.cell == "al_dlat_tg_1" and not report.error
    assert [(s.name, s.ok) for s in report.steps] == [("build", False)]
    assert report.steps[0].detail == f"not handed in: no folder al_dlat_tg_1 in {bob} (it holds tg_latch)"
    done = [grade.Report("lab1_latch", f"x/{c}", cell=c, score=s, student="x") for c, s in (("a", 100.0), ("b", 50.0))]
    assert grade.lab_scores(done, CELLS) == {"x": 75.0}
    assert grade.lab_scores(done[:1], CELLS) == {}             # not every cell graded yet
    done[1].error = "drc: KitError: no klayout"
    assert grade.lab_scores(done, CELLS) == {}                 # a cell not graded: no lab score


def test_a_placement_named_after_another_cell_fails_the_build(tmp_path):
    """A folder named after al_dlat_c2mos_1 whose place.py builds al_dlat_tg_1 scores 0 at build,
    naming the line of its Placement(...) and the name it must carry."""
    folder = reference_copy(tmp_path / "al_dlat_c2mos_1")
    report = grade.grade(ROOT / LAB, folder, "al_dlat_c2mos_1")
    assert [(s.name, s.ok) for s in report.steps] == [("build", False)]
    assert re.match(r"\S+/al_dlat_c2mos_1/place.py:6: Placement\('al_dlat_tg_1'\) in the submission for "
                    r"al_dlat_c2mos_1: a cell's placement carries its name \(Placement\('al_dlat_c2mos_1'\)\)$",
                    report.steps[0].detail), report.steps[0].detail


def test_a_report_that_could_not_run_is_a_row_without_a_score():
    report = grade.Report("lab1_latch", "class/x", max_score=100.0, error="drc: KitError: no klayout",
                          steps=[grade.Step("build", True, "al_dlat_tg_1, 5.28 um wide")])
    row = report.row()
    assert list(row) == list(grade.CSV_COLUMNS)
    assert row["graded"] == "no" and row["build"] == "pass" and row["drc"] == "" and row["failed_step"] == ""
    assert row["reason"] == "drc: KitError: no klayout"
    assert report.line() == "class/x: NOT GRADED: drc: KitError: no klayout"


@pytest.mark.parametrize("folder, said", [
    ("labs/lab1_latch", r"^check: labs/lab1_latch: not a cell folder \(it holds no cell.toml\)$"),
    ("labs/lab1_latch/no_cell", r"^check: labs/lab1_latch/no_cell: not a cell folder \(it holds no cell.toml\)$"),
    ("lab_copy/al_dlat_tg_1", r"^check: .*lab_copy/grading.toml: not found"),
])
def test_the_self_check_of_a_folder_that_is_not_a_lab_cell_is_one_line_and_exit_2(tmp_path, folder, said):
    if folder.startswith("lab_copy"):
        shutil.copytree(ROOT / LAB, tmp_path / "lab_copy")
        (tmp_path / "lab_copy" / "grading.toml").unlink()
        folder = str(tmp_path / folder)
    proc = subprocess.run([sys.executable, "-m", "avantlatch.check", folder], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 2 and proc.stdout == "" and len(proc.stderr.splitlines()) == 1, proc.stderr
    assert re.match(said, proc.stderr), proc.stderr


def test_a_folder_that_is_a_link_is_listed_as_itself_and_refused(tmp_path):
    """A hand-in, or a cell folder in one, that is a symbolic link (here to a classmate's) is listed
    as what it is, not as the folder it points to (so not 'given twice'), and scores 0 at build,
    saying so: the grader grades only a submission's own folders."""
    klass = tmp_path / "class"
    alice = klass / "alice"
    reference_copy(alice / "al_dlat_tg_1")
    (klass / "bob").symlink_to(alice)                                        # a hand-in that is a link
    (klass / "carol").mkdir()
    (klass / "carol" / "al_dlat_tg_1").symlink_to(alice / "al_dlat_tg_1")    # a cell folder that is a link
    assert grade.submissions([klass], CELLS) == \
        [grade.Submission(s / c, str(s), c) for s in (alice, klass / "bob", klass / "carol") for c in CELLS]
    for who, link, target in (("bob", klass / "bob", alice),
                              ("carol", klass / "carol" / "al_dlat_tg_1", alice / "al_dlat_tg_1")):
        report = grade.grade(ROOT / LAB, klass / who / "al_dlat_tg_1", "al_dlat_tg_1", handin=klass / who)
        assert [(s.name, s.ok) for s in report.steps] == [("build", False)], report.text()
        assert report.steps[0].detail == (f"{link}: a symbolic link (to {target}), not a folder; the grader grades "
                                          f"only folders of the submission itself")

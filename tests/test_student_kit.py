"""The student kits (python -m avantlatch.student_kit, make student-kit LAB=<lab>): each lab's kit
holds no reference solution, and each cell's starting point builds and fails LVS with a clear
message, run with the kit's own package; the reference put into a kit passes the kit's self-check.

A leak planted in a kit is found, and reference scripts whose markers do not pair are named by
file and line, so that the check that finds no leak is one that can fail."""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avantlatch import library, student_kit
from avantlatch.student_kit import KitError

ROOT = library.ROOT
LABS = [lab.name for lab in library.labs()]
CELLS = [(c.lab, c.name) for c in library.cells()]


@pytest.fixture(scope="module")
def kits(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("kits")
    return {lab: student_kit.write_kit(library.LABS / lab, tmp / lab) for lab in LABS}


def kit_check(kit: Path, lab: str, cell: str, keep: Path | None = None) -> subprocess.CompletedProcess:
    """The kit's self-check command on one cell, run in the kit with the kit's own package first on
    the path (the project's interpreter supplies only the pinned packages)."""
    env = dict(os.environ, PYTHONPATH=str(kit / "src"))
    cmd = [sys.executable, "-m", "avantlatch.check", f"labs/{lab}/{cell}"] + (["--keep", str(keep)] if keep else [])
    return subprocess.run(cmd, cwd=kit, capture_output=True, text=True, env=env)


@pytest.mark.parametrize("lab", LABS)
def test_the_kit_holds_what_a_student_receives_and_no_solution(kits, lab):
    kit = kits[lab]
    files = {str(p.relative_to(kit)) for p in kit.rglob("*") if p.is_file() and "src" not in p.relative_to(kit).parts}
    cells = library.lab_cells(library.LABS / lab)
    want = {"README.md", "Makefile", "venv.mk", "pyproject.toml", "requirements.lock",
            f"labs/{lab}/README.md", f"labs/{lab}/grading.toml"}
    want |= {f"labs/{lab}/sizing.md"} if (library.LABS / lab / "sizing.md").exists() else set()
    for c in cells:
        want |= {f"labs/{lab}/{c.name}/{f}" for f in ("place.py", "nets.txt", "cell.toml", f"{c.name}.spice")}
    assert files == want
    assert student_kit.leaks(kit, library.LABS / lab) == []
    for c in cells:
        for name in ("place.py", "nets.txt"):
            start = (kit / "labs" / lab / c.name / name).read_text()
            assert start != (c.folder / name).read_text()
            assert "SOLUTION" not in start
        assert (kit / "labs" / lab / c.name / f"{c.name}.spice").read_bytes() == c.schematic.read_bytes()
    # the package, whole, and nothing of labs/ in it
    package = sorted(str(p.relative_to(kit / "src")) for p in (kit / "src").rglob("*.py"))
    assert package == sorted(str(p.relative_to(ROOT / "src")) for p in (ROOT / "src").rglob("*.py"))
    assert not list((kit / "src").rglob("place.py")) and not list((kit / "src").rglob("nets.txt"))


@pytest.mark.parametrize("plant", ["reference_place", "reference_nets", "half_region", "marker", "picture"])
def test_a_planted_leak_is_found(kits, tmp_path, plant):
    """Each kind of leak, planted in a copy of a good kit, is found and named; the rest stay quiet."""
    lab = "lab1_latch"
    kit = shutil.copytree(kits[lab], tmp_path / "kit")
    ref = library.cell("al_dlat_tg_1").folder
    cell = kit / "labs" / lab / "al_dlat_tg_1"
    if plant == "reference_place":
        shutil.copy(ref / "place.py", cell / "place.py")
    elif plant == "reference_nets":
        shutil.copy(ref / "nets.txt", cell / "notes.txt")
    elif plant == "half_region":
        calls = [line for line in (ref / "place.py").read_text().splitlines() if "p.nmos(" in line or "p.pmos(" in line]
        (cell / "draft.py").write_text("\n".join(calls[:len(calls) // 2 + 1]) + "\n")
    elif plant == "marker":
        (cell / "place.py").write_text((cell / "place.py").read_text() + "    ### BEGIN SOLUTION\n")
    elif plant == "picture":
        shutil.copy(ref / "al_dlat_tg_1_layout.svg", cell / "al_dlat_tg_1_layout.svg")
    found = student_kit.leaks(kit, library.LABS / lab)
    print("\n".join(found))
    assert len(found) >= 1 and all("al_dlat_tg_1" in f for f in found)


@pytest.mark.parametrize("share, found", [("half", True), ("just under half", False)])
def test_a_file_holding_half_a_solution_region_is_a_leak_and_just_under_is_not(kits, tmp_path, share, found):
    """The limit of ``leaks``: a file holding half of a region's statements (rounded up) is a leak;
    one statement fewer is not (a start may share a few lines with the reference: the nets of the
    pins, written from the schematic)."""
    kit = shutil.copytree(kits["lab1_latch"], tmp_path / "kit")
    ref = library.cell("al_dlat_tg_1").folder / "place.py"
    region = sorted(student_kit.solution_lines(ref.read_text(), ref)[0])
    k = (len(region) + 1) // 2 - (0 if share == "half" else 1)
    (kit / "labs" / "lab1_latch" / "al_dlat_tg_1" / "draft.py").write_text("\n".join(region[:k]) + "\n")
    assert bool(student_kit.leaks(kit, library.LABS / "lab1_latch")) is found


@pytest.mark.parametrize("text, said", [
    ("a\n### BEGIN SOLUTION\nb\n", r"place.py:2: ### BEGIN SOLUTION without ### END SOLUTION"),
    ("a\n### END SOLUTION\n", r"place.py:2: ### END SOLUTION without ### BEGIN SOLUTION"),
    ("### BEGIN SOLUTION\n### BEGIN SOLUTION\n### END SOLUTION\n", r"place.py:2: ### BEGIN SOLUTION inside the region opened at line 1"),
    ("def place():\n    return p\n", r"place.py: no solution region"),
])
def test_markers_out_of_place_are_named(text, said):
    with pytest.raises(KitError, match=said):
        student_kit.solution_regions(text, Path("x/place.py"))


def test_a_kit_is_not_written_from_a_reference_without_markers(tmp_path):
    """A lab whose reference script lost its markers would hand out the solution: the kit is not
    written, the error names the file, and no kit folder is left behind."""
    lab = shutil.copytree(library.LABS / "lab1_latch", tmp_path / "lab1_latch")
    script = lab / "al_dlat_c2mos_1" / "place.py"
    script.write_text("\n".join(l for l in script.read_text().splitlines() if "SOLUTION" not in l) + "\n")
    out = tmp_path / "kit"
    with pytest.raises(KitError, match=r"al_dlat_c2mos_1/place.py: no solution region"):
        student_kit.write_kit(lab, out)
    assert not out.exists() and [p.name for p in tmp_path.iterdir()] == ["lab1_latch"]


@pytest.fixture(scope="module")
def start_checks(kits):
    """Every cell's starting point checked in its lab's kit, four at a time."""
    with ThreadPoolExecutor(4) as pool:
        runs = {(lab, cell): pool.submit(kit_check, kits[lab], lab, cell) for lab, cell in CELLS}
        return {key: run.result() for key, run in runs.items()}


@pytest.mark.parametrize("lab, cell", CELLS, ids=[c for _, c in CELLS])
def test_the_starting_point_builds_and_fails_lvs_naming_the_missing_devices(start_checks, lab, cell):
    proc = start_checks[(lab, cell)]
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 1 and "Traceback" not in proc.stderr + proc.stdout
    lines = proc.stdout.splitlines()
    assert lines[0] == f"{cell}: labs/{lab}/{cell}"
    assert lines[1].startswith(f"  pass  build     {cell}, ") and lines[2].startswith("  pass  drc       0 errors")
    assert lines[3].startswith("  FAIL  lvs       kit LVS against the reference schematic: mismatch:")
    assert "in the schematic, not in the layout" in lines[4], lines[4]
    assert lines[-1] == "FAIL at lvs: the grader stops there too and scores 0"


def test_the_reference_put_into_a_kit_passes_its_self_check(kits, tmp_path):
    """The kit is enough for a cell that passes: the reference's place.py and nets.txt, copied into
    a copy of the kit, pass every check of the kit's own package."""
    kit = shutil.copytree(kits["lab1_latch"], tmp_path / "kit")
    ref = library.cell("al_dlat_tg_1").folder
    for name in ("place.py", "nets.txt"):
        shutil.copy(ref / name, kit / "labs" / "lab1_latch" / "al_dlat_tg_1" / name)
    proc = kit_check(kit, "lab1_latch", "al_dlat_tg_1")
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stdout.splitlines()[-1].startswith("every check passes (build, drc, lvs, extract, function)")

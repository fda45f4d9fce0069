"""Every command the README and the lab handouts show is run exactly as written, where its reader
runs it: a handout's in that lab's student kit (after the handout's own `make venv`, which installs
the kit's package from PyPI into the kit's .venv), the README's in a copy of the repository whose
.venv is this one; `make lib` by the check's library flow itself (tests/conftest.py runs that very
line in the repository and the tests compare what it wrote with the committed files); `make test` is
this check, the line `.ci/run` runs.

A command is a line of a code block (indented four spaces) whose first word runs something. Each
one must be known here, with the exit status and the output it must give; a command shown that is
not known, or known and no longer shown, fails."""
import re
import shutil
import subprocess
from pathlib import Path

import conftest
import pytest

from avantlatch import library, student_kit

ROOT = library.ROOT
LABS = [lab.name for lab in library.labs()]
RUNS = ("make", ".venv/bin/python", "python", "python3", "pip", "klayout", "bash", "sh", "cp", "git")

# the README's commands, run in a copy of the repository: exit status, what the output must hold
README = {
    ".venv/bin/python -m avantlatch.template": (0, r"^row height 3\.78 um, site 0\.48 um"),
    ".venv/bin/python -m avantlatch.build labs/lab1_latch/al_dlat_tg_1":
        (0, r"^al_dlat_tg_1: 5\.28 um x 3\.78 um -> build/gds/al_dlat_tg_1\.gds$"),
    "make student-kit LAB=lab1_latch": (0, r"^lab1_latch: student kit in build/student-kit/lab1_latch$"),
    ".venv/bin/python -m avantlatch.grade labs/lab1_latch submissions/lab1 --csv lab1.csv --json lab1.json":
        (0, r"^submissions/lab1/alice: lab score 0 / 100 .*\n^submissions/lab1/bob: lab score 0 / 100 .*\n"
            r"^graded 4 of 4 submissions; CSV lab1\.csv; JSON lab1\.json$"),
}
NOT_RUN_HERE = {"make lib", "make test"}     # run by the check's library flow; the check itself
# a handout's commands, run in its lab's kit in the order shown ({lab} and {cell} stand for the
# lab and any of its cells)
HANDOUT = {
    "make venv": (0, r""),
    ".venv/bin/python -m avantlatch.template": (0, r"^row height 3\.78 um, site 0\.48 um"),
    ".venv/bin/python -m avantlatch.build labs/{lab}/{cell}": (0, r"^{cell}: [\d.]+ um x 3\.78 um -> build/gds/{cell}\.gds$"),
    ".venv/bin/python -m avantlatch.build --plan labs/{lab}/{cell}": (0, r"^ *column +0 +1 +2"),
    ".venv/bin/python -m avantlatch.sandbox": (0, r"^Limits: \d+ s of CPU, .*\.\nbwrap: /"),
    ".venv/bin/python -m avantlatch.check labs/{lab}/{cell}":
        (1, r"^  FAIL  lvs       kit LVS against the reference schematic: mismatch:.*\n.*in the schematic, not in the layout"
            r"(.|\n)*^FAIL at lvs: the grader stops there too and scores 0$"),
}


def shown(path: Path) -> list[str]:
    """The commands a document shows, in its order, as written (a comment after them included)."""
    out = []
    for line in path.read_text().splitlines():
        if line.startswith("    ") and line.split() and line.split()[0] in RUNS:
            out.append(line.strip())
    return out


def bare(command: str) -> str:
    """The command without the comment shown after it: the key it is known by here."""
    return command.split(" #", 1)[0].strip()


def handouts() -> dict:
    return {lab: library.LABS / lab / "README.md" for lab in LABS}


def pattern(command: str, lab: str) -> str:
    """A handout command with its lab and cell written as {lab} and {cell}."""
    cells = sorted((c.name for c in library.lab_cells(library.LABS / lab)), key=len, reverse=True)
    out = command.replace(f"labs/{lab}/", "labs/{lab}/")
    for cell in cells:
        out = out.replace("{lab}/" + cell, "{lab}/{cell}")
    return out


def run(command: str, cwd: Path) -> subprocess.CompletedProcess:
    """``command`` as a reader runs it in a shell of their own, with no path of this check's Python."""
    env = {k: v for k, v in conftest.reader_env().items() if k not in ("PYTHONPATH", "VIRTUAL_ENV")}
    return subprocess.run(["bash", "-c", command], cwd=cwd, capture_output=True, text=True, env=env)


def test_every_command_shown_is_known_here_and_none_is_a_bare_python():
    readme = [bare(c) for c in shown(ROOT / "README.md")]
    assert set(readme) == set(README) | NOT_RUN_HERE, (sorted(set(readme) - set(README) - NOT_RUN_HERE),
                                                       sorted(set(README) | NOT_RUN_HERE - set(readme)))
    used = set()
    for lab, path in handouts().items():
        commands = [bare(c) for c in shown(path)]
        assert commands[0] == "make venv", (path, commands)
        unknown = [c for c in commands if pattern(c, lab) not in HANDOUT]
        assert not unknown, (path, unknown)
        used |= {pattern(c, lab) for c in commands}
    assert used == set(HANDOUT)
    unpinned = [(p, c) for p in [ROOT / "README.md", *handouts().values()] for c in shown(p)
                if c.split()[0] in ("python", "python3", "pip")]
    assert not unpinned, unpinned


def test_make_test_is_the_line_ci_runs_and_make_lib_the_library_flow_s(library_build):
    """make test is the line .ci/run runs; make lib is the command the check's library flow runs,
    as written (its exit status and what it wrote: tests/test_library_views.py)."""
    assert "\nmake test\n" in (ROOT / ".ci" / "run").read_text()
    assert conftest.MAKE_LIB == "make lib" and library_build["make_lib"]["command"] == "make lib"


@pytest.mark.parametrize("lab", LABS)
def test_a_handout_s_commands_run_as_written_in_its_kit(tmp_path, lab):
    kit = student_kit.write_kit(library.LABS / lab, tmp_path / lab)
    assert (kit / "labs" / lab / "README.md").read_bytes() == handouts()[lab].read_bytes()
    for command in shown(kit / "labs" / lab / "README.md"):
        status, want = HANDOUT[pattern(bare(command), lab)]
        cell = next((c.name for c in library.lab_cells(library.LABS / lab) if f"/{c.name}" in command), "")
        proc = run(command, kit)
        print(f"$ {command}\n{proc.stdout}{proc.stderr}")
        assert proc.returncode == status, (command, proc.stdout, proc.stderr)
        assert re.search(want.replace("{cell}", cell), proc.stdout, re.M), (command, proc.stdout)
        assert "Traceback" not in proc.stderr
    # the kit's .venv runs the kit's own package
    where = run(".venv/bin/python -c 'import avantlatch; print(avantlatch.__file__)'", kit).stdout.strip()
    assert Path(where).is_relative_to(kit / "src"), where


def repo_copy(dest: Path) -> Path:
    """The repository's files as git sees them (tracked, and untracked ones it does not ignore), with
    their times, so that make finds this .venv, symlinked, up to date."""
    listed = subprocess.run(["git", "ls-files", "-z", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            check=True).stdout.decode().split("\0")
    for rel in filter(None, listed):
        src = ROOT / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
    (dest / ".venv").symlink_to(ROOT / ".venv")
    return dest


def test_the_readme_s_commands_run_as_written(tmp_path):
    repo = repo_copy(tmp_path / "repo")
    for command in shown(ROOT / "README.md"):
        if bare(command) in NOT_RUN_HERE:
            continue
        if "submissions/lab1" in command:
            # a class of two: alice hands in both cells' starting points, bob only one
            kit = repo / "build" / "student-kit" / "lab1_latch" / "labs" / "lab1_latch"
            for student, cells in (("alice", ("al_dlat_tg_1", "al_dlat_c2mos_1")), ("bob", ("al_dlat_tg_1",))):
                for cell in cells:
                    folder = repo / "submissions" / "lab1" / student / cell
                    folder.mkdir(parents=True)
                    for name in ("place.py", "nets.txt"):
                        shutil.copy(kit / cell / name, folder / name)
        status, want = README[bare(command)]
        proc = run(command, repo)
        print(f"$ {command}\n{proc.stdout}{proc.stderr}")
        assert proc.returncode == status, (command, proc.stdout, proc.stderr)
        assert re.search(want, proc.stdout, re.M), (command, proc.stdout)
    rows = (repo / "lab1.csv").read_text().splitlines()
    assert len(rows) == 5 and rows[0].startswith("submission,student,cell,graded,score,max_score,lab_score,")
    missing = [r for r in rows if "bob/al_dlat_c2mos_1" in r]
    assert len(missing) == 1 and "not handed in: no folder al_dlat_c2mos_1 in submissions/lab1/bob (it holds al_dlat_tg_1)" in missing[0]

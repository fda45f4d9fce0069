"""The sandbox a submission's placement script runs in (avantlatch.sandbox) and the grader's reader
of a submission's files (grade.submission_text).

Each limit of the sandbox: a script just inside it gives its placement back, one just past it is
stopped, and the reason names the limit. A machine where the sandbox cannot be set up (bwrap
missing, or refusing namespaces) or does not isolate (a bwrap that runs the command as it is)
grades nothing and runs no script. The sandbox holds for a grader that is not root too (bwrap's
user namespace). The whole gradings of the sandbox cases (writes into the repository, the kit, a
neighbouring hand-in, HOME; a read of a reference; a connection; a fork bomb; a memory hog; endless
output) are in test_grade.py, with the hash of everything outside the run folders before and after.

The check runs as root, so the process limit's edge here is root's: the runner and PROCESSES - 1
children (the sandbox's user id is its own; as another user, bwrap's own process counts too)."""
import os
import re
import shutil
import stat
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from avantlatch import grade, sandbox
from avantlatch.placement import PlacementError, load_placement_isolated

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LAB = ROOT / "labs" / "lab1_latch"
LIMITS = sandbox.Limits.now()

# a placement script: ``code`` at the top, then a placement of one device
SCRIPT = '''from avantlatch.placement import Placement
{code}

def place():
    p = Placement("sandbox_probe")
    p.nmos("MN1", gate=1, w=0.42)
    return p
'''


def script(folder: Path, code: str) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "place.py").write_text(SCRIPT.format(code=code))
    return folder / "place.py"


def outcome(path: Path) -> str:
    """'placed' or the error's text."""
    try:
        return "placed" if load_placement_isolated(path).devices else "no devices"
    except PlacementError as exc:
        return str(exc)


FORK = """import os, time
children = []
for _ in range({n}):
    pid = os.fork()
    if pid == 0:
        time.sleep(1)
        os._exit(0)
    children.append(pid)
for pid in children:
    os.waitpid(pid, 0)
"""
TMP = """for k in range({n}):
    with open(f"/tmp/fill{{k}}", "wb") as f:
        f.write(bytes({size}))
"""
EDGES = {   # limit -> (a script just inside, one just past, the reason past it)
    "memory": (f"block = bytearray({LIMITS.memory_bytes // 2})", f"block = bytearray({LIMITS.memory_bytes})",
               rf"raised MemoryError \(the sandbox gives a script {LIMITS.memory_bytes >> 20} MiB of memory\)$"),
    # printed output goes out with the placement, after the script: its reason names no line
    "output": (f"print('x' * {LIMITS.output_bytes - 4096})", f"print('x' * {LIMITS.output_bytes})",
               rf"'s output: OSError: \[Errno 27\] File too large \(the sandbox lets a script write "
               rf"{LIMITS.output_bytes >> 20} MiB at most to any file, its output included\)$"),
    "file": (f"with open('/tmp/big', 'wb') as f: f.write(bytes({LIMITS.output_bytes}))",
             f"with open('/tmp/big', 'wb') as f: f.write(bytes({LIMITS.output_bytes + 1}))",
             r"raised OSError: \[Errno 27\] File too large \(the sandbox lets a script write"),
    "processes": (FORK.format(n=LIMITS.processes - 1), FORK.format(n=LIMITS.processes),
                  rf"raised BlockingIOError: \[Errno 11\] Resource temporarily unavailable \(the sandbox gives a "
                  rf"script {LIMITS.processes} processes and threads\)$"),
    "tmp": (TMP.format(n=LIMITS.tmp_bytes // LIMITS.output_bytes - 2, size=LIMITS.output_bytes),
            TMP.format(n=LIMITS.tmp_bytes // LIMITS.output_bytes + 1, size=LIMITS.output_bytes),
            rf"raised OSError: \[Errno 28\] No space left on device \(the sandbox's /tmp holds "
            rf"{LIMITS.tmp_bytes >> 20} MiB\)$"),
}


@pytest.mark.parametrize("limit", sorted(EDGES))
def test_each_limit_holds_just_past_it_and_not_just_inside(tmp_path, limit):
    inside, past, reason = EDGES[limit]
    assert outcome(script(tmp_path / "inside", inside)) == "placed"
    said = outcome(script(tmp_path / "past", past))
    assert re.search(r"past/place.py(:\d+: placement script |: the placement script)" + reason, said), said


@pytest.mark.alone      # changes the sandbox module's limits, which every grading reads
def test_the_cpu_and_clock_limits_stop_a_script_and_spare_one_inside(monkeypatch, tmp_path):
    """CPU (the kernel's count, whatever the machine's load) and the clock (a script that sleeps):
    each limit set low here; a script that spins or sleeps past it is stopped and named, one that
    finishes well inside it gives its placement back."""
    monkeypatch.setattr(sandbox, "CPU_S", 1)
    assert outcome(script(tmp_path / "cpu_inside", "")) == "placed"
    with pytest.raises(PlacementError, match=r"build_spins/place.py: placement script used more than 1 s of CPU"):
        load_placement_isolated(CASES / "build_spins" / "place.py")
    monkeypatch.setattr(sandbox, "CPU_S", 60)
    monkeypatch.setattr(sandbox, "WALL_S", 5)
    assert outcome(script(tmp_path / "clock_inside", "import time; time.sleep(0.1)")) == "placed"
    said = outcome(script(tmp_path / "clock_past", "import time; time.sleep(600)"))
    assert re.fullmatch(r"\S+/clock_past/place.py: placement script still running after 5 s", said), said


def fake_bwrap_path(kind: str | None) -> str:
    """PATH with the fake bwrap ``kind`` first, or (None) with no bwrap at all."""
    if kind is None:
        return os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep)
                               if not (Path(p) / "bwrap").exists())
    return os.pathsep.join([str(CASES / "fake_bwrap" / kind), os.environ["PATH"]])


SET_UP = {   # how the sandbox fails -> what the grader says
    "missing": r"bwrap not found on PATH \(the Debian package bubblewrap\): a submission's script runs only in "
               r"the sandbox, so it was not run",
    "refuses": r"the sandbox could not be set up, so the script was not run: bwrap: No permissions to create new "
               r"namespace",
    "no_isolation": r"the sandbox could not be set up, so the script was not run: avantlatch sandbox: not isolated: "
                    r"the runner shares the grader's net, pid, mnt namespace; runs as root; holds capabilities",
}


@pytest.mark.parametrize("how", sorted(SET_UP))
def test_where_the_sandbox_cannot_be_set_up_nothing_is_graded_and_no_script_runs(tmp_path, how):
    """The grading command stops before grading anything (one line, exit 1, no CSV); the self-check
    says it could not check; a placement script asked to run alone is not run (it would write a
    file beside itself)."""
    env = dict(os.environ, PATH=fake_bwrap_path(None if how == "missing" else how))
    sub = tmp_path / "class" / "student"
    sub.mkdir(parents=True)
    for name in ("place.py", "nets.txt"):
        shutil.copy(LAB / "al_dlat_tg_1" / name, sub / name)
    ran = tmp_path / "ran.txt"
    text = (sub / "place.py").read_text()
    (sub / "place.py").write_text(f"open({str(ran)!r}, 'w').write('ran')\n" + text)
    csv_path = tmp_path / "grades.csv"
    proc = subprocess.run([sys.executable, "-m", "avantlatch.grade", str(LAB), str(tmp_path / "class"),
                           "--csv", str(csv_path)], capture_output=True, text=True, env=env)
    assert proc.returncode == 1 and proc.stdout == "" and len(proc.stderr.splitlines()) == 1, proc.stderr
    assert re.match(r"grade: " + SET_UP[how] + r".*; nothing was graded$", proc.stderr), proc.stderr
    assert not csv_path.exists()
    check = subprocess.run([sys.executable, "-m", "avantlatch.check", str(LAB / "al_dlat_tg_1")],
                           capture_output=True, text=True, env=env)
    assert check.returncode == 1 and re.search(r"NOT CHECKED: build: SandboxError: " + SET_UP[how], check.stdout), \
        check.stdout
    alone = subprocess.run([sys.executable, "-c", "import sys; from avantlatch.placement import "
                            "load_placement_isolated as run; run(sys.argv[1])", str(sub / "place.py")],
                           capture_output=True, text=True, env=env)
    assert alone.returncode == 1 and re.search(r"SandboxError: " + SET_UP[how], alone.stderr), alone.stderr
    assert not ran.exists()


def test_the_sandbox_holds_for_a_grader_that_is_not_root(tmp_path):
    """Run as a user who is not root (the Debian Python, the package copied where that user reads
    it), the grader's sandbox is bwrap's user namespace: the reference's placement comes back, a
    write into the package and a read of a folder beside the submission are refused and named."""
    user = sandbox.UID_BASE - 1
    shared = Path(tempfile.mkdtemp(prefix="avantlatch-nonroot-"))
    try:
        shared.chmod(0o755)
        shutil.copytree(ROOT / "src" / "avantlatch", shared / "src" / "avantlatch",
                        ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(LAB / "al_dlat_tg_1", shared / "reference")
        for name, code in (("writes", "open(__import__('avantlatch').__file__, 'a').write('#')"),
                           ("reads", "open(__file__.rsplit('/', 2)[0] + '/reference/place.py').read()")):
            script(shared / name, code)
        for path in shared.rglob("*"):
            path.chmod(path.stat().st_mode | stat.S_IROTH | (stat.S_IXOTH if path.is_dir() else 0))
        probe = ("import sys\nfrom avantlatch.placement import load_placement_isolated as run\n"
                 "for script in sys.argv[1:]:\n"
                 "    try:\n        print('placed', len(run(script).devices))\n"
                 "    except Exception as exc:\n        print(type(exc).__name__, exc)\n")
        env = {"PATH": os.environ["PATH"], "HOME": str(shared), "PYTHONPATH": str(shared / "src"),
               "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
        proc = subprocess.run(["setpriv", f"--reuid={user}", f"--regid={user}", "--clear-groups", "/usr/bin/python3",
                               "-c", probe, *(str(shared / n / "place.py") for n in ("reference", "writes", "reads"))],
                              capture_output=True, text=True, env=env, cwd=shared)
    finally:
        shutil.rmtree(shared)
    print(proc.stdout, proc.stderr)
    placed, writes, reads = proc.stdout.splitlines()
    assert placed == "placed 14"
    assert re.match(r"PlacementError \S+/writes/place.py:2: placement script raised (PermissionError|OSError): "
                    r"\[Errno (13|30)\] .*avantlatch/__init__.py' \(in the sandbox a script reads only its own folder",
                    writes), writes
    assert re.match(r"PlacementError \S+/reads/place.py:2: placement script raised FileNotFoundError: \[Errno 2\] No "
                    r"such file or directory: '\S+/reference/place.py' \(in the sandbox", reads), reads


def test_the_sandbox_shows_a_script_only_what_it_may_read():
    """python -m avantlatch.sandbox: what a sandboxed script reads (the interpreter, the venv, the
    package, the kit), never the lab folders or the repository itself, and the limits."""
    proc = subprocess.run([sys.executable, "-m", "avantlatch.sandbox"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    mounted = [Path(line.strip()) for line in proc.stdout.splitlines() if line.startswith("  /") and "(" not in line]
    assert Path(sandbox.__file__).parent in mounted and sandbox.readable() == mounted
    assert not [p for p in mounted if p in (ROOT, ROOT / "labs") or ROOT / "labs" in p.parents], mounted
    assert f"Limits: {LIMITS.text()}." in proc.stdout


# ---- the grader's reader of a submission's files -------------------------------------------------------
def test_a_submission_file_is_read_up_to_its_limit_and_not_a_byte_past_it(tmp_path):
    limit = grade.FILE_BYTES["nets.txt"]
    (tmp_path / "nets.txt").write_text("#" * limit)
    assert len(grade.submission_text(tmp_path, "nets.txt")) == limit
    (tmp_path / "nets.txt").write_text("#" * (limit + 1))
    with pytest.raises(grade.Fail, match=rf"nets.txt: more than the {limit >> 10} KiB the grader reads of a nets.txt$"):
        grade.submission_text(tmp_path, "nets.txt")
    lib = grade.FILE_BYTES[".lib"]        # a Liberty file, by its suffix
    (tmp_path / "cell.lib").write_text("/" * lib)
    assert len(grade.submission_text(tmp_path, "cell.lib")) == lib
    (tmp_path / "cell.lib").write_text("/" * (lib + 1))
    with pytest.raises(grade.Fail, match=r"cell.lib: more than the \d+ KiB the grader reads of a cell.lib$"):
        grade.submission_text(tmp_path, "cell.lib")


@pytest.mark.parametrize("kind, said", [
    ("missing", r"^the submission has no nets.txt$"),
    ("link", r"nets.txt: a symbolic link \(to \S+/al_dlat_tg_1/nets.txt\); the grader reads only regular files of "
             r"the submission's own folder$"),
    ("dangling_link", r"nets.txt: a symbolic link \(to \S+/nowhere\); the grader reads only regular files"),
    ("pipe", r"nets.txt: a pipe, not a regular file; the grader reads only regular files$"),
    ("folder", r"nets.txt: a folder, not a regular file; the grader reads only regular files$"),
    ("device", r"nets.txt: a symbolic link \(to /dev/zero\)"),
    ("not_utf8", r"nets.txt: not UTF-8 text \(byte 3\)$"),
])
def test_the_grader_reads_only_regular_files_of_the_submission(tmp_path, kind, said):
    path = tmp_path / "nets.txt"
    if kind == "link":
        path.symlink_to(LAB / "al_dlat_tg_1" / "nets.txt")
    elif kind == "dangling_link":
        path.symlink_to(tmp_path / "nowhere")
    elif kind == "pipe":
        os.mkfifo(path)                 # read as a file, it would hold the grader for ever
    elif kind == "folder":
        path.mkdir()
    elif kind == "device":
        path.symlink_to("/dev/zero")    # read as a file, it would never end
    elif kind == "not_utf8":
        path.write_bytes(b"pin\xff")
    with pytest.raises(grade.Fail, match=said):
        grade.submission_text(tmp_path, "nets.txt")

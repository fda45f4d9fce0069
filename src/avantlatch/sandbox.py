"""The sandbox a submission's code runs in (bubblewrap, ``bwrap``): a placement script that nobody
has read cannot reach past its own folder.

    python -m avantlatch.sandbox      # prints what a sandboxed script sees, may do, and its limits

What a sandboxed script sees, all of it read-only: the system's programs and libraries (``/usr``),
the Python interpreter and the virtual environment, the avantlatch package, the kit
(``$PDK_ROOT/ihp-sg13g2``) and its own submission folder. Nothing else of the machine is there: not
the lab folders (the reference solutions, ``grading.toml``), not other submissions, not the
grader's run folders, not ``HOME`` (the variable keeps the grader's path; nothing is mounted
there). The one place it may write is a private ``/tmp`` (TMP_BYTES), gone when it ends.
It has no network (a network namespace of its own: a loopback of its own and no route out), PID,
IPC and UTS namespaces of its own, no capabilities, and is not root: run as root, the grader gives each
sandbox a user id of its own (``setpriv``), so that the kernel's process limit counts that
sandbox's processes alone; run as another user, bwrap puts the script in a user namespace.

Before anything of the submission runs, the runner inside (``enter``) checks that it is isolated
(its network, PID and mount namespaces are not the grader's, it is not root and holds no
capability), sets the limits below, and says so on stderr (``MARKER``). A run without that line
never reached the submission: the sandbox could not be set up (bwrap missing, namespaces refused, a
path that cannot be mounted) or did not isolate, and ``run`` raises SandboxError; nothing is ever
run outside the sandbox instead.
"""
from __future__ import annotations

import errno
import itertools
import json
import os
import shutil
import socket
import subprocess
import sys
import tempfile
import threading
from dataclasses import asdict, dataclass
from pathlib import Path

from . import tally

# What a sandboxed script may use. A placement script computes a few dozen devices: well under a
# second of CPU, tens of MiB, one process (threads count as processes for the kernel's limit).
CPU_S = 60                      # CPU seconds (the kernel's count, whatever the machine's load)
WALL_S = 300                    # seconds on the clock (a script that sleeps)
MEMORY_BYTES = 1 << 30          # address space
PROCESSES = 16                  # processes and threads of the sandbox's user
OUTPUT_BYTES = 1 << 20          # any one file it writes, its stdout and stderr among them
TMP_BYTES = 64 << 20            # its private /tmp

MARKER = "avantlatch sandbox: isolated"
NAMESPACES = ("net", "pid", "mnt")
# the user ids of sandboxes run by root: one per sandbox (a block per grader process, a slot per
# sandbox in it), far above any account's
UID_BASE = 2_000_000_000
_slots = itertools.count()
_slot_lock = threading.Lock()


class SandboxError(RuntimeError):
    """The sandbox could not be set up, or did not isolate: nothing of the submission ran."""


@dataclass
class Finished:
    """A sandboxed run that reached the submission: its exit status (128 + N for signal N), its
    output (each at most OUTPUT_BYTES) and, when a limit stopped it, which ('cpu' or 'wall')."""
    returncode: int
    stdout: str
    stderr: str
    stopped_by: str = ""


@dataclass(frozen=True)
class Limits:
    """What a sandboxed script may use (the constants above, read when a sandbox is made)."""
    cpu_s: int
    wall_s: int
    memory_bytes: int
    processes: int
    output_bytes: int
    tmp_bytes: int

    @classmethod
    def now(cls) -> "Limits":
        return cls(CPU_S, WALL_S, MEMORY_BYTES, PROCESSES, OUTPUT_BYTES, TMP_BYTES)

    def text(self) -> str:
        """In words, as the handouts and ``python -m avantlatch.sandbox`` say them."""
        return (f"{self.cpu_s} s of CPU, {self.wall_s} s on the clock, {self.memory_bytes >> 20} MiB of memory, "
                f"{self.processes} processes and threads, {self.output_bytes >> 20} MiB for any file it writes "
                f"(its printed output included) and {self.tmp_bytes >> 20} MiB in /tmp")


def _namespaces() -> dict:
    return {ns: os.readlink(f"/proc/self/ns/{ns}") for ns in NAMESPACES}


def ticket() -> str:
    """What the runner inside is given by the grader (one argument): the grader's namespaces, to
    check it is apart from them, and the limits to set."""
    return json.dumps({"namespaces": _namespaces(), "limits": asdict(Limits.now())}, separators=(",", ":"))


# ---- the grader's side ----------------------------------------------------------------------------
def python(module: str, *args: str) -> list[str]:
    """The command that runs ``module`` as the sandbox's runner: this interpreter, without the user's
    site folder or the current folder on its path."""
    return [sys.executable, "-s", "-P", "-m", module, *args]


def _package() -> Path:
    return Path(__file__).resolve().parent


def readable() -> list[Path]:
    """What a sandboxed script may read besides its folder and /usr: the interpreter's prefix, the
    virtual environment, the package, the kit."""
    from .kit import KIT

    found = []
    for path in (Path(sys.base_prefix), Path(sys.prefix), _package(), KIT):
        path = Path(os.path.abspath(path))     # mounted where the code names it (bwrap follows links)
        if path != Path("/usr") and Path("/usr") not in path.parents and path not in found:
            found.append(path)
    return found


def _system() -> list[str]:
    """/usr read-only, and the top-level folders that lead into it (links on a merged /usr)."""
    args = ["--ro-bind", "/usr", "/usr"]
    for top in ("/bin", "/sbin", "/lib", "/lib32", "/lib64"):
        if os.path.islink(top):
            args += ["--symlink", os.readlink(top), top]
        elif os.path.isdir(top):
            args += ["--ro-bind", top, top]
    if os.path.isfile("/etc/ld.so.cache"):    # where the dynamic loader finds the libraries
        args += ["--ro-bind", "/etc/ld.so.cache", "/etc/ld.so.cache"]
    return args


def _mounts(folder: Path) -> list[str]:
    """The private /tmp, then each read-only folder at its own path, the folders leading to it made
    (traversable, empty) first."""
    args = ["--perms", "1777", "--size", str(Limits.now().tmp_bytes), "--tmpfs", "/tmp"]
    made = {Path("/"), Path("/tmp")}
    binds = sorted({*readable(), folder}, key=lambda p: (len(p.parts), str(p)))
    for path in binds:
        for parent in reversed(path.parents):
            if parent not in made and not any(b in parent.parents or b == parent for b in binds if b != path):
                args += ["--perms", "0755", "--dir", str(parent)]
                made.add(parent)
        args += ["--ro-bind", str(path), str(path)]
        made.add(path)
    return args


def _environment() -> list[str]:
    env = {"PATH": "/usr/bin:/bin", "HOME": os.environ.get("HOME", "/nonexistent"), "TMPDIR": "/tmp",
           "LANG": "C.UTF-8", "PYTHONPATH": str(_package().parent), "PYTHONHASHSEED": "0",
           "PYTHONDONTWRITEBYTECODE": "1", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    from .kit import PDK_ROOT

    env["PDK_ROOT"] = str(PDK_ROOT)
    for name in ("OPENBLAS_CORETYPE", "OPENBLAS_L2_SIZE"):   # OpenBLAS needs them on some processors
        if name in os.environ:
            env[name] = os.environ[name]
    return ["--clearenv", *(a for k, v in sorted(env.items()) for a in ("--setenv", k, v))]


def _user() -> tuple[list[str], list[str]]:
    """bwrap's options and the command prefix that make the script run as a user of its own."""
    if os.geteuid() != 0:
        return ["--unshare-user"], []
    with _slot_lock:
        uid = UID_BASE + (os.getpid() % 65536) * 16 + next(_slots) % 16
    return (["--cap-add", "CAP_SETUID", "--cap-add", "CAP_SETGID"],
            ["setpriv", f"--reuid={uid}", f"--regid={uid}", "--clear-groups", "--inh-caps=-all",
             "--bounding-set=-all", "--no-new-privs", "--"])


def command(argv: list[str], folder: Path) -> list[str]:
    """The bwrap command that runs ``argv`` in the sandbox of submission ``folder``."""
    bwrap = shutil.which("bwrap")
    if not bwrap:
        raise SandboxError("bwrap not found on PATH (the Debian package bubblewrap): a submission's script "
                           "runs only in the sandbox, so it was not run")
    user, prefix = _user()
    return [bwrap, *_system(), *_mounts(folder), "--proc", "/proc", "--dev", "/dev",
            "--unshare-ipc", "--unshare-pid", "--unshare-net", "--unshare-uts", "--unshare-cgroup-try",
            *user, "--die-with-parent", "--new-session", *_environment(), "--chdir", str(folder),
            *prefix, *argv]


def run(argv: list[str], folder: Path, run_folder: Path | None = None) -> Finished:
    """Run ``argv`` (a runner that calls ``enter`` first) in the sandbox of ``folder``. SandboxError
    when the sandbox could not be set up or the runner found it not isolated. ``run_folder``: the
    caller's run folder, where the run is counted (avantlatch.tally)."""
    cmd, wall_s = command(argv, Path(folder).resolve()), Limits.now().wall_s
    if run_folder is not None:
        tally.record("sandbox", run_folder)
    with tempfile.TemporaryDirectory(prefix="avantlatch-sandbox-") as tmp:
        out, err = Path(tmp) / "stdout", Path(tmp) / "stderr"
        stopped_by = ""
        with open(out, "wb") as fout, open(err, "wb") as ferr:
            try:
                proc = subprocess.run(cmd, stdin=subprocess.DEVNULL, stdout=fout, stderr=ferr, timeout=wall_s)
                returncode = proc.returncode
            except subprocess.TimeoutExpired:   # run() killed bwrap; --die-with-parent ends the rest
                returncode, stopped_by = -9, "wall"
        stdout, stderr = (p.read_bytes()[:OUTPUT_BYTES].decode(errors="replace") for p in (out, err))
    first, _, rest = stderr.partition("\n")
    if first != MARKER:
        said = " | ".join(line.strip() for line in stderr.strip().splitlines()[-5:]) or \
            (f"nothing started within {wall_s} s" if stopped_by else f"exit {returncode}")
        raise SandboxError(f"the sandbox could not be set up, so the script was not run: {said}")
    if returncode in (128 + 24, 128 + 9):        # SIGXCPU at the soft limit, SIGKILL at the hard one
        stopped_by = stopped_by or "cpu"
    return Finished(returncode, stdout, rest, stopped_by)


# ---- the runner's side (inside) ---------------------------------------------------------------------
def enter(given: str) -> Limits:
    """In the runner, before anything of the submission: check that this process is isolated from
    the grader (``given``: the grader's ``ticket()``), set the limits, say MARKER on stderr; the
    limits set. Exits (status 3, without MARKER) when it is not isolated."""
    import resource

    grader = json.loads(given)
    limits = Limits(**grader["limits"])
    shared = [ns for ns, mine in _namespaces().items() if grader["namespaces"].get(ns) == mine]
    with open("/proc/self/status") as f:
        caps = next(line.split()[1] for line in f if line.startswith("CapEff:"))
    problems = ([f"shares the grader's {', '.join(shared)} namespace"] if shared else []) + \
        (["runs as root"] if 0 in (os.getuid(), os.geteuid()) else []) + \
        ([f"holds capabilities ({caps})"] if int(caps, 16) else [])
    if problems:
        print(f"avantlatch sandbox: not isolated: the runner {'; '.join(problems)}", file=sys.stderr)
        sys.exit(3)
    for limit, soft, hard in ((resource.RLIMIT_CPU, limits.cpu_s, limits.cpu_s + 1),   # SIGXCPU, then SIGKILL
                              (resource.RLIMIT_AS, limits.memory_bytes, limits.memory_bytes),
                              (resource.RLIMIT_NPROC, limits.processes, limits.processes),
                              (resource.RLIMIT_FSIZE, limits.output_bytes, limits.output_bytes),
                              (resource.RLIMIT_CORE, 0, 0)):
        resource.setrlimit(limit, (soft, hard))
    print(MARKER, file=sys.stderr, flush=True)
    return limits


_NETWORK = {errno.ENETUNREACH, errno.ENETDOWN, errno.EHOSTUNREACH, errno.EADDRNOTAVAIL, errno.ECONNREFUSED}
_OUTSIDE = {errno.EROFS, errno.EACCES, errno.EPERM, errno.ENOENT}


def refusal(exc: BaseException | None, folder: Path, limits: Limits) -> str:
    """The sandbox's rule that ``exc`` (raised by a script in the sandbox of ``folder`` under
    ``limits``) ran into, in words, or '' when it is none of them."""
    if isinstance(exc, MemoryError):
        return f"the sandbox gives a script {limits.memory_bytes >> 20} MiB of memory"
    if isinstance(exc, socket.gaierror) or isinstance(exc, OSError) and exc.errno in _NETWORK:
        return "a script has no network in the sandbox"
    if not isinstance(exc, OSError):
        return ""
    if exc.errno == errno.EAGAIN:
        return f"the sandbox gives a script {limits.processes} processes and threads"
    if exc.errno == errno.EFBIG:
        return f"the sandbox lets a script write {limits.output_bytes >> 20} MiB at most to any file, its output included"
    if exc.errno == errno.ENOSPC:
        return f"the sandbox's /tmp holds {limits.tmp_bytes >> 20} MiB"
    name = exc.filename if isinstance(exc.filename, str) else ""
    if exc.errno in _OUTSIDE and name:
        path = Path(os.path.abspath(name))
        if exc.errno == errno.EROFS or not (path == folder or folder in path.parents):
            return ("in the sandbox a script reads only its own folder, the package, the kit and the system's "
                    "programs, and writes only in a private /tmp")
    return ""


def probe() -> None:
    """Set up a sandbox (of an empty folder) and check it isolates, as a grading would, before
    anything is graded: SandboxError says why not."""
    with tempfile.TemporaryDirectory(prefix="avantlatch-probe-") as empty:
        done = run(python("avantlatch.sandbox", "--enter", ticket()), Path(empty))
    if done.returncode != 0:
        raise SandboxError(f"the sandbox's probe failed (exit {done.returncode}): {done.stderr.strip()}")


def main(argv=None) -> int:
    """Print what a sandboxed script sees and may do on this machine; with --enter (inside a
    sandbox, run by ``probe``), only check isolation and set the limits."""
    import argparse

    ap = argparse.ArgumentParser(prog="python -m avantlatch.sandbox",
                                 description="what a submission's script sees and may do in the grader's sandbox")
    ap.add_argument("--enter", metavar="TICKET", help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    if args.enter:
        enter(args.enter)
        return 0
    print("A submission's script runs in a sandbox (bwrap). It reads, and may not change:")
    print("  /usr (the system's programs and libraries)")
    for path in readable():
        print(f"  {path}")
    print("  its own submission folder")
    print("and writes only under /tmp (its own, gone when it ends). It has no network and is not root.")
    print(f"Limits: {Limits.now().text()}.")
    print(f"bwrap: {shutil.which('bwrap') or 'NOT FOUND (install the Debian package bubblewrap): nothing is graded'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

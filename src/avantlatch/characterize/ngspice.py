"""Running ngspice with the kit's models: netlist ports, the deck template, parallel runs, raw files."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np

from .. import kit, tally
from .spec import CharacterizationError, Corner

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
MODEL_LIB = kit.NGSPICE_DIR / "models" / "cornerMOSlv.lib"
TRTOL = 1          # tighter than the default 7: with a 300 ps max step, delays stay within ~1 ps of a 2 ps-step run
MAX_STEP = 300e-12

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


# --- netlists -----------------------------------------------------------------------------------

def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    """Port order of `subckt` as written on its .subckt line (extracted netlists differ from the CDL)."""
    path = Path(netlist)
    if not path.exists():
        raise CharacterizationError(f"netlist {path} not found")
    for line in _logical_lines(path.read_text()):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [w for w in words[2:] if "=" not in w]
    raise CharacterizationError(f"netlist {path} has no .subckt {subckt}")


def extract_subckt(source: Path, subckt: str, dest: Path) -> Path:
    """Copy one .subckt ... .ends block of `source` (the kit's spice) into `dest` (under build/)."""
    text = Path(source).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise CharacterizationError(f"{source} has no .subckt {subckt}")
    return write_atomic(dest, f"* {subckt} copied from {source} at run time\n" + match.group(0) + "\n")


def write_atomic(dest: Path, text: str) -> Path:
    """Write ``dest`` through a temporary file of its own (never another writer's), then rename."""
    dest.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{dest.name}.", dir=dest.parent)
    with os.fdopen(fd, "w") as out:
        out.write(text)
    Path(tmp).replace(dest)
    return dest


# --- decks ------------------------------------------------------------------------------------

@dataclass
class Source:
    name: str                      # e.g. "vck0"
    node: str
    pwl: list | None = None        # [(t_s, v)]
    dc: float | None = None

    def card(self) -> str:
        if self.pwl is None:
            return f"{self.name} {self.node} 0 dc {self.dc:.6g}"
        pairs = [f"{t:.12g} {v:.6g}" for t, v in self.pwl]    # 12 digits: ps ramps after ms stops
        rows = [" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
        return f"{self.name} {self.node} 0 pwl(\n+ " + "\n+ ".join(rows) + " )"


@dataclass
class Deck:
    """One ngspice run: several DUT copies sharing one transient."""
    title: str
    tstop: float
    sources: list = field(default_factory=list)     # [Source]
    duts: list = field(default_factory=list)        # [(instance name, [nodes in port order])]
    caps: list = field(default_factory=list)        # [(name, node, farad)]
    saves: list = field(default_factory=list)       # ngspice vector names: "v(q0)", "vvdd0#branch"
    max_step: float = MAX_STEP
    method: str = "trap"


def render_deck(deck: Deck, corner: Corner, netlist: Path, subckt: str, raw: str) -> str:
    return _env.get_template("bench_tran.sp.j2").render(
        deck=deck, corner=corner, netlist=str(Path(netlist).resolve()), subckt=subckt, raw=raw,
        trtol=TRTOL, sources=[s.card() for s in deck.sources])


# --- running ------------------------------------------------------------------------------------

_MODEL_WORDS = ("cornermoslv", "library file", ".osdi", "psp103", "sg13g2_moslv")
_MODEL_ERRORS = ("error", "could not", "cannot", "can't", "not found", "failed", "no such file")
_SIM_ERRORS = ("timestep too small", "singular matrix", "iteration limit", "tran simulation(s) aborted",
               "simulation interrupted", "gmin stepping failed", "source stepping failed")


def check_kit() -> str:
    """ngspice and the kit's model library are there, or a KitError naming what is missing."""
    exe = kit.require_tool("ngspice")
    kit.require_file(kit.SPICEINIT, "kit .spiceinit")
    kit.require_file(MODEL_LIB, "kit MOS model library")
    return exe


def prepare_rundir(rundir: Path) -> Path:
    """A run folder holding a copy of the kit .spiceinit. One line is appended: ngspice's OpenMP
    device loop would otherwise spin a second thread per process, which only slows the parallel
    runs (measured: same result, 2x the CPU time)."""
    text = kit.require_file(kit.SPICEINIT, "kit .spiceinit").read_text()
    write_atomic(rundir / ".spiceinit", text + "\n* added by avantlatch.characterize: one thread per ngspice "
                 "process\nset num_threads=1\n")
    return rundir


class SimData(dict):
    """Vectors of one run by name (with 'time'); cpu_s: CPU seconds of its ngspice process."""
    cpu_s: float = 0.0


def _run_ngspice(exe: str, deck_name: str, rundir: Path, log_path: Path) -> tuple[int, float]:
    """Run ngspice -b in rundir, output into log_path; (exit status, CPU seconds of the process)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.PDK_ROOT), OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        proc = subprocess.Popen([exe, "-b", deck_name], cwd=rundir, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


class NoConvergence(CharacterizationError):
    """ngspice stopped on a numerical failure (time step, singular matrix, iteration limit)."""


def run_deck(deck: Deck, corner: Corner, netlist: Path, subckt: str, rundir: Path, what: str) -> SimData:
    """Simulate one deck in `rundir` (holding the kit .spiceinit). `what` names cell, corner and
    the points in the deck for error messages. The deck and log of a failed run are kept.

    A trapezoidal run that stops on a numerical failure is run once more with Gear integration,
    which damps the trapezoidal rule's ringing on stiff extracted nodes; a second failure is
    reported."""
    try:
        return _run_deck(deck, corner, netlist, subckt, rundir, what)
    except NoConvergence:
        if deck.method != "trap":
            raise
        return _run_deck(replace(deck, method="gear"), corner, netlist, subckt, rundir, what + " (gear)")


def _run_deck(deck: Deck, corner: Corner, netlist: Path, subckt: str, rundir: Path, what: str) -> SimData:
    exe = check_kit()
    # One folder a run (beside the others of rundir, with rundir's .spiceinit): parallel runs
    # share nothing they write.
    folder = Path(tempfile.mkdtemp(prefix="deck_", dir=rundir))
    shutil.copyfile(rundir / ".spiceinit", folder / ".spiceinit")
    deck_path, raw, log_path = folder / "deck.sp", folder / "deck.raw", folder / "deck.log"
    deck_path.write_text(render_deck(deck, corner, netlist, subckt, raw.name))
    ok = False
    try:
        tally.record("ngspice", folder)
        status, cpu = _run_ngspice(exe, deck_path.name, folder, log_path)
        log = log_path.read_text(errors="replace")
        for line in log.splitlines():
            lin = line.lower()
            if any(k in lin for k in _MODEL_WORDS) and any(k in lin for k in _MODEL_ERRORS):
                raise kit.KitError(f"{what}: the kit model library did not load ({MODEL_LIB}, "
                                   f"section {corner.lib_section}): {line.strip()} [{deck_path}]")
            if "unknown subckt" in lin or "unknown model" in lin or "could not find a valid modelname" in lin:
                raise kit.KitError(f"{what}: a device model or subcircuit is missing "
                                   f"({MODEL_LIB}, {netlist}): {line.strip()} [{deck_path}]")
        problem = next((l.strip() for l in log.splitlines() if any(k in l.lower() for k in _SIM_ERRORS)), None)
        if problem:
            raise NoConvergence(f"{what}: simulation did not converge / failed: {problem} [{deck_path}]")
        if status != 0 or not raw.exists():
            reason = f"ngspice exit {status}: " + " | ".join(log.strip().splitlines()[-4:])
            raise CharacterizationError(f"{what}: simulation did not converge / failed: {reason} [{deck_path}]")
        data = SimData(read_raw(raw))
        data.cpu_s = cpu
        if data["time"][-1] < deck.tstop * (1 - 1e-6):
            raise CharacterizationError(f"{what}: transient stopped at {data['time'][-1]:.4g} s of "
                                        f"{deck.tstop:.4g} s [{deck_path}]")
        ok = True
        return data
    finally:
        raw.unlink(missing_ok=True)              # waveforms are never kept
        if ok:
            shutil.rmtree(folder, ignore_errors=True)


def read_raw(path: Path) -> dict:
    """ngspice binary raw file (real transient) -> {vector name: numpy array}; names lower-case,
    node voltages without 'v(...)', source currents as 'vname#branch'."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise CharacterizationError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    nvars = npoints = None
    names: list[str] = []
    in_vars = False
    for line in header:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npoints = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise CharacterizationError(f"{path}: complex data not expected")
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    values = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"), count=nvars * npoints)
    values = values.reshape(npoints, nvars)
    out = {}
    for i, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            key = name[2:-1]
        elif name.startswith("i(") and name.endswith(")"):
            key = name[2:-1] + "#branch"             # source currents under their save name
        else:
            key = name
        out[key] = values[:, i].copy()
    return out

"""Grade students' submissions against a lab's reference cell.

    python -m avantlatch.grade labs/lab4_sdet SUBMISSION... [--jobs N] [--csv grades.csv] [--json grades.json]

A SUBMISSION is one of:
- a cell folder, shaped like the lab's: ``place.py`` and ``nets.txt``, and optionally the student's
  own Liberty file (``*.lib``) for the cell. Named after a cell of the lab, it is graded as that
  cell (its ``Placement("...")`` must carry the same name); otherwise as the cell its placement names;
- a student's hand-in: a folder holding one cell folder per cell of the lab, each named after its
  cell. Every cell of the lab is graded (one not handed in scores 0, saying so) and the student's
  lab score is the mean of the cells' scores;
- a class: a folder of hand-ins or cell folders (every folder under it that is not hidden).

Each cell is graded in its own run folder, ``--jobs`` at a time; one line is printed per cell as it
finishes, and the CSV (one row a cell: its score, each step's result, the reason, the time, and for
a hand-in the student's lab score) is rewritten whole after each. The lab scores are printed last.

What a submission can reach: its placement script is the only part of it that runs, and it runs in
the sandbox (:mod:`avantlatch.sandbox`, ``python -m avantlatch.sandbox`` prints it): it reads its own
folder, the package, the interpreter, the kit and the system's programs, all read-only, writes only
a private /tmp, has no network and is not root, within limits of CPU, clock time, memory, processes,
output and /tmp. It cannot read the lab folder (the reference solutions, grading.toml), another
submission or the grader's HOME, nor write anywhere outside the sandbox's /tmp. A refusal the script
runs into is its build step's reason; on a machine where the sandbox cannot be set up the command
grades nothing and says why (a grading that meets it later is a row not graded), and no script is
ever run outside it. What the script hands back is its devices, which the grader
checks; the layout is drawn and routed by our generator in a run folder outside the repository. The
grader reads a submission's other files itself, each only as a regular file of the submission's own
folder (no symbolic link, device or pipe) of bounded size (FILE_BYTES); a cell folder or hand-in
that is a symbolic link is not graded (0, saying so). LVS is against the lab's own reference
schematic; the function check uses the lab's cell.toml. Any failed step scores 0 with the reason.
Only a cell that passes every step earns the bands of the lab's ``grading.toml`` (documented in the
lab handout).

Steps: build (placement and router) -> the submitted Liberty, if any, read and holding an arc for
every capturing edge -> kit DRC -> kit LVS against the reference schematic (the message names the
pins, nets and devices that differ) -> copy check (KLayout XOR against every kit cell) -> Magic RC
extraction -> the function check at typ and slow -> our NLDM simulation of the submitted cell at typ
-> the submitted Liberty's tables within the lab's tolerance of it -> bands (area and CK-to-Q at typ
relative to the reference cell's, from lib/).

Exit status: 0 when every grading ran, whatever the scores; 1 when a grading could not run (a tool
missing or broken: its row says so), or when the sandbox cannot be set up on this machine (said in
one line; nothing is graded or written); 2 for a mistake in the command (a lab folder, a submission
or an output folder that does not exist), said in one line before anything is graded.
"""
from __future__ import annotations

import argparse
import csv
import io
import json
import os
import shutil
import stat
import sys
import tempfile
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import library, sandbox, tally
from .characterize.ngspice import write_atomic


class Fail(Exception):
    """A step that scores zero; the message is the reason."""


class GradingFileError(ValueError):
    """The lab's own grading.toml is missing or malformed (the instructor's error, not the student's)."""


class CommandError(ValueError):
    """A mistake in the grading command (a path that does not exist): said in one line, nothing graded."""


STEPS = ("build", "liberty", "drc", "lvs", "extract", "function", "simulate", "tables")   # in grading order


@dataclass
class Step:
    name: str
    ok: bool
    detail: str = ""
    seconds: float = 0.0


@dataclass
class Report:
    lab: str
    submission: str
    cell: str = ""
    score: float = 0.0
    max_score: float = 0.0
    steps: list = field(default_factory=list)
    reasons: list = field(default_factory=list)
    bands: dict = field(default_factory=dict)
    seconds: float = 0.0
    runs: dict = field(default_factory=dict)     # external tool runs by tool: the grading's cost by count
    error: str = ""                              # set when the grading could not run (no score given)
    student: str = ""                            # the hand-in folder the cell folder is part of, if any
    lab_score: str = ""                          # the student's lab score, once every cell is graded

    def step_lines(self) -> list[str]:
        lines = []
        for s in self.steps:
            first, *more = s.detail.splitlines() or [""]
            lines.append(f"  {'pass' if s.ok else 'FAIL'}  {s.name:9s} {first}  ({s.seconds:.1f} s)")
            lines += [f"{'':17s}{line}" for line in more]
        return lines

    def text(self) -> str:
        lines = [f"lab {self.lab}, cell {self.cell or '?'}, submission {self.submission}", *self.step_lines()]
        for name, b in self.bands.items():
            lines.append(f"  band  {name:9s} {b['value']} -> {b['fraction']:.2f} x {b['weight']:g}")
        if self.error:
            lines.append(f"  NOT GRADED: {self.error}")
        lines.append("  runs: " + ", ".join(f"{tool} {n}" for tool, n in self.runs.items()))
        lines.append(f"score {self.score:g} / {self.max_score:g}   ({self.seconds:.0f} s)")
        return "\n".join(lines)

    def line(self) -> str:
        """One line: what a class listing shows as the grading finishes."""
        if self.error:
            return f"{self.submission}: NOT GRADED: {self.error.splitlines()[0]}"
        failed = [s for s in self.steps if not s.ok]
        why = f"  {failed[0].name}: {' | '.join(failed[0].detail.splitlines())}" if failed else ""
        return f"{self.submission}: {self.cell or '?'} {self.score:g}/{self.max_score:g} ({self.seconds:.0f} s){why}"

    def row(self) -> dict:
        """The CSV row: the submission, cell, score, each step's result (pass, FAIL or empty: not
        reached), the step that failed and why (every line of the reason, joined by ' | '), the
        bands' values and the time."""
        done = {s.name: s for s in self.steps}
        failed = [s for s in self.steps if not s.ok]
        row = {"submission": self.submission, "student": self.student, "cell": self.cell,
               "graded": "no" if self.error else "yes", "score": f"{self.score:g}", "max_score": f"{self.max_score:g}",
               "lab_score": self.lab_score}
        row.update({step: ("pass" if done[step].ok else "FAIL") if step in done else "" for step in STEPS})
        row["failed_step"] = failed[0].name if failed else ""
        reason = self.error or (failed[0].detail if failed else "")
        row["reason"] = " | ".join(line.strip() for line in reason.splitlines())
        for band_name in ("area", "ck_q"):
            row[band_name] = self.bands[band_name]["value"] if band_name in self.bands else ""
        row["seconds"] = f"{self.seconds:.1f}"
        return row


CSV_COLUMNS = ("submission", "student", "cell", "graded", "score", "max_score", "lab_score", *STEPS, "failed_step",
               "reason", "area", "ck_q", "seconds")


def read_grading(lab: Path) -> dict:
    path = Path(lab) / "grading.toml"
    if not path.is_file():
        raise GradingFileError(f"{path}: not found (a lab folder holds the grader's weights and bands there)")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise GradingFileError(f"{path}: {exc}") from exc
    for key in ("weights", "area", "ck_q", "liberty"):
        if key not in data:
            raise GradingFileError(f"{path}: missing [{key}]")
    return data


RATIO_DIGITS = 2   # ratios are graded to 0.01: simulation and table rounding sit below that


def band(value: float, bands: list) -> float:
    """Fraction earned for a ratio (submitted / reference), rounded to RATIO_DIGITS: the first
    band whose limit it meets."""
    value = round(value, RATIO_DIGITS)
    for limit, fraction in bands:
        if value <= limit + 1e-9:
            return float(fraction)
    return 0.0


# ---- the steps ------------------------------------------------------------------------------------
def _cell_of(lab: Path, placement, wanted: str | None):
    """The lab cell the submission is graded as: ``wanted`` (the folder's name or --cell) when
    given, and then the placement must carry that name; else the one the placement names."""
    cells = {c.name: c for c in library.lab_cells(lab)}
    if wanted and placement.name != wanted:
        raise Fail(f"{placement.where}: Placement({placement.name!r}) in the submission for {wanted}: "
                   f"a cell's placement carries its name (Placement({wanted!r}))")
    name = wanted or placement.name
    if name not in cells:
        raise Fail(f"{placement.where}: the placement builds {name!r}, which is not a cell of {lab.name} "
                   f"({', '.join(sorted(cells))})")
    return cells[name]


# The most the grader reads of a submission's file (by name, else by suffix): a placement script and
# a net list are a few KiB, a cell's Liberty some tens of KiB.
FILE_BYTES = {"place.py": 256 << 10, "nets.txt": 256 << 10, ".lib": 4 << 20}


def _kind(mode: int) -> str:
    return next((what for test, what in ((stat.S_ISDIR, "a folder"), (stat.S_ISFIFO, "a pipe"),
                                         (stat.S_ISCHR, "a device"), (stat.S_ISBLK, "a device"),
                                         (stat.S_ISSOCK, "a socket")) if test(mode)), "not a file")


def submission_text(folder: Path, name: str) -> str:
    """The text of file ``name`` of submission ``folder``, read only as a regular file of that
    folder itself (never through a symbolic link, never a device or a pipe) of at most FILE_BYTES;
    anything else is a Fail naming the file."""
    path = folder / name
    limit = FILE_BYTES.get(name) or FILE_BYTES[Path(name).suffix]
    try:   # O_NOFOLLOW: a link is refused, not followed; O_NONBLOCK: a pipe does not hold the grader
        fd = os.open(path, os.O_RDONLY | os.O_NOFOLLOW | os.O_NONBLOCK)
    except FileNotFoundError:
        raise Fail(f"the submission has no {name}") from None
    except OSError as exc:
        if path.is_symlink():
            raise Fail(f"{path}: a symbolic link (to {os.readlink(path)}); the grader reads only regular files "
                       f"of the submission's own folder") from None
        raise Fail(f"{path}: cannot be read ({exc.strerror})") from None
    mode = os.fstat(fd).st_mode
    if not stat.S_ISREG(mode):
        os.close(fd)
        raise Fail(f"{path}: {_kind(mode)}, not a regular file; the grader reads only regular files")
    with os.fdopen(fd, "rb") as f:
        data = f.read(limit + 1)
    if len(data) > limit:
        raise Fail(f"{path}: more than the {limit >> 10} KiB the grader reads of a {name}")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as exc:
        raise Fail(f"{path}: not UTF-8 text (byte {exc.start})") from None


def step_build(given: Path, lab: Path, scratch: Path, wanted, label: str = "", handin: Path | None = None):
    """``given``: the cell folder as listed (not resolved: a link is refused, not followed);
    ``label``: the submission as the command named it (for the reason of a cell not handed in);
    ``handin``: the hand-in folder it is part of, if any."""
    from .build import plan, route, draw, write_gds
    from .netlist import read_router_netlist
    from .placement import load_placement_isolated
    from .sandbox import SandboxError

    for folder in (handin, given):
        if folder is not None and folder.is_symlink():
            raise Fail(f"{folder}: a symbolic link (to {os.readlink(folder)}), not a folder; the grader grades "
                       f"only folders of the submission itself")
    submission = given.resolve()
    if not submission.is_dir():
        held = [p.name for p in _folders(submission.parent)]
        raise Fail(f"not handed in: no folder {submission.name} in {Path(label or submission).parent}"
                   + (f" (it holds {', '.join(held)})" if held else ""))
    submission_text(submission, "place.py")    # read by the script's own process, in the sandbox
    nets = submission_text(submission, "nets.txt")
    try:
        placement = load_placement_isolated(submission / "place.py", run_folder=scratch)
        info = _cell_of(lab, placement, wanted)
        placement.name = info.name
        layout = plan(placement, read_router_netlist(submission / "nets.txt", nets))
        route(layout)
        draw(layout)
    except (Fail, SandboxError):   # a sandbox that cannot be set up: not graded (not the submission's fault)
        raise
    except Exception as exc:   # a broken script, an unknown terminal, an unroutable net ...
        raise Fail(str(exc)) from exc
    gds = write_gds(layout.cell, scratch / "gds" / f"{info.name}.gds")
    return (info, layout, gds), f"{info.name}, {layout.width:.2f} um wide"


def step_drc(gds: Path, cell: str, scratch: Path):
    from . import signoff

    r = signoff.run_drc(gds, cell, scratch / "drc")
    if r.total:
        raise Fail(f"kit DRC: {r.total} errors ({', '.join(f'{k} {v}' for k, v in sorted(r.by_rule.items()))})")
    return None, "0 errors"


def step_lvs(gds: Path, info, scratch: Path):
    from . import signoff

    r = signoff.run_lvs(gds, info.name, info.schematic, scratch / "lvs", info.ports)
    if not r.match:
        # the summary's circuit line says only "NoMatch"; the lines under it name what differs
        said = [line.strip() for line in r.summary.splitlines() if line.startswith(" ")]
        raise Fail("\n".join(["kit LVS against the reference schematic: mismatch:",
                               *(said or [r.summary.splitlines()[0]])]))
    copies = signoff.kit_copies(gds, info.name)
    if copies:
        raise Fail(f"the layout equals the kit's {', '.join(copies)} (XOR of Activ, GatPoly, Metal1)")
    return None, "match; no kit cell copied"


def step_extract(gds: Path, info, width: float, scratch: Path):
    from . import pex
    from .flow import cell_spec

    netlist = pex.extract(gds, info.name, scratch / "pex")
    return cell_spec(info, netlist, width)


def step_function(spec, scratch: Path):
    from .characterize import CORNERS, check_function

    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = {c: pool.submit(check_function, spec, c, scratch / "function", 200, 1) for c in CORNERS}
        results = {c: f.result() for c, f in runs.items()}
    for corner, r in results.items():
        if not r.ok:
            first = r.mismatches[0]
            raise Fail(f"function after extraction at {corner}: Q={first['spice']} where the model says "
                       f"{first['verilog']} at {first['time_ns']} ns ({len(r.mismatches)} wrong of {r.checks})")
    return None, f"{results['typ'].checks} checks at typ and slow, all right"


def step_simulate(spec, scratch: Path, whole_tables: bool):
    """Our NLDM simulation of the submitted cell at typ: every table point when a submitted
    Liberty is to be checked against it, else only the clock slew the CK-to-Q band is read at."""
    from .characterize.core import REF_SLEW, delay_tables

    if whole_tables:
        return delay_tables(spec, "typ", scratch / "char"), "typ NLDM delay tables of the submitted cell"
    tables = delay_tables(spec, "typ", scratch / "char", slews=[REF_SLEW])
    return tables, f"typ CK-to-Q of the submitted cell at slew {REF_SLEW} ns, every load"


def _capture_arcs(kind: str) -> set:
    return {"latch": {"rising_edge"}, "dff": {"rising_edge"}, "detff": {"rising_edge", "falling_edge"}}[kind]


def step_liberty(paths: list, info):
    """The submitted Liberty file read, with a CK-to-Q arc for every edge the cell captures on."""
    if len(paths) > 1:
        raise Fail(f"the submission has {len(paths)} Liberty files ({', '.join(p.name for p in paths)}); give one")
    path = paths[0]
    from .views.liberty import LibertyError, parse_liberty

    try:
        lib = parse_liberty(submission_text(path.parent, path.name))
    except LibertyError as exc:
        raise Fail(f"{path}:{exc.line}: {exc.message}") from exc
    cells = lib.find("cell", info.name)
    if not cells:
        raise Fail(f"{path}:{lib.line}: the library has no cell {info.name}")
    arcs = {}
    for pin in cells[0].find("pin", info.output):
        for t in pin.find("timing"):
            if t.attrs.get("related_pin") == info.clock:
                arcs[t.attrs.get("timing_type")] = t
    missing = sorted(_capture_arcs(info.function) - set(arcs))
    if missing:
        raise Fail(f"{path}:{cells[0].line}: cell {info.name} has no {' / '.join(missing)} arc from {info.clock} "
                   f"to {info.output} (a {info.function} captures on {' and '.join(sorted(_capture_arcs(info.function)))})")
    return (path, arcs, info.clock), f"arcs {', '.join(sorted(arcs))}"


def step_tables(liberty, ours, tolerance: float):
    """The submitted Liberty's delay tables against our simulation of the submitted cell (typ)."""
    from .characterize.core import table_at
    from .views.liberty import LibertyError, table_values

    path, arcs, clock = liberty
    ref = {a.timing_type: a for a in ours.arcs if a.related_pin == clock}
    worst = 0.0
    for timing_type, t in arcs.items():
        if timing_type not in ref:
            continue
        for table in ("cell_rise", "cell_fall"):
            groups = t.find(table)
            if not groups:
                raise Fail(f"{path}:{t.line}: the {timing_type} arc has no {table}")
            try:
                idx1, idx2, values = table_values(groups[0])
            except LibertyError as exc:
                raise Fail(f"{path}:{exc.line}: {exc.message}") from exc
            mine = getattr(ref[timing_type], table)
            for i, slew in enumerate(idx1):
                for j, load in enumerate(idx2):
                    want = table_at(mine, ours.index_1, ours.index_2, slew, load)
                    off = abs(values[i][j] - want) / want
                    worst = max(worst, off)
                    if off > tolerance:
                        raise Fail(f"{path}:{groups[0].line}: {timing_type} {table} at slew {slew} ns, load {load} pF "
                                   f"is {values[i][j]:g} ns; the cell simulates {want:.4g} ns "
                                   f"({off:.0%} off, tolerance {tolerance:.0%})")
    return None, f"{', '.join(sorted(arcs))} tables within {worst:.1%} of the simulation"


def reference_ck_q(info) -> float:
    """The reference cell's worst CK-to-Q at typ, from the committed lib/ Liberty."""
    from .characterize.core import REF_LOAD, REF_SLEW, table_at
    from .flow import LIB, VIEW_FILES
    from .views.liberty import parse_liberty, table_values

    lib = parse_liberty((LIB / VIEW_FILES["typ"]).read_text())
    worst = 0.0
    for pin in lib.find("cell", info.name)[0].find("pin", info.output):
        for t in pin.find("timing"):
            if t.attrs.get("related_pin") == info.clock and t.attrs.get("timing_type") in ("rising_edge", "falling_edge"):
                for table in ("cell_rise", "cell_fall"):
                    i1, i2, v = table_values(t.find(table)[0])
                    worst = max(worst, table_at(v, i1, i2, REF_SLEW, REF_LOAD))
    return worst


def step_bands(info, width: float, ours, rules: dict, report: Report):
    from .characterize.core import REF_LOAD, REF_SLEW, table_at
    from .flow import LIB, VIEW_FILES
    from .views.lef import read_lef_size

    ref_width = read_lef_size(LIB / VIEW_FILES["lef"], info.name)[0]
    area_ratio = width / ref_width
    ck_q = max(table_at(getattr(a, t), ours.index_1, ours.index_2, REF_SLEW, REF_LOAD)
               for a in ours.arcs if a.related_pin == info.clock for t in ("cell_rise", "cell_fall"))
    ck_ratio = ck_q / reference_ck_q(info)
    w = rules["weights"]
    report.bands = {
        "function": {"value": "pass", "fraction": 1.0, "weight": w["function"]},
        "area": {"value": f"{area_ratio:.3f} x reference", "fraction": band(area_ratio, rules["area"]["bands"]),
                 "weight": w["area"]},
        "ck_q": {"value": f"{ck_ratio:.3f} x reference (typ, slew {REF_SLEW} ns, load {REF_LOAD} pF)",
                 "fraction": band(ck_ratio, rules["ck_q"]["bands"]), "weight": w["ck_q"]},
    }
    report.score = round(sum(b["fraction"] * b["weight"] for b in report.bands.values()), 2)


# ---- the driver -------------------------------------------------------------------------------------
def _timed(fn, *args):
    """(True, fn's value, seconds), or (False, the exception, seconds): a step's outcome, kept
    until the report takes the steps in their order."""
    t = time.monotonic()
    try:
        value = fn(*args)
    except Exception as exc:   # a Fail scores zero; anything else is re-raised when its turn comes
        return False, exc, round(time.monotonic() - t, 1)
    return True, value, round(time.monotonic() - t, 1)


class _NotGraded(Exception):
    """A step's tool failed (not the submission): the grading stops without a score."""


CHECKS = STEPS[:STEPS.index("function") + 1]     # what the self-check runs (python -m avantlatch.check)


def grade(lab: Path, submission: Path, cell: str | None = None, keep: Path | None = None,
          checks_only: bool = False, handin: Path | None = None) -> Report:
    """Grade one submission. ``keep``: the run folder to keep (default: a scratch folder, removed).
    A step whose tool fails (not the submission) sets ``Report.error`` and leaves no score.
    ``checks_only``: the self-check, the steps of CHECKS and no score. ``handin``: the student's
    hand-in folder the cell folder is part of, if any."""
    label, lab, given = str(submission), Path(lab).resolve(), Path(submission)
    submission = given.resolve()
    rules = read_grading(lab)
    report = Report(lab.name, label, cell=cell or "", max_score=float(sum(rules["weights"].values())))
    scratch = Path(tempfile.mkdtemp(prefix="avantlatch-grade-")) if keep is None else Path(keep)
    started = time.monotonic()

    def record(name, outcome):
        """Enter a finished step in the report; a failed one ends the grading."""
        ok, value, seconds = outcome
        if not ok:
            if not isinstance(value, Fail):
                report.error = f"{name}: {type(value).__name__}: {value}"
                raise _NotGraded() from value
            report.steps.append(Step(name, False, str(value), seconds))
            report.reasons.append(str(value))
            raise value
        result, detail = value
        report.steps.append(Step(name, True, detail, seconds))
        return result

    def run(name, fn, *args):
        return record(name, _timed(fn, *args))

    try:
        info, layout, gds = run("build", step_build, given, lab, scratch, cell, label, handin)
        report.cell = info.name
        libs = sorted(submission.glob("*.lib"))
        liberty = run("liberty", step_liberty, libs, info) if libs else None   # cheap: before the rest
        # The slow steps overlap: DRC beside LVS, and the function check beside the NLDM
        # simulation. Their outcomes are still taken in the order above, so the first step that
        # fails is the reason and nothing after it counts.
        with ThreadPoolExecutor(max_workers=2) as pool:
            drc = pool.submit(_timed, step_drc, gds, info.name, scratch)
            lvs = _timed(step_lvs, gds, info, scratch)
            extracted = _timed(lambda: (step_extract(gds, info, layout.width, scratch), "Magic RC netlist"))
            if extracted[0] and lvs[0]:
                spec = extracted[1][0]
                function = pool.submit(_timed, step_function, spec, scratch)
                if not checks_only:
                    simulate = _timed(step_simulate, spec, scratch, liberty is not None)
                function = function.result()
            record("drc", drc.result())
            record("lvs", lvs)
            record("extract", extracted)
            record("function", function)
            if checks_only:
                return report
            ours = record("simulate", simulate)
        if liberty:
            run("tables", step_tables, liberty, ours, float(rules["liberty"]["tolerance"]))
        step_bands(info, layout.width, ours, rules, report)
    except (Fail, _NotGraded):
        report.score = 0.0
    except Exception as exc:   # our own code or files (lib/ unreadable, say): not the submission's fault
        report.score, report.error = 0.0, f"{type(exc).__name__}: {exc}"
    finally:
        report.seconds = round(time.monotonic() - started, 1)
        report.runs = tally.count_under(scratch)
        if keep is None:
            shutil.rmtree(scratch, ignore_errors=True)
    return report


# ---- a class ----------------------------------------------------------------------------------------
def default_jobs() -> int:
    """Gradings at once: each runs up to three tools side by side (DRC beside LVS, the function
    check at two corners beside the simulation), so one grading per two cores, at most four."""
    return max(1, min(4, len(os.sched_getaffinity(0)) // 2))


def check_lab(lab: Path) -> list:
    """The lab folder's cells, after its grading.toml is read; a CommandError names what is wrong."""
    lab = Path(lab)
    if not lab.is_dir():
        known = ", ".join(p.name for p in library.labs())
        raise CommandError(f"{lab}: no such lab folder (the labs under {library.LABS}: {known or 'none'})")
    try:
        read_grading(lab)
        cells = library.lab_cells(lab)
    except (GradingFileError, library.LibraryError) as exc:
        raise CommandError(str(exc)) from exc
    if not cells:
        raise CommandError(f"{lab}: no cell folder (a folder holding cell.toml) in this lab folder")
    return cells


@dataclass(frozen=True)
class Submission:
    """One cell to grade: its folder (which need not exist: a cell a student did not hand in), the
    hand-in it is part of ('' for a cell folder given alone or in a class) and the lab cell it is
    graded as (None: the one its placement names)."""
    folder: Path
    student: str = ""
    cell: str | None = None


def _folders(path: Path) -> list[Path]:
    return sorted(p for p in path.iterdir() if p.is_dir() and not p.name.startswith((".", "_")))


def _one(path: Path, cells: list) -> list[Submission]:
    """A folder as what it is: a cell folder (it holds place.py, or nothing at all: a submission
    with nothing in it scores 0, with the reason), or a student's hand-in (it holds folders: one
    Submission for every cell of the lab, in the lab's order)."""
    inner = _folders(path)
    if (path / "place.py").exists() or not inner:
        return [Submission(path, "", path.name if path.name in cells else None)]
    return [Submission(path / cell, str(path), cell) for cell in cells]


def submissions(paths, cells: list) -> list[Submission]:
    """The cells the command names (see the module's docstring). ``cells``: the lab's cell names. A
    folder holding place.py, or nothing, is a cell folder; a folder holding a folder named after a
    lab cell is a hand-in; any other folder is a class, whose folders (not hidden) are each a cell
    folder or a hand-in. A path that does not exist, or one given twice, is a CommandError."""
    found = []
    for path in map(Path, paths):
        if not path.exists():
            raise CommandError(f"{path}: no such submission folder")
        if not path.is_dir():
            raise CommandError(f"{path}: not a folder (a submission is a folder holding place.py and nets.txt)")
        inner = _folders(path)
        if (path / "place.py").exists() or not inner or {p.name for p in inner} & set(cells):
            found += _one(path, cells)
        else:
            for folder in inner:
                found += _one(folder, cells)
    seen: dict = {}
    for sub in found:
        # a folder reached through a link is graded as itself and refused (step_build), not followed
        linked = sub.folder.is_symlink() or bool(sub.student) and Path(sub.student).is_symlink()
        key = Path(os.path.abspath(sub.folder)) if linked else sub.folder.resolve()
        if key in seen:
            raise CommandError(f"{sub.folder}: given twice (also as {seen[key]})")
        seen[key] = sub.folder
    return found


def lab_scores(reports: list, cells: list) -> dict:
    """Each hand-in's lab score: the mean of its cells' scores over every cell of the lab (a cell not
    handed in scored 0), once all of them are graded and graded fully (none NOT GRADED)."""
    by_student: dict = {}
    for r in reports:
        if r.student:
            by_student.setdefault(r.student, []).append(r)
    return {student: round(sum(r.score for r in done) / len(cells), 2)
            for student, done in by_student.items() if len(done) == len(cells) and not any(r.error for r in done)}


def output_path(path: Path, option: str) -> Path:
    """A file the command is to write: its folder must exist (a CommandError says so before anything
    is graded, instead of losing the result at the end)."""
    path = Path(path)
    if path.is_dir():
        raise CommandError(f"{option} {path}: is a folder; give a file name")
    if not path.parent.is_dir():
        raise CommandError(f"{option} {path}: folder {path.parent} does not exist")
    return path


def csv_text(reports: list) -> str:
    out = io.StringIO()
    writer = csv.DictWriter(out, fieldnames=CSV_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for report in reports:
        writer.writerow(report.row())
    return out.getvalue()


def grade_class(lab: Path, subs: list, jobs: int = 1, cell: str | None = None, keep: Path | None = None,
                done=None) -> list:
    """Grade every Submission, ``jobs`` at a time, each in its own run folder (under ``keep``, kept,
    when given); ``cell`` (--cell) stands for the cell of a folder not named after one. ``done(report,
    finished)`` is called as each finishes, in the calling thread, with the lab scores of the
    hand-ins whose cells are all graded. Reports come back in the order of ``subs``."""
    cells = [c.name for c in library.lab_cells(lab)]

    def one(i, sub):
        run = None if keep is None else Path(keep) / f"{i:03d}_{'_'.join(sub.folder.parts[-2:] if sub.student else [sub.folder.name])}"
        report = grade(lab, sub.folder, sub.cell or cell, run, handin=Path(sub.student) if sub.student else None)
        report.student = sub.student
        return report

    reports: dict = {}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {pool.submit(one, i, sub): i for i, sub in enumerate(subs)}
        for future in as_completed(futures):
            reports[futures[future]] = future.result()
            finished = [reports[i] for i in sorted(reports)]
            scores = lab_scores(finished, cells)
            for r in finished:
                r.lab_score = f"{scores[r.student]:g}" if r.student in scores else ""
            if done:
                done(reports[futures[future]], finished)
    return [reports[i] for i in range(len(subs))]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avantlatch.grade",
                                 description="grade lab submissions (cell folders holding place.py and nets.txt, "
                                             "students' hand-ins of one folder per cell, or classes of them) "
                                             "into a CSV")
    ap.add_argument("lab", type=Path, help="the lab folder (labs/<lab>)")
    ap.add_argument("submissions", type=Path, nargs="+", metavar="SUBMISSION",
                    help="a cell folder, a student's hand-in (a folder per cell, named after it) or a class "
                         "(a folder of either)")
    ap.add_argument("--cell", help="the lab cell to grade against (default: the one the placement names)")
    ap.add_argument("--jobs", type=int, default=default_jobs(),
                    help=f"gradings at once (default here: {default_jobs()}, one per two cores, at most 4)")
    ap.add_argument("--csv", type=Path, help="the CSV to write (default: grades_<lab>.csv here)")
    ap.add_argument("--json", type=Path, help="also write every report, in full, as a JSON list")
    ap.add_argument("--keep", type=Path, help="keep each grading's run folder under this folder")
    args = ap.parse_args(argv)
    try:
        cells = [c.name for c in check_lab(args.lab)]
        folders = submissions(args.submissions, cells)
        csv_path = output_path(args.csv or Path(f"grades_{args.lab.resolve().name}.csv"), "--csv")
        json_path = output_path(args.json, "--json") if args.json else None
        if args.jobs < 1:
            raise CommandError(f"--jobs {args.jobs}: give at least 1")
        if args.keep and args.keep.exists() and not args.keep.is_dir():
            raise CommandError(f"--keep {args.keep}: not a folder")
    except CommandError as exc:
        print(f"grade: {exc}", file=sys.stderr)
        return 2
    try:
        sandbox.probe()
    except sandbox.SandboxError as exc:   # never graded outside it: nothing is graded
        print(f"grade: {exc}; nothing was graded", file=sys.stderr)
        return 1
    if args.keep:
        args.keep.mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()

    def done(report, finished):
        with lock:
            print(report.text() if len(folders) == 1 else f"[{len(finished)}/{len(folders)}] {report.line()}",
                  flush=True)
            write_atomic(csv_path, csv_text(finished))

    reports = grade_class(args.lab, folders, args.jobs, args.cell, args.keep, done)
    write_atomic(csv_path, csv_text(reports))
    if json_path:
        write_atomic(json_path, json.dumps([asdict(r) for r in reports], indent=1) + "\n")
    broken = [r for r in reports if r.error]
    for student, score in lab_scores(reports, cells).items():
        mine = ", ".join(f"{r.cell} {r.score:g}" for r in reports if r.student == student)
        print(f"{student}: lab score {score:g} / {reports[0].max_score:g} (the mean of {mine})", flush=True)
    print(f"graded {len(reports) - len(broken)} of {len(reports)} submissions; CSV {csv_path}"
          + (f"; JSON {json_path}" if json_path else ""), flush=True)
    for r in broken:
        print(f"grade: could not grade {r.submission}: {r.error.splitlines()[0]}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())

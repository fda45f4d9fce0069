"""Grade a student's submission against a lab's reference cell.

    python -m avantlatch.grade labs/lab4_sdet <submission> [--json result.json]

A submission is a folder shaped like the lab's cell folder: ``place.py`` and ``nets.txt``, and
optionally the student's own Liberty file (``*.lib``) for the cell. Nothing the submission says
about itself is trusted: its placement script runs in a separate process that can only hand back
devices; the layout is drawn and routed by our generator in a scratch folder outside the
repository; LVS is against the lab's own reference schematic; the function check uses the lab's
cell.toml. Any failed step scores 0 with the reason. Only a cell that passes every step earns the
bands of the lab's ``grading.toml`` (documented in the lab handout).

Steps: build (placement and router) -> the submitted Liberty, if any, read and holding an arc for
every capturing edge -> kit DRC -> kit LVS against the reference schematic -> copy check (KLayout
XOR against every kit cell) -> Magic RC extraction -> the function check at typ and slow -> our
NLDM simulation of the submitted cell at typ -> the submitted Liberty's tables within the lab's
tolerance of it -> bands (area and CK-to-Q at typ relative to the reference cell's, from lib/).
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import kit, library, tally


class Fail(Exception):
    """A step that scores zero; the message is the reason."""


class GradingFileError(ValueError):
    """The lab's own grading.toml is missing or malformed (the instructor's error, not the student's)."""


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

    def text(self) -> str:
        lines = [f"lab {self.lab}, cell {self.cell or '?'}, submission {self.submission}"]
        for s in self.steps:
            lines.append(f"  {'pass' if s.ok else 'FAIL'}  {s.name:9s} {s.detail}  ({s.seconds:.1f} s)")
        for name, b in self.bands.items():
            lines.append(f"  band  {name:9s} {b['value']} -> {b['fraction']:.2f} x {b['weight']:g}")
        if self.reasons:
            lines.append("  reason: " + "; ".join(self.reasons))
        lines.append("  runs: " + ", ".join(f"{tool} {n}" for tool, n in self.runs.items()))
        lines.append(f"score {self.score:g} / {self.max_score:g}   ({self.seconds:.0f} s)")
        return "\n".join(lines)


def read_grading(lab: Path) -> dict:
    path = Path(lab) / "grading.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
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
    cells = {c.name: c for c in library.cells(lab.parent) if c.lab == lab.name}
    name = wanted or placement.name
    if name not in cells:
        raise Fail(f"the placement builds {name!r}, which is not a cell of {lab.name} ({', '.join(sorted(cells))})")
    return cells[name]


def step_build(submission: Path, lab: Path, scratch: Path, wanted):
    from .build import plan, route, draw, write_gds
    from .netlist import read_router_netlist
    from .placement import load_placement_isolated

    for f in ("place.py", "nets.txt"):
        if not (submission / f).exists():
            raise Fail(f"the submission has no {f}")
    try:
        placement = load_placement_isolated(submission / "place.py")
        info = _cell_of(lab, placement, wanted)
        placement.name = info.name
        layout = plan(placement, read_router_netlist(submission / "nets.txt"))
        route(layout)
        draw(layout)
    except Fail:
        raise
    except Exception as exc:   # a broken script, an unknown terminal, an unroutable net ...
        raise Fail(f"build: {exc}") from exc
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
        raise Fail("kit LVS against the reference schematic: mismatch: " + r.summary.splitlines()[0][:200])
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
        raise Fail(f"the submission has {len(paths)} Liberty files; give one")
    path = paths[0]
    from .views.liberty import LibertyError, parse_liberty

    try:
        lib = parse_liberty(path.read_text(errors="replace"))
    except (OSError, LibertyError) as exc:
        raise Fail(f"Liberty {path.name}: {exc}")
    cells = lib.find("cell", info.name)
    if not cells:
        raise Fail(f"Liberty {path.name} has no cell {info.name}")
    arcs = {}
    for pin in cells[0].find("pin", info.output):
        for t in pin.find("timing"):
            if t.attrs.get("related_pin") == info.clock:
                arcs[t.attrs.get("timing_type")] = t
    missing = sorted(_capture_arcs(info.function) - set(arcs))
    if missing:
        raise Fail(f"Liberty {path.name}: no {' / '.join(missing)} arc from {info.clock} to {info.output} "
                   f"(a {info.function} captures on {' and '.join(sorted(_capture_arcs(info.function)))})")
    return (path, arcs, info.clock), f"arcs {', '.join(sorted(arcs))}"


def step_tables(liberty, ours, tolerance: float):
    """The submitted Liberty's delay tables against our simulation of the submitted cell (typ)."""
    from .characterize.core import table_at
    from .views.liberty import table_values

    path, arcs, clock = liberty
    ref = {a.timing_type: a for a in ours.arcs if a.related_pin == clock}
    worst = 0.0
    for timing_type, t in arcs.items():
        if timing_type not in ref:
            continue
        for table in ("cell_rise", "cell_fall"):
            groups = t.find(table)
            if not groups:
                raise Fail(f"Liberty {path.name}: {timing_type} arc has no {table}")
            idx1, idx2, values = table_values(groups[0])
            mine = getattr(ref[timing_type], table)
            for i, slew in enumerate(idx1):
                for j, load in enumerate(idx2):
                    want = table_at(mine, ours.index_1, ours.index_2, slew, load)
                    off = abs(values[i][j] - want) / want
                    worst = max(worst, off)
                    if off > tolerance:
                        raise Fail(f"Liberty {path.name}: {timing_type} {table} at slew {slew} ns, load {load} pF "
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


def grade(lab: Path, submission: Path, cell: str | None = None, keep: Path | None = None) -> Report:
    lab, submission = Path(lab).resolve(), Path(submission).resolve()
    rules = read_grading(lab)
    report = Report(lab.name, str(submission), max_score=float(sum(rules["weights"].values())))
    scratch = Path(tempfile.mkdtemp(prefix="avantlatch-grade-")) if keep is None else Path(keep)
    started = time.monotonic()

    def record(name, outcome):
        """Enter a finished step in the report; a failed one ends the grading."""
        ok, value, seconds = outcome
        if not ok:
            if not isinstance(value, Fail):
                raise value
            report.steps.append(Step(name, False, str(value), seconds))
            report.reasons.append(str(value))
            raise value
        result, detail = value
        report.steps.append(Step(name, True, detail, seconds))
        return result

    def run(name, fn, *args):
        return record(name, _timed(fn, *args))

    try:
        info, layout, gds = run("build", step_build, submission, lab, scratch, cell)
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
                simulate = _timed(step_simulate, spec, scratch, liberty is not None)
                function = function.result()
            record("drc", drc.result())
            record("lvs", lvs)
            record("extract", extracted)
            record("function", function)
            ours = record("simulate", simulate)
        if liberty:
            run("tables", step_tables, liberty, ours, float(rules["liberty"]["tolerance"]))
        step_bands(info, layout.width, ours, rules, report)
    except Fail:
        report.score = 0.0
    finally:
        report.seconds = round(time.monotonic() - started, 1)
        report.runs = tally.count_under(scratch)
        if keep is None:
            shutil.rmtree(scratch, ignore_errors=True)
    return report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="grade a lab submission")
    ap.add_argument("lab", type=Path)
    ap.add_argument("submission", type=Path)
    ap.add_argument("--cell", help="the lab cell to grade against (default: the one the placement names)")
    ap.add_argument("--json", type=Path, help="write the result here as JSON")
    ap.add_argument("--keep", type=Path, help="keep the scratch files in this folder")
    args = ap.parse_args(argv)
    report = grade(args.lab, args.submission, args.cell, args.keep)
    print(report.text())
    if args.json:
        args.json.write_text(json.dumps(asdict(report), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

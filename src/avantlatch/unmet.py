"""The one list of what is not met: ``UNMET.toml``, judged from ``targets.toml`` and the committed
reports.

    python -m avantlatch.unmet            # print UNMET.toml: a short table and its count line
    python -m avantlatch.unmet --write    # rewrite UNMET.toml from the targets and the reports (make unmet)
    python -m avantlatch.unmet --check    # exit 1, naming each row, where UNMET.toml is not true

``targets.toml`` holds every target with its source (its header documents the fields). A figure
is read from the committed reports: ``reports/figures.json`` (our cells and the kit's, by the same
benches in the same run; ``make test`` proves it equal to a fresh run) and ``reports/ci.json`` (the
characterization's CPU, written by ``make ci-report`` on the commit that file names; no test
regenerates it). A fault target is judged from ``reports/faults.json`` (the fixed fault list on every
cell, also proven equal to a fresh run): a row for every fault a check did not catch or a cell
offered no place for. A part of the specification (a lab, a cell, a corner, a view) is built when
its files exist and its cells are in the committed Liberty.

Standard library only (and avantlatch.library, which is too), so that ``.ci/run`` prints the list
even when the check could not make its venv.
"""
from __future__ import annotations

import argparse
import fnmatch
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import library
from .library import ROOT

TARGETS = ROOT / "targets.toml"
UNMET = ROOT / "UNMET.toml"
FIGURES = ROOT / "reports" / "figures.json"
FAULTS = ROOT / "reports" / "faults.json"
CI = ROOT / "reports" / "ci.json"
TYP_LIBERTY = ROOT / "lib" / "avant_latch_typ_1p20V_25C.lib"
KINDS = ("figure", "cell", "lab", "fault", "view", "corner")
ROW_FIELDS = ("id", "kind", "what", "target", "measured", "issue")


class TargetError(ValueError):
    """targets.toml or a report it reads is malformed (names the file and the target)."""


@dataclass(frozen=True)
class Verdict:
    """One target judged: ``row`` is the UNMET.toml row it has while it is not met."""
    id: str
    met: bool
    row: dict


# ---- figures ----------------------------------------------------------------------------------
UNITS = {"data_rate_mbps": "Mb/s", "energy_per_bit_fj": "fJ/bit", "char_cpu_s": "s", "area_um2": "um2",
         "clock_pin_ff": "fF", "ck_q_drive_load_ps": "ps"}
# the figures read from a cell's headline in reports/figures.json ("cells" or "kit", at a corner)
HEADLINE = {"data_rate_mbps": lambda h: h["toggle"]["data_mbps"], "area_um2": lambda h: h["area_um2"],
            "clock_pin_ff": lambda h: h["pin_cap_ff"]["CLK"], "ck_q_drive_load_ps": lambda h: h["ck_q_drive_load_ps"]}


def _figures() -> dict:
    try:
        return json.loads(FIGURES.read_text())
    except (OSError, ValueError) as exc:
        raise TargetError(f"{FIGURES}: {exc} (make lib writes it)") from exc


def _figure(name: str, cell: str | None, corner: str) -> float:
    """One figure from the committed reports."""
    if name == "char_cpu_s":
        try:
            return float(json.loads(CI.read_text())["characterization_cpu_s"]["largest"])
        except (OSError, ValueError, KeyError) as exc:
            raise TargetError(f"{CI}: no characterization_cpu_s.largest ({exc!r}; make ci-report writes it)") from exc
    data = _figures()
    headline = next((data[g][cell][corner] for g in ("cells", "kit") if cell in data[g] and corner in data[g][cell]),
                    None)
    if name in HEADLINE and headline:
        return float(HEADLINE[name](headline))
    elif name == "energy_per_bit_fj":
        for row in data["det_same_data_rate"]:
            if row["cell"] == cell and row["corner"] == corner:
                return float(row["fj_per_bit"])
    elif name not in UNITS:
        raise TargetError(f"{TARGETS}: unknown figure {name!r} (known: {', '.join(UNITS)})")
    raise TargetError(f"{FIGURES}: no {name} of {cell} at {corner}")


def _number(value: float) -> str:
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def _judge_figure(t: dict, cell: str | None) -> tuple[bool, str, str]:
    """(met, target text, measured text) of one figure target."""
    limits = [k for k in ("at_least", "at_most") if k in t]
    if len(limits) != 1:
        raise TargetError(f"{TARGETS}: target {t['id']}: give one of at_least / at_most")
    limit = limits[0]
    unit = UNITS.get(t["figure"], "")
    value = _figure(t["figure"], cell, t["corner"])
    sign = ">=" if limit == "at_least" else "<="
    if "reference" in t:
        ref = _figure(t["figure"], t["reference"], t["corner"])
        bound = t[limit] * ref
        target = f"{sign} {t[limit]:g} x {t['reference']}'s ({_number(bound)} {unit})"
        measured = f"{_number(value)} {unit} ({value / ref:.2f} x)"
    else:
        bound = float(t[limit])
        target = f"{sign} {_number(bound)} {unit}"
        measured = f"{_number(value)} {unit}"
    met = value >= bound if limit == "at_least" else value <= bound
    return met, target, measured


# ---- faults ------------------------------------------------------------------------------------
def _judge_faults(t: dict) -> list[Verdict]:
    """A verdict per cell of the library, fault of the report's list and check of that fault."""
    try:
        data = json.loads(FAULTS.read_text())
        faults, checks, found = data["faults"], data["checks"], data["cells"]
    except (OSError, ValueError, KeyError) as exc:
        raise TargetError(f"{FAULTS}: {exc!r} (make lib writes it)") from exc
    out = []
    for cell in (c.name for c in library.cells()):
        for f in faults:
            for check in f["checks"]:
                outcome = found.get(cell, {}).get(f["name"], {}).get(check)
                if outcome is None:
                    met, measured = False, f"not run: {FAULTS.name} has no {check} of {f['name']} on {cell}"
                else:
                    met, measured = bool(outcome["caught"]), "caught" if outcome["caught"] else outcome["detail"]
                out.append(_verdict(t, f"{t['id']}-{f['name']}-{check}-{cell}", f"{cell}: {f['what']}", met,
                                    f"caught by {checks[check]}", measured, t["issue"]))
    return out


# ---- parts of the specification ------------------------------------------------------------------
def _liberty_cells() -> set[str]:
    if not TYP_LIBERTY.exists():
        return set()
    return set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", TYP_LIBERTY.read_text(), re.M))


def _judge_built(t: dict) -> tuple[bool, str, str]:
    files = t.get("files", [])
    cells = t.get("cells", [])
    if not files and not cells:
        raise TargetError(f"{TARGETS}: target {t['id']}: a {t['kind']} needs files or cells to be judged by")
    missing = [f for f in files if not (ROOT / f).exists()]
    missing += [c for c in cells if c not in _liberty_cells()]
    parts = [*files, *(f"{c} in lib/" for c in cells)]
    target = "built: " + ", ".join(parts)
    measured = "built" if not missing else f"none of {len(parts)} built" if len(missing) == len(parts) \
        else "missing: " + ", ".join(missing)
    return not missing, target, measured


# ---- the list -----------------------------------------------------------------------------------
def read_targets(path: Path = TARGETS) -> list[dict]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise TargetError(f"{path}: {exc}") from exc
    targets = data.get("target", [])
    seen = set()
    for n, t in enumerate(targets, 1):
        missing = [k for k in ("id", "kind", "what", "source", "issue") if k not in t]
        if missing:
            raise TargetError(f"{path}: target {n} ({t.get('id', '?')}) has no {', '.join(missing)}")
        if t["kind"] not in KINDS:
            raise TargetError(f"{path}: target {t['id']}: kind {t['kind']!r} is not one of {', '.join(KINDS)}")
        if t["id"] in seen:
            raise TargetError(f"{path}: target id {t['id']} twice")
        seen.add(t["id"])
    return targets


def _issue(t: dict, cell: str | None):
    if not isinstance(t["issue"], dict):
        return t["issue"]
    lab = library.cell(cell).lab
    if lab not in t["issue"]:
        raise TargetError(f"{TARGETS}: target {t['id']}: no issue for {cell} of {lab}")
    return t["issue"][lab]


def judge(targets: list[dict] | None = None) -> list[Verdict]:
    """Every target judged against the committed reports, in the order of targets.toml."""
    out = []
    names = [c.name for c in library.cells()]
    for t in read_targets() if targets is None else targets:
        if t["kind"] == "fault":
            out += _judge_faults(t)
            continue
        if t["kind"] != "figure":
            met, target, measured = _judge_built(t)
            out.append(_verdict(t, t["id"], t["what"], met, target, measured, t["issue"]))
            continue
        if "cells" in t:   # one target per matching cell of the library
            cells = [n for n in names if any(fnmatch.fnmatchcase(n, p) for p in t["cells"])]
            if not cells:
                raise TargetError(f"{TARGETS}: target {t['id']}: no cell of the library matches {t['cells']}")
            for cell in cells:
                met, target, measured = _judge_figure(t, cell)
                out.append(_verdict(t, f"{t['id']}-{cell}", f"{cell} {t['what']}", met, target, measured,
                                    _issue(t, cell)))
        else:
            met, target, measured = _judge_figure(t, t.get("cell"))
            out.append(_verdict(t, t["id"], t["what"], met, target, measured, _issue(t, t.get("cell"))))
    return out


def _verdict(t, ident, what, met, target, measured, issue) -> Verdict:
    return Verdict(ident, met, {"id": ident, "kind": t["kind"], "what": what, "target": target,
                                "measured": measured, "issue": issue})


def _toml_value(v) -> str:
    return str(v) if isinstance(v, int) else json.dumps(v, ensure_ascii=False)


HEADER = """\
# What is not met yet: every figure below its target, every part of the specification not yet built
# and every fault of the fixed list not caught on a cell.
# The one list; .ci/run prints it at its end. Written by `python -m avantlatch.unmet --write`
# (make unmet) from targets.toml, judged against the committed reports; tests/test_unmet.py fails
# the check when a missed target has no row here, or a row's target is met. No release (git tag,
# version without .dev) is cut while it holds a row.
"""


def render(verdicts: list[Verdict]) -> str:
    rows = [v.row for v in verdicts if not v.met]
    blocks = ["\n".join(["[[unmet]]", *(f"{k} = {_toml_value(r[k])}" for k in ROW_FIELDS)]) for r in rows]
    return HEADER + "".join("\n" + b + "\n" for b in blocks)


def read_unmet(path: Path = UNMET) -> list[dict]:
    try:
        rows = tomllib.loads(path.read_text()).get("unmet", [])
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise TargetError(f"{path}: {exc}") from exc
    for n, r in enumerate(rows, 1):
        missing = [k for k in ROW_FIELDS if k not in r]
        if missing:
            raise TargetError(f"{path}: row {n} ({r.get('id', '?')}) has no {', '.join(missing)}")
    return rows


def disagreements(verdicts: list[Verdict], rows: list[dict]) -> list[str]:
    """Where UNMET.toml is not true: a met target still listed, a missed one not listed, a row
    whose text differs from the judgement."""
    listed = {r["id"]: r for r in rows}
    judged = {v.id: v for v in verdicts}
    problems = [f"met: remove row {i} ({judged[i].row['measured']} against {judged[i].row['target']})"
                for i in listed if i in judged and judged[i].met]
    problems += [f"row {i} is no target of targets.toml" for i in listed if i not in judged]
    for v in verdicts:
        if not v.met and v.id not in listed:
            problems.append(f"missed with no row: {v.id} ({v.row['measured']} against {v.row['target']})")
        elif not v.met and listed[v.id] != v.row:
            changed = [k for k in ROW_FIELDS if listed[v.id].get(k) != v.row[k]]
            problems.append(f"row {v.id}: {', '.join(f'{k} is {listed[v.id].get(k)!r}, not {v.row[k]!r}' for k in changed)}")
    return problems


def table(rows: list[dict], width: int = 44) -> str:
    """The rows as a short text table (each column cut to ``width``; UNMET.toml has them whole)
    with the count line."""
    cols = ("id", "kind", "target", "measured", "issue")
    cut = lambda text: text if len(text) <= width else text[:width - 3] + "..."
    cells = [[cut(str(r[c])) for c in cols] for r in rows]
    widths = [max([len(c)] + [len(row[i]) for row in cells]) for i, c in enumerate(cols)]
    line = lambda xs: "  ".join(x.ljust(w) for x, w in zip(xs, widths)).rstrip()
    out = ["UNMET.toml: what is not met yet (whole rows in the file)", line(cols), line(["-" * w for w in widths])]
    out += [line(row) for row in cells]
    out.append(f"unmet: {len(rows)}")
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--write", action="store_true", help="rewrite UNMET.toml from targets.toml and the reports")
    ap.add_argument("--check", action="store_true", help="exit 1 where UNMET.toml is not true")
    args = ap.parse_args(argv)
    try:
        if args.write:
            text = render(judge())
            tmp = UNMET.with_suffix(".tmp")
            tmp.write_text(text)
            tmp.replace(UNMET)
        rows = read_unmet()
        if args.check:
            problems = disagreements(judge(), rows)
            for p in problems:
                print(f"{UNMET.name}: {p}", file=sys.stderr)
            if problems:
                return 1
    except (TargetError, library.LibraryError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

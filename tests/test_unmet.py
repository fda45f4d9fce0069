"""UNMET.toml, the one list of what is not met, is true both ways: every target of targets.toml
missed by the committed reports has its row (with the measured value), no met target keeps one,
and no release is cut while a row remains."""
import json
import re
import subprocess
import tomllib

import pytest

from avantlatch import library, unmet
from avantlatch.library import ROOT

# The targets issue 13 set (the specification's figures of merit and parts): they leave targets.toml never;
# their rows leave UNMET.toml only when the figure or the part that meets them is committed.
SPEC_TARGETS = {"stspc1-data-rate", "stspc1-energy-per-bit", "tspc1-data-rate", "tspc1-energy-per-bit",
                 "dlat-tg1-data-rate", "dlat-c2mos1-data-rate", "det-energy-per-bit", "char-cpu", "lab5", "lab6",
                 "det-enable", "det-scan", "corner-fast-1p32V-m40C", "corner-typ-1p50V-25C",
                 "corner-slow-1p35V-125C", "corner-fast-1p65V-m40C"}
# ... and those issue 14 set (lab 4 against the kit's flop, the kit-built DET and its own drive 1)
SPEC_TARGETS |= {"stspc1-area", "stspc1-vs-kitdet-data-rate", "stspc1-vs-kitdet-energy-per-bit",
                  "stspc1-vs-kitdet-area", "stspc2-drive-ck-q", "stspc4-drive-ck-q", "stspc2-clock-pin",
                  "stspc4-clock-pin", "stspc2-energy-per-bit", "stspc4-energy-per-bit",
                  "stspc1-data-rate-slow", "stspc1-energy-per-bit-slow", "stspc1-vs-kitdet-data-rate-slow",
                  "stspc1-vs-kitdet-energy-per-bit-slow", "stspc2-drive-ck-q-slow", "stspc4-drive-ck-q-slow",
                  "stspc2-clock-pin-slow", "stspc4-clock-pin-slow", "stspc2-energy-per-bit-slow",
                  "stspc4-energy-per-bit-slow"}


def test_unmet_list_is_true():
    problems = unmet.disagreements(unmet.judge(), unmet.read_unmet())
    assert not problems, "UNMET.toml is not true (make unmet rewrites it):\n" + "\n".join(problems)


def test_spec_targets_stay_in_targets_toml():
    ids = {t["id"] for t in unmet.read_targets()}
    assert SPEC_TARGETS <= ids, sorted(SPEC_TARGETS - ids)
    assert all(t["source"] and t["issue"] for t in unmet.read_targets())


def test_rows_have_every_field_and_a_known_kind():
    rows = unmet.read_unmet()
    assert all(set(r) == set(unmet.ROW_FIELDS) and r["kind"] in unmet.KINDS for r in rows), rows
    assert len({r["id"] for r in rows}) == len(rows)


def _ratio_target(factor: float, limit: str) -> dict:
    return {"id": "probe", "kind": "figure", "what": "probe", "figure": "data_rate_mbps", "cell": "al_dff_tspc_1",
            "corner": "typ", limit: factor, "reference": "sg13g2_dfrbp_1", "source": "test", "issue": 13}


def _ratio() -> float:
    figures = unmet._figures()
    return (figures["cells"]["al_dff_tspc_1"]["typ"]["toggle"]["data_mbps"]
            / figures["kit"]["sg13g2_dfrbp_1"]["typ"]["toggle"]["data_mbps"])


@pytest.mark.parametrize("limit, step, met", [("at_least", -1e-6, True), ("at_least", +1e-6, False),
                                              ("at_most", +1e-6, True), ("at_most", -1e-6, False)])
def test_figure_gate_just_inside_and_just_past(limit, step, met):
    """A target at the measured ratio, one part in a million inside or past it."""
    (verdict,) = unmet.judge([_ratio_target(_ratio() * (1 + step), limit)])
    assert verdict.met is met


# the figures issue 14 added, each read from its own place of reports/figures.json
FIGURE_PLACES = {"area_um2": lambda h: h["area_um2"], "clock_pin_ff": lambda h: h["pin_cap_ff"]["CLK"],
                 "ck_q_drive_load_ps": lambda h: h["ck_q_drive_load_ps"]}


@pytest.mark.parametrize("figure", sorted(FIGURE_PLACES))
@pytest.mark.parametrize("limit, step, met", [("at_least", -1e-6, True), ("at_least", +1e-6, False),
                                              ("at_most", +1e-6, True), ("at_most", -1e-6, False)])
def test_drive_figures_just_inside_and_just_past(figure, limit, step, met):
    """Drive 2 against drive 1 on each new figure: a target at the measured ratio, one part in a
    million inside or past it; the ratio is the one reports/figures.json gives."""
    cells = unmet._figures()["cells"]
    ratio = FIGURE_PLACES[figure](cells["al_detff_stspc_2"]["typ"]) / FIGURE_PLACES[figure](cells["al_detff_stspc_1"]["typ"])
    target = {**_ratio_target(ratio * (1 + step), limit), "figure": figure, "cell": "al_detff_stspc_2",
              "reference": "al_detff_stspc_1"}
    (verdict,) = unmet.judge([target])
    assert verdict.met is met


def test_a_met_row_and_a_missing_row_are_named():
    met, missed = unmet.judge([_ratio_target(0.5, "at_least"), {**_ratio_target(2.0, "at_least"), "id": "far"}])
    row = {**met.row, "measured": "old"}
    problems = unmet.disagreements([met, missed], [row])
    assert problems == [f"met: remove row probe ({met.row['measured']} against {met.row['target']})",
                        f"missed with no row: far ({missed.row['measured']} against {missed.row['target']})"]
    stale = unmet.disagreements([missed], [{**missed.row, "measured": "old"}])
    assert stale and stale[0].startswith("row far: measured is 'old'")


def test_a_part_is_built_when_its_files_and_cells_are():
    part = {"id": "p", "kind": "cell", "what": "p", "source": "test", "issue": 13}
    (built,) = unmet.judge([{**part, "files": ["targets.toml"], "cells": ["al_dff_tspc_1"]}])
    (missing,) = unmet.judge([{**part, "files": ["targets.toml"], "cells": ["al_no_such_cell_1"]}])
    assert built.met and not missing.met and missing.row["measured"] == "missing: al_no_such_cell_1"
    (none,) = unmet.judge([{**part, "files": ["no/such/file"]}])
    assert none.row["measured"] == "none of 1 built"


def test_no_release_while_a_row_remains():
    """A release is a git tag or a version that is not a .dev one: neither while UNMET.toml holds a row."""
    rows = unmet.read_unmet()
    version = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["version"]
    tags = subprocess.run(["git", "tag", "--list"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    assert not rows or (not tags and re.fullmatch(r"\d+\.\d+\.\d+\.dev\d+", version)), \
        f"release {version} / tags {tags} cut with {len(rows)} unmet rows"


FAULT_TARGET = {"id": "fault", "kind": "fault", "what": "faults", "source": "test", "issue": 29}


def _fault_report(tmp_path, monkeypatch, cells: dict) -> None:
    """A faults.json of two faults (one with two checks) over ``cells``, put where unmet reads it."""
    data = {"faults": [{"name": "a", "what": "fault a", "checks": ["drc", "magic_drc"]},
                       {"name": "b", "what": "fault b", "checks": ["lvs"]}],
            "checks": {"drc": "DRC", "magic_drc": "Magic DRC", "lvs": "LVS"}, "cells": cells}
    path = tmp_path / "faults.json"
    path.write_text(json.dumps(data))
    monkeypatch.setattr(unmet, "FAULTS", path)


def _caught(cells) -> dict:
    return {c: {"a": {"drc": {"caught": True, "detail": "M1.b 1"}, "magic_drc": {"caught": True, "detail": "M1.b 2"}},
                "b": {"lvs": {"caught": True, "detail": "mismatch"}}} for c in cells}


def test_fault_rows_name_the_one_check_that_missed(tmp_path, monkeypatch):
    """Every fault caught on every cell: no row. One check of one fault on one cell that did not
    catch (either check of fault a, or fault b), or a cell with no place for it: exactly that row."""
    names = [c.name for c in library.cells()]
    _fault_report(tmp_path, monkeypatch, _caught(names))
    assert all(v.met for v in unmet.judge([FAULT_TARGET]))
    for fault, check in (("a", "drc"), ("a", "magic_drc"), ("b", "lvs")):
        for cell in (names[0], names[-1]):
            cells = _caught(names)
            cells[cell][fault][check] = {"caught": False, "detail": "no place: nothing to cut"}
            _fault_report(tmp_path, monkeypatch, cells)
            missed = [v.row for v in unmet.judge([FAULT_TARGET]) if not v.met]
            assert missed == [{"id": f"fault-{fault}-{check}-{cell}", "kind": "fault", "what": f"{cell}: fault {fault}",
                               "target": f"caught by {dict(drc='DRC', magic_drc='Magic DRC', lvs='LVS')[check]}",
                               "measured": "no place: nothing to cut", "issue": 29}], missed


def test_a_cell_missing_from_the_fault_report_is_a_row_and_a_garbled_report_fails(tmp_path, monkeypatch):
    names = [c.name for c in library.cells()]
    _fault_report(tmp_path, monkeypatch, _caught(names[1:]))
    missed = [v for v in unmet.judge([FAULT_TARGET]) if not v.met]
    assert [v.id for v in missed] == [f"fault-a-drc-{names[0]}", f"fault-a-magic_drc-{names[0]}", f"fault-b-lvs-{names[0]}"]
    assert missed[0].row["measured"].startswith("not run: faults.json has no drc of a on")
    (tmp_path / "faults.json").write_text('{"faults": [')
    with pytest.raises(unmet.TargetError, match="faults.json"):
        unmet.judge([FAULT_TARGET])
    (tmp_path / "faults.json").unlink()
    with pytest.raises(unmet.TargetError, match="faults.json"):
        unmet.judge([FAULT_TARGET])

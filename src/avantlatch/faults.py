"""The fixed list of faults, run on every cell of the library: each fault is a damaged copy of the
cell's layout, schematic or views (damage.py) and the check that must catch it.

    FAULTS          the list (the same for every cell; a new cell joins by being in the library)
    run(...)        every fault on every cell, the checks batched: the spacing copies of all cells in
                    one kit DRC run and one Magic run, the LVS runs in parallel
    write_report    reports/faults.json and reports/faults.md (compared with a fresh run by the tests)

A fault a cell offers no place for (damage.DamageError) is an outcome too, "no place: <why>": it
and a fault not caught are rows of UNMET.toml (unmet.py reads reports/faults.json), never a pass.
"""
from __future__ import annotations

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import damage, signoff

SPACING_RULE = "M1.b"
LEF_PIN_SHIFT = 0.1           # um: the data pin's first LEF rectangle moved this far along x
LIBERTY_FACTOR = 0.5          # the chosen clock-to-Q entry of the typ Liberty multiplied by this
FUNCTION_EDGES = 200          # capture edges of the function check on the swapped-label copy


@dataclass(frozen=True)
class Fault:
    name: str
    what: str
    checks: tuple[str, ...]    # every one of them must catch it
    damages: str               # what the damaged copy is of: layout, schematic, lef or liberty


# What each check is (its name in the report and in the tests' ids).
CHECKS = {
    "drc": f"kit DRC (run_drc.py, full mode) reports {SPACING_RULE}",
    "magic_drc": f"kit Magic DRC (style {signoff.MAGIC_DRC_STYLE}) reports {SPACING_RULE}",
    "lvs": "kit LVS (run_lvs.py, deep) with the declared port order: mismatch",
    "function": f"function check after extraction (typ, {FUNCTION_EDGES} capture edges): a wrong Q",
    "lef": "LEF against the GDS pin shapes: the pin named",
    "arc": "clock-to-Q recheck of the typ Liberty (10 %): off",
}

FAULTS = (
    Fault("m1_spacing", f"two Metal1 shapes 10 nm closer than {SPACING_RULE}", ("drc", "magic_drc"), "layout"),
    Fault("gate_contact", "the only contact of a gate's poly removed", ("lvs",), "layout"),
    Fault("via1_cut", "an inner Via1 with no twin removed, cutting its net in two", ("lvs",), "layout"),
    Fault("ports_exchanged", "data and clock exchanged in the schematic's .subckt line", ("lvs",), "schematic"),
    Fault("w_plus_1nm", "the schematic's first device 1 nm wider", ("lvs",), "schematic"),
    Fault("w_minus_1nm", "the schematic's first device 1 nm narrower", ("lvs",), "schematic"),
    Fault("l_plus_1nm", "the schematic's first device 1 nm longer", ("lvs",), "schematic"),
    Fault("l_minus_1nm", "the schematic's first device 1 nm shorter", ("lvs",), "schematic"),
    Fault("inputs_swapped", "the data and clock pin labels exchanged in the layout", ("function",), "layout"),
    Fault("lef_pin_moved", f"the data pin's first LEF rectangle moved {LEF_PIN_SHIFT} um along x", ("lef",), "lef"),
    Fault("liberty_delay_halved", f"one clock-to-Q entry of the typ Liberty times {LIBERTY_FACTOR}", ("arc",),
          "liberty"),
)
DEVICE_STEPS = {"w_plus_1nm": ("w", 0.001), "w_minus_1nm": ("w", -0.001),
                "l_plus_1nm": ("l", 0.001), "l_minus_1nm": ("l", -0.001)}


def _outcome(caught: bool, detail: str) -> dict:
    return {"caught": bool(caught), "detail": " ".join(detail.split())[:240]}


_LVS_FIRST = ("port order", "pin ", "device ", "net ")    # what an LVS detail names first


def _lvs_outcome(r: signoff.LvsResult) -> dict:
    """Caught when LVS fails; the detail names ports, devices and nets, the layout's unnamed ones as
    $n (KLayout numbers them differently from run to run, and the report is compared exactly)."""
    said = sorted({re.sub(r"\$\d+", "$n", line.strip()) for line in r.summary.splitlines()
                   if not line.startswith("circuit ")},
                  key=lambda line: (next((k for k, head in enumerate(_LVS_FIRST) if line.startswith(head)),
                                         len(_LVS_FIRST)), line))
    return _outcome(not r.match, "; ".join(said) if not r.match else "netlists match")


def _drc_outcome(r: signoff.DrcResult) -> dict:
    return _outcome(r.by_rule.get(SPACING_RULE, 0) > 0,
                    ", ".join(f"{k} {v}" for k, v in sorted(r.by_rule.items())) or "clean")


def arc_point(spec):
    """The Liberty entry the halved-delay fault damages: the first launching edge's cell_rise at the
    fastest clock slew and the second load of the tables (the point the Verilog model's delays take)."""
    from .characterize.core import EDGE_NAME, ArcPoint
    from .characterize.spec import delay_loads, delay_slews

    return ArcPoint(f"{EDGE_NAME[spec.launch_edges()[0]]}_edge", "cell_rise", delay_slews()[0], delay_loads()[1])


def run(cells, layouts: dict, pex: dict, views: dict, build: Path, jobs: int) -> dict:
    """Every fault of FAULTS on every cell: {cell: {fault: {check: {"caught", "detail"}}}}."""
    from . import pex as magic_pex
    from .characterize import check_function
    from .characterize.core import recheck_arc
    from .flow import cell_spec
    from .views import lef

    work = Path(build) / "faults"
    lef_text = Path(views["lef"]).read_text()
    typ_text = Path(views["typ"]).read_text()
    out: dict = {c.name: {f.name: {} for f in FAULTS} for c in cells}
    copies: dict = {f.name: {} for f in FAULTS}        # fault -> cell -> the damaged copy

    def place(cell, fault, make):
        try:
            copies[fault][cell] = make()
        except damage.DamageError as exc:
            checks = next(f.checks for f in FAULTS if f.name == fault)
            out[cell][fault] = {k: _outcome(False, f"no place: {exc}") for k in checks}

    specs = {c.name: cell_spec(c, pex[c.name], layouts[c.name]["width"]) for c in cells}
    for c in cells:
        gds, folder = Path(layouts[c.name]["gds"]), work / c.name
        schematic = c.schematic.read_text()
        place(c.name, "m1_spacing", lambda: damage.cut_spacing(gds, c.name, folder / "m1_spacing.gds"))
        place(c.name, "gate_contact", lambda: damage.remove_poly_contact(gds, c.name, folder / "gate_contact.gds"))
        place(c.name, "via1_cut", lambda: damage.cut_via(gds, c.name, folder / "via1_cut.gds"))
        place(c.name, "inputs_swapped",
              lambda: damage.swap_labels(gds, c.name, c.data, c.clock, folder / "inputs_swapped.gds"))
        place(c.name, "ports_exchanged", lambda: _write(folder / "ports_exchanged.spice",
                                                        damage.swap_ports(schematic, c.name, c.data, c.clock)))
        for fault, (param, step) in DEVICE_STEPS.items():
            place(c.name, fault, lambda: _write(folder / f"{fault}.spice",
                                                damage.change_device(schematic, c.name, param, step)[0]))
        place(c.name, "lef_pin_moved", lambda: _write(folder / "lef_pin_moved.lef",
                                                      damage.move_lef_pin(lef_text, c.name, c.data, LEF_PIN_SHIFT)))
        point = arc_point(specs[c.name])
        place(c.name, "liberty_delay_halved", lambda: damage.scale_liberty_entry(
            typ_text, c.name, point.timing_type, point.table, point.slew, point.load, LIBERTY_FACTOR))

    info = {c.name: c for c in cells}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        spacing = copies["m1_spacing"]
        drc = pool.submit(signoff.drc_many, spacing, work / "drc", 1)
        magic = pool.submit(signoff.magic_drc_many, spacing, work / "magic_drc")
        lvs = {}
        for f in (f for f in FAULTS if "lvs" in f.checks):
            for cell, path in copies[f.name].items():    # the damaged copy against the untouched other side
                layout, schematic = ((path, info[cell].schematic) if f.damages == "layout"
                                     else (Path(layouts[cell]["gds"]), path))
                lvs[(cell, f.name)] = pool.submit(signoff.run_lvs, layout, cell, schematic,
                                                  work / "lvs" / f"{cell}.{f.name}", info[cell].ports)

        def extracted_function(cell, path):
            netlist = magic_pex.extract(path, cell, work / "pex")
            spec = cell_spec(info[cell], netlist, layouts[cell]["width"])
            return check_function(spec, "typ", work / "function", FUNCTION_EDGES, 1)

        functions = {cell: pool.submit(extracted_function, cell, path)
                     for cell, path in copies["inputs_swapped"].items()}
        arcs = {cell: pool.submit(recheck_arc, specs[cell], "typ", text, arc_point(specs[cell]), work / "arc")
                for cell, text in copies["liberty_delay_halved"].items()}
        for cell, path in copies["lef_pin_moved"].items():
            problems = lef.check_lef_against_gds(path, Path(layouts[cell]["gds"]), cell)
            named = [p for p in problems if f"pin {info[cell].data}" in p]
            out[cell]["lef_pin_moved"]["lef"] = _outcome(bool(named), "; ".join(problems) or "LEF agrees with the GDS")
        drc, magic = drc.result(), magic.result()
        for cell in spacing:
            out[cell]["m1_spacing"] = {"drc": _drc_outcome(drc[cell]), "magic_drc": _drc_outcome(magic[cell])}
        for (cell, fault), fut in lvs.items():
            out[cell][fault]["lvs"] = _lvs_outcome(fut.result())
        for cell, fut in functions.items():
            r = fut.result()
            out[cell]["inputs_swapped"]["function"] = _outcome(
                not r.ok, f"{len(r.mismatches)} of {r.checks} checks wrong" if not r.ok else f"all {r.checks} right")
        for cell, fut in arcs.items():
            r = fut.result()
            out[cell]["liberty_delay_halved"]["arc"] = _outcome(
                not r["ok"], f"{r['arc']} at slew {r['slew_ns']} ns, load {r['load_pf']} pF: Liberty "
                             f"{r['liberty_ns']:.4f} ns, simulated {r['simulated_ns']:.4f} ns ({r['off']:.0%} off)")
    return out


def _write(path: Path, text: str) -> Path:
    from .characterize.ngspice import write_atomic

    return write_atomic(Path(path), text)


def report(results: dict) -> dict:
    return {"faults": [{"name": f.name, "what": f.what, "checks": list(f.checks), "damages": f.damages}
                       for f in FAULTS],
            "checks": CHECKS, "cells": results}


def markdown(data: dict) -> str:
    faults = data["faults"]
    lines = ["# Faults", "",
             "Written by `make lib` (`python -m avantlatch.flow lib`, `faults.py`), compared with a fresh run by "
             "`make test`: every fault of the fixed list on a damaged copy of every cell, each judged by the "
             "check named for it. \"caught\" is the check failing the copy as it must; anything else is a "
             "row of UNMET.toml. What each check said is in faults.json.", "",
             "| fault | damaged copy of | damage | caught by |", "|---|---|---|---|"]
    lines += [f"| {f['name']} | {f['damages']} | {f['what']} | {', '.join(data['checks'][k] for k in f['checks'])} |"
              for f in faults]
    lines += ["", "| cell | " + " | ".join(f["name"] for f in faults) + " |",
              "|---|" + "---|" * len(faults)]
    for cell, found in data["cells"].items():
        row = []
        for f in faults:
            verdicts = [found[f["name"]][k] for k in f["checks"]]
            row.append("caught" if all(v["caught"] for v in verdicts) else
                       "; ".join(f"{k}: {v['detail']}" for k, v in zip(f["checks"], verdicts) if not v["caught"]))
        lines.append(f"| {cell} | " + " | ".join(row) + " |")
    missed = sum(not v["caught"] for found in data["cells"].values() for checks in found.values() for v in checks.values())
    lines += ["", f"{missed} of {sum(len(f['checks']) for f in faults) * len(data['cells'])} fault checks not caught.", ""]
    return "\n".join(lines)


def write_report(results: dict, out_json: Path, out_md: Path) -> tuple[Path, Path]:
    data = report(results)
    return (_write(out_json, json.dumps(data, indent=1) + "\n"), _write(out_md, markdown(data)))

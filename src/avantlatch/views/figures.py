"""Library figures: reports/figures.json and reports/figures.md from the CellResults of every cell and
of the kit reference cells (measured with the same benches on the kit's schematic netlists).

    write_figures(cells_results, kit_results, out_json, out_md, meta)

cells_results / kit_results: {cell: {corner: CellResult}}. meta: notes on the run (copied as
given; the flow gives none: times belong in reports/ci.md, and these files are compared exactly
with a fresh run's), and optionally per cell {"cells": {name: {"lab", "schematic", "transistors",
"clock_load"}}} overriding what is read from the library. Output is rounded and ordered, so the same
results give the same files.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

from .. import kit
from ..template import TEMPLATE
from ..characterize.benches import ENERGY_ACTIVITY, ENERGY_FREQ, ENERGY_LOAD
from ..characterize.core import KIT_DET, REF_LOAD, REF_SLEW, kit_liberty_table, table_at

ARC_NAMES = {"rising_edge": "CK rise -> Q", "falling_edge": "CK fall -> Q", "combinational": "D -> Q"}
CORNER_ORDER = ("typ", "slow")
CONDITIONS = {
    "ck_q": f"50 % clock to 50 % Q, clock slew {REF_SLEW} ns (20-80 %), Q load {REF_LOAD} pF "
            "(interpolated in the NLDM tables)",
    "setup_hold": f"data and clock slews {REF_SLEW} ns, Q load 0.0234 pF; pass = Q right and CK->Q at most "
                  "10 % longer than with data far from the edge (latch hold: Q glitch within 10 % VDD)",
    "toggle": "highest clock frequency at which a 32-bit PRBS7 pattern is captured right (Q beyond 80/20 % "
              "VDD before every next capture edge), 0.05 ns slews, Q load 0.0234 pF, 1 % resolution; "
              "data rate = 2 x clock for a DET",
    "energy": f"{ENERGY_FREQ / 1e6:g} MHz clock, {ENERGY_ACTIVITY:.0%} data activity (D changes on a quarter "
              f"of the capture opportunities), Q load {ENERGY_LOAD * 1e12:g} pF: VDD = energy per clock cycle "
              "from the cell's supply; clock source = charge the clock source delivers on its rising edges "
              "x VDD (what a clock driver pays)",
    "leakage": "mean over the static states (clock, D, Q), pW",
    "pin_cap": "mean of rise and fall input capacitance, fF",
}


# --- numbers out of one CellResult ---------------------------------------------------------------

def _r(x, nd=1):
    return None if x is None else round(float(x), nd)


def _worse(c) -> float:
    """Setup or hold (ns) at the fastest slews: the larger of data rising / falling."""
    return max(c.rise_constraint[0][0], c.fall_constraint[0][0])


def drive(cell: str) -> int:
    """A cell's drive strength from its name (al_detff_stspc_4: 4); 1 where the name gives none."""
    m = re.search(r"_(\d+)$", cell)
    return int(m.group(1)) if m else 1


def headline(r) -> dict:
    """The headline figures of one cell at one corner, rounded (ps, MHz, fJ, uW, pW, fF, um2).
    ck_q_drive_load_ps: the worst clock-to-Q at REF_LOAD times the cell's drive (a drive n
    into n times the load of a drive 1)."""
    out = {"area_um2": _r(r.area, 3), "ck_q_ps": {}, "setup_ps": {}, "hold_ps": {}}
    drive_load = []
    for a in r.arcs:
        out["ck_q_ps"][a.timing_type] = {
            "rise": _r(table_at(a.cell_rise, r.index_1, r.index_2, REF_SLEW, REF_LOAD) * 1e3),
            "fall": _r(table_at(a.cell_fall, r.index_1, r.index_2, REF_SLEW, REF_LOAD) * 1e3)}
        if a.timing_type != "combinational":
            drive_load += [table_at(t, r.index_1, r.index_2, REF_SLEW, REF_LOAD * drive(r.cell))
                           for t in (a.cell_rise, a.cell_fall)]
    out["ck_q_drive_load_ps"] = _r(max(drive_load) * 1e3)
    for c in r.constraints:
        check, edge = c.timing_type.split("_")
        out[f"{check}_ps"][edge] = {"rise": _r(c.rise_constraint[0][0] * 1e3),
                                    "fall": _r(c.fall_constraint[0][0] * 1e3)}
    out["toggle"] = {"clock_mhz": _r(r.toggle["clock_mhz"], 0), "data_mbps": _r(r.toggle["data_mbps"], 0),
                     "at_least": bool(r.toggle.get("lower_bound"))}
    e = r.energy["25pct"]
    out["energy_25pct"] = {"clock_mhz": _r(e["clock_mhz"], 1), "data_mbps": _r(e["data_mbps"], 1),
                           "vdd_fj_per_cycle": _r(e["vdd_fj_per_cycle"], 2),
                           "clock_source_fj_per_cycle": _r(e["clock_source_fj_per_cycle"], 2),
                           "vdd_uw": _r(e["vdd_uw"], 3), "clock_source_uw": _r(e["clock_source_uw"], 3),
                           "total_uw": _r(e["total_uw"], 3)}
    out["leakage_pw"] = _r(r.leakage["cell_leakage_power"], 1)
    out["pin_cap_ff"] = {p: _r(c["capacitance"] * 1e3, 2) for p, c in sorted(r.pin_capacitance.items())}
    return out


def ck_q_worst_ps(h: dict) -> float:
    """The slower of Q rise / fall over the clock arcs (both edges of a DET)."""
    return max(v for arc, rf in h["ck_q_ps"].items() if arc != "combinational" for v in rf.values())


def kit_liberty_headline(cell: str, corner: str, clock: str, data: str, kind: str) -> dict:
    """The same figures from the kit's own Liberty, where it has them (None elsewhere)."""
    text = kit.require_file(kit.STDCELL_LIB[corner], "kit Liberty").read_text()
    out = {"ck_q_ps": {}, "setup_ps": {}, "hold_ps": {}, "leakage_pw": None, "pin_cap_ff": {}, "area_um2": None}
    arcs = ["rising_edge"] + (["combinational"] if kind == "latch" else [])
    for arc in arcs:
        pin = clock if arc == "rising_edge" else data
        try:
            out["ck_q_ps"][arc] = {q: _r(table_at(*_kit_table(cell, corner, pin, arc, f"cell_{q}")) * 1e3)
                                   for q in ("rise", "fall")}
        except kit.KitError:
            pass
    edge = "falling" if kind == "latch" else "rising"
    for check in ("setup", "hold"):
        try:
            vals = {}
            for d in ("rise", "fall"):
                i1, i2, v = kit_liberty_table(cell, corner, clock, f"{check}_{edge}", f"{d}_constraint")
                vals[d] = _r(v[0][0] * 1e3)
            out[f"{check}_ps"][edge] = vals
        except kit.KitError:
            pass
    start = text.find(f"cell ({cell})")
    if start < 0:
        start = text.find(f'cell ("{cell}")')
    if start >= 0:
        end = text.find("\n  cell (", start + 1)
        body = text[start: end if end > 0 else None]
        out["area_um2"] = _num(body, "area :", 3)
        out["leakage_pw"] = _num(body, "cell_leakage_power :", 1)
        for pin in (clock, data):
            at = body.find(f"pin ({pin})")
            if at < 0:
                at = body.find(f'pin ("{pin}")')
            if at >= 0:
                cap = _num(body[at:], "capacitance :", 6)
                out["pin_cap_ff"][pin] = None if cap is None else _r(cap * 1e3, 2)
    return out


def _kit_table(cell, corner, pin, arc, table):
    i1, i2, v = kit_liberty_table(cell, corner, pin, arc, table)
    return v, i1, i2, REF_SLEW, REF_LOAD


def _num(body: str, key: str, nd: int):
    at = body.find(key)
    if at < 0:
        return None
    try:
        return round(float(body[at + len(key):].split(";")[0]), nd)
    except ValueError:
        return None


# --- schematic counts (Table I) ------------------------------------------------------------------

def clock_load_of(schematic, clock: str) -> tuple[int, int, list[str]]:
    """(transistors, clock load, clock nets) of a schematic (netlist.Subckt).

    Transistors: devices times their multiplier m (fingers are one transistor). Clock load: the
    transistors whose gate is on a clock net. Clock nets: the clock pin, and every net driven only
    by inverters from a clock net (each device with a drain/source on the net has its gate on a
    clock net and its other end on VDD or VSS, with at least one NMOS and one PMOS): the local
    clock buffers and inverted clocks, the way Table I of the paper counts the clock load."""
    devices = schematic.devices
    clock_nets = {clock}
    supplies = {"VDD", "VSS"}
    changed = True
    while changed:
        changed = False
        nets = {n for d in devices for n in (d.drain, d.source)} - clock_nets - supplies
        for net in sorted(nets):
            drivers = [d for d in devices if net in (d.drain, d.source)]
            inverter = drivers and all(d.gate in clock_nets and ({d.drain, d.source} - {net}) <= supplies
                                       and {d.drain, d.source} != {net} for d in drivers)
            if inverter and {d.model for d in drivers} == {"sg13_lv_nmos", "sg13_lv_pmos"}:
                clock_nets.add(net)
                changed = True
    transistors = sum(d.m for d in devices)
    load = sum(d.m for d in devices if d.gate in clock_nets)
    return transistors, load, sorted(clock_nets)


def clock_gate_width(schematic, clock_nets) -> float:
    """Gate width (um, times m) on the clock nets: the clock load when the devices are not all of
    the minimum size."""
    return round(sum(d.w * d.m for d in schematic.devices if d.gate in set(clock_nets)), 3)


def _cell_info(name: str, meta: dict) -> dict:
    """lab, transistors, clock_load of a library cell: meta first, else the library and schematic."""
    given = dict((meta.get("cells") or {}).get(name, {}))
    if {"lab", "transistors", "clock_load"} <= given.keys():
        return given
    from .. import library
    from ..netlist import read_schematic
    try:
        info = library.cell(name)
    except library.LibraryError:
        return {"lab": given.get("lab"), "transistors": given.get("transistors"),
                "clock_load": given.get("clock_load")}
    schematic = Path(given.get("schematic") or info.schematic)
    sch = read_schematic(schematic, name) if schematic.exists() else None
    count = clock_load_of(sch, info.clock) if sch else (None, None, [])
    width = clock_gate_width(sch, count[2]) if sch else None
    return {"lab": given.get("lab", info.lab), "transistors": given.get("transistors", count[0]),
            "clock_load": given.get("clock_load", count[1]), "clock_nets": count[2],
            "clock_gate_um": given.get("clock_gate_um", width)}


# --- the report ----------------------------------------------------------------------------------

def _power_at_same_rate(r) -> dict:
    """Power at the data rate of a single-edge flop at ENERGY_FREQ: a DET at half the clock."""
    e = r.energy["25pct_half_clock" if r.kind == "detff" else "25pct"]
    return {"clock_mhz": _r(e["clock_mhz"], 1), "data_mbps": _r(e["data_mbps"], 1),
            "vdd_uw": _r(e["vdd_uw"], 3), "clock_source_uw": _r(e["clock_source_uw"], 3),
            "total_uw": _r(e["total_uw"], 3),
            "fj_per_bit": _r(e["total_uw"] / e["data_mbps"] * 1e3, 2)}


def kit_setup_hold_vs_liberty(kit_results: dict) -> dict:
    """Our setup/hold of the kit cells minus the kit Liberty, at every point of our tables: the
    largest difference where data and clock both ramp fast (the comparable point) and elsewhere."""
    out = {}
    for cell in sorted(kit_results):
        for corner in [c for c in CORNER_ORDER if c in kit_results[cell]]:
            r = kit_results[cell][corner]
            fast, other = [], []
            for c in r.constraints:
                for table in ("rise_constraint", "fall_constraint"):
                    try:
                        i1, i2, theirs = kit_liberty_table(cell, corner, r.clock, c.timing_type, table)
                    except kit.KitError:
                        continue
                    for a, ds in enumerate(c.index_1):
                        for b, cs in enumerate(c.index_2):
                            if ds not in i1 or cs not in i2:
                                continue
                            diff = (getattr(c, table)[a][b] - theirs[i1.index(ds)][i2.index(cs)]) * 1e3
                            point = {"check": c.timing_type, "data": table.split("_")[0], "data_slew_ns": ds,
                                     "clock_slew_ns": cs, "difference_ps": _r(diff)}
                            (fast if ds == cs == min(c.index_1) else other).append(point)
            if not fast and not other:
                continue
            worst = max(other, key=lambda p: abs(p["difference_ps"])) if other else None
            out.setdefault(cell, {})[corner] = {
                "fast_slews_max_abs_ps": max(abs(p["difference_ps"]) for p in fast) if fast else None,
                "large_slews_max_abs_ps": abs(worst["difference_ps"]) if worst else None,
                "large_slews_worst_point": worst, "points": fast + other}
    return out


def figures(cells_results: dict, kit_results: dict, meta: dict) -> dict:
    """Everything write_figures writes, as one dict."""
    data = {"conditions": dict(CONDITIONS), "cells": {}, "kit": {}, "det_same_data_rate": [], "table_i": [],
            "kit_setup_hold_vs_liberty": kit_setup_hold_vs_liberty(kit_results)}
    info = {}
    for name in sorted(cells_results):
        info[name] = _cell_info(name, meta)
        data["cells"][name] = {"lab": info[name]["lab"],
                               **{c: headline(cells_results[name][c]) for c in CORNER_ORDER if c in cells_results[name]}}
    for name in sorted(kit_results):
        data["kit"][name] = {c: headline(kit_results[name][c]) for c in CORNER_ORDER if c in kit_results[name]}

    kinds = {name: next(iter(v.values())).kind for name, v in cells_results.items()}
    flops = sorted(n for n in kit_results if next(iter(kit_results[n].values())).kind in ("dff", "detff"))
    rows = [(n, "kit", kit_results[n]) for n in flops]
    rows += [(n, info[n]["lab"], cells_results[n]) for n in sorted(cells_results) if kinds[n] in ("dff", "detff")]
    for corner in CORNER_ORDER:
        for name, lab, res in rows:
            if corner in res:
                data["det_same_data_rate"].append({"cell": name, "lab": lab, "corner": corner,
                                                   "kind": res[corner].kind, **_power_at_same_rate(res[corner])})
    for corner in CORNER_ORDER:
        for name in sorted(n for n in cells_results if kinds[n] == "detff"):
            r = cells_results[name].get(corner)
            if r is None:
                continue
            h = headline(r)
            e = r.energy["25pct"]
            t_cq = ck_q_worst_ps(h)
            data["table_i"].append({
                "cell": name, "corner": corner, "transistors": info[name]["transistors"],
                "clock_load": info[name]["clock_load"], "clock_gate_um": info[name].get("clock_gate_um"),
                "ck_q_ps": t_cq,
                "clock_mhz": _r(e["clock_mhz"], 1), "data_activity": e["data_activity"],
                "internal_power_uw": _r(e["vdd_uw"], 3), "clock_source_uw": _r(e["clock_source_uw"], 3),
                "total_power_uw": _r(e["total_uw"], 3), "leakage_pw": h["leakage_pw"],
                "pdp_fj": _r(t_cq * e["total_uw"] * 1e-3, 3)})
    data["det_references"] = det_references(data)
    data["meta"] = meta
    return data


DET_REFERENCES = ("sg13g2_dfrbp_1", KIT_DET)   # what a user would use instead of our DET cells


def det_references(data: dict) -> list[dict]:
    """Every dual-edge cell beside the references (the kit's single-edge flop and the DET built of
    kit cells), at each corner: area, data rate, energy per bit, clock pin and the ratios."""
    def figures_of(group, name, corner):
        h = data[group][name][corner]
        per_bit = next(r["fj_per_bit"] for r in data["det_same_data_rate"] if r["cell"] == name and r["corner"] == corner)
        return {"area_um2": h["area_um2"], "data_mbps": h["toggle"]["data_mbps"], "fj_per_bit": per_bit,
                "clock_pin_ff": h["pin_cap_ff"].get("CLK")}

    refs = [r for r in DET_REFERENCES if r in data["kit"]]
    out = []
    for corner in CORNER_ORDER:
        ref = {r: figures_of("kit", r, corner) for r in refs if corner in data["kit"][r]}
        dets = [("kit", KIT_DET)] if KIT_DET in data["kit"] else []
        dets += [("cells", n) for n, v in data["cells"].items() if any(t["cell"] == n and t["kind"] == "detff"
                                                                          for t in data["det_same_data_rate"])]
        for group, name in dets:
            if corner not in data[group][name]:
                continue
            row = {"cell": name, "corner": corner, **figures_of(group, name, corner)}
            for r, f in ref.items():
                row[f"vs_{r}"] = {k: _r(row[k] / f[k], 2) for k in ("area_um2", "data_mbps", "fj_per_bit")}
            out.append(row)
    return out


def _f(x, nd=1) -> str:
    if x is None:
        return "-"
    if isinstance(x, bool):
        return "yes" if x else "no"
    return f"{x:.{nd}f}"


def _edges(h: dict, key: str) -> str:
    parts = []
    for edge, rf in h[key].items():
        label = "" if len(h[key]) == 1 else f"{edge[0].upper()}: "
        parts.append(f"{label}{_f(rf['rise'])} / {_f(rf['fall'])}")
    return "; ".join(parts) or "-"


def _arcs(h: dict) -> str:
    return "; ".join(f"{ARC_NAMES[a]} {_f(rf['rise'])} / {_f(rf['fall'])}" for a, rf in h["ck_q_ps"].items())


def markdown(data: dict) -> str:
    c = data["conditions"]
    lines = ["# Library figures", "",
             "Generated by the flow from the characterization results (`avantlatch.views.figures`); "
             "do not edit. Lab cells are simulated from their extracted netlists (build/pex), the kit "
             "cells from the kit's schematic netlists, with the very same benches.", "",
             "Conditions:", ""]
    lines += [f"- {k}: {v}" for k, v in c.items()]
    lines += ["", "## Cells", "",
              "| cell | lab | corner | area um2 | CK->Q rise / fall ps | setup ps (D rise / fall) | "
              "hold ps (D rise / fall) | max clock MHz | max data Mb/s | clock energy VDD fJ/cycle | "
              "clock energy clock source fJ/cycle | leakage pW |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    groups = [(n, v.get("lab") or "-", v) for n, v in data["cells"].items()]
    groups += [(n, "kit", v) for n, v in data["kit"].items()]
    for name, lab, per_corner in groups:
        for corner in CORNER_ORDER:
            h = per_corner.get(corner)
            if not h:
                continue
            t = h["toggle"]
            e = h["energy_25pct"]
            lines.append(f"| {name} | {lab} | {corner} | {_f(h['area_um2'], 2)} | {_arcs(h)} | "
                         f"{_edges(h, 'setup_ps')} | {_edges(h, 'hold_ps')} | "
                         f"{'>= ' if t['at_least'] else ''}{_f(t['clock_mhz'], 0)} | {_f(t['data_mbps'], 0)} | "
                         f"{_f(e['vdd_fj_per_cycle'], 2)} | {_f(e['clock_source_fj_per_cycle'], 2)} | "
                         f"{_f(h['leakage_pw'])} |")
    lines += ["", "A DET's setup / hold are given per capturing edge (R: rising, F: falling).", "",
              "## Dual-edge flip-flops at the same data rate", "",
              f"Power at {ENERGY_FREQ / 1e6:g} Mb/s, {ENERGY_ACTIVITY:.0%} data activity, Q load "
              f"{ENERGY_LOAD * 1e12:g} pF: a DET clocked at {ENERGY_FREQ / 2e6:g} MHz beside single-edge "
              f"flops clocked at {ENERGY_FREQ / 1e6:g} MHz. Total = VDD + clock source; energy per bit = "
              "total / data rate.", "",
              "| cell | lab | corner | kind | clock MHz | data Mb/s | VDD uW | clock source uW | total uW | fJ/bit |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for row in data["det_same_data_rate"]:
        lines.append(f"| {row['cell']} | {row['lab']} | {row['corner']} | {row['kind']} | {_f(row['clock_mhz'], 0)} | "
                     f"{_f(row['data_mbps'], 0)} | {_f(row['vdd_uw'], 3)} | {_f(row['clock_source_uw'], 3)} | "
                     f"{_f(row['total_uw'], 3)} | {_f(row['fj_per_bit'], 2)} |")
    refs = [r for r in DET_REFERENCES if r in data["kit"]]
    lines += ["", "## Dual-edge flip-flops against what a user has", "",
              f"Each DET beside the kit's single-edge flop and {KIT_DET} (a DET of kit cells: sg13g2_dlhq_1, "
              "sg13g2_dllrq_1 with RESET_B high, sg13g2_mux2_1; schematic netlists, area summed), same benches: "
              "area, highest data rate, energy per bit at 25 % activity (the table above), clock pin "
              "capacitance; then each ratio to each reference.", "",
              "| cell | corner | area um2 | data Mb/s | fJ/bit | CLK fF | "
              + " | ".join(f"x {r}: area / rate / energy" for r in refs) + " |",
              "|---|---|---|---|---|---|" + "---|" * len(refs)]
    for row in data["det_references"]:
        ratios = [" / ".join(_f(row[f"vs_{r}"][k], 2) for k in ("area_um2", "data_mbps", "fj_per_bit"))
                  if f"vs_{r}" in row else "-" for r in refs]
        lines.append(f"| {row['cell']} | {row['corner']} | {_f(row['area_um2'], 2)} | {_f(row['data_mbps'], 0)} | "
                     f"{_f(row['fj_per_bit'], 2)} | {_f(row['clock_pin_ff'], 2)} | " + " | ".join(ratios) + " |")
    lines += ["", "## Table I for SG13G2 (dual-edge flip-flops)", "",
              "Columns and their conditions:", "",
              "- transistors: devices of the schematic times their multiplier m",
              "- clock load: transistors whose gate is on the clock pin or on a net driven only by "
              "inverters from the clock (local clock buffers / inverted clocks)",
              "- clock gate W: the gate width on those nets, um; divided by the narrowest contacted "
              f"device of the row ({TEMPLATE.min_contacted_width} um) it is the clock load in minimum-size devices",
              f"- CK->Q: the slower of Q rise / fall over both clock edges, {c['ck_q']}",
              f"- internal power: from the cell's VDD at the stated clock, {ENERGY_ACTIVITY:.0%} data activity, "
              f"Q load {ENERGY_LOAD * 1e12:g} pF",
              "- total power: internal + what the clock source delivers into the clock pin",
              "- leakage: mean over the static states",
              "- PDP = CK->Q x total power", "",
              "| cell | corner | transistors | clock load | clock gate W um | CK->Q ps | clock MHz | "
              "internal power uW | total power uW | leakage pW | PDP fJ |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in data["table_i"]:
        lines.append(f"| {row['cell']} | {row['corner']} | {_f(row['transistors'], 0)} | {_f(row['clock_load'], 0)} | "
                     f"{_f(row.get('clock_gate_um'), 2)} | {_f(row['ck_q_ps'])} | {_f(row['clock_mhz'], 0)} | {_f(row['internal_power_uw'], 3)} | "
                     f"{_f(row['total_power_uw'], 3)} | {_f(row['leakage_pw'])} | {_f(row['pdp_fj'], 3)} |")
    lines += ["", "## Setup and hold of the kit cells against the kit Liberty", "",
              "Both tables at the same (data slew, clock slew) points. Where data and clock both ramp fast "
              "the criteria are comparable and the test asserts 20 ps. Where a slew is large our push-out "
              "criterion (CK->Q at most 10 % longer) gives values that differ from the kit's by the amount "
              "below (measured, not asserted): the kit's criterion is not published.", "",
              "| kit cell | corner | fast slews: largest difference ps | large slews: largest difference ps | "
              "at (check, data, data slew, clock slew) |",
              "|---|---|---|---|---|"]
    for cell, per in data["kit_setup_hold_vs_liberty"].items():
        for corner, v in per.items():
            w = v["large_slews_worst_point"]
            at = (f"{w['check']}, D {w['data']}, {w['data_slew_ns']} ns, {w['clock_slew_ns']} ns, "
                  f"{w['difference_ps']:+.1f} ps") if w else "-"
            lines.append(f"| {cell} | {corner} | {_f(v['fast_slews_max_abs_ps'])} | "
                         f"{_f(v['large_slews_max_abs_ps'])} | {at} |")
    run = {k: v for k, v in data["meta"].items() if k != "cells"}
    lines += ["", "## Run", "", *(f"- {k}: {json.dumps(v, sort_keys=True)}" for k, v in run.items())] if run else []
    return "\n".join(lines) + "\n"


def _write(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


def write_figures(cells_results: dict, kit_results: dict, out_json: Path, out_md: Path, meta: dict | None = None):
    """reports/figures.json and reports/figures.md; returns (json path, md path)."""
    data = figures(cells_results, kit_results, dict(meta or {}))
    text = json.dumps(data, indent=1, sort_keys=True) + "\n"
    return _write(out_json, text), _write(out_md, markdown(data))

"""characterize(): all benches of one cell at one corner, in parallel ngspice processes."""
from __future__ import annotations

import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..kit import default_jobs
from . import benches as B
from .ngspice import check_kit, extract_subckt, prepare_rundir, write_atomic
from .spec import (CORNERS, CellResult, CellSpec, CharacterizationError, ConstraintArc, Corner,
                   TimingArc, constraint_slews, delay_loads, delay_slews)

NS, PF = B.NS, B.PF
KIT_DET = "kitdet_dlhq_dllrq_mux2"

KIT_CELLS = {
    # the comparison references of the datasheets, simulated from the kit's schematic netlists
    "sg13g2_dlhq_1": dict(kind="latch", clock="GATE", data="D", output="Q", ties={}),
    "sg13g2_dfrbp_1": dict(kind="dff", clock="CLK", data="D", output="Q", ties={"RESET_B": "VDD"}),
    # a dual-edge flop as a user builds one from kit cells: a latch open while CLK = 1 (captures at
    # the falling edge), one open while CLK = 0 (captures at the rising edge, RESET_B tied high),
    # and a MUX that passes the closed one (S = CLK: A1 while CLK = 1)
    KIT_DET: dict(kind="detff", clock="CLK", data="D", output="Q", ties={}),
}
KIT_DET_PARTS = (   # instance, kit cell, its pins in the order of the kit's .subckt line
    ("xh", "sg13g2_dlhq_1", "qh D CLK VDD VSS"),               # Q D GATE VDD VSS
    ("xl", "sg13g2_dllrq_1", "ql D CLK VDD VDD VSS"),          # Q D GATE_N RESET_B VDD VSS
    ("xm", "sg13g2_mux2_1", "Q qh ql CLK VDD VSS"),             # X A0 A1 S VDD VSS
)

EDGE_NAME = {"rise": "rising", "fall": "falling"}


def _corner(corner) -> Corner:
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {sorted(CORNERS)}")
    return CORNERS[corner]


def _when(spec: CellSpec, state) -> str:
    c, d, q = state
    return "&".join(("" if v else "!") + p for p, v in ((spec.clock, c), (spec.data, d), (spec.output, q)))


def characterize(spec: CellSpec, corner="typ", workdir: Path = Path("build/char"), jobs: int | None = None,
                 write_json: bool = True) -> CellResult:
    """Measure NLDM tables, setup/hold, pin capacitances, clock-pin energy, leakage, toggle rate
    and clock energy of `spec` at `corner`. Written to <workdir>/<cell>/<corner>.json as well."""
    corner = _corner(corner)
    jobs = jobs or default_jobs()
    check_kit()
    started = time.monotonic()
    rundir = prepare_rundir(Path(workdir) / spec.name / corner.name)
    json_path = Path(workdir) / spec.name / f"{corner.name}.json"
    json_path.unlink(missing_ok=True)          # a failed run must not leave an older result behind
    slews = [s * NS for s in delay_slews()]
    loads = [c * PF for c in delay_loads()]
    cslews = [s * NS for s in constraint_slews()]

    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=3) as drivers:
        sim = B.Sim(spec, corner, rundir, pool)
        searches = [B.ConstraintSearch(edge, check, ddir, ds, cs)
                    for edge in spec.capture_edges() for check in ("setup", "hold")
                    for ddir in ("rise", "fall") for ds in cslews for cs in cslews]
        nldm_jobs = B.nldm(sim, slews, loads)
        rows_job = drivers.submit(lambda: [interpret(fut) for fut, interpret in nldm_jobs])
        toggle_job = drivers.submit(B.toggle_rate, sim)
        leak_job = B.leakage(sim)
        energy_job = B.energy(sim)
        constraint_job = drivers.submit(
            lambda: B.constraint_searches(sim, searches, _reference(spec, rows_job.result(), slews, loads)))

        rows = rows_job.result()
        leak = leak_job[1](leak_job[0])
        energy = energy_job[1](energy_job[0])
        toggle = toggle_job.result()
        constraint_job.result()

    arcs = _timing_arcs(spec, rows)

    constraints = []
    for edge in spec.capture_edges():
        for check in ("setup", "hold"):
            tables = {}
            for ddir in ("rise", "fall"):
                tables[ddir] = [[float(next(s for s in searches if (s.edge, s.check, s.ddir, s.dslew, s.cslew)
                                         == (edge, check, ddir, ds, cs)).value / NS)
                                 for cs in cslews] for ds in cslews]
            constraints.append(ConstraintArc(spec.clock, f"{check}_{EDGE_NAME[edge]}",
                                             [s / NS for s in cslews], [s / NS for s in cslews],
                                             tables["rise"], tables["fall"]))

    cap_row = next(row for row in rows if "data_cap" in row)
    ck_all = [row["clock_cap"] for row in rows]
    d_all = cap_row["data_cap"]                       # (rise, fall) with the clock low, high
    pin_caps = {
        spec.clock: _caps(*cap_row["clock_cap"], [c[0] for c in ck_all], [c[1] for c in ck_all]),
        spec.data: _caps(float(np.mean([c[0] for c in d_all])), float(np.mean([c[1] for c in d_all])),
                         [c[0] for c in d_all], [c[1] for c in d_all]),
    }
    clock_power = {"index_1": [s / NS for s in slews],
                   "rise": [row["clock_energy"][0] / PF for row in rows],      # J / 1e-12 = pJ
                   "fall": [row["clock_energy"][1] / PF for row in rows]}
    leakage = {"states": [{"when": _when(spec, st), "value": p * 1e12} for st, p in leak],
               "cell_leakage_power": float(np.mean([p for _, p in leak])) * 1e12}

    notes = [
        *([f"dynamic cell: leakage {B.LEAK_QUIET_DYNAMIC / NS / 1e3:g} us after the clock stops, within its "
           f"hold time, over the states it keeps ({len(leak)} of {len(B.leakage_states(spec.kind))})"]
          if spec.dynamic else []),
        "NLDM: delay 50 % in to 50 % out, transition 20-80 %, linear input ramps (slew = 20-80 % time)",
        f"setup/hold: bisection to {B.RESOLUTION / 1e-12:g} ps at Q load {B.CONSTRAINT_LOAD / PF:g} pF; "
        "pass = Q takes the captured value with one 50 % crossing and CK->Q at most "
        f"{B.PUSH_OUT:.0%} longer than with data far from the edge"
        + ("; latch setup uses D->Q push-out, latch hold a Q glitch of at most 10 % VDD"
           if spec.kind == "latch" else ""),
        f"constraint tables {len(cslews)}x{len(cslews)} over data slew x clock slew at "
        f"{', '.join(f'{c / NS:g}' for c in cslews)} ns (points of the kit CONSTRAINT_4x4 index)",
        f"toggle rate: PRBS7 ({B.TOGGLE_BITS} bits), slews {B.FAST_SLEW / NS:g} ns, load {B.TOGGLE_LOAD / PF:g} pF, "
        f"Q beyond 80/20 % VDD before every next capture edge, period resolution {B.TOGGLE_RESOLUTION:.0%}: "
        f"{toggle['clock_mhz']:.0f} MHz clock, {toggle['data_mbps']:.0f} Mb/s",
        f"clock energy at {B.ENERGY_FREQ / 1e6:g} MHz, {B.ENERGY_ACTIVITY:.0%} data activity, load "
        f"{B.ENERGY_LOAD / PF:g} pF: {energy['25pct']['vdd_fj_per_cycle']:.2f} fJ/cycle from VDD, "
        f"{energy['25pct']['clock_source_fj_per_cycle']:.2f} fJ/cycle delivered by the clock source",
        f"input capacitance: charge delivered over an edge and its settling / VDD (clock: "
        f"{B.CAP_SLEW / NS:g} ns slew, range over all slews; data: {B.FAST_SLEW / NS:g} ns slew, "
        "mean over clock low and high)",
        "clock pin internal power: VDD energy per clock edge with D and Q static (leakage included)",
    ]
    if spec.kind == "detff":
        half = energy["25pct_half_clock"]
        notes.append(f"detff at {half['clock_mhz']:g} MHz (same {half['data_mbps']:g} Mb/s as a DFF at "
                     f"{B.ENERGY_FREQ / 1e6:g} MHz): {half['vdd_uw']:.2f} uW VDD + {half['clock_source_uw']:.2f} uW clock")

    result = CellResult(
        cell=spec.name, kind=spec.kind, corner=corner.name, process=corner.lib_section,
        voltage=corner.vdd, temperature=corner.temp, area=spec.area,
        clock=spec.clock, data=spec.data, output=spec.output,
        index_1=[s / NS for s in slews], index_2=[c / PF for c in loads],
        arcs=arcs, constraints=constraints, pin_capacitance=pin_caps, clock_power=clock_power,
        leakage=leakage, toggle=toggle, energy=energy, notes=notes,
        waveform=next(row["waveform"] for row in rows if "waveform" in row),
        runtime_s=round(time.monotonic() - started, 1),
        cpu_s={**{k: round(v, 1) for k, v in sorted(sim.cpu.items())}, "total": round(sum(sim.cpu.values()), 1)})
    if write_json:
        tmp = json_path.with_suffix(".json.tmp")
        tmp.write_text(json.dumps(result.to_json(), indent=1, sort_keys=True))
        tmp.replace(json_path)
    return result


def _timing_arcs(spec: CellSpec, rows) -> list[TimingArc]:
    """The NLDM rows (one per slew) as Liberty timing arcs, clock edges first."""
    arcs = []
    tags = sorted({tag[0] for row in rows for tag in row["arcs"]})
    for timing_type in tags:
        table = {}
        for qdir in ("rise", "fall"):
            table[f"cell_{qdir}"] = [_ns(row["arcs"][(timing_type, qdir)][0]) for row in rows]
            table[f"{qdir}_transition"] = [_ns(row["arcs"][(timing_type, qdir)][1]) for row in rows]
        related = spec.data if timing_type == "combinational" else spec.clock
        sense = "positive_unate" if timing_type == "combinational" else "non_unate"
        arcs.append(TimingArc(related, timing_type, sense, **table))
    order = {"rising_edge": 0, "falling_edge": 1, "combinational": 2}
    arcs.sort(key=lambda a: order[a.timing_type])
    return arcs


@dataclass
class DelayTables:
    """The NLDM delay and transition tables of one cell at one corner, nothing else."""
    cell: str
    corner: str
    index_1: list
    index_2: list
    arcs: list


def delay_tables(spec: CellSpec, corner="typ", workdir: Path = Path("build/char"),
                 jobs: int | None = None, slews=None) -> DelayTables:
    """Only the NLDM benches of characterize() (what a grader's bands and Liberty check need), at
    every index_1 slew or at ``slews`` (ns, points of index_1)."""
    corner = _corner(corner)
    check_kit()
    rundir = prepare_rundir(Path(workdir) / spec.name / corner.name / "nldm")
    if slews is not None and any(s not in delay_slews() for s in slews):
        raise CharacterizationError(f"slews {slews} are not all NLDM index_1 points {delay_slews()}")
    slews = [s * NS for s in (delay_slews() if slews is None else slews)]
    loads = [c * PF for c in delay_loads()]
    with ThreadPoolExecutor(max_workers=jobs or default_jobs()) as pool:
        sim = B.Sim(spec, corner, rundir, pool)
        rows = [interpret(fut) for fut, interpret in B.nldm(sim, slews, loads)]
    return DelayTables(spec.name, corner.name, [s / NS for s in slews], [c / PF for c in loads],
                       _timing_arcs(spec, rows))


def _reference(spec: CellSpec, rows, slews, loads):
    """ref_of(search) for the push-out criterion: the NLDM delay at the search's slew and
    CONSTRAINT_LOAD (CK->Q of the capturing edge; latch setup: D->Q)."""
    j = loads.index(B.CONSTRAINT_LOAD)

    def ref_of(cs):
        captured = cs.ddir if cs.check == "setup" else ("fall" if cs.ddir == "rise" else "rise")
        if spec.kind == "latch":
            if cs.check == "hold":
                return None
            return rows[slews.index(cs.dslew)]["arcs"][("combinational", captured)][0][j]
        return rows[slews.index(cs.cslew)]["arcs"][(f"{EDGE_NAME[cs.edge]}_edge", captured)][0][j]

    return ref_of


def _ns(values) -> list:
    if any(v is None for v in values):
        raise CharacterizationError("incomplete NLDM row")
    return [v / NS for v in values]


def _caps(rise, fall, rise_all, fall_all) -> dict:
    return {"capacitance": (rise + fall) / 2 / PF, "rise_capacitance": rise / PF, "fall_capacitance": fall / PF,
            "rise_capacitance_range": [min(rise_all) / PF, max(rise_all) / PF],
            "fall_capacitance_range": [min(fall_all) / PF, max(fall_all) / PF]}


def load_result(workdir: Path, cell: str, corner: str) -> CellResult:
    return CellResult.from_json(json.loads((Path(workdir) / cell / f"{corner}.json").read_text()))


# --- the kit's own flops as references ------------------------------------------------------------

def kit_cell_area(name: str) -> float:
    text = kit.require_file(kit.STDCELL_LIB["typ"], "kit Liberty").read_text()
    m = re.search(r"cell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{\s*area\s*:\s*([\d.]+)", text)
    if not m:
        raise kit.KitError(f"{name} not in {kit.STDCELL_LIB['typ']}")
    return float(m.group(1))


def kit_cell_spec(name: str, workdir: Path = Path("build/char"), corner: str | None = None) -> CellSpec:
    """CellSpec of a kit flop whose schematic .subckt is copied from kit.STDCELL_SPICE into
    <workdir>/kit/ (into a folder of the corner's own when given: runs at two corners at once
    never write one file). KIT_DET is its parts' schematics and a .subckt that wires them; its
    area is theirs summed."""
    if name not in KIT_CELLS:
        raise ValueError(f"{name}: not a known kit reference cell ({sorted(KIT_CELLS)})")
    folder = Path(workdir) / "kit" / (corner or "")
    source = kit.require_file(kit.STDCELL_SPICE, "kit stdcell spice")
    if name == KIT_DET:
        parts = sorted({cell for _, cell, _ in KIT_DET_PARTS})
        texts = [extract_subckt(source, cell, folder / f"{cell}.spice").read_text() for cell in parts]
        wrapper = [f"* {name}: a dual-edge flop of kit cells (avantlatch.characterize.core.KIT_DET_PARTS)",
                   f".subckt {name} D CLK Q VDD VSS",
                   *(f"{inst} {pins} {cell}" for inst, cell, pins in KIT_DET_PARTS), ".ends"]
        netlist = write_atomic(folder / f"{name}.spice", "".join(texts) + "\n".join(wrapper) + "\n")
        area = round(sum(kit_cell_area(cell) for _, cell, _ in KIT_DET_PARTS), 4)
    else:
        netlist = extract_subckt(source, name, folder / f"{name}.spice")
        area = kit_cell_area(name)
    return CellSpec(name=name, netlist=netlist, subckt=name, area=area, **KIT_CELLS[name])


def characterize_kit_cell(name: str, corner="typ", workdir: Path = Path("build/char"),
                          jobs: int | None = None) -> CellResult:
    corner = _corner(corner)
    return characterize(kit_cell_spec(name, workdir, corner.name), corner, workdir=workdir, jobs=jobs)


def kit_liberty_table(cell: str, corner: str, related_pin: str, timing_type: str, table: str):
    """(index_1, index_2, values) of one table of the kit's Liberty, e.g. cell_rise of CLK rising_edge."""
    text = kit.require_file(kit.STDCELL_LIB[corner], "kit Liberty").read_text()
    start = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not start:
        raise kit.KitError(f"{cell} not in {kit.STDCELL_LIB[corner]}")
    end = text.find("\n  cell (", start.end())
    body = text[start.end(): end if end > 0 else None]
    for m in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        chunk = body[m.end(): m.end() + 20000]
        chunk = chunk[: chunk.find("timing ()")] if "timing ()" in chunk else chunk
        if f'related_pin : "{related_pin}"' in chunk and f"timing_type : {timing_type};" in chunk:
            t = re.search(table + r"\s*\([^)]*\)\s*\{(.*?)\}", chunk, re.S)
            if not t:
                continue
            idx = [[float(v) for v in s.split(",")] for s in re.findall(r'index_\d\s*\(\s*"([^"]*)"', t.group(1))]
            rows = re.findall(r'"([-\d.,\se+]+)"', t.group(1).split("values")[1])
            values = [[float(v) for v in r.split(",")] for r in rows]
            return idx[0], idx[1], values
    raise kit.KitError(f"{cell}: no {table} for {related_pin} {timing_type} in the kit Liberty")


# --- headline figures ------------------------------------------------------------------------------

REF_SLEW = 0.0186           # ns: the kit's fastest index point ...
REF_LOAD = 0.01             # pF: ... and a load of a few gates, where TOOLCHAIN.md quotes the kit flops


def table_at(table, index_1, index_2, x: float, y: float) -> float:
    """Bilinear interpolation of a 2-D Liberty table (clamped to its index range)."""
    return float(np.interp(x, index_1, [np.interp(y, index_2, row) for row in table]))


def summary(r: CellResult, slew: float = REF_SLEW, load: float = REF_LOAD) -> dict:
    """Headline figures: CK->Q (and latch D->Q) rise/fall at (slew, load), setup/hold at the
    fastest slews (worse of data rise/fall), toggle rate, clock energy, leakage, pin caps."""
    out = {"cell": r.cell, "corner": r.corner, "at": f"slew {slew} ns, load {load} pF", "runtime_s": r.runtime_s,
           "ngspice_cpu_s": r.cpu_s.get("total")}
    for a in r.arcs:
        key = {"rising_edge": "ck_q_rising_edge", "falling_edge": "ck_q_falling_edge",
               "combinational": "d_q"}[a.timing_type]
        out[key + "_ps"] = (round(table_at(a.cell_rise, r.index_1, r.index_2, slew, load) * 1e3, 1),
                            round(table_at(a.cell_fall, r.index_1, r.index_2, slew, load) * 1e3, 1))
    for c in r.constraints:
        out[c.timing_type + "_ps"] = round(max(c.rise_constraint[0][0], c.fall_constraint[0][0]) * 1e3, 1)
    out["toggle_mhz"] = round(r.toggle["clock_mhz"], 0)
    out["data_rate_mbps"] = round(r.toggle["data_mbps"], 0)
    for name, e in r.energy.items():
        out[f"energy_{name}"] = {"clock_mhz": e["clock_mhz"], "vdd_fj_per_cycle": round(e["vdd_fj_per_cycle"], 2),
                                 "clock_source_fj_per_cycle": round(e["clock_source_fj_per_cycle"], 2),
                                 "total_uw": round(e["total_uw"], 3)}
    out["leakage_pw"] = round(r.leakage["cell_leakage_power"], 1)
    out["cap_ff"] = {p: round(c["capacitance"] * 1e3, 2) for p, c in r.pin_capacitance.items()}
    return out


# --- one Liberty arc simulated again --------------------------------------------------------------

ARC_RECHECK_TOLERANCE = 0.10       # a committed table entry must be within 10 % of a fresh simulation


def liberty_delay(lib_text: str, cell: str, clock: str, output: str, timing_type: str, table: str,
                  slew: float, load: float) -> float:
    """The delay (ns) a Liberty text gives for one arc of ``cell`` at a point of its index."""
    from ..views.liberty import index_point, parse_liberty, table_values

    for pin in (parse_liberty(lib_text).find("cell", cell) or [None])[0].find("pin", output):
        for t in pin.find("timing"):
            if t.attrs.get("related_pin") == clock and t.attrs.get("timing_type") == timing_type:
                idx1, idx2, values = table_values(t.find(table)[0])
                point = index_point(idx1, idx2, slew, load)
                if point is None:
                    break
                return values[point[0]][point[1]]
    raise CharacterizationError(f"no {timing_type} {table} arc {clock} -> {output} of {cell} in the Liberty")


@dataclass(frozen=True)
class ArcPoint:
    """One clock-to-Q table entry: the arc, the table and its index point."""
    timing_type: str     # rising_edge / falling_edge
    table: str           # cell_rise / cell_fall
    slew: float          # ns
    load: float          # pF


def choose_arc(spec: CellSpec, rng) -> ArcPoint:
    """One clock-to-Q table entry of ``spec`` drawn at random (``rng``: a random.Random, so that a
    run repeats from its seed)."""
    return ArcPoint(rng.choice([f"{EDGE_NAME[e]}_edge" for e in spec.launch_edges()]),
                    rng.choice(["cell_rise", "cell_fall"]), rng.choice(delay_slews()), rng.choice(delay_loads()))


def recheck_arc(spec: CellSpec, corner: str, lib_text: str, point: ArcPoint, workdir: Path) -> dict:
    """Simulate one clock-to-Q table entry of ``spec`` again on the cell's netlist and compare it
    with what a Liberty text gives there. Returns the point, both values and whether they agree
    within ARC_RECHECK_TOLERANCE."""
    timing_type, table, slew, load = point.timing_type, point.table, point.slew, point.load
    listed = liberty_delay(lib_text, spec.name, spec.clock, spec.output, timing_type, table, slew, load)
    corner = _corner(corner)
    rundir = prepare_rundir(Path(workdir) / spec.name / corner.name / "recheck")
    with ThreadPoolExecutor(max_workers=1) as pool:
        sim = B.Sim(spec, corner, rundir, pool)
        (fut, interpret), = B.nldm(sim, [slew * NS], [load * PF])
        row = interpret(fut)
    simulated = row["arcs"][(timing_type, table.split("_")[1])][0][0] / NS
    off = abs(listed - simulated) / simulated
    return {"cell": spec.name, "corner": corner.name, "arc": f"{spec.clock} {timing_type} -> {spec.output} {table}",
            "slew_ns": slew, "load_pf": load, "liberty_ns": listed, "simulated_ns": round(simulated, 5),
            "off": off, "ok": off <= ARC_RECHECK_TOLERANCE}

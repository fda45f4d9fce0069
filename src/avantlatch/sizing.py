"""A sizing study on a cell's schematic: candidate device lists, each simulated with the library's own
benches (toggle rate and energy at 25 % data activity, ``characterize.benches``) on the schematic
with the wiring capacitance of the cell's last extraction, the points tried and their front.

A lab's ``sizing.py`` holds the data (its topologies, the device groups it scales, the start point
and the rule that picks the point it builds) and calls :func:`run_study`; ``make sizing LAB=<lab>``
runs it. Why not simulate the extraction itself: a candidate has other widths and other nets than
the layout that was extracted. What carries over is how much wire a net gets per device terminal
it connects, and that is what :class:`Wiring` takes from the extraction:

- each net's capacitance in the extraction (its C-cards summed, a coupling capacitance counted on
  both of its nets as if it were to ground) divided by the number of device terminals on the net
  there: a capacitance per terminal, multiplied by the candidate's terminal count on that net;
- a net the extraction does not have takes the per-terminal value of the net the lab names for it
  (a net that crosses the cell like one that did), else the mean of the extraction's nets that
  stay inside the cell (all but the clock and the output);
- every device gets the junction areas and perimeters that our row template draws: a diffusion
  column shared by two fingers of one stack (a node with exactly two diffusion terminals) half
  the gate-to-gate space, any other the end of a finger to its contact's far edge.

Checked against the extraction it is built from: the schematic of ``al_detff_stspc_1`` before its
re-design (as committed at 7955cdf), with this model, toggled at 1087 MHz against 1077 MHz
extracted, and drew 40.3 / 39.2 fJ a cycle (VDD / clock source) against 41.9 / 39.7: typ 1.20 V
25 C, the model run for commit 23eeb93, the extraction's figures those of ``reports/figures.md`` at
7955cdf (``make lib``); ``labs/lab4_sdet/sizing.md``).

Counts, not seconds: a study is a fixed list of points and hill climbs of a fixed number of
steps at most, each step two candidates per scalable group; every point runs one toggle-rate
search and one energy deck; ngspice runs one thread a process, several points at once (``jobs``).
"""
from __future__ import annotations

import json
import re
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Callable

from . import kit, pex
from .characterize import benches as B
from .characterize.core import _corner, kit_cell_spec
from .characterize.ngspice import prepare_rundir, write_atomic
from .characterize.spec import CellSpec, CharacterizationError, delay_loads, delay_slews
from .netlist import SUPPLIES
from .template import TEMPLATE


@dataclass(frozen=True)
class Mos:
    """One finger stack as the schematic writes it: M<name> drain gate source bulk model w l."""
    name: str
    kind: str            # "n" | "p"
    drain: str
    gate: str
    source: str
    w: float             # um

    @property
    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"

    @property
    def bulk(self) -> str:
        return "VSS" if self.kind == "n" else "VDD"


WIDTH_STEP = 0.01      # um: candidate widths are rounded to this (twice the kit's grid)


def finger_max(kind: str) -> float:
    """The widest finger whose gate still takes a poly contact in the channel beside it (track 2
    below a PMOS, track 3 above an NMOS: the pad keeps Gat.d from the finger's Activ), whatever
    shares its column; a wider device is drawn as several fingers."""
    half = TEMPLATE.poly_pad / 2 + kit.rule("Gat.d")
    if kind == "n":
        return kit.snap(TEMPLATE.tracks[TEMPLATE.n_gate_track] - half - TEMPLATE.n_activ_bottom)
    return kit.snap(TEMPLATE.p_activ_top - TEMPLATE.tracks[TEMPLATE.p_gate_track] - half)


def width(w: float, kind: str) -> float:
    """A width rounded to WIDTH_STEP, from the narrowest contacted device to finger_max."""
    top = kit.snap(int(finger_max(kind) / WIDTH_STEP + 1e-9) * WIDTH_STEP)
    return min(max(kit.snap(round(w / WIDTH_STEP) * WIDTH_STEP), TEMPLATE.min_contacted_width), top)


def fingers(name: str, kind: str, drain: str, gate: str, source: str, w: float, inner: str = "") -> list[Mos]:
    """A device of total width ``w`` as equal finger stacks (M37a, M37b ...) no wider than
    finger_max; a single stack keeps its plain name. ``inner``: the node this device shares with its
    series partner, which each finger stack has of its own (p4a, p4b ...) as the layout draws it."""
    top = finger_max(kind)
    n = 1
    while w / n > top + 1e-9:
        n += 1
    each = width(w / n, kind)
    if n == 1:
        return [Mos(name, kind, drain, gate, source, each)]
    out = []
    for k in range(n):
        tag = "abcdefgh"[k]
        d, s = (x + tag if x == inner else x for x in (drain, source))
        out.append(Mos(f"{name}{tag}", kind, d, gate, s, each))
    return out


def schematic_text(name: str, ports: list[str], devices: list[Mos], comment: str = "") -> str:
    """The device list as a schematic of M-cards (the form of the labs' written ones)."""
    lines = [f"* {line}".rstrip() for line in comment.splitlines()] if comment else []
    lines.append(f".subckt {name} {' '.join(ports)}")
    for d in devices:
        lines.append(f"{d.name:<5}{d.drain:<5}{d.gate:<4}{d.source:<5}{d.bulk} {d.model} w={d.w:g}u l={kit.rule('Gat.a'):g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---- parasitics ----------------------------------------------------------------------------------
def _net(node: str) -> str:
    """Magic's sub-node name (CLK.t3, CLK.n0) -> its net (CLK)."""
    return node.split(".")[0]


@dataclass
class Wiring:
    """Wiring capacitance per device terminal of each net of an extraction (F)."""
    source: str
    per_terminal: dict
    local_mean: float
    crossing: tuple = ()

    @classmethod
    def from_extraction(cls, netlist: Path, subckt: str, crossing=("CLK", "Q")) -> "Wiring":
        """``crossing``: nets that cross the cell, left out of the mean that unknown nets take."""
        ports, body = pex._subckt_body(Path(netlist), subckt)
        caps, terms = Counter(), Counter()
        for card in body:
            words = card.split()
            if words[0][0].upper() == "C":
                value = pex.spice_number(words[3])
                for net in {_net(words[1]), _net(words[2])}:
                    caps[net] += value
            elif words[0][0].upper() == "X":
                for node in words[1:4]:
                    terms[_net(node)] += 1
        per = {n: caps[n] / terms[n] for n in caps if terms[n] and n not in SUPPLIES and not n.startswith("a_")}
        local = [v for n, v in per.items() if n not in crossing]
        if not local:
            raise pex.PexError(f"{netlist}: no inner net with wiring to learn from")
        return cls(str(netlist), dict(sorted(per.items())), sum(local) / len(local), tuple(crossing))

    @classmethod
    def from_result(cls, result: dict) -> "Wiring":
        """The wiring a study's result (sizing.json) records, to simulate one of its points again."""
        w = result["wiring"]
        return cls(w["extraction"], {n: v * 1e-15 for n, v in w["per_terminal_ff"].items()},
                   w["inner_net_mean_ff"] * 1e-15)

    def caps(self, devices: list[Mos], like: dict | None = None) -> dict:
        """net -> F for every signal net of ``devices`` that is not inside a series stack."""
        like = like or {}
        count = Counter()
        for d in devices:
            for n in {d.drain, d.gate, d.source}:
                count[n] += 1
        inner = stack_nodes(devices)
        out = {}
        for n, k in sorted(count.items()):
            if n in SUPPLIES or n in inner:
                continue
            per = self.per_terminal.get(n, self.per_terminal.get(like.get(n, ""), self.local_mean))
            out[n] = per * k
        return out


def stack_nodes(devices: list[Mos]) -> set:
    """Nodes between two fingers of a series stack: exactly two diffusion terminals of one kind
    (NMOS or PMOS), no gate, no supply."""
    kinds: dict[str, list[str]] = {}
    gates = {d.gate for d in devices}
    for d in devices:
        for n in (d.drain, d.source):
            kinds.setdefault(n, []).append(d.kind)
    return {n for n, k in kinds.items() if len(k) == 2 and len(set(k)) == 1 and n not in gates and n not in SUPPLIES}


def junction_lengths() -> tuple[float, float]:
    """Diffusion length (um) a finger gets on a column shared within a stack (half the gate-to-gate
    space) and on any other column (gate edge to the far edge of the contact's Activ)."""
    gate = TEMPLATE.gate_length
    shared = TEMPLATE.column_pitch - gate / 2
    end = TEMPLATE.column_pitch - gate / 2 + TEMPLATE.contact_activ_half
    return round(shared, 4), round(end, 4)


def simulation_netlist(name: str, ports: list[str], devices: list[Mos], caps: dict) -> str:
    """X-cards of the kit's PSP devices with junction geometry, and a grounded wiring capacitance on
    each net (``caps``, F)."""
    shared, end = junction_lengths()
    inner = stack_nodes(devices)
    lines = [f".subckt {name} {' '.join(ports)}"]
    for d in devices:
        geo = []
        for tag, node in (("d", d.drain), ("s", d.source)):
            length = shared if node in inner else end
            geo.append(f"a{tag}={d.w * length:.5f}p p{tag}={2 * (length + d.w):.4f}u")
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} w={d.w:g}u "
                     f"l={kit.rule('Gat.a'):g}u ng=1 m=1 {' '.join(geo)}")
    for n, c in caps.items():
        lines.append(f"Cw_{n} {n} VSS {c:.5e}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---- one point -------------------------------------------------------------------------------------
@dataclass
class Point:
    """One candidate: what it is and what the benches measured (typ)."""
    label: str
    topology: str
    params: dict
    devices: int = 0
    gate_um: float = 0.0            # total gate width
    clock_gate_um: float = 0.0      # gate width on the clock pin
    data_mbps: float = 0.0
    fj_per_bit: float = 0.0         # VDD + clock source, 25 % activity, at the data rate of ENERGY_FREQ
    vdd_fj: float = 0.0             # per clock cycle
    clock_fj: float = 0.0
    settles: bool = True            # Q settles into the largest Liberty load within the NLDM window
    step: int = 0                   # hill-climb step that made it (0: the fixed list)

    @property
    def key(self) -> tuple:
        return (self.topology, tuple(sorted(self.params.items())))


def evaluate(spec: CellSpec, corner: str, folder: Path, jobs: int = 2) -> dict:
    """Toggle rate and energy per bit of one netlist with the library's benches, and whether Q
    settles into the Liberty's largest load within the NLDM bench's window (at its fastest slew):
    a cell that does not cannot be characterized, whatever its figures."""
    c = _corner(corner)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sim = B.Sim(spec, c, prepare_rundir(folder), pool)
        energy_job = B.energy(sim)
        (nldm_fut, nldm_interpret), = B.nldm(sim, [min(delay_slews()) * B.NS], [max(delay_loads()) * B.PF])
        toggle = B.toggle_rate(sim)
        energy = energy_job[1](energy_job[0])
        try:
            nldm_interpret(nldm_fut)
            settles = True
        except CharacterizationError:
            settles = False
    e = energy["25pct_half_clock" if spec.kind == "detff" else "25pct"]
    per_cycle = e["vdd_fj_per_cycle"] + e["clock_source_fj_per_cycle"]
    bits = 2 if spec.kind == "detff" else 1
    return {"data_mbps": toggle["data_mbps"], "fj_per_bit": per_cycle / bits,
            "vdd_fj": e["vdd_fj_per_cycle"], "clock_fj": e["clock_source_fj_per_cycle"], "settles": settles}


def reference(name: str, corner: str, folder: Path, jobs: int = 2) -> dict:
    """The same figures of a kit cell (its schematic netlist), the study's yardstick."""
    return evaluate(kit_cell_spec(name, folder / "kit", corner), corner, folder / "kit" / name, jobs)


def pareto(points: list[Point]) -> list[Point]:
    """Points that settle and that no other such point beats on both data rate (higher) and energy
    per bit (lower), by rate."""
    points = [p for p in points if p.settles]
    front = [p for p in points
             if not any(q.data_mbps >= p.data_mbps and q.fj_per_bit <= p.fj_per_bit
                        and (q.data_mbps, q.fj_per_bit) != (p.data_mbps, p.fj_per_bit) for q in points)]
    return sorted(front, key=lambda p: p.data_mbps)


# ---- the study ------------------------------------------------------------------------------------
@dataclass
class Study:
    """What a lab's sizing.py declares.

    build(topology, params) -> [Mos] : the candidate's devices (drive 1)
    start: [(label, topology, params)] : the fixed list, simulated first
    walk(points, reference) -> the fixed points the hill climbs start from; groups: {param:
          [values]} a step may move one rung down or up; steps: how many steps a climb takes at most
    like: {new net: extracted net whose wiring per terminal it takes}
    """
    lab: str
    cell: str
    ports: list
    build: Callable
    start: list
    groups: dict
    steps: int
    walk: Callable
    like: dict = field(default_factory=dict)
    kind: str = "detff"
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    reference: str = "sg13g2_dfrbp_1"
    corner: str = "typ"


def candidate_spec(study: Study, folder: Path, devices: list[Mos], caps: dict) -> CellSpec:
    """A candidate's simulation netlist (written into ``folder``) as a CellSpec for the benches."""
    folder.mkdir(parents=True, exist_ok=True)
    path = write_atomic(folder / f"{study.cell}.spice", simulation_netlist(study.cell, study.ports, devices, caps))
    return CellSpec(study.cell, study.kind, study.clock, study.data, study.output, path, study.cell)


def _describe(study: Study, point: Point) -> Point:
    devices = study.build(point.topology, point.params)
    point.devices = len(devices)
    point.gate_um = round(sum(d.w for d in devices), 3)
    point.clock_gate_um = round(sum(d.w for d in devices if d.gate == study.clock), 3)
    return point


def merit(p: Point, ref: dict) -> float:
    """Data rate per energy, each against the reference: (rate / ref rate) / (energy / ref energy);
    0 for a point that does not settle. targets.toml's pair for drive 1 of lab 4 (1.5 x the rate at
    0.5 x the energy) is a merit of 3."""
    if not p.settles:
        return 0.0
    return (p.data_mbps / ref["data_mbps"]) / (p.fj_per_bit / ref["fj_per_bit"])


def run_study(study: Study, wiring: Wiring, workdir: Path, jobs: int) -> dict:
    """The fixed points, then from each point ``study.walk`` picks a hill climb of at most
    ``steps`` steps: each step simulates every group one rung down and one rung up and moves to
    the candidate of the highest merit, and stops where none is higher. Returns every point, the
    walks, the front and the reference."""
    workdir = Path(workdir)
    per_point = 2
    done: dict[tuple, Point] = {}

    def run_many(points: list[Point]) -> list[Point]:
        fresh = [p for p in points if p.key not in done]
        with ThreadPoolExecutor(max_workers=max(1, jobs // per_point)) as pool:
            futures = []
            for k, p in enumerate(fresh):
                devices = study.build(p.topology, p.params)
                folder = workdir / "points" / f"{len(done) + k:03d}"
                spec = candidate_spec(study, folder, devices, wiring.caps(devices, study.like))
                futures.append((p, pool.submit(evaluate, spec, study.corner, folder, per_point)))
            for p, fut in futures:
                for key, value in fut.result().items():
                    setattr(p, key, value if isinstance(value, bool) else round(value, 2))
                done[p.key] = _describe(study, p)
        return [done[p.key] for p in points]

    with ThreadPoolExecutor(max_workers=1) as pool:
        ref_job = pool.submit(reference, study.reference, study.corner, workdir, per_point)
        start = run_many([Point(label, topo, dict(params)) for label, topo, params in study.start])
        ref = ref_job.result()

    walks = []
    for here in study.walk(start, ref):
        if not here.settles:
            continue
        walk = [here]
        for step in range(1, study.steps + 1):
            candidates = []
            for group, rungs in study.groups.items():
                if group not in here.params:
                    continue
                k = rungs.index(here.params[group])
                for j in (k - 1, k + 1):
                    if 0 <= j < len(rungs):
                        candidates.append(Point(f"{here.topology} step {step}: {group} {rungs[k]} -> {rungs[j]}",
                                                here.topology, {**here.params, group: rungs[j]}, step=step))
            tried = run_many(candidates)
            best = max(tried, key=lambda p: merit(p, ref))
            if merit(best, ref) <= merit(here, ref):
                break
            here = best
            walk.append(here)
        walks.append([p.label for p in walk])
    points = list(done.values())
    return {"lab": study.lab, "cell": study.cell, "corner": study.corner, "reference": {"cell": study.reference, **ref},
            "wiring": {"extraction": Path(wiring.source).name,
                       "per_terminal_ff": {n: round(v * 1e15, 3) for n, v in wiring.per_terminal.items()},
                       "inner_net_mean_ff": round(wiring.local_mean * 1e15, 3), "like": study.like},
            "junction_um": dict(zip(("shared", "end"), junction_lengths())),
            "points": [asdict(p) for p in points],
            "walks": walks,
            "front": [p.label for p in pareto(points)]}


def points_of(result: dict) -> list[Point]:
    return [Point(**p) for p in result["points"]]


def read_json(path: Path) -> dict:
    return json.loads(Path(path).read_text())


def write_json(result: dict, path: Path) -> Path:
    return write_atomic(Path(path), json.dumps(result, indent=1, sort_keys=True) + "\n")


# ---- the report -------------------------------------------------------------------------------------
def markdown(result: dict, chosen: str, why: str) -> str:
    """The study report's generated section (sizing.md): conditions, the reference, every point
    (front and walk marked) and the point built, from a study's result (sizing.json)."""
    ref = result["reference"]
    points = points_of(result)
    front = set(result["front"])
    slowest = f"{max(delay_loads()):g} pF"
    walk = {label for w in result["walks"] for label in w}
    lines = [
        f"Generated by `make sizing LAB={result['lab']}` into `labs/{result['lab']}/sizing.json` and this section; "
        "do not edit it here.", "",
        f"Every point is drive 1 simulated at {result['corner']} with the library's own benches (toggle rate: "
        "the highest data rate with Q right; energy per bit at 25 % data activity, supply + clock source, "
        f"at the data rate of a single-edge flop at {B.ENERGY_FREQ / 1e6:g} MHz) on its schematic with the "
        f"wiring of the last extraction (`{result['wiring']['extraction']}`: per device terminal of each net; "
        f"a net it lacks takes the value of {', '.join(f'{k} <- {v}' for k, v in sorted(result['wiring']['like'].items()))}, "
        f"others the mean of its inner nets, {result['wiring']['inner_net_mean_ff']} fF) and the junctions of the "
        f"row template (shared stack column {result['junction_um']['shared']} um, other columns "
        f"{result['junction_um']['end']} um). Reference `{ref['cell']}` (kit schematic, same benches): "
        f"{ref['data_mbps']:.0f} Mb/s, {ref['fj_per_bit']:.1f} fJ/bit. A point counts only if Q settles into "
        f"the Liberty's largest load ({slowest}) within the NLDM bench's window; merit = (data rate / the "
        "reference's) / (energy per bit / the reference's).", "",
        "| point | devices | gate W um | CLK gate W um | data rate Mb/s | x ref | energy fJ/bit | x ref | merit | VDD / clock fJ a cycle | |",
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    for p in sorted(points, key=lambda p: (p.step, p.label)):
        mark = " ".join(m for m, on in (("**built**", p.label == chosen), ("front", p.label in front),
                                         ("walk", p.label in walk), ("Q does not settle", not p.settles)) if on)
        lines.append(f"| {p.label} | {p.devices} | {p.gate_um:.2f} | {p.clock_gate_um:.2f} | {p.data_mbps:.0f} | "
                     f"{p.data_mbps / ref['data_mbps']:.2f} | {p.fj_per_bit:.1f} | {p.fj_per_bit / ref['fj_per_bit']:.2f} | "
                     f"{merit(p, ref):.3f} | {p.vdd_fj:.1f} / {p.clock_fj:.1f} | {mark} |")
    lines += ["", f"The point built: **{chosen}**. {why}"]
    return "\n".join(lines) + "\n"

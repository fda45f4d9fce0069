"""Lab 4: the static true-single-phase-clock dual-edge flip-flop (SDET-TSPCFF, Bonetti, Teman and
Burg, section III), cells al_detff_stspc_{1,2,4}.

What is proven here, each by simulation (ngspice, kit PSP models), never by assertion:

* the schematic is the reconstruction the handout describes (36 devices M1..M36, 14 clocked);
* function: Q equals D sampled at every rising and every falling edge of a random pattern of
  200 edges, on the schematic and on the Magic RC extraction, typ 1.2 V 25 C and slow 1.08 V 125 C;
* each branch writes on its clock phase and holds on the other, and nothing fights the write:
  M5, M10, M11 (top) and M23, M28, M29 (bottom) carry only leakage while their branch writes;
* static hold: the clock stopped 1 us at each level while D toggles; Q, SNP and SNN hold;
* the SNP-to-DBP feedback (M4, and its dual M22) is needed: with M4's gate tied to VDD and M22's
  gate tied to VSS (tests/cases/lab4_sdet_nofb_1.spice: the devices stay, the feedback is cut),
  a 4 fC disturbance on DBP (DBN) during the hold flips the stored bit and Q; with the feedback
  the keeper restores the node and Q holds. A second bench shows the paper's own mechanism,
  leakage drift, at the sf corner: the unfed DBN drifts up until SNN flips.

The bench deck is tests/cases/lab4_sdet_tb.spice.j2; every run writes its waveforms under
build/lab4_sdet/tests/ (nothing is reused from an earlier run).
"""
from __future__ import annotations

import os
import random
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import networkx as nx
import numpy as np
import pytest
from networkx.algorithms import isomorphism

from avantlatch import kit, pex
from avantlatch.netlist import read_schematic, simulation_netlist

ROOT = Path(__file__).resolve().parents[1]
LAB = ROOT / "labs" / "lab4_sdet"
CASES = Path(__file__).parent / "cases"
BUILD = ROOT / "build" / "lab4_sdet" / "tests"
CELLS = ["al_detff_stspc_1", "al_detff_stspc_2", "al_detff_stspc_4"]
NOFB = CASES / "lab4_sdet_nofb_1.spice"          # drive 1 with M4 and M22 gates tied off
JOBS = max(1, os.cpu_count() or 1)

# corner: (section of cornerMOSlv.lib, VDD, temperature)
CORNERS = {"typ": ("mos_tt", 1.2, 25.0), "slow": ("mos_ss", 1.08, 125.0),
           "sf": ("mos_sf", 1.08, 125.0)}     # sf: slow NMOS, fast PMOS: leakage pulls DBN up
PORT_NODE = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}
SLEW = 50e-12                 # clock and data edges, 0-100 %
HALF = 2e-9                   # half clock period of the function bench (250 MHz, 500 Mb/s)
DISTURB_FC = 4.0              # charge of the disturbance in the feedback bench, fC
DISTURB_WIDTH = 100e-12


# ---- netlists ------------------------------------------------------------------------------
@dataclass
class Dut:
    """A netlist to simulate: the file, its subckt, port order and how to name internal nodes."""
    label: str
    netlist: Path
    cell: str
    ports: list
    nodes: dict = field(default_factory=dict)   # schematic net (lower case) -> node in the netlist

    def node(self, net: str) -> str:
        return f"xdut.{self.nodes.get(net.lower(), net.lower())}"


def schematic_dut(spice: Path) -> Dut:
    """The hand-written schematic as ngspice X-cards (the kit's devices are subcircuits)."""
    sch = read_schematic(spice)
    out = BUILD / "netlists" / f"{spice.stem}_sch.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(simulation_netlist(sch))
    return Dut(f"{sch.name} schematic", out, sch.name, sch.ports)


def _circuit(path: Path, cell: str, merge_resistors: bool):
    """Bipartite device/net graph; fingers (parallel devices) merged into one device of summed W."""
    ports = {p.lower() for p in pex.ports(path, cell)}
    parent: dict = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    if merge_resistors:   # a parasitic RC network is one net
        for card in Path(path).read_text().splitlines():
            words = card.split()
            if words and words[0][0].upper() == "R" and len(words) >= 3:
                a, b = find(words[1].lower()), find(words[2].lower())
                if a != b:
                    parent[b if a in ports else a] = a if a in ports else b
    widths, members = {}, {}
    for dev in pex.mos_devices(path, cell):
        g, d, s = (find(dev[t].lower()) for t in "gds")
        key = (dev["model"], g, frozenset((d, s)))
        widths[key] = widths.get(key, 0.0) + dev["w"]
        for t in "gds":
            members.setdefault(find(dev[t].lower()), set()).add(dev[t])
    graph = nx.Graph()
    for i, ((model, g, sd), w) in enumerate(sorted(widths.items(), key=str)):
        graph.add_node(i, label=f"{model} {w:.3f}")
        for role, net in [("g", g)] + [("sd", n) for n in sd]:
            graph.add_node(("net", net), label=f"port {net}" if net in ports else "net")
            if graph.has_edge(i, ("net", net)):
                graph.edges[i, ("net", net)]["role"] += "+" + role
            else:
                graph.add_edge(i, ("net", net), role=role)
    return graph, members


def net_map(extracted: Path, schematic: Path, cell: str) -> dict:
    """Schematic net -> a node of the extracted netlist on that net (found by graph isomorphism,
    ports fixed by name). Raises if the extraction is not the schematic."""
    ge, members = _circuit(extracted, cell, True)
    gs, _ = _circuit(schematic, cell, False)
    matcher = isomorphism.GraphMatcher(
        gs, ge, node_match=lambda a, b: a["label"] == b["label"],
        edge_match=lambda a, b: sorted(a["role"].split("+")) == sorted(b["role"].split("+")))
    if not matcher.is_isomorphic():
        raise AssertionError(f"{extracted} is not the schematic {schematic}")
    return {s[1]: sorted(members[e[1]])[0] for s, e in matcher.mapping.items() if isinstance(s, tuple)}


def _build_and_extract(cell: str) -> str:
    from avantlatch.build import build_cell
    _, gds = build_cell(LAB / cell, BUILD / "gds")
    return str(pex.extract(gds, cell, BUILD / "pex"))


def extracted_duts(cells) -> dict:
    """Build every cell from its lab sources and extract it with Magic (one process per cell)."""
    with ProcessPoolExecutor(min(JOBS, len(cells))) as pool:
        paths = dict(zip(cells, pool.map(_build_and_extract, cells)))
    duts = {}
    for cell, path in paths.items():
        path = Path(path)
        nodes = net_map(path, LAB / cell / f"{cell}.spice", cell)
        duts[cell] = Dut(f"{cell} extracted", path, cell, pex.ports(path, cell), nodes)
    return duts


# ---- benches -------------------------------------------------------------------------------
@dataclass
class Bench:
    name: str
    dut: Dut
    corner: str
    clk: list                  # [(time, level 0/1)]: the level holds until the next entry
    data: list
    tstop: float
    probes: list               # schematic net names (q, snp, ...) and raw ngspice vectors (@...)
    maxstep: str = "20p"
    inject: list = field(default_factory=list)   # (net, sign, charge C, time)


def _pwl(levels, vdd):
    points = [(0.0, levels[0][1] * vdd)]
    for t, level in levels[1:]:
        points += [(t, points[-1][1]), (t + SLEW, level * vdd)]
    return points


def _vector(dut: Dut, probe: str) -> str:
    if probe.startswith("@"):
        return probe
    return "v(q)" if probe == "q" else f"v({dut.node(probe)})"


def run(bench: Bench) -> dict:
    """Simulate; returns {'time': ..., probe: ..., 'vdd': VDD}. Errors name the bench and corner."""
    section, vdd, temp = CORNERS[bench.corner]
    work = BUILD / "sim" / bench.name
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.SPICEINIT, work / ".spiceinit")
    out = work / "waves.txt"
    out.unlink(missing_ok=True)
    template = jinja2.Template((CASES / "lab4_sdet_tb.spice.j2").read_text(), trim_blocks=True,
                               lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    vectors = [_vector(bench.dut, p) for p in bench.probes]
    inject = [(bench.dut.node(net), sign, charge / DISTURB_WIDTH, at, DISTURB_WIDTH)
              for net, sign, charge, at in bench.inject]
    deck = template.render(
        title=f"{bench.name}: {bench.dut.label}, {bench.corner}", lib_section=section, temp=temp,
        netlist=bench.dut.netlist.resolve(), vdd=vdd, clk=_pwl(bench.clk, vdd), data=_pwl(bench.data, vdd),
        connections=" ".join(PORT_NODE[p.upper()] for p in bench.dut.ports), cell=bench.dut.cell,
        cload="5f", tstop=bench.tstop, maxstep=bench.maxstep, out=out.name, probes=vectors, inject=inject)
    (work / "tb.spice").write_text(deck)
    env = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.PDK_ROOT)}
    proc = subprocess.run([kit.require_tool("ngspice"), "-b", "tb.spice"], cwd=work, env=env,
                          capture_output=True, text=True, timeout=3600)
    if proc.returncode != 0 or not out.exists():
        raise RuntimeError(f"{bench.name} ({bench.dut.label}, {bench.corner}): ngspice failed in {work}\n"
                           f"{(proc.stdout + proc.stderr)[-2000:]}")
    table = np.loadtxt(out, skiprows=1, ndmin=2)
    if table.shape[1] != len(vectors) + 1:
        raise RuntimeError(f"{bench.name}: {out} has {table.shape[1]} columns, expected {len(vectors) + 1}")
    if table[-1, 0] < bench.tstop * (1 - 1e-6):   # ngspice exits 0 even when it aborts the run
        raise RuntimeError(f"{bench.name} ({bench.dut.label}, {bench.corner}): the transient stopped at "
                           f"{table[-1, 0] * 1e9:.3f} ns of {bench.tstop * 1e9:.3f} ns; log:\n{proc.stdout[-1500:]}")
    result = {"time": table[:, 0], "vdd": vdd}
    result.update({p: table[:, i + 1] for i, p in enumerate(bench.probes)})
    return result


def run_all(benches: list) -> dict:
    with ThreadPoolExecutor(JOBS) as pool:
        return dict(zip([b.name for b in benches], pool.map(run, benches)))


# ---- stimuli and checks ----------------------------------------------------------------------
def random_pattern(edges: int = 200, seed: int = 1, warm: int = 2):
    """CLK toggles every HALF; D takes a new random bit half-way between edges (setup = hold =
    HALF/2). Returns clk, data, edge times, the bit D holds at each edge, tstop."""
    rng = random.Random(seed)
    n = edges + warm
    edge_t = [HALF * (k + 1) for k in range(n)]
    bits = [rng.randint(0, 1) for _ in range(n)]
    clk = [(0.0, 0)] + [(t, (k + 1) % 2) for k, t in enumerate(edge_t)]
    data = [(0.0, bits[0])] + [(edge_t[k] - HALF / 2, bits[k]) for k in range(1, n)]
    return clk, data, edge_t, bits, HALF * (n + 1)


def window(res, t0, t1, probe):
    t = res["time"]
    return res[probe][(t >= t0) & (t <= t1)]


def at_level(values, bit, vdd) -> bool:
    """Every sample within 10 % of the rail the bit names."""
    return bool(values.size) and (values.min() > 0.9 * vdd if bit else values.max() < 0.1 * vdd)


def edge_errors(res, edge_t, bits, first: int = 2, settle: float = 0.6) -> list:
    """Edges after which Q is not D-at-the-edge for the whole rest of the half period."""
    vdd, bad = res["vdd"], []
    for k in range(first, len(edge_t)):
        q = window(res, edge_t[k] + settle * HALF, edge_t[k] + HALF, "q")
        if not at_level(q, bits[k], vdd):
            bad.append((k, round(edge_t[k] * 1e9, 3), bits[k], float(q.min()), float(q.max())))
    return bad


def hold_pattern(stop: float = 1e-6, toggle: float = 100e-9):
    """Edges at 2, 4, 6 ns take D = 1, 0, 1; CLK then stays high for `stop` while D toggles every
    `toggle` (the top branch follows D, the bottom one and Q must hold 1); D = 0 at the falling
    edge, CLK stays low for `stop` while D toggles (Q and SNP must hold 0); then two more edges.
    Returns clk, data, the two stops (start, end, bit held), tstop."""
    clk = [(0.0, 0), (2e-9, 1), (4e-9, 0), (6e-9, 1)]
    data = [(0.0, 0), (1e-9, 1), (3e-9, 0), (5e-9, 1)]
    stops, t = [], 6e-9
    for level, bit in ((1, 1), (0, 0)):
        data += [(t + (k + 0.5) * toggle, (k + 1) % 2) for k in range(int(stop / toggle) - 1)]
        data.append((t + stop - 1e-9, 1 - bit))              # D at the edge that ends the stop
        stops.append((t, t + stop, bit))
        t += stop
        clk.append((t, 1 - level))
    clk += [(t + 2e-9, 1), (t + 4e-9, 0)]
    data += [(t + 1e-9, 1), (t + 3e-9, 0)]
    return clk, sorted(data), stops, t + 6e-9


def feedback_pattern(hold: float = 1e-6):
    """Phase A: CLK=1 writes D=0 into SNP, CLK falls, D rises (DBP floats at 1, M1 off), the clock
    stays low for `hold` and 4 fC is drawn out of DBP 100 ns into it: Q and SNP must stay 0.
    Phase B, the dual: CLK=0 writes D=1 into SNN, CLK rises, D falls (DBN floats at 0), the clock
    stays high and 4 fC is pushed into DBN: Q and SNN must stay 1."""
    a = 4e-9
    b = a + hold
    clk = [(0.0, 0), (1e-9, 1), (a, 0), (b, 1), (b + hold, 0)]
    data = [(0.0, 0), (a + 0.5e-9, 1), (b + 0.5e-9, 0)]
    inject = [("dbp", -1, DISTURB_FC * 1e-15, a + 100e-9), ("dbn", +1, DISTURB_FC * 1e-15, b + 100e-9)]
    phases = {"A: M4 holds DBP": (a + 0.5e-9, b, 0, "snp"), "B: M22 holds DBN": (b + 0.5e-9, b + hold, 1, "snn")}
    return clk, data, inject, phases, b + hold + 4e-9


def feedback_verdicts(res, phases) -> dict:
    """Phase -> (held, Q extreme, storage node extreme)."""
    out = {}
    for name, (t0, t1, bit, node) in phases.items():
        q, s = window(res, t0, t1, "q"), window(res, t0, t1, node)
        held = at_level(q, bit, res["vdd"]) and at_level(s, bit, res["vdd"])
        out[name] = (held, float(q.max() if bit == 0 else q.min()), float(s.max() if bit == 0 else s.min()))
    return out


def ids(device: str) -> str:
    """ngspice vector of the channel current of schematic device `device` (PSP through OSDI);
    of the devices probed here M5, M6, M10, M26 and M29 are PMOS, the others NMOS."""
    kind = "pmos" if device in ("M5", "M6", "M10", "M26", "M29") else "nmos"
    return f"@n.xdut.x{device.lower()}.nsg13_lv_{kind}[ids]"


CUT_OFF_WHILE_WRITING = {"top": ["M5", "M10", "M11"], "bottom": ["M23", "M28", "M29"]}
WRITERS = {"top": ["M6", "M8"], "bottom": ["M24", "M26"]}


# ---- fixtures --------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def schematic_runs():
    """Every schematic bench, run in parallel: function (3 drives x 2 corners, with the branch
    probes on drive 1), static hold, feedback with and without M4/M22, leakage drift at sf."""
    clk, data, edge_t, bits, tstop = random_pattern()
    hclk, hdata, stops, htstop = hold_pattern()
    fclk, fdata, inject, phases, ftstop = feedback_pattern()
    duts = {c: schematic_dut(LAB / c / f"{c}.spice") for c in CELLS}
    nofb = schematic_dut(NOFB)
    branch_probes = ["snp", "snn", "y", "yn"] + [
        ids(d) for side in ("top", "bottom") for d in CUT_OFF_WHILE_WRITING[side] + WRITERS[side]]
    benches = []
    for corner in ("typ", "slow"):
        for c in CELLS:
            probes = ["q"] + (branch_probes if c == CELLS[0] else [])
            benches.append(Bench(f"function_{c}_sch_{corner}", duts[c], corner, clk, data, tstop, probes))
        benches.append(Bench(f"hold_{CELLS[0]}_sch_{corner}", duts[CELLS[0]], corner, hclk, hdata, htstop,
                             ["q", "snp", "snn"], maxstep="50p"))
        for tag, dut in (("fb", duts[CELLS[0]]), ("nofb", nofb)):
            benches.append(Bench(f"feedback_{tag}_{corner}", dut, corner, fclk, fdata, ftstop,
                                 ["q", "snp", "snn", "dbp", "dbn"], maxstep="50p", inject=inject))
    lclk, ldata, lphase, ltstop = leakage_pattern()
    for tag, dut in (("fb", duts[CELLS[0]]), ("nofb", nofb)):
        benches.append(Bench(f"leakage_{tag}_sf", dut, "sf", lclk, ldata, ltstop, ["q", "snn", "dbn"], maxstep="1n"))
    results = run_all(benches)
    return {"results": results, "edges": (edge_t, bits), "stops": stops, "phases": phases, "leak": lphase}


def leakage_pattern(hold: float = 5e-6):
    """CLK=0 writes D=1 into SNN, CLK rises, D falls (M19 off: DBN floats at 0 unless M22 holds
    it), the clock stays high for `hold` with no disturbance at all."""
    a = 4e-9
    clk = [(0.0, 1), (1e-9, 0), (a, 1), (a + hold, 0)]
    data = [(0.0, 1), (a + 0.5e-9, 0)]
    return clk, data, (a + 0.5e-9, a + hold, 1, "snn"), a + hold + 4e-9


@pytest.fixture(scope="module")
def extracted_runs():
    """Function and static hold of every extracted cell, both corners; the feedback bench (with
    M4) on the extracted drive 1."""
    duts = extracted_duts(CELLS)
    clk, data, edge_t, bits, tstop = random_pattern()
    hclk, hdata, stops, htstop = hold_pattern()
    fclk, fdata, inject, phases, ftstop = feedback_pattern()
    benches = []
    for corner in ("typ", "slow"):
        for c in CELLS:
            benches.append(Bench(f"function_{c}_pex_{corner}", duts[c], corner, clk, data, tstop, ["q"]))
            benches.append(Bench(f"hold_{c}_pex_{corner}", duts[c], corner, hclk, hdata, htstop,
                                 ["q", "snp", "snn"], maxstep="50p"))
        benches.append(Bench(f"feedback_fb_pex_{corner}", duts[CELLS[0]], corner, fclk, fdata, ftstop,
                             ["q", "snp", "snn", "dbp", "dbn"], maxstep="50p", inject=inject))
    return {"results": run_all(benches), "edges": (edge_t, bits), "stops": stops, "phases": phases,
            "duts": duts}


# ---- the schematic is the reconstruction ----------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_the_reconstructed_topology(cell):
    sch = read_schematic(LAB / cell / f"{cell}.spice")
    devices = {d.name: d for d in sch.devices}
    assert sorted(devices, key=lambda n: int(n[1:])) == [f"M{i}" for i in range(1, 37)]
    assert sch.ports == ["D", "CLK", "Q", "VDD", "VSS"]
    clocked = sorted((d.name for d in sch.devices if d.gate == "CLK"), key=lambda n: int(n[1:]))
    assert clocked == ["M2", "M5", "M7", "M10", "M12", "M15", "M17",
                       "M20", "M23", "M25", "M28", "M30", "M33", "M35"]     # 7 per branch
    kind = {n: ("p" if d.model == "sg13_lv_pmos" else "n") for n, d in devices.items()}
    # the text of section III, device by device
    assert kind["M17"] == "p" and devices["M17"].gate == "CLK"              # cuts the pull-up of Q
    assert kind["M12"] == "n" and devices["M12"].gate == "CLK" and devices["M18"].gate in (
        devices["M12"].drain, devices["M12"].source)                       # pulls M18's gate down
    assert kind["M7"] == "n" and "SNP" in (devices["M8"].drain, devices["M8"].source)
    assert devices["M4"].gate == "SNP" and "DBP" in (devices["M4"].drain, devices["M4"].source)
    assert devices["M6"].gate == "DBP" and kind["M6"] == "p" and "SNP" in (devices["M6"].drain, devices["M6"].source)
    assert {devices[m].gate for m in ("M5", "M10")} == {"CLK"} and devices["M11"].gate == "Y"
    assert [kind[f"M{i}"] for i in range(1, 19)] == [
        {"p": "n", "n": "p"}[kind[f"M{i}"]] for i in range(19, 37)]        # the bottom branch is the dual
    for d in sch.devices:
        assert d.bulk == ("VDD" if d.model == "sg13_lv_pmos" else "VSS"), d.name


def test_failing_variant_differs_only_in_the_feedback():
    """The no-feedback schematic is drive 1 with M4's gate on VDD and M22's gate on VSS."""
    good = {d.name: d for d in read_schematic(LAB / CELLS[0] / f"{CELLS[0]}.spice").devices}
    bad = {d.name: d for d in read_schematic(NOFB).devices}
    assert good.keys() == bad.keys()
    differ = {n for n in good if good[n] != bad[n]}
    assert differ == {"M4", "M22"}
    assert bad["M4"].gate == "VDD" and bad["M22"].gate == "VSS"
    assert all(getattr(bad[n], a) == getattr(good[n], a) for n in differ for a in ("drain", "source", "w"))


# ---- function --------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_function_schematic(schematic_runs, cell, corner):
    res = schematic_runs["results"][f"function_{cell}_sch_{corner}"]
    edge_t, bits = schematic_runs["edges"]
    bad = edge_errors(res, edge_t, bits)
    print(f"{cell} schematic {corner}: {len(edge_t) - 2} edges checked, {len(bad)} wrong")
    assert len(edge_t) - 2 >= 200 and not bad, bad[:5]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_function_extracted(extracted_runs, cell, corner):
    res = extracted_runs["results"][f"function_{cell}_pex_{corner}"]
    edge_t, bits = extracted_runs["edges"]
    bad = edge_errors(res, edge_t, bits)
    print(f"{cell} extracted {corner}: {len(edge_t) - 2} edges checked, {len(bad)} wrong")
    assert len(edge_t) - 2 >= 200 and not bad, bad[:5]


def test_function_check_can_fail(schematic_runs):
    """The checker rejects the right waveform against the wrong data (inverted bits)."""
    res = schematic_runs["results"][f"function_{CELLS[0]}_sch_typ"]
    edge_t, bits = schematic_runs["edges"]
    assert len(edge_errors(res, edge_t, [1 - b for b in bits])) == len(edge_t) - 2


# ---- branches: write on one phase, hold on the other, no contention ----------------------------
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_branches_write_hold_and_do_not_fight(schematic_runs, corner):
    res = schematic_runs["results"][f"function_{CELLS[0]}_sch_{corner}"]
    edge_t, bits = schematic_runs["edges"]
    vdd, t = res["vdd"], res["time"]
    report = {"leak": {}, "writer": {}}
    for k in range(2, len(edge_t) - 1):
        rising = k % 2 == 0                      # edge k is rising when k is even (CLK starts low)
        writes, holds = ("top", "bottom") if rising else ("bottom", "top")
        wnode, hnode = {"top": "snp", "bottom": "snn"}[writes], {"top": "snp", "bottom": "snn"}[holds]
        t0, t1 = edge_t[k], edge_t[k + 1]
        # the writing branch's storage node equals D at the end of the phase
        end = window(res, t1 - 0.1e-9, t1 - 0.05e-9, wnode)
        assert at_level(end, bits[k + 1], vdd), (corner, k, writes, wnode, end)
        # the holding branch keeps the bit it took at edge k all phase long
        held = window(res, t0 + 0.3e-9, t1, hnode)
        assert at_level(held, bits[k], vdd), (corner, k, holds, hnode, held.min(), held.max())
        # the keepers of the writing branch are cut off: its NOR/NAND output is at the off level
        ynode = {"top": "y", "bottom": "yn"}[writes]
        yv = window(res, t0 + 0.2e-9, t1, ynode)
        assert at_level(yv, 0 if writes == "top" else 1, vdd), (corner, k, ynode)
        w = (t >= t0 + 0.2e-9) & (t <= t1)
        for dev in CUT_OFF_WHILE_WRITING[writes]:
            i = float(np.abs(res[ids(dev)][w]).max())
            report["leak"][dev] = max(report["leak"].get(dev, 0.0), i)
        for dev in WRITERS[writes]:
            i = float(np.abs(res[ids(dev)][(t >= t0) & (t <= t1)]).max())
            report["writer"][dev] = max(report["writer"].get(dev, 0.0), i)
    print(corner, {g: {d: f"{i * 1e6:.4f} uA" for d, i in v.items()} for g, v in report.items()})
    # nothing fights the write: the keepers carry leakage only (< 0.1 uA), the writers ~100 uA
    assert max(report["leak"].values()) < 0.1e-6, report
    assert min(report["writer"].values()) > 20e-6, report


# ---- static hold -------------------------------------------------------------------------------
def _check_hold(res, stops):
    vdd = res["vdd"]
    found = []
    for (t0, t1, bit), held_node in zip(stops, ("snn", "snp")):
        q = window(res, t0 + 0.5e-9, t1, "q")
        s = window(res, t0 + 0.5e-9, t1, held_node)
        found.append((held_node, (t1 - t0) * 1e6, float(q.min()), float(q.max()), float(s.min()), float(s.max())))
        assert at_level(q, bit, vdd) and at_level(s, bit, vdd), found[-1]
    return found


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_static_hold_schematic(schematic_runs, corner):
    found = _check_hold(schematic_runs["results"][f"hold_{CELLS[0]}_sch_{corner}"], schematic_runs["stops"])
    print(corner, found)


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_static_hold_extracted(extracted_runs, cell, corner):
    found = _check_hold(extracted_runs["results"][f"hold_{cell}_pex_{corner}"], extracted_runs["stops"])
    print(cell, corner, found)


# ---- the SNP-to-DBP feedback is needed ---------------------------------------------------------
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_feedback_is_needed(schematic_runs, corner):
    phases = schematic_runs["phases"]
    with_fb = feedback_verdicts(schematic_runs["results"][f"feedback_fb_{corner}"], phases)
    without = feedback_verdicts(schematic_runs["results"][f"feedback_nofb_{corner}"], phases)
    print(corner, "with M4/M22", with_fb, "without", without)
    assert all(v[0] for v in with_fb.values()), with_fb
    assert not any(v[0] for v in without.values()), without


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_feedback_holds_in_the_layout(extracted_runs, corner):
    verdicts = feedback_verdicts(extracted_runs["results"][f"feedback_fb_pex_{corner}"], extracted_runs["phases"])
    print(corner, verdicts)
    assert all(v[0] for v in verdicts.values()), verdicts


def test_feedback_stops_leakage_drift(schematic_runs):
    """sf 1.08 V 125 C, clock stopped high 5 us: without M22 the floating DBN leaks up until SNN
    and Q flip; with it Q holds."""
    phases = {"drift": schematic_runs["leak"]}
    with_fb = feedback_verdicts(schematic_runs["results"]["leakage_fb_sf"], phases)
    without = feedback_verdicts(schematic_runs["results"]["leakage_nofb_sf"], phases)
    print("with M22", with_fb, "without", without)
    assert with_fb["drift"][0] and not without["drift"][0]

"""Lab 4: the static true-single-phase-clock dual-edge flip-flop (SDET-TSPCFF, Bonetti, Teman and
Burg, section III), cells al_detff_stspc_{1,2,4}: what is specific to this lab.

The flow checks every library cell the same way (test_library_*.py): kit DRC alone and in the
abutment array, kit LVS against the written schematic, function of the extracted netlist
against the Verilog model at typ and slow (>= 200 edges, both edges); the clock-stop bench that
cell.toml asks for is asserted here from the same flow run. This file adds:

* the schematic is the reconstruction the handout argues (36 devices M1..M36, 7 clocked per
  branch, the devices the paper's text names doing what it says); drives 2 and 4 are drive 1
  with more output finger stacks and two-stack Y / YN drivers; the clock load of Table I;

and, each decided by simulation of the schematic with the kit's models:

* the writing branch meets no contention and leaves Q alone: M5, M10, M11 (M23, M28, M29) and the
  writing branch's output devices carry only leakage while it writes;
* the SNP-to-DBP feedback (M4, and its dual M22) is needed: tests/cases/lab4_sdet_nofb_1.spice
  (drive 1 with M4's gate tied to VDD and M22's to VSS) fails two stated stimuli that drive 1
  passes: a 6 fC charge drawn from DBP (pushed into DBN) while the branch holds, and the clock
  stopped 100 us high at slow 1.08 V 125 C (DBN leaks up until SNN flips).

Every bench uses the characterization's stimulus and ngspice machinery (avantlatch.characterize).
"""
from __future__ import annotations

import random
import re
import runpy
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from avantlatch import flow, library, sizing
from avantlatch.library import ROOT
from avantlatch.characterize import CellSpec
from avantlatch.characterize import benches as B
from avantlatch.characterize.core import _corner
from avantlatch.characterize.hold import static_hold
from avantlatch.characterize.ngspice import Deck, Source, check_kit, prepare_rundir
from avantlatch.netlist import read_schematic, simulation_netlist
from avantlatch.views.figures import clock_gate_width, clock_load_of
from avantlatch.views.handout import replace_section

CASES = Path(__file__).parent / "cases"
CELLS = ["al_detff_stspc_1", "al_detff_stspc_2", "al_detff_stspc_4"]
NOFB = CASES / "lab4_sdet_nofb_1.spice"      # drive 1 with M4's and M22's feedback cut
WORK = flow.BUILD / "lab4_sdet"
LAB = ROOT / "labs" / "lab4_sdet"
# finger stacks per drive (labs/lab4_sdet/README.md, "Drives"): the tri-state stacks (M16/M17,
# M34/M35), the fingers of M18 and M36, the stacks of the Y / YN drivers
STACKS = {"al_detff_stspc_1": 2, "al_detff_stspc_2": 2, "al_detff_stspc_4": 5}
SINGLE = {"al_detff_stspc_1": 1, "al_detff_stspc_2": 2, "al_detff_stspc_4": 3}
DRIVER_STACKS = {"al_detff_stspc_1": 1, "al_detff_stspc_2": 2, "al_detff_stspc_4": 2}
CLOCK_LOAD = {"al_detff_stspc_1": 16, "al_detff_stspc_2": 20, "al_detff_stspc_4": 26}
TRI = {"M16", "M17", "M34", "M35"}
TRI1 = {"M18", "M36"}
OUTPUT = TRI | TRI1
DRIVERS = {"M12", "M14", "M15", "M30", "M32", "M33"}
CLOCKED = ["M2", "M5", "M7", "M10", "M12", "M15", "M17", "M20", "M23", "M25", "M28", "M30", "M33", "M35"]
DISTURB_CHARGE = 6e-15         # C, drawn from DBP / pushed into DBN in the feedback bench (the cut cell
# fails from 5 fC at typ; the whole cell holds up to 6 fC at slow and loses the top branch at 8 fC)
DISTURB_WIDTH = 100e-12


def base(name: str) -> str:
    """M16b -> M16: the paper's device a finger stack belongs to."""
    return re.fullmatch(r"(M\d+)[a-f]?", name).group(1)


def devices_of(path: Path) -> dict:
    return {d.name: d for d in read_schematic(path).devices}


def merged(path: Path) -> dict:
    """Paper device -> (kind, gate, {drain, source} with each stack's internal node renamed to the
    stack-less name, total W)."""
    out = {}
    for d in read_schematic(path).devices:
        rename = lambda n: re.sub(r"^(p4|nb4|p3|nb3)[a-f]$", r"\1", n)
        key = (d.model, rename(d.gate), frozenset((rename(d.drain), rename(d.source))))
        name = base(d.name)
        before = out.get(name, (*key, 0.0))   # the fingers of one paper device share its terminals
        assert before[:3] == key, (path, d.name, before, key)
        out[name] = (*key, before[3] + d.w)
    return out


def schematic_spec(path: Path, folder: Path) -> CellSpec:
    sch = read_schematic(path)
    folder.mkdir(parents=True, exist_ok=True)
    net = folder / f"{sch.name}_sch.spice"
    net.write_text(simulation_netlist(sch))
    return CellSpec(sch.name, "detff", "CLK", "D", "Q", net, sch.name)


# ---- the schematic is the reconstruction -------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_is_the_reconstructed_topology(cell):
    sch = read_schematic(library.cell(cell).schematic)
    assert sch.ports == ["D", "CLK", "Q", "VDD", "VSS"]
    devs = merged(library.cell(cell).schematic)
    assert sorted(devs, key=lambda n: int(n[1:])) == [f"M{i}" for i in range(1, 37)]
    kind = {n: v[0][-4] for n, v in devs.items()}                      # 'n' or 'p'
    gate = {n: v[1] for n, v in devs.items()}
    ends = {n: v[2] for n, v in devs.items()}
    assert sorted((n for n in devs if gate[n] == "CLK"), key=lambda n: int(n[1:])) == CLOCKED
    # the text of section III, device by device (top branch; the bottom one is its dual)
    assert kind["M17"] == "p" and kind["M12"] == "n"                      # M17 cuts Q's pull-up ...
    assert "Q" in ends["M16"] and "VDD" in ends["M17"] and "Q" in ends["M18"] and "VSS" in ends["M18"]
    assert gate["M18"] == gate["M16"] == "Y" and "Y" in ends["M12"]      # ... M12 pulls M18's gate down
    assert kind["M7"] == "n" and "SNP" in ends["M8"] and ends["M7"] & ends["M8"]   # M7 cuts SNP's pull-down
    assert kind["M2"] == "n" and "DBP" in ends["M3"] and ends["M2"] & ends["M3"]   # M2 cuts DBP's pull-down
    assert kind["M6"] == "p" and gate["M6"] == "DBP" and "SNP" in ends["M6"]       # DBP low would turn M6 on
    assert kind["M4"] == "p" and gate["M4"] == "SNP" and "DBP" in ends["M4"]       # the SNP-to-DBP feedback
    assert gate["M5"] == gate["M10"] == "CLK" and kind["M5"] == kind["M10"] == "p" and gate["M11"] == "Y"
    assert {gate[m] for m in ("M9", "M11")} == {"Y"} and "SNP" in ends["M9"] and "SNP" in ends["M11"]
    assert {gate[m] for m in ("M13", "M14")} == {"SNP"} and "Y" in ends["M13"]   # M9-M15: Y = NOR(CLK, SNP)
    dual = {"n": "p", "p": "n"}
    swap = {"VDD": "VSS", "VSS": "VDD", "SNP": "SNN", "DBP": "DBN", "Y": "YN"}
    for i in range(1, 19):
        top, bot = devs[f"M{i}"], devs[f"M{i + 18}"]
        assert dual[kind[f"M{i}"]] == kind[f"M{i + 18}"], i
        assert swap.get(top[1], top[1]) == bot[1], i
        assert {swap.get(n, n) for n in top[2] if n in swap or n in ("D", "Q")} == \
               {n for n in bot[2] if n in swap.values() or n in ("D", "Q")}, i
    for d in sch.devices:
        assert d.bulk == ("VDD" if d.model == "sg13_lv_pmos" else "VSS"), d.name


@pytest.mark.parametrize("cell", CELLS[1:])
def test_drives_scale_only_the_output_stage_and_its_drivers(cell):
    """Drives 2 and 4 are drive 1's devices, but for more (or other) finger stacks in the output
    stage and the Y / YN drivers; the core (M1-M11, M13, their duals) keeps drive 1's widths."""
    small, big = merged(library.cell(CELLS[0]).schematic), merged(library.cell(cell).schematic)
    assert {n: v[:3] for n, v in small.items()} == {n: v[:3] for n, v in big.items()}
    wider = {n for n in small if abs(big[n][3] - small[n][3]) > 1e-9}
    assert wider <= OUTPUT | DRIVERS and wider & OUTPUT
    count = {}
    for n in devices_of(library.cell(cell).schematic):
        count[base(n)] = count.get(base(n), 0) + 1
    assert {n: count[n] for n in TRI} == dict.fromkeys(TRI, STACKS[cell])
    assert {n: count[n] for n in TRI1} == dict.fromkeys(TRI1, SINGLE[cell])
    assert {n: count[n] for n in DRIVERS} == dict.fromkeys(DRIVERS, DRIVER_STACKS[cell])
    assert {n for n, k in count.items() if k > 1} <= OUTPUT | DRIVERS


@pytest.mark.parametrize("cell", CELLS)
def test_clock_load_of_table_i(cell):
    """Transistors whose gate is CLK: 7 per branch, plus one per extra finger stack of M17, M35 and
    of the clocked Y / YN drivers (M12, M15, M30, M33); no inverted clock."""
    sch = read_schematic(library.cell(cell).schematic)
    transistors, load, nets = clock_load_of(sch, "CLK")
    extra_y = DRIVER_STACKS[cell] - 1
    assert nets == ["CLK"]
    assert load == CLOCK_LOAD[cell] == 14 + 2 * (STACKS[cell] - 1) + 4 * extra_y
    assert transistors == 36 + 4 * (STACKS[cell] - 1) + 2 * (SINGLE[cell] - 1) + 6 * extra_y
    # the handout's table gives the same gate width on CLK
    row = next(line for line in (LAB / "README.md").read_text().splitlines() if line.startswith(f"| {cell} |"))
    assert f"| {clock_gate_width(sch, nets):.2f} um |" in row, row


# ---- the sizing study (labs/lab4_sdet/sizing.py) ---------------------------------------------------
def lab_sizing():
    return runpy.run_path(str(LAB / "sizing.py"))


def test_sizing_report_is_the_study_s():
    """The study report's generated section (sizing.md, linked from the handout) is what the
    committed study (sizing.json) renders, and it names the point the study chooses."""
    lab = lab_sizing()
    result = sizing.read_json(LAB / "sizing.json")
    label, why = lab["choose"](result)
    report = (LAB / "sizing.md").read_text()
    assert replace_section(report, "sizing", sizing.markdown(result, label, why)) == report
    assert f"The point built: **{label}**" in report
    assert "`sizing.md`" in (LAB / "README.md").read_text()
    front = sizing.pareto(sizing.points_of(result))
    assert {p.label for p in front} == set(result["front"]) and label in result["front"]


def test_drive_1_is_the_point_the_study_chose():
    """al_detff_stspc_1's schematic is the chosen point's device list: same devices, nets, widths."""
    lab = lab_sizing()
    result = sizing.read_json(LAB / "sizing.json")
    label, _ = lab["choose"](result)
    point = next(p for p in sizing.points_of(result) if p.label == label)
    chosen = {(d.name, d.kind, d.drain, d.gate, d.source, d.w) for d in lab["build"](point.topology, point.params)}
    built = {(d.name, d.model[-4], d.drain, d.gate, d.source, d.w)
             for d in read_schematic(library.cell(CELLS[0]).schematic).devices}
    assert built == chosen


def test_a_study_point_repeats(tmp_path):
    """The chosen point simulated again from sizing.json (its devices, the wiring it records) gives
    the committed data rate and energy per bit: the study is reproducible from what is committed."""
    lab = lab_sizing()
    result = sizing.read_json(LAB / "sizing.json")
    label, _ = lab["choose"](result)
    point = next(p for p in sizing.points_of(result) if p.label == label)
    devices = lab["build"](point.topology, point.params)
    wiring = sizing.Wiring.from_result(result)
    spec = sizing.candidate_spec(lab["STUDY"], tmp_path, devices, wiring.caps(devices, lab["STUDY"].like))
    again = sizing.evaluate(spec, result["corner"], tmp_path / "run", 2)
    print(label, again)
    assert again["settles"]
    assert again["data_mbps"] == pytest.approx(point.data_mbps, rel=0.02)
    assert again["fj_per_bit"] == pytest.approx(point.fj_per_bit, rel=0.02)


def test_failing_variant_differs_only_in_the_feedback():
    good, bad = devices_of(library.cell(CELLS[0]).schematic), devices_of(NOFB)
    assert good.keys() == bad.keys()
    assert {n for n in good if good[n] != bad[n]} == {"M4", "M22"}
    assert bad["M4"].gate == "VDD" and bad["M22"].gate == "VSS"
    for n in ("M4", "M22"):
        assert (bad[n].drain, bad[n].source, bad[n].w) == (good[n].drain, good[n].source, good[n].w)


# ---- clock stopped 1 us at each level (the flow's bench on the extracted cells) ----------------
@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_static_hold_after_extraction(library_build, cell, corner):
    r = library_build["hold"][cell]["static_hold"][corner]
    assert r["stop"] == 1e-6 and len(r["cases"]) == 4
    for case in r["cases"]:
        assert case["passed"], case["reason"]
        for node, v in case["nodes"].items():      # SNP, SNN, DBP, DBN: none left mid-way
            assert min(v, r["vdd"] - v) < 0.1 * r["vdd"], (case["level"], case["value"], node, v)


# ---- benches on the schematic ---------------------------------------------------------------------
class ChargePulse(Source):
    """A current pulse carrying `charge` out of (negative) or into (positive) a DUT-internal node."""

    def __init__(self, name, node, charge, at):
        super().__init__(name, node)
        self.charge, self.at = charge, at

    def card(self) -> str:
        a, b = (self.node, "0") if self.charge < 0 else ("0", self.node)
        amp = abs(self.charge) / DISTURB_WIDTH
        return f"{self.name} {a} {b} pulse(0 {amp:.6g} {self.at:.6g} 20p 20p {DISTURB_WIDTH - 20e-12:.6g} 1)"


def simulate(spec: CellSpec, corner: str, sched: B.Schedule, saves: list, extra=(), max_step=20e-12):
    """One DUT copy (x0) driven by `sched`; returns the saved vectors and the corner's VDD."""
    check_kit()
    corner = _corner(corner)
    with ThreadPoolExecutor(max_workers=1) as pool:
        sim = B.Sim(spec, corner, prepare_rundir(WORK / spec.name / corner.name), pool)
        deck = Deck(title=f"lab4 {spec.name}", tstop=0.0, max_step=max_step, method="gear")
        sim.add_copy(deck, 0, sched, B.TOGGLE_LOAD, currents=())
        deck.saves += saves
        deck.sources += list(extra)
        deck.tstop = sched.t
        return sim.submit(deck, "lab 4 bench").result(), sim.vdd


def ids(device: str, kind: str) -> str:
    """ngspice vector of a device's channel current (PSP through OSDI); it comes back as a current."""
    return f"@n.x0.x{device.lower()}.nsg13_lv_{kind}[ids]"


def at_rail(values, bit, vdd, tol=0.1) -> bool:
    return bool(values.size) and (values.min() > (1 - tol) * vdd if bit else values.max() < tol * vdd)


# The writing branch's devices that the paper says are cut off (M5, M10, M11), and its output stage
# (tri-stated: its series clocked device and the device on the far rail).
QUIET_WHILE_WRITING = {"top": {"M5": "pmos", "M10": "pmos", "M11": "nmos", "M17a": "pmos", "M18": "nmos"},
                       "bottom": {"M23": "nmos", "M28": "nmos", "M29": "pmos", "M35a": "nmos", "M36": "pmos"}}
WRITERS = {"top": {"M6": "pmos", "M8": "nmos"}, "bottom": {"M24": "nmos", "M26": "pmos"}}
HALF = 2e-9


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_writing_branch_meets_no_contention_and_leaves_q_alone(tmp_path, corner):
    """Random D at 48 edges (CLK 250 MHz): within each phase, after 0.3 ns, every device the paper
    says is cut off carries < 0.1 uA while the writers have moved their node (> 10 uA at some
    point); the writing branch's storage node ends at D and the holding one keeps its bit."""
    spec = schematic_spec(library.cell(CELLS[0]).schematic, tmp_path)
    rng = random.Random(4)
    bits = [rng.randint(0, 1) for _ in range(48)]
    sched = B.Schedule(1.2 if corner == "typ" else 1.08, 0, bits[0])
    ramp = B.ramp_time(B.FAST_SLEW)
    edges = []
    for k, bit in enumerate(bits):
        sched.data(bit, B.FAST_SLEW, HALF / 2 - ramp)          # D settles mid-phase ...
        edges.append(sched.clock((k + 1) % 2, B.FAST_SLEW, HALF / 2 - ramp).t50)   # ... the edge takes it
    probes = {side: {**QUIET_WHILE_WRITING[side], **WRITERS[side]} for side in ("top", "bottom")}
    saves = ["v(x0.snp)", "v(x0.snn)"] + [ids(d, k) for side in probes.values() for d, k in side.items()]
    data, vdd = simulate(spec, corner, sched, saves)
    t = data["time"]
    leak, drive = {}, {}
    for k in range(2, len(edges) - 1):
        writes = "top" if k % 2 == 0 else "bottom"            # edge k rises when k is even
        holds = "bottom" if writes == "top" else "top"
        node = {"top": "x0.snp", "bottom": "x0.snn"}
        w = (t > edges[k] + 0.3e-9) & (t < edges[k + 1] - 0.05e-9)
        assert at_rail(data[node[holds]][w], bits[k], vdd), (corner, k, holds)
        assert at_rail(data[node[writes]][(t > edges[k + 1] - 0.1e-9) & (t < edges[k + 1])], bits[k + 1], vdd)
        for d, kind in QUIET_WHILE_WRITING[writes].items():
            leak[d] = max(leak.get(d, 0.0), float(np.abs(data[ids(d, kind) + "#branch"][w]).max()))
        span = (t > edges[k]) & (t < edges[k + 1])
        for d, kind in WRITERS[writes].items():
            drive[d] = max(drive.get(d, 0.0), float(np.abs(data[ids(d, kind) + "#branch"][span]).max()))
    print(corner, {d: f"{i * 1e9:.2f} nA" for d, i in leak.items()}, {d: f"{i * 1e6:.1f} uA" for d, i in drive.items()})
    assert max(leak.values()) < 0.1e-6, leak
    assert min(drive.values()) > 10e-6, drive


def feedback_schedule(vdd: float):
    """A: CLK=1 writes D=0 into SNP; CLK falls; D rises (DBP left without a driver: M1 and M2 off);
    the clock stays low 200 ns and at 100 ns 6 fC is drawn from DBP. B, the dual: CLK=0 writes D=1
    into SNN; CLK rises; D falls; the clock stays high 200 ns and 6 fC is pushed into DBN.
    Returns the schedule, the disturbances and the two hold windows (start, end, bit, node)."""
    fs, settle, stop = B.FAST_SLEW, 2e-9, 200e-9
    s = B.Schedule(vdd, 0, 0)
    s.wait(settle)
    s.clock(1, fs, settle)
    a = s.clock(0, fs, settle)
    s.data(1, fs, stop - settle)
    b = s.clock(1, fs, settle)
    s.data(0, fs, stop - settle)
    s.clock(0, fs, settle)
    hits = [ChargePulse("idbp", "x0.dbp", -DISTURB_CHARGE, a.t50 + 100e-9),
            ChargePulse("idbn", "x0.dbn", +DISTURB_CHARGE, b.t50 + 100e-9)]
    windows = {"M4 (top)": (a.end, b.start, 0, "x0.snp"), "M22 (bottom)": (b.end, b.end + stop - settle, 1, "x0.snn")}
    return s, hits, windows


def feedback_holds(spec: CellSpec, corner: str) -> dict:
    vdd = _corner(corner).vdd
    sched, hits, windows = feedback_schedule(vdd)
    data, vdd = simulate(spec, corner, sched, ["v(x0.snp)", "v(x0.snn)", "v(x0.dbp)", "v(x0.dbn)"], hits, 50e-12)
    t, out = data["time"], {}
    for name, (t0, t1, bit, node) in windows.items():
        w = (t > t0) & (t < t1)
        end = (t > t1 - 10e-9) & (t < t1)             # the stored node after the disturbance has passed
        out[name] = at_rail(data["q0"][w], bit, vdd) and at_rail(data[node][end], bit, vdd)
    return out


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_feedback_restores_a_disturbed_dbp(tmp_path, corner):
    with_fb = feedback_holds(schematic_spec(library.cell(CELLS[0]).schematic, tmp_path), corner)
    without = feedback_holds(schematic_spec(NOFB, tmp_path), corner)
    print(corner, "with M4/M22", with_fb, "without", without)
    assert all(with_fb.values()), with_fb
    assert not any(without.values()), without


def test_feedback_stops_leakage_drift(tmp_path):
    """The flow's clock-stop bench with a 100 us stop at slow 1.08 V 125 C: without M22 the floating
    DBN leaks up until SNN and Q flip (clock stopped high, Q = 1); with the feedback all four hold."""
    nodes = ("SNP", "SNN", "DBP", "DBN")
    good = static_hold(schematic_spec(library.cell(CELLS[0]).schematic, tmp_path), "slow", WORK, 100e-6, nodes, 1)
    bad = static_hold(schematic_spec(NOFB, tmp_path), "slow", WORK, 100e-6, nodes, 1)
    print([(c.level, c.value, c.passed, c.nodes) for c in bad.cases])
    assert good.passed, [c.reason for c in good.cases]
    failed = [(c.level, c.value) for c in bad.cases if not c.passed]
    assert failed == [("high", 1)], failed

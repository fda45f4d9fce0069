"""Lab 3 benches: a DET flop (ports D CLK Q VDD VSS) under a random D, and CLK->Q delays.

Used by tests/test_lab3_det.py (short runs) and run as a script for the sign-off evidence
(at least 200 clock edges, typ and slow, schematic and extracted netlists):

    .venv/bin/python tests/cases/lab3_det_bench.py build/lab3_det/pex/al_detff_tglm_1_pex.spice
"""
from __future__ import annotations

import os
import random
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import jinja2

from avantlatch import kit, pex
from avantlatch.netlist import read_schematic, simulation_netlist

TEMPLATE = Path(__file__).with_name("lab3_det_tb.spice.j2")
CORNERS = {"typ": ("mos_tt", 1.2, 25.0), "slow": ("mos_ss", 1.08, 125.0)}
NODES = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}
SLEW_PS = 50          # 0-100 % edge time of CLK and D


class BenchError(RuntimeError):
    pass


def sim_netlist(netlist: Path, cell: str, work: Path) -> Path:
    """An ngspice-ready file: the extracted netlist as it is, a hand-written schematic as X-cards."""
    netlist = Path(netlist)
    if "_pex" in netlist.name:
        return netlist.resolve()
    out = work / f"{cell}_sch.spice"
    out.write_text(simulation_netlist(read_schematic(netlist, cell)))
    return out


def _pwl(points) -> str:
    return " ".join(f"{t:.4f}n {v:.4g}" for t, v in points)


def run(cell: str, netlist: Path, corner: str, clk_pwl, d_pwl, stop_ns: float, measures, load_ff=5.0,
        work: Path | None = None, title="lab3 DET bench") -> dict:
    """One ngspice run; returns the .measure values by name. Any failure names cell, corner, netlist."""
    lib_section, vdd, temp = CORNERS[corner]
    own = work is None
    work = Path(tempfile.mkdtemp(prefix=f"lab3_{cell}_{corner}_")) if own else Path(work)
    work.mkdir(parents=True, exist_ok=True)
    net = sim_netlist(netlist, cell, work)
    connections = " ".join(NODES[p.upper()] for p in pex.ports(net, cell))
    deck = jinja2.Template(TEMPLATE.read_text(), trim_blocks=True).render(
        title=title, cell=cell, netlist=net, corner=corner, lib_section=lib_section, vdd=vdd, temp=temp,
        load_ff=load_ff, clk_pwl=_pwl(clk_pwl), d_pwl=_pwl(d_pwl), connections=connections,
        stop_ns=f"{stop_ns:.3f}", max_step_ps=10, measures=measures)
    (work / "tb.spice").write_text(deck)
    shutil.copy(kit.SPICEINIT, work / ".spiceinit")
    env = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.PDK_ROOT)}
    proc = subprocess.run([kit.require_tool("ngspice"), "-b", "tb.spice"], cwd=work, env=env,
                          capture_output=True, text=True, timeout=600)
    out = proc.stdout + proc.stderr
    values = {k.lower(): float(v) for k, v in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    missing = [name for name, _ in measures if name.lower() not in values]
    if proc.returncode != 0 or missing:
        raise BenchError(f"{cell} at {corner} ({netlist}): ngspice exit {proc.returncode}, "
                         f"missing measures {missing[:5]}; deck {work / 'tb.spice'}\n{out[-2000:]}")
    if own:  # a failing run keeps its folder (named in the error) for a look
        shutil.rmtree(work, ignore_errors=True)
    return values


@dataclass
class FunctionCheck:
    cell: str
    corner: str
    edges: int
    checks: int
    mismatches: list            # (edge index, edge kind, expected, simulated V)
    q_changes_on: dict          # "rise"/"fall" -> how many edges changed Q

    @property
    def ok(self) -> bool:
        return not self.mismatches and self.checks == self.edges


def check_function(cell: str, netlist: Path, corner: str, edges=200, seed=1, half_period_ns=1.0,
                   work: Path | None = None) -> FunctionCheck:
    """Random D; Q just before edge k+1 must equal D at edge k, for rising and falling edges alike.

    CLK starts low, its first edge (rising) is at 2 ns; D moves half-way between edges, so it is
    stable for half_period/2 before and after every edge."""
    _, vdd, _ = CORNERS[corner]
    rng = random.Random(seed)
    bits = [rng.randint(0, 1) for _ in range(edges)]
    t_edge = [2.0 + k * half_period_ns for k in range(edges)]
    clk, d = _waves(bits, t_edge, half_period_ns, vdd)
    stop = t_edge[-1] + half_period_ns
    # Q is read 50 ps before the next edge (or the end), after the D change in between
    measures = [(f"q{k}", f"FIND v(q) AT={t + half_period_ns - 0.05:.4f}n") for k, t in enumerate(t_edge)]
    values = run(cell, netlist, corner, clk, d, stop, measures, work=work, title=f"function {edges} edges")
    mismatches, changes = [], {"rise": 0, "fall": 0}
    for k, bit in enumerate(bits):
        v = values[f"q{k}"]
        kind = "rise" if k % 2 == 0 else "fall"
        if (v > 0.8 * vdd) != bool(bit) or 0.2 * vdd <= v <= 0.8 * vdd:
            mismatches.append((k, kind, bit, round(v, 3)))
        if k and bits[k] != bits[k - 1]:
            changes[kind] += 1
    return FunctionCheck(cell, corner, edges, len(bits), mismatches, changes)


def _waves(bits, t_edge, half_period_ns, vdd):
    """CLK (starts low, edge k at t_edge[k], rising for even k) and D (bits[k] around edge k,
    moving half-way between edges)."""
    clk = [(0.0, 0.0)]
    for k, t in enumerate(t_edge):
        clk += [(t, clk[-1][1]), (t + SLEW_PS / 1000, vdd if k % 2 == 0 else 0.0)]
    d = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        t = t_edge[k] - half_period_ns / 2
        d += [(t, d[-1][1]), (t + SLEW_PS / 1000, bits[k] * vdd)]
    return clk, d


# Edges: rise, fall, rise, fall, ... D per edge sets Q to 0 first, then makes each of the four
# arcs once: Q rises at a rising CLK (edge 2), falls at a falling one (3), rises at a falling one
# (5), falls at a rising one (6).
ARC_BITS = [0, 0, 1, 0, 0, 1, 0]
ARC_EDGES = {"rise_q_rise": 2, "fall_q_fall": 3, "fall_q_rise": 5, "rise_q_fall": 6}


def clk_to_q(cell: str, netlist: Path, corner: str, load_ff: float, half_period_ns=2.0,
             work: Path | None = None) -> dict:
    """CLK->Q delays (50 % to 50 %, ns) of the four arcs, with a load_ff capacitor on Q."""
    _, vdd, _ = CORNERS[corner]
    t_edge = [2.0 + k * half_period_ns for k in range(len(ARC_BITS))]
    clk, d = _waves(ARC_BITS, t_edge, half_period_ns, vdd)
    h = vdd / 2
    measures = []
    for name, k in ARC_EDGES.items():
        q = "RISE" if name.endswith("q_rise") else "FALL"
        measures.append((name, f"TRIG AT={t_edge[k] + SLEW_PS / 2000:.4f}n "
                               f"TARG v(q) VAL={h} {q}=1 TD={t_edge[k]:.4f}n"))
    values = run(cell, netlist, corner, clk, d, t_edge[-1] + half_period_ns, measures, load_ff=load_ff,
                 work=work, title=f"CLK->Q into {load_ff} fF")
    return {name: values[name] * 1e9 for name in ARC_EDGES}


def main(argv: list[str]) -> int:
    """lab3_det_bench.py NETLIST [CELL]: 200-edge function check at typ and slow, and CLK->Q."""
    netlist = Path(argv[0])
    cell = argv[1] if len(argv) > 1 else netlist.stem.replace("_pex", "")
    failed = False
    for corner in CORNERS:
        result = check_function(cell, netlist, corner)
        failed |= not result.ok
        print(f"{cell} {corner}: {result.checks}/{result.edges} edges checked, "
              f"{len(result.mismatches)} mismatches {result.mismatches[:5]}, "
              f"Q changed on {result.q_changes_on['rise']} rising and {result.q_changes_on['fall']} falling edges")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

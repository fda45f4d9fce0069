"""check_function(): the netlist in ngspice against the behavioural Verilog model in Icarus, same
random stimulus, Q compared at every check point."""
from __future__ import annotations

import random
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit, tally
from ..views.verilog import write_verilog
from . import benches as B
from .core import _corner
from .measure import value_at
from .ngspice import Deck, check_kit, prepare_rundir
from .spec import CellSpec, CharacterizationError, FunctionResult

NS = B.NS
PERIOD = 2.0 * NS          # clock period at typ; times the corner scale (slow: 3.4 ns)
SOLID = 0.2                # Q counts as 0 / 1 only below 20 % / above 80 % of VDD

TESTBENCH = """`timescale 1ps/1ps
// check_function stimulus for {cell} ({corner}); generated, do not edit
module tb;
  reg {data} = 1'b{d0};
  reg {clock} = 1'b{c0};
  wire {output};
  {cell} dut ({connections});
  initial begin
{body}
    $finish;
  end
endmodule
"""


def _stimulus(spec: CellSpec, vdd: float, period: float, edges: int, seed: int) -> B.Periodic:
    """Random data on every capture opportunity at random legal times (latch: also a second random
    change while transparent)."""
    rng = random.Random(seed)
    n = edges
    bits = [rng.randint(0, 1) for _ in range(n)]
    times = [rng.uniform(0.05, 0.95) for _ in range(n + 2)]
    mid = [rng.randint(0, 1) for _ in range(n)] if spec.kind == "latch" else None
    return B.periodic(spec.kind, vdd, period, bits, B.FAST_SLEW, data_times=times, mid_bits=mid)


def _testbench(spec: CellSpec, corner: str, p: B.Periodic) -> str:
    events = [(round(t * 1e12), spec.clock, v) for t, v, _ in p.sched.ck.edges]
    events += [(round(t * 1e12), spec.data, v) for t, v, _ in p.sched.d.edges]
    events += [(round(t * 1e12), None, i) for i, (t, _, _) in enumerate(p.checks)]
    events.sort(key=lambda e: (e[0], e[1] is None))
    lines, now = [], 0
    for t, sig, v in events:
        if t > now:
            lines.append(f"    #{t - now};")
            now = t
        if sig is None:
            lines.append(f'    $display("CHECK {v} %b", {spec.output});')
        else:
            lines.append(f"    {sig} = 1'b{v};")
    ties = "".join(f", .{pin}(1'b{1 if lvl == 'VDD' else 0})" for pin, lvl in spec.ties.items())
    conn = f".{spec.output}({spec.output}), .{spec.data}({spec.data}), .{spec.clock}({spec.clock}){ties}"
    return TESTBENCH.format(cell=spec.name, corner=corner, data=spec.data, clock=spec.clock, output=spec.output,
                            d0=p.sched.d.start, c0=p.sched.ck.start, connections=conn, body="\n".join(lines))


def _run_verilog(spec: CellSpec, corner: str, p: B.Periodic, folder: Path) -> list[str]:
    iverilog, vvp = kit.require_tool("iverilog"), kit.require_tool("vvp")
    model = write_verilog([spec], folder / f"{spec.name}.v")
    tb = folder / "tb.v"
    tb.write_text(_testbench(spec, corner, p))
    out = folder / "tb.vvp"
    tally.record("iverilog", folder)
    comp = subprocess.run([iverilog, "-g2012", "-o", str(out), str(tb), str(model)], capture_output=True, text=True)
    if comp.returncode != 0:
        raise CharacterizationError(f"{spec.name}: iverilog failed on {tb}: {comp.stderr.strip()}")
    run = subprocess.run([vvp, "-n", str(out)], capture_output=True, text=True)
    values = {}
    for line in run.stdout.splitlines():
        if line.startswith("CHECK "):
            _, idx, val = line.split()
            values[int(idx)] = val
    if len(values) != len(p.checks):
        raise CharacterizationError(f"{spec.name}: vvp printed {len(values)} of {len(p.checks)} checks: {run.stderr.strip()}")
    return [values[i] for i in range(len(p.checks))]


def check_function(spec: CellSpec, corner="typ", workdir: Path = Path("build/char"), edges: int = 200,
                   seed: int = 1, period: float | None = None) -> FunctionResult:
    """`edges` capture edges (dff: rising edges; detff: rising and falling; latch: cycles, checked
    in both phases) of random data; Q of the netlist (ngspice) and of the Verilog model (Icarus)
    compared just before each next capture edge. ok only if every check point agrees."""
    corner = _corner(corner)
    check_kit()
    started = time.monotonic()
    folder = prepare_rundir(Path(workdir) / spec.name / corner.name / f"function_seed{seed}")
    with ThreadPoolExecutor(max_workers=1) as pool:
        sim = B.Sim(spec, corner, folder, pool)
        per = period or PERIOD * sim.scale
        p = _stimulus(spec, sim.vdd, per, edges, seed)
        deck = Deck(title=f"function {spec.name} seed {seed}", tstop=0.0, max_step=max(B.MAX_STEP, per / 5))
        sim.add_copy(deck, 0, p.sched, B.TOGGLE_LOAD, currents=())
        fut = sim.submit(deck, f"function check, {edges} edges, seed {seed}, period {per / NS:g} ns")
        verilog = _run_verilog(spec, corner.name, p, folder)
        data = fut.result()
    t, q = sim.q(data, 0)
    mismatches = []
    for (time_s, expected, what), vq in zip(p.checks, verilog):
        v = value_at(t, q, time_s)
        spice = "1" if v > (1 - SOLID) * sim.vdd else "0" if v < SOLID * sim.vdd else "x"
        if vq != str(expected):
            raise CharacterizationError(
                f"{spec.name}: the Verilog model gives Q={vq} at {time_s / NS:.3f} ns, the stimulus "
                f"expects {expected} ({what}): model or stimulus defect")
        if spice != vq:
            mismatches.append({"time_ns": round(time_s / NS, 4), "spice": spice, "spice_v": round(v, 3),
                               "verilog": vq, "what": what})
    return FunctionResult(cell=spec.name, corner=corner.name, ok=not mismatches, checks=len(p.checks),
                          mismatches=mismatches, edges=edges, runtime_s=round(time.monotonic() - started, 2))

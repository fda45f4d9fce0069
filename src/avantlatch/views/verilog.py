"""Behavioural Verilog models (one module per cell) with specify blocks matching the Liberty arcs."""
from __future__ import annotations

from pathlib import Path

import jinja2

from ..netlist import SUPPLIES

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
DEFAULT_DELAY = 0.1          # ns, path delay when no characterization result is given
DESCRIPTION = {
    "latch": "latch, transparent while {clock} is high",
    "dff": "flip-flop, captures {data} at the rising edge of {clock}",
    "detff": "dual-edge flip-flop, captures {data} at both edges of {clock}",
}
EDGES = {"latch": (), "dff": ("posedge",), "detff": ("posedge", "negedge")}
CHECK_EDGES = {"latch": ("negedge",), "dff": ("posedge",), "detff": ("posedge", "negedge")}

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def _num(x: float) -> str:
    return f"{x:.4f}"


def _module(spec, result=None) -> dict:
    ck, d, q = spec.clock, spec.data, spec.output
    params, paths, checks = [], [], []

    def arc_delay(timing_type):
        if result is None:
            return DEFAULT_DELAY, DEFAULT_DELAY
        a = result.arc(timing_type)
        # the point nearest a typical use: second slew, second load of the NLDM table
        return a.cell_rise[1][1], a.cell_fall[1][1]

    def check_value(timing_type, which):
        if result is None:
            return 0.0
        c = result.constraint(timing_type)
        table = c.rise_constraint if which == "rise" else c.fall_constraint
        return max(0.0, table[0][0])        # Verilog limits are non-negative

    if spec.kind == "latch":
        r, f = arc_delay("rising_edge")
        params += [("tpd_gate_r", _num(r)), ("tpd_gate_f", _num(f))]
        paths.append(f"(posedge {ck} => ({q} +: {d})) = (tpd_gate_r, tpd_gate_f)")
        r, f = arc_delay("combinational")
        params += [("tpd_d_r", _num(r)), ("tpd_d_f", _num(f))]
        paths.append(f"({d} => {q}) = (tpd_d_r, tpd_d_f)")
    for edge in EDGES[spec.kind]:
        tag = "rising" if edge == "posedge" else "falling"
        r, f = arc_delay(f"{tag}_edge")
        params += [(f"tcq_{tag}_r", _num(r)), (f"tcq_{tag}_f", _num(f))]
        paths.append(f"({edge} {ck} => ({q} +: {d})) = (tcq_{tag}_r, tcq_{tag}_f)")
    for edge in CHECK_EDGES[spec.kind]:
        tag = "rising" if edge == "posedge" else "falling"
        for dedge, which in (("posedge", "rise"), ("negedge", "fall")):
            params.append((f"tsu_{tag}_{which}", _num(check_value(f"setup_{tag}", which))))
            params.append((f"th_{tag}_{which}", _num(check_value(f"hold_{tag}", which))))
            checks.append(f"$setup({dedge} {d}, {edge} {ck}, tsu_{tag}_{which}, notifier)")
            checks.append(f"$hold({edge} {ck}, {dedge} {d}, th_{tag}_{which}, notifier)")
    ports = [p for p in spec.ports if p not in SUPPLIES]
    return {
        "name": spec.name, "kind": spec.kind, "clock": ck, "data": d, "output": q,
        "ports": ports, "inputs": [p for p in ports if p != q], "ties": sorted(spec.ties.items()),
        "description": DESCRIPTION[spec.kind].format(clock=ck, data=d),
        "specparams": params, "paths": paths, "checks": checks,
    }


def render_verilog(specs, results=None) -> str:
    """results: optional {cell name: CellResult} (typ corner) for the default delays."""
    results = results or {}
    modules = [_module(s, results.get(s.name)) for s in specs]
    source = ("typ-corner characterization (CK->Q at the second slew / load point, setup/hold at the "
              "fastest slews, negative limits as 0)") if results else f"{DEFAULT_DELAY} ns placeholders"
    return _env.get_template("verilog.v.j2").render(modules=modules, delay_source=source)


def write_verilog(specs, path: Path, results=None) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(render_verilog(specs, results))
    tmp.replace(path)
    return path

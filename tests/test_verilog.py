"""Verilog view: behavioural models simulate in Icarus with and without SDF, and the specify arcs
are the Liberty arcs."""
from __future__ import annotations

import re
import subprocess

import pytest

from avantlatch import kit
from avantlatch.characterize import CellSpec
from avantlatch.views.verilog import render_verilog, write_verilog
from test_characterize import DET, WORKDIR, det_spec, result, spec_of

VDIR = WORKDIR / "verilog"
pytestmark = pytest.mark.usefixtures("library_build")   # results of the library flow
CELLS = [DET, "sg13g2_dlhq_1", "sg13g2_dfrbp_1"]

TB = """`timescale 1ps/1ps
module tb;
  reg d = 0, ck = 0, g = 0;
  wire q_det, q_lat, q_ff;
  {det} u_det (.Q(q_det), .D(d), .CLK(ck));
  sg13g2_dlhq_1 u_lat (.Q(q_lat), .D(d), .GATE(g));
  sg13g2_dfrbp_1 u_ff (.Q(q_ff), .D(d), .CLK(ck), .RESET_B(1'b1));
  initial begin
`ifdef WITH_SDF
    $sdf_annotate("cells.sdf", tb);
`endif
    d = 1; #1000 ck = 1; #1 $display("T1 %b %b", q_det, q_ff); #999 $display("A %b %b", q_det, q_ff);
    d = 0; #1000 ck = 0; #1000 $display("B %b %b", q_det, q_ff);
    d = 1; #1000 g = 1; #1000 $display("C %b", q_lat);
    d = 0; #1000 $display("D %b", q_lat); g = 0; #1000 d = 1; #1000 $display("E %b", q_lat);
    $finish;
  end
endmodule
""".format(det=DET)

SDF_PS = 600          # the SDF's CK->Q of the DET, longer than its model's
SDF = """(DELAYFILE (SDFVERSION "3.0") (DESIGN "tb") (TIMESCALE 1ns)
 (CELL (CELLTYPE "{det}") (INSTANCE u_det)
  (DELAY (ABSOLUTE (IOPATH (posedge CLK) Q ({t}:{t}:{t}) ({t}:{t}:{t}))
                   (IOPATH (negedge CLK) Q ({t}:{t}:{t}) ({t}:{t}:{t}))))))
""".format(det=DET, t=SDF_PS / 1000)


@pytest.fixture(scope="module")
def models():
    specs = [spec_of(c) for c in CELLS]
    return write_verilog(specs, VDIR / "cells.v", results={c: result(c, "typ") for c in CELLS})


def simulate(models, *flags) -> dict:
    iverilog, vvp = kit.require_tool("iverilog"), kit.require_tool("vvp")
    (VDIR / "tb.v").write_text(TB)
    (VDIR / "cells.sdf").write_text(SDF)
    exe = VDIR / ("tb_" + "_".join(f.strip("-") for f in flags) + ".vvp")
    comp = subprocess.run([iverilog, "-g2012", *flags, "-o", str(exe), "tb.v", str(models)], cwd=VDIR,
                          capture_output=True, text=True)
    assert comp.returncode == 0, comp.stderr
    run = subprocess.run([vvp, "-n", str(exe)], cwd=VDIR, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return {line.split()[0]: line.split()[1:] for line in run.stdout.splitlines() if line[:1] in "TABCDE"}


@pytest.mark.parametrize("flags", [(), ("-gspecify",), ("-gspecify", "-DWITH_SDF"), ("-DAVANT_LATCH_FUNCTIONAL",)])
def test_models_simulate(models, flags):
    out = simulate(models, *flags)
    assert out["A"] == ["1", "1"]            # rising edge: both flops take D = 1
    assert out["B"] == ["0", "1"]            # falling edge: only the dual-edge flop takes D = 0
    assert out["C"] == ["1"] and out["D"] == ["0"]   # latch transparent while GATE high
    assert out["E"] == ["0"]                 # ... and holds while low
    # 1 ps after the edge: zero-delay functional model vs specify delays (typ results / SDF 600 ps)
    timed = "-gspecify" in flags
    assert out["T1"] == (["x", "x"] if timed else ["1", "1"])


def test_sdf_changes_the_delay(models):
    """An SDF IOPATH of 600 ps replaces the characterized CK->Q of the DET model: Q is looked at
    halfway between the two."""
    model_ps = result(DET, "typ").arc("rising_edge").cell_rise[1][1] * 1e3     # the model's tcq_rising_r
    assert model_ps < SDF_PS - 100
    probe = round((model_ps + SDF_PS) / 2)
    tb = TB.replace('#1 $display("T1 %b %b", q_det, q_ff); #999',
                    f'#{probe} $display("T1 %b %b", q_det, q_ff); #{1000 - probe}')
    (VDIR / "tb.v").write_text(tb)
    iverilog, vvp = kit.require_tool("iverilog"), kit.require_tool("vvp")
    outs = {}
    for name, flags in (("plain", ["-gspecify"]), ("sdf", ["-gspecify", "-DWITH_SDF"])):
        (VDIR / "cells.sdf").write_text(SDF)
        exe = VDIR / f"sdf_{name}.vvp"
        subprocess.run([iverilog, "-g2012", *flags, "-o", str(exe), "tb.v", str(models)], cwd=VDIR, check=True,
                       capture_output=True)
        run = subprocess.run([vvp, "-n", str(exe)], cwd=VDIR, capture_output=True, text=True)
        outs[name] = next(l.split()[1] for l in run.stdout.splitlines() if l.startswith("T1"))
    assert outs == {"plain": "1", "sdf": "x"}     # the model's delay has passed, the SDF's has not


def specify_arcs(text: str, module: str) -> set:
    body = text[text.index(f"module {module} "):]
    body = body[: body.index("endmodule")]
    arcs = set()
    for edge, ck in re.findall(r"\((posedge|negedge) (\w+) => \(", body):
        arcs.add(("rising_edge" if edge == "posedge" else "falling_edge", ck))
    for d, q in re.findall(r"^\s*\((\w+) => (\w+)\) =", body, re.M):
        arcs.add(("combinational", d))
    for check, edge, ck in re.findall(r"\$(setup)\((?:posedge|negedge) \w+, (posedge|negedge) (\w+)", body) + \
            re.findall(r"\$(hold)\((posedge|negedge) (\w+), ", body):
        arcs.add((f"{check}_{'rising' if edge == 'posedge' else 'falling'}", ck))
    return arcs


@pytest.mark.parametrize("cell", CELLS)
def test_specify_arcs_are_the_liberty_arcs(models, cell):
    r = result(cell, "typ")
    liberty = {(a.timing_type, a.related_pin) for a in r.arcs} | {(c.timing_type, c.related_pin) for c in r.constraints}
    assert specify_arcs(models.read_text(), cell) == liberty


def test_default_delays_without_results():
    text = render_verilog([det_spec()])
    assert "specparam tcq_rising_r = 0.1000;" in text
    assert "always @(posedge CLK or negedge CLK)" in text
    lat = render_verilog([CellSpec("l", "latch", "G", "D", "Q", "x", "l")])
    assert "if (G) IQ <= D;" in lat and "$setup(posedge D, negedge G" in lat

"""Liberty view: deterministic text, OpenSTA reads it cleanly, and a dual-edge pipeline times on both
clock edges."""
from __future__ import annotations

import re
import subprocess

import pytest

from avantlatch import kit
from avantlatch.views.liberty import library_name, render_liberty, write_liberty
from test_characterize import DET, WORKDIR, result

CELLS = {"typ": [DET, "sg13g2_dfrbp_1", "sg13g2_dlhq_1"], "slow": [DET, "sg13g2_dfrbp_1"]}
LIBDIR = WORKDIR / "lib"
pytestmark = pytest.mark.usefixtures("library_build")   # results of the library flow


@pytest.fixture(scope="module", params=["typ", "slow"])
def liberty(request):
    corner = request.param
    path = write_liberty([result(c, corner) for c in CELLS[corner]], corner, LIBDIR / f"avant_latch_{corner}.lib")
    return corner, path


def sta(script: str, name: str) -> str:
    exe = kit.require_tool("sta")
    tcl = LIBDIR / f"{name}.tcl"
    tcl.write_text(script)
    proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)], cwd=LIBDIR, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    return out


def test_library_name_and_groups(liberty):
    corner, path = liberty
    text = path.read_text()
    name = {"typ": "avant_latch_typ_1p20V_25C", "slow": "avant_latch_slow_1p08V_125C"}[corner]
    assert library_name(__import__("avantlatch.characterize", fromlist=["CORNERS"]).CORNERS[corner]) == name
    assert f"library ({name})" in text
    assert "voltage_map (VDD," in text and "pg_pin (VSS)" in text
    assert 'statetable ("CLK D", "IQ")' in text and 'state_function : "IQ";' in text
    assert "ff (IQ,IQN)" in text
    assert ("latch (IQ,IQN)" in text) == (corner == "typ")
    for tt in ("rising_edge", "falling_edge", "setup_rising", "hold_rising", "setup_falling", "hold_falling"):
        assert f"timing_type : {tt};" in text
    assert not re.search(r"date|\$Date|20\d\d-\d\d", text, re.I)


def test_regenerating_gives_the_same_text(liberty):
    corner, path = liberty
    again = render_liberty(list(reversed([result(c, corner) for c in CELLS[corner]])), corner)
    assert again == path.read_text()


def test_wrong_corner_is_refused():
    with pytest.raises(ValueError, match="corner typ"):
        render_liberty([result("sg13g2_dfrbp_1", "typ")], "slow")


def test_opensta_reads_without_warning(liberty):
    corner, path = liberty
    out = sta(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n", f"read_{corner}")
    assert f"cells {len(CELLS[corner])}" in out
    assert not re.search(r"warning|error", out, re.I), out


def test_det_pipeline_times_on_both_edges(liberty):
    corner, path = liberty
    (LIBDIR / "det_pair.v").write_text(
        "module det_pair (clk, din, dout);\n  input clk, din;\n  output dout;\n  wire n1;\n"
        f"  {DET} u1 (.D(din), .CLK(clk), .Q(n1));\n"
        f"  {DET} u2 (.D(n1), .CLK(clk), .Q(dout));\nendmodule\n")
    out = sta(f"""read_liberty {path}
read_verilog det_pair.v
link_design det_pair
create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.2 -clock clk [get_ports dout]
puts "fall registers [llength [all_registers -fall_clock clk]]"
report_checks -from [get_pins u1/CLK] -to [get_pins u2/D] -group_path_count 8 -endpoint_path_count 8
report_checks -from [get_pins u1/CLK] -to [get_pins u2/D] -path_delay min -group_path_count 8 -endpoint_path_count 8
""", f"det_pair_{corner}")
    assert "fall registers 2" in out
    assert not re.search(r"warning|error", out, re.I), out
    starts = re.findall(r"Startpoint: u1 \((\w+) edge-triggered", out)
    ends = re.findall(r"Endpoint: u2 \((\w+) edge-triggered", out)
    pairs = set(zip(starts, ends))
    assert pairs == {("rising", "rising"), ("rising", "falling"), ("falling", "rising"), ("falling", "falling")}, out
    # the half-cycle paths see the real CK->Q and setup of the DET
    r = result(DET, corner)
    assert "library setup time" in out and "library hold time" in out
    slacks = [float(s) for s in re.findall(r"(-?\d+\.\d+)\s+slack \(MET\)", out)]
    assert len(slacks) >= 8 and min(slacks) > 0

"""Lab 3 (dual-edge-triggered flip-flops: DET-TGLM and DET-C2MOSLM, drive 1 and 2): what is
particular to a DET cell, on the library build. Function after extraction at both corners (Q
against the Verilog model over 200 edges of both kinds), DRC, LVS and the committed views are in
test_library_*.py."""
import json
import re
import subprocess
from pathlib import Path

import pytest

from avantlatch import kit, library, pex
from avantlatch.characterize.core import kit_liberty_table

TRANSISTORS = {"al_detff_tglm_1": 30, "al_detff_tglm_2": 30, "al_detff_c2mlm_1": 32, "al_detff_c2mlm_2": 32}
FAMILIES = [("al_detff_tglm_1", "al_detff_tglm_2"), ("al_detff_c2mlm_1", "al_detff_c2mlm_2")]


@pytest.mark.parametrize("cell", sorted(TRANSISTORS))
def test_extraction_is_the_schematic(library_build, cell):
    """Table I's transistor count, with a device's fingers counted once."""
    net = library_build["pex"][cell]
    assert len(pex.devices_on_nets(net, cell, True)) == TRANSISTORS[cell]
    assert len(pex.mos_devices(net, cell)) > TRANSISTORS[cell]        # the drawn fingers
    assert pex.match_schematic(net, cell, library.cell(cell).schematic) == []


def liberty_cell(text: str, cell: str) -> str:
    start = text.index(f"cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start: end if end > 0 else None]


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_liberty_and_verilog_describe_both_edges(library_build, corner):
    lib = Path(library_build["views"][corner]).read_text()
    verilog = Path(library_build["views"]["verilog"]).read_text()
    for cell in TRANSISTORS:
        body = liberty_cell(lib, cell)
        for timing_type in ("rising_edge", "falling_edge", "setup_rising", "hold_rising",
                            "setup_falling", "hold_falling"):
            assert f"timing_type : {timing_type};" in body, (cell, timing_type)
        assert 'statetable ("CLK D", "IQ")' in body and 'state_function : "IQ";' in body, cell
        module = verilog[verilog.index(f"module {cell} "): ]
        module = module[: module.index("endmodule")]
        for arc in ("(posedge CLK => (Q +: D))", "(negedge CLK => (Q +: D))",
                    "$setup(posedge D, negedge CLK", "$hold(negedge CLK, negedge D"):
            assert arc in module, (cell, arc)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_two_det_cells_in_series_time_on_both_edges(library_build, corner, tmp_path):
    """A TGLM feeding a C2MOSLM, one clock: OpenSTA finds all four launch / capture edge pairs
    between them (rising and falling launch, rising and falling capture), with the cells' own
    CK->Q and setup, for setup and for hold, and all registers are also falling-edge registers."""
    (tmp_path / "det_pair.v").write_text(
        "module det_pair (clk, din, dout);\n  input clk, din;\n  output dout;\n  wire n1;\n"
        "  al_detff_tglm_1 u1 (.D(din), .CLK(clk), .Q(n1));\n"
        "  al_detff_c2mlm_1 u2 (.D(n1), .CLK(clk), .Q(dout));\nendmodule\n")
    script = tmp_path / "det_pair.tcl"
    script.write_text(f"""read_liberty {library_build["views"][corner]}
read_verilog det_pair.v
link_design det_pair
create_clock -name clk -period 4 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_delay 0.2 -clock clk [get_ports din]
set_output_delay 0.2 -clock clk [get_ports dout]
puts "fall registers [llength [all_registers -fall_clock clk]]"
report_checks -from [get_pins u1/CLK] -to [get_pins u2/D] -group_path_count 8 -endpoint_path_count 8
report_checks -from [get_pins u1/CLK] -to [get_pins u2/D] -path_delay min -group_path_count 8 -endpoint_path_count 8
""")
    proc = subprocess.run([kit.require_tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert not re.search(r"warning|error", out, re.I), out
    assert "fall registers 2" in out, out
    pairs = {"setup": set(), "hold": set()}
    for path in out.split("Startpoint:")[1:]:
        check = "setup" if "library setup time" in path else "hold" if "library hold time" in path else None
        assert check, path
        start = re.search(r"^ u1 \((\w+) edge-triggered", path)
        end = re.search(r"Endpoint: u2 \((\w+) edge-triggered", path)
        assert start and end and "slack (MET)" in path, path
        pairs[check].add((start.group(1), end.group(1)))
    both = {("rising", "rising"), ("rising", "falling"), ("falling", "rising"), ("falling", "falling")}
    assert pairs == {"setup": both, "hold": both}, out


def interpolate(loads, row, load_pf):
    k = max(i for i, x in enumerate(loads[:-1]) if x <= load_pf)
    return row[k] + (load_pf - loads[k]) / (loads[k + 1] - loads[k]) * (row[k + 1] - row[k])


def ck_q_at(result: dict, load_pf: float) -> float:
    """Worst CK->Q (ns) of a characterized cell over both clock edges and both Q edges at the
    smallest clock slew, interpolated linearly in the load."""
    return max(interpolate(result["index_2"], arc[table][0], load_pf)
               for arc in result["arcs"] if arc["timing_type"] in ("rising_edge", "falling_edge")
               for table in ("cell_rise", "cell_fall"))


def kit_ck_q_at(cell: str, corner: str, load_pf: float) -> float:
    """The same from the kit's own Liberty (its flip-flops capture on the rising edge)."""
    values = []
    for table in ("cell_rise", "cell_fall"):
        _, loads, rows = kit_liberty_table(cell, corner, "CLK", "rising_edge", table)
        values.append(interpolate(loads, rows[0], load_pf))
    return max(values)


LOAD = 0.0324   # pF, between the tables' second and third loads; 2 x LOAD is their fourth


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("family", FAMILIES, ids=lambda f: f[0][:-2])
def test_drive_2_takes_twice_the_load_like_the_kits_2(library_build, family, corner):
    """The _2 cell's output inverter is doubled as in the kit's _2 flip-flops: its CK->Q grows by
    at most 0.75 of the _1's per added load (a cell with the _1's inverter grows as much), it is the
    faster one into 0.3 pF, and its CK->Q into twice the load exceeds the _1's into the load by no
    more than the kit's sg13g2_dfrbp_2 exceeds sg13g2_dfrbp_1's (plus 5 %)."""
    one, two = (json.loads(Path(library_build["char"]["cells"][c][corner]).read_text()) for c in family)
    slope_one = ck_q_at(one, 0.108) - ck_q_at(one, 0.0234)
    slope_two = ck_q_at(two, 0.108) - ck_q_at(two, 0.0234)
    assert slope_two < 0.75 * slope_one
    assert ck_q_at(two, 0.3) < ck_q_at(one, 0.3)
    ours = ck_q_at(two, 2 * LOAD) / ck_q_at(one, LOAD)
    kits = kit_ck_q_at("sg13g2_dfrbp_2", corner, 2 * LOAD) / kit_ck_q_at("sg13g2_dfrbp_1", corner, LOAD)
    assert ours < 1.05 * kits, (ours, kits)

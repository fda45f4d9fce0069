"""The demonstration block (block/): every cell of lib/ in the structural netlist, then one run of
OpenROAD-flow-scripts and the sign-off on the routed block: kit DRC clean, kit LVS match, the
gate-level simulation shifts on both clock edges and counts, OpenSTA times both clock edges at both
corners. The flow runs once per session (conftest.routed_block, beside the library flow)."""
import re
import tomllib
from pathlib import Path

import pytest

from avantlatch import signoff

ROOT = Path(__file__).resolve().parents[1]
import block_flow  # noqa: E402  (block/ is on sys.path: conftest.py)
import netlist  # noqa: E402
import pin_access  # noqa: E402

SHIFT_STAGES = [f"shift_{i}" for i in range(netlist.SHIFT_BITS)]


def lib_cells() -> set[str]:
    names = set()
    for lib in (ROOT / "lib").glob("*.lib"):
        names |= set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", lib.read_text(), re.MULTILINE))
    return names


def instances() -> list[tuple[str, str]]:
    """(master, instance) of every cell in the committed structural netlist."""
    text = netlist.NETLIST.read_text()
    return [(m, i) for m, i in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.MULTILINE) if m != "module"]


# ------------------------------------------------------------------------- the netlist (no flow)
def test_every_lib_cell_is_instantiated():
    cells = lib_cells()
    assert {"al_dlat_tg_1", "al_dlat_c2mos_1"} <= cells  # the Liberty was read at all
    used = {master for master, _ in instances()}
    missing = sorted(cells - used)
    assert not missing, f"lib/ cells missing from {netlist.NETLIST.name}: {missing} (edit block/block.toml)"


def test_netlist_uses_only_lib_and_kit_cells():
    cells = lib_cells()
    for master, inst in instances():
        assert master in cells or master.startswith("sg13g2_"), f"{inst}: unknown master {master}"


def test_netlist_is_generated_from_the_description():
    description = tomllib.loads(netlist.DESCRIPTION.read_text())
    assert netlist.build(description, netlist.library_pins()) == netlist.NETLIST.read_text(), \
        "block/avant_block.v is stale: run make -C block netlist"


def test_every_register_is_one_of_ours():
    """The shift register's stages and the counter's flip-flops or latch pairs are all lib/ cells:
    no kit stand-in holds a register's place."""
    masters = {inst: master for master, inst in instances()}
    registers = sorted(i for i in masters if re.fullmatch(r"shift_\d+|count_\d+(_master|_slave)?", i))
    assert len(registers) >= netlist.SHIFT_BITS + netlist.COUNT_BITS, registers
    stand_ins = [f"{i} ({masters[i]})" for i in registers if not masters[i].startswith("al_")]
    assert not stand_ins, f"kit stand-ins in register places: {stand_ins}"


def test_netlist_rejects_an_unknown_cell():
    description = tomllib.loads(netlist.DESCRIPTION.read_text())
    description["shift"][3] = "al_no_such_cell_1"
    with pytest.raises(netlist.BlockError, match="al_no_such_cell_1"):
        netlist.build(description, netlist.library_pins())


def test_every_lib_pin_has_a_via_position():
    """The router needs a Via1 on every signal pin clear of the cell's own obstructions."""
    points = pin_access.access_points(pin_access.LEF.read_text())
    assert points, "no signal pins read from the LEF"
    blocked = sorted(f"{cell}/{pin}" for (cell, pin), found in points.items() if not found)
    assert not blocked, f"no Via1 position clear of the cells' Metal2/Via1/Metal1 obstructions: {blocked}"


def test_pin_access_check_sees_a_blocked_pin():
    # one LEF pin under a Metal2 obstruction that covers it entirely
    lef = """MACRO x
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.0 1.0 1.2 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.0 0.0 1.5 3.0 ;
  END
END x
"""
    assert pin_access.access_points(lef) == {("x", "A"): []}
    assert pin_access.access_points(lef.replace("RECT 0.0 0.0 1.5 3.0", "RECT 3.0 0.0 3.5 3.0"))[("x", "A")]


# ------------------------------------------------------------------------------ the routed block
def test_routed_block_holds_every_lib_cell(routed_block):
    routed = block_flow.result("6_final.v").read_text()
    missing = [c for c in lib_cells() if not re.search(rf"^\s*{c}\s", routed, re.MULTILINE)]
    assert not missing, f"cells lost on the way through the flow: {missing}"


def test_drc_clean(routed_block):
    lyrdb = sorted((block_flow.BUILD / "drc").glob("*_full.lyrdb"))
    assert len(lyrdb) == 1
    result = signoff.parse_lyrdb(lyrdb[0])
    assert result.total == 0, result.where


def test_lvs_match(routed_block):
    lvsdb = block_flow.BUILD / "lvs" / "6_final.lvsdb"
    report = signoff.read_lvsdb(lvsdb)
    statuses = {c["layout"]: c["status"] for c in report["circuits"]}
    assert block_flow.DESIGN in {(c or "").lower() for c in statuses}
    assert all(s in ("Match", "MatchWithWarning") for s in statuses.values()), signoff._summary(report)
    # KLayout upper-cases the schematic's names; each port must pair with the layout net of its name
    ports = {port.lower(): (layout or "").lower() for port, layout in block_flow.port_nets(lvsdb).items()}
    assert {"clk", "din", "rst_n", "q[7]", "count[3]"} <= set(ports)
    assert all(layout == port for port, layout in ports.items()), ports


def test_gate_level_sim_shifts_on_both_edges_and_counts(routed_block):
    sim = block_flow.parse_sim(block_flow.BUILD / "sim" / "sim.log", block_flow.sdf("typ"))
    assert sim["errors"] == 0, sim["mismatches"]
    assert not sim["sdf_errors"], sim["sdf_errors"]
    assert sim["shifts_rise"] >= 5 and sim["shifts_fall"] >= 5
    assert sim["counts"] >= 30 and sim["wraps"] >= 2
    assert 50 < sim["clk_to_count_ps"] < 2500  # the SDF's delays are in the simulation


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sta_times_both_clock_edges(routed_block, corner):
    ends = block_flow.read_endpoints(block_flow.endpoints(corner))
    for check in ("setup", "hold"):
        for edge in ("rise", "fall"):
            timed = ends.get(f"{check}_{edge}", {"endpoints": {}})["endpoints"]
            missing = [s for s in SHIFT_STAGES if f"{s}/D" not in timed]
            assert not missing, f"{corner} {check}: DET D pins not timed at the {edge} edge: {missing}"
            assert ends[f"{check}_{edge}"]["worst_ns"] >= 0, f"{corner} {check} {edge} violated"


def test_committed_report_equals_regenerated(routed_block):
    """reports/block.md (make -C block) equals the page of this session's run: counts, slacks at
    1 ps, no time."""
    built = block_flow.BUILD / "block.md"
    assert built.read_text() == block_flow.REPORT.read_text(), \
        f"reports/block.md differs from {built}: run make -C block"


def test_png_written(routed_block):
    png = block_flow.BUILD / f"{block_flow.DESIGN}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

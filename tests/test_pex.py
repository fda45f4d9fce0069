"""Magic RC extraction: faithful to the schematic, complete, and it simulates as the cell should."""
import os
import re
import subprocess
import time
from pathlib import Path

import gdstk
import jinja2
import pytest

from avantlatch import ci_report, kit, pex, signoff
from avantlatch.characterize.ngspice import prepare_rundir

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "pex" / "tests"
CASES = Path(__file__).parent / "cases"
VDD = 1.2


@pytest.fixture(scope="module")
def dlhq() -> tuple[Path, float]:
    gds = signoff.write_cell_gds(kit.STDCELL_GDS, "sg13g2_dlhq_1", BUILD / "gds" / "sg13g2_dlhq_1.gds")
    start = time.monotonic()
    netlist = pex.extract(gds, "sg13g2_dlhq_1", BUILD)
    return netlist, time.monotonic() - start


def test_extraction_is_complete(dlhq):
    netlist, seconds = dlhq
    ci_report.note_time("PEX of sg13g2_dlhq_1", seconds)     # reported in reports/ci.md, not asserted
    assert netlist == BUILD / "sg13g2_dlhq_1_pex.spice"
    assert set(pex.ports(netlist, "sg13g2_dlhq_1")) == {"D", "GATE", "Q", "VDD", "VSS"}
    counts = pex.element_counts(netlist, "sg13g2_dlhq_1")
    assert counts["X"] == 18 and counts["R"] > 0 and counts["C"] > 0, counts


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1"])
def test_extraction_matches_the_kit_schematic(cell):
    gds = signoff.write_cell_gds(kit.STDCELL_GDS, cell, BUILD / "gds" / f"{cell}.gds")
    netlist = pex.extract(gds, cell, BUILD)
    extracted = sorted((d["model"], d["w"], d["l"]) for d in pex.mos_devices(netlist, cell))
    schematic = sorted((d["model"], d["w"], d["l"]) for d in pex.mos_devices(kit.STDCELL_CDL, cell))
    assert extracted == schematic
    assert pex.match_schematic(netlist, cell, kit.STDCELL_CDL) == []


def test_schematic_comparison_can_fail(dlhq, tmp_path):
    netlist, _ = dlhq
    text = kit.STDCELL_CDL.read_text()
    body = re.search(r"^\.SUBCKT sg13g2_dlhq_1 .*?^\.ENDS", text, re.M | re.S).group(0)
    swapped = tmp_path / "dlhq_swapped.cdl"  # D inverter driven by GATE: same devices, other wiring
    swapped.write_text(body.replace("MN2 Db D ", "MN2 Db GATE ").replace("MP2 Db D ", "MP2 Db GATE "))
    assert pex.match_schematic(netlist, "sg13g2_dlhq_1", swapped) == [
        "connectivity differs (no isomorphism with ports fixed by name)"]
    wider = tmp_path / "dlhq_wider.cdl"
    wider.write_text(body.replace("MN2 Db D VSS VSS sg13_lv_nmos m=1 w=550.00n", "MN2 Db D VSS VSS sg13_lv_nmos m=1 w=600.00n"))
    assert "devices differ" in pex.match_schematic(netlist, "sg13g2_dlhq_1", wider)[0]


def test_extracted_latch_simulates(dlhq):
    """GATE high passes D to Q (Q rises), GATE low holds Q while D falls, GATE high again passes 0."""
    netlist, _ = dlhq
    cell = "sg13g2_dlhq_1"
    nets = {"D": "d", "GATE": "gate", "Q": "q", "VDD": "vdd", "VSS": "vss"}
    connections = " ".join(nets[p] for p in pex.ports(netlist, cell))  # Magic's port order
    template = jinja2.Template((CASES / "signoff_pex_dlhq_tb.spice.j2").read_text())
    work = prepare_rundir(BUILD / "sim")      # the kit's .spiceinit with one thread a run
    (work / "tb.spice").write_text(template.render(cell=cell, netlist=netlist, vdd=VDD, connections=connections))
    env = {**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(kit.PDK_ROOT), "OMP_NUM_THREADS": "1"}
    proc = subprocess.run([kit.require_tool("ngspice"), "-b", "tb.spice"], cwd=work, env=env,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    values = {k: float(v) for k, v in re.findall(r"^(q_\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    assert proc.returncode == 0 and len(values) == 3, out[-3000:]
    print(values)
    assert values["q_pass"] > 0.9 * VDD
    assert values["q_hold"] > 0.9 * VDD
    assert values["q_pass0"] < 0.1 * VDD


def test_unusable_extraction_names_the_cell(tmp_path):
    """A layout with a labelled rail but no transistors must not give a 'valid' netlist."""
    cell = gdstk.Cell("avl_no_devices")
    cell.add(gdstk.rectangle((0, -0.22), (1.44, 0.22), *kit.LAYERS["Metal1"]))
    cell.add(gdstk.Label("VSS", (0.7, 0), layer=8, texttype=25))
    lib = gdstk.Library()
    lib.add(cell)
    lib.write_gds(str(tmp_path / "x.gds"))
    with pytest.raises(pex.PexError, match="avl_no_devices"):
        pex.extract(tmp_path / "x.gds", "avl_no_devices", tmp_path / "pex")
    assert not (tmp_path / "pex" / "avl_no_devices_pex.spice").exists()

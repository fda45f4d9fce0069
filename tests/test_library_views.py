"""The library's views: every cell works after extraction at both corners (against its Verilog
model), the committed lib/ files equal the regenerated ones, and the tools read them."""
import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from avantlatch import flow, kit, library
from avantlatch.views import lef

CELLS = [c.name for c in library.cells()]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("cell", CELLS)
def test_function_after_extraction(library_build, cell, corner):
    result = library_build["function"][cell][corner]
    assert result["edges"] >= 200
    assert result["ok"], result["mismatches"]


def test_make_lib_ran_to_its_end(library_build):
    """The README's make lib, run as written by the check (tests/conftest.py), exits 0."""
    run = library_build["make_lib"]
    assert run["command"] == "make lib" and run["returncode"] == 0, Path(run["log"]).read_text()[-4000:]


@pytest.mark.parametrize("view", sorted(flow.VIEW_FILES))
def test_committed_view_equals_regenerated(library_build, committed, view):
    """What make lib built equals what was committed when the check started, and make lib wrote it
    into lib/."""
    name = flow.VIEW_FILES[view]
    built = Path(library_build["views"][view])
    assert f"lib/{name}" in committed, f"lib/{name} is not committed: run make lib"
    assert built.read_text() == committed[f"lib/{name}"], f"lib/{name} differs from the regenerated view: run make lib"
    assert (flow.LIB / name).read_text() == built.read_text()


# Committed reports and the files a fresh run writes, compared as text: each report is written at a
# fixed rounding (0.1 ps, 0.01 fJ, 1 Mb/s ... as its tables state) and holds no time (times go to
# reports/ci.md), so the same lab sources must give the same page.
REPORTS = {"figures.json": "reports/figures.json", "figures.md": "reports/figures.md", "signoff.md": "signoff.md",
           "faults.json": "reports/faults.json", "faults.md": "reports/faults.md"}


@pytest.mark.parametrize("name", sorted(REPORTS))
def test_committed_report_equals_regenerated(library_build, committed, name):
    built = flow.BUILD / REPORTS[name]
    assert built.read_text() == committed[f"reports/{name}"], f"reports/{name} differs from {built}: run make lib"
    assert (flow.REPORTS / name).read_text() == built.read_text()


@pytest.mark.parametrize("lab", [lab.name for lab in library.labs()])
def test_committed_handout_equals_what_make_lib_wrote(library_build, committed, lab):
    """make lib rewrites each handout's generated figures from the reports it wrote: the handout
    committed when the check started is the one it leaves."""
    rel = f"labs/{lab}/README.md"
    assert (library.LABS / lab / "README.md").read_text() == committed[rel], f"{rel}: its figures are stale: run make lib"


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins_are_the_gds_pin_shapes(library_build, cell):
    assert lef.check_lef_against_gds(flow.LIB / flow.VIEW_FILES["lef"], library_build["layouts"][cell]["gds"], cell) == []


def run_tool(args, script: Path, text: str) -> str:
    script.write_text(text)
    proc = subprocess.run(args + [str(script)], capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    return out


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_opensta_reads_liberty_without_warning(tmp_path, corner):
    lib = flow.LIB / flow.VIEW_FILES[corner]
    out = run_tool([kit.require_tool("sta"), "-no_init", "-no_splash", "-exit"], tmp_path / "read.tcl",
                   f"read_liberty {lib}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    assert "Warning" not in out and "Error" not in out, out
    assert f"cells {len(CELLS)}" in out, out


def test_openroad_reads_lef_with_kit_tech_lef(tmp_path):
    out = run_tool([kit.require_tool("openroad"), "-no_init", "-exit"], tmp_path / "read.tcl",
                   f"read_lef {kit.TECH_LEF}\nread_lef {kit.STDCELL_LEF}\nputs \"=== ours ===\"\n"
                   f"read_lef {flow.LIB / flow.VIEW_FILES['lef']}\n")
    ours = out.split("=== ours ===", 1)[1]
    assert "[ERROR" not in ours and "[WARNING" not in ours, ours
    assert f"created {len(CELLS)} library cells" in ours, ours


@pytest.mark.parametrize("cell", CELLS)
def test_committed_datasheet_equals_regenerated(library_build, committed, cell):
    info = library.cell(cell)
    built = Path(library_build["reports"]["datasheets"][cell]).parent
    for f in sorted(built.iterdir()):
        rel = str((info.folder / f.name).relative_to(flow.ROOT))
        assert rel in committed, f"{rel} is not committed: run make lib"
        assert f.read_text() == committed[rel], f"{rel} differs from the regenerated one: run make lib"
        assert (info.folder / f.name).read_text() == f.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_views_list_the_pins_in_the_declared_order(cell):
    """The committed Verilog module and LEF macro, and the schematic's .subckt line, give the pins
    in the cell's one declared order (library.port_order): a netlist wired by position is right."""
    info = library.cell(cell)
    verilog = (flow.LIB / flow.VIEW_FILES["verilog"]).read_text()
    assert re.search(rf"^module {cell} \(([^)]*)\);", verilog, re.M).group(1).split(", ") == list(info.signal_pins)
    macro = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}$", (flow.LIB / flow.VIEW_FILES["lef"]).read_text(), re.M | re.S)
    assert re.findall(r"^  PIN (\S+)$", macro.group(1), re.M) == list(info.ports)
    subckt = re.search(rf"^\.subckt {cell} (.*)$", info.schematic.read_text(), re.M | re.I)
    assert subckt.group(1).split() == list(info.ports)


def test_router_pins_other_than_the_declared_ones_are_named(tmp_path):
    info = library.cell(CELLS[0])
    folder = tmp_path / info.name
    folder.mkdir()
    (folder / "nets.txt").write_text(info.nets.read_text().replace(f"pin {info.clock} ", "pin CK ")
                                     .replace(f"net {info.clock} ", "net CK "))
    moved = dataclasses.replace(info, folder=folder)
    with pytest.raises(library.LibraryError, match=f"nets.txt: pins .*CK.*declares {info.data}, {info.clock}"):
        flow.pin_directions(moved)
    assert list(flow.pin_directions(info)) == list(info.signal_pins)

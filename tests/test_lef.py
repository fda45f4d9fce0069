"""LEF writer: pins equal the kit's for the kit's cells, OpenROAD reads it, moved pins are caught."""
import subprocess
from pathlib import Path

import pytest

from avantlatch import kit, signoff
from avantlatch.views import lef

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "lef" / "tests"
DIRECTIONS = {
    "sg13g2_inv_1": {"A": "INPUT", "Y": "OUTPUT"},
    "sg13g2_dlhq_1": {"D": "INPUT", "GATE": "INPUT", "Q": "OUTPUT"},
    "sg13g2_dfrbp_1": {"D": "INPUT", "CLK": "INPUT", "RESET_B": "INPUT", "Q": "OUTPUT", "Q_N": "OUTPUT"},
}


@pytest.fixture(scope="module")
def written() -> tuple[Path, dict[str, Path]]:
    gds = {c: signoff.write_cell_gds(kit.STDCELL_GDS, c, BUILD / "gds" / f"{c}.gds") for c in DIRECTIONS}
    cells = [lef.lef_cell_from_gds(gds[c], c, d) for c, d in DIRECTIONS.items()]
    return lef.write_lef(cells, BUILD / "cells.lef"), gds


def test_inv_pins_equal_the_kit_lef(written):
    path, _ = written
    ours = lef.read_lef_pins(path, "sg13g2_inv_1")
    theirs = lef.read_lef_pins(kit.STDCELL_LEF, "sg13g2_inv_1")
    assert set(ours) == set(theirs) == {"A", "Y", "VDD", "VSS"}
    for pin in ("A", "Y"):
        assert ours[pin] == theirs[pin], pin
    # Power pins: our pin is the rail (the 8/2 shape); the kit also lists the stubs, which we put in OBS.
    assert ours["VDD"]["Metal1"] == [(0, 3560, 1440, 4000)]
    assert ours["VSS"]["Metal1"] == [(0, -220, 1440, 220)]
    for pin in ("VDD", "VSS"):
        assert set(ours[pin]["Metal1"]) < set(theirs[pin]["Metal1"])
    text = path.read_text()
    macro = text[text.index("MACRO sg13g2_inv_1"):text.index("END sg13g2_inv_1")]
    assert "SIZE 1.44 BY 3.78 ;" in macro and "SITE CoreSite ;" in macro
    assert "RECT 0.33 2.235 0.59 3.56 ;" in macro  # VDD stub as obstruction
    assert "USE GROUND ;\n    SHAPE ABUTMENT ;" in macro


def test_lef_text_is_deterministic(written, tmp_path):
    path, gds = written
    again = [lef.lef_cell_from_gds(gds[c], c, d) for c, d in reversed(list(DIRECTIONS.items()))]
    assert lef.write_lef(again, tmp_path / "again.lef").read_text() == path.read_text()


def test_openroad_reads_our_lef(written):
    """Read as a flow does: tech LEF, the kit's cell LEF (it defines SITE CoreSite), then ours."""
    path, _ = written
    script = BUILD / "read_lef.tcl"
    script.write_text(f"read_lef {kit.TECH_LEF}\nread_lef {kit.STDCELL_LEF}\nputs \"=== ours ===\"\n"
                      f"read_lef {path}\n")
    proc = subprocess.run([kit.require_tool("openroad"), "-no_init", "-exit", str(script)],
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    ours = out.split("=== ours ===", 1)[1]
    assert "[ERROR" not in ours and "[WARNING" not in ours, ours
    assert f"created {len(DIRECTIONS)} library cells" in ours, ours


def test_check_lef_against_gds_catches_a_moved_pin(written, tmp_path):
    path, gds = written
    for cell in DIRECTIONS:
        assert lef.check_lef_against_gds(path, gds[cell], cell) == []
    text = path.read_text()
    moved = tmp_path / "moved.lef"
    moved.write_text(text.replace("RECT 0.31 1.52 0.625 1.85 ;", "RECT 0.31 1.72 0.625 2.05 ;"))
    assert moved.read_text() != text
    problems = lef.check_lef_against_gds(moved, gds["sg13g2_inv_1"], "sg13g2_inv_1")
    assert len(problems) == 1 and "pin A" in problems[0], problems
    # The kit's own LEF differs exactly where it adds the power stubs (and Q's unlabelled metal).
    kit_problems = lef.check_lef_against_gds(kit.STDCELL_LEF, gds["sg13g2_inv_1"], "sg13g2_inv_1")
    assert [p.split()[2] for p in kit_problems] == ["VDD", "VSS"]


def test_rectangles_cover_the_polygon_exactly():
    import gdstk
    ell = gdstk.Polygon([(0, 0), (3, 0), (3, 1), (1, 1), (1, 3), (0, 3)])
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (4, 4)), gdstk.rectangle((1, 1), (3, 3)), "not")
    for shape in ([ell], ring):
        rects = lef.rectangles(shape)
        area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) / 1e6
        assert area == pytest.approx(sum(p.area() for p in shape))
        back = gdstk.boolean([gdstk.rectangle((r[0] / 1e3, r[1] / 1e3), (r[2] / 1e3, r[3] / 1e3)) for r in rects],
                             shape, "xor")
        assert sum(p.area() for p in back) == pytest.approx(0)


def test_missing_direction_is_an_error(written):
    _, gds = written
    with pytest.raises(ValueError, match="pin Y needs a direction"):
        lef.lef_cell_from_gds(gds["sg13g2_inv_1"], "sg13g2_inv_1", {"A": "INPUT"})
    with pytest.raises(ValueError, match="no pin label"):
        lef.lef_cell_from_gds(gds["sg13g2_inv_1"], "sg13g2_inv_1", {"A": "INPUT", "Y": "OUTPUT", "B": "INPUT"})

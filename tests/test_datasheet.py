"""datasheet.md with its two SVG pictures, for a dual-edge flop of the library (its results from the
library flow, a small stand-in layout) beside the kit sg13g2_dfrbp_1: the numbers of the results and of the kit Liberty, both edges, the lab lines,
well-formed small SVGs, the same files when regenerated, nothing written on bad input."""
from __future__ import annotations

import xml.etree.ElementTree as ET

import gdstk
import pytest

from avantlatch import kit
from avantlatch.library import CellInfo
from avantlatch.views.datasheet import write_datasheet
from avantlatch.views.figures import headline
from test_characterize import DET, WORKDIR, result

OUT = WORKDIR / "datasheet"
pytestmark = pytest.mark.usefixtures("library_build")   # results of the library flow
INFO = CellInfo(name=DET, lab="tests", folder=OUT, function="detff", clock="CLK", data="D",
                output="Q", compare="sg13g2_dfrbp_1", summary="Dual-edge flip-flop of two TG latches and a TG mux")
EXTRAS = {"clock load": "12 transistors", "lowest clock frequency": "static: none"}
SVG = "{http://www.w3.org/2000/svg}"


def layout_gds(folder):
    """A small stand-in layout (kit layers, a boundary and pin labels) for the picture."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(DET)
    for name, box in (("NWell", (0, 1.75, 4.8, 4.17)), ("Activ", (0.3, 0.3, 4.5, 1.0)), ("GatPoly", (1, 0.1, 1.13, 3.6)),
                      ("Metal1", (0, -0.22, 4.8, 0.22)), ("Metal1", (0, 3.56, 4.8, 4.0)), ("Cont", (0.5, 0.5, 0.66, 0.66)),
                      ("prBoundary", (0, 0, 4.8, 3.78))):
        layer, dtype = kit.LAYERS[name]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer, datatype=dtype))
    for text, x in (("D", 0.6), ("CLK", 2.0), ("Q", 4.0)):
        layer, dtype = kit.LAYERS["Metal1.text"]
        cell.add(gdstk.Label(text, (x, 1.9), layer=layer, texttype=dtype))
    path = folder / f"{DET}.gds"
    lib.write_gds(str(path))
    return path


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    gds = layout_gds(tmp_path_factory.mktemp("gds"))
    ours = {c: result(DET, c) for c in ("typ", "slow")}
    theirs = {c: result("sg13g2_dfrbp_1", c) for c in ("typ", "slow")}
    md = write_datasheet(INFO, ours, theirs, gds, OUT, EXTRAS)
    return ours, theirs, gds, md


def test_files_and_regeneration(sheet):
    ours, theirs, gds, md = sheet
    files = sorted(p.name for p in OUT.iterdir())
    assert files == sorted(["datasheet.md", f"{DET}_layout.svg", f"{DET}_waveform.svg"])
    before = {p.name: p.read_bytes() for p in OUT.iterdir()}
    write_datasheet(INFO, ours, theirs, gds, OUT, EXTRAS)
    assert {p.name: p.read_bytes() for p in OUT.iterdir()} == before


def test_page_numbers(sheet):
    ours, theirs, _, md = sheet
    text = md.read_text()
    assert text.startswith(f"# {DET}\n")
    assert "Q takes D at every rising and every falling clock edge" in text
    assert f"![layout of {DET}]({DET}_layout.svg)" in text
    h, k = headline(ours["typ"]), headline(theirs["typ"])
    rise = h["ck_q_ps"]["rising_edge"]
    fall = h["ck_q_ps"]["falling_edge"]
    row = next(l for l in text.splitlines() if l.startswith("| CK rise -> Q"))
    assert f"{rise['rise']:.1f} / {rise['fall']:.1f}" in row
    kr = k["ck_q_ps"]["rising_edge"]
    assert f"{kr['rise']:.1f} / {kr['fall']:.1f}" in row                     # kit, same benches
    assert "213.5 / 193.0" in row                                            # kit Liberty, typ
    row = next(l for l in text.splitlines() if l.startswith("| CK fall -> Q"))
    assert f"{fall['rise']:.1f} / {fall['fall']:.1f}" in row and row.count(" - ") >= 2   # no falling arc in the kit
    for check in ("setup", "hold"):
        for edge in ("rising", "falling"):
            assert f"| {check} ({edge} clock edge), D rise / fall, ps |" in text
    assert f"{h['energy_25pct']['clock_source_fj_per_cycle']:.2f}" in text
    assert "- clock load: 12 transistors" in text and "- lowest clock frequency: static: none" in text
    assert f"{ours['typ'].area:.2f} um2" in text


def test_svgs_are_small_and_well_formed(sheet):
    layout = ET.parse(OUT / f"{DET}_layout.svg").getroot()
    titles = {t.text for t in layout.iter(SVG + "title")}
    assert {"NWell", "Activ", "GatPoly", "Metal1", "Cont"} <= titles
    assert {t.text for t in layout.iter(SVG + "text")} == {"D", "CLK", "Q"}
    wave = ET.parse(OUT / f"{DET}_waveform.svg").getroot()
    lines = list(wave.iter(SVG + "polyline"))
    assert len(lines) == 3
    points = sum(len(l.get("points").split()) for l in lines)
    assert 20 < points < 600
    for name in (f"{DET}_layout.svg", f"{DET}_waveform.svg"):
        assert (OUT / name).stat().st_size < 40_000


def test_missing_layout_writes_nothing(tmp_path, sheet):
    ours, theirs, _, _ = sheet
    with pytest.raises(FileNotFoundError, match="nope.gds"):
        write_datasheet(INFO, ours, theirs, tmp_path / "nope.gds", tmp_path / "out", EXTRAS)
    assert not (tmp_path / "out" / "datasheet.md").exists()

"""Abutment arrays, with kit flops standing in for ours: clean under the kit DRC; an overlap is not."""
import json
import math
from pathlib import Path

import gdstk
import pytest

from avantlatch import abutment, kit, signoff

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "abutment" / "tests"
CASES = Path(__file__).parent / "cases"
OURS = ("sg13g2_dfrbp_1", "sg13g2_dllrq_1")
NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dlhq_1")
WIDTH = {"sg13g2_dfrbp_1": 13.92, "sg13g2_dllrq_1": 7.68, "sg13g2_inv_1": 1.44, "sg13g2_dlhq_1": 8.16}


@pytest.fixture(scope="module")
def array() -> tuple[Path, str]:
    ours = {c: signoff.write_cell_gds(kit.STDCELL_GDS, c, BUILD / "gds" / f"{c}.gds") for c in OURS}
    return abutment.abutment_array(ours, NEIGHBOURS, BUILD / "abutment_array.gds")


def test_array_places_every_abutment_on_the_site_grid(array):
    gds, top = array
    lib = gdstk.read_gds(str(gds))
    refs = {c.name: c for c in lib.cells}[top].references
    sequence = abutment.abutment_sequence(list(OURS), list(NEIGHBOURS))
    assert len(refs) == 2 * len(sequence)
    rows = {0: [], 1: []}
    for ref in refs:
        rows[0 if math.isclose(ref.origin[1], 0) else 1].append(ref)
    for row, placed in rows.items():
        placed.sort(key=lambda r: r.origin[0] - (WIDTH[r.cell.name] if r.rotation else 0))
        x = 0.0
        for ref, (name, flip) in zip(placed, sequence):
            assert ref.cell.name == name
            left = ref.origin[0] - (WIDTH[name] if ref.rotation else 0)  # mirrored refs sit at their right edge
            assert left == pytest.approx(x) and round(left / kit.SITE_WIDTH, 6).is_integer()
            # gdstk: x-mirror = reflect y then rotate 180; row 1 adds a y-flip about y = 3.78.
            assert bool(ref.rotation) == flip
            # row 1 is flipped in y, on top of row 0: it shares the VDD rail at y = 3.78
            assert ref.origin[1] == pytest.approx(row * 2 * kit.ROW_HEIGHT)
            assert ref.x_reflection == (flip != bool(row))
            x += WIDTH[name]
    # Each of ours has itself and its mirror on its right, and each kit neighbour on both sides.
    for cell in OURS:
        pairs = list(zip(sequence, sequence[1:]))
        assert ((cell, False), (cell, False)) in pairs and ((cell, False), (cell, True)) in pairs
        for kit_cell in NEIGHBOURS:
            assert ((kit_cell, False), (cell, False)) in pairs and ((cell, False), (kit_cell, False)) in pairs


def test_array_is_drc_clean_and_overlap_case_is_not(array):
    gds, top = array
    case = json.loads((CASES / "signoff_abutment_overlap.json").read_text())
    placements = [abutment.Placement(**p) for p in case["placements"]]
    bad_gds, bad_top = abutment.place(placements, {p.cell: kit.STDCELL_GDS for p in placements},
                                      BUILD / "overlap_case.gds", case["top"])
    results = signoff.drc_many({top: gds, bad_top: bad_gds}, BUILD / "drc")
    assert results[top].total == 0, str(results[top])
    assert results[bad_top].total > 0, "an overlap of two sites passed DRC"


def test_off_grid_and_foreign_heights_are_refused(tmp_path):
    sources = {"sg13g2_inv_1": kit.STDCELL_GDS}
    with pytest.raises(ValueError, match="off the 0.48 um site grid"):
        abutment.place([abutment.Placement("sg13g2_inv_1", 0.1)], sources, tmp_path / "x.gds", "x")
    with pytest.raises(ValueError, match="both as ours and as kit neighbours"):
        abutment.abutment_array({"sg13g2_inv_1": kit.STDCELL_GDS}, NEIGHBOURS, tmp_path / "y.gds")

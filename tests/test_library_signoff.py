"""Every library cell is clean in the kit's DRC, alone, in the abutment array and beside the
primitive gallery, clean in the kit's Magic DRC deck alone and in its stretch of the abutment array,
and matches its written schematic in the kit's LVS (read from the lvsdb), ports in the declared order."""
import pytest

from avantlatch import abutment, flow, library, signoff

CELLS = [c.name for c in library.cells()]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_drc_clean(library_build, cell):
    drc = library_build["signoff"]["drc"][cell]
    assert drc["total"] == 0, drc["where"]


def test_abutment_array_drc_clean(library_build):
    top = library_build["signoff"]["abutment"]["top"]
    drc = library_build["signoff"]["drc"][top]
    assert drc["total"] == 0, drc["where"]


def test_primitive_gallery_drc_clean(library_build):
    top = library_build["signoff"]["gallery"]["top"]
    drc = library_build["signoff"]["drc"][top]
    assert drc["total"] == 0, drc["where"]


@pytest.mark.parametrize("cell", CELLS)
def test_cell_magic_drc_clean_alone_and_in_its_stretch_of_the_array(library_build, cell):
    magic = library_build["signoff"]["magic_drc"]
    assert magic[cell]["total"] == 0, magic[cell]["where"]
    stretch = magic[flow.magic_stretch(cell)]
    assert stretch["total"] == 0, stretch["where"]


def test_magic_checks_every_abutment_of_the_array(library_build):
    """The cells' stretches, side by side, are the whole array: every placement of it is checked."""
    whole = abutment.abutment_sequence(CELLS, list(flow.KIT_NEIGHBOURS))
    pieces = [p for c in CELLS for p in abutment.abutment_sequence([c], list(flow.KIT_NEIGHBOURS))]
    assert pieces == whole
    assert set(library_build["signoff"]["magic_drc"]) == {*CELLS, *(flow.magic_stretch(c) for c in CELLS)}


@pytest.mark.parametrize("cell", CELLS)
def test_cell_lvs_matches_schematic(library_build, cell):
    lvs = library_build["signoff"]["lvs"][cell]
    assert lvs["match"], lvs["summary"]


def test_lvs_rejects_another_cells_schematic(library_build, tmp_path):
    # the TG latch's layout against the C2MOS latch's schematic (renamed): must not match
    tg = library.cell("al_dlat_tg_1")
    c2 = library.cell("al_dlat_c2mos_1")
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(c2.schematic.read_text().replace("al_dlat_c2mos_1", "al_dlat_tg_1"))
    gds = library_build["layouts"][tg.name]["gds"]
    result = signoff.run_lvs(gds, tg.name, wrong, tmp_path / "lvs", tg.ports)
    assert not result.match

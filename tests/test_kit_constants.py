"""The row constants stated in kit.py are the ones measured from the kit's sg13g2_stdcell now."""
import pytest

from avantlatch import kit, measure_kit


@pytest.fixture(scope="module")
def measured():
    return measure_kit.measure()


@pytest.mark.parametrize("name", ["ROW_HEIGHT", "SITE_WIDTH", "RAIL_WIDTH", "NWELL_BOTTOM", "NWELL_TOP",
                                  "NWELL_X_OVERHANG", "TAP_ACTIV_HALF", "TAP_CONT_OFFSET", "PSD_TAP_HALF",
                                  "PSD_PMOS_BOTTOM", "PSD_PMOS_TOP", "PSD_X_OVERHANG"])
def test_stated_constant_is_measured(measured, name):
    assert measured[name] == pytest.approx(getattr(kit, name), abs=1e-6)


def test_lef_site_height_is_the_row_height(measured):
    assert measured["LEF_ROW_HEIGHT"] == pytest.approx(kit.ROW_HEIGHT)


def test_edge_margins(measured):
    assert measured["KIT_EDGE_MARGIN"] == kit.KIT_EDGE_MARGIN


def test_rules_come_from_the_kit_file():
    assert kit.rule("M1.b") == 0.18 and kit.rule("Gat.a") == 0.13 and kit.rule("M2.c1") == 0.05
    with pytest.raises(kit.KitError, match="XYZ.q"):
        kit.rule("XYZ.q")

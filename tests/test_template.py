"""The row template's floor plan keeps the rules it is derived from."""
import pytest

from avantlatch import kit
from avantlatch.kit import rule
from avantlatch.template import TEMPLATE as T


def test_row_and_site():
    assert T.height == kit.ROW_HEIGHT == 3.78 and T.site == kit.SITE_WIDTH == 0.48


def test_column_pitch_is_contacted_poly_half_pitch():
    assert T.column_pitch == pytest.approx(rule("Cnt.a") / 2 + rule("Cnt.f") + rule("Gat.a") / 2)


def test_tracks_keep_metal1_spacing_and_rails():
    ys = T.tracks
    assert all(b - a >= T.m1_pad[1] + rule("M1.b") - 1e-9 for a, b in zip(ys, ys[1:]))
    assert ys[0] - T.m1_pad[1] / 2 - kit.RAIL_WIDTH / 2 >= rule("M1.b") - 1e-9
    assert kit.ROW_HEIGHT - kit.RAIL_WIDTH / 2 - ys[-1] - T.m1_pad[1] / 2 >= rule("M1.b") - 1e-9


def test_columns_two_apart_keep_metal_spacing():
    assert 2 * T.column_pitch - T.m1_pad[0] >= rule("M1.b")
    assert 2 * T.column_pitch - T.m2_pad[0] >= rule("M2.b")
    assert T.column_pitch - T.m1_pad[0] < rule("M1.b")   # why neighbouring columns exclude each other


def test_device_region_keeps_well_and_implant_rules():
    assert T.n_activ_top_max <= kit.NWELL_BOTTOM - rule("NW.d") + 1e-9
    assert T.p_activ_bottom_min >= kit.NWELL_BOTTOM + rule("NW.c") - 1e-9
    assert T.n_activ_bottom >= kit.PSD_TAP_HALF + rule("pSD.j") - 1e-9
    assert T.p_activ_top <= kit.PSD_PMOS_TOP - rule("pSD.i") + 1e-9


def test_cell_widths_are_whole_sites():
    for n in range(3, 60, 2):
        w = T.width_for_columns(n)
        assert abs(w / kit.SITE_WIDTH - round(w / kit.SITE_WIDTH)) < 1e-9
        assert T.columns_in_width(w) >= n

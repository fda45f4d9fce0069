"""reports/figures.{json,md} from characterization results: the numbers are those of the results,
the DET comparison is at the same data rate, Table I follows its stated rules, the kit setup/hold
difference is reported, and the text is the same when regenerated."""
from __future__ import annotations

import json

import pytest

from avantlatch.netlist import read_schematic
from avantlatch.characterize.core import KIT_DET, kit_cell_area
from avantlatch.views.figures import clock_load_of, headline, write_figures
from test_characterize import CASES, DET, WORKDIR, result

OUT = WORKDIR / "figures"
pytestmark = pytest.mark.usefixtures("library_build")   # results of the library flow
META = {"wall_s": {"characterization": 123.4}, "nproc": 2,
        "cells": {DET: {"lab": "tests", "transistors": 32, "clock_load": 12}}}


@pytest.fixture(scope="module")
def written():
    cells = {DET: {c: result(DET, c) for c in ("typ", "slow")}}
    kits = {"sg13g2_dfrbp_1": {c: result("sg13g2_dfrbp_1", c) for c in ("typ", "slow")},
            "sg13g2_dlhq_1": {"typ": result("sg13g2_dlhq_1", "typ")},
            KIT_DET: {c: result(KIT_DET, c) for c in ("typ", "slow")}}
    paths = write_figures(cells, kits, OUT / "figures.json", OUT / "figures.md", META)
    return cells, kits, paths


def test_regenerating_gives_the_same_files(written):
    cells, kits, (js, md) = written
    first = js.read_bytes(), md.read_bytes()
    write_figures(cells, kits, js, md, META)
    assert (js.read_bytes(), md.read_bytes()) == first
    assert not list(OUT.glob("*.tmp"))


def test_cell_numbers_are_the_results(written):
    cells, kits, (js, md) = written
    data = json.loads(js.read_text())
    r = cells[DET]["typ"]
    h = data["cells"][DET]["typ"]
    assert h["leakage_pw"] == round(r.leakage["cell_leakage_power"], 1)
    assert h["toggle"]["data_mbps"] == round(r.toggle["data_mbps"])
    assert h["energy_25pct"]["clock_source_fj_per_cycle"] == round(r.energy["25pct"]["clock_source_fj_per_cycle"], 2)
    assert set(h["setup_ps"]) == {"rising", "falling"} and set(h["hold_ps"]) == {"rising", "falling"}
    assert h["setup_ps"]["falling"]["rise"] == round(r.constraint("setup_falling").rise_constraint[0][0] * 1e3, 1)
    assert data["kit"]["sg13g2_dfrbp_1"]["slow"]["ck_q_ps"]["rising_edge"]["rise"] == pytest.approx(317, rel=0.05)
    text = md.read_text()
    assert f"| {DET} | tests | typ | {r.area:.2f} |" in text
    assert f"{h['energy_25pct']['vdd_fj_per_cycle']:.2f}" in text


def test_det_shown_at_the_same_data_rate(written):
    _, _, (js, _) = written
    rows = {(r["cell"], r["corner"]): r for r in json.loads(js.read_text())["det_same_data_rate"]}
    det, dff = rows[(DET, "typ")], rows[("sg13g2_dfrbp_1", "typ")]
    assert det["data_mbps"] == dff["data_mbps"] == 100
    assert det["clock_mhz"] == 50 and dff["clock_mhz"] == 100
    for row in (det, dff):
        assert row["total_uw"] == pytest.approx(row["vdd_uw"] + row["clock_source_uw"], abs=2e-3)
        assert row["fj_per_bit"] == pytest.approx(row["total_uw"] / 100 * 1e3, abs=0.01)


def test_table_i_rows(written):
    cells, _, (js, md) = written
    rows = json.loads(js.read_text())["table_i"]
    assert [(r["cell"], r["corner"]) for r in rows] == [(DET, "typ"), (DET, "slow")]
    r = rows[0]
    res = cells[DET]["typ"]
    ck = headline(res)["ck_q_ps"]
    assert r["ck_q_ps"] == max(ck["rising_edge"]["rise"], ck["rising_edge"]["fall"],
                               ck["falling_edge"]["rise"], ck["falling_edge"]["fall"])
    assert (r["transistors"], r["clock_load"]) == (32, 12)                       # from meta
    assert r["internal_power_uw"] == round(res.energy["25pct"]["vdd_uw"], 3)
    assert r["pdp_fj"] == pytest.approx(r["ck_q_ps"] * 1e-12 * r["total_power_uw"] * 1e-6 * 1e15, abs=1e-3)
    assert "PDP = CK->Q x total power" in md.read_text()


def test_clock_load_rule_on_a_schematic():
    transistors, load, nets = clock_load_of(read_schematic(CASES / "clockload_gated.spice"), "CLK")
    assert (transistors, load) == (13, 8)
    assert nets == ["CKB", "CKI", "CLK"]                   # the NAND output G is not a clock net


def test_kit_setup_hold_difference_is_reported(written):
    _, _, (js, md) = written
    diff = json.loads(js.read_text())["kit_setup_hold_vs_liberty"]
    typ = diff["sg13g2_dfrbp_1"]["typ"]
    assert typ["fast_slews_max_abs_ps"] < 20                                      # what the test asserts
    assert typ["large_slews_max_abs_ps"] == max(abs(p["difference_ps"]) for p in typ["points"])
    assert len(typ["points"]) == 16                                               # 2 checks x 2 data x 2x2
    text = md.read_text()
    assert f"| sg13g2_dfrbp_1 | typ | {typ['fast_slews_max_abs_ps']:.1f} | {typ['large_slews_max_abs_ps']:.1f} |" in text
    assert "the kit's criterion is not published" in text
    print(text[text.index("## Setup and hold"):])


def test_dets_beside_both_references(written):
    """Each DET (ours and the kit-built one) beside sg13g2_dfrbp_1 and KIT_DET at both corners: its
    area, data rate and energy per bit are those of the tables above, the ratios theirs; the kit-built
    DET's area is its three kit cells' areas summed."""
    cells, kits, (js, md) = written
    data = json.loads(js.read_text())
    rows = {(r["cell"], r["corner"]): r for r in data["det_references"]}
    assert set(rows) == {(c, k) for c in (DET, KIT_DET) for k in ("typ", "slow")}
    same_rate = {(r["cell"], r["corner"]): r["fj_per_bit"] for r in data["det_same_data_rate"]}
    assert same_rate[(KIT_DET, "typ")] > 0 and (KIT_DET, "slow") in same_rate      # the kit DET is listed too
    kit_det_area = sum(kit_cell_area(c) for c in ("sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_mux2_1"))
    assert data["kit"][KIT_DET]["typ"]["area_um2"] == pytest.approx(kit_det_area, abs=1e-3)
    for corner in ("typ", "slow"):
        ours, dff, kdet = rows[(DET, corner)], data["kit"]["sg13g2_dfrbp_1"][corner], rows[(KIT_DET, corner)]
        assert ours["data_mbps"] == data["cells"][DET][corner]["toggle"]["data_mbps"]
        assert ours["fj_per_bit"] == same_rate[(DET, corner)]
        assert ours["vs_sg13g2_dfrbp_1"]["data_mbps"] == round(ours["data_mbps"] / dff["toggle"]["data_mbps"], 2)
        assert ours[f"vs_{KIT_DET}"]["fj_per_bit"] == round(ours["fj_per_bit"] / kdet["fj_per_bit"], 2)
        assert ours[f"vs_{KIT_DET}"]["area_um2"] == round(ours["area_um2"] / kdet["area_um2"], 2)
        assert kdet[f"vs_{KIT_DET}"] == {"area_um2": 1.0, "data_mbps": 1.0, "fj_per_bit": 1.0}
    assert f"| {DET} | typ | {rows[(DET, 'typ')]['area_um2']:.2f} |" in md.read_text()

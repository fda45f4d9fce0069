"""Kit DRC and LVS runners, proven on the kit's own cells (clean) and on broken inputs (must fail)."""
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from avantlatch import abutment, damage, kit, signoff

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "signoff" / "tests"
CASES = Path(__file__).parent / "cases"
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_dlhq_1", "sg13g2_dfrbp_1")


def kit_subckt(cell: str) -> str:
    text = kit.STDCELL_CDL.read_text()
    match = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S)
    assert match, f"{cell} not in {kit.STDCELL_CDL}"
    return match.group(0) + "\n"


@pytest.fixture(scope="module")
def cells() -> dict[str, Path]:
    return {c: signoff.write_cell_gds(kit.STDCELL_GDS, c, BUILD / "gds" / f"{c}.gds") for c in KIT_CELLS}


@pytest.fixture(scope="module")
def overlap_case() -> tuple[Path, str]:
    case = json.loads((CASES / "signoff_abutment_overlap.json").read_text())
    placements = [abutment.Placement(**p) for p in case["placements"]]
    return abutment.place(placements, {p.cell: kit.STDCELL_GDS for p in placements},
                          BUILD / "gds" / "overlap_case.gds", case["top"])


def test_drc_single_kit_cell_is_clean(cells):
    start = time.monotonic()
    result = signoff.run_drc(cells["sg13g2_inv_1"], "sg13g2_inv_1", BUILD / "drc_inv")
    print(f"single-cell DRC: {time.monotonic() - start:.1f} s")
    assert result.lyrdb.exists()
    assert result.total == 0, str(result)


def test_drc_batch_attributes_errors_to_the_right_cell(cells, overlap_case):
    """Kit cells stay clean beside a broken layout in the same run; the broken one gets exactly
    the errors a run of its own reports, in its own coordinates."""
    gds, top = overlap_case
    start = time.monotonic()
    with ThreadPoolExecutor(2) as pool:  # the reference run of the broken layout alone, alongside
        alone_run = pool.submit(signoff.run_drc, gds, top, BUILD / "drc_overlap_alone")
        batch = signoff.drc_many({**cells, top: gds}, BUILD / "drc_batch")
        print(f"batched DRC of {len(batch)} cells: {time.monotonic() - start:.1f} s")
        alone = alone_run.result()
    for cell in KIT_CELLS:
        assert batch[cell].total == 0, str(batch[cell])
    assert alone.total > 0
    assert batch[top].by_rule == alone.by_rule, f"batch:\n{batch[top]}\nalone:\n{alone}"
    # The errors sit where the two cells overlap (x 12.96 .. 13.92 plus rule reach), in local coordinates.
    for item in batch[top].items:
        assert 12.0 < item.bbox[0] and item.bbox[2] < 14.5, item
    assert "Cnt" in batch[top].where or "M1" in batch[top].where


INV_PORTS = ("Y", "A", "VDD", "VSS")     # the kit CDL's .subckt order of sg13g2_inv_1


def test_lvs_kit_cells_match_and_broken_schematics_do_not(cells):
    sch = BUILD / "sch"
    sch.mkdir(parents=True, exist_ok=True)
    inv = kit_subckt("sg13g2_inv_1")
    dlhq = kit_subckt("sg13g2_dlhq_1")
    assert inv.startswith(f".SUBCKT sg13g2_inv_1 {' '.join(INV_PORTS)}\n"), inv
    # name -> (cell, schematic text, declared port order or None, match expected)
    cases = {
        "inv_ok": ("sg13g2_inv_1", inv, INV_PORTS, True),
        "dlhq_ok": ("sg13g2_dlhq_1", dlhq, None, True),
        "inv_wrong_w": ("sg13g2_inv_1", inv.replace("w=740.00n", "w=640.00n"), None, False),
        # A and Y swapped: the same graph, only the pin names differ (KLayout pairs pins by topology).
        "inv_swapped_pins": ("sg13g2_inv_1", inv.replace("MN0 Y A ", "MN0 A Y ").replace("MP0 Y A ", "MP0 A Y "),
                             None, False),
        # The D inverter driven by GATE instead of D.
        "dlhq_swapped_net": ("sg13g2_dlhq_1", dlhq.replace("MN2 Db D ", "MN2 Db GATE ").replace("MP2 Db D ", "MP2 Db GATE "),
                             None, False),
        # Port order: the kit deck alone says "match" for both; only the declared order tells them apart.
        "inv_ports_exchanged": ("sg13g2_inv_1", inv.replace("sg13g2_inv_1 Y A ", "sg13g2_inv_1 A Y "), INV_PORTS, False),
        "inv_ports_exchanged_no_order": ("sg13g2_inv_1", inv.replace("sg13g2_inv_1 Y A ", "sg13g2_inv_1 A Y "), None, True),
        # Exact W and L (the deck sets no MOS tolerance): 1 nm either way fails; the same value
        # written another way is just inside and passes.
        "inv_w_plus_1nm": ("sg13g2_inv_1", inv.replace("w=740.00n", "w=741.00n"), INV_PORTS, False),
        "inv_w_minus_1nm": ("sg13g2_inv_1", inv.replace("w=740.00n", "w=739.00n"), INV_PORTS, False),
        "inv_w_same_in_um": ("sg13g2_inv_1", inv.replace("w=740.00n", "w=0.74u"), INV_PORTS, True),
        "inv_l_plus_1nm": ("sg13g2_inv_1", inv.replace("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n",
                                                      "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=131.00n"), INV_PORTS, False),
        "inv_l_minus_1nm": ("sg13g2_inv_1", inv.replace("MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n",
                                                       "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=129.00n"), INV_PORTS, False),
    }
    runs = {}
    for name, (cell, text, ports, _) in cases.items():
        assert name.endswith(("_ok", "_no_order")) or text != (inv if cell == "sg13g2_inv_1" else dlhq), name
        (sch / f"{name}.cdl").write_text(text)
        runs[name] = (cells[cell], cell, sch / f"{name}.cdl", ports)
    start = time.monotonic()
    results = signoff.lvs_many(runs, BUILD / "lvs", jobs=4)   # separate processes, one run folder each
    print(f"LVS of {len(runs)} cases in parallel: {time.monotonic() - start:.1f} s")
    for name, r in results.items():
        print(name, r)
    assert {name: r.match for name, r in results.items()} == {name: case[3] for name, case in cases.items()}
    # what differs, named (lvs_explain): the device with both sizes, schematic first; the pins; the net
    said = {name: [line.strip() for line in r.summary.splitlines()[1:]] for name, r in results.items() if not r.match}
    device = "device MN0 (sg13_lv_nmos): {} {} um in the schematic, {} um in the layout"
    assert said["inv_wrong_w"] == [device.format("W", 0.64, 0.74)]
    assert said["inv_w_plus_1nm"] == [device.format("W", 0.741, 0.74)]
    assert said["inv_w_minus_1nm"] == [device.format("W", 0.739, 0.74)]
    assert said["inv_l_plus_1nm"] == [device.format("L", 0.131, 0.13)]
    assert said["inv_l_minus_1nm"] == [device.format("L", 0.129, 0.13)]
    assert sorted(said["inv_swapped_pins"]) == ["pin A: the layout names it Y (the same net, another name)",
                                                "pin Y: the layout names it A (the same net, another name)"]
    assert said["dlhq_swapped_net"] == ["net GATE: split in the layout into 2 nets (D holds MN2.G, MP2.G; "
                                        "GATE holds MN0.G, MP0.G)"]
    assert "A at 1 where Y is declared; Y at 2 where A is declared" in results["inv_ports_exchanged"].summary


def test_lvs_fails_a_schematic_pin_whose_label_lost_its_last_device(cells, tmp_path):
    """The inverter with its only gate contact removed: the kit deck says the circuits match (the A
    net and its pin are gone from the layout, the schematic's A pairs with nothing); run_lvs names A."""
    (tmp_path / "inv.cdl").write_text(kit_subckt("sg13g2_inv_1"))
    cut = damage.remove_poly_contact(cells["sg13g2_inv_1"], "sg13g2_inv_1", tmp_path / "cut.gds")
    result = signoff.run_lvs(cut, "sg13g2_inv_1", tmp_path / "inv.cdl", tmp_path / "lvs", INV_PORTS)
    print(result)
    assert not result.match and "pin A: the schematic's pin has no pin in the layout" in result.summary


def test_port_order_errors_name_both_ports_and_a_changed_set():
    report = {"circuits": [{"layout": "x", "schematic": "X", "schematic_ports": ["D", "CLK", "Q", "VDD", "VSS"]}]}
    assert signoff.port_order_errors(report, "x", ("D", "CLK", "Q", "VDD", "VSS")) == []
    swapped = signoff.port_order_errors(report, "x", ("CLK", "D", "Q", "VDD", "VSS"))
    assert len(swapped) == 1 and "D at 1 where CLK is declared; CLK at 2 where D is declared" in swapped[0]
    last = signoff.port_order_errors(report, "x", ("D", "CLK", "Q", "VSS", "VDD"))
    assert "VDD at 4 where VSS is declared; VSS at 5 where VDD is declared" in last[0]
    other = signoff.port_order_errors(report, "x", ("D", "CK", "Q", "VDD", "VSS"))
    assert "the .subckt line has D CLK Q VDD VSS; the cell declares D CK Q VDD VSS" in other[0]
    assert "no schematic circuit" in signoff.port_order_errors({"circuits": []}, "x", ("D",))[0]


def test_lvs_many_runs_in_parallel(cells):
    sch = BUILD / "sch"
    sch.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for cell in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        (sch / f"{cell}.cdl").write_text(kit_subckt(cell))
        jobs[cell] = (cells[cell], cell, sch / f"{cell}.cdl", None)
    results = signoff.lvs_many(jobs, BUILD / "lvs_many", jobs=2)
    assert all(r.match for r in results.values()), results


@pytest.mark.alone          # kit.KLAYOUT_PYTHON is changed for the whole process: not while the flow runs
def test_missing_tool_and_bad_inputs_are_named(cells, monkeypatch, tmp_path):
    schematic = tmp_path / "inv.cdl"
    schematic.write_text(kit_subckt("sg13g2_inv_1"))
    with pytest.raises(kit.KitError, match="no .subckt sg13g2_dlhq_1"):
        signoff.run_lvs(cells["sg13g2_dlhq_1"], "sg13g2_dlhq_1", schematic, tmp_path / "lvs", None)
    with pytest.raises(kit.KitError, match="'nosuchcell' is not in"):
        signoff.run_drc(cells["sg13g2_inv_1"], "nosuchcell", tmp_path / "drc")
    monkeypatch.setattr(kit, "KLAYOUT_PYTHON", "/nonexistent/klayout-python")
    with pytest.raises(kit.KitError, match="/nonexistent/klayout-python"):
        signoff.run_drc(cells["sg13g2_inv_1"], "sg13g2_inv_1", tmp_path / "drc")
    with pytest.raises(kit.KitError, match="/nonexistent/klayout-python"):
        signoff.run_lvs(cells["sg13g2_inv_1"], "sg13g2_inv_1", schematic, tmp_path / "lvs", None)


def test_magic_drc_kit_cells_clean_and_the_overlap_case_not(cells, overlap_case):
    gds, top = overlap_case
    results = signoff.magic_drc_many({**cells, top: gds}, BUILD / "magic_drc")
    assert all(results[c].total == 0 for c in KIT_CELLS), {c: results[c].where for c in KIT_CELLS}
    assert results[top].total > 0, "two kit cells overlapping by two sites passed Magic DRC"


@pytest.mark.parametrize("short_by, flagged", [(0.0, False), (0.005, True)])
def test_metal1_spacing_at_the_rule_passes_and_one_grid_step_below_fails(short_by, flagged):
    """Both DRC decks on two Metal1 rectangles brought to exactly M1.b by damage.cut_spacing (just
    inside) and one manufacturing grid step closer (just past)."""
    out = BUILD / f"spacing_{short_by}"
    lib, cell = gdstk.Library(), gdstk.Cell("al_two_metal1")
    cell.add(gdstk.rectangle((0, 0), (0.5, 1), *kit.LAYERS["Metal1"]), gdstk.rectangle((1.5, 0), (2, 1), *kit.LAYERS["Metal1"]))
    out.mkdir(parents=True, exist_ok=True)
    lib.add(cell).write_gds(str(out / "two.gds"))
    gds = damage.cut_spacing(out / "two.gds", "al_two_metal1", out / "cut.gds", short_by)
    with ThreadPoolExecutor(1) as pool:
        magic = pool.submit(signoff.magic_drc_many, {"al_two_metal1": gds}, out / "magic")
        klayout = signoff.run_drc(gds, "al_two_metal1", out / "drc")
        magic = magic.result()["al_two_metal1"]
    print(klayout, magic, sep="\n")
    assert (klayout.by_rule, magic.by_rule) == (({"M1.b": 1}, {"M1.b": magic.total}) if flagged else ({}, {}))


def test_magic_answers_that_cannot_be_read_fail():
    ok = signoff.parse_magic_drc("{Metal1 spacing < 0.18 (M1.b)} {{1 2 3 4} {5 6 7 8}} {odd (X.a)} {{0 0 1 1}}", Path("x"))
    assert ok.by_rule == {"M1.b": 2, "X.a": 1} and ok.total == 3
    assert signoff.parse_magic_drc("", Path("x")).total == 0
    for garbled in ("{Metal1 spacing (M1.b)}", "{Metal1 spacing (M1.b)} {{1 2 3}}", "{M1.b} {{1 2 3 4}",
                    "{M1.b} {{a b c d}}"):
        with pytest.raises(signoff.SignoffError):
            signoff.parse_magic_drc(garbled, Path("x"))


@pytest.mark.alone      # the Magic DRC style and PATH are changed for the whole process
def test_magic_drc_that_cannot_run_or_is_not_sure_fails(cells, monkeypatch, tmp_path):
    with pytest.raises(kit.KitError, match="'nosuchcell' is not in"):
        signoff.magic_drc_many({"nosuchcell": cells["sg13g2_inv_1"]}, tmp_path / "a")
    with pytest.raises(kit.KitError, match="layout of sg13g2_inv_1 not found"):
        signoff.magic_drc_many({"sg13g2_inv_1": tmp_path / "missing.gds"}, tmp_path / "b")
    # a style the deck does not have: Magic keeps its own and says so; the check does not pass it
    monkeypatch.setattr(signoff, "MAGIC_DRC_STYLE", "drc(nosuch)")
    with pytest.raises(signoff.SignoffError, match="not drc\\(nosuch\\)"):
        signoff.magic_drc_many({"sg13g2_inv_1": cells["sg13g2_inv_1"]}, tmp_path / "c")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="'magic' is not on PATH"):
        signoff.magic_drc_many({"sg13g2_inv_1": cells["sg13g2_inv_1"]}, tmp_path / "d")


def test_lyrdb_transforms_follow_klayout_conventions():
    move = signoff._parse_trans("r0 *1 20,0")
    assert move(1, 2) == (21, 2)
    assert signoff._parse_trans("r90 *1 0,0")(1, 0) == (0, 1)
    assert signoff._parse_trans("m0 *1 0,7.56")(1, 1) == (1, 6.56)  # mirror at x axis
    assert signoff._parse_trans("m90 *1 0,0")(1, 1) == (-1, 1)  # mirror at y axis

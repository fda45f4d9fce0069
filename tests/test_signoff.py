"""Kit DRC and LVS runners, proven on the kit's own cells (clean) and on broken inputs (must fail)."""
import json
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avantlatch import abutment, kit, signoff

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


def test_lvs_kit_cells_match_and_broken_schematics_do_not(cells):
    sch = BUILD / "sch"
    sch.mkdir(parents=True, exist_ok=True)
    inv = kit_subckt("sg13g2_inv_1")
    dlhq = kit_subckt("sg13g2_dlhq_1")
    cases = {
        "inv_ok": ("sg13g2_inv_1", inv),
        "dlhq_ok": ("sg13g2_dlhq_1", dlhq),
        "inv_wrong_w": ("sg13g2_inv_1", inv.replace("w=740.00n", "w=640.00n")),
        # A and Y swapped: the same graph, only the pin names differ (KLayout pairs pins by topology).
        "inv_swapped_pins": ("sg13g2_inv_1", inv.replace("MN0 Y A ", "MN0 A Y ").replace("MP0 Y A ", "MP0 A Y ")),
        # The D inverter driven by GATE instead of D.
        "dlhq_swapped_net": ("sg13g2_dlhq_1", dlhq.replace("MN2 Db D ", "MN2 Db GATE ").replace("MP2 Db D ", "MP2 Db GATE ")),
    }
    jobs = {}
    for name, (cell, text) in cases.items():
        assert name.endswith("_ok") or text != (inv if cell == "sg13g2_inv_1" else dlhq)
        (sch / f"{name}.cdl").write_text(text)
        jobs[name] = (cell, sch / f"{name}.cdl")
    start = time.monotonic()
    with ThreadPoolExecutor(4) as pool:  # separate processes, one run folder each
        futures = {name: pool.submit(signoff.run_lvs, cells[cell], cell, path, BUILD / "lvs" / name)
                   for name, (cell, path) in jobs.items()}
        results = {name: f.result() for name, f in futures.items()}
    print(f"LVS of {len(jobs)} cases in parallel: {time.monotonic() - start:.1f} s")
    assert results["inv_ok"].match, str(results["inv_ok"])
    assert results["dlhq_ok"].match, str(results["dlhq_ok"])
    for name in ("inv_wrong_w", "inv_swapped_pins", "dlhq_swapped_net"):
        assert not results[name].match, f"{name} passed LVS"
        print(name, results[name])
    assert "W=0.74" in results["inv_wrong_w"].summary and "W=0.64" in results["inv_wrong_w"].summary
    assert "pin A <-> Y" in results["inv_swapped_pins"].summary


def test_lvs_many_runs_in_parallel(cells):
    sch = BUILD / "sch"
    sch.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for cell in ("sg13g2_inv_1", "sg13g2_dfrbp_1"):
        (sch / f"{cell}.cdl").write_text(kit_subckt(cell))
        jobs[cell] = (cells[cell], sch / f"{cell}.cdl")
    results = signoff.lvs_many(jobs, BUILD / "lvs_many", jobs=2)
    assert all(r.match for r in results.values()), results


@pytest.mark.alone          # kit.KLAYOUT_PYTHON is changed for the whole process: not while the flow runs
def test_missing_tool_and_bad_inputs_are_named(cells, monkeypatch, tmp_path):
    schematic = tmp_path / "inv.cdl"
    schematic.write_text(kit_subckt("sg13g2_inv_1"))
    with pytest.raises(kit.KitError, match="no .subckt sg13g2_dlhq_1"):
        signoff.run_lvs(cells["sg13g2_dlhq_1"], "sg13g2_dlhq_1", schematic, tmp_path / "lvs")
    with pytest.raises(kit.KitError, match="'nosuchcell' is not in"):
        signoff.run_drc(cells["sg13g2_inv_1"], "nosuchcell", tmp_path / "drc")
    monkeypatch.setattr(kit, "KLAYOUT_PYTHON", "/nonexistent/klayout-python")
    with pytest.raises(kit.KitError, match="/nonexistent/klayout-python"):
        signoff.run_drc(cells["sg13g2_inv_1"], "sg13g2_inv_1", tmp_path / "drc")
    with pytest.raises(kit.KitError, match="/nonexistent/klayout-python"):
        signoff.run_lvs(cells["sg13g2_inv_1"], "sg13g2_inv_1", schematic, tmp_path / "lvs")


def test_lyrdb_transforms_follow_klayout_conventions():
    move = signoff._parse_trans("r0 *1 20,0")
    assert move(1, 2) == (21, 2)
    assert signoff._parse_trans("r90 *1 0,0")(1, 0) == (0, 1)
    assert signoff._parse_trans("m0 *1 0,7.56")(1, 1) == (1, 6.56)  # mirror at x axis
    assert signoff._parse_trans("m90 *1 0,0")(1, 1) == (-1, 1)  # mirror at y axis

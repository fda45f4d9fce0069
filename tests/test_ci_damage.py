"""The sign-off catches what it is there to catch. Damaged copies of a library cell (in
build/damage/, never the sources) each fail the check named for them; one Liberty arc per cell,
chosen by the committed seed ARC_SEED, re-simulates within 10 % of the committed table (and the
same check fails an entry set 11 % off the simulation, passes one 9 % off); and no cell is equal
to a kit cell under a KLayout XOR.
"""
from __future__ import annotations

import random
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from avantlatch import damage, flow, kit, library, pex, signoff
from avantlatch.characterize import check_function
from avantlatch.characterize.core import recheck_arc
from avantlatch.views import lef

WORK = flow.BUILD / "damage"
VICTIM = "al_dff_tspc_1"          # asymmetric: D and CLK are not interchangeable
CELLS = library.cells()
ARC_SEED = 20261216     # committed: every run re-simulates the same arcs (change it to sample others)


@pytest.fixture(scope="module")
def victim(library_build):
    info = library.cell(VICTIM)
    gds = Path(library_build["layouts"][VICTIM]["gds"])
    return info, gds, library_build["layouts"][VICTIM]["width"]


@pytest.fixture(scope="module")
def damaged(victim):
    """Every damaged layout, and the kit DRC and LVS runs on them, in parallel."""
    info, gds, _ = victim
    out = WORK / "gds"
    copies = {
        "spacing": damage.cut_spacing(gds, VICTIM, out / "spacing.gds"),
        "poly_contact": damage.remove_poly_contact(gds, VICTIM, out / "poly_contact.gds"),
        "via_cut": damage.cut_via(gds, VICTIM, out / "via_cut.gds"),
        "swapped_inputs": damage.swap_labels(gds, VICTIM, info.data, info.clock, out / "swapped_inputs.gds"),
    }
    with ThreadPoolExecutor(max_workers=4) as pool:
        drc = pool.submit(signoff.run_drc, copies["spacing"], VICTIM, WORK / "drc")
        lvs = {name: pool.submit(signoff.run_lvs, path, VICTIM, info.schematic, WORK / "lvs" / name)
               for name, path in copies.items() if name != "spacing"}
        drc, lvs = drc.result(), {name: f.result() for name, f in lvs.items()}
    return {"copies": copies, "drc": drc, "lvs": lvs}


def test_the_undamaged_cell_passes_what_the_damaged_ones_fail(library_build):
    assert library_build["signoff"]["drc"][VICTIM]["total"] == 0
    assert library_build["signoff"]["lvs"][VICTIM]["match"]
    assert all(r["ok"] for r in library_build["function"][VICTIM].values())


def test_spacing_below_the_rule_is_caught_by_drc(damaged):
    result = damaged["drc"]
    print(result)
    assert result.by_rule.get("M1.b", 0) >= 1, result.by_rule


def test_removed_only_contact_is_caught_by_lvs(damaged):
    result = damaged["lvs"]["poly_contact"]
    print(result.summary)
    assert not result.match


def test_cut_inner_node_is_caught_by_lvs(damaged):
    result = damaged["lvs"]["via_cut"]
    print(result.summary)
    assert not result.match


def test_swapped_inputs_are_caught_by_the_function_check(damaged, victim):
    info, _, width = victim
    netlist = pex.extract(damaged["copies"]["swapped_inputs"], VICTIM, WORK / "pex")
    spec = flow.cell_spec(info, netlist, width)
    result = check_function(spec, "typ", WORK / "function", 200, 1)
    print(f"function: {len(result.mismatches)} of {result.checks} checks wrong; "
          f"LVS on the same copy: {'match' if damaged['lvs']['swapped_inputs'].match else 'mismatch'}")
    assert result.checks >= 200 and not result.ok


def test_lef_pin_moved_off_its_shape_is_caught(library_build, tmp_path):
    committed = flow.LIB / flow.VIEW_FILES["lef"]
    gds = library_build["layouts"][VICTIM]["gds"]
    moved = tmp_path / "moved.lef"
    moved.write_text(damage.move_lef_pin(committed.read_text(), VICTIM, "D", 0.1))
    problems = lef.check_lef_against_gds(moved, gds, VICTIM)
    assert any("pin D" in p for p in problems), problems
    assert lef.check_lef_against_gds(committed, gds, VICTIM) == []


def arc_choices() -> dict:
    """cell -> (corner, seed of the generator that picks its arc and point), drawn from ARC_SEED."""
    rng = random.Random(ARC_SEED)
    return {info.name: (rng.choice(["typ", "slow"]), rng.random()) for info in CELLS}


@pytest.fixture(scope="module")
def rechecks(library_build):
    """One clock-to-Q arc per cell, corner and point chosen by ARC_SEED, simulated again."""
    picks, choices = [], arc_choices()
    for info in CELLS:
        corner, seed = choices[info.name]
        spec = flow.cell_spec(info, library_build["pex"][info.name], library_build["layouts"][info.name]["width"])
        text = (flow.LIB / flow.VIEW_FILES[corner]).read_text()
        picks.append((spec, corner, text, random.Random(seed)))
    with ThreadPoolExecutor(max_workers=flow.default_jobs()) as pool:
        futures = [pool.submit(recheck_arc, spec, corner, text, r, WORK / "recheck") for spec, corner, text, r in picks]
        results = [f.result() for f in futures]
    print(f"arc seed {ARC_SEED}")
    for r in results:
        print(f"  {r['cell']} {r['corner']} {r['arc']} slew {r['slew_ns']} ns load {r['load_pf']} pF: "
              f"Liberty {r['liberty_ns']:.4f} ns, simulated {r['simulated_ns']:.4f} ns ({r['off']:.1%})")
    return {r["cell"]: r for r in results}


@pytest.mark.parametrize("cell", [c.name for c in CELLS])
def test_one_arc_resimulates_within_tolerance(rechecks, cell):
    r = rechecks[cell]
    assert r["ok"], f"arc seed {ARC_SEED}: {r}"


@pytest.mark.parametrize("factor, ok", [(1.11, False), (0.89, False), (1.09, True), (0.91, True)])
def test_arc_gate_fails_just_past_ten_percent_and_passes_just_inside(library_build, rechecks, factor, ok):
    """recheck_arc itself on a Liberty copy whose chosen entry is set to ``factor`` x the fresh
    simulation of that point: 11 % off either way fails, 9 % off passes."""
    r = rechecks[VICTIM]
    corner_file = flow.LIB / flow.VIEW_FILES[r["corner"]]
    timing_type, table = r["arc"].split()[1], r["arc"].split()[-1]
    moved = damage.scale_liberty_entry(corner_file.read_text(), VICTIM, timing_type, table, r["slew_ns"],
                                       r["load_pf"], factor * r["simulated_ns"] / r["liberty_ns"])
    spec = flow.cell_spec(library.cell(VICTIM), library_build["pex"][VICTIM],
                          library_build["layouts"][VICTIM]["width"])
    again = recheck_arc(spec, r["corner"], moved, random.Random(arc_choices()[VICTIM][1]), WORK / f"recheck_{factor}")
    print(again)
    assert (again["arc"], again["slew_ns"], again["load_pf"]) == (r["arc"], r["slew_ns"], r["load_pf"])
    assert again["liberty_ns"] == pytest.approx(factor * r["simulated_ns"], rel=1e-4)
    assert again["ok"] is ok and abs(again["off"] - abs(factor - 1)) < 2e-4, again


@pytest.mark.parametrize("cell", [c.name for c in CELLS])
def test_no_cell_equals_a_kit_cell(library_build, cell):
    assert signoff.kit_copies(Path(library_build["layouts"][cell]["gds"]), cell) == []


def test_kit_xor_finds_a_copied_kit_cell():
    """The XOR check can fail: a kit cell written out under another name is found."""
    lib = gdstk.read_gds(str(kit.STDCELL_GDS))
    inv = next(c for c in lib.cells if c.name == "sg13g2_inv_1")
    copy = inv.copy("al_renamed_inv_1", deep_copy=True)
    out = WORK / "kit_copy.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    gdstk.Library(unit=lib.unit, precision=lib.precision).add(copy, *copy.dependencies(True)).write_gds(str(out))
    assert "sg13g2_inv_1" in signoff.kit_copies(out, "al_renamed_inv_1")

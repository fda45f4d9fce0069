"""The sign-off catches what it is there to catch, on every cell of the library. The fixed fault
list (avantlatch.faults.FAULTS: damaged copies in build/faults/, never the sources) runs in the
library flow on every cell, and each fault must be caught by the check named for it, or be a row of
UNMET.toml (a cell with no place for it, or a check that missed it); the untouched cells pass every
one of those checks. One Liberty arc per cell, chosen by the committed seed ARC_SEED, re-simulates
within 10 % of the committed table (and the same check fails an entry set 11 % off the simulation,
passes one 9 % off); and no cell is equal to a kit cell under a KLayout XOR.
"""
from __future__ import annotations

import random
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import gdstk
import pytest

from avantlatch import damage, faults, flow, kit, library, signoff, unmet
from avantlatch.characterize.core import choose_arc, recheck_arc
from avantlatch.views import lef

WORK = flow.BUILD / "damage"
VICTIM = "al_dff_tspc_1"          # the cell of the 10 % edge cases
CELLS = library.cells()
ARC_SEED = 20261216     # committed: every run re-simulates the same arcs (change it to sample others)
FAULT_CHECKS = [(c.name, f.name, check) for c in CELLS for f in faults.FAULTS for check in f.checks]


@pytest.mark.parametrize("cell", [c.name for c in CELLS])
def test_the_untouched_cell_passes_every_check_of_the_fault_list(library_build, cell):
    """DRC, Magic DRC, LVS with its port order, the function check and the LEF check pass on the
    cell as drawn (the arc check: test_one_arc_resimulates_within_tolerance)."""
    signed = library_build["signoff"]
    assert signed["drc"][cell]["total"] == 0 and signed["magic_drc"][cell]["total"] == 0
    assert signed["lvs"][cell]["match"], signed["lvs"][cell]["summary"]
    assert all(r["ok"] for r in library_build["function"][cell].values())
    assert lef.check_lef_against_gds(Path(library_build["views"]["lef"]), library_build["layouts"][cell]["gds"], cell) == []


@pytest.mark.parametrize("cell, fault, check", FAULT_CHECKS)
def test_fault_is_caught_by_its_check(library_build, cell, fault, check):
    """The fault on this cell, judged by this check: caught, or a row of UNMET.toml saying why not."""
    outcome = library_build["faults"]["cells"][cell][fault][check]
    print(f"{cell}: {fault} -> {check}: {'caught' if outcome['caught'] else 'NOT caught'}: {outcome['detail']}")
    row = f"fault-{fault}-{check}-{cell}"
    assert outcome["caught"] or row in {r["id"] for r in unmet.read_unmet()}, \
        f"{cell}: {fault} not caught by {check} ({outcome['detail']}) and no row {row} in UNMET.toml"


def test_fault_list_runs_on_every_cell_and_nothing_else(library_build):
    ran = library_build["faults"]["cells"]
    assert list(ran) == [c.name for c in CELLS]
    assert all(list(found) == [f.name for f in faults.FAULTS] for found in ran.values())
    assert all(list(found[f.name]) == list(f.checks) for found in ran.values() for f in faults.FAULTS)


def test_a_fault_a_cell_has_no_place_for_is_named(tmp_path):
    """A layout with no Via1 and no poly contact: the damages raise, naming the cell."""
    lib = gdstk.Library()
    cell = gdstk.Cell("al_bare_1")
    cell.add(gdstk.rectangle((0, 0), (1, 1), *kit.LAYERS["Metal1"]))
    lib.add(cell)
    lib.write_gds(str(tmp_path / "bare.gds"))
    for make in (damage.cut_via, damage.remove_poly_contact, damage.cut_spacing):
        with pytest.raises(damage.DamageError, match="al_bare_1"):
            make(tmp_path / "bare.gds", "al_bare_1", tmp_path / "out.gds")
    with pytest.raises(damage.DamageError, match="no .subckt al_bare_1"):
        damage.swap_ports(".subckt other D CLK Q VDD VSS\n.ends\n", "al_bare_1", "D", "CLK")
    with pytest.raises(damage.DamageError, match="no MOS device"):
        damage.change_device(".subckt al_bare_1 D CLK Q VDD VSS\nR1 D Q 1k\n.ends\n", "al_bare_1", "w", 0.001)


def test_schematic_damages_change_only_what_they_name():
    text = ".subckt c D CLK Q VDD VSS\nM1 Q D VSS VSS sg13_lv_nmos w=0.64u l=0.13u\n.ends\n"
    assert damage.swap_ports(text, "c", "D", "CLK").splitlines()[0] == ".subckt c CLK D Q VDD VSS"
    wider, device = damage.change_device(text, "c", "w", 0.001)
    assert device == "M1" and wider.splitlines()[1] == "M1 Q D VSS VSS sg13_lv_nmos w=0.641u l=0.13u"
    shorter, _ = damage.change_device(text, "c", "l", -0.001)
    assert shorter.splitlines()[1] == "M1 Q D VSS VSS sg13_lv_nmos w=0.64u l=0.129u"


def test_the_gate_contact_damage_never_picks_a_poly_with_a_twin_contact(tmp_path):
    """Two polys, the first with two contacts: the damage takes the other (a twin hides the cut)."""
    lib, cell = gdstk.Library(), gdstk.Cell("al_two_polys_1")
    cell.add(gdstk.rectangle((0, 0), (0.3, 3), *kit.LAYERS["GatPoly"]), gdstk.rectangle((1, 0), (1.3, 3), *kit.LAYERS["GatPoly"]))
    for x, y in ((0.07, 0.5), (0.07, 2.0), (1.07, 1.0)):
        cell.add(gdstk.rectangle((x, y), (x + 0.16, y + 0.16), *kit.LAYERS["Cont"]))
    lib.add(cell)
    lib.write_gds(str(tmp_path / "two.gds"))
    out = damage.remove_poly_contact(tmp_path / "two.gds", "al_two_polys_1", tmp_path / "out.gds")
    left = sorted(round(p.bounding_box()[0][0], 3) for p in gdstk.read_gds(str(out)).cells[0].polygons
                  if (p.layer, p.datatype) == kit.LAYERS["Cont"])
    assert left == [0.07, 0.07]


def _two_strips(tmp_path, twins: tuple) -> Path:
    """Two diffusions, each contacted to its own Metal1 strip, the strips joined by one Metal2
    strap through a Via1 at each end; ``twins``: x of the ends whose Via1 has a twin beside it."""
    lib, cell = gdstk.Library(), gdstk.Cell("al_strips_1")
    rect = lambda x0, y0, x1, y1, layer: cell.add(gdstk.rectangle((x0, y0), (x1, y1), *kit.LAYERS[layer]))
    rect(0.3, 1.5, 3.7, 1.9, "Metal2")
    for x in (0.3, 3.3):
        rect(x - 0.3, 0, x + 0.7, 1, "Activ")
        rect(x + 0.1, 0.4, x + 0.26, 0.56, "Cont")
        rect(x, 0.3, x + 0.4, 1.9, "Metal1")
        rect(x + 0.02, 1.6, x + 0.21, 1.79, "Via1")
        if x in twins:
            rect(x + 0.21, 1.6, x + 0.4, 1.79, "Via1")
    lib.add(cell)
    lib.write_gds(str(tmp_path / "strips.gds"))
    return tmp_path / "strips.gds"


def test_the_via_cut_never_picks_a_via_with_a_twin(tmp_path):
    vias = lambda gds: sorted(round(p.bounding_box()[0][0], 3) for p in gdstk.read_gds(str(gds)).cells[0].polygons
                              if (p.layer, p.datatype) == kit.LAYERS["Via1"])
    out = damage.cut_via(_two_strips(tmp_path, ()), "al_strips_1", tmp_path / "a.gds")
    assert vias(out) == [3.32]                          # the first by position
    out = damage.cut_via(_two_strips(tmp_path, (0.3,)), "al_strips_1", tmp_path / "b.gds")
    assert vias(out) == [0.32, 0.51]                    # the left end has a twin: the right one is cut
    with pytest.raises(damage.DamageError, match="al_strips_1: every Via1"):
        damage.cut_via(_two_strips(tmp_path, (0.3, 3.3)), "al_strips_1", tmp_path / "c.gds")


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
        futures = [pool.submit(recheck_arc, spec, corner, text, choose_arc(spec, r), WORK / "recheck")
                   for spec, corner, text, r in picks]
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
    again = recheck_arc(spec, r["corner"], moved, choose_arc(spec, random.Random(arc_choices()[VICTIM][1])),
                        WORK / f"recheck_{factor}")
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

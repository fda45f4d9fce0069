"""Characterization stage on the kit's own flops (compared with the kit Liberty) and on a dual-edge
flop of the library (al_detff_tglm_1: two TG latches and a TG mux), and its bad input on the
written cases of tests/cases/. Every characterization is the library flow's (one per cell and
corner per test session, shared with test_liberty, test_verilog and test_datasheet)."""
from __future__ import annotations

import functools
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from avantlatch import flow, kit, library
from avantlatch.characterize import (CORNERS, CellSpec, CharacterizationError, Corner, characterize,
                                     check_function, kit_cell_spec, kit_liberty_table, load_result,
                                     subckt_ports)
from avantlatch.characterize import benches, ngspice
from avantlatch.characterize.spec import CellResult
from avantlatch.characterize.core import KIT_CELLS, REF_LOAD, REF_SLEW, summary, table_at
from conftest import build_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WORKDIR = ROOT / "build" / "char-test"
DET = "al_detff_tglm_1"        # the library's dual-edge flop these tests look at
pytestmark = pytest.mark.usefixtures("library_build")   # results of the library flow


def det_spec(name="det_latchmux_1") -> CellSpec:
    """A written dual-edge flop of tests/cases/ (for the bad-input tests)."""
    return CellSpec(name=name, kind="detff", clock="CLK", data="D", output="Q",
                    netlist=CASES / f"{name}.spice", subckt=name, area=20.0)


def spec_of(cell: str) -> CellSpec:
    """A kit reference cell's spec (its schematic), or a library cell's (its extracted netlist)."""
    if cell in KIT_CELLS:
        return kit_cell_spec(cell, WORKDIR)
    built = build_library()
    return flow.cell_spec(library.cell(cell), built["pex"][cell], built["layouts"][cell]["width"])


@functools.lru_cache(maxsize=None)
def result(cell: str, corner: str) -> CellResult:
    """A kit reference cell's or a library cell's result at a corner, as the library flow wrote it."""
    build_library()
    return load_result(flow.BUILD / "char", cell, corner)


def kit_at(cell, corner, pin, timing_type, table):
    i1, i2, values = kit_liberty_table(cell, corner, pin, timing_type, table)
    return table_at(values, i1, i2, REF_SLEW, REF_LOAD)


def ours_at(r, timing_type, table):
    return table_at(getattr(r.arc(timing_type), table), r.index_1, r.index_2, REF_SLEW, REF_LOAD)


# --- netlist handling ------------------------------------------------------------------------------

def test_port_order_comes_from_the_subckt_line():
    assert subckt_ports(CASES / "det_broken_latch_inverted_clock.spice",
                        "det_broken_latch_inverted_clock") == ["Q", "VSS", "GATE", "D", "VDD"]
    assert subckt_ports(CASES / "det_latchmux_1.spice", "det_latchmux_1") == ["D", "CLK", "Q", "VDD", "VSS"]


def test_kit_subckt_is_copied_into_build():
    spec = kit_cell_spec("sg13g2_dfrbp_1", WORKDIR)
    assert WORKDIR in spec.netlist.parents
    assert subckt_ports(spec.netlist, "sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]


# --- the kit flops against the kit Liberty ------------------------------------------------------------

@pytest.mark.parametrize("cell,pin", [("sg13g2_dfrbp_1", "CLK"), ("sg13g2_dlhq_1", "GATE")])
def test_kit_clock_to_q_matches_kit_liberty(cell, pin):
    """Schematic netlists simulate 2-8 % faster than the kit Liberty (TOOLCHAIN.md)."""
    r = result(cell, "typ")
    for table in ("cell_rise", "cell_fall"):
        ours, theirs = ours_at(r, "rising_edge", table), kit_at(cell, "typ", pin, "rising_edge", table)
        assert 0.88 * theirs <= ours <= 1.01 * theirs, (cell, table, ours, theirs)
    print(summary(r))


def test_kit_clock_to_q_matches_toolchain_figures():
    """TOOLCHAIN.md: dfrbp_1 CLK->Q typ 208/186 ps, dlhq_1 GATE->Q 173/176 ps (schematic)."""
    for cell, (rise, fall) in (("sg13g2_dfrbp_1", (208, 186)), ("sg13g2_dlhq_1", (173, 176))):
        r = result(cell, "typ")
        assert ours_at(r, "rising_edge", "cell_rise") * 1e3 == pytest.approx(rise, rel=0.04)
        assert ours_at(r, "rising_edge", "cell_fall") * 1e3 == pytest.approx(fall, rel=0.04)


def test_kit_latch_d_to_q_matches_kit_liberty():
    r = result("sg13g2_dlhq_1", "typ")
    for table in ("cell_rise", "cell_fall"):
        ours, theirs = ours_at(r, "combinational", table), kit_at("sg13g2_dlhq_1", "typ", "D", "combinational", table)
        assert 0.85 * theirs <= ours <= 1.01 * theirs, (table, ours, theirs)


@pytest.mark.parametrize("cell,pin,edge", [("sg13g2_dfrbp_1", "CLK", "rising"), ("sg13g2_dlhq_1", "GATE", "falling")])
def test_kit_setup_hold_match_kit_liberty(cell, pin, edge):
    """Setup and hold within 20 ps of the kit Liberty where the criterion is comparable: the table
    point where data and clock both ramp fast (0.0186 ns), so the boundary does not depend on where
    along a slow ramp a criterion puts it.

    Not asserted, reported (measured; reports/figures.md): at typ, at the points with a 1.263 ns
    data or clock slew our push-out criterion (CK->Q at most 10 % longer) gives values that differ
    from the kit's by up to 32 ps (dfrbp_1 hold, data falling, 1.263 ns data slew, fast clock;
    dlhq_1: 23 ps; 46 ps at the slow corner), because the kit's criterion is not published. The
    test prints every point; figures.md reports the largest differences."""
    r = result(cell, "typ")
    fast = min(r.constraint(f"setup_{edge}").index_1)
    compared = []
    for check in ("setup", "hold"):
        c = r.constraint(f"{check}_{edge}")
        for table in ("rise_constraint", "fall_constraint"):
            i1, i2, kit_values = kit_liberty_table(cell, "typ", pin, f"{check}_{edge}", table)
            for a, ds in enumerate(c.index_1):
                for b, cs in enumerate(c.index_2):
                    theirs = kit_values[i1.index(ds)][i2.index(cs)]
                    ours = getattr(c, table)[a][b]
                    print(f"{cell} {check} {table} data slew {ds} clock slew {cs}: ours {ours * 1e3:.1f} ps, "
                          f"kit {theirs * 1e3:.1f} ps, difference {(ours - theirs) * 1e3:+.1f} ps")
            a, b = c.index_1.index(fast), c.index_2.index(fast)
            ours, theirs = getattr(c, table)[a][b], kit_values[i1.index(fast)][i2.index(fast)]
            compared.append((check, table, ours, theirs))
    assert len(compared) == 4
    assert all(abs(ours - theirs) < 0.020 for _, _, ours, theirs in compared), compared


def test_slow_corner_dfrbp():
    """TOOLCHAIN.md: dfrbp_1 slow CLK->Q 317/287 ps."""
    slow, typ = result("sg13g2_dfrbp_1", "slow"), result("sg13g2_dfrbp_1", "typ")
    assert ours_at(slow, "rising_edge", "cell_rise") * 1e3 == pytest.approx(317, rel=0.05)
    assert ours_at(slow, "rising_edge", "cell_fall") * 1e3 == pytest.approx(287, rel=0.05)
    assert slow.toggle["clock_mhz"] < 0.8 * typ.toggle["clock_mhz"]
    for table in ("cell_rise", "cell_fall"):
        ours = ours_at(slow, "rising_edge", table)
        theirs = kit_at("sg13g2_dfrbp_1", "slow", "CLK", "rising_edge", table)
        assert 0.88 * theirs <= ours <= 1.01 * theirs


# --- the dual-edge flop -------------------------------------------------------------------------------

def test_det_has_both_edge_arcs_and_constraints():
    r = result(DET, "typ")
    assert {a.timing_type for a in r.arcs} == {"rising_edge", "falling_edge"}
    assert {c.timing_type for c in r.constraints} == {"setup_rising", "hold_rising", "setup_falling", "hold_falling"}
    for a in r.arcs:
        for table in (a.cell_rise, a.cell_fall, a.rise_transition, a.fall_transition):
            for row in table:                      # more load, more delay and transition
                assert all(0 < x < y for x, y in zip(row, row[1:])), (a.timing_type, row)
    assert r.toggle["data_mbps"] == pytest.approx(2 * r.toggle["clock_mhz"])
    half = r.energy["25pct_half_clock"]
    assert half["clock_mhz"] == 50 and half["data_mbps"] == 100
    print(summary(r))


def test_det_setup_hold_window_is_positive():
    """Setup + hold (same data direction, same edge) is the width of the sampling window: > 0."""
    r = result(DET, "typ")
    for edge in ("rising", "falling"):
        su, ho = r.constraint(f"setup_{edge}"), r.constraint(f"hold_{edge}")
        for table in ("rise_constraint", "fall_constraint"):
            for a in range(len(su.index_1)):
                for b in range(len(su.index_2)):
                    assert getattr(su, table)[a][b] + getattr(ho, table)[a][b] > 0


# --- physical cross-checks ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_dlhq_1", DET])
def test_clock_source_energy_is_pin_charge(cell):
    """What the clock source delivers per cycle is C_clock * VDD^2 (two measurements, two benches)."""
    r = result(cell, "typ")
    c_clk = r.pin_capacitance[r.clock]["capacitance"] * 1e-12
    expected_fj = c_clk * r.voltage ** 2 * 1e15
    assert r.energy["25pct"]["clock_source_fj_per_cycle"] == pytest.approx(expected_fj, rel=0.1)
    # data activity costs energy from VDD, the clock source does not care
    assert r.energy["25pct"]["vdd_fj_per_cycle"] > r.energy["idle"]["vdd_fj_per_cycle"]


@pytest.mark.parametrize("cell,pins", [("sg13g2_dfrbp_1", ("CLK", "D")), ("sg13g2_dlhq_1", ("GATE", "D"))])
def test_kit_caps_and_leakage_near_kit_liberty(cell, pins):
    r = result(cell, "typ")
    text = kit.STDCELL_LIB["typ"].read_text()
    body = text[text.index(f"cell ({cell})"):]
    kit_leak = float(body.split("cell_leakage_power :")[1].split(";")[0])
    assert 0.5 * kit_leak < r.leakage["cell_leakage_power"] < 2 * kit_leak
    assert all(s["value"] > 0 for s in r.leakage["states"])
    for pin in pins:
        pin_body = body[body.index(f"pin ({pin})"):]
        kit_cap = float(pin_body.split("capacitance :")[1].split(";")[0])
        assert 0.6 * kit_cap < r.pin_capacitance[pin]["capacitance"] < 1.7 * kit_cap, (pin, kit_cap)


def test_toggle_rate_is_a_boundary():
    """The reported period passes the PRBS check, 3 % faster fails."""
    r = result("sg13g2_dfrbp_1", "typ")
    spec = spec_of("sg13g2_dfrbp_1")
    bits = benches.prbs(benches.TOGGLE_BITS, seed=1)
    with ThreadPoolExecutor(2) as pool:
        sim = benches.Sim(spec, CORNERS["typ"], ngspice.prepare_rundir(WORKDIR / "toggle_boundary"), pool)
        period = r.toggle["period_ns"] * 1e-9
        assert benches.toggle_probe(sim, period, bits)()
        assert not benches.toggle_probe(sim, period / 1.03, bits)()


def test_json_written_and_read_back():
    """The flow's JSON of a result holds every figure: written again and read back, it is equal."""
    r = result(DET, "typ")
    assert json.loads((flow.BUILD / "char" / DET / "typ.json").read_text())["cell"] == DET
    again = CellResult.from_json(json.loads(json.dumps(r.to_json())))
    assert again == r and again.arcs and again.constraints and again.toggle and again.energy


# --- bad input ----------------------------------------------------------------------------------------

def test_missing_subckt_names_the_netlist(tmp_path):
    spec = CellSpec("nope", "dff", "CLK", "D", "Q", CASES / "det_latchmux_1.spice", "nope")
    with pytest.raises(CharacterizationError, match="det_latchmux_1.spice has no .subckt nope"):
        characterize(spec, "typ", workdir=tmp_path, jobs=1)


def test_missing_pin_is_reported(tmp_path):
    spec = CellSpec("det_latchmux_1", "detff", "CK", "D", "Q", CASES / "det_latchmux_1.spice", "det_latchmux_1")
    with pytest.raises(CharacterizationError, match=r"pins \['CK'\]"):
        characterize(spec, "typ", workdir=tmp_path, jobs=1)


def test_non_converging_cell_raises_and_writes_nothing(tmp_path):
    name = "det_broken_nonconverging"
    spec = CellSpec(name, "dff", "CLK", "D", "Q", CASES / f"{name}.spice", name)
    (tmp_path / name).mkdir()
    stale = tmp_path / name / "typ.json"
    stale.write_text("{}")
    with pytest.raises(CharacterizationError, match=rf"cell {name}, corner typ, .*(singular|converge)"):
        characterize(spec, "typ", workdir=tmp_path, jobs=2)
    assert not stale.exists()


@pytest.mark.alone          # PATH is changed for the whole process: not while the flows run
def test_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kit.KitError, match="ngspice"):
        characterize(det_spec(), "typ", workdir=tmp_path, jobs=1)


@pytest.mark.alone          # ngspice.MODEL_LIB is changed for the whole process: not while the flow runs
def test_missing_model_library_is_named(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "MODEL_LIB", tmp_path / "cornerMOSlv.lib")
    with pytest.raises(kit.KitError, match="cornerMOSlv.lib"):
        characterize(det_spec(), "typ", workdir=tmp_path, jobs=1)


def test_model_section_that_does_not_load_is_named(tmp_path):
    with pytest.raises(kit.KitError, match="mos_xx"):
        check_function(det_spec(), Corner("bad", "mos_xx", 1.2, 25), workdir=tmp_path, edges=4)

"""Lab 2 (TSPC flip-flops): what tells the static al_dff_tspcs_1 from the dynamic al_dff_tspc_1,
on their extracted netlists at slow (1.08 V, 125 C), with the shared clock-stop benches.
Function after extraction at both corners, DRC and LVS are in test_library_*.py."""
from pathlib import Path

import pytest

from avantlatch import flow, library, pex
from avantlatch.characterize import CellSpec, check_function
from avantlatch.characterize.hold import static_hold
from avantlatch.netlist import read_schematic, simulation_netlist

CASES = Path(__file__).parent / "cases"
DYNAMIC, STATIC = "al_dff_tspc_1", "al_dff_tspcs_1"
TRANSISTORS = {DYNAMIC: 11, STATIC: 18}
WORK = flow.BUILD / "lab2_tspc"


def spec(build, cell, netlist=None):
    info = library.cell(cell)
    return flow.cell_spec(info, netlist or build["pex"][cell], build["layouts"][cell]["width"])


@pytest.mark.parametrize("cell", [DYNAMIC, STATIC])
def test_extraction_is_the_schematic(library_build, cell):
    net = library_build["pex"][cell]
    assert len(pex.mos_devices(net, cell)) == TRANSISTORS[cell]
    assert pex.match_schematic(net, cell, library.cell(cell).schematic) == []


def test_static_cell_holds_1us_at_each_clock_level_with_its_nodes_at_the_rails(library_build):
    """CLK stopped low and high for 1 us with Q=0 and Q=1 (D flipped meanwhile): Q holds, and the
    internal nodes X, Y, QB stay within 10 % of a rail (none is left floating mid-way)."""
    r = static_hold(spec(library_build, STATIC), "slow", WORK, 1e-6, ("X", "Y", "QB"), 4)
    for case in r.cases:
        assert case.passed, case.reason
        for node, v in case.nodes.items():
            assert min(v, r.vdd - v) < 0.1 * r.vdd, (case.level, case.value, node, v)


def test_long_stop_loses_the_dynamic_state_but_not_the_static_one(library_build):
    """A 100 us stop at slow 125 C: the dynamic cell loses a state, the static one keeps all four;
    the same dynamic cell survives a 1 us stop, so the loss is leakage over time, not the bench."""
    assert static_hold(spec(library_build, DYNAMIC), "slow", WORK, 1e-6, (), 4).passed
    assert not static_hold(spec(library_build, DYNAMIC), "slow", WORK, 100e-6, (), 4).passed
    assert static_hold(spec(library_build, STATIC), "slow", WORK, 100e-6, (), 4).passed


def test_dynamic_cell_states_its_lowest_clock(library_build):
    hold = library_build["hold"][DYNAMIC]
    assert 1e3 < hold["lowest_clock_hz"] < 100e6, hold


def test_too_strong_keeper_breaks_writing(tmp_path):
    """The static cell with one 0.55 um X keeper instead of two 0.30 um in series cannot write a 0
    over a 1: the function check must see a wrong Q."""
    net = tmp_path / "strong.spice"
    net.write_text(simulation_netlist(read_schematic(CASES / "lab2_tspc_strong_keeper.spice")))
    s = CellSpec(STATIC, "dff", "CLK", "D", "Q", net, STATIC)
    assert not check_function(s, "typ", tmp_path, 40, 1).ok

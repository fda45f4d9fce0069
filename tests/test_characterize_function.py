"""check_function: netlist (ngspice) against the behavioural Verilog model (Icarus), random stimulus."""
from __future__ import annotations

import time

import pytest

from avantlatch.characterize import CellSpec, check_function, kit_cell_spec
from avantlatch.characterize.core import KIT_DET
from avantlatch.characterize.__main__ import main
from test_characterize import CASES, WORKDIR, det_spec


def timed(spec, corner="typ", **kw):
    t0 = time.monotonic()
    res = check_function(spec, corner, workdir=WORKDIR, **kw)
    print(f"\n{spec.name} {corner}: check_function {res.checks} checks in {time.monotonic() - t0:.1f} s wall")
    return res


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_det_flop_passes(corner):
    res = timed(det_spec(), corner)
    assert res.ok, res.mismatches[:5]
    assert res.checks >= 200 and not res.mismatches


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dfrbp_1", KIT_DET])
def test_kit_cells_pass(cell):
    """The kit's reference cells, and the DET built of kit cells (KIT_DET: two latches and a MUX,
    the figures' second DET reference) against the dual-edge model: it captures on both edges."""
    res = timed(kit_cell_spec(cell, WORKDIR))
    assert res.ok, res.mismatches[:5]
    assert res.checks >= 200


def test_latch_with_inverted_clock_is_rejected():
    name = "det_broken_latch_inverted_clock"
    spec = CellSpec(name, "latch", "GATE", "D", "Q", CASES / f"{name}.spice", name)
    res = timed(spec)
    assert not res.ok
    assert len(res.mismatches) > 50                 # wrong in most phases of 200 random cycles
    assert {m["what"].split(" (")[0] for m in res.mismatches} == {"before GATE falls", "before GATE rises"}


def test_det_with_swapped_mux_is_rejected():
    res = timed(det_spec("det_broken_mux_swapped"))
    assert not res.ok and res.mismatches
    assert all(m["spice"] != m["verilog"] for m in res.mismatches)


def test_other_seed_gives_other_stimulus_and_passes():
    a = timed(det_spec(), seed=2, edges=60)
    assert a.ok and a.checks == 60


def test_cli_function_only(capsys):
    assert main(["--netlist", str(CASES / "det_latchmux_1.spice"), "--subckt", "det_latchmux_1", "--kind", "detff",
                 "--function-only", "--workdir", str(WORKDIR)]) == 0
    assert "function OK" in capsys.readouterr().out
    assert main(["--netlist", str(CASES / "det_broken_mux_swapped.spice"), "--subckt", "det_broken_mux_swapped",
                 "--kind", "detff", "--function-only", "--workdir", str(WORKDIR)]) == 1

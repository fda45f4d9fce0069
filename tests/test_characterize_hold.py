"""Clock-stop benches (static_hold, longest_hold) on written latches and a flop of tests/cases/:
a dynamic latch and a dynamic flop that lose their state when the clock stops long enough, and a
static latch that keeps it. At the slow corner (125 C), where leakage is worst."""
from __future__ import annotations

from pathlib import Path

import pytest

from avantlatch.characterize import (CellSpec, CharacterizationError, HOLD_RESOLUTION, longest_hold,
                                     lowest_clock_frequency, static_hold)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WORKDIR = ROOT / "build" / "char-test"


def spec(name: str, kind: str = "latch") -> CellSpec:
    clock = "GATE" if kind == "latch" else "CLK"
    return CellSpec(name, kind, clock, "D", "Q", CASES / f"{name}.spice", name)


def test_static_latch_keeps_its_state_for_a_millisecond():
    r = static_hold(spec("hold_static_latch"), "slow", WORKDIR, stop=1e-3, nodes=["SN"])
    assert r.passed, [c.reason for c in r.cases]
    assert {(c.value, c.level) for c in r.cases} == {(1, "low"), (0, "low"), (1, "high"), (0, "high")}
    for c in r.cases:
        assert c.q_end == pytest.approx(c.value * r.vdd, abs=0.01)
        assert c.nodes["SN"] == pytest.approx(c.value * r.vdd, abs=0.01)       # fed back: still at the rail
        assert c.q_after_capture == pytest.approx(c.expected_after * r.vdd, abs=0.1 * r.vdd)


def test_dynamic_latch_holds_briefly_and_loses_its_state():
    short = static_hold(spec("hold_dynamic_latch"), "slow", WORKDIR, stop=100e-9, nodes=["SN"])
    assert short.passed, [c.reason for c in short.cases]
    long = static_hold(spec("hold_dynamic_latch"), "slow", WORKDIR, stop=1e-3, nodes=["SN"])
    assert not long.passed
    low = [c for c in long.cases if c.level == "low"]
    assert low and not any(c.passed for c in low)
    for c in low:
        assert "end of the stop" in c.reason
        assert abs(c.q_end - c.value * long.vdd) > 0.5 * long.vdd                # Q flipped
        assert abs(c.nodes["SN"] - c.value * long.vdd) > 0.2 * long.vdd          # the node leaked
    # transparent while GATE is high: D drives Q however long the stop
    assert all(c.passed for c in long.cases if c.level == "high")


def test_longest_hold_of_the_dynamic_latch_is_a_boundary():
    s = spec("hold_dynamic_latch")
    t = longest_hold(s, "slow", WORKDIR, level="low", max_time=1e-3)
    assert 1e-6 < t < 100e-6
    assert static_hold(s, "slow", WORKDIR, stop=t).passed
    assert not static_hold(s, "slow", WORKDIR, stop=t * HOLD_RESOLUTION ** 2).passed
    typ = longest_hold(s, "typ", WORKDIR, level="low", max_time=1e-3)
    assert typ > 3 * t                                                            # less leakage at 25 C


def test_longest_hold_of_a_static_latch_reaches_the_search_limit():
    assert longest_hold(spec("hold_static_latch"), "slow", WORKDIR, level="low", max_time=1e-3) == 1e-3


def test_dynamic_flop_both_levels_and_lowest_clock_frequency():
    s = spec("hold_dynamic_dff", "dff")
    short = static_hold(s, "slow", WORKDIR, stop=100e-9, nodes=["M", "S"])
    assert short.passed, [c.reason for c in short.cases]
    for c in short.cases:                  # the next capture edge takes the D changed during the stop
        assert c.data_during_stop == 1 - c.value == c.expected_after
    low = longest_hold(s, "slow", WORKDIR, level="low", max_time=1e-3)
    high = longest_hold(s, "slow", WORKDIR, level="high", max_time=1e-3)
    assert 1e-6 < low < 1e-3 and 1e-6 < high < 1e-3
    f = lowest_clock_frequency(low, high)
    assert f == pytest.approx(1 / (2 * min(low, high)))
    assert 1e3 < f < 1e6


def test_unknown_internal_node_is_named():
    with pytest.raises(CharacterizationError, match="node NOPE is not inside .subckt hold_static_latch"):
        static_hold(spec("hold_static_latch"), "typ", WORKDIR, stop=100e-9, nodes=["NOPE"])


def test_stop_shorter_than_the_settling_is_refused():
    with pytest.raises(ValueError, match="shorter than the settling"):
        static_hold(spec("hold_static_latch"), "typ", WORKDIR, stop=1e-10)

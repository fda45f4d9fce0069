"""avantlatch.sizing, the machinery of the labs' sizing studies, on hand-made inputs (no simulation):
the wiring per terminal read from an extraction, the junctions of the row template, finger stacks,
the front and the merit, the handout section's markers."""
from pathlib import Path

import pytest

from avantlatch import sizing
from avantlatch.sizing import Mos, Point, Wiring
from avantlatch.views.handout import replace_section
from avantlatch.template import TEMPLATE

CASE = Path(__file__).parent / "cases" / "sizing" / "extraction.spice"


def test_wiring_is_capacitance_per_terminal_of_each_net():
    """A: 1 fF to Y + 0.5 fF on a sub-node, two gate terminals; Y: 1 + 2 + 1 fF, two drains.
    Supplies and Magic's unnamed nodes (a_10_20) are no signal nets."""
    w = Wiring.from_extraction(CASE, "inv_x", crossing=("Y",))
    assert w.per_terminal == pytest.approx({"A": 0.75e-15, "Y": 2.0e-15}, rel=1e-9, abs=0)
    assert w.local_mean == pytest.approx(0.75e-15, rel=1e-9, abs=0)          # Y crosses the cell: not in the mean
    devices = [Mos("M1", "n", "Z", "A", "VSS", 0.3), Mos("M2", "p", "Z", "A", "VDD", 0.45),
               Mos("M3", "n", "Q", "A", "VSS", 0.3), Mos("M4", "p", "Q", "Z", "VDD", 0.45),
               Mos("M5", "n", "Z", "Z", "n1", 0.3), Mos("M6", "n", "n1", "Q", "VSS", 0.3)]
    caps = w.caps(devices, like={"Q": "Y"})
    # A on three gates; Z (unknown) on four terminals (M5's drain and gate count once) at the mean;
    # Q like Y on three; n1 is inside a stack (two NMOS diffusions, nothing else)
    assert caps == pytest.approx({"A": 2.25e-15, "Z": 3.0e-15, "Q": 6.0e-15}, rel=1e-9, abs=0)


def test_junctions_follow_the_row_template():
    shared, end = sizing.junction_lengths()
    assert shared == pytest.approx(TEMPLATE.column_pitch - TEMPLATE.gate_length / 2)
    assert end == pytest.approx(shared + TEMPLATE.contact_activ_half)
    text = sizing.simulation_netlist("x", ["A", "Y", "VDD", "VSS"],
                                     [Mos("M1", "n", "Y", "A", "n1", 0.4), Mos("M2", "n", "n1", "A", "VSS", 0.4)],
                                     {"A": 1e-15})
    m1 = next(line for line in text.splitlines() if line.startswith("XM1"))
    assert f"ad={0.4 * end:.5f}p" in m1 and f"as={0.4 * shared:.5f}p" in m1     # Y is an end, n1 shared
    assert "Cw_A A VSS 1.00000e-15" in text


def test_fingers_split_a_wide_device_and_its_stack_node():
    one = sizing.fingers("M16", "p", "Q", "Y", "p4", 1.0, inner="p4")
    assert one == [Mos("M16", "p", "Q", "Y", "p4", 1.0)]
    two = sizing.fingers("M16", "p", "Q", "Y", "p4", 2.0, inner="p4")
    assert [(d.name, d.source, d.w) for d in two] == [("M16a", "p4a", 1.0), ("M16b", "p4b", 1.0)]
    assert sizing.width(0.123, "n") == TEMPLATE.min_contacted_width
    assert sizing.width(5.0, "p") == pytest.approx(1.14) and sizing.width(5.0, "n") == pytest.approx(0.75)
    # a pad on the gate track keeps Gat.d (0.07 um) from the finger: 1.455 - 0.15 - 0.07 - 0.48
    assert sizing.finger_max("n") == pytest.approx(0.755) and sizing.finger_max("p") == pytest.approx(1.145)


def test_front_and_merit():
    ref = {"data_mbps": 1000.0, "fj_per_bit": 10.0}
    pts = [Point("a", "t", {}, data_mbps=1000, fj_per_bit=10), Point("b", "t", {}, data_mbps=1500, fj_per_bit=12),
           Point("c", "t", {}, data_mbps=1400, fj_per_bit=13), Point("d", "t", {}, data_mbps=900, fj_per_bit=9)]
    assert [p.label for p in sizing.pareto(pts)] == ["d", "a", "b"]        # c: b is faster and cheaper
    assert sizing.merit(pts[1], ref) == pytest.approx(1.5 / 1.2)
    assert sizing.merit(Point("goal", "t", {}, data_mbps=1500, fj_per_bit=5), ref) == pytest.approx(3.0)


def test_section_markers():
    text = "a\n<!-- s:begin -->\nold\n<!-- s:end -->\nb\n"
    assert replace_section(text, "s", "new") == "a\n<!-- s:begin -->\nnew\n<!-- s:end -->\nb\n"
    with pytest.raises(ValueError, match="no section markers"):
        replace_section("a\n", "s", "new")

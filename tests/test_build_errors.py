"""Bad input to the cell generator: a clear error naming the file and line (of place.py, nets.txt
or both) and the net or device, a non-zero exit, and no layout left behind that looks finished."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from avantlatch.build import build_cell
from avantlatch.router import M1, RouteNet, Router, RoutingError, Terminal

CASES = Path(__file__).parent / "cases"


def run_build(case: str, out: Path):
    stale = out / f"{case}.gds"
    out.mkdir(parents=True, exist_ok=True)
    stale.write_bytes(b"stale layout from an earlier run")
    proc = subprocess.run([sys.executable, "-m", "avantlatch.build", str(CASES / case), "-o", str(out)],
                          capture_output=True, text=True)
    return proc, stale


def test_good_inverter_builds(tmp_path):
    layout, gds = build_cell(CASES / "build_inverter", tmp_path)
    assert gds.exists() and layout.width == pytest.approx(1.44)   # 3 sites, as the kit's sg13g2_inv_1


@pytest.mark.parametrize("case, expected", [
    ("build_raises", r"place.py:8: placement script raised NameError"),
    ("build_unknown_terminal", r"nets.txt:4: net Y names MX"),
    ("build_outside", r"build_outside/place.py:6: build_outside: width 0.48 um is less than the 1.44 um the devices need"),
    ("build_two_nets_one_diffusion", r"one_diffusion/place.py:7, \S+/place.py:8: diffusion column 2 \(nmos\) is "
                                     r"shared by MN1.d \(Y, \S+/nets.txt:6\), MN2.s \(n1, \S+/nets.txt:7\)"),
    ("build_unroutable", r"build_unroutable/nets.txt:\d+(, \S+/nets.txt:\d+)*: cannot route nets n\d"),
])
def test_bad_input_is_named_and_leaves_no_layout(tmp_path, case, expected):
    proc, stale = run_build(case, tmp_path)
    assert proc.returncode != 0
    assert re.search(expected, proc.stderr), proc.stderr
    assert not stale.exists(), "a failed build left a layout behind"


def test_router_names_a_net_it_cannot_connect():
    # 3 columns x 2 tracks: A joins (0,0)-(2,1), B joins (0,1)-(2,0). Each is boxed in by the other's
    # contacts, and no Metal2 jumper fits on two tracks: neither can be routed.
    nets = [RouteNet("A", [Terminal("a0", frozenset({(0, 0)}), True), Terminal("a1", frozenset({(2, 1)}), True)]),
            RouteNet("B", [Terminal("b0", frozenset({(0, 1)}), True), Terminal("b1", frozenset({(2, 0)}), True)])]
    with pytest.raises(RoutingError) as err:
        Router(3, 2, nets).route()
    assert set(err.value.nets) & {"A", "B"}


def test_router_keeps_its_neighbourhoods():
    # two nets side by side on a free grid: no Metal1 node beside another net's, no two vias adjacent
    nets = [RouteNet("A", [Terminal("a0", frozenset({(0, 0)}), True), Terminal("a1", frozenset({(6, 3)}), True)]),
            RouteNet("B", [Terminal("b0", frozenset({(0, 3)}), True), Terminal("b1", frozenset({(6, 0)}), True)])]
    router = Router(8, 4, nets)
    routes = router.route()
    a, b = routes["A"], routes["B"]
    for c, j in a.m1_nodes:
        assert not {(c - 1, j), (c, j), (c + 1, j)} & b.m1_nodes
    vias = [(v, n) for n, r in routes.items() for v in r.vias]
    for (v, n), (w, m) in ((x, y) for x in vias for y in vias if x < y):
        assert max(abs(v[0] - w[0]), abs(v[1] - w[1])) >= 2 or v == w and n == m

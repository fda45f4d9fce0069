"""Can the router reach each signal pin of our LEF? A quick necessary condition for OpenROAD's pin
access (TritonRoute DRT-0073 "No access point"): some single-cut Via1 of the tech LEF (Via1_XX, _XY, _YX, _YY and their long-pad _s),
its cut centred on a Metal1 pin shape, keeps M2.b from every Metal2 obstruction, V1.b from every Via1
obstruction and M1.b from every Metal1 obstruction of the cell. The router does not use Metal1 on
this platform (MIN_ROUTING_LAYER Metal2), so a pin without such a position cannot be connected.

    python block/pin_access.py [lib/avant_latch.lef]     # lists pins without access; exit 1 if any
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

import numpy as np

from avantlatch import kit

LEF = Path(__file__).resolve().parents[1] / "lib" / "avant_latch.lef"
# The tech LEF the flow reads (its Via1 definitions are the router's choices); the kit's otherwise.
FLOW_TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"
STEP = 0.005  # the manufacturing grid (cut centres tried on it)
REACH = 1.0  # um: beyond any via pad plus spacing
RECT = re.compile(r"RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)")

Box = tuple[float, float, float, float]


def _rects(text: str) -> list[Box]:
    return [tuple(map(float, r)) for r in RECT.findall(text)]


def _layer(text: str, name: str) -> list[Box]:
    """Every rectangle of layer ``name`` (a layer may have several LAYER sections)."""
    sections = re.findall(rf"LAYER\s+{name}\s*;(.*?)(?=LAYER|\Z)", text, re.S)
    return [r for section in sections for r in _rects(section)]


def _gap(a: Box, b: Box) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _gaps(box: Box, other: Box, xs: np.ndarray, ys: np.ndarray) -> np.ndarray:
    """_gap(box shifted by (x, y), other) for every x of xs and y of ys: shape (len(xs), len(ys))."""
    dx = np.maximum(np.maximum(other[0] - (box[2] + xs), (box[0] + xs) - other[2]), 0.0)
    dy = np.maximum(np.maximum(other[1] - (box[3] + ys), (box[1] + ys) - other[3]), 0.0)
    return np.sqrt(dx[:, None] ** 2 + dy[None, :] ** 2)


def via1_defs(tech_lef: Path | None = None) -> dict[str, tuple[Box, Box, Box]]:
    """Single-cut Via1 definitions of the tech LEF: name -> (Metal1, Via1 cut, Metal2) boxes."""
    tech_lef = tech_lef or (FLOW_TECH_LEF if FLOW_TECH_LEF.exists() else kit.TECH_LEF)
    text = kit.require_file(tech_lef, "tech LEF").read_text()
    vias = {}
    for name, body in re.findall(r"^VIA\s+(Via1_\w+)\s+DEFAULT(.*?)END\s+\1\b", text, re.S | re.M | re.I):
        m1, cut, m2 = (_layer(body, layer) for layer in ("Metal1", "Via1", "Metal2"))
        if len(m1) == len(cut) == len(m2) == 1:
            vias[name] = (m1[0], cut[0], m2[0])
    if not vias:
        raise kit.KitError(f"no single-cut Via1 definitions in {tech_lef}")
    return vias


def access_points(lef_text: str, vias: dict | None = None) -> dict[tuple[str, str], list[tuple[str, float, float]]]:
    """(cell, pin) -> every (via, x, y) that keeps clear of the cell's own obstructions."""
    vias = vias or via1_defs()
    m1b, m2b, v1b = kit.rule("M1.b"), kit.rule("M2.b"), kit.rule("V1.b")
    names = list(vias)
    points = {}
    for cell, body in re.findall(r"MACRO\s+(\w+)(.*?)END\s+\1\b", lef_text, re.S):
        obs = body.split("OBS", 1)[1] if "OBS" in body else ""
        m1, m2, v1 = _layer(obs, "Metal1"), _layer(obs, "Metal2"), _layer(obs, "Via1")
        for pin, pin_body in re.findall(r"PIN\s+(\w+)(.*?)END\s+\1\b", body, re.S):
            if re.search(r"USE\s+(POWER|GROUND)", pin_body):
                continue
            found = []
            for x0, y0, x1, y1 in _rects(pin_body):
                near = (x0 - REACH, y0 - REACH, x1 + REACH, y1 + REACH)  # only these can interfere
                m1n, m2n, v1n = ([r for r in rs if _gap(r, near) == 0] for rs in (m1, m2, v1))
                xs = np.round(x0 + np.arange(round((x1 - x0) / STEP) + 1) * STEP, 4)
                ys = np.round(y0 + np.arange(round((y1 - y0) / STEP) + 1) * STEP, 4)
                clear = np.ones((len(xs), len(ys), len(names)), dtype=bool)
                for k, name in enumerate(names):
                    for box, obstructions, rule in zip(vias[name], (m1n, v1n, m2n), (m1b, v1b, m2b)):
                        for r in obstructions:
                            clear[:, :, k] &= _gaps(box, r, xs, ys) >= rule - 1e-9
                # cut centres in the order x, then y, then via (as the router's list reads)
                found += [(names[k], float(xs[i]), float(ys[j])) for i, j, k in np.argwhere(clear)]
            points[(cell, pin)] = found
    return points


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    lef = Path(argv[0]) if argv else LEF
    points = access_points(kit.require_file(lef, "LEF").read_text())
    blocked = [key for key, found in points.items() if not found]
    for cell, pin in sorted(points):
        found = points[(cell, pin)]
        where = f"e.g. {found[0][0]} at ({found[0][1]:g}, {found[0][2]:g})" if found else "NO ACCESS"
        print(f"{cell:20s} {pin:6s} {len(found):5d} Via1 positions  {where}")
    return 1 if blocked else 0


if __name__ == "__main__":
    sys.exit(main())

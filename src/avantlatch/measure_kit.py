"""Measure the row constants of the kit's ``sg13g2_stdcell`` cells from their GDS and LEF.

    python -m avantlatch.measure_kit          # prints the measured values beside kit.py's

Every value is the one most kit cells share (the mode), except the edge margins, which are the
smallest over all cells, because any kit cell may abut ours.
"""
from __future__ import annotations

import re
import sys
from collections import Counter

import gdstk

from . import kit

EPS = 1e-6


def _mode(values):
    counts = Counter(round(v, 4) for v in values)
    if not counts:
        raise kit.KitError("nothing measured")
    return counts.most_common(1)[0][0]


def _lef_site() -> tuple[float, float]:
    text = kit.require_file(kit.STDCELL_LEF, "kit LEF").read_text()
    match = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise kit.KitError(f"no SITE CoreSite SIZE in {kit.STDCELL_LEF}")
    return float(match.group(1)), float(match.group(2))


def _rects(cell: gdstk.Cell, layer: str):
    ld = kit.LAYERS[layer]
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) == ld:
            (x0, y0), (x1, y1) = poly.bounding_box()
            yield x0, y0, x1, y1


def measure() -> dict:
    site_w, site_h = _lef_site()
    lib = gdstk.read_gds(str(kit.require_file(kit.STDCELL_GDS, "kit GDS")))
    heights, rail, nw_bot, nw_top, nw_over = [], [], [], [], []
    tap_half, tap_cont_off, psd_tap, psd_bot, psd_top, psd_over = [], [], [], [], [], []
    margin = {name: [] for name in kit.KIT_EDGE_MARGIN}
    for cell in lib.cells:
        bound = list(_rects(cell, "prBoundary"))
        if not bound:
            continue
        bx0, by0, bx1, by1 = bound[0]
        width = bx1 - bx0
        heights.append(by1 - by0)
        for x0, y0, x1, y1 in _rects(cell, "Metal1.pin"):
            if abs(x0 - bx0) < EPS and abs(x1 - bx1) < EPS and abs(y0 + y1) < EPS:
                rail.append(y1 - y0)  # VSS rail pin centred on y = 0
        for x0, y0, x1, y1 in _rects(cell, "NWell"):
            nw_bot.append(y0)
            nw_top.append(y1)
            nw_over.append(bx0 - x0)
        for x0, y0, x1, y1 in _rects(cell, "Activ"):
            if abs(x1 - x0 - width) < EPS and abs(y0 + y1) < EPS:
                tap_half.append(y1)  # substrate tap strip centred on the VSS rail
        for x0, y0, x1, y1 in _rects(cell, "Cont"):
            if abs(y0 + y1) < EPS:  # tap contacts under the VSS rail
                tap_cont_off.append((x0 - bx0) % site_w)
        for x0, y0, x1, y1 in _rects(cell, "pSD"):
            psd_over.append(bx0 - x0)
            if abs(y0 + y1) < EPS:
                psd_tap.append(y1)
            elif y0 > 1.0:
                psd_bot.append(y0)
                psd_top.append(y1)
        # Clip every layer to the band between the tap strips: taps and rails cross the boundary
        # by design, and the kit merges device Activ with its tap strips into one polygon.
        band = gdstk.rectangle((bx0 - 1, by0 + TAP_BAND), (bx1 + 1, by1 - TAP_BAND))
        for layer in margin:
            ld = kit.LAYERS[layer]
            shapes = [p for p in cell.polygons if (p.layer, p.datatype) == ld]
            for piece in gdstk.boolean(shapes, band, "and"):
                (x0, y0), (x1, y1) = piece.bounding_box()
                margin[layer].append(min(x0 - bx0, bx1 - x1))
    return {
        "ROW_HEIGHT": _mode(heights),
        "LEF_ROW_HEIGHT": site_h,
        "SITE_WIDTH": site_w,
        "RAIL_WIDTH": _mode(rail),
        "NWELL_BOTTOM": _mode(nw_bot),
        "NWELL_TOP": _mode(nw_top),
        "NWELL_X_OVERHANG": _mode(nw_over),
        "TAP_ACTIV_HALF": _mode(tap_half),
        "TAP_CONT_OFFSET": _mode(tap_cont_off),
        "PSD_TAP_HALF": _mode(psd_tap),
        "PSD_PMOS_BOTTOM": _mode(psd_bot),
        "PSD_PMOS_TOP": _mode(psd_top),
        "PSD_X_OVERHANG": _mode(psd_over),
        "KIT_EDGE_MARGIN": {k: round(min(v), 4) for k, v in margin.items()},
    }


# Shapes lower than this above the VSS rail centre (or as close to VDD) belong to taps and rails.
TAP_BAND = 0.3


def main() -> int:
    measured = measure()
    status = 0
    for name, value in measured.items():
        stated = getattr(kit, name, None) if name != "LEF_ROW_HEIGHT" else kit.ROW_HEIGHT
        same = stated == value if isinstance(value, dict) else abs(stated - value) < EPS
        status |= not same
        print(f"{name:18s} measured {value!s:40s} kit.py {stated!s:10s} {'ok' if same else 'DIFFERS'}")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Device and wiring primitives drawn with gdstk from the kit's rule values.

Each primitive draws kit layers (Activ, GatPoly, Cont, Metal1, Via1, Metal2, pSD, NWell) into a
``gdstk.Cell``. Sizes come from the rules by their manual names or from the row template, which
derives its own from the rules; a primitive never invents a dimension.
"""
from __future__ import annotations

import gdstk

from . import kit
from .kit import rule, snap
from .template import TEMPLATE


def rect(cell: gdstk.Cell, layer: str, x0: float, y0: float, x1: float, y1: float) -> gdstk.Polygon:
    ld = kit.LAYERS[layer]
    poly = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                           layer=ld[0], datatype=ld[1])
    cell.add(poly)
    return poly


def centred(cell, layer, x, y, w, h):
    return rect(cell, layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


# ---- devices ---------------------------------------------------------------------------------
def gate_poly(cell, x: float, y0: float, y1: float, length: float | None = None):
    """A vertical GatPoly stripe (the gate and its straps) of channel length ``length``."""
    length = length or rule("Gat.a")
    return rect(cell, "GatPoly", x - length / 2, y0, x + length / 2, y1)


def mos_finger(cell, x_gate: float, y_bottom: float, width: float, left: float, right: float,
               length: float | None = None):
    """One MOS finger: Activ of height ``width`` from ``x_gate-left`` to ``x_gate+right`` and its
    gate with the GatPoly end caps (Gat.c) beyond the Activ. n or p is set by the implant
    (pSD) and well that the row template draws around it."""
    rect(cell, "Activ", x_gate - left, y_bottom, x_gate + right, y_bottom + width)
    gate_poly(cell, x_gate, y_bottom - rule("Gat.c"), y_bottom + width + rule("Gat.c"), length)


def contact_row(cell, x: float, ys, metal: bool = True):
    """Cont squares (Cnt.a) at (x, y) for each y, each under a Metal1 landing (template m1_pad)."""
    for y in ys:
        centred(cell, "Cont", x, y, rule("Cnt.a"), rule("Cnt.a"))
        if metal:
            centred(cell, "Metal1", x, y, *TEMPLATE.m1_pad)


def poly_contact(cell, x: float, y: float):
    """A GatPoly landing (Cnt.d around Cont) with its Cont and Metal1 landing."""
    centred(cell, "GatPoly", x, y, TEMPLATE.poly_pad, TEMPLATE.poly_pad)
    contact_row(cell, x, [y])


def poly_strap(cell, x: float, y0: float, y1: float, length: float | None = None):
    """GatPoly from a gate end cap to its poly contact."""
    return gate_poly(cell, x, min(y0, y1), max(y0, y1), length)


def via1(cell, x: float, y: float):
    """Via1 with its Metal1 (V1.c, V1.c1) and Metal2 (M2.c, M2.c1) landings."""
    centred(cell, "Via1", x, y, rule("V1.a"), rule("V1.a"))
    centred(cell, "Metal1", x, y, *TEMPLATE.m1_pad)
    centred(cell, "Metal2", x, y, *TEMPLATE.m2_pad)


def metal1_strap(cell, x0, y0, x1, y1, width: float | None = None):
    """A Metal1 wire between two grid points, as wide as the grid's landings across its run."""
    return _strap(cell, "Metal1", TEMPLATE.m1_pad, x0, y0, x1, y1, width)


def metal2_strap(cell, x0, y0, x1, y1, width: float | None = None):
    return _strap(cell, "Metal2", TEMPLATE.m2_pad, x0, y0, x1, y1, width)


def _strap(cell, layer, pad, x0, y0, x1, y1, width):
    if abs(y0 - y1) < 1e-9:  # horizontal: landing height across, landings' ends along
        h = width or pad[1]
        return rect(cell, layer, min(x0, x1) - pad[0] / 2, y0 - h / 2, max(x0, x1) + pad[0] / 2, y0 + h / 2)
    if abs(x0 - x1) < 1e-9:
        w = width or pad[0]
        return rect(cell, layer, x0 - w / 2, min(y0, y1) - pad[1] / 2, x0 + w / 2, max(y0, y1) + pad[1] / 2)
    raise ValueError(f"{layer} strap must be horizontal or vertical: ({x0},{y0})-({x1},{y1})")


# ---- row furniture, as the kit's cells draw it ------------------------------------------------
def tap(cell, width: float, y: float, substrate: bool):
    """A tap strip along a rail, across the whole cell as in the kit's cells: Activ, one Cont per
    site at the kit's offset; a substrate tap (under VSS) is p+ (pSD), a well tap (under VDD) n+."""
    half = kit.TAP_ACTIV_HALF
    rect(cell, "Activ", 0, y - half, width, y + half)
    nsites = round(width / kit.SITE_WIDTH)
    for k in range(nsites):
        x0 = k * kit.SITE_WIDTH + kit.TAP_CONT_OFFSET
        rect(cell, "Cont", x0, y - rule("Cnt.a") / 2, x0 + rule("Cnt.a"), y + rule("Cnt.a") / 2)
    if substrate:
        rect(cell, "pSD", -kit.PSD_X_OVERHANG, y - kit.PSD_TAP_HALF, width + kit.PSD_X_OVERHANG, y + kit.PSD_TAP_HALF)


def rails(cell, width: float):
    """Metal1 VSS and VDD rails (kit width), centred on the row's bottom and top edges."""
    half = kit.RAIL_WIDTH / 2
    vss = rect(cell, "Metal1", 0, -half, width, half)
    vdd = rect(cell, "Metal1", 0, kit.ROW_HEIGHT - half, width, kit.ROW_HEIGHT + half)
    return vss, vdd


def wells(cell, width: float):
    """NWell over the PMOS half and the well tap, pSD over the PMOS: the kit cells' extents."""
    rect(cell, "NWell", -kit.NWELL_X_OVERHANG, kit.NWELL_BOTTOM, width + kit.NWELL_X_OVERHANG, kit.NWELL_TOP)
    rect(cell, "pSD", -kit.PSD_X_OVERHANG, kit.PSD_PMOS_BOTTOM, width + kit.PSD_X_OVERHANG, kit.PSD_PMOS_TOP)


def boundary(cell, width: float):
    rect(cell, "prBoundary", 0, 0, width, kit.ROW_HEIGHT)


def row_frame(cell, width: float):
    """Everything a row cell has before its devices: boundary, wells, taps, rails."""
    if abs(width / kit.SITE_WIDTH - round(width / kit.SITE_WIDTH)) > 1e-6:
        raise ValueError(f"cell width {width} um is not a whole number of {kit.SITE_WIDTH} um sites")
    boundary(cell, width)
    wells(cell, width)
    tap(cell, width, 0.0, substrate=True)
    tap(cell, width, kit.ROW_HEIGHT, substrate=False)
    return rails(cell, width)


def label(cell, layer: str, text: str, x: float, y: float):
    ld = kit.LAYERS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ld[0], texttype=ld[1]))

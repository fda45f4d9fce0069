"""A gallery of our primitives at their smallest and largest sizes in one row cell, for the kit's
DRC: MOS fingers (minimum contacted width, the row's widest, several fingers sharing diffusion),
contact rows, poly contacts and straps, Metal1 straps, Via1 with Metal2 straps, taps and rails.

    python -m avantlatch.gallery build/gallery/primitive_gallery.gds
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

from . import primitives as prim
from .build import write_gds
from .template import TEMPLATE as T

NAME = "primitive_gallery"


def _contacts(cell, col, y0, y1, tracks):
    """Contact row on every track whose contact fits in Activ y0..y1, joined by a Metal1 strap."""
    ys = [y for y in tracks if y - T.contact_activ_half >= y0 - 1e-9 and y + T.contact_activ_half <= y1 + 1e-9]
    x = T.column_x(col)
    prim.contact_row(cell, x, ys)
    if len(ys) > 1:
        prim.metal1_strap(cell, x, ys[0], x, ys[-1])
    return ys


def _inverter_fingers(cell, first_gate, fingers, wn, wp, contact_track):
    """NMOS and PMOS fingers sharing gates (one poly per column) and diffusion, sources on the
    rails, every gate with a poly contact on ``contact_track``."""
    n_tracks = [T.tracks[j] for j in range(len(T.tracks)) if T.is_n_track(j)]
    p_tracks = [T.tracks[j] for j in range(len(T.tracks)) if T.is_p_track(j)]
    full = T.column_pitch + T.contact_activ_half
    for k in range(fingers):
        col = first_gate + 2 * k
        x = T.column_x(col)
        prim.mos_finger(cell, x, T.n_activ_bottom, wn, full, full)
        prim.mos_finger(cell, x, T.p_activ_top - wp, wp, full, full)
        prim.poly_strap(cell, x, T.n_activ_bottom + wn, T.p_activ_top - wp)
        prim.poly_contact(cell, x, T.tracks[contact_track])
    for k in range(fingers + 1):
        col = first_gate - 1 + 2 * k
        ns = _contacts(cell, col, T.n_activ_bottom, T.n_activ_bottom + wn, n_tracks)
        ps = _contacts(cell, col, T.p_activ_top - wp, T.p_activ_top, p_tracks)
        x = T.column_x(col)
        if k % 2 == 0:   # sources to the rails
            prim.metal1_strap(cell, x, 0.0, x, ns[-1])
            prim.metal1_strap(cell, x, ps[0], x, T.height)
        else:            # drains: a lead to the next column for M1.d
            prim.metal1_strap(cell, x, ns[0], x + T.column_pitch, ns[0])
            prim.metal1_strap(cell, x, ps[-1], x + T.column_pitch, ps[-1])
    # the gates' poly contacts joined on their track (and a lead, for M1.d, when there is one)
    y = T.tracks[contact_track]
    last = first_gate + 2 * (fingers - 1)
    prim.metal1_strap(cell, T.column_x(first_gate - 1 if fingers == 1 else first_gate), y, T.column_x(last), y)


def build() -> gdstk.Cell:
    cell = gdstk.Cell(NAME)
    ncols = 27
    width = T.width_for_columns(ncols)
    prim.row_frame(cell, width)
    # 1. minimum contacted fingers, gate contact on the N gate track
    _inverter_fingers(cell, 1, 1, T.min_contacted_width, T.min_contacted_width, T.n_gate_track)
    # 2. four fingers of the widest NMOS with a wide PMOS sharing each gate (P gate track)
    _inverter_fingers(cell, 5, 4, T.n_width_max, 1.12, T.p_gate_track)
    # 3. the widest PMOS alone, its gate strapped down to a contact on the N gate track
    x = T.column_x(15)
    full = T.column_pitch + T.contact_activ_half
    prim.mos_finger(cell, x, T.p_activ_top - T.p_width_max, T.p_width_max, full, full)
    prim.poly_strap(cell, x, T.tracks[T.n_gate_track], T.p_activ_top - T.p_width_max)
    prim.poly_contact(cell, x, T.tracks[T.n_gate_track])
    prim.metal1_strap(cell, x, T.tracks[T.n_gate_track], T.column_x(17), T.tracks[T.n_gate_track])
    p_tracks = [T.tracks[j] for j in range(len(T.tracks)) if T.is_p_track(j)]
    for col in (14, 16):
        _contacts(cell, col, T.p_activ_top - T.p_width_max, T.p_activ_top, p_tracks)
    # 4. Via1 and Metal2 straps: a vertical jumper of two tracks and a horizontal one of two columns
    low = 0
    for (c0, j0), (c1, j1) in (((20, 1), (20, 3)), ((22, 5), (24, 5))):
        for c, j in ((c0, j0), (c1, j1)):
            prim.via1(cell, T.column_x(c), T.tracks[j])
        prim.metal2_strap(cell, T.column_x(c0), T.tracks[j0], T.column_x(c1), T.tracks[j1])
        # Metal1 leads long enough for M1.d
        for c, j in ((c0, j0), (c1, j1)):
            prim.metal1_strap(cell, T.column_x(c), T.tracks[j], T.column_x(c) + T.column_pitch, T.tracks[j])
    # 5. a long Metal1 strap on the lowest track
    prim.metal1_strap(cell, T.column_x(20), T.tracks[low], T.column_x(26), T.tracks[low])
    return cell


def main(argv=None) -> int:
    out = Path((argv or sys.argv[1:] or ["build/gallery/primitive_gallery.gds"])[0])
    print(write_gds(build(), out))
    return 0


if __name__ == "__main__":
    sys.exit(main())

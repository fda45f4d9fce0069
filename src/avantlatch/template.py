"""The row template: every dimension of our cells' floor plan, derived from the kit's rules and
the row constants measured from its cells (kit.py). Nothing here is a free number.

Floor plan (y up), like the kit's cells:

    VDD rail (Metal1, centred on ROW_HEIGHT) over the n+ well-tap strip
    PMOS Activ, top-aligned at ``p_activ_top``            tracks 6, 5, 4 (P contact rows)
    channel: poly contacts, Metal1 routing                 tracks 3 (P gates), 2 (N gates)
    NMOS Activ, bottom-aligned at ``n_activ_bottom``      tracks 1, 0 (N contact rows)
    VSS rail (Metal1, centred on y=0) over the p+ substrate-tap strip

Columns run at ``column_pitch`` (contacted poly half-pitch: Cont, Cnt.f, half a gate): even columns
are diffusion (contact) columns, odd columns are gate columns. Routing uses Metal1 and Metal2 only
on the declared grid: every column x and every track y; a grid node's Metal1 pad is the kit's Via1
landing (``m1_pad``), so any two nodes far enough apart on the grid are DRC-clean by construction.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from functools import cached_property

from . import kit
from .kit import rule, snap, snap_up


def _halo(layer: str, space_rule: str) -> float:
    """Distance our shapes keep from the cell edge so that our cell may abut itself (half the
    spacing rule) and any kit cell (the rule less the kit's own smallest margin)."""
    space = rule(space_rule)
    return snap_up(max(space / 2, space - kit.KIT_EDGE_MARGIN[layer]))


@dataclass(frozen=True)
class RowTemplate:
    height: float = kit.ROW_HEIGHT
    site: float = kit.SITE_WIDTH

    # ---- devices ---------------------------------------------------------------------------
    @cached_property
    def gate_length(self) -> float:
        return rule("Gat.a")

    @cached_property
    def column_pitch(self) -> float:
        """Contact centre to gate centre: half a Cont, the Cont-to-gate space, half a gate."""
        return snap_up(rule("Cnt.a") / 2 + rule("Cnt.f") + rule("Gat.a") / 2)

    @cached_property
    def contact_activ_half(self) -> float:
        """Half width of Activ around a contact (Cnt.a/2 + Cnt.c)."""
        return rule("Cnt.a") / 2 + rule("Cnt.c")

    @cached_property
    def min_contacted_width(self) -> float:
        return snap(2 * self.contact_activ_half)

    @cached_property
    def activ_step_inset(self) -> float:
        """Where a wider device's Activ stops short of a narrower neighbour across a shared
        diffusion column: Gat.d from the narrower gate (measured from the diffusion column)."""
        return snap(self.column_pitch - rule("Gat.a") / 2 - rule("Gat.d"))

    @cached_property
    def tap_top(self) -> float:
        return kit.TAP_ACTIV_HALF

    @cached_property
    def n_activ_bottom(self) -> float:
        # NFET gate keeps pSD.j from the substrate-tap pSD; its poly end cap (Gat.c) keeps Gat.d
        # from the tap Activ.
        return snap_up(max(kit.PSD_TAP_HALF + rule("pSD.j"),
                           kit.TAP_ACTIV_HALF + rule("Gat.d") + rule("Gat.c")))

    @cached_property
    def n_activ_top_max(self) -> float:
        # n+ Activ keeps NW.d from the NWell and pSD.d from the PMOS pSD.
        return snap(min(kit.NWELL_BOTTOM - rule("NW.d"), kit.PSD_PMOS_BOTTOM - rule("pSD.d")))

    @cached_property
    def p_activ_top(self) -> float:
        # PFET gate enclosed by pSD (pSD.i); end cap keeps Gat.d from the n+ well-tap Activ.
        ntap_bottom = self.height - kit.TAP_ACTIV_HALF
        return snap(min(kit.PSD_PMOS_TOP - rule("pSD.i"), ntap_bottom - rule("Gat.d") - rule("Gat.c")))

    @cached_property
    def p_activ_bottom_min(self) -> float:
        # p+ Activ enclosed by NWell (NW.c) and its gate by pSD (pSD.i).
        return snap_up(max(kit.NWELL_BOTTOM + rule("NW.c"), kit.PSD_PMOS_BOTTOM + rule("pSD.i")))

    @cached_property
    def n_width_max(self) -> float:
        return snap(self.n_activ_top_max - self.n_activ_bottom)

    @cached_property
    def p_width_max(self) -> float:
        return snap(self.p_activ_top - self.p_activ_bottom_min)

    # ---- Metal1 / Via1 / Metal2 grid --------------------------------------------------------
    @cached_property
    def m1_pad(self) -> tuple[float, float]:
        """Metal1 landing of a grid node (x, y size): Via1 with its end-cap enclosure (V1.c1)
        across x and its side enclosure (V1.c) across y. It also covers a Cont (M1.c1, M1.c)."""
        return snap(rule("V1.a") + 2 * rule("V1.c1")), snap(rule("V1.a") + 2 * rule("V1.c"))

    @cached_property
    def m2_pad(self) -> tuple[float, float]:
        """Metal2 landing of a grid node (x, y): wide enough across x that a two-node Metal2
        jumper meets the minimum area (M2.d), end cap (M2.c1) along y."""
        y = snap(rule("V1.a") + 2 * rule("M2.c1"))
        min_jumper_length = y + self.track_pitch_min
        x = snap_up(max(rule("V1.a") + 2 * rule("M2.c"), rule("M2.a"), rule("M2.d") / min_jumper_length))
        return x, y

    @cached_property
    def track_pitch_min(self) -> float:
        return snap(self.m1_pad[1] + rule("M1.b"))

    @cached_property
    def rail_half(self) -> float:
        return kit.RAIL_WIDTH / 2

    @cached_property
    def n_contact_tracks(self) -> tuple[float, ...]:
        """Contact rows over the NMOS, from the lowest a minimum device can hold upward."""
        first = snap(self.n_activ_bottom + self.contact_activ_half)
        rows = []
        y = first
        while y + self.contact_activ_half <= self.n_activ_top_max + 1e-9:
            rows.append(y)
            y = snap(y + self.track_pitch_min)
        return tuple(rows)

    @cached_property
    def p_contact_tracks(self) -> tuple[float, ...]:
        first = snap(self.p_activ_top - self.contact_activ_half)
        rows = []
        y = first
        while y - self.contact_activ_half >= self.p_activ_bottom_min - 1e-9:
            rows.append(y)
            y = snap(y - self.track_pitch_min)
        return tuple(sorted(rows))

    @cached_property
    def poly_pad(self) -> float:
        """GatPoly landing of a poly contact (Cnt.a with Cnt.d all round)."""
        return snap(rule("Cnt.a") + 2 * rule("Cnt.d"))

    @cached_property
    def channel_tracks(self) -> tuple[float, float]:
        """The N-gate and P-gate contact tracks between the diffusion rows. Two poly pads of
        different nets on one column keep Gat.b; each keeps the track pitch from the contact rows;
        the slack is shared so that NMOS and PMOS keep equal room under their poly contacts."""
        lo = snap(self.n_contact_tracks[-1] + self.track_pitch_min)
        hi = snap(self.p_contact_tracks[0] - self.track_pitch_min)
        sep = max(self.track_pitch_min, self.poly_pad + rule("Gat.b"))
        slack = hi - lo - sep
        if slack < 0:
            raise kit.KitError("row template: no room for two channel tracks")
        n_track = snap(lo + slack / 2)
        return n_track, snap(n_track + sep)

    @cached_property
    def tracks(self) -> tuple[float, ...]:
        """Every Metal1 / Metal2 track y, bottom to top."""
        ys = (*self.n_contact_tracks, *self.channel_tracks, *self.p_contact_tracks)
        for a, b in zip(ys, ys[1:]):
            assert b - a >= self.track_pitch_min - 1e-9, (a, b)
        lowest_pad = ys[0] - self.m1_pad[1] / 2
        highest_pad = ys[-1] + self.m1_pad[1] / 2
        assert lowest_pad - self.rail_half >= rule("M1.b") - 1e-9
        assert self.height - self.rail_half - highest_pad >= rule("M1.b") - 1e-9
        return ys

    @cached_property
    def rail_side_stretch(self) -> float:
        """How far a landing on the lowest (highest) track may reach toward the VSS (VDD) rail,
        keeping M1.b from it: room to meet M1.d with no other grid node disturbed."""
        below = self.tracks[0] - self.m1_pad[1] / 2 - self.rail_half - rule("M1.b")
        above = self.height - self.rail_half - rule("M1.b") - self.tracks[-1] - self.m1_pad[1] / 2
        return snap(min(below, above))

    @cached_property
    def n_gate_track(self) -> int:
        return self.tracks.index(self.channel_tracks[0])

    @cached_property
    def p_gate_track(self) -> int:
        return self.tracks.index(self.channel_tracks[1])

    def is_n_track(self, j: int) -> bool:
        return self.tracks[j] in self.n_contact_tracks

    def is_p_track(self, j: int) -> bool:
        return self.tracks[j] in self.p_contact_tracks

    # ---- columns and width -----------------------------------------------------------------
    @cached_property
    def edge_halo(self) -> dict[str, float]:
        # Activ also stays inside the pSD that overhangs the edge by the kit's amount (pSD.c).
        activ = max(_halo("Activ", "Act.b"), snap_up(rule("pSD.c") - kit.PSD_X_OVERHANG))
        return {"Activ": activ, "GatPoly": _halo("GatPoly", "Gat.b"),
                "Metal1": _halo("Metal1", "M1.b")}

    @cached_property
    def first_column(self) -> float:
        """x of column 0 (a diffusion column): its Activ and its Metal1 pad keep their halo."""
        return snap_up(max(self.edge_halo["Activ"] + self.contact_activ_half,
                           self.edge_halo["Metal1"] + self.m1_pad[0] / 2))

    def column_x(self, col: int) -> float:
        return snap(self.first_column + col * self.column_pitch)

    def width_for_columns(self, ncols: int) -> float:
        """Cell width (whole sites) holding columns 0..ncols-1, the last one a diffusion column."""
        right = self.column_x(ncols - 1) + self.first_column
        return round(math.ceil(round(right / self.site, 6)) * self.site, 6)

    def columns_in_width(self, width: float) -> int:
        """How many columns fit in a cell of this width (the last kept a halo from the edge)."""
        n = 1
        while self.column_x(n) + self.first_column <= width + 1e-9:
            n += 1
        return n

    def describe(self) -> str:
        rows = [
            f"row height {self.height} um, site {self.site} um",
            f"column pitch {self.column_pitch} um, column 0 at x={self.first_column} um",
            f"Metal1 tracks y = {', '.join(f'{y:.3f}' for y in self.tracks)} um "
            f"(N contact rows {len(self.n_contact_tracks)}, channel 2, P contact rows {len(self.p_contact_tracks)})",
            f"Metal1 pad {self.m1_pad[0]} x {self.m1_pad[1]} um, Metal2 pad {self.m2_pad[0]} x {self.m2_pad[1]} um",
            f"NMOS Activ {self.n_activ_bottom}..{self.n_activ_top_max} um (W <= {self.n_width_max}), "
            f"PMOS Activ {self.p_activ_bottom_min}..{self.p_activ_top} um (W <= {self.p_width_max})",
        ]
        return "\n".join(rows)


TEMPLATE = RowTemplate()

if __name__ == "__main__":
    print(TEMPLATE.describe())

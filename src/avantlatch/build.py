"""Build one cell: placement script + router net list -> routed layout (GDS).

    python -m avantlatch.build labs/lab1_latch/al_dlat_tg_1 [-o build/gds]

A cell folder holds ``place.py`` (the placement script), ``nets.txt`` (the router net list) and
the written schematic ``<cell>.spice``. Any error (a script that raises, a terminal nobody
placed, a net the router cannot connect) names the file and the net or device, exits non-zero
and leaves no GDS behind.
"""
from __future__ import annotations

import argparse
import datetime
import os
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from . import primitives as prim
from .kit import rule
from .netlist import SUPPLIES, NetlistError, RouterNetlist, read_router_netlist
from .placement import Device, Placement, PlacementError, load_placement_isolated
from .router import RouteNet, Router, RoutingError, Terminal
from .template import TEMPLATE

T = TEMPLATE


GDS_TIMESTAMP = datetime.datetime(2026, 1, 1)


class BuildError(RuntimeError):
    pass


@dataclass
class Finger:
    device: Device
    column: int          # gate column
    y0: float            # Activ bottom
    y1: float            # Activ top


@dataclass
class GateGroup:
    column: int
    net: str
    fingers: list[Finger]          # one (N or P) or two (N and P of one net, one poly)
    candidates: list[int] = field(default_factory=list)   # tracks where a poly contact fits

    @property
    def name(self) -> str:
        return "+".join(f"{f.device.name}.g@{self.column}" for f in self.fingers)


@dataclass
class Layout:
    name: str
    width: float
    placement: Placement
    netlist: RouterNetlist
    fingers: list[Finger]
    activ: list[tuple]                       # (x0, y0, x1, y1)
    diffusion: dict                          # (side, col) -> (net, [contact tracks])
    gates: list[GateGroup]
    routes: dict = field(default_factory=dict)
    cell: gdstk.Cell | None = None

    @property
    def ncolumns(self) -> int:
        return T.columns_in_width(self.width)


# ---- binding the net list to the placement ---------------------------------------------------
def bind(placement: Placement, nl: RouterNetlist) -> dict[tuple[str, str], str]:
    names = {d.name: d for d in placement.devices}
    term_net = nl.net_of()
    for net in nl.nets.values():
        for dev, _ in net.terminals:
            if dev not in names:
                raise BuildError(f"{net.where}: net {net.name} names {dev}, which the placement does not place")
    for dev in placement.devices:
        for t in ("g", "s", "d"):
            if (dev.name, t) not in term_net:
                raise BuildError(f"{dev.where}: terminal {dev.name}.{t} is on no net of {nl.path}")
    for supply in SUPPLIES:
        net = nl.nets.get(supply)
        if net and any(t == "g" for _, t in net.terminals):
            raise BuildError(f"{net.where}: a gate tied to {supply} is not supported; use a tie cell")
    return term_net


def _finger_extents(fingers: list[Finger]) -> dict[int, tuple[float, float]]:
    """Activ left/right extent of each finger (by gate column). Across a shared diffusion
    column the wider finger stops at Gat.d from the narrower one's gate (activ_step_inset)."""
    by_col = {f.column: f for f in fingers}
    ext = {}
    full = T.column_pitch + T.contact_activ_half
    for f in fingers:
        w = f.y1 - f.y0
        sides = []
        for step in (-2, 2):
            other = by_col.get(f.column + step)
            narrower = other is not None and (other.y1 - other.y0) < w - 1e-9
            sides.append(T.column_pitch + T.activ_step_inset if narrower else full)
        ext[f.column] = tuple(sides)
    return ext


def plan(placement: Placement, nl: RouterNetlist) -> Layout:
    term_net = bind(placement, nl)
    width = placement.cell_width()
    fingers = []
    for dev in placement.devices:
        for col in dev.gate_columns:
            y0 = T.n_activ_bottom if dev.side == "n" else T.p_activ_top - dev.w
            fingers.append(Finger(dev, col, y0, y0 + dev.w))
    activ = []
    for side in ("n", "p"):
        side_fingers = [f for f in fingers if f.device.side == side]
        for f in side_fingers:
            left, right = _finger_extents(side_fingers)[f.column]
            x = T.column_x(f.column)
            activ.append((x - left, f.y0, x + right, f.y1))

    def net_of(dev, terminal):
        net = term_net[(dev.name, terminal)]
        return f"{net}, {nl.nets[net].where}"

    # where each net appears: diffusion columns and gate groups
    diffusion = {}
    for side in ("n", "p"):
        for col, owners in placement.diffusion_owners(side).items():
            nets = {term_net[(d.name, d.terminal_at(col))] for d in owners}
            if len(nets) > 1:
                who = ", ".join(f"{d.name}.{d.terminal_at(col)} ({net_of(d, d.terminal_at(col))})" for d in owners)
                raise BuildError(f"{', '.join(d.where for d in owners)}: diffusion column {col} "
                                 f"({'n' if side == 'n' else 'p'}mos) is shared by {who}: one diffusion is one net")
            diffusion[(side, col)] = [nets.pop(), owners]
    gates = []
    for col in sorted({f.column for f in fingers}):
        here = [f for f in fingers if f.column == col]
        nets = [term_net[(f.device.name, "g")] for f in here]
        if len(here) == 2 and nets[0] == nets[1]:
            gates.append(GateGroup(col, nets[0], sorted(here, key=lambda f: f.device.side)))
        else:
            gates.extend(GateGroup(col, n, [f]) for f, n in zip(here, nets))
    places = {}
    for (side, col), (net, _) in diffusion.items():
        places.setdefault(net, []).append(("diff", side, col))
    for g in gates:
        places.setdefault(g.net, []).append(("gate", g.column))

    for net, where in places.items():
        if len(where) == 1 and where[0][0] == "gate" and net not in nl.pins:
            who = "+".join(f"{f.device.name}.g" for g in gates if g.net == net for f in g.fingers)
            raise BuildError(f"{nl.nets[net].where}: net {net} joins only the gate {who}: a floating gate")
    contacts = {}
    for (side, col), (net, owners) in diffusion.items():
        needs_contact = net in SUPPLIES or len(places[net]) > 1 or net in nl.pins
        rows = []
        if needs_contact:
            y0 = max(f.y0 for f in fingers if f.device in owners and abs(f.column - col) == 1)
            y1 = min(f.y1 for f in fingers if f.device in owners and abs(f.column - col) == 1)
            side_tracks = [j for j, y in enumerate(T.tracks) if (T.is_n_track(j) if side == "n" else T.is_p_track(j))]
            rows = [j for j in side_tracks if T.tracks[j] - T.contact_activ_half >= y0 - 1e-9
                    and T.tracks[j] + T.contact_activ_half <= y1 + 1e-9]
            if not rows:
                who = ", ".join(d.name for d in owners)
                raise BuildError(f"{', '.join(d.where for d in owners)}: diffusion column {col} of {who} (net {net}) "
                                 f"is too narrow for a contact: "
                                 f"W must be at least {T.min_contacted_width} um")
            if net == "VSS" and side != "n" or net == "VDD" and side != "p":
                raise BuildError(f"{nl.nets[net].where}: {net} on a {side}mos diffusion (column {col}, "
                                 f"{', '.join(f'{d.name} at {d.where}' for d in owners)}) cannot reach its rail")
        contacts[(side, col)] = (net, rows)

    layout = Layout(placement.name, width, placement, nl, fingers, activ, contacts, gates)
    for g in gates:
        g.candidates = poly_contact_tracks(layout, g)
        if not g.candidates and len(places[g.net]) + (g.net in nl.pins) > 1:
            raise BuildError(f"{', '.join(f.device.where for f in g.fingers)}: no room for a poly contact on "
                             f"{g.name} (net {g.net}): "
                             f"narrow the device or move it beside a free column")
    return layout


# ---- poly contact candidates -----------------------------------------------------------------
def _gap(a, b) -> float:
    """Euclidean distance between two rectangles (0 if they touch or overlap)."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def poly_reach(layout: Layout, g: GateGroup, track: int):
    """Pad, Cont and strap rectangles of a poly contact of ``g`` on ``track``."""
    x, y = T.column_x(g.column), T.tracks[track]
    half_pad, half_cont, half_gate = T.poly_pad / 2, rule("Cnt.a") / 2, rule("Gat.a") / 2
    pad = (x - half_pad, y - half_pad, x + half_pad, y + half_pad)
    cont = (x - half_cont, y - half_cont, x + half_cont, y + half_cont)
    ends = [f.y1 + rule("Gat.c") if f.device.side == "n" else f.y0 - rule("Gat.c") for f in g.fingers]
    lo, hi = min(ends + [y]), max(ends + [y])
    strap = (x - half_gate, lo, x + half_gate, hi)
    return pad, cont, strap


def poly_contact_tracks(layout: Layout, g: GateGroup) -> list[int]:
    sides = {f.device.side for f in g.fingers}
    other_side = {"n": "p", "p": "n"}
    rivals = [f for f in layout.fingers if f.column == g.column and f not in g.fingers]
    found = []
    for j, y in enumerate(T.tracks):
        pad, cont, strap = poly_reach(layout, g, j)
        own = [f for f in g.fingers]
        if len(sides) == 1:
            side = next(iter(sides))
            toward = y > own[0].y1 if side == "n" else y < own[0].y0
            if not toward:
                continue
            if rivals and (j > T.n_gate_track if side == "n" else j < T.p_gate_track):
                continue  # a split column: N contacts below the P contacts, always
        elif not (own[0].y1 < y < own[1].y0):
            continue
        ok = all(_gap(cont, a) >= rule("Cnt.e") - 1e-9 and _gap(pad, a) >= rule("Gat.d") - 1e-9 for a in layout.activ)
        # the strap beyond the gate's own end cap keeps Gat.d from every Activ
        for f in own:
            cap = f.y1 + rule("Gat.c") if f.device.side == "n" else f.y0 - rule("Gat.c")
            s = (strap[0], max(strap[1], cap) if f.device.side == "n" else strap[1], strap[2],
                 strap[3] if f.device.side == "n" else min(strap[3], cap))
            if s[3] > s[1] and any(_gap(s, a) < rule("Gat.d") - 1e-9 for a in layout.activ):
                ok = False
        for r in rivals:
            rival_poly = (strap[0], r.y0 - rule("Gat.c"), strap[2], r.y1 + rule("Gat.c"))
            if _gap(pad, rival_poly) < rule("Gat.b") - 1e-9 or _gap(strap, rival_poly) < rule("Gat.b") - 1e-9:
                ok = False
        if ok:
            found.append(j)
    return found


# ---- routing -----------------------------------------------------------------------------------
def route(layout: Layout):
    nets: dict[str, RouteNet] = {}
    fixed = {}
    for (side, col), (net, rows) in layout.diffusion.items():
        if not rows:
            continue
        nodes = frozenset((col, j) for j in rows)
        if net in SUPPLIES:
            for node in nodes:
                fixed[node] = net
            continue
        owners = "/".join(d.name for d in layout.placement.diffusion_owners(side)[col])
        nets.setdefault(net, RouteNet(net, [])).terminals.append(Terminal(f"{owners}@{col}", nodes, True))
    for g in layout.gates:
        if g.candidates:
            nets.setdefault(g.net, RouteNet(g.net, [])).terminals.append(
                Terminal(g.name, frozenset((g.column, j) for j in g.candidates), False))
    for net in list(nets):
        if len(nets[net].terminals) == 1 and net not in layout.netlist.pins:
            # a lone contacted terminal that needs no wire (cannot happen: contacts need two places)
            del nets[net]
    try:
        router = Router(layout.ncolumns, len(T.tracks), list(nets.values()), fixed, pins=layout.netlist.pins)
        layout.routes = router.route()
    except RoutingError as exc:   # name the nets' lines of nets.txt
        lines = [layout.netlist.nets[n].where for n in exc.nets if n in layout.netlist.nets]
        raise RoutingError(f"{', '.join(lines) or layout.netlist.path}: {exc}", exc.nets) from exc
    layout.attempts = router.attempts
    return layout.routes


# ---- drawing -----------------------------------------------------------------------------------
def draw(layout: Layout) -> gdstk.Cell:
    cell = gdstk.Cell(layout.name)
    prim.row_frame(cell, layout.width)
    for (x0, y0, x1, y1) in layout.activ:
        prim.rect(cell, "Activ", x0, y0, x1, y1)
    for f in layout.fingers:
        prim.gate_poly(cell, T.column_x(f.column), f.y0 - rule("Gat.c"), f.y1 + rule("Gat.c"))
    for (side, col), (net, rows) in layout.diffusion.items():
        if not rows:
            continue
        x = T.column_x(col)
        prim.contact_row(cell, x, [T.tracks[j] for j in rows])
        ys = [T.tracks[j] for j in rows]
        if len(ys) > 1:
            prim.metal1_strap(cell, x, min(ys), x, max(ys))
        if net == "VSS":
            prim.metal1_strap(cell, x, 0.0, x, max(ys))
        elif net == "VDD":
            prim.metal1_strap(cell, x, min(ys), x, T.height)
    pin_shapes: dict[str, list] = {}
    for g in layout.gates:
        r = layout.routes.get(g.net)
        if r is None or g.name not in r.chosen:
            continue
        c, j = r.chosen[g.name]
        pad, cont, strap = poly_reach(layout, g, j)
        prim.rect(cell, "GatPoly", *strap)
        prim.poly_contact(cell, T.column_x(c), T.tracks[j])
    for net, r in layout.routes.items():
        shapes = pin_shapes.setdefault(net, [])
        for c, j in r.m1_nodes:
            shapes.append(prim.centred(cell, "Metal1", T.column_x(c), T.tracks[j], *T.m1_pad))
            if (c, j) in r.extended:   # stretched toward the rail for M1.d
                x, y, (w, h) = T.column_x(c), T.tracks[j], T.m1_pad
                toward = -1 if j == 0 else 1
                far = y + toward * (h / 2 + T.rail_side_stretch)
                shapes.append(prim.rect(cell, "Metal1", x - w / 2, y, x + w / 2, far))
        for edge in r.m1_edges:
            (c0, j0), (c1, j1) = sorted(edge)
            shapes.append(prim.metal1_strap(cell, T.column_x(c0), T.tracks[j0], T.column_x(c1), T.tracks[j1]))
        for c, j in r.m2_nodes:
            prim.centred(cell, "Metal2", T.column_x(c), T.tracks[j], *T.m2_pad)
        for edge in r.m2_edges:
            (c0, j0), (c1, j1) = sorted(edge)
            prim.metal2_strap(cell, T.column_x(c0), T.tracks[j0], T.column_x(c1), T.tracks[j1])
        for (c, j), (c2, j2) in _neighbour_pairs(r.m2_nodes):
            # Metal2 landings of one net one grid step apart but not joined by a wire (and the middle
            # of a 2 x 2 block) would leave a notch below M2.b: fill between them (no other net is
            # that close)
            w, h = T.m2_pad
            xa, xb = sorted((T.column_x(c), T.column_x(c2)))
            ya, yb = sorted((T.tracks[j], T.tracks[j2]))
            prim.rect(cell, "Metal2", xa - w / 2, ya - h / 2, xb + w / 2, yb + h / 2)
        for c, j in r.vias:
            prim.via1(cell, T.column_x(c), T.tracks[j])
    _draw_pins(cell, layout, pin_shapes)
    layout.cell = cell
    return cell


def _neighbour_pairs(nodes):
    """Pairs of grid nodes one step apart in x or y, and the corners of every 2 x 2 block of them
    (whose four fills would leave a slit in the middle). A diagonal pair is already joined through
    a corner node of the net (the router never leaves one without: Router._diagonal_only)."""
    nodes = set(nodes)
    for c, j in sorted(nodes):
        for dc, dj in ((1, 0), (0, 1)):
            if (c + dc, j + dj) in nodes:
                yield (c, j), (c + dc, j + dj)
        if {(c + 1, j), (c, j + 1), (c + 1, j + 1)} <= nodes:
            yield (c, j), (c + 1, j + 1)


def _draw_pins(cell, layout: Layout, shapes: dict):
    """Pins as the kit draws them: the net's Metal1 repeated on Metal1.pin as rectangles (Magic
    makes a port only of a label on a pin rectangle), the name on Metal1.text."""
    for net in layout.netlist.pins:
        rects = shapes.get(net, [])
        if not rects:
            raise BuildError(f"{layout.netlist.pin_where[net]}: pin {net} has no Metal1 shape")
        for r in rects:
            (x0, y0), (x1, y1) = r.bounding_box()
            prim.rect(cell, "Metal1.pin", x0, y0, x1, y1)
        # a label on every Metal1 piece (pieces joined through Metal2 are one pin, several shapes)
        for piece in Router.m1_components(layout.routes[net]):
            c, j = min(piece)
            prim.label(cell, "Metal1.text", net, T.column_x(c), T.tracks[j])
    # internal nets get their schematic name too (text only, no pin shape): the extracted netlist
    # then names them, so benches can probe them (e.g. a storage node during a clock stop)
    for net, route in layout.routes.items():
        if net not in layout.netlist.pins and route.m1_nodes:
            c, j = min(route.m1_nodes)
            prim.label(cell, "Metal1.text", net, T.column_x(c), T.tracks[j])
    w = layout.width
    half = T.rail_half
    for name, y in (("VSS", 0.0), ("VDD", T.height)):
        prim.rect(cell, "Metal1.pin", 0, y - half, w, y + half)
        prim.label(cell, "Metal1.text", name, w / 2, y)


def write_gds(cell: gdstk.Cell, path: Path) -> Path:
    """Write atomically: a failed build never leaves a finished-looking GDS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    lib.add(cell)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(fd)
    try:
        lib.write_gds(tmp, timestamp=GDS_TIMESTAMP)   # fixed: the same cell gives the same bytes
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return path


def build_layout(place_script: Path, nets_file: Path, name: str | None = None) -> Layout:
    placement = load_placement_isolated(place_script, sandboxed=False)   # our own cells: no sandbox
    if name and placement.name != name:
        raise BuildError(f"{place_script}: builds {placement.name!r}, expected {name!r}")
    nl = read_router_netlist(nets_file)
    layout = plan(placement, nl)
    route(layout)
    draw(layout)
    return layout


def build_cell(folder: Path, out_dir: Path) -> tuple[Layout, Path]:
    """Build the cell of a folder holding place.py and nets.txt; the folder names the cell."""
    folder = Path(folder)
    out = Path(out_dir) / f"{folder.name}.gds"
    if out.exists():
        out.unlink()   # a stale layout must not survive a failed build
    layout = build_layout(folder / "place.py", folder / "nets.txt", folder.name)
    return layout, write_gds(layout.cell, out)


def column_plan(folder: Path, per_line: int = 20) -> str:
    """The placement's column plan (what each column holds on each row: a diffusion column's
    net, a gate column's device, '.' for nothing), the table in the reference scripts' comments."""
    folder = Path(folder)
    placement = load_placement_isolated(folder / "place.py", sandboxed=False)
    layout = plan(placement, read_router_netlist(folder / "nets.txt"))
    ncols = placement.ncolumns

    def entry(side, col):
        if col % 2:
            dev = placement.gate_at(side, col)
            return dev.name if dev else "."
        net, _ = layout.diffusion.get((side, col), (None, None))
        return net or "."

    blocks = []
    for start in range(0, ncols, per_line):
        cols = range(start, min(ncols, start + per_line))
        rows = [["column", *map(str, cols)]] + [[f"{side}mos", *(entry(side[0], c) for c in cols)]
                                                for side in ("p", "n")]
        width = max(len(x) for row in rows for x in row[1:])
        blocks.append("\n".join("    " + f"{row[0]:6s} " + " ".join(f"{x:>{width}s}" for x in row[1:])
                                for row in rows))
    return "\n\n".join(blocks)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", type=Path, help="cell folders (place.py, nets.txt)")
    ap.add_argument("-o", "--out", type=Path, default=Path("build/gds"))
    ap.add_argument("--plan", action="store_true", help="print each placement's column plan, build nothing")
    args = ap.parse_args(argv)
    status = 0
    for folder in args.cells:
        if args.plan:
            try:
                print(column_plan(folder))
            except (PlacementError, NetlistError, BuildError) as exc:
                print(f"error: {exc}", file=sys.stderr)
                status = 1
            continue
        try:
            layout, path = build_cell(folder, args.out)
            print(f"{layout.name}: {layout.width:.2f} um x {T.height} um -> {path}")
        except (PlacementError, NetlistError, BuildError, RoutingError) as exc:
            print(f"error: {exc}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Damaged copies of a generated cell, its schematic and its views, for proving that sign-off
catches each kind of fault (faults.py runs the fixed list of them on every cell).

Each function reads a cell's GDS (or a view's text) and writes a damaged copy elsewhere (never the
sources, never build/gds): the check that must catch it then runs on the copy. The damages are the
faults a generator, a placement script or an edit of a view can make:

* ``cut_spacing``: two Metal1 shapes brought closer than M1.b (kit DRC and Magic DRC must report M1.b)
* ``remove_poly_contact``: the only Cont of a gate's poly removed (kit LVS must mismatch)
* ``cut_via``: a Via1 with no twin removed, cutting its net in two (kit LVS must mismatch)
* ``swap_labels``: two input pins' labels exchanged (the function check must fail)
* ``swap_ports`` / ``change_device``: the schematic's .subckt ports exchanged, one device's W or L
  changed (kit LVS must mismatch)
* ``move_lef_pin`` / ``scale_liberty_entry``: the text views damaged (LEF-vs-GDS and arc checks)

A cell that offers no place for a damage raises DamageError naming the cell and what is missing.
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk
import networkx as nx

from . import kit
from .kit import rule
from .pex import spice_number
from .views.liberty import index_point


class DamageError(RuntimeError):
    """The cell offers no place for this damage (the test then names the cell)."""


def _layer(name: str) -> tuple[int, int]:
    return kit.LAYERS[name]


def _load(gds: Path, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    lib = gdstk.read_gds(str(gds))
    found = [c for c in lib.cells if c.name == cell]
    if not found:
        raise DamageError(f"{gds}: no cell {cell}")
    return lib, found[0]


def _save(lib: gdstk.Library, out: Path) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def _on(cell: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    layer, datatype = _layer(name)
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


def _box(p: gdstk.Polygon):
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _inside(point, box) -> bool:
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def cut_spacing(gds: Path, cell: str, out: Path, short_by: float = 0.01) -> Path:
    """Widen one Metal1 rectangle toward the nearest separate Metal1 shape beside it along x until
    the gap is ``short_by`` um below M1.b (the rule the whole grid is built on; 0: exactly M1.b)."""
    lib, c = _load(gds, cell)
    space = rule("M1.b")
    metal = _on(c, "Metal1")
    shapes = gdstk.boolean(metal, [], "or")       # the separate Metal1 shapes

    def shape_of(box):
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        return next(k for k, s in enumerate(shapes) if s.contain(centre))

    rects = [(_box(p), shape_of(_box(p))) for p in metal if len(p.points) == 4]
    best = None
    for a, sa in rects:
        for b, sb in rects:
            gap = b[0] - a[2]
            overlap = min(a[3], b[3]) - max(a[1], b[1])
            if sa != sb and gap >= space - 1e-9 and overlap >= rule("M1.a") and (best is None or gap < best[0]):
                best = (gap, a, b)
    if best is None:
        raise DamageError(f"{cell}: no two separate Metal1 shapes side by side")
    _, a, b = best
    y0, y1 = max(a[1], b[1]), min(a[3], b[3])
    right = round(b[0] - (space - short_by), 3)
    if right > a[2]:
        c.add(gdstk.rectangle((a[2], y0), (right, y1), *_layer("Metal1")))
    return _save(lib, out)


def _centre(p: gdstk.Polygon) -> tuple[float, float]:
    b = _box(p)
    return (b[0] + b[2]) / 2, (b[1] + b[3]) / 2


def _regions(c: gdstk.Cell, *names: str) -> list[gdstk.Polygon]:
    """The separate merged shapes of ``names``' layers."""
    return gdstk.boolean([p for n in names for p in _on(c, n)], [], "or")


def _region_of(point, regions) -> int | None:
    return next((k for k, r in enumerate(regions) if r.contain(point)), None)


def remove_poly_contact(gds: Path, cell: str, out: Path) -> Path:
    """Remove the one contact of a gate's poly: the first (by position) merged GatPoly shape with
    exactly one Cont on it, which then floats (a poly with two contacts would hide the cut)."""
    lib, c = _load(gds, cell)
    poly = _regions(c, "GatPoly")
    contacts: dict[int, list[gdstk.Polygon]] = {}
    for p in sorted(_on(c, "Cont"), key=_box):
        k = _region_of(_centre(p), poly)
        if k is not None:
            contacts.setdefault(k, []).append(p)
    only = sorted((cs[0] for cs in contacts.values() if len(cs) == 1), key=_box)
    if not only:
        raise DamageError(f"{cell}: no gate poly with a single contact ({len(contacts)} contacted polys, "
                          f"each with two or more)")
    c.remove(only[0])
    return _save(lib, out)


def _conductor_graph(c: gdstk.Cell, vias: list[gdstk.Polygon]) -> nx.MultiGraph:
    """Conductors of the cell as a graph: nodes are merged shapes of Metal1, Metal2, GatPoly and
    the diffusion pieces (Activ not under GatPoly); an edge per Cont and one per Via1 of ``vias``
    (key ("via", its index)), so that twin cuts are parallel edges."""
    layers = {"m1": _regions(c, "Metal1"), "m2": _regions(c, "Metal2"), "poly": _regions(c, "GatPoly"),
              "diff": gdstk.boolean(_on(c, "Activ"), _on(c, "GatPoly"), "not")}
    graph = nx.MultiGraph()
    for kind, shapes in layers.items():
        graph.add_nodes_from((kind, k) for k in range(len(shapes)))

    def node(kind, point):
        k = _region_of(point, layers[kind])
        return None if k is None else (kind, k)

    for n, p in enumerate(_on(c, "Cont")):
        top = node("m1", _centre(p))
        below = node("poly", _centre(p)) or node("diff", _centre(p))
        if top and below:
            graph.add_edge(top, below, key=("cont", n))
    for n, p in enumerate(vias):
        top, below = node("m2", _centre(p)), node("m1", _centre(p))
        if top and below:
            graph.add_edge(top, below, key=("via", n))
    return graph


def cut_via(gds: Path, cell: str, out: Path) -> Path:
    """Remove one Via1 that alone joins two parts of a net (no twin, no other path through metal,
    poly or diffusion), each part reaching a device, and that lands on no pin shape (an inner
    node): the first by position."""
    lib, c = _load(gds, cell)
    vias = sorted(_on(c, "Via1"), key=_box)
    graph = _conductor_graph(c, vias)
    ends = {key[1]: (a, b) for a, b, key in graph.edges(keys=True) if key[0] == "via"}
    pins = [_box(p) for p in _on(c, "Metal1.pin") + _on(c, "Metal2.pin")]
    simple = nx.Graph(graph)
    bridges = {frozenset(e) for e in nx.bridges(simple)}
    reaches_a_device = lambda part: any(kind in ("poly", "diff") for kind, _ in part)
    for n, p in enumerate(vias):
        if n not in ends or any(_inside(_centre(p), pin) for pin in pins):
            continue
        a, b = ends[n]
        if frozenset((a, b)) not in bridges or graph.number_of_edges(a, b) != 1:
            continue
        simple.remove_edge(a, b)
        parts = [nx.node_connected_component(simple, end) for end in (a, b)]
        simple.add_edge(a, b)
        if all(reaches_a_device(part) for part in parts):
            c.remove(p)
            return _save(lib, out)
    raise DamageError(f"{cell}: every Via1 off the pins has a twin or a parallel path, or leaves a part "
                      f"with no device when cut")


def swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    """Exchange the texts of pins ``a`` and ``b`` (what LVS and extraction name the ports)."""
    lib, c = _load(gds, cell)
    swapped = 0
    for label in c.labels:
        if label.text in (a, b):
            label.text = b if label.text == a else a
            swapped += 1
    if swapped < 2:
        raise DamageError(f"{cell}: labels {a} and {b} not both found")
    return _save(lib, out)


def _subckt_card(text: str, cell: str) -> re.Match:
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s[^\n]*$", text, re.M | re.I)
    if found is None:
        raise DamageError(f"schematic has no .subckt {cell}")
    return found


def swap_ports(schematic_text: str, cell: str, a: str, b: str) -> str:
    """The schematic with ports ``a`` and ``b`` exchanged in the ``.subckt`` line of ``cell`` (the
    devices and nets unchanged)."""
    card = _subckt_card(schematic_text, cell)
    words = card.group(0).split()
    upper = [w.upper() for w in words]
    if a.upper() not in upper[2:] or b.upper() not in upper[2:]:
        raise DamageError(f"{cell}: ports {a} and {b} not both on the .subckt line")
    i, j = upper.index(a.upper(), 2), upper.index(b.upper(), 2)
    words[i], words[j] = words[j], words[i]
    return schematic_text[:card.start()] + " ".join(words) + schematic_text[card.end():]


def change_device(schematic_text: str, cell: str, param: str, delta_um: float) -> tuple[str, str]:
    """The schematic with the first MOS device of ``cell`` given ``param`` (w or l) ``delta_um`` more;
    returns (text, the device's name)."""
    start = _subckt_card(schematic_text, cell).end()
    end = re.compile(r"^\.ends\b", re.M | re.I).search(schematic_text, start)
    body = schematic_text[start:end.start() if end else len(schematic_text)]
    for line in re.finditer(r"^[MX]\S*\s[^\n]*$", body, re.M | re.I):
        value = re.search(rf"\b{param}=(\S+)", line.group(0), re.I)
        if value is None or not re.search(r"\bsg13_lv_[np]mos\b", line.group(0)):
            continue
        um = round(spice_number(value.group(1)) * 1e6 + delta_um, 4)
        if um <= 0:
            raise DamageError(f"{cell}: {param}={value.group(1)} {delta_um:+g} um is not a size")
        at = start + line.start() + value.start(1)
        return (schematic_text[:at] + f"{um:g}u" + schematic_text[at + len(value.group(1)):],
                line.group(0).split()[0])
    raise DamageError(f"{cell}: no MOS device with {param}= in the schematic")


def move_lef_pin(lef_text: str, cell: str, pin: str, dx: float) -> str:
    """The LEF text with the first rectangle of ``pin`` of ``cell`` moved by ``dx`` um along x."""
    macro = re.search(rf"MACRO {cell}\b.*?END {cell}\b", lef_text, re.S)
    body = re.search(rf"PIN {pin}\b.*?END {pin}\b", macro.group(0), re.S) if macro else None
    rect = re.search(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", body.group(0)) if body else None
    if rect is None:
        raise DamageError(f"LEF has no rectangle of {cell}/{pin}")
    x0, y0, x1, y1 = map(float, rect.groups())
    moved = f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    start = macro.start() + body.start() + rect.start()
    return lef_text[:start] + moved + lef_text[start + len(rect.group(0)):]


def scale_liberty_entry(lib_text: str, cell: str, timing_type: str, table: str, slew: float, load: float,
                        factor: float) -> str:
    """The Liberty text with one entry of one delay table of ``cell`` (the first ``table`` of a
    ``timing_type`` group; the entry at index point ``slew``, ``load``) multiplied by ``factor``."""
    start = lib_text.index(f"cell ({cell})")
    pos = lib_text.index(f"timing_type : {timing_type};", start)
    tpos = lib_text.index(f"{table} (", pos)
    index = [[float(v) for v in lib_text[a:lib_text.index('"', a)].split(",")]
             for a in (lib_text.index(f'{key} ("', tpos) + len(f'{key} ("') for key in ("index_1", "index_2"))]
    point = index_point(*index, slew, load)
    if point is None:
        raise DamageError(f"{cell} {timing_type} {table}: no index point slew {slew}, load {load}")
    i, j = point
    vpos = lib_text.index("values (", tpos)
    end = lib_text.index(");", vpos)
    rows = iter(range(len(index[0])))

    def row(m):
        if next(rows) != i:
            return m.group(0)
        items = m.group(1).split(",")
        items[j] = re.sub(r"-?\d+(\.\d*)?(e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.6g}", items[j])
        return '"' + ",".join(items) + '"'

    return lib_text[:vpos] + re.sub(r'"([^"]*)"', row, lib_text[vpos:end]) + lib_text[end:]

"""Damaged copies of a generated cell, for proving that sign-off catches each kind of fault.

Each function reads a cell's GDS and writes a damaged copy elsewhere (never the sources, never
build/gds): the CI test runs the check that must catch it on the copy. The damages are the
faults a generator or a hand edit can make:

* ``cut_spacing``: two Metal1 shapes brought closer than M1.b (kit DRC must report M1.b)
* ``remove_poly_contact``: the only Cont of a gate node removed (kit LVS must mismatch)
* ``cut_via``: one Via1 of a net removed, cutting that node in two (kit LVS must mismatch)
* ``swap_labels``: two input pins' labels exchanged (the function check must fail)
* ``move_lef_pin`` / ``scale_liberty_entry``: the text views damaged (LEF-vs-GDS and arc checks)
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from . import kit
from .kit import rule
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


def cut_spacing(gds: Path, cell: str, out: Path) -> Path:
    """Widen one Metal1 rectangle toward the nearest separate Metal1 shape beside it along x until
    the gap is 10 nm below M1.b (the rule the whole grid is built on)."""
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
    c.add(gdstk.rectangle((a[2], y0), (round(b[0] - (space - 0.01), 3), y1), *_layer("Metal1")))
    return _save(lib, out)


def remove_poly_contact(gds: Path, cell: str, out: Path) -> Path:
    """Remove a contact that sits on GatPoly outside Activ: the gate's only connection to Metal1."""
    lib, c = _load(gds, cell)
    poly = [_box(p) for p in _on(c, "GatPoly")]
    activ = [_box(p) for p in _on(c, "Activ")]
    for p in _on(c, "Cont"):
        b = _box(p)
        centre = ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        if any(_inside(centre, g) for g in poly) and not any(_inside(centre, a) for a in activ):
            c.remove(p)
            return _save(lib, out)
    raise DamageError(f"{cell}: no poly contact")


def cut_via(gds: Path, cell: str, out: Path) -> Path:
    """Remove one Via1 that lands on no pin shape (an inner node's Metal1-Metal2 connection)."""
    lib, c = _load(gds, cell)
    pins = [_box(p) for p in _on(c, "Metal1.pin")]
    for p in sorted(_on(c, "Via1"), key=_box):
        b = _box(p)
        centre = ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
        if not any(_inside(centre, pin) for pin in pins):
            c.remove(p)
            return _save(lib, out)
    raise DamageError(f"{cell}: no Via1 off the pins")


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

"""LEF abstract of a cell, read from its GDS the way the kit's cells are drawn.

A pin is a text label on a metal text layer (Metal1.text 8/25, Metal2.text 10/25); its geometry is
exactly the pin-layer shapes (8/2, 10/2) touching that label, split into rectangles. Everything else
on Metal1 / Metal2 (and Via1) that is not pin geometry becomes OBS. SIZE comes from prBoundary.
Coordinates are in um, rounded to 0.001 (1 nm database grid), sorted: the text is deterministic.

Note: the kit's own LEF puts the whole Metal1 of VDD/VSS (rail and the stubs down to the
transistors) into the power pins; here the stubs are OBS because only the rail carries 8/2.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from avantlatch import kit

# LEF layer name -> (drawing, pin, text) GDS layers; Via1 only ever goes into OBS.
METALS = {
    "Metal1": (kit.LAYERS["Metal1"], kit.LAYERS["Metal1.pin"], kit.LAYERS["Metal1.text"]),
    "Metal2": (kit.LAYERS["Metal2"], kit.LAYERS["Metal2.pin"], kit.LAYERS["Metal2.text"]),
}
OBS_ONLY = {"Via1": kit.LAYERS["Via1"]}
POWER = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
DBU = 1000  # integer nm for geometry: exact comparisons, no float noise

Rect = tuple[int, int, int, int]  # nm: x0, y0, x1, y1


@dataclass
class LefPin:
    name: str
    direction: str
    use: str
    rects: dict[str, list[Rect]]  # LEF layer -> rectangles (nm)


@dataclass
class LefCell:
    name: str
    width: int  # nm
    height: int  # nm
    pins: list[LefPin]
    obs: dict[str, list[Rect]] = field(default_factory=dict)


# ------------------------------------------------------------------------------------- geometry
def _nm_points(polygon: gdstk.Polygon) -> list[tuple[int, int]]:
    return [(round(x * DBU), round(y * DBU)) for x, y in polygon.points]


def rectangles(polygons: list[gdstk.Polygon]) -> list[Rect]:
    """Split the union of Manhattan polygons into rectangles (nm), deterministically.

    Horizontal slabs between vertex y values; in each slab the inside x intervals come from the
    vertical edges (even-odd, so gdstk's keyhole cuts cancel); equal intervals in adjacent slabs join.
    """
    merged = gdstk.boolean(polygons, [], "or") if polygons else []
    rects: list[Rect] = []
    for poly in merged:
        pts = _nm_points(poly)
        edges = []
        for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]):
            if x0 != x1 and y0 != y1:
                raise ValueError(f"non-Manhattan edge ({x0},{y0})-({x1},{y1}) nm")
            if x0 == x1 and y0 != y1:
                edges.append((x0, min(y0, y1), max(y0, y1)))
        ys = sorted({y for _, y in pts})
        open_rects: dict[tuple[int, int], int] = {}  # (x0, x1) -> y where it started
        for lo, hi in zip(ys, ys[1:]):
            xs = sorted(x for x, a, b in edges if a <= lo and b >= hi)
            intervals: list[tuple[int, int]] = []
            for a, b in zip(xs[0::2], xs[1::2]):
                if a == b:
                    continue
                if intervals and intervals[-1][1] == a:
                    intervals[-1] = (intervals[-1][0], b)
                else:
                    intervals.append((a, b))
            for key in list(open_rects):
                if key not in intervals:
                    rects.append((key[0], open_rects.pop(key), key[1], lo))
            for key in intervals:
                open_rects.setdefault(key, lo)
        for key, start in open_rects.items():
            rects.append((key[0], start, key[1], ys[-1]))
    return sorted(rects)


def _touches(rect: Rect, x: int, y: int) -> bool:
    return rect[0] <= x <= rect[2] and rect[1] <= y <= rect[3]


def _cell(gds: Path, cell: str) -> gdstk.Cell:
    lib = gdstk.read_gds(str(kit.require_file(Path(gds), "layout")))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise kit.KitError(f"cell {cell!r} is not in {gds}")
    return cells[cell]


def _on(polygons: list[gdstk.Polygon], layer: tuple[int, int]) -> list[gdstk.Polygon]:
    return [p for p in polygons if (p.layer, p.datatype) == layer]


def gds_pins(gds: Path, cell: str) -> dict[str, dict[str, list[Rect]]]:
    """Pin name -> LEF layer -> rectangles (nm) of the pin shapes touching that name's labels.

    A label on no pin shape names an internal net and is not a pin. Raises ValueError for a pin
    shape under no label, or one pin shape carrying two different names.
    """
    top = _cell(gds, cell)
    polygons = top.get_polygons()  # flattened: subcells count too
    pins: dict[str, dict[str, list[Rect]]] = {}
    for layer, (_, pin_layer, text_layer) in METALS.items():
        shapes = gdstk.boolean(_on(polygons, pin_layer), [], "or")  # touching pieces become one shape
        shape_rects = [rectangles([s]) for s in shapes]
        owner: dict[int, str] = {}
        for label in top.get_labels(layer=text_layer[0], texttype=text_layer[1]):
            x, y = round(label.origin[0] * DBU), round(label.origin[1] * DBU)
            hit = [i for i, rs in enumerate(shape_rects) if any(_touches(r, x, y) for r in rs)]
            if not hit:
                continue   # an internal net's name
            for i in hit:
                if owner.setdefault(i, label.text) != label.text:
                    raise ValueError(f"{cell}: one {layer} pin shape carries {owner[i]} and {label.text}")
        for i, rs in enumerate(shape_rects):
            if i not in owner:
                raise ValueError(f"{cell}: {layer} pin shape at {rs[0]} nm has no label")
            pins.setdefault(owner[i], {}).setdefault(layer, []).extend(rs)
    return {name: {lay: sorted(rs) for lay, rs in layers.items()} for name, layers in pins.items()}


# ------------------------------------------------------------------------------------- building
def lef_cell_from_gds(gds: Path, cell: str, pin_directions: dict[str, str]) -> LefCell:
    """The LEF view of ``cell``; ``pin_directions`` gives INPUT/OUTPUT/INOUT per signal pin
    (VDD and VSS default to INOUT). The pins are listed in the order of ``pin_directions``, then
    the supplies (library.port_order)."""
    top = _cell(gds, cell)
    polygons = top.get_polygons()
    boundary = _on(polygons, kit.LAYERS["prBoundary"])
    if not boundary:
        raise ValueError(f"{cell} in {gds} has no prBoundary {kit.LAYERS['prBoundary']}")
    (bx0, by0), (bx1, by1) = gdstk.Cell("bbox").add(*boundary).bounding_box()
    if round(bx0 * DBU) or round(by0 * DBU):
        raise ValueError(f"{cell}: prBoundary starts at ({bx0}, {by0}), not at the origin")
    geometry = gds_pins(gds, cell)
    directions = {k: v.upper() for k, v in pin_directions.items()}
    unknown = sorted(set(directions) - set(geometry))
    if unknown:
        raise ValueError(f"{cell}: directions given for {unknown}, which have no pin label")
    pins = []
    for name in [*directions, *sorted(set(geometry) - set(directions))]:
        direction = directions.get(name, "INOUT" if name in POWER else None)
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: pin {name} needs a direction (one of {DIRECTIONS}), got {direction}")
        pins.append(LefPin(name, direction, POWER.get(name, "SIGNAL"), geometry[name]))
    obs = {}
    for layer, (draw, pin_layer, _) in METALS.items():
        rest = gdstk.boolean(_on(polygons, draw), _on(polygons, pin_layer), "not")
        if rest:
            obs[layer] = rectangles(rest)
    for layer, gds_layer in OBS_ONLY.items():
        if _on(polygons, gds_layer):
            obs[layer] = rectangles(_on(polygons, gds_layer))
    return LefCell(cell, round(bx1 * DBU), round(by1 * DBU), pins, obs)


def _um(nm: int) -> str:
    return f"{nm / DBU:.3f}".rstrip("0").rstrip(".")


def _rect_lines(rects: dict[str, list[Rect]], indent: str) -> list[str]:
    lines = []
    for layer in sorted(rects):
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {' '.join(_um(v) for v in r)} ;" for r in sorted(rects[layer])]
    return lines


def macro_text(cell: LefCell) -> str:
    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {_um(cell.width)} BY {_um(cell.height)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pin in cell.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;"]
        if pin.use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", *_rect_lines(pin.rects, "      "), "    END", f"  END {pin.name}"]
    if cell.obs:
        lines += ["  OBS", *_rect_lines(cell.obs, "    "), "  END"]
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def write_lef(cells: list[LefCell], path: Path) -> Path:
    """One LEF file with a MACRO per cell (sorted by name); written to a temp file, then renamed."""
    header = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    body = "\n".join(macro_text(c) for c in sorted(cells, key=lambda c: c.name))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(header + body + "\nEND LIBRARY\n")
    tmp.replace(path)
    return path


# -------------------------------------------------------------------------------------- checking
def read_lef_pins(lef_path: Path, cell: str) -> dict[str, dict[str, list[Rect]]]:
    """Pin name -> layer -> rectangles (nm) of MACRO ``cell`` in a LEF file (ours or the kit's)."""
    text = Path(lef_path).read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ValueError(f"{lef_path} has no MACRO {cell}")
    pins: dict[str, dict[str, list[Rect]]] = {}
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", macro.group(1), re.M | re.S):
        layers: dict[str, list[Rect]] = {}
        layer = None
        for line in pin.group(2).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                layers.setdefault(layer, []).append(tuple(round(float(v) * DBU) for v in words[1:5]))
        pins[pin.group(1)] = layers
    return pins


def _region(rects: list[Rect]) -> list[gdstk.Polygon]:
    return [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rects]


def check_lef_against_gds(lef_path: Path, gds: Path, cell: str) -> list[str]:
    """Pins whose LEF geometry is not exactly the GDS pin shapes ([] when all agree).

    Compared as regions (XOR area), so two different splits into rectangles still agree.
    """
    lef = read_lef_pins(lef_path, cell)
    layout = gds_pins(gds, cell)
    problems = []
    for name in sorted(set(lef) | set(layout)):
        if name not in lef:
            problems.append(f"{cell}: pin {name} is in the GDS but not in the LEF")
            continue
        if name not in layout:
            problems.append(f"{cell}: pin {name} is in the LEF but has no labelled GDS pin shape")
            continue
        for layer in sorted(set(lef[name]) | set(layout[name])):
            a, b = lef[name].get(layer, []), layout[name].get(layer, [])
            diff = gdstk.boolean(_region(a), _region(b), "xor")
            area = sum(p.area() for p in diff)
            if area:
                box = gdstk.Cell("d").add(*diff).bounding_box()
                problems.append(f"{cell}: pin {name} on {layer} differs from the GDS by {area / 1e6:.4g} um2 "
                                f"around ({box[0][0] / DBU:g},{box[0][1] / DBU:g})-({box[1][0] / DBU:g},{box[1][1] / DBU:g})")
    return problems


def read_lef_size(lef_path: Path, cell: str) -> tuple[float, float]:
    """SIZE of a MACRO in a LEF file, um."""
    m = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", Path(lef_path).read_text(), re.S)
    if not m:
        raise ValueError(f"{lef_path}: no MACRO {cell} with a SIZE")
    return float(m.group(1)), float(m.group(2))

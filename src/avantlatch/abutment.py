"""Abutment test arrays: our cells placed as a placer would, against themselves and kit cells.

``abutment_array`` builds one row in which every cell of ours sits beside itself, beside its own
x-mirror, and between copies of each kit neighbour; then a second copy of that row flipped in y
sitting on top (origin y = 2 * ROW_HEIGHT, reflected), so the two rows share the VDD rail. Cells
abut exactly at their prBoundary on the CoreSite grid. Run the kit DRC on the result.

``place`` is the general builder (explicit placements), also used for deliberately bad cases.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import gdstk

from avantlatch import kit

DBU = 1000  # nm


@dataclass(frozen=True)
class Placement:
    cell: str
    x: float  # um, left edge of the placed prBoundary
    row: int = 0  # 0: as drawn; 1: flipped in y on top of row 0 (shares the VDD rail)
    flip_x: bool = False  # mirrored left-right (placer orientation FN / S)


def boundary_size(cell: gdstk.Cell) -> tuple[float, float]:
    """(width, height) of the cell's prBoundary, which must start at the origin."""
    shapes = [p for p in cell.get_polygons(depth=0) if (p.layer, p.datatype) == kit.LAYERS["prBoundary"]]
    if not shapes:
        raise ValueError(f"cell {cell.name} has no prBoundary {kit.LAYERS['prBoundary']}")
    (x0, y0), (x1, y1) = gdstk.Cell("bbox").add(*shapes).bounding_box()
    if round(x0 * DBU) or round(y0 * DBU):
        raise ValueError(f"cell {cell.name}: prBoundary starts at ({x0}, {y0}), not at the origin")
    return round(x1, 3), round(y1, 3)


def _on_grid(value: float, step: float) -> bool:
    return round(value * DBU) % round(step * DBU) == 0


class _Cells:
    """Cells read from GDS files (a file may hold many cells, like the kit's library)."""

    def __init__(self) -> None:
        self.libs: dict[Path, dict[str, gdstk.Cell]] = {}
        self.chosen: dict[str, gdstk.Cell] = {}
        self.unit = None

    def get(self, name: str, source: Path) -> gdstk.Cell:
        source = kit.require_file(Path(source), f"layout of {name}").resolve()
        if source not in self.libs:
            lib = gdstk.read_gds(str(source))
            if self.unit is None:
                self.unit = (lib.unit, lib.precision)
            elif self.unit != (lib.unit, lib.precision):
                raise kit.KitError(f"{source}: database unit differs from the other layouts")
            self.libs[source] = {c.name: c for c in lib.cells}
        cells = self.libs[source]
        if name not in cells:
            raise kit.KitError(f"cell {name!r} is not in {source}")
        for cell in [cells[name], *cells[name].dependencies(True)]:
            if self.chosen.setdefault(cell.name, cell) is not cell:
                raise kit.KitError(f"two different cells named {cell.name!r} (one from {source})")
        return cells[name]


def place(placements: list[Placement], sources: dict[str, Path], out: Path, top: str) -> tuple[Path, str]:
    """Write ``out`` with ``top`` holding the placements; ``sources`` maps cell name -> GDS file."""
    cells = _Cells()
    top_cell = gdstk.Cell(top)
    height = kit.ROW_HEIGHT
    for p in placements:
        if p.cell not in sources:
            raise KeyError(f"no GDS source given for cell {p.cell}")
        cell = cells.get(p.cell, sources[p.cell])
        width, h = boundary_size(cell)
        if not math.isclose(h, height, abs_tol=1e-6):
            raise ValueError(f"{p.cell}: height {h} is not the row height {height}")
        if not (_on_grid(width, kit.SITE_WIDTH) and _on_grid(p.x, kit.SITE_WIDTH)):
            raise ValueError(f"{p.cell} at x={p.x} (width {width}) is off the {kit.SITE_WIDTH} um site grid")
        if p.row not in (0, 1):
            raise ValueError(f"row {p.row}: only rows 0 and 1 exist")
        # gdstk applies x_reflection (y -> -y) first, then the rotation, then the origin.
        if p.row == 0:
            ref = (gdstk.Reference(cell, (p.x + width, 0), rotation=math.pi, x_reflection=True)
                   if p.flip_x else gdstk.Reference(cell, (p.x, 0)))
        else:
            ref = (gdstk.Reference(cell, (p.x + width, 2 * height), rotation=math.pi)
                   if p.flip_x else gdstk.Reference(cell, (p.x, 2 * height), x_reflection=True))
        top_cell.add(ref)
    if top in cells.chosen:
        raise ValueError(f"top cell name {top!r} is already a placed cell's name")
    lib = gdstk.Library(unit=cells.unit[0], precision=cells.unit[1])
    lib.add(*sorted(cells.chosen.values(), key=lambda c: c.name), top_cell)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".tmp")
    lib.write_gds(str(tmp))
    tmp.replace(out)
    return out, top


def abutment_sequence(ours: list[str], neighbours: list[str]) -> list[tuple[str, bool]]:
    """Left-to-right (cell, flip_x) of the row: for each cell C of ours C C C~ C (beside itself and
    its mirror C~ on both sides), then K C K for every kit neighbour K."""
    row: list[tuple[str, bool]] = []
    for cell in ours:
        row += [(cell, False), (cell, False), (cell, True), (cell, False)]
        for kit_cell in neighbours:
            row += [(kit_cell, False), (cell, False), (kit_cell, False)]
    return row


def abutment_array(our_cells: dict[str, Path], kit_neighbours=("sg13g2_inv_1", "sg13g2_dlhq_1"),
                   out: Path = Path("build/abutment/abutment.gds"), top: str = "abutment_array") -> tuple[Path, str]:
    """Two rows (the second flipped in y, sharing VDD) of every abutment of ours; returns (gds, top).
    Given one cell of ours, it is that cell's stretch of the whole library's array, placed alike."""
    clash = sorted(set(our_cells) & set(kit_neighbours))
    if clash:
        raise ValueError(f"{clash} given both as ours and as kit neighbours")
    sources = {**{k: kit.STDCELL_GDS for k in kit_neighbours}, **our_cells}
    cells = _Cells()
    widths = {name: boundary_size(cells.get(name, src))[0] for name, src in sources.items()}
    placements = []
    for row in (0, 1):
        x = 0.0
        for name, flip in abutment_sequence(list(our_cells), list(kit_neighbours)):
            placements.append(Placement(name, round(x, 3), row, flip))
            x += widths[name]
    return place(placements, sources, out, top)

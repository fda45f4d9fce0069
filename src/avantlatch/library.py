"""The library's cells: every folder ``labs/<lab>/<cell>/`` that holds a ``cell.toml``.

cell.toml may ask for extra benches::

    [benches]
    static_hold = ["SNP", "SNN"]   # stop the clock 1 us at each level; probe these internal nodes
    lowest_frequency = true        # a dynamic cell: its leakage-limited lowest clock at slow 125 C

A cell folder holds the written schematic ``<cell>.spice``, the placement script ``place.py``, the
router net list ``nets.txt`` and ``cell.toml`` (function and pins for the views, benches and grader).

A cell's pins come in one order, ``port_order``: data, clock, further inputs, output, then the
supplies. The schematic's ``.subckt`` line must follow it (the kit's LVS pairs pins by the nets they
touch, not by their place in that line, so ``signoff.run_lvs`` compares the order itself), and the
Verilog module and the LEF list their pins in it: a netlist that instantiates a cell by position (the
block's CDL, a user's SPICE deck) is wired as the views say. The benches find pins by name.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .netlist import SUPPLIES

ROOT = Path(__file__).resolve().parents[2]
LABS = ROOT / "labs"
FUNCTIONS = ("latch", "dff", "detff")


def port_order(data: str, clock: str, output: str, inputs=()) -> tuple[str, ...]:
    """The one order of a cell's pins: data, clock, any further inputs, output, then the supplies."""
    return (data, clock, *inputs, output, *SUPPLIES)


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class CellInfo:
    name: str
    lab: str
    folder: Path
    function: str
    clock: str
    data: str
    output: str
    compare: str
    summary: str
    static_hold: tuple | None = None   # None: no clock-stop bench; else the internal nodes it probes
    lowest_frequency: bool = False # a dynamic cell: measure its leakage-limited lowest clock

    @property
    def ports(self) -> tuple[str, ...]:
        """The declared pin order (``port_order``) that the schematic's .subckt line follows."""
        return port_order(self.data, self.clock, self.output)

    @property
    def signal_pins(self) -> tuple[str, ...]:
        return tuple(p for p in self.ports if p not in SUPPLIES)

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.spice"

    @property
    def placement_script(self) -> Path:
        return self.folder / "place.py"

    @property
    def nets(self) -> Path:
        return self.folder / "nets.txt"

    @property
    def lab_folder(self) -> Path:
        return self.folder.parent


def read_cell(folder: Path) -> CellInfo:
    folder = Path(folder)
    path = folder / "cell.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise LibraryError(f"{path}: {exc}") from exc
    missing = [k for k in ("function", "clock", "data", "output", "compare", "summary") if k not in data]
    if missing:
        raise LibraryError(f"{path}: missing {', '.join(missing)}")
    if data["function"] not in FUNCTIONS:
        raise LibraryError(f"{path}: function {data['function']!r} is not one of {', '.join(FUNCTIONS)}")
    benches = data.get("benches", {})
    unknown = sorted(set(benches) - {"static_hold", "lowest_frequency"})
    if unknown:
        raise LibraryError(f"{path}: unknown benches {', '.join(unknown)}")
    hold = benches.get("static_hold")
    return CellInfo(folder.name, folder.parent.name, folder, data["function"], data["clock"], data["data"],
                    data["output"], data["compare"], data["summary"],
                    None if hold is None else tuple(hold), bool(benches.get("lowest_frequency", False)))


def cells(labs: Path = LABS) -> list[CellInfo]:
    """Every cell of the library, in lab then name order."""
    return [read_cell(p.parent) for p in sorted(Path(labs).glob("*/*/cell.toml"))]


def labs(labs: Path = LABS) -> list[Path]:
    """The lab folders: those holding the grader's grading.toml, in name order."""
    return [p.parent for p in sorted(Path(labs).glob("*/grading.toml"))]


def lab_cells(lab: Path) -> list[CellInfo]:
    """The cells of one lab folder, in name order."""
    return [read_cell(p.parent) for p in sorted(Path(lab).glob("*/cell.toml"))]


def cell(name: str) -> CellInfo:
    for info in cells():
        if info.name == name:
            return info
    raise LibraryError(f"no cell {name!r} under {LABS}")

"""A lab's student kit: what a student receives, and no reference solution.

    python -m avantlatch.student_kit LAB [--out DIR]        (make student-kit LAB=<lab>)

writes ``build/student-kit/<lab>/`` (or DIR), laid out as this repository is, so that the
handout's commands work in it as written:

    README.md                  where to start (generated)
    Makefile, venv.mk          make venv: .venv with the pinned packages and this package
    pyproject.toml, requirements.lock, src/avantlatch/
    labs/<lab>/README.md       the handout
    labs/<lab>/grading.toml    the grader's weights and bands
    labs/<lab>/<cell>/         the given circuit (<cell>.spice, cell.toml) and a starting
                               place.py and nets.txt

The starting point is made the way nbgrader's ``generate_assignment`` makes a student version: the
reference scripts mark their solution (``### BEGIN SOLUTION`` .. ``### END SOLUTION`` in place.py,
``# BEGIN SOLUTION`` .. ``# END SOLUTION`` in nets.txt) and each marked region is replaced by a
start written from the schematic, so the kit cannot drift from the reference. The start places
only enough devices to reach every pin (a first device on the output, one on each input, and what
their gates need so that no gate floats), each on gate columns of its own, with the schematic's nets
among them: it builds, and LVS then names every device still missing.

Before the kit is moved into place, ``leaks`` looks for the reference in it (a solution marker, a
file equal to a reference script or net list, a file holding half a reference region's lines, a
layout picture or datasheet of the reference cell); a kit with a leak is not written.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

from . import grade, library
from .netlist import SUPPLIES, Mosfet, read_schematic

ROOT = library.ROOT
OUT = Path("build") / "student-kit"        # under the folder the command runs in, as the builder's build/gds

MARKERS = {"place.py": ("### BEGIN SOLUTION", "### END SOLUTION"),
           "nets.txt": ("# BEGIN SOLUTION", "# END SOLUTION")}
# what a student receives of the lab folder and of each cell folder; everything else stays out
LAB_FILES = ("README.md", "grading.toml", "sizing.md")
CELL_FILES = ("cell.toml",)       # with <cell>.spice and the generated place.py and nets.txt
PACKAGE_FILES = ("pyproject.toml", "requirements.lock", "venv.mk")
KIT_MAKEFILE = Path(__file__).parent / "templates" / "student-kit.mk"
# the widest finger whose gate still takes a poly contact in the channel (labs/lab4_sdet/README.md)
WIDEST_FINGER = {"nmos": 0.75, "pmos": 1.14}


class KitError(ValueError):
    """A reference script whose markers do not pair, or a kit that would hold a solution."""


# ---- the solution regions -----------------------------------------------------------------------
def solution_regions(text: str, path: Path) -> list[tuple[int, int]]:
    """(first, last) line indexes of each marked region, markers included; a KitError names the
    file and line of a marker out of place, and a file without a region."""
    begin, end = MARKERS[Path(path).name]
    regions, start = [], None
    for i, line in enumerate(text.splitlines()):
        mark = line.strip()
        if mark == begin:
            if start is not None:
                raise KitError(f"{path}:{i + 1}: {begin} inside the region opened at line {start + 1}")
            start = i
        elif mark == end:
            if start is None:
                raise KitError(f"{path}:{i + 1}: {end} without {begin}")
            regions.append((start, i))
            start = None
    if start is not None:
        raise KitError(f"{path}:{start + 1}: {begin} without {end}")
    if not regions:
        raise KitError(f"{path}: no solution region ({begin} .. {end}): the kit would hand out the reference")
    return regions


def replace_solutions(text: str, path: Path, stub: list[str]) -> str:
    """``text`` with each solution region replaced by ``stub``, indented as the region's marker."""
    lines = text.splitlines()
    out, at = [], 0
    for first, last in solution_regions(text, path):
        indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
        out += lines[at:first] + [(indent + s).rstrip() for s in stub]
        at = last + 1
    return "\n".join(out + lines[at:]) + "\n"


def solution_lines(text: str, path: Path) -> list[set]:
    """Each region's statements (comments and blank lines dropped, white space folded)."""
    lines = text.splitlines()
    return [{s for s in (_statement(l) for l in lines[a + 1:b]) if s} for a, b in solution_regions(text, path)]


def _statement(line: str) -> str:
    return " ".join(line.split("#", 1)[0].split())


# ---- the start, written from the schematic --------------------------------------------------------
def start_devices(info, devices: list[Mosfet]) -> list[Mosfet]:
    """Of the schematic's ``devices``, those the start places, as few as reach every pin: the
    output's first device (a source or drain on it) and its partner of the other kind on that gate,
    with the devices of any series stack they end; for each input pin not yet reached, the first
    device it gates and its partner of the other kind on that gate; then, while a gate net would
    float (one gate column, no diffusion, no pin), the first device driving it, one gated by an
    input pin first."""
    inputs = [p for p in info.signal_pins if p != info.output]
    gates = {d.gate for d in devices}

    def stack_nets(d):
        return {n for n in (d.drain, d.source) if n not in gates and n not in SUPPLIES and n not in info.signal_pins}

    on_output = [d for d in devices if info.output in (d.drain, d.source)]
    chosen = on_output[:1] + [d for d in on_output[1:] if d.gate == on_output[0].gate and d.model != on_output[0].model][:1]
    grown = True
    while grown:                       # series stacks: inner nets that only diffusion reaches
        inner = {n for d in chosen for n in stack_nets(d)}
        more = [d for d in devices if d not in chosen and {d.drain, d.source} & inner]
        chosen += more
        grown = bool(more)
    for pin in inputs:
        if not any(d.gate == pin for d in chosen):
            first = next(d for d in devices if d.gate == pin)
            partner = next((d for d in devices if d.gate == pin and d.model != first.model), None)
            chosen += [first] + ([partner] if partner else [])
    while True:
        places = _places(chosen)
        floating = sorted(n for n, k in places.items() if k == 1 and n in {d.gate for d in chosen}
                          and not any(n in (d.drain, d.source) for d in chosen) and n not in info.signal_pins)
        if not floating:
            return [d for d in devices if d in chosen]       # in the schematic's order
        drivers = [d for d in devices if d not in chosen and floating[0] in (d.drain, d.source)]
        chosen.append(next((d for d in drivers if d.gate in inputs), drivers[0]))


def _groups(devices: list[Mosfet]) -> list[list[Mosfet]]:
    """Gate column groups of the start: each device alone, or an NMOS and the next PMOS of the same
    gate net together (one poly line), in the order given."""
    groups, pending = [], list(devices)
    while pending:
        first = pending.pop(0)
        partner = next((d for d in pending if d.gate == first.gate and d.model != first.model), None)
        if partner:
            pending.remove(partner)
        groups.append([first] + ([partner] if partner else []))
    return groups


def _places(devices: list[Mosfet]) -> dict[str, int]:
    """How many places each gate net has in the start (gate column groups)."""
    count: dict[str, int] = {}
    for group in _groups(devices):
        count[group[0].gate] = count.get(group[0].gate, 0) + 1
    return count


def _kind(d: Mosfet) -> str:
    """The placement call of a device's model: nmos or pmos."""
    return "nmos" if d.model.endswith("nmos") else "pmos"


def _fingers(d: Mosfet) -> tuple[int, float]:
    """Fingers and width per finger: the fewest fingers no wider than WIDEST_FINGER."""
    n = max(1, math.ceil(round(d.w / WIDEST_FINGER[_kind(d)], 6)))
    return n, round(d.w / n, 3)


def start_placement(placed: list[Mosfet]) -> list[str]:
    """The placement calls of the start: each gate column group (``_groups``) on columns of its
    own, a free gate column between groups, in the schematic's order."""
    calls, col = [], 1
    for group in _groups(placed):
        width = 0
        for d in group:
            n, w = _fingers(d)
            calls.append(f'p.{_kind(d)}("{d.name}", gate={col}, w={w:g}' + (f", fingers={n}" if n > 1 else "") + ")")
            width = max(width, n)
        col += 2 * width + 2
    return calls


def start_nets(info, placed: list[Mosfet]) -> list[str]:
    """The schematic's nets among the devices the start places, as router net list lines."""
    nets: dict[str, list[str]] = {}
    for d in placed:
        for terminal, net in (("d", d.drain), ("g", d.gate), ("s", d.source)):
            nets.setdefault(net, []).append(f"{d.name}.{terminal}")
    order = [*info.signal_pins, *sorted(n for n in nets if n not in info.signal_pins and n not in SUPPLIES), *SUPPLIES]
    width = max(len(n) for n in nets)
    return [f"net {net:{width}s} {' '.join(nets[net])}" for net in order if net in nets]


def device_table(devices: list[Mosfet]) -> list[str]:
    """The schematic's devices as comment lines: what the placement is to place."""
    rows = [("device", "type", "W (um)", "gate", "drain", "source")]
    rows += [(d.name, _kind(d), f"{d.w:g}", d.gate, d.drain, d.source) for d in devices]
    widths = [max(len(r[k]) for r in rows) for k in range(6)]
    return ["  " + "  ".join(f"{v:{widths[k]}s}" for k, v in enumerate(r)).rstrip() for r in rows]


def starting_point(info) -> dict[str, str]:
    """place.py and nets.txt of the start: the reference's files with their solution regions
    replaced (a KitError names a reference file whose markers do not pair)."""
    devices = read_schematic(info.schematic).devices
    placed = start_devices(info, devices)
    inputs = " and ".join(p for p in info.signal_pins if p != info.output)
    place_stub = [
        f"# The start: {len(placed)} of the schematic's {len(devices)} devices, enough to reach every pin (a first",
        f"# device on {info.output}, one on each of {inputs}, and what their gates need), each on gate",
        "# columns of its own. It builds; LVS then names the devices still missing. Place every device",
        f"# of the schematic ({info.name}.spice), one call each, sharing diffusion where a chain allows:",
        "#",
        *(f"#{row}" for row in device_table(devices)),
        "#",
        "# p.nmos(name, gate=<odd column>, w=<um>[, fingers=<n>][, flip=True]); p.pmos(...) likewise.",
        *start_placement(placed),
    ]
    nets_stub = [
        "# The start: the schematic's nets among the devices place.py places. Add each net's other",
        "# terminals (<device>.<g|s|d>) as you place their devices.",
        *start_nets(info, placed),
    ]
    files = {}
    for name, stub in (("place.py", place_stub), ("nets.txt", nets_stub)):
        path = info.folder / name
        files[name] = replace_solutions(path.read_text(), path, stub)
    return files


# ---- the kit ---------------------------------------------------------------------------------------
def leaks(kit: Path, lab: Path) -> list[str]:
    """What of the lab's reference solution the kit holds (empty: none): a solution marker, a file
    equal to a reference place.py or nets.txt, a file holding at least half the statements of a
    reference region, a file of a reference cell that the kit does not hand out (a layout or
    waveform picture, a datasheet)."""
    refs = {}
    for info in library.lab_cells(lab):
        for name in MARKERS:
            path = info.folder / name
            text = path.read_text()
            refs[path] = (text, [r for r in solution_lines(text, path) if len(r) >= 2])
    markers = [m for pair in MARKERS.values() for m in pair]
    found = []
    for path in sorted(p for p in Path(kit).rglob("*") if p.is_file() and not _ignored(p, kit)):
        rel = path.relative_to(kit)
        if path.suffix in (".svg", ".gds", ".lef", ".lib") or path.name == "datasheet.md":
            found.append(f"{rel}: a view of a built cell")
            continue
        text = path.read_text(errors="replace")
        if any(line.strip() in markers for line in text.splitlines()):
            found.append(f"{rel}: holds a solution marker")
        statements = {_statement(l) for l in text.splitlines()}
        for ref, (ref_text, regions) in refs.items():
            if text == ref_text:
                found.append(f"{rel}: equals the reference {ref.relative_to(ROOT) if ref.is_relative_to(ROOT) else ref}")
            for region in regions:
                shared = region & statements
                if 2 * len(shared) >= len(region):
                    found.append(f"{rel}: holds {len(shared)} of the {len(region)} statements of the solution in {ref.name} "
                                 f"of {ref.parent.name}")
    return found


def _ignored(path: Path, kit: Path) -> bool:
    """The kit's own venv and build outputs (once a student has worked in it) and caches."""
    parts = path.relative_to(kit).parts
    return parts[0] in (".venv", "build") or "__pycache__" in parts or path.suffix == ".pyc" \
        or any(part.endswith(".egg-info") for part in parts)


def kit_readme(lab: Path, cells) -> str:
    handout = f"labs/{lab.name}/README.md"
    return "\n".join([
        f"# {lab.name}: the student kit", "",
        f"The handout is `{handout}`: the task, the circuit, how it is graded. Each cell folder holds",
        "the given schematic and cell.toml, and a starting `place.py` and `nets.txt` to work on:", "",
        *(f"- `labs/{lab.name}/{c.name}/`" for c in cells), "",
        "Once, to make `.venv` (Python 3.11, the pinned packages of requirements.lock and this package):", "",
        "    make venv", "",
        f"then the commands of `{handout}`.", ""])


def write_kit(lab: Path, out: Path) -> Path:
    """The kit of ``lab`` written into ``out`` (replaced whole: written beside it and moved in only
    when complete and free of the reference)."""
    lab = Path(lab).resolve()
    cells = library.lab_cells(lab)
    if not cells:
        raise KitError(f"{lab}: no cell folder (a folder holding cell.toml)")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        for name in PACKAGE_FILES:
            shutil.copy2(ROOT / name, tmp / name)
        shutil.copy2(KIT_MAKEFILE, tmp / "Makefile")
        shutil.copytree(ROOT / "src", tmp / "src", ignore=shutil.ignore_patterns("__pycache__", "*.pyc", "*.egg-info"))
        folder = tmp / "labs" / lab.name
        folder.mkdir(parents=True)
        for name in LAB_FILES:
            if (lab / name).exists():
                shutil.copy2(lab / name, folder / name)
        for info in cells:
            cell = folder / info.name
            cell.mkdir()
            for name in (*CELL_FILES, info.schematic.name):
                shutil.copy2(info.folder / name, cell / name)
            for name, text in starting_point(info).items():
                (cell / name).write_text(text)
        (tmp / "README.md").write_text(kit_readme(lab, cells))
        found = leaks(tmp, lab)
        if found:
            raise KitError(f"the kit of {lab.name} would hold the reference:\n  " + "\n  ".join(found))
        if out.exists():
            shutil.rmtree(out)
        os.replace(tmp, out)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avantlatch.student_kit",
                                 description="write a lab's student kit (no reference solution in it)")
    ap.add_argument("lab", help="the lab (lab1_latch) or its folder (labs/lab1_latch)")
    ap.add_argument("--out", type=Path, help="the kit's folder (default: build/student-kit/<lab>)")
    args = ap.parse_args(argv)
    lab = Path(args.lab) if Path(args.lab).is_dir() else library.LABS / args.lab
    try:
        grade.check_lab(lab)
    except grade.CommandError as exc:
        print(f"student_kit: {exc}", file=sys.stderr)
        return 2
    try:
        out = write_kit(lab, args.out or OUT / lab.resolve().name)
    except (KitError, library.LibraryError) as exc:
        print(f"student_kit: {exc}", file=sys.stderr)
        return 1
    print(f"{lab.resolve().name}: student kit in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

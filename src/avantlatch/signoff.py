"""Sign-off with the kit's own decks: DRC (run_drc.py, full mode), the kit's Magic DRC deck (style
drc(full)) beside it, and LVS (run_lvs.py, deep mode).

Both decks run under kit.KLAYOUT_PYTHON. DRC is decided from the ``*_full.lyrdb`` (and cross-checked
against the exit code); LVS only from the ``.lvsdb`` (run_lvs.py exits 0 on a mismatch), read by
``lvsdb_reader.py`` under the same interpreter because the klayout module lives only there.

A DRC run costs 7-13 s of which most is start-up: ``drc_many`` places many cells 10 um apart under
one top cell, runs once and gives each error back to the cell whose slot contains it.
"""
from __future__ import annotations

import json
import math
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from avantlatch import kit, lvs_explain, tally

LVSDB_READER = Path(__file__).with_name("lvsdb_reader.py")
BATCH_GAP = 10.0  # um between cells batched into one DRC run: far beyond any rule's reach
BATCH_TOP = "avantlatch_drc_batch"
WHERE_LIMIT = 5  # locations listed per rule in DrcResult.where


class SignoffError(kit.KitError):
    """A sign-off tool ran but produced no usable result (crash, missing report)."""


# ----------------------------------------------------------------------------------------- helpers
def _klayout_python() -> str:
    path = shutil.which(kit.KLAYOUT_PYTHON)
    if path is None:
        raise kit.KitError(f"the klayout Python {kit.KLAYOUT_PYTHON!r} (PYTHON_EXE) is missing")
    return path


def _require_topcell(gds: Path, topcell: str) -> None:
    gds = kit.require_file(Path(gds), "layout")
    if topcell not in gdstk.read_rawcells(str(gds)):
        raise kit.KitError(f"cell {topcell!r} is not in {gds}")


def _run(tool: str, cmd: list[str], log: Path, cwd: Path) -> int:
    tally.record(tool, cwd)
    with open(log, "w") as out:
        return subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=cwd).returncode


def _tail(log: Path, lines: int = 15) -> str:
    try:
        return "\n".join(log.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def write_cell_gds(source: Path, cell: str, out: Path) -> Path:
    """Copy ``cell`` with everything it references from ``source`` into its own GDS ``out``."""
    lib = gdstk.read_gds(str(kit.require_file(Path(source), "layout")))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise kit.KitError(f"cell {cell!r} is not in {source}")
    single = gdstk.Library(unit=lib.unit, precision=lib.precision)
    single.add(cells[cell], *cells[cell].dependencies(True))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    single.write_gds(str(tmp))
    tmp.replace(out)
    return out


# -------------------------------------------------------------------------------------------- DRC
@dataclass
class DrcItem:
    rule: str
    bbox: tuple[float, float, float, float]  # in the coordinates of the cell it is reported for


@dataclass
class DrcResult:
    total: int
    by_rule: dict[str, int]
    lyrdb: Path
    items: list[DrcItem] = field(default_factory=list, repr=False)

    @property
    def clean(self) -> bool:
        return self.total == 0

    @property
    def where(self) -> str:
        """Short text: per rule, the count and the first few error boxes (um)."""
        lines = []
        for rule in sorted(self.by_rule):
            boxes = [i.bbox for i in self.items if i.rule == rule]
            shown = " ".join(f"({b[0]:g},{b[1]:g};{b[2]:g},{b[3]:g})" for b in boxes[:WHERE_LIMIT])
            more = f" +{len(boxes) - WHERE_LIMIT} more" if len(boxes) > WHERE_LIMIT else ""
            lines.append(f"{rule}: {self.by_rule[rule]} at {shown}{more}")
        return "\n".join(lines) if lines else "clean"

    def __str__(self) -> str:
        return f"DRC {self.total} error(s) [{self.lyrdb}]\n{self.where}"


_POINT = re.compile(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?),(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")
_ROT = {"r0": (0, False), "r90": (90, False), "r180": (180, False), "r270": (270, False),
        "m0": (0, True), "m45": (90, True), "m90": (180, True), "m135": (270, True)}


def _parse_trans(text: str):
    """KLayout's trans string ('r90 *1 20,0', 'm45 1.5,2') as a function on points."""
    angle, mirror, mag, dx, dy = 0, False, 1.0, 0.0, 0.0
    for token in text.split():
        if token in _ROT:
            angle, mirror = _ROT[token]
        elif token.startswith("*"):
            mag = float(token[1:])
        elif "," in token:
            dx, dy = (float(v) for v in token.split(","))
    c, s = round(math.cos(math.radians(angle))), round(math.sin(math.radians(angle)))

    def apply(x: float, y: float) -> tuple[float, float]:
        if mirror:  # KLayout: mirror at the x axis first, then rotate
            y = -y
        return (mag * (c * x - s * y) + dx, mag * (s * x + c * y) + dy)

    return apply


def _bbox(points) -> tuple[float, float, float, float]:
    xs, ys = [p[0] for p in points], [p[1] for p in points]
    return (round(min(xs), 4), round(min(ys), 4), round(max(xs), 4), round(max(ys), 4))


def parse_lyrdb(lyrdb: Path) -> DrcResult:
    """Every item of a KLayout report database, with its box moved into the top cell's coordinates."""
    root = ET.parse(lyrdb).getroot()
    top = (root.findtext("top-cell") or "").strip()
    parents: dict[str, list[tuple[str, object]]] = {}
    for cell in root.iter("cell"):
        name = cell.findtext("name")
        if name is None:  # an item's <cell> tag, not a cell definition
            continue
        variant = (cell.findtext("variant") or "").strip()
        key = f"{name}:{variant}" if variant else name
        refs = [(r.findtext("parent").strip(), _parse_trans(r.findtext("trans")))
                for r in cell.iter("ref")]
        parents[key] = refs

    def to_top(cell: str, pts: list[tuple[float, float]], depth: int = 0) -> list[list]:
        if cell == top or not parents.get(cell) or depth > 50:
            return [pts]
        placed = []
        for parent, trans in parents[cell]:
            placed += to_top(parent, [trans(*p) for p in pts], depth + 1)
        return placed

    items, by_rule = [], {}
    listed = root.find("items")
    for item in listed if listed is not None else []:
        rule = item.findtext("category").strip().strip("'")
        cell = item.findtext("cell").strip()
        pts = [(float(x), float(y)) for v in item.iter("value") for x, y in _POINT.findall(v.text or "")]
        if not pts:
            raise SignoffError(f"{lyrdb}: item of {rule} in {cell} has no geometry")
        for placed in to_top(cell, pts):  # a cell placed twice reports its error twice
            items.append(DrcItem(rule, _bbox(placed)))
            by_rule[rule] = by_rule.get(rule, 0) + 1
    return DrcResult(len(items), by_rule, Path(lyrdb), items)


def run_drc(gds: Path, topcell: str, run_dir: Path) -> DrcResult:
    """The kit's DRC deck in full mode (density off) on ``topcell`` of ``gds``."""
    python = _klayout_python()
    kit.require_file(kit.RUN_DRC, "kit DRC runner run_drc.py")
    _require_topcell(gds, topcell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("*.lyrdb"):
        stale.unlink()
    log = run_dir / "drc.log"
    rc = _run("drc", [python, str(kit.RUN_DRC), f"--path={Path(gds).resolve()}", f"--topcell={topcell}",
               "--no_density", f"--run_dir={run_dir}"], log, run_dir)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if rc not in (0, 1) or len(reports) != 1:
        raise SignoffError(f"DRC of {topcell} failed (exit {rc}, {len(reports)} full reports); "
                           f"log {log}:\n{_tail(log)}")
    result = parse_lyrdb(reports[0])
    if (rc == 0) != (result.total == 0):  # the report and the exit code must tell the same story
        raise SignoffError(f"DRC of {topcell}: exit {rc} but {result.total} items in {reports[0]}")
    return result


def _batch_layout(cells: dict[str, Path], out: Path) -> list[tuple[str, float, float, float]]:
    """One GDS with every cell placed in a row, BATCH_GAP apart. Returns (cell, x_origin, x_lo, x_hi)."""
    if BATCH_TOP in cells:
        raise kit.KitError(f"{BATCH_TOP} is reserved for the batch's top cell")
    unit = precision = None
    merged = gdstk.Library()
    owner: dict[str, Path] = {}
    slots = []
    top = gdstk.Cell(BATCH_TOP)
    x = 0.0
    for name, path in cells.items():
        lib = gdstk.read_gds(str(kit.require_file(Path(path), f"layout of {name}")))
        if unit is None:
            unit, precision = lib.unit, lib.precision
        elif (lib.unit, lib.precision) != (unit, precision):
            raise kit.KitError(f"{path}: database unit differs from the other batched layouts")
        by_name = {c.name: c for c in lib.cells}
        if name not in by_name:
            raise kit.KitError(f"cell {name!r} is not in {path}")
        for c in by_name[name].dependencies(True):
            # Files may share subcell names (e.g. arrays of the same kit cells): keep each file's own.
            if c.name in owner or c.name in cells or c.name == BATCH_TOP:
                c.name = f"{c.name}__{len(slots)}"
            owner[c.name] = Path(path)
            merged.add(c)
        owner[name] = Path(path)
        merged.add(by_name[name])
        (x0, _), (x1, _) = by_name[name].bounding_box()
        top.add(gdstk.Reference(by_name[name], (x - x0, 0)))
        slots.append((name, x - x0, x, x + x1 - x0))
        x += x1 - x0 + BATCH_GAP
    merged.unit, merged.precision = unit, precision
    merged.add(top)
    merged.write_gds(str(out))
    return slots


def _drc_batch(cells: dict[str, Path], run_dir: Path) -> dict[str, DrcResult]:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = run_dir / f"{BATCH_TOP}.gds"
    slots = _batch_layout(cells, gds)
    whole = run_drc(gds, BATCH_TOP, run_dir)
    results = {name: DrcResult(0, {}, whole.lyrdb, []) for name, *_ in slots}
    # Each cell owns the x range up to the middle of the gaps beside it.
    for item in whole.items:
        xc = (item.bbox[0] + item.bbox[2]) / 2
        name, origin, *_ = min(slots, key=lambda s: max(s[2] - xc, xc - s[3], 0.0))
        b = item.bbox
        res = results[name]
        res.items.append(DrcItem(item.rule, (round(b[0] - origin, 4), b[1], round(b[2] - origin, 4), b[3])))
        res.by_rule[item.rule] = res.by_rule.get(item.rule, 0) + 1
        res.total += 1
    return results


def drc_many(cells: dict[str, Path], run_dir: Path, jobs: int = 1) -> dict[str, DrcResult]:
    """DRC of many single-cell GDS files (cell name -> file) in ``jobs`` batched runs in parallel.

    Error boxes of each result are in that cell's own coordinates; ``lyrdb`` is the batch report.
    """
    if not cells:
        return {}
    names = list(cells)
    jobs = max(1, min(jobs, len(names)))
    groups = [names[i::jobs] for i in range(jobs)]
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(jobs) as pool:
        parts = pool.map(lambda ig: _drc_batch({n: cells[n] for n in ig[1]}, run_dir / f"batch{ig[0]}"),
                         enumerate(groups))
        merged = {k: v for part in parts for k, v in part.items()}
    return {n: merged[n] for n in names}


# -------------------------------------------------------------------------------------- Magic DRC
MAGIC_DRC_STYLE = "drc(full)"   # the kit Magic deck's whole rule set, as flows built on Magic run it
MAGIC_DRC_SCRIPT = """\
drc style {style}
gds read {gds}
puts "AVANT_STYLE [drc list style]"
puts "AVANT_CELLS [cellname list allcells]"
foreach cell {{{cells}}} {{
  load $cell
  select top cell
  puts "AVANT_BOX $cell [box values]"
  drc check
  drc catchup
  puts "AVANT_DRC $cell [drc listall why]"
}}
quit -noprompt
"""
_MAGIC_RULE = re.compile(r"\(([^()]+)\)\s*$")     # "Metal1 spacing < 0.18 (M1.b)" -> M1.b


def _tcl_list(text: str) -> list[str]:
    """The elements of a Tcl list (braced elements unbraced, one level)."""
    items, i, n = [], 0, len(text)
    while i < n:
        if text[i].isspace():
            i += 1
        elif text[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(text[j], 0)
                j += 1
            if depth:
                raise SignoffError(f"unbalanced braces in Magic's answer: {text[:120]}")
            items.append(text[i + 1:j - 1])
            i = j
        else:
            j = i
            while j < n and not text[j].isspace():
                j += 1
            items.append(text[i:j])
            i = j
    return items


def parse_magic_drc(answer: str, where: Path) -> DrcResult:
    """``drc listall why``'s answer ({reason} {{box} ...} ...) as a DrcResult: one item a box, the
    rule named by the manual name Magic gives in parentheses at the end of the reason."""
    words = _tcl_list(answer)
    if len(words) % 2:
        raise SignoffError(f"{where}: Magic's DRC answer is not reason/boxes pairs: {answer[:200]}")
    items, by_rule = [], {}
    for reason, boxes in zip(words[::2], words[1::2]):
        found = _MAGIC_RULE.search(reason)
        rule = found.group(1) if found else reason
        for box in _tcl_list(boxes):
            try:
                x0, y0, x1, y1 = (float(v) for v in box.split())
            except ValueError as exc:
                raise SignoffError(f"{where}: Magic DRC box {box!r} of {reason!r} is not four numbers") from exc
            items.append(DrcItem(rule, (x0, y0, x1, y1)))
            by_rule[rule] = by_rule.get(rule, 0) + 1
    return DrcResult(len(items), by_rule, Path(where), items)


def magic_drc_many(cells: dict[str, Path], run_dir: Path) -> dict[str, DrcResult]:
    """The kit's Magic DRC deck (``MAGIC_DRC_STYLE``) on many cells (name -> GDS holding it) in one
    Magic run. Each cell is flattened first, so that every error lies in the cell checked itself
    (there is no subcell for Magic to report one in) and its ``drc listall why`` answer holds them
    all."""
    magic = kit.require_tool("magic")
    kit.require_file(kit.MAGICRC, "kit magicrc")
    if not cells:
        return {}
    bad = [n for n in cells if not re.fullmatch(r"[A-Za-z_][\w]*", n)]
    if bad:
        raise kit.KitError(f"cell names {bad} cannot be passed to Magic")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    flat = gdstk.Library()
    for name, path in cells.items():
        lib = gdstk.read_gds(str(kit.require_file(Path(path), f"layout of {name}")))
        found = [c for c in lib.cells if c.name == name]
        if not found:
            raise kit.KitError(f"cell {name!r} is not in {path}")
        flat.unit, flat.precision = lib.unit, lib.precision
        flat.add(found[0].copy(name, deep_copy=True).flatten())
    gds = run_dir / "magic_drc.gds"
    flat.write_gds(str(gds))
    (run_dir / "drc.tcl").write_text(MAGIC_DRC_SCRIPT.format(style=MAGIC_DRC_STYLE, gds=gds.name,
                                                             cells=" ".join(cells)))
    log = run_dir / "magic_drc.log"
    tally.record("magic_drc", run_dir)
    with open(log, "w") as out:
        rc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.MAGICRC), "drc.tcl"], cwd=run_dir,
                            env=kit.magic_env(magic), stdout=out, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL).returncode
    lines = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("AVANT_"):
            tag, _, rest = line.partition(" ")
            key, _, value = rest.partition(" ") if tag in ("AVANT_BOX", "AVANT_DRC") else ("", "", rest)
            lines[(tag, key)] = value
    if rc != 0 or lines.get(("AVANT_STYLE", "")) != MAGIC_DRC_STYLE:
        raise SignoffError(f"Magic DRC failed (exit {rc}, style {lines.get(('AVANT_STYLE', ''))!r}, "
                           f"not {MAGIC_DRC_STYLE}); log {log}:\n{_tail(log)}")
    loaded = set(_tcl_list(lines.get(("AVANT_CELLS", ""), "")))
    results = {}
    for name in cells:
        box = lines.get(("AVANT_BOX", name), "").split()
        if name not in loaded or len(box) != 4 or float(box[2]) - float(box[0]) <= 0.01:
            raise SignoffError(f"Magic DRC: cell {name} was not read from {gds} (box {box}); log {log}")
        if ("AVANT_DRC", name) not in lines:
            raise SignoffError(f"Magic DRC: no answer for {name}; log {log}:\n{_tail(log)}")
        results[name] = parse_magic_drc(lines[("AVANT_DRC", name)], log)
    return results


# -------------------------------------------------------------------------------------------- LVS
@dataclass
class LvsResult:
    match: bool
    summary: str
    lvsdb: Path
    log: Path
    report: dict = field(default_factory=dict, repr=False)  # lvsdb_reader.py's JSON

    def __str__(self) -> str:
        return f"LVS {'match' if self.match else 'MISMATCH'} [{self.lvsdb}]\n{self.summary}"


_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def read_lvsdb(lvsdb: Path) -> dict:
    """The cross-reference of an lvsdb as JSON (see lvsdb_reader.py)."""
    proc = subprocess.run([_klayout_python(), str(LVSDB_READER), str(lvsdb)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SignoffError(f"cannot read {lvsdb}: {proc.stderr.strip()[-2000:]}")
    return json.loads(proc.stdout)


def _pin_name_errors(report: dict, topcell: str) -> list[str]:
    """Top-level pins KLayout paired with a differently named one (e.g. the schematic swaps A and
    Y), and schematic pins with no layout pin at all: KLayout calls the circuits a match when a
    label lost its last device (the gate contact under an input's label removed: the net and its
    pin are gone from the layout, the schematic's pin pairs with nothing). A layout pin with no
    schematic pin is an internal net's label, and no error."""
    errors = []
    for c in report["circuits"]:
        if (c["layout"] or "").lower() != topcell.lower():
            continue
        for p in c["pins"]:
            if p["schematic"] is None:
                continue
            if p["layout"] is None:
                errors.append(f"  pin {p['schematic']}: the schematic's pin has no pin in the layout")
            elif p["layout"].lower() != p["schematic"].lower():
                errors.append(f"  pin {p['schematic']}: the layout names it {p['layout']} (the same net, "
                              f"another name)")
    return sorted(errors)


def port_order_errors(report: dict, topcell: str, ports) -> list[str]:
    """The schematic's .subckt port order (as the deck read it) against the declared ``ports``:
    the kit's LVS pairs pins by the nets they touch, so two ports exchanged in the .subckt line
    still "match" there, and an instance wired by position is wired wrong."""
    found = [c["schematic_ports"] for c in report["circuits"] if (c["schematic"] or "").lower() == topcell.lower()]
    if not found:
        return [f"  port order: no schematic circuit {topcell} in the lvsdb to read it from"]
    have, want = [p.upper() for p in found[0]], [p.upper() for p in ports]
    if sorted(have) != sorted(want):
        return [f"  port order: the .subckt line has {' '.join(have)}; the cell declares {' '.join(want)}"]
    moved = [f"{h} at {i + 1} where {w} is declared" for i, (h, w) in enumerate(zip(have, want)) if h != w]
    if not moved:
        return []
    return [f"  port order: .subckt {topcell} {' '.join(have)} is not the declared {' '.join(want)} "
            f"({'; '.join(moved)})"]


def _summary(report: dict) -> str:
    """Each circuit pair's verdict, then what differs: in words (lvs_explain) where the reader wrote
    the two netlists, and otherwise (or where the words find nothing) the deck's unmatched pairs."""
    lines = []
    for c in report["circuits"]:
        lines.append(f"circuit {c['layout']} <-> {c['schematic']}: {c['status']}")
        said = lvs_explain.explain(c["netlists"]) if c.get("netlists") else []
        if not said:
            said = [f"{kind[:-1]} {p['layout']} <-> {p['schematic']}: {p['status']}"
                    + (f" ({p['detail']})" if p.get("detail") else "")
                    for kind in ("pins", "nets", "devices", "subcircuits") for p in c[kind] if p["status"] != "Match"]
        lines += [f"  {line}" for line in said]
    if not report["circuits"]:
        lines.append("no circuit pairs in the lvsdb (nothing was compared)")
    return "\n".join(lines)


def run_lvs(gds: Path, topcell: str, schematic: Path, run_dir: Path, ports) -> LvsResult:
    """The kit's LVS deck (deep mode) of ``topcell`` against the subckt of the same name.

    ``ports``: the cell's declared pin order (library.port_order), which the .subckt line must
    follow, or None where no order is declared (a kit cell against the kit's own CDL)."""
    python = _klayout_python()
    kit.require_file(kit.RUN_LVS, "kit LVS runner run_lvs.py")
    _require_topcell(gds, topcell)
    schematic = kit.require_file(Path(schematic), "schematic")
    names = {n.lower() for n in _SUBCKT.findall(schematic.read_text(errors="replace"))}
    if topcell.lower() not in names:
        raise kit.KitError(f"schematic {schematic} has no .subckt {topcell}")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    lvsdb = run_dir / f"{Path(gds).stem}.lvsdb"   # the deck names it after the layout file
    lvsdb.unlink(missing_ok=True)
    log = run_dir / "lvs.log"
    rc = _run("lvs", [python, str(kit.RUN_LVS), f"--layout={Path(gds).resolve()}",
               f"--netlist={schematic.resolve()}", f"--topcell={topcell}", "--run_mode=deep",
               f"--run_dir={run_dir}"], log, run_dir)
    if not lvsdb.exists():
        raise SignoffError(f"LVS of {topcell} wrote no {lvsdb.name} (exit {rc}); log {log}:\n{_tail(log)}")
    report = read_lvsdb(lvsdb)
    ok = {"Match", "MatchWithWarning"}
    # KLayout pairs top pins by topology: a pin paired with a differently named one is a mismatch
    # too, and so is a .subckt line whose ports are out of the declared order.
    pin_errors = _pin_name_errors(report, topcell)
    pin_errors += [] if ports is None else port_order_errors(report, topcell, ports)
    match = bool(report["circuits"]) and all(c["status"] in ok for c in report["circuits"]) and not pin_errors
    summary = "netlists match" if match else "\n".join([_summary(report), *pin_errors])
    return LvsResult(match, summary, lvsdb, log, report)


def lvs_many(runs: dict[str, tuple], run_dir: Path, jobs: int = 4) -> dict[str, LvsResult]:
    """LVS of many runs (key -> (gds, topcell, schematic, ports)) in parallel processes, one run
    folder each (``run_dir/<key>``)."""
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = {k: pool.submit(run_lvs, g, top, s, run_dir / k, ports) for k, (g, top, s, ports) in runs.items()}
        return {k: f.result() for k, f in futures.items()}


# ------------------------------------------------------------------------------------ kit copies
KIT_XOR = Path(__file__).with_name("kit_xor.py")


def kit_copies(gds: Path, cell: str) -> list[str]:
    """Names of sg13g2_stdcell cells that a KLayout XOR of Activ, GatPoly and Metal1 finds equal
    to ``cell`` (same boundary size, no difference on all three layers): a copied kit cell."""
    _require_topcell(gds, cell)
    tally.record("xor", Path(gds).resolve().parent)
    proc = subprocess.run([_klayout_python(), str(KIT_XOR), str(Path(gds).resolve()), cell, str(kit.STDCELL_GDS)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SignoffError(f"kit XOR of {cell} failed: {proc.stderr.strip()[-500:]}")
    return json.loads(proc.stdout.strip().splitlines()[-1])["copies"]

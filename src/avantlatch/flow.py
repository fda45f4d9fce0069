"""The library flow, stage by stage, everything generated under ``build/``.

    python -m avantlatch.flow cells     # layouts:  build/gds/<cell>.gds
    python -m avantlatch.flow signoff   # kit DRC and Magic DRC (cells, abutment array), LVS; reports/signoff.md
    python -m avantlatch.flow pex       # Magic RC extraction: build/pex/<cell>_pex.spice
    python -m avantlatch.flow build     # every stage and view into build/, and the fixed list of
                                        # faults on every cell (faults.py)
    python -m avantlatch.flow lib       # build, then write the views, reports and datasheets over the
                                        # committed ones (lib/, reports/, the cell folders) and the
                                        # handouts' figures (make lib; the tests run make lib)

Nothing is cached between runs: each run rebuilds from the lab sources.
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, library
from .kit import default_jobs
from .library import ROOT

BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
LIB = ROOT / "lib"
KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dlhq_1")
EVERYTHING = ["signoff", "pex", "function", "char", "faults"]


@dataclass
class Timer:
    stages: dict = field(default_factory=dict)

    def run(self, name, fn, *args, **kw):
        start = time.monotonic()
        try:
            return fn(*args, **kw)
        finally:
            self.stages[name] = round(time.monotonic() - start, 1)


# ---- stages -------------------------------------------------------------------------------------
def _build_one(folder: str, out: str):
    from .build import build_cell

    layout, path = build_cell(Path(folder), Path(out))
    return layout.name, str(path), layout.width


def stage_cells(cells, build: Path, jobs: int) -> dict:
    """Layouts of every cell; any failure stops the flow naming the cell."""
    out = build / "gds"
    results = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {c.name: pool.submit(_build_one, str(c.folder), str(out)) for c in cells}
        errors = []
        for name, fut in futures.items():
            try:
                _, path, width = fut.result()
                results[name] = {"gds": path, "width": width}
            except Exception as exc:  # report every broken cell, then stop
                errors.append(f"{name}: {exc}")
    if errors:
        raise RuntimeError("layout failed:\n  " + "\n  ".join(errors))
    return results


def stage_signoff(cells, layouts: dict, build: Path, jobs: int) -> dict:
    """Kit DRC of every cell and of the abutment array in one batched run, the kit's Magic DRC deck
    on every cell and on each cell's stretch of the abutment array in one Magic run, and kit LVS of
    every cell against its written schematic, in the cell's declared port order (decided from the
    lvsdb)."""
    from . import abutment, gallery, signoff
    from .build import write_gds

    gds = {c.name: Path(layouts[c.name]["gds"]) for c in cells}
    array_gds, array_top = abutment.abutment_array(gds, KIT_NEIGHBOURS, build / "abutment" / "abutment.gds")
    # Magic's time on one long row grows faster than the row: it checks the array a cell's stretch
    # at a time (every abutment of the array is inside some stretch).
    stretches = {}
    for c in cells:
        top = magic_stretch(c.name)
        stretches[top] = abutment.abutment_array({c.name: gds[c.name]}, KIT_NEIGHBOURS,
                                                 build / "abutment" / f"{top}.gds", top)[0]
    gallery_gds = write_gds(gallery.build(), build / "gallery" / f"{gallery.NAME}.gds")
    # One batched DRC run (the deck's start-up is most of a cell's time) and one Magic run beside
    # the LVS runs.
    with ThreadPoolExecutor(2) as pool:
        drc_job = pool.submit(signoff.drc_many, {**gds, array_top: array_gds, gallery.NAME: gallery_gds},
                              build / "drc", 1)
        magic_job = pool.submit(signoff.magic_drc_many, {**gds, **stretches}, build / "magic_drc")
        lvs = signoff.lvs_many({c.name: (gds[c.name], c.name, c.schematic, c.ports) for c in cells}, build / "lvs",
                               jobs=max(1, jobs - 2))
        drc, magic = drc_job.result(), magic_job.result()
    result = {"drc": {}, "magic_drc": {}, "lvs": {}, "abutment": {"top": array_top, "gds": str(array_gds)},
              "gallery": {"top": gallery.NAME, "gds": str(gallery_gds)}}
    for name, r in drc.items():
        result["drc"][name] = {"total": r.total, "by_rule": r.by_rule, "where": r.where}
    for name, r in magic.items():
        result["magic_drc"][name] = {"total": r.total, "by_rule": r.by_rule, "where": r.where}
    for name, r in lvs.items():
        result["lvs"][name] = {"match": r.match, "summary": r.summary, "lvsdb": str(r.lvsdb)}
    return result


def magic_stretch(cell: str) -> str:
    """The top cell of ``cell``'s stretch of the abutment array (for Magic DRC)."""
    return f"abutment_{cell}"


def _extract_one(gds: str, name: str, out: str) -> str:
    from . import pex

    return str(pex.extract(Path(gds), name, Path(out)))


def stage_pex(cells, layouts: dict, build: Path, jobs: int) -> dict:
    out = build / "pex"
    # threads: the work is Magic's, in its own processes (and the flow may itself run in a thread)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {c.name: pool.submit(_extract_one, layouts[c.name]["gds"], c.name, str(out)) for c in cells}
        return {name: fut.result() for name, fut in futures.items()}


def cell_spec(info, pex_netlist, width):
    from .characterize import CellSpec

    return CellSpec(name=info.name, kind=info.function, clock=info.clock, data=info.data, output=info.output,
                    netlist=Path(pex_netlist), subckt=info.name, area=round(width * kit.ROW_HEIGHT, 4),
                    dynamic=info.lowest_frequency)


def _pairs(items, corners):
    return [(item, corner) for item in items for corner in corners]


def stage_char(cells, layouts: dict, pex: dict, build: Path, jobs: int) -> dict:
    """Characterize every cell (extracted netlist) and the kit reference cells at both corners
    (the cells' ``compare`` cells and, with any DET cell, core.KIT_DET).
    Several (cell, corner) runs go at once, each with a share of the cores."""
    from .characterize import CORNERS, characterize, characterize_kit_cell
    from .characterize.core import KIT_DET

    workdir = build / "char"
    per_run = 2 if jobs >= 2 else 1
    specs = {c.name: cell_spec(c, pex[c.name], layouts[c.name]["width"]) for c in cells}
    # the datasheets' references, and beside the DET cells the DET a user would build of kit cells
    kit_cells = sorted({c.compare for c in cells} | ({KIT_DET} if any(c.function == "detff" for c in cells) else set()))
    # Twice as many runs as the cores hold: a run waits on its own searches now and then, and
    # the other runs fill the cores meanwhile (the grouping of simulations, hence every number,
    # does not depend on it).
    with ThreadPoolExecutor(max_workers=max(2, 2 * (jobs // per_run))) as pool:
        # the largest cells first, so that none of them starts last and runs alone
        ours = {pair: pool.submit(characterize, specs[pair[0]], pair[1], workdir, per_run)
                for pair in sorted(_pairs(specs, CORNERS), key=lambda p: -specs[p[0]].area)}
        theirs = {pair: pool.submit(characterize_kit_cell, pair[0], pair[1], workdir, per_run)
                  for pair in _pairs(kit_cells, CORNERS)}
        results = {"cells": {}, "kit": {}}
        for name, corner in _pairs(specs, CORNERS):   # in library order, whatever ran first
            results["cells"].setdefault(name, {})[corner] = ours[(name, corner)].result()
        for (name, corner), fut in theirs.items():
            results["kit"].setdefault(name, {})[corner] = fut.result()
    return results


def stage_function(cells, layouts: dict, pex: dict, build: Path, jobs: int) -> dict:
    """Extracted netlist against the Verilog model, random stimulus, both corners."""
    from .characterize import CORNERS, check_function

    specs = {c.name: cell_spec(c, pex[c.name], layouts[c.name]["width"]) for c in cells}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pair: pool.submit(check_function, specs[pair[0]], pair[1], build / "function", 200, 1)
                   for pair in _pairs(specs, CORNERS)}
        out = {}
        for (name, corner), fut in futures.items():
            r = fut.result()
            out.setdefault(name, {})[corner] = {"ok": r.ok, "checks": r.checks, "edges": r.edges,
                                                "mismatches": r.mismatches[:10]}
    return out


def stage_hold(cells, layouts: dict, pex: dict, build: Path, jobs: int) -> dict:
    """The clock-stop benches that a cell.toml asks for: the 1 us static hold at both corners, and
    a dynamic cell's longest stop at each level at slow 125 C (its lowest clock frequency)."""
    from .characterize import CORNERS
    from .characterize.hold import longest_hold, lowest_clock_frequency, static_hold

    out = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {}
        for c in cells:
            spec = cell_spec(c, pex[c.name], layouts[c.name]["width"])
            if c.static_hold is not None:
                for corner in CORNERS:
                    futures[(c.name, "static_hold", corner)] = pool.submit(
                        static_hold, spec, corner, build / "hold" / "static", 1e-6, c.static_hold, 1)
            if c.lowest_frequency:
                for level in ("low", "high"):
                    futures[(c.name, "longest_hold", level)] = pool.submit(
                        longest_hold, spec, "slow", build / "hold" / level, level, 1e-3, 10e-9, 1)
        for (name, bench, key), fut in futures.items():
            value = fut.result()
            entry = out.setdefault(name, {}).setdefault(bench, {})
            entry[key] = value.to_json() if bench == "static_hold" else value
    for name, r in out.items():
        if "longest_hold" in r:
            low, high = r["longest_hold"]["low"], r["longest_hold"]["high"]
            r["lowest_clock_hz"] = lowest_clock_frequency(low, high)
    return out


def hold_notes(hold: dict) -> list[str]:
    """Lines for a cell's datasheet and Liberty comment from its clock-stop benches."""
    notes = []
    if "lowest_clock_hz" in hold:
        lh = hold["longest_hold"]
        notes.append(f"dynamic: lowest clock {hold['lowest_clock_hz'] / 1e3:.0f} kHz at slow 1.08 V 125 C "
                     f"(50 % duty; longest stop clock low {lh['low'] * 1e6:.2f} us, high {lh['high'] * 1e6:.2f} us)")
    for corner, r in sorted(hold.get("static_hold", {}).items()):
        notes.append(f"static hold {corner}: clock stopped {r['stop'] * 1e6:g} us at each level, "
                     f"{'held' if r['passed'] else 'LOST'}")
    return notes


def pin_directions(info) -> dict:
    """Signal pin -> direction from the router net list, in the cell's declared pin order."""
    from .netlist import read_router_netlist

    pins = read_router_netlist(info.nets).pins
    if set(pins) != set(info.signal_pins):
        raise library.LibraryError(f"{info.nets}: pins {', '.join(pins)}; {info.folder / 'cell.toml'} "
                                   f"declares {', '.join(info.signal_pins)}")
    return {p: pins[p] for p in info.signal_pins}


def stage_views(cells, layouts: dict, char: dict, build: Path, hold: dict) -> dict:
    """LEF, Liberty (typ, slow) and Verilog of the library into build/views/."""
    from .characterize import CORNERS
    from .views import lef, liberty, verilog

    out = build / "views"
    out.mkdir(parents=True, exist_ok=True)
    macros = [lef.lef_cell_from_gds(Path(layouts[c.name]["gds"]), c.name, pin_directions(c)) for c in cells]
    paths = {"lef": lef.write_lef(macros, out / VIEW_FILES["lef"])}
    for c in cells:
        for corner in CORNERS:
            char["cells"][c.name][corner].notes.extend(hold_notes(hold.get(c.name, {})))
    for corner in CORNERS:
        results = [char["cells"][c.name][corner] for c in cells]
        paths[corner] = liberty.write_liberty(results, corner, out / VIEW_FILES[corner])
    specs = [cell_spec(c, "unused", layouts[c.name]["width"]) for c in cells]
    typ = {c.name: char["cells"][c.name]["typ"] for c in cells}
    paths["verilog"] = verilog.write_verilog(specs, out / VIEW_FILES["verilog"], typ)
    return {k: str(v) for k, v in paths.items()}


def stage_reports(cells, layouts: dict, char: dict, hold: dict, build: Path) -> dict:
    """Datasheets (build/datasheets/<cell>/) and the figures report (build/reports/)."""
    from .views import datasheet, figures

    sheets = {}
    for c in cells:
        extras = {f"note {k + 1}": line for k, line in enumerate(hold_notes(hold.get(c.name, {})))}
        sheets[c.name] = str(datasheet.write_datasheet(c, char["cells"][c.name], char["kit"][c.compare],
                                                       Path(layouts[c.name]["gds"]), build / "datasheets" / c.name,
                                                       extras))
    out = build / "reports"
    out.mkdir(parents=True, exist_ok=True)
    js, md = figures.write_figures(char["cells"], char["kit"], out / "figures.json", out / "figures.md")
    return {"datasheets": sheets, "figures": [str(js), str(md)]}


def stage_faults(cells, layouts: dict, pex: dict, views: dict, build: Path, jobs: int) -> dict:
    """The fixed list of faults on every cell (faults.py), and its report into build/reports/."""
    from . import faults

    results = faults.run(cells, layouts, pex, views, build, jobs)
    paths = faults.write_report(results, build / "reports" / "faults.json", build / "reports" / "faults.md")
    return {"cells": results, "report": [str(p) for p in paths]}


VIEW_FILES = {"lef": "avant_latch.lef", "typ": "avant_latch_typ_1p20V_25C.lib",
              "slow": "avant_latch_slow_1p08V_125C.lib", "verilog": "avant_latch.v"}


# ---- reports ------------------------------------------------------------------------------------
KIT_DLHQ = "sg13g2_dlhq_1"


def kit_cell_size(name: str) -> tuple[float, float]:
    import re

    text = kit.STDCELL_LEF.read_text()
    m = re.search(rf"MACRO {name}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise kit.KitError(f"{name} not in {kit.STDCELL_LEF}")
    return float(m.group(1)), float(m.group(2))


def signoff_report(cells, layouts: dict, signoff: dict) -> str:
    w_ref, h_ref = kit_cell_size(KIT_DLHQ)
    from .signoff import MAGIC_DRC_STYLE

    lines = [
        "# Sign-off", "",
        "Generated by `make signoff` (`python -m avantlatch.flow signoff`): the kit's own decks, "
        "`run_drc.py --no_density` in full mode, the kit's Magic deck (`ihp-sg13g2.magicrc`, style "
        f"`{MAGIC_DRC_STYLE}`, each layout flattened) and `run_lvs.py --run_mode=deep`, LVS read from the lvsdb "
        "with the schematic's `.subckt` port order checked against the cell's declared pin order.", "",
        "| cell | width (sites) | width (um) | area (um2) | area vs sg13g2_dlhq_1 | DRC errors | Magic DRC errors "
        "| LVS |",
        "|---|---|---|---|---|---|---|---|",
        f"| {KIT_DLHQ} (kit) | {round(w_ref / kit.SITE_WIDTH)} | {w_ref:.2f} | {w_ref * h_ref:.2f} | 1.00 | - | - | - |",
    ]
    for c in cells:
        w = layouts[c.name]["width"]
        area = w * kit.ROW_HEIGHT
        lines.append(f"| {c.name} | {round(w / kit.SITE_WIDTH)} | {w:.2f} | {area:.2f} | "
                     f"{area / (w_ref * h_ref):.2f} | {signoff['drc'][c.name]['total']} | "
                     f"{signoff['magic_drc'][c.name]['total']} | "
                     f"{'match' if signoff['lvs'][c.name]['match'] else 'MISMATCH'} |")
    top = signoff["abutment"]["top"]
    stretches = sum(signoff["magic_drc"][magic_stretch(c.name)]["total"] for c in cells)
    lines += ["", f"Abutment array (every cell beside itself, mirrored, and beside "
              f"{' and '.join(KIT_NEIGHBOURS)} left and right; two rows sharing VDD, the second flipped): "
              f"{signoff['drc'][top]['total']} DRC errors; Magic DRC, a cell's stretch of the array at a time: "
              f"{stretches} errors.", "",
              f"Primitive gallery (MOS fingers from the minimum contacted width to the row's widest, "
              f"four fingers sharing diffusion, contacts, poly contacts and straps, Metal1, Via1, Metal2): "
              f"{signoff['drc'][signoff['gallery']['top']]['total']} DRC errors.", ""]
    return "\n".join(lines)


# ---- driver -------------------------------------------------------------------------------------
def run(stages: list[str], build: Path = BUILD, jobs: int | None = None, names=None) -> dict:
    """The layouts, then the stages in order, into ``build``; the record (also build/flow.json)."""
    jobs = jobs or default_jobs()
    cells = [c for c in library.cells() if not names or c.name in names]
    timer = Timer()
    out = {"cells": [c.name for c in cells]}
    out["layouts"] = timer.run("layout", stage_cells, cells, build, jobs)
    if "signoff" in stages:
        out["signoff"] = timer.run("drc+lvs", stage_signoff, cells, out["layouts"], build, jobs)
    if "pex" in stages:
        out["pex"] = timer.run("pex", stage_pex, cells, out["layouts"], build, jobs)
    if "function" in stages:
        out["function"] = timer.run("function", stage_function, cells, out["layouts"], out["pex"], build, jobs)
    if "char" in stages:
        out["hold"] = timer.run("clock-stop benches", stage_hold, cells, out["layouts"], out["pex"], build, jobs)
        char = timer.run("characterization", stage_char, cells, out["layouts"], out["pex"], build, jobs)
        out["views"] = timer.run("views", stage_views, cells, out["layouts"], char, build, out["hold"])
        out["reports"] = timer.run("reports", stage_reports, cells, out["layouts"], char, out["hold"], build)
        out["char"] = {k: {n: {c: str(build / "char" / n / f"{c}.json") for c in v} for n, v in char[k].items()}
                       for k in char}
    if "faults" in stages:
        out["faults"] = timer.run("faults", stage_faults, cells, out["layouts"], out["pex"], out["views"], build, jobs)
    out["seconds"] = timer.stages
    (build / "flow.json").write_text(json.dumps(out, indent=1, default=str))
    if "signoff" in stages:
        (build / "signoff.md").write_text(signoff_report(cells, out["layouts"], out["signoff"]))
    return out


def publish(built: Path, committed: Path) -> None:
    """A committed file replaced by the one the run built, whole: whoever reads it meanwhile (the
    demonstration block's flow reads lib/ while make test runs make lib) sees one or the other."""
    from .characterize.ngspice import write_atomic

    write_atomic(committed, Path(built).read_text())


# the stages each command runs
COMMANDS = {"cells": [], "signoff": ["signoff"], "pex": ["pex"], "build": EVERYTHING, "lib": EVERYTHING}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="avant-latch library flow")
    ap.add_argument("command", choices=list(COMMANDS))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--cells", nargs="*", help="only these cells")
    args = ap.parse_args(argv)
    stages = COMMANDS[args.command]
    try:
        result = run(stages, BUILD, args.jobs, args.cells)
    except Exception as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    if "signoff" in stages:
        REPORTS.mkdir(exist_ok=True)
        if args.command in ("signoff", "lib"):
            publish(BUILD / "signoff.md", REPORTS / "signoff.md")
    if args.command == "lib":
        LIB.mkdir(exist_ok=True)
        for name in VIEW_FILES.values():
            publish(BUILD / "views" / name, LIB / name)
        for info in library.cells():
            if info.name in result["reports"]["datasheets"]:
                for f in sorted((BUILD / "datasheets" / info.name).iterdir()):
                    publish(f, info.folder / f.name)
        for f in [*result["reports"]["figures"], *result["faults"]["report"]]:
            publish(Path(f), REPORTS / Path(f).name)
        from .views import handout
        handout.regenerate(REPORTS / "figures.json")     # the handouts' figures, from the reports just written
        bad = [n for n, r in result["signoff"]["drc"].items() if r["total"]] + \
              [f"{n} (Magic)" for n, r in result["signoff"]["magic_drc"].items() if r["total"]] + \
              [n for n, r in result["signoff"]["lvs"].items() if not r["match"]]
        print((BUILD / "signoff.md").read_text())
        if bad:
            print(f"sign-off failed: {', '.join(bad)}", file=sys.stderr)
            return 1
    print("stage times:", result["seconds"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

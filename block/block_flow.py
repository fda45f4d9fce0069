"""The demonstration block from netlist to sign-off, everything under build/block/.

    python block/block_flow.py all        # flow, then signoff (what `make -C block` runs)
    python block/block_flow.py flow       # OpenROAD-flow-scripts: build/block/flow/.../6_final.{gds,odb,v}
    python block/block_flow.py signoff    # CDL, kit DRC, kit LVS, OpenSTA (typ, slow), gate-level sim,
                                          # PNG, and reports/block.md, on the last flow run
    python block/block_flow.py report     # reports/block.md again from the results on disk

Each step writes its verdict to build/block/<step>.json; reports/block.md is made from those.
``--netlist X.v`` runs the flow on another structural netlist (development with kit stand-ins),
``--set VAR=VALUE`` passes a variable to the flow (development; the report names it).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parent
sys.path.insert(0, str(BLOCK))
from netlist import NETLIST, library_pins  # noqa: E402
from pin_access import LEF, access_points  # noqa: E402

from avantlatch import kit, signoff  # noqa: E402

DESIGN = "avant_block"
BUILD = ROOT / "build" / "block"
WORK = BUILD / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / DESIGN / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / DESIGN / "base"
REPORT = ROOT / "reports" / "block.md"
LIB = ROOT / "lib"
GDS_DIR = ROOT / "build" / "gds"
OUR_LIBS = {"typ": LIB / "avant_latch_typ_1p20V_25C.lib", "slow": LIB / "avant_latch_slow_1p08V_125C.lib"}
OUR_VERILOG = LIB / "avant_latch.v"
KIT_UDP = kit.STDCELL_VERILOG.with_name("sg13g2_udp.v")
LYP = kit.KIT / "libs.tech/klayout/tech/sg13g2.lyp"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


class BlockFlowError(RuntimeError):
    pass


def run(cmd: list[str], log: Path, cwd: Path = BUILD, env: dict | None = None, what: str = "") -> None:
    """Run a tool with its output in ``log``; a non-zero exit is an error naming the log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as out:
        rc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, cwd=cwd,
                            env={**os.environ, **(env or {})}).returncode
    if rc != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise BlockFlowError(f"{what or cmd[0]} failed (exit {rc}); log {log}:\n{tail}")


def write_json(name: str, data: dict) -> Path:
    path = BUILD / f"{name}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1) + "\n")
    tmp.replace(path)
    return path


def read_json(name: str) -> dict:
    path = BUILD / f"{name}.json"
    if not path.exists():
        raise BlockFlowError(f"{path} is missing: run `make -C block` first")
    return json.loads(path.read_text())


def result(name: str) -> Path:
    path = RESULTS / name
    if not path.exists():
        raise BlockFlowError(f"{path} is missing: the flow did not finish (logs in {LOGS})")
    return path


def our_cells() -> list[str]:
    return sorted(library_pins())


def schematic(cell: str) -> Path:
    found = sorted(ROOT.glob(f"labs/*/{cell}/{cell}.spice"))
    if len(found) != 1:
        raise BlockFlowError(f"expected one schematic labs/*/{cell}/{cell}.spice, found {len(found)}")
    return found[0]


# ------------------------------------------------------------------------------------------- flow
def flow(netlist: Path | None = None, cores: int | None = None, overrides: list[str] = ()) -> dict:
    """OpenROAD-flow-scripts from the structural netlist to 6_final.gds, from scratch, timed."""
    for stale in [*BUILD.glob("*.json"), BUILD / f"{DESIGN}.png"]:  # no verdict outlives its run
        stale.unlink(missing_ok=True)
    for folder in ("flow", "drc", "lvs", "sta", "sim"):
        shutil.rmtree(BUILD / folder, ignore_errors=True)
    cells = our_cells()
    missing = [c for c in cells if not (GDS_DIR / f"{c}.gds").exists()]
    if missing:  # the layouts come from the cell generator (make lib builds them too)
        print(f"block: layouts missing for {', '.join(missing)}: python -m avantlatch.flow cells")
        run([sys.executable, "-m", "avantlatch.flow", "cells"], BUILD / "cells.log", cwd=ROOT,
            what="python -m avantlatch.flow cells")
        missing = [c for c in cells if not (GDS_DIR / f"{c}.gds").exists()]
        if missing:
            raise BlockFlowError(f"no layout build/gds/<cell>.gds for {', '.join(missing)}")
    kit.require_file(FLOW_HOME / "Makefile", "OpenROAD-flow-scripts Makefile (FLOW_HOME)")
    # Fail in seconds, not after placement: the detailed router stops on a pin it cannot reach.
    used = set(re.findall(r"^\s*(al_\w+)\s", Path(netlist or NETLIST).read_text(), re.MULTILINE))
    lefs = [Path(o.split("=", 1)[1]) for o in overrides if o.startswith("ADDITIONAL_LEFS=")] or [LEF]
    points = {k: v for lef in lefs for k, v in access_points(lef.read_text()).items()}
    blocked = [f"{c}/{p}" for (c, p), found in points.items() if c in used and not found]
    if blocked:
        raise BlockFlowError(f"no Via1 position clear of the cell's own obstructions on {', '.join(blocked)} "
                             f"(python block/pin_access.py): the detailed router would stop (DRT-0073)")
    cores = cores or len(os.sched_getaffinity(0))
    WORK.mkdir(parents=True)  # emptied above: nothing cached, the wall time is the whole flow
    cmd = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={BLOCK / 'config.mk'}",
           f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    if netlist is not None:
        cmd.append(f"SYNTH_NETLIST_FILES={Path(netlist).resolve()}")
    cmd += list(overrides)
    start = time.monotonic()
    run(cmd, BUILD / "flow.log", cwd=WORK, what="OpenROAD-flow-scripts")
    wall = round(time.monotonic() - start, 1)
    result("6_final.gds")
    data = {"wall_s": wall, "cores": cores, "netlist": str(netlist or NETLIST), "overrides": list(overrides)}
    data.update(flow_metrics())
    write_json("flow", data)
    return data


def flow_metrics() -> dict:
    """Area, instance count and utilisation from the flow's final report (6_report.json)."""
    path = LOGS / "6_report.json"
    if not path.exists():
        raise BlockFlowError(f"{path} is missing: the flow did not finish")
    m = json.loads(path.read_text())

    def pick(key):
        if key not in m:
            raise BlockFlowError(f"{path} has no {key}")
        return m[key]

    netlist = result("6_final.v").read_text()
    masters = re.findall(r"^\s*(\w+)\s+(?:\\\S+|\w+)\s*\(", netlist, re.MULTILINE)
    logic = [c for c in masters if c != "module" and not re.match(r"sg13g2_(fill|decap)_", c)]
    return {
        "stdcell_area_um2": pick("finish__design__instance__area__stdcell"),
        "core_area_um2": pick("finish__design__core__area"),
        "utilisation": pick("finish__design__instance__utilization__stdcell"),
        "cells": len(logic),
        "cells_ours": sum(c.startswith("al_") for c in logic),
        "die_area_um2": pick("finish__design__die__area"),
    }


# ---------------------------------------------------------------------------------------- signoff
def write_cdl() -> Path:
    """The routed netlist as CDL: kit cells from the kit's CDL, ours from their written schematics."""
    out = BUILD / "lvs" / f"{DESIGN}.cdl"
    shutil.rmtree(out.parent, ignore_errors=True)  # the deck's logs and lvsdb of earlier runs
    out.parent.mkdir(parents=True)
    masters = [str(kit.require_file(kit.STDCELL_CDL, "kit CDL"))] + [str(schematic(c)) for c in our_cells()]
    script = BUILD / "lvs" / "write_cdl.tcl"
    tmp = out.with_suffix(".tmp.cdl")
    script.write_text(f"read_db {result('6_final.odb')}\n"
                      f"write_cdl -include_fillers -masters {{{' '.join(masters)}}} {tmp}\n")
    run(["openroad", "-no_splash", "-no_init", "-exit", str(script)], BUILD / "lvs" / "write_cdl.log",
        what="openroad write_cdl")
    # write_cdl takes the masters only for their pin order: include their subcircuits.
    text = tmp.read_text()
    if f".SUBCKT {DESIGN}" not in text.upper().replace(DESIGN.upper(), DESIGN):
        raise BlockFlowError(f"{tmp}: write_cdl wrote no .SUBCKT {DESIGN}")
    tmp.write_text(text + "\n" + "".join(f'.INCLUDE "{m}"\n' for m in masters))
    tmp.replace(out)
    return out


def drc() -> dict:
    res = signoff.run_drc(result("6_final.gds"), DESIGN, BUILD / "drc")
    data = {"errors": res.total, "by_rule": res.by_rule, "lyrdb": str(res.lyrdb), "where": res.where}
    write_json("drc", data)
    return data


def lvs(cdl: Path) -> dict:
    """The kit's LVS deck on 6_final.gds against the CDL, decided from the lvsdb.

    --ignore_top_ports_mismatch because the flow's GDS carries no top-level pin shapes the deck
    extracts as ports; in exchange every schematic port net must be paired with the layout net of
    the same name (the labels the flow writes), so a swapped pair of ports is still a mismatch.
    """
    python = shutil.which(kit.KLAYOUT_PYTHON) or kit.KLAYOUT_PYTHON
    run_dir = (BUILD / "lvs").resolve()
    lvsdb = run_dir / "6_final.lvsdb"  # the deck names it after the layout file
    lvsdb.unlink(missing_ok=True)
    log = run_dir / "lvs.log"
    rc = subprocess.run([python, str(kit.RUN_LVS), f"--layout={result('6_final.gds')}", f"--netlist={cdl}",
                         f"--topcell={DESIGN}", "--run_mode=deep", f"--run_dir={run_dir}",
                         "--ignore_top_ports_mismatch"],
                        stdout=open(log, "w"), stderr=subprocess.STDOUT, cwd=run_dir).returncode
    if not lvsdb.exists():
        raise BlockFlowError(f"LVS wrote no {lvsdb} (exit {rc}); log {log}")
    report = signoff.read_lvsdb(lvsdb)
    ports = port_nets(lvsdb)
    ok = {"Match", "MatchWithWarning"}
    circuits = {c["schematic"] or c["layout"]: c["status"] for c in report["circuits"]}
    bad = [c for c in report["circuits"] if c["status"] not in ok]
    port_errors = [f"port {s}: paired with layout net {l}" for s, l in ports.items()
                   if l is None or l.lower() != s.lower()]
    match = bool(report["circuits"]) and not bad and not port_errors and bool(ports)
    data = {"match": match, "circuits": circuits, "ports_checked": len(ports), "port_errors": port_errors,
            "lvsdb": str(lvsdb), "log": str(log),
            "detail": "" if match else signoff._summary(report)}
    write_json("lvs", data)
    return data


PORT_NETS = r"""
import json, sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
top = sys.argv[2].lower()
xref = lvs.xref()
out = {}
for cp in xref.each_circuit_pair():
    sch = cp.second()
    if sch is None or sch.name.lower() != top:
        continue
    pairs = {}
    for np in xref.each_net_pair(cp):
        if np.second() is not None:
            pairs[np.second().expanded_name()] = np.first().expanded_name() if np.first() else None
    for pin in sch.each_pin():
        net = sch.net_for_pin(pin.id())
        if net is not None:
            out[net.expanded_name()] = pairs.get(net.expanded_name())
print(json.dumps(out))
"""


def port_nets(lvsdb: Path) -> dict[str, str | None]:
    """Schematic port net -> the layout net LVS paired it with (None: unpaired)."""
    python = shutil.which(kit.KLAYOUT_PYTHON) or kit.KLAYOUT_PYTHON
    proc = subprocess.run([python, "-c", PORT_NETS, str(lvsdb), DESIGN], capture_output=True, text=True)
    if proc.returncode != 0:
        raise BlockFlowError(f"cannot read the port nets of {lvsdb}: {proc.stderr[-2000:]}")
    return json.loads(proc.stdout)


def sta_dir(corner: str) -> Path:
    """Each corner's OpenSTA run writes in a folder of its own."""
    return BUILD / "sta" / corner


def sdf(corner: str = "typ") -> Path:
    return sta_dir(corner) / f"{DESIGN}_{corner}.sdf"


def endpoints(corner: str) -> Path:
    return sta_dir(corner) / f"{corner}_endpoints.txt"


def sta_corner(corner: str) -> dict:
    """OpenSTA on the routed netlist with its SPEF at one corner; the typ corner also writes the SDF."""
    out = sta_dir(corner)
    out.mkdir(parents=True, exist_ok=True)
    libs = [kit.require_file(kit.STDCELL_LIB[corner], f"kit Liberty {corner}"),
            kit.require_file(OUR_LIBS[corner], f"our Liberty {corner}")]
    env = {"STA_CORNER": corner, "STA_LIBS": " ".join(map(str, libs)), "STA_NETLIST": str(result("6_final.v")),
           "STA_SPEF": str(result("6_final.spef")), "STA_SDC": str(result("6_final.sdc")),
           "STA_OUT": str(out), "STA_SDF": str(sdf(corner)) if corner == "typ" else ""}
    ends = endpoints(corner)
    ends.unlink(missing_ok=True)
    run(["sta", "-no_init", "-no_splash", "-exit", str(BLOCK / "sta.tcl")], out / f"{corner}_checks.rpt", cwd=out, env=env,
        what=f"OpenSTA ({corner})")
    return read_endpoints(ends)


def read_endpoints(path: Path) -> dict:
    """Worst setup/hold slack per capture edge and the endpoints timed at each edge."""
    if not path.exists():
        raise BlockFlowError(f"{path} is missing: OpenSTA did not finish")
    data = {}
    for line in path.read_text().splitlines():
        edge, delay, pin, slack = line.split()
        check = "setup" if delay == "max" else "hold"
        entry = data.setdefault(f"{check}_{edge}", {"worst_ns": None, "endpoints": {}})
        slack = min(float(slack), entry["endpoints"].get(pin, float("inf")))
        entry["endpoints"][pin] = slack
        if entry["worst_ns"] is None or slack < entry["worst_ns"]:
            entry["worst_ns"] = slack
    return data


def sta() -> dict:
    with ThreadPoolExecutor(2) as pool:
        data = dict(zip(("typ", "slow"), pool.map(sta_corner, ("typ", "slow"))))
    write_json("sta", data)
    return data


def sim() -> dict:
    """Icarus Verilog on the routed netlist with our models, the kit's, and the typ SDF."""
    out = BUILD / "sim"
    out.mkdir(parents=True, exist_ok=True)
    typ_sdf = kit.require_file(sdf("typ"), "SDF of the routed block (OpenSTA step)")
    binary = out / "tb_avant_block.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-o", str(binary), f'-DSDF_FILE="{typ_sdf}"',
         str(BLOCK / "tb_avant_block.v"), str(result("6_final.v")), str(OUR_VERILOG),
         str(kit.STDCELL_VERILOG), str(KIT_UDP)], out / "iverilog.log", what="iverilog")
    log = out / "sim.log"
    run(["vvp", "-n", str(binary)], log, cwd=out, what="vvp")
    data = parse_sim(log, typ_sdf)
    write_json("sim", data)
    return data


def parse_sim(log: Path, sdf_path: Path) -> dict:
    text = log.read_text(errors="replace")
    # OpenSTA's SDF header gives VOLTAGE and TEMPERATURE as (min::max), which Icarus, choosing
    # typical values, reports as errors; they carry no delay. Any other SDF error fails the run.
    header = sdf_path.read_text().split("(CELL", 1)[0].count("\n") + 1
    header_error = re.compile(rf"^SDF ERROR: {re.escape(str(sdf_path))}:(\d+): Chosen value not defined")
    text = "\n".join(line for line in text.splitlines()
                     if not ((m := header_error.match(line)) and int(m.group(1)) <= header))
    m = re.search(r"RESULT errors=(\d+) shifts_rise=(\d+) shifts_fall=(\d+) counts=(\d+) wraps=(\d+) "
                  r"count_delay_ps=(\d+)", text)
    if not m:
        raise BlockFlowError(f"{log}: the testbench printed no RESULT line")
    errors, rise, fall, counts, wraps, delay = map(int, m.groups())
    sdf_errors = re.findall(r"^(?:.*SDF ?ERROR|SDFError|Error).*$", text, re.MULTILINE | re.IGNORECASE)
    return {"errors": errors, "shifts_rise": rise, "shifts_fall": fall, "counts": counts, "wraps": wraps,
            "clk_to_count_ps": delay,
            "sdf_errors": sdf_errors, "mismatches": re.findall(r"^MISMATCH.*$", text, re.MULTILINE)[:10],
            "log": str(log),
            "pass": errors == 0 and rise > 0 and fall > 0 and wraps > 0 and not sdf_errors}


PNG_SCRIPT = r"""
import pya
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 1600)
"""


def png() -> Path:
    out = BUILD / f"{DESIGN}.png"
    script = BUILD / "png.py"
    script.write_text(PNG_SCRIPT)
    tmp = BUILD / f"{DESIGN}.tmp.png"
    run(["klayout", "-zz", "-rd", f"gds={result('6_final.gds')}", "-rd", f"lyp={LYP}", "-rd", f"out={tmp}",
         "-r", str(script)], BUILD / "png.log", what="klayout PNG")
    if not tmp.exists():
        raise BlockFlowError(f"klayout wrote no {tmp}; log {BUILD / 'png.log'}")
    tmp.replace(out)
    return out


def signoff_all(report_path: Path = REPORT) -> None:
    cdl = write_cdl()
    with ThreadPoolExecutor(3) as pool:  # DRC, LVS and STA are independent
        jobs = [pool.submit(drc), pool.submit(lvs, cdl), pool.submit(sta)]
        for job in jobs:
            job.result()
    sim()
    png()
    report(report_path)


# ----------------------------------------------------------------------------------------- report
def report(path: Path = REPORT) -> Path:
    f, d, l, s, g = (read_json(n) for n in ("flow", "drc", "lvs", "sta", "sim"))

    def slack(corner, key):
        v = s[corner].get(key, {}).get("worst_ns")
        return "-" if v is None else f"{v:+.3f}"

    placed = re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", Path(f["netlist"]).read_text(), re.MULTILINE)
    used = sorted({m for m, _ in placed if m.startswith("al_")})
    stand_ins = sorted(f"{i} ({m})" for m, i in placed if re.match(r"(shift|count)_\d", i) and m.startswith("sg13g2_"))
    missing = sorted(set(our_cells()) - set(used))
    lines = [
        "# Demonstration block `avant_block`",
        "",
        "Eight-bit dual-edge shift register and four-bit counter, placed and routed by "
        "OpenROAD-flow-scripts (ihp-sg13g2) with every cell of `lib/`. Regenerate: `make -C block` "
        "(flow and sign-off) or `.venv/bin/python block/block_flow.py report` (this page only).",
        "",
        *([f"- **Development run**: netlist `{Path(f['netlist']).name}`; kit stand-ins in place of our cells: "
           f"{', '.join(stand_ins) or 'none'}; cells of lib/ not in it: {', '.join(missing) or 'none'}", ""]
          if stand_ins or missing else []),
        *([f"- **Development run** with flow variables {', '.join(f.get('overrides'))}", ""]
          if f.get("overrides") else []),
        f"- Cells: {f['cells']} (fill excluded), {f['cells_ours']} of ours ({', '.join(used) or 'none'})",
        f"- Standard-cell area {f['stdcell_area_um2']:.1f} um^2 in a core of {f['core_area_um2']:.0f} um^2: "
        f"utilisation {100 * f['utilisation']:.1f} %",
        f"- Kit DRC (run_drc.py --no_density, 6_final.gds): {d['errors']} error(s)",
        f"- Kit LVS (deep, against write_cdl + our schematics): {'match' if l['match'] else 'MISMATCH'}"
        f" ({l['ports_checked']} port nets paired by name)",
        f"- Gate-level simulation (Icarus, SDF typ): {'pass' if g['pass'] else 'FAIL'} "
        f"({g['errors']} mismatches; {g['shifts_rise']} shifts checked at rising and {g['shifts_fall']} "
        f"at falling edges; {g['counts']} counts, {g['wraps']} wraps)",
        "",
        "Worst slack (ns), clk 5 ns, OpenSTA with the routed SPEF, by capturing clock edge:",
        "",
        "| corner | setup, rise | setup, fall | hold, rise | hold, fall |",
        "|---|---|---|---|---|",
    ]
    for corner, name in (("typ", "typ 1.20 V 25 C"), ("slow", "slow 1.08 V 125 C")):
        lines.append(f"| {name} | {slack(corner, 'setup_rise')} | {slack(corner, 'setup_fall')} | "
                     f"{slack(corner, 'hold_rise')} | {slack(corner, 'hold_fall')} |")
    lines.append("")
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["all", "flow", "signoff", "report"])
    ap.add_argument("--netlist", type=Path, help="structural netlist instead of block/avant_block.v")
    ap.add_argument("--cores", type=int)
    ap.add_argument("--set", action="append", default=[], metavar="VAR=VALUE",
                    help="extra OpenROAD-flow-scripts variable (development only; shown in the report)")
    ap.add_argument("--report", type=Path, default=REPORT,
                    help=f"where the page goes (default {REPORT.relative_to(ROOT)}; the tests write theirs under build/)")
    args = ap.parse_args(argv)
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        if args.step in ("all", "flow"):
            print(f"flow: {flow(args.netlist, args.cores, args.set)['wall_s']} s")
        if args.step in ("all", "signoff"):
            signoff_all(args.report)
        if args.step == "report":
            report(args.report)
    except (BlockFlowError, kit.KitError) as exc:
        print(f"block: {exc}", file=sys.stderr)
        return 1
    print(args.report.read_text() if args.report.exists() else "")
    return 0


if __name__ == "__main__":
    sys.exit(main())

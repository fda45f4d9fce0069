"""Lab 4 sizing study (make sizing LAB=lab4_sdet): the static TSPC DET's topology and device widths
against data rate and energy per bit, on the schematic with the wiring of the last extraction of
al_detff_stspc_1 (avantlatch.sizing says how).

    .venv/bin/python labs/lab4_sdet/sizing.py [--jobs N]

Writes labs/lab4_sdet/sizing.json (every point, the hill climbs, the front) and the study report
labs/lab4_sdet/sizing.md (between its sizing markers). Three topologies, each the paper's
section III (README.md, "Reconstruction") with or without an output stage after it:

- ``paper36``: the tri-state stages M16-M18 / M34-M36 drive Q (36 devices, the text's count);
- ``inv40``: they drive an inner node X and an inverter M37/M38 drives Q, so that only the
  inverter sees the output load and the clocked devices stay small (the pair Table I's 38
  counts); it inverts, so an input inverter M39/M40 makes DN for both branches (40 devices);
- ``buf40``: they drive an inner node XQ and a buffer of two inverters (M37/M38 to QB, M39/M40
  to Q) drives Q: the same idea without the input inverter, one stage more after the clock.

Each group's value is the width (um) of a single NMOS of that group; the others follow by
RATIO (PMOS and series stacks wider) and keep to one finger, but for the devices that drive Q,
which take as many fingers as their width needs. The tri-state stage is two groups: its series
stack with the clocked device (``tri``: M16/M17, M34/M35) and its single device (``tri1``: M18,
M36), which pulls the output on the edge whose path goes through Y (YN) first. The keepers and
the feedback (M4, M5, M9-M11, M13 and their duals) stay at the row's narrowest contacted width:
they only replace leakage.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from avantlatch import sizing
from avantlatch.kit import default_jobs
from avantlatch.library import ROOT
from avantlatch.sizing import Mos, fingers, width
from avantlatch.views.handout import replace_section

LAB = Path(__file__).resolve().parent
CELL = "al_detff_stspc_1"
PORTS = ["D", "CLK", "Q", "VDD", "VSS"]
# Width of a device relative to its group's NMOS: PMOS for mobility, series pairs for the stack.
RATIO = {"n": 1.0, "p": 1.5, "nn": 1.4, "pp": 2.0}

# The top branch (writes while CLK = 1, drives the output while CLK = 0), one row a device:
# name, kind, drain, gate, source, group (None: a keeper at minimum width), ratio key.
# "OUT" is Q (paper36), X (inv40) or XQ (buf40); "DIN" is DN in inv40, else D. The bottom branch is the
# dual: M(i+18), NMOS <-> PMOS, VDD <-> VSS, SNP/DBP/Y -> SNN/DBN/YN.
TOP = [
    ("M1", "p", "DBP", "DIN", "VDD", "dbp", "p"),
    ("M2", "n", "n1", "CLK", "VSS", "dbp", "nn"),
    ("M3", "n", "DBP", "DIN", "n1", "dbp", "nn"),
    ("M4", "p", "DBP", "SNP", "p1", None, "pp"),
    ("M5", "p", "p1", "CLK", "VDD", None, "pp"),
    ("M6", "p", "SNP", "DBP", "VDD", "snp", "p"),
    ("M7", "n", "n2", "CLK", "VSS", "snp", "nn"),
    ("M8", "n", "SNP", "DBP", "n2", "snp", "nn"),
    ("M9", "p", "SNP", "Y", "p2", None, "pp"),
    ("M10", "p", "p2", "CLK", "VDD", None, "pp"),
    ("M11", "n", "SNP", "Y", "VSS", None, "n"),
    ("M12", "n", "Y", "CLK", "VSS", "y", "n"),
    ("M13", "n", "Y", "SNP", "VSS", None, "n"),
    ("M14", "p", "p3", "SNP", "VDD", "y", "pp"),
    ("M15", "p", "Y", "CLK", "p3", "y", "pp"),
    ("M16", "p", "OUT", "Y", "p4", "tri", "pp"),
    ("M17", "p", "p4", "CLK", "VDD", "tri", "pp"),
    ("M18", "n", "OUT", "Y", "VSS", "tri1", "n"),
]
DUAL = {"VDD": "VSS", "VSS": "VDD", "DBP": "DBN", "SNP": "SNN", "Y": "YN",
        "n1": "pb1", "n2": "pb2", "p1": "nb1", "p2": "nb2", "p3": "nb3", "p4": "nb4"}
FLIP = {"n": "p", "p": "n", "nn": "pp", "pp": "nn"}
OUTPUT_DRIVERS = {"paper36": {"M16", "M17", "M18", "M34", "M35", "M36"}, "inv40": {"M37", "M38"},
                  "buf40": {"M39", "M40"}}


def _order(rows, params):
    """The order of the clocked device in the Y driver's and the tri-state's series stacks: 'out'
    puts it next to Y / the output node, 'rail' next to the supply."""
    rows = list(rows)
    for pair, key in ((("M14", "M15"), "y_clock"), (("M16", "M17"), "tri_clock")):
        data_dev, clk_dev = (next(r for r in rows if r[0] == n) for n in pair)
        out, inner, rail = (data_dev[2], data_dev[4], clk_dev[4]) if key == "tri_clock" else \
            (clk_dev[2], clk_dev[4], data_dev[4])
        if params[key] == "rail":
            new = [(data_dev[0], data_dev[1], out, data_dev[3], inner, *data_dev[5:]),
                   (clk_dev[0], clk_dev[1], inner, clk_dev[3], rail, *clk_dev[5:])]
        else:
            new = [(clk_dev[0], clk_dev[1], out, clk_dev[3], inner, *clk_dev[5:]),
                   (data_dev[0], data_dev[1], inner, data_dev[3], rail, *data_dev[5:])]
        rows = [next(x for x in new if x[0] == r[0]) if r[0] in pair else r for r in rows]
    return rows


def build(topology: str, params: dict) -> list[Mos]:
    """Drive 1's devices for a topology and its group widths."""
    if topology not in OUTPUT_DRIVERS:
        raise ValueError(f"unknown topology {topology!r}")
    inv = topology == "inv40"
    rename = {"OUT": {"inv40": "X", "buf40": "XQ"}.get(topology, "Q"), "DIN": "DN" if inv else "D"}
    devices = []
    for name, kind, drain, gate, source, group, ratio in _order(TOP, params):
        i = int(name[1:])
        for side in ("top", "bottom"):
            if side == "top":
                n, k, d, g, s, r = name, kind, drain, gate, source, ratio
            else:
                n, k, r = f"M{i + 18}", FLIP[kind], FLIP[ratio]
                d, g, s = (DUAL.get(x, x) for x in (drain, gate, source))
            d, g, s = (rename.get(x, x) for x in (d, g, s))
            w = params[group] * RATIO[r] if group else 0.0
            if n in OUTPUT_DRIVERS[topology]:
                devices += fingers(n, k, d, g, s, w, inner=DUAL["p4"] if side == "bottom" else "p4")
            else:
                devices.append(Mos(n, k, d, g, s, width(w, k)))
    if inv:
        devices += fingers("M37", "p", "Q", "X", "VDD", params["out"] * RATIO["p"])
        devices += fingers("M38", "n", "Q", "X", "VSS", params["out"] * RATIO["n"])
        devices.append(Mos("M39", "p", "DN", "D", "VDD", width(params["in"] * RATIO["p"], "p")))
        devices.append(Mos("M40", "n", "DN", "D", "VSS", width(params["in"] * RATIO["n"], "n")))
    if topology == "buf40":
        devices.append(Mos("M37", "p", "QB", "XQ", "VDD", width(params["buf"] * RATIO["p"], "p")))
        devices.append(Mos("M38", "n", "QB", "XQ", "VSS", width(params["buf"] * RATIO["n"], "n")))
        devices += fingers("M39", "p", "Q", "QB", "VDD", params["out"] * RATIO["p"])
        devices += fingers("M40", "n", "Q", "QB", "VSS", params["out"] * RATIO["n"])
    return devices


# Rungs of each group (um of the group's NMOS): about 1.2 x a rung.
GROUPS = {
    "dbp": [0.3, 0.36, 0.42, 0.5, 0.6, 0.72],
    "snp": [0.3, 0.36, 0.42, 0.5, 0.6, 0.72],
    "y": [0.3, 0.36, 0.42, 0.5, 0.6, 0.72],
    "tri": [0.3, 0.36, 0.42, 0.5, 0.6, 0.72, 0.86, 1.04, 1.24],
    "tri1": [0.3, 0.36, 0.42, 0.5, 0.6, 0.72, 0.86, 1.04, 1.24],
    "out": [0.42, 0.5, 0.6, 0.72, 0.86, 1.04, 1.24, 1.5, 1.8],
    "in": [0.3, 0.36, 0.42, 0.5, 0.6],
    "buf": [0.3, 0.36, 0.42, 0.5, 0.6],
}
ORDERS = [{"y_clock": y, "tri_clock": t} for y in ("out", "rail") for t in ("rail", "out")]
PAPER36 = {"dbp": 0.36, "snp": 0.42, "y": 0.42, "tri": 0.72, "tri1": 0.72}
INV40 = {"dbp": 0.3, "snp": 0.3, "y": 0.3, "tri": 0.3, "tri1": 0.3, "out": 0.6, "in": 0.3}
BUF40 = {"dbp": 0.36, "snp": 0.42, "y": 0.36, "tri": 0.3, "tri1": 0.3, "buf": 0.3, "out": 0.86}
START = [
    # each topology at a moderate size, in each order of the clocked devices in its stacks
    *((f"paper36 tri-states 0.72, Y clock {o['y_clock']}, tri-state clock {o['tri_clock']}", "paper36",
       {**PAPER36, **o}) for o in ORDERS),
    *((f"inv40 smallest, Y clock {o['y_clock']}, tri-state clock {o['tri_clock']}", "inv40", {**INV40, **o})
      for o in ORDERS),
    *((f"buf40 tri-states 0.3, Y clock {o['y_clock']}, tri-state clock {o['tri_clock']}", "buf40", {**BUF40, **o})
      for o in ORDERS[:2]),
    # paper36 with the output stages of the cell before this study (2 x 0.92 um stacks) and larger
    ("paper36 tri-states 0.86", "paper36", {**PAPER36, "tri": 0.86, "tri1": 0.6, **ORDERS[0]}),
    ("paper36 tri-states 1.24", "paper36", {**PAPER36, "y": 0.6, "tri": 1.24, "tri1": 1.24, **ORDERS[0]}),
]


CLIMB = ("paper36", "buf40")   # inv40's best fixed point has half their merit: not climbed


def walk_from(points, ref):
    """A hill climb from the fixed point of the highest merit of each topology in CLIMB."""
    return [max((p for p in points if p.topology == t), key=lambda p: sizing.merit(p, ref)) for t in CLIMB]


STUDY = sizing.Study(lab=LAB.name, cell=CELL, ports=PORTS, build=build, start=START, groups=GROUPS, steps=12,
                     like={"X": "Q", "XQ": "Q", "DN": "D"}, walk=walk_from)


def choose(result: dict) -> tuple[str, str]:
    """The point the lab builds, and why (the words of sizing.md)."""
    points = sizing.points_of(result)
    ref = result["reference"]
    best = max(points, key=lambda p: sizing.merit(p, ref))
    return best.label, (f"It has the highest merit of all points, {sizing.merit(best, ref):.2f} "
                        f"(data rate / {ref['cell']}'s over energy per bit / {ref['cell']}'s: "
                        f"{best.data_mbps / ref['data_mbps']:.2f} x the rate at {best.fj_per_bit / ref['fj_per_bit']:.2f} x "
                        "the energy; the pair of limits in targets.toml, 1.5 x the rate at 0.5 x the energy, "
                        "is a merit of 3).")


def write_section(result: dict) -> None:
    label, why = choose(result)
    report = LAB / "sizing.md"
    report.write_text(replace_section(report.read_text(), "sizing", sizing.markdown(result, label, why)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=default_jobs())
    ap.add_argument("--section-only", action="store_true",
                    help="only rewrite sizing.md's generated section from the committed sizing.json")
    ap.add_argument("--extraction", type=Path, default=ROOT / "build" / "pex" / f"{CELL}_pex.spice",
                    help="the extraction whose wiring the study takes (make lib writes it)")
    args = ap.parse_args(argv)
    if args.section_only:
        write_section(sizing.read_json(LAB / "sizing.json"))
        return 0
    if not args.extraction.exists():
        print(f"error: {args.extraction} not found: run make lib (or make cells and the flow's pex) first",
              file=sys.stderr)
        return 1
    wiring = sizing.Wiring.from_extraction(args.extraction, CELL)
    result = sizing.run_study(STUDY, wiring, ROOT / "build" / "sizing" / LAB.name, args.jobs)
    sizing.write_json(result, LAB / "sizing.json")
    write_section(result)
    print(f"{len(result['points'])} points; front: {', '.join(result['front'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

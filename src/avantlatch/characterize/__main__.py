"""python -m avantlatch.characterize --netlist F --subckt S --kind latch --clock GATE --corner typ
   python -m avantlatch.characterize --kit sg13g2_dfrbp_1 --corner typ --corner slow"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from .. import kit
from .core import characterize, kit_cell_spec, summary
from .function import check_function
from .spec import CORNERS, KINDS, CellSpec, CharacterizationError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avantlatch.characterize", description=__doc__)
    ap.add_argument("--kit", help="a kit reference cell (sg13g2_dlhq_1, sg13g2_dfrbp_1) instead of --netlist")
    ap.add_argument("--netlist", type=Path)
    ap.add_argument("--subckt")
    ap.add_argument("--name", help="cell name (default: the subckt)")
    ap.add_argument("--kind", choices=KINDS)
    ap.add_argument("--clock", default="CLK")
    ap.add_argument("--data", default="D")
    ap.add_argument("--output", default="Q")
    ap.add_argument("--tie", action="append", default=[], metavar="PIN=VDD|VSS")
    ap.add_argument("--area", type=float, default=0.0)
    ap.add_argument("--corner", action="append", choices=sorted(CORNERS))
    ap.add_argument("--workdir", type=Path, default=Path("build/char"))
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--function", action="store_true", help="also run check_function (netlist vs Verilog)")
    ap.add_argument("--function-only", action="store_true")
    args = ap.parse_args(argv)
    try:
        if args.kit:
            spec = kit_cell_spec(args.kit, args.workdir)
        else:
            if not (args.netlist and args.subckt and args.kind):
                ap.error("--netlist, --subckt and --kind are required without --kit")
            ties = dict(t.split("=", 1) for t in args.tie)
            spec = CellSpec(name=args.name or args.subckt, kind=args.kind, clock=args.clock, data=args.data,
                            output=args.output, netlist=args.netlist, subckt=args.subckt, ties=ties, area=args.area)
        for corner in args.corner or ["typ"]:
            if args.function or args.function_only:
                t0 = time.monotonic()
                f = check_function(spec, corner, workdir=args.workdir)
                print(f"{spec.name} {corner}: function {'OK' if f.ok else 'FAILED'} "
                      f"({f.checks} checks, {len(f.mismatches)} mismatches, {time.monotonic() - t0:.1f} s)")
                for m in f.mismatches[:10]:
                    print("   ", m)
                if not f.ok:
                    return 1
            if args.function_only:
                continue
            t0 = time.monotonic()
            r = characterize(spec, corner, workdir=args.workdir, jobs=args.jobs)
            print(json.dumps(summary(r), indent=1))
            print(f"{spec.name} {corner}: characterized in {time.monotonic() - t0:.1f} s wall, "
                  f"written to {args.workdir / spec.name / (corner + '.json')}")
    except (CharacterizationError, kit.KitError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A student's self-check of one cell: the grader's own steps up to the function check.

    python -m avantlatch.check labs/lab1_latch/al_dlat_tg_1 [--keep DIR]

The cell folder is graded as the grader grades it (``grade.grade``, the steps of ``grade.CHECKS``):
the build (placement script and router), the kit's DRC, the kit's LVS against the lab's schematic
and the copy check, Magic RC extraction, and the function check after extraction at typ and slow.
It prints each step with the grader's words and stops at the first that fails. What it does not
run is the grader's simulation of the cell and the bands (area and CK-to-Q against the reference).

Exit status: 0 when every check passes, 1 when one fails or could not run, 2 for a mistake in the
command (a folder that is not a cell folder of a lab).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import grade, library


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m avantlatch.check",
                                 description="build a cell and check it as the grader does (DRC, LVS, function)")
    ap.add_argument("cell", type=Path, help="the cell folder (labs/<lab>/<cell>: place.py, nets.txt, <cell>.spice)")
    ap.add_argument("--keep", type=Path, help="keep the run folder (layout, DRC, LVS, extraction) here")
    args = ap.parse_args(argv)
    folder = args.cell
    if not (folder / "cell.toml").is_file():
        print(f"check: {folder}: not a cell folder (it holds no cell.toml)", file=sys.stderr)
        return 2
    try:
        grade.check_lab(folder.parent)
    except grade.CommandError as exc:
        print(f"check: {exc}", file=sys.stderr)
        return 2
    report = grade.grade(folder.parent, folder, library.read_cell(folder).name, args.keep, checks_only=True)
    print(f"{report.cell}: {folder}")
    print("\n".join(report.step_lines()))
    failed = [s for s in report.steps if not s.ok]
    if report.error:
        print(f"  NOT CHECKED: {report.error}")
        print("could not check: a tool failed (above), not your cell")
        return 1
    if failed:
        print(f"FAIL at {failed[0].name}: the grader stops there too and scores 0")
        return 1
    print(f"every check passes ({', '.join(s.name for s in report.steps)}): the grader goes on to "
          "simulate the cell and score its area and CK-to-Q")
    return 0


if __name__ == "__main__":
    sys.exit(main())

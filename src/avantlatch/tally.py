"""Runs of the external tools, by tool and run folder: what a piece of work costs, by count.

Every place that starts ngspice, Magic, Icarus, the kit's DRC or LVS, or the KLayout XOR records
the run with the folder it runs in. A caller that owns a folder (the grader its scratch folder)
counts the runs made under it, whichever threads made them: a count repeats where a time does not.
"""
from __future__ import annotations

import threading
from collections import Counter
from pathlib import Path

_lock = threading.Lock()
_runs: list[tuple[str, Path]] = []


def record(tool: str, folder: Path) -> None:
    """One run of ``tool`` in ``folder``."""
    with _lock:
        _runs.append((tool, Path(folder).resolve()))


def count_under(folder: Path) -> dict[str, int]:
    """Runs made so far in ``folder`` or below it, by tool."""
    root = Path(folder).resolve()
    with _lock:
        return dict(sorted(Counter(tool for tool, f in _runs if f == root or root in f.parents).items()))

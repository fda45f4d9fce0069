"""reports/ci.md and reports/ci.json: the wall time of the whole check (`make test`, what .ci/run
runs), per stage, on two cores and on all of this machine's cores, and the CPU the characterization
spends per cell and corner. Times are reported here and never asserted by a test.

    python -m avantlatch.ci_report            # runs the test suite twice (taskset 2 cores, then all)
    python -m avantlatch.ci_report --from-runs   # only rewrite the pages from earlier runs (build/ci/)

Each run starts from an empty build/ (nothing reused) and an empty HOME, like CI on a clean clone.
Stage times come from the runs' own records: build/flow.json (library flow stages; the tests run
the library flow and the block's flow in the background, see tests/conftest.py),
build/block/flow.json (OpenROAD-flow-scripts), build/times.jsonl (times the tests measured,
note_time) and pytest's JUnit XML (time per test file, the wait for a long run included in the
first test that needs it). A skipped test counts as a failed one.
"""
from __future__ import annotations

import argparse
import json
import os
import shlex
import shutil
import subprocess
import sys
import tempfile
import threading
import time
import xml.etree.ElementTree as ET
from pathlib import Path

from . import library
from .kit import default_jobs
from .library import ROOT

BUILD = ROOT / "build"
RUNS = BUILD / "ci"
REPORT = ROOT / "reports" / "ci.md"
REPORT_JSON = ROOT / "reports" / "ci.json"
TIMES = BUILD / "times.jsonl"
BUDGET_MIN = 60
_times_lock = threading.Lock()


def note_time(what: str, seconds: float) -> None:
    """A time a test measured, for reports/ci.md (build/times.jsonl; never asserted)."""
    with _times_lock:
        TIMES.parent.mkdir(parents=True, exist_ok=True)
        with open(TIMES, "a") as out:
            out.write(json.dumps({"what": what, "seconds": round(seconds, 2)}) + "\n")


def characterization_cpu(build: Path = BUILD) -> dict:
    """ngspice CPU seconds of each characterization run (cell, corner) under build/char/."""
    out: dict = {}
    for path in sorted((build / "char").glob("*/*.json")):
        cpu = json.loads(path.read_text()).get("cpu_s", {}).get("total")
        if cpu is not None:
            out.setdefault(path.parent.name, {})[path.stem] = cpu
    return out


def run_suite(cores: list[int], label: str) -> dict:
    """The whole check (make test) from an empty build/ and an empty HOME on ``cores``; its
    records kept under build/ci/<label>/."""
    keep = RUNS / label
    shutil.rmtree(keep, ignore_errors=True)
    for entry in BUILD.glob("*") if BUILD.exists() else []:
        if entry.name != "ci":
            shutil.rmtree(entry) if entry.is_dir() else entry.unlink()
    keep.mkdir(parents=True)
    junit = keep / "junit.xml"
    cmd = ["taskset", "-c", ",".join(map(str, cores)), "make", "test"]
    with tempfile.TemporaryDirectory(prefix="avant-ci-home-") as home:
        env = {**os.environ, "HOME": home, "PYTEST_ADDOPTS": f"--junitxml={shlex.quote(str(junit))}"}
        start = time.monotonic()
        with open(keep / "pytest.log", "w") as log:
            proc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
        wall = time.monotonic() - start
    for src, name in ((BUILD / "flow.json", "flow.json"), (BUILD / "block" / "flow.json", "block_flow.json"),
                      (TIMES, "times.jsonl")):
        if src.exists():
            shutil.copy(src, keep / name)
    (keep / "char_cpu.json").write_text(json.dumps(characterization_cpu(), indent=1, sort_keys=True))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    record = {"label": label, "cores": len(cores), "wall_s": round(wall, 1), "exit": proc.returncode,
              "commit": commit or "?"}
    (keep / "run.json").write_text(json.dumps(record, indent=1))
    return record


def read_run(folder: Path) -> dict:
    run = json.loads((folder / "run.json").read_text())

    def read(name, default):
        return json.loads((folder / name).read_text()) if (folder / name).exists() else default

    flow, block, cpu = read("flow.json", {}), read("block_flow.json", {}), read("char_cpu.json", {})
    times = [json.loads(line) for line in (folder / "times.jsonl").read_text().splitlines()] \
        if (folder / "times.jsonl").exists() else []
    files: dict[str, float] = {}
    tests = failures = 0
    if (folder / "junit.xml").exists():
        for case in ET.parse(folder / "junit.xml").getroot().iter("testcase"):
            module = case.get("classname", "").split(".")[-1] or "?"
            files[module] = files.get(module, 0.0) + float(case.get("time", 0))
            tests += 1
            failures += any(child.tag in ("failure", "error", "skipped") for child in case)
    return {**run, "stages": flow.get("seconds", {}), "block_s": block.get("wall_s"), "files": files,
            "tests": tests, "failures": failures, "char_cpu": cpu, "times": times}


def cpu_summary(run: dict) -> dict:
    """The characterization's CPU per cell and corner in one run: the largest, where, the mean."""
    names = {c.name for c in library.cells()}
    ours = {c: v for c, v in run["char_cpu"].items() if c in names}
    pairs = [(s, f"{c} {corner}") for c, v in ours.items() for corner, s in v.items()]
    if not pairs:
        return {}
    largest = max(pairs)
    return {"run": run["label"], "largest": largest[0], "at": largest[1],
            "mean": round(sum(s for s, _ in pairs) / len(pairs), 1), "cells": ours,
            "kit_cells": {c: v for c, v in run["char_cpu"].items() if c not in ours}}


def write_report(runs: list[dict]) -> Path:
    def minutes(s):
        return "-" if s is None else f"{s / 60:.1f}"

    lines = ["# CI timing", "",
             "Generated by `python -m avantlatch.ci_report` (`make ci-report`): the whole check "
             "(`make test`, which `.ci/run` calls) from an empty `build/` of a clean clone, pinned with "
             f"`taskset` to two cores and to more (this machine has {os.cpu_count()}). Budget: {BUDGET_MIN} min on 2 cores. "
             "Each run names its commit and starts with an empty `HOME`; a skipped test counts as failed; "
             "where a run failed, work after a failure inside a fixture did not run (build/ci/<run>/pytest.log).",
             "",
             "| run | commit | cores | tests | failed | wall min |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {r['label']} | {r.get('commit', '?')} | {r['cores']} | {r['tests']} | {r['failures']} | "
              f"{minutes(r['wall_s'])} |" for r in runs]
    two = [r for r in runs if r["cores"] == 2]
    if two:
        verdict = "within" if two[0]["wall_s"] <= BUDGET_MIN * 60 else "OVER"
        lines += ["", f"On 2 cores the check is **{verdict}** the {BUDGET_MIN}-minute budget "
                      f"({minutes(two[0]['wall_s'])} min)."]
    stages = sorted({s for r in runs for s in r["stages"]}, key=lambda s: list(runs[0]["stages"]).index(s)
                    if s in runs[0]["stages"] else 99)
    lines += ["", "Library flow stages (in the background from the start of the session, beside the block's "
                  "flow; tests/conftest.py), seconds:", "",
              "| stage | " + " | ".join(f"{r['label']}" for r in runs) + " |",
              "|---|" + "---|" * len(runs)]
    lines += [f"| {s} | " + " | ".join(str(r["stages"].get(s, "-")) for r in runs) + " |" for s in stages]
    lines += [f"| OpenROAD-flow-scripts (block) | " + " | ".join(str(r["block_s"] or "-") for r in runs) + " |"]
    files = sorted({f for r in runs for f in r["files"]}, key=lambda f: -runs[0]["files"].get(f, 0))
    lines += ["", "Test files, seconds (a file whose test first waits for a long run carries the wait; the "
                  "files that need neither run meanwhile):", "",
              "| file | " + " | ".join(r["label"] for r in runs) + " |", "|---|" + "---|" * len(runs)]
    lines += [f"| {f} | " + " | ".join(f"{r['files'].get(f, 0):.0f}" for r in runs) + " |" for f in files]
    whats = sorted({t["what"] for r in runs for t in r["times"]})
    if whats:
        lines += ["", "Times the tests measured (reported here, never asserted: the tests bound cost by count), "
                      "seconds:", "", "| what | " + " | ".join(r["label"] for r in runs) + " |",
                  "|---|" + "---|" * len(runs)]
        for what in whats:
            cells = [", ".join(f"{t['seconds']:g}" for t in r["times"] if t["what"] == what) or "-" for r in runs]
            lines.append(f"| {what} | " + " | ".join(cells) + " |")
    cpu = cpu_summary(runs[0])
    if cpu:
        lines += ["", f"ngspice CPU of the characterization per cell and corner ({cpu['run']} run; "
                      f"`UNMET.toml` row char-cpu reads the largest from reports/ci.json), seconds: "
                      f"largest {cpu['largest']:g} ({cpu['at']}), mean {cpu['mean']:g}.", "",
                  "| cell | " + " | ".join(sorted({k for v in cpu["cells"].values() for k in v})) + " |"]
        corners = sorted({k for v in cpu["cells"].values() for k in v})
        lines.append("|---|" + "---|" * len(corners))
        for cell, v in sorted({**cpu["cells"], **cpu["kit_cells"]}.items()):
            lines.append(f"| {cell} | " + " | ".join(f"{v.get(c, '-')}" for c in corners) + " |")
    lines.append("")
    REPORT.write_text("\n".join(lines))
    if all(r["exit"] == 0 and r["tests"] and not r["failures"] for r in runs):
        # the figures UNMET.toml reads: only from runs that passed whole
        summary = {"runs": [{k: r[k] for k in ("label", "commit", "cores", "tests", "failures", "wall_s", "exit")}
                            for r in runs],
                   "characterization_cpu_s": cpu}
        REPORT_JSON.write_text(json.dumps(summary, indent=1, sort_keys=True) + "\n")
    else:
        print(f"a run failed: {REPORT_JSON.name} kept as it was", file=sys.stderr)
    return REPORT


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--from-runs", action="store_true", help="rewrite the page from build/ci/ only")
    args = ap.parse_args(argv)
    labels = ("2 cores", f"{default_jobs()} cores")
    if not args.from_runs:
        run_suite([0, 1], labels[0])
        run_suite(sorted(os.sched_getaffinity(0)), labels[1])
    runs = sorted((read_run(folder.parent) for folder in RUNS.glob("*/run.json")), key=lambda r: r["cores"])
    if not runs:
        print(f"no runs under {RUNS}: run without --from-runs", file=sys.stderr)
        return 1
    print(write_report(runs).read_text())
    return 0 if all(r["exit"] == 0 for r in runs) else 1


if __name__ == "__main__":
    sys.exit(main())

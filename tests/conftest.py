"""Shared fixtures: one run of the library flow and one of the demonstration block per test session
(nothing reused from earlier runs: both rebuild from the lab sources into build/).

The library flow is the README's `make lib`, run exactly as written: it rebuilds every cell and view
into build/ and then writes them over the committed files (lib/, reports/, each cell's datasheet
and pictures, the handouts' generated sections). What those files held when the check started is
read first (``committed``): the tests compare the run's output with that.

The two long runs start together, in the background, once the tests are collected (those of them
that the session's tests need), after the layouts are drawn here once (the block's flow takes them;
make lib draws the same bytes again); on a 2-core machine each fills the cores the other leaves idle
(the block's flow is mostly one thread at a time), and the tests that need neither run meanwhile. A
test that needs one waits only for that one."""
import functools
import json
import os
import subprocess
import sys
import threading
from pathlib import Path
from concurrent.futures import Future, ThreadPoolExecutor

import pytest

from avantlatch import ci_report, flow

ROOT = flow.ROOT
sys.path.insert(0, str(ROOT / "block"))
import block_flow  # noqa: E402  (block/, not a package)

LONG_RUNS = ("library_build", "routed_block")    # fixtures that stand for the two long runs
MAKE_LIB = "make lib"                             # the README's command, as written
MAKE_LIB_LOG = flow.BUILD / "make_lib.log"


def _committed_files() -> list[Path]:
    """The committed files make lib writes over."""
    labs = flow.ROOT / "labs"
    return sorted([*flow.LIB.glob("*"), *flow.REPORTS.glob("*"), *labs.glob("*/README.md"),
                   *labs.glob("*/*/datasheet.md"), *labs.glob("*/*/*.svg")])


# read when the tests are collected, before make lib runs: path (relative to the repository) -> text
COMMITTED = {str(path.relative_to(ROOT)): path.read_text() for path in _committed_files() if path.is_file()}
_needed: set[str] = set()
_started: dict[str, Future] = {}
_lock = threading.Lock()
_pool = ThreadPoolExecutor(max_workers=len(LONG_RUNS), thread_name_prefix="long-run")


def pytest_configure(config):
    config.addinivalue_line("markers", "alone: run last, after the long runs, with the machine and the process "
                                       "to itself (a test that uses every core, or changes what every thread "
                                       "of the process sees: the environment, a module's settings)")
    ci_report.TIMES.unlink(missing_ok=True)     # the times this session's tests measure (reports/ci.md)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    """Nothing is skipped: a test that skips (or is marked to) fails, naming why it tried. What is
    not met yet is a row of UNMET.toml, not a skipped test."""
    outcome = yield
    report = outcome.get_result()
    if report.skipped:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid}: skipped ({call.excinfo.value if call.excinfo else report.longrepr}); " \
                          "nothing may be skipped: a missing part is a row of UNMET.toml"


def _turn(item) -> int:
    """Tests that need neither long run go first (while those run), then the block's, then the
    library's, and those marked alone last."""
    if item.get_closest_marker("alone"):
        return 3
    return 2 if "library_build" in item.fixturenames else 1 if "routed_block" in item.fixturenames else 0


def pytest_collection_modifyitems(items):
    items.sort(key=_turn)     # stable: each group keeps the files' order


def pytest_collection_finish(session):
    # the long runs that the selected tests need (after -k / -m deselection)
    _needed.update(name for item in session.items for name in item.fixturenames if name in LONG_RUNS)
    if _needed and not session.config.option.collectonly:
        long_run(sorted(_needed)[0])


def pytest_sessionfinish(session):
    running = [name for name, run in _started.items() if not run.done()]
    if running:   # a session cut short (-x, a failure in a fixture): the runs end before pytest does
        print(f"\nwaiting for the long runs still going: {', '.join(running)}", file=sys.stderr)


@functools.lru_cache(maxsize=None)
def layouts() -> dict:
    """Every cell's layout (build/gds/), once per session, for both long runs."""
    return flow.run([], flow.BUILD)


def reader_env() -> dict:
    """The environment as a reader's shell has it: not under make test's make."""
    return {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def _library_flow() -> dict:
    """make lib, as a reader runs it (not under make test's make), its output in build/make_lib.log;
    the run's record, build/flow.json (written by make lib's flow, read here), with its exit status."""
    record = flow.BUILD / "flow.json"
    record.unlink(missing_ok=True)           # the layouts' run wrote one: make lib writes its own
    with open(MAKE_LIB_LOG, "w") as log:
        proc = subprocess.run(["bash", "-c", MAKE_LIB], cwd=ROOT, env=reader_env(), stdout=log, stderr=subprocess.STDOUT)
    if not record.exists():
        tail = MAKE_LIB_LOG.read_text()[-4000:]
        raise RuntimeError(f"{MAKE_LIB} (exit {proc.returncode}) wrote no {record}:\n{tail}")
    result = json.loads(record.read_text())
    result["make_lib"] = {"command": MAKE_LIB, "returncode": proc.returncode, "log": str(MAKE_LIB_LOG)}
    return result


def _block_flow() -> subprocess.CompletedProcess:
    """block/block_flow.py all (OpenROAD-flow-scripts and the block's sign-off), on the layouts."""
    report = block_flow.BUILD / "block.md"
    return subprocess.run([sys.executable, block_flow.__file__, "all", "--report", str(report)],
                          capture_output=True, text=True)


_RUNS = {"library_build": _library_flow, "routed_block": _block_flow}


def long_run(name: str) -> Future:
    """The long run ``name`` (see LONG_RUNS), started now if it is not yet, together with the
    other one when this session needs it too (after the layouts, drawn here, in this thread)."""
    with _lock:
        layouts()
        for other in (name, *sorted(_needed - {name})):
            if other not in _started:
                _started[other] = _pool.submit(_RUNS[other])
        return _started[name]


def build_library() -> dict:
    """The library flow: layouts, kit DRC (cells, abutment array, primitive gallery), kit LVS,
    PEX, the function check of every extracted cell at both corners, characterization of our
    cells and of the kit reference cells, and the views."""
    return long_run("library_build").result()


@pytest.fixture(scope="session")
def library_build():
    return build_library()


@pytest.fixture(scope="session")
def committed() -> dict:
    """The committed files make lib writes over, as they were when the check started (relative
    path -> text)."""
    return COMMITTED


@pytest.fixture(scope="session")
def routed_block():
    """The demonstration block placed, routed and signed off (build/block/); its flow record."""
    proc = long_run("routed_block").result()
    assert proc.returncode == 0, f"make -C block failed:\n{proc.stderr[-4000:]}"
    return block_flow.read_json("flow")

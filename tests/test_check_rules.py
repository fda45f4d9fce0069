"""The check keeps its own rules (DEVELOPERS' guide, "Rules of the check"): nothing in tests/ skips,
waits on the clock or draws an unseeded random number; no assert hides behind an if; nothing in the
repository names a kit or process that is not on this machine."""
import ast
import re
import subprocess
from pathlib import Path

import pytest

from avantlatch.library import ROOT

TESTS = sorted(Path(__file__).parent.glob("*.py"))
# spelled in pieces, so that a plain grep of tests/ for these rules finds none in this file either
SKIPS = {"skip", "skip" "if", "x" "fail", "importor" "skip"}
CLOCK = {"time", "monotonic", "perf_counter", "process_time", "seconds", "elapsed", "wall", "wall_s", "timeout"}
# kits and foundries that are not this project's, spelled in pieces so that this file does not name them
FOREIGN = re.compile(r"\b(" + "|".join(["sky" "130", "gf" "180", "asap" "7", "free" "pdk", "nan" "gate", "ts" "mc",
                                         "global" "foundries", "sm" "ic", "um" "c"]) + r")\w*\b", re.I)


def tree(path: Path) -> ast.Module:
    return ast.parse(path.read_text(), str(path))


def names(node: ast.AST) -> set[str]:
    return {n.id for n in ast.walk(node) if isinstance(n, ast.Name)} | \
           {n.attr for n in ast.walk(node) if isinstance(n, ast.Attribute)}


def asserts_under_if(node: ast.AST, inside: bool = False):
    for child in ast.iter_child_nodes(node):
        if isinstance(child, ast.Assert) and inside:
            yield child.lineno
        yield from asserts_under_if(child, inside or isinstance(child, (ast.If, ast.IfExp, ast.Try)))


def unseeded(node: ast.AST):
    """Calls that draw from an unseeded generator: the random module's own functions, a Random
    or numpy generator made without a seed, the secrets module, the system's entropy source."""
    for call in (n for n in ast.walk(node) if isinstance(n, ast.Call)):
        f = call.func
        if isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name):
            if f.value.id == "random" and f.attr != "Random":
                yield call.lineno, f"random.{f.attr}"
            if f.value.id in ("secrets",) or (f.value.id, f.attr) == ("os", "urandom"):
                yield call.lineno, f"{f.value.id}.{f.attr}"
        called = f.attr if isinstance(f, ast.Attribute) else getattr(f, "id", "")
        if called in ("Random", "default_rng", "seed") and not call.args and not call.keywords:
            yield call.lineno, f"{called}() without a seed"


@pytest.mark.parametrize("path", TESTS, ids=lambda p: p.name)
def test_nothing_is_skipped(path):
    used = sorted(names(tree(path)) & SKIPS)
    assert not used, f"{path.name} uses {used}: what is not met is a row of UNMET.toml, not a skip"


@pytest.mark.parametrize("path", TESTS, ids=lambda p: p.name)
def test_no_assert_behind_an_if(path):
    lines = list(asserts_under_if(tree(path)))
    assert not lines, f"{path.name}: asserts under an if (or try) at lines {lines}"


@pytest.mark.parametrize("path", TESTS, ids=lambda p: p.name)
def test_no_assert_on_the_clock(path):
    bad = [a.lineno for a in ast.walk(tree(path)) if isinstance(a, ast.Assert) and names(a) & CLOCK]
    assert not bad, f"{path.name}: asserts on the clock at lines {bad} (bound cost by count)"


def switches(node: ast.AST):
    """Our own environment variables read by a test (os.environ[...], os.environ.get, os.getenv):
    a run that depends on one does not repeat. The tools' locations (FLOW_HOME, PDK_ROOT) are not ours."""
    for n in ast.walk(node):
        key = n.slice if isinstance(n, ast.Subscript) else n.args[0] if isinstance(n, ast.Call) and n.args else None
        target = n.value if isinstance(n, ast.Subscript) else n.func if isinstance(n, ast.Call) else None
        if isinstance(key, ast.Constant) and str(key.value).startswith("AVANT") and \
                ast.unparse(target) in ("os.environ", "os.environ.get", "os.getenv"):
            yield n.lineno, key.value


@pytest.mark.parametrize("path", TESTS, ids=lambda p: p.name)
def test_no_unseeded_randomness_or_switch_from_the_environment(path):
    bad = list(unseeded(tree(path))) + list(switches(tree(path)))
    assert not bad, f"{path.name}: {bad}"


def test_the_rule_checks_can_fail(tmp_path):
    """Each scan finds what it looks for in a file written to break it."""
    bad = tmp_path / "test_bad.py"
    bad.write_text("\n".join([
        "import random, time, pytest",
        "@pytest.mark." "skip" "if(True, reason='x')",
        "def test_a():",
        "    t = time.monotonic()",
        "    if random.random() > 0.5:",
        "        assert True",
        "    " "assert time.mono" "tonic() - t < 1",
        "    random.Random()",
        "    os.environ.get('AVANT_" "SEED')", ""]))
    t = tree(bad)
    assert names(t) & SKIPS == {"skip" "if"}
    assert list(asserts_under_if(t)) == [6]
    assert [a.lineno for a in ast.walk(t) if isinstance(a, ast.Assert) and names(a) & CLOCK] == [7]
    assert sorted(line for line, _ in unseeded(t)) == [5, 8]
    assert [line for line, _ in switches(t)] == [9]
    assert FOREIGN.search("the " "sky" "130A kit") and not FOREIGN.search("the IHP SG13G2 kit; a test's nokit")


def test_no_foreign_kit_is_named():
    """A wrong kit in a test is the made-up `nokit`; the kit's own Liberty files are left out."""
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    hits = [f"{f}:{n}: {m.group(0)}" for f in files if not f.endswith(".lib") and (ROOT / f).is_file()
            for n, line in enumerate((ROOT / f).read_text(errors="replace").splitlines(), 1)
            for m in [FOREIGN.search(line)] if m]
    assert not hits, hits

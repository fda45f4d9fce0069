"""The inputs of the check are known: our own inputs are committed in tests/cases/, and the kit's
files (and OpenROAD-flow-scripts' platform files) that the check reads are named with their SHA-256
in tests/fixtures/kit_files.sha256, so that a changed kit is a failing test, not a silent drift.

    python tests/test_fixtures.py --write    # rewrite the list after a deliberate kit update
"""
import hashlib
import os
import sys
from pathlib import Path

from avantlatch import kit
from avantlatch.characterize.ngspice import MODEL_LIB

FIXTURES = Path(__file__).parent / "fixtures"
KIT_FILES = FIXTURES / "kit_files.sha256"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
ROOTS = {"$PDK_ROOT": kit.PDK_ROOT, "$FLOW_HOME": FLOW_HOME}


def named_by_the_code() -> list[Path]:
    """Every kit file a module names: kit.py's paths, the model library, the block's."""
    paths = [v for v in vars(kit).values() if isinstance(v, Path)] + list(kit.STDCELL_LIB.values())
    paths += [MODEL_LIB, MODEL_LIB.with_name("sg13g2_moslv_mod.lib"), kit.NGSPICE_DIR / "osdi" / "psp103.osdi",
              kit.KIT / "libs.tech/klayout/tech/sg13g2.lyp", kit.STDCELL_VERILOG.with_name("sg13g2_udp.v"),
              FLOW_HOME / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"]
    return sorted({p for p in paths if p.is_file()})


def spelled(path: Path) -> str:
    for name, root in ROOTS.items():
        if path.is_relative_to(root):
            return f"{name}/{path.relative_to(root)}"
    raise ValueError(f"{path} is under neither {' nor '.join(map(str, ROOTS.values()))}")


def resolved(text: str) -> Path:
    name, rest = text.split("/", 1)
    return ROOTS[name] / rest


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def listed() -> dict[str, str]:
    out = {}
    for line in KIT_FILES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            digest, name = line.split(maxsplit=1)
            out[name] = digest
    return out


def test_kit_files_have_their_listed_checksums():
    files = listed()
    assert len(files) >= 15
    changed = {name: sha256(resolved(name)) for name, digest in files.items() if sha256(resolved(name)) != digest}
    assert not changed, f"kit files differ from {KIT_FILES.name} (a different kit?): {sorted(changed)}"


def test_every_kit_file_the_code_names_is_listed():
    missing = sorted(set(map(spelled, named_by_the_code())) - set(listed()))
    assert not missing, f"not in {KIT_FILES}: {missing} (python tests/test_fixtures.py --write)"


def test_committed_inputs_live_in_cases_or_fixtures():
    """tests/ holds test modules, tests/cases/ (ours) and tests/fixtures/ (from elsewhere)."""
    here = Path(__file__).parent
    stray = sorted(p.name for p in here.iterdir()
                   if p.name not in ("cases", "fixtures", "__pycache__", "README.md") and p.suffix != ".py")
    assert not stray, f"inputs outside tests/cases and tests/fixtures: {stray}"


if __name__ == "__main__" and sys.argv[1:] == ["--write"]:
    lines = ["# SHA-256 of the kit's (and the flow platform's) files that the check reads",
             "# regenerate after a deliberate kit update: python tests/test_fixtures.py --write"]
    lines += [f"{sha256(p)}  {spelled(p)}" for p in named_by_the_code()]
    KIT_FILES.write_text("\n".join(lines) + "\n")

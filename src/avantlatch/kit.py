"""The kit: where IHP SG13G2 lives, its layer numbers, its rule values under the rule manual's
names, and the row constants measured from the kit's own ``sg13g2_stdcell`` cells.

Rule values are read from the kit's ``sg13g2_tech_mod.json`` (never retyped): ``rule("M1.b")``.
The row constants below are measured by :mod:`avantlatch.measure_kit` from the kit's GDS and LEF;
``tests/test_kit_constants.py`` re-measures them and fails if the kit and this file disagree.
"""
from __future__ import annotations

import functools
import json
import os
import shutil
from pathlib import Path


class KitError(RuntimeError):
    """The kit or a tool it needs is missing or unreadable."""


PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TECH_JSON = KIT / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
STDCELL = KIT / "libs.ref/sg13g2_stdcell"
STDCELL_GDS = STDCELL / "gds/sg13g2_stdcell.gds"
STDCELL_LEF = STDCELL / "lef/sg13g2_stdcell.lef"
TECH_LEF = STDCELL / "lef/sg13g2_tech.lef"
STDCELL_CDL = STDCELL / "cdl/sg13g2_stdcell.cdl"
STDCELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
STDCELL_VERILOG = STDCELL / "verilog/sg13g2_stdcell.v"
STDCELL_LIB = {
    "typ": STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow": STDCELL / "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
RUN_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
RUN_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
NGSPICE_DIR = KIT / "libs.tech/ngspice"
SPICEINIT = NGSPICE_DIR / ".spiceinit"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
NETGEN_SETUP = KIT / "libs.tech/netgen/ihp-sg13g2_setup.tcl"

# The Python that has the klayout module and runs the kit's run_drc.py / run_lvs.py.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

# Kit layer names -> (GDS layer, datatype), from libs.tech/klayout/tech/sg13g2.lyp.
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# --- Row constants measured from sg13g2_stdcell (see avantlatch.measure_kit) -----------------
ROW_HEIGHT = 3.78          # prBoundary height and LEF SIZE height of every core cell
SITE_WIDTH = 0.48          # LEF SITE CoreSite width
RAIL_WIDTH = 0.44          # Metal1 rails, centred on y=0 (VSS) and y=ROW_HEIGHT (VDD)
NWELL_BOTTOM = 1.75        # NWell lower edge (y) in every kit cell
NWELL_TOP = 4.17           # NWell upper edge: beyond the VDD rail, shared with the flipped row
NWELL_X_OVERHANG = 0.24    # NWell reaches this far past the cell's left and right boundary
TAP_ACTIV_HALF = 0.15      # tap Activ strips are 2*0.15 tall, centred on the rails, full width
TAP_CONT_OFFSET = 0.16     # tap Cont left edge inside each site; one Cont per site
PSD_TAP_HALF = 0.18        # pSD over the substrate tap strip, centred on the VSS rail
PSD_PMOS_BOTTOM = 1.76     # pSD over the PMOS half of the row
PSD_PMOS_TOP = 3.60        # ... ending below the n+ well tap under the VDD rail
PSD_X_OVERHANG = 0.07      # pSD reaches this far past the cell boundary
# Smallest distance from a kit cell's left/right boundary to its own shapes (taps and rails
# excluded): our cells keep rule - margin from their edges so any kit cell may abut.
KIT_EDGE_MARGIN = {"Activ": 0.11, "GatPoly": 0.105, "Metal1": 0.105}


@functools.lru_cache(maxsize=1)
def _rule_table() -> dict[str, float]:
    try:
        data = json.loads(TECH_JSON.read_text())
    except OSError as exc:
        raise KitError(f"cannot read the kit rule file {TECH_JSON}: {exc}") from exc
    return data["drc_rules"]


# The rule file names Metal2..Metal5 rules generically (Mn_*) and keeps the Metal(n) end-cap
# enclosure of Via(n-1) under the via rules (Vn_c1); the manual names them M2.a ... M2.c1.
_JSON_KEY = {"M2.c1": "Vn_c1"}


def rule(name: str) -> float:
    """Value of a design rule by its rule-manual name, e.g. ``rule("M1.b")`` -> 0.18 um."""
    key = _JSON_KEY.get(name) or (("Mn" + name[2:]) if name.startswith("M2.") else name)
    key = key.replace(".", "_")
    table = _rule_table()
    if key not in table:
        raise KitError(f"rule {name!r} is not in {TECH_JSON}")
    return float(table[key])


GRID = rule("grid") if TECH_JSON.exists() else 0.005


def snap(value: float) -> float:
    """Round to the kit's manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value: float) -> float:
    import math

    return round(math.ceil(round(value / GRID, 6)) * GRID, 6)


def default_jobs() -> int:
    """The cores this process may use (taskset / CI limits), not the machine's."""
    return max(1, len(os.sched_getaffinity(0)))


def require_tool(name: str) -> str:
    """Path of an executable on PATH, or a KitError naming it."""
    path = shutil.which(name)
    if path is None:
        raise KitError(f"required tool {name!r} is not on PATH")
    return path


def magic_env(magic: str) -> dict[str, str]:
    """The fixed environment every Magic run gets: the kit's magicrc reads PDK_ROOT and PDK, and
    nothing of the user's (HOME=/tmp: Magic reads no user file, as -rcfile is given)."""
    return {"PATH": f"{Path(magic).parent}:/usr/bin:/bin", "HOME": "/tmp", "LANG": "C",
            "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"}


def require_file(path: Path, what: str) -> Path:
    if not Path(path).exists():
        raise KitError(f"{what} not found: {path}")
    return Path(path)

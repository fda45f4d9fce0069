"""Placement: what a lab's placement script builds.

A placement script puts MOS fingers on the row template's columns (odd columns are gates, even
columns diffusion) and returns a :class:`Placement`::

    from avantlatch.placement import Placement

    def place():
        p = Placement("al_dlat_tg_1")
        p.nmos("MN1", gate=1, w=0.42)            # source on column 0, drain on column 2
        p.nmos("MN2", gate=3, w=0.42, flip=True) # shares column 2 with MN1 (drain, flipped: d|g|s)
        ...
        return p

Two devices on the same side whose diffusion columns touch share that diffusion; a free gate
column between them breaks the Activ. Which net each terminal belongs to comes from the router's
net list, never from here.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .kit import rule, snap
from .template import TEMPLATE


class PlacementError(ValueError):
    """A placement that cannot be drawn; the message names the device and the script line."""


@dataclass
class Device:
    name: str
    kind: str            # "nmos" or "pmos"
    gate: int            # column of the first finger's gate
    w: float             # width per finger, um
    l: float             # gate length, um
    fingers: int
    flip: bool           # False: source on the left of the first finger
    where: str           # "file:line" of the placement call (the script's path as it was run)

    @property
    def side(self) -> str:
        return "n" if self.kind == "nmos" else "p"

    @property
    def gate_columns(self) -> list[int]:
        return [self.gate + 2 * k for k in range(self.fingers)]

    @property
    def diffusion_columns(self) -> list[int]:
        return [self.gate - 1 + 2 * k for k in range(self.fingers + 1)]

    def terminal_at(self, column: int) -> str:
        """'s' or 'd' for one of this device's diffusion columns (they alternate)."""
        k = self.diffusion_columns.index(column)
        first, second = ("d", "s") if self.flip else ("s", "d")
        return first if k % 2 == 0 else second

    def model(self) -> str:
        return "sg13_lv_nmos" if self.kind == "nmos" else "sg13_lv_pmos"


def _caller(depth: int) -> str:
    """'file:line' of the placement script's call ``depth`` frames up."""
    frame = sys._getframe(depth)
    return f"{frame.f_code.co_filename}:{frame.f_lineno}"


@dataclass
class Placement:
    name: str
    devices: list[Device] = field(default_factory=list)
    width: float | None = None   # optional: ask for a wider cell than the devices need
    where: str = ""              # "file:line" of the Placement(...) call: width and name errors point there

    def __post_init__(self):
        if not self.where:
            self.where = _caller(3)   # _caller, __post_init__, __init__, the script

    def nmos(self, name, gate, w, l=None, fingers=1, flip=False):
        return self._add(name, "nmos", gate, w, l, fingers, flip)

    def pmos(self, name, gate, w, l=None, fingers=1, flip=False):
        return self._add(name, "pmos", gate, w, l, fingers, flip)

    def _add(self, name, kind, gate, w, l, fingers, flip):
        where = _caller(3)   # _caller, _add, nmos or pmos, the script
        dev = Device(str(name), kind, int(gate), float(w), float(l or rule("Gat.a")), int(fingers), bool(flip), where)
        self.devices.append(dev)
        return dev

    # ---- queries -------------------------------------------------------------------------
    def device(self, name: str) -> Device:
        for dev in self.devices:
            if dev.name == name:
                return dev
        raise KeyError(name)

    @property
    def ncolumns(self) -> int:
        return max(max(d.diffusion_columns) for d in self.devices) + 1

    def cell_width(self) -> float:
        need = TEMPLATE.width_for_columns(self.ncolumns)
        if self.width is None:
            return need
        sites = self.width / kit.SITE_WIDTH
        if abs(sites - round(sites)) > 1e-6:
            raise PlacementError(f"{self.where}: {self.name}: width {self.width} um is not a whole number of "
                                 f"{kit.SITE_WIDTH} um sites")
        if self.width + 1e-9 < need:
            raise PlacementError(f"{self.where}: {self.name}: width {self.width} um is less than the {need} um the devices need")
        return self.width

    def check(self) -> None:
        """Every rule a placement must meet before nets are bound; raises PlacementError."""
        if not self.devices:
            raise PlacementError(f"{self.where}: {self.name}: the placement has no devices")
        names = set()
        gates: dict[tuple[str, int], Device] = {}
        for dev in self.devices:
            at = f"{dev.name} ({dev.where})"
            if dev.name in names:
                raise PlacementError(f"{at}: device name used twice")
            names.add(dev.name)
            if dev.fingers < 1:
                raise PlacementError(f"{at}: fingers must be at least 1")
            if dev.gate < 1 or dev.gate % 2 == 0:
                raise PlacementError(f"{at}: gate column {dev.gate} is not a gate column (odd, >= 1)")
            if abs(dev.l - rule("Gat.a")) > 1e-9:
                raise PlacementError(f"{at}: L={dev.l} um; the column grid holds only L = Gat.a = {rule('Gat.a')} um")
            if abs(snap(dev.w) - dev.w) > 1e-9:
                raise PlacementError(f"{at}: W={dev.w} um is off the {kit.GRID} um grid")
            wmax = TEMPLATE.n_width_max if dev.side == "n" else TEMPLATE.p_width_max
            if not rule("Act.a") <= dev.w <= wmax + 1e-9:
                raise PlacementError(f"{at}: W={dev.w} um outside {rule('Act.a')}..{wmax} um for {dev.kind} in this row")
            for col in dev.gate_columns:
                other = gates.get((dev.side, col))
                if other:
                    raise PlacementError(f"{at}: gate column {col} already holds {other.name} ({other.where})")
                gates[(dev.side, col)] = dev
        if self.width is not None:
            self.cell_width()

    def diffusion_owners(self, side: str) -> dict[int, list[Device]]:
        """Diffusion column -> the devices whose fingers touch it (one or two)."""
        owners: dict[int, list[Device]] = {}
        for dev in self.devices:
            if dev.side == side:
                for col in dev.diffusion_columns:
                    owners.setdefault(col, []).append(dev)
        return owners

    def gate_at(self, side: str, column: int) -> Device | None:
        for dev in self.devices:
            if dev.side == side and column in dev.gate_columns:
                return dev
        return None


def load_placement(script: Path) -> Placement:
    """Run a placement script (its ``place()`` function) and return its Placement.

    A script that raises, lacks ``place()`` or returns something else gives a PlacementError
    naming the script and the line."""
    import runpy
    import traceback

    script = Path(script)
    if not script.exists():
        raise PlacementError(f"{script}: placement script not found")
    try:
        namespace = runpy.run_path(str(script))
        if "place" not in namespace:
            raise PlacementError(f"{script}: defines no place() function")
        result = namespace["place"]()
    except PlacementError:
        raise
    except Exception as exc:  # a broken student script: say where
        frames = [f for f in traceback.extract_tb(exc.__traceback__) if Path(f.filename).resolve() == script.resolve()]
        line = frames[-1].lineno if frames else "?"
        if isinstance(exc, SyntaxError) and exc.filename and Path(exc.filename).resolve() == script.resolve():
            line = exc.lineno        # never ran: the parser knows the line, the traceback does not
        said = f"{type(exc).__name__}: {exc}" if str(exc) else type(exc).__name__
        raise PlacementError(f"{script}:{line}: placement script raised {said}") from exc
    if not isinstance(result, Placement):
        raise PlacementError(f"{script}: place() returned {type(result).__name__}, not a Placement")
    result.check()
    return result


# ---- running a placement script in a process of its own ------------------------------------------
def to_json(placement: Placement) -> str:
    import json
    from dataclasses import asdict

    return json.dumps({"name": placement.name, "width": placement.width, "where": placement.where,
                       "devices": [asdict(d) for d in placement.devices]})


def from_json(text: str) -> Placement:
    import json

    data = json.loads(text)
    p = Placement(str(data["name"]), [Device(**d) for d in data["devices"]], data.get("width"), str(data["where"]))
    p.check()
    return p


def load_placement_isolated(script: Path, sandboxed: bool = True, run_folder: Path | None = None) -> Placement:
    """Run a placement script in a Python process of its own and take back only its devices, so
    that nothing the script does to the generator in its own process can reach the layout.

    ``sandboxed`` (a submission's script): the process runs in the sandbox of the script's folder
    (:mod:`avantlatch.sandbox`: that folder, the package, the interpreter and the kit read-only, a
    private /tmp, no network, limits on CPU, memory, processes and output); a refusal it runs into
    is named in the error. When the sandbox cannot be set up, SandboxError (not the script's fault)
    and the script is not run. ``run_folder``: the grader's run folder, where the sandbox run is
    counted. The library's own cells are built outside the sandbox."""
    import subprocess
    import sys

    from . import sandbox

    script = Path(script)
    if sandboxed:
        script, limits = script.resolve(), sandbox.Limits.now()
        done = sandbox.run(sandbox.python("avantlatch.placement", "--sandboxed", sandbox.ticket(), str(script)),
                           script.parent, run_folder)
        if done.stopped_by == "cpu":
            raise PlacementError(f"{script}: placement script used more than {limits.cpu_s} s of CPU")
        if done.stopped_by == "wall":
            raise PlacementError(f"{script}: placement script still running after {limits.wall_s} s")
        returncode, stdout, stderr = done.returncode, done.stdout, done.stderr
    else:
        proc = subprocess.run([sys.executable, "-m", "avantlatch.placement", str(script)], capture_output=True,
                              text=True)
        returncode, stdout, stderr = proc.returncode, proc.stdout, proc.stderr
    if returncode != 0:
        lines = [ln for ln in stderr.strip().splitlines() if ln.strip()]
        said = [ln.removeprefix("error: ") for ln in lines if ln.startswith("error: ")]
        raise PlacementError(said[-1] if said else f"{script}: placement script failed (exit {returncode})"
                             + (f": {lines[-1]}" if lines else ""))
    try:
        return from_json(stdout.strip().splitlines()[-1])
    except (ValueError, TypeError, KeyError, IndexError) as exc:
        raise PlacementError(f"{script}: placement script did not give a placement ({exc})") from exc


def main(argv=None) -> int:
    """python -m avantlatch.placement [--sandboxed TICKET] place.py: print the placement's
    devices as JSON (an error: one line on stderr, 'error: ...', exit 1)."""
    import argparse
    import sys

    # run as __main__: use the package's own classes, which the script imports
    from avantlatch import sandbox
    from avantlatch.placement import PlacementError, load_placement, to_json

    ap = argparse.ArgumentParser(description="run a placement script, print its devices as JSON")
    ap.add_argument("--sandboxed", metavar="TICKET",
                    help="run in the grader's sandbox (TICKET: sandbox.ticket()): check that this process is "
                         "isolated from the grader and set the sandbox's limits before the script runs")
    ap.add_argument("script", type=Path)
    args = ap.parse_args(argv)
    limits = sandbox.enter(args.sandboxed) if args.sandboxed else None
    try:
        placement = load_placement(args.script)
    except PlacementError as exc:
        note = sandbox.refusal(exc.__cause__, args.script.resolve().parent, limits) if limits else ""
        print(f"error: {exc}" + (f" ({note})" if note else ""), file=sys.stderr)
        return 1
    try:   # the script's own printed output goes out with the placement
        print(to_json(placement), flush=True)
    except OSError as exc:
        note = sandbox.refusal(exc, args.script.resolve().parent, limits) if limits else ""
        print(f"error: {args.script}: the placement script's output: {type(exc).__name__}: {exc}"
              + (f" ({note})" if note else ""), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    import sys

    sys.exit(main())

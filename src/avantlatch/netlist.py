"""Readers for a lab cell's two text inputs.

The router net list (``nets.txt``), one statement per line::

    # comments start with '#'
    pin  D    input          # a pin: a net of the same name, drawn on Metal1 with 8/2 and 8/25
    pin  Q    output
    net  D    MN1.g MP1.g    # a net and its terminals: <device>.<g|s|d>
    net  VSS  MN1.s          # VSS and VDD reach the rails; they are pins without a 'pin' line

The written SPICE schematic (``<cell>.spice``): one ``.subckt`` of M-cards of the kit's
devices, like the kit's CDL (``MN1 d g s b sg13_lv_nmos w=0.42u l=0.13u``).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
TERMINALS = ("g", "s", "d")
DIRECTIONS = ("input", "output", "inout")
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(ValueError):
    """A malformed net list or schematic; the message names the file and line."""


@dataclass
class Net:
    name: str
    terminals: list[tuple[str, str]]   # (device, 'g'|'s'|'d')
    where: str


@dataclass
class RouterNetlist:
    path: Path
    nets: dict[str, Net] = field(default_factory=dict)
    pins: dict[str, str] = field(default_factory=dict)      # name -> direction
    pin_where: dict[str, str] = field(default_factory=dict)  # name -> "file:line" of its 'pin' line

    def net_of(self) -> dict[tuple[str, str], str]:
        return {term: net.name for net in self.nets.values() for term in net.terminals}


def read_router_netlist(path: Path, text: str | None = None) -> RouterNetlist:
    """The net list of ``path``; ``text``: its text, when the caller has read it already (the
    grader reads a submission's files itself, see grade.submission_text)."""
    path = Path(path)
    if text is None:
        if not path.exists():
            raise NetlistError(f"{path}: router net list not found")
        try:
            text = path.read_text()
        except UnicodeDecodeError as exc:
            raise NetlistError(f"{path}: not UTF-8 text (byte {exc.start})") from exc
    result = RouterNetlist(path)
    seen_terminal: dict[tuple[str, str], str] = {}
    for lineno, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        where = f"{path}:{lineno}"
        if not line:
            continue
        keyword = line[0]
        if keyword == "pin":
            if len(line) != 3 or line[2] not in DIRECTIONS:
                raise NetlistError(f"{where}: expected 'pin <name> <{'|'.join(DIRECTIONS)}>'")
            if line[1] in result.pins:
                raise NetlistError(f"{where}: pin {line[1]} declared twice")
            if line[1] in SUPPLIES:
                raise NetlistError(f"{where}: {line[1]} is a supply, not a signal pin")
            result.pins[line[1]] = line[2]
            result.pin_where[line[1]] = where
        elif keyword == "net":
            if len(line) < 3:
                raise NetlistError(f"{where}: expected 'net <name> <device>.<g|s|d> ...'")
            name = line[1]
            if name in result.nets:
                raise NetlistError(f"{where}: net {name} listed twice")
            terminals = []
            for token in line[2:]:
                match = re.fullmatch(r"([A-Za-z_][\w]*)\.([gsd])", token)
                if not match:
                    raise NetlistError(f"{where}: net {name}: terminal {token!r} is not <device>.<g|s|d>")
                term = (match.group(1), match.group(2))
                if term in seen_terminal:
                    raise NetlistError(f"{where}: terminal {token} is already on net {seen_terminal[term]}")
                seen_terminal[term] = name
                terminals.append(term)
            result.nets[name] = Net(name, terminals, where)
        else:
            raise NetlistError(f"{where}: unknown statement {keyword!r} (expected 'pin' or 'net')")
    for pin in result.pins:
        if pin not in result.nets:
            raise NetlistError(f"{result.pin_where[pin]}: pin {pin} has no net")
    if not result.nets:
        raise NetlistError(f"{path}: no nets")
    return result


# ---- SPICE schematic ---------------------------------------------------------------------------
@dataclass
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float    # um
    l: float    # um
    m: int = 1
    ng: int = 1


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Mosfet]
    path: Path


_SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def _um(value: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([unpm]?)", value.strip().lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the length {value!r}")
    number, unit = match.groups()
    return round(float(number) * (_SCALE[unit] if unit else 1e6), 6)


def _logical_lines(path: Path):
    pending, start = None, 0
    for lineno, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and pending is not None:
            pending += " " + line[1:]
            continue
        if pending is not None:
            yield start, pending
        pending, start = (None, lineno) if (not line or line.startswith("*")) else (line, lineno)
    if pending is not None:
        yield start, pending


def read_schematic(path: Path, subckt: str | None = None) -> Subckt:
    path = Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: schematic not found")
    found: list[Subckt] = []
    current = None
    for lineno, line in _logical_lines(path):
        where = f"{path}:{lineno}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w], [], path)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            found.append(current)
            current = None
        elif head.startswith("m"):
            if current is None:
                raise NetlistError(f"{where}: device outside a .subckt")
            if len(words) < 6:
                raise NetlistError(f"{where}: M-card needs 'M<name> d g s b model w= l='")
            params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
            model = words[5]
            if model not in MODELS:
                raise NetlistError(f"{where}: model {model!r} is not one of {', '.join(MODELS)}")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: {words[0]} needs w= and l=")
            current.devices.append(Mosfet(words[0], *words[1:5], model, _um(params["w"], where),
                                          _um(params["l"], where), int(float(params.get("m", 1))),
                                          int(float(params.get("ng", 1)))))
        elif head.startswith("."):
            continue  # .global, .param, .include: not part of the cell
        else:
            raise NetlistError(f"{where}: only M-cards of {', '.join(MODELS)} belong in a cell schematic")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    for sub in found:
        if subckt is None or sub.name == subckt:
            return sub
    raise NetlistError(f"{path}: no .subckt {subckt or ''}".rstrip())


def simulation_netlist(schematic: Subckt) -> str:
    """The schematic as ngspice wants it: the kit's devices are subcircuits (X-cards)."""
    lines = [f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for d in schematic.devices:
        lines.append(f"X{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w:g}u l={d.l:g}u ng={d.ng} m={d.m}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"

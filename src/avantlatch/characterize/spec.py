"""What is characterized: the cell (CellSpec), the corners, the table indices and the result types."""
from __future__ import annotations

import functools
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .. import kit
from ..library import port_order

KINDS = ("latch", "dff", "detff")


class CharacterizationError(RuntimeError):
    """A simulation failed or a measurement is impossible; the message names cell, corner and point."""


@dataclass(frozen=True)
class Corner:
    name: str
    lib_section: str      # section of cornerMOSlv.lib
    vdd: float            # V
    temp: float           # degrees C

    @property
    def liberty_suffix(self) -> str:
        """'typ_1p20V_25C' as in the kit's Liberty names."""
        return f"{self.name}_{self.vdd:.2f}V_{self.temp:g}C".replace(".", "p")


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.2, 25),
    "slow": Corner("slow", "mos_ss", 1.08, 125),
}


@dataclass(frozen=True)
class CellSpec:
    name: str
    kind: str                         # "latch" | "dff" | "detff"
    clock: str
    data: str
    output: str
    netlist: Path
    subckt: str
    ties: dict = field(default_factory=dict)   # extra input pins tied to "VDD" / "VSS"
    area: float = 0.0
    dynamic: bool = False     # a dynamic cell: states it cannot hold are left out of its leakage

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: kind {self.kind!r} is not one of {KINDS}")
        for pin, level in self.ties.items():
            if level not in ("VDD", "VSS"):
                raise ValueError(f"{self.name}: tie {pin}={level!r} must be 'VDD' or 'VSS'")
        object.__setattr__(self, "netlist", Path(self.netlist))
        object.__setattr__(self, "ties", dict(self.ties))

    @property
    def ports(self) -> tuple[str, ...]:
        """The cell's pins in the library's one order (library.port_order), ties among the inputs."""
        return port_order(self.data, self.clock, self.output, tuple(self.ties))

    def capture_edges(self) -> tuple[str, ...]:
        """Clock edges at which the cell captures (for a latch: the closing edge)."""
        return {"latch": ("fall",), "dff": ("rise",), "detff": ("rise", "fall")}[self.kind]

    def launch_edges(self) -> tuple[str, ...]:
        """Clock edges that launch Q (for a latch: the opening edge)."""
        return {"latch": ("rise",), "dff": ("rise",), "detff": ("rise", "fall")}[self.kind]


# --- Table indices: read from the kit's own Liberty templates -----------------------------------

@functools.lru_cache(maxsize=None)
def kit_template_index(template: str, corner: str = "typ") -> tuple[tuple[float, ...], ...]:
    """index_1, index_2 ... of a lu_table_template / power_lut_template in the kit Liberty."""
    path = kit.require_file(kit.STDCELL_LIB[corner], "kit Liberty")
    text = path.read_text()
    match = re.search(r"(?:lu_table_template|power_lut_template)\s*\(\s*" + re.escape(template)
                      + r"\s*\)\s*\{(.*?)\}", text, re.S)
    if not match:
        raise kit.KitError(f"template {template} not found in {path}")
    indices = re.findall(r'index_\d\s*\(\s*"([^"]*)"\s*\)', match.group(1))
    return tuple(tuple(float(v) for v in idx.split(",")) for idx in indices)


def delay_slews() -> tuple[float, ...]:
    """NLDM index_1: input (clock / data) transition 20-80 %, ns."""
    return kit_template_index("TIMING_DELAY_7x7ds1")[0]


def delay_loads() -> tuple[float, ...]:
    """NLDM index_2: output load, pF."""
    return kit_template_index("TIMING_DELAY_7x7ds1")[1]


def constraint_slews() -> tuple[float, ...]:
    """Constraint tables: 2x2 over (data slew, clock slew) at 0.0186 and 1.263 ns, two points of
    the kit's CONSTRAINT_4x4 index that are also NLDM index_1 points (so the reference CK->Q of
    the push-out criterion comes from the NLDM tables). 2x2 keeps the bisections within the
    run-time budget; STA interpolates between and extrapolates beyond them."""
    index = kit_template_index("CONSTRAINT_4x4")[0]
    slews = (index[0], index[2])
    missing = [s for s in slews if s not in delay_slews()]
    if missing:
        raise kit.KitError(f"constraint slews {missing} are not NLDM index_1 points of the kit Liberty")
    return slews


# --- Results ---------------------------------------------------------------------------------

@dataclass
class TimingArc:
    related_pin: str
    timing_type: str                  # rising_edge | falling_edge | combinational
    timing_sense: str                 # non_unate | positive_unate
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list


@dataclass
class ConstraintArc:
    related_pin: str
    timing_type: str                  # setup_rising | hold_rising | setup_falling | hold_falling
    index_1: list                     # data (constrained pin) slew, ns
    index_2: list                     # clock (related pin) slew, ns
    rise_constraint: list             # data rising, ns
    fall_constraint: list             # data falling, ns


@dataclass
class CellResult:
    cell: str
    kind: str
    corner: str
    process: str
    voltage: float
    temperature: float
    area: float
    clock: str
    data: str
    output: str
    index_1: list                     # NLDM slews, ns
    index_2: list                     # NLDM loads, pF
    arcs: list                        # [TimingArc]
    constraints: list                 # [ConstraintArc]
    pin_capacitance: dict             # pin -> {capacitance, rise_capacitance, fall_capacitance, *_range}
    clock_power: dict                 # {index_1: slews, rise: [pJ], fall: [pJ]}  clock pin, Q static
    leakage: dict                     # {states: [{when, value}], cell_leakage_power}  pW
    toggle: dict                      # max clock / data rate, see characterize.toggle_rate
    energy: dict                      # clock-pin energy at 25 % data activity
    notes: list                       # criteria and conditions, carried into the Liberty comment
    runtime_s: float = 0.0            # wall time of characterize()
    cpu_s: dict = field(default_factory=dict)   # ngspice CPU seconds per bench, and "total"
    waveform: dict = field(default_factory=dict)  # {conditions, signals: [[pin, [[t_ns, V], ...]], ...]}

    def to_json(self) -> dict:
        return asdict(self)

    @classmethod
    def from_json(cls, data: dict) -> "CellResult":
        data = dict(data)
        data["arcs"] = [TimingArc(**a) for a in data["arcs"]]
        data["constraints"] = [ConstraintArc(**c) for c in data["constraints"]]
        return cls(**data)

    def arc(self, timing_type: str, related_pin: str | None = None) -> TimingArc:
        for a in self.arcs:
            if a.timing_type == timing_type and (related_pin is None or a.related_pin == related_pin):
                return a
        raise KeyError(f"{self.cell}: no {timing_type} arc")

    def constraint(self, timing_type: str) -> ConstraintArc:
        for c in self.constraints:
            if c.timing_type == timing_type:
                return c
        raise KeyError(f"{self.cell}: no {timing_type} constraint")


@dataclass
class FunctionResult:
    cell: str
    corner: str
    ok: bool
    checks: int                       # number of compared check points
    mismatches: list                  # [{time_ns, spice, verilog, what}]
    edges: int
    runtime_s: float = 0.0

"""Write the demonstration block's structural netlist from block/block.toml.

    python block/netlist.py [-o block/avant_block.v]

Our cells are instantiated, never synthesised; the counter's next-state logic is kit cells. Every
cell named in the description must be in lib/*.lib (with the pins its place needs) or be one of the
kit stand-ins below. The ports: clk, rst_n (synchronous, active low, counter only), din, q[7:0]
(the shift register), count[3:0].
"""
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from pathlib import Path

BLOCK = Path(__file__).resolve().parent
ROOT = BLOCK.parent
LIB_DIR = ROOT / "lib"
DESCRIPTION = BLOCK / "block.toml"
NETLIST = BLOCK / "avant_block.v"

# The pins each place of the block connects (the library's cell.toml conventions).
PINS = {"det": ("D", "CLK", "Q"), "dff": ("D", "CLK", "Q"), "latch": ("D", "GATE", "Q")}
# Kit stand-ins for development: cell -> (places it may take, extra pin connections).
STAND_INS = {
    "sg13g2_dfrbp_1": ({"det", "dff"}, {"RESET_B": "one"}),
    "sg13g2_dlhq_1": ({"latch"}, {}),
}
SHIFT_BITS, COUNT_BITS = 8, 4


class BlockError(ValueError):
    pass


def library_pins(lib_dir: Path = LIB_DIR) -> dict[str, set[str]]:
    """Cell name -> signal pin names of every cell in the typical-corner Liberty of lib/."""
    libs = sorted(lib_dir.glob("*_typ_*.lib"))
    if not libs:
        raise BlockError(f"no typical-corner Liberty (*_typ_*.lib) in {lib_dir}")
    cells: dict[str, set[str]] = {}
    for lib in libs:
        current = None
        for line in lib.read_text().splitlines():
            if m := re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line):
                current = cells.setdefault(m.group(1), set())
            elif current is not None and (m := re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)):
                current.add(m.group(1))
    return cells


class Netlist:
    def __init__(self, lib: dict[str, set[str]]):
        self.lib = lib
        self.lines: list[str] = []
        self.wires: list[str] = []
        self.uses_one = False

    def wire(self, *names: str) -> None:
        self.wires += names

    def cell(self, master: str, name: str, **conns: str) -> None:
        body = ", ".join(f".{p}({n})" for p, n in conns.items())
        self.lines.append(f"  {master} {name} ({body});")

    def clocked(self, place: str, master: str, name: str, d: str, clk: str, q: str) -> None:
        """One storage cell in a place of kind ``place`` (det, dff, latch)."""
        pin_d, pin_clk, pin_q = PINS[place]
        conns = {pin_d: d, pin_clk: clk, pin_q: q}
        if master in self.lib:
            missing = {pin_d, pin_clk, pin_q} - self.lib[master]
            if missing:
                raise BlockError(f"{master} (instance {name}) has no pin(s) {', '.join(sorted(missing))} "
                                 f"in lib/; a {place} place needs {', '.join(PINS[place])}")
        elif master in STAND_INS:
            places, extra = STAND_INS[master]
            if place not in places:
                raise BlockError(f"kit stand-in {master} cannot take a {place} place (instance {name})")
            conns.update(extra)
            self.uses_one |= "one" in extra.values()
        else:
            raise BlockError(f"{master} (instance {name}) is neither in lib/*.lib nor a kit stand-in "
                             f"({', '.join(STAND_INS)})")
        self.cell(master, name, **conns)


def build(description: dict, lib: dict[str, set[str]]) -> str:
    design = description.get("design", "avant_block")
    shift, counter = description.get("shift", []), description.get("counter", [])
    if len(shift) != SHIFT_BITS or len(counter) != COUNT_BITS:
        raise BlockError(f"{DESCRIPTION.name}: need {SHIFT_BITS} shift stages and {COUNT_BITS} counter "
                         f"bits, got {len(shift)} and {len(counter)}")
    n = Netlist(lib)

    # Shift register: q[i] takes q[i-1] at both clock edges.
    for i, master in enumerate(shift):
        n.clocked("det", master, f"shift_{i}", "din" if i == 0 else f"q[{i - 1}]", "clk", f"q[{i}]")

    # Counter: count[i] takes (count + 1)[i] & rst_n at the rising clock edge.
    n.wire("clk_n", *(f"inc_{i}" for i in range(COUNT_BITS)), *(f"next_{i}" for i in range(COUNT_BITS)),
           "carry_1", "carry_2")
    n.cell("sg13g2_inv_1", "count_inc_0", A="count[0]", Y="inc_0")
    n.cell("sg13g2_xor2_1", "count_inc_1", A="count[1]", B="count[0]", X="inc_1")
    n.cell("sg13g2_and2_1", "count_carry_1", A="count[1]", B="count[0]", X="carry_1")
    n.cell("sg13g2_xor2_1", "count_inc_2", A="count[2]", B="carry_1", X="inc_2")
    n.cell("sg13g2_and3_1", "count_carry_2", A="count[2]", B="count[1]", C="count[0]", X="carry_2")
    n.cell("sg13g2_xor2_1", "count_inc_3", A="count[3]", B="carry_2", X="inc_3")
    for i in range(COUNT_BITS):
        n.cell("sg13g2_and2_1", f"count_reset_{i}", A=f"inc_{i}", B="rst_n", X=f"next_{i}")
    uses_latches = False
    for i, bit in enumerate(counter):
        if set(bit) == {"dff"}:
            n.clocked("dff", bit["dff"], f"count_{i}", f"next_{i}", "clk", f"count[{i}]")
        elif set(bit) == {"master", "slave"}:
            uses_latches = True
            n.wire(f"count_mid_{i}")
            n.clocked("latch", bit["master"], f"count_{i}_master", f"next_{i}", "clk_n", f"count_mid_{i}")
            n.clocked("latch", bit["slave"], f"count_{i}_slave", f"count_mid_{i}", "clk", f"count[{i}]")
        else:
            raise BlockError(f"{DESCRIPTION.name}: counter bit {i} must be {{dff}} or {{master, slave}}, "
                             f"got {bit}")
    if uses_latches:  # the masters' clock
        n.cell("sg13g2_inv_1", "clk_inv", A="clk", Y="clk_n")
    else:
        n.wires.remove("clk_n")
    if n.uses_one:
        n.wire("one")
        n.cell("sg13g2_tiehi", "tie_one", L_HI="one")

    head = [
        f"// {design}: eight-bit dual-edge shift register and four-bit counter.",
        f"// Generated by block/netlist.py from block/block.toml; edit those, not this file.",
        f"module {design} (clk, rst_n, din, q, count);",
        "  input clk, rst_n, din;",
        f"  output [{SHIFT_BITS - 1}:0] q;",
        f"  output [{COUNT_BITS - 1}:0] count;",
        *(f"  wire {w};" for w in n.wires),
        "",
    ]
    return "\n".join(head + n.lines + ["endmodule", ""])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-d", "--description", type=Path, default=DESCRIPTION)
    ap.add_argument("-o", "--output", type=Path, default=NETLIST)
    args = ap.parse_args(argv)
    try:
        description = tomllib.loads(args.description.read_text())
        text = build(description, library_pins())
    except (OSError, tomllib.TOMLDecodeError, BlockError) as exc:
        print(f"netlist: {exc}", file=sys.stderr)
        return 1
    tmp = args.output.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

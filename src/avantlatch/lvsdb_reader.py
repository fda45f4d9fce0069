"""Read a KLayout ``.lvsdb`` and print its cross-reference as JSON.

Run as a script by kit.KLAYOUT_PYTHON (the only interpreter with the klayout module):
    $PYTHON_EXE lvsdb_reader.py X.lvsdb
Output: {"circuits": [{"layout", "schematic", "status", "schematic_ports", "pins", "nets", "devices",
"subcircuits"}]} where "schematic_ports" are the schematic circuit's pins in the order of its
.subckt line as the deck read it, "pins" holds every pin pair (KLayout pairs pins by topology, not
by name or place: the caller checks names and order) and the other lists only the pairs that are
not a plain Match (so they stay short).
Standard library and klayout only: this file is not imported by the avantlatch package.
"""
import json
import sys

import klayout.db as db


def _name(obj) -> str | None:
    if obj is None:
        return None
    if hasattr(obj, "expanded_name"):
        return obj.expanded_name()
    return obj.name


def _device_detail(pair) -> str:
    """Class and W/L of both sides, so a parameter mismatch is readable."""
    sides = []
    for dev in (pair.first(), pair.second()):
        if dev is None:
            sides.append("-")
            continue
        cls = dev.device_class()
        params = {p.name: dev.parameter(p.name) for p in cls.parameter_definitions()}
        sides.append(f"{cls.name} W={params.get('W', 0):.4g} L={params.get('L', 0):.4g}")
    return " vs ".join(sides)


def read(path: str) -> dict:
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    circuits = []
    for cp in xref.each_circuit_pair():
        entry = {"layout": _name(cp.first()), "schematic": _name(cp.second()),
                 "status": str(cp.status()),
                 "schematic_ports": None if cp.second() is None else [p.name() for p in cp.second().each_pin()],
                 "pins": [], "nets": [], "devices": [], "subcircuits": []}
        for kind, each in (("pins", xref.each_pin_pair), ("nets", xref.each_net_pair),
                           ("devices", xref.each_device_pair),
                           ("subcircuits", xref.each_subcircuit_pair)):
            for pair in each(cp):
                status = str(pair.status())
                if status == "Match" and kind != "pins":
                    continue
                item = {"layout": _name(pair.first()), "schematic": _name(pair.second()),
                        "status": status}
                if kind == "devices":
                    item["detail"] = _device_detail(pair)
                entry[kind].append(item)
        circuits.append(entry)
    return {"circuits": circuits}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lvsdb_reader.py X.lvsdb")
    json.dump(read(sys.argv[1]), sys.stdout, indent=1)

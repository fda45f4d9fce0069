"""Read a KLayout ``.lvsdb`` and print its cross-reference as JSON.

Run as a script by kit.KLAYOUT_PYTHON (the only interpreter with the klayout module):
    $PYTHON_EXE lvsdb_reader.py X.lvsdb
Output: {"circuits": [{"layout", "schematic", "status", "schematic_ports", "pins", "nets", "devices",
"subcircuits", "netlists"}]} where "schematic_ports" are the schematic circuit's pins in the order of
its .subckt line as the deck read it, "pins" holds every pin pair (KLayout pairs pins by topology,
not by name or place: the caller checks names and order) and "nets", "devices" and "subcircuits"
only the pairs that are not a plain Match (so they stay short).

"netlists" is written only for a circuit pair that does not match (it is null otherwise, so that a
block's top circuit costs nothing): both sides' devices with their class, W, L, place and the net
on each terminal, and every device and net pair, which is what lvs_explain.explain reads to say
which net is split or joined and which device differs.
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


def _params(dev) -> dict:
    cls = dev.device_class()
    return {p.name: dev.parameter(p.name) for p in cls.parameter_definitions()}


def _device_detail(pair) -> str:
    """Class and W/L of both sides, so a parameter mismatch is readable."""
    sides = []
    for dev in (pair.first(), pair.second()):
        if dev is None:
            sides.append("-")
            continue
        params = _params(dev)
        sides.append(f"{dev.device_class().name} W={params.get('W', 0):.4g} L={params.get('L', 0):.4g}")
    return " vs ".join(sides)


def _device(dev) -> dict:
    params, at = _params(dev), dev.trans.disp
    terminals = {}
    for t in dev.device_class().terminal_definitions():
        net = dev.net_for_terminal(t.id())
        terminals[t.name] = _name(net)
    return {"class": dev.device_class().name, "W": round(params.get("W", 0.0), 6),
            "L": round(params.get("L", 0.0), 6), "at": [round(at.x, 4), round(at.y, 4)], "terminals": terminals}


def _netlist(devices) -> dict:
    """One side's devices by name, taken from the device pairs (an unpaired device is a pair with
    nothing on the other side). Only the pairs' Device objects are used: with this klayout a net's
    terminal references and the circuit's own device iterator give objects that read as zero or
    corrupt the heap once the netlist is freed."""
    return {_name(dev): _device(dev) for dev in devices if dev is not None}


def read(path: str) -> dict:
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    circuits = []
    for cp in xref.each_circuit_pair():
        status = str(cp.status())
        entry = {"layout": _name(cp.first()), "schematic": _name(cp.second()),
                 "status": status,
                 "schematic_ports": None if cp.second() is None else [p.name() for p in cp.second().each_pin()],
                 "pins": [], "nets": [], "devices": [], "subcircuits": [], "netlists": None}
        for kind, each in (("pins", xref.each_pin_pair), ("nets", xref.each_net_pair),
                           ("devices", xref.each_device_pair),
                           ("subcircuits", xref.each_subcircuit_pair)):
            for pair in each(cp):
                pair_status = str(pair.status())
                if pair_status == "Match" and kind != "pins":
                    continue
                item = {"layout": _name(pair.first()), "schematic": _name(pair.second()),
                        "status": pair_status}
                if kind == "devices":
                    item["detail"] = _device_detail(pair)
                entry[kind].append(item)
        if status not in ("Match", "MatchWithWarning"):
            device_pairs = list(xref.each_device_pair(cp))
            entry["netlists"] = {
                "layout": _netlist(p.first() for p in device_pairs),
                "schematic": _netlist(p.second() for p in device_pairs),
                "device_pairs": [[_name(p.first()), _name(p.second())] for p in device_pairs],
                "net_pairs": [[_name(p.first()), _name(p.second())] for p in xref.each_net_pair(cp)],
            }
        circuits.append(entry)
    return {"circuits": circuits}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: lvsdb_reader.py X.lvsdb")
    json.dump(read(sys.argv[1]), sys.stdout, indent=1)

"""What an LVS mismatch is, in words a student can act on, from the cross-reference the kit's deck
writes (the ``.lvsdb``, as lvsdb_reader.py gives it).

KLayout's own verdict names circuits and statuses ("NoMatch"); the detail is in which device of the
layout it paired with which of the schematic. Through those pairs every layout terminal has a
schematic twin, and the nets on the two sides can be set beside each other:

- a schematic net whose terminals lie on two or more layout nets is **split** (an open);
- a layout net whose terminals belong to two or more schematic nets **joins** them (a short);
- anything tangled more than that is listed terminal by terminal: the terminals that moved, where
  every layout net involved bears its schematic twin's name, else every layout net's terminals;
- a device pair whose class, W or L differ is named with both values;
- a device with no twin is named with its class, size and nets (and, in the layout, its place).

Devices are named as the schematic's SPICE file names them (the kit's deck drops the element letter:
``MN_I1`` is read as ``N_I1``); a layout device by its schematic twin, or by class, size and place
when it has none. Terminal lists are cut at ``TERMINALS_SHOWN`` per net.
"""
from __future__ import annotations

import re

import networkx as nx

TERMINALS_SHOWN = 8
SIZE_DIGITS = 4          # um: the lvsdb's W and L carry float noise below 1e-6
SWAPPABLE = ("S", "D")   # MOS source and drain: the deck pairs them either way round


def _is_mos(cls: str) -> bool:
    return cls.endswith(("nmos", "pmos"))


def spice_name(name: str, cls: str) -> str:
    """The schematic device's name as written in the SPICE file (the element letter back in front)."""
    return f"M{name}" if _is_mos(cls) and not name.upper().startswith("M") else name


def _net(name: str | None) -> str:
    return "an unnamed net" if name is None or name.startswith("$") else name


def _size(dev: dict) -> str:
    return f"{dev['class']} W={round(dev['W'], SIZE_DIGITS):g} L={round(dev['L'], SIZE_DIGITS):g}"


def _natural(text: str) -> tuple:
    """Sort key: MN5 before MN10, and a named net before an unnamed one ($12)."""
    return (text.startswith("$"), [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", text)])


def _terminal_list(terms: list[str]) -> str:
    terms = sorted(terms, key=_natural)
    more = len(terms) - TERMINALS_SHOWN
    return ", ".join(terms[:TERMINALS_SHOWN]) + (f" and {more} more" if more > 0 else "")


def _in_order(pieces) -> list[str]:
    """The (layout net, text) pieces of a message, texts in a fixed order: named nets first, by name,
    then the unnamed ones by what they hold (KLayout numbers unnamed nets differently from run to run)."""
    return [text for _, text in sorted(pieces, key=lambda p: (p[0].startswith("$"), "" if p[0].startswith("$")
                                                                  else _natural(p[0]), _natural(p[1])))]


def _orientation(ldev: dict, sdev: dict, net_twin: dict) -> dict:
    """Layout terminal -> schematic terminal for one device pair: straight, or with source and
    drain exchanged when that makes more of the terminals' nets agree with the deck's net pairs."""
    straight = {t: t for t in ldev["terminals"]}
    if not (_is_mos(ldev["class"]) and all(t in ldev["terminals"] for t in SWAPPABLE)):
        return straight
    swapped = dict(straight, S="D", D="S")

    def agree(mapping):
        return sum(net_twin.get(ldev["terminals"][lt]) == sdev["terminals"].get(st) for lt, st in mapping.items())

    return swapped if agree(swapped) > agree(straight) else straight


def _one_side(schematic_name: str | None, dev: dict) -> str:
    """A device with no twin: a schematic one by its name, a layout one by its place; both with
    their size and nets."""
    nets = ", ".join(f"{t}={_net(n)}" for t, n in sorted(dev["terminals"].items()))
    if schematic_name is not None:
        return f"device {spice_name(schematic_name, dev['class'])} ({_size(dev)}; {nets}): in the schematic, not in the layout"
    return (f"device {_size(dev)} at ({dev['at'][0]:g}, {dev['at'][1]:g}) um ({nets}): in the layout, "
            f"not in the schematic")


def explain(netlists: dict) -> list[str]:
    """Lines naming each difference between the two sides of one circuit pair (``netlists`` as
    lvsdb_reader.py writes it for a circuit that does not match)."""
    layout, schematic = netlists["layout"], netlists["schematic"]
    net_twin = {l: s for l, s in netlists["net_pairs"] if l is not None and s is not None}
    lines: list[str] = []
    wiring = nx.Graph()
    for lname, sname in netlists["device_pairs"]:
        if lname is None or sname is None:
            lines.append(_one_side(sname, schematic[sname]) if lname is None else _one_side(None, layout[lname]))
            continue
        ldev, sdev = layout[lname], schematic[sname]
        name = spice_name(sname, sdev["class"])
        if ldev["class"] != sdev["class"]:
            lines.append(f"device {name}: {sdev['class']} in the schematic, {ldev['class']} in the layout")
        for key in ("W", "L"):
            want, have = round(sdev[key], SIZE_DIGITS), round(ldev[key], SIZE_DIGITS)
            if want != have:
                lines.append(f"device {name} ({sdev['class']}): {key} {want:g} um in the schematic, "
                             f"{have:g} um in the layout")
        for lt, st in _orientation(ldev, sdev, net_twin).items():
            lnet, snet = ldev["terminals"][lt], sdev["terminals"].get(st)
            if lnet is None or snet is None:
                continue
            wiring.add_edge(("s", snet), ("l", lnet))
            wiring.edges[("s", snet), ("l", lnet)].setdefault("terms", []).append(f"{name}.{st}")
    def terms_on(node):
        """Every terminal on one net of either side, whatever net it meets on the other."""
        return [t for nbr in wiring[node] for t in wiring.edges[node, nbr]["terms"]]

    nets = []
    for part in nx.connected_components(wiring):
        s_nets = sorted((n for side, n in part if side == "s"), key=_natural)
        l_nets = sorted((n for side, n in part if side == "l"), key=_natural)
        if len(s_nets) == 1 and len(l_nets) == 1:
            continue
        if len(s_nets) == 1:
            pieces = "; ".join(_in_order((l, f"{_net(l)} holds {_terminal_list(terms_on(('l', l)))}") for l in l_nets))
            nets.append(f"net {s_nets[0]}: split in the layout into {len(l_nets)} nets ({pieces})")
        elif len(l_nets) == 1:
            pieces = "; ".join(f"{s}'s {_terminal_list(terms_on(('s', s)))}" for s in s_nets)
            nets.append(f"net {' and '.join(s_nets)}: joined in the layout into one net, {_net(l_nets[0])} ({pieces})")
        elif all(net_twin.get(l, "").lower() == l.lower() for l in l_nets):
            # every layout net here carries its schematic twin's name: name the terminals that moved
            moved = sorted(((t, l, s) for s in s_nets for l in l_nets if wiring.has_edge(("l", l), ("s", s)) and s.lower() != l.lower()
                            for t in wiring.edges[("l", l), ("s", s)]["terms"]), key=lambda m: _natural(m[0]))
            said = "; ".join(f"{t} is on {l} where the schematic has it on {s}" for t, l, s in moved)
            nets.append(f"net {' and '.join(s_nets)}: wired otherwise in the layout: {said}")
        else:
            pieces = "; ".join(_in_order(
                (l, f"{_net(l)} holds " + ", ".join(f"{_terminal_list(wiring.edges[('l', l), ('s', s)]['terms'])} of {s}"
                                                   for s in s_nets if wiring.has_edge(("l", l), ("s", s))))
                for l in l_nets))
            nets.append(f"net {' and '.join(s_nets)}: wired otherwise in the layout ({pieces})")
    return sorted(lines) + sorted(nets)

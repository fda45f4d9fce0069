"""Parasitic (RC) extraction with Magic and the kit's magicrc, into an ngspice-ready subckt.

``extract`` runs Magic in a work folder ``out_dir/<cell>/`` and writes ``out_dir/<cell>_pex.spice``:
the devices as X-calls of sg13_lv_nmos / sg13_lv_pmos (PSP subcircuits), resistor networks from
``extresist`` and every coupling/ground capacitance (``ext2spice cthresh 0``). Magic chooses its own
port order: read it with ``ports()``, never assume the schematic's.

``match_schematic`` proves an extraction faithful: with the resistors collapsed, the extracted
netlist must be the schematic's graph (same devices, W, L and connections, ports by name). Fingers
are one device, as the kit's LVS sees them: parallel devices (same model, L, gate, bulk and
source/drain nets) count once with their widths summed, on both sides.
"""
from __future__ import annotations

import platform
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

import gdstk
import networkx as nx

from avantlatch import kit, tally

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Text layers whose labels name the cell's pins (Metal1.text, Metal2.text).
PIN_TEXT_LAYERS = (kit.LAYERS["Metal1.text"], kit.LAYERS["Metal2.text"])

MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {spice}
quit -noprompt
"""


class PexError(kit.KitError):
    """Extraction ran but its netlist is not a usable model of the cell."""


# ------------------------------------------------------------------------------- netlist reading
def _cards(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined and comments dropped."""
    cards: list[str] = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def _subckt_body(netlist: Path, subckt: str) -> tuple[list[str], list[str]]:
    """(ports, element cards) of ``.subckt subckt`` in ``netlist`` (case-insensitive name)."""
    cards = _cards(Path(netlist).read_text(errors="replace"))
    for i, card in enumerate(cards):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            ports = [w for w in words[2:] if "=" not in w]
            body = []
            for inner in cards[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            break
    raise PexError(f"{netlist} has no complete .subckt {subckt}")


def ports(netlist: Path, subckt: str) -> list[str]:
    """Port names of ``subckt`` in the order of its .subckt line."""
    return _subckt_body(netlist, subckt)[0]


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def spice_number(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def mos_devices(netlist: Path, subckt: str) -> list[dict]:
    """MOSFETs of a subckt, from M-cards (CDL) or X-calls (Magic): terminals, model, W and L in um.

    A device with m=k counts k times (the kit CDL writes m=1 everywhere).
    """
    devices = []
    for card in _subckt_body(netlist, subckt)[1]:
        words = card.split()
        if words[0][0].upper() not in "MX":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        if len(nodes) != 5 or nodes[4].lower() not in MOS_MODELS:
            continue
        d, g, s, b, model = nodes
        device = {"name": words[0], "d": d, "g": g, "s": s, "b": b, "model": model.lower(),
                  "w": round(spice_number(params["w"]) * 1e6, 4),
                  "l": round(spice_number(params["l"]) * 1e6, 4)}
        devices += [device] * int(spice_number(params.get("m", "1")))
    return devices


def element_counts(netlist: Path, subckt: str) -> Counter:
    """How many cards of each kind (first letter: X, R, C, ...) the subckt has."""
    return Counter(card[0].upper() for card in _subckt_body(netlist, subckt)[1])


def devices_on_nets(netlist: Path, subckt: str, merge_resistors: bool) -> list[dict]:
    """MOSFETs with their terminals resolved to nets and parallel fingers merged into one device
    (W summed). With ``merge_resistors`` every R-card's two nodes become one net (parasitic
    networks collapse); a port keeps its name as the net's name."""
    port_names = {p.lower() for p in ports(netlist, subckt)}
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    if merge_resistors:
        for card in _subckt_body(netlist, subckt)[1]:
            words = card.split()
            if words[0][0].upper() == "R":
                a, b = find(words[1].lower()), find(words[2].lower())
                if a != b:  # keep a port name as the representative
                    if a in port_names:
                        parent[b] = a
                    else:
                        parent[a] = b
    merged: dict[tuple, dict] = {}
    for dev in mos_devices(netlist, subckt):
        nets = {t: find(dev[t].lower()) for t in ("d", "g", "s", "b")}
        key = (dev["model"], dev["l"], nets["g"], nets["b"], frozenset((nets["d"], nets["s"])))
        if key in merged:
            merged[key]["w"] = round(merged[key]["w"] + dev["w"], 4)
        else:
            merged[key] = {**dev, **nets}
    return list(merged.values())


def _circuit_graph(netlist: Path, subckt: str, merge_resistors: bool) -> nx.Graph:
    """Bipartite graph: net nodes (ports keep their name) and device nodes labelled model/W/L
    (parallel fingers merged, see ``devices_on_nets``).

    Edges carry the terminal role; source and drain share the role 'sd' (they are interchangeable).
    """
    port_names = {p.lower() for p in ports(netlist, subckt)}
    graph = nx.Graph()
    for i, dev in enumerate(devices_on_nets(netlist, subckt, merge_resistors)):
        node = f"dev{i}"
        graph.add_node(node, label=f"{dev['model']} {dev['w']:g}/{dev['l']:g}")
        for role, terminal in (("g", "g"), ("b", "b"), ("sd", "d"), ("sd", "s")):
            net = dev[terminal]
            graph.add_node(f"net:{net}", label=f"port {net}" if net in port_names else "net")
            if graph.has_edge(node, f"net:{net}"):  # drain and source on one net
                graph.edges[node, f"net:{net}"]["role"] += "+" + role
            else:
                graph.add_edge(node, f"net:{net}", role=role)
    return graph


def match_schematic(extracted: Path, cell: str, schematic: Path) -> list[str]:
    """Differences between an extraction (resistors collapsed) and the schematic; [] if equivalent.

    Compares device count, the multiset of (model, W, L), port names and the full connectivity
    (graph isomorphism with ports fixed by name).
    """
    problems = []
    ext_ports = {p.lower() for p in ports(extracted, cell)}
    sch_ports = {p.lower() for p in ports(schematic, cell)}
    if ext_ports != sch_ports:
        problems.append(f"ports differ: extracted {sorted(ext_ports)} schematic {sorted(sch_ports)}")
    ext = Counter((d["model"], d["w"], d["l"]) for d in devices_on_nets(extracted, cell, True))
    sch = Counter((d["model"], d["w"], d["l"]) for d in devices_on_nets(schematic, cell, False))
    if ext != sch:
        problems.append(f"devices differ: only extracted {dict(ext - sch)}, only schematic {dict(sch - ext)}")
    if not problems:
        same = nx.is_isomorphic(_circuit_graph(extracted, cell, True), _circuit_graph(schematic, cell, False),
                                node_match=lambda a, b: a["label"] == b["label"],
                                edge_match=lambda a, b: sorted(a["role"].split("+")) == sorted(b["role"].split("+")))
        if not same:
            problems.append("connectivity differs (no isomorphism with ports fixed by name)")
    return problems


# ------------------------------------------------------------------------------------ extraction
def pin_labels(gds: Path, cell: str) -> set[str]:
    """Names of the pins of ``cell``: text labels that sit on a pin shape (a label elsewhere names
    an internal net)."""
    from .views.lef import gds_pins

    lib = gdstk.read_gds(str(gds))
    if cell not in {c.name for c in lib.cells}:
        raise kit.KitError(f"cell {cell!r} is not in {gds}")
    return set(gds_pins(gds, cell))


def check_extraction(netlist: Path, cell: str, labels: set[str]) -> None:
    """Raise PexError naming the cell unless the netlist is a usable RC model of it."""
    try:
        port_set = {p.lower() for p in ports(netlist, cell)}
    except (OSError, PexError) as exc:
        raise PexError(f"extraction of {cell}: {exc}") from exc
    missing = sorted(lab for lab in labels if lab.lower() not in port_set)
    models = Counter(d["model"] for d in mos_devices(netlist, cell))
    kinds = element_counts(netlist, cell)
    faults = []
    if missing:
        faults.append(f"pin labels not ports: {missing}")
    faults += [f"no {m}" for m in MOS_MODELS if not models[m]]
    faults += [f"no {k} elements" for k in "RC" if not kinds[k]]
    if faults:
        raise PexError(f"extraction of {cell} ({netlist}) is not usable: {'; '.join(faults)}")


def extract(gds: Path, cell: str, out_dir: Path) -> Path:
    """Magic RC extraction of ``cell``; returns ``out_dir/<cell>_pex.spice`` (checked, then renamed)."""
    magic = kit.require_tool("magic")
    # Magic sums coupling capacitance in the order of pointer-keyed tables, so a value now and then
    # prints one unit different in its last digit (measured: 1 run in 8 of al_detff_tglm_1), and
    # the committed views are compared exactly. Addresses repeat only when everything that shapes
    # the heap repeats: no address randomization (setarch -R, util-linux), a fixed environment, a
    # run folder of fixed path length and fixed file names.
    setarch = kit.require_tool("setarch")
    kit.require_file(kit.MAGICRC, "kit magicrc")
    gds = kit.require_file(Path(gds), "layout").resolve()
    labels = pin_labels(gds, cell)
    out_dir = Path(out_dir).resolve()
    work = out_dir / cell
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell}_pex.spice"
    raw.unlink(missing_ok=True)
    log = work / "magic.log"
    env = kit.magic_env(magic)
    with tempfile.TemporaryDirectory(prefix="avant-pex-", dir="/tmp") as run_dir:
        run = Path(run_dir)
        shutil.copyfile(gds, run / "layout.gds")
        (run / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds="layout.gds", cell=cell, spice="out.spice"))
        tally.record("magic", work)
        with open(log, "w") as out:
            proc = subprocess.run([setarch, platform.machine(), "-R", magic, "-dnull", "-noconsole",
                                   "-rcfile", str(kit.MAGICRC), "extract.tcl"],
                                  cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if (run / "out.spice").exists():
            shutil.copyfile(run / "out.spice", raw)
    if proc.returncode != 0 or not raw.exists():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise PexError(f"Magic extraction of {cell} failed (exit {proc.returncode}); log {log}:\n{tail}")
    check_extraction(raw, cell, labels)
    final = out_dir / f"{cell}_pex.spice"
    tmp = final.with_suffix(".spice.tmp")
    tmp.write_text(canonical(raw.read_text()))
    tmp.replace(final)
    return final


def canonical(netlist: str) -> str:
    """The same netlist with its elements in a fixed order and numbered in that order.

    Magic lists parasitic elements in an order that changes from run to run; ngspice's results
    then differ in the last digits. Sorted, the same layout always gives the same simulation."""
    out, body, inside = [], [], False
    for card in _cards(netlist):
        head = card.split()[0].lower() if card.split() else ""
        if head == ".subckt":
            inside = True
            out.append(card)
        elif head == ".ends":
            kinds: dict[str, list[str]] = {}
            for c in body:
                kind, words = c[0].upper(), c.split()[1:]
                if kind in "RC" and len(words) >= 3:   # two-terminal and symmetric: nodes in order
                    words[:2] = sorted(words[:2])
                kinds.setdefault(kind, []).append(" ".join(words))
            for kind in sorted(kinds):
                out += [f"{kind}{k} {rest}" for k, rest in enumerate(sorted(kinds[kind]))]
            out.append(card)
            body, inside = [], False
        elif inside and not card.startswith("*"):
            body.append(card)
        else:
            out.append(card)
    return "\n".join(out) + "\n"

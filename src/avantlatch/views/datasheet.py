"""One-page datasheet of a lab cell: datasheet.md plus the two pictures it shows (layout and a
measured waveform, both SVG written here as plain text), beside the kit cell it is compared with.

    write_datasheet(info, results, kit_results, layout_gds, out_dir, extras)

info: library.CellInfo; results / kit_results: {corner: CellResult} of the cell and of its kit
comparison cell (same benches, kit schematic netlist); extras: {label: text} lab-specific lines.
Everything is rounded and ordered: regenerating from the same results gives the same files.
"""
from __future__ import annotations

import math
from pathlib import Path

import gdstk

from .. import kit
from ..characterize.core import REF_LOAD, REF_SLEW
from ..characterize.spec import CORNERS
from .figures import ARC_NAMES, CONDITIONS, CORNER_ORDER, headline, kit_liberty_headline

KIND_TEXT = {"latch": "D latch: Q follows D while the clock is high and holds while it is low",
             "dff": "D flip-flop: Q takes D at every rising clock edge",
             "detff": "dual-edge-triggered D flip-flop: Q takes D at every rising and every falling clock edge"}

# Layers drawn in the layout picture, bottom to top: (kit layer name, fill colour, opacity)
SVG_LAYERS = (("NWell", "#c8e6c9", 0.6), ("Activ", "#4caf50", 0.7), ("GatPoly", "#e53935", 0.7),
              ("Metal1", "#1e88e5", 0.45), ("Cont", "#212121", 0.9), ("Metal2", "#8e24aa", 0.4),
              ("Via1", "#ff9800", 0.9))
SVG_UNIT = 0.005                 # um: layout coordinates written as integers of the kit's 5 nm grid


def _write(path: Path, text: str) -> Path:
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


# --- pictures --------------------------------------------------------------------------------------

def layout_svg(gds: Path, cell: str, width_px: int = 480) -> str:
    """The cell's main layers (merged per layer), the boundary and the pin labels, as SVG."""
    gds = Path(gds)
    if not gds.exists():
        raise FileNotFoundError(f"{gds}: layout not found")
    lib = gdstk.read_gds(str(gds))
    top = next((c for c in lib.cells if c.name == cell), None)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    flat = top.copy(cell + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    u = SVG_UNIT

    def X(x):
        return round((x - x0) / u)

    def Y(y):
        return round((y1 - y) / u)

    w, h = X(x1), Y(y0)
    height_px = round(width_px * h / w)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" viewBox="0 0 {w} {h}" width="{width_px}" '
           f'height="{height_px}">', f"<title>{cell} layout ({', '.join(n for n, _, _ in SVG_LAYERS)})</title>",
           f'<rect width="{w}" height="{h}" fill="#ffffff"/>']
    for name, colour, opacity in SVG_LAYERS:
        layer, dtype = kit.LAYERS[name]
        polys = [p for p in flat.polygons if (p.layer, p.datatype) == (layer, dtype)]
        if not polys:
            continue
        merged = gdstk.boolean(polys, [], "or", precision=1e-3)
        paths = sorted(" ".join(f"{X(x)},{Y(y)}" for x, y in p.points) for p in merged)
        d = " ".join(f"M{pts}Z" for pts in paths)
        out.append(f'<path d="{d}" fill="{colour}" fill-opacity="{opacity}" stroke="none"><title>{name}</title></path>')
    layer, dtype = kit.LAYERS["prBoundary"]
    for p in sorted((p for p in flat.polygons if (p.layer, p.datatype) == (layer, dtype)),
                    key=lambda p: p.points.tolist()):
        pts = " ".join(f"{X(x)},{Y(y)}" for x, y in p.points)
        out.append(f'<polygon points="{pts}" fill="none" stroke="#000000" stroke-width="4"/>')
    font = round(0.25 / u)
    texts = {(X(lb.origin[0]), Y(lb.origin[1]), lb.text) for lb in flat.labels
             if (lb.layer, lb.texttype) in (kit.LAYERS["Metal1.text"], kit.LAYERS["Metal2.text"])}
    for x, y, text in sorted(texts):
        out.append(f'<text x="{x}" y="{y}" font-size="{font}" font-family="sans-serif" text-anchor="middle" '
                   f'fill="#000000">{text}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def waveform_svg(waveform: dict, vdd: float, title: str, width: int = 600, lane: int = 60) -> str:
    """Stacked traces (clock, data, Q) of a CellResult.waveform as SVG polylines with a ns axis."""
    signals = waveform["signals"]
    t_end = max(p[0] for _, pts in signals for p in pts)
    left, right, top, gap = 50, 10, 20, 15
    plot_w = width - left - right
    height = top + len(signals) * (lane + gap) + 25
    sx = plot_w / t_end
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" viewBox="0 0 {width} {height}" width="{width}" '
           f'height="{height}" font-family="sans-serif" font-size="11">', f"<title>{title}</title>",
           f'<rect width="{width}" height="{height}" fill="#ffffff"/>',
           f'<text x="{left}" y="13">{title}</text>']
    colours = ("#1e88e5", "#43a047", "#e53935")
    for i, (name, pts) in enumerate(signals):
        y0 = top + i * (lane + gap) + lane                # 0 V of this lane
        sy = lane / vdd
        out.append(f'<text x="5" y="{y0 - lane / 2 + 4:.0f}">{name}</text>')
        out.append(f'<line x1="{left}" y1="{y0}" x2="{width - right}" y2="{y0}" stroke="#bdbdbd"/>')
        line = " ".join(f"{left + t * sx:.1f},{y0 - v * sy:.1f}" for t, v in pts)
        out.append(f'<polyline points="{line}" fill="none" stroke="{colours[i % 3]}" stroke-width="1.5"/>')
    y_axis = top + len(signals) * (lane + gap)
    step = _nice_step(t_end / 8)
    k = 0
    while k * step <= t_end + 1e-9:
        x = left + k * step * sx
        out.append(f'<line x1="{x:.1f}" y1="{top}" x2="{x:.1f}" y2="{y_axis}" stroke="#eeeeee"/>')
        out.append(f'<text x="{x:.1f}" y="{y_axis + 12}" text-anchor="middle">{k * step:g}</text>')
        k += 1
    out.append(f'<text x="{width - right}" y="{y_axis + 24}" text-anchor="end">ns</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def _nice_step(x: float) -> float:
    """The smallest of 1, 2, 5 x 10^n that is at least x."""
    e = 10.0 ** math.floor(math.log10(x))
    return next(round(m * e, 9) for m in (1, 2, 5, 10) if m * e >= x)


# --- the page --------------------------------------------------------------------------------------

def _f(x, nd=1) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def _rf(d: dict | None, nd=1) -> str:
    return "-" if not d else f"{_f(d.get('rise'), nd)} / {_f(d.get('fall'), nd)}"


def _corner_label(name: str) -> str:
    c = CORNERS[name]
    return f"{name} ({c.vdd:.2f} V, {c.temp:g} C)"


def _rows(info, ours: dict, theirs: dict, liberty: dict) -> list[list[str]]:
    """Table rows: figure, conditions, then per corner: this cell, kit (same benches), kit Liberty."""
    rows = []

    def add(label, cond, fn):
        cells = [label, cond]
        for corner in CORNER_ORDER:
            cells += [fn(ours.get(corner)), fn(theirs.get(corner)), fn(liberty.get(corner))]
        rows.append(cells)

    ck = f"slew {REF_SLEW} ns, load {REF_LOAD} pF"
    arcs = [a for a in ARC_NAMES if any(h and a in h["ck_q_ps"] for h in (*ours.values(), *theirs.values()))]
    for arc in arcs:
        add(f"{ARC_NAMES[arc]} rise / fall, ps", ck, lambda h, a=arc: _rf(h and h["ck_q_ps"].get(a)))
    edges = sorted({e for h in (*ours.values(), *theirs.values()) if h for e in h["setup_ps"]}, reverse=True)
    for check in ("setup", "hold"):
        for edge in edges:
            add(f"{check} ({edge} clock edge), D rise / fall, ps", f"slews {REF_SLEW} ns",
                lambda h, c=check, e=edge: _rf(h and h[f"{c}_ps"].get(e)))
    add("max clock / data rate, MHz / Mb/s", "PRBS7, load 0.0234 pF",
        lambda h: "-" if not h or "toggle" not in h else
        f"{'>= ' if h['toggle']['at_least'] else ''}{_f(h['toggle']['clock_mhz'], 0)} / {_f(h['toggle']['data_mbps'], 0)}")
    for key, label in (("vdd_fj_per_cycle", "clock energy from VDD, fJ/cycle"),
                       ("clock_source_fj_per_cycle", "clock energy from the clock source, fJ/cycle")):
        add(label, "100 MHz, 25 % data activity",
            lambda h, k=key: "-" if not h or "energy_25pct" not in h else _f(h["energy_25pct"][k], 2))
    for pin in (info.clock, info.data):
        add(f"{pin} capacitance, fF", "mean of rise and fall",
            lambda h, p=pin: "-" if not h else _f(h["pin_cap_ff"].get(p) or _kit_pin(h, p), 2))
    add("leakage, pW", "mean over the static states", lambda h: "-" if not h else _f(h["leakage_pw"], 1))
    return rows


def _kit_pin(h: dict, pin: str):
    """The kit cell's own clock pin may be called CLK or GATE: take its clock pin capacitance."""
    caps = h["pin_cap_ff"]
    if pin in caps:
        return caps[pin]
    others = [p for p in caps if p not in ("D",)]
    return caps[others[0]] if pin not in ("D",) and others else None


def datasheet_markdown(info, results: dict, kit_results: dict, extras: dict, pictures: dict) -> str:
    ours = {c: headline(results[c]) for c in CORNER_ORDER if c in results}
    theirs = {c: headline(kit_results[c]) for c in CORNER_ORDER if c in kit_results}
    any_kit = next(iter(kit_results.values()))
    liberty = {}
    for c in CORNER_ORDER:
        try:
            liberty[c] = kit_liberty_headline(info.compare, c, any_kit.clock, any_kit.data, any_kit.kind)
        except (kit.KitError, KeyError):
            pass
    first = next(iter(results.values()))
    area, kit_area = first.area, any_kit.area
    lines = [f"# {info.name}", "",
             f"{info.summary}. Lab `{info.lab}`. Generated by the flow (`avantlatch.views.datasheet`) from the "
             "characterization of the extracted netlist; do not edit.", "",
             f"Function: {KIND_TEXT[first.kind]} (clock pin {info.clock}).", "",
             f"Pins: {info.data} (data input), {info.clock} (clock input), {info.output} (output), VDD, VSS.", "",
             f"Area: {area:.2f} um2 ({area / kit_area:.2f} x {info.compare}, {kit_area:.2f} um2).", "",
             f"Compared with the kit cell {info.compare}, simulated from the kit's schematic netlist with the "
             "very same benches (\"kit\"), and the kit's own Liberty values where it has them (\"kit Liberty\"; "
             "the kit's setup/hold criterion is not published, its values can differ at the same point).", "",
             f"![layout of {info.name}]({pictures['layout']})", "",
             f"![{info.name}: {first.waveform.get('conditions', '')}]({pictures['waveform']})", ""]
    head = ["figure", "conditions"]
    for c in CORNER_ORDER:
        head += [f"{info.name} {c}", f"kit {c}", f"kit Liberty {c}"]
    lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for row in _rows(info, ours, theirs, liberty):
        lines.append("| " + " | ".join(row) + " |")
    lines += ["", "Corners: " + "; ".join(_corner_label(c) for c in CORNER_ORDER) + ".", "",
              "Conditions:", ""]
    lines += [f"- {k}: {v}" for k, v in CONDITIONS.items() if k != "pin_cap"]
    if extras:
        lines += ["", "## Lab notes", ""]
        lines += [f"- {label}: {text}" for label, text in extras.items()]
    return "\n".join(lines) + "\n"


def write_datasheet(info, results: dict, kit_results: dict, layout_gds: Path, out_dir: Path,
                    extras: dict | None = None) -> Path:
    """<out_dir>/datasheet.md, <cell>_layout.svg and <cell>_waveform.svg; returns the .md path."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    typ = results.get("typ") or next(iter(results.values()))
    if not typ.waveform:
        raise ValueError(f"{info.name}: the characterization result carries no waveform (re-run characterize)")
    pictures = {"layout": f"{info.name}_layout.svg", "waveform": f"{info.name}_waveform.svg"}
    page = datasheet_markdown(info, results, kit_results, dict(extras or {}), pictures)
    layout = layout_svg(layout_gds, info.name)
    wave = waveform_svg(typ.waveform, typ.voltage,
                        f"{info.name}, {typ.corner}: {typ.waveform['conditions']}")
    _write(out_dir / pictures["layout"], layout)
    _write(out_dir / pictures["waveform"], wave)
    return _write(out_dir / "datasheet.md", page)

"""Liberty view: write_liberty(results, corner, path) from CellResults of one corner, and a reader
(parse_liberty) for checking a Liberty file against a cell."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from ..characterize.spec import CORNERS, Corner

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"
# Decimals written (regenerating from the same results gives the same text; no dates)
PREC = {"time": 5, "cap": 6, "energy": 6, "leak": 3}
CONSTRAINT_TEMPLATE = "CONSTRAINT_{n}x{n}"

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def library_name(corner: Corner) -> str:
    return f"avant_latch_{corner.liberty_suffix}"


def _fmt(x: float, decimals: int) -> str:
    text = f"{x:.{decimals}f}"
    return "0" if float(text) == 0 else text.rstrip("0").rstrip(".") if "." in text else text


def _row(values, decimals) -> str:
    return ", ".join(_fmt(v, decimals) for v in values)


def _table(rows, decimals, indent=12) -> str:
    lines = [" " * indent + f'"{_row(r, decimals)}"' for r in rows]
    return ", \\\n".join(lines)


def _caps(cap: dict) -> list[str]:
    c = PREC["cap"]
    return [f"capacitance : {_fmt(cap['capacitance'], c)};",
            f"rise_capacitance : {_fmt(cap['rise_capacitance'], c)};",
            f"rise_capacitance_range ({_row(cap['rise_capacitance_range'], c)});",
            f"fall_capacitance : {_fmt(cap['fall_capacitance'], c)};",
            f"fall_capacitance_range ({_row(cap['fall_capacitance_range'], c)});"]


def _comment(r) -> str:
    text = f"{r.kind}; " + "; ".join(r.notes)
    return text.replace('"', "'").replace("\\", "/")


def _cell(r) -> dict:
    t, e = PREC["time"], PREC["energy"]
    return {
        "name": r.cell, "kind": r.kind, "clock": r.clock, "data": r.data, "output": r.output,
        "comment": _comment(r), "area": _fmt(r.area, 4),
        "leakage": _fmt(r.leakage["cell_leakage_power"], PREC["leak"]),
        "leakage_states": [(s["when"], _fmt(s["value"], PREC["leak"])) for s in r.leakage["states"]],
        "data_caps": _caps(r.pin_capacitance[r.data]), "clock_caps": _caps(r.pin_capacitance[r.clock]),
        "clock_rise_power": _row(r.clock_power["rise"], e), "clock_fall_power": _row(r.clock_power["fall"], e),
        "constraints": [{"timing_type": c.timing_type, "index_1": _row(c.index_1, t), "index_2": _row(c.index_2, t),
                         "rise": _table(c.rise_constraint, t), "fall": _table(c.fall_constraint, t)}
                        for c in r.constraints],
        "arcs": [{"related_pin": a.related_pin, "timing_sense": a.timing_sense, "timing_type": a.timing_type,
                  "cell_rise": _table(a.cell_rise, t), "rise_transition": _table(a.rise_transition, t),
                  "cell_fall": _table(a.cell_fall, t), "fall_transition": _table(a.fall_transition, t)}
                 for a in r.arcs],
    }


def render_liberty(results, corner) -> str:
    corner = CORNERS[corner] if isinstance(corner, str) else corner
    results = sorted(results, key=lambda r: r.cell)
    if not results:
        raise ValueError("no characterization results to write")
    for r in results:
        if r.corner != corner.name:
            raise ValueError(f"{r.cell}: result of corner {r.corner}, library is {corner.name}")
    first = results[0]
    for r in results:
        if r.index_1 != first.index_1 or r.index_2 != first.index_2 or \
                [c.index_1 for c in r.constraints] != [c.index_1 for c in r.constraints[:1]] * len(r.constraints):
            raise ValueError(f"{r.cell}: table indices differ from {first.cell}")
    cindex = first.constraints[0].index_1
    return _env.get_template("liberty.lib.j2").render(
        name=library_name(corner), corner=corner, prec=PREC,
        delay_index_1=_row(first.index_1, PREC["time"]), delay_index_2=_row(first.index_2, PREC["cap"]),
        constraint_template=CONSTRAINT_TEMPLATE.format(n=len(cindex)), constraint_index=_row(cindex, PREC["time"]),
        max_slew=_fmt(max(first.index_1), PREC["time"]), max_load=_fmt(max(first.index_2), PREC["cap"]),
        min_load=_fmt(min(first.index_2), PREC["cap"]), cells=[_cell(r) for r in results])


def write_liberty(results, corner, path: Path) -> Path:
    """One Liberty library of `results` (CellResults of `corner`), written atomically."""
    text = render_liberty(results, corner)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path


# ---- reading a Liberty file (ours, a student's) ---------------------------------------------------
@dataclass
class Group:
    kind: str                  # e.g. "cell", "pin", "timing"
    args: list                 # e.g. ["al_dlat_tg_1"]
    attrs: dict = field(default_factory=dict)     # simple and complex attributes: name -> value(s)
    groups: list = field(default_factory=list)
    line: int = 0              # the line of the text where the group starts (1 = the first)

    def find(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


class LibertyError(ValueError):
    """Text that is not Liberty, found on ``line``; the message starts with it."""

    def __init__(self, line: int, message: str):
        super().__init__(f"line {line}: {message}")
        self.line, self.message = line, message


_TOKEN = re.compile(r'(?:\s|\\\n)*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"\\]+))', re.S)


def _tokens(text: str):
    """(token, line) pairs. A backslash before a newline continues the line: it separates tokens,
    and inside a quoted string it is dropped."""
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            rest = text[pos:]
            if rest.strip():
                skipped = len(rest) - len(rest.lstrip())
                line += text.count("\n", pos, pos + skipped)
                raise LibertyError(line, f"cannot read Liberty near {rest.lstrip()[:40]!r}")
            return
        start = next(m.start(k) for k in range(1, 5) if m.group(k) is not None)
        token_line = line + text.count("\n", pos, start)
        line = token_line + text.count("\n", start, m.end())
        pos = m.end()
        if m.group(1):
            continue
        if m.group(2) is not None:
            yield m.group(2)[1:-1].replace("\\\n", ""), token_line
        else:
            yield m.group(3) or m.group(4), token_line


MAX_DEPTH = 32     # groups within groups, the library's own included: a cell's tables sit five down


def parse_liberty(text: str) -> Group:
    """The group tree of a Liberty text (enough of the syntax for cells, pins and tables); each
    group knows its line, and an error names the line."""
    pairs = list(_tokens(text))
    tokens = [t for t, _ in pairs]
    lines = [n for _, n in pairs]
    pos = 0
    opened: list = []          # groups not yet closed, for the error at the end of the text

    def group_body(g: Group):
        nonlocal pos
        while pos < len(tokens) and tokens[pos] != "}":
            name, at = tokens[pos], lines[pos]
            pos += 1
            if tokens[pos] == ":":
                value = tokens[pos + 1]
                pos += 2
                if pos < len(tokens) and tokens[pos] == ";":
                    pos += 1
                g.attrs[name] = value
            elif tokens[pos] == "(":
                pos += 1
                args = []
                while tokens[pos] != ")":
                    if tokens[pos] != ",":
                        args.append(tokens[pos])
                    pos += 1
                pos += 1
                if pos < len(tokens) and tokens[pos] == "{":
                    if len(opened) >= MAX_DEPTH:
                        raise LibertyError(at, f"groups nested more than {MAX_DEPTH} deep (a library's tables "
                                               f"sit a few groups down)")
                    pos += 1
                    child = Group(name, args, line=at)
                    opened.append(child)
                    group_body(child)
                    if pos >= len(tokens):
                        raise IndexError(pos)
                    opened.pop()
                    pos += 1   # "}"
                    g.groups.append(child)
                else:
                    if pos < len(tokens) and tokens[pos] == ";":
                        pos += 1
                    g.attrs.setdefault(name, []).append(args) if name not in ("index_1", "index_2", "values") \
                        else g.attrs.__setitem__(name, args)
            else:
                raise LibertyError(lines[pos], f"unexpected {tokens[pos]!r} after {name!r}")

    root = Group("root", [])
    try:
        group_body(root)
    except IndexError as exc:
        if opened:     # the innermost group left open is where the missing '}' belongs
            raise LibertyError(opened[-1].line, f"the text ends inside this {opened[-1].kind} group "
                                                f"(a '}}' is missing)") from exc
        raise LibertyError(lines[-1] if lines else 1, "the text ends inside a statement") from exc
    if pos < len(tokens):
        raise LibertyError(lines[pos], "a '}' that closes no group")
    libs = root.find("library")
    if len(libs) != 1:
        raise LibertyError(1, f"expected one library group, found {len(libs)}")
    return libs[0]


def table_values(table: Group) -> tuple[list[float], list[float], list[list[float]]]:
    """(index_1, index_2, values) of a table group, as numbers; a LibertyError (at the table's line)
    for a word that is not a number or a values block whose shape is not that of its indices."""
    def floats(s, what):
        try:
            return [float(v) for v in s.replace(" ", "").split(",") if v]
        except ValueError as exc:
            raise LibertyError(table.line, f"{table.kind} {what}: {exc}") from exc
    idx1 = floats(table.attrs.get("index_1", [""])[0], "index_1")
    idx2 = floats(table.attrs.get("index_2", [""])[0], "index_2")
    rows = [floats(r, "values") for r in table.attrs.get("values", [])]
    shape = [len(r) for r in rows]
    # two indices: a row per index_1 entry of one value per index_2 entry; index_1 alone: one row
    want = [len(idx2)] * len(idx1) if idx2 else [len(idx1)] if idx1 else shape
    if shape != want:
        raise LibertyError(table.line, f"{table.kind}: values of {len(rows)} rows of {sorted(set(shape))} for "
                                       f"{len(idx1)} index_1 by {len(idx2)} index_2 entries")
    return idx1, idx2, rows


def index_point(index_1: list[float], index_2: list[float], x: float, y: float) -> tuple[int, int] | None:
    """(i, j) of the table point at index values (x, y), or None where x or y is not one of them."""
    i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - x))
    j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - y))
    if abs(index_1[i] - x) > 1e-6 * max(1.0, x) or abs(index_2[j] - y) > 1e-6 * max(1.0, y):
        return None
    return i, j

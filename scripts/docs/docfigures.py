#!/usr/bin/env python3
"""Figures in the docs, each tied to the committed file and entry it comes from.

A figure in README.md or docs/*.md is a *marker*: a Markdown link whose text is the figure and
whose title names the entry of the file it links to,

    [0.00365 nW](../lib/yokecells__tt_025C_1v80.lib "cell(<cell>)/cell_leakage_power")
    [`10 ns`](../cells/<cell>/cell.yaml "characterization.settle_ns")
    [7](../reports/<cell>.md "Figures[figure=area_sites,corner=all]/value")
    [4.76 ns](../lib/yokecells__tt_025C_1v80.lib "cell(<cell>)/pin(<output>)/timing[related_pin=<input>]/cell_fall[6,6]")

The link target is a file tracked by git, relative to the document (so the link opens it). The
entry is read with the project's reader of that format and compared with the figure at the
figure's own precision: the figure must be the source value rounded to the figure's last digit
(0.00365 stands for [0.003645, 0.003655]). Entries:

- Liberty (.lib, scripts/sim/liberty.py): group steps `kind`, `kind(name)` or
  `kind[attr=value]` from the library group, separated by `/`, then an attribute
  (`cell_leakage_power`, `area`, `capacitance`, a `value`) or a table group (`cell_rise`, ...)
  with an index `[i,j]`; a last step `min`, `max` or `mean` takes that of every value selected
  (without it exactly one value must be selected). The unit is the library's for that
  attribute (time, capacitance, internal energy, leakage, area), converted to the figure's.
- YAML (.yaml): a key path `a.b[3].c`; the unit is the key's suffix (`_ns`, `_pf`, `_v`,
  `_ua`, `_um`, `_pct`, ...) or ` in <unit>` after the path.
- Markdown tables (.md): `Heading[column=value,...]/column`: the one row of the table under
  that heading whose cells (backticks dropped) match; the number at the start of the cell. The
  unit is the row's `unit` column (its first word) or ` in <unit>` after the entry.

A figure with a unit needs a source with a known unit and the other way round (a count or a
ratio has none on either side).

A YAML file is typed by hand (spec/, cells/<cell>/cell.yaml): what it holds is a setting, never a
measurement, so a marker reading a YAML entry with a measured unit (see below) is written as
code, [`10 ns`](... "a.settle_ns"); one written as a plain figure fails (a figure typed into a
YAML file and quoted as measured has no command that remakes it). Measured figures are read
from the files the project's commands write: Liberty files and the reports.

The rule for figures not written as markers: in the prose of the docs (not in code blocks or
`code spans`), a number followed by a unit of time, power, energy, current, capacitance,
voltage, resistance or frequency, a percentage or a ratio (`1.4x`) is taken to be measured and
must be a marker; so is a number in a table column whose header ends in such a unit
(`| part | wall s |`). Settings,
limits, tolerances and tool options are written as code (`2 ps`, `reltol 1e-5`), best as a
marker naming the file that sets them; a kit rule value carries the rule's name. Lengths in um
(rule values and the geometry derived from them) and counts are outside the rule.

    docfigures.py check [DOC ...]    # every marker against its source, every unmarked figure; exit 1 on any
    docfigures.py update [DOC ...]   # rewrite each marker's figure from its source, keeping its digits
    docfigures.py list [DOC ...]     # every marker with its source value
"""
import argparse
import decimal
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import yaml

REPO = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402  (the project's Liberty reader)


class FigureError(Exception):
    pass


# Units: dimension and SI factor.
UNITS = {}
for _dim, _base, _prefixes in [
        ("time", "s", "fpnum"), ("capacitance", "F", "afpnu"), ("energy", "J", "afpnum"),
        ("power", "W", "fpnum"), ("current", "A", "fpnum"), ("voltage", "V", "um")]:
    UNITS[_base] = (_dim, 1.0)
    for _p in _prefixes:
        UNITS[_p + _base] = (_dim, {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[_p])
UNITS.update({"ohm": ("resistance", 1.0), "kohm": ("resistance", 1e3), "Mohm": ("resistance", 1e6),
              "Hz": ("frequency", 1.0), "kHz": ("frequency", 1e3), "MHz": ("frequency", 1e6),
              "GHz": ("frequency", 1e9), "%": ("fraction", 1e-2), "x": ("ratio", 1.0),
              "um": ("length", 1e-6), "um2": ("area", 1e-12), "um^2": ("area", 1e-12)})
# A YAML key's unit suffix (lower case) -> unit.
KEY_UNITS = {u.lower(): u for u in UNITS if u.isalpha() and u != "x"}
KEY_UNITS.update({"pct": "%"})
# Other spellings of the same units.
for _u in list(UNITS):
    if _u[0] == "u" and _u not in ("um", "um2", "um^2"):
        UNITS["\u00b5" + _u[1:]] = UNITS["\u03bc" + _u[1:]] = UNITS[_u]
    if _u.endswith("ohm"):
        UNITS[_u[:-3] + "\u03a9"] = UNITS[_u]
# Dimensions the unmarked-figure rule covers (lengths are rule values or derived from them).
MEASURED = {"time", "capacitance", "energy", "power", "current", "voltage", "resistance", "frequency",
            "fraction", "ratio"}

# Liberty: the dimension of an attribute or table, and the reader's unit for it.
LIB_DIMS = {"cell_rise": "time", "cell_fall": "time", "rise_transition": "time", "fall_transition": "time",
            "max_transition": "time", "capacitance": "capacitance", "rise_capacitance": "capacitance",
            "fall_capacitance": "capacitance", "max_capacitance": "capacitance", "rise_power": "energy",
            "fall_power": "energy", "cell_leakage_power": "power", "area": "area"}
LIB_UNIT = {"time": "ns", "capacitance": "pF", "energy": "pJ", "power": "nW", "area": "um2"}

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
# A figure: a number and an optional unit, optionally in backticks.
FIGURE = re.compile(rf"^(`?)({NUMBER})(?:\s?(\S+?))?(`?)$")
# A link with a title: [text](target "title").
LINK = re.compile(r'\[([^\]\n]*)\]\(([^)\s]+)\s+"([^"\n]*)"\)')
FENCE = re.compile(r"^```.*?^```[^\n]*$", re.M | re.S)
CODE = re.compile(r"`[^`]+`")
UNMARKED = re.compile(r"(?<![\w.])(" + NUMBER + r")\s?(" + "|".join(
    re.escape(u) for u in sorted((u for u, (d, _) in UNITS.items() if d in MEASURED), key=len, reverse=True))
    + r")(?![\w^])")
AGGREGATES = {"min": min, "max": max, "mean": lambda v: sum(v) / len(v)}


def tracked(repo):
    """Files git tracks in repo (a marker names a committed file)."""
    p = subprocess.run(["git", "ls-files", "-z"], cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    if p.returncode != 0:
        raise FigureError(f"{repo}: git ls-files failed: {p.stderr.decode().strip()}")
    return {pathlib.Path(repo, f).resolve() for f in p.stdout.decode().split("\0") if f}


def _convert(value, src_unit, fig_unit, where):
    if fig_unit == "x":  # a ratio: the source holds a plain number
        fig_unit = None if src_unit is None else fig_unit
    if src_unit is None and fig_unit is None:
        return value
    if src_unit is None:
        raise FigureError(f"{where}: the figure has unit {fig_unit}, its source no known unit (add ' in <unit>')")
    if fig_unit is None:
        raise FigureError(f"{where}: the figure has no unit, its source is in {src_unit}")
    if fig_unit not in UNITS:
        raise FigureError(f"{where}: unknown unit {fig_unit!r}")
    (sd, sf), (fd, ff) = UNITS[src_unit], UNITS[fig_unit]
    if sd != fd:
        raise FigureError(f"{where}: the figure is a {fd} ({fig_unit}), its source a {sd} ({src_unit})")
    return value * sf / ff


def _split_in(entry):
    m = re.fullmatch(r"(.*?)\s+in\s+(\S+)", entry)
    return (m.group(1), m.group(2)) if m else (entry, None)


# ------------------------------------------------------------------------------------ Liberty
_LIBS = {}
STEP = re.compile(r"^(\w+)(?:\(([^()]*)\))?(?:\[([^\]=]+)=([^\]]*)\])?$")


def _lib(path):
    if path not in _LIBS:
        _LIBS[path] = liberty.Library(path)
    return _LIBS[path]


def liberty_entry(path, entry):
    """(values selected, unit) of a Liberty entry (see the module doc)."""
    lib = _lib(path)
    steps = [s.strip() for s in entry.split("/")]
    agg = steps.pop() if steps and steps[-1] in AGGREGATES else None
    if not steps:
        raise FigureError(f"{entry!r}: no attribute")
    leaf = steps.pop()
    groups = [lib.lib]
    parent = "library"
    for s in steps:
        m = STEP.match(s)
        if not m:
            raise FigureError(f"{entry!r}: cannot read step {s!r}")
        kind, name, key, want = m.groups()
        nxt = []
        for g in groups:
            for sub in g.sub(kind, name):
                if key is None or sub.attrs.get(key.strip(), "").strip('"').replace(" ", "") == want.replace(" ", ""):
                    nxt.append(sub)
        if not nxt:
            raise FigureError(f"{path}: no group {s!r} (entry {entry!r})")
        groups, parent = nxt, kind
    m = re.fullmatch(r"(\w+)(?:\[(\d+)\s*,\s*(\d+)\])?", leaf)
    if not m:
        raise FigureError(f"{entry!r}: cannot read {leaf!r}")
    name, i, j = m.groups()
    dim = "power" if (name == "value" and parent == "leakage_power") else LIB_DIMS.get(name)
    if dim is None:
        raise FigureError(f"{entry!r}: {name} has no unit this reader knows")
    scale = {"time": lib.t_scale, "capacitance": lib.c_scale, "energy": lib.e_scale,
             "power": lib.leak_scale, "area": 1.0}[dim]
    values = []
    for g in groups:
        tables = g.sub(name)
        if tables:
            for t in tables:
                tab = lib.table(t, scale)
                if i is None:
                    values += [v for row in tab.values for v in row]
                else:
                    try:
                        values.append(tab.values[int(i)][int(j)])
                    except IndexError:
                        raise FigureError(f"{path}:{t.line}: {name} has no entry [{i},{j}]")
        elif name in g.attrs:
            if i is not None:
                raise FigureError(f"{entry!r}: {name} is an attribute, not a table")
            try:
                values.append(float(g.attrs[name].strip('"')) * scale)
            except ValueError:
                raise FigureError(f"{path}:{g.line}: {name} is not a number")
    if not values:
        raise FigureError(f"{path}: no {name} in {parent} (entry {entry!r})")
    return values, agg, LIB_UNIT[dim]


# ---------------------------------------------------------------------------------------- YAML
def yaml_entry(path, entry):
    entry, unit = _split_in(entry)
    try:
        data = yaml.safe_load(pathlib.Path(path).read_text())
    except yaml.YAMLError as e:
        raise FigureError(f"{path}: not valid YAML: {e}")
    cur = data
    last = None
    for part in entry.split("."):
        m = re.fullmatch(r"([^\[\]]+)((?:\[\d+\])*)", part)
        if not m:
            raise FigureError(f"{entry!r}: cannot read key {part!r}")
        key, idx = m.group(1), [int(x) for x in re.findall(r"\[(\d+)\]", m.group(2))]
        if not isinstance(cur, dict) or key not in cur:
            raise FigureError(f"{path}: no key {key!r} (entry {entry!r})")
        cur, last = cur[key], key
        for n in idx:
            if not isinstance(cur, list) or n >= len(cur):
                raise FigureError(f"{path}: {key} has no item {n} (entry {entry!r})")
            cur = cur[n]
    if isinstance(cur, bool) or not isinstance(cur, (int, float)):
        raise FigureError(f"{path}: {entry!r} is not a number: {cur!r}")
    if unit is None:
        suffix = last.rsplit("_", 1)[-1].lower() if "_" in last else None
        unit = KEY_UNITS.get(suffix)
    return [float(cur)], None, unit


# ------------------------------------------------------------------------------ Markdown tables
def md_tables(path):
    """[(heading, header cells, [(line, cells)])] of a Markdown file."""
    out = []
    heading = ""
    rows = None
    for n, ln in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        h = re.match(r"^#+\s+(.*?)\s*$", ln)
        if h:
            heading, rows = h.group(1), None
            continue
        if ln.startswith("|"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if rows is None:
                rows = []
                out.append((heading, cells, rows))
            elif all(re.fullmatch(r":?-+:?", c) for c in cells):
                continue
            else:
                rows.append((n, cells))
        else:
            rows = None
    return out


def md_entry(path, entry):
    entry, unit = _split_in(entry)
    m = re.fullmatch(r"(.*?)\[([^\]]*)\]/(.+)", entry)
    if not m:
        raise FigureError(f"{entry!r}: want Heading[column=value,...]/column")
    heading, sel, col = m.group(1).strip(), m.group(2), m.group(3).strip()
    want = {}
    for kv in sel.split(","):
        k, _, v = kv.partition("=")
        want[k.strip()] = v.strip()
    clean = lambda s: s.replace("`", "").strip()  # noqa: E731
    found = []
    for head, header, rows in md_tables(path):
        if head != heading:
            continue
        hdr = [clean(h) for h in header]
        if col not in hdr or any(k not in hdr for k in want):
            continue
        for line, cells in rows:
            row = dict(zip(hdr, (clean(c) for c in cells)))
            if all(row.get(k) == v for k, v in want.items()):
                found.append((line, row))
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} rows match {entry!r} (want one)")
    line, row = found[0]
    num = re.match(NUMBER, row[col])
    if not num:
        raise FigureError(f"{path}:{line}: {col} {row[col]!r} is not a number")
    if unit is None and "unit" in row and row["unit"].split():
        first = row["unit"].split()[0]
        unit = first if first in UNITS else None
    return [float(num.group())], None, unit


READERS = {".lib": liberty_entry, ".yaml": yaml_entry, ".yml": yaml_entry, ".md": md_entry}


# ----------------------------------------------------------------------------------- markers
class Marker:
    def __init__(self, doc, line, start, end, text, target, entry):
        self.doc, self.line, self.start, self.end = doc, line, start, end
        self.text, self.target, self.entry = text, target, entry

    @property
    def where(self):
        return f"{self.doc}:{self.line}"


def code_ranges(text):
    """(start, end) of every fenced block and code span: literal text, never a marker."""
    ranges = [m.span() for m in FENCE.finditer(text)]
    blank = FENCE.sub(lambda m: re.sub(r"[^\n]", " ", m.group()), text)
    return ranges + [m.span() for m in CODE.finditer(blank)]


def markers(text, doc="<doc>"):
    out = []
    code = code_ranges(text)
    for m in LINK.finditer(text):
        if any(a <= m.start() < b for a, b in code):
            continue
        line = text.count("\n", 0, m.start()) + 1
        out.append(Marker(doc, line, m.start(), m.end(), m.group(1), m.group(2), m.group(3)))
    return out


def source_value(mk, base, repo, files):
    """The source value of a marker in the figure's unit, and the figure (Decimal, unit, ticks)."""
    fm = FIGURE.match(mk.text.strip())
    if not fm or fm.group(1) != fm.group(4):
        raise FigureError(f"{mk.where}: marker text {mk.text!r} is not a figure (a number and a unit)")
    figure, unit = decimal.Decimal(fm.group(2)), fm.group(3)
    if unit is not None and unit not in UNITS:
        raise FigureError(f"{mk.where}: unknown unit {unit!r} in {mk.text!r}")
    path = (base / mk.target).resolve()
    try:
        path.relative_to(repo.resolve())
    except ValueError:
        raise FigureError(f"{mk.where}: {mk.target} is outside the repository")
    if path not in files:
        raise FigureError(f"{mk.where}: {mk.target} is not a committed file")
    reader = READERS.get(path.suffix)
    if reader is None:
        raise FigureError(f"{mk.where}: no reader for {path.suffix} files ({mk.target})")
    try:
        values, agg, src_unit = reader(str(path), mk.entry)
    except (FigureError, liberty.LibertyError, OSError) as e:
        raise FigureError(f"{mk.where}: {e}")
    if agg is None and len(values) != 1:
        raise FigureError(f"{mk.where}: {mk.entry!r} selects {len(values)} values; add min, max or mean")
    value = AGGREGATES[agg](values) if agg else values[0]
    value = _convert(value, src_unit, unit, mk.where)
    return value, figure, fm


def agrees(figure, value):
    """The figure is the value rounded to the figure's last digit (half a unit of it either way)."""
    half = decimal.Decimal(5).scaleb(figure.as_tuple().exponent - 1)
    return abs(float(figure) - value) <= float(half) * (1 + 1e-9)


def unmarked(text, doc="<doc>"):
    """(line, figure) of every number with a measured unit in prose outside markers and code."""
    blank = lambda m: re.sub(r"[^\n]", " ", m.group())  # noqa: E731
    t = FENCE.sub(blank, text)
    t = LINK.sub(blank, t)
    t = CODE.sub(blank, t)
    out = []
    for m in UNMARKED.finditer(t):
        out.append((t.count("\n", 0, m.start()) + 1, m.group().strip()))
    return sorted(out + _unit_column_figures(t))


def _header_unit(cell):
    words = re.findall(r"[^\s()\[\]]+", cell)
    return words[-1] if words and words[-1] in UNITS and UNITS[words[-1]][0] in MEASURED else None


def _unit_column_figures(t):
    """(line, figure) of every number in a table column whose header ends in a measured unit
    (`| part | wall s |`): the unit is the header's, so each number is a figure."""
    out, units = [], None
    for n, ln in enumerate(t.split("\n"), 1):
        if not ln.lstrip().startswith("|"):
            units = None
            continue
        cells = ln.strip().strip("|").split("|")
        if units is None:
            units = [_header_unit(c) for c in cells]
        elif not all(re.fullmatch(r"\s*:?-+:?\s*", c) for c in cells):
            for c, u in zip(cells, units):
                m = re.search(r"(?<![\w.])" + NUMBER, c) if u else None
                if m:
                    out.append((n, f"{m.group()} ({u}, the column's unit)"))
    return out


def typed_as_measured(mk, fm):
    """The marker reads a hand-typed YAML entry and shows it as a measured figure (no backticks,
    a unit of a measured dimension); fm: its figure as source_value matched it (a known unit or
    none)."""
    unit = fm.group(3)
    return READERS.get(pathlib.Path(mk.target).suffix) is yaml_entry and not fm.group(1) \
        and unit is not None and UNITS[unit][0] in MEASURED


def check_text(text, doc, base, repo=REPO, files=None):
    """Errors of one document's text (doc: its name in messages; base: the folder its links
    are relative to)."""
    files = tracked(repo) if files is None else files
    errors = []
    for mk in markers(text, doc):
        try:
            value, figure, fm = source_value(mk, pathlib.Path(base), pathlib.Path(repo), files)
        except FigureError as e:
            errors.append(str(e))
            continue
        if not agrees(figure, value):
            errors.append(f"{mk.where}: {mk.text} but {mk.target} {mk.entry!r} gives {value:.6g}")
        elif typed_as_measured(mk, fm):
            errors.append(f"{mk.where}: {mk.text} is read from {mk.target}, a file typed by hand: a setting "
                          f"there is written as code ([`{mk.text}`]); a measured figure is read from the file "
                          "the command that measures it writes (a Liberty, a report)")
    for line, fig in unmarked(text, doc):
        errors.append(f"{doc}:{line}: figure {fig!r} names no source: write it as a marker "
                      f"[figure](file \"entry\"), or as `code` if it is a setting")
    return errors


def update_text(text, doc, base, repo=REPO, files=None):
    """The text with each marker's figure rewritten from its source at the figure's digits."""
    files = tracked(repo) if files is None else files
    out, pos, changed = [], 0, []
    for mk in markers(text, doc):
        value, figure, fm = source_value(mk, pathlib.Path(base), pathlib.Path(repo), files)
        if agrees(figure, value):
            continue
        q = decimal.Decimal(repr(value)).quantize(decimal.Decimal(1).scaleb(figure.as_tuple().exponent),
                                                  rounding=decimal.ROUND_HALF_EVEN)
        q = abs(q) if q == 0 else q  # no "-0.000"
        num = f"{q:f}" if "e" not in fm.group(2).lower() else f"{q:e}"
        new = mk.text.replace(fm.group(2), num, 1)
        s = mk.start + 1  # the link text starts after its "["
        out += [text[pos:s], new]
        pos = s + len(mk.text)
        changed.append(f"{mk.where}: {mk.text} -> {new}")
    out.append(text[pos:])
    return "".join(out), changed


def docs(repo=REPO):
    return [repo / "README.md"] + sorted((repo / "docs").glob("*.md"))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["check", "update", "list"])
    ap.add_argument("doc", nargs="*")
    a = ap.parse_args(argv)
    paths = [pathlib.Path(d).resolve() for d in a.doc] or docs()
    files = tracked(REPO)
    bad = 0
    for p in paths:
        rel = os.path.relpath(p, REPO)
        text = p.read_text()
        try:
            if a.command == "check":
                errs = check_text(text, rel, p.parent, REPO, files)
                for e in errs:
                    print(e)
                bad += len(errs)
            elif a.command == "list":
                for mk in markers(text, rel):
                    v, _, _ = source_value(mk, p.parent, REPO, files)
                    print(f"{mk.where}: {mk.text} = {v:.6g} ({mk.target} {mk.entry})")
            else:
                new, changed = update_text(text, rel, p.parent, REPO, files)
                if changed:
                    fd, tmp = tempfile.mkstemp(dir=p.parent, prefix=".docfigures.")
                    with os.fdopen(fd, "w") as f:
                        f.write(new)
                    os.replace(tmp, p)
                    print("\n".join(changed))
        except FigureError as e:
            print(e)
            bad += 1
    if a.command == "check":
        print(f"figures: {bad} error(s)" if bad else "figures: ok")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

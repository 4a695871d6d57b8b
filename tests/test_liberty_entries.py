"""Every entry type of the Liberty files is compared with the cell's definition, the spec or an
independent bench (scripts/resim/entries.py ENTRIES says which): a copy of the committed tt
Liberty with any one entry type garbled (a number doubled, a name, sense, direction, supply,
unit or state-table row changed) fails resim; so do the two copies of the shared case
c-lib-statetable-pg (hold rows written as L; output supplies swapped), while the committed file
passes (tests/test_resim.py test_resim_liberty). An entry type no check compares fails too.

The copies are resim runs against the bench results test_resim.py's baseline cached, so each
costs a fraction of a second; the failures counted are those the baseline copy does not have."""
import json
import pathlib
import re
import shutil
import sys

import pytest

from conftest import CELLS, CORNERS, REPO, cell_def
import test_resim as tr

sys.path.insert(0, str(REPO / "scripts" / "resim"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import entries  # noqa: E402
import liberty  # noqa: E402

FIXTURE = REPO / "tests" / "fixtures" / "c-lib-statetable-pg"
TT = tr.TT
CN = CORNERS[0]

# a wrong but well-formed value for each kind of string entry
SWAP = {
    "technology": '"fpga"', "delay_model": '"generic_cmos"', "time_unit": '"1ps"', "voltage_unit": '"1mV"',
    "current_unit": '"1uA"', "pulling_resistance_unit": '"1ohm"', "leakage_power_unit": '"1pW"',
    "tree_type": '"worst_case_tree"', "physical_connection": '"routing_pin"',
    "internal_node": '"IX"',
}
ROTATE = {
    "pg_type": ["primary_power", "primary_ground", "nwell", "pwell"],
    "direction": ["input", "output", "internal"],
    "timing_sense": ["positive_unate", "negative_unate", "non_unate"],
    "timing_type": ["combinational", "preset", "clear"],
    "variable_1": ["input_net_transition", "total_output_net_capacitance"],
    "variable_2": ["total_output_net_capacitance", "input_net_transition"],
    "related_power_pin": ["VPWR", "VGND"], "related_ground_pin": ["VGND", "VPWR"],
    "related_bias_pin": ["VNB", "VPB"], "voltage_name": ["VGND", "VNB", "VPB", "VPWR"],
}


def _first(place, cell, path=TT):
    """(group, attribute name or None) of the first entry at `place` in a Liberty file (the
    committed tt one by default): in the header for a library place, in `cell` for a cell place."""
    lib = liberty.Library(path)
    root = lib.lib if not place.startswith("cell") else None
    if root is None:
        c = lib.cell(cell)
        if place in ("cell", "cell()"):
            return c, None
        items = entries.walk_entries(c, "cell.")
    else:
        items = ((p, g, a) for p, g, a in entries.walk_entries(lib.lib) if not p.startswith("cell"))
    for p, g, a in items:
        if p == place:
            return g, a
    return None


def where(place):
    """The cell whose copy garbles `place` (the first library cell that has it; the first cell
    for a header place), or None when no committed entry sits there."""
    for c in CELLS:
        try:
            if _first(place, c) is not None:
                return c
        except liberty.LibertyError:
            continue   # a cell the committed file does not hold yet (test_resim says so)
    return None


PLACES = [p for p in sorted(entries.ENTRIES) if where(p) is not None]


def _num_text(raw, f):
    m = re.search(r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", raw)
    v = float(m.group(0))
    return raw[:m.start()] + f"{f(v):.10g}" + raw[m.end():]


def _wrong_number(v):
    return 2 * v if v else 1.0


def garble(path, place, cell):
    """The text of Liberty file `path` with the first entry at `place` changed to a wrong,
    well-formed value."""
    text = pathlib.Path(path).read_text()
    g, attr = _first(place, cell, path)
    if attr is None and not place.endswith("()"):
        # the group itself: left out (its header line to its closing brace)
        lines = text.split("\n")
        start, depth, end = g.line - 1, 0, None
        for k in range(start, len(lines)):
            depth += lines[k].count("{") - lines[k].count("}")
            if depth == 0 and k > start or (depth == 0 and "}" in lines[k]):
                end = k
                break
        assert end is not None, place
        return "\n".join(lines[:start] + lines[end + 1:])
    if attr is None:
        # a group: its arguments (or, for the cell itself, its name)
        line_start = sum(len(x) + 1 for x in text.split("\n")[:g.line - 1])
        line_end = text.index("\n", line_start)
        head = text[line_start:line_end]
        if g.kind == "statetable":
            a, b = g.args[0].split(), g.args[1]
            new = head.replace(f'"{g.args[0]}"', f'"{" ".join(reversed(a))}"') if len(a) > 1 else \
                head.replace(f'"{b}"', '"IX"')
        else:
            new = head.replace(f'"{g.name}"', f'"{g.name}X"', 1) if f'"{g.name}"' in head else \
                head.replace(f"({g.name})", f"({g.name}X)", 1)
        assert new != head, (place, head)
        return text[:line_start] + new + text[line_end:]
    toks = next(r for n, r in g.items if n == attr)
    if attr in ("capacitive_load_unit",):
        tok, off = toks[1]
        new = '"ff"'
    elif attr == "voltage_map":
        tok, off = toks[1]
        new = _num_text(tok, _wrong_number)
    elif attr == "table":
        tok, off = toks[0]
        new = tok.replace(": N", ": L") if ": N" in tok else tok.replace(": H", ": Q").replace(": L", ": H").replace(": Q", ": L")
    elif attr in ("function", "state_function", "when"):
        tok, off = toks[0]
        new = f'"!({tok.strip(chr(34))})"'
    elif attr == "related_pin":
        tok, off = toks[0]
        c = cell_def(cell)
        others = [p for p in c.inputs if p != tok.strip('"')]
        new = f'"{others[0]}"' if others else '"ZZ"'
    elif attr in ROTATE:
        tok, off = toks[0]
        vals = ROTATE[attr]
        cur = tok.strip('"')
        new = f'"{vals[(vals.index(cur) + 1) % len(vals)]}"' if cur in vals else f'"{vals[0]}"'
    elif attr in SWAP:
        tok, off = toks[0]
        new = SWAP[attr]
    elif attr == "default_operating_conditions":
        tok, off = toks[0]
        new = f'"{CORNERS[-1] if tok.strip(chr(34)) != CORNERS[-1] else CORNERS[0]}"'
    else:
        tok, off = toks[0]
        new = _num_text(tok, _wrong_number)
    assert new != tok, (place, tok)
    assert text[off:off + len(tok)] == tok
    return text[:off] + new + text[off + len(tok):]


def baseline(cell):
    """test_resim's baseline in a folder of this file's own (test_resim's tests of the same cell
    may run on another worker at the same time)."""
    return tr.baseline(cell, "entries_baseline")


def _tag(s):
    return "entries_" + re.sub(r"[^A-Za-z0-9]+", "_", s)


def caught(cell, lib, tag):
    """(caught, why): resim fails the copy with a check its baseline passes, or stops on it as
    bad input naming the file (rc 2)."""
    out = tr.work(cell) / f"{tag}.json"
    if out.exists():
        out.unlink()
    p = tr.resim(cell, "--lib", lib, tag=tag, out=out)
    if p.returncode == 2:
        return str(lib) in p.stdout, p.stdout[-600:]
    assert p.returncode in (0, 1), p.stdout[-3000:]
    _, base = baseline(cell)
    new = set(json.loads(out.read_text())["failures"]) - base
    return bool(new), sorted(new)[:6] or p.stdout[-1500:]


def test_every_entry_has_a_source():
    assert set(entries.ENTRIES.values()) <= {"bench", "definition", "spec", "layout", "format"}
    # every place the committed files hold is a place of ENTRIES (resim's `entries known` too)
    for corner in CORNERS:
        lib = liberty.Library(tr.LIBS[corner])
        for c in CELLS:
            places = {p for p, _, _ in entries.walk_entries(lib.cell(c), "cell.")}
            places |= {p for p, _, _ in entries.walk_entries(lib.lib) if not p.startswith("cell")}
            assert places <= set(entries.ENTRIES), sorted(places - set(entries.ENTRIES))


@pytest.mark.parametrize("place", PLACES)
def test_garbled_entry_fails(kit, tmp_path, place):
    cell = where(place)
    tr.prepared(cell)
    base, _ = baseline(cell)
    bad = tmp_path / TT.name
    bad.write_text(garble(base, place, cell))
    assert bad.read_text() != base.read_text()
    ok, why = caught(cell, bad, _tag(place))
    assert ok, f"{place} garbled in {cell} ({entries.ENTRIES[place]}) passed resim: {why}"


def test_unknown_entry_fails(kit, tmp_path):
    """An entry type no check compares (here a cell footprint, and a pin's fanout load) fails."""
    cell = CELLS[0]
    tr.prepared(cell)
    base, _ = baseline(cell)
    text = base.read_text()
    c = liberty.Library(base).cell(cell)
    lines = text.split("\n")
    for n, (k, extra) in enumerate((("cell", '        cell_footprint : "c2";'),
                                    ("pin", '            fanout_load : 1.0;'))):
        g = c if k == "cell" else c.sub("pin")[0]
        new = lines[:g.line] + [extra] + lines[g.line:]
        bad = tmp_path / f"u{n}" / TT.name
        bad.parent.mkdir()
        bad.write_text("\n".join(new))
        p = tr.resim(cell, "--lib", bad, tag=_tag(f"unknown{n}"), out=tmp_path / f"u{n}.json")
        assert p.returncode == 1 and f"{CN} {cell} entries known" in p.stdout + (tmp_path / f"u{n}.json").read_text(), \
            p.stdout[-2000:]


def test_attribute_twice_fails(kit, tmp_path):
    """A pin with related_power_pin given twice (a reader keeps one of the two) fails."""
    cell = CELLS[0]
    tr.prepared(cell)
    base, _ = baseline(cell)
    text = base.read_text()
    o = cell_def(cell).outputs[0]
    g = liberty.Library(base).cell(cell).one("pin", o)
    lines = text.split("\n")
    new = lines[:g.line] + ['            related_power_pin : "VGND";'] + lines[g.line:]
    bad = tmp_path / TT.name
    bad.write_text("\n".join(new))
    ok, why = caught(cell, bad, _tag("twice"))
    assert ok, why


def test_shared_case_copies_fail(kit, tmp_path):
    """c-lib-statetable-pg: the hold rows written as L fail the state table of every cell with a
    state (against the definition and along the bench walk); output supplies swapped fail every
    output's related_power_pin and related_ground_pin. Keys asserted, not only a failure."""
    hold = FIXTURE / "yokecells__tt_025C_1v80.hold_rows_as_L.lib"
    sup = FIXTURE / "yokecells__tt_025C_1v80.output_supplies_swapped.lib"
    assert hold.is_file() and sup.is_file(), f"fixture missing under {FIXTURE}"
    for cell in CELLS:
        c = cell_def(cell)
        tr.prepared(cell)
        for lib, want in ((hold, [f"{CN} {cell} statetable rows", f"{CN} {cell} logic walk"] if c.sequential
                           and any("N" in r[2] for r in c.rows) else []),
                          (sup, [f"{CN} {cell} {o} {a}" for o in c.outputs
                                 for a in ("related_power_pin", "related_ground_pin")])):
            if not want:
                continue
            # the fixture is named for the corner resim reads from the file name
            copy = tmp_path / cell / lib.stem.split(".")[0]
            copy = copy.with_suffix(".lib")
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(lib, copy)
            out = tmp_path / f"{cell}_{lib.stem}.json"
            p = tr.resim(cell, "--lib", copy, tag=_tag("shared_" + lib.stem), out=out)
            assert p.returncode == 1, p.stdout[-2000:]
            fails = set(json.loads(out.read_text())["failures"])
            assert set(want) <= fails, f"{lib.name} {cell}: {sorted(set(want) - fails)} not failed:\n{p.stdout[-2000:]}"


def test_statetable_compare_both_ways(tmp_path):
    """Rows only in the file, rows only in the definition, reordered rows (pass), and swapped
    columns, on a definition with a state (in-process, no bench)."""
    seq = [c for c in CELLS if cell_def(c).sequential]
    assert seq, "no cell with a state"
    cell = seq[0]
    c = cell_def(cell)
    text = TT.read_text()
    lib = liberty.Library(TT)
    g = lib.cell(cell).one("statetable")
    rows = [r.strip() for r in g.attrs["table"].split(",")]

    def run(new_rows=None, cols=None):
        start = sum(len(x) + 1 for x in text.split("\n")[:g.line - 1])
        end = text.index("}", start)
        head = f'statetable ("{cols or g.args[0]}", "{g.args[1]}") {{\n            table : "' \
            + ", ".join(new_rows if new_rows is not None else rows) + '";\n        '
        return text[:start] + "        " + head + text[end:]

    for name, (nr, cols, ok) in {"as written": (None, None, True), "reordered": (rows[::-1], None, True),
                                 "row dropped": (rows[:-1], None, False), "row added": (rows + [rows[0]], None, False),
                                 "columns swapped": (None, " ".join(reversed(g.args[0].split())), False)}.items():
        copy = tmp_path / name.replace(" ", "_") / TT.name
        copy.parent.mkdir()
        copy.write_text(run(nr, cols))
        ck = tr.resim_mod.Checker()
        entries.check_logic(ck, liberty.Library(copy), cell, c, str(copy), CN)
        failed = {x["key"] for x in ck.fails}
        assert (not failed) == ok, f"{name}: {failed}"

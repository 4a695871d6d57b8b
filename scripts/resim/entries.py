"""Every entry type a yokecells Liberty file holds, and what resim compares each one with.

ENTRIES maps an entry's place (group kinds from the library down, then the attribute, e.g.
`cell.pin.related_power_pin`; a group's own arguments are `<path>()`) to its source of truth:

  bench       an ngspice bench of resim's own (scripts/resim/bench.py): tables, capacitances,
              leakage, functions, timing sense and type
  definition  the cell's definition (cells/<cell>/cell.yaml through celldef): pins, supply
              relations, state table, state and output functions; the state table and the
              state functions are also run along resim's bench walk (check_logic_walk)
  spec        spec/yokecells.yaml: the corner, thresholds, table indices, limits
  layout      the cell's .mag (area)
  format      a fixed value of the library's own conventions (the units every figure of the
              file is written in, the defaults): any other value is an error

An entry whose place is not in ENTRIES fails (`entries known`): a new kind of entry cannot
enter the files without a comparison. tests/test_liberty_entries.py garbles each entry type
in turn and asks resim to fail.
"""
import copy
import itertools
import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[0] / "cell"))
import celldef  # noqa: E402

ENTRIES = {
    "technology": "format", "delay_model": "format", "time_unit": "format", "voltage_unit": "format",
    "current_unit": "format", "pulling_resistance_unit": "format", "leakage_power_unit": "format",
    "capacitive_load_unit": "format", "default_max_transition": "spec", "default_cell_leakage_power": "format",
    "default_fanout_load": "format", "default_inout_pin_cap": "format", "default_input_pin_cap": "format",
    "default_output_pin_cap": "format", "default_leakage_power_density": "format",
    "nom_process": "format", "nom_temperature": "spec", "nom_voltage": "spec",
    "operating_conditions": "spec", "operating_conditions()": "spec", "operating_conditions.process": "format",
    "operating_conditions.temperature": "spec", "operating_conditions.voltage": "spec",
    "operating_conditions.tree_type": "format", "default_operating_conditions": "spec",
    "voltage_map": "definition",
    "input_threshold_pct_rise": "spec", "input_threshold_pct_fall": "spec",
    "output_threshold_pct_rise": "spec", "output_threshold_pct_fall": "spec",
    "slew_lower_threshold_pct_rise": "spec", "slew_lower_threshold_pct_fall": "spec",
    "slew_upper_threshold_pct_rise": "spec", "slew_upper_threshold_pct_fall": "spec",
    "slew_derate_from_library": "format",
    "cell": "definition", "cell()": "definition", "cell.area": "layout", "cell.cell_leakage_power": "bench",
    "cell.leakage_power": "bench", "cell.leakage_power.value": "bench",
    "cell.leakage_power.when": "bench",
    "cell.pg_pin": "definition", "cell.pg_pin()": "definition", "cell.pg_pin.pg_type": "definition",
    "cell.pg_pin.voltage_name": "definition", "cell.pg_pin.related_bias_pin": "definition",
    "cell.pg_pin.physical_connection": "definition",
    "cell.pin": "definition", "cell.pin()": "definition", "cell.pin.direction": "definition",
    "cell.pin.related_power_pin": "definition", "cell.pin.related_ground_pin": "definition",
    "cell.pin.internal_node": "definition", "cell.pin.function": "bench", "cell.pin.state_function": "definition",
    "cell.pin.capacitance": "bench", "cell.pin.rise_capacitance": "bench", "cell.pin.fall_capacitance": "bench",
    "cell.pin.max_capacitance": "spec", "cell.pin.max_transition": "spec",
    "cell.pin.timing": "bench", "cell.pin.timing.related_pin": "bench",
    "cell.pin.timing.timing_sense": "bench", "cell.pin.timing.timing_type": "bench",
    "cell.pin.internal_power": "bench", "cell.pin.internal_power.related_pin": "bench",
    "cell.statetable": "definition", "cell.statetable()": "definition", "cell.statetable.table": "definition",
}
# the templates (their names, variables and indices against the spec's), and every table: its
# template and indices against the spec, its values against the bench
for _g in ("lu_table_template", "power_lut_template"):
    ENTRIES.update({f"{_g}{k}": "spec" for k in ("", "()", ".variable_1", ".variable_2", ".index_1", ".index_2")})
for _g, _tables in (("cell.pin.timing", ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
                    ("cell.pin.internal_power", ("rise_power", "fall_power"))):
    for _t in _tables:
        ENTRIES.update({f"{_g}.{_t}{k}": "spec" for k in ("()", ".index_1", ".index_2")})
        ENTRIES.update({f"{_g}.{_t}": "bench", f"{_g}.{_t}.values": "bench"})

# The library's conventions: the units every figure is written in (resim reads the tables in
# them), and the defaults a tool falls back on (none of our pins or cells relies on one).
FORMAT = {
    "technology": ["cmos"], "delay_model": "table_lookup", "time_unit": "1ns", "voltage_unit": "1V",
    "current_unit": "1mA", "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW",
    "capacitive_load_unit": [1.0, "pf"], "default_cell_leakage_power": 0.0, "default_fanout_load": 1.0,
    "default_inout_pin_cap": 0.0, "default_input_pin_cap": 0.0, "default_output_pin_cap": 0.0,
    "default_leakage_power_density": 0.0, "nom_process": 1.0, "slew_derate_from_library": 1.0,
}
OC_FORMAT = {"process": 1.0, "tree_type": "balanced_tree"}
# Liberty pg_type of each supply role of a definition's ports (written apart from celldef's
# table, which the Liberty writer takes, so that a wrong mapping there shows); each rail's bias
PG_TYPE = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
BIAS_OF = {"power": "nwell", "ground": "pwell"}
# the table variables of each template kind (the bench drives these axes)
TEMPLATE_VARS = {"lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
                 "power_lut_template": ("input_transition_time", "total_output_net_capacitance")}


def walk_entries(group, path=""):
    """(place, group, (name, line)) of every entry under `group`: each sub-group (and its own
    arguments, `place()`), each attribute."""
    for name, raw in group.items:
        yield (f"{path}{name}", group, name)
    for g in group.groups:
        p = f"{path}{g.kind}"
        yield (p, g, None)
        if g.args:
            yield (p + "()", g, None)
        yield from walk_entries(g, p + ".")


def _num(s):
    try:
        return float(str(s).strip().strip('"'))
    except ValueError:
        return math.nan


def _close(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(b))


def _floats(s):
    try:
        return [float(x) for x in str(s).replace("\\\n", " ").split(",") if x.strip()]
    except ValueError:
        return None


def check_known(ck, lib, cell, lib_path, cname):
    """Every entry of the header and of `cell` has a place in ENTRIES; no simple attribute is
    given twice in one group (a reader keeps one of the two)."""
    top = lib.lib
    header = copy.copy(top)
    header.groups = [g for g in top.groups if g.kind != "cell"]
    unknown, twice = [], []
    for grp, pre in ((header, ""), (lib.cell(cell), "cell.")):
        for place, g, attr in walk_entries(grp, pre):
            if place not in ENTRIES:
                unknown.append(f"{place} (line {g.line})")
        for g in [grp] + [x for _, x, a in walk_entries(grp, pre) if a is None]:
            names = [n for n, _ in g.items if n in g.attrs]
            twice += [f"{g.kind}({g.name}).{n} (line {g.line})" for n in sorted(set(names)) if names.count(n) > 1]
    ck.check(not unknown, f"{cname} {cell} entries known",
             f"{lib_path}: every entry has a comparison (entries.ENTRIES)"
             + (f"; none for {', '.join(sorted(set(unknown)))}" if unknown else ""), "entries")
    ck.check(not twice, f"{cname} {cell} entries once", f"{lib_path}: no attribute given twice in a group"
             + (f" (twice: {', '.join(twice)})" if twice else ""), "entries")


def check_header(ck, lib, lib_path, spec, corner, cdef):
    """The library group's entries against the spec, the corner and the format."""
    cname = corner["name"]
    a = lib.lib.attrs
    ch = spec["characterization"]

    def eq(key, got, want, source):
        ok = (_close(got, want) if isinstance(want, float) else got == want)
        ck.check(ok, f"{cname} library {key}", f"{lib_path}: {key} {got!r} equals the {source}'s {want!r}", "library")

    for key, want in FORMAT.items():
        if isinstance(want, list):
            # a complex attribute, given once: its arguments (numbers as numbers)
            c = lib.lib.cattr(key)
            if len(c) == 1 and len(c[0][1]) == len(want):
                got = [_num(x) if isinstance(w, float) else x.strip('"').lower() for x, w in zip(c[0][1], want)]
            else:
                got = [x for cc in c for x in cc[1]]
            eq(key, got, want, "format")
        elif isinstance(want, float):
            eq(key, _num(a.get(key, "nan")), want, "format")
        else:
            eq(key, a.get(key, "").strip('"'), want, "format")
    eq("default_max_transition", _num(a.get("default_max_transition", "nan")),
       float(spec["limits"]["max_transition_ns"]), "spec limits.max_transition_ns")
    eq("nom_temperature", _num(a.get("nom_temperature", "nan")), corner["temp"], "corner")
    eq("nom_voltage", _num(a.get("nom_voltage", "nan")), corner["vdd"], "corner")
    for kind in ("rise", "fall"):
        for key, want in ((f"input_threshold_pct_{kind}", ch["delay_pct"]), (f"output_threshold_pct_{kind}", ch["delay_pct"]),
                          (f"slew_lower_threshold_pct_{kind}", ch["slew_lower_pct"]),
                          (f"slew_upper_threshold_pct_{kind}", ch["slew_upper_pct"])):
            eq(key, _num(a.get(key, "nan")), float(want), "spec")
    oc = lib.lib.sub("operating_conditions")
    ck.check(len(oc) == 1 and oc[0].name == cname, f"{cname} library operating_conditions",
             f"{lib_path}: one operating_conditions group, named for the corner {cname} "
             f"(found {[g.name for g in oc]})", "library")
    if len(oc) == 1:
        o = oc[0].attrs
        eq("operating_conditions temperature", _num(o.get("temperature", "nan")), corner["temp"], "corner")
        eq("operating_conditions voltage", _num(o.get("voltage", "nan")), corner["vdd"], "corner")
        for key, want in OC_FORMAT.items():
            eq(f"operating_conditions {key}", _num(o.get(key, "nan")) if isinstance(want, float)
               else o.get(key, "").strip('"'), want, "format")
    eq("default_operating_conditions", a.get("default_operating_conditions", "").strip('"'), cname, "corner")
    # templates: the table axes are the spec's indices
    S = [float(x) for x in ch["slew_index_ns"]]
    L = [float(x) for x in ch["load_index_pf"]]
    for kind, (v1, v2) in TEMPLATE_VARS.items():
        for t in lib.lib.sub(kind):
            i1 = [_floats(x[1][0]) if x[1] else None for x in t.cattr("index_1")]
            i2 = [_floats(x[1][0]) if x[1] else None for x in t.cattr("index_2")]
            has2 = "variable_2" in t.attrs or i2
            ok = (t.attrs.get("variable_1", "").strip('"') == v1 and len(i1) == 1 and i1[0] is not None
                  and len(i1[0]) == len(S) and all(_close(x, y) for x, y in zip(i1[0], S)))
            if has2:
                ok = ok and (t.attrs.get("variable_2", "").strip('"') == v2 and len(i2) == 1 and i2[0] is not None
                             and len(i2[0]) == len(L) and all(_close(x, y) for x, y in zip(i2[0], L)))
            ck.check(ok, f"{cname} library {kind} {t.name}", f"{lib_path}:{t.line}: {kind} {t.name}: "
                     f"variables {v1}" + (f", {v2}" if has2 else "") + " over the spec's slew"
                     + (" and load" if has2 else "") + " indices", "library")
    # voltage_map: each supply of the cell at its role's voltage; each name one some pg_pin uses
    vmap = {}
    for name, args, ln in lib.lib.cattr("voltage_map"):
        vmap.setdefault(args[0].strip('"') if args else "", []).append(_num(args[1]) if len(args) == 2 else math.nan)
    used = {pg.attrs.get("voltage_name", "").strip('"') for c in lib.lib.sub("cell") for pg in c.sub("pg_pin")}
    for p in cdef.ports:
        if p.role not in PG_TYPE:
            continue
        want = corner["vdd"] if p.role in ("power", "nwell") else 0.0
        got = vmap.get(p.name, [])
        ck.check(len(got) == 1 and _close(got[0], want), f"{cname} library voltage_map {p.name}",
                 f"{lib_path}: voltage_map {p.name} (the {p.role} pin) {got} is {want} V", "library")
    extra = sorted(set(vmap) - used)
    ck.check(not extra, f"{cname} library voltage_map names", f"{lib_path}: every voltage_map name is a "
             f"pg_pin's voltage_name" + (f" (not: {extra})" if extra else ""), "library")


def statetable_of(lib, cell, lib_path):
    """(inputs, states, [(ins, st, nxt) row symbol lists], line) of the cell's statetable, None
    when it has none; LibertyError-free: a row that does not read is returned as a string."""
    groups = lib.cell(cell).sub("statetable")
    if not groups:
        return None
    g = groups[0]
    ins = g.args[0].split() if g.args else []
    sts = g.args[1].split() if len(g.args) > 1 else []
    rows = []
    for r in g.attrs.get("table", "").split(","):
        parts = [p.split() for p in r.split(":")]
        rows.append(tuple(tuple(p) for p in parts) if len(parts) == 3 else r.strip())
    return ins, sts, rows, g.line, len(groups)


def check_cell(ck, lib, cell, cdef, lib_path, cname):
    """Pins, supply relations, state table and output functions of `cell` against its definition."""
    c = lib.cell(cell)
    key = f"{cname} {cell}"
    ck.check(c.name == cdef.name, f"{key} name", f"{lib_path}:{c.line}: cell {c.name} is the definition's", "pins")
    roles = {p.name: p.role for p in cdef.ports}
    rail = {r: next((p.name for p in cdef.ports if p.role == r), None) for r in PG_TYPE}
    pgs = {g.name: g for g in c.sub("pg_pin")}
    want_pg = [p.name for p in cdef.ports if p.role in PG_TYPE]
    ck.check(sorted(pgs) == sorted(want_pg) and len(c.sub("pg_pin")) == len(pgs), f"{key} pg_pins",
             f"{lib_path}:{c.line}: pg_pins {sorted(pgs)} are the definition's supply ports {sorted(want_pg)}", "pins")
    for name, g in pgs.items():
        role = roles.get(name)
        if role not in PG_TYPE:
            continue
        at = {k: v.strip('"') for k, v in g.attrs.items()}
        ck.check(at.get("pg_type") == PG_TYPE[role], f"{key} {name} pg_type",
                 f"{lib_path}:{g.line}: pg_pin {name} pg_type {at.get('pg_type')!r} is {PG_TYPE[role]!r} "
                 f"(its role {role})", "pins")
        ck.check(at.get("voltage_name") == name, f"{key} {name} voltage_name",
                 f"{lib_path}:{g.line}: pg_pin {name} voltage_name {at.get('voltage_name')!r} is its own name", "pins")
        bias = rail.get(BIAS_OF.get(role)) if role in BIAS_OF else None
        ck.check(at.get("related_bias_pin") == bias, f"{key} {name} related_bias_pin",
                 f"{lib_path}:{g.line}: pg_pin {name} related_bias_pin {at.get('related_bias_pin')!r} is "
                 f"{bias!r} (the definition's {BIAS_OF.get(role, 'no')} bias pin)", "pins")
        well = "device_layer" if role in ("nwell", "pwell") else None
        ck.check(at.get("physical_connection") == well, f"{key} {name} physical_connection",
                 f"{lib_path}:{g.line}: pg_pin {name} physical_connection {at.get('physical_connection')!r} is "
                 f"{well!r} (a well is reached through the device layer)", "pins")
    # signal pins and the state's internal pins
    pins = {g.name: g for g in c.sub("pin")}
    want = {p.name: p.direction for p in cdef.ports if p.role == "signal"}
    want.update({s: "internal" for s in cdef.states})
    ck.check(sorted(pins) == sorted(want) and len(c.sub("pin")) == len(pins), f"{key} pins",
             f"{lib_path}:{c.line}: pins {sorted(pins)} are the definition's signal ports and states "
             f"{sorted(want)}", "pins")
    for name, g in pins.items():
        if name not in want:
            continue
        at = {k: v.strip('"') for k, v in g.attrs.items()}
        ck.check(at.get("direction") == want[name], f"{key} {name} direction",
                 f"{lib_path}:{g.line}: pin {name} direction {at.get('direction')!r} is {want[name]!r}", "pins")
        for attr, role in (("related_power_pin", "power"), ("related_ground_pin", "ground")):
            ck.check(at.get(attr) == rail[role], f"{key} {name} {attr}",
                     f"{lib_path}:{g.line}: pin {name} {attr} {at.get(attr)!r} is the definition's {role} pin "
                     f"{rail[role]!r}", "pins")
        if want[name] == "internal":
            ck.check(at.get("internal_node") == name, f"{key} {name} internal_node",
                     f"{lib_path}:{g.line}: internal pin {name} internal_node {at.get('internal_node')!r} is the "
                     "definition's state", "pins")
    check_logic(ck, lib, cell, cdef, lib_path, cname)


def _table_rows(rows):
    return sorted(" ".join(" ".join(p) for p in r) if isinstance(r, tuple) else "?" + r for r in rows)


def check_logic(ck, lib, cell, cdef, lib_path, cname):
    """The state table and every output's function against the definition: the table's columns
    and rows (as a set), each output's function equal over every input and state vector."""
    key = f"{cname} {cell}"
    st = statetable_of(lib, cell, lib_path)
    if cdef.sequential:
        ok = st is not None and st[4] == 1
        ck.check(ok, f"{key} statetable", f"{lib_path}: one statetable, as the definition has a state", "logic")
        if ok:
            ins, sts, rows, line, _ = st
            ck.check(ins == cdef.inputs and sts == cdef.states, f"{key} statetable columns",
                     f"{lib_path}:{line}: statetable columns {ins} : {sts} are the definition's {cdef.inputs} : "
                     f"{cdef.states}", "logic")
            mine = _table_rows(rows)
            theirs = _table_rows([(tuple(r[0]), tuple(r[1]), tuple(r[2])) for r in cdef.rows])
            ck.check(mine == theirs, f"{key} statetable rows",
                     f"{lib_path}:{line}: statetable rows are the definition's "
                     + ("" if mine == theirs else f"(only here: {sorted(set(mine) - set(theirs))}; only in the "
                        f"definition: {sorted(set(theirs) - set(mine))})"), "logic")
    else:
        ck.check(st is None, f"{key} statetable", f"{lib_path}: no statetable (the definition has no state)", "logic")
    names = cdef.inputs + cdef.states
    vecs = [dict(zip(names, v)) for v in itertools.product((0, 1), repeat=len(names))]
    for o in cdef.outputs:
        attr, other = ("state_function", "function") if cdef.sequential else ("function", "state_function")
        f = lib.pin_attr(cell, o, attr)
        ok, why = f is not None and lib.pin_attr(cell, o, other) is None, ""
        if ok:
            try:
                e = celldef.Expr(f, f"{lib_path}: pin {o} {attr}")
                bad = [v for v in vecs if e(v) != cdef.out_expr[o](v)]
                ok = not bad
                why = f" (differs at {bad[0]})" if bad else ""
            except celldef.CellError as x:
                ok, why = False, f" ({x})"
        ck.check(ok, f"{key} {o} {attr}", f"{lib_path}: pin {o} has a {attr} {f!r} and no {other}, equal to the "
                 f"definition's {cdef.out_expr[o].text!r} at every input and state{why}", "logic")


def liberty_model(lib, cell, cdef, lib_path):
    """A copy of the definition whose state table and output functions are the Liberty's (the
    definition's forbidden inputs kept), or None when the file's logic does not read."""
    st = statetable_of(lib, cell, lib_path)
    m = copy.copy(cdef)
    try:
        if cdef.sequential:
            if st is None:
                return None
            ins, sts, rows, line, _ = st
            if sorted(ins) != sorted(cdef.inputs) or any(not isinstance(r, tuple) for r in rows):
                return None
            order = [ins.index(p) for p in cdef.inputs]
            m.states = list(sts)
            m.rows = [([r[0][k] for k in order], list(r[1]), list(r[2]), line) for r in rows
                      if len(r[0]) == len(ins) and len(r[1]) == len(sts) and len(r[2]) == len(sts)]
            if len(m.rows) != len(rows):
                return None
            attr = "state_function"
        else:
            attr = "function"
        m.out_expr = {}
        for o in cdef.outputs:
            f = lib.pin_attr(cell, o, attr)
            if f is None:
                return None
            m.out_expr[o] = celldef.Expr(f, f"{lib_path}: pin {o} {attr}")
    except celldef.CellError:
        return None
    return m


def check_logic_walk(ck, lib, cell, cdef, lib_path, cname, vectors, levels):
    """The Liberty's logic (state table and state functions) run along the bench's walk: after
    each vector the outputs it predicts are the bench's levels. `levels` [{output: fraction of
    vdd}] per vector, as resim's walk bench gives."""
    m = liberty_model(lib, cell, cdef, lib_path)
    what = f"{lib_path}: the Liberty's logic of {cell} predicts the bench walk's outputs"
    if m is None:
        ck.check(False, f"{cname} {cell} logic walk", what + " (its logic does not read)", "logic")
        return
    pred = m.expected(vectors)
    want = cdef.expected(vectors)
    bad = None
    for k, (v, p, w) in enumerate(zip(vectors, pred, want)):
        meas = tuple(int(levels[k][o] > 0.5) for o in cdef.outputs)
        if w is None:
            continue   # the definition itself does not know yet
        if p != meas:
            bad = (k, v, p, meas)
            break
    ck.check(bad is None, f"{cname} {cell} logic walk", what + ("" if bad is None else
             f" (vector {bad[0]} {dict(zip(cdef.inputs, bad[1]))}: Liberty {bad[2]}, bench "
             f"{dict(zip(cdef.outputs, bad[3]))})"), "logic")


# the template kind a table group names, and the unit its axes are read in
TABLE_KIND = {"cell_rise": "lu_table_template", "cell_fall": "lu_table_template",
              "rise_transition": "lu_table_template", "fall_transition": "lu_table_template",
              "rise_power": "power_lut_template", "fall_power": "power_lut_template"}


def check_tables(ck, lib, cell, lib_path, spec, cname):
    """Every table group of the cell names a template of its kind, and its own index_1/index_2
    (where given) are the spec's slew and load indices along that template's variables."""
    ch = spec["characterization"]
    axis = {"input_net_transition": [float(x) for x in ch["slew_index_ns"]],
            "input_transition_time": [float(x) for x in ch["slew_index_ns"]],
            "total_output_net_capacitance": [float(x) for x in ch["load_index_pf"]]}
    templates = {t.name: (kind, t.attrs.get("variable_1", "").strip('"'), t.attrs.get("variable_2", "").strip('"'))
                 for kind in TEMPLATE_VARS for t in lib.lib.sub(kind)}
    bad = []

    def tables(g):
        for s in g.groups:
            if s.kind in TABLE_KIND:
                yield s
            yield from tables(s)
    for t in tables(lib.cell(cell)):
        kind, v1, v2 = templates.get(t.name, (None, None, None))
        where = f"{t.kind} (line {t.line})"
        if kind != TABLE_KIND[t.kind]:
            bad.append(f"{where} names template {t.name!r}, not a {TABLE_KIND[t.kind]}")
            continue
        for idx, var in (("index_1", v1), ("index_2", v2)):
            got = t.cattr(idx)
            if not got:
                continue
            vals = _floats(got[0][1][0]) if got[0][1] else None
            want = axis.get(var)
            if want is None or vals is None or len(vals) != len(want) or not all(_close(a, b) for a, b in zip(vals, want)):
                bad.append(f"{where} {idx} {vals} is not the spec's {var} index")
    ck.check(not bad, f"{cname} {cell} table indices", f"{lib_path}: every table of {cell} names a template of "
             "its kind and its indices are the spec's" + (f" (not: {'; '.join(bad[:3])})" if bad else ""), "table")

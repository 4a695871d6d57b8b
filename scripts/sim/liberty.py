"""Minimal Liberty reader for yokecells checks (sim, resim, report).

Parses groups, simple attributes and complex attributes into a tree, and gives
unit-aware access to the timing / power tables of one cell. Errors name the file
and line. Units returned: ns, pF, pJ (internal power), nW (leakage).
"""
import bisect
import re

_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r]+|\\\n) |
    (?P<nl>\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<str>"(?:[^"\\]|\\.|\\\n)*") |
    (?P<punct>[{}();:,]) |
    (?P<word>[^\s{}();:,"]+)
''', re.S | re.X)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind          # e.g. "cell"
        self.args = args          # e.g. the cell name
        self.line = line
        self.attrs = {}           # simple attributes: name -> string
        self.complex = []         # (name, [args], line)
        self.items = []           # every attribute in file order: (name, [(raw token, offset)])
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def one(self, kind, name=None, path="?"):
        s = self.sub(kind, name)
        if len(s) != 1:
            raise LibertyError(f"{path}:{self.line}: expected one {kind}({name or ''}) in "
                               f"{self.kind}({self.name}), found {len(s)}")
        return s[0]

    def cattr(self, name):
        return [c for c in self.complex if c[0] == name]


def _tokens(text, path):
    line = 1
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{path}:{line}: cannot read near {text[pos:pos + 30]!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind in ("str", "word", "punct"):
            # raw token and its offset too, so a caller can edit one figure in place
            yield kind, (val[1:-1].replace("\\\n", "") if kind == "str" else val), line, val, pos
        line += val.count("\n")
        pos = m.end()


def parse(path):
    with open(path) as f:
        return parse_text(f.read(), path)


def parse_text(text, path="<text>"):
    toks = list(_tokens(text, path))
    i = 0

    def err(msg, ln):
        raise LibertyError(f"{path}:{ln}: {msg}")

    def parse_body(g):
        nonlocal i
        while i < len(toks):
            kind, val, ln = toks[i][:3]
            if kind == "punct" and val == "}":
                i += 1
                return
            if kind not in ("word", "str"):
                err(f"unexpected {val!r}", ln)
            name = val
            i += 1
            if i >= len(toks):
                err("unexpected end of file", ln)
            k2, v2, ln2 = toks[i][:3]
            if v2 == ":":
                i += 1
                if i >= len(toks):
                    err("unexpected end of file", ln)
                vals = []
                while i < len(toks) and toks[i][1] != ";" and toks[i][0] != "punct":
                    vals.append(toks[i])
                    i += 1
                if i >= len(toks) or toks[i][1] != ";":
                    err(f"attribute {name} not closed by ';'", ln)
                i += 1
                g.attrs[name] = " ".join(t[1] for t in vals)
                g.items.append((name, [(t[3], t[4]) for t in vals]))
            elif v2 == "(":
                i += 1
                args, raw = [], []
                while i < len(toks) and toks[i][1] != ")":
                    if toks[i][1] != ",":
                        args.append(toks[i][1])
                        raw.append((toks[i][3], toks[i][4]))
                    i += 1
                if i >= len(toks):
                    err(f"{name}( not closed", ln)
                i += 1
                if i < len(toks) and toks[i][1] == "{":
                    i += 1
                    sub = Group(name, args, ln)
                    g.groups.append(sub)
                    parse_body(sub)
                elif i < len(toks) and toks[i][1] == ";":
                    i += 1
                    g.complex.append((name, args, ln))
                    g.items.append((name, raw))
                else:
                    err(f"{name}(...) must be followed by '{{' or ';'", ln)
            else:
                err(f"unexpected {v2!r} after {name}", ln2)
        err(f"group {g.kind}({g.name}) opened here is not closed", g.line)

    if not toks or toks[0][1] != "library":
        raise LibertyError(f"{path}:1: not a Liberty file (no library group)")
    # the top level holds exactly one library group
    kind, val, ln = toks[0][:3]
    i = 1
    if toks[i][1] != "(":
        err("library must be followed by (", ln)
    i += 1
    args = []
    while toks[i][1] != ")":
        args.append(toks[i][1])
        i += 1
    i += 1
    if toks[i][1] != "{":
        err("library( ) must open a group", ln)
    i += 1
    lib = Group("library", args, ln)
    parse_body(lib)
    if i != len(toks):
        err("text after the library group", toks[i][2])
    return lib


def _floats(s, path, line):
    try:
        return [float(x) for x in s.replace("\\\n", " ").split(",") if x.strip()]
    except ValueError:
        raise LibertyError(f"{path}:{line}: bad number list {s!r}")


class Table:
    """A 1-D or 2-D lookup table, with axes named by template variable."""

    def __init__(self, var1, idx1, var2, idx2, values, line):
        self.var1, self.idx1, self.var2, self.idx2 = var1, idx1, var2, idx2
        self.values = values  # list of rows (len(idx1) x len(idx2))
        self.line = line

    def at(self, slew=None, load=None):
        """Bilinear interpolation at (input slew ns, output load pF)."""
        def coord(var):
            if var in ("input_net_transition", "input_transition_time", "related_pin_transition"):
                return slew
            if var in ("total_output_net_capacitance",):
                return load
            raise LibertyError(f"unsupported table variable {var}")

        def interp(xs, x):
            if len(xs) == 1:
                return 0, 0, 0.0
            j = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
            f = (x - xs[j]) / (xs[j + 1] - xs[j])
            return j, j + 1, f

        x1 = coord(self.var1)
        a0, a1, fa = interp(self.idx1, x1)
        if self.var2 is None:
            row = [r[0] if isinstance(r, list) else r for r in self.values]
            return row[a0] * (1 - fa) + row[a1] * fa
        x2 = coord(self.var2)
        b0, b1, fb = interp(self.idx2, x2)
        v = self.values
        return ((v[a0][b0] * (1 - fb) + v[a0][b1] * fb) * (1 - fa)
                + (v[a1][b0] * (1 - fb) + v[a1][b1] * fb) * fa)

    def slew_axis(self):
        return self.idx1 if self.var1 != "total_output_net_capacitance" else self.idx2

    def load_axis(self):
        return self.idx2 if self.var1 != "total_output_net_capacitance" else self.idx1

    def grid(self):
        """values as dict[(slew, load)] -> value"""
        out = {}
        for a, x1 in enumerate(self.idx1):
            for b, x2 in enumerate(self.idx2 or [None]):
                s, l = (x1, x2) if self.var1 != "total_output_net_capacitance" else (x2, x1)
                out[(s, l)] = self.values[a][b]
        return out


_TIME = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1us": 1e3}
_CAP = {"pf": 1.0, "ff": 1e-3, "nf": 1e3}
_LEAK = {"1nw": 1.0, "1pw": 1e-3, "1uw": 1e3, "1mw": 1e6, "1w": 1e9}


class Library:
    def __init__(self, path):
        self.path = str(path)
        self.lib = parse(self.path)
        a = self.lib.attrs
        tu = a.get("time_unit", "1ns").lower().replace(" ", "")
        if tu not in _TIME:
            raise LibertyError(f"{self.path}: unsupported time_unit {tu}")
        self.t_scale = _TIME[tu]
        cl = self.lib.cattr("capacitive_load_unit")
        if len(cl) != 1:
            raise LibertyError(f"{self.path}: need exactly one capacitive_load_unit")
        _, args, ln = cl[0]
        self.c_scale = float(args[0]) * _CAP[args[1].lower()]
        lu = a.get("leakage_power_unit", "1nW").lower().replace(" ", "")
        self.leak_scale = _LEAK[lu]
        # energy unit of internal power = voltage_unit x capacitive_load_unit (V x pF = pJ)
        self.e_scale = self.c_scale
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for t in self.lib.sub(kind):
                self.templates[t.name] = (t.attrs.get("variable_1"), t.attrs.get("variable_2"))
        self.slew_lower = float(a.get("slew_lower_threshold_pct_rise", 20))
        self.slew_upper = float(a.get("slew_upper_threshold_pct_rise", 80))
        self.slew_lower_f = float(a.get("slew_lower_threshold_pct_fall", self.slew_lower))
        self.slew_upper_f = float(a.get("slew_upper_threshold_pct_fall", self.slew_upper))
        self.slew_derate = float(a.get("slew_derate_from_library", 1.0))
        self.in_thr = float(a.get("input_threshold_pct_rise", 50))
        self.out_thr = float(a.get("output_threshold_pct_rise", 50))
        self.in_thr_f = float(a.get("input_threshold_pct_fall", self.in_thr))
        self.out_thr_f = float(a.get("output_threshold_pct_fall", self.out_thr))
        oc = self.lib.sub("operating_conditions")
        self.voltage = float(oc[0].attrs["voltage"]) if oc else float(a.get("nom_voltage", "nan"))
        self.temperature = float(oc[0].attrs["temperature"]) if oc else float(a.get("nom_temperature", "nan"))

    def cell(self, name):
        return self.lib.one("cell", name, self.path)

    def table(self, group, scale):
        tmpl = group.name
        var1, var2 = self.templates.get(tmpl, (None, None))
        i1 = group.cattr("index_1")
        i2 = group.cattr("index_2")
        vals = group.cattr("values")
        if not vals:
            raise LibertyError(f"{self.path}:{group.line}: {group.kind} has no values")
        if tmpl == "scalar":
            v = _floats(vals[0][1][0], self.path, group.line)[0] * scale
            return Table("input_net_transition", [0.0], None, None, [[v]], group.line)
        if var1 is None:
            raise LibertyError(f"{self.path}:{group.line}: unknown template {tmpl}")
        idx1 = _floats(i1[0][1][0], self.path, group.line) if i1 else None
        idx2 = _floats(i2[0][1][0], self.path, group.line) if i2 else None
        if idx1 is None:
            raise LibertyError(f"{self.path}:{group.line}: {group.kind} without index_1")

        def axis_scale(var):
            return self.c_scale if var == "total_output_net_capacitance" else self.t_scale
        idx1 = [x * axis_scale(var1) for x in idx1]
        if var2:
            idx2 = [x * axis_scale(var2) for x in idx2]
        rows = [_floats(r, self.path, group.line) for r in vals[0][1]]
        if var2:
            if len(rows) != len(idx1) or any(len(r) != len(idx2) for r in rows):
                raise LibertyError(f"{self.path}:{group.line}: {group.kind} values are not "
                                   f"{len(idx1)}x{len(idx2)}")
        else:
            flat = [x for r in rows for x in r]
            if len(flat) != len(idx1):
                raise LibertyError(f"{self.path}:{group.line}: {group.kind} values are not {len(idx1)}")
            rows = [[x] for x in flat]
        rows = [[x * scale for x in r] for r in rows]
        return Table(var1, idx1, var2, idx2, rows, group.line)

    def timing(self, cell, out_pin, related):
        """The timing group of out_pin related to `related` (no `when`, or the only one)."""
        pin = self.cell(cell).one("pin", out_pin, self.path)
        ts = [t for t in pin.sub("timing") if t.attrs.get("related_pin", "").strip() == related]
        plain = [t for t in ts if "when" not in t.attrs]
        if len(plain) == 1:
            return plain[0]
        if len(ts) == 1:
            return ts[0]
        raise LibertyError(f"{self.path}:{pin.line}: pin {out_pin} has {len(ts)} timing groups "
                           f"related to {related}; expected one")

    def arc_table(self, cell, out_pin, related, kind):
        """kind: cell_rise, cell_fall, rise_transition, fall_transition (ns)."""
        t = self.timing(cell, out_pin, related)
        g = t.sub(kind)
        if len(g) != 1:
            raise LibertyError(f"{self.path}:{t.line}: timing {related}->{out_pin} has no {kind}")
        return self.table(g[0], self.t_scale)

    def power_table(self, cell, out_pin, related, kind):
        """kind: rise_power, fall_power (pJ)."""
        pin = self.cell(cell).one("pin", out_pin, self.path)
        ps = [p for p in pin.sub("internal_power")
              if p.attrs.get("related_pin", "").strip() == related]
        if len(ps) != 1:
            raise LibertyError(f"{self.path}:{pin.line}: pin {out_pin} has {len(ps)} internal_power "
                               f"groups related to {related}; expected one")
        g = ps[0].sub(kind)
        if len(g) != 1:
            raise LibertyError(f"{self.path}:{ps[0].line}: internal_power of {out_pin}/{related} "
                               f"has no {kind}")
        return self.table(g[0], self.e_scale)

    def pin_attr(self, cell, pin, attr):
        p = self.cell(cell).one("pin", pin, self.path)
        if attr not in p.attrs:
            return None
        return p.attrs[attr].strip('"')

    def pin_cap(self, cell, pin, attr="capacitance"):
        v = self.pin_attr(cell, pin, attr)
        return None if v is None else float(v) * self.c_scale

    def leakage(self, cell):
        """(cell_leakage_power nW, {when: nW})"""
        c = self.cell(cell)
        total = c.attrs.get("cell_leakage_power")
        states = {}
        for lp in c.sub("leakage_power"):
            w = lp.attrs.get("when", "").strip('"').replace(" ", "")
            states[w] = float(lp.attrs["value"]) * self.leak_scale
        return (None if total is None else float(total) * self.leak_scale), states

"""One definition per cell: cells/<cell>/cell.yaml, and everything every stage derives from it.

A cell is data. Its cell.yaml gives the ports with direction and role, the kind, the logic (a
function per output, or a Liberty-style state table with output functions of the state), the
input states that are forbidden, the drive, the layout and schematic sources, the
characterization settings and the targets. Nothing below knows a cell name or a pin name: the
arcs and their edges, the leakage states and their `when` conditions, the vectors of the sim
gate, the Verilog UDP, the hold states and the charjob handed to the characterizer are all
derived here by walking the state machine (see docs/cells.md).

Errors name the file and line (CellError). Command line: `celldef.py --help`.
"""
import argparse
import ast
import itertools
import json
import os
import pathlib
import re
import sys
from collections import deque

import yaml

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]

ROLES = {"signal", "power", "ground", "nwell", "pwell"}
PG_TYPE = {"power": "primary_power", "ground": "primary_ground", "nwell": "nwell", "pwell": "pwell"}
DIRECTIONS = {"input", "output", "inout"}
DRIVES = {"gate", "diffusion"}
NAME = re.compile(r"^[A-Z][A-Z0-9_]*$")          # the kit's pin names: upper case
STATE_NAME = re.compile(r"^I[A-Z0-9_]*$")          # internal state pins: IQ, IQN, ...
KEYS = {"name", "kind", "description", "drive", "ports", "function", "layout", "schematic",
        "characterization", "targets", "procedures", "planted", "compare", "kit_cell", "netlist",
        "compare_with"}
# A reference definition (refcells/<name>/cell.yaml) is a kit cell, or a wrapper around one,
# measured to compare against; it has kit_cell (and netlist for a wrapper) instead of our
# layout and schematic.
REF_ONLY = {"kit_cell", "netlist"}
KIT_CELL = re.compile(r"^[a-z][a-z0-9_]*$")
# `compare` of a library cell: the reference definition and the targets, each a ratio
# (this cell / the reference) at the first spec corner and the reference point.
COMPARE_TARGETS = {"area_max", "worst_delay_max", "energy_max", "leakage_max"}
# timing_type by which output edges an arc has: both -> combinational; only rise -> preset;
# only fall -> clear (an asynchronous set/reset of held state, as the kit's dfbbp).
TIMING_TYPE = {(True, True): "combinational", (True, False): "preset", (False, True): "clear"}


class CellError(Exception):
    pass


# ----------------------------------------------------------------------------- YAML with lines
class _Loader(yaml.SafeLoader):
    pass


class LineDict(dict):
    """A mapping that remembers the line of each key (1-based) and its own line."""
    line = 0
    key_lines = None


class LineList(list):
    line = 0
    item_lines = None


def _map(loader, node):
    d = LineDict()
    d.line = node.start_mark.line + 1
    d.key_lines = {}
    for k, v in node.value:
        key = loader.construct_object(k, deep=True)
        if key in d:
            raise CellError(f"{loader.name}:{k.start_mark.line + 1}: key '{key}' given twice")
        d[key] = loader.construct_object(v, deep=True)
        d.key_lines[key] = k.start_mark.line + 1
    return d


def _seq(loader, node):
    lst = LineList(loader.construct_object(v, deep=True) for v in node.value)
    lst.line = node.start_mark.line + 1
    lst.item_lines = [v.start_mark.line + 1 for v in node.value]
    return lst


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _map)
_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_SEQUENCE_TAG, _seq)


def load_yaml(text, name):
    """YAML text whose mappings and lists remember their lines (LineDict, LineList); bad YAML or
    a key given twice raises CellError naming `name` and the line."""
    try:
        loader = _Loader(text)
        loader.name = str(name)
        try:
            return loader.get_single_data()
        finally:
            loader.dispose()
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        line = mark.line + 1 if mark else 0
        raise CellError(f"{name}:{line}: not valid YAML: {getattr(e, 'problem', e)}")


def load_yaml_file(path):
    """load_yaml of a file; a file that cannot be read raises CellError naming it too."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as e:
        raise CellError(f"{path}:0: cannot read: {e}")
    return load_yaml(text, path)


def _line(obj, key=None):
    if key is not None and isinstance(obj, LineDict) and key in obj.key_lines:
        return obj.key_lines[key]
    return getattr(obj, "line", 0)


# ----------------------------------------------------------------------------- expressions
class Expr:
    """A Boolean expression in Liberty syntax: names, 0, 1, !x, a&b (or a*b or a b), a|b (or
    a+b), a^b, parentheses. Evaluated by translating to a Python AST of and/or/not/xor only."""
    _tok = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")

    def __init__(self, text, where):
        self.text = str(text).strip()
        self.where = where
        py, self.names = self._translate(self.text)
        try:
            self.tree = ast.parse(py.strip(), mode="eval")
        except SyntaxError:
            raise CellError(f"{where}: cannot read expression '{self.text}'")
        for n in ast.walk(self.tree):
            if not isinstance(n, (ast.Expression, ast.BoolOp, ast.UnaryOp, ast.BinOp, ast.And, ast.Or,
                                  ast.Not, ast.BitXor, ast.Name, ast.Constant, ast.Load)):
                raise CellError(f"{where}: expression '{self.text}' uses something other than ! & | ^")

    def _translate(self, s):
        out, names, prev_operand = [], set(), False
        pos = 0
        while pos < len(s):
            m = self._tok.match(s, pos)
            if not m or m.end() == pos:
                break
            pos = m.end()
            name, const, op = m.groups()
            if name or const or op == "(":
                if prev_operand:
                    out.append(" and ")          # juxtaposition is AND in Liberty
                if name:
                    names.add(name)
                    out.append(f"v_{name}")
                elif const:
                    out.append("True" if const == "1" else "False")
                else:
                    out.append("(")
                prev_operand = op != "("
                continue
            if op == ")":
                out.append(")")
                prev_operand = True
            elif op == "!":
                out.append(" not ")
                prev_operand = False
            elif op in "&*":
                out.append(" and ")
                prev_operand = False
            elif op in "|+":
                out.append(" or ")
                prev_operand = False
            elif op == "^":
                out.append(" ^ ")
                prev_operand = False
            elif op.strip():
                raise CellError(f"{self.where}: unexpected '{op}' in expression '{s}'")
        return "".join(out), names

    def __call__(self, values):
        env = {f"v_{k}": bool(v) for k, v in values.items()}
        missing = [n for n in self.names if f"v_{n}" not in env]
        if missing:
            raise CellError(f"{self.where}: expression '{self.text}' names unknown {', '.join(sorted(missing))}")
        return int(bool(eval(compile(self.tree, "<expr>", "eval"), {"__builtins__": {}}, env)))


# ----------------------------------------------------------------------------- the definition
class Port:
    def __init__(self, name, direction, role, drives, line):
        self.name, self.direction, self.role, self.drives, self.line = name, direction, role, drives, line

    def to_json(self):
        d = {"name": self.name, "direction": self.direction, "role": self.role}
        if self.drives:
            d["drives"] = self.drives
        return d


class Cell:
    """A loaded, checked cell definition. States are (inputs tuple, state tuple) in the order of
    `inputs` and `states`; values 0/1."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        self.dir = self.path.parent
        try:
            text = self.path.read_text()
        except OSError as e:
            raise CellError(f"{self.path}:0: cannot read cell definition: {e}")
        d = load_yaml(text, self.path)
        if not isinstance(d, dict):
            raise CellError(f"{self.path}:1: a cell definition is a mapping")
        self.raw = d
        self._read(d)

    # -- reading and checking
    def err(self, line, why):
        raise CellError(f"{self.path}:{line}: {why}")

    def _need(self, d, key, kind=None):
        if key not in d:
            self.err(_line(d), f"missing '{key}'")
        v = d[key]
        if kind is not None and not isinstance(v, kind):
            self.err(_line(d, key), f"'{key}' must be a {kind.__name__ if isinstance(kind, type) else 'value'}")
        return v

    def _read(self, d):
        for k in d:
            if k not in KEYS:
                self.err(_line(d, k), f"unknown key '{k}' (known: {', '.join(sorted(KEYS))})")
        self.name = str(self._need(d, "name"))
        if self.name != self.dir.name:
            self.err(_line(d, "name"), f"name '{self.name}' differs from its folder '{self.dir.name}'")
        self.kind = str(self._need(d, "kind"))
        if not re.match(r"^[a-z][a-z0-9_]*$", self.kind):
            self.err(_line(d, "kind"), f"kind '{self.kind}' must be lower-case letters, digits and _")
        self.description = str(d.get("description", ""))
        self.drive = d.get("drive", 1)
        if not isinstance(self.drive, int) or self.drive < 1:
            self.err(_line(d, "drive"), "drive must be a whole number >= 1")
        if not self.name.endswith(f"_{self.drive}"):
            self.err(_line(d, "name"), f"name '{self.name}' must end in _{self.drive} (its drive)")
        self.kit_cell = d.get("kit_cell")
        self.wrapper = None
        if self.kit_cell is None:
            for k in REF_ONLY:
                if k in d:
                    self.err(_line(d, k), f"'{k}' belongs to a reference definition (one with kit_cell)")
            self.layout = self._file(d, "layout")
            self.schematic = self._file(d, "schematic")
        else:
            self._read_reference(d)
        self._read_ports(self._need(d, "ports", list))
        self._read_function(self._need(d, "function", dict))
        ch = d.get("characterization", LineDict())
        if not isinstance(ch, dict):
            self.err(_line(d, "characterization"), "'characterization' must be a mapping")
        self.char = {"capacitance_at": list(ch.get("capacitance_at", [3, 0])),
                     "prep_ns": float(ch.get("prep_ns", 1.0)), "settle_ns": float(ch.get("settle_ns", 4.0))}
        for k in ch:
            if k not in self.char:
                self.err(_line(ch, k), f"unknown characterization key '{k}'")
        self.targets = dict(d.get("targets", {}) or {})
        self.procedures = dict(d.get("procedures", {}) or {})
        self.planted = dict(d.get("planted", {}) or {})
        # library cells the datasheet sets this one against (a table of the figures a user picks by)
        cw = d.get("compare_with", []) or []
        if not isinstance(cw, list) or not all(isinstance(x, str) for x in cw):
            self.err(_line(d, "compare_with"), "'compare_with' must be a list of library cell names")
        for x in cw:
            if x == self.name or not (self.dir.parent / x / "cell.yaml").is_file():
                self.err(_line(d, "compare_with"), f"compare_with: '{x}' is no other library cell "
                         f"(no {self.dir.parent / x / 'cell.yaml'})")
        self.compare_with = list(cw)
        self.lines = {k: _line(d, k) for k in d}
        self.compare = None
        if "compare" in d:
            self._read_compare(d)

    def _read_reference(self, d):
        """kit_cell (and netlist, a wrapper subckt named after the definition) of a reference."""
        for k in ("layout", "schematic", "compare"):
            if k in d:
                self.err(_line(d, k), f"a reference definition (kit_cell) has no '{k}'")
        self.kit_cell = str(self.kit_cell)
        if not KIT_CELL.match(self.kit_cell):
            self.err(_line(d, "kit_cell"), f"kit_cell '{self.kit_cell}' must be lower-case letters, digits and _")
        self.layout = self.schematic = None
        if "netlist" in d:
            self.wrapper = self._file(d, "netlist")
            if not re.search(rf"^\.subckt\s+{re.escape(self.name)}\s", self.wrapper.read_text(), re.M | re.I):
                self.err(_line(d, "netlist"), f"netlist {self.wrapper.name} has no .subckt {self.name}")
        elif self.kit_cell != self.name:
            self.err(_line(d, "kit_cell"), f"kit_cell '{self.kit_cell}' differs from the name '{self.name}': "
                     "a reference other than the kit cell itself needs a wrapper 'netlist'")

    def _read_compare(self, d):
        """compare: {reference: <refcells folder>, <target>: ratio, ...}; the reference must be a
        reference definition of the same kind and the same logic (ports matched by order)."""
        cmp_ = d["compare"]
        line = _line(d, "compare")
        if not isinstance(cmp_, dict):
            self.err(line, "'compare' must be a mapping {reference, targets...}")
        for k in cmp_:
            if k != "reference" and k not in COMPARE_TARGETS:
                self.err(_line(cmp_, k), f"unknown compare key '{k}' (known: reference, "
                         f"{', '.join(sorted(COMPARE_TARGETS))})")
        ref = str(self._need(cmp_, "reference"))
        targets = {}
        for k in sorted(COMPARE_TARGETS & set(cmp_)):
            v = cmp_[k]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                self.err(_line(cmp_, k), f"compare {k} must be a number > 0 (a ratio: this cell / the reference)")
            targets[k] = float(v)
        if not targets:
            self.err(line, "compare names no target")
        path = refcells_dir(self.dir.parent.parent) / ref / "cell.yaml"
        if not path.is_file():
            self.err(_line(cmp_, "reference"), f"reference '{ref}': no {path}")
        try:
            r = load(path)
        except CellError as e:
            self.err(_line(cmp_, "reference"), f"reference '{ref}' does not load: {e}")
        if r.kit_cell is None:
            self.err(_line(cmp_, "reference"), f"reference '{ref}' is no reference definition (no kit_cell)")
        if r.kind != self.kind or len(r.inputs) != len(self.inputs) or len(r.outputs) != len(self.outputs) \
                or len(r.states) != len(self.states):
            self.err(_line(cmp_, "reference"), f"reference '{ref}' ({r.kind}, {len(r.inputs)} inputs, "
                     f"{len(r.outputs)} outputs) is not of this cell's kind and size")
        for ins in self.input_space():
            for st in itertools.product((0, 1), repeat=len(self.states)):
                if self.is_forbidden(ins) != r.is_forbidden(ins) or (not self.is_forbidden(ins) and (
                        self.next_state(ins, st) != r.next_state(ins, st)
                        or self.outputs_of(ins, st) != r.outputs_of(ins, st))):
                    self.err(_line(cmp_, "reference"), f"reference '{ref}' differs in logic at inputs "
                             f"{self._fmt(ins)} state {st} (ports matched by order)")
        self.compare = {"reference": ref, "path": path, "targets": targets}

    def _file(self, d, key):
        f = self._need(d, key, str)
        p = self.dir / f
        if not p.is_file():
            self.err(_line(d, key), f"{key} file '{f}' does not exist in {self.dir}")
        return p

    def _read_ports(self, ports):
        self.ports, seen = [], {}
        for n, p in enumerate(ports):
            line = ports.item_lines[n] if getattr(ports, "item_lines", None) else _line(ports)
            if not isinstance(p, dict):
                self.err(line, "a port is a mapping {name, direction, role[, drives]}")
            for k in p:
                if k not in ("name", "direction", "role", "drives"):
                    self.err(line, f"unknown port key '{k}'")
            name = str(self._need(p, "name"))
            if not NAME.match(name):
                self.err(line, f"port name '{name}' must be upper case (the kit's form)")
            if name.upper() in seen:
                self.err(line, f"port '{name}' given twice (first on line {seen[name.upper()]})")
            seen[name.upper()] = line
            direction, role = str(self._need(p, "direction")), str(self._need(p, "role"))
            if direction not in DIRECTIONS:
                self.err(line, f"port {name}: direction must be one of {sorted(DIRECTIONS)}")
            if role not in ROLES:
                self.err(line, f"port {name}: role must be one of {sorted(ROLES)}")
            drives = p.get("drives")
            if direction == "input" and role == "signal":
                if drives not in DRIVES:
                    self.err(line, f"input {name}: 'drives' must be gate or diffusion")
            elif drives is not None:
                self.err(line, f"port {name}: only a signal input has 'drives'")
            if role != "signal" and direction != "inout":
                self.err(line, f"port {name}: a {role} port is inout")
            if role == "signal" and direction == "inout":
                self.err(line, f"port {name}: a signal port is input or output")
            self.ports.append(Port(name, direction, role, drives, line))
        for role in ("power", "ground", "nwell", "pwell"):
            if sum(p.role == role for p in self.ports) != 1:
                self.err(_line(ports), f"exactly one {role} port is needed")
        self.inputs = [p.name for p in self.ports if p.role == "signal" and p.direction == "input"]
        self.outputs = [p.name for p in self.ports if p.role == "signal" and p.direction == "output"]
        if not self.outputs:
            self.err(_line(ports), "a cell needs at least one output")
        self.pg = [(p.name, PG_TYPE[p.role]) for p in self.ports if p.role != "signal"]

    def port(self, name):
        return next(p for p in self.ports if p.name == name)

    def role_pin(self, role):
        return next(p.name for p in self.ports if p.role == role)

    def _read_function(self, f):
        for k in f:
            if k not in ("outputs", "state", "statetable", "forbidden"):
                self.err(_line(f, k), f"unknown function key '{k}'")
        self.states = [str(s) for s in f.get("state", []) or []]
        for s in self.states:
            if not STATE_NAME.match(s) or s in self.inputs + self.outputs:
                self.err(_line(f, "state"), f"state name '{s}' must start with I and not be a port")
        outs = self._need(f, "outputs", dict)
        where = f"{self.path}:{_line(f, 'outputs')}"
        self.out_expr = {}
        for o in self.outputs:
            if o not in outs:
                self.err(_line(f, "outputs"), f"no function for output {o}")
            self.out_expr[o] = Expr(outs[o], f"{self.path}:{_line(outs, o)}")
            bad = self.out_expr[o].names - set(self.inputs) - set(self.states)
            if bad:
                self.err(_line(outs, o), f"output {o} names {', '.join(sorted(bad))}, which is no input or state")
        for o in outs:
            if o not in self.outputs:
                self.err(_line(outs, o), f"'{o}' is not an output port")
        self.forbidden = []
        for n, text in enumerate(f.get("forbidden", []) or []):
            line = f["forbidden"].item_lines[n]
            e = Expr(text, f"{self.path}:{line}")
            if e.names - set(self.inputs):
                self.err(line, f"a forbidden state names inputs only, not {', '.join(sorted(e.names - set(self.inputs)))}")
            self.forbidden.append(e)
        self.rows = []
        if self.states:
            st = self._need(f, "statetable", dict)
            cols = [str(x) for x in self._need(st, "inputs", list)]
            if cols != self.inputs:
                self.err(_line(st, "inputs"), f"statetable inputs {cols} must be the inputs in port order {self.inputs}")
            rows = self._need(st, "rows", list)
            for n, r in enumerate(rows):
                line = rows.item_lines[n]
                parts = [p.split() for p in str(r).split(":")]
                if len(parts) != 3 or len(parts[0]) != len(self.inputs) or len(parts[1]) != len(self.states) \
                        or len(parts[2]) != len(self.states):
                    self.err(line, f"row '{r}': want '<{len(self.inputs)} inputs> : <{len(self.states)} states>"
                                   f" : <{len(self.states)} next>'")
                if any(x not in ("L", "H", "-") for x in parts[0] + parts[1]) or \
                        any(x not in ("L", "H", "N", "X") for x in parts[2]):
                    self.err(line, f"row '{r}': inputs and states take L H -, next states L H N X")
                self.rows.append((parts[0], parts[1], parts[2], line))
            self._check_table(_line(st, "rows"))
        elif "statetable" in f:
            self.err(_line(f, "statetable"), "a statetable needs a 'state' list")

    def _check_table(self, line):
        """Every allowed input state and current state is covered by exactly one row."""
        for ins in self.input_space():
            for st in itertools.product((0, 1), repeat=len(self.states)):
                hits = [r for r in self.rows if self._row_match(r, ins, st)]
                if not hits and not self.is_forbidden(ins):
                    self.err(line, f"statetable has no row for inputs {self._fmt(ins)} state {st}")
                if len(hits) > 1 and len({tuple(h[2]) for h in hits}) > 1:
                    self.err(hits[1][3], f"rows on lines {hits[0][3]} and {hits[1][3]} overlap and disagree")

    @staticmethod
    def _row_match(row, ins, st):
        def ok(sym, v):
            return sym == "-" or (sym == "H") == bool(v)
        return all(ok(s, v) for s, v in zip(row[0], ins)) and all(ok(s, v) for s, v in zip(row[1], st))

    # -- semantics
    def _fmt(self, ins):
        return " ".join(f"{p}={v}" for p, v in zip(self.inputs, ins))

    def input_space(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def is_forbidden(self, ins):
        env = dict(zip(self.inputs, ins))
        return any(e(env) for e in self.forbidden)

    @property
    def sequential(self):
        return bool(self.states)

    def next_state(self, ins, st):
        """Next state tuple, or None when the table gives X (unknown)."""
        if not self.states:
            return ()
        for r in self.rows:
            if self._row_match(r, ins, st):
                nxt = []
                for sym, cur in zip(r[2], st):
                    if sym == "X":
                        return None
                    nxt.append(cur if sym == "N" else int(sym == "H"))
                return tuple(nxt)
        return None

    def settle(self, ins, st):
        """Apply inputs until the state no longer changes (a table may take two steps)."""
        for _ in range(4):
            n = self.next_state(ins, st)
            if n is None or n == st:
                return n
            st = n
        return st

    def outputs_of(self, ins, st):
        env = dict(zip(self.inputs, ins))
        env.update(zip(self.states, st))
        return tuple(self.out_expr[o](env) for o in self.outputs)

    def forcing_vectors(self):
        """Allowed input vectors that set the state whatever it was (a reset)."""
        out = []
        for ins in self.input_space():
            if self.is_forbidden(ins):
                continue
            ends = {self.settle(ins, st) for st in itertools.product((0, 1), repeat=len(self.states))}
            if len(ends) == 1 and None not in ends:
                out.append((ins, ends.pop()))
        return out

    def start(self):
        """The walk's first state: the first forcing vector in input order."""
        f = self.forcing_vectors()
        if not f:
            raise CellError(f"{self.path}:{self.lines.get('function', 0)}: no allowed input vector sets the "
                            "state, so no known start exists")
        return f[0]

    def moves(self, state):
        """Allowed input changes from a state: each single input change into an allowed input
        state, and each multi-input change whose every order of single changes passes only
        allowed input states and ends in the same state (so its outcome does not hang on skew)."""
        ins, st = state
        out = []
        n = len(self.inputs)
        for k in range(1, n + 1):
            for pins in itertools.combinations(range(n), k):
                new = tuple(1 - v if i in pins else v for i, v in enumerate(ins))
                if self.is_forbidden(new):
                    continue
                if k > 1:
                    ends, ok = set(), True
                    for order in itertools.permutations(pins):
                        cur, s = list(ins), st
                        for i in order:
                            cur[i] = 1 - cur[i]
                            if self.is_forbidden(tuple(cur)):
                                ok = False
                                break
                            s = self.settle(tuple(cur), s)
                            if s is None:
                                ok = False
                                break
                        if not ok:
                            break
                        ends.add(s)
                    if not ok or len(ends) != 1:
                        continue
                out.append(new)
        return out

    def step(self, state, new_ins):
        return (new_ins, self.settle(new_ins, state[1]))

    def reachable(self):
        s0 = self.start()
        seen, todo, order = {s0}, deque([s0]), [s0]
        while todo:
            s = todo.popleft()
            for m in self.moves(s):
                t = self.step(s, m)
                if t[1] is None:
                    continue
                if t not in seen:
                    seen.add(t)
                    order.append(t)
                    todo.append(t)
        return order

    def transitions(self):
        return [(s, m) for s in self.reachable() for m in self.moves(s)]

    def walk(self):
        """Input vectors (one per period) from the start that take every transition once at
        least: from the current state, breadth-first to the nearest uncovered transition."""
        s = self.start()
        todo = set(self.transitions())
        seq = [s[0]]
        while todo:
            prev, q, found = {s: None}, deque([s]), None
            while q and found is None:
                cur = q.popleft()
                for m in self.moves(cur):
                    if (cur, m) in todo:
                        found = (cur, m)
                        break
                    nxt = self.step(cur, m)
                    if nxt not in prev:
                        prev[nxt] = (cur, m)
                        q.append(nxt)
            cur, m = found
            path = [m]
            while prev[cur] is not None:
                cur, mm = prev[cur]
                path.append(mm)
            for mm in reversed(path):
                todo.discard((s, mm))
                seq.append(mm)
                s = self.step(s, mm)
        return seq

    def expected(self, seq):
        """Outputs after each vector of `seq` from an unknown state (None while unknown)."""
        known, st, out = False, None, []
        for ins in seq:
            ends = {self.settle(ins, s) for s in itertools.product((0, 1), repeat=len(self.states))} \
                if not known else {self.settle(ins, st)}
            if len(ends) == 1 and None not in ends:
                known, st = True, ends.pop()
                out.append(self.outputs_of(ins, st))
            else:
                outs = {self.outputs_of(ins, e) for e in ends if e is not None}
                out.append(outs.pop() if len(outs) == 1 and None not in ends else None)
        return out

    def _path_to(self, target):
        """Input vectors from the nearest forcing vector to a reachable state (that vector first)."""
        # breadth-first from every forcing vector at once: the shortest set-up from a DC start
        starts = [(ins, st) for ins, st in self.forcing_vectors()]
        prev, q = {s: None for s in starts}, deque(starts)
        while q:
            cur = q.popleft()
            if cur == target:
                break
            for m in self.moves(cur):
                nxt = self.step(cur, m)
                if nxt[1] is not None and nxt not in prev:
                    prev[nxt] = (cur, m)
                    q.append(nxt)
        path, cur = [], target
        while prev[cur] is not None:
            cur, m = prev[cur]
            path.append(m)
        return [cur[0]] + list(reversed(path))

    def cycle(self):
        """From the start state, a shortest sequence of single-input changes that takes every
        output up and down (each edge any single-input change can make, at least once) and
        returns to the start: the input vectors, start first. None when no output can change."""
        s0 = self.start()
        single = lambda s: [m for m in self.moves(s) if sum(a != b for a, b in zip(m, s[0])) == 1]  # noqa: E731

        def events(s, t):
            return {(o, b == 1) for o, a, b in zip(self.outputs, self.outputs_of(*s), self.outputs_of(*t)) if a != b}
        want = set()
        for s in self.reachable():
            for m in single(s):
                t = self.step(s, m)
                if t[1] is not None:
                    want |= events(s, t)
        if not want:
            return None
        start = (s0, frozenset())
        prev, q = {start: None}, deque([start])
        while q:
            cur = q.popleft()
            if cur[0] == s0 and cur[1] == want:
                break
            for m in single(cur[0]):
                t = self.step(cur[0], m)
                if t[1] is None:
                    continue
                nxt = (t, cur[1] | frozenset(events(cur[0], t)))
                if nxt not in prev:
                    prev[nxt] = cur
                    q.append(nxt)
        else:
            raise CellError(f"{self.path}:{self.lines.get('function', 0)}: no single-input sequence from the "
                            "start takes every output up and down and returns")
        path = []
        while cur is not None:
            path.append(cur[0][0])
            cur = prev[cur]
        return list(reversed(path))

    def _steps(self, vectors):
        """Vectors -> the charjob form: the full first vector, then only what changes."""
        steps = [dict(zip(self.inputs, vectors[0]))]
        for a, b in zip(vectors, vectors[1:]):
            steps.append({p: y for p, x, y in zip(self.inputs, a, b) if x != y})
        return steps

    def arcs(self):
        """Timing arcs from each input to each output it can switch, with sense, timing_type and
        one measured edge per output direction (the first found in walk order)."""
        arcs = []
        reach = self.reachable()
        for pi, p in enumerate(self.inputs):
            for oi, o in enumerate(self.outputs):
                edges, senses = {}, set()
                for s in reach:
                    for m in self.moves(s):
                        changed = [i for i in range(len(m)) if m[i] != s[0][i]]
                        if changed != [pi]:
                            continue
                        t = self.step(s, m)
                        before, after = self.outputs_of(*s)[oi], self.outputs_of(*t)[oi]
                        if before == after:
                            continue
                        out_rises, in_rises = after == 1, m[pi] == 1
                        senses.add(out_rises == in_rises)
                        if out_rises not in edges:
                            vecs = self._path_to(s) + [m]
                            edges[out_rises] = {"related": p, "output": o, "output_rises": out_rises,
                                                "related_rises": in_rises, "steps": self._steps(vecs)}
                if not edges:
                    continue
                sense = "non_unate" if len(senses) == 2 else ("positive_unate" if senses.pop() else "negative_unate")
                arcs.append({"related": p, "output": o, "sense": sense,
                             "type": TIMING_TYPE[(True in edges, False in edges)],
                             "edges": [edges[r] for r in (True, False) if r in edges]})
        return arcs

    def cap_edges(self):
        """For each input and direction, every change of that input alone from every reachable
        stable state (input order, rise before fall, then reachable() order): the charge an
        input draws hangs on the state (a pass device on or off, the Miller charge of an output
        that switches), and its capacitance is the worst state's, so each one is measured.
        `switches`: the first output the change switches (then an arc may share its steps),
        else None."""
        reach = self.reachable()
        out = []
        for pi, p in enumerate(self.inputs):
            for rises in (True, False):
                found = False
                for s in reach:
                    for m in self.moves(s):
                        if [i for i in range(len(m)) if m[i] != s[0][i]] != [pi] or m[pi] != int(rises):
                            continue
                        t = self.step(s, m)
                        if t[1] is None:
                            continue
                        moved = [o for o, a, b in zip(self.outputs, self.outputs_of(*s), self.outputs_of(*t)) if a != b]
                        out.append({"pin": p, "rises": rises, "steps": self._steps(self._path_to(s) + [m]),
                                    "switches": moved[0] if moved else None})
                        found = True
                if not found:
                    raise CellError(f"{self.path}:{self.lines.get('function', 0)}: input {p} never "
                                    f"{'rises' if rises else 'falls'} from a reachable state")
        return out

    def stable_states(self):
        """Every reachable state with its output values: the leakage states."""
        out = []
        for ins, st in self.reachable():
            values = dict(zip(self.inputs, ins))
            outs = dict(zip(self.outputs, self.outputs_of(ins, st)))
            values.update(outs)
            out.append({"inputs": dict(zip(self.inputs, ins)), "state": dict(zip(self.states, st)),
                        "outputs": outs, "values": values, "when": self.when(ins, st)})
        return out

    def setup_steps(self, values):
        """Charjob-form input steps that bring the cell from a DC start whose inputs force the
        state to the stable state with these input/state values (a stable_states() entry)."""
        ins = tuple(values["inputs"][p] for p in self.inputs)
        st = tuple(values["state"][x] for x in self.states)
        return self._steps(self._path_to((ins, st)))

    def when(self, ins, st):
        """Liberty `when` of a state: the inputs, and for a cell that holds state its first
        output (which tells the held states apart)."""
        terms = [p if v else f"!{p}" for p, v in zip(self.inputs, ins)]
        if self.sequential:
            o = self.outputs[0]
            terms.append(o if self.outputs_of(ins, st)[0] else f"!{o}")
        return "&".join(terms)

    def hold_states(self):
        """Reachable states whose outputs the inputs alone do not fix (kept by the cell itself),
        each with `setup`: the input vectors from the nearest forcing vector into it."""
        out = []
        for ins, st in self.reachable():
            ends = {self.settle(ins, s) for s in itertools.product((0, 1), repeat=len(self.states))}
            if len(ends) > 1:
                out.append({"inputs": dict(zip(self.inputs, ins)),
                            "outputs": dict(zip(self.outputs, self.outputs_of(ins, st))),
                            "setup": [dict(zip(self.inputs, v)) for v in self._path_to((ins, st))]})
        return out

    # -- views
    def liberty_logic(self):
        """Liberty text pieces: per output a function, or the statetable with state functions."""
        if not self.sequential:
            return {"function": {o: self.out_expr[o].text for o in self.outputs}}
        return {"internals": self.states,
                "statetable": {"inputs": " ".join(self.inputs), "outputs": " ".join(self.states),
                               "rows": [f"{' '.join(r[0])} : {' '.join(r[1])} : {' '.join(r[2])}"
                                        for r in self.rows]},
                "state_function": {o: self.out_expr[o].text for o in self.outputs}}

    def udp_rows(self):
        """Per output, the rows of a Verilog UDP (inputs, current output, next output) derived
        from the table: level rows only; x on an input where every value it could take gives
        the same next output; '-' where the output holds; forbidden input states give x; the
        current output is '?' where it does not matter (None for a combinational cell)."""
        rows = {}
        for oi, o in enumerate(self.outputs):
            table = []
            for ins in itertools.product((0, 1, "x"), repeat=len(self.inputs)):
                cur_opts = (0, 1) if self.sequential else (None,)
                for q in cur_opts:
                    res = set()
                    for real in itertools.product(*[(0, 1) if v == "x" else (v,) for v in ins]):
                        if self.is_forbidden(real):
                            res.add("x")
                            continue
                        if self.sequential:
                            # states consistent with the current output value
                            sts = [s for s in itertools.product((0, 1), repeat=len(self.states))
                                   if self.outputs_of(real, s)[oi] == q]
                            for s in sts:
                                n = self.settle(real, s)
                                res.add("x" if n is None else self.outputs_of(real, n)[oi])
                        else:
                            res.add(self.outputs_of(real, ())[oi])
                    if len(res) == 1:
                        v = res.pop()
                        if self.sequential and v == q and all(i != "x" for i in ins) and \
                                self._holds(tuple(ins), oi):
                            v = "-"
                        table.append((tuple(ins), q, v))
            if self.sequential:
                # a row whose next value does not hang on the current one takes '?' (so an
                # unknown current value is also set)
                merged = []
                for ins in dict.fromkeys(r[0] for r in table):
                    both = {r[1]: r[2] for r in table if r[0] == ins}
                    if len(both) == 2 and both[0] == both[1] and both[0] != "-":
                        merged.append((ins, "?", both[0]))
                    else:
                        merged += [(ins, q, v) for q, v in both.items()]
                table = merged
            rows[o] = table
        return rows

    def _holds(self, ins, oi):
        ends = {self.settle(ins, s) for s in itertools.product((0, 1), repeat=len(self.states))}
        return len({self.outputs_of(ins, e)[oi] for e in ends if e is not None}) > 1

    def to_json(self):
        """What the characterizer reads of the cell itself (not its targets or procedure
        parameters: a changed target must not re-characterize the cell)."""
        try:
            source = str(self.path.resolve().relative_to(REPO))
        except ValueError:
            source = str(self.path)
        return {"name": self.name, "kind": self.kind, "drive": self.drive, "source": source,
                "ports": [p.to_json() for p in self.ports], "inputs": self.inputs, "outputs": self.outputs,
                "pg": [{"name": n, "type": t} for n, t in self.pg], "sequential": self.sequential,
                **self.liberty_logic(), "forbidden": [e.text for e in self.forbidden]}


# ----------------------------------------------------------------------------- library helpers
def cells_dir(repo=REPO):
    return pathlib.Path(repo) / "cells"


def refcells_dir(repo=REPO):
    """Reference definitions (kit cells to compare against; never built as library cells)."""
    return pathlib.Path(repo) / "refcells"


def ref_names(repo=REPO):
    return sorted(p.parent.name for p in refcells_dir(repo).glob("*/cell.yaml"))


def calib_cells(repo=REPO):
    """The calibration cells of spec/calibration.yaml (`cells`), each a reference definition."""
    path = pathlib.Path(repo) / "spec" / "calibration.yaml"
    if not path.is_file():
        return []
    d = load_yaml_file(path)
    cells = d.get("cells") if isinstance(d, dict) else None
    if not isinstance(cells, list) or not cells:
        raise CellError(f"{path}:{_line(d) if isinstance(d, dict) else 1}: 'cells' must be a list of refcells/ names")
    for n, c in enumerate(cells):
        if not (refcells_dir(repo) / str(c) / "cell.yaml").is_file():
            raise CellError(f"{path}:{cells.item_lines[n]}: calibration cell '{c}' has no refcells/{c}/cell.yaml")
        load_ref(str(c), repo)
    return [str(c) for c in cells]


def load_ref(name, repo=REPO):
    """A reference definition by its refcells/ folder name."""
    c = load(refcells_dir(repo) / name / "cell.yaml", repo)
    if c.kit_cell is None:
        raise CellError(f"{c.path}:1: a reference definition needs kit_cell")
    return c


def cell_names(repo=REPO):
    """Cells of the library: every cells/<cell>/cell.yaml (as the Makefile finds them)."""
    d = cells_dir(repo)
    return sorted(p.parent.name for p in d.glob("*/cell.yaml"))


_cache = {}


def load(cell_or_path, repo=REPO):
    """Load a cell by name (cells/<name>/cell.yaml) or by the path of its cell.yaml."""
    p = pathlib.Path(cell_or_path)
    if p.suffix not in (".yaml", ".yml"):
        p = cells_dir(repo) / str(cell_or_path) / "cell.yaml"
    key = (str(p.resolve()), p.stat().st_mtime if p.exists() else 0)
    if key not in _cache:
        _cache[key] = Cell(p)
    return _cache[key]


def read_spec(path):
    try:
        return yaml.safe_load(pathlib.Path(path).read_text())
    except (OSError, yaml.YAMLError) as e:
        raise CellError(f"{path}:0: cannot read spec: {e}")


def charjob(cell, spec, spec_path="spec/yokecells.yaml"):
    """Everything the characterizer needs for one cell, library-wide values from the spec."""
    ch = spec["characterization"]
    return {
        "library": spec["library"],
        "row_height_um": spec["row"]["height_um"],
        "max_transition_ns": spec["limits"]["max_transition_ns"],
        "slews_ns": ch["slew_index_ns"], "loads_pf": ch["load_index_pf"],
        "slew_lower_pct": ch["slew_lower_pct"], "slew_upper_pct": ch["slew_upper_pct"],
        "delay_pct": ch["delay_pct"], "leakage_resolution_nw": ch["leakage_resolution_nw"],
        "corners": {n: {"name": n, "model": c["model"], "temp_c": c["temp_c"], "vdd": c["vdd"]}
                    for n, c in spec["corners"].items()},
        "cell": {**cell.to_json(), "arcs": cell.arcs(), "cap_edges": cell.cap_edges(),
                 "leaks": [{"values": s["values"], "when": s["when"], "steps": cell.setup_steps(s)}
                           for s in cell.stable_states()],
                 **cell.char},
    }


def make_vars(repo=REPO):
    """Make variables of every cell, from its definition: <cell>_LAYOUT, <cell>_SCHEMATIC,
    <cell>_KIND, <cell>_DEF, <cell>_COMPARE (its reference, if any); and of every reference
    definition: REF_CELLS, <ref>_DEF, <ref>_KIT_CELL, <ref>_WRAPPER (paths relative to the
    repository), and <cell>_COMPARE_WITH (the library cells its datasheet is set against)."""
    rel = lambda p: os.path.relpath(p, repo)  # noqa: E731
    out = ["# Written by scripts/cell/celldef.py make from cells/*/cell.yaml and refcells/*/cell.yaml; do not edit.",
           "YOKE_CELLS := " + " ".join(cell_names(repo))]
    for name in cell_names(repo):
        c = load(name, repo)
        out += [f"{name}_DEF := {rel(c.path)}", f"{name}_LAYOUT := {rel(c.layout)}",
                f"{name}_SCHEMATIC := {rel(c.schematic)}", f"{name}_KIND := {c.kind}",
                f"{name}_COMPARE := {c.compare['reference'] if c.compare else ''}",
                f"{name}_COMPARE_WITH := {' '.join(c.compare_with)}"]
    out.append("REF_CELLS := " + " ".join(ref_names(repo)))
    out.append("CALIB_CELLS := " + " ".join(calib_cells(repo)))
    for name in ref_names(repo):
        r = load_ref(name, repo)
        out += [f"{name}_DEF := {rel(r.path)}", f"{name}_KIT_CELL := {r.kit_cell}",
                f"{name}_WRAPPER := {rel(r.wrapper) if r.wrapper else ''}"]
    return "\n".join(out) + "\n"


def _atomic(path, text):
    out = pathlib.Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".part")
    tmp.write_text(text)
    os.replace(tmp, out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Cell definitions: check one, or write what a stage needs.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("check", help="load and check cell definitions (names or cell.yaml paths)")
    s.add_argument("cells", nargs="*")
    s = sub.add_parser("charjob", help="write the characterizer's JSON for one cell")
    s.add_argument("cell")
    s.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("list", help="print the library's cell names")
    s = sub.add_parser("make", help="write the make variables of every cell (build/cells.mk)")
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("show", help="print the derived arcs, states and walk of one cell")
    s.add_argument("cell")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "list":
            print("\n".join(cell_names()))
        elif a.cmd == "make":
            _atomic(a.out, make_vars())
        elif a.cmd == "check":
            for c in a.cells or cell_names():
                cell = load(c)
                cell.arcs(), cell.cap_edges(), cell.walk()
                print(f"{cell.name}: ok ({cell.kind})")
        elif a.cmd == "charjob":
            job = charjob(load(a.cell), read_spec(a.spec), a.spec)
            _atomic(a.out, json.dumps(job, indent=1) + "\n")
        elif a.cmd == "show":
            c = load(a.cell)
            print(json.dumps({"arcs": c.arcs(), "cap_edges": c.cap_edges(), "states": c.stable_states(),
                              "holds": c.hold_states(), "walk": c.walk()}, indent=1))
    except CellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

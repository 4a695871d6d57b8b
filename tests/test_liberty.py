"""Gate: the Liberty libraries that `make char` writes (char/ yokechar, ngspice, OpenSTA).

Every test is parametrized over the library's cells (conftest CELLS, from cells/*/cell.yaml) and
corners (conftest CORNERS); what a cell must have comes from its definition (celldef: arcs,
inputs, leakage states), so a new cell is checked without a line here.

1. OpenSTA reads each corner's library with a one-instance Verilog netlist per cell and builds
   exactly the arcs the definition derives: every (related, output) pair with an arc has one
   timing edge of the right role (combinational, or Reg Set/Clr for preset/clear) and sense
   holding exactly the arc's (input edge -> output edge) transitions; a pair without an arc has
   none. A reported path delay at an exact index point equals the table entry (catches unit
   mix-ups, which OpenSTA accepts silently). A cell without inputs has no arcs, and its
   outputs' functions are the definition's.
2. Every figure of the committed lib/yokecells__<corner>.lib lies within tolerance of the one
   regenerated in build/lib/: |committed - regenerated| <= max(1% of regenerated, floor), with
   the floor per kind below; every other attribute must be equal and no group may be missing.
3. Tolerance cases just past the limit on both sides (1.1 x the limit above or below fails,
   0.9 x passes; for a figure well above its floor that is 1.1% / 0.9%) for a delay, a
   transition, a capacitance, an internal power and a leakage value of each cell that has
   that figure, and a halved delay that must fail, so the comparison cannot pass vacuously.
4. yokechar input errors name the file and the key path (or line:column) and write nothing;
   a changed cell re-characterizes only itself; `make char` does not touch lib/.

Debug only: YOKE_CHAR_LIB_DIR points at other regenerated libraries (then `make char` is not
called).
"""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, CORNERS, REPO, SPEC, cell_def, cells_where, make

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402

REGEN_DIR = pathlib.Path(os.environ.get("YOKE_CHAR_LIB_DIR", BUILD / "lib"))
COMMITTED_DIR = REPO / "lib"

REL_TOL = 0.01
# Absolute floors (library units: ns, pF, pJ, nW): below these a difference is noise, not a change.
FLOOR = {
    "time": 0.0005,         # 0.5 ps
    "capacitance": 1e-5,    # 0.01 fF
    "energy": 1e-5,         # 0.01 fJ of internal energy per transition
    "leakage": 1e-4,        # 0.1 pW
}
TIME_TABLES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
ENERGY_TABLES = {"rise_power", "fall_power"}
CAP_ATTRS = {"capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"}
TIME_ATTRS = {"max_transition", "default_max_transition"}
LEAK_ATTRS = {"cell_leakage_power"}

# Cells by what their definition gives them (decided at collection, from cell.yaml).
ARC_CELLS = cells_where(lambda c: bool(c.arcs()))
INPUT_CELLS = cells_where(lambda c: bool(c.inputs))
# Table point used for the delay check (as the spec's reference point of the targets).
POINT = (3, 3)


def cell_corner_params(cells):
    return [pytest.param(c, k, id=f"{c}-{k}") for c in cells for k in CORNERS]


# ---------------------------------------------------------------- reading Liberty
# The project's one reader (scripts/sim/liberty.py) keeps every attribute's raw tokens with
# their offsets, so a figure can be compared by path and edited in place.
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def parse(text):
    """The library group of a Liberty text."""
    return liberty.parse_text(text)


def numbers_in(tok):
    """(value, absolute start, absolute end) of every number inside one token."""
    text, off = tok
    inner = text[1:-1] if text.startswith('"') else text
    base = off + (1 if text.startswith('"') else 0)
    return [(float(m.group(0)), base + m.start(), base + m.end()) for m in NUMBER.finditer(inner)]


def attr_kind(group_kind, name):
    if group_kind in TIME_TABLES and name in ("values", "index_1"):
        return "time"
    if group_kind in ENERGY_TABLES and name == "values":
        return "energy"
    if group_kind in TIME_TABLES | ENERGY_TABLES and name == "index_1":
        return "time"
    if name == "index_2":
        return "capacitance"
    if name in CAP_ATTRS:
        return "capacitance"
    if name in TIME_ATTRS:
        return "time"
    if name in LEAK_ATTRS or (group_kind == "leakage_power" and name == "value"):
        return "leakage"
    return None


def flatten(text):
    """Map a path for every figure and every other attribute of a Liberty text to
    (kind, value, start, end); kind None means 'must be equal' (strings and header numbers)."""
    out = {}

    def key_label(g):
        label = ",".join(g.args)
        for n, v in g.items:
            if n in ("related_pin", "when") and v:
                label += f"[{n}={v[0][0].strip(chr(34))}]"
        return label

    def key_of(g, siblings):
        label = key_label(g)
        same = [s for s in siblings if s.kind == g.kind and key_label(s) == label]
        if len(same) > 1:
            label += f"#{same.index(g)}"
        return f"{g.kind}({label})"

    def walk(g, path):
        seen = {}
        for name, vals in g.items:
            seen[name] = seen.get(name, 0) + 1
            base = f"{path}/{name}" + (f"#{seen[name]}" if seen[name] > 1 else "")
            kind = attr_kind(g.kind, name)
            nums = [n for tok in vals for n in numbers_in(tok)]
            if kind and nums:
                for k, (v, a, b) in enumerate(nums):
                    out[f"{base}[{k}]"] = (kind, v, a, b)
            else:
                out[base] = (None, " ".join(t for t, _ in vals), None, None)
        for c in g.groups:
            walk(c, f"{path}/{key_of(c, g.groups)}")

    lib = parse(text)
    walk(lib, f"/{key_of(lib, [lib])}")
    return out


def in_cell(key, cell):
    return f"/cell({cell})/" in key


def in_header(key):
    return "/cell(" not in key


def compare(committed_text, regenerated_text, select=lambda k: True):
    """Every difference outside tolerance among the selected keys, as readable lines (empty =
    the libraries agree)."""
    got = {k: v for k, v in flatten(committed_text).items() if select(k)}
    ref = {k: v for k, v in flatten(regenerated_text).items() if select(k)}
    problems = []
    for k in sorted(set(ref) - set(got)):
        problems.append(f"missing in committed: {k}")
    for k in sorted(set(got) - set(ref)):
        problems.append(f"not in regenerated: {k}")
    for k in sorted(set(got) & set(ref)):
        kind, v, _, _ = got[k]
        rkind, rv, _, _ = ref[k]
        if kind != rkind:
            problems.append(f"{k}: kind {kind} vs {rkind}")
        elif kind is None:
            if v != rv:
                problems.append(f"{k}: {v!r} != regenerated {rv!r}")
        else:
            limit = max(REL_TOL * abs(rv), FLOOR[kind])
            if abs(v - rv) > limit:
                problems.append(f"{k}: {v:.10g} vs regenerated {rv:.10g} "
                                f"(diff {abs(v - rv):.3g} > limit {limit:.3g}, {kind})")
    return problems


# ---------------------------------------------------------------- fixtures
LIB_MTIMES = {}


@pytest.fixture(scope="module")
def regenerated(kit):
    """Runs `make char` (incremental) so build/lib holds libraries from the current netlists."""
    LIB_MTIMES.update({p.name: p.stat().st_mtime_ns for p in COMMITTED_DIR.glob("*.lib")})
    if "YOKE_CHAR_LIB_DIR" not in os.environ:
        make("char")
    libs = {c: REGEN_DIR / f"yokecells__{c}.lib" for c in CORNERS}
    for c, p in libs.items():
        assert p.is_file(), f"{p} was not written by make char"
    return libs


def committed(corner):
    p = COMMITTED_DIR / f"yokecells__{corner}.lib"
    assert p.is_file(), f"{p} is not committed (make char lib-update, then commit lib/)"
    return p


def cell_group(text, cell):
    lib = parse(text)
    return next(g for g in lib.groups if g.kind == "cell" and g.args == [cell])


# ---------------------------------------------------------------- OpenSTA builds the arcs
def net(pin):
    return f"n_{pin}"


def verilog(cell):
    c = cell_def(cell)
    ports = c.inputs + c.outputs
    decl = "".join(f"  input {net(p)};\n" for p in c.inputs) + "".join(f"  output {net(p)};\n" for p in c.outputs)
    conns = ", ".join(f".{p}({net(p)})" for p in ports)
    return f"module top ({', '.join(net(p) for p in ports)});\n{decl}  {cell} u1 ({conns});\nendmodule\n"


def run_sta(lib, cell, tmp_path, body):
    (tmp_path / "top.v").write_text(verilog(cell))
    script = tmp_path / "run.tcl"
    # preset/clear arcs (OpenSTA role Reg Set/Clr) are off by default in OpenSTA; a latch's
    # set and reset arcs are real paths, so they are switched on.
    script.write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      f"set sta_preset_clear_arcs_enabled 1\n{body}\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout[-3000:]
    assert "Warning" not in p.stdout and "Error" not in p.stdout, p.stdout
    return p.stdout


# Tcl that prints one line per timing edge and arc OpenSTA built between two instance pins:
#   EDGE <from> <to> <role> <sense>      ARC <from> <to> <rise|fall> <rise|fall>
EDGES_TCL = """foreach e [get_timing_edges -from u1/{i} -to u1/{o}] {{
  puts "EDGE {i} {o} [string map {{{{ }} _}} [$e role]] [get_property $e sense]"
  foreach a [$e timing_arcs] {{ puts "ARC {i} {o} [$a from_edge_name] [$a to_edge_name]" }}
}}
"""
ROLE = {"combinational": "combinational", "preset": "Reg_Set/Clr", "clear": "Reg_Set/Clr"}


def built_arcs(out):
    edges, arcs = {}, {}
    for line in out.splitlines():
        t = line.split()
        if t[:1] == ["EDGE"]:
            edges.setdefault((t[1], t[2]), []).append((t[3], t[4]))
        elif t[:1] == ["ARC"]:
            arcs.setdefault((t[1], t[2]), set()).add((t[3], t[4]))
    return edges, arcs


def rf(rises):
    return "rise" if rises else "fall"


@pytest.mark.parametrize("which", ["regenerated", "committed"])
@pytest.mark.parametrize("cell,corner", cell_corner_params(CELLS))
def test_sta_builds_arcs(cell, corner, which, regenerated, tmp_path):
    """OpenSTA builds every arc the definition derives, with its role, sense and edges, and no
    other arc; the outputs' functions (combinational and constant cells) are the definition's."""
    lib = regenerated[corner] if which == "regenerated" else committed(corner)
    c = cell_def(cell)
    body = "".join(EDGES_TCL.format(i=i, o=o) for i in c.inputs for o in c.outputs)
    fn = c.liberty_logic().get("function", {})
    for o in fn:
        body += f'puts "FUNCTION {o} [[get_lib_pins */{cell}/{o}] function]"\n'
    out = run_sta(lib, cell, tmp_path, body)
    edges, arcs = built_arcs(out)
    want = {(a["related"], a["output"]): a for a in c.arcs()}
    for (i, o), a in want.items():
        assert edges.get((i, o)) == [(ROLE[a["type"]], a["sense"])], \
            f"{i}->{o}: OpenSTA built {edges.get((i, o))}, the definition wants one {a['type']} " \
            f"{a['sense']} arc:\n{out}"
        exp = {(rf(e["related_rises"]), rf(e["output_rises"])) for e in a["edges"]}
        assert arcs.get((i, o)) == exp, f"{i}->{o}: OpenSTA arcs {arcs.get((i, o))}, want {exp}:\n{out}"
    extra = sorted(set(edges) - set(want))
    assert not extra, f"OpenSTA built arcs the definition does not derive: {extra}:\n{out}"
    got_fn = dict(re.findall(r"^FUNCTION (\S+) (.*)$", out, re.M))
    for o, f in fn.items():
        assert got_fn.get(o) == f, f"{o}: OpenSTA function {got_fn.get(o)!r}, definition {f!r}"


def table_of(text, cell, output, related, table):
    """values of one table of a cell's output pin for a related pin, as a list of rows."""
    pin = next(g for g in cell_group(text, cell).groups if g.kind == "pin" and g.args == [output])
    for t in pin.groups:
        if t.kind != "timing" or t.attrs.get("related_pin") != related:
            continue
        tab = next(g for g in t.groups if g.kind == table)
        vals = next(v for n, v in tab.items if n == "values")
        return [[float(x) for x in tok[0].strip('"').split(",")] for tok in vals]
    raise AssertionError(f"no timing group related to {related} on {cell}/{output}")


# Path points through the cell: "POINT <pin> <arrival>" per point of the one path found.
PATH_TCL = """foreach pe [find_timing_paths -{edge}_from [get_ports {src}] -to [get_ports {dst}]] {{
  foreach pt [get_property $pe points] {{ puts "POINT {tag} [get_full_name [get_property $pt pin]] [get_property $pt arrival]" }}
}}
"""


@pytest.mark.parametrize("cell,corner", cell_corner_params(ARC_CELLS))
def test_sta_delay_equals_table(cell, corner, regenerated, tmp_path):
    """At an exact index point the delay through the cell on every arc edge is the table entry.
    (Cells without arcs, such as a tie cell, have no delay and are not in this parametrization.)"""
    ch = SPEC["characterization"]
    slew, load = ch["slew_index_ns"][POINT[0]], ch["load_index_pf"][POINT[1]]
    text = regenerated[corner].read_text()
    c = cell_def(cell)
    body = (f"create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [all_inputs]\n"
            f"set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition {slew} [all_inputs]\n"
            f"set_load {load} [all_outputs]\n")
    cases = [(e["related"], e["output"], e["related_rises"], e["output_rises"]) for a in c.arcs() for e in a["edges"]]
    for n, (i, o, ir, _) in enumerate(cases):
        body += PATH_TCL.format(edge=rf(ir), src=net(i), dst=net(o), tag=n)
    out = run_sta(regenerated[corner], cell, tmp_path, body)
    points = {}
    for tag, pin, arr in re.findall(r"^POINT (\d+) (\S+) (\S+)$", out, re.M):
        points.setdefault(int(tag), {})[pin] = float(arr)
    for n, (i, o, ir, orise) in enumerate(cases):
        pts = points.get(n, {})
        assert f"u1/{i}" in pts and f"u1/{o}" in pts, f"no path {i}->{o} ({rf(ir)} input):\n{out}"
        d = pts[f"u1/{o}"] - pts[f"u1/{i}"]
        want = table_of(text, cell, o, i, "cell_" + rf(orise))[POINT[0]][POINT[1]]
        assert abs(d - want) <= 2e-6, f"{i}->{o} {rf(orise)}: STA {d} ns vs table {want} ns ({corner})"


# ---------------------------------------------------------------- committed vs regenerated
@pytest.mark.parametrize("corner", CORNERS)
def test_library_holds_every_cell(corner, regenerated):
    """Both libraries hold every cell of the library, once each, in name order."""
    for which, p in (("regenerated", regenerated[corner]), ("committed", committed(corner))):
        names = [g.args[0] for g in parse(p.read_text()).groups if g.kind == "cell"]
        assert names == sorted(CELLS), f"{which} {p}: cells {names}, want {sorted(CELLS)}"


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_header_matches_regenerated(corner, regenerated):
    problems = compare(committed(corner).read_text(), regenerated[corner].read_text(), in_header)
    assert not problems, f"lib/ vs build/lib/ header ({corner}):\n" + "\n".join(problems[:40])


@pytest.mark.parametrize("cell,corner", cell_corner_params(CELLS))
def test_committed_matches_regenerated(cell, corner, regenerated):
    problems = compare(committed(corner).read_text(), regenerated[corner].read_text(),
                       lambda k: in_cell(k, cell))
    assert not problems, f"lib/ vs build/lib/ ({cell}, {corner}), {len(problems)} differences:\n" + \
        "\n".join(problems[:40])


@pytest.mark.parametrize("cell", CELLS)
def test_compare_sees_every_kind(cell, regenerated):
    """The comparison covers every table, pin capacitance, power and leakage figure the
    definition gives the cell (counts from its arcs, inputs and leakage states)."""
    c = cell_def(cell)
    flat = [k for k in flatten(regenerated[CORNERS[0]].read_text()) if in_cell(k, cell)]
    n = len(SPEC["characterization"]["slew_index_ns"]) * len(SPEC["characterization"]["load_index_pf"])
    edges = [e for a in c.arcs() for e in a["edges"]]
    rises = sum(e["output_rises"] for e in edges)
    falls = len(edges) - rises
    # an input direction with an edge that switches no output: an input-pin power table over the slews
    quiet = hidden_toggles(cell)
    ns = len(SPEC["characterization"]["slew_index_ns"])
    q_rise = sum(r for _, r in quiet) * ns
    q_fall = (len(quiet) * ns) - q_rise
    want = {"cell_rise": rises * n, "rise_transition": rises * n, "rise_power": rises * n + q_rise,
            "cell_fall": falls * n, "fall_transition": falls * n, "fall_power": falls * n + q_fall,
            "rise_capacitance": len(c.inputs), "fall_capacitance": len(c.inputs),
            "capacitance": len(c.inputs), "max_capacitance": len(c.outputs),
            "leakage_power": sum(1 for s in c.stable_states() if s["when"]),
            "cell_leakage_power": 1, "area": 1}

    def name_of(k):
        """table group for a table value, else the attribute (without index or #n)."""
        parent, last = k.rsplit("/", 2)[-2:]
        attr = re.sub(r"(#\d+)?(\[\d+\])?$", "", last)
        group = parent.split("(")[0]
        if attr == "values" and group in TIME_TABLES | ENERGY_TABLES:
            return group
        if attr == "value" and group == "leakage_power":
            return group
        return attr

    got = {}
    for k in flat:
        got[name_of(k)] = got.get(name_of(k), 0) + 1
    for name, count in want.items():
        assert got.get(name, 0) == count, f"{cell}: {name}: {got.get(name, 0)} figures compared, " \
            f"the definition gives {count}"


def caps_json(cell, corner):
    return json.loads((BUILD / "char" / corner / cell / "caps.json").read_text())


def hidden_toggles(cell):
    """(pin, rises) of every input direction with a capacitance edge that switches no output (from
    the definition's cap_edges)."""
    return sorted({(e["pin"], e["rises"]) for e in cell_def(cell).cap_edges() if e["switches"] is None})


def input_power_tables(cellg, pin, table):
    """The `table` (rise_power / fall_power) groups of one input pin's internal_power."""
    g = next(g for g in cellg.groups if g.kind == "pin" and g.args == [pin])
    return [t for ip in g.groups if ip.kind == "internal_power" for t in ip.groups if t.kind == table]


def table_values(t):
    return [float(x) for x in t.cattr("values")[0][1][0].strip('"').split(",")]


@pytest.mark.parametrize("cell,corner", cell_corner_params(INPUT_CELLS))
def test_input_power_for_every_hidden_toggle(cell, corner, regenerated):
    """Every input of the cell that has, in a direction, a change from some reachable state that
    switches no output (cap_edges) has that direction's input-pin power in the regenerated
    Liberty, a value per table slew; a direction whose every change switches an output has none
    (its energy is the output arc's)."""
    cellg = cell_group(regenerated[corner].read_text(), cell)
    quiet = hidden_toggles(cell)
    ns = len(SPEC["characterization"]["slew_index_ns"])
    for p in cell_def(cell).inputs:
        for rises, table in ((True, "rise_power"), (False, "fall_power")):
            power = input_power_tables(cellg, p, table)
            if (p, rises) in quiet:
                assert len(power) == 1, f"{cell} pin {p}: {len(power)} {table} tables, an edge switches no output"
                assert len(table_values(power[0])) == ns, (p, table)
            else:
                assert not power, f"{cell} pin {p} {table}: every {table[:4]} edge switches an output"


@pytest.mark.parametrize("cell,corner", cell_corner_params(INPUT_CELLS))
def test_pin_capacitance_is_the_worst_states(cell, corner, regenerated):
    """The run measured every capacitance edge of the definition (every change of one input from
    every reachable state), and each pin's rise/fall_capacitance is the largest of its
    direction's edges; its input-pin power is, per slew, the largest energy of the direction's
    edges that switch no output (whichever edge gave the capacitance), and caps.json names the
    edge that gave it."""
    cj = caps_json(cell, corner)
    edges = cj["edges"]
    want = cell_def(cell).cap_edges()
    assert [(e["pin"], e["rises"], e["steps"], e["switches"]) for e in edges] == \
        [(e["pin"], e["rises"], e["steps"], e["switches"]) for e in want]
    ns = len(SPEC["characterization"]["slew_index_ns"])
    cellg = cell_group(regenerated[corner].read_text(), cell)
    pins = {(x["pin"], x["rises"]): x for x in cj["pins"]}
    for p in cell_def(cell).inputs:
        pin = next(g for g in cellg.groups if g.kind == "pin" and g.args == [p])
        for rises, attr, table in ((True, "rise_capacitance", "rise_power"), (False, "fall_capacitance", "fall_power")):
            idx = [n for n, e in enumerate(edges) if e["pin"] == p and e["rises"] == rises]
            mine = [edges[n] for n in idx]
            worst = [e for e in mine if e["worst"]]
            assert len(worst) == 1 and worst[0]["cap_pf"] == max(e["cap_pf"] for e in mine)
            assert float(pin.attrs[attr]) == pytest.approx(worst[0]["cap_pf"], abs=1e-9), (p, attr, mine)
            assert pins[(p, rises)]["cap_edge"] == idx[mine.index(worst[0])]
            quiet = [n for n in idx if edges[n]["switches"] is None]
            assert all(len(edges[n]["energy_pj"]) == ns for n in quiet)
            assert not any("energy_pj" in edges[n] for n in idx if n not in quiet)
            power = input_power_tables(cellg, p, table)
            if not quiet:
                assert not power and "energy_pj" not in pins[(p, rises)], f"{p} {table}: every edge switches an output"
                continue
            best = [max(edges[n]["energy_pj"][s] for n in quiet) for s in range(ns)]
            assert len(power) == 1
            assert table_values(power[0]) == pytest.approx(best, abs=1e-9), (p, table)
            assert pins[(p, rises)]["energy_pj"] == pytest.approx(best, abs=1e-12)
            # the edge named per slew is one that gives that largest energy
            for s, n in enumerate(pins[(p, rises)]["energy_edges"]):
                assert n in quiet and edges[n]["energy_pj"][s] == best[s] and s in edges[n]["energy_at"]


def largest_of_states(shown, states, what, floor):
    """shown (a committed figure) is the largest of the per-state figures within REL_TOL (or the
    floor), and where the states differ by more than twice that, not the least (min for max)."""
    hi, lo = max(states), min(states)
    lim = max(REL_TOL * abs(hi), floor)
    assert abs(shown - hi) <= lim, f"{what}: committed {shown}, largest state {hi} of {states}"
    if hi - lo > 2 * lim:
        assert abs(shown - lo) > lim, f"{what}: committed {shown} is the least state's {lo} of {states}"


def test_largest_of_states_sees_min_for_max():
    for states in ([0.0020, 0.0028, 0.0021], [0.0028, 0.0021, 0.0020]):
        largest_of_states(0.0028, states, "x", FLOOR["capacitance"] / 100)
        with pytest.raises(AssertionError):
            largest_of_states(0.0020, states, "x", FLOOR["capacitance"] / 100)
    for states in ([-0.00418, -0.00370], [-0.00370, -0.00418]):   # energies below zero: the largest
        largest_of_states(-0.00370, states, "x", FLOOR["energy"] / 100)
        with pytest.raises(AssertionError):
            largest_of_states(-0.00418, states, "x", FLOOR["energy"] / 100)


@pytest.mark.parametrize("cell,corner", cell_corner_params(INPUT_CELLS))
def test_committed_pin_figures_are_the_largest_states(cell, corner):
    """The committed Liberty (lib/) against the per-state figures yokechar wrote for this build
    (build/char/<corner>/<cell>/caps.json, every capacitance edge of the definition): each input's
    rise/fall_capacitance is the largest of its direction's states, and its input-pin rise/fall
    _power at each slew the largest energy of the direction's edges that switch no output; neither
    is the least where the states differ (min for max fails), within the committed-to-regenerated
    tolerance (REL_TOL or the floor)."""
    path = BUILD / "char" / corner / cell / "caps.json"
    assert path.is_file(), f"{path} missing (run: make char)"
    edges = json.loads(path.read_text())["edges"]
    lib = liberty.Library(COMMITTED_DIR / f"yokecells__{corner}.lib")
    cellg = lib.cell(cell)
    for p in cell_def(cell).inputs:
        for rises, attr, table in ((True, "rise_capacitance", "rise_power"), (False, "fall_capacitance", "fall_power")):
            mine = [e for e in edges if e["pin"] == p and e["rises"] == rises]
            assert mine, f"{path}: no capacitance edge of {p} {attr}"
            largest_of_states(lib.pin_cap(cell, p, attr), [e["cap_pf"] for e in mine], f"{cell} {corner} {p} {attr}",
                              FLOOR["capacitance"])
            quiet = [e for e in mine if e["switches"] is None]
            power = input_power_tables(cellg, p, table)
            assert len(power) == (1 if quiet else 0), f"{cell} {corner} {p}: {len(power)} {table} tables"
            for s, v in enumerate(table_values(power[0]) if quiet else []):
                largest_of_states(v * lib.e_scale, [e["energy_pj"][s] for e in quiet],
                                  f"{cell} {corner} {p} {table} slew index {s}", FLOOR["energy"])


# ---------------------------------------------------------------- tolerance and damage cases
def pick(flat, cell, kind, groups):
    """The largest-magnitude figure of one kind inside the cell's groups named in `groups`."""
    cands = [(abs(v), k) for k, (kd, v, a, b) in flat.items()
             if kd == kind and in_cell(k, cell) and any(g in k for g in groups)]
    assert cands, f"no {kind} figure in {groups} of {cell}"
    return max(cands)[1]


FIGURES = {
    "delay": ("time", ("/cell_rise(", "/cell_fall("), ARC_CELLS),
    "transition": ("time", ("/rise_transition(", "/fall_transition("), ARC_CELLS),
    "capacitance": ("capacitance", ("/rise_capacitance", "/fall_capacitance"), INPUT_CELLS),
    "power": ("energy", ("/rise_power(", "/fall_power("), ARC_CELLS),
    "leakage": ("leakage", ("/leakage_power(", "/cell_leakage_power"), CELLS),
}


def damaged_copy(src_text, key, new_value, dest):
    _, v, a, b = flatten(src_text)[key]
    dest.write_text(src_text[:a] + f"{new_value:.10f}" + src_text[b:])
    return dest


# Each case moves the figure by a multiple of its limit max(1% of it, floor): 1.1 x must fail,
# 0.9 x must pass (for a figure well above its floor: +-1.1% fails, +-0.9% passes).
STEPS = (("plus1.1xlimit-fails", 1.1, False), ("minus1.1xlimit-fails", -1.1, False),
         ("plus0.9xlimit-passes", 0.9, True), ("minus0.9xlimit-passes", -0.9, True))
CASES = [pytest.param(cell, fig, step, ok, id=f"{cell}-{fig}-{label}")
         for fig, (_, _, cells) in FIGURES.items() for cell in cells for label, step, ok in STEPS]


@pytest.mark.parametrize("cell,figure,step,ok", CASES)
def test_tolerance(cell, figure, step, ok, regenerated, tmp_path):
    """(A figure a cell does not have, e.g. the delay of a tie cell, is not in this parametrization.)"""
    ref = regenerated[CORNERS[0]].read_text()
    kind, groups, _ = FIGURES[figure]
    flat = flatten(ref)
    key = pick(flat, cell, kind, groups)
    v = flat[key][1]
    limit = max(REL_TOL * abs(v), FLOOR[kind])
    copy = damaged_copy(ref, key, v + step * limit, tmp_path / "damaged.lib")
    problems = compare(copy.read_text(), ref)
    if ok:
        assert not problems, f"{figure} {v} + {step} x limit should pass: {problems}"
    else:
        assert len(problems) == 1 and key in problems[0], f"{figure} {v} + {step} x limit should fail on {key}: {problems}"


@pytest.mark.parametrize("cell,corner", cell_corner_params(ARC_CELLS))
def test_damage_liberty_halved(cell, corner, regenerated, tmp_path):
    """One delay value halved in a copy of the committed library must fail the comparison.
    (Cells without arcs have no delay to halve and are not in this parametrization.)"""
    src = committed(corner).read_text()
    flat = flatten(src)
    key = pick(flat, cell, "time", ("/cell_rise(", "/cell_fall("))
    copy = damaged_copy(src, key, flat[key][1] * 0.5, tmp_path / f"halved_{corner}.lib")
    problems = compare(copy.read_text(), regenerated[corner].read_text())
    assert any(key in p for p in problems), f"halved {key} not caught: {problems}"


def test_reader_sees_number_positions(regenerated):
    """Self-check of the reader used above: a figure's offsets point at its text."""
    text = regenerated[CORNERS[0]].read_text()
    for k, (kind, v, a, b) in flatten(text).items():
        if kind:
            assert float(text[a:b]) == v, k


def test_make_char_leaves_lib_alone(regenerated):
    """`make char` writes build/ only; lib/ changes by `make lib-update` alone."""
    now = {p.name: p.stat().st_mtime_ns for p in COMMITTED_DIR.glob("*.lib")}
    assert now == LIB_MTIMES, "make char touched lib/"


# ---------------------------------------------------------------- incremental build
def make_dry(*args):
    p = subprocess.run(["make", "--no-print-directory", "-n", *args], cwd=REPO, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout[-3000:]
    return p.stdout


CHANGED = {"definition": "cells/{c}/cell.yaml", "netlist": "build/cells/{c}/pex/{c}.pex.spice",
           "layout": "build/cells/{c}/{c}.mag"}


@pytest.mark.parametrize("what", list(CHANGED))
@pytest.mark.parametrize("cell", CELLS)
def test_changed_cell_recharacterizes_only_itself(cell, what, regenerated):
    """With the cell's definition, extracted netlist or layout newer, `make char` would rebuild
    its fragment at every corner and re-merge the libraries, and run yokechar for no other cell."""
    assert "yokechar" not in make_dry("char"), "make char is not up to date after a run"
    changed = CHANGED[what].format(c=cell).replace("build/", f"{BUILD.name}/", 1)
    # -o: the library's make variables (build/cells.mk, also made from cell.yaml) are left alone
    out = make_dry("-o", f"{BUILD.name}/cells.mk", "-W", changed, "char")
    runs = re.findall(r"yokechar --job (\S+) --corner (\S+)", out)
    assert sorted(runs) == sorted((f"{BUILD.name}/cells/{cell}/char.json", k) for k in CORNERS), out
    merges = re.findall(r"yokechar merge --corner (\S+)", out)
    assert sorted(merges) == sorted(CORNERS), out


# ngspice runs per yokechar run: max(1, CHAR_CORES / make's -j); (make args, CHAR_CORES, threads)
THREAD_RULE = [((), 8, 8), (("-j4",), 8, 2), (("-j3",), 8, 2), (("-j16",), 8, 1), (("-j",), 8, 1),
               ((), 2, 2), (("-j2",), 2, 1), ((), 1, 1)]


@pytest.mark.parametrize("jargs,cores,threads", THREAD_RULE,
                         ids=[f"{''.join(j) or 'noj'}-cores{c}" for j, c, _ in THREAD_RULE])
def test_threads_follow_the_core_rule(jargs, cores, threads, regenerated):
    env = {k: v for k, v in os.environ.items() if k not in ("CHAR_THREADS", "CHAR_CORES", "MAKEFLAGS")}
    p = subprocess.run(["make", "--no-print-directory", "-n", *jargs, "-o", f"{BUILD.name}/cells.mk",
                        "-W", f"cells/{CELLS[0]}/cell.yaml", "char",
                        f"CHAR_CORES={cores}"], cwd=REPO, env=env, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout[-3000:]
    got = set(re.findall(r"yokechar --job .* --threads (\d+)", p.stdout))
    assert got == {str(threads)}, p.stdout[-3000:]


# ---------------------------------------------------------------- characterizer input errors
def yokechar(*args):
    exe = BUILD / "char-bin" / "yokechar"
    return subprocess.run([str(exe), *args], cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)


def job_path(cell):
    return BUILD / "cells" / cell / "char.json"


def run_cell(job, cell, tmp_path, netlist=None):
    out = tmp_path / "out" / f"{cell}.lib"
    p = yokechar("--job", str(job), "--corner", CORNERS[0],
                 "--netlist", str(netlist or BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"),
                 "--layout", str(BUILD / "cells" / cell / f"{cell}.mag"), "--out", str(out),
                 "--work", str(tmp_path / "work"), "--threads", "1",
                 "--models", str(BUILD / "models" / "sky130_rows.lib.spice"))
    return p, out


@pytest.mark.parametrize("cell", CELLS)
def test_bad_job_value_is_named(cell, regenerated, tmp_path):
    """A leakage state value that is not 0/1 stops the run with file and key path; nothing written."""
    job = json.loads(job_path(cell).read_text())
    pin = sorted(job["cell"]["leaks"][0]["values"])[0]
    job["cell"]["leaks"][0]["values"][pin] = 2
    bad = tmp_path / "char.json"
    bad.write_text(json.dumps(job, indent=1))
    p, out = run_cell(bad, cell, tmp_path)
    assert p.returncode == 1, p.stdout
    assert f"{bad}: cell.leaks[0].values.{pin}: expected 0 or 1" in p.stdout, p.stdout
    assert not out.exists() and not (tmp_path / "work").exists()


@pytest.mark.parametrize("cell", INPUT_CELLS)
def test_cap_edge_twice_or_missing_is_named(cell, regenerated, tmp_path):
    """The same capacitance edge listed twice (a state measured twice could stand in for a
    missing one), or a pin and direction without any, stops the run by key path."""
    job = json.loads(job_path(cell).read_text())
    caps = job["cell"]["cap_edges"]
    twice = json.loads(json.dumps(job))
    twice["cell"]["cap_edges"].append(caps[0])
    bad = tmp_path / "twice.json"
    bad.write_text(json.dumps(twice, indent=1))
    p, out = run_cell(bad, cell, tmp_path)
    assert p.returncode == 1 and f"{bad}: cell.cap_edges[{len(caps)}]: the same change as cell.cap_edges[0]" \
        in p.stdout, p.stdout
    assert not out.exists()
    gone = json.loads(json.dumps(job))
    gone["cell"]["cap_edges"] = [e for e in caps if (e["pin"], e["rises"]) != (caps[0]["pin"], caps[0]["rises"])]
    bad = tmp_path / "gone.json"
    bad.write_text(json.dumps(gone, indent=1))
    p, out = run_cell(bad, cell, tmp_path)
    assert p.returncode == 1 and f"{bad}: cell.cap_edges: input {caps[0]['pin']} has no rising edge" in p.stdout, \
        p.stdout
    assert not out.exists()


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_bad_arc_step_is_named(cell, regenerated, tmp_path):
    """A measured step that does not move the related pin the arc's way is named by key path.
    (Cells without arcs are not in this parametrization.)"""
    job = json.loads(job_path(cell).read_text())
    edge = job["cell"]["arcs"][0]["edges"][0]
    last = len(edge["steps"]) - 1
    edge["steps"][last][edge["related"]] = 1 - edge["steps"][last][edge["related"]]
    bad = tmp_path / "char.json"
    bad.write_text(json.dumps(job, indent=1))
    p, out = run_cell(bad, cell, tmp_path)
    assert p.returncode == 1, p.stdout
    assert f"{bad}: cell.arcs[0].edges[0].steps" in p.stdout, p.stdout
    assert not out.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_json_syntax_error_is_named(cell, regenerated, tmp_path):
    text = job_path(cell).read_text()
    bad = tmp_path / "char.json"
    bad.write_text(text[: len(text) // 2])
    p, out = run_cell(bad, cell, tmp_path)
    assert p.returncode == 1, p.stdout
    assert re.search(re.escape(str(bad)) + r":\d+:\d+: not valid JSON", p.stdout), p.stdout
    assert not out.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_missing_subckt_is_named(cell, regenerated, tmp_path):
    c = cell_def(cell)
    net_file = tmp_path / "other.spice"
    net_file.write_text(".subckt something " + " ".join(p.name for p in c.ports) + "\n.ends\n")
    p, out = run_cell(job_path(cell), cell, tmp_path, netlist=net_file)
    assert p.returncode == 1, p.stdout
    assert f"{net_file}: no .subckt {cell}" in p.stdout, p.stdout
    assert not out.exists()


@pytest.mark.parametrize("cell", CELLS)
def test_merge_rejects_wrong_fragment(cell, regenerated, tmp_path):
    """A fragment of another corner given to the merge is named; no library is written."""
    other = BUILD / "char" / CORNERS[-1] / f"{cell}.lib"
    out = tmp_path / "lib.lib"
    p = yokechar("merge", "--corner", CORNERS[0], "--out", str(out), "--job", str(job_path(cell)),
                 "--fragment", str(other))
    if CORNERS[0] == CORNERS[-1]:
        assert p.returncode == 0, p.stdout
        return
    assert p.returncode == 1, p.stdout
    assert f"{other}:1: not the fragment of cell {cell} at corner {CORNERS[0]}" in p.stdout, p.stdout
    assert not out.exists()


# ---------------------------------------------------------------- leakage solve checks
def leakage_json(cell, corner):
    return BUILD / "char" / corner / cell / "leakage.json"


def check_leakage(cell, corner, path):
    return yokechar("check-leakage", "--job", str(job_path(cell)), "--corner", corner, "--leakage", str(path))


@pytest.mark.parametrize("cell,corner", cell_corner_params(CELLS))
def test_leakage_solves_agree_and_obey_kcl(cell, corner, regenerated):
    """The run's two leakage solves (gmin 1e-15, two tolerance sets) pass yokechar's checks, and
    the library's leakage figures are the tight solve's."""
    p = check_leakage(cell, corner, leakage_json(cell, corner))
    assert p.returncode == 0, p.stdout
    lj = json.loads(leakage_json(cell, corner).read_text())
    assert "gmin=1e-15" in lj["sets"]["tight"]["options"] and "gmin=1e-15" in lj["sets"]["default"]["options"]
    states = lj["sets"]["tight"]["states"]
    cellg = cell_group(regenerated[corner].read_text(), cell)
    # each state as written: below the solves' resolution, the resolution (an upper bound)
    res = lj["resolution_nw"]
    assert res == SPEC["characterization"]["leakage_resolution_nw"]
    for s in states:
        assert s["written_nw"] == max(s["power_nw"], res), s
    mean = sum(s["written_nw"] for s in states) / len(states)
    assert abs(float(cellg.attrs["cell_leakage_power"]) - mean) <= 1e-9, (cellg.attrs["cell_leakage_power"], mean)
    by_when = {g.attrs["when"]: float(g.attrs["value"]) for g in cellg.groups if g.kind == "leakage_power"}
    assert by_when == {s["when"]: pytest.approx(s["written_nw"], abs=1e-9) for s in states if s["when"]}


# Each case puts one figure of the run's leakage.json 1.1 x its limit (must fail, naming the
# deck) or 0.9 x (must pass) away: the two solves' agreement, and KCL at a solution.
LEAK_CASES = [pytest.param(cell, check, step, ok, id=f"{cell}-{check}-{label}")
              for cell in CELLS for check in ("agree", "kcl") for label, step, ok in STEPS]
# A state's power (both solves alike) set to minus 1.1 x the resolution must fail (a cell cannot
# deliver power in a DC state); minus 0.9 x passes and is written as the resolution.
DELIVER_CASES = [pytest.param(cell, step, ok, id=f"{cell}-{label}") for cell in CELLS
                 for label, step, ok in (("minus1.1xresolution-fails", -1.1, False),
                                         ("minus0.9xresolution-passes", -0.9, True))]


@pytest.mark.parametrize("cell,step,ok", DELIVER_CASES)
def test_leakage_delivering_state(cell, step, ok, regenerated, tmp_path):
    corner = CORNERS[0]
    lj = json.loads(leakage_json(cell, corner).read_text())
    res = lj["resolution_nw"]
    k = len(lj["sets"]["tight"]["states"]) - 1
    for name in ("tight", "default"):
        lj["sets"][name]["states"][k]["power_nw"] = step * res
    leak_case(cell, corner, lj, tmp_path, ok, [f"cell.leaks[{k}]", "cannot deliver power"])


def leak_case(cell, corner, lj, tmp_path, ok, named):
    """yokechar check-leakage on a changed leakage.json: it passes, or fails naming each of `named`."""
    path = tmp_path / "leakage.json"
    path.write_text(json.dumps(lj))
    p = check_leakage(cell, corner, path)
    if ok:
        assert p.returncode == 0, p.stdout
    else:
        assert p.returncode == 1 and all(n in p.stdout for n in named), p.stdout


@pytest.mark.parametrize("cell,check,step,ok", LEAK_CASES)
def test_leakage_check_limits(cell, check, step, ok, regenerated, tmp_path):
    corner = CORNERS[0]
    lj = json.loads(leakage_json(cell, corner).read_text())
    lim = lj["limits"]
    tight, default = lj["sets"]["tight"], lj["sets"]["default"]
    k = max(range(len(tight["states"])), key=lambda i: abs(tight["states"][i]["power_nw"]))
    if check == "agree":
        b = tight["states"][k]["power_nw"]
        limit = max(lim["agree_rel"] * abs(b), lim["agree_abs_nw"])
        default["states"][k]["power_nw"] = b + step * limit
        decks = [default["deck"], tight["deck"]]
    else:
        st = tight["states"][k]
        st["kcl_a"] = step * (lim["kcl_rel"] * st["through_a"] + lim["kcl_abs_a"])
        decks = [tight["deck"]]
    leak_case(cell, corner, lj, tmp_path, ok, [f"cell.leaks[{k}]", *decks])


# ---------------------------------------------------------------- power entries: sign and NaN
def power_faults(path):
    """What is wrong with the power entries of one Liberty file: a leakage figure
    (cell_leakage_power, leakage_power value) that is negative or not a number (a cell cannot
    deliver power in a DC state); an internal_power table entry that is not a number; and, where
    one internal_power group holds both edges, a rise + fall entry below zero (an input toggled
    there and back, or an output switched up and down, cannot return energy over the cycle; one
    edge alone may be negative, as in the kit's own Liberty). Read with the project's reader."""
    import math
    lib = liberty.Library(path)
    faults = []
    for cg in lib.lib.sub("cell"):
        cell = cg.name
        total, states = lib.leakage(cell)
        for what, v in [("cell_leakage_power", total)] + [(f"leakage_power when {w}", x) for w, x in states.items()]:
            if v is None or not v >= 0:
                faults.append(f"{path}: {cell}: {what} is {v}")
        for pin in cg.sub("pin"):
            for ip in pin.sub("internal_power"):
                rel = ip.attrs.get("related_pin", "").strip().strip('"')
                tabs = {k: lib.table(ip.one(k, path=path), lib.e_scale).values
                        for k in ("rise_power", "fall_power") if ip.sub(k)}
                where = f"{path}: {cell}: pin {pin.name} internal_power" + (f" related to {rel}" if rel else "")
                for k, t in tabs.items():
                    if any(not math.isfinite(x) for row in t for x in row):
                        faults.append(f"{where}: {k} holds a value that is not a number")
                if len(tabs) == 2:
                    r, f = tabs["rise_power"], tabs["fall_power"]
                    worst = min(a + b for ra, rb in zip(r, f) for a, b in zip(ra, rb))
                    if not worst >= 0:
                        faults.append(f"{where}: rise + fall is {worst:.6g} pJ at one point")
    return faults


@pytest.mark.parametrize("corner", CORNERS)
def test_no_negative_or_nan_power(corner, regenerated):
    """Both the committed and the regenerated Liberty of every corner."""
    for path in (committed(corner), regenerated[corner]):
        assert not power_faults(path), power_faults(path)


def _damaged_lib(tmp_path, corner, edit):
    text = committed(corner).read_text()
    new = edit(text)
    assert new != text
    p = tmp_path / f"damaged_{corner}.lib"
    p.write_text(new)
    return p


@pytest.mark.parametrize("damage", ["negative_leakage", "nan_leakage", "negative_state_leakage", "nan_table",
                                    "negative_toggle"])
def test_power_faults_are_named(damage, tmp_path):
    """Each damage of the committed tt Liberty is named by the power check."""
    corner = CORNERS[0]

    def first_sub(pattern, repl, text):
        return re.sub(pattern, repl, text, count=1, flags=re.M)
    edits = {
        "negative_leakage": lambda t: first_sub(r"^(\s*cell_leakage_power : )([0-9.]+)", r"\1-\2", t),
        "nan_leakage": lambda t: first_sub(r"^(\s*cell_leakage_power : )[0-9.]+", r"\1nan", t),
        "negative_state_leakage": lambda t: first_sub(r"(leakage_power \(\) \{\s*value : )([0-9.]+)", r"\1-\2", t),
        "nan_table": lambda t: first_sub(r'(rise_power \("[^"]+"\) \{[^}]*?values\(")([-0-9.]+)', r"\1nan", t),
        # the first input pin's rise_power made far more negative than its fall_power is positive
        "negative_toggle": lambda t: first_sub(r'(direction : "input";[^}]*?rise_power \("[^"]+"\) \{[^}]*?values\(")'
                                               r'([-0-9.]+)', r"\g<1>-1.0", t),
    }
    faults = power_faults(_damaged_lib(tmp_path, corner, edits[damage]))
    assert faults, f"{damage} not caught"
    print(faults)

"""Gate: the Liberty libraries that `make char` writes (char/ yokechar, ngspice, OpenSTA).

1. OpenSTA reads each corner's library with a one-instance Verilog netlist and really builds
   the arcs A->Q and B->Q, rising and falling (OpenSTA drops arcs it cannot use without an
   error, so the arcs themselves are asked for), and a reported delay equals the table entry
   (catches unit mix-ups, which OpenSTA accepts silently).
2. Every figure of the committed lib/yokecells__<corner>.lib lies within tolerance of the one
   regenerated in build/lib/: |committed - regenerated| <= max(1% of regenerated, floor), with
   the floor per kind below; every other attribute must be equal and no group may be missing.
3. Tolerance cases just past the limit on both sides (1.1% above or below fails, 0.9% passes)
   for a delay, a transition, a capacitance, an internal power and a leakage value, and a halved delay that must
   fail, so the comparison cannot pass vacuously.

Debug only: YOKE_CHAR_LIB_DIR points at other regenerated libraries (then `make char` is not
called).
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, make, SPEC

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402

CORNERS = list(SPEC["corners"])
CELL = "yokecells__c2_1"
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

    def key_of(g, siblings):
        label = ",".join(g.args)
        for n, v in g.items:
            if n in ("related_pin", "when") and v:
                label += f"[{n}={v[0][0].strip(chr(34))}]"
        same = [s for s in siblings if s.kind == g.kind and key_label(s) == label]
        if len(same) > 1:
            label += f"#{same.index(g)}"
        return f"{g.kind}({label})"

    def key_label(g):
        label = ",".join(g.args)
        for n, v in g.items:
            if n in ("related_pin", "when") and v:
                label += f"[{n}={v[0][0].strip(chr(34))}]"
        return label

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


def compare(committed_text, regenerated_text):
    """Every difference outside tolerance, as readable lines (empty = the libraries agree)."""
    got, ref = flatten(committed_text), flatten(regenerated_text)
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
@pytest.fixture(scope="module")
def regenerated(kit):
    """Runs `make char` (incremental) so build/lib holds libraries from the current netlist."""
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


# ---------------------------------------------------------------- OpenSTA builds the arcs
VERILOG = f"""module top (a, b, q);
  input a, b;
  output q;
  {CELL} u1 (.A(a), .B(b), .Q(q));
endmodule
"""


def run_sta(lib, tmp_path, body):
    (tmp_path / "top.v").write_text(VERILOG)
    script = tmp_path / "run.tcl"
    script.write_text(f"read_liberty {lib}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n{body}\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout[-3000:]
    return p.stdout


def table_of(text, related, table):
    """values of one table of the cell's Q pin for a related pin, as a list of rows."""
    lib = parse(text)
    cell = next(g for g in lib.groups if g.kind == "cell" and g.args == [CELL])
    q = next(g for g in cell.groups if g.kind == "pin" and g.args == ["Q"])
    for t in q.groups:
        if t.kind != "timing":
            continue
        rel = next(v[0][0].strip('"') for n, v in t.items if n == "related_pin")
        if rel != related:
            continue
        tab = next(g for g in t.groups if g.kind == table)
        vals = next(v for n, v in tab.items if n == "values")
        return [[float(x) for x in tok[0].strip('"').split(",")] for tok in vals]
    raise AssertionError(f"no timing group related to {related} on {CELL}/Q")


@pytest.mark.parametrize("which", ["regenerated", "committed"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_builds_arcs(corner, which, regenerated, tmp_path):
    lib = regenerated[corner] if which == "regenerated" else committed(corner)
    out = run_sta(lib, tmp_path,
                  "report_edges -from u1/A -to u1/Q\nreport_edges -from u1/B -to u1/Q\n"
                  f"report_lib_cell [get_lib_cells */{CELL}]")
    assert "Warning" not in out and "Error" not in out, out
    for pin in ("A", "B"):
        block = re.search(rf"^{pin} -> Q combinational\n((?:  .*\n)+)", out, re.M)
        assert block, f"OpenSTA built no {pin} -> Q arc:\n{out}"
        assert re.search(r"\^ -> \^", block.group(1)), f"no rising {pin}->Q arc:\n{out}"
        assert re.search(r"v -> v", block.group(1)), f"no falling {pin}->Q arc:\n{out}"


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_delay_equals_table(corner, regenerated, tmp_path):
    """At an exact index point the path delay through the cell must be the table entry."""
    ch = SPEC["characterization"]
    slew, load = ch["slew_index_ns"][3], ch["load_index_pf"][3]
    text = regenerated[corner].read_text()
    body = (f"create_clock -name vclk -period 10\nset_input_delay 0 -clock vclk [all_inputs]\n"
            f"set_output_delay 0 -clock vclk [all_outputs]\nset_input_transition {slew} [all_inputs]\n"
            f"set_load {load} [get_ports q]\n")
    cases = [("a", "A", "rise", "cell_rise"), ("a", "A", "fall", "cell_fall"),
             ("b", "B", "rise", "cell_rise"), ("b", "B", "fall", "cell_fall")]
    for port, _, edge, _ in cases:
        body += f"report_checks -{edge}_from [get_ports {port}] -to [get_ports q] -digits 6\n"
    out = run_sta(regenerated[corner], tmp_path, body)
    delays = [float(m.group(1)) for m in re.finditer(r"^\s+([-\d.]+)\s+[-\d.]+ [\^v] u1/Q \(" + CELL, out, re.M)]
    assert len(delays) == 4, f"expected four paths through u1/Q:\n{out}"
    for (port, pin, edge, table), d in zip(cases, delays):
        want = table_of(text, pin, table)[3][3]
        assert abs(d - want) <= 2e-6, f"{pin}->Q {edge}: STA {d} ns vs table {want} ns ({corner})"


# ---------------------------------------------------------------- committed vs regenerated
@pytest.mark.parametrize("corner", CORNERS)
def test_committed_matches_regenerated(corner, regenerated):
    problems = compare(committed(corner).read_text(), regenerated[corner].read_text())
    assert not problems, f"lib/ vs build/lib/ ({corner}), {len(problems)} differences:\n" + \
        "\n".join(problems[:40])


def test_compare_sees_every_kind(regenerated):
    """The comparison covers tables, pin capacitances, power and leakage of the cell."""
    flat = flatten(regenerated[CORNERS[0]].read_text())
    kinds = {}
    for k, (kind, *_rest) in flat.items():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
                     "fall_power", "rise_capacitance", "fall_capacitance", "/capacitance",
                     "max_capacitance", "leakage_power(", "cell_leakage_power", "area"):
            if name in k:
                kinds[name] = kinds.get(name, 0) + 1
    n = len(SPEC["characterization"]["slew_index_ns"]) * len(SPEC["characterization"]["load_index_pf"])
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"):
        assert kinds.get(t, 0) >= 2 * n, f"{t}: {kinds.get(t, 0)} figures compared, want >= {2 * n}"
    for t in ("rise_capacitance", "fall_capacitance", "/capacitance", "max_capacitance",
              "leakage_power(", "cell_leakage_power", "area"):
        assert kinds.get(t, 0) >= 1, f"{t} not compared"


# ---------------------------------------------------------------- tolerance and damage cases
def pick(flat, kind, group):
    """The largest-magnitude figure of one kind inside groups named `group` (so that 1% of it
    is above the absolute floor and the relative limit is what is tested)."""
    cands = [(abs(v), k) for k, (kd, v, a, b) in flat.items() if kd == kind and group in k]
    assert cands, f"no {kind} figure in {group}"
    return max(cands)[1]


FIGURES = {
    "delay": ("time", "/cell_fall("),
    "transition": ("time", "/rise_transition("),
    "capacitance": ("capacitance", "/rise_capacitance"),
    "power": ("energy", "/rise_power("),
    "leakage": ("leakage", "/leakage_power("),
}


def damaged_copy(src_text, key, factor, dest):
    flat = flatten(src_text)
    _, v, a, b = flat[key]
    new = f"{v * factor:.10f}"
    text = src_text[:a] + new + src_text[b:]
    dest.write_text(text)
    return dest


CASES = [(fig, label, factor, ok) for fig in FIGURES
         for label, factor, ok in (("plus1.1pct-fails", 1.011, False), ("minus1.1pct-fails", 0.989, False),
                                   ("plus0.9pct-passes", 1.009, True), ("minus0.9pct-passes", 0.991, True))]


@pytest.mark.parametrize("figure,label,factor,ok", CASES,
                         ids=[f"{c[0]}-{c[1]}" for c in CASES])
def test_tolerance(figure, label, factor, ok, regenerated, tmp_path):
    ref = regenerated[CORNERS[0]].read_text()
    kind, group = FIGURES[figure]
    key = pick(flatten(ref), kind, group)
    copy = damaged_copy(ref, key, factor, tmp_path / "damaged.lib")
    problems = compare(copy.read_text(), ref)
    if ok:
        assert not problems, f"{figure} x{factor} should pass: {problems}"
    else:
        assert len(problems) == 1 and key in problems[0], f"{figure} x{factor} should fail on {key}: {problems}"


@pytest.mark.parametrize("corner", CORNERS)
def test_damage_liberty_halved(corner, regenerated, tmp_path):
    """One delay value halved in a copy of the committed library must fail the comparison."""
    src = committed(corner).read_text()
    flat = flatten(src)
    key = pick(flat, "time", "/cell_rise(")
    copy = damaged_copy(src, key, 0.5, tmp_path / f"halved_{corner}.lib")
    problems = compare(copy.read_text(), regenerated[corner].read_text())
    assert any(key in p for p in problems), f"halved {key} not caught: {problems}"


def test_reader_sees_number_positions(regenerated):
    """Self-check of the reader used above: a figure's offsets point at its text."""
    text = regenerated[CORNERS[0]].read_text()
    for k, (kind, v, a, b) in flatten(text).items():
        if kind:
            assert float(text[a:b]) == v, k


# ---------------------------------------------------------------- characterizer input errors
def yokechar(*args):
    exe = BUILD / "char-bin" / "yokechar"
    return subprocess.run([str(exe), *args], cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)


def test_bad_char_file_is_named(regenerated, tmp_path):
    """A broken .char line stops the run with file:line and writes no library."""
    src = (REPO / "cells" / CELL / f"{CELL}.char").read_text()
    bad = tmp_path / f"{CELL}.char"
    bad.write_text(src.replace("edge A Q rise : A=0 B=0 | B=1 | A=1", "edge A Q rise : A=0 B=0 | B=1 | A=2"))
    line = next(i for i, l in enumerate(bad.read_text().splitlines(), 1) if "A=2" in l)
    out = tmp_path / "out"
    p = yokechar("--spec", "spec/yokecells.yaml", "--cell", str(bad),
                 "--netlist", f"{CELL}=cells/{CELL}/{CELL}.spice", "--layout", f"{CELL}=/nonexistent.mag",
                 "--out", str(out), "--work", str(tmp_path / "work"))
    assert p.returncode == 1, p.stdout
    assert f"{bad}:{line}:" in p.stdout, p.stdout
    assert not out.exists() or not any(out.iterdir())


def test_missing_subckt_is_named(regenerated, tmp_path):
    net = tmp_path / "other.spice"
    net.write_text(".subckt something A B VGND VNB VPB VPWR Q\n.ends\n")
    out = tmp_path / "out"
    p = yokechar("--spec", "spec/yokecells.yaml", "--cell", f"cells/{CELL}/{CELL}.char",
                 "--netlist", f"{CELL}={net}", "--layout", f"{CELL}=/nonexistent.mag",
                 "--out", str(out), "--work", str(tmp_path / "work"))
    assert p.returncode == 1, p.stdout
    assert f"{net}: no .subckt {CELL}" in p.stdout, p.stdout
    assert not out.exists()

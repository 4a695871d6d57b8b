"""Cells as data: every cell is one folder with one definition (cells/<cell>/cell.yaml), and every
stage derives what it needs from it (scripts/cell/celldef.py).

- each library definition loads and yields arcs, capacitance edges, leakage states and a walk
  that covers every allowed transition; its capacitance edges are every change of one input
  from every reachable state (counted again from the state table by a search of the test's own);
- the derivation itself, on definitions in tests/cases/celldef_good/: a C-element's arcs and
  set-up sequences, an SR latch's preset/clear arcs, forbidden state, `when` conditions, UDP;
- a broken definition stops with file:line (tests/cases/celldef/, each names its expected line);
- no cell name is written in code, and a new cell of a known kind costs a folder: copied into a
  scratch copy of the repository, every make step gets a rule for it and every per-cell test a
  parametrization.
"""
import itertools
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from conftest import CELLS, REPO, cell_def, scratch_repo

sys.path.insert(0, str(REPO / "scripts" / "cell"))
import celldef  # noqa: E402

CASES = REPO / "tests" / "cases"
BAD = sorted(p.parent.name for p in (CASES / "celldef").glob("*/cell.yaml"))


def good(name):
    return celldef.Cell(CASES / "celldef_good" / name / "cell.yaml")


@pytest.mark.parametrize("cell", CELLS)
def test_definition_derives(cell):
    c = cell_def(cell)
    assert c.name == cell and (REPO / "cells" / cell / "cell.yaml") == c.path
    arcs = c.arcs()
    if c.inputs:
        assert arcs, f"{cell}: inputs but no timing arc"
        assert {a["related"] for a in arcs} == set(c.inputs), f"{cell}: an input switches no output"
        caps = c.cap_edges()
        assert {(e["pin"], e["rises"]) for e in caps} == {(p, r) for p in c.inputs for r in (True, False)}
    # The walk takes every allowed transition from the start, and the reference knows every
    # output after the first vector.
    seq = c.walk()
    s, taken = c.start(), set()
    for v in seq[1:]:
        taken.add((s, v))
        s = c.step(s, v)
    assert taken == set(c.transitions())
    assert all(o is not None for o in c.expected(seq))
    assert c.stable_states(), f"{cell}: no leakage state"


def test_c_element_derivation():
    c = good("celem__c2_1")
    arcs = {(a["related"], a["output"]): a for a in c.arcs()}
    assert set(arcs) == {("A", "Q"), ("B", "Q")}
    for a in arcs.values():
        assert (a["sense"], a["type"]) == ("positive_unate", "combinational")
    steps = {(a["related"], e["output_rises"]): e["steps"] for a in arcs.values() for e in a["edges"]}
    # DC start where the inputs agree (Q forced), the other input moved, then the measured edge.
    assert steps[("A", True)] == [{"A": 0, "B": 0}, {"B": 1}, {"A": 1}]
    assert steps[("A", False)] == [{"A": 1, "B": 1}, {"B": 0}, {"A": 0}]
    assert steps[("B", True)] == [{"A": 0, "B": 0}, {"A": 1}, {"B": 1}]
    assert steps[("B", False)] == [{"A": 1, "B": 1}, {"A": 0}, {"B": 0}]
    whens = sorted(s["when"] for s in c.stable_states())
    assert whens == sorted(["!A&!B&!Q", "!A&B&!Q", "!A&B&Q", "A&!B&!Q", "A&!B&Q", "A&B&Q"])
    assert len(c.hold_states()) == 4
    # Every agreeing input change from every state: 20 periods, as the hand-made walk had.
    assert len(c.walk()) == 20
    udp = {(r[0], r[1]): r[2] for r in c.udp_rows()["Q"]}
    assert udp[((0, 0), "?")] == 0 and udp[((1, 1), "?")] == 1
    assert udp[((0, 1), 0)] == "-" and udp[((1, 0), 1)] == "-"
    assert udp[((1, "x"), 1)] == 1 and ((1, "x"), 0) not in udp   # unknown stays unknown


def test_sr_latch_derivation():
    c = good("latch__sr_1")
    arcs = {(a["related"], a["output"]): (a["sense"], a["type"], [e["output_rises"] for e in a["edges"]])
            for a in c.arcs()}
    assert arcs == {("S", "Q"): ("positive_unate", "preset", [True]),
                    ("S", "Q_N"): ("negative_unate", "clear", [False]),
                    ("R", "Q"): ("negative_unate", "clear", [False]),
                    ("R", "Q_N"): ("positive_unate", "preset", [True])}
    # The forbidden state is never applied, and nothing moves S and R together.
    for s, m in c.transitions():
        assert m != (1, 1)
    # A falling input switches nothing; a rising one sets or resets, or finds the latch there.
    caps = {}
    for e in c.cap_edges():
        caps.setdefault((e["pin"], e["rises"]), []).append(e["switches"])
    assert caps == {("S", True): ["Q", None], ("S", False): [None], ("R", True): [None, "Q"], ("R", False): [None]}
    assert sorted(s["when"] for s in c.stable_states()) == sorted(["!S&R&!Q", "!S&!R&!Q", "S&!R&Q", "!S&!R&Q"])
    udp = {(r[0], r[1]): r[2] for r in c.udp_rows()["Q"]}
    assert udp[((1, 1), "?")] == "x"      # the model drives X in the forbidden state
    lib = c.liberty_logic()
    assert lib["state_function"] == {"Q": "IQ", "Q_N": "!IQ"}


def test_c_element_cap_edges():
    """A C-element's input rises from three states: inputs low (nothing moves), the other input
    high and Q low (Q rises: the arc edge, same steps), both high after this input fell (Q holds)."""
    c = good("celem__c2_1")
    caps = [(e["pin"], e["rises"], e["switches"], e["steps"]) for e in c.cap_edges()]
    assert caps[:3] == [("A", True, None, [{"A": 0, "B": 0}, {"A": 1}]),
                        ("A", True, "Q", [{"A": 0, "B": 0}, {"B": 1}, {"A": 1}]),
                        ("A", True, None, [{"A": 1, "B": 1}, {"A": 0}, {"A": 1}])]
    assert len(caps) == 12
    arc_steps = [e["steps"] for a in c.arcs() for e in a["edges"]]
    assert all(steps in arc_steps for _, _, sw, steps in caps if sw)


def _table_semantics(path):
    """The cell's logic read straight from cell.yaml (not through celldef's walk): input names,
    a settle function (None for X) and the output values, for an independent count."""
    d = celldef.yaml.safe_load(pathlib.Path(path).read_text())
    ins = [p["name"] for p in d["ports"] if p["direction"] == "input" and p["role"] == "signal"]
    outs = [p["name"] for p in d["ports"] if p["direction"] == "output" and p["role"] == "signal"]
    f = d["function"]
    states = f.get("state", []) or []
    rows = [tuple(part.split() for part in r.split(":")) for r in (f.get("statetable") or {}).get("rows", [])]
    forbidden = [celldef.Expr(x, "forbidden") for x in f.get("forbidden", []) or []]
    out_expr = {o: celldef.Expr(f["outputs"][o], o) for o in outs}

    def match(sym, v):
        return sym == "-" or (sym == "H") == bool(v)

    def settle(vec, st):
        for _ in range(4):
            row = next((r for r in rows if all(map(match, r[0], vec)) and all(map(match, r[1], st))), None)
            if not states:
                return ()
            if row is None or "X" in row[2]:
                return None
            nxt = tuple(v if sym == "N" else int(sym == "H") for sym, v in zip(row[2], st))
            if nxt == st:
                return st
            st = nxt
        return st

    def allowed(vec):
        return not any(e(dict(zip(ins, vec))) for e in forbidden)

    def outputs(vec, st):
        env = {**dict(zip(ins, vec)), **dict(zip(states, st))}
        return tuple(out_expr[o](env) for o in outs)
    return ins, outs, states, settle, allowed, outputs


@pytest.mark.parametrize("cell", CELLS)
def test_cap_edges_every_state(cell):
    """cap_edges() lists, per input and direction, every change of that input alone from every
    reachable stable state, each once, with the output it switches (first) or None: counted
    here from the state table by a search of its own (from every forcing vector, single input
    changes into allowed inputs)."""
    c = cell_def(cell)
    ins, outs, states, settle, allowed, outputs = _table_semantics(c.path)
    vecs = [v for v in itertools.product((0, 1), repeat=len(ins)) if allowed(v)]
    all_st = list(itertools.product((0, 1), repeat=len(states)))
    roots = set()
    for v in vecs:
        ends = {settle(v, s) for s in all_st}
        if len(ends) == 1 and None not in ends:
            roots.add((v, ends.pop()))
    seen, todo = set(roots), list(roots)
    while todo:
        v, st = todo.pop()
        for i in range(len(ins)):
            w = tuple(1 - x if k == i else x for k, x in enumerate(v))
            t = settle(w, st) if allowed(w) else None
            if t is not None and (w, t) not in seen:
                seen.add((w, t))
                todo.append((w, t))
    want = {}
    for v, st in seen:
        for i, p in enumerate(ins):
            w = tuple(1 - x if k == i else x for k, x in enumerate(v))
            t = settle(w, st) if allowed(w) else None
            if t is None:
                continue
            moved = [o for o, a, b in zip(outs, outputs(v, st), outputs(w, t)) if a != b]
            want.setdefault((p, w[i] == 1), []).append(((v, st), moved[0] if moved else None))
    got = {}
    for e in c.cap_edges():
        # replay the steps from their forcing start to the state the measured change leaves
        v = tuple(e["steps"][0][p] for p in ins)
        ends = {settle(v, s) for s in all_st}
        assert len(ends) == 1 and None not in ends, f"{cell}: {e['steps'][0]} forces no state"
        st = ends.pop()
        for step in e["steps"][1:-1]:
            v = tuple(step.get(p, x) for p, x in zip(ins, v))
            st = settle(v, st)
        assert list(e["steps"][-1]) == [e["pin"]] and e["steps"][-1][e["pin"]] == int(e["rises"])
        got.setdefault((e["pin"], e["rises"]), []).append(((v, st), e["switches"]))
    assert set(got) == set(want), f"{cell}: pins and directions {sorted(got)} vs {sorted(want)}"
    for k in want:
        assert len(got[k]) == len(set(got[k])), f"{cell} {k}: a state listed twice: {got[k]}"
        assert sorted(got[k]) == sorted(want[k]), f"{cell} {k}: cap_edges {sorted(got[k])}, state table {sorted(want[k])}"
    assert sum(map(len, got.values())) == sum(map(len, want.values())) == len(c.cap_edges())
    # deterministic: a second derivation gives the same list in the same order
    assert celldef.Cell(c.path).cap_edges() == c.cap_edges()


@pytest.mark.parametrize("case", BAD)
def test_bad_definition_is_named(case):
    path = CASES / "celldef" / case / "cell.yaml"
    want = re.match(r"# expect: (\d+): (.*)", path.read_text().splitlines()[0])
    with pytest.raises(celldef.CellError) as e:
        celldef.Cell(path)
    msg = str(e.value)
    print(msg)
    assert msg.startswith(f"{path}:{want.group(1)}: "), msg
    assert want.group(2) in msg, msg


def test_bad_definition_stops_make(tmp_path):
    """make stops at a broken definition, naming file and line, before any step runs."""
    repo = scratch_repo(tmp_path)
    bad = repo / "cells" / CELLS[0] / "cell.yaml"
    lines = bad.read_text().splitlines(True)
    k = next(i for i, ln in enumerate(lines) if ln.startswith("kind:"))
    lines[k] = "kind: Not A Kind\n"
    bad.write_text("".join(lines))
    p = subprocess.run(["make", "-n", "cells"], cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    print(p.stdout)
    assert p.returncode != 0 and f"cells/{CELLS[0]}/cell.yaml:{k + 1}:" in p.stdout
    assert not (repo / "build" / "cells.mk").exists()


def test_no_cell_name_in_code():
    code = ["scripts", "char", "gen", "mk", "Makefile", "tests"]
    files = subprocess.run(["git", "ls-files", *code], cwd=REPO, stdout=subprocess.PIPE, text=True).stdout.split()
    hits = []
    for f in files:
        if f.startswith(("tests/cases/", "tests/fixtures/")):
            continue
        text = (REPO / f).read_text(errors="replace")
        hits += [f"{f}: {c}" for c in CELLS if c in text]
    assert not hits, "cell names written in code:\n" + "\n".join(hits)


def test_new_cell_costs_a_folder(tmp_path):
    """A copy of a library cell's folder under a new name is picked up by every step and test."""
    repo = scratch_repo(tmp_path)
    src = CELLS[0]
    new = re.sub(r"__(\w+?)_(\d+)$", r"__\1copy_\2", src)
    shutil.copytree(repo / "cells" / src, repo / "cells" / new)
    for f in (repo / "cells" / new).iterdir():
        text = f.read_text().replace(src, new)
        f.unlink()
        (f.parent / f.name.replace(src, new)).write_text(text)
    p = subprocess.run(["make", "-n", "all"], cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, env=dict(os.environ))
    assert p.returncode == 0, p.stdout[-3000:]
    # Every step that names the old cell names the new one as often.
    steps = {"generate": "yokegen", "views": "view.sh", "sign-off": "gates.py", "characterize": "char",
             "simulate": "sim", "report": "report"}
    for step, tool in steps.items():
        old_n = sum(1 for ln in p.stdout.splitlines() if tool in ln and src in ln)
        new_n = sum(1 for ln in p.stdout.splitlines() if tool in ln and new in ln)
        assert old_n > 0 and new_n == old_n, f"{step}: {old_n} commands for {src}, {new_n} for {new}"
    # Every per-cell test is parametrized for it too.
    q = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        "tests"], cwd=repo, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert q.returncode == 0, q.stdout[-3000:]
    # (a test of a fixture, an input from elsewhere made for one cell, stays with that cell)
    ids = [i for i in q.stdout.splitlines() if "fixture" not in i]
    old_t = sorted(i.replace(src, "@") for i in ids if src in i)
    new_t = sorted(i.replace(new, "@") for i in ids if new in i)
    assert old_t and new_t == old_t, f"tests for {src} but not {new}: {sorted(set(old_t) - set(new_t))}"


REFS = celldef.ref_names(REPO)


@pytest.mark.parametrize("ref", REFS)
def test_reference_definition_derives(ref):
    """Every reference definition (refcells/) loads as a kit cell (or a wrapper around one) and
    yields what the characterizer needs; none of them is a library cell."""
    r = celldef.load_ref(ref, REPO)
    assert r.kit_cell and r.layout is None and r.schematic is None and ref not in CELLS
    assert r.stable_states() and (not r.inputs or r.arcs())
    job = celldef.charjob(r, celldef.read_spec(REPO / "spec" / "yokecells.yaml"))
    assert job["cell"]["name"] == ref


def test_compare_references_are_reference_definitions():
    for cell in CELLS:
        c = cell_def(cell)
        if c.compare:
            assert c.compare["reference"] in REFS
            assert c.compare["path"] == REPO / "refcells" / c.compare["reference"] / "cell.yaml"


def test_timed_build_reads_the_same_makefiles(tmp_path):
    """`make test` times its build through its own SHELL (YOKE_TIMES), which make also uses for
    $(shell ...) while it reads the makefiles: the build must plan the same commands with it as
    without it (a CI run once lost the kit drivers' extraction rules that way, and with them
    every procedure that drives a cell from kit cells)."""
    plans = {}
    for tag, extra in (("plain", []), ("timed", [f"YOKE_TIMES={tmp_path / 'times.txt'}"])):
        repo = scratch_repo(tmp_path / tag)     # each from nothing built (make -n writes build/cells.mk)
        p = subprocess.run(["make", "-n", "--no-print-directory", "all", "block", *extra], cwd=repo,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=dict(os.environ))
        assert p.returncode == 0, p.stdout[-3000:]
        plans[tag] = [ln.replace(str(repo), "<repo>") for ln in p.stdout.splitlines()]
    missing = [ln for ln in plans["plain"] if ln not in plans["timed"]]
    assert plans["timed"] == plans["plain"], "commands the timed build leaves out:\n" + "\n".join(missing[:20])

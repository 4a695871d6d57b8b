"""resim: an ngspice bench written apart from the characterizer (ideal PWL ramps sized by the
20-80 definition, Python measurements on printed waveforms, leakage by two independent solves at
gmin <= 1e-15) re-measures every cell's committed Liberty and report. Deliberately wrong Liberty
copies (an entry 5.5 % off, one delay halved, a table x2, swapped rise/fall, swapped sense, a
wrong timing_type, min for max, leakage 6 % off, a wrong function, a pin capacitance of the
least demanding state instead of the worst, an input-pin power of the least demanding hidden
toggle instead of the largest) are caught; copies just inside the limits pass.

Everything is derived from the cell definitions (conftest CELLS, cell_def): the pin, arc, edge
and table of each case are taken from the definition (the first arc, its first edge, ...); no
cell or pin is named here."""
import functools
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, CORNERS, KIT, REPO, cell_def, cells_where, make

sys.path.insert(0, str(REPO / "scripts" / "resim"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import figures  # noqa: E402
import libedit  # noqa: E402
import liberty  # noqa: E402
import resim as resim_mod  # noqa: E402

RESIM = REPO / "scripts" / "resim" / "resim.py"
# Debug only: YOKE_RESIM_LIB_DIR points at other libraries (e.g. build/lib before lib-update).
LIBS = {c: pathlib.Path(os.environ.get("YOKE_RESIM_LIB_DIR", REPO / "lib")) / f"yokecells__{c}.lib" for c in CORNERS}
TT = LIBS[CORNERS[0]]
SPEC = resim_mod.celldef.read_spec(REPO / "spec" / "yokecells.yaml")
S = SPEC["characterization"]["slew_index_ns"]
L = SPEC["characterization"]["load_index_pf"]
ARC_CELLS = cells_where(lambda c: bool(c.arcs()))


def pex(cell):
    return BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"


def mag(cell):
    return BUILD / "cells" / cell / f"{cell}.mag"


def work(cell):
    return BUILD / "resim" / cell


def resim(cell, *args, tag="run", out=None):
    cmd = [sys.executable, str(RESIM), "--cell", cell, "--netlist", str(pex(cell)), "--mag", str(mag(cell)),
           "--workdir", str(work(cell) / tag), "--cache", str(work(cell) / "cache"), *map(str, args)]
    if out:
        cmd += ["--out", str(out)]
    return subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@functools.lru_cache(maxsize=None)
def prepared(cell):
    """The cell's extraction and layout, built once (bench results are cached per point under a
    hash that holds the netlist, so an older extraction's results are never reused)."""
    make(str(pex(cell).relative_to(REPO)), str(mag(cell).relative_to(REPO)))
    return True


def has_cell(lib, cell):
    return lib.is_file() and re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', lib.read_text())


@functools.lru_cache(maxsize=None)
def base_run(cell, corner):
    """resim on the committed Liberty of one corner: (CompletedProcess, result JSON)."""
    prepared(cell)
    lib = LIBS[corner]
    assert has_cell(lib, cell), f"{lib} has no cell {cell} yet (make char lib-update)"
    out = work(cell) / f"base_{corner}.json"
    p = resim(cell, "--lib", lib, tag=f"base_{corner}", out=out)
    assert p.returncode in (0, 1), p.stdout[-3000:]
    return p, json.loads(out.read_text())


def failures_of(cell, lib, tag):
    """resim on a Liberty copy: (CompletedProcess, failing check keys, the JSON)."""
    out = work(cell) / f"{tag}.json"
    if out.exists():
        out.unlink()
    p = resim(cell, "--lib", lib, tag=tag, out=out)
    assert p.returncode in (0, 1), p.stdout[-3000:]
    res = json.loads(out.read_text())
    return p, set(res["failures"]), res


@functools.lru_cache(maxsize=None)
def baseline(cell, tag="baseline"):
    """The damage cases' starting point: the committed tt Liberty with its leakage entries and
    its pin capacitances set to the bench's (today's file may fail those checks, e.g. before it
    is characterized again; a leakage or capacitance damage must still show), and the checks it
    fails. `tag` names its folder and run: another test file's copy (tests/test_liberty_entries.py)
    may be made on another worker at the same time."""
    dst = work(cell) / tag / TT.name
    leak_copy(cell, TT, dst, 0.0)
    if cell_def(cell).inputs:
        cap_copy(cell, dst, dst)
    _, fails, _ = failures_of(cell, dst, tag)
    return dst, frozenset(fails)


def bench_caps(cell):
    """resim's figure of every cap edge (cap_edges() order) of the committed tt Liberty's run."""
    return base_run(cell, CORNERS[0])[1]["libs"][str(TT)]["caps"]


def cap_copy(cell, src, dst):
    """Every input's rise/fall_capacitance set to the bench's worst state, capacitance their mean."""
    worst = resim_mod.worst_caps(bench_caps(cell))
    scale = liberty.Library(src).c_scale
    for p in cell_def(cell).inputs:
        r, f = worst[(p, True)]["pf"], worst[(p, False)]["pf"]
        for attr, v in (("rise_capacitance", r), ("fall_capacitance", f), ("capacitance", (r + f) / 2)):
            libedit.set_attr(src, dst, cell, [("pin", p)], attr, f"{v / scale:.10g}")
            src = dst


def least_state(edges):
    """(pin, rises, least, worst) of the pin and direction whose states spread most (bench pF)."""
    by = {}
    for e in edges:
        by.setdefault((e["pin"], e["rises"]), []).append(e["pf"])
    (p, r), v = max(by.items(), key=lambda kv: (max(kv[1]) - min(kv[1])) / max(kv[1]))
    return p, r, min(v), max(v)


def cap_min_of_states(src, dst, cell, edges):
    """The capacitance of the pin and direction whose states spread most set to its least
    demanding state's bench figure (min for max)."""
    p, r, least, _ = least_state(edges)
    libedit.set_attr(src, dst, cell, [("pin", p)], "rise_capacitance" if r else "fall_capacitance",
                     f"{least / liberty.Library(src).c_scale:.10g}")


def widest_energy_spread(edges):
    """(pin, rises, {slew: (largest, smallest, edges)}) of the input direction whose edges that
    switch no output spread most at some benched slew (bench pJ), among those with two or more."""
    spread = {k: v for k, v in resim_mod.pin_energy_spread(edges).items() if any(n > 1 for _, _, n in v.values())}

    def rel(v):
        return max((hi - lo) / max(abs(hi), abs(lo), 1e-12) for hi, lo, _ in v.values())
    (p, r), v = max(spread.items(), key=lambda kv: rel(kv[1]))
    return p, r, v


def pin_power_min_of_states(src, dst, cell, edges):
    """The input-pin power of the direction whose hidden toggles spread most set to the least
    energy of those edges (min for max): at each benched slew the bench's smallest, elsewhere the
    entry scaled as at the nearest benched slew."""
    p, r, per = widest_energy_spread(edges)

    def least(s, v):
        near = min(per, key=lambda x: abs(x - s))
        hi, lo, _ = per[near]
        return lo if abs(near - s) < 1e-9 else (v * lo / hi if hi else v)
    libedit.map_pin_table(src, dst, cell, p, resim_mod.POWER_TABLE[r], least)


def new_failures(cell, lib, tag):
    """Failing checks of a copy that the baseline does not fail."""
    _, base = baseline(cell)
    p, fails, _ = failures_of(cell, lib, tag)
    return p, fails - base


def first_arc(cell):
    a = cell_def(cell).arcs()[0]
    return a, a["edges"][0]


def table_of(rises, kind):
    return {"delay": resim_mod.TIMING_TABLES[rises][0], "transition": resim_mod.TIMING_TABLES[rises][1],
            "power": resim_mod.POWER_TABLE[rises]}[kind]


# ---------------------------------------------------------------- the committed files

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_resim_liberty(kit, cell, corner):
    p, res = base_run(cell, corner)
    print(p.stdout[-5000:])
    assert p.returncode == 0 and not res["failures"], p.stdout[-5000:]
    # every arc edge was measured at every diagonal point and the reference point
    n_points = len(set([(i, i) for i in range(min(len(S), len(L)))] + [figures.REF_POINT]))
    arcs = res["libs"][str(LIBS[corner])]["arcs"]
    assert len(arcs) == n_points * len(figures.arc_edges(cell_def(cell)))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ARC_CELLS)
def test_resim_sees_the_characterizers_glitches(kit, cell, corner):
    """At every point the bench measures, it counts each threshold's crossings on its own
    waveform; an output that crosses one more than once there must be a point the
    characterizer's crossings.json marks as glitching, and the other way round (the
    characterizer's record is checked at every point by tests/test_crossings.py)."""
    arcs, cj = glitch_sources(cell, corner)
    assert arcs
    differ = glitch_disagreements(arcs, cj)
    assert not differ, f"bench and characterizer disagree on a glitch at: {differ}"


def glitch_sources(cell, corner):
    """The bench's measured arcs of the committed Liberty, and the characterizer's crossings.json."""
    _, res = base_run(cell, corner)
    make(str((BUILD / "char" / corner / f"{cell}.lib").relative_to(REPO)))
    cj = json.loads((BUILD / "char" / corner / cell / "crossings.json").read_text())
    return res["libs"][str(LIBS[corner])]["arcs"], cj


def glitch_disagreements(arcs, cj):
    char = {(e["related"], e["output"], e["output_rises"], p["slew"], p["load"]): p["glitch"]
            for e in cj["edges"] for p in e["points"]}
    return [(a["related"], a["output"], a["output_rises"], *a["idx"], a["meas"]["crossings"]) for a in arcs
            if a["meas"]["glitch"] != char[(a["related"], a["output"], a["output_rises"], *a["idx"])]]


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_glitch_disagreement_is_seen(kit, cell):
    """The comparison above on a copy of the record with one benched point's flag turned over."""
    arcs, cj = glitch_sources(cell, CORNERS[0])
    a = arcs[0]
    for e in cj["edges"]:
        for p in e["points"]:
            if (e["related"], e["output"], e["output_rises"], p["slew"], p["load"]) == \
                    (a["related"], a["output"], a["output_rises"], *a["idx"]):
                p["glitch"] = not p["glitch"]
    assert len(glitch_disagreements(arcs, cj)) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_resim_report(kit, cell):
    report = REPO / "reports" / f"{cell}.md"
    assert report.is_file(), f"{report} is not committed yet (make report-update)"
    prepared(cell)
    out = work(cell) / "report.json"
    p = resim(cell, "--report", report, tag="report", out=out)
    print(p.stdout[-5000:])
    assert p.returncode == 0, p.stdout[-5000:]
    # every figure of the report's table was re-measured by name
    checks = {c["key"] for c in json.loads(out.read_text())["checks"] if c["ok"]}
    rows = re.findall(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([\w\-]+)", report.read_text(), re.M)
    assert rows
    missing = [(k, c) for k, c in rows if f"report {k} {c}" not in checks]
    assert not missing, f"figures not re-measured: {missing}"


# ---------------------------------------------------------------- tolerances, both sides

def ref_delay(cell, res):
    a, e = first_arc(cell)
    i, j = figures.REF_POINT
    m = [x for x in res["libs"][str(TT)]["arcs"] if x["related"] == e["related"] and x["output"] == e["output"]
         and x["output_rises"] == e["output_rises"] and tuple(x["idx"]) == (i, j)]
    assert len(m) == 1
    return e, table_of(e["output_rises"], "delay"), m[0]["meas"]["delay"]


@pytest.mark.parametrize("factor", [1.055, 0.945])
@pytest.mark.parametrize("cell", ARC_CELLS)
def test_arc_5p5_percent_off_fails(kit, tmp_path, cell, factor):
    """The first arc's first edge at the reference point set 5.5 % off the bench value."""
    _, res = base_run(cell, CORNERS[0])
    e, table, d = ref_delay(cell, res)
    bad = tmp_path / TT.name
    libedit.edit_entry(baseline(cell)[0], bad, cell, e["related"], table, *figures.REF_POINT, lambda v: d * factor, e["output"])
    p, new = new_failures(cell, bad, "off5p5")
    key = f"{CORNERS[0]} {e['related']}->{e['output']} {table} {tuple(figures.REF_POINT)}"
    assert key in new, f"{key} not failed: {sorted(new)}\n{p.stdout[-3000:]}"


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_arc_4p5_percent_off_passes(kit, tmp_path, cell):
    """Inside the tolerance (5 %): the same edit at 4.5 % adds no failure (the check is not blind)."""
    _, res = base_run(cell, CORNERS[0])
    e, table, d = ref_delay(cell, res)
    ok = tmp_path / TT.name
    libedit.edit_entry(baseline(cell)[0], ok, cell, e["related"], table, *figures.REF_POINT, lambda v: d * 1.045, e["output"])
    p, new = new_failures(cell, ok, "off4p5")
    assert not new, f"{sorted(new)}\n{p.stdout[-3000:]}"


def leak_copy(cell, src, dst, factor, only_first=False):
    """Every leakage entry set to the bench value moved by `factor` of the check's limit (a factor
    of 1.2 is just past it, 0.8 just inside; for a cell that leaks measurably the limit is 5 %, so
    x1.06 / x0.94 and x1.04 / x0.96)."""
    _, res = base_run(cell, CORNERS[0])
    r = res["libs"][str(TT)]
    lib = liberty.Library(src)
    _, states = lib.leakage(cell)

    def moved(m):
        return m + factor * max(resim_mod.LEAK_REL * abs(m), resim_mod.LEAK_FLOOR_NW)
    cdef = cell_def(cell)
    values = {}
    for n, when in enumerate(states):
        match = [s["op_nw"] for s in r["leak"] if not when or resim_mod.celldef.Expr(when, "t")(s["values"])]
        m = sum(match) / len(match)
        values[when] = moved(m) if (n == 0 or not only_first) else m
    mean = r["leak_mean_nw"]
    total = mean if only_first and states else moved(mean)
    libedit.set_leakage(src, dst, cdef.name, {w: v / lib.leak_scale for w, v in values.items()},
                        total / lib.leak_scale)
    return states


@pytest.mark.parametrize("factor", [1.2, -1.2, 0.8, -0.8])
@pytest.mark.parametrize("cell", CELLS)
def test_leakage_limit(kit, tmp_path, cell, factor):
    """Leakage 6 % over / under the bench (just past 5 %) fails every leakage check; 4 % over /
    under passes them all (whatever today's file says)."""
    copy = tmp_path / TT.name
    states = leak_copy(cell, TT, copy, factor)
    p, fails, res = failures_of(cell, copy, f"leak{factor}")
    leak_fails = {c["key"] for c in res["checks"] if c["kind"] == "leakage" and not c["ok"]}
    leak_checks = {c["key"] for c in res["checks"] if c["kind"] == "leakage"}
    if abs(factor) > 1:
        want = {f"{CORNERS[0]} cell_leakage_power"} | {f"{CORNERS[0]} leakage when {w}" for w in states}
        assert want <= leak_fails, f"not failed: {sorted(want - leak_fails)}\n{p.stdout[-3000:]}"
    else:
        assert leak_checks and not leak_fails, f"{sorted(leak_fails)}\n{p.stdout[-3000:]}"


@pytest.mark.parametrize("cell", cells_where(lambda c: sum(bool(s["when"]) for s in c.stable_states()) > 1))
def test_leakage_one_state_off_fails(kit, tmp_path, cell):
    """One `when` state 6 % over the bench, every other entry right: that state fails, alone."""
    copy = tmp_path / TT.name
    states = leak_copy(cell, TT, copy, 1.2, only_first=True)
    p, fails, res = failures_of(cell, copy, "leak1")
    leak_fails = {c["key"] for c in res["checks"] if c["kind"] == "leakage" and not c["ok"]}
    assert leak_fails == {f"{CORNERS[0]} leakage when {next(iter(states))}"}, f"{sorted(leak_fails)}"


# ---------------------------------------------------------------- damaged copies

def halved(cell):
    """One delay entry halved at table corners and inside, going round the arc edges."""
    edges = figures.arc_edges(cell_def(cell))
    spots = [(0, 0), (6, 6), (0, 6), (6, 0), (2, 5), (4, 1)]
    return [(edges[n % len(edges)], spot) for n, spot in enumerate(spots)]


@pytest.mark.parametrize("cell", ARC_CELLS)
def test_damage_liberty_halved_fails(kit, tmp_path, cell):
    their = sorted((BUILD / "damage").glob(f"**/damage_liberty_halved/**/*{CORNERS[0]}*.lib"))
    copies = [(f"their {p}", p) for p in their if has_cell(p, cell)]
    for n, (e, (i, j)) in enumerate(halved(cell)):
        table = table_of(e["output_rises"], "delay")
        dst = tmp_path / f"h{n}" / TT.name
        libedit.edit_entry(baseline(cell)[0], dst, cell, e["related"], table, i, j, lambda v: v / 2, e["output"])
        copies.append((f"{e['related']}->{e['output']} {table}[{i},{j}] halved", dst))
    for name, lib in copies:
        p, new = new_failures(cell, lib, "halved")
        assert new, f"{name} passed resim:\n{p.stdout[-2000:]}"


def _scale_attr(cell, group, attr, factor):
    def f(src, dst):
        lib = liberty.Library(src)
        g = lib.cell(cell)
        for kind, name in group:
            g = g.one(kind, name, str(src))
        v = float(g.attrs[attr].strip('"'))
        libedit.set_attr(src, dst, cell, group, attr, f"{factor * v:.10g}")
    return f


def damages(cell):
    """Damage name -> editor(src, dst), for what the cell has."""
    c = cell_def(cell)
    d = {}
    arcs = c.arcs()
    d["area x2"] = _scale_attr(cell, [], "area", 2.0)
    o0 = c.outputs[0]
    d["max_transition output x2"] = _scale_attr(cell, [("pin", o0)], "max_transition", 2.0)
    d["max_capacitance min load"] = lambda s, t: libedit.set_attr(s, t, cell, [("pin", o0)], "max_capacitance", f"{L[0]}")

    def leak_total_x2(s, t):
        total, _ = liberty.Library(s).leakage(cell)
        scale = liberty.Library(s).leak_scale
        new = 2 * total if abs(total) > 10 * resim_mod.LEAK_FLOOR_NW else total + 10 * resim_mod.LEAK_FLOOR_NW
        libedit.set_attr(s, t, cell, [], "cell_leakage_power", f"{new / scale:.7g}")
    d["cell_leakage_power x2"] = leak_total_x2
    whens = [s["when"] for s in c.stable_states() if s["when"]]
    if whens:
        def leak_state_x2(s, t):
            _, states = liberty.Library(s).leakage(cell)
            first = next(iter(states))
            sc = liberty.Library(s).leak_scale
            libedit.set_leakage(s, t, cell, {w: (2 * v if w == first else v) / sc for w, v in states.items()},
                                liberty.Library(s).leakage(cell)[0] / sc)
        d["leakage state x2"] = leak_state_x2
    if len(whens) > 1:
        for how in ("min", "max"):
            def f(s, t, how=how):
                _, states = liberty.Library(s).leakage(cell)
                v = min(states.values()) if how == "min" else max(states.values())
                libedit.set_attr(s, t, cell, [], "cell_leakage_power", f"{v / liberty.Library(s).leak_scale:.7g}")
            d[f"cell_leakage_power {how} of states"] = f
    if c.inputs:
        i0, i1 = c.inputs[0], c.inputs[-1]
        d["rise_capacitance x2"] = _scale_attr(cell, [("pin", i1)], "rise_capacitance", 2.0)
        d["fall_capacitance x0.5"] = _scale_attr(cell, [("pin", i0)], "fall_capacitance", 0.5)
        d["capacitance x2"] = _scale_attr(cell, [("pin", i0)], "capacitance", 2.0)
        d["max_transition input x0.5"] = _scale_attr(cell, [("pin", i0)], "max_transition", 0.5)
    caps = c.cap_edges()
    # a pin and direction with a change that switches no output carries input-pin power
    quiet = [(e["pin"], e["rises"]) for e in caps if e["switches"] is None]
    if quiet:
        d["input pin power x2"] = lambda s, t: libedit.scale_pin_table(
            s, t, cell, quiet[0][0], resim_mod.POWER_TABLE[quiet[0][1]], 2.0)
    if len(quiet) > len(set(quiet)):
        # min for max: the least demanding hidden toggle's energy where they spread most
        d["input pin power min of states"] = lambda s, t: pin_power_min_of_states(s, t, cell, bench_caps(cell))
    if any(sum((x["pin"], x["rises"]) == (e["pin"], e["rises"]) for x in caps) > 1 for e in caps):
        # min for max: the least demanding state's capacitance where the states spread most
        d["capacitance min of states"] = lambda s, t: cap_min_of_states(s, t, cell, bench_caps(cell))
    if not c.sequential:
        def fn_not(s, t):
            f = liberty.Library(s).pin_attr(cell, o0, "function")
            libedit.set_attr(s, t, cell, [("pin", o0)], "function", f'"!({f})"')
        d["function negated"] = fn_not
    else:
        def sfn_not(s, t):
            f = liberty.Library(s).pin_attr(cell, o0, "state_function")
            libedit.set_attr(s, t, cell, [("pin", o0)], "state_function", f'"!({f})"')
        d["state_function negated"] = sfn_not
    if arcs:
        a, e = arcs[0], arcs[0]["edges"][0]
        z, ze = arcs[-1], arcs[-1]["edges"][-1]
        rel, out, r = e["related"], e["output"], e["output_rises"]
        d["delay table x2"] = lambda s, t: libedit.scale_table(s, t, cell, rel, table_of(r, "delay"), 2.0, out)
        d["delay table x0.5 (last arc)"] = lambda s, t: libedit.scale_table(
            s, t, cell, ze["related"], table_of(ze["output_rises"], "delay"), 0.5, ze["output"])
        d["transition table x2"] = lambda s, t: libedit.scale_table(s, t, cell, rel, table_of(r, "transition"), 2.0, out)
        d["transition table x0.5 (last arc)"] = lambda s, t: libedit.scale_table(
            s, t, cell, ze["related"], table_of(ze["output_rises"], "transition"), 0.5, ze["output"])
        d["power table x2"] = lambda s, t: libedit.scale_table(s, t, cell, rel, table_of(r, "power"), 2.0, out)
        d["power table x2 (last arc)"] = lambda s, t: libedit.scale_table(
            s, t, cell, ze["related"], table_of(ze["output_rises"], "power"), 2.0, ze["output"])
        d["power entry off-diagonal x0.5"] = lambda s, t: libedit.edit_entry(
            s, t, cell, rel, table_of(r, "power"), 2, 5, lambda v: v / 2, out)
        d["power entry off-diagonal x2 (last arc)"] = lambda s, t: libedit.edit_entry(
            s, t, cell, ze["related"], table_of(ze["output_rises"], "power"), 5, 1, lambda v: 2 * v, ze["output"])
        flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate", "non_unate": "positive_unate"}
        d["swapped sense"] = lambda s, t: libedit.set_attr(s, t, cell, [("pin", z["output"]), ("timing", z["related"])],
                                                           "timing_sense", f'"{flip[z["sense"]]}"')
        other = {"combinational": "preset", "preset": "clear", "clear": "preset"}
        d["wrong timing_type"] = lambda s, t: libedit.set_attr(s, t, cell, [("pin", out), ("timing", rel)],
                                                               "timing_type", f'"{other[a["type"]]}"')
        both = next((x for x in arcs if len(x["edges"]) == 2), None)
        if both:
            br, bo = both["related"], both["output"]
            d["swapped cell_rise/cell_fall"] = lambda s, t: libedit.swap_tables(s, t, cell, br, "cell_rise", "cell_fall", bo)
            d["swapped transitions"] = lambda s, t: libedit.swap_tables(s, t, cell, br, "rise_transition",
                                                                        "fall_transition", bo)
            d["swapped rise/fall power"] = lambda s, t: libedit.swap_tables(s, t, cell, br, "rise_power", "fall_power", bo)
        one = next((x for x in arcs if len(x["edges"]) == 1), None)
        if one:
            oe = one["edges"][0]
            for kind in ("delay", "transition", "power"):
                d[f"{kind} table of the other edge"] = lambda s, t, kind=kind: libedit.rename_table(
                    s, t, cell, one["related"], table_of(oe["output_rises"], kind),
                    table_of(not oe["output_rises"], kind), one["output"])
    return d


DAMAGE_CASES = [(c, name) for c in CELLS for name in sorted(damages(c))]


@pytest.mark.parametrize("cell,damage", DAMAGE_CASES, ids=[f"{c}-{n}" for c, n in DAMAGE_CASES])
def test_damaged_liberty_fails(kit, tmp_path, cell, damage):
    base, _ = baseline(cell)
    bad = tmp_path / TT.name
    damages(cell)[damage](base, bad)
    assert bad.read_text() != base.read_text()
    p, new = new_failures(cell, bad, "damaged")
    if damage == "input pin power min of states":
        # an error only at a benched slew where the least energy lies beyond the limit from the
        # largest; where every slew is within it, the copy must pass (tests/cases/resim_pinpower
        # has a spread well past it for the case where no library cell has one)
        pin, rises, per = widest_energy_spread(bench_caps(cell))
        table = resim_mod.POWER_TABLE[rises]
        # as resim compares: the bench's largest against the Liberty value, here the least
        far = {f"{CORNERS[0]} {pin} input {table} slew {s:g}" for s, (hi, lo, _) in per.items()
               if not resim_mod.close(hi, lo, resim_mod.POWER_REL, resim_mod.PIN_POWER_ABS)}
        print(f"{damage}: {pin} {table}: " + ", ".join(f"slew {s:g}: {lo:.5f}..{hi:.5f} pJ"
                                                      for s, (hi, lo, _) in sorted(per.items())))
        if far:
            assert far <= new, f"{damage}: not failed: {sorted(far - new)}\n{p.stdout[-2000:]}"
        else:
            assert not new, f"{damage}: every slew's least energy is within the limit, yet {new}"
        return
    if damage == "capacitance min of states":
        # an error only where the least demanding state lies beyond the limit from the worst;
        # where every state is within it, the copy must pass (tests/cases/resim_caps has a
        # spread well past it for the case where no library cell has one)
        pin, rises, least, worst = least_state(bench_caps(cell))
        key = f"{CORNERS[0]} {pin} {'rise' if rises else 'fall'}_capacitance"
        print(f"{damage}: {pin} {'rise' if rises else 'fall'}: states {least:.6g}..{worst:.6g} pF "
              f"({1 - least / worst:.1%} below the worst)")
        if resim_mod.close(least, worst, resim_mod.CAP_REL, 0.0):
            assert not new, f"{damage}: {least} is within {resim_mod.CAP_REL:.0%} of {worst}, yet {new}"
        else:
            assert key in new, f"{damage}: {key} not failed: {sorted(new)}\n{p.stdout[-2000:]}"
        return
    if damage.endswith("of states"):
        # min (or max) of the states for their mean: an error only where that state lies beyond
        # the limit from the mean; where every state is within it, the copy must pass
        total, states = liberty.Library(bad).leakage(cell)
        mean = sum(states.values()) / len(states)
        if abs(total - mean) <= resim_mod.LEAK_REL * mean * 0.99:
            assert not new, f"{damage}: {total} is within {resim_mod.LEAK_REL:.0%} of the mean {mean}, yet {new}"
            return
    assert new, f"{damage} passed resim:\n{p.stdout[-2000:]}"


def _row_value(text, name, corner):
    return re.search(rf"^\|\s*`{re.escape(name)}`\s*\|\s*{re.escape(corner)}\s*\|\s*([-+0-9.eE]+)", text, re.M)


def report_damages(cell, text):
    c = cell_def(cell)
    out = {}
    area = _row_value(text, "area_um2", "all")
    out["area x2"] = (text[:area.start(1)] + f"{2 * float(area.group(1)):.6g}" + text[area.end(1):], ["area_um2 all"])
    if c.cycle():
        m = _row_value(text, "energy_cycle", CORNERS[-1])
        out["energy doubled"] = (text[:m.start(1)] + f"{2 * float(m.group(1)):.4g}" + text[m.end(1):],
                                 [f"energy_cycle {CORNERS[-1]}"])
    if c.arcs():
        # the two delay figures of the first output at tt, exchanged (rise for fall, or one arc for another)
        names = [figures.delay_name(e["related"], e["output"], e["output_rises"]) for e in figures.arc_edges(c)]
        vals = [(n, _row_value(text, n, CORNERS[0])) for n in names]
        pair = next(((x, y) for x in vals for y in vals if abs(float(x[1].group(1)) - float(y[1].group(1)))
                     > 0.15 * float(x[1].group(1)) and x[1].start() < y[1].start()), None)
        if pair:
            a, b = pair
            ma, mb = a[1], b[1]
            out["delays swapped"] = (text[:ma.start(1)] + mb.group(1) + text[ma.end(1):mb.start(1)] + ma.group(1)
                                     + text[mb.end(1):], [f"{a[0]} {CORNERS[0]}", f"{b[0]} {CORNERS[0]}"])
        else:
            # every delay within 15 % of the others: one of them 1.3x instead
            n, m = vals[0]
            out["delay x1.3"] = (text[:m.start(1)] + f"{1.3 * float(m.group(1)):.4f}" + text[m.end(1):],
                                 [f"{n} {CORNERS[0]}"])
    m = _row_value(text, "leakage", CORNERS[0])
    v = float(m.group(1))
    out["leakage x2"] = (text[:m.start(1)] + f"{2 * v if abs(v) > 1e-4 else v + 1e-4:.4g}" + text[m.end(1):],
                         [f"leakage {CORNERS[0]}"])
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_damaged_report_fails(kit, tmp_path, cell):
    """A report with two delay figures exchanged (or, when all are within 15 %, one 1.3x), the
    energy or area doubled, the leakage doubled, is caught."""
    report = REPO / "reports" / f"{cell}.md"
    assert report.is_file(), f"{report} is not committed yet"
    prepared(cell)
    for name, (t, keys) in report_damages(cell, report.read_text()).items():
        bad = tmp_path / f"{name.replace(' ', '_')}.md"
        bad.write_text(t)
        out = tmp_path / "r.json"
        p = resim(cell, "--report", bad, tag="report_damaged", out=out)
        assert p.returncode == 1, f"{name} report passed:\n{p.stdout[-2000:]}"
        fails = set(json.loads(out.read_text())["failures"])
        assert {f"report {k}" for k in keys} <= fails, f"{name}: {sorted(fails)}"


def test_resim_bad_input(tmp_path):
    cell = CELLS[0]
    p = resim(cell, "--lib", tmp_path / "missing.lib", tag="bad")
    assert p.returncode == 2 and "missing.lib" in p.stdout
    bad = tmp_path / f"yokecells__{CORNERS[0]}.lib"
    bad.write_text(f'library (x) {{\n  time_unit : "1ns" ;\n  cell ({cell}) {{\n    area 1 ;\n  }}\n}}\n')
    prepared(cell)
    p = resim(cell, "--lib", bad, tag="bad")
    assert p.returncode == 2 and f"{bad}:4" in p.stdout, p.stdout
    p = subprocess.run([sys.executable, str(RESIM), "--cell", "nokit__none_1", "--netlist", str(pex(cell)),
                        "--lib", str(TT)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and "cell.yaml" in p.stdout, p.stdout


# ---------------------------------------------------------------- the compare reference

COMPARE_CELLS = cells_where(lambda c: c.compare is not None)


def _reference(cell):
    """The reference a cell is compared with: its definition, Liberty, netlist and kit layout."""
    ref = cell_def(cell).compare["reference"]
    rdef = resim_mod.celldef.load(REPO / "refcells" / ref / "cell.yaml", REPO)
    corner = CORNERS[0]
    make(f"build/ref/lib/{ref}__{corner}.lib")
    kit_mag = KIT / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{rdef.kit_cell}.mag"
    return (ref, REPO / "refcells" / ref / "cell.yaml", BUILD / "ref" / "lib" / f"{ref}__{corner}.lib",
            BUILD / "ref" / ref / f"{ref}.spice", kit_mag)


def _resim_ref(ref, celldef_path, lib, netlist, kit_mag, tag):
    cmd = [sys.executable, str(RESIM), "--cell", ref, "--celldef", str(celldef_path), "--lib", str(lib),
           "--netlist", str(netlist), "--mag", str(kit_mag), "--workdir", str(BUILD / "resim" / ref / tag),
           "--cache", str(BUILD / "resim" / ref / "cache")]
    return subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.mark.parametrize("cell", COMPARE_CELLS)
def test_resim_compare_reference(kit, tmp_path, cell):
    """The reference's Liberty (the source of the comparison's delay and leakage) is re-measured
    by resim's own bench; with one reference-point delay halved it fails."""
    ref, cdef_path, lib, netlist, kit_mag = _reference(cell)
    p = _resim_ref(ref, cdef_path, lib, netlist, kit_mag, "base")
    print(p.stdout[-3000:])
    assert p.returncode == 0, p.stdout[-3000:]
    rdef = resim_mod.celldef.load(cdef_path, REPO)
    e = figures.arc_edges(rdef)[0]
    i, j = figures.REF_POINT
    bad = tmp_path / lib.name
    libedit.edit_entry(lib, bad, ref, e["related"], table_of(e["output_rises"], "delay"), i, j, lambda v: v / 2,
                       e["output"])
    q = _resim_ref(ref, cdef_path, bad, netlist, kit_mag, "halved")
    assert q.returncode != 0, f"a halved reference delay passed resim:\n{q.stdout[-2000:]}"


# ---------------------------------------------------------------- the worst state, no simulation

CAPS_CASE = REPO / "tests" / "cases" / "resim_caps"


def test_pin_caps_worst_state(tmp_path):
    """resim's pin-capacitance check on a synthetic cell (tests/cases/resim_caps: bench figures of
    every cap edge and a Liberty with the worst state's): pin A rises drawing 2.0, 2.8 or 2.1 fF
    by state. As written it passes; A's rise_capacitance set to the least demanding state's (29 %
    below the worst: min for max) or to the first state's fails that check alone; B, whose states
    lie within 5 %, passes at its least state's figure."""
    edges = json.loads((CAPS_CASE / "edges.json").read_text())["edges"]
    lib_path = CAPS_CASE / "celem__c2_1.lib"
    cell = "celem__c2_1"
    worst = resim_mod.worst_caps(edges)
    assert worst[("A", True)]["pf"] == 0.0028 and worst[("A", True)]["switches"] == "Q"
    assert worst[("A", False)] is edges[3]   # the first of equals

    def fails(path):
        ck = resim_mod.Checker()
        resim_mod.check_pin_caps(ck, liberty.Library(path), cell, "tt", ["A", "B"], edges)
        assert len(ck.checks) == 6
        return {c["key"] for c in ck.fails}
    assert fails(lib_path) == set()
    assert least_state(edges)[:3] == ("A", True, 0.0020)
    bad = tmp_path / "min" / lib_path.name
    cap_min_of_states(lib_path, bad, cell, edges)
    assert fails(bad) == {"tt A rise_capacitance"}
    first = tmp_path / "first" / lib_path.name
    libedit.set_attr(lib_path, first, cell, [("pin", "A")], "rise_capacitance", f"{edges[0]['pf']:.10g}")
    assert fails(first) == {"tt A rise_capacitance"}
    b_least = tmp_path / "b" / lib_path.name
    libedit.set_attr(lib_path, b_least, cell, [("pin", "B")], "fall_capacitance", "0.0020")
    assert fails(b_least) == set()


PINPOW_CASE = REPO / "tests" / "cases" / "resim_pinpower"


def test_pin_power_largest_hidden_toggle(tmp_path):
    """resim's input-pin power check on a synthetic cell (tests/cases/resim_pinpower: bench
    energies of every edge that switches no output at three slews, and a Liberty with their
    largest per direction): pin A's two rising hidden toggles differ by about 40 %. As written it
    passes; A's rise_power set to the least of them (min for max) fails at every slew, and
    alone; B, whose toggles lie within 5 %, passes at its least. A direction whose every edge
    switches an output must have no table, and one with a hidden toggle must have one."""
    edges = json.loads((PINPOW_CASE / "edges.json").read_text())["edges"]
    lib_path = PINPOW_CASE / "pinpow__c2_1.lib"
    cell = "pinpow__c2_1"

    def fails(path, edges=edges):
        ck = resim_mod.Checker()
        resim_mod.check_pin_power(ck, liberty.Library(path), cell, "tt", str(path), ["A", "B"], edges)
        assert ck.checks
        return {c["key"] for c in ck.fails}
    assert fails(lib_path) == set()
    assert widest_energy_spread(edges)[:2] == ("A", True)
    bad = tmp_path / "min" / lib_path.name
    pin_power_min_of_states(lib_path, bad, cell, edges)
    assert fails(bad) == {f"tt A input rise_power slew {s:g}" for s in (0.01, 0.122, 1.5)}
    b_least = tmp_path / "b" / lib_path.name
    libedit.map_pin_table(lib_path, b_least, cell, "B", "rise_power",
                          lambda s, v: min(e for x in edges if x["switches"] is None and x["pin"] == "B"
                                           and x["rises"] for sl, e in x["energies"] if sl == s))
    assert b_least.read_text() != lib_path.read_text() and fails(b_least) == set()
    # A fall's only hidden toggle switching Q after all: its table must go
    moved = [dict(e, switches="Q") if (e["pin"], e["rises"], e["switches"]) == ("A", False, None) else e
             for e in edges]
    assert fails(lib_path, moved) == {"tt A input fall_power absent"}
    # a B fall that switches no output: its table is missing
    hidden = [dict(e, switches=None, energies=[[0.01, 1e-4], [0.122, 1e-4], [1.5, 2e-4]]) if n == 8 else e
              for n, e in enumerate(edges)]
    assert fails(lib_path, hidden) == {"tt B input fall_power present"}


def test_resim_picks_both_orders():
    """resim's own picks on unequal inputs in both orders (min for max fails): the worst state's
    capacitance, the largest hidden-toggle energy per slew, the report's lowest high and highest
    low level, and the skew (largest - least) / mean."""
    edges = json.loads((CAPS_CASE / "edges.json").read_text())["edges"]
    for order in (edges, edges[::-1]):
        w = resim_mod.worst_caps(order)
        assert {k: e["pf"] for k, e in w.items()} == {("A", True): 0.0028, ("A", False): 0.0026,
                                                      ("B", True): 0.0021, ("B", False): 0.0021}
    pedges = json.loads((PINPOW_CASE / "edges.json").read_text())["edges"]
    spread = resim_mod.pin_energy_spread(pedges)
    assert spread == resim_mod.pin_energy_spread(pedges[::-1])
    for per in spread.values():
        for hi, lo, n in per.values():
            assert hi >= lo
    quiet_a = [dict(x["energies"]) for x in pedges if (x["pin"], x["rises"], x["switches"]) == ("A", True, None)]
    assert len(quiet_a) >= 2
    for s, (hi, lo, n) in spread[("A", True)].items():
        vals = [q[s] for q in quiet_a]
        assert (hi, lo, n) == (max(vals), min(vals), len(vals)) and hi > lo
    for highs in ([1.79, 1.62, 1.80], [1.80, 1.62, 1.79]):
        assert resim_mod.lowest_high(highs) == 1.62
    for lows in ([0.01, 0.09, 0.0], [0.0, 0.09, 0.01]):
        assert resim_mod.highest_low(lows) == 0.09
    assert resim_mod.lowest_high([]) is None and resim_mod.highest_low([]) is None
    for ds in ([0.2, 0.3], [0.3, 0.2]):
        assert resim_mod.skew_of(ds) == pytest.approx(0.4, rel=1e-12)

"""Report: reports/<cell>.md of every library cell equals what scripts/report/make_report.py writes
from this build (cell definition, committed Liberty, sim gate result, procedure results, extracted
netlist, library LEF), holds every figure its definition gives, and the cell meets the targets of
its cells/<cell>/cell.yaml (a miss is recorded in GAPS.md; the test stays as it is)."""
import functools
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, CORNERS, REPO, cell_def, cells_where, make

sys.path.insert(0, str(REPO / "scripts" / "resim"))
import figures  # noqa: E402

MAKE_REPORT = REPO / "scripts" / "report" / "make_report.py"
LEF = BUILD / "lib" / "yokecells.lef"
LIBS = [REPO / "lib" / f"yokecells__{c}.lib" for c in CORNERS]
ROW = re.compile(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([A-Za-z0-9_\-]+)\s*\|\s*([-+0-9.eE]+)\s*\|")
# a row of the comparison with the reference: figure | unit | this cell | reference | ratio | target | met
CMP_ROW = re.compile(r"^\|\s*([a-z_]+)\s*\|[^|]*\|\s*([-+0-9.eE]+)\s*\|\s*([-+0-9.eE]+)\s*\|\s*([-+0-9.eE]+)\s*\|"
                     r"\s*(?:<= ([0-9.eE+-]+)|-)\s*\|\s*(yes|NO \(GAPS.md\)|-)\s*\|$")


def figs(text):
    return {(m.group(1), m.group(2)): float(m.group(3))
            for m in (ROW.match(ln) for ln in text.splitlines()) if m}


def cmp_rows(text):
    """{figure: (this cell, reference, ratio, target or None, met text)} of the comparison section."""
    return {m.group(1): (float(m.group(2)), float(m.group(3)), float(m.group(4)),
                         None if m.group(5) is None else float(m.group(5)), m.group(6))
            for m in (CMP_ROW.match(ln) for ln in text.splitlines()) if m}


def pex(cell):
    return BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"


def sim_json(cell):
    return BUILD / "sim" / cell / "sim.json"


@functools.lru_cache(maxsize=None)
def regenerated(cell):
    """The build's inputs of the report (extraction, LEF, the sim gate's and procedures' results,
    each by its make target), then the report written from them."""
    make(str(pex(cell).relative_to(REPO)), str(LEF.relative_to(REPO)), str(sim_json(cell).relative_to(REPO)))
    if cell_def(cell).procedures:
        make(f"procedures-{cell}")
    if cell_def(cell).compare:
        make("refchar")
    for lib in LIBS:
        assert lib.is_file(), f"{lib} is not committed yet"
    out = BUILD / "report" / cell / f"{cell}.md"
    if out.exists():
        out.unlink()
    args = [sys.executable, str(MAKE_REPORT), "--cell", cell, "--workdir", str(BUILD / "report" / cell / "run"),
            "--out", str(out)]
    for lib in LIBS:
        args += ["--lib", str(lib)]
    p = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    return out.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_report_is_regenerated(kit, cell):
    new_text = regenerated(cell)
    report = REPO / "reports" / f"{cell}.md"
    assert report.is_file(), f"{report} missing: run `make report-update` and commit it"
    committed = report.read_text()
    new, old = figs(new_text), figs(committed)
    hint = f"regenerate: make report-update && git add {report.relative_to(REPO)}"
    assert set(new) == set(old), f"figures differ: {sorted(set(new) ^ set(old))}; {hint}"
    off = {k: (old[k], new[k]) for k in new if abs(new[k] - old[k]) > max(1e-3 * abs(new[k]), 1e-4)}
    assert not off, f"committed report is stale {off}; {hint}"
    new_c, old_c = cmp_rows(new_text), cmp_rows(committed)
    assert set(new_c) == set(old_c), f"comparison rows differ: {sorted(set(new_c) ^ set(old_c))}; {hint}"
    for k in new_c:
        a, b = new_c[k], old_c[k]
        assert a[3:] == b[3:] and all(abs(x - y) <= max(1e-3 * abs(x), 1e-4) for x, y in zip(a[:3], b[:3])), \
            f"comparison row {k} is stale: {b} -> {a}; {hint}"
    # the stated points, sources, pins, forbidden states, targets and procedures are part of it too
    strip = [ln for ln in new_text.splitlines() if not ROW.match(ln) and not CMP_ROW.match(ln)]
    assert strip == [ln for ln in committed.splitlines() if not ROW.match(ln) and not CMP_ROW.match(ln)], hint


@pytest.mark.parametrize("cell", CELLS)
def test_report_has_every_figure(kit, cell):
    c = cell_def(cell)
    f = figs(regenerated(cell))
    want = figures.expected(c, CORNERS)
    assert set(f) == set(want), f"missing {sorted(set(want) - set(f))}, unknown {sorted(set(f) - set(want))}"
    assert f[("area_sites", "all")] == round(f[("area_sites", "all")]), "width is not whole sites"
    sim = json.loads(sim_json(cell).read_text())
    for corner in CORNERS:
        for o in c.outputs:
            r = sim["corners"][corner]["outputs"][o] if "outputs" in sim["corners"][corner] else sim["corners"][corner]
            for name, key in zip(figures.swing_names(o), ("high_v", "low_v")):
                if (name, corner) in want:
                    assert f[(name, corner)] == pytest.approx(r[key], abs=1e-4)
        if ("energy_cycle", corner) in want:
            assert 0 < f[("energy_cycle", corner)] < 1.0
        assert f[("leakage", corner)] > -1e-4
    # the datasheet states the pins' drive and active levels and the forbidden input states
    text = regenerated(cell)
    for p in c.ports:
        if p.role == "signal":
            assert re.search(rf"^\| {p.name} \| {p.direction} \|", text, re.M), f"pin {p.name} not in the Pins table"
    for e in c.forbidden:
        assert f"`{e.text}`" in text
    for name in c.procedures:
        assert re.search(rf"^\| {name} \|", text, re.M), f"procedure {name} has no row"


def target_misses(c, t, f):
    """The targets t (a cell.yaml `targets` mapping) the figures f of cell c miss, as text."""
    tt = CORNERS[0]
    misses = []
    for a in figures.ratio_arcs(c):
        lo, hi = t["rise_fall_ratio"]
        r = f[(figures.ratio_name(a["related"], a["output"]), tt)]
        if not lo <= r <= hi:
            misses.append(f"rise/fall ratio {a['related']}->{a['output']} {r} not in [{lo}, {hi}]")
    for o, rises, _ in figures.skew_groups(c):
        s = f[(figures.skew_name(o, rises), tt)]
        if s > t["input_skew_max"]:
            misses.append(f"input skew {o} {figures.edge_word(rises)} {s} > {t['input_skew_max']}")
    if "swing_margin_v" in t:
        sim = json.loads(sim_json(c.name).read_text())
        for corner in CORNERS:
            vdd = float(sim["corners"][corner]["vdd"])
            for o in c.outputs:
                hi, lo = figures.swing_names(o)
                if (hi, corner) in f and vdd - f[(hi, corner)] > t["swing_margin_v"]:
                    misses.append(f"{o} high at {corner}")
                if (lo, corner) in f and f[(lo, corner)] > t["swing_margin_v"]:
                    misses.append(f"{o} low at {corner}")
    return misses


@pytest.mark.parametrize("cell", CELLS)
def test_targets_met(kit, cell):
    """Targets fixed by design (cells/<cell>/cell.yaml). A miss fails here and is recorded in
    GAPS.md (never loosened)."""
    c = cell_def(cell)
    misses = target_misses(c, c.targets, figs(regenerated(cell)))
    assert not misses, "; ".join(misses) + " (record in GAPS.md)"


RATIO_CELLS = cells_where(lambda c: bool(figures.ratio_arcs(c)) and "rise_fall_ratio" in c.targets)
SKEW_CELLS = cells_where(lambda c: bool(figures.skew_groups(c)) and "input_skew_max" in c.targets)


@pytest.mark.parametrize("cell", RATIO_CELLS or [pytest.param(None, id="no-ratio-target")])
def test_ratio_target_just_past_fails(kit, cell):
    """The rise/fall band set just past the measured extremes, each side: a miss; at them: met."""
    if cell is None:
        return
    c = cell_def(cell)
    f = figs(regenerated(cell))
    rs = [f[(figures.ratio_name(a["related"], a["output"]), CORNERS[0])] for a in figures.ratio_arcs(c)]
    lo, hi = min(rs), max(rs)
    t = dict(c.targets)
    t.pop("swing_margin_v", None)
    assert not target_misses(c, {**t, "rise_fall_ratio": [lo, hi]}, f)
    assert any("rise/fall ratio" in m for m in target_misses(c, {**t, "rise_fall_ratio": [lo * 1.001, hi]}, f))
    assert any("rise/fall ratio" in m for m in target_misses(c, {**t, "rise_fall_ratio": [lo, hi * 0.999]}, f))


@pytest.mark.parametrize("cell", SKEW_CELLS or [pytest.param(None, id="no-skew-target")])
def test_skew_target_just_past_fails(kit, cell):
    """input_skew_max just below the worst measured skew: a miss; at it: met."""
    if cell is None:
        return
    c = cell_def(cell)
    f = figs(regenerated(cell))
    worst = max(f[(figures.skew_name(o, r), CORNERS[0])] for o, r, _ in figures.skew_groups(c))
    t = dict(c.targets)
    t.pop("swing_margin_v", None)
    assert not target_misses(c, {**t, "input_skew_max": worst}, f)
    assert any("input skew" in m for m in target_misses(c, {**t, "input_skew_max": worst * 0.999}, f))


def test_report_bad_input(tmp_path):
    cell = CELLS[0]
    out = tmp_path / "r.md"
    others = ["--cell", cell]
    for opt, name in (("--sim-json", "sim.json"), ("--netlist", "c.spice"), ("--lef", "c.lef")):
        (tmp_path / name).write_text("\n")
        others += [opt, str(tmp_path / name)]
    p = subprocess.run([sys.executable, str(MAKE_REPORT), "--lib", str(tmp_path / "none.lib"), "--out", str(out)]
                       + others, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and "none.lib" in p.stdout and not out.exists()
    bad = tmp_path / f"yokecells__{CORNERS[0]}.lib"
    bad.write_text('library (x) {\n  cell (y) {\n    area : 1\n  }\n}\n')   # missing ';'
    p = subprocess.run([sys.executable, str(MAKE_REPORT), "--lib", str(bad), "--out", str(out)] + others,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and f"{bad}:" in p.stdout and not out.exists(), p.stdout
    # a broken cell definition: file and line, nothing written
    d = tmp_path / "cells" / cell
    d.mkdir(parents=True)
    (d / "cell.yaml").write_text(f"name: {cell}\nkind: x\nkind: y\n")
    p = subprocess.run([sys.executable, str(MAKE_REPORT), "--celldef", str(d / "cell.yaml"), "--out", str(out)]
                       + others, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and f"{d / 'cell.yaml'}:3" in p.stdout and not out.exists(), p.stdout


# A GAPS.md row of a compare target a cell misses:
# | <cell> | `<figure>` against `<reference>` at `<corner>` ... | <= <target> | <ratio> ... | ... |
GAP_COMPARE = re.compile(r"^\|\s*(\S+)\s*\|\s*`(\w+)` against `(\w+)` at `(\w+)`[^|]*\|[^|]*\|\s*([0-9.]+)")
COMPARE_CELLS = cells_where(lambda c: c.compare is not None)


def compare_gaps():
    rows = {}
    for ln in (REPO / "GAPS.md").read_text().splitlines():
        m = GAP_COMPARE.match(ln)
        if m:
            rows[m.groups()[:4]] = float(m.group(5))
    return rows


@pytest.mark.parametrize("cell", COMPARE_CELLS)
def test_compare_targets_or_gaps(kit, cell):
    """Each compare target of the definition (a ratio this cell / the reference, first corner) is
    met, or GAPS.md has its row with the measured ratio (within 5 %); a row for a met target fails."""
    c = cell_def(cell)
    rows = cmp_rows(regenerated(cell))
    tt = CORNERS[0]
    gaps = compare_gaps()
    ref = c.compare["reference"]
    for key, target in c.compare["targets"].items():
        fig = key[:-len("_max")]
        assert fig in rows, f"no comparison row {fig} for target {key}"
        mine, theirs, ratio, shown, met = rows[fig]
        assert shown == pytest.approx(target) and ratio == pytest.approx(mine / theirs, rel=2e-3, abs=2e-3)
        listed = gaps.pop((cell, fig, ref, tt), None)
        if ratio <= target:
            assert met == "yes"
            assert listed is None, f"GAPS.md lists {fig} of {cell} against {ref}, which now meets {target} ({ratio:.3f})"
        else:
            assert met.startswith("NO")
            assert listed is not None, f"{cell}: {fig} ratio {ratio:.3f} against {ref} over {target} and no GAPS.md row"
            assert abs(listed - ratio) <= 0.05 * ratio, f"GAPS.md gives {listed} for {fig} of {cell}, measured {ratio:.3f}"
    others = [k for k in gaps if k[0] == cell]
    assert not others, f"GAPS.md rows for targets {cell} does not have: {others}"


def test_compare_gaps_name_known_targets():
    """Every comparison row of GAPS.md names a cell with that compare target and reference."""
    for (cell, fig, ref, corner) in compare_gaps():
        assert cell in COMPARE_CELLS, f"GAPS.md: comparison row for {cell}, which has no compare"
        c = cell_def(cell)
        assert ref == c.compare["reference"] and f"{fig}_max" in c.compare["targets"] and corner == CORNERS[0], \
            f"GAPS.md: {cell} {fig} against {ref} at {corner} is no target of its definition"


def test_compare_gap_reader_sees_a_row():
    row = ("| yokecells__x_1 | `worst_delay` against `kitref__y_1` at `tt_025C_1v80` (ratio) | <= 0.55 | "
           "0.91: slower | t |")
    assert GAP_COMPARE.match(row).groups() == ("yokecells__x_1", "worst_delay", "kitref__y_1", "tt_025C_1v80", "0.91")
    assert CMP_ROW.match("| area | sites | 9 | 8 | 1.125 | <= 0.875 | NO (GAPS.md) |")
    assert CMP_ROW.match("| leakage | nW | 0.003864 | 0.001 | 3.864 | - | - |")

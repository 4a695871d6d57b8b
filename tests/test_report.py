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

from conftest import BUILD, CELLS, CORNERS, REPO, SPEC, cell_def, cells_where, make

sys.path.insert(0, str(REPO / "scripts" / "resim"))
sys.path.insert(0, str(REPO / "scripts" / "report"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import figures  # noqa: E402
import liberty  # noqa: E402  (the project's one Liberty reader)
import make_report  # noqa: E402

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


# ---------------------------------------------------------------- worst, least and greatest picks
# Each pick the datasheet makes, on unequal inputs in both orders (min for max fails), then each
# picked figure of the committed datasheets against an independent read of the committed Liberty.

def test_worst_delay_is_the_largest():
    for ds in ([0.2415, 0.3485, 0.2491], [0.3485, 0.2491, 0.2415]):
        assert make_report.worst_delay(ds) == 0.3485
        assert make_report.worst_delay(reversed(ds)) == 0.3485
        assert make_report.worst_delay(iter(ds)) == 0.3485   # a generator, as the script passes it
    assert make_report.worst_delay([]) is None


def test_input_skew_is_largest_less_least():
    for ds in ([0.2, 0.3], [0.3, 0.2], [0.25, 0.3, 0.2], [0.2, 0.25, 0.3]):
        assert make_report.input_skew(ds) == pytest.approx(0.1 / (sum(ds) / len(ds)), rel=1e-12)
        assert make_report.input_skew(iter(ds)) > 0
    assert make_report.input_skew([0.2, 0.2]) == 0


def test_worst_off_rail_is_the_largest():
    for ms in ([0.01, None, 0.03], [0.03, 0.01, None], [None, 0.03, 0.01]):
        assert make_report.worst_off_rail(ms) == 0.03
    assert make_report.worst_off_rail([None, None]) is None
    assert make_report.worst_off_rail([0.0, None]) == 0.0


REF_SLEW = float(SPEC["characterization"]["slew_index_ns"][figures.REF_POINT[0]])
REF_LOAD = float(SPEC["characterization"]["load_index_pf"][figures.REF_POINT[1]])


def liberty_delays(path, cell):
    """{(related, output, output rises): ns} of every cell_rise / cell_fall table the cell has in
    the Liberty at path, read table by table at the reference point (not through the definition's
    arcs nor through the datasheet script)."""
    lib = liberty.Library(path)
    out = {}
    for pin in lib.cell(cell).sub("pin"):
        for t in pin.sub("timing"):
            for kind in ("cell_rise", "cell_fall"):
                for g in t.sub(kind):
                    key = (t.attrs["related_pin"].strip('"'), pin.name, kind == "cell_rise")
                    assert key not in out, f"{path}:{g.line}: {kind} {key[0]}->{key[1]} twice"
                    out[key] = lib.table(g, lib.t_scale).at(REF_SLEW, REF_LOAD)
    return out


def assert_worst(shown, values, what, rel=1e-3):
    """shown is the largest of values (to the datasheet's print precision), and where the values
    differ by more than that precision, not the least (min for max)."""
    hi, lo = max(values), min(values)
    assert shown == pytest.approx(hi, rel=rel, abs=1e-4), f"{what}: datasheet {shown}, largest {hi} of {values}"
    if hi - lo > 2 * max(rel * hi, 1e-4):
        assert shown != pytest.approx(lo, rel=rel, abs=1e-4), f"{what}: datasheet gives the least {lo}"


# the table of a datasheet against another library cell: figure | unit | this cell | other | ratio
AGAINST = re.compile(r"^## Against (\S+) ")
AGAINST_DELAY = re.compile(r"^\|\s*worst delay, (\S+)\s*\|\s*ns\s*\|\s*([-+0-9.eE]+|-)\s*\|\s*([-+0-9.eE]+|-)\s*\|")
KEEPER_ROW = re.compile(r"^\|\s*keeper margin [^|]*\|\s*x\s*\|\s*(?:([0-9.eE+-]+) \((\w+)\)|-)\s*\|"
                        r"\s*(?:([0-9.eE+-]+) \((\w+)\)|-)\s*\|")
PROC_LIMIT = re.compile(r"^\|\s*keeper_limit\s*\|[^|]*\|\s*(\w+)\s*\|[^|]*\|[^|]*\blimit_lo ([0-9.eE+-]+)")


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_picks_match_liberty(cell):
    """The committed datasheet against the committed Liberty read table by table: every delay
    row; each rise/fall ratio; each input skew is (largest - least) / mean of its inputs' delays;
    the comparison's worst_delay of this cell and each `worst delay` of the table against another
    cell is the largest cell_rise / cell_fall at the reference point, not the least (the figure a
    target judges); the keeper margin is the least keeper limit of the procedure rows, at that
    row's corner."""
    c = cell_def(cell)
    text = (REPO / "reports" / f"{cell}.md").read_text()
    f = figs(text)
    tt = CORNERS[0]
    delays = {}
    for lib in LIBS:
        corner = next(k for k in CORNERS if k in lib.name)
        delays[corner] = liberty_delays(lib, cell)
        got = {k: v for k, v in f.items() if k[0].startswith("delay_") and k[1] == corner}
        want = {(figures.delay_name(p, o, r), corner): v for (p, o, r), v in delays[corner].items()}
        assert set(got) == set(want), f"{cell} {corner}: delay rows {sorted(got)}, Liberty tables {sorted(want)}"
        for k, v in want.items():
            assert got[k] == pytest.approx(v, abs=6e-5), f"{cell} {k}: datasheet {got[k]}, Liberty {v}"
    d = delays[tt]
    for (p, o, r) in d:
        if r and (p, o, False) in d and (figures.ratio_name(p, o), tt) in f:
            assert f[(figures.ratio_name(p, o), tt)] == pytest.approx(d[(p, o, True)] / d[(p, o, False)], abs=6e-4)
    for o, r, rel in figures.skew_groups(c):
        ds = [v for (p, oo, rr), v in d.items() if oo == o and rr == r]
        assert len(ds) == len(rel) >= 2
        want = (max(ds) - min(ds)) / (sum(ds) / len(ds))
        assert f[(figures.skew_name(o, r), tt)] == pytest.approx(want, abs=6e-4), f"{cell} skew {o} {r}: {ds}"
    if c.compare and d:
        assert "worst_delay" in cmp_rows(text), f"{cell}: no worst_delay row in the comparison"
        mine = cmp_rows(text)["worst_delay"][0]
        assert_worst(mine, list(d.values()), f"{cell} comparison worst_delay at {tt}")
    other = None
    limits = {}
    seen = {"against": 0, "keeper": 0}
    for ln in text.splitlines():
        m = AGAINST.match(ln)
        if m:
            other = m.group(1)
            mine_d = {k: liberty_delays(lib, cell) for k, lib in zip(CORNERS, LIBS)}
            theirs_d = {k: liberty_delays(lib, other) for k, lib in zip(CORNERS, LIBS)}
        m = AGAINST_DELAY.match(ln)
        if m:
            assert other is not None, f"{cell}: a worst delay row outside an `Against` section: {ln}"
            seen["against"] += 1
            corner = m.group(1)
            for shown, ds, who in ((m.group(2), mine_d, cell), (m.group(3), theirs_d, other)):
                if ds[corner]:
                    assert_worst(float(shown), list(ds[corner].values()), f"{cell} datasheet: {who} at {corner}",
                                 rel=0)
                else:
                    assert shown == "-"
        m = PROC_LIMIT.match(ln)
        if m:
            limits[m.group(1)] = float(m.group(2))
        m = KEEPER_ROW.match(ln)
        if m and m.group(1):
            assert limits, f"{cell}: a keeper margin row and no keeper_limit procedure rows"
            shown, corner = float(m.group(1)), m.group(2)
            least = min(limits.values())
            assert shown == pytest.approx(least, rel=5e-3), f"{cell}: keeper margin {shown}, limits {limits}"
            assert limits[corner] == least, f"{cell}: keeper margin at {corner}, the least limit is elsewhere {limits}"
            seen["keeper"] += 1
    # every row the definition gives was read (a row the patterns miss is a failure, not a pass)
    assert seen["against"] == len(c.compare_with) * len(CORNERS), f"{cell}: {seen['against']} worst delay rows"
    assert seen["keeper"] == (1 if c.compare_with and "keeper_limit" in c.procedures else 0), f"{cell}: {seen}"


def test_datasheet_pick_check_sees_min_for_max():
    """assert_worst on values that differ: the largest passes, the least fails (both orders)."""
    for vals in ([0.2415, 0.3485, 0.2491], [0.3485, 0.2491, 0.2415]):
        assert_worst(0.3485, vals, "x")
        with pytest.raises(AssertionError):
            assert_worst(0.2415, vals, "x")
    assert_worst(0.25, [0.25, 0.25], "x")   # equal arcs: either is the worst


@pytest.mark.parametrize("cell", COMPARE_CELLS)
def test_compare_reference_worst_delay(kit, cell):
    """The comparison's reference figure is the largest cell_rise / cell_fall of the reference's
    Liberty (build/ref/lib, `make refchar`) at the reference point, read table by table."""
    c = cell_def(cell)
    ref = c.compare["reference"]
    lib = BUILD / "ref" / "lib" / f"{ref}__{CORNERS[0]}.lib"
    make(str(lib.relative_to(REPO)))
    rows = cmp_rows((REPO / "reports" / f"{cell}.md").read_text())
    assert "worst_delay" in rows, f"{cell}: no worst_delay comparison row"
    mine, theirs, ratio = rows["worst_delay"][:3]
    assert_worst(theirs, list(liberty_delays(lib, ref).values()), f"{cell}: reference {ref} worst delay")
    assert ratio == pytest.approx(mine / theirs, rel=2e-3)


def sim_levels_off(cell):
    """{corner: largest distance of an output level from its rail} from the sim gate's per-output
    levels (build/sim/<cell>/sim.json) and, for corners it does not run, the function_corners
    procedure's (procedures.json)."""
    out = {}
    sources = [json.loads(sim_json(cell).read_text())["corners"]]
    proc = BUILD / "sim" / cell / "procedures.json"
    if cell_def(cell).procedures and proc.is_file():
        fc = (json.loads(proc.read_text()).get("procedures") or {}).get("function_corners") or {}
        sources.append(fc.get("corners") or {})
    for corners in sources:
        for corner, r in corners.items():
            if corner in out:
                continue
            offs = [x for o in (r.get("outputs") or {}).values()
                    for x in (None if o.get("high_v") is None else r["vdd"] - o["high_v"], o.get("low_v"))
                    if x is not None]
            out[corner] = max(offs) if offs else None
    return out


OFF_RAIL = re.compile(r"^\|\s*worst output level off its rail, (\S+)\s*\|\s*V\s*\|\s*([-+0-9.eE]+|-)\s*\|"
                      r"\s*([-+0-9.eE]+|-)\s*\|")


@pytest.mark.parametrize("cell", cells_where(lambda c: bool(c.compare_with)) or [pytest.param(None, id="none")])
def test_datasheet_worst_level_off_rail(kit, cell):
    """`worst output level off its rail` of both cells of an `Against` table: the largest of every
    output's (vdd - lowest high, highest low) at that corner in the cell's sim gate result."""
    if cell is None:
        return
    text = regenerated(cell)
    other = None
    seen = 0
    for ln in text.splitlines():
        m = AGAINST.match(ln)
        if m:
            other = m.group(1)
            make(str(sim_json(other).relative_to(REPO)))
            if cell_def(other).procedures:
                make(f"procedures-{other}")
            offs = {cell: sim_levels_off(cell), other: sim_levels_off(other)}
        m = OFF_RAIL.match(ln)
        if m:
            seen += 1
            for shown, who in ((m.group(2), cell), (m.group(3), other)):
                want = offs[who].get(m.group(1))
                if want is None:
                    assert shown == "-", f"{cell} datasheet: {who} at {m.group(1)} shows {shown}, no level"
                else:
                    assert float(shown) == pytest.approx(want, abs=6e-5), f"{who} at {m.group(1)}"
    assert seen >= len(CORNERS) * len(cell_def(cell).compare_with), f"{cell}: {seen} level rows read"

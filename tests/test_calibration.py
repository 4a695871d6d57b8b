"""Calibration: our characterizer on the kit's own cells (spec/calibration.yaml `cells`, reference
definitions in refcells/) against the kit's Liberty, every table point, at every spec corner.

- every point's relative difference ours / kit - 1 stays in the band spec/calibration.yaml gives
  for its cell, corner and figure, and every band is narrower than a factor 2;
- a halved kit delay and a halved measured delay each fall out of the band (the bands cannot
  pass a factor-2 error);
- the kit figures the comparison uses are the kit Liberty's, and ours are at the kit's indices;
- reports/calibration.md is what `make calib` writes from this build;
- the kit's layout and extraction stay in build/: nothing of them is committed;
- the independent bench (scripts/calib/independent.py): spec/calibration.yaml `independent` asks
  for figures and never holds one (a `value` fails with file:line), the report's figures are the
  bench's output, a missing, garbled or stale output fails, one point re-run gives its figure (and
  a finer step the same), on the extracted netlist the bench gives our characterizer's figures,
  and its reader, waveform and pick functions hold at their limits.
Cells and pins come from the data files; none is named here."""
import copy
import json
import pathlib
import re
import subprocess
import sys

import pytest
import yaml

from conftest import BUILD, CORNERS, REPO, make

sys.path.insert(0, str(REPO / "scripts" / "calib"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import calib  # noqa: E402
import compare  # noqa: E402
import independent  # noqa: E402
import liberty  # noqa: E402

CALIB_SPEC = REPO / "spec" / "calibration.yaml"
CELLS_C = calib.celldef.calib_cells(REPO)
BANDS = yaml.safe_load(CALIB_SPEC.read_text())["bands"]
REPORT = REPO / "reports" / "calibration.md"
CALIB_PY = REPO / "scripts" / "calib" / "calib.py"


@pytest.fixture(scope="module")
def results(kit):
    """Every calibration point, recomputed from the build's Liberty files (`make calib`)."""
    make("calib")
    return compare.collect(BUILD)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS_C)
def test_points_within_band(results, cell, corner):
    pts = results[cell][corner]["points"]
    figs = {p[0] for p in pts}
    assert figs == set(calib.FIGURES), f"{cell} {corner}: figures {sorted(figs)}"
    misses = compare.band_misses(pts, BANDS, cell, corner)
    assert not misses, f"{cell} at {corner}: " + "; ".join(f"{f}: {why}" for f, why in misses)


# Leakage differs from the kit's by more than a factor 2 from one state to another (the kit's
# states are not made with these models), so only its median band can be narrower than that.
WIDE_POINTS = {"leakage"}


def test_every_band_is_narrower_than_a_factor_2():
    """Every median band, and every points band but leakage's, is narrower than a factor 2."""
    assert set(BANDS) == set(CELLS_C), f"{CALIB_SPEC}: bands for {sorted(BANDS)}, cells {CELLS_C}"
    for cell, corners in BANDS.items():
        assert set(corners) == set(CORNERS), f"{CALIB_SPEC}: {cell} bands for {sorted(corners)}"
        for corner, figs in corners.items():
            assert set(figs) == set(calib.FIGURES), f"{CALIB_SPEC}: {cell} {corner}: {sorted(figs)}"
            for fig, b in figs.items():
                assert set(b) == {"median", "points"}, f"{cell} {corner} {fig}: {b}"
                lo, hi = b["median"]
                assert -1 < lo < hi and compare.factor((lo, hi)) < 2, f"{cell} {corner} {fig}: median band {lo} .. {hi}"
                lo, hi = b["points"]
                assert lo < hi and (fig in WIDE_POINTS or compare.factor((lo, hi)) < 2), \
                    f"{cell} {corner} {fig}: points band {lo} .. {hi}"


def halved(pts, which):
    """Points with every delay halved: the kit's (which=3) or ours (which=2)."""
    out = []
    for p in pts:
        p = list(p)
        if p[0].startswith("delay"):
            p[which] = p[which] / 2
        out.append(tuple(p))
    return out


@pytest.mark.parametrize("which", ["kit", "measured"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS_C)
def test_halved_delay_falls_out_of_band(results, cell, corner, which):
    pts = results[cell][corner]["points"]
    bad = halved(pts, 3 if which == "kit" else 2)
    missed = {f for f, _ in compare.band_misses(bad, BANDS, cell, corner)}
    assert {"delay_rise", "delay_fall"} <= missed, f"halved {which} delay passed: {missed}"
    # and one halved point alone is caught too
    one = list(copy.deepcopy(pts))
    k = next(i for i, p in enumerate(one) if p[0] == "delay_rise")
    p = list(one[k])
    p[3 if which == "kit" else 2] /= 2
    one[k] = tuple(p)
    assert "delay_rise" in {f for f, _ in compare.band_misses(one, BANDS, cell, corner)}


@pytest.mark.parametrize("corner", CORNERS)
def test_kit_figures_are_the_kit_liberty(results, corner):
    """The kit figures the comparison reads (build/calib/kit_<corner>.json) are those of the kit's
    Liberty, and our Liberty is at the kit's own indices of each cell (no interpolation)."""
    k = json.loads((BUILD / "calib" / f"kit_{corner}.json").read_text())
    lib = liberty.Library(k["lib"])
    assert k["lib"].endswith(calib.kit_lib_name(corner))
    for cell in CELLS_C:
        cdef = calib.celldef.load_ref(cell)
        fresh = calib.cell_figures(lib, cdef.kit_cell, cdef)
        assert json.loads(json.dumps(fresh)) == k["cells"][cell], cell
        ours = liberty.Library(BUILD / "calib" / corner / f"{cell}.lib")
        tab = ours.arc_table(cell, cdef.arcs()[0]["output"], cdef.arcs()[0]["related"], "cell_rise")
        assert calib._same(tab.slew_axis(), fresh["slews"]) and calib._same(tab.load_axis(), fresh["loads"])


NUM = re.compile(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


def test_report_is_regenerated(results):
    """reports/calibration.md equals what calib.py writes from this build (figures within 0.2
    percentage points / 0.5 %, every other character equal)."""
    assert REPORT.is_file(), f"{REPORT} missing: make calib-update"
    new, _ = compare.report(results, BANDS, compare.read_bench())
    old = REPORT.read_text()
    hint = "regenerate: make calib-update && git add reports/calibration.md"
    nl, ol = new.splitlines(), old.splitlines()
    assert len(nl) == len(ol), hint
    for a, b in zip(nl, ol):
        assert NUM.sub("#", a) == NUM.sub("#", b), f"{hint}\n  new: {a}\n  old: {b}"
        for x, y in zip(NUM.findall(a), NUM.findall(b)):
            x, y = float(x), float(y)
            assert abs(x - y) <= max(0.2, 5e-3 * abs(x)), f"{hint}\n  new: {a}\n  old: {b}"


def test_kit_layout_is_not_committed():
    """The kit's cells are read and extracted into build/ only: no tracked file holds a kit
    cell's layout or its extracted subckt."""
    files = subprocess.run(["git", "ls-files"], cwd=REPO, stdout=subprocess.PIPE, text=True).stdout.split()
    kits = {calib.celldef.load_ref(r).kit_cell for r in calib.celldef.ref_names(REPO)}
    for f in files:
        assert not f.endswith((".gds", ".ext", ".spef", ".def", ".log")), f"{f} is committed"
        if (REPO / f).suffix in (".mag", ".spice", ".lib", ".lef", ".sp") and (REPO / f).is_file():
            text = (REPO / f).read_text(errors="replace")
            for k in kits:
                assert not re.search(rf"^\s*\.subckt\s+{k}\b", text, re.M | re.I), f"{f}: the kit's {k} netlist"
                assert not re.search(rf"^\s*(MACRO|cell\s*\()\s*\"?{k}\b", text, re.M), f"{f}: the kit's {k}"
            if f.endswith(".mag"):
                assert not any(k in f for k in kits), f"{f}: the kit's layout"


def test_wrapper_pins_checked(tmp_path):
    """A wrapper whose `* kit pins:` line does not match the extracted kit cell is named with
    file:line and nothing is written."""
    refs = [r for r in calib.celldef.ref_names(REPO) if calib.celldef.load_ref(r).wrapper]
    assert refs, "no reference with a wrapper"
    r = calib.celldef.load_ref(refs[0])
    make(str((BUILD / "ref" / "kit" / r.kit_cell / "pex" / f"{r.kit_cell}.pex.spice").relative_to(REPO)))
    d = tmp_path / "refcells" / r.name
    d.mkdir(parents=True)
    (d / "cell.yaml").write_text(r.path.read_text())
    lines = r.wrapper.read_text().splitlines(True)
    n = next(i for i, ln in enumerate(lines) if re.match(r"^\*\s*kit pins:", ln))
    pins = lines[n].split(":", 1)[1].split()
    lines[n] = "* kit pins: " + " ".join(reversed(pins)) + "\n"
    (d / r.wrapper.name).write_text("".join(lines))
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, str(CALIB_PY), "netlist", "--def", str(d / "cell.yaml"), "--pex",
                        str(BUILD / "ref" / "kit" / r.kit_cell / "pex" / f"{r.kit_cell}.pex.spice"), "-o", str(out)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and f"{d / r.wrapper.name}:{n + 1}:" in p.stdout, p.stdout
    assert not out.exists()


def test_summary_range_is_least_to_largest():
    """compare.summarize on unequal points in both orders: min .. max is the least and the largest
    relative difference (and of the checked ones), never the other way round (min for max)."""
    pts = [("delay_rise", "a", 1.10, 1.0, 0.1), ("delay_rise", "b", 0.90, 1.0, 0.1), ("delay_rise", "c", 1.02, 1.0, 0.1),
           ("leakage", "w1", 3.0, 1.0, None), ("leakage", "w2", 0.5, 1.0, None)]
    for order in (pts, pts[::-1]):
        s = compare.summarize(order)
        n, med, lo, hi, clo, chi = s["delay_rise"]
        assert n == 3 and med == pytest.approx(0.02) and (lo, hi) == pytest.approx((-0.1, 0.1)) and lo < hi
        assert (clo, chi) == pytest.approx((-0.1, 0.1))
        n, med, lo, hi, clo, chi = s["leakage"]
        assert (lo, hi) == pytest.approx((-0.5, 2.0)) and (clo, chi) == pytest.approx((-0.5, 2.0))


# ----------------------------------------------------------------------------- independent bench
CASES = REPO / "tests" / "cases" / "calib"


@pytest.fixture(scope="module")
def bench(results):
    """build/calib/independent.json as the report reads it (`make calib` made it)."""
    return compare.read_bench()


def test_independent_spec_asks_for_figures_only():
    """spec/calibration.yaml `independent` lists what to compute (cell, corner, figure), never a
    figure: no row holds any other key."""
    raw = yaml.safe_load(CALIB_SPEC.read_text())["independent"]
    assert raw and all(set(r) == set(independent.ROW_KEYS) for r in raw), raw
    assert independent.read_rows() == [{k: str(r[k]) for k in independent.ROW_KEYS} for r in raw]


def _first_row_line(lines):
    start = next(i for i, ln in enumerate(lines) if ln.startswith("independent:"))
    return next(i for i in range(start + 1, len(lines)) if lines[i].lstrip().startswith("- {"))


@pytest.mark.parametrize("damage,why", [
    ("value", "key 'value' is not one of cell, corner, figure (a figure of the bench is computed"),
    ("figure", "figure 'leakage' is not one of"),
    ("corner", "'nokit_corner' is not a corner"),
    ("cell", "'nokit__x_1' has no refcells/"),
    ("missing", "missing figure"),
    ("twice", "given twice"),
])
def test_independent_spec_errors_name_the_line(tmp_path, damage, why):
    """A row of spec/calibration.yaml `independent` with a typed `value`, an unknown figure, corner
    or cell, a missing key or a row given twice stops the bench (and the report) naming the file
    and line."""
    lines = CALIB_SPEC.read_text().splitlines(True)
    n = _first_row_line(lines)
    row = lines[n]
    if damage == "value":
        lines[n] = row.replace("}", ", value: +0.28}")
    elif damage == "figure":
        lines[n] = re.sub(r"figure: \w+", "figure: leakage", row)
    elif damage == "corner":
        lines[n] = re.sub(r"corner: \w+", "corner: nokit_corner", row)
    elif damage == "cell":
        lines[n] = re.sub(r"cell: \w+", "cell: nokit__x_1", row)
    elif damage == "missing":
        lines[n] = re.sub(r",\s*figure: \w+", "", row)
    else:
        lines.insert(n + 1, row)
    bad = tmp_path / "calibration.yaml"
    bad.write_text("".join(lines))
    with pytest.raises(independent.BenchError) as e:
        independent.read_rows(bad)
    line = n + 2 if damage == "twice" else n + 1
    assert str(e.value).startswith(f"{bad}:{line}:") and why in str(e.value), str(e.value)
    with pytest.raises(compare.CalibError) as e:
        compare.read_bench(BUILD / "calib" / "independent.json", bad)
    assert str(e.value).startswith(f"{bad}:{line}:"), str(e.value)


def _section(text):
    lines = text.splitlines()
    start = lines.index("## Independent bench")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("## ")), len(lines))
    return lines[start:end]


def test_report_quotes_the_bench(results, bench):
    """The committed report's section "Independent bench" is what compare.py writes from
    build/calib/independent.json: every row the spec asks for, with the bench's median and range
    as the bench gave them, its netlist, thresholds and points (our median within 0.2 points)."""
    old = _section(REPORT.read_text())
    new = compare.independent_section(results, bench)
    new = new[new.index("## Independent bench"):]
    hint = "regenerate: make calib-update && git add reports/calibration.md"
    assert len(old) == len(new), hint
    rows = 0
    for a, b in zip(new, old):
        if a.startswith("| sky130") or (a.startswith("| ") and not a.startswith("| cell") and "---" not in a):
            ca, cb = a.strip("|").split("|"), b.strip("|").split("|")
            assert ca[:-1] == cb[:-1], f"{hint}\n  new: {a}\n  old: {b}"
            x, y = float(NUM.findall(ca[-1])[0]), float(NUM.findall(cb[-1])[0])
            assert abs(x - y) <= 0.2, f"{hint}\n  new: {a}\n  old: {b}"
            rows += 1
        else:
            assert a == b, f"{hint}\n  new: {a}\n  old: {b}"
    assert rows == len(independent.read_rows()), f"{rows} table rows"
    for r in bench["rows"]:
        want = (f"| {r['cell']} | {r['corner']} | {r['figure']} | {r['n']} | {compare.fmt_pct(r['median'])} | "
                f"{compare.fmt_pct(r['min'])} .. {compare.fmt_pct(r['max'])} |")
        assert any(ln.startswith(want) for ln in old), want


BENCH_DAMAGES = ["missing", "not_json", "row_dropped", "stale_row", "median_typed", "point_garbled",
                 "no_points", "no_thresholds", "no_netlist_count", "no_runs"]


@pytest.mark.parametrize("damage", BENCH_DAMAGES)
def test_bench_output_garbled_fails(results, tmp_path, damage):
    """A missing, garbled, short or stale build/calib/independent.json stops the report naming the
    file; an undamaged copy passes."""
    doc = json.loads((BUILD / "calib" / "independent.json").read_text())
    path = tmp_path / "independent.json"
    path.write_text(json.dumps(doc))
    compare.read_bench(path)
    r0 = doc["rows"][0]
    if damage == "row_dropped":
        doc["rows"] = doc["rows"][1:]
    elif damage == "stale_row":
        doc["rows"].append(dict(r0, figure="transition_fall" if r0["figure"] != "transition_fall" else "delay_rise"))
    elif damage == "median_typed":
        r0["median"] += 0.01
    elif damage == "point_garbled":
        r0["points"][0]["model"] = "nan"
    elif damage == "no_points":
        r0["points"] = []
    elif damage == "no_thresholds":
        del r0["thresholds"]
    elif damage == "no_netlist_count":
        del r0["netlist"]["C"]
    elif damage == "no_runs":
        del doc["runs"]
    if damage == "missing":
        path.unlink()
    elif damage == "not_json":
        path.write_text(json.dumps(doc)[:-20])
    else:
        path.write_text(json.dumps(doc))
    with pytest.raises(compare.CalibError) as e:
        compare.read_bench(path)
    assert str(e.value).startswith(str(path)), str(e.value)


def _plan_point(row, i, j, netlist=None):
    p = independent.plan([{k: row[k] for k in independent.ROW_KEYS}], netlist)[0]
    arc = row["arcs"][0]
    pt, kit_v = next((pt, kv) for pt, kv in p["points"]
                     if f"{pt.arc['related']}->{pt.arc['output']}" == arc and (pt.i, pt.j) == (i, j))
    return p, pt, kit_v


def test_bench_point_is_reproduced(bench, tmp_path):
    """One point of the bench's output, re-run alone, gives the same figure; with a quarter of the
    time step its delay and transition move by less than 0.1 % (the step is fine enough)."""
    row = bench["rows"][0]
    kind = "delay" if row["figure"].startswith("delay") else "transition"
    p, pt, kit_v = _plan_point(row, 0, 0)
    got = independent.measure(pt, p["cdef"], p["sub"], p["pins"], p["th"], tmp_path / "a")
    want = next(q for q in row["points"] if (q["arc"], q["i"], q["j"]) == (row["arcs"][0], 0, 0))
    assert got[kind] == want["model"] and kit_v == want["kit"], (got, want)
    fine = independent.measure(pt, p["cdef"], p["sub"], p["pins"], p["th"], tmp_path / "b", step_scale=0.25)
    for k in ("delay", "transition"):
        assert abs(fine[k] / got[k] - 1) < 1e-3, (k, got, fine)


# the bench and yokechar on one extracted netlist: same models, ramps, loads and thresholds, so
# only the two deck writers and their time steps differ (seen: within 0.08 %)
SAME_NETLIST_TOL = 0.005


def test_bench_on_extracted_gives_ours(bench, tmp_path):
    """On the kit layout's extraction (the netlist ours is measured on) the bench gives our
    characterizer's figure at the first and last table points and one between of every row:
    the difference between the report's two columns is the netlist (schematic against extracted),
    not the bench."""
    for row in bench["rows"]:
        kit_cell = row["kit_cell"]
        pex = BUILD / "ref" / "kit" / kit_cell / "pex" / f"{kit_cell}.pex.spice"
        ours = liberty.Library(BUILD / "calib" / row["corner"] / f"{row['cell']}.lib")
        table = independent.FIGURES[row["figure"]][0]
        kind = "delay" if row["figure"].startswith("delay") else "transition"
        last = len(row["slews_ns"]) - 1, len(row["loads_pf"]) - 1
        for i, j in ((0, 0), (last[0] // 2, last[1] // 2), last):
            p, pt, _ = _plan_point(row, i, j, pex)
            assert p["counts"]["C"] > 0, f"{pex}: no C elements: not an extraction"
            got = independent.measure(pt, p["cdef"], p["sub"], p["pins"], p["th"], tmp_path / row["cell"])[kind]
            rel, out = row["arcs"][0].split("->")
            want = ours.arc_table(row["cell"], out, rel, table).values[i][j]
            assert same_netlist(got, want), (row["cell"], row["corner"], i, j, got, want)


def same_netlist(got, want):
    """The bench's figure on the extraction is ours within SAME_NETLIST_TOL (relative to ours)."""
    return abs(got / want - 1) <= SAME_NETLIST_TOL


@pytest.mark.parametrize("factor,ok", [(1 + 0.9 * SAME_NETLIST_TOL, True), (1 + 1.1 * SAME_NETLIST_TOL, False),
                                       (1 - 0.9 * SAME_NETLIST_TOL, True), (1 - 1.1 * SAME_NETLIST_TOL, False)])
def test_same_netlist_limit(factor, ok):
    """Just inside the cross-check's tolerance on either side passes, just past it fails."""
    assert same_netlist(0.123 * factor, 0.123) == ok


@pytest.mark.parametrize("rail,offset,ok", [
    (0.0, +0.999, True), (0.0, +1.001, False), (0.0, -0.999, True), (0.0, -1.001, False),
    (1.8, -0.999, True), (1.8, -1.001, False), (1.8, +0.999, True), (1.8, +1.001, False)])
def test_settled_limit(rail, offset, ok):
    """An output within SETTLE_FRAC x vdd of its rail has settled; just past it has not, on both
    sides of both rails."""
    vdd = 1.8
    assert independent.settled(rail + offset * independent.SETTLE_FRAC * vdd, rail, vdd) == ok


def _wave_point(out_rises=True, in_rises=False, vdd=1.8):
    corner = {"name": "c", "vdd": vdd, "model": "tt", "temp": 25.0}
    edge = {"related": "A", "output": "Y", "related_rises": in_rises, "output_rises": out_rises}
    return independent.Point("c", corner, edge, out_rises, 0, 0, 0.1, 0.01, 0.1, 0.1)


TH = {"in_rise": 50.0, "in_fall": 50.0, "out_rise": 50.0, "out_fall": 50.0, "slew_lower_rise": 20.0,
      "slew_upper_rise": 80.0, "slew_lower_fall": 20.0, "slew_upper_fall": 80.0, "derate": 1.0}


def _ramp(t, t0, t1, v0, v1):
    return [v0 if x <= t0 else v1 if x >= t1 else v0 + (v1 - v0) * (x - t0) / (t1 - t0) for x in t]


def test_waveform_figures_and_their_failures():
    """Delay and transition from waveforms, on ramps whose crossings are known; a glitch before the
    edge gives the last crossing; an output that does not start or end at its rails, or an input
    that never crosses, is an error naming the deck."""
    vdd = 1.8
    t = [k * 0.001 for k in range(3001)]
    vin = _ramp(t, 0.1, 0.2, vdd, 0.0)          # falls, 50 % at 0.15
    vout = _ramp(t, 0.5, 1.1, 0.0, vdd)         # rises: 50 % at 0.8, 20 % at 0.62, 80 % at 0.98
    f = independent.waveform_figures(t, vin, vout, _wave_point(), TH, "deck")
    assert f["delay"] == pytest.approx(0.65, abs=1e-9) and f["transition"] == pytest.approx(0.36, abs=1e-9)
    half = dict(TH, derate=0.5)
    f2 = independent.waveform_figures(t, vin, vout, _wave_point(), half, "deck")
    assert f2["transition"] == pytest.approx(0.72, abs=1e-9)
    glitch = [v + (0.6 * vdd if 0.3 <= x <= 0.35 else 0.0) for x, v in zip(t, vout)]
    assert independent.waveform_figures(t, vin, glitch, _wave_point(), TH, "deck")["delay"] == \
        pytest.approx(0.65, abs=1e-9)
    for bad_out, why in ((_ramp(t, 0.5, 1.1, 0.0, 0.8 * vdd), "ends at"),
                         (_ramp(t, 0.5, 1.1, 0.1 * vdd, vdd), "starts at")):
        with pytest.raises(independent.BenchError) as e:
            independent.waveform_figures(t, vin, bad_out, _wave_point(), TH, "deck")
        assert str(e.value).startswith("deck:") and why in str(e.value)
    with pytest.raises(independent.BenchError) as e:
        independent.waveform_figures(t, [vdd] * len(t), vout, _wave_point(), TH, "deck")
    assert "crosses 50 % 0 times" in str(e.value)


def test_bench_summary_is_median_least_largest():
    """independent.summary on unequal values in both orders: the median, the least and the largest,
    never the other way round."""
    vals = [0.3, -0.15, 0.19, 0.02, 0.35]
    for order in (vals, vals[::-1]):
        n, med, lo, hi = independent.summary(order)
        assert (n, med, lo, hi) == (5, 0.19, -0.15, 0.35)
    with pytest.raises(independent.BenchError):
        independent.summary([])


def test_netlist_reader_counts_parasitics():
    """The bench's netlist reader counts devices, those with diffusion areas, R and C elements
    (continuation lines joined), and the report names a netlist with any of them as not a
    schematic; a subckt that is missing or has no .ends is an error naming the file."""
    f = CASES / "parasitic.spice"
    _, pins, c = independent.kit_subckt(f, "case_pex")
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert c == {"devices": 2, "diffusion_geometry": 1, "R": 1, "C": 2, "other": 0}
    _, pins, c = independent.kit_subckt(f, "case_sch")
    assert pins == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert c == {"devices": 2, "diffusion_geometry": 0, "R": 0, "C": 0, "other": 0}
    net = dict(c, file="f", subckt="case_sch")
    assert compare.netlist_text(net).startswith("schematic:") and "no parasitics" in compare.netlist_text(net)
    for k in ("R", "C", "diffusion_geometry"):
        assert compare.netlist_text(dict(net, **{k: 1})).startswith("with parasitics:"), k
    for name, why in (("case_open", "has no .ends"), ("case_none", "no .subckt case_none")):
        with pytest.raises(independent.BenchError) as e:
            independent.kit_subckt(f, name)
        assert str(e.value).startswith(f"{f}:") and why in str(e.value)


def test_ramp_follows_the_liberty_thresholds(bench):
    """The bench reads its thresholds from the Liberty's header (a case library with 10-90 / 30-70 %
    slews, 40/60 % input and 45/55 % output thresholds and a slew derate of 0.5), and its ramp's
    time from rail to rail is index_1 x derate / (upper - lower) of the input's edge."""
    th = independent.thresholds(liberty.Library(CASES / "thresholds.lib"))
    assert th == {"in_rise": 40.0, "in_fall": 60.0, "out_rise": 45.0, "out_fall": 55.0, "slew_lower_rise": 10.0,
                  "slew_upper_rise": 90.0, "slew_lower_fall": 30.0, "slew_upper_fall": 70.0, "derate": 0.5}
    row = bench["rows"][0]
    p, pt, _ = _plan_point(row, 3, 0)
    text, t0, ramp = independent.deck(pt, p["cdef"], p["sub"], p["pins"], th)
    lo, hi = (10.0, 90.0) if pt.arc["related_rises"] else (30.0, 70.0)
    assert ramp == pytest.approx(pt.slew * 0.5 * 100 / (hi - lo))
    assert re.search(rf"PWL\(0 \S+ {t0:.6g}n \S+ {t0 + ramp:.9g}n ", text), text
    # and the kit's own (the bench's output): 20-80 %, 50 %, derate 1, as the report says
    assert row["thresholds"] == independent.thresholds(liberty.Library(
        pathlib.Path(row["kit_lib"].replace("$PDK_ROOT", str(independent.ngutil.PDK_ROOT)))))

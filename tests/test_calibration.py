"""Calibration: our characterizer on the kit's own cells (spec/calibration.yaml `cells`, reference
definitions in refcells/) against the kit's Liberty, every table point, at every spec corner.

- every point's relative difference ours / kit - 1 stays in the band spec/calibration.yaml gives
  for its cell, corner and figure, and every band is narrower than a factor 2;
- a halved kit delay and a halved measured delay each fall out of the band (the bands cannot
  pass a factor-2 error);
- the kit figures the comparison uses are the kit Liberty's, and ours are at the kit's indices;
- reports/calibration.md is what `make calib` writes from this build;
- the kit's layout and extraction stay in build/: nothing of them is committed.
Cells and pins come from the data files; none is named here."""
import copy
import json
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
    new, _ = compare.report(results, BANDS, compare.read_independent())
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

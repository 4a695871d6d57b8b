"""Report: reports/yokecells__c2_1.md equals what scripts/report/make_report.py writes from this
build (committed Liberty, sim gate result, extracted netlist, library LEF), and the cell meets
the targets of spec/yokecells.yaml (a miss is recorded in GAPS.md; the test stays as it is)."""
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, make

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import ngutil  # noqa: E402

CELL = "yokecells__c2_1"
REPORT = REPO / "reports" / f"{CELL}.md"
MAKE_REPORT = REPO / "scripts" / "report" / "make_report.py"
GATE = REPO / "scripts" / "sim" / "sim_gate.py"
SPEC = REPO / "spec" / "yokecells.yaml"
PEX = BUILD / "cells" / CELL / "pex" / f"{CELL}.pex.spice"
LEF = BUILD / "lib" / "yokecells.lef"
SIM_JSON = BUILD / "sim" / CELL / "sim.json"
LIBS = [REPO / "lib" / f"yokecells__{c}.lib" for c in ("tt_025C_1v80", "ss_100C_1v60")]
ROW = re.compile(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([A-Za-z0-9_\-]+)\s*\|\s*([-+0-9.eE]+)\s*\|")


def figures(text):
    return {(m.group(1), m.group(2)): float(m.group(3))
            for m in (ROW.match(ln) for ln in text.splitlines()) if m}


@pytest.fixture(scope="module")
def inputs(kit):
    make(str(PEX.relative_to(REPO)), str(LEF.relative_to(REPO)))
    for lib in LIBS:
        assert lib.is_file(), f"{lib} is not committed yet"
    # the sim gate's swing file: rerun unless it is newer than its netlist and the model
    model = BUILD / "cells" / CELL / f"{CELL}.v"
    make(str(model.relative_to(REPO)))
    stale = (not SIM_JSON.exists() or SIM_JSON.stat().st_mtime < max(PEX.stat().st_mtime, model.stat().st_mtime)
             or json.loads(SIM_JSON.read_text()).get("netlist") != str(PEX))
    if stale:
        p = subprocess.run([sys.executable, str(GATE), "--cell", CELL, "--netlist", str(PEX), "--out", str(SIM_JSON),
                            "--workdir", str(BUILD / "sim" / CELL / "run")],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        assert p.returncode == 0, p.stdout
    return True


@pytest.fixture(scope="module")
def regenerated(inputs):
    out = BUILD / "report" / CELL / f"{CELL}.md"
    if out.exists():
        out.unlink()
    args = [sys.executable, str(MAKE_REPORT), "--cell", CELL, "--sim-json", str(SIM_JSON), "--netlist", str(PEX),
            "--lef", str(LEF), "--workdir", str(BUILD / "report" / CELL / "run"), "--out", str(out)]
    for lib in LIBS:
        args += ["--lib", str(lib)]
    p = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    return out.read_text()


def test_report_is_regenerated(regenerated):
    assert REPORT.is_file(), f"{REPORT} missing: run scripts/report/make_report.py and commit it"
    committed = REPORT.read_text()
    new, old = figures(regenerated), figures(committed)
    assert len(new) >= 20
    hint = f"regenerate: python3 scripts/report/make_report.py && git add {REPORT.relative_to(REPO)}"
    assert set(new) == set(old), f"figures differ: {set(new) ^ set(old)}; {hint}"
    off = {k: (old[k], new[k]) for k in new if abs(new[k] - old[k]) > max(1e-3 * abs(new[k]), 1e-4)}
    assert not off, f"committed report is stale {off}; {hint}"
    # the stated points and sources are part of the report too
    strip = [ln for ln in regenerated.splitlines() if not ROW.match(ln)]
    assert strip == [ln for ln in committed.splitlines() if not ROW.match(ln)], hint


def test_report_has_every_figure(regenerated):
    f = figures(regenerated)
    corners = ("tt_025C_1v80", "ss_100C_1v60")
    need = [("area_sites", "all")]
    for c in corners:
        need += [(f"delay_{p}_q_{e}", c) for p in "ab" for e in ("rise", "fall")]
        need += [("energy_cycle", c), ("leakage", c), ("swing_high", c), ("swing_low", c)]
    need += [("rise_fall_ratio_a", corners[0]), ("rise_fall_ratio_b", corners[0]),
             ("ab_skew_rise", corners[0]), ("ab_skew_fall", corners[0])]
    assert not [k for k in need if k not in f], [k for k in need if k not in f]
    assert f[("area_sites", "all")] == round(f[("area_sites", "all")]), "width is not whole sites"
    sim = json.loads(SIM_JSON.read_text())
    for c in corners:
        assert f[("swing_high", c)] == pytest.approx(sim["corners"][c]["high_v"], abs=1e-4)
        assert f[("swing_low", c)] == pytest.approx(sim["corners"][c]["low_v"], abs=1e-4)
        assert 0 < f[("energy_cycle", c)] < 1.0 and 0 < f[("leakage", c)]


def test_targets_met(regenerated):
    """Targets fixed by design. A miss fails here and is recorded in GAPS.md (never loosened)."""
    t = ngutil.read_spec(SPEC)["targets"][CELL]
    f = figures(regenerated)
    lo, hi = t["rise_fall_ratio"]
    tt = "tt_025C_1v80"
    misses = []
    for p in "ab":
        r = f[(f"rise_fall_ratio_{p}", tt)]
        if not lo <= r <= hi:
            misses.append(f"rise/fall ratio {p.upper()}->Q {r} not in [{lo}, {hi}]")
    for e in ("rise", "fall"):
        s = f[(f"ab_skew_{e}", tt)]
        if s > t["ab_skew_max"]:
            misses.append(f"A/B skew ({e}) {s} > {t['ab_skew_max']}")
    for c in ("tt_025C_1v80", "ss_100C_1v60"):
        vdd = float(ngutil.read_spec(SPEC)["corners"][c]["vdd"])
        if vdd - f[("swing_high", c)] > t["swing_margin_v"] or f[("swing_low", c)] > t["swing_margin_v"]:
            misses.append(f"swing at {c}")
    assert not misses, "; ".join(misses) + " (record in GAPS.md)"


def test_report_bad_input(tmp_path):
    out = tmp_path / "r.md"
    others = []
    for opt, name in (("--sim-json", "sim.json"), ("--netlist", "c.spice"), ("--lef", "c.lef")):
        (tmp_path / name).write_text("\n")
        others += [opt, str(tmp_path / name)]
    p = subprocess.run([sys.executable, str(MAKE_REPORT), "--lib", str(tmp_path / "none.lib"), "--out", str(out)]
                       + others, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and "none.lib" in p.stdout and not out.exists()
    bad = tmp_path / "yokecells__tt_025C_1v80.lib"
    bad.write_text('library (x) {\n  cell (y) {\n    area : 1\n  }\n}\n')   # missing ';'
    p = subprocess.run([sys.executable, str(MAKE_REPORT), "--lib", str(bad), "--out", str(out)] + others,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and f"{bad}:" in p.stdout and not out.exists(), p.stdout

"""Gate: the block router can reach every signal pin of every cell.

`make pin-access-<cell>` runs OpenROAD's own pin_access (ORFS sky130hd technology LEF and
tracks) on one R0 and one MX instance of the cell's LEF macro and asks for 3 access points
pairwise apart on every signal pin (scripts/signoff/gates.py, `pin_access`). Around it: the
limit on probe LEFs of our own (tests/cases/pin_access/) at 3 and at 2, the generator's escape
rule measured against the OpenROAD on this machine, a pin boxed in by an OBS that must fail on
every cell, a kit cell as the passing control, and reports that are missing, garbled or short.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, KIT, REPO, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402
import lefcheck  # noqa: E402

CASES = REPO / "tests" / "cases" / "pin_access"
OUT = BUILD / "test" / "pin_access"
PLATFORM_LEF = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lef"


def fresh(name):
    d = OUT / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def signal_pins(lef, macro):
    return [p for p, v in lefcheck.parse_lef(lef)[macro]["pins"].items() if v["use"] not in ("POWER", "GROUND")]


@pytest.mark.parametrize("cell", CELLS)
def test_pin_access(views, cell):
    text = run_gate("pin-access", cell, "pin_access.txt")
    rows = re.findall(r"^(R0|MX) (\S+) access_points=(\d+) apart=(\d+)$", text, re.M)
    lef = BUILD / "cells" / cell / f"{cell}.lef"
    pins = signal_pins(lef, cell)
    assert sorted((o, p) for o, p, _, _ in rows) == sorted((o, p) for o in ("R0", "MX") for p in pins), text
    assert all(int(a) >= gates.PIN_ACCESS_MIN for _, _, _, a in rows), text


def test_library_lef_is_the_gated_cell_lefs(views):
    """The shipped library LEF holds exactly the cells' macros, each as the LEF the gate ran on."""
    lib = lefcheck.parse_lef(BUILD / "lib" / "yokecells.lef")
    assert sorted(lib) == sorted(CELLS)

    def body(path, macro):
        text = pathlib.Path(path).read_text()
        return re.search(rf"^MACRO {macro}\n.*?^END {macro}\n", text, re.M | re.S).group(0)
    for c in CELLS:
        assert body(BUILD / "lib" / "yokecells.lef", c) == body(BUILD / "cells" / c / f"{c}.lef", c), c


# ------------------------------------------------------------------------- the limit, both sides
def test_three_apart_passes():
    """A 0.35 pad: its ends and centre are 0.09 apart, 3 access points apart in R0 and MX."""
    r = gates.pin_access("probe", str(fresh("pad_0350")), lef=str(CASES / "pad_0350.lef"))
    print(r.text())
    assert r.ok, r.text()
    assert r.data["rows"] == [("R0", "A", r.data["rows"][0][2], 3), ("MX", "A", r.data["rows"][1][2], 3)]


def test_two_apart_fails():
    """A 0.34 pad: its points are 0.085 apart (half the li1 width: one point), 2 apart: fails."""
    r = gates.pin_access("probe", str(fresh("pad_0340")), lef=str(CASES / "pad_0340.lef"))
    print(r.text())
    assert not r.ok
    assert [row[3] for row in r.data["rows"]] == [2, 2]
    assert any("pin A" in p and "2 apart" in p for p in r.problems)


def test_generator_escape_matches_openroad():
    """The generator keeps an access point only with a met1 escape of kAccessEscape (rules.hpp);
    OpenROAD here must agree: a bar m1.2 beyond that reach keeps the one point, 0.005 nearer
    loses it."""
    rules = (REPO / "gen" / "src" / "rules.hpp").read_text()
    reach = int(re.search(r"kAccessEscape = (\d+);", rules).group(1)) * 0.005
    m12 = int(re.search(r"m1_2 = (\d+);", rules).group(1)) * 0.005
    assert round(reach + m12, 3) == 0.630      # the probe LEFs' bar distance
    kept = gates.pin_access_run(str(CASES / "escape_0630.lef"), "probe", "R0", str(fresh("escape_0630")))
    lost = gates.pin_access_run(str(CASES / "escape_0625.lef"), "probe", "R0", str(fresh("escape_0625")))
    assert len(kept["access_points"]["A"]) == 1, kept
    assert lost["access_points"]["A"] == [], lost


# ------------------------------------------------------------------------- damage and control
def boxed_in(lef, macro, out):
    """A copy of `lef` with a met1 OBS over the smallest signal pin of `macro` (0.05 beyond its
    box): no via pad can land on it. Returns (copy, pin)."""
    m = lefcheck.parse_lef(lef)[macro]
    best = None
    for name in signal_pins(lef, macro):
        rs = [r for _, r, _ in m["pins"][name]["rects"]]
        box = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs), max(r[3] for r in rs))
        area = (box[2] - box[0]) * (box[3] - box[1])
        if best is None or area < best[0]:
            best = (area, name, box)
    _, pin, (x1, y1, x2, y2) = best
    text = pathlib.Path(lef).read_text()
    obs = f"      LAYER met1 ;\n        RECT {x1 - 0.05:.3f} {y1 - 0.05:.3f} {x2 + 0.05:.3f} {y2 + 0.05:.3f} ;\n"
    end = f"END {macro}\n"
    body = text[:text.index(end)]
    if "\n  OBS\n" in body[body.index(f"MACRO {macro}"):]:
        i = body.rindex("\n  END\n")
        body = body[:i + 1] + obs + body[i + 1:]
    else:
        body += "  OBS\n" + obs + "  END\n"
    out.write_text(body + text[text.index(end):])
    return out, pin


@pytest.mark.parametrize("cell", CELLS)
def test_pin_boxed_in_by_obs_fails(views, cell):
    d = fresh(f"boxed_{cell}")
    lef, pin = boxed_in(BUILD / "cells" / cell / f"{cell}.lef", cell, d / f"{cell}.lef")
    r = gates.pin_access(cell, str(d), lef=str(lef))
    print(r.text())
    assert not r.ok
    assert any(f"pin {pin}: 0 access points" in p for p in r.problems), r.problems


def test_kit_cell_passes(kit):
    """Control: the kit's maj3_1 (ORFS's merged kit LEF) meets the limit in R0 and MX."""
    r = gates.pin_access("sky130_fd_sc_hd__maj3_1", str(fresh("kit_maj3_1")),
                         lef=str(PLATFORM_LEF / "sky130_fd_sc_hd_merged.lef"))
    print(r.text())
    assert r.ok, r.text()


# Kit cells short of the limit (docs/signoff.md names them): per cell its rows (orientation, pin,
# access points, points apart) as OpenROAD gives them.
KIT_SHORT = {
    "sky130_fd_sc_hd__inv_1": [("MX", "A", 16, 2), ("MX", "Y", 6, 3), ("R0", "A", 16, 2), ("R0", "Y", 6, 3)],
    "sky130_fd_sc_hd__nand2_1": [("MX", "A", 16, 2), ("MX", "B", 6, 3), ("MX", "Y", 6, 3),
                                 ("R0", "A", 16, 2), ("R0", "B", 6, 3), ("R0", "Y", 6, 3)],
    "sky130_fd_sc_hd__and2_1": [("MX", "A", 3, 3), ("MX", "B", 16, 2), ("MX", "X", 6, 3),
                                ("R0", "A", 3, 3), ("R0", "B", 16, 2), ("R0", "X", 6, 3)],
}


@pytest.mark.parametrize("kit_cell", sorted(KIT_SHORT))
def test_kit_cell_is_short_of_the_limit(kit, kit_cell):
    """The kit's inv_1 A (a 0.33 x 0.24 pad), nand2_1 A and and2_1 B: OpenROAD keeps 16 points on
    each, only 2 of them apart. The gate asks more than these kit cells give (OpenROAD itself
    notes the pins as short)."""
    r = gates.pin_access(kit_cell, str(fresh(f"kit_{kit_cell.rsplit('__', 1)[-1]}")),
                         lef=str(PLATFORM_LEF / "sky130_fd_sc_hd_merged.lef"))
    print(r.text())
    assert not r.ok
    assert sorted(r.data["rows"]) == KIT_SHORT[kit_cell]


# ------------------------------------------------------------------------- reports
def report(orient, pins, widths=None):
    return {"macro": "probe", "orient": orient, "error": "", "signal_pins": list(pins), "dbu": 1000,
            "layer_width": widths or {"li1": 170}, "access_points": pins}


THREE = [[0, 0, "li1"], [90, 0, "li1"], [180, 0, "li1"]]
TWO = [[0, 0, "li1"], [85, 0, "li1"], [180, 0, "li1"]]


@pytest.mark.parametrize("r0,mx", [(THREE, TWO), (TWO, THREE)])
def test_least_orientation_decides(r0, mx):
    """3 apart in one orientation and 2 in the other fails, whichever is which."""
    rows, bad = gates.pin_access_verdict({"R0": report("R0", {"A": r0}), "MX": report("MX", {"A": mx})}, ["A"])
    assert bad and {row[0]: row[3] for row in rows} == {"R0": 3 if r0 is THREE else 2, "MX": 3 if mx is THREE else 2}


@pytest.mark.parametrize("order", [0, 1])
def test_least_pin_decides(order):
    pins = {"A": THREE, "B": TWO} if order == 0 else {"A": TWO, "B": THREE}
    rows, bad = gates.pin_access_verdict({o: report(o, pins) for o in ("R0", "MX")}, ["A", "B"])
    weak = "B" if order == 0 else "A"
    assert [p for p in bad] == [f"{o} pin {weak}: 3 access points, 2 apart (3 wanted)" for o in ("R0", "MX")]


def test_apart_is_order_free():
    pts = [[0, 0, "li1"], [86, 0, "li1"], [40, 0, "li1"], [172, 0, "li1"]]
    for p in (pts, pts[::-1]):
        assert gates.access_apart(p, {"li1": 170}) == 3


def test_clean_reports_pass():
    rows, bad = gates.pin_access_verdict({o: report(o, {"A": THREE}) for o in ("R0", "MX")}, ["A"])
    assert bad == [] and [r[3] for r in rows] == [3, 3]


def test_missing_orientation_fails():
    _, bad = gates.pin_access_verdict({"R0": report("R0", {"A": THREE})}, ["A"])
    assert "MX: no pin access report" in bad


def test_report_short_of_a_pin_fails():
    """The LEF has A and B; a report that lists only A (and no points on B) fails."""
    _, bad = gates.pin_access_verdict({o: report(o, {"A": THREE}) for o in ("R0", "MX")}, ["A", "B"])
    assert any("lists signal pins ['A']" in p for p in bad) and any("pin B: 0 access points" in p for p in bad)


def test_stopped_run_fails():
    """pin_access stopped (DRT-0073) is a failure even where points were kept."""
    reps = {o: dict(report(o, {"A": THREE}), error="DRT-0073") for o in ("R0", "MX")}
    _, bad = gates.pin_access_verdict(reps, ["A"])
    assert "R0: pin_access stopped with DRT-0073" in bad


@pytest.mark.parametrize("damage", ["missing", "not json", "no access_points", "bad point", "other macro"])
def test_unreadable_report_is_an_error(tmp_path, damage):
    path = tmp_path / "R0.json"
    good = report("R0", {"A": THREE})
    if damage == "not json":
        path.write_text('{"macro": "probe", "orient": ')
    elif damage == "no access_points":
        path.write_text(json.dumps({k: v for k, v in good.items() if k != "access_points"}))
    elif damage == "bad point":
        path.write_text(json.dumps(dict(good, access_points={"A": [[0, 0, "met9"]]})))
    elif damage == "other macro":
        path.write_text(json.dumps(dict(good, macro="other")))
    with pytest.raises(RuntimeError, match=str(path)):
        gates.read_pin_access(str(path), "probe", "R0")


def test_missing_openroad_fails(tmp_path):
    """Without openroad on PATH the gate fails (exit 1, no PASS), it does not pass."""
    env = dict(os.environ, PATH="/usr/bin:/bin")
    if shutil.which("openroad", path=env["PATH"]):
        pytest.fail("openroad is in /usr/bin or /bin: this test cannot hide it")
    d = tmp_path / "out"
    shutil.copy(CASES / "pad_0350.lef", tmp_path / "probe.lef")
    d.mkdir()
    shutil.copy(CASES / "pad_0350.lef", d / "probe.lef")
    p = subprocess.run([sys.executable, str(REPO / "scripts" / "signoff" / "gates.py"), "pin-access", "probe",
                        str(tmp_path / "probe.mag"), str(d)], env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(p.stdout)
    assert p.returncode != 0 and "PASS" not in p.stdout
    assert not (d / "signoff" / "pin_access.txt").exists()


def test_missing_lef_fails(tmp_path):
    r = gates.pin_access("probe", str(tmp_path), lef=str(tmp_path / "none.lef"))
    assert not r.ok and "missing" in r.problems[0]

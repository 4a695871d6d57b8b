"""resim: an ngspice bench written apart from the characterizer (ideal PWL ramps sized by the
20-80 definition, Python measurements on printed waveforms) re-measures the committed Liberty
and the per-cell report; deliberately wrong Liberty copies (5.5 % off, one delay halved, a
factor 2, swapped rise/fall, swapped sense, min for max) are caught."""
import json
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, make

sys.path.insert(0, str(REPO / "scripts" / "resim"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import libedit  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

CELL = "yokecells__c2_1"
RESIM = REPO / "scripts" / "resim" / "resim.py"
PEX = BUILD / "cells" / CELL / "pex" / f"{CELL}.pex.spice"
MAG = BUILD / "cells" / CELL / f"{CELL}.mag"
TT = REPO / "lib" / "yokecells__tt_025C_1v80.lib"
SS = REPO / "lib" / "yokecells__ss_100C_1v60.lib"
REPORT = REPO / "reports" / f"{CELL}.md"
WORK = BUILD / "resim" / CELL
CACHE = WORK / "cache"
DAMAGE_HALVED = BUILD / "damage" / "damage_liberty_halved"
SPEC = ngutil.read_spec(REPO / "spec" / "yokecells.yaml")
S = SPEC["characterization"]["slew_index_ns"]
L = SPEC["characterization"]["load_index_pf"]


def resim(*args, tag="run"):
    return subprocess.run([sys.executable, str(RESIM), "--netlist", str(PEX), "--cell", CELL, "--mag", str(MAG),
                           "--workdir", str(WORK / tag), "--cache", str(CACHE), *map(str, args)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def pex(kit):
    make(str(PEX.relative_to(REPO)), str(MAG.relative_to(REPO)))
    # waveforms of an older netlist are never reused: the cache key holds the deck text,
    # which includes the netlist, but keep the folder small
    if CACHE.exists():
        shutil.rmtree(CACHE)
    return PEX


@pytest.fixture(scope="module")
def tt_run(pex):
    assert TT.is_file(), f"{TT} is not committed yet"
    out = WORK / "tt.json"
    p = resim("--lib", TT, "--out", out, tag="tt")
    print(p.stdout[-5000:])
    return p, json.loads(out.read_text()) if out.exists() else None


def bench_delay(res, pin, edge, i, j):
    arcs = res["libs"][str(TT)]["arcs"]
    a = [x for x in arcs if x["pin"] == pin and x["edge"] == edge and x["slew"] == S[i] and x["load"] == L[j]]
    assert len(a) == 1
    return a[0]["meas"]["delay"]


def test_resim_tt_liberty(tt_run):
    p, res = tt_run
    assert p.returncode == 0, p.stdout[-5000:]
    assert res["checks"] > 150 and not res["failures"]


def test_resim_ss_liberty(pex):
    assert SS.is_file(), f"{SS} is not committed yet"
    p = resim("--lib", SS, tag="ss")
    assert p.returncode == 0, p.stdout[-5000:]


def test_resim_report(pex):
    assert REPORT.is_file(), f"{REPORT} is not committed yet"
    p = resim("--report", REPORT, "--mag", MAG, "-v", tag="report")
    print(p.stdout[-5000:])
    assert p.returncode == 0, p.stdout[-5000:]
    # every figure of the report's table was re-measured (area, delays, energy, leakage, swing,
    # ratio, skew)
    figs = re.findall(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([\w\-]+)", REPORT.read_text(), re.M)
    ok_lines = [ln for ln in p.stdout.splitlines() if ln.startswith("ok ")]
    for key, corner in figs:
        want = {"area_sites": " sites, .mag FIXED_BBOX gives", "area_um2": " um^2, .mag FIXED_BBOX gives"}.get(
            key, f" {key} {corner}: report ")
        assert any(want in ln for ln in ok_lines), f"figure {key} at {corner} was not re-measured"


def run_copy(tmp_path, lib, tag):
    return resim("--lib", lib, tag=tag)


@pytest.mark.parametrize("factor", [1.055, 0.945])
def test_arc_5p5_percent_off_fails(tt_run, tmp_path, factor):
    """The re-simulated A->Q rise at the reference point set 5.5 % off the bench value."""
    _, res = tt_run
    d = bench_delay(res, "A", "rise", 3, 4)
    bad = tmp_path / TT.name
    libedit.edit_entry(TT, bad, CELL, "A", "cell_rise", 3, 4, lambda v: d * factor)
    p = run_copy(tmp_path, bad, "off5p5")
    assert p.returncode == 1, p.stdout[-3000:]
    assert re.search(r"FAIL .*A->Q cell_rise at slew 0\.122474 load 0\.0110852", p.stdout), p.stdout[-3000:]


def test_arc_4p5_percent_off_passes(tt_run, tmp_path):
    """Inside the tolerance (5 %): the same edit at 4.5 % is accepted (the check is not blind)."""
    _, res = tt_run
    d = bench_delay(res, "A", "rise", 3, 4)
    ok = tmp_path / TT.name
    libedit.edit_entry(TT, ok, CELL, "A", "cell_rise", 3, 4, lambda v: d * 1.045)
    p = run_copy(tmp_path, ok, "off4p5")
    assert p.returncode == 0, p.stdout[-3000:]


def halved_copies(tmp_path):
    """The characterizer's damaged copy when it exists, else our own: one delay halved at
    table corners and inside, on each arc and edge."""
    own = list(DAMAGE_HALVED.glob("**/*tt_025C_1v80*.lib")) if DAMAGE_HALVED.exists() else []
    out = [(f"their {p.name}", p) for p in own]
    for n, (pin, table, i, j) in enumerate([("A", "cell_rise", 0, 0), ("A", "cell_fall", 6, 6),
                                            ("B", "cell_rise", 0, 6), ("B", "cell_fall", 6, 0),
                                            ("A", "cell_fall", 2, 5), ("B", "cell_rise", 4, 1)]):
        dst = tmp_path / f"h{n}" / TT.name
        libedit.edit_entry(TT, dst, CELL, pin, table, i, j, lambda v: v / 2)
        out.append((f"{pin}->Q {table}[{i},{j}] halved", dst))
    return out


def test_damage_liberty_halved_fails(tt_run, tmp_path):
    for name, lib in halved_copies(tmp_path):
        p = run_copy(tmp_path, lib, "halved")
        assert p.returncode == 1, f"{name} passed resim:\n{p.stdout[-2000:]}"


def _capacitance_x2(src, dst):
    v = liberty.Library(src).pin_cap(CELL, "A", "capacitance")
    libedit.set_attr(src, dst, CELL, [("pin", "A")], "capacitance", f"{2 * v:.7f}")


def _leak_total(src, dst, how):
    total, states = liberty.Library(src).leakage(CELL)
    v = {"x2": 2 * total, "min": min(states.values()), "max": max(states.values())}[how]
    libedit.set_attr(src, dst, CELL, [], "cell_leakage_power", f"{v:.7g}")


def _leak_state_x2(src, dst):
    lib = liberty.Library(src)
    lp = lib.cell(CELL).sub("leakage_power")[0]
    lines = pathlib.Path(src).read_text().split("\n")
    for i in range(lp.line - 1, len(lines)):
        if re.search(r"\bvalue\s*:", lines[i]):
            lines[i] = re.sub(r"(\bvalue\s*:\s*)([-+0-9.eE]+)", lambda m: m.group(1) + f"{2 * float(m.group(2)):.7g}",
                              lines[i], count=1)
            break
    ngutil.atomic_write(dst, "\n".join(lines))


def _cap_attr(src, dst, pin, attr, factor):
    v = liberty.Library(src).pin_cap(CELL, pin, attr)
    libedit.set_attr(src, dst, CELL, [("pin", pin)], attr, f"{factor * v:.10f}")


def _area_x2(src, dst):
    v = float(liberty.Library(src).cell(CELL).attrs["area"])
    libedit.set_attr(src, dst, CELL, [], "area", f"{2 * v:.10f}")


def _max_transition(src, dst, pin, factor):
    v = float(liberty.Library(src).pin_attr(CELL, pin, "max_transition"))
    libedit.set_attr(src, dst, CELL, [("pin", pin)], "max_transition", f"{factor * v:.10f}")


DAMAGES = {
    # entry types beside the diagonal arcs: each pin capacitance, area, limits, and power
    # entries off the re-simulated diagonal
    "rise_capacitance x2": lambda s, d: _cap_attr(s, d, "B", "rise_capacitance", 2.0),
    "fall_capacitance x0.5": lambda s, d: _cap_attr(s, d, "A", "fall_capacitance", 0.5),
    "area x2": _area_x2,
    "max_transition A x0.5": lambda s, d: _max_transition(s, d, "A", 0.5),
    "max_transition Q x2": lambda s, d: _max_transition(s, d, "Q", 2.0),
    "rise_power off-diagonal x0.5": lambda s, d: libedit.edit_entry(s, d, CELL, "A", "rise_power", 2, 5,
                                                                    lambda v: v / 2),
    "fall_power off-diagonal x2": lambda s, d: libedit.edit_entry(s, d, CELL, "B", "fall_power", 5, 1,
                                                                  lambda v: 2 * v),
    "cell_rise x2": lambda s, d: libedit.scale_table(s, d, CELL, "A", "cell_rise", 2.0),
    "cell_fall x0.5": lambda s, d: libedit.scale_table(s, d, CELL, "B", "cell_fall", 0.5),
    "rise_transition x2": lambda s, d: libedit.scale_table(s, d, CELL, "A", "rise_transition", 2.0),
    "fall_transition x0.5": lambda s, d: libedit.scale_table(s, d, CELL, "B", "fall_transition", 0.5),
    "rise_power x2": lambda s, d: libedit.scale_table(s, d, CELL, "A", "rise_power", 2.0),
    "fall_power x2": lambda s, d: libedit.scale_table(s, d, CELL, "B", "fall_power", 2.0),
    "capacitance x2": _capacitance_x2,
    "leakage state x2": _leak_state_x2,
    "cell_leakage_power x2": lambda s, d: _leak_total(s, d, "x2"),
    "cell_leakage_power min of states": lambda s, d: _leak_total(s, d, "min"),
    "cell_leakage_power max of states": lambda s, d: _leak_total(s, d, "max"),
    "max_capacitance min load": lambda s, d: libedit.set_attr(s, d, CELL, [("pin", "Q")], "max_capacitance",
                                                              f"{L[0]}"),
    "swapped cell_rise/cell_fall": lambda s, d: libedit.swap_tables(s, d, CELL, "A", "cell_rise", "cell_fall"),
    "swapped transitions": lambda s, d: libedit.swap_tables(s, d, CELL, "B", "rise_transition", "fall_transition"),
    "swapped rise/fall power": lambda s, d: libedit.swap_tables(s, d, CELL, "A", "rise_power", "fall_power"),
    "swapped sense": lambda s, d: libedit.set_attr(s, d, CELL, [("pin", "Q"), ("timing", "B")], "timing_sense",
                                                   '"negative_unate"'),
}


@pytest.mark.parametrize("damage", sorted(DAMAGES))
def test_damaged_liberty_fails(tt_run, tmp_path, damage):
    bad = tmp_path / TT.name
    DAMAGES[damage](TT, bad)
    assert bad.read_text() != TT.read_text()
    p = run_copy(tmp_path, bad, "damaged")
    assert p.returncode == 1, f"{damage} passed resim:\n{p.stdout[-2000:]}"


def test_damaged_report_fails(pex, tmp_path):
    """A report figure with rise and fall swapped, or one doubled (energy, area), is caught."""
    assert REPORT.is_file(), f"{REPORT} is not committed yet"
    text = REPORT.read_text()
    rise = re.search(r"^\|\s*`delay_a_q_rise`\s*\|\s*tt_025C_1v80\s*\|\s*([0-9.]+)", text, re.M)
    fall = re.search(r"^\|\s*`delay_a_q_fall`\s*\|\s*tt_025C_1v80\s*\|\s*([0-9.]+)", text, re.M)
    assert rise and fall and rise.start() < fall.start()
    swapped = text[:rise.start(1)] + fall.group(1) + text[rise.end(1):fall.start(1)] + rise.group(1) + text[fall.end(1):]
    energy = re.search(r"^\|\s*`energy_cycle`\s*\|\s*ss_100C_1v60\s*\|\s*([0-9.eE+-]+)", text, re.M)
    doubled = text[:energy.start(1)] + f"{2 * float(energy.group(1)):.4g}" + text[energy.end(1):]
    area = re.search(r"^\|\s*`area_um2`\s*\|\s*all\s*\|\s*([0-9.eE+-]+)", text, re.M)
    area_x2 = text[:area.start(1)] + f"{2 * float(area.group(1)):.6g}" + text[area.end(1):]
    for name, t in (("swapped", swapped), ("doubled", doubled), ("area_x2", area_x2)):
        bad = tmp_path / f"{name}.md"
        bad.write_text(t)
        p = resim("--report", bad, tag="report_damaged")
        assert p.returncode == 1, f"{name} report passed:\n{p.stdout[-2000:]}"


def test_resim_bad_input(tmp_path):
    p = resim("--lib", tmp_path / "missing.lib", tag="bad")
    assert p.returncode == 2 and "missing.lib" in p.stdout
    bad = tmp_path / "yokecells__tt_025C_1v80.lib"
    bad.write_text('library (x) {\n  time_unit : "1ns" ;\n  cell (yokecells__c2_1) {\n    area 1 ;\n  }\n}\n')
    p = resim("--lib", bad, tag="bad")
    assert p.returncode == 2 and f"{bad}:4" in p.stdout, p.stdout

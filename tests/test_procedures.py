"""Kind procedures (scripts/sim/procedures.py) for every (cell, procedure) pair the registry and
the library's definitions give: each ran at every corner of its section with the definition's
parameters; a corner that fails is a GAPS.md row with its measured figure and a GAPS row whose
corner now passes is stale (both fail here); each procedure fails just past its limit and passes
just inside it."""
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, REPO, SPEC, cell_def, make

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import procedures  # noqa: E402

PROC = REPO / "scripts" / "sim" / "procedures.py"
GAPS = REPO / "GAPS.md"
PAIRS = procedures.pairs(CELLS, cell_def)
# a GAPS.md row of a procedure: | <cell> | `<procedure>` at `<corner>` | target | measured | test |
GAP_ROW = re.compile(r"^\|\s*(\S+)\s*\|\s*`(\w+)` at `(\w+)`\s*\|")


def gap_rows():
    rows = {}
    for ln in GAPS.read_text().splitlines():
        m = GAP_ROW.match(ln)
        if m:
            rows[m.groups()] = ln
    return rows


_results = {}


def result(cell):
    """build/sim/<cell>/procedures.json from `make procedures-<cell>` (once per session)."""
    if cell not in _results:
        make(f"procedures-{cell}")
        f = BUILD / "sim" / cell / "procedures.json"
        assert f.is_file(), f"make procedures-{cell} wrote no {f}"
        _results[cell] = json.loads(f.read_text())
    return _results[cell]


def run(cell, tag, *args, netlist=None):
    d = BUILD / "sim" / cell / "proc_cases" / tag
    out = d / "procedures.json"
    if out.exists():
        out.unlink()
    cmd = [sys.executable, str(PROC), "--cell", cell, "--workdir", str(d / "run"), "--out", str(out), *args]
    if netlist:
        cmd += ["--netlist", str(netlist)]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(p.stdout[-3000:])
    return p, (json.loads(out.read_text()) if out.exists() else None)


def pex(cell):
    return BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"


def weak_netlist(cell, tag, ohms):
    """The extracted netlist with every output whose value is 1 reached through a series
    resistor (a weak device): the port keeps its name, what drove it now drives <port>_int."""
    c = cell_def(cell)
    ones = [o for o, v in zip(c.outputs, c.outputs_of((), ())) if v]
    lines = pex(cell).read_text().splitlines()
    sub = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    ends = max(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    for k in range(sub + 1, ends):
        t = lines[k].split()
        if t and not t[0].startswith("*"):
            lines[k] = " ".join(f"{x}_int" if x in ones else x for x in t)
    for o in ones:
        lines.insert(ends, f"RWEAK_{o} {o} {o}_int {ohms:g}")
    out = BUILD / "sim" / cell / "proc_cases" / tag / f"{cell}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ----------------------------------------------------------------------------- every pair
def test_registry_one_place():
    """Every procedure is registered once, for named kinds, with a corner section of the spec."""
    assert procedures.REGISTRY
    for p in procedures.REGISTRY.values():
        assert p.kinds and p.sections and all(sec in SPEC for sec in p.sections), p.name


@pytest.mark.parametrize("cell,proc", PAIRS + [(c, None) for c in CELLS if not procedures.for_kind(cell_def(c).kind)])
def test_procedure(kit, cell, proc):
    """Every pair ran with the definition's parameters at every corner of its section; a cell
    whose kind has no procedure gets an empty, passing result from the same make target."""
    res = result(cell)
    if proc is None:
        assert res["procedures"] == {} and res["pass"], res
        return
    p = procedures.REGISTRY[proc]
    r = res["procedures"][proc]
    assert r["params"] == procedures.params_of(cell_def(cell), p)
    assert set(r["corners"]) == set(p.corner_names(SPEC)), r["corners"].keys()
    # a failure that names no corner (e.g. a recorded figure that no longer matches) fails here
    loose = [f for f in r["failures"] if not any(f.startswith(f"{c}:") for c in r["corners"])]
    assert not loose, loose
    gaps = gap_rows()
    for corner, c in r["corners"].items():
        listed = (cell, proc, corner) in gaps
        if c.get("pass"):
            assert not listed, f"GAPS.md lists {proc} at {corner} for {cell}, which now passes: remove the row"
        else:
            assert listed, (f"{cell}: {proc} fails at {corner} and GAPS.md has no row; add:\n"
                            + "\n".join(row for row in procedures.gap_rows(res) if f"`{corner}`" in row))
            assert procedures.measured(proc, c) in gaps[(cell, proc, corner)], \
                f"GAPS.md row for {cell} {proc} {corner} does not give the measured {procedures.measured(proc, c)}"


def test_gaps_rows_name_known_pairs():
    """A GAPS row of a procedure names a library cell, a procedure of its kind and a corner."""
    for (cell, proc, corner), row in gap_rows().items():
        assert (cell, proc) in PAIRS, f"GAPS.md: {row}: no such cell and procedure"
        assert corner in procedures.REGISTRY[proc].corner_names(SPEC), f"GAPS.md: {row}: no such corner"


def test_missing_parameter_names_file_and_line(tmp_path):
    """A missing parameter is a CellError naming the cell.yaml and the line."""
    kinds = {k for p in procedures.REGISTRY.values() if p.params for k in p.kinds}
    for kind in sorted(kinds):
        proc = next(p for p in procedures.for_kind(kind) if p.params)
        d = tmp_path / kind / "made_up_1"
        d.mkdir(parents=True)
        (d / "x.stick").write_text("")
        params = {k: 1 for k in proc.params[1:]}
        (d / "cell.yaml").write_text(
            "name: made_up_1\nkind: " + kind + "\nports:\n"
            "  - {name: VGND, direction: inout, role: ground}\n  - {name: VNB, direction: inout, role: pwell}\n"
            "  - {name: VPB, direction: inout, role: nwell}\n  - {name: VPWR, direction: inout, role: power}\n"
            "  - {name: Y, direction: output, role: signal}\n"
            "function:\n  outputs: {Y: \"1\"}\nlayout: x.stick\nschematic: x.stick\n"
            "procedures:\n  " + proc.name + ": " + json.dumps(params) + "\n")
        c = procedures.celldef.load(d / "cell.yaml")
        line = (d / "cell.yaml").read_text().splitlines().index(f"  {proc.name}: {json.dumps(params)}") + 1
        with pytest.raises(procedures.celldef.CellError, match=rf"{re.escape(str(d / 'cell.yaml'))}:{line}: .*"
                                                              rf"missing parameter '{proc.params[0]}'"):
            procedures.params_of(c, proc)


@pytest.mark.parametrize("cell", CELLS)
def test_every_procedure_name_is_known(cell):
    """A name under a definition's `procedures` that its kind does not have is an error, with
    file and line (so a misspelt procedure is never silently skipped)."""
    procedures.check_names(cell_def(cell))
    c = cell_def(cell)
    bad = procedures.celldef.Cell.__new__(procedures.celldef.Cell)
    bad.__dict__.update(c.__dict__)
    raw = procedures.celldef.LineDict(c.raw)
    raw.key_lines = dict(c.raw.key_lines)
    typo = procedures.celldef.LineDict({"no_such_procedure": {}})
    typo.key_lines = {"no_such_procedure": 99}
    raw["procedures"] = typo
    bad.raw = raw
    with pytest.raises(procedures.celldef.CellError, match=rf"{re.escape(str(c.path))}:99: procedures.no_such_procedure"):
        procedures.check_names(bad)


# ----------------------------------------------------------------------------- limits
def passing_corner(cell, proc, key=None):
    r = result(cell)["procedures"][proc]
    ok = [(n, c) for n, c in r["corners"].items() if c.get("pass")]
    assert ok, f"{cell}: {proc} passes at no corner; no limit case to run"
    return max(ok, key=lambda nc: key(nc[1])) if key else ok[0]


LIMIT_CASES = {
    "tie_dc": ["tol_below_offset", "weak_output"],
    "powerup": ["settle_below_measured"],
    "function_corners": ["leak_around_margin"],
    "keeper_limit": ["margin_min_around_limit"],
    "real_drivers": ["tol_around_worst"],
}


LIMITS = [(c, p, k) for c, p in PAIRS for k in LIMIT_CASES.get(p, ["missing"])]


@pytest.mark.parametrize("cell,proc,case", LIMITS or [pytest.param(None, None, None, id="no-procedure-in-library")])
def test_procedure_limit(kit, cell, proc, case):
    if cell is None:
        assert not PAIRS        # no library cell is of a kind with a procedure: nothing to run
        return
    assert case != "missing", f"procedure {proc} has no limit case in tests/test_procedures.py"
    params = result(cell)["procedures"][proc]["params"]
    if case == "tol_below_offset":
        corner, c = passing_corner(cell, proc, key=lambda c: c["offset_v"])
        off = c["offset_v"]
        p, r = run(cell, f"{proc}_tol_low", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_v={off * 0.9:.6g}")
        assert p.returncode == 1 and not r["pass"], p.stdout
        p, r = run(cell, f"{proc}_tol_high", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_v={off * 1.1:.6g}")
        assert p.returncode == 0 and r["pass"], p.stdout
    elif case == "weak_output":
        corner, c = passing_corner(cell, proc, key=lambda c: c["offset_v"])
        tol, load = params["tol_v"], params["load_ua"] * 1e-6
        # through 1.5 tol / load the drop alone passes the limit; through half the headroom it stays inside
        net = weak_netlist(cell, "weak_past", 1.5 * tol / load)
        p, r = run(cell, "weak_past", "--only", proc, "--corners", corner, netlist=net)
        assert p.returncode == 1 and not r["pass"], p.stdout
        net = weak_netlist(cell, "weak_inside", 0.5 * (tol - c["offset_v"]) / load)
        p, r = run(cell, "weak_inside", "--only", proc, "--corners", corner, netlist=net)
        assert p.returncode == 0 and r["pass"], p.stdout
    elif case == "settle_below_measured":
        corner, _ = passing_corner(cell, proc)
        load = float(SPEC["block_sdc"]["output_load_pf"]) * 1e-12
        # a time constant of a tenth of the limit: a measurable settle time well inside it
        net = weak_netlist(cell, "slow", params["settle_ns"] * 1e-9 / 10 / load)
        p, r = run(cell, "slow", "--only", proc, "--corners", corner, netlist=net)
        assert p.returncode == 0, p.stdout
        st = r["procedures"][proc]["corners"][corner]["settle_ns"]
        assert st and st > 0, r
        p, r = run(cell, "slow_past", "--only", proc, "--corners", corner, "--set", f"{proc}.settle_ns={st * 0.9:.6g}",
                   netlist=net)
        assert p.returncode == 1 and not r["pass"], p.stdout
        p, r = run(cell, "slow_inside", "--only", proc, "--corners", corner, "--set",
                   f"{proc}.settle_ns={st * 1.1:.6g}", netlist=net)
        assert p.returncode == 0 and r["pass"], p.stdout
    elif case == "leak_around_margin":
        # a leak from the first output that is ever 1 to ground: 100 kohm must fail; sized from
        # the output resistance that shows, a drop of 2x the swing margin must fail, 0.5x pass
        corner, _ = passing_corner(cell, proc)
        c = cell_def(cell)
        first = c.expected(c.walk())
        j = next(j for j in range(len(c.outputs)) if any(e[j] == 1 for e in first))
        o = c.outputs[j]
        margin = float(c.targets["swing_margin_v"])

        def leak(ohms, tag):
            lines = pex(cell).read_text().splitlines()
            ends = max(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
            lines.insert(ends, f"RLEAK {o} {c.role_pin('ground')} {ohms:g}")
            net = BUILD / "sim" / cell / "proc_cases" / tag / f"{cell}.spice"
            net.parent.mkdir(parents=True, exist_ok=True)
            net.write_text("\n".join(lines) + "\n")
            p, r = run(cell, tag, "--only", proc, "--corners", corner, netlist=net)
            return p, r, r["procedures"][proc]["corners"][corner]
        p, r, cr = leak(100e3, "leak")
        assert p.returncode == 1 and not r["pass"], p.stdout
        assert any(f"swing of {o}" in f for f in r["procedures"][proc]["failures"]), p.stdout
        vdd, drop = cr["vdd"], cr["outputs"][o]["high_margin_v"]
        r_out = 100e3 * drop / (vdd - drop)
        for k, must_pass in ((2.0, False), (0.5, True)):
            p, r, cr = leak(r_out * (vdd - k * margin) / (k * margin), f"leak_{k:g}x")
            got = cr["outputs"][o]["high_margin_v"]
            assert 0.6 * k * margin < got < 1.6 * k * margin, f"leak sized for {k} x margin gave {got} V"
            assert (p.returncode == 0) == must_pass and r["pass"] == must_pass, p.stdout
    elif case == "margin_min_around_limit":
        # at the worst corner: margin_min just above the measured limit fails, just below passes
        r = result(cell)["procedures"][proc]
        corner = r["worst_corner"]
        lo, hi = r["corners"][corner]["limit_lo"], r["corners"][corner]["limit_hi"]
        assert lo and hi, r["corners"][corner]
        p, res = run(cell, f"{proc}_min_past", "--only", proc, "--corners", corner,
                     "--set", f"{proc}.margin_min={hi * 1.02:.6g}")
        assert p.returncode == 1 and not res["pass"], p.stdout
        assert any(f.startswith(f"{corner}: keeper limit") for f in res["procedures"][proc]["failures"]), p.stdout
        p, res = run(cell, f"{proc}_min_inside", "--only", proc, "--corners", corner,
                     "--set", f"{proc}.margin_min={lo * 0.98:.6g}")
        assert p.returncode == 0 and res["pass"], p.stdout
    elif case == "tol_around_worst":
        # the corner with the largest deviation (passing or not); with no absolute floor, a
        # relative tolerance just under it fails and just over it passes
        corners = result(cell)["procedures"][proc]["corners"]
        corner, c = max(corners.items(), key=lambda nc: nc[1].get("worst_off_pct") or 0)
        worst = c["worst_off_pct"]
        assert worst and worst > 0, c
        p, r = run(cell, f"{proc}_tol_low", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_ps=0",
                   "--set", f"{proc}.tol_pct={worst * 0.9:.6g}")
        assert p.returncode == 1 and not r["pass"], p.stdout
        p, r = run(cell, f"{proc}_tol_high", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_ps=0",
                   "--set", f"{proc}.tol_pct={worst * 1.1:.6g}")
        assert p.returncode == 0 and r["pass"], p.stdout
    else:
        raise AssertionError(f"unknown case {case}")


# ---------------------------------------------------------------- worst picks, no simulation
# Each worst figure a procedure judges or reports, on unequal inputs in both orders (min for max
# fails), then each recorded worst against the per-corner figures it is picked from.

def test_worst_offset_is_the_largest():
    for offs in ([0.0002, 0.0011, 0.0005], [0.0011, 0.0005, 0.0002]):
        assert procedures.worst_offset(offs) == 0.0011
        assert procedures.worst_offset(reversed(offs)) == 0.0011


def test_slowest_settle_is_the_largest():
    for sts in ([0.4, 2.5, 1.0], [2.5, 1.0, 0.4]):
        assert procedures.slowest_settle(sts) == 2.5
        assert procedures.slowest_settle(iter(sts)) == 2.5
    assert procedures.slowest_settle([0.4, None]) is None and procedures.slowest_settle([None, 0.4]) is None


def test_keeper_bounds_largest_pass_least_fail_above():
    # passes up to 2.0, fails from 2.5 (a failing 1.5 below the largest pass does not bound it)
    tried = {1.0: None, 1.5: 3, 2.0: None, 2.5: 8, 3.0: 8, 4.0: 2}
    for order in (sorted(tried), sorted(tried, reverse=True)):
        assert procedures.keeper_bounds({f: tried[f] for f in order}) == (2.0, 2.5)
    assert procedures.keeper_bounds({1.0: None, 2.0: None}) == (2.0, None)
    assert procedures.keeper_bounds({1.0: 0, 2.0: 0}) == (None, 1.0)


def test_worst_corner_is_the_least_limit():
    lims = [(2.914, "ff_n40C_1v95"), (1.486, "sf_n40C_1v60"), (3.552, "tt_025C_1v80")]
    for order in (lims, lims[::-1]):
        assert procedures.worst_corner(order) == (1.486, "sf_n40C_1v60")
    assert procedures.worst_corner([(1.5, "b"), (1.5, "a")]) == (1.5, "a")   # the first by name of equals


def test_worst_off_pct_is_the_largest_magnitude():
    for offs in ([0.82, -1.08, 0.3], [0.3, 0.82, -1.08]):
        assert procedures.worst_off_pct(offs) == 1.08
    assert procedures.worst_off_pct([]) is None


def test_worst_off_rail_is_the_largest():
    outs = [{"high_margin_v": 0.002, "low_margin_v": None}, {"high_margin_v": None, "low_margin_v": 0.031},
            {"high_margin_v": 0.0, "low_margin_v": 0.004}]
    for order in (outs, outs[::-1]):
        assert procedures.worst_off_rail(order) == 0.031
    assert procedures.worst_off_rail([]) == 0.0


@pytest.mark.parametrize("cell", sorted({c for c, _ in PAIRS}))
def test_recorded_worst_is_picked_from_its_corners(kit, cell):
    """procedures.json: each corner's worst figure is the worst of its outputs or points (tie_dc
    offset, powerup settle, real_drivers off_pct), and keeper_limit's margin is the least limit_lo
    of its corners, at that corner."""
    res = result(cell)["procedures"]
    checked = 0
    for name, r in res.items():
        for corner, c in r["corners"].items():
            outs = list((c.get("outputs") or {}).values())
            if name == "tie_dc" and outs:
                assert c["offset_v"] == max(o["offset_v"] for o in outs), (corner, outs)
                checked += 1
            if name == "powerup" and outs:
                sts = [o["settle_ns"] for o in outs]
                assert c["settle_ns"] == (None if None in sts else max(sts)), (corner, sts)
                checked += 1
            if name == "real_drivers" and c.get("points"):
                offs = [abs(x["off_pct"]) for x in c["points"] if "off_pct" in x]
                assert c["worst_off_pct"] == (max(offs) if offs else None), (corner, offs)
                checked += 1
        if name == "keeper_limit":
            lims = {k: c["limit_lo"] for k, c in r["corners"].items() if c.get("limit_lo") is not None}
            assert lims and r["margin"] == min(lims.values()) and lims[r["worst_corner"]] == r["margin"], \
                (r.get("margin"), r.get("worst_corner"), lims)
            checked += 1
    print(f"{cell}: {checked} worst figures checked")

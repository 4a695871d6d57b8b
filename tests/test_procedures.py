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
def test_set_of_a_procedure_the_kind_lacks_is_an_error(cell):
    """An override (--set NAME.PARAM=V) naming no procedure of the cell's kind (misspelt, or
    another kind's) is a CellError before anything runs, never dropped: the limit cases set one
    procedure's figure for another (tie_dc.load_ua for powerup), and a dropped override would run
    the definition's figure instead."""
    c = cell_def(cell)
    others = [p.name for p in procedures.REGISTRY.values() if c.kind not in p.kinds]
    for name in ["no_such_procedure"] + others:
        with pytest.raises(procedures.celldef.CellError, match=rf"--set {name}\.x: kind {c.kind} has no procedure"):
            procedures.run(c, None, {}, overrides={name: {"x": "1"}})


LIST_PROCS = [p for p in procedures.REGISTRY.values() if p.lists]


@pytest.mark.parametrize("proc", LIST_PROCS or [None], ids=lambda p: p.name if p else "none")
def test_list_parameter_names_file_and_line(tmp_path, proc):
    """A list parameter (powerup's ramps_ns) reads a YAML list or a comma-separated --set; a
    number in its place, a list in a number's place, an empty list or a word is a CellError
    naming the cell.yaml and the line."""
    if proc is None:
        return
    kind = proc.kinds[0]
    others = [p for p in procedures.for_kind(kind) if p is not proc]

    def load(mine):
        d = tmp_path / f"c{len(list(tmp_path.iterdir()))}" / "made_up_1"
        d.mkdir(parents=True)
        (d / "x.stick").write_text("")
        text = ("name: made_up_1\nkind: " + kind + "\nports:\n"
                "  - {name: VGND, direction: inout, role: ground}\n  - {name: VNB, direction: inout, role: pwell}\n"
                "  - {name: VPB, direction: inout, role: nwell}\n  - {name: VPWR, direction: inout, role: power}\n"
                "  - {name: Y, direction: output, role: signal}\n"
                "function:\n  outputs: {Y: \"1\"}\nlayout: x.stick\nschematic: x.stick\nprocedures:\n"
                + "".join(f"  {o.name}: {json.dumps({k: 1 for k in o.params})}\n" for o in others)
                + f"  {proc.name}:\n" + "".join(f"    {k}: {json.dumps(v)}\n" for k, v in mine.items()))
        (d / "cell.yaml").write_text(text)
        return procedures.celldef.load(d / "cell.yaml"), d / "cell.yaml", text.splitlines()

    good = {k: ([1, 2.5] if k in proc.lists else 1) for k in proc.params}
    c, _, _ = load(good)
    got = procedures.params_of(c, proc)
    assert all(got[k] == [1.0, 2.5] for k in proc.lists) and all(got[k] == 1.0 for k in proc.params
                                                                  if k not in proc.lists), got
    lk = proc.lists[0]
    assert procedures.params_of(c, proc, {lk: "10,1000"})[lk] == [10.0, 1000.0]
    with pytest.raises(procedures.celldef.CellError, match=rf"procedures.{proc.name}.{lk} must be a list"):
        procedures.params_of(c, proc, {lk: "10,ten"})
    scalar = next((k for k in proc.params if k not in proc.lists), None)
    for bad_key, bad, want in [(lk, 5, "a list of numbers"), (lk, [], "a list of numbers"),
                               (lk, ["x"], "a list of numbers")] + \
            ([(scalar, [1, 2], "a number")] if scalar else []):
        c, path, lines = load(dict(good, **{bad_key: bad}))
        line = lines.index(f"    {bad_key}: {json.dumps(bad)}") + 1
        with pytest.raises(procedures.celldef.CellError,
                           match=rf"{re.escape(str(path))}:{line}: procedures.{proc.name}.{bad_key} must be {want}"):
            procedures.params_of(c, proc)


@pytest.mark.parametrize("cell", sorted({c for c, p in PAIRS if p == "powerup"}) or [None])
def test_powerup_ramp_not_above_zero_names_file_and_line(cell):
    """A ramp of 0 ns or less among powerup's ramps_ns is bad input: exit 2 naming the cell.yaml
    line of ramps_ns, nothing written (the hand schematic as the netlist: nothing is simulated)."""
    if cell is None:
        return
    c = cell_def(cell)
    line = procedures.celldef._line(c.raw["procedures"]["powerup"], "ramps_ns")
    for ramps in ("0,10", "10,-1"):
        p, r = run(cell, "ramp_not_above_zero", "--only", "powerup", "--set", f"powerup.ramps_ns={ramps}",
                   netlist=c.schematic)
        assert p.returncode == 2 and r is None, p.stdout
        assert f"{c.path}:{line}: procedures.powerup.ramps_ns: every ramp must be above 0" in p.stdout, p.stdout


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
    "tie_dc": ["tol_below_offset", "weak_output", "load_around_tol"],
    "powerup": ["settle_below_measured", "tol_below_offset", "load_around_tol", "cross_coupled"],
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
    # powerup's level limits are held at its slowest ramp, where the outputs follow the supply
    # and settle is no matter (settle_below_measured holds that limit)
    slow = ["--set", f"{proc}.ramps_ns={max(params['ramps_ns']):g}"] if proc == "powerup" else []
    if case == "tol_below_offset":
        corner, c = passing_corner(cell, proc, key=lambda c: c["offset_v"])
        off = c["offset_v"]
        p, r = run(cell, f"{proc}_tol_low", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_v={off * 0.9:.6g}",
                   *slow)
        assert p.returncode == 1 and not r["pass"], p.stdout
        p, r = run(cell, f"{proc}_tol_high", "--only", proc, "--corners", corner, "--set", f"{proc}.tol_v={off * 1.1:.6g}",
                   *slow)
        assert p.returncode == 0 and r["pass"], p.stdout
    elif case == "load_around_tol":
        # the rated load (tie_dc's, which powerup uses too) scaled to where the worst corner's
        # offset reaches tol_v (the offset grows with the load nearly in proportion): 1.1 x that
        # load must fail, 0.9 x pass
        corner, c = passing_corner(cell, proc, key=lambda c: c["offset_v"])
        rated = result(cell)["procedures"]["tie_dc"]["params"]["load_ua"]
        assert c["offset_v"] > 0, c
        edge = rated * params["tol_v"] / c["offset_v"]
        p, r = run(cell, f"{proc}_load_past", "--only", proc, "--corners", corner,
                   "--set", f"tie_dc.load_ua={edge * 1.1:.6g}", *slow)
        assert p.returncode == 1 and not r["pass"], p.stdout
        assert r["procedures"][proc]["corners"][corner]["offset_v"] > params["tol_v"], r
        p, r = run(cell, f"{proc}_load_inside", "--only", proc, "--corners", corner,
                   "--set", f"tie_dc.load_ua={edge * 0.9:.6g}", *slow)
        assert p.returncode == 0 and r["pass"], p.stdout
    elif case == "cross_coupled":
        # the cell as drawn before issue 27 (tests/cases/tie_cross/): a cross-coupled pair that
        # comes up with every output at the other rail under the rated load; the gate must fail
        # at every corner, at every ramp of 1 us and slower (the case tests/fixtures/
        # c-tie-powerup-load saw at every corner), naming each output
        net = REPO / "tests" / "cases" / "tie_cross" / f"{cell}.spice"
        assert net.is_file(), f"{net}: no cross-coupled case for the tie cell {cell}"
        p, r = run(cell, "cross_coupled", "--only", proc, netlist=net)
        assert p.returncode == 1 and not r["pass"], p.stdout
        fails = r["procedures"][proc]["failures"]
        for corner in procedures.REGISTRY[proc].corner_names(SPEC):
            assert not r["procedures"][proc]["corners"][corner]["pass"], corner
            for ramp in (x for x in params["ramps_ns"] if x >= 1000):
                for o in cell_def(cell).outputs:
                    assert any(f.startswith(f"{corner}: ramp {ramp:g} ns: {o} not within") for f in fails), \
                        (corner, ramp, o, p.stdout)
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
        # a time constant of a tenth of the limit: a measurable settle time well inside it; with
        # no DC load (its drop through the series resistor would pass tol_v; load_around_tol
        # holds the load)
        net = weak_netlist(cell, "slow", params["settle_ns"] * 1e-9 / 10 / load)
        unloaded = ["--set", "tie_dc.load_ua=0"]
        p, r = run(cell, "slow", "--only", proc, "--corners", corner, *unloaded, netlist=net)
        assert p.returncode == 0, p.stdout
        st = r["procedures"][proc]["corners"][corner]["settle_ns"]
        assert st and st > 0, r
        p, r = run(cell, "slow_past", "--only", proc, "--corners", corner, "--set", f"{proc}.settle_ns={st * 0.9:.6g}",
                   *unloaded, netlist=net)
        assert p.returncode == 1 and not r["pass"], p.stdout
        p, r = run(cell, "slow_inside", "--only", proc, "--corners", corner, "--set",
                   f"{proc}.settle_ns={st * 1.1:.6g}", *unloaded, netlist=net)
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
            if name == "powerup" and c.get("ramps"):
                for ramp, x in c["ramps"].items():
                    outs = list(x.get("outputs", {}).values())
                    if outs:
                        sts = [o["settle_ns"] for o in outs]
                        assert x["settle_ns"] == (None if None in sts else max(sts)), (corner, ramp, sts)
                        assert x["offset_v"] == max(o["offset_v"] for o in outs), (corner, ramp, outs)
                sts = [x["settle_ns"] for x in c["ramps"].values()]
                assert c["settle_ns"] == (None if None in sts else max(sts)), (corner, sts)
                assert c["offset_v"] == max(x["offset_v"] for x in c["ramps"].values()), corner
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


# ---------------------------------------------------------------- tests/fixtures/c-sr-keeper
KEEPER_CASE = REPO / "tests" / "fixtures" / "c-sr-keeper"


def read_keeper_case(path):
    """The case README's cell, bench (ns per vector, fF on the outputs), the inputs of the hold
    its failures name, and its table {corner: {scale: True (pass) or False (vectors wrong)}}; a
    line of the table that is neither names the file and line."""
    text = path.read_text()
    cell = re.search(r"^Cell: (\S+)", text, re.M)
    period = re.search(r"(\d+(?:\.\d+)?) ns per vector", text)
    load = re.search(r"(\d+(?:\.\d+)?) fF on", text)
    hold = re.search(r"the ((?:\w+=[01] ?)+) hold lost", text)
    assert cell and period and load and hold, f"{path}: no 'Cell:', 'ns per vector', 'fF on' or '<inputs> hold lost'"
    table, scales = {}, None
    for n, ln in enumerate(text.splitlines(), 1):
        cols = [x.strip() for x in ln.strip().strip("|").split("|")] if ln.startswith("|") else None
        if not cols or set("".join(cols)) <= set("-"):
            continue
        if cols[0] == "corner":
            scales = [float(x.lstrip("x")) for x in cols[1:]]
            continue
        assert scales and len(cols) == len(scales) + 1, f"{path}:{n}: a table row before its header or of another width"
        row = {}
        for f, x in zip(scales, cols[1:]):
            if x == "pass":
                row[f] = True
            elif re.match(r"^\d+ of \d+ (vectors )?wrong", x):
                row[f] = False
            else:
                raise AssertionError(f"{path}:{n}: {x!r} is neither 'pass' nor 'N of M vectors wrong'")
        table[cols[0]] = row
    assert table, f"{path}: no table"
    inputs = dict(x.split("=") for x in hold.group(1).split())
    return cell.group(1), float(period.group(1)), float(load.group(1)) * 1e-3, inputs, table


def test_fixture_sr_keeper(kit):
    """The case of tests/fixtures/c-sr-keeper (its README): the extracted cell with both keepers
    widened by each of the table's scales (procedures.keeper_scaled, the keeper finder the
    keeper_limit procedure and the planted keeper_wide fault use), one instance per scale in
    one deck per corner (procedures.keeper_walk, the procedure's own bench: the walk, each input
    through two kit inv_1, the README's period and load), on build/models/sky130_rows.lib.spice: every scale passes
    or fails as the table says, and a failing one loses the hold the README names. Two decks of
    five instances, about 11 s each, side by side (2 ngspice)."""
    import concurrent.futures
    import ngutil
    import sim_gate
    cell, period, load_pf, hold, table = read_keeper_case(KEEPER_CASE / "README.md")
    assert cell in CELLS, f"{KEEPER_CASE}: {cell} is not a library cell"
    c = cell_def(cell)
    assert set(hold) == set(c.inputs), f"{KEEPER_CASE}: hold {hold} does not name the inputs {c.inputs}"
    make("models", str(pex(cell).relative_to(REPO)))
    models = BUILD / "models" / "sky130_rows.lib.spice"
    seq = c.walk()
    ref = sim_gate.reference(c, seq)
    held = [k for k, v in enumerate(seq) if all(str(v[i]) == hold[p] for i, p in enumerate(c.inputs))]
    assert held, f"the walk {seq} never holds {hold}"

    def bench(corner):
        sec = "corners" if corner in SPEC["corners"] else "function_corners"
        assert corner in SPEC[sec], f"{KEEPER_CASE}: {corner} is no spec corner"
        cr = ngutil.corner(SPEC, corner, str(REPO / "spec" / "yokecells.yaml"), sec)
        scales = sorted(table[corner])
        wd = BUILD / "sim" / cell / "proc_cases" / "c-sr-keeper" / corner
        wrong = procedures.keeper_walk(c, pex(cell), cr, seq, ref, period, load_pf, scales, wd)
        assert f".lib {models} " in (wd / "keeper.spice").read_text(), \
            f"the bench reads {ngutil.MODEL_LIB}, not {models}"
        return dict(zip(scales, wrong))
    with concurrent.futures.ThreadPoolExecutor(2) as ex:
        got = dict(zip(table, ex.map(bench, table)))
    bad = []
    for corner, row in table.items():
        for f, passes in row.items():
            wrong = got[corner][f]
            print(f"{corner} x{f:g}: {'pass' if not wrong else f'{len(wrong)} of {len(seq)} vectors wrong {wrong}'}")
            if passes != (not wrong):
                bad.append(f"{corner} x{f:g}: README {'pass' if passes else 'fail'}, bench wrong vectors {wrong}")
            elif wrong and not set(wrong) & set(held):
                bad.append(f"{corner} x{f:g}: wrong vectors {wrong}, none of them the {hold} hold {held}")
    assert not bad, bad


def test_keeper_case_reader_names_a_bad_line(tmp_path):
    """A table cell of the case README that is neither a pass nor a count of wrong vectors, or a
    README without its bench, fails naming the file (and line)."""
    text = (KEEPER_CASE / "README.md").read_text()
    bad = tmp_path / "README.md"
    bad.write_text(text.replace("| pass |", "| maybe |", 1))
    line = next(n for n, ln in enumerate(bad.read_text().splitlines(), 1) if "| maybe |" in ln)
    with pytest.raises(AssertionError, match=rf"{re.escape(str(bad))}:{line}: 'maybe'"):
        read_keeper_case(bad)
    bad.write_text(text.replace("ns per vector", "ns a vector"))
    with pytest.raises(AssertionError, match=re.escape(str(bad))):
        read_keeper_case(bad)


# ---------------------------------------------------------------- the keeper finder, no simulation
class _Rails:
    name = "made_up_1"

    @staticmethod
    def role_pin(role):
        return {"ground": "VGND", "power": "VPWR"}[role]


def _net(*devices):
    """A made-up netlist: devices (name d g s p-or-n w l) of subckt made_up_1 (names start with X)."""
    body = [f"{n} {d} {g} {s} {'VPB' if m == 'p' else 'VNB'} sky130_fd_pr__{'pfet_01v8_hvt' if m == 'p' else 'nfet_01v8'} "
            f"ad=0.1 pd=1 as=0.2 ps=1 w={w} l={l}" for n, d, g, s, m, w, l in devices]
    return [".subckt made_up_1 A VGND VNB VPB VPWR Y"] + body + [".ends"]


def _groups(lines):
    devs = procedures._devices(lines, _Rails)
    return [(node, [devs[k][0] for k in ks]) for node, ks in procedures.keeper_groups(lines, _Rails)]


def test_keeper_of_a_cross_coupled_pair_is_its_weaker_inverter():
    """Two inverters each driving the other's input: one keeper, the inverter of smaller W/L (in
    either order in the file, either channel end first)."""
    strong = [("XP1", "b", "a", "VPWR", "p", 0.97, 0.15), ("XN1", "VGND", "a", "b", "n", 0.65, 0.15)]
    weak = [("XP2", "VPWR", "b", "a", "p", 0.42, 1), ("XN2", "a", "b", "VGND", "n", 0.42, 4)]
    drive = [("XN3", "a", "A", "x", "n", 0.42, 0.15), ("XP4", "Y", "b", "VPWR", "p", 0.97, 0.15),
             ("XN4", "Y", "b", "VGND", "n", 0.65, 0.15)]
    for devs in (strong + weak + drive, weak + drive + strong):
        assert _groups(_net(*devs)) == [("a", ["XP2", "XN2"])]
    # the pair's other inverter the weaker one: the keeper moves with it
    swapped = [(n, d, g, s, m, w, 4 if m == "n" else 1) for n, d, g, s, m, w, l in strong] + \
              [(n, d, g, s, m, w, 0.15) for n, d, g, s, m, w, l in weak]
    assert _groups(_net(*swapped, *drive)) == [("b", ["XP1", "XN1"])]


def test_keepers_gated_by_restoring_inverters_are_one_per_node(tmp_path):
    """A pMOS from power onto each of two latch nodes, each gated by its node's own restoring
    inverter: two keepers, scaled together; the pass devices and output inverters are none."""
    devs = []
    for node, other, inp in (("ns", "nr", "S"), ("nr", "ns", "R")):
        devs += [(f"XMP{node}", node, other, "VPWR", "p", 0.42, 0.23), (f"XMN{node}", node, other, inp, "n", 0.65, 0.23),
                 (f"XMPK{node}", f"k{node}", node, "VPWR", "p", 0.42, 0.23),
                 (f"XMNK{node}", f"k{node}", node, "VGND", "n", 0.65, 0.23),
                 (f"XMK{node}", node, f"k{node}", "VPWR", "p", 0.42, 0.15),
                 (f"XMPO{node}", f"o{node}", node, "VPWR", "p", 0.97, 0.15),
                 (f"XMNO{node}", f"o{node}", node, "VGND", "n", 0.65, 0.15)]
    lines = _net(*devs)
    assert _groups(lines) == [("ns", ["XMKns"]), ("nr", ["XMKnr"])]
    net = tmp_path / "made_up_1.spice"
    net.write_text("\n".join(lines) + "\n")
    text, names = procedures.keeper_scaled(net, _Rails, 2.0)
    assert names == ["XMKns", "XMKnr"]
    was = {ln.split()[0]: dict(x.split("=") for x in ln.split()[6:]) for ln in lines if ln.startswith("X")}
    now = {ln.split()[0]: dict(x.split("=") for x in ln.split()[6:]) for ln in text.splitlines() if ln.startswith("X")}
    for n in was:
        k = 2.0 if n in names else 1.0
        assert {x: float(v) for x, v in now[n].items()} == pytest.approx(
            {x: float(v) * (k if x in ("w", "ad", "as") else 1) for x, v in was[n].items()}), (n, now[n])


def test_stacked_keeper_is_one_keeper_of_its_whole_stack():
    """A keeper drawn as a series stack on one gate (tests/cases/gen/stack_keeper.stick's form)
    is one keeper of all its devices; a stack whose inner net is also a gate or a port (on the
    .subckt line or its continuation) is no pull network, so no keeper."""
    inv = [("XP1", "Y", "A", "VPWR", "p", 0.97, 0.15), ("XN1", "Y", "A", "VGND", "n", 0.65, 0.15)]
    nets = ["VPWR", "s1", "s2", "s3", "s4", "A"]
    stack = [(f"XK{i}", nets[i], "Y", nets[i + 1], "p", 0.42, 0.2) for i in range(5)]
    assert _groups(_net(*inv, *stack)) == [("A", [f"XK{i}" for i in range(5)])]
    tapped = [("XT", "t", "s2", "VGND", "n", 0.42, 0.15)]
    assert _groups(_net(*inv, *stack, *tapped)) == []
    lines = _net(*inv, *stack)
    lines[0] += " s3"
    assert _groups(lines) == []
    # the port on a continuation line of the .subckt line (ngutil.subckt_pins joins them)
    lines = _net(*inv, *stack)
    lines.insert(1, "+ s3")
    assert _groups(lines) == []


def test_pull_strength_of_stacks_and_fingers():
    """The W/L a keeper is weighed by: devices in series add their L/W, fingers their W/L."""
    def wl(*devices, a="VPWR", b="x"):
        lines = _net(*devices)
        devs = procedures._devices(lines, _Rails)
        return procedures._conductance(devs, sorted(devs), a, b)
    assert wl(("X1", "VPWR", "g", "x", "p", 0.5, 1)) == pytest.approx(0.5)
    assert wl(("X1", "VPWR", "g", "m", "p", 1, 1), ("X2", "m", "g", "x", "p", 1, 3)) == pytest.approx(0.25)
    assert wl(("X1", "VPWR", "g", "x", "p", 1, 1), ("X2", "x", "g", "VPWR", "p", 2, 1)) == pytest.approx(3.0)
    # two stacks of two in parallel, their middles joined: still 2 x (1/2)
    assert wl(("X1", "VPWR", "g", "m", "p", 1, 1), ("X2", "m", "g", "x", "p", 1, 1),
              ("X3", "VPWR", "g", "n", "p", 1, 1), ("X4", "n", "g", "x", "p", 1, 1),
              ("X5", "m", "g", "n", "p", 1, 1)) == pytest.approx(1.0)
    # a cross-coupled pair weighs a stacked inverter so: p 0.42/4 with four n 0.42/1 in series is
    # W/L 0.21 against p 0.42/1 with n 0.42/1.5, 0.70 (its devices' W/L summed would be 1.79)
    nets = ["a", "m1", "m2", "m3", "VGND"]
    stacked = [("XP2", "a", "b", "VPWR", "p", 0.42, 4)] + \
        [(f"XN2{i}", nets[i], "b", nets[i + 1], "n", 0.42, 1) for i in range(4)]
    plain = [("XP1", "b", "a", "VPWR", "p", 0.42, 1), ("XN1", "b", "a", "VGND", "n", 0.42, 1.5)]
    for devs in (stacked + plain, plain + stacked):
        assert _groups(_net(*devs)) == [("a", ["XP2"] + [f"XN2{i}" for i in range(4)])]


def test_no_keeper_is_an_error():
    """A netlist without a keeper (an inverter chain; a node driven from a rail by a gate that is
    no inverter of it) has none, and a procedure that needs one stops with a SimError."""
    chain = _net(("XP1", "b", "A", "VPWR", "p", 0.97, 0.15), ("XN1", "b", "A", "VGND", "n", 0.65, 0.15),
                 ("XP2", "Y", "b", "VPWR", "p", 0.97, 0.15), ("XN2", "Y", "b", "VGND", "n", 0.65, 0.15),
                 # c and d as a GDI pair's nodes: d's nMOS goes to the input, so d is no inverter of c
                 ("XP3", "c", "d", "VPWR", "p", 0.42, 0.15), ("XP4", "d", "c", "VPWR", "p", 0.42, 0.15),
                 ("XN4", "d", "c", "A", "n", 0.65, 0.15))
    assert _groups(chain) == []
    with pytest.raises(procedures.ngutil.SimError, match="made_up_1: no keeper"):
        procedures.keeper_devices(chain, _Rails)


@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_with_a_keeper_has_its_limit_measured(cell):
    """A cell whose hand schematic has a keeper (procedures.keeper_groups) is of a kind that runs
    keeper_limit, and a kind that runs it has a keeper: no keeper goes unmeasured."""
    c = cell_def(cell)
    groups = procedures.keeper_groups(c.schematic.read_text().splitlines(), c)
    kinds = procedures.REGISTRY["keeper_limit"].kinds
    print(f"{cell}: keepers {groups}")
    assert bool(groups) == (c.kind in kinds), \
        f"{cell} (kind {c.kind}): keepers on {[n for n, _ in groups]}, keeper_limit runs for kinds {kinds}"


@pytest.mark.parametrize("cell", sorted({c for c, p in PAIRS if p == "keeper_limit"}))
def test_keeper_limit_without_its_keeper_is_an_error(kit, cell, tmp_path):
    """The cell's extracted netlist with its keeper devices removed: keeper_limit stops with an
    error naming the missing keeper (exit 2, nothing written), never a pass."""
    make(str(pex(cell).relative_to(REPO)))
    lines = pex(cell).read_text().splitlines()
    keep = set(procedures.keeper_devices(lines, cell_def(cell)))
    net = tmp_path / f"{cell}.spice"
    net.write_text("\n".join(ln for k, ln in enumerate(lines) if k not in keep) + "\n")
    out = tmp_path / "procedures.json"
    p = subprocess.run([sys.executable, str(PROC), "--cell", cell, "--netlist", str(net), "--only", "keeper_limit",
                        "--workdir", str(tmp_path / "run"), "--out", str(out)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(p.stdout)
    assert p.returncode == 2 and "no keeper" in p.stdout and not out.exists(), p.stdout


# ---------------------------------------------------------------- tests/fixtures/c-tie-powerup-load
# The case of issue 27 (its README): every row of stimulus.txt run through the powerup
# procedure's own bench (procedures.powerup, one ramp at the row's corner) on the extracted
# netlist: VPWR = VPB one linear ramp from 0 to vdd, a resistor of vdd / I_load from each output
# to the other rail (tie_dc.load_ua set to the row's load), the spec's output load on each output
# (the README's 5 fF), no initial conditions; the outputs read at the window's end, set to the
# row's read time, against the row's expectation (not the procedure's verdict).
TIE_FIXTURE = REPO / "tests" / "fixtures" / "c-tie-powerup-load"
TIE_EXPECT = re.compile(r"^(\w+)(>=|<=)(vdd-)?([0-9.]+)$")
TIE_CAP_F = 5e-15


def read_tie_fixture(folder):
    """(cell, rows): the cell of the README's 'Cell: <cell>' line and each row of stimulus.txt
    as a dict (corner, temp_c, vdd, ramp_s, load_ua or None for '-', read_s, expect [(pin, op,
    minus vdd, value)], line); anything else raises AssertionError naming the file and line."""
    readme, stim = folder / "README.md", folder / "stimulus.txt"
    for f in (readme, stim):
        assert f.is_file(), f"{f}: no such file"
    m = re.search(r"^Cell: (\S+)", readme.read_text(), re.M)
    assert m, f"{readme}: no 'Cell: <cell>' line"
    rows = []
    for n, ln in enumerate(stim.read_text().splitlines(), 1):
        if not ln.strip() or ln.startswith("#"):
            continue
        t = ln.split()
        try:
            assert len(t) >= 7
            row = {"corner": t[0], "temp_c": float(t[1]), "vdd": float(t[2]), "ramp_s": float(t[3]),
                   "load_ua": None if t[4] == "-" else float(t[4]), "read_s": float(t[5]), "expect": [],
                   "line": f"{stim}:{n}"}
            for e in t[6:]:
                em = TIE_EXPECT.match(e)
                assert em
                row["expect"].append((em.group(1), em.group(2), bool(em.group(3)), float(em.group(4))))
        except (AssertionError, ValueError):
            raise AssertionError(f"{stim}:{n}: not a row 'corner temp_C vdd_V ramp_s I_load_uA read_at_s "
                                 f"PIN>=vdd-x|PIN<=x ...': {ln!r}")
        rows.append(row)
    assert rows, f"{stim}: no rows"
    return m.group(1), rows


try:
    TIE_CELL, TIE_ROWS = read_tie_fixture(TIE_FIXTURE)
    TIE_BAD = None
except AssertionError as e:
    TIE_CELL, TIE_ROWS, TIE_BAD = None, [], str(e)


def tie_row_id(r):
    load = "-" if r["load_ua"] is None else f"{r['load_ua']:g}"
    return f"{r['corner']}_{r['temp_c']:g}C_ramp{r['ramp_s']:g}_load{load}"


def tie_corner(row):
    """The spec corner (corners or function_corners) of a row's model, temperature and vdd."""
    found = [n for sec in ("corners", "function_corners") for n, c in SPEC[sec].items()
             if (c["model"], float(c["temp_c"]), float(c["vdd"])) == (row["corner"], row["temp_c"], row["vdd"])]
    assert found, f"{row['line']}: no spec corner {row['corner']} {row['temp_c']:g} C {row['vdd']:g} V"
    return found[0]


def run_tie_row(row, cell, netlist, tag):
    """One row through the powerup procedure on `netlist`: {pin: volts at the row's read time}."""
    cdef = cell_def(cell)
    pins = [p for p, *_ in row["expect"]]
    assert sorted(pins) == sorted(cdef.outputs), f"{row['line']}: expects {pins}, {cell} has {cdef.outputs}"
    assert float(SPEC["block_sdc"]["output_load_pf"]) * 1e-12 == pytest.approx(TIE_CAP_F), \
        f"the spec's output load is not the {TIE_CAP_F * 1e15:g} fF of {TIE_FIXTURE / 'README.md'}"
    corner = tie_corner(row)
    ramp = float(f"{row['ramp_s'] * 1e9:.6g}")
    read = row["read_s"] * 1e9
    # the window's end is ramp + max(2 x ramp, hold_ns): hold_ns = read - ramp puts it at the
    # row's read time (every row reads at 2 x ramp or later after its ramp ends)
    p, r = run(cell, tag, "--only", "powerup", "--corners", corner, "--record",
               "--set", f"powerup.ramps_ns={ramp:g}", "--set", f"powerup.hold_ns={read - ramp:.6g}",
               "--set", f"tie_dc.load_ua={row['load_ua'] or 0:g}", netlist=netlist)
    assert p.returncode == 0 and r, f"{row['line']}: {p.stdout}"
    x = r["procedures"]["powerup"]["corners"][corner]["ramps"][procedures.ramp_key(ramp)]
    assert "error" not in x, f"{row['line']}: {x['error']}"
    assert abs(x["tstop_ns"] - read) <= 1e-3 * read, f"{row['line']}: read at {x['tstop_ns']} ns, not {read:g} ns"
    return {o: x["outputs"][o]["v_end"] for o in pins}


def tie_row_verdict(row, v):
    """[failed expectation text] of a row's levels."""
    bad = []
    for pin, op, minus_vdd, x in row["expect"]:
        limit = row["vdd"] - x if minus_vdd else x
        ok = v[pin] >= limit if op == ">=" else v[pin] <= limit
        if not ok:
            bad.append(f"{pin} {v[pin]:.5f} V, wanted {op} {limit:.4f} V")
    return bad


@pytest.mark.parametrize("row", TIE_ROWS or [None], ids=lambda r: tie_row_id(r) if r else "unreadable")
def test_fixture_tie_powerup_load(kit, row):
    """Each row of tests/fixtures/c-tie-powerup-load on the cell's extracted netlist: the
    README's expectation (every output within its band of its rail at the read time)."""
    assert row is not None, TIE_BAD
    assert TIE_CELL in CELLS, f"{TIE_FIXTURE / 'README.md'}: {TIE_CELL} is no library cell"
    make(str(pex(TIE_CELL).relative_to(REPO)))
    tag = f"c-tie-powerup-load/{tie_row_id(row)}"
    v = run_tie_row(row, TIE_CELL, pex(TIE_CELL), tag)
    bad = tie_row_verdict(row, v)
    assert not bad, f"{row['line']}: {'; '.join(bad)} (build/sim/{TIE_CELL}/proc_cases/{tag})"
    print(f"{row['line']}: " + ", ".join(f"{p} {x:.5f} V" for p, x in v.items()))


# the rows the README saw come up wrong at every corner with the cell drawn before (the
# cross-coupled schematic of tests/cases/tie_cross/): ramps of 1 us and slower under 0.5 uA
TIE_WRONG_ROWS = [r for r in TIE_ROWS if r["ramp_s"] >= 1e-6 and r["load_ua"] == 0.5]


@pytest.mark.parametrize("row", TIE_WRONG_ROWS or [None], ids=lambda r: tie_row_id(r) if r else "unreadable")
def test_fixture_tie_rows_fail_on_cross_coupled(kit, row):
    """The same bench on the cross-coupled schematic: each of those rows must fail (the bench
    can fail; the README's symptom, HI at 0 V and LO at vdd)."""
    assert row is not None, TIE_BAD or "no row of 1 us or slower at 0.5 uA in the fixture"
    net = REPO / "tests" / "cases" / "tie_cross" / f"{TIE_CELL}.spice"
    v = run_tie_row(row, TIE_CELL, net, f"c-tie-powerup-load-cross/{tie_row_id(row)}")
    bad = tie_row_verdict(row, v)
    assert len(bad) == len(row["expect"]), f"{row['line']}: the cross-coupled cell passes here: {v}"


def test_tie_fixture_reader_names_file_and_line(tmp_path):
    """A garbled row, a missing file or a README without its cell line fails naming the file (and
    line)."""
    good = (TIE_FIXTURE / "stimulus.txt").read_text().splitlines()
    (tmp_path / "README.md").write_text((TIE_FIXTURE / "README.md").read_text())
    (tmp_path / "stimulus.txt").write_text("\n".join(good[:3] + ["tt 25 1.80 1e-06 0.5 3e-06 HI=>vdd-0.01"] + good[3:]))
    with pytest.raises(AssertionError, match=rf"{re.escape(str(tmp_path / 'stimulus.txt'))}:4: not a row"):
        read_tie_fixture(tmp_path)
    (tmp_path / "stimulus.txt").write_text("\n".join(good[:2] + ["tt 25 1.80"]))
    with pytest.raises(AssertionError, match=r"stimulus.txt:3: not a row"):
        read_tie_fixture(tmp_path)
    (tmp_path / "stimulus.txt").unlink()
    with pytest.raises(AssertionError, match=r"stimulus.txt: no such file"):
        read_tie_fixture(tmp_path)
    (tmp_path / "stimulus.txt").write_text("\n".join(good))
    (tmp_path / "README.md").write_text("# no cell line\n")
    with pytest.raises(AssertionError, match=r"README.md: no 'Cell: <cell>' line"):
        read_tie_fixture(tmp_path)

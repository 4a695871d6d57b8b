#!/usr/bin/env python3
"""Procedures of their own that cells of some kinds need, registered here once, by kind.

Each procedure takes its parameters from the cell definition's `procedures.<name>` mapping
(cells/<cell>/cell.yaml); a missing parameter is an error naming the file and line. Results
of every procedure of a cell go to build/sim/<cell>/procedures.json (written atomically):
{cell, netlist, pass, procedures: {name: {pass, params, corners: {corner: {pass, ...}}, failures}}}.

  kind tie
    tie_dc        (load_ua, tol_v) at every spec corner, DC: each output whose function is 1
                  within tol_v of the power pin while it sources load_ua, each output whose
                  function is 0 within tol_v of ground while it sinks load_ua.
    powerup       (ramp_ns, settle_ns, tol_v) at every spec corner: power and nwell ramped from
                  0 to vdd in ramp_ns (every node starting at 0); each output must be within
                  tol_v of its rail at most settle_ns after the ramp ends, and stay there.
  kind sr_latch
    function_corners  (no parameters; optional swing_margin_v, default targets.swing_margin_v,
                  and period_ns, default the sim gate's period) the sim gate's vectors and checks
                  (scripts/sim/sim_gate.py) at each corner of the spec's function_corners:
                  function only, not characterized.

  procedures.py --cell CELL --netlist N [--model M] [--only NAME] [--set NAME.PARAM=VALUE]
                [--corners a,b] [--out build/sim/CELL/procedures.json]

Exit 0 every procedure passed at every corner (or --record), 1 a failure, 2 bad input (nothing
written).
"""
import argparse
import concurrent.futures
import json
import pathlib
import shutil
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import simdeck  # noqa: E402
import celldef  # noqa: E402
import ngutil  # noqa: E402
import sim_gate  # noqa: E402


class Procedure:
    def __init__(self, name, kinds, params, optional, section, fn, doc):
        self.name, self.kinds, self.params, self.optional, self.section, self.fn, self.doc = \
            name, tuple(kinds), tuple(params), dict(optional), section, fn, doc


REGISTRY = {}


def register(name, kinds, params=(), optional=None, corners="corners"):
    """Register fn(cell, netlist, params, ctx) -> {corners, failures} for cells of `kinds`;
    `corners` names the spec section whose corners it runs at."""
    def deco(fn):
        if name in REGISTRY:
            raise ValueError(f"procedure {name} registered twice")
        REGISTRY[name] = Procedure(name, kinds, params, optional or {}, corners, fn, (fn.__doc__ or "").strip())
        return fn
    return deco


def for_kind(kind):
    return [p for p in REGISTRY.values() if kind in p.kinds]


def pairs(cells, load=celldef.load):
    """(cell, procedure name) for every library cell and every procedure its kind has."""
    return [(c, p.name) for c in cells for p in for_kind(load(c).kind)]


def params_of(cell, proc, overrides=None):
    """The procedure's parameters from the definition (CellError file:line when one is missing)."""
    raw = cell.raw.get("procedures")
    line_kind = cell.lines.get("kind", 0)
    if raw is None:
        if proc.params:
            raise celldef.CellError(f"{cell.path}:{line_kind}: kind {cell.kind} needs procedures.{proc.name} "
                                    f"with {', '.join(proc.params)}")
        raw = {}
    if not isinstance(raw, dict):
        raise celldef.CellError(f"{cell.path}:{cell.lines.get('procedures', 0)}: 'procedures' must be a mapping")
    mine = raw.get(proc.name)
    if mine is None:
        if proc.params:
            raise celldef.CellError(f"{cell.path}:{cell.lines.get('procedures', line_kind)}: no procedures."
                                    f"{proc.name} (kind {cell.kind} needs it: {', '.join(proc.params)})")
        mine = {}
    if not isinstance(mine, dict):
        raise celldef.CellError(f"{cell.path}:{celldef._line(raw, proc.name)}: procedures.{proc.name} "
                                "must be a mapping")
    line = celldef._line(raw, proc.name)
    out = {}
    for k in mine:
        if k not in proc.params and k not in proc.optional:
            raise celldef.CellError(f"{cell.path}:{celldef._line(mine, k)}: procedures.{proc.name}: unknown "
                                    f"parameter '{k}' (known: {', '.join(proc.params + tuple(proc.optional))})")
    for k in proc.params:
        if k not in mine:
            raise celldef.CellError(f"{cell.path}:{line}: procedures.{proc.name}: missing parameter '{k}'")
    for k in overrides or {}:
        if k not in proc.params and k not in proc.optional:
            raise celldef.CellError(f"--set {proc.name}.{k}: no such parameter (known: "
                                    f"{', '.join(proc.params + tuple(proc.optional))})")
    for k, v in list(mine.items()) + list((overrides or {}).items()):
        try:
            out[k] = float(v)
        except (TypeError, ValueError):
            raise celldef.CellError(f"{cell.path}:{celldef._line(mine, k) if k in mine else line}: "
                                    f"procedures.{proc.name}.{k} must be a number, not {v!r}")
    return out


def _corners(ctx, section="corners"):
    names = ctx["corners"] or list(ctx["spec"][section])
    return [ngutil.corner(ctx["spec"], n, ctx["spec_path"], section) for n in names]


def _run_decks(ctx, decks):
    """Run {corner: (deck, workdir, name)} on at most sim_gate.MAX_JOBS ngspice at once;
    returns {corner: None or the SimError}."""
    def one(item):
        deck, wd, name = item
        if wd.exists():
            shutil.rmtree(wd)
        try:
            ngutil.run_ngspice(deck, wd, name)
            return None
        except ngutil.SimError as e:
            return e
    jobs = max(1, min(ctx["jobs"], sim_gate.MAX_JOBS))
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        return dict(zip(decks, ex.map(one, decks.values())))


def _constant_outputs(cell, proc):
    """Each output's constant value (a procedure for cells whose outputs are 0 or 1)."""
    if cell.inputs or cell.sequential:
        raise celldef.CellError(f"{cell.path}:{cell.lines.get('function', 0)}: procedure {proc} needs "
                                "constant outputs (no inputs, no state)")
    return dict(zip(cell.outputs, cell.outputs_of((), ())))


# ----------------------------------------------------------------------------- kind tie
@register("tie_dc", kinds=("tie",), params=("load_ua", "tol_v"))
def tie_dc(cell, netlist, p, ctx):
    """DC levels of a tie cell's outputs under load at every spec corner."""
    values = _constant_outputs(cell, "tie_dc")
    body, pins = ngutil.netlist_text(netlist, cell.name)
    res = {"corners": {}, "failures": []}
    corners = _corners(ctx)
    decks = {}
    for c in corners:
        nets = {o: f"out_{o}" for o in cell.outputs}
        lines = simdeck.header(f"yokecells tie_dc: {cell.name} at {c['name']}", c, body, drivers=False)
        lines += [f"VPWR vpwr 0 {c['vdd']}", simdeck.dut("XDUT", cell, pins, nets, netlist=str(netlist))]
        for o, v in values.items():
            # a 1 output sources the current into ground, a 0 output sinks it from the supply
            lines.append(f"ILOAD_{o} out_{o} 0 DC {p['load_ua']}u" if v else
                         f"ILOAD_{o} vpwr out_{o} DC {p['load_ua']}u")
            # the level it holds (a cell with more than one DC solution; powerup checks that
            # it gets there)
            lines.append(f".nodeset v(out_{o})={c['vdd'] if v else 0}")
        lines += [".control", "op", f"wrdata op.txt {' '.join(f'v(out_{o})' for o in cell.outputs)}", "quit",
                  ".endc", ".end", ""]
        decks[c["name"]] = ("\n".join(lines), ctx["workdir"] / "tie_dc" / c["name"], "tie_dc")
    errors = _run_decks(ctx, decks)
    for c in corners:
        wd = decks[c["name"]][1]
        r = {"vdd": c["vdd"], "model": c["model"], "temp_c": c["temp"], "outputs": {}}
        try:
            if errors[c["name"]]:
                raise errors[c["name"]]
            _, cols = ngutil.read_wrdata(wd / "op.txt", len(cell.outputs), min_rows=1)
        except ngutil.SimError as e:
            r.update({"pass": False, "error": str(e)})
            res["failures"].append(f"{c['name']}: {e}")
            res["corners"][c["name"]] = r
            continue
        for j, o in enumerate(cell.outputs):
            v = cols[j][-1]
            off = (c["vdd"] - v) if values[o] else v
            r["outputs"][o] = {"value": values[o], "v": round(v, 7), "offset_v": round(off, 7),
                               "rail": "power" if values[o] else "ground", "pass": off <= p["tol_v"]}
            if off > p["tol_v"]:
                res["failures"].append(f"{c['name']}: {o} {v:.5f} V is {off * 1e3:.3f} mV from its rail "
                                       f"under {p['load_ua']:g} uA (limit {p['tol_v'] * 1e3:g} mV)")
        r["offset_v"] = max(x["offset_v"] for x in r["outputs"].values())
        r["pass"] = all(x["pass"] for x in r["outputs"].values())
        res["corners"][c["name"]] = r
    return res


@register("powerup", kinds=("tie",), params=("ramp_ns", "settle_ns", "tol_v"))
def powerup(cell, netlist, p, ctx):
    """Outputs of a tie cell after the supply ramps up from 0, at every spec corner."""
    values = _constant_outputs(cell, "powerup")
    body, pins = ngutil.netlist_text(netlist, cell.name)
    ramp, settle, tol = p["ramp_ns"], p["settle_ns"], p["tol_v"]
    # a fixed window after the ramp: four settle limits (at least 20 ns)
    tstop = ramp + max(4 * settle, 20.0)
    load = float(ctx["spec"]["block_sdc"]["output_load_pf"])
    res = {"corners": {}, "failures": [], "tstop_ns": tstop}
    corners = _corners(ctx)
    decks = {}
    for c in corners:
        vdd = c["vdd"]
        nets = {o: f"out_{o}" for o in cell.outputs}
        lines = simdeck.header(f"yokecells powerup: {cell.name} at {c['name']}", c, body, drivers=False)
        lines += [f"VPWR vpwr 0 {simdeck.pwl([(0, 0), (ramp, vdd)])}",
                  simdeck.dut("XDUT", cell, pins, nets, netlist=str(netlist))]
        lines += [f"CLOAD_{o} out_{o} 0 {load}p" for o in cell.outputs]
        lines += [f".tran 5p {tstop:g}n 0 20p", ".control", "run",
                  f"wrdata wave.txt {' '.join(f'v(out_{o})' for o in cell.outputs)}", "quit", ".endc", ".end", ""]
        decks[c["name"]] = ("\n".join(lines), ctx["workdir"] / "powerup" / c["name"], "powerup")
    errors = _run_decks(ctx, decks)
    for c in corners:
        vdd = c["vdd"]
        wd = decks[c["name"]][1]
        r = {"vdd": vdd, "model": c["model"], "temp_c": c["temp"], "outputs": {}}
        try:
            if errors[c["name"]]:
                raise errors[c["name"]]
            t, cols = ngutil.read_wrdata(wd / "wave.txt", len(cell.outputs))
        except ngutil.SimError as e:
            r.update({"pass": False, "error": str(e)})
            res["failures"].append(f"{c['name']}: {e}")
            res["corners"][c["name"]] = r
            continue
        tns = [x * 1e9 for x in t]
        for j, o in enumerate(cell.outputs):
            rail = vdd if values[o] else 0.0
            # the last time after the ramp's end that the output is outside the band (the
            # settle time); 0 when it is inside from the ramp's end on
            last_out = None
            for x, v in zip(tns, cols[j]):
                if x >= ramp and abs(v - rail) > tol:
                    last_out = x
            settled = last_out is None or last_out < tns[-1]
            st = 0.0 if last_out is None else last_out - ramp
            ok = settled and st <= settle
            r["outputs"][o] = {"value": values[o], "settle_ns": round(st, 4) if settled else None,
                               "v_at_ramp_end": round(ngutil.sample(tns, cols[j], ramp), 5),
                               "v_end": round(cols[j][-1], 5), "pass": ok}
            if not ok:
                res["failures"].append(
                    f"{c['name']}: {o} " + (f"settles {st:.3f} ns after the ramp (limit {settle:g} ns)" if settled
                                            else f"not within {tol * 1e3:g} mV of its rail by {tstop:g} ns "
                                                 f"(at {cols[j][-1]:.4f} V)"))
        sts = [x["settle_ns"] for x in r["outputs"].values()]
        r["settle_ns"] = None if None in sts else max(sts)
        r["pass"] = all(x["pass"] for x in r["outputs"].values())
        res["corners"][c["name"]] = r
    return res


# ----------------------------------------------------------------------------- kind sr_latch
@register("function_corners", kinds=("sr_latch",), optional={"swing_margin_v": None, "period_ns": None},
          corners="function_corners")
def function_corners(cell, netlist, p, ctx):
    """The sim gate's vectors and checks at each corner of the spec's function_corners."""
    corners = _corners(ctx, REGISTRY["function_corners"].section)
    if "swing_margin_v" in p:
        cell = _with_margin(cell, p["swing_margin_v"])
    g = sim_gate.run_function(cell, netlist, ctx["model"], corners, ctx["spec"], ctx["workdir"] / "function_corners",
                              period=p.get("period_ns"), jobs=ctx["jobs"])
    res = {"corners": {}, "failures": list(g["failures"]), "swing_margin_v": g["swing_margin_v"],
           "period_ns": g["period_ns"], "vectors": g["vectors"]}
    for name, r in g["corners"].items():
        res["corners"][name] = {k: r.get(k) for k in ("pass", "model", "temp_c", "vdd", "high_v", "low_v",
                                                      "high_margin_v", "low_margin_v", "logic_margin_v",
                                                      "outputs", "mismatches", "static_hold_failures",
                                                      "failures", "error") if k in r}
    return res


def _with_margin(cell, margin):
    import copy
    c = copy.copy(cell)
    c.targets = dict(cell.targets, swing_margin_v=margin)
    return c


# ----------------------------------------------------------------------------- running
def check_names(cell):
    """Every name under the definition's `procedures` is a procedure of the cell's kind."""
    raw = cell.raw.get("procedures") or {}
    known = [p.name for p in for_kind(cell.kind)]
    for k in raw if isinstance(raw, dict) else ():
        if k not in known:
            raise celldef.CellError(f"{cell.path}:{celldef._line(raw, k)}: procedures.{k}: kind {cell.kind} has "
                                    f"no such procedure (it has: {', '.join(known) or 'none'})")


def run(cell, netlist, ctx, only=None, overrides=None):
    check_names(cell)
    procs = for_kind(cell.kind)
    if only:
        unknown = [n for n in only if n not in [p.name for p in procs]]
        if unknown:
            raise celldef.CellError(f"{cell.path}:{cell.lines.get('kind', 0)}: kind {cell.kind} has no "
                                    f"procedure {', '.join(unknown)}")
        procs = [p for p in procs if p.name in only]
    params = {p.name: params_of(cell, p, (overrides or {}).get(p.name)) for p in procs}
    out = {"cell": cell.name, "kind": cell.kind, "definition": str(cell.path), "netlist": str(netlist),
           "procedures": {}}
    for p in procs:
        r = p.fn(cell, netlist, params[p.name], ctx)
        r["params"] = params[p.name]
        r["pass"] = not r["failures"] and all(c.get("pass") for c in r["corners"].values())
        out["procedures"][p.name] = r
    out["pass"] = all(r["pass"] for r in out["procedures"].values())
    return out


def measured(proc, r):
    """The figure a failing corner is listed with in GAPS.md."""
    if "error" in r and r.get("error"):
        return "no solution: " + r["error"].splitlines()[0][:80]
    if proc == "tie_dc":
        return f"worst offset {r['offset_v'] * 1e3:.3f} mV"
    if proc == "powerup":
        return "never settles" if r["settle_ns"] is None else f"settles {r['settle_ns']:.3f} ns after the ramp"
    worst = max([x for o in r.get("outputs", {}).values() for x in (o["high_margin_v"], o["low_margin_v"])
                 if x is not None] or [0.0])
    return f"logic margin {r['logic_margin_v']:.3f} V; worst level {worst:.3f} V off its rail"


def target(proc, params, swing=None, period=None):
    if proc == "tie_dc":
        return f"within {params['tol_v'] * 1e3:g} mV of the rail at {params['load_ua']:g} uA"
    if proc == "powerup":
        return f"within {params['tol_v'] * 1e3:g} mV by {params['settle_ns']:g} ns after the ramp"
    return f"every vector right by the end of its {period:g} ns period, levels within {swing:g} V of the rails"


def gap_rows(result):
    """GAPS.md rows for every failing (procedure, corner) of a procedures.json result."""
    rows = []
    for name, r in result["procedures"].items():
        for corner, c in r["corners"].items():
            if not c.get("pass"):
                rows.append(f"| {result['cell']} | `{name}` at `{corner}` | {target(name, r['params'], r.get('swing_margin_v'), r.get('period_ns'))} "
                            f"| {measured(name, c)} | tests/test_procedures.py |")
    return rows


def parse_sets(sets):
    out = {}
    for s in sets or []:
        try:
            key, val = s.split("=", 1)
            name, param = key.split(".", 1)
        except ValueError:
            raise sim_gate.Bad(f"--set {s!r}: want NAME.PARAM=VALUE")
        out.setdefault(name, {})[param] = val
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", help="library cell name or a cell.yaml path")
    ap.add_argument("--netlist", help="netlist with .subckt CELL (default build/cells/CELL/pex/CELL.pex.spice)")
    ap.add_argument("--model", help="Verilog model (default build/cells/CELL/CELL.v)")
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--only", action="append", help="run only this procedure (repeatable)")
    ap.add_argument("--set", action="append", dest="sets", help="override a parameter: NAME.PARAM=VALUE")
    ap.add_argument("--corners", help="comma-separated corners of the procedure's corner section")
    ap.add_argument("--workdir")
    ap.add_argument("--out")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--record", action="store_true",
                    help="exit 0 when a procedure fails (the result is recorded; tests/test_procedures.py "
                         "judges it against GAPS.md)")
    ap.add_argument("--list", action="store_true", help="print the registry and exit")
    ap.add_argument("--gap-rows", metavar="JSON", help="print GAPS.md rows for the failures in a result and exit")
    a = ap.parse_args(argv)
    if a.gap_rows:
        print("\n".join(gap_rows(json.loads(pathlib.Path(a.gap_rows).read_text()))))
        return 0
    if a.list:
        for p in REGISTRY.values():
            print(f"{p.name}: kinds {', '.join(p.kinds)}; parameters {', '.join(p.params) or '-'}")
        return 0
    if not a.cell:
        ap.error("--cell is required")
    try:
        cell = sim_gate.load_cell(a.cell)
        netlist = pathlib.Path(a.netlist or REPO / "build" / "cells" / cell.name / "pex" / f"{cell.name}.pex.spice")
        model = pathlib.Path(a.model or REPO / "build" / "cells" / cell.name / f"{cell.name}.v")
        out = pathlib.Path(a.out or REPO / "build" / "sim" / cell.name / "procedures.json")
        for f in (netlist, a.spec):
            if not pathlib.Path(f).is_file():
                raise sim_gate.Bad(f"{f}: no such file")
        spec = ngutil.read_spec(a.spec)
        simdeck.check_ports(cell, ngutil.netlist_text(netlist, cell.name)[1], netlist)
        ctx = {"spec": spec, "spec_path": a.spec, "model": model, "jobs": a.jobs,
               "corners": a.corners.split(",") if a.corners else None,
               "workdir": pathlib.Path(a.workdir or REPO / "build" / "sim" / cell.name / "procedures")}
        result = run(cell, netlist, ctx, a.only, parse_sets(a.sets))
    except (sim_gate.Bad, ngutil.SimError, celldef.CellError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    ngutil.atomic_write(out, json.dumps(result, indent=1) + "\n")
    for name, r in result["procedures"].items():
        verdicts = ", ".join(f"{c}: {'pass' if x.get('pass') else 'fail'}" for c, x in r["corners"].items())
        print(f"{name}: {'pass' if r['pass'] else 'FAIL'} ({verdicts})")
        for f in r["failures"]:
            print(f"  {f}")
    print(("PASS" if result["pass"] else "FAIL") + f" -> {out}")
    return 0 if result["pass"] or a.record else 1


if __name__ == "__main__":
    sys.exit(main())

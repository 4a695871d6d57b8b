#!/usr/bin/env python3
"""Procedures of their own that cells of some kinds need, registered here once, by kind.

Each procedure takes its parameters from the cell definition's `procedures.<name>` mapping
(cells/<cell>/cell.yaml); a missing parameter is an error naming the file and line. Results
of every procedure of a cell go to build/sim/<cell>/procedures.json (written atomically):
{cell, netlist, pass, procedures: {name: {pass, params, corners: {corner: {pass, ...}}, failures}}}.

  kind tie
    tie_dc        (load_ua, tol_v) at every corner of corners and function_corners, DC with no
                  nodeset (a cell with one DC state needs none; a solve that lands in another
                  state fails): each output whose function is 1 within tol_v of the power pin
                  while it sources load_ua, each output whose function is 0 within tol_v of ground
                  while it sinks load_ua.
    powerup       (ramps_ns: a list, settle_ns, hold_ns, tol_v) at every corner of corners and
                  function_corners, for each ramp: power and nwell ramped linearly from 0 to vdd
                  in the ramp, every node starting at 0 (uic: no operating point, no nodeset),
                  each output carrying the rated DC load (tie_dc's load_ua at vdd, as a resistor
                  of vdd / load_ua to the other rail) and the spec's output load; each output
                  must be within tol_v of its rail at most settle_ns after the ramp ends and stay
                  there to the window's end, ramp + max(2 x ramp, hold_ns).
  kinds sr_latch, gdi_c_element
    function_corners  (no parameters; optional swing_margin_v, default targets.swing_margin_v,
                  and period_ns, default the sim gate's period) the sim gate's vectors and checks
                  (scripts/sim/sim_gate.py) at each corner of the spec's function_corners:
                  function only, not characterized.
    keeper_limit  (margin, margin_min; optional period_ns, scale_max, grid) at every corner of
                  corners and function_corners: every keeper of the netlist (keeper_groups: the
                  pulls from a rail onto a node, one device, fingers or a stack, gated by an
                  inverter of that node; of a cross-coupled inverter pair the weaker inverter)
                  widened together by a scale factor until an input can no longer flip the cell
                  (a vector of the sim gate's walk goes wrong); the limit is the largest scale
                  that still passes. No keeper is an error. A corner fails when its limit is
                  below margin_min; the worst corner's limit must be the definition's recorded
                  margin (within 5 %).
  kind gdi_c_element
    real_drivers  (tol_pct, tol_ps; optional drive_slew_ns, load_index) at every spec corner: each
                  arc edge with every input driven by an extracted kit inv_1 or buf_4 (their ramps
                  drive_slew_ns): the slew at the pin and the delay pin 50 % -> output 50 % at the
                  load index's load against the committed Liberty's table at that slew and load.

  procedures.py --cell CELL --netlist N [--model M] [--only NAME] [--set NAME.PARAM=VALUE]
                [--corners a,b] [--out build/sim/CELL/procedures.json]

Exit 0 every procedure passed at every corner (or --record), 1 a failure, 2 bad input (nothing
written).
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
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
    def __init__(self, name, kinds, params, optional, sections, fn, doc, lists=()):
        self.name, self.kinds, self.params, self.optional, self.fn, self.doc = \
            name, tuple(kinds), tuple(params), dict(optional), fn, doc
        # the parameters that are lists of numbers (the rest are numbers)
        self.lists = tuple(lists)
        # the spec sections whose corners the procedure runs at (one or more)
        self.sections = (sections,) if isinstance(sections, str) else tuple(sections)

    def corner_names(self, spec):
        """Every corner of the procedure's sections, in order, each once."""
        return list(dict.fromkeys(n for sec in self.sections for n in spec[sec]))


REGISTRY = {}


def register(name, kinds, params=(), optional=None, corners="corners", lists=()):
    """Register fn(cell, netlist, params, ctx) -> {corners, failures} for cells of `kinds`;
    `corners` names the spec section (or a tuple of sections) whose corners it runs at; `lists`
    names the parameters that are lists of numbers."""
    def deco(fn):
        if name in REGISTRY:
            raise ValueError(f"procedure {name} registered twice")
        REGISTRY[name] = Procedure(name, kinds, params, optional or {}, corners, fn, (fn.__doc__ or "").strip(),
                                   lists)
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
        where = f"{cell.path}:{celldef._line(mine, k) if k in mine else line}: procedures.{proc.name}.{k}"
        if k in proc.lists:
            # a YAML list, or from --set a comma-separated string
            items = v.split(",") if isinstance(v, str) else v
            try:
                if not isinstance(items, list) or not items:
                    raise TypeError
                out[k] = [float(x) for x in items]
            except (TypeError, ValueError):
                raise celldef.CellError(f"{where} must be a list of numbers, not {v!r}")
            continue
        try:
            out[k] = float(v)
        except (TypeError, ValueError):
            raise celldef.CellError(f"{where} must be a number, not {v!r}")
    return out


def _corners(ctx, section="corners"):
    """The corners to run (ctx["corners"] or every corner of the section(s)), each read from the
    first section that holds it."""
    sections = (section,) if isinstance(section, str) else tuple(section)
    spec = ctx["spec"]
    names = ctx["corners"] or list(dict.fromkeys(n for sec in sections for n in spec[sec]))
    out = []
    for n in names:
        sec = next((x for x in sections if n in spec[x]), sections[0])
        out.append(ngutil.corner(spec, n, ctx["spec_path"], sec))
    return out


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


# ----------------------------------------------------------------------------- worst picks
# Each figure a procedure judges or reports that is the worst of several: one small function,
# tested on unequal inputs in both orders (tests/test_procedures.py).
def worst_offset(offsets):
    """The largest offset (V) of a tie output from its rail: what tie_dc reports per corner."""
    return max(offsets)


def slowest_settle(settles):
    """The longest settle time (ns) of the outputs; None when one of them never settles."""
    settles = list(settles)
    return None if None in settles else max(settles)


def keeper_bounds(tried):
    """{scale: None if the walk passed, else its first wrong vector} -> (limit_lo, limit_hi): the
    largest passing scale and the least failing scale above it (None where there is none)."""
    passing = sorted(f for f in tried if tried[f] is None)
    lo = passing[-1] if passing else None
    hi = min((f for f in tried if tried[f] is not None and (lo is None or f > lo)), default=None)
    return lo, hi


def worst_corner(limits):
    """[(keeper limit, corner)] -> the least limit and its corner (the first corner by name of
    equals): the keeper margin the definition records."""
    return min(limits)


def worst_off_pct(offs):
    """The largest |delay off the Liberty| (%) of a corner's points, None without a point."""
    return max((abs(x) for x in offs), default=None)


def worst_off_rail(outputs):
    """The largest distance (V) of an output level from its rail over {output: {high_margin_v,
    low_margin_v}}, 0.0 when no level was seen (what a GAPS.md row of a corner gives)."""
    return max([x for o in outputs for x in (o["high_margin_v"], o["low_margin_v"]) if x is not None] or [0.0])


# ----------------------------------------------------------------------------- kind tie
# A tie cell is rated at every corner the library names (characterized and function-only).
TIE_CORNERS = ("corners", "function_corners")
# Power-up time steps: every FINE_NS for the first max(4 x settle_ns, FINE_WINDOW_NS) after the
# ramp (breakpoints of the supply's PWL, so the settle time has this resolution at any ramp),
# else at most a COARSE_STEPS-th of the window and a hundredth of the ramp.
FINE_NS = 0.02
FINE_WINDOW_NS = 20.0
COARSE_STEPS = 4000


def rated_load_ua(ctx):
    """The DC load a tie cell is rated for: tie_dc's load_ua (with any --set override), the one
    figure powerup loads the outputs with too."""
    return ctx["params"]["tie_dc"]["load_ua"]


def tie_load_lines(values, vdd, load_ua):
    """A resistor of vdd / load_ua from each output to the other rail: a 1 output sources
    load_ua into ground at vdd, a 0 output sinks it from the supply (none for a load of 0)."""
    if load_ua <= 0:
        return []
    ohms = vdd / (load_ua * 1e-6)
    return [f"RLOAD_{o} out_{o} 0 {ohms:.6g}" if v else f"RLOAD_{o} vpwr out_{o} {ohms:.6g}"
            for o, v in values.items()]


@register("tie_dc", kinds=("tie",), params=("load_ua", "tol_v"), corners=TIE_CORNERS)
def tie_dc(cell, netlist, p, ctx):
    """DC levels of a tie cell's outputs under load at every corner, solved with no nodeset."""
    values = _constant_outputs(cell, "tie_dc")
    body, pins = ngutil.netlist_text(netlist, cell.name)
    res = {"corners": {}, "failures": []}
    corners = _corners(ctx, REGISTRY["tie_dc"].sections)
    decks = {}
    for c in corners:
        nets = {o: f"out_{o}" for o in cell.outputs}
        lines = simdeck.header(f"yokecells tie_dc: {cell.name} at {c['name']}", c, body, drivers=False)
        lines += [f"VPWR vpwr 0 {c['vdd']}", simdeck.dut("XDUT", cell, pins, nets, netlist=str(netlist))]
        # a 1 output sources the current into ground, a 0 output sinks it from the supply; no
        # nodeset: the solve must find the cell's state by itself
        lines += [f"ILOAD_{o} out_{o} 0 DC {p['load_ua']}u" if v else f"ILOAD_{o} vpwr out_{o} DC {p['load_ua']}u"
                  for o, v in values.items()]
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
        r["offset_v"] = worst_offset(x["offset_v"] for x in r["outputs"].values())
        r["pass"] = all(x["pass"] for x in r["outputs"].values())
        res["corners"][c["name"]] = r
    return res


def powerup_window(ramp, p):
    """The end of the window (ns) after a ramp of `ramp` ns: ramp + max(2 x ramp, hold_ns)."""
    return ramp + max(2 * ramp, p["hold_ns"])


def ramp_key(ramp):
    return f"{ramp:g}"


@register("powerup", kinds=("tie",), params=("ramps_ns", "settle_ns", "hold_ns", "tol_v"), corners=TIE_CORNERS,
          lists=("ramps_ns",))
def powerup(cell, netlist, p, ctx):
    """Outputs of a tie cell after the supply ramps up from 0 under the rated DC load, for each
    ramp, at every corner."""
    values = _constant_outputs(cell, "powerup")
    body, pins = ngutil.netlist_text(netlist, cell.name)
    settle, tol = p["settle_ns"], p["tol_v"]
    if any(x <= 0 for x in p["ramps_ns"]):
        line = celldef._line(cell.raw["procedures"]["powerup"], "ramps_ns")
        raise celldef.CellError(f"{cell.path}:{line}: procedures.powerup.ramps_ns: every ramp must be above 0 "
                                f"({p['ramps_ns']})")
    load_ua = rated_load_ua(ctx)
    cload = float(ctx["spec"]["block_sdc"]["output_load_pf"])
    res = {"corners": {}, "failures": [], "load_ua": load_ua}
    corners = _corners(ctx, REGISTRY["powerup"].sections)
    decks = {}
    for c in corners:
        vdd = c["vdd"]
        for ramp in p["ramps_ns"]:
            tstop = powerup_window(ramp, p)
            fine_end = min(tstop, ramp + max(4 * settle, FINE_WINDOW_NS))
            n_fine = int(round((fine_end - ramp) / FINE_NS))
            pts = [(0.0, 0.0), (ramp, vdd)] + [(ramp + k * FINE_NS, vdd) for k in range(1, n_fine + 1)]
            if pts[-1][0] < tstop:
                pts.append((tstop, vdd))
            nets = {o: f"out_{o}" for o in cell.outputs}
            lines = simdeck.header(f"yokecells powerup: {cell.name} at {c['name']}, ramp {ramp:g} ns", c, body,
                                   drivers=False)
            lines += [f"VPWR vpwr 0 {simdeck.pwl(pts)}", simdeck.dut("XDUT", cell, pins, nets, netlist=str(netlist))]
            lines += [f"CLOAD_{o} out_{o} 0 {cload}p" for o in cell.outputs]
            lines += tie_load_lines(values, vdd, load_ua)
            step = max(FINE_NS, min(tstop / COARSE_STEPS, ramp / 100))
            # uic: no operating point, every node starts at 0 V with the supply
            lines += [f".tran {FINE_NS:g}n {tstop:g}n 0 {step:.6g}n uic", ".control", "run",
                      f"wrdata wave.txt {' '.join(f'v(out_{o})' for o in cell.outputs)}", "quit", ".endc", ".end", ""]
            decks[(c["name"], ramp)] = ("\n".join(lines), ctx["workdir"] / "powerup" / c["name"] / ramp_key(ramp),
                                        "powerup")
    errors = _run_decks(ctx, decks)
    for c in corners:
        vdd = c["vdd"]
        r = {"vdd": vdd, "model": c["model"], "temp_c": c["temp"], "load_ua": load_ua, "ramps": {}}
        for ramp in p["ramps_ns"]:
            tstop = powerup_window(ramp, p)
            rr = {"ramp_ns": ramp, "tstop_ns": tstop, "outputs": {}}
            r["ramps"][ramp_key(ramp)] = rr
            try:
                if errors[(c["name"], ramp)]:
                    raise errors[(c["name"], ramp)]
                t, cols = ngutil.read_wrdata(decks[(c["name"], ramp)][1] / "wave.txt", len(cell.outputs))
            except ngutil.SimError as e:
                rr.update({"pass": False, "error": str(e), "settle_ns": None})
                r.setdefault("error", str(e))
                res["failures"].append(f"{c['name']}: ramp {ramp:g} ns: {e}")
                continue
            tns = [x * 1e9 for x in t]
            for j, o in enumerate(cell.outputs):
                rail = vdd if values[o] else 0.0
                # the last sample after the ramp's end outside the band (the settle time); 0 when
                # it is inside from the ramp's end on; never settled when the last sample is out
                last_out = None
                for x, v in zip(tns, cols[j]):
                    if x >= ramp and abs(v - rail) > tol:
                        last_out = x
                settled = last_out is None or last_out < tns[-1]
                st = 0.0 if last_out is None else last_out - ramp
                ok = settled and st <= settle
                rr["outputs"][o] = {"value": values[o], "settle_ns": round(st, 4) if settled else None,
                                    "v_at_ramp_end": round(ngutil.sample(tns, cols[j], ramp), 5),
                                    "v_end": round(cols[j][-1], 5), "offset_v": round(abs(cols[j][-1] - rail), 7),
                                    "pass": ok}
                if not ok:
                    res["failures"].append(
                        f"{c['name']}: ramp {ramp:g} ns: {o} "
                        + (f"settles {st:.3f} ns after the ramp (limit {settle:g} ns)" if settled
                           else f"not within {tol * 1e3:g} mV of its rail by {tstop:g} ns (at {cols[j][-1]:.4f} V, "
                                f"{load_ua:g} uA load)"))
            rr["settle_ns"] = slowest_settle(x["settle_ns"] for x in rr["outputs"].values())
            rr["offset_v"] = worst_offset(x["offset_v"] for x in rr["outputs"].values())
            rr["pass"] = all(x["pass"] for x in rr["outputs"].values())
        done = [x for x in r["ramps"].values() if "offset_v" in x]
        r["settle_ns"] = slowest_settle(x["settle_ns"] for x in r["ramps"].values())
        if done:
            r["offset_v"] = worst_offset(x["offset_v"] for x in done)
        r["pass"] = all(x["pass"] for x in r["ramps"].values())
        res["corners"][c["name"]] = r
    return res


# ----------------------------------------------------------------------------- kind sr_latch
@register("function_corners", kinds=("sr_latch", "gdi_c_element"),
          optional={"swing_margin_v": None, "period_ns": None}, corners="function_corners")
def function_corners(cell, netlist, p, ctx):
    """The sim gate's vectors and checks at each corner of the spec's function_corners."""
    corners = _corners(ctx, REGISTRY["function_corners"].sections)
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


# ----------------------------------------------------------------------------- keepers (keeper_limit), kind gdi_c_element
def _devices(lines, cell):
    """{line index: (name, d, g, s, b, model, {param: value})} of the MOS devices (X lines with
    a w= and l=) inside `cell`'s .subckt (one device per line, as Magic writes them)."""
    out, inside = {}, False
    for k, ln in enumerate(lines):
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell.name
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if not inside or w[0][0] not in "Xx" or len(w) < 7:
            continue
        params = dict(x.split("=", 1) for x in w[6:] if "=" in x)
        if "w" in params and "l" in params:
            out[k] = (w[0], w[1], w[2], w[3], w[4], w[5], params)
    return out


def _num(v):
    """A SPICE number with an optional scale suffix (Magic writes plain numbers in um)."""
    m = re.match(r"^([-+0-9.eE]+)([a-zA-Z]*)$", v)
    if not m:
        raise ValueError(v)
    scale = {"": 1, "u": 1, "n": 1e-3, "m": 1e3}.get(m.group(2).lower())
    if scale is None:
        raise ValueError(v)
    return float(m.group(1)) * scale


def _wl(dev):
    return _num(dev[6]["w"]) / _num(dev[6]["l"])


def _conductance(devs, ks, a, b):
    """W/L of the channel network of devices `ks` from net a to net b, each device a conductance
    of its W/L (a stack in series, fingers in parallel): the current into b with a at 1 and b
    at 0, the inner nets solved by elimination."""
    nodes = sorted({n for k in ks for n in (devs[k][1], devs[k][3])} - {a, b})
    idx, size = {n: i for i, n in enumerate(nodes)}, len(nodes)
    m = [[0.0] * (size + 1) for _ in range(size)]
    for k in ks:
        g, x, y = _wl(devs[k]), devs[k][1], devs[k][3]
        for u, v in ((x, y), (y, x)):
            if u in idx:
                m[idx[u]][idx[u]] += g
                if v in idx:
                    m[idx[u]][idx[v]] -= g
                elif v == a:
                    m[idx[u]][size] += g
    for i in range(size):
        m[i] = [x / m[i][i] for x in m[i]]
        for j in range(size):
            if j != i and m[j][i]:
                m[j] = [x - m[j][i] * y for x, y in zip(m[j], m[i])]
    volt = dict({n: m[idx[n]][size] for n in nodes}, **{a: 1.0, b: 0.0})
    return sum(_wl(devs[k]) * volt[devs[k][3] if devs[k][1] == b else devs[k][1]]
               for k in ks if b in (devs[k][1], devs[k][3]))


def _pulls(lines, cell):
    """The pull networks of `cell`'s netlist: ({(gate, node): {"n": [line indices], "p": [...]}},
    the devices). A pull network is a set of nMOS (pMOS) devices on one gate net that joins
    ground (power) to one node through their channels alone: a single device, fingers in
    parallel, or a series stack whose inner nets touch nothing but the stack's channels (no
    gate, no port)."""
    devs = _devices(lines, cell)
    gnd, pwr = cell.role_pin("ground"), cell.role_pin("power")
    rails = {gnd, pwr}
    ports = set(ngutil.subckt_pins(lines, cell.name) or ())
    touch = {}
    for k, (name, d, g, s, b, model, prm) in devs.items():
        for term, n in (("d", d), ("g", g), ("s", s)):
            touch.setdefault(n, []).append((k, term))

    def kind(k):
        return "n" if "nfet" in devs[k][5] else "p" if "pfet" in devs[k][5] else None

    def inner(n, t, g):
        return n not in rails and n not in ports and \
            all(term != "g" and kind(k) == t and devs[k][2] == g for k, term in touch[n])
    out, seen = {}, set()
    for k0 in sorted(devs):
        t = kind(k0)
        if t is None or k0 in seen:
            continue
        rail, g = (gnd if t == "n" else pwr), devs[k0][2]
        if rail not in (devs[k0][1], devs[k0][3]):
            continue
        group, ends, todo = {k0}, set(), [k0]
        while todo:
            k = todo.pop()
            for n in (devs[k][1], devs[k][3]):
                if n == rail:
                    continue
                if not inner(n, t, g):
                    ends.add(n)
                    continue
                for j, _ in touch[n]:
                    if j not in group:
                        group.add(j)
                        todo.append(j)
        seen |= group
        if len(ends) == 1 and not ends & rails and g not in rails:
            out.setdefault((g, ends.pop()), {}).setdefault(t, []).extend(sorted(group))
    return out, devs


def keeper_groups(lines, cell):
    """The keepers of `cell`'s netlist, found from the structure alone: [(node, [line indices])].

    A keeper of node X is the set of pull networks onto X (_pulls: nMOS from ground or pMOS from
    power; one device, fingers or a stack) whose gate is the output of an inverter (an nMOS pull
    to ground and a pMOS pull to power on one gate and one output) whose input is X: a feedback
    path that holds X and that an input driving X must overpower. Two mutual candidates (X's
    keeper is the inverter of Y and Y's the inverter of X: a cross-coupled inverter pair) are
    one keeper, the one of smaller W/L (its networks' conductances summed). Every other
    candidate (a node's keeper gated by a restoring inverter of that node) is a keeper of its
    own; the procedures scale them all together."""
    on, devs = _pulls(lines, cell)
    rails = {"n": cell.role_pin("ground"), "p": cell.role_pin("power")}
    inverters = {key for key, v in on.items() if "n" in v and "p" in v}
    cands = {(x, g): v for (g, x), v in on.items() if g != x and (x, g) in inverters}

    def strength(x, v):
        return sum(_conductance(devs, ks, rails[t], x) for t, ks in v.items())
    out, done = [], set()
    for (x, y) in sorted(cands, key=lambda key: min(k for ks in cands[key].values() for k in ks)):
        if (x, y) in done:
            continue
        done.add((x, y))
        pick = (x, cands[(x, y)])
        mate = cands.get((y, x))
        if mate is not None:
            done.add((y, x))
            if strength(y, mate) < strength(x, cands[(x, y)]):
                pick = (y, mate)
        out.append((pick[0], sorted(k for ks in pick[1].values() for k in ks)))
    return out


def keeper_devices(lines, cell):
    """Line indices of every keeper's devices (keeper_groups), scaled together by the
    procedures. SimError when the netlist has no keeper: a kind that needs one never passes
    without it."""
    groups = keeper_groups(lines, cell)
    if not groups:
        raise ngutil.SimError(f"{cell.name}: no keeper in the netlist (no pull network onto a node gated by "
                              "an inverter of that node)")
    return sorted(k for _, ks in groups for k in ks)


def keeper_scaled(netlist, cell, scale, name=None):
    """The netlist text with the keeper's devices widened by `scale` (w, ad and as scaled), the
    subckt renamed to `name` if given. Returns (text, [keeper device names])."""
    lines = pathlib.Path(netlist).read_text().splitlines()
    keep = keeper_devices(lines, cell)
    devs = _devices(lines, cell)
    for k in keep:
        t = lines[k].split()
        for i, x in enumerate(t):
            key, _, v = x.partition("=")
            if key in ("w", "ad", "as") and v:
                t[i] = f"{key}={_num(v) * scale:.6g}"
        lines[k] = " ".join(t)
    if name:
        for k, ln in enumerate(lines):
            w = ln.split()
            if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell.name:
                w[1] = name
                lines[k] = " ".join(w)
    text = "\n".join(ln for ln in lines if ln.strip().lower() != ".end")
    return text, [devs[k][0] for k in keep]


def _keeper_deck(cell, netlist, c, seq, period, slew, load_pf, scales):
    """One instance per keeper scale, each with its own kit driver pairs, all on the walk."""
    vdd = c["vdd"]
    bodies, pins = [], None
    for i, f in enumerate(scales):
        text, _ = keeper_scaled(netlist, cell, f, f"{cell.name}__ks{i}")
        bodies.append(text)
    _, pins = ngutil.netlist_text(netlist, cell.name)
    lines = simdeck.header(f"yokecells keeper_limit: {cell.name} at {c['name']}", c, "\n".join(bodies))
    lines.append(f"VPWR vpwr 0 {vdd}")
    for i, p in enumerate(cell.inputs):
        lines.append(f"VIN_{p} src_{p} 0 {simdeck.steps_pwl([v[i] for v in seq], period, slew, vdd, sim_gate.DELAY)}")
    probes = []
    for n in range(len(scales)):
        nets = {}
        for p in cell.inputs:
            lines += simdeck.driver(f"k{n}_{p}", f"src_{p}", f"in{n}_{p}")
            nets[p] = f"in{n}_{p}"
        for o in cell.outputs:
            nets[o] = f"out{n}_{o}"
            lines.append(f"CL{n}_{o} out{n}_{o} 0 {load_pf}p")
            probes.append(f"v(out{n}_{o})")
        inst = simdeck.dut(f"XK{n}", cell, pins, nets, netlist=str(netlist))
        lines.append(inst.rsplit(" ", 1)[0] + f" {cell.name}__ks{n}")
    first = cell.expected(seq[:1])[0]
    if first is not None:
        lines += [f".nodeset v(out{n}_{o})={first[j] * vdd:g}" for n in range(len(scales))
                  for j, o in enumerate(cell.outputs)]
    lines += [f".tran 5p {len(seq) * period:g}n 0 20p", ".control", "run", f"wrdata wave.txt {' '.join(probes)}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def keeper_wrong_vectors(cell, wd, seq, ref, period, nscales, vdd):
    """Per scale (instance of _keeper_deck's deck run in `wd`): the vectors whose output is
    wrong at the end of their period, in order (empty when all are right)."""
    t, cols = ngutil.read_wrdata(wd / "wave.txt", nscales * len(cell.outputs))
    tns = [x * 1e9 for x in t]
    out = []
    for n in range(nscales):
        bad = []
        for k in range(len(seq)):
            for j in range(len(cell.outputs)):
                want = ref[k][j]
                if want == "x":
                    continue
                v = ngutil.sample(tns, cols[n * len(cell.outputs) + j], (k + 1) * period - sim_gate.SAMPLE_BEFORE_END)
                if ("1" if v > vdd / 2 else "0") != want:
                    bad.append(k)
                    break
        out.append(bad)
    return out


def keeper_walk(cell, netlist, c, seq, ref, period, load_pf, scales, wd):
    """The keeper_limit bench at corner c: _keeper_deck's deck (one instance per scale) run afresh
    in `wd`; per scale, the vectors whose output is wrong (keeper_wrong_vectors)."""
    if wd.exists():
        shutil.rmtree(wd)
    deck, _ = _keeper_deck(cell, netlist, c, seq, period, 0.1, load_pf, scales)
    ngutil.run_ngspice(deck, wd, "keeper")
    return keeper_wrong_vectors(cell, wd, seq, ref, period, len(scales), c["vdd"])


@register("keeper_limit", kinds=("sr_latch", "gdi_c_element"), params=("margin", "margin_min"),
          optional={"period_ns": None, "scale_max": 8.0, "grid": 12}, corners=("corners", "function_corners"))
def keeper_limit(cell, netlist, p, ctx):
    """The keeper width scale at which an input can no longer flip the cell, per corner."""
    corners = _corners(ctx, REGISTRY["keeper_limit"].sections)
    period = p.get("period_ns") or sim_gate.vector_period(cell)
    smax, grid = float(p.get("scale_max", 8.0)), int(p.get("grid", 12))
    if smax <= 1 or grid < 3:
        raise celldef.CellError(f"{cell.path}:{cell.lines.get('procedures', 0)}: keeper_limit: scale_max must be "
                                "above 1 and grid at least 3")
    load = float(ctx["spec"]["block_sdc"]["output_load_pf"])
    seq = cell.walk()
    ref = sim_gate.reference(cell, seq)
    lines = pathlib.Path(netlist).read_text().splitlines()
    keep = keeper_devices(lines, cell)
    devs = _devices(lines, cell)
    res = {"corners": {}, "failures": [], "period_ns": period, "scale_max": smax, "grid": grid,
           "keeper": [f"{devs[k][0]} {devs[k][5]} w={devs[k][6]['w']} l={devs[k][6]['l']}" for k in keep]}

    def one(c):
        wd = ctx["workdir"] / "keeper_limit" / c["name"]
        if wd.exists():
            shutil.rmtree(wd)
        # coarse: geometric from the drawn keeper (1) to scale_max; fine: between the last
        # passing and the first failing coarse scale
        coarse = [smax ** (i / (grid - 1)) for i in range(grid)]
        tried = {}
        for tag, scales in (("coarse", coarse), ("fine", None)):
            if scales is None:
                passing = [f for f in sorted(tried) if tried[f] is None]
                failing = [f for f in sorted(tried) if tried[f] is not None]
                if not failing or not passing or failing[0] < passing[-1]:
                    break
                lo, hi = passing[-1], failing[0]
                scales = [lo * (hi / lo) ** (i / (grid + 1)) for i in range(1, grid + 1)]
            for f, bad in zip(scales, keeper_walk(cell, netlist, c, seq, ref, period, load, scales, wd / tag)):
                tried[f] = bad[0] if bad else None
        lo, hi = keeper_bounds(tried)
        return {"model": c["model"], "temp_c": c["temp"], "vdd": c["vdd"],
                "limit_lo": round(lo, 4) if lo else None, "limit_hi": round(hi, 4) if hi else None,
                "first_wrong_vector": tried[hi] if hi else None,
                "drawn_passes": tried.get(coarse[0]) is None, "scales_tried": len(tried)}

    def guarded(c):
        try:
            return one(c)
        except ngutil.SimError as e:
            return e
    with concurrent.futures.ThreadPoolExecutor(max(1, min(ctx["jobs"], sim_gate.MAX_JOBS))) as ex:
        got = dict(zip([c["name"] for c in corners], ex.map(guarded, corners)))
    for c in corners:
        r = got[c["name"]]
        if isinstance(r, ngutil.SimError):
            e = r
            r = {"model": c["model"], "temp_c": c["temp"], "vdd": c["vdd"], "error": str(e), "pass": False}
            res["failures"].append(f"{c['name']}: {e}")
            res["corners"][c["name"]] = r
            continue
        lim = r["limit_lo"]
        r["pass"] = bool(r["drawn_passes"] and lim is not None and lim >= p["margin_min"])
        if not r["pass"]:
            res["failures"].append(f"{c['name']}: keeper limit {lim} below margin_min {p['margin_min']:g}"
                                   if r["drawn_passes"] else f"{c['name']}: the drawn keeper already loses")
        res["corners"][c["name"]] = r
    lims = [(r["limit_lo"], n) for n, r in res["corners"].items() if r.get("limit_lo") is not None]
    if lims:
        worst, wc = worst_corner(lims)
        capped = res["corners"][wc]["limit_hi"] is None
        res.update({"margin": worst, "worst_corner": wc, "margin_capped": capped})
        if abs(worst - p["margin"]) > 0.05 * p["margin"]:
            res["failures"].append(f"measured margin {worst:.3f} ({wc}) differs from the recorded margin "
                                   f"{p['margin']:g} by more than 5 %: update procedures.keeper_limit.margin "
                                   f"in {cell.path}")
    return res


# Real drivers of a diffusion input: kit cells, extracted from the kit's own layouts
# (mk/sim.mk: build/kit/<cell>/pex/<cell>.pex.spice), never copied into the library.
REAL_DRIVERS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4")
KIT_RAILS = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}


def kit_pex(name):
    return REPO / "build" / "kit" / name / "pex" / f"{name}.pex.spice"


def _driver_pins(name):
    """(pins in subckt order, input pin, output pin, inverting) of an extracted kit driver."""
    _, pins = ngutil.netlist_text(kit_pex(name), name)
    sig = [x for x in pins if x not in KIT_RAILS]
    if len(sig) != 2 or "A" not in sig:
        raise ngutil.SimError(f"{kit_pex(name)}: {name} is no one-input driver (pins {pins})")
    out = next(x for x in sig if x != "A")
    return pins, "A", out, out.upper().startswith("Y")


@register("real_drivers", kinds=("gdi_c_element",), params=("tol_pct", "tol_ps"),
          optional={"drive_slew_ns": 0.1, "load_index": 4})
def real_drivers(cell, netlist, p, ctx):
    """Each arc edge with every input driven by an extracted kit driver: slew at the pin and delay
    (pin 50 % to output 50 %) against the Liberty table at that slew and load."""
    sys.path.insert(0, str(HERE))
    import liberty
    spec = ctx["spec"]
    ch = spec["characterization"]
    load = float(ch["load_index_pf"][int(p.get("load_index", 4))])
    lo_pct, hi_pct, mid_pct = (float(ch[k]) / 100 for k in ("slew_lower_pct", "slew_upper_pct", "delay_pct"))
    dslew = float(p.get("drive_slew_ns", 0.1))
    gap, settle = cell.char["prep_ns"], cell.char["settle_ns"]
    edges = [e for a in cell.arcs() for e in a["edges"]]
    body, pins = ngutil.netlist_text(netlist, cell.name)
    drv = {}
    for d in REAL_DRIVERS:
        if not kit_pex(d).is_file():
            raise ngutil.SimError(f"{kit_pex(d)}: no such file (make {kit_pex(d).relative_to(REPO)})")
        drv[d] = _driver_pins(d)
    corners = _corners(ctx)
    decks, plan = {}, {}
    for c in corners:
        vdd = c["vdd"]
        lines = simdeck.header(f"yokecells real_drivers: {cell.name} at {c['name']}", c, body, drivers=False)
        lines += [ngutil.netlist_text(kit_pex(d), d)[0] for d in REAL_DRIVERS]
        lines.append(f"VPWR vpwr 0 {vdd}")
        items, probes, tstop = [], [], 0.0
        for d in REAL_DRIVERS:
            dpins, a_pin, y_pin, inv = drv[d]
            for e in edges:
                n = len(items)
                t_last = 1.0 + gap * (len(e["steps"]) - 1)
                nets = {}
                for q in cell.inputs:
                    level, pts = None, []
                    for k, st in enumerate(e["steps"]):
                        if q in st:
                            v = st[q] if not inv else 1 - st[q]
                            t0 = 1.0 + gap * k
                            if level is None:
                                pts = [(0.0, v * vdd)]
                            elif v != level:
                                pts += [(t0, level * vdd), (t0 + dslew, v * vdd)]
                            level = v
                    lines.append(f"VD{n}_{q} dsrc{n}_{q} 0 {simdeck.pwl(pts)}")
                    conn = dict(KIT_RAILS, **{a_pin: f"dsrc{n}_{q}", y_pin: f"pin{n}_{q}"})
                    lines.append(f"XD{n}_{q} {' '.join(conn[x] for x in dpins)} {d}")
                    nets[q] = f"pin{n}_{q}"
                for o in cell.outputs:
                    nets[o] = f"o{n}_{o}"
                    lines.append(f"CL{n}_{o} o{n}_{o} 0 {load if o == e['output'] else float(ch['load_index_pf'][0])}p")
                lines.append(simdeck.dut(f"XC{n}", cell, pins, nets, netlist=str(netlist)))
                probes += [f"v(pin{n}_{e['related']})", f"v(o{n}_{e['output']})"]
                items.append({"driver": d, "edge": e, "t_edge": t_last})
                tstop = max(tstop, t_last + dslew + settle + 2)
        lines += [f".tran 1p {tstop:g}n 0 2p", ".control", "run", f"wrdata wave.txt {' '.join(probes)}", "quit",
                  ".endc", ".end", ""]
        decks[c["name"]] = ("\n".join(lines), ctx["workdir"] / "real_drivers" / c["name"], "real_drivers")
        plan[c["name"]] = items
    errors = _run_decks(ctx, decks)
    res = {"corners": {}, "failures": [], "load_pf": load, "drive_slew_ns": dslew, "drivers": list(REAL_DRIVERS)}
    tol_rel, tol_abs = p["tol_pct"] / 100, p["tol_ps"] * 1e-3
    for c in corners:
        vdd = c["vdd"]
        r = {"model": c["model"], "temp_c": c["temp"], "vdd": vdd, "points": []}
        try:
            if errors[c["name"]]:
                raise errors[c["name"]]
            lib = liberty.Library(REPO / "lib" / f"yokecells__{c['name']}.lib")
            t, cols = ngutil.read_wrdata(decks[c["name"]][1] / "wave.txt", 2 * len(plan[c["name"]]))
        except (ngutil.SimError, liberty.LibertyError, OSError) as e:
            r.update({"pass": False, "error": str(e)})
            res["failures"].append(f"{c['name']}: {e}")
            res["corners"][c["name"]] = r
            continue
        tns = [x * 1e9 for x in t]
        for n, it in enumerate(plan[c["name"]]):
            e = it["edge"]
            vin, vout = cols[2 * n], cols[2 * n + 1]

            def cross(y, frac, rising, last=False):
                # the first crossing (the output's: the last, as the Liberty takes it)
                lvl, hits = frac * vdd, []
                for i in range(1, len(tns)):
                    if tns[i] < it["t_edge"]:
                        continue
                    if (rising and y[i - 1] < lvl <= y[i]) or (not rising and y[i - 1] > lvl >= y[i]):
                        hits.append(tns[i - 1] + (lvl - y[i - 1]) * (tns[i] - tns[i - 1]) / (y[i] - y[i - 1]))
                return (hits[-1] if last else hits[0]) if hits else None
            rin, rout = e["related_rises"], e["output_rises"]
            a, b = cross(vin, lo_pct if rin else hi_pct, rin), cross(vin, hi_pct if rin else lo_pct, rin)
            tin, tq = cross(vin, mid_pct, rin), cross(vout, mid_pct, rout, last=True)
            what = f"{it['driver']} -> {e['related']} {'rise' if rin else 'fall'} -> {e['output']} " \
                   f"{'rise' if rout else 'fall'}"
            if None in (a, b, tin, tq):
                res["failures"].append(f"{c['name']}: {what}: the pin or the output did not cross its thresholds")
                r["points"].append({"what": what, "pass": False})
                continue
            slew, delay = b - a, tq - tin
            table = lib.arc_table(cell.name, e["output"], e["related"], "cell_rise" if rout else "cell_fall").at(slew, load)
            ok = abs(delay - table) <= max(tol_rel * table, tol_abs)
            r["points"].append({"what": what, "pin_slew_ns": round(slew, 5), "delay_ns": round(delay, 5),
                                "table_ns": round(table, 5), "off_pct": round(100 * (delay - table) / table, 2),
                                "pass": ok})
            if not ok:
                res["failures"].append(f"{c['name']}: {what}: pin slew {slew:.4f} ns, delay {delay:.4f} ns, "
                                       f"Liberty {table:.4f} ns ({100 * (delay - table) / table:+.1f} %, limit "
                                       f"{p['tol_pct']:g} % or {p['tol_ps']:g} ps)")
        r["worst_off_pct"] = worst_off_pct(x["off_pct"] for x in r["points"] if "off_pct" in x)
        r["pass"] = all(x["pass"] for x in r["points"])
        res["corners"][c["name"]] = r
    return res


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
    # an override (--set NAME.PARAM) of a procedure the kind lacks would be dropped and the
    # definition's figure run in its place: an error, as an unknown parameter is
    for name, prm in (overrides or {}).items():
        if name not in [p.name for p in procs]:
            raise celldef.CellError(f"--set {name}.{next(iter(prm), '')}: kind {cell.kind} has no procedure {name} "
                                    f"(it has: {', '.join(p.name for p in procs) or 'none'})")
    if only:
        unknown = [n for n in only if n not in [p.name for p in procs]]
        if unknown:
            raise celldef.CellError(f"{cell.path}:{cell.lines.get('kind', 0)}: kind {cell.kind} has no "
                                    f"procedure {', '.join(unknown)}")
        procs = [p for p in procs if p.name in only]
    # every procedure's parameters of the kind, also those not run: one may read another's (a
    # tie's powerup loads its outputs with tie_dc's rated load)
    params = {p.name: params_of(cell, p, (overrides or {}).get(p.name)) for p in for_kind(cell.kind)}
    ctx = dict(ctx, params=params)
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
        if r["settle_ns"] is not None:
            return f"settles {r['settle_ns']:.3f} ns after the ramp"
        k, x = next((k, x) for k, x in r["ramps"].items() if x["settle_ns"] is None)
        return f"ramp {k} ns: never settles ({x['offset_v'] * 1e3:.1f} mV off its rail at {x['tstop_ns']:g} ns)"
    if proc == "real_drivers":
        return f"worst delay {r.get('worst_off_pct')} % off the Liberty"
    if proc == "keeper_limit":
        return "the drawn keeper loses" if not r.get("drawn_passes") else f"keeper limit {r.get('limit_lo')} x"
    worst = worst_off_rail(r.get("outputs", {}).values())
    return f"logic margin {r['logic_margin_v']:.3f} V; worst level {worst:.3f} V off its rail"


def target(proc, params, swing=None, period=None):
    if proc == "tie_dc":
        return f"within {params['tol_v'] * 1e3:g} mV of the rail at {params['load_ua']:g} uA"
    if proc == "powerup":
        return (f"within {params['tol_v'] * 1e3:g} mV by {params['settle_ns']:g} ns after each ramp "
                f"({', '.join(f'{x:g}' for x in params['ramps_ns'])} ns) under tie_dc's load")
    if proc == "real_drivers":
        return f"delay with kit drivers within {params['tol_pct']:g} % or {params['tol_ps']:g} ps of the Liberty"
    if proc == "keeper_limit":
        return f"keeper limit at least {params['margin_min']:g} x the drawn width"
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
    ap.add_argument("--list-drivers", action="store_true", help="print the kit driver cells the procedures read")
    ap.add_argument("--gap-rows", metavar="JSON", help="print GAPS.md rows for the failures in a result and exit")
    a = ap.parse_args(argv)
    if a.gap_rows:
        print("\n".join(gap_rows(json.loads(pathlib.Path(a.gap_rows).read_text()))))
        return 0
    if a.list_drivers:
        print(" ".join(REAL_DRIVERS))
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

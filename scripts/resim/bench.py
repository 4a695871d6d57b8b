"""Independent ngspice benches for any yokecells cell (resim), driven by its definition.

Written apart from the characterizer: every stimulus is an ideal PWL source straight on the pin
(no driver cell) whose linear ramp is sized so that its lower-to-upper threshold time equals the
Liberty slew; every measurement is done here in Python on the columns that ngspice's `wrdata`
prints. Each instance of the cell gets its own supply (power + nwell) and ground (ground + pwell)
sources, so supply, ground and input currents are all seen (KCL, leakage into every pin).

Item kinds (dicts); a deck holds items of one class (see DECK_CLASS):
  edge   one arc edge of celldef arcs(): its DC-start steps, the last one a ramp of `slew`, `load`
         on the edge's output, `other_load` on every other output -> delay, transition (ns), VPWR energy (pJ), pin charge (pF), every
         output's level before the measured step and at the end
  cap    one celldef cap_edges() entry (one input changing alone from one reachable state; `load`
         on the output it switches, if any), same measurement
  walk   celldef walk() vectors, one per period -> each output's level at each period's end
  cycle  a vector sequence (celldef cycle()) with `load` on every output -> VPWR energy (pJ)
  op     a stable state: DC operating point, outputs steered by a nodeset -> currents of every
         source, output levels (gmin 1e-16, tight tolerances)
  settle a stable state reached by its set-up steps, then a long transient settle -> the same
         (gmin 1e-15, other tolerances): the second, independent leakage solve
  dc     an input vector: DC operating point with no nodeset (a combinational output's function)
"""
import bisect
import hashlib
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sim"))
import ngutil  # noqa: E402

T_START = 0.2      # ns: first set-up step
GAP = 1.5          # ns between set-up steps
PREP_RAMP = 0.02   # ns: 0-100 % ramp of a set-up step
SETTLE = 3.5       # ns after the measured ramp ends: window end
TMAX = 2           # ps: largest time step of the timing decks
WALK_PERIOD = 3.0  # ns per walk / cycle vector, at least (the definition's settle_ns if longer)
SETTLE_TIMES_S = [1e-6, 1e-5, 1e-4, 1e-3, 1e-2]   # leakage settle samples; the last is the figure
DECK_CLASS = {"edge": "tran", "cap": "tran", "walk": "walk", "cycle": "walk", "op": "op", "settle": "settle",
              "dc": "op"}
OPTIONS = {
    "tran": ".options gmin=1e-15",
    "walk": ".options gmin=1e-15",
    # two leakage solves with different tolerances, both far below the pA figures they give
    "op": ".options gmin=1e-16 reltol=1e-4 abstol=1e-16 vntol=1e-7",
    "settle": ".options gmin=1e-15 reltol=1e-5 abstol=1e-16 vntol=1e-8 method=gear",
}


class Thresholds:
    def __init__(self, lower=20.0, upper=80.0, delay=50.0, derate=1.0):
        self.lower, self.upper, self.delay, self.derate = lower / 100, upper / 100, delay / 100, derate

    def full_ramp(self, slew):
        """0-100 % time of a linear ramp whose lower-upper time is slew * derate."""
        return slew * self.derate / (self.upper - self.lower)


class Instance:
    """Node names of instance k of the cell, from the definition's port roles."""

    def __init__(self, cdef, k):
        self.k = k
        self.inp = {p: f"i{k}_{p.lower()}" for p in cdef.inputs}
        self.out = {o: f"o{k}_{o.lower()}" for o in cdef.outputs}
        self.sup, self.gnd = f"s{k}", f"g{k}"
        self.conn = dict(self.inp, **self.out)
        for p in cdef.ports:
            if p.role in ("power", "nwell"):
                self.conn[p.name] = self.sup
            elif p.role in ("ground", "pwell"):
                self.conn[p.name] = self.gnd

    def line(self, cell, pins, netlist):
        nets = []
        for p in pins:
            if p in self.conn:
                nets.append(self.conn[p])
            elif p.upper() == "VSUBS":        # Magic's substrate port: the ground source
                nets.append(self.gnd)
            else:
                raise ngutil.SimError(f"{netlist}: .subckt {cell} port {p} is no port of the cell definition")
        missing = [p for p in self.conn if p not in pins]
        if missing:
            raise ngutil.SimError(f"{netlist}: .subckt {cell} lacks port(s) {', '.join(missing)} of its definition")
        return f"X{self.k} {' '.join(nets)} {cell}"

    def sources(self, vdd):
        return [f"VS{self.k} {self.sup} 0 {vdd}", f"VG{self.k} {self.gnd} 0 0"]

    def currents(self):
        """Source name per pin group: supply, ground, each input (current into the + node)."""
        c = {"supply": f"vs{self.k}", "ground": f"vg{self.k}"}
        c.update({p: f"vi{self.k}_{p.lower()}" for p in self.inp})
        return c


def internal_nodes(body, cell, pins):
    """Nets of the .subckt `cell` that are no port: device terminals of its element lines (X: all
    but the model name before the first parameter; M: four; R, C, L, D: two)."""
    nodes, inside, lines = [], False, []
    for ln in body.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = len(t) > 1 and t[1] == cell
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        c = t[0][0].lower()
        if c == "x":
            terms = [x for x in t[1:] if "=" not in x][:-1]
        elif c == "m":
            terms = t[1:5]
        elif c in "rcld":
            terms = t[1:3]
        else:
            continue
        for n in terms:
            if n not in pins and n != "0" and n not in nodes:
                nodes.append(n)
    return nodes


def _pwl(pts):
    return "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"


def _timeline(cdef, steps, ramps, t0, gap):
    """PWL points per input for a step list (steps[0] the DC vector), step j at t0 + (j-1)*gap
    with ramp ramps[j]; returns points per input and the start of each step."""
    vals = dict(steps[0])
    pts = {p: [(0.0, vals[p])] for p in cdef.inputs}
    starts = [0.0]
    for j, st in enumerate(steps[1:], 1):
        t = t0 + (j - 1) * gap
        starts.append(t)
        for p, v in st.items():
            pts[p] += [(t, vals[p]), (t + ramps[j], v)]
            vals[p] = v
    return pts, starts


def deck(items, netlist, cdef, corner, th, model_lib, cls):
    body, pins = ngutil.netlist_text(netlist, cdef.name)
    vdd = corner["vdd"]
    lines = [f"* resim bench ({cls}): {cdef.name} at {corner['name']}", f".lib {model_lib} {corner['model']}",
             body, f".temp {corner['temp']}", OPTIONS[cls]]
    vecs, tstop = [], 0.0
    for k, it in enumerate(items):
        x = Instance(cdef, k)
        it["_x"] = x
        lines += x.sources(vdd)
        lines.append(x.line(cdef.name, pins, netlist))
        kind = it["kind"]
        cur = x.currents()
        if kind in ("edge", "cap"):
            steps, slew = it["steps"], it["slew"]
            n = len(steps)
            ramps = [0] + [PREP_RAMP] * (n - 2) + [th.full_ramp(slew)]
            pts, starts = _timeline(cdef, steps, ramps, T_START, GAP)
            for p in cdef.inputs:
                lines.append(f"VI{k}_{p.lower()} {x.inp[p]} 0 " + _pwl([(t, v * vdd) for t, v in pts[p]]))
            # `load` on the output under measurement, `other_load` (the Liberty's convention: the
            # first load index) on every other output
            load_on = it.get("output")
            for o in cdef.outputs:
                if o == load_on and it.get("load"):
                    lines.append(f"CL{k} {x.out[o]} 0 {it['load']}p")
                elif o != load_on and it.get("other_load"):
                    lines.append(f"CL{k}_{o.lower()} {x.out[o]} 0 {it['other_load']}p")
            rel = it["related"]
            t_edge = starts[-1]
            # window: past the definition's own settle time (a slow cell asks for more)
            settle = max(SETTLE, cdef.char["settle_ns"] + 1.0) + it.get("extra", 0.0)
            it["_t"] = (t_edge, ramps[-1], t_edge + ramps[-1] + settle)
            tstop = max(tstop, it["_t"][2])
            cols = [f"v({x.inp[rel]})", f"i({cur['supply']})", f"i({cur[rel]})"] + [f"v({x.out[o]})" for o in cdef.outputs]
            vecs += cols
        elif kind in ("walk", "cycle"):
            vs = it["vectors"]
            steps = [dict(zip(cdef.inputs, vs[0]))] + [
                {p: b for p, a, b in zip(cdef.inputs, u, w) if a != b} for u, w in zip(vs, vs[1:])]
            ramp = th.full_ramp(it.get("slew", 0.05))
            per = max(WALK_PERIOD, float(cdef.char["settle_ns"]))
            pts, starts = _timeline(cdef, steps, [0] + [ramp] * (len(steps) - 1), per, per)
            for p in cdef.inputs:
                lines.append(f"VI{k}_{p.lower()} {x.inp[p]} 0 " + _pwl([(t, v * vdd) for t, v in pts[p]]))
            for o in cdef.outputs:
                if it.get("load"):
                    lines.append(f"CL{k}_{o.lower()} {x.out[o]} 0 {it['load']}p")
            # output levels sampled just before each next vector (and at the end)
            it["_t"] = [per * (j + 1) - 0.05 for j in range(len(vs))]
            it["_window"] = (per - 0.1, per * len(vs))
            tstop = max(tstop, per * len(vs))
            vecs += [f"i({cur['supply']})"] + [f"v({x.out[o]})" for o in cdef.outputs]
            if kind == "cycle":
                # the inputs' voltages and currents: the energy their sources deliver
                vecs += [f"v({x.inp[p]})" for p in cdef.inputs] + [f"i({cur[p]})" for p in cdef.inputs]
        elif kind in ("op", "dc"):
            for p in cdef.inputs:
                lines.append(f"VI{k}_{p.lower()} {x.inp[p]} 0 {it['inputs'][p] * vdd}")
            if kind == "op":
                # steered to the held state: every net at the settle transient's end, else the
                # outputs at their logic values
                for o, v in it["outputs"].items():
                    lines.append(f".nodeset v({x.out[o]})={v * vdd}")
                for n, v in it.get("nodeset", {}).items():
                    lines.append(f".nodeset v(x{k}.{n})={v:.6g}")
            vecs += [f"i({c})" for c in cur.values()] + [f"v({x.out[o]})" for o in cdef.outputs]
        elif kind == "settle":
            steps = it["steps"]
            pts, starts = _timeline(cdef, steps, [0] + [PREP_RAMP] * (len(steps) - 1), T_START, GAP)
            for p in cdef.inputs:
                lines.append(f"VI{k}_{p.lower()} {x.inp[p]} 0 " + _pwl([(t, v * vdd) for t, v in pts[p]]))
            tstop = max(tstop, SETTLE_TIMES_S[-1] * 1e9)
            it["_nodes"] = internal_nodes(body, cdef.name, pins)
            vecs += [f"i({c})" for c in cur.values()] + [f"v({x.out[o]})" for o in cdef.outputs]
            vecs += [f"v(x{k}.{n})" for n in it["_nodes"]]
        else:
            raise ValueError(f"unknown item kind {kind}")
    if cls in ("tran", "walk"):
        lines += [f".tran 1p {tstop:.4f}n 0 {TMAX}p"]
        ctl = ["run", "wrdata bench.txt " + " ".join(vecs)]
    elif cls == "settle":
        # the set-up edges are breakpoints; then steps of up to a twentieth of the run
        lines += [f".tran 0.1n {tstop:.6g}n 0 {tstop / 20:.6g}n"]
        ctl = ["run", "wrdata bench.txt " + " ".join(vecs)]
    else:
        ctl = ["op", "wrdata bench.txt " + " ".join(vecs)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *ctl, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def read_columns(path):
    """wrdata with wr_singlescale + wr_vecnames: header of names, then rows of values."""
    with open(path) as f:
        head = f.readline().split()
        data = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    if not data or len(data[0]) != len(head):
        raise ngutil.SimError(f"{path}: {len(head)} names but rows of {len(data[0]) if data else 0}")
    return head, {name.lower(): [r[i] for r in data] for i, name in enumerate(head)}


def crossings(t, y, level, after, rising):
    """Every time after `after` where y crosses level in the given direction (linear interp)."""
    j = bisect.bisect_left(t, after)
    out = []
    for i in range(max(j, 1), len(t)):
        y0, y1 = y[i - 1], y[i]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            out.append(t[i - 1] + (level - y0) * (t[i] - t[i - 1]) / (y1 - y0))
    return out


def crossing(t, y, level, after, rising, last=False):
    """The first (or the last) time after `after` where y crosses level in the given direction."""
    x = crossings(t, y, level, after, rising)
    return (x[-1] if last else x[0]) if x else None


def at(t, y, x):
    i = min(max(bisect.bisect_right(t, x) - 1, 0), len(t) - 2)
    return y[i] + (y[i + 1] - y[i]) * (x - t[i]) / (t[i + 1] - t[i])


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (data points inside plus interpolated ends)."""
    inside = [i for i in range(bisect.bisect_right(t, t0), bisect.bisect_left(t, t1))]
    xs = [t0] + [t[i] for i in inside] + [t1]
    ys = [at(t, y, t0)] + [y[i] for i in inside] + [at(t, y, t1)]
    return sum((xs[i + 1] - xs[i]) * (ys[i + 1] + ys[i]) / 2 for i in range(len(xs) - 1))


EXTRA_NS = [0.0, 10.0, 40.0]
SETTLED = 0.02                 # of vdd: an output this close to a rail has finished its edge   # longer windows for edges that have not finished in the first


ITEM_KEYS = ("kind", "related", "related_rises", "output", "output_rises", "steps", "slew", "load", "other_load", "inputs",
             "outputs", "vectors", "nodeset")


def _item_key(it, netlist, cdef, corner, th, model_lib):
    """The hash of everything an item's result depends on: its stimulus, the netlist, the cell's
    definition, corner, thresholds, model file and this bench's source."""
    core = {k: it[k] for k in ITEM_KEYS if k in it}
    if "nodeset" in core:
        core["nodeset"] = {n: round(v, 6) for n, v in core["nodeset"].items()}
    text = json.dumps([core, pathlib.Path(netlist).read_text(), cdef.path.read_text(), corner,
                       vars(th), str(model_lib), pathlib.Path(__file__).read_text()], sort_keys=True, default=str)
    return hashlib.sha256(text.encode()).hexdigest()[:32]


def measure(items, netlist, cdef, corner, th, workdir, model_lib=ngutil.MODEL_LIB, cache=None):
    """Run one deck of items of one class; fill each item's 'res' (ns, pF, pJ, nW, V). An edge
    whose output has not settled by the window's end is run again with a longer window. With
    `cache` (a folder), each item's result is kept under the hash of what it depends on, so
    checks of several Liberty copies against the same cell simulate each point once."""
    if cache:
        folder = pathlib.Path(cache) / "items"
        keys = [_item_key(it, netlist, cdef, corner, th, model_lib) for it in items]
        todo = []
        for it, k in zip(items, keys):
            f = folder / f"{k}.json"
            if f.is_file():
                it["res"] = json.loads(f.read_text())
            else:
                todo.append(it)
        if todo:
            _measure_all(todo, netlist, cdef, corner, th, workdir, model_lib)
            folder.mkdir(parents=True, exist_ok=True)
            for it, k in zip(items, keys):
                f = folder / f"{k}.json"
                if it in todo:
                    tmp = f.with_suffix(f".tmp{os.getpid()}")
                    tmp.write_text(json.dumps(it["res"]))
                    os.replace(tmp, f)
        return items
    return _measure_all(items, netlist, cdef, corner, th, workdir, model_lib)


def _measure_all(items, netlist, cdef, corner, th, workdir, model_lib):
    todo = list(items)
    for n, extra in enumerate(EXTRA_NS):
        for it in todo:
            it["extra"] = extra
        _measure(todo, netlist, cdef, corner, th, pathlib.Path(workdir) / (f"retry{n}" if n else ""), model_lib)
        todo = [it for it in todo if it["res"].get("unsettled")]
        if not todo:
            return items
    it = todo[0]
    raise ngutil.SimError(f"{workdir}: {it['related']} {'rise' if it['related_rises'] else 'fall'} at slew "
                          f"{it['slew']} load {it.get('load')}: {it['res']['unsettled']} after {EXTRA_NS[-1]} ns more")


def _measure(items, netlist, cdef, corner, th, workdir, model_lib):
    classes = {DECK_CLASS[it["kind"]] for it in items}
    if len(classes) != 1:
        raise ValueError(f"one deck holds one item class, not {sorted(classes)}")
    cls = classes.pop()
    text, _ = deck(items, netlist, cdef, corner, th, model_lib, cls)
    ngutil.run_ngspice(text, workdir, "bench")
    head, cols = read_columns(pathlib.Path(workdir) / "bench.txt")
    vdd = corner["vdd"]
    t = [x * 1e9 for x in cols[head[0].lower()]] if cls != "op" else None
    for it in items:
        x = it.pop("_x")
        cur = x.currents()

        def col(name):
            return cols[name.lower()]
        res = {}
        if it["kind"] in ("edge", "cap"):
            t_edge, ramp, t_end = it["_t"]
            rel = it["related"]
            rising_in = it["related_rises"]
            vin = col(f"v({x.inp[rel]})")
            tin = crossing(t, vin, vdd * th.delay, t_edge, rising_in)
            res["before"] = {o: at(t, col(f"v({x.out[o]})"), t_edge - 0.01) / vdd for o in cdef.outputs}
            res["after"] = {o: col(f"v({x.out[o]})")[-1] / vdd for o in cdef.outputs}
            # every output at a rail at the window's end, else the window was too short
            mid = [o for o, v in res["after"].items() if SETTLED < v < 1 - SETTLED]
            if mid or (it["kind"] == "edge" and (res["after"][it["output"]] > 0.5) != it["output_rises"]):
                res["unsettled"] = f"outputs not settled at the window end ({res['after']})"
                it["res"] = res
                it.pop("_t", None)
                continue
            if it["kind"] == "edge":
                o, rising = it["output"], it["output_rises"]
                vq = col(f"v({x.out[o]})")
                # Delay and transition at the output's last crossings (the edge after which it
                # stays); an output that crosses a threshold more than once in its direction has
                # glitched: how many times each threshold is crossed is kept.
                levels = {"lower": th.lower, "delay": th.delay, "upper": th.upper}
                xs = {k: crossings(t, vq, vdd * v, t_edge, rising) for k, v in levels.items()}
                if tin is None or not all(xs.values()):
                    raise ngutil.SimError(f"{workdir}: {rel}->{o} {'rise' if rising else 'fall'} at slew "
                                          f"{it['slew']} load {it.get('load')}: {o} did not cross its thresholds")
                lo, hi = (xs["lower"][-1], xs["upper"][-1]) if rising else (xs["upper"][-1], xs["lower"][-1])
                res["delay"] = xs["delay"][-1] - tin
                res["first_delay"] = xs["delay"][0] - tin
                res["transition"] = (hi - lo) / th.derate
                res["crossings"] = {k: len(v) for k, v in xs.items()}
                res["glitch"] = any(len(v) > 1 for v in xs.values())
            # VPWR energy of the event: V * integral(i) (A*ns = nC; V*nC = nJ; x1e3 -> pJ)
            isup = col(f"i({cur['supply']})")
            res["energy"] = -vdd * integral(t, isup, t_edge - 0.05, t_end) * 1e3
            res["end_nw"] = -vdd * isup[-1] * 1e9
            q_in = -integral(t, col(f"i({cur[rel]})"), t_edge - 0.05, t_end)
            res["in_cap"] = abs(q_in) / vdd * 1e3            # nC/V = nF -> pF
        elif it["kind"] in ("walk", "cycle"):
            res["levels"] = [{o: at(t, col(f"v({x.out[o]})"), ts) / vdd for o in cdef.outputs} for ts in it["_t"]]
            t0, t1 = it["_window"]
            res["energy"] = -vdd * integral(t, col(f"i({cur['supply']})"), t0, t1) * 1e3
            # energy the input sources deliver: integral of v(pin) * current out of the source
            pw = {}
            for p in (cdef.inputs if it["kind"] == "cycle" else ()):
                v, i = col(f"v({x.inp[p]})"), col(f"i({cur[p]})")
                pw[p] = -integral(t, [a * b for a, b in zip(v, i)], t0, t1) * 1e3
            if it["kind"] == "cycle":
                res["energy_inputs"] = sum(pw.values())
        else:
            k = -1 if it["kind"] in ("op", "dc", "settle") else None
            if it["kind"] == "settle":
                # currents at each settle sample; the figure is the last
                samples = [{n: at(t, col(f"i({c})"), s * 1e9) for n, c in cur.items()} for s in SETTLE_TIMES_S]
                res["samples"] = samples
                res["nodes"] = {n: col(f"v(x{x.k}.{n})")[-1] for n in it.pop("_nodes")}
            currents = {n: col(f"i({c})")[k] for n, c in cur.items()}   # A into the + node of each source
            volts = {"supply": vdd, "ground": 0.0}
            volts.update({p: it_in * vdd for p, it_in in it.get("state_inputs", it.get("inputs", {})).items()})
            # power into the cell = sum over sources of V * (current out of the + terminal)
            res["leak_nw"] = sum(-volts[n] * i for n, i in currents.items()) * 1e9
            res["kcl_a"] = sum(currents.values())
            res["max_a"] = max(abs(i) for i in currents.values())
            res["currents_a"] = currents
            res["levels"] = {o: col(f"v({x.out[o]})")[k] / vdd for o in cdef.outputs}
        it.pop("_t", None)
        it.pop("_window", None)
        it["res"] = res
    return items

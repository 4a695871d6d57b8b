"""Independent ngspice bench for yokecells cells (resim).

Written apart from the characterizer: every stimulus is an ideal PWL voltage source straight on
the pin (no driver cell), whose linear ramp is sized so that its lower-to-upper threshold time
equals the Liberty slew times slew_derate_from_library; every measurement is done here in Python
on the columns that ngspice's `wrdata` prints (one instance per measurement, all in one deck so
the models load once).

Item kinds (dicts):
  arc   pin, edge ('rise'|'fall' of the input and of Q), slew (ns, Liberty), load (pF)
        -> delay, transition (ns), energy (pJ, from VPWR during the event), input charge
  cap   pin, edge, slew: the input moves while the other input holds Q (no output change)
  leak  a, b, q: DC state, started from a nodeset of Q -> supply power (nW), Q level (V)
  cycle slew, load: 4-phase handshake A+, B+ (Q+), A-, B- (Q-) -> supply energy (pJ)
"""
import bisect
import hashlib
import os
import pathlib
import shutil
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sim"))
import ngutil  # noqa: E402

T_PREP = 0.1     # ns: the other input moves here (sets up the hold state)
T_EDGE = 0.6     # ns: the measured input starts its ramp here
PREP_RAMP = 0.02  # ns
CYCLE_STEP = 1.2  # ns between the handshake edges
TMAX = 2         # ps: largest time step


class Thresholds:
    def __init__(self, lower=20.0, upper=80.0, delay=50.0, derate=1.0):
        self.lower, self.upper, self.delay, self.derate = lower / 100, upper / 100, delay / 100, derate

    def full_ramp(self, slew):
        """0-100 % time of a linear ramp whose lower-upper time is slew * derate."""
        return slew * self.derate / (self.upper - self.lower)


def _src(name, node, pts):
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.5f}n {v:.5g}" for t, v in pts) + ")"


def _step(v0, v1, t, ramp):
    return [(0.0, v0), (t, v0), (t + ramp, v1)]


def deck(items, netlist, cell, corner, th, model_lib=ngutil.MODEL_LIB):
    body, pins = ngutil.netlist_text(netlist, cell)
    vdd = corner["vdd"]
    lines = [f"* resim bench: {cell} at {corner['name']}", f".lib {model_lib} {corner['model']}", body,
             f".temp {corner['temp']}", "VGND vgnd 0 0"]
    vecs = []
    tstop = T_EDGE + 1.0
    for k, it in enumerate(items):
        sup, na, nb, nq = f"vdd{k}", f"a{k}", f"b{k}", f"q{k}"
        lines.append(f"VDD{k} {sup} 0 {vdd}")
        conn = {"A": na, "B": nb, "VGND": "vgnd", "VNB": "vgnd", "VPB": sup, "VPWR": sup, "Q": nq}
        lines.append(ngutil.instance(f"X{k}", cell, pins, conn))
        kind = it["kind"]
        load = it.get("load", 0.0)
        if load:
            lines.append(f"CL{k} {nq} 0 {load}p")
        if kind in ("arc", "cap"):
            me, other = (na, nb) if it["pin"] == "A" else (nb, na)
            rise = it["edge"] == "rise"
            ramp = th.full_ramp(it["slew"])
            # arc: both inputs start equal to the measured pin's start value, the other moves first
            # to the end value (hold), so the measured edge is the one that switches Q.
            # cap: the other input stays at the measured pin's start value, so Q holds.
            v0, v1 = (0.0, vdd) if rise else (vdd, 0.0)
            lines.append(_src(f"V{me.upper()}", me, _step(v0, v1, T_EDGE, ramp)))
            if kind == "arc":
                lines.append(_src(f"V{other.upper()}", other, _step(v0, v1, T_PREP, PREP_RAMP)))
            else:
                lines.append(f"V{other.upper()} {other} 0 {v0}")
            tstop = max(tstop, T_EDGE + ramp + it.get("settle", 2.0))
            vecs += [f"v({me})", f"v({nq})", f"i(vdd{k})", f"i(v{me})"]
            it["_cols"] = dict(vin=f"v({me})", vq=f"v({nq})", isup=f"i(vdd{k})", iin=f"i(v{me})")
            it["_t"] = (T_EDGE, ramp, v0, v1)
        elif kind == "leak":
            lines.append(f"VA{k} {na} 0 {it['a'] * vdd}")
            lines.append(f"VB{k} {nb} 0 {it['b'] * vdd}")
            lines.append(f".nodeset v({nq})={it['q'] * vdd}")
            vecs += [f"v({nq})", f"i(vdd{k})"]
            it["_cols"] = dict(vq=f"v({nq})", isup=f"i(vdd{k})")
        elif kind == "cycle":
            ramp = th.full_ramp(it["slew"])
            ta = [T_EDGE, T_EDGE + 2 * CYCLE_STEP]
            tb = [T_EDGE + CYCLE_STEP, T_EDGE + 3 * CYCLE_STEP]
            lines.append(_src(f"VA{k}", na, [(0, 0), (ta[0], 0), (ta[0] + ramp, vdd), (ta[1], vdd),
                                               (ta[1] + ramp, 0)]))
            lines.append(_src(f"VB{k}", nb, [(0, 0), (tb[0], 0), (tb[0] + ramp, vdd), (tb[1], vdd),
                                               (tb[1] + ramp, 0)]))
            end = T_EDGE + 4 * CYCLE_STEP + ramp
            tstop = max(tstop, end + 1.0)
            vecs += [f"v({nq})", f"i(vdd{k})"]
            it["_cols"] = dict(vq=f"v({nq})", isup=f"i(vdd{k})")
            it["_t"] = (T_EDGE - 0.1, end)
        else:
            raise ValueError(f"unknown item kind {kind}")
    for it in items:
        if it["kind"] == "leak":
            it["_t"] = (tstop,)
    lines += [f".tran 1p {tstop:.4f}n 0 {TMAX}p",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata bench.txt " + " ".join(vecs), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path):
    """wrdata with wr_singlescale + wr_vecnames: header of names, then time + values."""
    with open(path) as f:
        head = f.readline().split()
        data = [[float(x) for x in ln.split()] for ln in f if ln.strip()]
    if not data or len(data[0]) != len(head):
        raise ngutil.SimError(f"{path}: {len(head)} names but rows of {len(data[0]) if data else 0}")
    cols = {name: [r[i] for r in data] for i, name in enumerate(head)}
    return cols[head[0]], cols


def crossing(t, y, level, after, rising):
    """First time after `after` where y crosses level in the given direction (linear interp)."""
    j = bisect.bisect_left(t, after)
    for i in range(max(j, 1), len(t)):
        y0, y1 = y[i - 1], y[i]
        if (rising and y0 < level <= y1) or (not rising and y0 > level >= y1):
            return t[i - 1] + (level - y0) * (t[i] - t[i - 1]) / (y1 - y0)
    return None


def integral(t, y, t0, t1):
    """Trapezoid integral of y over [t0, t1] (data points inside plus interpolated ends)."""
    def at(x):
        i = min(max(bisect.bisect_right(t, x) - 1, 0), len(t) - 2)
        return y[i] + (y[i + 1] - y[i]) * (x - t[i]) / (t[i + 1] - t[i])
    xs = [t0] + [x for x in t if t0 < x < t1] + [t1]
    ys = [at(xs[0])] + [y[i] for i, x in enumerate(t) if t0 < x < t1] + [at(xs[-1])]
    return sum((xs[i + 1] - xs[i]) * (ys[i + 1] + ys[i]) / 2 for i in range(len(xs) - 1))


def measure(items, netlist, cell, corner, th, workdir, model_lib=ngutil.MODEL_LIB, cache=None):
    """Run the deck; fill each item with its results (SI units converted to ns, pF, pJ, nW).

    With `cache` (a folder), the printed waveforms are kept under a hash of the deck text (which
    holds the netlist, corner and stimuli) and of this file, so checks of several Liberty copies
    against the same cell simulate once."""
    text = deck(items, netlist, cell, corner, th, model_lib)
    data = pathlib.Path(workdir) / "bench.txt"
    if cache:
        key = hashlib.sha256((text + pathlib.Path(__file__).read_text()).encode()).hexdigest()[:24]
        cached = pathlib.Path(cache) / f"{key}.txt"
        if cached.is_file():
            data = cached
        else:
            ngutil.run_ngspice(text, workdir, "bench")
            cached.parent.mkdir(parents=True, exist_ok=True)
            tmp = cached.with_suffix(".tmp" + str(os.getpid()))
            shutil.copyfile(data, tmp)
            os.replace(tmp, cached)
    else:
        ngutil.run_ngspice(text, workdir, "bench")
    t, cols = read_columns(data)
    t = [x * 1e9 for x in t]   # ns
    vdd = corner["vdd"]
    for it in items:
        c = {k: cols[v.lower()] if v.lower() in cols else cols[v] for k, v in it["_cols"].items()}
        if it["kind"] in ("arc", "cap"):
            t0, ramp, v0, v1 = it["_t"]
            rising = v1 > v0
            tin = crossing(t, c["vin"], vdd * th.delay, t0, rising)
            res = {}
            if it["kind"] == "arc":
                tq = crossing(t, c["vq"], vdd * th.delay, t0, rising)
                lo = crossing(t, c["vq"], vdd * (th.lower if rising else th.upper), t0, rising)
                hi = crossing(t, c["vq"], vdd * (th.upper if rising else th.lower), t0, rising)
                if None in (tin, tq, lo, hi):
                    raise ngutil.SimError(f"{workdir}: {it['pin']} {it['edge']} at slew {it['slew']} "
                                          f"load {it['load']}: Q did not switch")
                res["delay"] = tq - tin
                res["transition"] = (hi - lo) / th.derate
            tend = t[-1]
            # VPWR energy (pJ = V * mA * ns ... here A * ns -> nC; V * nC = nJ; x1e3 -> pJ)
            e = -vdd * integral(t, c["isup"], t0 - 0.05, tend) * 1e3
            res["energy"] = e
            q_in = -integral(t, c["iin"], t0 - 0.05, tend)   # A*ns = nC
            res["in_cap"] = abs(q_in) / vdd * 1e3            # nC/V = nF -> pF
            res["q_final"] = c["vq"][-1]
            it["res"] = res
        elif it["kind"] == "leak":
            it["res"] = {"leak_nw": -vdd * c["isup"][-1] * 1e9, "q_v": c["vq"][-1]}
        elif it["kind"] == "cycle":
            t0, t1 = it["_t"]
            it["res"] = {"energy": -vdd * integral(t, c["isup"], t0, t1 + 1.0) * 1e3}
    return items

#!/usr/bin/env python3
"""resim: re-simulate a cell with an independent ngspice bench and check its Liberty and report.

  resim.py --lib lib/yokecells__tt_025C_1v80.lib --netlist build/cells/C/pex/C.pex.spice
           [--lib lib/yokecells__ss_100C_1v60.lib] [--report reports/C.md --mag build/cells/C/C.mag]

Per Liberty (its corner is taken from the file name, else from operating_conditions):
  * arcs A->Q, B->Q, rise and fall, at every diagonal table point (slew i, load i) and at the
    reference point (slew 3, load 4): cell_rise / cell_fall / rise_transition / fall_transition
    within 5 % or 2 ps (whichever larger) of the bench; internal_power rise/fall (kit convention:
    VPWR energy of the event minus C*V^2/2 of the load) within 15 % or 2 fJ;
  * every delay / transition table: non-decreasing in load along every row, and no entry off by
    more than 1.6x from the straight line through its two load neighbours (a halved or doubled
    entry anywhere is caught); indices equal the spec's; every internal-power entry within 1.6x
    of that line too (or 2 fJ where an entry or the line is not positive);
  * timing_sense positive_unate (measured: an input rise makes Q rise), pin capacitances within
    20 % of the measured input charge / vdd, leakage_power per `when` within 10 % of the DC
    bench, cell_leakage_power within 10 % of the mean of the six states, Q max_capacitance
    equal to the last load index, max_transition of A, B and Q equal to the spec limit, and
    (with --mag) area equal to the .mag FIXED_BBOX area.
With --report, each figure of the report's `Figures` table is re-measured at its corner.
Exit 0 pass, 1 a check failed, 2 bad input. --out writes all numbers as JSON.
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import bench  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

PINS = ("A", "B")
EDGES = ("rise", "fall")
STATES = [(0, 0, 0), (1, 1, 1), (1, 0, 0), (1, 0, 1), (0, 1, 0), (0, 1, 1)]
DELAY_REL, DELAY_ABS = 0.05, 0.002        # 5 % or 2 ps
POWER_REL, POWER_ABS = 0.15, 0.002        # 15 % or 2 fJ (pJ)
CAP_REL = 0.20
LEAK_REL, LEAK_ABS = 0.10, 1e-4           # nW
SMOOTH = 1.6
# Internal energy of an output event = VPWR energy of the event minus the load's share; two
# splits are in use and give the same sum over a rise and a fall (STA adds C*V^2/2 per edge):
#   kit:   rise E - C*V^2/2, fall E - C*V^2/2  (sky130_fd_sc_hd: fall_power < 0)
#   split: rise E - C*V^2,   fall E
POWER_CONVENTIONS = {"kit (E - CV^2/2 each edge)": lambda e: 0.5,
                     "split (rise E - CV^2, fall E)": lambda e: 1.0 if e == "rise" else 0.0}
FIG_REL = {"delay": (0.05, 0.002), "energy": (0.05, 0.0), "leakage": (0.10, 1e-4), "swing": (0.0, 0.005),
           "ratio": (0.05, 0.0), "skew": (0.0, 0.02), "area": (0.0, 1e-6)}


def close(meas, ref, rel, ab):
    return abs(meas - ref) <= max(rel * abs(ref), ab)


class Checker:
    def __init__(self):
        self.fails, self.notes = [], []

    def check(self, ok, what):
        (self.notes if ok else self.fails).append(("ok   " if ok else "FAIL ") + what)


def lib_corner(path, lib, spec):
    for name in spec["corners"]:
        if name in pathlib.Path(path).name:
            return name
    for name, c in spec["corners"].items():
        if abs(float(c["vdd"]) - lib.voltage) < 1e-6 and abs(float(c["temp_c"]) - lib.temperature) < 1e-6:
            return name
    raise ngutil.SimError(f"{path}: cannot tell its corner (file name or operating_conditions)")


def split_run(items, args, corner, tag):
    """Run items in (at most) two ngspice decks in parallel; returns items with results."""
    halves = [items[0::2], items[1::2]] if args.jobs > 1 and len(items) > 8 else [items]
    th = args.th
    with concurrent.futures.ThreadPoolExecutor(len(halves)) as ex:
        futs = [ex.submit(bench.measure, h, args.netlist, args.cell, corner, th,
                          pathlib.Path(args.workdir) / f"{tag}_{k}", args.model_lib, args.cache)
                for k, h in enumerate(halves) if h]
        for f in futs:
            f.result()
    return items


def table_shape(ck, lib, cell, spec):
    S = [float(x) for x in spec["characterization"]["slew_index_ns"]]
    L = [float(x) for x in spec["characterization"]["load_index_pf"]]
    for pin in PINS:
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tb = lib.arc_table(cell, "Q", pin, kind)
            where = f"{lib.path}:{tb.line} {pin}->Q {kind}"
            ck.check(all(abs(a - b) <= 1e-6 * b for a, b in zip(tb.slew_axis(), S)) and len(tb.slew_axis()) == len(S),
                     f"{where}: slew index equals spec")
            ck.check(all(abs(a - b) <= 1e-6 * b for a, b in zip(tb.load_axis(), L)) and len(tb.load_axis()) == len(L),
                     f"{where}: load index equals spec")
            g = tb.grid()
            loads = sorted({l for _, l in g})
            slews = sorted({s for s, _ in g})
            bad_mono, bad_smooth = [], []
            for s in slews:
                row = [g[(s, l)] for l in loads]
                for j in range(1, len(row)):
                    if row[j] < row[j - 1]:
                        bad_mono.append(f"slew {s:g}: load {loads[j]:g}")
                for j in range(len(row)):
                    a, b = (j - 1, j + 1) if 0 < j < len(row) - 1 else ((1, 2) if j == 0 else (j - 2, j - 1))
                    pred = row[a] + (row[b] - row[a]) * (loads[j] - loads[a]) / (loads[b] - loads[a])
                    if pred <= 0 or row[j] <= 0 or max(row[j] / pred, pred / row[j]) > SMOOTH:
                        bad_smooth.append(f"slew {s:g} load {loads[j]:g}: {row[j]:.5g} vs line {pred:.5g}")
            ck.check(not bad_mono, f"{where}: non-decreasing in load" + (f" (not at {bad_mono[:3]})" if bad_mono else ""))
            ck.check(not bad_smooth, f"{where}: every entry within {SMOOTH}x of its load neighbours' line"
                     + (f" (off: {bad_smooth[:3]})" if bad_smooth else ""))
        # Internal power: only the diagonal is re-simulated, so every other entry must lie near
        # the line through its load neighbours (a halved or doubled entry anywhere is caught).
        # Entries may be negative (kit convention): then the difference must stay within POWER_ABS.
        for kind in ("rise_power", "fall_power"):
            tb = lib.power_table(cell, "Q", pin, kind)
            where = f"{lib.path}:{tb.line} {pin}->Q {kind}"
            g = tb.grid()
            loads = sorted({l for _, l in g})
            bad_smooth = []
            for s in sorted({s for s, _ in g}):
                row = [g[(s, l)] for l in loads]
                for j in range(len(row)):
                    a, b = (j - 1, j + 1) if 0 < j < len(row) - 1 else ((1, 2) if j == 0 else (j - 2, j - 1))
                    pred = row[a] + (row[b] - row[a]) * (loads[j] - loads[a]) / (loads[b] - loads[a])
                    if pred > 0 and row[j] > 0:
                        ok = max(row[j] / pred, pred / row[j]) <= SMOOTH
                    else:
                        ok = abs(row[j] - pred) <= POWER_ABS
                    if not ok:
                        bad_smooth.append(f"slew {s:g} load {loads[j]:g}: {row[j]:.5g} vs line {pred:.5g}")
            ck.check(not bad_smooth, f"{where}: every entry near its load neighbours' line"
                     + (f" (off: {bad_smooth[:3]})" if bad_smooth else ""))


def check_lib(args, lib_path, spec):
    ck = Checker()
    lib = liberty.Library(lib_path)
    cname = lib_corner(lib_path, lib, spec)
    corner = ngutil.corner(spec, cname, args.spec)
    cell = args.cell
    ch = spec["characterization"]
    S = [float(x) for x in ch["slew_index_ns"]]
    L = [float(x) for x in ch["load_index_pf"]]
    # thresholds from the Liberty itself (the bench then measures what the file claims)
    th = bench.Thresholds(lib.slew_lower, lib.slew_upper, lib.out_thr, lib.slew_derate)
    args.th = th
    ck.check((lib.slew_lower, lib.slew_upper, lib.in_thr, lib.out_thr)
             == (float(ch["slew_lower_pct"]), float(ch["slew_upper_pct"]), float(ch["delay_pct"]), float(ch["delay_pct"])),
             f"{lib_path}: thresholds {lib.slew_lower}/{lib.slew_upper}/{lib.in_thr}/{lib.out_thr} equal spec")
    ck.check(abs(lib.voltage - corner["vdd"]) < 1e-6 and abs(lib.temperature - corner["temp"]) < 1e-6,
             f"{lib_path}: operating conditions {lib.voltage} V {lib.temperature} C equal corner {cname}")
    table_shape(ck, lib, cell, spec)
    for pin in PINS:
        t = lib.timing(cell, "Q", pin)
        ck.check(t.attrs.get("timing_sense", "").strip('"') == "positive_unate",
                 f"{lib_path}:{t.line} {pin}->Q timing_sense positive_unate "
                 f"(is {t.attrs.get('timing_sense')})")
    lim = float(spec["limits"]["max_transition_ns"])
    for pin in PINS + ("Q",):
        mt = lib.pin_attr(cell, pin, "max_transition")
        ck.check(mt is not None and abs(float(mt) * lib.t_scale - lim) <= 1e-6 * lim,
                 f"{lib_path}: pin {pin} max_transition {mt} equals the spec limit {lim}")
    if args.mag:
        sites, h = mag_area_sites(args.mag, float(spec["row"]["site_width_um"]))
        want = sites * float(spec["row"]["site_width_um"]) * h
        area = lib.cell(cell).attrs.get("area")
        ck.check(area is not None and abs(float(area) - want) <= 1e-6 * want,
                 f"{lib_path}: area {area} equals the .mag FIXED_BBOX area {want:.6g} um^2")
    mc = lib.pin_cap(cell, "Q", "max_capacitance")
    ck.check(mc is not None and abs(mc - L[-1]) <= 1e-6 * L[-1],
             f"{lib_path}: Q max_capacitance {mc} equals the last load index {L[-1]}")

    points = sorted(set([(i, i) for i in range(min(len(S), len(L)))] + [(3, 4)]))
    items = [dict(kind="arc", pin=p, edge=e, slew=S[i], load=L[j], idx=(i, j))
             for p in PINS for e in EDGES for i, j in points]
    items += [dict(kind="cap", pin=p, edge=e, slew=S[3]) for p in PINS for e in EDGES]
    items += [dict(kind="leak", a=a, b=b, q=q) for a, b, q in STATES]
    split_run(items, args, corner, f"lib_{cname}")
    vdd = corner["vdd"]
    out = {"corner": cname, "arcs": [], "caps": {}, "leak": {}}
    swcap = {}
    for it in items:
        r = it["res"]
        if it["kind"] == "arc":
            p, e, s, l = it["pin"], it["edge"], it["slew"], it["load"]
            other = "fall" if e == "rise" else "rise"
            swcap.setdefault((p, e), []).append(r["in_cap"])
            ck.check((r["q_final"] > vdd / 2) == (e == "rise"),
                     f"{cname} bench: {p} {e} drives Q {e} (positive sense)")
            rec = {"pin": p, "edge": e, "slew": s, "load": l, "meas": r}
            for kind, key in ((f"cell_{e}", "delay"), (f"{e}_transition", "transition")):
                v = lib.arc_table(cell, "Q", p, kind).at(s, l)
                wrong = lib.arc_table(cell, "Q", p, f"cell_{other}" if key == "delay" else f"{other}_transition").at(s, l)
                rec[kind] = v
                ck.check(close(r[key], v, DELAY_REL, DELAY_ABS),
                         f"{cname} {p}->Q {kind} at slew {s:g} load {l:g}: Liberty {v:.5f} ns, "
                         f"bench {r[key]:.5f} ns (the {other} entry is {wrong:.5f})")
            pv = lib.power_table(cell, "Q", p, f"{e}_power").at(s, l)
            rec[f"{e}_power"] = pv
            rec[f"{e}_power_meas"] = {conv: r["energy"] - f(e) * l * vdd * vdd for conv, f in POWER_CONVENTIONS.items()}
            out["arcs"].append(rec)
        elif it["kind"] == "cap":
            out["caps"][f"{it['pin']}_{it['edge']}_hold"] = r["in_cap"]
            swcap.setdefault((it["pin"], it["edge"]), []).append(r["in_cap"])
        elif it["kind"] == "leak":
            out["leak"][f"{it['a']}{it['b']}{it['q']}"] = r
    # internal power: the convention that fits most entries, then every entry must fit it
    fits = {conv: sum(close(a[f"{a['edge']}_power_meas"][conv], a[f"{a['edge']}_power"], POWER_REL, POWER_ABS)
                      for a in out["arcs"]) for conv in POWER_CONVENTIONS}
    conv = max(fits, key=fits.get)
    out["power_convention"] = conv
    for a in out["arcs"]:
        e, pv = a["edge"], a[f"{a['edge']}_power"]
        pm = a[f"{e}_power_meas"][conv]
        ck.check(close(pm, pv, POWER_REL, POWER_ABS),
                 f"{cname} {a['pin']}->Q internal {e}_power at slew {a['slew']:g} load {a['load']:g}: "
                 f"Liberty {pv:.5f} pJ, bench {pm:.5f} pJ ({conv})")
    for pin in PINS:
        for attr, edges in (("rise_capacitance", ["rise"]), ("fall_capacitance", ["fall"]),
                            ("capacitance", ["rise", "fall"])):
            v = lib.pin_cap(cell, pin, attr)
            if v is None and attr != "capacitance":
                continue
            ms = [c for e in edges for c in swcap[(pin, e)]]
            lo, hi = min(ms), max(ms)
            ck.check(v is not None and lo * (1 - CAP_REL) <= v <= hi * (1 + CAP_REL),
                     f"{cname} pin {pin} {attr}: Liberty {v} pF, bench {lo:.5f}..{hi:.5f} pF (+-{CAP_REL:.0%})")
    total, states = lib.leakage(cell)
    meas = {s: out["leak"][f"{s[0]}{s[1]}{s[2]}"]["leak_nw"] for s in STATES}
    for s in STATES:
        ck.check(abs(out["leak"][f"{s[0]}{s[1]}{s[2]}"]["q_v"] - s[2] * vdd) < 0.05 * vdd,
                 f"{cname} bench: state A={s[0]} B={s[1]} holds Q={s[2]}")
    for when, v in states.items():
        match = [s for s in STATES if eval_when(when, s)]
        if not match:
            ck.check(False, f"{lib_path}: leakage when {when!r} matches no reachable state")
            continue
        m = sum(meas[s] for s in match) / len(match)
        ck.check(close(m, v, LEAK_REL, LEAK_ABS),
                 f"{cname} leakage_power when {when}: Liberty {v:.5g} nW, bench {m:.5g} nW")
    mean = sum(meas.values()) / len(meas)
    ck.check(total is not None and close(mean, total, LEAK_REL, LEAK_ABS),
             f"{cname} cell_leakage_power: Liberty {total} nW, bench mean of states {mean:.5g} nW")
    out["leak_mean_nw"] = mean
    return ck, out


def eval_when(expr, state):
    """Evaluate a Liberty boolean (A, B, Q; ! ' & * | + space-as-and, parentheses)."""
    a, b, q = state
    e = expr.replace("'", "")  # postfix negation is not used by us; treat as error below
    if "'" in expr:
        raise ngutil.SimError(f"when {expr!r}: postfix negation not supported")
    e = re.sub(r"\s+", "&", e.strip())
    py = e.replace("!", " not ").replace("&", " and ").replace("*", " and ").replace("|", " or ").replace("+", " or ")
    py = re.sub(r"\bA\b", str(bool(a)), py)
    py = re.sub(r"\bB\b", str(bool(b)), py)
    py = re.sub(r"\bQ\b", str(bool(q)), py)
    if re.search(r"[A-Za-z_]\w*", re.sub(r"\b(True|False|and|or|not)\b", "", py)):
        raise ngutil.SimError(f"when {expr!r}: unknown name")
    return eval(py, {"__builtins__": {}})  # only True/False/and/or/not remain


# ---------------------------------------------------------------- report figures

FIG_ROW = re.compile(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([A-Za-z0-9_\-]+)\s*\|\s*([-+0-9.eE]+)\s*\|\s*([^|]*)\|")


def read_figures(path):
    figs, point = {}, {}
    for n, ln in enumerate(open(path), 1):
        m = FIG_ROW.match(ln.strip())
        if m:
            figs[(m.group(1), m.group(2))] = (float(m.group(3)), m.group(4).strip(), n)
        m = re.search(r"reference point: input slew ([0-9.eE+-]+) ns, load ([0-9.eE+-]+) pF", ln)
        if m:
            point["slew"], point["load"] = float(m.group(1)), float(m.group(2))
        m = re.search(r"handshake load ([0-9.eE+-]+) pF, input slew ([0-9.eE+-]+) ns", ln)
        if m:
            point["cycle_load"], point["cycle_slew"] = float(m.group(1)), float(m.group(2))
    if not figs:
        raise ngutil.SimError(f"{path}: no `Figures` table rows")
    for k in ("slew", "load", "cycle_load", "cycle_slew"):
        if k not in point:
            raise ngutil.SimError(f"{path}: the reference point / handshake load line is missing")
    return figs, point


def mag_area_sites(mag, site_w):
    txt = pathlib.Path(mag).read_text()
    m = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", txt)
    sc = re.search(r"magscale\s+(\d+)\s+(\d+)", txt)
    if not m:
        raise ngutil.SimError(f"{mag}: no FIXED_BBOX property")
    # sky130A: 1 lambda = 0.01 um; "magscale 1 2" makes 1 unit = 0.005 um
    unit = 0.01 * int(sc.group(1)) / int(sc.group(2)) if sc else 0.01
    x0, y0, x1, y1 = (int(g) for g in m.groups())
    return (x1 - x0) * unit / site_w, (y1 - y0) * unit


def check_report(args, spec):
    ck = Checker()
    figs, pt = read_figures(args.report)
    cell = args.cell
    args.th = bench.Thresholds(float(spec["characterization"]["slew_lower_pct"]),
                               float(spec["characterization"]["slew_upper_pct"]),
                               float(spec["characterization"]["delay_pct"]))
    corners = sorted({c for _, c in figs if c in spec["corners"]})
    out = {}

    def run(cname):
        corner = ngutil.corner(spec, cname, args.spec)
        items = [dict(kind="arc", pin=p, edge=e, slew=pt["slew"], load=pt["load"]) for p in PINS for e in EDGES]
        items += [dict(kind="leak", a=a, b=b, q=q) for a, b, q in STATES]
        items.append(dict(kind="cycle", slew=pt["cycle_slew"], load=pt["cycle_load"]))
        bench.measure(items, args.netlist, cell, corner, args.th,
                      pathlib.Path(args.workdir) / f"report_{cname}", args.model_lib, args.cache)
        return cname, corner, items

    with concurrent.futures.ThreadPoolExecutor(min(2, args.jobs)) as ex:
        results = list(ex.map(run, corners))
    for cname, corner, items in results:
        d = {(it["pin"], it["edge"]): it["res"]["delay"] for it in items if it["kind"] == "arc"}
        leaks = [it["res"] for it in items if it["kind"] == "leak"]
        cyc = [it["res"]["energy"] for it in items if it["kind"] == "cycle"][0]
        vdd = corner["vdd"]
        meas = {f"delay_{p.lower()}_q_{e}": ("delay", d[(p, e)]) for p in PINS for e in EDGES}
        meas["energy_cycle"] = ("energy", cyc)
        meas["leakage"] = ("leakage", sum(r["leak_nw"] for r in leaks) / len(leaks))
        meas["swing_high"] = ("swing", min(r["q_v"] for r in leaks if r["q_v"] > vdd / 2))
        meas["swing_low"] = ("swing", max(r["q_v"] for r in leaks if r["q_v"] < vdd / 2))
        for e in EDGES:
            meas[f"ab_skew_{e}"] = ("skew", abs(d[("A", e)] - d[("B", e)]) / ((d[("A", e)] + d[("B", e)]) / 2))
        for p in PINS:
            meas[f"rise_fall_ratio_{p.lower()}"] = ("ratio", d[(p, "rise")] / d[(p, "fall")])
        out[cname] = {k: v for k, (_, v) in meas.items()}
        for key, (kind, v) in meas.items():
            if (key, cname) not in figs:
                if key.startswith(("delay", "energy", "leakage", "swing")):
                    ck.check(False, f"{args.report}: figure {key} at {cname} is missing")
                continue
            rv, unit, line = figs[(key, cname)]
            rel, ab = FIG_REL[kind]
            ck.check(close(v, rv, rel, ab), f"{args.report}:{line} {key} {cname}: report {rv} {unit}, bench {v:.5g}")
    if args.mag:
        sites, h = mag_area_sites(args.mag, float(spec["row"]["site_width_um"]))
        out["area_sites"] = sites
        key = ("area_sites", "all")
        ck.check(key in figs and close(sites, figs[key][0], 0, 1e-6),
                 f"{args.report}: area {figs.get(key, ('missing',))[0]} sites, .mag FIXED_BBOX gives {sites:g}")
        um2 = sites * float(spec["row"]["site_width_um"]) * h
        out["area_um2"] = um2
        key = ("area_um2", "all")
        ck.check(key in figs and close(um2, figs[key][0], 0, 1e-4),
                 f"{args.report}: area {figs.get(key, ('missing',))[0]} um^2, .mag FIXED_BBOX gives {um2:.6g}")
    return ck, out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", action="append", default=[], help="Liberty file (repeatable)")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--report", help="per-cell report whose Figures table is re-measured")
    ap.add_argument("--mag", help=".mag of the cell (area check of the report and the Liberty)")
    ap.add_argument("--cell", default="yokecells__c2_1")
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--out", help="JSON of all measurements and checks")
    ap.add_argument("--model-lib", default=str(ngutil.MODEL_LIB))
    ap.add_argument("--cache", help="folder keeping bench waveforms by deck hash (reuse across Liberty copies)")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("-v", "--verbose", action="store_true", help="print passing checks too")
    a = ap.parse_args(argv)
    a.jobs = max(1, min(a.jobs, 2))
    a.workdir = a.workdir or str(REPO / "build" / "resim" / a.cell)
    for f in a.lib + [a.netlist, a.spec] + ([a.report] if a.report else []) + ([a.mag] if a.mag else []):
        if not pathlib.Path(f).is_file():
            print(f"error: {f}: no such file", file=sys.stderr)
            return 2
    if not a.lib and not a.report:
        print("error: give --lib and/or --report", file=sys.stderr)
        return 2
    result = {"libs": {}, "report": None}
    fails, notes = [], []
    try:
        spec = ngutil.read_spec(a.spec)
        ngutil.netlist_text(a.netlist, a.cell)
        for lp in a.lib:
            ck, out = check_lib(a, lp, spec)
            result["libs"][lp] = out
            fails += ck.fails
            notes += ck.notes
        if a.report:
            ck, out = check_report(a, spec)
            result["report"] = out
            fails += ck.fails
            notes += ck.notes
    except (liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    result["failures"] = fails
    result["checks"] = len(fails) + len(notes)
    if a.out:
        ngutil.atomic_write(a.out, json.dumps(result, indent=1, default=str) + "\n")
    if a.verbose:
        print("\n".join(notes))
    if fails:
        print("\n".join(fails))
        print(f"FAIL: {len(fails)} of {len(fails) + len(notes)} checks")
        return 1
    print(f"PASS: {len(notes)} checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())

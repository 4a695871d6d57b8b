#!/usr/bin/env python3
"""Calibration comparison: our characterizer's Liberty of each calibration cell (build/calib/,
`make calib`) against the kit's (build/calib/kit_<corner>.json, from the kit Liberty by calib.py).

  compare.py [--json build/calib/calibration.json] [--report build/reports/calibration.md]

Per cell, corner and figure: every point's relative difference ours / kit - 1, its median and
range, and the bands of spec/calibration.yaml. The report's section "Independent bench" quotes
build/calib/independent.json (scripts/calib/independent.py, run by `make calib` before this) for
the rows spec/calibration.yaml `independent` asks for; a missing, garbled or stale file is an
error. Exit 0 written (bands met or not: the report and tests/test_calibration.py say which), 2
bad input.
"""
import argparse
import json
import math
import pathlib
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from calib import (BUILD, CALIB, FIGURES, SPEC, TABLES, CAP_ATTRS, CalibError, _same, cell_figures,  # noqa: E402,F401
                   celldef, liberty, ngutil, read_calib)
import independent  # noqa: E402


# ----------------------------------------------------------------------------- comparison
def when_key(when, cdef, where):
    """A `when` condition as the set of input vectors it selects (kit and ours spell it apart)."""
    e = celldef.Expr(when, where)
    return frozenset(v for v in cdef.input_space() if e(dict(zip(cdef.inputs, v))))


def points(cdef, ours, kit_figs, where):
    """[(figure, key, ours, kit, input slew or None)] of one cell at one corner."""
    if not (_same(ours["slews"], kit_figs["slews"]) and _same(ours["loads"], kit_figs["loads"])):
        raise CalibError(f"{where}: our indices {ours['slews']} x {ours['loads']} are not the kit's "
                         f"{kit_figs['slews']} x {kit_figs['loads']}")
    out = []
    for fig, t in TABLES.items():
        for arc in sorted(kit_figs["arcs"]):
            k, o = kit_figs["arcs"][arc][t], ours["arcs"][arc][t]
            for i, row in enumerate(k):
                for j, kv in enumerate(row):
                    out.append((fig, f"{arc} {t} [{i}][{j}]", o[i][j], kv, kit_figs["slews"][i]))
    for p in sorted(kit_figs["caps"]):
        for attr in CAP_ATTRS:
            out.append(("capacitance", f"{p} {attr}", ours["caps"][p][attr], kit_figs["caps"][p][attr], None))
    ok = {when_key(w, cdef, where): (w, v) for w, v in ours["leakage"].items()}
    for w, v in sorted(kit_figs["leakage"].items()):
        key = when_key(w, cdef, where)
        if key not in ok:
            raise CalibError(f"{where}: the kit's leakage state '{w}' has no state of ours")
        out.append(("leakage", f"when {w}", ok[key][1], v, None))
    return out


def rel_diff(ours, kit_v):
    return ours / kit_v - 1.0


def checked_diff(fig, ours, kit_v, slew):
    """The difference a point's band holds: ours / kit - 1, except that a delay is taken relative
    to at least half its input slew. A delay runs from the input's 50 % point, so on a slow ramp
    it is decided by where each model set puts the switching threshold: a few % of vdd move it by
    tens of ps, and near zero delay (it even goes negative) a plain ratio means nothing."""
    if fig.startswith("delay") and slew is not None:
        return (ours - kit_v) / max(abs(kit_v), 0.5 * slew)
    return rel_diff(ours, kit_v)


def summarize(pts):
    """{figure: (n, median, min, max, checked min, checked max)}: the relative differences, and the
    range of the checked differences."""
    by, ck = {}, {}
    for fig, _, o, k, s in pts:
        by.setdefault(fig, []).append(rel_diff(o, k))
        ck.setdefault(fig, []).append(checked_diff(fig, o, k, s))
    return {f: (len(v), statistics.median(v), min(v), max(v), min(ck[f]), max(ck[f])) for f, v in by.items()}


def band_of(bands, cell, corner, fig, which="points"):
    try:
        lo, hi = bands[cell][corner][fig][which]
        return float(lo), float(hi)
    except (KeyError, TypeError, ValueError):
        return None


def factor(b):
    return (1 + b[1]) / (1 + b[0]) if b[0] > -1 else float("inf")


def band_misses(pts, bands, cell, corner):
    """[(figure, why)] of one cell and corner: a figure without a band, a band a factor 2 wide or
    more, or a point outside its band."""
    out = []
    by, med = {}, {}
    for fig, key, o, k, s in pts:
        by.setdefault(fig, []).append((key, checked_diff(fig, o, k, s)))
        med.setdefault(fig, []).append(rel_diff(o, k))
    for fig, ds in by.items():
        b, bm = band_of(bands, cell, corner, fig), band_of(bands, cell, corner, fig, "median")
        if b is None or bm is None:
            out.append((fig, f"no points or median band in {CALIB}"))
            continue
        if not b[0] < b[1] or not bm[0] < bm[1] or factor(bm) >= 2:
            out.append((fig, f"median band {bm} is not narrower than a factor 2"))
        m = statistics.median(med[fig])
        if not bm[0] <= m <= bm[1]:
            out.append((fig, f"median {fmt_pct(m)} outside {fmt_pct(bm[0])} .. {fmt_pct(bm[1])}"))
        bad = [(key, d) for key, d in ds if not b[0] <= d <= b[1]]
        if bad:
            out.append((fig, f"{len(bad)} of {len(ds)} points outside {fmt_pct(b[0])} .. {fmt_pct(b[1])}, e.g. "
                        f"{bad[0][0]} {fmt_pct(bad[0][1])}"))
    return out


def collect(build=BUILD):
    """Every calibration point from the build: {cell: {corner: [(figure, key, ours, kit)]}}."""
    spec = celldef.read_spec(SPEC)
    cells, _ = read_calib()
    res = {}
    for corner in spec["corners"]:
        kpath = pathlib.Path(build) / "calib" / f"kit_{corner}.json"
        try:
            k = json.loads(kpath.read_text())
        except (OSError, ValueError) as e:
            raise CalibError(f"{kpath}: {e} (run: make calib)")
        for c in cells:
            cdef = celldef.load_ref(c)
            lp = pathlib.Path(build) / "calib" / corner / f"{c}.lib"
            if not lp.is_file():
                raise CalibError(f"{lp}: missing (run: make calib)")
            ours = cell_figures(liberty.Library(lp), c, cdef)
            if c not in k["cells"]:
                raise CalibError(f"{kpath}: no kit figures of {c}")
            res.setdefault(c, {})[corner] = {
                "points": points(cdef, ours, k["cells"][c], f"{lp} vs {k['lib']}"),
                "cell_leakage": (ours["cell_leakage"], k["cells"][c]["cell_leakage"]),
                "indices": (k["cells"][c]["slews"], k["cells"][c]["loads"]), "kit_lib": k["lib"]}
    return res


def fmt_pct(x):
    return f"{100 * x:+.1f} %"


def report(res, bands, bench=None):
    spec = celldef.read_spec(SPEC)
    corners = list(spec["corners"])
    lines = ["# Calibration: our characterizer on the kit's own cells, against the kit's Liberty", "",
             "Written by `scripts/calib/compare.py` (`make calib`; `make calib-update` copies it here; "
             "tests/test_calibration.py", "regenerates and compares it). Do not edit by hand.", "",
             "## Method", "",
             "- Cells: spec/calibration.yaml `cells`, each a reference definition in refcells/ (its ports, logic "
             "and hence arcs, side inputs and leakage states, as for a library cell).",
             "- Layout: the kit's own `libs.ref/sky130_fd_sc_hd/mag/<cell>.mag`, extracted into build/ref/kit/ with "
             "the library's recipe (scripts/signoff/views.tcl `pex`: C-only, coupling, no resistance). Nothing of it "
             "is committed.",
             "- Characterizer: build/char-bin/yokechar, the same decks, thresholds (delay 50 %, slew 20-80 %), "
             "models (libs.tech/combined/sky130.lib.spice) and leakage method as for the library.",
             "- Points: each cell is characterized **at the kit Liberty's own index values for that cell** "
             "(slews x loads of its timing tables, per corner), so every table point is compared without "
             "interpolation. The window after the slowest ramp (settle_ns) is sized from the kit's slowest point of the cell "
             "(its largest delay + 2.5 x its largest transition, whole ns up). Pin capacitance at slew index 3, load index 0 (as for our cells); all three of "
             "capacitance, rise_ and fall_capacitance per input. Leakage per `when` state, states matched by "
             "the input vectors they select.",
             "- Figure: relative difference ours / kit - 1 per point; median and range (min .. max) over all "
             "points. Bands (spec/calibration.yaml `bands`): the median must lie in its `median` band (always "
             "narrower than a factor 2, so a factor-2 error in either Liberty fails) and every point's *checked* "
             "difference in its `points` band. The checked difference is the relative one, except that a delay "
             "is taken relative to at least half its input slew: from the input's 50 % point on a slow ramp, "
             "the delay is set by where each model set puts the switching threshold (a few % of vdd are tens "
             "of ps) and near zero (it goes negative) a ratio means nothing. Leakage states differ from the kit "
             "by more than a factor 2 between states, so its points band is wider; its median band is not.", "",
             "Side inputs: where the kit's Liberty has one table per arc, ours holds the side inputs at the "
             "first state (walk order) in which the input alone switches the output; the kit does not say "
             "which it used, which is part of the offset of a multi-input cell.", ""]
    for c in res:
        idx = res[c][corners[0]]["indices"]
        lines.append(f"Indices of {c} (from the kit, {corners[0]}): slews {', '.join(f'{x:g}' for x in idx[0])} "
                     f"ns; loads {', '.join(f'{x:g}' for x in idx[1])} pF.")
    lines += ["", "## Relative difference ours / kit - 1", "",
              "| cell | corner | figure | points | median | min .. max | checked min .. max | band: median | band: points | in band |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    outside = []
    for c in res:
        for corner in corners:
            s = summarize(res[c][corner]["points"])
            misses = band_misses(res[c][corner]["points"], bands, c, corner)
            for fig in FIGURES:
                if fig not in s:
                    continue
                n, med, lo, hi, clo, chi = s[fig]
                b, bm = band_of(bands, c, corner, fig), band_of(bands, c, corner, fig, "median")
                ok = not [m for m in misses if m[0] == fig]
                if not ok:
                    outside.append((c, corner, fig))
                bt = f"{fmt_pct(b[0])} .. {fmt_pct(b[1])}" if b else "none"
                bmt = f"{fmt_pct(bm[0])} .. {fmt_pct(bm[1])}" if bm else "none"
                lines.append(f"| {c} | {corner} | {fig} | {n} | {fmt_pct(med)} | {fmt_pct(lo)} .. {fmt_pct(hi)} | "
                             f"{fmt_pct(clo)} .. {fmt_pct(chi)} | {bmt} | {bt} | {'yes' if ok else 'NO'} |")
    lines += ["", "## Cell leakage (cell_leakage_power, nW)", "", "| cell | corner | ours | kit | ours / kit |",
              "|---|---|---|---|---|"]
    for c in res:
        for corner in corners:
            o, k = res[c][corner]["cell_leakage"]
            lines.append(f"| {c} | {corner} | {o:.4g} | {k:.4g} | {o / k:.3f} |")
    lines += ["", "## Offset", ""]
    for c in res:
        for corner in corners:
            s = summarize(res[c][corner]["points"])
            parts = [f"{fig} {fmt_pct(s[fig][1])}" for fig in FIGURES if fig in s]
            lines.append(f"- {c} at {corner}: median {', '.join(parts)}.")
    lines += ["", "The kit's Liberty was not made from these models with this extraction, so it is not the "
              "truth here. The offsets above are stated as measured; our library's figures are ours (the models "
              "in libs.tech/combined), not scaled to the kit's Liberty."]
    if bench is not None:
        lines += independent_section(res, bench)
    if outside:
        lines += ["", "Outside their band: " + ", ".join(f"{c} {k} {f}" for c, k, f in outside) + "."]
    return "\n".join(lines) + "\n", outside


def compare(json_out, report_out):
    cells, bands = read_calib()
    res = collect()
    text, outside = report(res, bands, read_bench())
    data = {c: {k: {"points": [list(p) for p in v["points"]], "cell_leakage": list(v["cell_leakage"]),
                    "kit_lib": v["kit_lib"]} for k, v in cs.items()} for c, cs in res.items()}
    ngutil.atomic_write(json_out, json.dumps(data, indent=1) + "\n")
    ngutil.atomic_write(report_out, text)
    for c, k, f in outside:
        print(f"calib: {c} {k} {f} outside its band (spec/calibration.yaml)", file=sys.stderr)



# ----------------------------------------------------------------------------- independent bench
BENCH = BUILD / "calib" / "independent.json"
THRESHOLD_KEYS = ("in_rise", "in_fall", "out_rise", "out_fall", "slew_lower_rise", "slew_upper_rise",
                  "slew_lower_fall", "slew_upper_fall", "derate")
NETLIST_KEYS = ("file", "subckt", "devices", "diffusion_geometry", "R", "C", "other")


def _num(x):
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def read_bench(path=BENCH, calib_path=CALIB):
    """build/calib/independent.json (scripts/calib/independent.py, `make calib`), checked against
    the rows spec/calibration.yaml `independent` asks for: one result per row, no other, each
    whole (its points, and a median, least and largest that are those of its points). A missing,
    garbled or stale file is an error naming it, never an empty section."""
    path = pathlib.Path(path)
    try:
        want = independent.read_rows(calib_path)
    except independent.BenchError as e:
        raise CalibError(str(e))
    try:
        doc = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise CalibError(f"{path}: {e} (run: make calib)")

    def bad(why):
        raise CalibError(f"{path}: {why} (run: make calib)")
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not _num(doc.get("runs")) \
            or not isinstance(doc.get("models"), str) or not isinstance(doc.get("bench"), str):
        bad("not the bench's document (bench, models, runs, rows)")
    got = {}
    for n, r in enumerate(doc["rows"]):
        if not isinstance(r, dict):
            bad(f"rows[{n}] is not a mapping")
        key = tuple(r.get(k) for k in independent.ROW_KEYS)
        if key in got:
            bad(f"rows[{n}]: {' '.join(map(str, key))} twice")
        got[key] = (n, r)
    keys = [tuple(w[k] for k in independent.ROW_KEYS) for w in want]
    stale = [k for k in got if k not in keys]
    if stale:
        bad(f"rows {', '.join(' '.join(map(str, k)) for k in stale)} are not asked for by {calib_path}")
    out = []
    for key in keys:
        if key not in got:
            bad(f"no result for {' '.join(key)} ({calib_path} `independent`)")
        n, r = got[key]
        where = f"rows[{n}] ({' '.join(key)})"
        pts = r.get("points")
        if not isinstance(pts, list) or not pts:
            bad(f"{where}: no points")
        diffs = []
        for k, p in enumerate(pts):
            if not isinstance(p, dict) or not all(_num(p.get(x)) for x in ("model", "kit", "slew_ns", "load_pf")) \
                    or p["kit"] == 0 or not isinstance(p.get("arc"), str):
                bad(f"{where}: points[{k}] is not {{arc, slew_ns, load_pf, model, kit}} with numbers")
            diffs.append(p["model"] / p["kit"] - 1.0)
        n_, med, lo, hi = independent.summary(diffs)
        if r.get("n") != n_ or not all(_num(r.get(x)) for x in ("median", "min", "max")) \
                or not all(math.isclose(r[x], v, rel_tol=1e-12, abs_tol=1e-15)
                           for x, v in (("median", med), ("min", lo), ("max", hi))):
            bad(f"{where}: n, median, min, max are not those of its {len(pts)} points")
        th, net = r.get("thresholds"), r.get("netlist")
        if not isinstance(th, dict) or not all(_num(th.get(k)) for k in THRESHOLD_KEYS):
            bad(f"{where}: thresholds must give {', '.join(THRESHOLD_KEYS)}")
        if not isinstance(net, dict) or any(k not in net for k in NETLIST_KEYS):
            bad(f"{where}: netlist must give {', '.join(NETLIST_KEYS)}")
        for k in ("arcs", "slews_ns", "loads_pf"):
            if not isinstance(r.get(k), list) or not r[k]:
                bad(f"{where}: no {k}")
        if not isinstance(r.get("kit_lib"), str):
            bad(f"{where}: no kit_lib")
        out.append(r)
    return {"models": doc["models"], "runs": int(doc["runs"]), "bench": doc["bench"], "rows": out}


def _pct(x):
    return f"{x:g} %"


def thresholds_text(th):
    """The Liberty thresholds a row was measured at, rise and fall merged where equal."""
    def pair(a, b):
        return _pct(th[a]) if th[a] == th[b] else f"{_pct(th[a])} rise, {_pct(th[b])} fall"
    if (th["slew_lower_rise"], th["slew_upper_rise"]) == (th["slew_lower_fall"], th["slew_upper_fall"]):
        slew = f"{th['slew_lower_rise']:g}-{th['slew_upper_rise']:g} %"
    else:
        slew = (f"{th['slew_lower_rise']:g}-{th['slew_upper_rise']:g} % rise, "
                f"{th['slew_lower_fall']:g}-{th['slew_upper_fall']:g} % fall")
    return (f"input {pair('in_rise', 'in_fall')}, output {pair('out_rise', 'out_fall')}, slew {slew}, "
            f"slew_derate_from_library {th['derate']:g}")


def netlist_text(net):
    """What the bench's netlist holds, from its counts."""
    kind = "schematic" if net["R"] == 0 and net["C"] == 0 and net["diffusion_geometry"] == 0 else "with parasitics"
    geo = ("W and L only (no diffusion areas or perimeters: the models take them as 0)"
           if net["diffusion_geometry"] == 0 else f"{net['diffusion_geometry']} of them with diffusion areas")
    par = "no parasitics (no R or C element)" if net["R"] == 0 and net["C"] == 0 else \
        f"{net['R']} R and {net['C']} C elements"
    return f"{kind}: `.subckt {net['subckt']}` of {net['file']}, {net['devices']} devices, {geo}; {par}"


def independent_section(res, bench):
    """Report lines of the independent bench's figures, beside our medians."""
    lines = ["", "## Independent bench", "",
             f"Figures of `{bench['bench']}` (`make calib` runs it into build/calib/independent.json; this "
             "section quotes that file), a bench of its own (its own decks, not yokechar's), for the rows "
             "spec/calibration.yaml `independent` asks for:", "",
             "- Netlist: the kit cell's schematic netlist, as said per row below: no parasitics, so it is "
             "not the netlist ours is measured on (the kit's layout, extracted).",
             f"- Models: {bench['models']} (the kit's libs.tech/combined/sky130.lib.spice for the row devices; "
             "tests/test_models.py), the corner's model section and temperature (spec/yokecells.yaml), supply "
             "its vdd (the kit Liberty's operating conditions, checked equal).",
             "- Points: every arc of the reference definition whose output edge is the figure's, at every "
             "index_1 slew x index_2 load of the kit Liberty's table of that arc (its own values, listed below); "
             "side inputs as for ours.",
             "- Input: an ideal linear ramp from rail to rail whose time between the Liberty's slew thresholds "
             "is the index_1 slew x slew_derate_from_library; load: an ideal capacitor of the index_2 value. "
             "Thresholds are read from the kit Liberty's header (per row below).",
             "- Figure: delay from the input's threshold to the output's last threshold crossing in its "
             "direction, transition between the output's last slew-threshold crossings / slew_derate; per point "
             "models / Liberty - 1 (the same sign as ours / kit - 1), and median and range (min .. max) over "
             "the points.",
             f"- Runs: one ngspice run per point, one thread each: {bench['runs']} runs.", "",
             "| cell | corner | figure | points | independent bench: median | min .. max | ours (median) |",
             "|---|---|---|---|---|---|---|"]
    for r in bench["rows"]:
        c, k, f = r["cell"], r["corner"], r["figure"]
        s = summarize(res[c][k]["points"]) if c in res and k in res[c] else {}
        ours = fmt_pct(s[f][1]) if f in s else "-"
        lines.append(f"| {c} | {k} | {f} | {r['n']} | {fmt_pct(r['median'])} | {fmt_pct(r['min'])} .. "
                     f"{fmt_pct(r['max'])} | {ours} |")
    lines.append("")
    for r in bench["rows"]:
        lines.append(f"- {r['cell']} {r['corner']} {r['figure']}: {netlist_text(r['netlist'])}; "
                     f"Liberty {r['kit_lib']}, thresholds {thresholds_text(r['thresholds'])}; "
                     f"arcs {', '.join(r['arcs'])} x slews {', '.join(f'{x:g}' for x in r['slews_ns'])} ns "
                     f"x loads {', '.join(f'{x:g}' for x in r['loads_pf'])} pF.")
    lines += ["", "Ours is measured on the kit layout's extraction (coupling capacitance, diffusion areas); the "
              "bench's schematic has neither, so the two columns are not two measurements of one netlist. On "
              "the extraction the bench gives ours: tests/test_calibration.py::test_bench_on_extracted_gives_ours "
              "runs it there at three points of every row against our Liberty."]
    return lines


# A suggested band (compare.py --suggest): the measured value(s) with a margin in relative
# difference; leakage (whose ratio to the kit's spans decades and, at ss, sits near -100 %) with a
# factor on the ratio ours / kit instead.
SUGGEST_MEDIAN, SUGGEST_POINTS = 0.03, 0.05
SUGGEST_LEAK_MEDIAN, SUGGEST_LEAK_POINTS = 1.25, 1.5


def suggest(res):
    """Bands around this build's figures, as YAML text for spec/calibration.yaml (a maintainer
    decides; tests never write bands)."""
    def band(lo, hi):
        return f"[{math.floor(lo * 1e4) / 1e4:+.4f}, {math.ceil(hi * 1e4) / 1e4:+.4f}]"
    out = ["bands:"]
    for c in res:
        out.append(f"  {c}:")
        for corner, v in res[c].items():
            out.append(f"    {corner}:")
            s = summarize(v["points"])
            for fig in FIGURES:
                n, med, lo, hi, clo, chi = s[fig]
                if fig == "leakage":
                    m = SUGGEST_LEAK_MEDIAN
                    pm = SUGGEST_LEAK_POINTS
                    mb = band((1 + med) / m - 1, (1 + med) * m - 1)
                    pb = band((1 + clo) / pm - 1, (1 + chi) * pm - 1)
                else:
                    mb = band(med - SUGGEST_MEDIAN, med + SUGGEST_MEDIAN)
                    pb = band(clo - SUGGEST_POINTS, chi + SUGGEST_POINTS)
                out.append(f"      {fig}: {{median: {mb}, points: {pb}}}")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--json", default=str(BUILD / "calib" / "calibration.json"))
    ap.add_argument("--report", default=str(BUILD / "reports" / "calibration.md"))
    ap.add_argument("--suggest", action="store_true", help="print bands around this build's figures (YAML)")
    a = ap.parse_args(argv)
    try:
        if a.suggest:
            print(suggest(collect()), end="")
            return 0
        compare(a.json, a.report)
    except (CalibError, independent.BenchError, celldef.CellError, liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Calibration comparison: our characterizer's Liberty of each calibration cell (build/calib/,
`make calib`) against the kit's (build/calib/kit_<corner>.json, from the kit Liberty by calib.py).

  compare.py [--json build/calib/calibration.json] [--report build/reports/calibration.md]

Per cell, corner and figure: every point's relative difference ours / kit - 1, its median and
range, and the bands of spec/calibration.yaml. Exit 0 written (bands met or not: the report and
tests/test_calibration.py say which), 2 bad input.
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


def report(res, bands, independent=()):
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
    if independent:
        lines += ["", "An independent bench (the kit's ngspice models against the kit's Liberty, the same sign: "
                  "models / Liberty - 1; spec/calibration.yaml `independent`) found:", "",
                  "| cell | corner | figure | independent bench | ours (median) |", "|---|---|---|---|---|"]
        for r in independent:
            s = summarize(res[r["cell"]][r["corner"]]["points"]) if r["cell"] in res and r["corner"] in res[r["cell"]] \
                else {}
            ours = fmt_pct(s[r["figure"]][1]) if r["figure"] in s else "-"
            lines.append(f"| {r['cell']} | {r['corner']} | {r['figure']} | {fmt_pct(float(r['value']))} | {ours} |")
    if outside:
        lines += ["", "Outside their band: " + ", ".join(f"{c} {k} {f}" for c, k, f in outside) + "."]
    return "\n".join(lines) + "\n", outside


def compare(json_out, report_out):
    cells, bands = read_calib()
    res = collect()
    text, outside = report(res, bands, read_independent())
    data = {c: {k: {"points": [list(p) for p in v["points"]], "cell_leakage": list(v["cell_leakage"]),
                    "kit_lib": v["kit_lib"]} for k, v in cs.items()} for c, cs in res.items()}
    ngutil.atomic_write(json_out, json.dumps(data, indent=1) + "\n")
    ngutil.atomic_write(report_out, text)
    for c, k, f in outside:
        print(f"calib: {c} {k} {f} outside its band (spec/calibration.yaml)", file=sys.stderr)



def read_independent(path=CALIB):
    """spec/calibration.yaml `independent`: figures of another bench, quoted beside ours."""
    import yaml
    rows = (yaml.safe_load(pathlib.Path(path).read_text()) or {}).get("independent") or []
    for n, r in enumerate(rows):
        if not isinstance(r, dict) or set(r) != {"cell", "corner", "figure", "value"} or r["figure"] not in FIGURES:
            raise CalibError(f"{path}: independent[{n}] must be {{cell, corner, figure, value}} with a figure of "
                             f"{', '.join(FIGURES)}")
    return rows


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
    except (CalibError, celldef.CellError, liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

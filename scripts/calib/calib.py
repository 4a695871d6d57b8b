#!/usr/bin/env python3
"""Reference cells and the calibration of our characterizer against the kit's Liberty.

  calib.py netlist --def refcells/R/cell.yaml --pex build/ref/kit/K/pex/K.pex.spice -o F
      the netlist yokechar reads for a reference: the extraction of its kit cell, plus its
      wrapper subckt (`netlist` of the definition) whose `* kit pins:` line must be the
      extracted subckt's pins in order (the wrapper connects by position)
  calib.py kit --corner C --lib KIT.lib -o build/calib/kit_C.json
      the kit Liberty's figures of every calibration cell (spec/calibration.yaml `cells`):
      per arc the delay and transition tables with their indices, pin capacitances, leakage states
  calib.py job --def refcells/R/cell.yaml --kit build/calib/kit_C.json -o F
      the cell's charjob (celldef charjob) at the kit's own index values for that cell
  calib.py compare [--json F] [--report F]
      per cell, corner and figure, every point's relative difference ours / kit - 1, with median,
      range and the band of spec/calibration.yaml; writes the points (JSON) and the report

Nothing here names a cell or a pin: cells come from spec/calibration.yaml, pins and arcs from
the definitions (scripts/cell/celldef.py) and the Liberty files. Exit 0 written, 2 bad input.
"""
import argparse
import json
import math
import pathlib
import re
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import celldef  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

SPEC = REPO / "spec" / "yokecells.yaml"
CALIB = REPO / "spec" / "calibration.yaml"
BUILD = REPO / "build"
TABLES = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
          "transition_rise": "rise_transition", "transition_fall": "fall_transition"}
FIGURES = list(TABLES) + ["capacitance", "leakage"]
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
# two index values are the same point when this close (the kit prints 6-9 digits)
INDEX_REL = 1e-5


class CalibError(Exception):
    pass


def kit_lib_name(corner):
    return f"sky130_fd_sc_hd__{corner}.lib"


# ----------------------------------------------------------------------------- netlist
def netlist(def_path, pex, out):
    r = celldef.load(def_path)
    if r.kit_cell is None:
        raise CalibError(f"{def_path}:1: not a reference definition (no kit_cell)")
    body, pins = ngutil.netlist_text(pex, r.kit_cell)
    text = f"* {r.name}: extraction of the kit's {r.kit_cell} ({pex})\n{body.rstrip()}\n"
    if r.wrapper is not None:
        wtext = r.wrapper.read_text()
        m = next(((n, ln) for n, ln in enumerate(wtext.splitlines(), 1) if re.match(r"^\*\s*kit pins:", ln)), None)
        if m is None:
            raise CalibError(f"{r.wrapper}:1: no '* kit pins: ...' line (the extracted subckt's pins, in order)")
        want = m[1].split(":", 1)[1].split()
        if want != pins:
            raise CalibError(f"{r.wrapper}:{m[0]}: kit pins {' '.join(want)} differ from the extracted "
                             f"{r.kit_cell} in {pex}: {' '.join(pins)}")
        text += f"* wrapper {r.wrapper.relative_to(REPO) if r.wrapper.is_relative_to(REPO) else r.wrapper}\n"
        text += wtext.rstrip() + "\n"
    ngutil.atomic_write(out, text + ".end\n")


# ----------------------------------------------------------------------------- Liberty figures
def cell_figures(lib, cell, cdef):
    """The figures of one cell in one Liberty (kit or ours), arcs from the definition:
    {"slews", "loads", "arcs": {"<rel>-><out>": {table: rows}}, "caps": {pin: {attr: pF}},
     "leakage": {when: nW}, "cell_leakage": nW}."""
    out = {"arcs": {}, "caps": {}, "slews": None, "loads": None}
    for a in cdef.arcs():
        key = f"{a['related']}->{a['output']}"
        out["arcs"][key] = {}
        for t in TABLES.values():
            tab = lib.arc_table(cell, a["output"], a["related"], t)
            s, ld = tab.slew_axis(), tab.load_axis()
            if out["slews"] is None:
                out["slews"], out["loads"] = s, ld
            elif not (_same(s, out["slews"]) and _same(ld, out["loads"])):
                raise CalibError(f"{lib.path}:{tab.line}: {cell} {key} {t}: indices differ from the cell's "
                                 "other tables (one set of indices per cell is characterized)")
            if tab.var1 == "total_output_net_capacitance":
                raise CalibError(f"{lib.path}:{tab.line}: {cell} {key} {t}: load on the first axis is not read")
            out["arcs"][key][t] = tab.values
    for p in cdef.inputs:
        out["caps"][p] = {}
        for attr in CAP_ATTRS:
            v = lib.pin_cap(cell, p, attr)
            if v is None:
                raise CalibError(f"{lib.path}: {cell} pin {p} has no {attr}")
            out["caps"][p][attr] = v
    total, states = lib.leakage(cell)
    out["leakage"], out["cell_leakage"] = states, total
    return out


def _same(a, b):
    return len(a) == len(b) and all(abs(x - y) <= INDEX_REL * max(abs(x), abs(y), 1e-12) for x, y in zip(a, b))


def read_calib(path=CALIB):
    try:
        import yaml
        d = yaml.safe_load(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise CalibError(f"{path}:0: cannot read: {e}")
    cells = celldef.calib_cells(REPO)
    return cells, d.get("bands") or {}


def kit(corner, lib_path, out):
    cells, _ = read_calib()
    lib = liberty.Library(lib_path)
    res = {"corner": corner, "lib": str(lib_path), "cells": {}}
    for c in cells:
        cdef = celldef.load_ref(c)
        res["cells"][c] = cell_figures(lib, cdef.kit_cell, cdef)
    ngutil.atomic_write(out, json.dumps(res, indent=1) + "\n")


def job(def_path, kit_json, out):
    cdef = celldef.load(def_path)
    k = json.loads(pathlib.Path(kit_json).read_text())
    if cdef.name not in k["cells"]:
        raise CalibError(f"{kit_json}: no kit figures of {cdef.name} (is it in {CALIB}?)")
    j = celldef.charjob(cdef, celldef.read_spec(SPEC))
    f = k["cells"][cdef.name]
    j["slews_ns"], j["loads_pf"] = f["slews"], f["loads"]
    # The kit's loads go up to ~0.18 pF, where (ss) outputs take ~6 ns to cross and ~5 ns to
    # swing 20-80 %: the window must reach 2 % of the rail (50 -> 98 % of an exponential is 2.3
    # of its 20-80 times), so it is sized from the kit's own slowest point.
    worst = max(max(max(r) for r in f["arcs"][a][t]) for a in f["arcs"] for t in ("cell_rise", "cell_fall"))
    worst_tr = max(max(max(r) for r in f["arcs"][a][t]) for a in f["arcs"]
                   for t in ("rise_transition", "fall_transition"))
    j["cell"]["settle_ns"] = max(float(j["cell"]["settle_ns"]), float(math.ceil(worst + 2.5 * worst_tr)))
    ngutil.atomic_write(out, json.dumps(j, indent=1) + "\n")


# ----------------------------------------------------------------------------- comparison
def when_key(when, cdef, where):
    """A `when` condition as the set of input vectors it selects (kit and ours spell it apart)."""
    e = celldef.Expr(when, where)
    return frozenset(v for v in cdef.input_space() if e(dict(zip(cdef.inputs, v))))


def points(cdef, ours, kit_figs, where):
    """[(figure, key, ours, kit)] of one cell at one corner."""
    if not (_same(ours["slews"], kit_figs["slews"]) and _same(ours["loads"], kit_figs["loads"])):
        raise CalibError(f"{where}: our indices {ours['slews']} x {ours['loads']} are not the kit's "
                         f"{kit_figs['slews']} x {kit_figs['loads']}")
    out = []
    for fig, t in TABLES.items():
        for arc in sorted(kit_figs["arcs"]):
            k, o = kit_figs["arcs"][arc][t], ours["arcs"][arc][t]
            for i, row in enumerate(k):
                for j, kv in enumerate(row):
                    out.append((fig, f"{arc} {t} [{i}][{j}]", o[i][j], kv))
    for p in sorted(kit_figs["caps"]):
        for attr in CAP_ATTRS:
            out.append(("capacitance", f"{p} {attr}", ours["caps"][p][attr], kit_figs["caps"][p][attr]))
    ok = {when_key(w, cdef, where): (w, v) for w, v in ours["leakage"].items()}
    for w, v in sorted(kit_figs["leakage"].items()):
        key = when_key(w, cdef, where)
        if key not in ok:
            raise CalibError(f"{where}: the kit's leakage state '{w}' has no state of ours")
        out.append(("leakage", f"when {w}", ok[key][1], v))
    return out


def rel_diff(ours, kit_v):
    return ours / kit_v - 1.0


def summarize(pts):
    """{figure: (n, median, min, max)} of the relative differences."""
    by = {}
    for fig, _, o, k in pts:
        by.setdefault(fig, []).append(rel_diff(o, k))
    return {f: (len(v), statistics.median(v), min(v), max(v)) for f, v in by.items()}


def band_of(bands, cell, corner, fig):
    try:
        lo, hi = bands[cell][corner][fig]
        return float(lo), float(hi)
    except (KeyError, TypeError, ValueError):
        return None


def band_misses(pts, bands, cell, corner):
    """[(figure, why)] of one cell and corner: a figure without a band, a band a factor 2 wide or
    more, or a point outside its band."""
    out = []
    by = {}
    for fig, key, o, k in pts:
        by.setdefault(fig, []).append((key, rel_diff(o, k)))
    for fig, ds in by.items():
        b = band_of(bands, cell, corner, fig)
        if b is None:
            out.append((fig, f"no band in {CALIB}"))
            continue
        if not (-1 < b[0] < b[1]) or (1 + b[1]) / (1 + b[0]) >= 2:
            out.append((fig, f"band {b} is not narrower than a factor 2"))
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


def report(res, bands):
    spec = celldef.read_spec(SPEC)
    corners = list(spec["corners"])
    lines = ["# Calibration: our characterizer on the kit's own cells, against the kit's Liberty", "",
             "Written by `scripts/calib/calib.py compare` (`make calib`; `make calib-update` copies it here; "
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
             "- Figure: relative difference ours / kit - 1 per point. Median, range (min .. max) over the "
             "points; the band is spec/calibration.yaml `bands` (every point must lie in it; each band is "
             "narrower than a factor 2).", "",
             "Side inputs: where the kit's Liberty has one table per arc, ours holds the side inputs at the "
             "first state (walk order) in which the input alone switches the output; the kit does not say "
             "which it used, which is part of the offset of a multi-input cell.", ""]
    for c in res:
        idx = res[c][corners[0]]["indices"]
        lines.append(f"Indices of {c} (from the kit, {corners[0]}): slews {', '.join(f'{x:g}' for x in idx[0])} "
                     f"ns; loads {', '.join(f'{x:g}' for x in idx[1])} pF.")
    lines += ["", "## Relative difference ours / kit - 1", "",
              "| cell | corner | figure | points | median | min .. max | band | in band |",
              "|---|---|---|---|---|---|---|---|"]
    outside = []
    for c in res:
        for corner in corners:
            s = summarize(res[c][corner]["points"])
            misses = band_misses(res[c][corner]["points"], bands, c, corner)
            for fig in FIGURES:
                if fig not in s:
                    continue
                n, med, lo, hi = s[fig]
                b = band_of(bands, c, corner, fig)
                ok = not [m for m in misses if m[0] == fig]
                if not ok:
                    outside.append((c, corner, fig))
                bt = f"{fmt_pct(b[0])} .. {fmt_pct(b[1])}" if b else "none"
                lines.append(f"| {c} | {corner} | {fig} | {n} | {fmt_pct(med)} | {fmt_pct(lo)} .. {fmt_pct(hi)} | "
                             f"{bt} | {'yes' if ok else 'NO'} |")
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
              "truth here: an independent bench on the kit's ngspice models found it 5-30 % away from them "
              "(inv_1 rise +28 % at tt, maj3_1 fall -21 % at ss). The offsets above are stated as measured; "
              "our library's figures are ours (the models in libs.tech/combined), not scaled to the kit's Liberty."]
    if outside:
        lines += ["", "Outside their band: " + ", ".join(f"{c} {k} {f}" for c, k, f in outside) + "."]
    return "\n".join(lines) + "\n", outside


def compare(json_out, report_out):
    cells, bands = read_calib()
    res = collect()
    text, outside = report(res, bands)
    data = {c: {k: {"points": [list(p) for p in v["points"]], "cell_leakage": list(v["cell_leakage"]),
                    "kit_lib": v["kit_lib"]} for k, v in cs.items()} for c, cs in res.items()}
    ngutil.atomic_write(json_out, json.dumps(data, indent=1) + "\n")
    ngutil.atomic_write(report_out, text)
    for c, k, f in outside:
        print(f"calib: {c} {k} {f} outside its band (spec/calibration.yaml)", file=sys.stderr)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("netlist")
    s.add_argument("--def", dest="defn", required=True)
    s.add_argument("--pex", required=True)
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("kit")
    s.add_argument("--corner", required=True)
    s.add_argument("--lib", required=True)
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("job")
    s.add_argument("--def", dest="defn", required=True)
    s.add_argument("--kit", required=True)
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("compare")
    s.add_argument("--json", default=str(BUILD / "calib" / "calibration.json"))
    s.add_argument("--report", default=str(BUILD / "reports" / "calibration.md"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "netlist":
            netlist(a.defn, a.pex, a.out)
        elif a.cmd == "kit":
            kit(a.corner, a.lib, a.out)
        elif a.cmd == "job":
            job(a.defn, a.kit, a.out)
        elif a.cmd == "compare":
            compare(a.json, a.report)
    except (CalibError, celldef.CellError, liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

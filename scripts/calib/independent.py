#!/usr/bin/env python3
"""Independent bench: the kit's own cells on the kit's schematic netlist, in ngspice with the
project's models, against the kit's Liberty (spec/calibration.yaml `independent`).

  independent.py [-o build/calib/independent.json] [--work build/calib/independent] [--jobs N]

Not yokechar and none of its decks: this file writes its own deck per point. For each row
(cell, corner, figure) of spec/calibration.yaml `independent`:

- netlist: the kit cell's subckt from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice (the
  schematic: devices only, no parasitics; the bench counts its R and C elements and writes the
  counts), instanced once, pins wired by the reference definition's roles (refcells/<cell>/);
- models: build/models/sky130_rows.lib.spice at the corner's model section and temperature
  (spec/yokecells.yaml `corners`; tests/test_models.py holds it to the kit's combined library);
  the supply is the corner's vdd, and the kit Liberty's operating voltage and temperature must
  be the same;
- points: every arc of the definition whose output edge is the figure's, at every index_1 slew
  x index_2 load of the kit Liberty's table for that arc (its own indices, no interpolation); side
  inputs as for our characterization (the definition's first state, walk order, in which the
  input alone switches the output);
- input: an ideal linear ramp from rail to rail whose time between the Liberty's slew thresholds
  is index_1 x slew_derate_from_library (all read from the Liberty's header with
  scripts/sim/liberty.py); load: an ideal capacitor of the index_2 value;
- figure: delay from the input's input_threshold_pct to the output's last output_threshold_pct
  crossing in its direction, transition the output's last slew-threshold crossings apart divided
  by slew_derate_from_library; per point models / Liberty - 1, and per row the median, least and
  largest over the points (`summary`);
- one ngspice run per point (one thread), `--jobs` runs at once; a point shared by two rows
  (delay and transition of one edge) is run once.

Nothing here names a cell or a pin: cells and figures come from spec/calibration.yaml, pins and
arcs from the reference definitions. Exit 0 written, 2 bad input or a failed run (nothing written).
"""
import argparse
import concurrent.futures
import functools
import json
import math
import pathlib
import re
import resource
import statistics
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
sys.path.insert(0, str(REPO / "scripts" / "resim"))
import bench  # noqa: E402  (the waveform crossings; nothing of its decks)
import celldef  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402
from calib import CALIB, SPEC, TABLES, kit_lib_name  # noqa: E402  (the calibration's files and tables)

OUT = REPO / "build" / "calib" / "independent.json"
WORK = REPO / "build" / "calib" / "independent"
KIT_LIB_DIR = ngutil.PDK_ROOT / ngutil.PDK / "libs.ref" / "sky130_fd_sc_hd" / "lib"
# figure -> (Liberty table, output rises): the calibration's timing figures
FIGURES = {f: (t, f.endswith("_rise")) for f, t in TABLES.items()}
ROW_KEYS = ("cell", "corner", "figure")
# The ramp starts this long after the DC start (ns).
T0_NS = 0.05
# Window after the ramp: WINDOW_FACTOR x (|Liberty delay| + Liberty transition) of the point +
# WINDOW_PAD_NS; the output must then be within SETTLE_FRAC x vdd of its final rail (`settled`),
# else the run fails naming the point (a window too short is never a figure).
WINDOW_FACTOR, WINDOW_PAD_NS = 4.0, 0.2
SETTLE_FRAC = 0.02
# Largest time step: 1/STEP_DIV of the shorter of the ramp and the Liberty's transition at the
# point, within STEP_MIN_NS .. STEP_MAX_NS (a quarter of it moves no delay by 0.1 %:
# tests/test_calibration.py).
STEP_DIV, STEP_MIN_NS, STEP_MAX_NS = 50, 0.001, 0.01


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------- input
def read_rows(path=CALIB):
    """spec/calibration.yaml `independent`: [{cell, corner, figure}] to compute, each a
    reference definition, a spec corner and a figure of FIGURES. Any other key (a typed `value`
    above all: a figure is computed, never quoted) fails with file:line."""
    path = pathlib.Path(path)
    try:
        d = celldef.load_yaml_file(path)
    except celldef.CellError as e:
        raise BenchError(str(e))
    rows = d.get("independent") if isinstance(d, dict) else None
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"{path}:{getattr(d, 'line', 1)}: 'independent' must be a list of "
                         "{cell, corner, figure}")
    corners = ngutil.read_spec(SPEC)["corners"]
    refs = celldef.ref_names(REPO)
    out, seen = [], set()
    for n, r in enumerate(rows):
        line = rows.item_lines[n]
        if not isinstance(r, dict):
            raise BenchError(f"{path}:{line}: independent[{n}] must be {{cell, corner, figure}}")
        for k in r:
            if k not in ROW_KEYS:
                why = (" (a figure of the bench is computed by scripts/calib/independent.py, never typed in)"
                       if k == "value" else "")
                raise BenchError(f"{path}:{r.key_lines[k]}: independent[{n}]: key '{k}' is not one of "
                                 f"{', '.join(ROW_KEYS)}{why}")
        missing = [k for k in ROW_KEYS if k not in r]
        if missing:
            raise BenchError(f"{path}:{line}: independent[{n}]: missing {', '.join(missing)}")
        cell, corner, fig = (str(r[k]) for k in ROW_KEYS)
        if cell not in refs:
            raise BenchError(f"{path}:{r.key_lines['cell']}: independent[{n}]: '{cell}' has no "
                             f"refcells/{cell}/cell.yaml")
        if corner not in corners:
            raise BenchError(f"{path}:{r.key_lines['corner']}: independent[{n}]: '{corner}' is not a "
                             f"corner of {SPEC.name} ({', '.join(corners)})")
        if fig not in FIGURES:
            raise BenchError(f"{path}:{r.key_lines['figure']}: independent[{n}]: figure '{fig}' is not "
                             f"one of {', '.join(FIGURES)}")
        if (cell, corner, fig) in seen:
            raise BenchError(f"{path}:{line}: independent[{n}]: {cell} {corner} {fig} given twice")
        seen.add((cell, corner, fig))
        out.append({"cell": cell, "corner": corner, "figure": fig})
    return out


def kit_subckt(path, name):
    """The text of .subckt `name` .. .ends in the kit's netlist, its pins, and its element counts
    {devices, R, C, other}: the schematic has devices only (no parasitics)."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as e:
        raise BenchError(f"{path}:0: cannot read the kit's netlist: {e}")
    start = next((n for n, ln in enumerate(lines) if re.match(rf"(?i)^\s*\.subckt\s+{re.escape(name)}(\s|$)", ln)),
                 None)
    if start is None:
        raise BenchError(f"{path}:0: no .subckt {name}")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)^\s*\.ends\b", lines[n])), None)
    if end is None:
        raise BenchError(f"{path}:{start + 1}: .subckt {name} has no .ends")
    body = lines[start:end + 1]
    head = [body[0]]
    for ln in body[1:]:
        if not ln.startswith("+"):
            break
        head.append(ln[1:])
    pins = [p for p in " ".join(head).split()[2:] if "=" not in p]
    # devices; those of them given diffusion areas or perimeters (ad, as, pd, ps: the junction
    # capacitances); R and C elements (wiring parasitics); anything else
    counts = {"devices": 0, "diffusion_geometry": 0, "R": 0, "C": 0, "other": 0}
    elems = []
    for ln in body[len(head):-1]:
        if ln.startswith("+") and elems:
            elems[-1] += " " + ln[1:]
        elif ln.strip() and not ln.lstrip().startswith("*"):
            elems.append(ln.strip())
    for e in elems:
        k = e[0].upper()
        if k in "XM":
            counts["devices"] += 1
            if re.search(r"(?i)(^|\s)(ad|as|pd|ps)\s*=", e):
                counts["diffusion_geometry"] += 1
        elif k in "RC":
            counts[k] += 1
        else:
            counts["other"] += 1
    return "\n".join(body), pins, counts


# ----------------------------------------------------------------------------- waveforms
def settled(value, rail, vdd, frac=SETTLE_FRAC):
    """The value is within frac x vdd of the rail."""
    return abs(value - rail) <= frac * vdd


def summary(values):
    """(n, median, least, largest) of a row's relative differences."""
    if not values:
        raise BenchError("no points")
    return len(values), statistics.median(values), min(values), max(values)


# ----------------------------------------------------------------------------- one point
class Point:
    """One ngspice run: an arc edge at one slew and load."""

    def __init__(self, cell, corner, arc, out_rises, i, j, slew, load, kit_delay, kit_tran):
        self.cell, self.corner, self.arc, self.out_rises = cell, corner, arc, out_rises
        self.i, self.j, self.slew, self.load = i, j, slew, load
        self.kit_delay, self.kit_tran = kit_delay, kit_tran

    @property
    def key(self):
        return (self.cell, self.corner["name"], self.arc["related"], self.arc["output"], self.out_rises,
                self.i, self.j)

    @property
    def tag(self):
        return f"{self.arc['related']}-{self.arc['output']}_{'r' if self.out_rises else 'f'}_{self.i}_{self.j}"


def side_inputs(cdef, edge):
    """The input values before the edge's last step (which must change its related input alone)."""
    vals = {}
    for s in edge["steps"][:-1]:
        vals.update(s)
    last = edge["steps"][-1]
    if list(last) != [edge["related"]]:
        raise BenchError(f"{cdef.path}: arc {edge['related']}->{edge['output']}: its last step changes "
                         f"{', '.join(last)}, not {edge['related']} alone")
    if set(vals) != set(cdef.inputs):
        raise BenchError(f"{cdef.path}: arc {edge['related']}->{edge['output']}: steps set "
                         f"{sorted(vals)}, not every input")
    return vals


def time_step(ramp, kit_tran, div=STEP_DIV, lo=STEP_MIN_NS, hi=STEP_MAX_NS):
    """The largest time step of a point's run (ns)."""
    return min(hi, max(lo, min(ramp, kit_tran) / div))


def deck(pt, cdef, sub_text, pins, th, model_lib=None, step_scale=1.0):
    """The deck of one point and the time of the ramp's start and length (ns); step_scale
    scales the largest time step (tests: a finer step must give the same figures)."""
    c = pt.corner
    vdd = c["vdd"]
    edge = pt.arc
    rel, out = edge["related"], edge["output"]
    in_rises = edge["related_rises"]
    lo, hi = (th["slew_lower_rise"], th["slew_upper_rise"]) if in_rises else \
        (th["slew_lower_fall"], th["slew_upper_fall"])
    ramp = pt.slew * th["derate"] * 100.0 / (hi - lo)
    stop = T0_NS + ramp + WINDOW_FACTOR * (abs(pt.kit_delay) + pt.kit_tran) + WINDOW_PAD_NS
    step = time_step(ramp, pt.kit_tran) * step_scale
    rail = {"power": "vdd", "nwell": "vdd", "ground": "0", "pwell": "0"}
    conn, src = {}, []
    vals = side_inputs(cdef, edge)
    for p in cdef.ports:
        if p.role in rail:
            conn[p.name] = rail[p.role]
        elif p.name == rel:
            conn[p.name] = "in"
        elif p.direction == "input":
            conn[p.name] = f"s_{p.name}"
            src.append(f"V_{p.name} s_{p.name} 0 {vals[p.name] * vdd:g}")
        elif p.name == out:
            conn[p.name] = "out"
        else:
            conn[p.name] = f"o_{p.name}"
    if sorted(conn) != sorted(pins):
        raise BenchError(f"the netlist's .subckt {cdef.kit_cell} has pins {' '.join(pins)}; the "
                         f"definition {cdef.path} gives {' '.join(p.name for p in cdef.ports)}")
    v0, v1 = (0.0, vdd) if in_rises else (vdd, 0.0)
    lines = [f"* independent bench (scripts/calib/independent.py): {cdef.kit_cell} {rel}->{out} "
             f"{'rise' if pt.out_rises else 'fall'}, slew {pt.slew:g} ns, load {pt.load:g} pF, {c['name']}",
             f".lib {model_lib or ngutil.MODEL_LIB} {c['model']}",
             sub_text,
             f".temp {c['temp']:g}",
             f"V_vdd vdd 0 {vdd:g}",
             f"V_in in 0 PWL(0 {v0:g} {T0_NS:.6g}n {v0:g} {T0_NS + ramp:.9g}n {v1:g})",
             *src,
             f"X_dut {' '.join(conn[p] for p in pins)} {cdef.kit_cell}",
             f"C_load out 0 {pt.load:.9g}p",
             f".tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
             ".control", "run", "wrdata wave.txt v(in) v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n", T0_NS, ramp


def measure(pt, cdef, sub_text, pins, th, work, model_lib=None, step_scale=1.0):
    """Run one point; {delay, transition} in ns (the Liberty's definitions, see the module doc)."""
    text, t0, ramp = deck(pt, cdef, sub_text, pins, th, model_lib, step_scale)
    d = pathlib.Path(work) / pt.tag
    try:
        ngutil.run_ngspice(text, d, "point")
        t, (vin, vout) = ngutil.read_wrdata(d / "wave.txt", 2)
    except ngutil.SimError as e:
        raise BenchError(str(e))
    t = [x * 1e9 for x in t]  # s -> ns
    return waveform_figures(t, vin, vout, pt, th, f"{d / 'point.spice'}")


def waveform_figures(t, vin, vout, pt, th, where):
    """Delay and transition of one point from its waveforms; a missing crossing or an output that
    does not start and end at its rails is an error naming the deck."""
    vdd = pt.corner["vdd"]
    in_rises, out_rises = pt.arc["related_rises"], pt.out_rises
    start, end = (0.0, vdd) if out_rises else (vdd, 0.0)
    if not settled(vout[0], start, vdd):
        raise BenchError(f"{where}: the output starts at {vout[0]:.4g} V, not at its rail {start:g} V")
    if not settled(vout[-1], end, vdd):
        raise BenchError(f"{where}: the output ends at {vout[-1]:.4g} V, not within "
                         f"{SETTLE_FRAC * vdd:.3g} V of {end:g} V (window too short or no switch)")
    in_thr = th["in_rise"] if in_rises else th["in_fall"]
    out_thr = th["out_rise"] if out_rises else th["out_fall"]
    # every crossing from the run's start on
    xin = bench.crossings(t, vin, in_thr / 100 * vdd, t[0], in_rises)
    if len(xin) != 1:
        raise BenchError(f"{where}: the input crosses {in_thr:g} % {len(xin)} times")
    lo_pct, hi_pct = (th["slew_lower_rise"], th["slew_upper_rise"]) if out_rises else \
        (th["slew_lower_fall"], th["slew_upper_fall"])
    xs = {}
    for name, pct in (("delay", out_thr), ("lower", lo_pct), ("upper", hi_pct)):
        x = bench.crossings(t, vout, pct / 100 * vdd, t[0], out_rises)
        if not x:
            raise BenchError(f"{where}: the output never crosses {pct:g} % "
                             f"{'rising' if out_rises else 'falling'}")
        xs[name] = x[-1]
    first, second = (xs["lower"], xs["upper"]) if out_rises else (xs["upper"], xs["lower"])
    return {"delay": xs["delay"] - xin[0], "transition": (second - first) / th["derate"]}


# ----------------------------------------------------------------------------- rows
def thresholds(lib):
    return {"in_rise": lib.in_thr, "in_fall": lib.in_thr_f, "out_rise": lib.out_thr, "out_fall": lib.out_thr_f,
            "slew_lower_rise": lib.slew_lower, "slew_upper_rise": lib.slew_upper,
            "slew_lower_fall": lib.slew_lower_f, "slew_upper_fall": lib.slew_upper_f, "derate": lib.slew_derate}


def kit_lib_path(corner):
    return KIT_LIB_DIR / kit_lib_name(corner)


@functools.lru_cache(maxsize=None)
def read_lib(path):
    """A kit Liberty, parsed once per run (a kit file takes seconds to parse; the tests plan one row
    several times)."""
    return liberty.Library(path)


def plan(rows, kit_netlist=None):
    """Per row its setting and points."""
    spec = ngutil.read_spec(SPEC)
    kit_netlist = pathlib.Path(kit_netlist or ngutil.KIT_CELLS)
    out = []
    for r in rows:
        cdef = celldef.load_ref(r["cell"])
        if cdef.sequential:
            raise BenchError(f"{cdef.path}: the independent bench takes combinational cells only "
                             "(its side inputs are one DC vector)")
        corner = ngutil.corner(spec, r["corner"], str(SPEC))
        lp = kit_lib_path(r["corner"])
        lib = read_lib(lp)
        if not (math.isclose(lib.voltage, corner["vdd"], abs_tol=1e-9)
                and math.isclose(lib.temperature, corner["temp"], abs_tol=1e-9)):
            raise BenchError(f"{lp}: operating conditions {lib.voltage:g} V, {lib.temperature:g} C differ from "
                             f"{SPEC} {r['corner']}: {corner['vdd']:g} V, {corner['temp']:g} C")
        th = thresholds(lib)
        table, out_rises = FIGURES[r["figure"]]
        dtab, ttab = ("cell_rise", "rise_transition") if out_rises else ("cell_fall", "fall_transition")
        sub_text, pins, counts = kit_subckt(kit_netlist, cdef.kit_cell)
        pts, arcs, slews, loads = [], [], None, None
        for a in cdef.arcs():
            edge = next((e for e in a["edges"] if e["output_rises"] == out_rises), None)
            if edge is None:
                continue
            tabs = {}
            for name in (table, dtab, ttab):
                tab = lib.arc_table(cdef.kit_cell, a["output"], a["related"], name)
                if tab.var1 != "input_net_transition" or tab.var2 != "total_output_net_capacitance":
                    raise BenchError(f"{lp}:{tab.line}: {cdef.kit_cell} {a['related']}->{a['output']} {name}: "
                                     f"axes {tab.var1} x {tab.var2}, not input_net_transition x "
                                     "total_output_net_capacitance")
                tabs[name] = tab
            if arcs and not (tabs[table].slew_axis() == slews and tabs[table].load_axis() == loads):
                raise BenchError(f"{lp}:{tabs[table].line}: {cdef.kit_cell} {a['related']}->{a['output']} "
                                 f"{table}: indices differ from those of {arcs[0]} (the report gives one set "
                                 "per row)")
            slews, loads = tabs[table].slew_axis(), tabs[table].load_axis()
            arcs.append(f"{a['related']}->{a['output']}")
            for i, s in enumerate(slews):
                for j, ld in enumerate(loads):
                    pts.append((Point(r["cell"], corner, edge, out_rises, i, j, s, ld, tabs[dtab].values[i][j],
                                      tabs[ttab].values[i][j]), tabs[table].values[i][j]))
        if not pts:
            raise BenchError(f"{cdef.path}: no arc with an output {'rise' if out_rises else 'fall'} for "
                             f"{r['figure']}")
        out.append({"row": r, "cdef": cdef, "corner": corner, "lib": lp, "th": th, "sub": sub_text,
                    "pins": pins, "counts": counts, "points": pts, "arcs": arcs, "netlist": kit_netlist,
                    "slews": slews, "loads": loads})
    return out


def run(rows, jobs=1, work=WORK, kit_netlist=None, model_lib=None):
    """Every row's figures: the JSON document (see main)."""
    plans = plan(rows, kit_netlist)
    todo = {}
    for p in plans:
        for pt, _ in p["points"]:
            todo.setdefault(pt.key, (pt, p))
    work = pathlib.Path(work)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = {ex.submit(measure, pt, p["cdef"], p["sub"], p["pins"], p["th"],
                          work / p["row"]["cell"] / p["row"]["corner"], model_lib): key
                for key, (pt, p) in todo.items()}
        for f in concurrent.futures.as_completed(futs):
            results[futs[f]] = f.result()
    doc = {"bench": "scripts/calib/independent.py", "made_by": "make calib",
           "models": rel(model_lib or ngutil.MODEL_LIB), "runs": len(todo), "rows": []}
    for p in plans:
        r = p["row"]
        kind = "delay" if r["figure"].startswith("delay") else "transition"
        points, diffs = [], []
        for pt, kit_v in p["points"]:
            m = results[pt.key][kind]
            points.append({"arc": f"{pt.arc['related']}->{pt.arc['output']}", "i": pt.i, "j": pt.j,
                           "slew_ns": pt.slew, "load_pf": pt.load, "model": m, "kit": kit_v})
            diffs.append(m / kit_v - 1.0)
        n, med, lo, hi = summary(diffs)
        doc["rows"].append({**r, "kit_cell": p["cdef"].kit_cell, "kit_lib": kit_rel(p["lib"]),
                            "netlist": {"file": kit_rel(p["netlist"]), "subckt": p["cdef"].kit_cell, **p["counts"]},
                            "thresholds": p["th"], "arcs": p["arcs"], "slews_ns": p["slews"], "loads_pf": p["loads"],
                            "points": points, "n": n, "median": med, "min": lo, "max": hi})
    return doc


def rel(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def kit_rel(path):
    """A kit file as $PDK_ROOT/<pdk>/..., so the document does not depend on where the kit is."""
    path = pathlib.Path(path)
    try:
        return "$PDK_ROOT/" + str(path.resolve().relative_to(ngutil.PDK_ROOT.resolve()))
    except ValueError:
        return str(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("-o", "--out", default=str(OUT))
    ap.add_argument("--work", default=str(WORK))
    ap.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (each one thread)")
    a = ap.parse_args(argv)
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        doc = run(read_rows(), a.jobs, a.work)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = json.dumps(doc, indent=1) + "\n"
        ngutil.atomic_write(a.out, text)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"independent: {doc['runs']} ngspice runs, {cpu:.1f} core-seconds", file=sys.stderr)
    except (BenchError, celldef.CellError, liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

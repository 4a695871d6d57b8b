#!/usr/bin/env python3
"""Write the per-cell report reports/<cell>.md from the build's figures.

  make_report.py [--cell yokecells__c2_1] [--out reports/yokecells__c2_1.md]

Sources (all arguments, defaults in brackets):
  area       --lef  [build/lib/yokecells.lef]: MACRO SIZE width / site width (spec row.site_width_um)
  delays     --lib  [lib/yokecells__<corner>.lib, each spec corner]: cell_rise / cell_fall of
             A->Q and B->Q at the reference point (spec slew_index_ns[3], load_index_pf[4])
  leakage    the same Liberty files: cell_leakage_power
  swing      --sim-json [build/sim/<cell>/sim.json] from scripts/sim/sim_gate.py
  energy     ngspice on --netlist [build/cells/<cell>/pex/<cell>.pex.spice]: VPWR energy of one
             4-phase handshake A+ B+ (Q+) A- B- (Q-) at the reference load and slew
  targets    spec targets.<cell>: rise/fall ratio band and A/B skew at tt, reference point
Exit 0 written (targets met or not: the report says which), 2 bad input.
"""
import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402
import ngutil  # noqa: E402

EDGE_GAP = 1.5  # ns between handshake edges


def rel(p):
    p = pathlib.Path(p).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def lef_size(lef, cell):
    text = pathlib.Path(lef).read_text()
    m = re.search(r"^\s*MACRO\s+" + re.escape(cell) + r"\b(.*?)^\s*END\s+" + re.escape(cell) + r"\b",
                  text, re.S | re.M)
    if not m:
        raise ngutil.SimError(f"{lef}: no MACRO {cell}")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise ngutil.SimError(f"{lef}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def energy_deck(body, pins, cell, c, slew_full, load):
    vdd = c["vdd"]
    t = [0.5 + k * EDGE_GAP for k in range(4)]   # A+, B+, A-, B-
    end = t[3] + EDGE_GAP

    def pwl(t_up, t_dn):
        return (f"PWL(0 0 {t_up}n 0 {t_up + slew_full:.5f}n {vdd} {t_dn}n {vdd} "
                f"{t_dn + slew_full:.5f}n 0)")
    x = ngutil.instance("XC", cell, pins, {"A": "a", "B": "b", "VGND": "0", "VNB": "0",
                                           "VPB": "vdd", "VPWR": "vdd", "Q": "q"})
    return f"""* report: handshake energy of {cell} at {c['name']}
.lib {ngutil.MODEL_LIB} {c['model']}
{body}
.temp {c['temp']}
VSUP vdd 0 {vdd}
VA a 0 {pwl(t[0], t[2])}
VB b 0 {pwl(t[1], t[3])}
{x}
CL q 0 {load}p
.tran 1p {end}n 0 5p
.meas tran qsup INTEG i(vsup) FROM={t[0] - 0.1}n TO={end}n
.meas tran qhi FIND v(q) AT={t[2] - 0.05}n
.meas tran qlo FIND v(q) AT={end - 0.05}n
.end
"""


def measure_energy(netlist, cell, c, slew_full, load, workdir):
    body, pins = ngutil.netlist_text(netlist, cell)
    out = ngutil.run_ngspice(energy_deck(body, pins, cell, c, slew_full, load), workdir, "energy")
    vals = {}
    for k in ("qsup", "qhi", "qlo"):
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise ngutil.SimError(f"{workdir}: no .meas {k} in ngspice output")
        vals[k] = float(m.group(1))
    if not (vals["qhi"] > 0.9 * c["vdd"] and vals["qlo"] < 0.1 * c["vdd"]):
        raise ngutil.SimError(f"{workdir}: Q did not complete the handshake ({vals})")
    return -vals["qsup"] * c["vdd"] * 1e12   # C * V -> pJ


def build(a):
    spec = ngutil.read_spec(a.spec)
    cell = a.cell
    ch = spec["characterization"]
    slew, load = float(ch["slew_index_ns"][3]), float(ch["load_index_pf"][4])
    site = float(spec["row"]["site_width_um"])
    tgt = spec["targets"].get(cell)
    if not tgt:
        raise ngutil.SimError(f"{a.spec}: no targets.{cell}")
    corners = list(spec["corners"])
    libs = {}
    for path in a.lib or [REPO / "lib" / f"yokecells__{c}.lib" for c in corners]:
        name = next((c for c in corners if c in pathlib.Path(path).name), None)
        if name is None:
            raise ngutil.SimError(f"{path}: file name names no spec corner")
        libs[name] = liberty.Library(path)
    missing = [c for c in corners if c not in libs]
    if missing:
        raise ngutil.SimError(f"no Liberty for corner(s) {missing}")
    try:
        sim = json.loads(pathlib.Path(a.sim_json).read_text())
    except (OSError, ValueError) as e:
        raise ngutil.SimError(f"{a.sim_json}: {e}")
    if not sim.get("pass"):
        raise ngutil.SimError(f"{a.sim_json}: the sim gate did not pass; no swing figure to report")
    w, h = lef_size(a.lef, cell)
    rows = [("area_sites", "all", f"{w / site:.4g}", f"sites (LEF width {w:g} um / {site:g} um)"),
            ("area_um2", "all", f"{w * h:.4f}", "um^2")]
    delays = {}
    for c in corners:
        lib = libs[c]
        for p in ("A", "B"):
            for e in ("rise", "fall"):
                v = lib.arc_table(cell, "Q", p, f"cell_{e}").at(slew, load)
                delays[(c, p, e)] = v
                rows.append((f"delay_{p.lower()}_q_{e}", c, f"{v:.4f}", "ns"))
    th_lo, th_hi = float(ch["slew_lower_pct"]) / 100, float(ch["slew_upper_pct"]) / 100
    # two ngspice runs at most at once
    with concurrent.futures.ThreadPoolExecutor(2) as ex:
        energies = list(ex.map(lambda c: measure_energy(a.netlist, cell, ngutil.corner(spec, c, a.spec),
                                                        slew / (th_hi - th_lo), load, pathlib.Path(a.workdir) / c),
                               corners))
    for c, e in zip(corners, energies):
        rows.append(("energy_cycle", c, f"{e:.4g}", "pJ per 4-phase cycle (VPWR)"))
    for c in corners:
        total, _ = libs[c].leakage(cell)
        if total is None:
            raise ngutil.SimError(f"{libs[c].path}: no cell_leakage_power for {cell}")
        rows.append(("leakage", c, f"{total:.4g}", "nW (cell_leakage_power)"))
    for c in corners:
        r = sim["corners"].get(c)
        if not r:
            raise ngutil.SimError(f"{a.sim_json}: no corner {c}")
        rows.append(("swing_high", c, f"{r['high_v']:.4f}", f"V (vdd {r['vdd']:g})"))
        rows.append(("swing_low", c, f"{r['low_v']:.4f}", "V"))
    tt = corners[0]
    lo, hi = (float(x) for x in tgt["rise_fall_ratio"])
    skew_max = float(tgt["ab_skew_max"])
    checks = []
    for p in ("A", "B"):
        ratio = delays[(tt, p, "rise")] / delays[(tt, p, "fall")]
        rows.append((f"rise_fall_ratio_{p.lower()}", tt, f"{ratio:.3f}", "rise / fall delay"))
        checks.append((f"rise/fall ratio {p}->Q", f"{lo:g} .. {hi:g}", f"{ratio:.3f}", lo <= ratio <= hi))
    for e in ("rise", "fall"):
        da, db = delays[(tt, "A", e)], delays[(tt, "B", e)]
        skew = abs(da - db) / ((da + db) / 2)
        rows.append((f"ab_skew_{e}", tt, f"{skew:.3f}", f"abs(A-B) / mean, {e}"))
        checks.append((f"A/B skew, {e}", f"<= {skew_max:g}", f"{skew:.3f}", skew <= skew_max))

    out = [f"# {cell}: 2-input symmetric C-element, drive 1", "",
           "Written by `scripts/report/make_report.py` (regenerated and compared by tests/test_report.py;",
           "re-measured by tests/test_resim.py). Do not edit by hand.", "",
           "Sources:",
           f"- Liberty: {', '.join(rel(libs[c].path) for c in corners)}",
           f"- sim gate: {rel(a.sim_json)} (scripts/sim/sim_gate.py on {rel(sim['netlist'])})",
           f"- energy: ngspice on {rel(a.netlist)} with libs.tech/combined/sky130.lib.spice",
           f"- area: {rel(a.lef)}", "",
           f"Delays, ratio and skew at the reference point: input slew {slew:g} ns, load {load:g} pF "
           "(spec slew index 3, load index 4).",
           f"Energy: one 4-phase handshake A+ B+ (Q+) A- B- (Q-), handshake load {load:g} pF, input slew {slew:g} ns "
           f"(20-80 %), edges {EDGE_GAP:g} ns apart; VPWR energy including the load's C*V^2.",
           f"Swing: settled Q at the end of each {sim['period_ns']:g} ns vector period, load {sim['load_pf']:g} pF "
           f"(high = lowest high sample, low = highest low sample).", "",
           "## Figures", "", "| figure | corner | value | unit |", "|---|---|---|---|"]
    out += [f"| `{k}` | {c} | {v} | {u} |" for k, c, v, u in rows]
    out += ["", f"## Targets (spec/yokecells.yaml targets.{cell}, corner {tt})", "",
            "| target | band | measured | met |", "|---|---|---|---|"]
    out += [f"| {n} | {b} | {m} | {'yes' if ok else 'NO (GAPS.md)'} |" for n, b, m, ok in checks]
    margin = float(tgt["swing_margin_v"])
    for c in corners:
        r = sim["corners"][c]
        ok = r["vdd"] - r["high_v"] <= margin and r["low_v"] <= margin
        out.append(f"| swing within {margin:g} V of the rails, {c} | {margin:g} V | "
                   f"{r['vdd'] - r['high_v']:.4f} / {r['low_v']:.4f} V | {'yes' if ok else 'NO (GAPS.md)'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="yokecells__c2_1")
    ap.add_argument("--lib", action="append", help="Liberty per corner (name holds the corner)")
    ap.add_argument("--sim-json")
    ap.add_argument("--netlist")
    ap.add_argument("--lef", default=str(REPO / "build" / "lib" / "yokecells.lef"))
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--workdir")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    a.sim_json = a.sim_json or str(REPO / "build" / "sim" / a.cell / "sim.json")
    a.netlist = a.netlist or str(REPO / "build" / "cells" / a.cell / "pex" / f"{a.cell}.pex.spice")
    a.workdir = a.workdir or str(REPO / "build" / "report" / a.cell)
    a.out = a.out or str(REPO / "reports" / f"{a.cell}.md")
    for f in [a.netlist, a.lef, a.spec, a.sim_json] + (a.lib or []):
        if not pathlib.Path(f).is_file():
            print(f"error: {f}: no such file", file=sys.stderr)
            return 2
    try:
        text = build(a)
    except (ngutil.SimError, liberty.LibertyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    ngutil.atomic_write(a.out, text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

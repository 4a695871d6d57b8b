#!/usr/bin/env python3
"""Write a cell's report (datasheet) reports/<cell>.md from its definition and the build's figures.

  make_report.py --cell C [--out reports/C.md]

Every row comes from the definition (cells/<cell>/cell.yaml through scripts/cell/celldef.py):
its pins, arcs, outputs, forbidden input states, targets and procedures. Sources (arguments,
defaults in brackets):
  area       --lef  [build/lib/yokecells.lef]: MACRO SIZE width / site width (spec row.site_width_um)
  delays     --lib  [lib/yokecells__<corner>.lib, each spec corner]: cell_rise / cell_fall of every
             arc edge at the reference point (spec slew_index_ns[3], load_index_pf[4])
  leakage    the same Liberty files: cell_leakage_power
  swing      --sim-json [build/sim/<cell>/sim.json] (scripts/sim/sim_gate.py): per output and corner
  energy     ngspice on --netlist [build/cells/<cell>/pex/<cell>.pex.spice]: VPWR energy of one cycle
             (celldef cycle(): from the start state, the shortest single-input sequence that takes
             every output up and down and returns) at the reference load and slew
  targets    cell.yaml targets: rise_fall_ratio (arcs with both edges), input_skew_max (two or
             more inputs switching one output edge), swing_margin_v (every output, every corner)
  procedures --procedures-json [build/sim/<cell>/procedures.json] for a cell whose kind has procedures
  comparison for a cell with `compare` in its definition: the reference definition
             (refcells/<ref>/cell.yaml) measured the same way at the first spec corner: area from the
             kit LEF (--kit-lef) MACRO of its kit_cell, worst delay and leakage from --ref-lib
             [build/ref/lib/<ref>__<corner>.lib, `make refchar`], the energy cycle on the same bench
             with --ref-netlist [build/ref/<ref>/<ref>.spice]; ratios this cell / reference against
             the definition's compare targets (a miss is a GAPS.md row, tests/test_report.py)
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
sys.path.insert(0, str(REPO / "scripts" / "cell"))
sys.path.insert(0, str(REPO / "scripts" / "resim"))
import celldef  # noqa: E402
import figures  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

# the comparison figures and the compare target each one is held to (celldef COMPARE_TARGETS)
COMPARE_FIGURES = (("area", "sites", "area_max"), ("worst_delay", "ns", "worst_delay_max"),
                   ("energy", "pJ per cycle", "energy_max"), ("leakage", "nW", "leakage_max"))
EDGE_GAP = 1.5  # ns between cycle edges, at least (the definition's characterization settle_ns if longer)


def fixed(v, digits=4):
    """v to `digits` places; a level a hair below zero prints as 0.0000, not -0.0000 (the sign of
    numerical noise must not change the report's text between two builds)."""
    return f"{round(v, digits) + 0.0:.{digits}f}"


def worst_delay(delays):
    """The largest of a cell's arc-edge delays (its slowest edge), None for a cell with no arc:
    what the comparison judges against its worst_delay_max and the summary reports."""
    ds = list(delays)
    return max(ds) if ds else None


def input_skew(delays):
    """(largest - least) / mean of the delays of the inputs that switch one output edge: never
    below 0, what input_skew_max judges."""
    ds = list(delays)
    return (max(ds) - min(ds)) / (sum(ds) / len(ds))


def worst_off_rail(margins):
    """The largest distance of an output level from its rail (high_margin_v, low_margin_v; None
    where the output never takes that level), None when no level was seen."""
    ms = [m for m in margins if m is not None]
    return max(ms) if ms else None


def edge_delays(lib, cell, cdef, slew, load):
    """cell_rise / cell_fall of every arc edge of the definition at (slew, load), from lib."""
    return [lib.arc_table(cell, e["output"], e["related"], "cell_rise" if e["output_rises"] else "cell_fall")
            .at(slew, load) for e in figures.arc_edges(cdef)]


def rel(p):
    p = pathlib.Path(p)
    p = (p if p.is_absolute() else REPO / p).resolve()   # a relative path in a result file is the repo's
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        pass
    try:   # a kit file: the same text wherever the kit is installed
        return "$PDK_ROOT/" + str(p.relative_to(ngutil.PDK_ROOT.resolve()))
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


def cycle_words(cdef, vectors):
    """A+ B+ A- B- for the cycle's input changes."""
    out = []
    for a, b in zip(vectors, vectors[1:]):
        out += [f"{p}{'+' if y else '-'}" for p, x, y in zip(cdef.inputs, a, b) if x != y]
    return " ".join(out)


def edge_gap(cdef):
    return max(EDGE_GAP, float(cdef.char["settle_ns"]))


def energy_deck(body, pins, cdef, c, vectors, slew_full, load):
    """One cycle: vector k from k * gap (+0.5 ns), a linear ramp of slew_full per change."""
    vdd = c["vdd"]
    gap = edge_gap(cdef)
    t = [0.5 + k * gap for k in range(len(vectors))]
    end = t[-1] + gap
    conn = {p: f"in_{p.lower()}" for p in cdef.inputs}
    conn.update({o: f"out_{o.lower()}" for o in cdef.outputs})
    for p in cdef.ports:
        if p.role in ("power", "nwell"):
            conn[p.name] = "vdd"
        elif p.role in ("ground", "pwell"):
            conn[p.name] = "0"
    src = []
    for i, p in enumerate(cdef.inputs):
        pts = [f"0 {vectors[0][i] * vdd}"]
        for k in range(1, len(vectors)):
            if vectors[k][i] != vectors[k - 1][i]:
                pts += [f"{t[k]}n {vectors[k - 1][i] * vdd}", f"{t[k] + slew_full:.5f}n {vectors[k][i] * vdd}"]
        src.append(f"VIN_{p} in_{p.lower()} 0 PWL({' '.join(pts)})")
    loads = [f"CL_{o} out_{o.lower()} 0 {load}p" for o in cdef.outputs]
    meas = [f".meas tran lvl_{o.lower()} FIND v(out_{o.lower()}) AT={end - 0.05}n" for o in cdef.outputs]
    # power each input source delivers into its pin (a diffusion input's driver feeds the cell)
    pwr_in = [f"BPIN_{p} pin_pwr_{p.lower()} 0 V=-v(in_{p.lower()})*i(VIN_{p})" for p in cdef.inputs]
    meas += [f".meas tran ein_{p.lower()} INTEG v(pin_pwr_{p.lower()}) FROM={t[1] - 0.1}n TO={end}n"
             for p in cdef.inputs]
    x = ngutil.instance("XC", cdef.name, pins, conn)
    return "\n".join([f"* report: cycle energy of {cdef.name} at {c['name']}", f".lib {ngutil.MODEL_LIB} {c['model']}",
                      body, f".temp {c['temp']}", f"VSUP vdd 0 {vdd}", *src, *pwr_in, x, *loads,
                      f".tran 1p {end}n 0 5p", f".meas tran qsup INTEG i(vsup) FROM={t[1] - 0.1}n TO={end}n",
                      *meas, ".end"]) + "\n"


def measure_energy(netlist, cdef, c, vectors, slew_full, load, workdir):
    body, pins = ngutil.netlist_text(netlist, cdef.name)
    out = ngutil.run_ngspice(energy_deck(body, pins, cdef, c, vectors, slew_full, load), workdir, "energy")
    vals = {}
    for k in ["qsup"] + [f"lvl_{o.lower()}" for o in cdef.outputs] + [f"ein_{p.lower()}" for p in cdef.inputs]:
        m = re.search(rf"^{k}\s*=\s*([-+0-9.eE]+)", out, re.M)
        if not m:
            raise ngutil.SimError(f"{workdir}: no .meas {k} in ngspice output")
        vals[k] = float(m.group(1))
    want = cdef.outputs_of(*cdef.start())
    for o, w in zip(cdef.outputs, want):
        if abs(vals[f"lvl_{o.lower()}"] - w * c["vdd"]) > 0.1 * c["vdd"]:
            raise ngutil.SimError(f"{workdir}: {o} did not return to {w} at the cycle's end ({vals})")
    # (supply energy, energy the input sources deliver), pJ: C * V -> pJ; V * A * s = J
    return -vals["qsup"] * c["vdd"] * 1e12, sum(vals[f"ein_{p.lower()}"] for p in cdef.inputs) * 1e12


def sim_levels(sim, corner, out, one_output):
    """(high_v, low_v) of one output at one corner from the sim gate's JSON."""
    c = sim["corners"].get(corner)
    if not c:
        return None
    if "outputs" in c:
        r = c["outputs"].get(out)
        return None if r is None else (r.get("high_v"), r.get("low_v"))
    return (c.get("high_v"), c.get("low_v")) if one_output else None


def pin_rows(cdef):
    """Per input: what drives, which edges act (active level) and what they do."""
    arcs = cdef.arcs()
    rows = []
    for p in cdef.ports:
        if p.role != "signal":
            continue
        if p.direction == "output":
            rows.append((p.name, "output", "", "", ""))
            continue
        eff = {True: [], False: []}
        for a in arcs:
            for e in a["edges"]:
                if e["related"] == p.name:
                    eff[e["related_rises"]].append(f"{e['output']} {figures.edge_word(e['output_rises'])} ({a['type']})")
        level = {(True, True): "both edges", (True, False): "active high", (False, True): "active low",
                 (False, False): "none"}[(bool(eff[True]), bool(eff[False]))]
        what = "; ".join(f"{p.name} {figures.edge_word(r)}: {', '.join(eff[r])}" for r in (True, False) if eff[r])
        rows.append((p.name, "input", p.drives, level, what))
    return rows


def build(a, cdef):
    spec = celldef.read_spec(a.spec)
    cell = cdef.name
    ch = spec["characterization"]
    si, li = figures.REF_POINT
    slew, load = float(ch["slew_index_ns"][si]), float(ch["load_index_pf"][li])
    site = float(spec["row"]["site_width_um"])
    tgt = cdef.targets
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
    procs = None
    if cdef.procedures:
        try:
            procs = json.loads(pathlib.Path(a.procedures_json).read_text())
        except (OSError, ValueError) as e:
            raise ngutil.SimError(f"{a.procedures_json}: {e} (the cell has procedures: "
                                  f"{', '.join(cdef.procedures)})")
    want = figures.expected(cdef, corners)
    w, h = lef_size(a.lef, cell)
    rows = [("area_sites", "all", f"{w / site:.4g}", f"sites (LEF width {w:g} um / {site:g} um)"),
            ("area_um2", "all", f"{w * h:.4f}", "um^2")]
    edges = figures.arc_edges(cdef)
    delays = {}
    for c in corners:
        for e in edges:
            kind = "cell_rise" if e["output_rises"] else "cell_fall"
            v = libs[c].arc_table(cell, e["output"], e["related"], kind).at(slew, load)
            delays[(c, e["related"], e["output"], e["output_rises"])] = v
            rows.append((figures.delay_name(e["related"], e["output"], e["output_rises"]), c, f"{v:.4f}", "ns"))
    cycle = cdef.cycle()
    th_lo, th_hi = float(ch["slew_lower_pct"]) / 100, float(ch["slew_upper_pct"]) / 100
    ref = celldef.load(cdef.compare["path"]) if cdef.compare else None
    for f in ((a.ref_netlist, a.kit_lef) if ref else ()):
        if not pathlib.Path(f).is_file():
            raise ngutil.SimError(f"{f}: no such file (the compare reference's; run: make refchar)")
    energies = None
    if cycle:
        runs = [(a.netlist, cdef, c, pathlib.Path(a.workdir) / c) for c in corners]
        if ref is not None and ref.cycle() is not None:
            # the reference's cycle on the same bench, first corner
            runs.append((a.ref_netlist, ref, corners[0], pathlib.Path(a.workdir) / f"ref_{corners[0]}"))
        with concurrent.futures.ThreadPoolExecutor(2) as ex:   # two ngspice runs at most at once
            energies = list(ex.map(lambda r: measure_energy(r[0], r[1], ngutil.corner(spec, r[2], a.spec), r[1].cycle(),
                                                            slew / (th_hi - th_lo), load, r[3]), runs))
        ref_energy = energies[len(corners)][0] if len(energies) > len(corners) else None
        energies = energies[:len(corners)]
        for c, (e, ein) in zip(corners, energies):
            rows.append(("energy_cycle", c, f"{e:.4g}", "pJ per cycle (VPWR)"))
            if cdef.inputs:
                rows.append(("energy_cycle_inputs", c, f"{ein:.4g}", "pJ per cycle drawn from the input drivers "
                             "(beside VPWR: the total is their sum)"))
    for c in corners:
        total, _ = libs[c].leakage(cell)
        if total is None:
            raise ngutil.SimError(f"{libs[c].path}: no cell_leakage_power for {cell}")
        rows.append(("leakage", c, f"{total:.4g}", "nW (cell_leakage_power)"))
    swing = {}
    for c in corners:
        for o in cdef.outputs:
            lv = sim_levels(sim, c, o, len(cdef.outputs) == 1)
            if lv is None:
                raise ngutil.SimError(f"{a.sim_json}: no levels of {o} at corner {c}")
            hi, lo = figures.swing_names(o)
            for name, v in ((hi, lv[0]), (lo, lv[1])):
                if (name, c) in want:
                    if v is None:
                        raise ngutil.SimError(f"{a.sim_json}: no {name} at corner {c}")
                    swing[(name, c)] = v
                    rows.append((name, c, fixed(v), f"V (vdd {sim['corners'][c]['vdd']:g})" if name == hi else "V"))
    tt = corners[0]
    checks = []
    if figures.ratio_arcs(cdef):
        lo, hi = (float(x) for x in tgt["rise_fall_ratio"])
        for arc in figures.ratio_arcs(cdef):
            p, o = arc["related"], arc["output"]
            ratio = delays[(tt, p, o, True)] / delays[(tt, p, o, False)]
            rows.append((figures.ratio_name(p, o), tt, f"{ratio:.3f}", "rise / fall delay"))
            checks.append((f"rise/fall ratio {p}->{o}", f"{lo:g} .. {hi:g}", f"{ratio:.3f}", lo <= ratio <= hi))
    for o, r, rel_pins in figures.skew_groups(cdef):
        skew_max = float(tgt["input_skew_max"])
        skew = input_skew(delays[(tt, p, o, r)] for p in rel_pins)
        rows.append((figures.skew_name(o, r), tt, f"{skew:.3f}", f"(max-min)/mean of {', '.join(rel_pins)}->{o}, "
                     f"{figures.edge_word(r)}"))
        checks.append((f"input skew {'/'.join(rel_pins)}->{o} {figures.edge_word(r)}", f"<= {skew_max:g}",
                       f"{skew:.3f}", skew <= skew_max))
    got = {(k, c) for k, c, _, _ in rows}
    if got != set(want):
        raise ngutil.SimError(f"report rows {sorted(got ^ set(want))} differ from the definition's figures")
    if "swing_margin_v" in tgt:
        margin = float(tgt["swing_margin_v"])
        for c in corners:
            vdd = float(sim["corners"][c]["vdd"])
            for o in cdef.outputs:
                hi, lo = figures.swing_names(o)
                dh = vdd - swing[(hi, c)] if (hi, c) in swing else None
                dl = swing[(lo, c)] if (lo, c) in swing else None
                ok = all(d is None or d <= margin for d in (dh, dl))
                shown = " / ".join("-" if d is None else fixed(d) for d in (dh, dl))
                checks.append((f"swing of {o} within {margin:g} V of the rails, {c}", f"{margin:g} V",
                               f"{shown} V", ok))

    comparison = compare_rows(a, cdef, ref, libs[tt], delays, tt, (slew, load), w / site,
                              energies[0][0] if cycle else None, ref_energy if cycle else None, site) if ref else None

    desc = cdef.description or cdef.kind
    out = [f"# {cell}: {desc}", "",
           "Written by `scripts/report/make_report.py` from cells/" + cell + "/cell.yaml (regenerated and "
           "compared by tests/test_report.py;", "re-measured by tests/test_resim.py). Do not edit by hand.", "",
           "Sources:",
           f"- definition: {rel(cdef.path)} (kind {cdef.kind})",
           f"- Liberty: {', '.join(rel(libs[c].path) for c in corners)}",
           f"- sim gate: {rel(a.sim_json)} (scripts/sim/sim_gate.py on {rel(sim.get('netlist', a.netlist))})"]
    if cycle:
        out.append(f"- energy: ngspice on {rel(a.netlist)} with libs.tech/combined/sky130.lib.spice")
    if procs is not None:
        out.append(f"- procedures: {rel(a.procedures_json)}")
    out += [f"- area: {rel(a.lef)}", ""]
    if edges:
        out.append(f"Delays, ratio and skew at the reference point: input slew {slew:g} ns, load {load:g} pF "
                   f"(spec slew index {si}, load index {li}).")
    if cycle:
        out.append(f"Energy: one cycle {cycle_words(cdef, cycle)} (from the start state, the shortest sequence of "
                   f"single-input changes that takes every output up and down and returns), cycle load {load:g} pF, "
                   f"input slew {slew:g} ns (20-80 %); the load on every output, changes {edge_gap(cdef):g} ns apart; VPWR "
                   "energy including the loads' C*V^2; beside it the energy the input sources deliver into the pins "
                   "(gate charge, and for a diffusion input the charge it passes into the cell).")
    out += [f"Swing: settled outputs at the end of each {sim.get('period_ns', 0):g} ns vector period, load "
            f"{sim.get('load_pf', 0):g} pF (high = lowest high sample, low = highest low sample).", "",
            "## Pins", "", "| pin | direction | drives | active level | what its edges do |", "|---|---|---|---|---|"]
    out += [f"| {n} | {d} | {dr or '-'} | {lv or '-'} | {wh or '-'} |" for n, d, dr, lv, wh in pin_rows(cdef)]
    out.append("")
    if cdef.forbidden:
        out.append("Forbidden input states: " + ", ".join(f"`{e.text}`" for e in cdef.forbidden)
                   + " (outputs unknown: the Verilog model drives X).")
    else:
        out.append("Forbidden input states: none.")
    out += ["", "## Figures", "", "| figure | corner | value | unit |", "|---|---|---|---|"]
    out += [f"| `{k}` | {c} | {v} | {u} |" for k, c, v, u in rows]
    if checks:
        out += ["", f"## Targets (cells/{cell}/cell.yaml targets; ratio and skew at {tt})", "",
                "| target | band | measured | met |", "|---|---|---|---|"]
        out += [f"| {n} | {b} | {m} | {'yes' if ok else 'NO (GAPS.md)'} |" for n, b, m, ok in checks]
    if comparison is not None:
        r_lib, rows_c = comparison
        out += ["", f"## Comparison with {ref.name} (cells/{cell}/cell.yaml compare; {tt}, reference point)", "",
                f"Reference: {rel(ref.path)}, {ref.description or ref.kind}. Measured as this cell is: area from "
                f"the kit LEF MACRO {ref.kit_cell} ({rel(a.kit_lef)}); worst delay = the largest cell_rise / cell_fall "
                f"of every arc edge at the reference point and leakage = cell_leakage_power, from {rel(r_lib)} "
                f"(yokechar on {rel(a.ref_netlist)}, the kit's layout extracted with this library's recipe); energy: "
                "the same cycle on the same bench. Ratio = this cell / reference; targets are ratios.", "",
                "| figure | unit | this cell | reference | ratio | target | met |", "|---|---|---|---|---|---|---|"]
        for name, unit, mine, theirs, ratio, target in rows_c:
            met = "-" if target is None else ("yes" if ratio <= target else "NO (GAPS.md)")
            out.append(f"| {name} | {unit} | {mine:.4g} | {theirs:.4g} | {ratio:.3f} | "
                       f"{'-' if target is None else f'<= {target:g}'} | {met} |")
    if procs is not None:
        out += ["", f"## Procedures of kind {cdef.kind} (scripts/sim procedures; tests/test_procedures.py)", "",
                "| procedure | parameters | corner | pass | figures |", "|---|---|---|---|---|"]
        for name in cdef.procedures:
            pr = (procs.get("procedures") or {}).get(name)
            if pr is None:
                raise ngutil.SimError(f"{a.procedures_json}: no result of procedure {name}")
            params = ", ".join(f"{k} {v:g}" if isinstance(v, (int, float)) else
                               f"{k} {' / '.join(f'{x:g}' for x in v)}" if isinstance(v, list) else f"{k} {v}"
                               for k, v in sorted((pr.get("params") or {}).items())) or "-"
            for c, r in sorted((pr.get("corners") or {}).items()):
                nums = ", ".join(f"{k} {v:.4g}" for k, v in sorted(r.items()) if k not in ("temp_c", "vdd")
                                 and isinstance(v, (int, float)) and not isinstance(v, bool))
                out.append(f"| {name} | {params} | {c} | {'yes' if r.get('pass') else 'NO'} | {nums or '-'} |")
    if cdef.compare_with:
        mine = summary(cdef, spec, a.spec, libs, corners, a.lef, sim, procs, a.netlist, a.workdir,
                       dict(zip(corners, energies)) if energies else None, slew, load, th_hi - th_lo)
        for other in cdef.compare_with:
            out += compare_section(cdef, mine, other, spec, a, libs, corners, slew, load, th_hi - th_lo)
    return "\n".join(out) + "\n"


def compare_rows(a, cdef, ref, lib_tt, delays, tt, point, sites, energy, ref_energy, site):
    """(reference Liberty path, [(figure, unit, this cell, reference, ratio, target or None)])."""
    slew, load = point
    path = pathlib.Path(a.ref_lib or REPO / "build" / "ref" / "lib" / f"{ref.name}__{tt}.lib")
    if not path.is_file():
        raise ngutil.SimError(f"{path}: no Liberty of the reference {ref.name} (run: make refchar)")
    rlib = liberty.Library(path)
    rw, _ = lef_size(a.kit_lef, ref.kit_cell)
    mine_d = worst_delay(v for (c, *_), v in delays.items() if c == tt)
    ref_d = worst_delay(edge_delays(rlib, ref.name, ref, slew, load))
    leak, _ = lib_tt.leakage(cdef.name)
    rleak, _ = rlib.leakage(ref.name)
    if rleak is None:
        raise ngutil.SimError(f"{path}: no cell_leakage_power for {ref.name}")
    vals = {"area": (sites, rw / site), "leakage": (leak, rleak)}
    if mine_d is not None and ref_d is not None:
        vals["worst_delay"] = (mine_d, ref_d)
    if energy is not None and ref_energy is not None:
        vals["energy"] = (energy, ref_energy)
    rows = []
    for name, unit, key in COMPARE_FIGURES:
        if name not in vals:
            if key in cdef.compare["targets"]:
                raise ngutil.SimError(f"{cdef.path}: compare {key}: no {name} figure (no cycle, or no arc)")
            continue
        mine, theirs = vals[name]
        rows.append((name, unit, mine, theirs, mine / theirs, cdef.compare["targets"].get(key)))
    return path, rows


def summary(cdef, spec, spec_path, libs, corners, lef, sim, procs, netlist, workdir, energies, slew, load, span):
    """The figures a user chooses a cell by: area, worst delay, energy per cycle (VPWR and from the
    inputs), leakage, worst output level off its rail, the corners where it works."""
    cell = cdef.name
    w, h = lef_size(lef, cell)
    si, li = figures.REF_POINT
    out = {"area_um2": w * h, "sites": w / float(spec["row"]["site_width_um"]), "delay": {}, "leakage": {},
           "swing_off": {}, "energy": {}, "energy_in": {}}
    for c in corners:
        out["delay"][c] = worst_delay(edge_delays(libs[c], cell, cdef, slew, load))
        out["leakage"][c] = libs[c].leakage(cell)[0]
    cycle = cdef.cycle()
    if cycle and energies is None:
        energies = {c: measure_energy(netlist, cdef, ngutil.corner(spec, c, spec_path), cycle, slew / span, load,
                                      pathlib.Path(workdir) / "compare" / cell / c) for c in corners}
    for c, (e, ein) in (energies or {}).items():
        out["energy"][c], out["energy_in"][c] = e, ein
    # levels and verdicts: the sim gate's corners, then every procedure's (function corners)
    works, checked = [], []
    for c, r in sim["corners"].items():
        checked.append(c)
        if r.get("pass"):
            works.append(c)
        out["swing_off"][c] = worst_off_rail((r.get("high_margin_v"), r.get("low_margin_v")))
    fc = ((procs or {}).get("procedures") or {}).get("function_corners")
    for c, r in ((fc or {}).get("corners") or {}).items():
        if c in checked:
            continue
        checked.append(c)
        if r.get("pass"):
            works.append(c)
        out["swing_off"][c] = worst_off_rail((r.get("high_margin_v"), r.get("low_margin_v")))
    out["works"], out["checked"] = works, checked
    kl = ((procs or {}).get("procedures") or {}).get("keeper_limit")
    out["keeper"] = (kl.get("margin"), kl.get("worst_corner")) if kl and kl.get("margin") else None
    return out


def compare_section(cdef, mine, other, spec, a, libs, corners, slew, load, span):
    """The table of this cell against another library cell, from the other's own build results."""
    odef = celldef.load(other)
    try:
        osim = json.loads((REPO / "build" / "sim" / other / "sim.json").read_text())
        opath = REPO / "build" / "sim" / other / "procedures.json"
        oprocs = json.loads(opath.read_text()) if opath.is_file() else None
    except (OSError, ValueError) as e:
        raise ngutil.SimError(f"{other}: no sim gate result to compare with ({e})")
    onet = REPO / "build" / "cells" / other / "pex" / f"{other}.pex.spice"
    if not onet.is_file():
        raise ngutil.SimError(f"{onet}: no such file (the cell compared with)")
    theirs = summary(odef, spec, a.spec, libs, corners, a.lef, osim, oprocs, onet, a.workdir, None, slew, load, span)

    def f(v, fmt):
        return "-" if v is None else format(v, fmt)

    def ratio(x, y):
        return "-" if x is None or y is None or y == 0 else f"{x / y:.2f}"
    rows = [("area", "um^2", mine["area_um2"], theirs["area_um2"], ".4g")]
    for c in corners:
        rows.append((f"worst delay, {c}", "ns", mine["delay"][c], theirs["delay"][c], ".4f"))
    for c in corners:
        e, ein = mine["energy"].get(c), mine["energy_in"].get(c)
        oe, oein = theirs["energy"].get(c), theirs["energy_in"].get(c)
        rows.append((f"energy per cycle from VPWR, {c}", "pJ", e, oe, ".4g"))
        rows.append((f"energy per cycle from the inputs, {c}", "pJ", ein, oein, ".4g"))
        rows.append((f"energy per cycle, VPWR + inputs, {c}", "pJ", None if e is None else e + ein,
                     None if oe is None else oe + oein, ".4g"))
    for c in corners:
        rows.append((f"leakage, {c}", "nW", mine["leakage"][c], theirs["leakage"][c], ".4g"))
    for c in list(dict.fromkeys(mine["checked"] + theirs["checked"])):
        rows.append((f"worst output level off its rail, {c}", "V", mine["swing_off"].get(c),
                     theirs["swing_off"].get(c), ".4f"))
    out = ["", f"## Against {other} (a user's choice between the two)", "",
           f"Both cells extracted (C-only) and measured by this script's sources: area from the LEF, worst "
           f"delay = the slowest arc edge at the reference point (input slew {slew:g} ns, load {load:g} pF) in "
           "the committed Liberty, energy of each cell's own cycle (as above; for a diffusion input the charge its "
           "driver passes into the cell is the inputs' share), leakage = cell_leakage_power, levels and "
           "working corners from each cell's sim gate and function_corners procedure.", "",
           f"| figure | unit | {cdef.name} | {other} | ratio |", "|---|---|---|---|---|"]
    out += [f"| {n} | {u} | {f(x, fm)} | {f(y, fm)} | {ratio(x, y)} |" for n, u, x, y, fm in rows]

    every = list(dict.fromkeys(mine["checked"] + theirs["checked"]))

    def corners_txt(s):
        missing = [c for c in s["checked"] if c not in s["works"]]
        unrun = [c for c in every if c not in s["checked"]]
        return ((", ".join(s["works"]) or "none") + (f" (fails: {', '.join(missing)})" if missing else "")
                + (f" (not simulated: {', '.join(unrun)}; its kind has no function_corners)" if unrun else ""))
    out += [f"| corners that work | - | {corners_txt(mine)} | {corners_txt(theirs)} | - |"]
    for name, s in ((cdef.name, mine), (other, theirs)):
        if s["keeper"]:
            out.append(f"| keeper margin (limit scale at the worst corner) | x | "
                       + (f"{s['keeper'][0]:.3g} ({s['keeper'][1]}) | - | - |" if name == cdef.name
                          else f"- | {s['keeper'][0]:.3g} ({s['keeper'][1]}) | - |"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--celldef", help="the cell's cell.yaml (default cells/<cell>/cell.yaml)")
    ap.add_argument("--lib", action="append", help="Liberty per corner (name holds the corner)")
    ap.add_argument("--sim-json")
    ap.add_argument("--procedures-json")
    ap.add_argument("--netlist")
    ap.add_argument("--lef", default=str(REPO / "build" / "lib" / "yokecells.lef"))
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--workdir")
    ap.add_argument("--ref-lib", help="Liberty of the compare reference (default build/ref/lib/<ref>__<corner>.lib)")
    ap.add_argument("--ref-netlist", help="netlist of the compare reference (default build/ref/<ref>/<ref>.spice)")
    ap.add_argument("--kit-lef", default=str(ngutil.PDK_ROOT / ngutil.PDK / "libs.ref" / "sky130_fd_sc_hd" / "lef"
                                             / "sky130_fd_sc_hd.lef"))
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    a.sim_json = a.sim_json or str(REPO / "build" / "sim" / a.cell / "sim.json")
    a.procedures_json = a.procedures_json or str(REPO / "build" / "sim" / a.cell / "procedures.json")
    a.netlist = a.netlist or str(REPO / "build" / "cells" / a.cell / "pex" / f"{a.cell}.pex.spice")
    a.workdir = a.workdir or str(REPO / "build" / "report" / a.cell)
    a.out = a.out or str(REPO / "reports" / f"{a.cell}.md")
    for f in [a.netlist, a.lef, a.spec, a.sim_json] + (a.lib or []) + ([a.celldef] if a.celldef else []):
        if not pathlib.Path(f).is_file():
            print(f"error: {f}: no such file", file=sys.stderr)
            return 2
    try:
        cdef = celldef.load(a.celldef or a.cell)
        if cdef.compare:
            a.ref_netlist = a.ref_netlist or str(REPO / "build" / "ref" / cdef.compare["reference"]
                                                 / f"{cdef.compare['reference']}.spice")
        text = build(a, cdef)
    except (ngutil.SimError, liberty.LibertyError, celldef.CellError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    ngutil.atomic_write(a.out, text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""resim: re-simulate any cell with an independent ngspice bench and check its Liberty and report.

  resim.py --cell C --netlist build/cells/C/pex/C.pex.spice --lib lib/yokecells__tt_025C_1v80.lib
           [--lib ...ss...] [--mag build/cells/C/C.mag] [--report reports/C.md] [--out F.json]

Everything is derived from the cell's definition (cells/C/cell.yaml, or --celldef PATH) through
scripts/cell/celldef.py: arcs and their DC-start set-up steps, cap edges, leakage states and
their `when`, the walk and the cycle. Per Liberty (corner from the file name, else from its
operating_conditions):
  * behaviour: one transient of the walk (every allowed input change from every reachable
    state) gives, per (input, output), the output edges each input causes alone: timing_sense
    and timing_type (both edges combinational, rise only preset, fall only clear) of every
    timing group; no timing or internal_power group where no edge was seen; tables for exactly
    the edges seen (a swapped edge is caught);
  * every arc edge at every diagonal table point and the reference point: cell_rise/fall and
    rise/fall_transition within 5 % or 2 ps of the bench; rise/fall_power within 5 % or 2 fJ
    (supply energy less the load's share, divided among the outputs the event switches; the
    convention that fits most entries, then every entry must fit it); indices equal the spec's
    (entries.check_tables);
    every row of a table with an entry below the one at the smaller load or more than 1.6x off
    its load neighbours' line is re-simulated point by point and must match (a halved or doubled
    entry anywhere fails; a real discontinuity the bench reproduces passes);
  * pin capacitances (rise, fall, mean) within 10 % of the worst state's: every change of the
    input alone in that direction from every reachable state (celldef cap_edges()) has its own
    bench, and the largest charge into the pin counts;
  * input-pin internal_power rise/fall_power exactly where the input has an edge in that
    direction that switches no output (whichever edge is the worst capacitance's), each within
    5 % or 0.02 fJ of the largest bench energy of those edges at the capacitance slew and the
    first and last table slews (each such edge is benched at those slews); none where every
    edge switches an output (its energy is the output's);
    max_capacitance of every output equal to the last load index; max_transition of every signal
    pin equal to the spec limit; area equal to the .mag FIXED_BBOX area (with --mag);
  * a combinational output's `function` against a DC bench at every allowed input vector (a tie
    cell's "1"/"0");
  * leakage: every stable state solved twice (operating point, gmin 1e-16; long transient settle
    from its set-up steps, gmin 1e-15, other tolerances); the two agree within 2 %, KCL over all
    sources holds, the outputs hold the state; each `leakage_power` within 5 % of the bench mean
    of the states its `when` selects, every state selected; cell_leakage_power within 5 % of
    the mean of all states.
  * every entry type of the file against its source (scripts/resim/entries.py ENTRIES): the
    header against the spec, the corner and the format; pins, directions, supply pins and
    every pin's supply relations, internal pins, the statetable and the state functions against
    the definition; the file's own state table and functions run along the walk must give the
    bench's output levels; an entry type with no source fails.
With --report, every figure of the report's `Figures` table is re-measured by name (its set of
names must equal the one the definition gives). Exit 0 pass, 1 a check failed, 2 bad input.
--out writes every measurement and check (each with a stable key) as JSON.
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
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import bench  # noqa: E402
import celldef  # noqa: E402
import entries  # noqa: E402
import figures  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

DELAY_REL, DELAY_ABS = 0.05, 0.002        # 5 % or 2 ps
# 5 % or 2 fJ (pJ): benches agree within 1.8 % on arcs (0.02 fJ floor on pins), and a rise/fall
# swap of a cell whose two energies lie 13 % apart must still show
POWER_REL, POWER_ABS = 0.05, 0.002
PIN_POWER_ABS = 2e-5                      # 0.02 fJ: input-pin energies are a few tenths of a fJ
CAP_REL = 0.10
LEAK_REL = 0.05                           # Liberty vs bench, relative to the bench
LEAK_AGREE = 0.02                         # the two bench solves
LEAK_FLOOR_NW = 1e-6                      # 1 fW: below it a state's leakage is numerical noise
KCL_REL, KCL_FLOOR_A = 1e-3, 1e-15
LEVEL_TOL = 0.1                           # of vdd: a held / settled output level
SMOOTH = 1.6
# Internal energy of an output event = VPWR energy of the event minus the load's share; two
# splits are in use and give the same sum over a rise and a fall (STA adds C*V^2/2 per edge):
#   kit:   rise E - C*V^2/2, fall E - C*V^2/2  (sky130_fd_sc_hd: fall_power < 0)
#   split: rise E - C*V^2,   fall E
POWER_CONVENTIONS = {"kit (E - CV^2/2 each edge)": lambda rise: 0.5,
                     "split (rise E - CV^2, fall E)": lambda rise: 1.0 if rise else 0.0}
FIG_TOL = {"delay": (0.05, 0.002), "energy": (0.05, 0.0), "energy_inputs": (0.05, 1e-4), "leakage": (LEAK_REL, LEAK_FLOOR_NW), "swing": (0.0, 0.005),
           "ratio": (0.05, 0.0), "skew": (0.0, 0.02), "area": (0.0, 1e-4)}
TIMING_TABLES = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}
POWER_TABLE = {True: "rise_power", False: "fall_power"}


def power_meas(r, rises, load, vdd):
    """Internal energy of a bench edge per convention: the supply energy less the load's share,
    divided among the outputs the event switched (a latch's S rising moves Q and Q_N)."""
    n = max(1, sum((r["before"][o] > 0.5) != (r["after"][o] > 0.5) for o in r["after"]))
    return {conv: (r["energy"] - f(rises) * load * vdd * vdd) / n for conv, f in POWER_CONVENTIONS.items()}


def close(meas, ref, rel, ab):
    return abs(meas - ref) <= max(rel * abs(ref), ab)


def ew(rises):
    return figures.edge_word(rises)


class Checker:
    def __init__(self, prefix=""):
        self.prefix, self.checks = prefix, []

    def check(self, ok, key, what, kind):
        self.checks.append({"key": f"{self.prefix}{key}", "ok": bool(ok), "kind": kind, "what": what})
        return ok

    @property
    def fails(self):
        return [c for c in self.checks if not c["ok"]]


def lib_corner(path, lib, spec):
    for name in spec["corners"]:
        if name in pathlib.Path(path).name:
            return name
    for name, c in spec["corners"].items():
        if abs(float(c["vdd"]) - lib.voltage) < 1e-6 and abs(float(c["temp_c"]) - lib.temperature) < 1e-6:
            return name
    raise ngutil.SimError(f"{path}: cannot tell its corner (file name or operating_conditions)")


def corner_of(spec, name, spec_path):
    try:
        c = spec["corners"][name]
        return {"name": name, "model": c["model"], "temp": float(c["temp_c"]), "vdd": float(c["vdd"])}
    except KeyError as e:
        raise ngutil.SimError(f"{spec_path}: corner {name}: missing {e}")


# ---------------------------------------------------------------- running decks

def run_decks(args, cdef, corner, groups, tag):
    """groups: lists of items; every item is its own ngspice run (one instance of the cell: many
    instances in one transient all take each other's time steps), at most args.jobs at once."""
    th = args.th
    wd = pathlib.Path(args.workdir)
    items = [it for g in groups for it in g]
    for it in items:
        if it["kind"] in ("edge", "cap"):
            # outputs not under measurement carry the first load index, as in the Liberty's runs
            it.setdefault("other_load", args.other_load)
    with concurrent.futures.ThreadPoolExecutor(max(1, args.jobs)) as ex:
        futs = [ex.submit(bench.measure, [it], args.netlist, cdef, corner, th, wd / f"{tag}_{k}", args.model_lib,
                          args.cache) for k, it in enumerate(items)]
        for f in futs:
            f.result()


def edge_item(e, slew, load, idx=None):
    return dict(kind="edge", related=e["related"], output=e["output"], output_rises=e["output_rises"],
                related_rises=e["related_rises"], steps=e["steps"], slew=slew, load=load, idx=idx)


def leak_items(cdef):
    ops, settles = [], []
    for s in cdef.reachable():
        st = [x for x in cdef.stable_states() if tuple(x["inputs"].values()) == s[0] and
              tuple(x["state"].values()) == s[1]][0]
        ops.append(dict(kind="op", inputs=st["inputs"], outputs=st["outputs"], when=st["when"], values=st["values"]))
        settles.append(dict(kind="settle", inputs=st["inputs"], steps=cdef.setup_steps(st), outputs=st["outputs"],
                            when=st["when"]))
    return ops, settles


def measure_leakage(ck, cdef, cname, vdd, ops, settles, resolution):
    """Both solves of every state: held outputs, KCL, agreement, no power delivered. Returns the op
    figures (nW) as a Liberty states them: below `resolution` (the spec's
    characterization.leakage_resolution_nw, what two solves tell apart), the resolution."""
    figs = []
    for op, se in zip(ops, settles):
        w = op["when"] or "(always)"
        for it, how in ((op, "op"), (se, "settle")):
            r = it["res"]
            bad = {o: round(v, 3) for o, v in r["levels"].items() if abs(v - it["outputs"][o]) > LEVEL_TOL}
            ck.check(not bad, f"{cname} leak {w} {how} holds", f"{cname} leakage state {w} ({how}): outputs hold "
                     f"{it['outputs']}" + (f" (not: {bad} of vdd)" if bad else ""), "bench")
            ck.check(abs(r["kcl_a"]) <= KCL_REL * r["max_a"] + KCL_FLOOR_A, f"{cname} leak {w} {how} kcl",
                     f"{cname} leakage state {w} ({how}): KCL, sum of source currents {r['kcl_a']:.3g} A "
                     f"of {r['max_a']:.3g} A", "bench")
        a, b = op["res"]["leak_nw"], se["res"]["leak_nw"]
        i1, i2 = (s["supply"] for s in se["res"]["samples"][-2:])
        ck.check(close(i2, i1, 0.01, LEAK_FLOOR_NW * 1e-9 / vdd), f"{cname} leak {w} settled", f"{cname} leakage state {w}: the "
                 f"transient's supply current settled ({i1:.4g} A, then {i2:.4g} A)", "bench")
        ck.check(close(b, a, LEAK_AGREE, LEAK_FLOOR_NW), f"{cname} leak {w} solves agree",
                 f"{cname} leakage state {w}: operating point {a:.5g} nW, transient settle {b:.5g} nW "
                 f"(within {LEAK_AGREE:.0%})", "bench")
        ck.check(a >= -resolution and b >= -resolution, f"{cname} leak {w} delivers no power",
                 f"{cname} leakage state {w}: the cell draws power ({a:.5g} nW, {b:.5g} nW; a cell cannot deliver "
                 f"power in a DC state, resolution {resolution:g} nW)", "bench")
        figs.append(max(a, resolution))
    return figs


# ---------------------------------------------------------------- Liberty checks

def pin_group(lib, cell, pin):
    return lib.cell(cell).one("pin", pin, lib.path)


def timing_groups(lib, cell, out):
    return {t.attrs.get("related_pin", "").strip('"').strip(): t for t in pin_group(lib, cell, out).sub("timing")}


def power_groups(lib, cell, out):
    return {p.attrs.get("related_pin", "").strip('"').strip(): p for p in pin_group(lib, cell, out).sub("internal_power")}


def observed_behaviour(cdef, walk_item):
    """From the walk's sampled levels: {(input, output): {output_rises: {sense bools}}}, plus
    samples that were no clean level."""
    vecs = walk_item["vectors"]
    lv = walk_item["res"]["levels"]
    unclear = [(j, o, round(v, 3)) for j, l in enumerate(lv) for o, v in l.items() if LEVEL_TOL < v < 1 - LEVEL_TOL]
    seen = {}
    for j in range(1, len(vecs)):
        changed = [i for i, (a, b) in enumerate(zip(vecs[j - 1], vecs[j])) if a != b]
        if len(changed) != 1:
            continue
        p = cdef.inputs[changed[0]]
        in_rises = vecs[j][changed[0]] == 1
        for o in cdef.outputs:
            before, after = lv[j - 1][o] > 0.5, lv[j][o] > 0.5
            if before != after:
                seen.setdefault((p, o), {}).setdefault(after, set()).add(after == in_rises)
    return seen, unclear


def table_shape(ck, lib, cell, tables):
    """tables: (output, related, kind, is_power). Returns the entries that lie off
    their load neighbours' line or below the entry at the smaller load (each is re-measured:
    a real discontinuity the bench reproduces passes, a damaged entry does not)."""
    suspects = []
    for out, rel, kind, is_power in tables:
        tb = lib.power_table(cell, out, rel, kind) if is_power else lib.arc_table(cell, out, rel, kind)
        where = f"{lib.path}:{tb.line} {rel}->{out} {kind}"
        key = f"{rel}->{out} {kind}"
        g = tb.grid()
        loads = sorted({l for _, l in g})
        slews = sorted({s for s, _ in g})
        bad = []   # (what, slew index, load index, text): one failing check per entry
        for si, s in enumerate(slews):
            row = [g[(s, l)] for l in loads]
            for j in range(1, len(row)):
                if not is_power and row[j] < row[j - 1]:
                    bad.append(("monotonic", si, j, f"slew {s:g} load {loads[j]:g}: {row[j]:.5g} below "
                                                    f"{row[j - 1]:.5g} at the smaller load"))
            if len(row) < 3:
                continue
            for j in range(len(row)):
                a, b = (j - 1, j + 1) if 0 < j < len(row) - 1 else ((1, 2) if j == 0 else (j - 2, j - 1))
                pred = row[a] + (row[b] - row[a]) * (loads[j] - loads[a]) / (loads[b] - loads[a])
                if pred > 0 and row[j] > 0:
                    ok = max(row[j] / pred, pred / row[j]) <= SMOOTH
                else:
                    ok = is_power and abs(row[j] - pred) <= POWER_ABS
                if not ok:
                    bad.append(("smooth", si, j, f"slew {s:g} load {loads[j]:g}: {row[j]:.5g} vs its load "
                                                 f"neighbours' line {pred:.5g} (more than {SMOOTH}x off)"))
        # a row with an entry off the line is re-measured whole (a damaged entry inside a real
        # discontinuity may itself look smooth)
        rows = sorted({si for _, si, _, _ in bad})
        texts = {(si, j): (what, text) for what, si, j, text in bad}
        bad = [(texts.get((si, j), ("row",))[0], si, j, texts.get((si, j), (None, f"slew {slews[si]:g} load "
                f"{loads[j]:g}: {g[(slews[si], loads[j])]:.5g} in a row with entries off the line"))[1])
               for si in rows for j in range(len(loads))]
        for what, si, j, text in bad:
            suspects.append({"output": out, "related": rel, "kind": kind, "is_power": is_power, "si": si, "li": j,
                             "slew": slews[si], "load": loads[j], "value": g[(slews[si], loads[j])],
                             "key": f"{key} {what} [{si},{j}]", "text": f"{where}: {text}"})
        if not bad:
            ck.check(True, f"{key} shape", f"{where}: every entry within {SMOOTH}x of its load neighbours' line"
                     + ("" if is_power else ", non-decreasing in load"), "table")
    return suspects


def worst_caps(edges):
    """edges: bench figures of cap edges in cap_edges() order, each with pin, rises and pf. Per
    (pin, rises) the edge with the largest pf (the first of equals): the worst state's."""
    worst = {}
    for e in edges:
        k = (e["pin"], e["rises"])
        if k not in worst or e["pf"] > worst[k]["pf"]:
            worst[k] = e
    return worst


def check_pin_caps(ck, lib, cell, cname, inputs, edges):
    """rise_capacitance, fall_capacitance and capacitance (their mean) of every input within
    CAP_REL of the worst state's bench figure (edges as for worst_caps)."""
    worst = worst_caps(edges)
    for p in inputs:
        states = {r: sorted(e["pf"] for e in edges if (e["pin"], e["rises"]) == (p, r)) for r in (True, False)}
        cr, cf = worst[(p, True)]["pf"], worst[(p, False)]["pf"]
        for attr, m, r in (("rise_capacitance", cr, True), ("fall_capacitance", cf, False),
                           ("capacitance", (cr + cf) / 2, None)):
            v = lib.pin_cap(cell, p, attr)
            if v is None and attr != "capacitance":
                continue
            which = "the mean of the worst rise and fall" if r is None else (
                f"the worst of {len(states[r])} states ({states[r][0]:.5f}..{states[r][-1]:.5f} pF)")
            ck.check(v is not None and close(v, m, CAP_REL, 0.0), f"{cname} {p} {attr}",
                     f"{cname} pin {p} {attr}: Liberty {v} pF, bench {m:.5f} pF, {which} (+-{CAP_REL:.0%})", "pin")


def pin_energy_spread(edges):
    """edges: bench figures of cap edges (as for worst_caps), each that switches no output with
    `energies`: [[slew ns, pJ], ...]. Per (pin, rises) that has such edges: {slew: (largest pJ,
    smallest pJ, edges benched)}."""
    out = {}
    for e in edges:
        if e["switches"] is not None:
            continue
        per = out.setdefault((e["pin"], e["rises"]), {})
        for s, v in e["energies"]:
            hi, lo, n = per.get(s, (v, v, 0))
            per[s] = (max(hi, v), min(lo, v), n + 1)
    return out


def check_pin_power(ck, lib, cell, cname, lib_path, inputs, edges):
    """Every input's rise/fall_power: one table exactly where an edge of that direction switches
    no output, and at every benched slew within POWER_REL or PIN_POWER_ABS of the largest energy
    of those edges (a toggle the outputs do not show is what the tool adds on top of the arcs);
    no table where every edge switches an output (that energy is the output's)."""
    spread = pin_energy_spread(edges)
    for p in inputs:
        for rises in (True, False):
            pk = POWER_TABLE[rises]
            groups = [g for g in pin_group(lib, cell, p).sub("internal_power") if g.sub(pk)]
            key = f"{cname} {p} input {pk}"
            if (p, rises) not in spread:
                ck.check(not groups, f"{key} absent", f"{lib_path}: pin {p} has no internal_power {pk} (every "
                         f"{ew(rises)} edge switches an output: that energy is the output's)", "power")
                continue
            ck.check(len(groups) == 1, f"{key} present", f"{lib_path}: pin {p} has one internal_power {pk} (an "
                     f"{ew(rises)} edge switches no output)", "power")
            if len(groups) != 1:
                continue
            tb = lib.table(groups[0].sub(pk)[0], lib.e_scale)
            for s, (hi, lo, n) in sorted(spread[(p, rises)].items()):
                v = tb.at(slew=s)
                ck.check(close(hi, v, POWER_REL, PIN_POWER_ABS), f"{key} slew {s:g}",
                         f"{cname} pin {p} internal {pk} at slew {s:g}: Liberty {v:.5f} pJ, bench {hi:.5f} pJ, the "
                         f"largest of {n} {ew(rises)} edges that switch no output ({lo:.5f}..{hi:.5f} pJ)", "power")


def check_lib(args, lib_path, spec, cdef):
    lib = liberty.Library(lib_path)
    cname = lib_corner(lib_path, lib, spec)
    ck = Checker()
    corner = corner_of(spec, cname, args.spec)
    cell = cdef.name
    lib.cell(cell)   # the cell must be there (LibertyError names the file otherwise)
    ch = spec["characterization"]
    S = [float(x) for x in ch["slew_index_ns"]]
    L = [float(x) for x in ch["load_index_pf"]]
    vdd = corner["vdd"]
    # the bench measures as the spec says (20-80 % slews, 50 % delays, no derating); the
    # file's own thresholds are compared with the spec below (entries.check_header)
    args.th = bench.Thresholds(float(ch["slew_lower_pct"]), float(ch["slew_upper_pct"]), float(ch["delay_pct"]))
    # ---- every entry type has a comparison; header, pins, supplies and logic against spec and definition
    entries.check_known(ck, lib, cell, lib_path, cname)
    entries.check_header(ck, lib, lib_path, spec, corner, cdef)
    entries.check_cell(ck, lib, cell, cdef, lib_path, cname)
    entries.check_tables(ck, lib, cell, lib_path, spec, cname)

    # ---- the benches of this corner
    arcs = cdef.arcs()
    points = sorted(set([(i, i) for i in range(min(len(S), len(L)))] + [figures.REF_POINT]))
    edge_items = [edge_item(e, S[i], L[j], (i, j)) for a in arcs for e in a["edges"] for i, j in points]
    ci, cj = (int(x) for x in cdef.char["capacitance_at"])
    # every change of an input alone from every reachable state, each on its own bench (the
    # output it switches, if any, at the capacitance load): the pin's figure is the worst one
    caps = cdef.cap_edges()
    cap_items = [dict(kind="cap", related=c["pin"], related_rises=c["rises"], steps=c["steps"], slew=S[ci],
                      output=c["switches"], load=L[cj] if c["switches"] else 0.0) for c in caps]
    # an edge that switches no output gives the input pin's energy: benched at the first and last
    # table slews too (the capacitance slew is its cap item)
    e_slews = [i for i in sorted({0, ci, len(S) - 1}) if i != ci]
    energy_items = [dict(kind="cap", related=c["pin"], related_rises=c["rises"], steps=c["steps"], slew=S[i],
                         output=None, load=0.0, edge=n) for n, c in enumerate(caps) if c["switches"] is None
                    for i in e_slews]
    walk = dict(kind="walk", vectors=cdef.walk(), slew=S[0]) if cdef.inputs else None
    ops, settles = leak_items(cdef)
    dcs = [] if cdef.sequential else [dict(kind="dc", inputs=dict(zip(cdef.inputs, v)))
                                      for v in cdef.input_space() if not cdef.is_forbidden(v)]
    tran = edge_items + cap_items + energy_items
    # the settle transients first: their final nets steer each operating point to its state
    run_decks(args, cdef, corner, [settles, tran[0::2]], f"lib_{cname}")
    for op, se in zip(ops, settles):
        op["nodeset"] = se["res"]["nodes"]
    run_decks(args, cdef, corner, [tran[1::2], [walk] if walk else [], ops + dcs], f"lib2_{cname}")
    out = {"corner": cname, "arcs": [], "caps": [], "leak": [], "walk": walk["res"]["levels"] if walk else None}

    # ---- behaviour: which groups exist, sense, type, tables
    seen, unclear = observed_behaviour(cdef, walk) if walk else ({}, [])
    if walk:
        ck.check(not unclear, f"{cname} walk levels", f"{cname} bench walk: every output settles to a rail each "
                 f"period" + (f" (not: {unclear[:4]})" if unclear else ""), "bench")
        # the Liberty's own state table and functions, run along the same walk
        entries.check_logic_walk(ck, lib, cell, cdef, lib_path, cname, walk["vectors"], walk["res"]["levels"])
    def_pairs = {(a["related"], a["output"]): a for a in arcs}
    tables = []
    for o in cdef.outputs:
        tg, pg = timing_groups(lib, cell, o), power_groups(lib, cell, o)
        for p in sorted(set(tg) | set(pg) | {q for q, oo in seen if oo == o}):
            obs = seen.get((p, o), {})
            key = f"{p}->{o}"
            if not obs:
                ck.check(p not in tg and p not in pg, f"{key} no arc", f"{lib_path}: {key}: the bench sees no "
                         f"{o} edge caused by {p} alone, so no timing or internal_power group", "arc")
                continue
            senses = set().union(*obs.values())
            sense = "non_unate" if len(senses) == 2 else ("positive_unate" if senses.pop() else "negative_unate")
            ttype = celldef.TIMING_TYPE[(True in obs, False in obs)]
            d = def_pairs.get((p, o))
            ck.check(d is not None and d["sense"] == sense and d["type"] == ttype and
                     {e["output_rises"] for e in d["edges"]} == set(obs), f"{key} definition",
                     f"{cname} bench: {key} behaves as the definition ({sense}, {ttype}; definition: "
                     f"{(d['sense'], d['type']) if d else 'no arc'})", "behaviour")
            t = tg.get(p)
            ck.check(t is not None, f"{key} timing group", f"{lib_path}: pin {o} has a timing group related to {p}",
                     "arc")
            if t is not None:
                ts, tt = t.attrs.get("timing_sense", "").strip('"'), t.attrs.get("timing_type", "combinational").strip('"')
                ck.check(ts == sense, f"{key} timing_sense", f"{lib_path}:{t.line} {key} timing_sense {ts}, "
                         f"measured {sense}", "arc")
                ck.check(tt == ttype, f"{key} timing_type", f"{lib_path}:{t.line} {key} timing_type {tt}, "
                         f"measured {ttype}", "arc")

            def seen_edge_tables(group, kinds_of, power):
                """A table for exactly the output edges the bench sees."""
                for rises in (True, False):
                    for kind in kinds_of(rises):
                        have = len(group.sub(kind)) == 1
                        ck.check(have == (rises in obs), f"{key} {kind} present",
                                 f"{lib_path}:{group.line} {key} {kind} {'present' if have else 'absent'}; the "
                                 f"bench {'sees' if rises in obs else 'never sees'} {o} {ew(rises)} from {p}", "arc")
                        if have:
                            tables.append((o, p, kind, power))
            if t is not None:
                seen_edge_tables(t, lambda r: TIMING_TABLES[r], False)
            pw = pg.get(p)
            ck.check(pw is not None, f"{key} internal_power group",
                     f"{lib_path}: pin {o} has an internal_power group related to {p}", "arc")
            if pw is not None:
                seen_edge_tables(pw, lambda r: (POWER_TABLE[r],), True)
    suspects = table_shape(ck, lib, cell, tables)
    present = set(tables)

    # ---- delays, transitions and energies at every measured point
    for it in edge_items:
        r, p, o, rises = it["res"], it["related"], it["output"], it["output_rises"]
        s, l = it["slew"], it["load"]
        start_ok = abs(r["before"][o] - (0 if rises else 1)) < LEVEL_TOL and abs(r["after"][o] - (1 if rises else 0)) < LEVEL_TOL
        ck.check(start_ok, f"{cname} {p}->{o} {ew(rises)} {it['idx']} levels",
                 f"{cname} bench: {p} {ew(it['related_rises'])} after the set-up steps takes {o} "
                 f"{ew(not rises)}->{ew(rises)}", "bench")
        rec = {"related": p, "output": o, "output_rises": rises, "slew": s, "load": l, "idx": it["idx"], "meas": r}
        for kind, meas in zip(TIMING_TABLES[rises], (r["delay"], r["transition"])):
            if (o, p, kind, False) not in present:
                continue
            v = lib.arc_table(cell, o, p, kind).at(s, l)
            other = TIMING_TABLES[not rises][TIMING_TABLES[rises].index(kind)]
            wrong = lib.arc_table(cell, o, p, other).at(s, l) if (o, p, other, False) in present else None
            rec[kind] = v
            ck.check(close(meas, v, DELAY_REL, DELAY_ABS), f"{cname} {p}->{o} {kind} {it['idx']}",
                     f"{cname} {p}->{o} {kind} at slew {s:g} load {l:g}: Liberty {v:.5f} ns, bench {meas:.5f} ns"
                     + (f" (the {other} entry is {wrong:.5f})" if wrong is not None else ""), "timing")
        pk = POWER_TABLE[rises]
        if (o, p, pk, True) in present:
            rec["power"] = lib.power_table(cell, o, p, pk).at(s, l)
            rec["power_meas"] = power_meas(r, rises, l, vdd)
        out["arcs"].append(rec)
    with_power = [a for a in out["arcs"] if "power" in a]
    if with_power:
        fits = {conv: sum(close(a["power_meas"][conv], a["power"], POWER_REL, POWER_ABS) for a in with_power)
                for conv in POWER_CONVENTIONS}
        conv = max(fits, key=fits.get)
        out["power_convention"] = conv
        for a in with_power:
            pk = POWER_TABLE[a["output_rises"]]
            pm = a["power_meas"][conv]
            ck.check(close(pm, a["power"], POWER_REL, POWER_ABS), f"{cname} {a['related']}->{a['output']} {pk} {a['idx']}",
                     f"{cname} {a['related']}->{a['output']} internal {pk} at slew {a['slew']:g} load "
                     f"{a['load']:g}: Liberty {a['power']:.5f} pJ, bench {pm:.5f} pJ ({conv})", "power")

    # ---- entries off their neighbours' line: re-measured one by one
    if suspects:
        edge_of = {(e["related"], e["output"], e["output_rises"]): e for a in arcs for e in a["edges"]}
        rises_of = {k: r for r in (True, False) for k in TIMING_TABLES[r] + (POWER_TABLE[r],)}
        points = {}
        # a table of an edge that does not exist has failed its presence check already
        suspects = [sp for sp in suspects if (sp["related"], sp["output"], rises_of[sp["kind"]]) in edge_of]
        for sp in suspects:
            e = edge_of[(sp["related"], sp["output"], rises_of[sp["kind"]])]
            points.setdefault((sp["related"], sp["output"], e["output_rises"], sp["si"], sp["li"]),
                              edge_item(e, sp["slew"], sp["load"], (sp["si"], sp["li"])))
        extra = list(points.values())
        run_decks(args, cdef, corner, [extra[0::2], extra[1::2]], f"lib3_{cname}")
        conv = out.get("power_convention", next(iter(POWER_CONVENTIONS)))
        for sp in suspects:
            it = points[(sp["related"], sp["output"], rises_of[sp["kind"]], sp["si"], sp["li"])]
            r = it["res"]
            if sp["is_power"]:
                m = power_meas(r, it["output_rises"], sp["load"], vdd)[conv]
                ok = close(m, sp["value"], POWER_REL, POWER_ABS)
            else:
                m = r["delay"] if sp["kind"].startswith("cell_") else r["transition"]
                ok = close(m, sp["value"], DELAY_REL, DELAY_ABS)
            ck.check(ok, f"{cname} {sp['key']}", f"{sp['text']}; re-measured: bench {m:.5g}"
                     + ("" if ok else " (off the bench too)"), "table")

    # ---- pins: capacitance (the worst state's), input-pin power, limits, functions
    for n, it in enumerate(cap_items + energy_items):
        r, sw = it["res"], it["output"]
        moved = sorted(o for o in cdef.outputs if abs(r["before"][o] - r["after"][o]) >= LEVEL_TOL)
        at = "" if n < len(cap_items) else f" slew {it['slew']:g}"
        ck.check(moved == [] if sw is None else sw in moved, f"{cname} cap edge {it.get('edge', n)}{at}",
                 f"{cname} bench: {it['related']} {ew(it['related_rises'])} after {it['steps'][:-1]} at slew "
                 f"{it['slew']:g} switches {sw or 'no output'} (bench: {', '.join(moved) or 'none'})", "bench")
        if n < len(cap_items):
            out["caps"].append({"pin": it["related"], "rises": it["related_rises"], "steps": it["steps"],
                                "switches": sw, "pf": r["in_cap"], "energy_pj": r["energy"]})
            if sw is None:
                out["caps"][-1]["energies"] = [[it["slew"], r["energy"]]]
        else:
            out["caps"][it["edge"]]["energies"].append([it["slew"], r["energy"]])
    for e in out["caps"]:
        if "energies" in e:
            e["energies"].sort()
    for w in worst_caps(out["caps"]).values():
        w["worst"] = True
    check_pin_power(ck, lib, cell, cname, lib_path, cdef.inputs, out["caps"])
    check_pin_caps(ck, lib, cell, cname, cdef.inputs, out["caps"])
    lim = float(spec["limits"]["max_transition_ns"])
    for p in cdef.inputs + cdef.outputs:
        mt = lib.pin_attr(cell, p, "max_transition")
        ck.check(mt is not None and abs(float(mt) * lib.t_scale - lim) <= 1e-6 * lim, f"{cname} {p} max_transition",
                 f"{lib_path}: pin {p} max_transition {mt} equals the spec limit {lim}", "pin")
    for o in cdef.outputs:
        mc = lib.pin_cap(cell, o, "max_capacitance")
        ck.check(mc is not None and abs(mc - L[-1]) <= 1e-6 * L[-1], f"{cname} {o} max_capacitance",
                 f"{lib_path}: {o} max_capacitance {mc} equals the last load index {L[-1]}", "pin")
    for it in dcs:
        bad = {o: round(v, 3) for o, v in it["res"]["levels"].items() if LEVEL_TOL < v < 1 - LEVEL_TOL}
        ck.check(not bad, f"{cname} dc {it['inputs']} levels", f"{cname} DC bench at {it['inputs']}: outputs at "
                 "rails" + (f" (not: {bad})" if bad else ""), "bench")
        for o in cdef.outputs:
            f = lib.pin_attr(cell, o, "function")
            meas = int(it["res"]["levels"][o] > 0.5)
            try:
                want = celldef.Expr(f, f"{lib_path}: pin {o} function")(it["inputs"]) if f is not None else None
            except celldef.CellError:
                want = None
            ck.check(want == meas, f"{cname} {o} function {it['inputs']}",
                     f"{lib_path}: pin {o} function {f!r} at {it['inputs'] or 'no inputs'} gives {want}, the DC "
                     f"bench {meas}", "function")
    if args.mag:
        sites, h = mag_area_sites(args.mag, float(spec["row"]["site_width_um"]))
        want = sites * float(spec["row"]["site_width_um"]) * h
        area = lib.cell(cell).attrs.get("area")
        ck.check(area is not None and abs(float(area) - want) <= 1e-6 * want, f"{cname} area",
                 f"{lib_path}: area {area} equals the .mag FIXED_BBOX area {want:.6g} um^2", "area")

    # ---- leakage
    meas = measure_leakage(ck, cdef, cname, vdd, ops, settles, float(ch["leakage_resolution_nw"]))
    for op, se, m in zip(ops, settles, meas):
        # op_nw: the figure as a Liberty states it (below the resolution, the resolution);
        # op_solved_nw: what the operating point gave
        out["leak"].append({"when": op["when"], "values": op["values"], "op_nw": m,
                            "op_solved_nw": op["res"]["leak_nw"], "settle_nw": se["res"]["leak_nw"],
                            "currents_a": op["res"]["currents_a"]})
    total, states = lib.leakage(cell)
    covered = set()
    for when, v in states.items():
        try:
            match = [k for k, op in enumerate(ops) if not when or celldef.Expr(when, lib_path)(op["values"])]
        except celldef.CellError as e:
            ck.check(False, f"{cname} leakage when {when}", f"{e}", "leakage")
            continue
        covered |= set(match)
        if not match:
            ck.check(False, f"{cname} leakage when {when}", f"{lib_path}: leakage when {when!r} selects no "
                     "reachable state", "leakage")
            continue
        m = sum(meas[k] for k in match) / len(match)
        ck.check(close(v, m, LEAK_REL, LEAK_FLOOR_NW), f"{cname} leakage when {when}",
                 f"{cname} leakage_power when {when or '(none)'}: Liberty {v:.5g} nW, bench {m:.5g} nW "
                 f"({v / m if m else float('inf'):.3f}x; within {LEAK_REL:.0%})", "leakage")
    if states:
        miss = [ops[k]["when"] for k in range(len(ops)) if k not in covered]
        ck.check(not miss, f"{cname} leakage states covered", f"{lib_path}: every stable state has a leakage_power"
                 + (f" (none for {miss})" if miss else ""), "leakage")
    mean = sum(meas) / len(meas)
    ck.check(total is not None and close(total, mean, LEAK_REL, LEAK_FLOOR_NW), f"{cname} cell_leakage_power",
             f"{cname} cell_leakage_power: Liberty {total} nW, bench mean of {len(meas)} states {mean:.5g} nW"
             + (f" ({total / mean:.3f}x; within {LEAK_REL:.0%})" if total and mean else ""), "leakage")
    out["leak_mean_nw"] = mean
    return ck, out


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


# ---------------------------------------------------------------- report figures

FIG_ROW = re.compile(r"^\|\s*`([a-z0-9_]+)`\s*\|\s*([A-Za-z0-9_\-]+)\s*\|\s*([-+0-9.eE]+)\s*\|\s*([^|]*)\|")
POINT = re.compile(r"reference point: input slew ([0-9.eE+-]+) ns, load ([0-9.eE+-]+) pF")
CYCLE = re.compile(r"cycle load ([0-9.eE+-]+) pF, input slew ([0-9.eE+-]+) ns")


def read_figures(path):
    figs, point = {}, {}
    for n, ln in enumerate(open(path), 1):
        m = FIG_ROW.match(ln.strip())
        if m:
            if (m.group(1), m.group(2)) in figs:
                raise ngutil.SimError(f"{path}:{n}: figure {m.group(1)} at {m.group(2)} given twice")
            figs[(m.group(1), m.group(2))] = (float(m.group(3)), m.group(4).strip(), n)
        m = POINT.search(ln)
        if m:
            point["slew"], point["load"] = float(m.group(1)), float(m.group(2))
        m = CYCLE.search(ln)
        if m:
            point["cycle_load"], point["cycle_slew"] = float(m.group(1)), float(m.group(2))
    if not figs:
        raise ngutil.SimError(f"{path}: no `Figures` table rows")
    return figs, point


def lowest_high(levels):
    """The lowest of the bench levels (V) an output holds high over the stable states (the report's
    swing_high), None when it is never high."""
    return min(levels) if levels else None


def highest_low(levels):
    """The highest of the bench levels (V) an output holds low (the report's swing_low), None
    when it is never low."""
    return max(levels) if levels else None


def skew_of(delays):
    """(largest - least) / mean of the bench delays of the inputs that switch one output edge."""
    return (max(delays) - min(delays)) / (sum(delays) / len(delays))


def check_report(args, spec, cdef):
    ck = Checker("report ")
    figs, pt = read_figures(args.report)
    corners = list(spec["corners"])
    want = figures.expected(cdef, corners)
    for k in sorted(set(want) - set(figs)):
        ck.check(False, f"{k[0]} {k[1]} present", f"{args.report}: figure {k[0]} at {k[1]} is missing", "report")
    for k in sorted(set(figs) - set(want)):
        ck.check(False, f"{k[0]} {k[1]} known", f"{args.report}:{figs[k][2]} figure {k[0]} at {k[1]} is none the "
                 "definition gives, so nothing re-measures it", "report")
    needs_point = any(kind in ("delay", "ratio", "skew") for kind in want.values())
    if needs_point and "slew" not in pt:
        raise ngutil.SimError(f"{args.report}: the reference point line is missing")
    cycle = cdef.cycle()
    if cycle is not None and "cycle_load" not in pt:
        raise ngutil.SimError(f"{args.report}: the cycle load line is missing")
    ch = spec["characterization"]
    args.th = bench.Thresholds(float(ch["slew_lower_pct"]), float(ch["slew_upper_pct"]), float(ch["delay_pct"]))
    edges = figures.arc_edges(cdef)
    out = {}
    for cname in corners:
        corner = corner_of(spec, cname, args.spec)
        its = [edge_item(e, pt["slew"], pt["load"]) for e in edges] if needs_point else []
        ops, settles = leak_items(cdef)
        cyc = [dict(kind="cycle", vectors=cycle, slew=pt["cycle_slew"], load=pt["cycle_load"])] if cycle else []
        # the settle transients steer the operating points to their held states (as for the Liberty)
        run_decks(args, cdef, corner, [settles, its], f"report_{cname}")
        for op, se in zip(ops, settles):
            op["nodeset"] = se["res"]["nodes"]
        run_decks(args, cdef, corner, [ops, cyc], f"report2_{cname}")
        leak = measure_leakage(ck, cdef, cname, corner["vdd"], ops, settles, float(ch["leakage_resolution_nw"]))
        vdd = corner["vdd"]
        d = {(it["related"], it["output"], it["output_rises"]): it["res"]["delay"] for it in its}
        meas = {}
        for (p, o, r), v in d.items():
            meas[figures.delay_name(p, o, r)] = v
        if cyc:
            lv = cyc[0]["res"]["levels"]
            ok = all(abs(lv[-1][o] - v) < LEVEL_TOL for o, v in zip(cdef.outputs, cdef.outputs_of(*cdef.start())))
            ck.check(ok, f"{cname} cycle returns", f"{cname} bench: the cycle {cycle} returns the outputs to the start",
                     "bench")
            meas["energy_cycle"] = cyc[0]["res"]["energy"]
            meas["energy_cycle_inputs"] = cyc[0]["res"]["energy_inputs"]
        meas["leakage"] = sum(leak) / len(leak)
        for o in cdef.outputs:
            hi, lo = figures.swing_names(o)
            highs = [op["res"]["levels"][o] * vdd for op in ops if op["outputs"][o]]
            lows = [op["res"]["levels"][o] * vdd for op in ops if not op["outputs"][o]]
            if highs:
                meas[hi] = lowest_high(highs)
            if lows:
                meas[lo] = highest_low(lows)
        if cname == corners[0]:
            for a in figures.ratio_arcs(cdef):
                p, o = a["related"], a["output"]
                meas[figures.ratio_name(p, o)] = d[(p, o, True)] / d[(p, o, False)]
            for o, r, rel in figures.skew_groups(cdef):
                meas[figures.skew_name(o, r)] = skew_of([d[(p, o, r)] for p in rel])
        out[cname] = meas
        for key, v in meas.items():
            if (key, cname) not in figs or (key, cname) not in want:
                continue
            rv, unit, line = figs[(key, cname)]
            rel, ab = FIG_TOL[want[(key, cname)]]
            ck.check(close(v, rv, rel, ab), f"{key} {cname}", f"{args.report}:{line} {key} {cname}: report {rv} {unit}, "
                     f"bench {v:.5g}", want[(key, cname)])
    if args.mag:
        sites, h = mag_area_sites(args.mag, float(spec["row"]["site_width_um"]))
        um2 = sites * float(spec["row"]["site_width_um"]) * h
        out["all"] = {"area_sites": sites, "area_um2": um2}
        for key, v in out["all"].items():
            if (key, "all") in figs:
                rv, unit, line = figs[(key, "all")]
                ck.check(close(v, rv, 0.0, 1e-4), f"{key} all", f"{args.report}:{line} {key} all: report {rv} {unit}, "
                         f".mag FIXED_BBOX gives {v:.6g}", "area")
    else:
        for k in [k for k in figs if k[1] == "all"]:
            ck.check(False, f"{k[0]} all", f"{args.report}: {k[0]} needs --mag to be re-measured", "area")
    return ck, out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--celldef", help="the cell's cell.yaml (default cells/<cell>/cell.yaml)")
    ap.add_argument("--lib", action="append", default=[], help="Liberty file (repeatable)")
    ap.add_argument("--netlist", help="default build/cells/<cell>/pex/<cell>.pex.spice")
    ap.add_argument("--report", help="per-cell report whose Figures table is re-measured")
    ap.add_argument("--mag", help=".mag of the cell (area of the report and the Liberty)")
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--out", help="JSON of all measurements and checks")
    ap.add_argument("--model-lib", default=str(ngutil.MODEL_LIB))
    ap.add_argument("--cache", help="folder keeping bench waveforms by deck hash (reuse across Liberty copies)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once (at most 2)")
    ap.add_argument("-v", "--verbose", action="store_true", help="print passing checks too")
    a = ap.parse_args(argv)
    a.jobs = max(1, min(a.jobs, 2))
    a.workdir = a.workdir or str(REPO / "build" / "resim" / a.cell)
    a.netlist = a.netlist or str(REPO / "build" / "cells" / a.cell / "pex" / f"{a.cell}.pex.spice")
    for f in a.lib + [a.netlist, a.spec] + [x for x in (a.report, a.mag, a.celldef) if x]:
        if not pathlib.Path(f).is_file():
            print(f"error: {f}: no such file", file=sys.stderr)
            return 2
    if not a.lib and not a.report:
        print("error: give --lib and/or --report", file=sys.stderr)
        return 2
    result = {"cell": a.cell, "libs": {}, "report": None}
    checks = []
    try:
        cdef = celldef.load(a.celldef or a.cell)
        if cdef.name != a.cell:
            raise celldef.CellError(f"{cdef.path}:1: defines {cdef.name}, not {a.cell}")
        spec = celldef.read_spec(a.spec)
        a.other_load = float(spec["characterization"]["load_index_pf"][0])
        ngutil.netlist_text(a.netlist, a.cell)
        for lp in a.lib:
            ck, out = check_lib(a, lp, spec, cdef)
            result["libs"][lp] = out
            checks += ck.checks
        if a.report:
            ck, out = check_report(a, spec, cdef)
            result["report"] = out
            checks += ck.checks
    except (liberty.LibertyError, ngutil.SimError, celldef.CellError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except Exception:   # an internal error is no check result
        import traceback
        traceback.print_exc()
        return 3
    fails = [c for c in checks if not c["ok"]]
    result["checks"] = checks
    result["failures"] = [c["key"] for c in fails]
    if a.out:
        ngutil.atomic_write(a.out, json.dumps(result, indent=1, default=str) + "\n")
    if a.verbose:
        print("\n".join("ok   " + c["what"] for c in checks if c["ok"]))
    if fails:
        print("\n".join("FAIL " + c["what"] for c in fails))
        print(f"FAIL: {len(fails)} of {len(checks)} checks")
        return 1
    print(f"PASS: {len(checks)} checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())

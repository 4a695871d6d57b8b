#!/usr/bin/env python3
"""Sim gate: a cell's netlist in ngspice must do what its definition and its Verilog model say,
at full swing. Everything comes from the cell definition (scripts/cell/celldef.py):

  * vectors: cell.walk() (every allowed input change from every reachable state), one per period
    of the cell's characterization.settle_ns, reference
    outputs cell.expected(); the Verilog model (Icarus, specify on, with and without
    USE_POWER_PINS) must give the reference outputs at the end of every vector period;
  * the netlist at each corner: pins wired by port role (power and nwell to the supply, ground
    and pwell to 0), every input driven through the kit's sky130_fd_sc_hd__inv_1 pair, every
    output loaded with the spec's block_sdc.output_load_pf and sampled at the end of each
    period (threshold vdd/2); every sample must equal the model's;
  * the settled high level of each output within the cell's targets.swing_margin_v of vdd, the
    low level within it of 0;
  * static hold: one more instance per cell.hold_states() entry, set up into its state beside
    the vectors; a second deck solves those instances at DC (inputs held) from nodesets on every
    node at their values at the end of the first run: each output must keep its value. A node
    kept only by charge (a cut keeper) has no DC solution there, and the solve leaves it.

  sim_gate.py --cell CELL --netlist build/cells/CELL/pex/CELL.pex.spice [--out build/sim/CELL/sim.json]

CELL is a library cell name or the path of a cell.yaml. Exit 0 pass, 1 gate failure (including
a netlist ngspice cannot solve), 2 bad input. The JSON result is written atomically.
"""
import argparse
import concurrent.futures
import json
import pathlib
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import simdeck  # noqa: E402
import celldef  # noqa: E402
import ngutil  # noqa: E402

# Time plan of one vector period (ns): the driver inputs ramp DELAY after the period starts,
# outputs are sampled SAMPLE_BEFORE_END before it ends.
DELAY = 0.1
SAMPLE_BEFORE_END = 0.05
MAX_JOBS = 2          # the project's ngspice budget for this work


class Bad(Exception):
    """Bad input (exit 2)."""


def load_cell(name_or_path):
    try:
        return celldef.load(name_or_path)
    except (celldef.CellError, OSError) as e:
        raise Bad(str(e))


def fmt_out(values):
    """An output vector as a string in output order ('x' where unknown)."""
    return "".join("x" if v is None else str(v) for v in values)


def reference(cell, seq):
    return [fmt_out(e if e is not None else [None] * len(cell.outputs)) for e in cell.expected(seq)]


def fmt_in(cell, ins):
    return " ".join(f"{p}={v}" for p, v in zip(cell.inputs, ins)) or "(no inputs)"


# ----------------------------------------------------------------------------- analog
def inner_nets(body, cell, pins):
    """The nets inside the cell's .subckt that are not its ports (device terminals: an X line's
    words before its parameters but the last, the model; the two nodes of an R, C or L)."""
    nets, inside = [], False
    for ln in body.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell.name
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if not inside or w[0][0] in "*+.":
            continue
        head = w[:next((k for k, x in enumerate(w) if "=" in x), len(w))]
        kind = w[0][0].upper()
        terms = head[1:-1] if kind == "X" else head[1:3] if kind in "RCL" else head[1:5] if kind == "M" else []
        nets += [n for n in terms if n not in pins and n != "0"]
    return list(dict.fromkeys(nets))


def hold_instances(cell, pins, holds, vdd, load_pf, netlist, vectors=None, period=None, slew=None):
    """One instance per hold state. With `vectors` (how many periods the run has) its inputs
    follow the state's set-up vectors and then stay at the hold values: a transient that brings
    it there. Without, its inputs are DC at the hold values. Returns (lines, output probes,
    {n: the instance's own top-level nets})."""
    lines, probes, own = [], [], {}
    for n, h in enumerate(holds):
        hn, mine = {}, []
        for p in cell.inputs:
            if vectors:
                vals = [s[p] for s in h["setup"]]
                vals += [h["inputs"][p]] * (vectors - len(vals))
                src = simdeck.steps_pwl(vals, period, slew, vdd, DELAY)
            else:
                src = f"DC {h['inputs'][p] * vdd:g}"
            lines.append(f"VH{n}_{p} hsrc{n}_{p} 0 {src}")
            lines += simdeck.driver(f"h{n}_{p}", f"hsrc{n}_{p}", f"hin{n}_{p}")
            hn[p] = f"hin{n}_{p}"
            mine += [f"drv_h{n}_{p}_m", f"hin{n}_{p}"]
        for o in cell.outputs:
            hn[o] = f"hout{n}_{o}"
            lines.append(f"CH{n}_{o} hout{n}_{o} 0 {load_pf}p")
            probes.append(f"v(hout{n}_{o})")
            mine.append(f"hout{n}_{o}")
        lines.append(simdeck.dut(f"XHOLD{n}", cell, pins, hn, netlist=netlist))
        own[n] = mine
    return lines, probes, own


def analog_deck(cell, body, pins, c, seq, holds, period, slew, load_pf, netlist="netlist",
                model_lib=ngutil.MODEL_LIB):
    """The vectors on the DUT, and the hold instances set up into their states alongside; every
    node of the hold instances is written at the end (the next deck's nodesets)."""
    vdd = c["vdd"]
    nvec = max([len(seq)] + [len(h["setup"]) + 1 for h in holds])
    tstop = nvec * period
    lines = simdeck.header(f"yokecells sim gate: {cell.name} at {c['name']}", c, body, model_lib)
    lines += [f"VPWR vpwr 0 {vdd}"]
    nets = {}
    for i, p in enumerate(cell.inputs):
        vals = [v[i] for v in seq] + [seq[-1][i]] * (nvec - len(seq))
        lines.append(f"VIN_{p} src_{p} 0 {simdeck.steps_pwl(vals, period, slew, vdd, DELAY)}")
        lines += simdeck.driver(p, f"src_{p}", f"in_{p}")
        nets[p] = f"in_{p}"
    # the first vector sets the state (walk() starts with a forcing vector); a nodeset on each
    # output to that value keeps the operating point off a cell's other DC solutions (a tie)
    first = cell.expected(seq[:1])[0]
    for j, o in enumerate(cell.outputs):
        nets[o] = f"out_{o}"
        lines.append(f"CLOAD_{o} out_{o} 0 {load_pf}p")
        if first is not None:
            lines.append(f".nodeset v(out_{o})={first[j] * vdd:g}")
    lines.append(simdeck.dut("XDUT", cell, pins, nets, netlist=netlist))
    probes = [f"v(out_{o})" for o in cell.outputs]
    inst, _, own = hold_instances(cell, pins, holds, vdd, load_pf, netlist, nvec, period, slew)
    lines += inst
    inner = inner_nets(body, cell, pins)
    node_names = [(n, x) for n in own for x in own[n]] + [(n, f"xhold{n}.{x}") for n in own for x in inner]
    lines += [f".tran 5p {tstop:g}n 0 20p", ".control", "run", f"wrdata wave.txt {' '.join(probes)}"]
    if node_names:
        lines.append(f"wrdata nodes.txt {' '.join(f'v({x})' for _, x in node_names)}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), tstop, len(probes), node_names


def hold_deck(cell, body, pins, c, holds, load_pf, nodes, netlist="netlist", model_lib=ngutil.MODEL_LIB):
    """The hold instances with DC inputs, solved by the operating point from nodesets on every
    node (their values at the end of the set-up run): a cell that holds its state has a DC
    solution there; a node kept only by charge does not, and the solve leaves it."""
    lines = simdeck.header(f"yokecells sim gate, static hold: {cell.name} at {c['name']}", c, body, model_lib)
    lines += [f"VPWR vpwr 0 {c['vdd']}"]
    inst, probes, _ = hold_instances(cell, pins, holds, c["vdd"], load_pf, netlist)
    lines += inst
    lines += [f".nodeset v({x})={v:.6g}" for x, v in nodes]
    lines += [".control", "op", f"wrdata hold.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def lowest_high(levels):
    """The lowest of the levels (V) an output held high, None if it never did: the high level the
    swing target judges and the report gives (the worst one: furthest below vdd)."""
    vs = [v for v in levels if v is not None]
    return min(vs) if vs else None


def highest_low(levels):
    """The highest of the levels (V) an output held low, None if it never did (the worst one:
    furthest above ground)."""
    vs = [v for v in levels if v is not None]
    return max(vs) if vs else None


def least_margin(margins):
    """The least distance (V) of a sample from vdd/2 on the side the model wants, None if none."""
    ms = list(margins)
    return min(ms) if ms else None


def run_corner(cell, netlist, c, seq, model_out, period, slew, load_pf, margin, workdir,
               model_lib=ngutil.MODEL_LIB):
    """Simulate one corner (c: name, model, temp, vdd) and judge it against model_out (one
    string per vector, in output order). Returns the result dict (pass, levels, failures)."""
    body, pins = ngutil.netlist_text(netlist, cell.name)
    holds = cell.hold_states()
    wd = pathlib.Path(workdir)
    if wd.exists():
        shutil.rmtree(wd)
    vdd = c["vdd"]
    res = {"model": c["model"], "temp_c": c["temp"], "vdd": vdd, "pass": False, "failures": [],
           "port_order_ok": simdeck.port_order_ok(cell, pins)}
    try:
        deck, tstop, ncols, node_names = analog_deck(cell, body, pins, c, seq, holds, period, slew, load_pf,
                                                     str(netlist), model_lib)
        ngutil.run_ngspice(deck, wd, "sim")
        t, cols = ngutil.read_wrdata(wd / "wave.txt", ncols)
        hold_v = []
        if holds:
            _, nv = ngutil.read_wrdata(wd / "nodes.txt", len(node_names))
            nodes = [(x, col[-1]) for (_, x), col in zip(node_names, nv)]
            hdeck, nh = hold_deck(cell, body, pins, c, holds, load_pf, nodes, str(netlist), model_lib)
            out = ngutil.run_ngspice(hdeck, wd, "hold")
            res["hold_solve_stepped"] = "gmin stepping" in out.lower() or "source stepping" in out.lower()
            _, hv = ngutil.read_wrdata(wd / "hold.txt", nh, min_rows=1)
            hold_v = [col[-1] for col in hv]
    except ngutil.SimError as e:
        res["error"] = str(e)
        res["failures"].append(f"{c['name']}: {e}")
        return res
    tns = [x * 1e9 for x in t]
    nout = len(cell.outputs)
    fails = res["failures"]
    samples = {o: [ngutil.sample(tns, cols[j], (k + 1) * period - SAMPLE_BEFORE_END) for k in range(len(seq))]
               for j, o in enumerate(cell.outputs)}
    mism, outs = [], {}
    # logic margin: the least distance of a sample from vdd/2 on the side the model wants
    margins = []
    for j, o in enumerate(cell.outputs):
        highs, lows = [], []
        for k, v in enumerate(samples[o]):
            want = model_out[k][j]
            if want == "x":
                continue
            got = 1 if v > vdd / 2 else 0
            margins.append((v - vdd / 2) if want == "1" else (vdd / 2 - v))
            (highs if want == "1" else lows).append(v)
            if str(got) != want:
                mism.append({"vector": k, "inputs": dict(zip(cell.inputs, seq[k])), "output": o, "model": want,
                             "analog": got, "v": round(v, 4)})
                fails.append(f"{c['name']}: vector {k} ({fmt_in(cell, seq[k])}): model {o}={want}, "
                             f"netlist {o}={got} ({v:.4f} V)")
        r = {"high_v": round(lowest_high(highs), 5) if highs else None,
             "low_v": round(highest_low(lows), 5) if lows else None}
        r["high_margin_v"] = round(vdd - r["high_v"], 5) if highs else None
        r["low_margin_v"] = round(r["low_v"], 5) if lows else None
        r["swing_v"] = round(r["high_v"] - r["low_v"], 5) if highs and lows else None
        r["swing_ok"] = bool((highs or lows) and (not highs or r["high_margin_v"] <= margin)
                             and (not lows or r["low_margin_v"] <= margin))
        if not r["swing_ok"]:
            fails.append(f"{c['name']}: swing of {o}: high {r['high_v']} V (vdd {vdd:g}), low {r['low_v']} V, "
                         f"margin allowed {margin:g} V")
        outs[o] = r
    hold_list, hold_bad = [], []
    for n, h in enumerate(holds):
        vals = {}
        for j, o in enumerate(cell.outputs):
            v = hold_v[n * nout + j]
            vals[o] = round(v, 5)
            if (1 if v > vdd / 2 else 0) != h["outputs"][o]:
                hold_bad.append({"inputs": h["inputs"], "output": o, "want": h["outputs"][o], "v": round(v, 4)})
                fails.append(f"{c['name']}: static hold {fmt_in(cell, [h['inputs'][p] for p in cell.inputs])} "
                             f"{o}={h['outputs'][o]} not kept: {o} at {v:.4f} V at DC")
        hold_list.append({"inputs": h["inputs"], "outputs": h["outputs"], "v": vals})
    highs = [r["high_v"] for r in outs.values() if r["high_v"] is not None]
    lows = [r["low_v"] for r in outs.values() if r["low_v"] is not None]
    logic_margin = least_margin(margins)
    res.update({
        "samples_v": {o: [round(v, 5) for v in s] for o, s in samples.items()},
        "outputs": outs,
        # whole-cell figures (the worst output): what the report reads
        "high_v": lowest_high(highs), "low_v": highest_low(lows),
        "logic_margin_v": round(logic_margin, 5) if logic_margin is not None else None,
        "mismatches": mism, "static_hold": hold_list, "static_hold_failures": hold_bad,
        "swing_ok": all(r["swing_ok"] for r in outs.values()),
    })
    res["high_margin_v"] = round(vdd - res["high_v"], 5) if highs else None
    res["low_margin_v"] = res["low_v"]
    res["swing_v"] = round(res["high_v"] - res["low_v"], 5) if highs and lows else None
    res["pass"] = not fails
    return res


# ----------------------------------------------------------------------------- Verilog
def testbench(cell, seq, period, power=("1'b1", "1'b0")):
    """An Icarus testbench applying seq; with USE_POWER_PINS the power and nwell pins get
    power[0], ground and pwell power[1]."""
    sig = cell.outputs + cell.inputs
    pg = simdeck.rails(cell, *power)
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    if cell.inputs:
        lines.append(f"    reg {', '.join(cell.inputs)};")
    lines.append(f"    wire {', '.join(cell.outputs)};")
    conn = ", ".join(f".{p}({p})" for p in sig)
    lines += ["`ifdef USE_POWER_PINS",
              f"    {cell.name} dut ({conn}, {', '.join(f'.{p}({v})' for p, v in pg.items())});",
              "`else", f"    {cell.name} dut ({conn});", "`endif", "    initial begin"]
    fmt = "%b" * len(cell.outputs)
    for k, ins in enumerate(seq):
        if cell.inputs:
            lines.append("        " + " ".join(f"{p} = 1'b{v};" for p, v in zip(cell.inputs, ins)))
        lines.append(f"        #{period - SAMPLE_BEFORE_END:.3f} $display(\"V %0d {fmt}\", {k}, "
                     f"{', '.join(cell.outputs)});")
        lines.append(f"        #{SAMPLE_BEFORE_END:.3f};")
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def verilog_run(cell, model, seq, period, workdir, power=("1'b1", "1'b0")):
    """The model's outputs at the end of each period, for both power-pin variants."""
    wd = pathlib.Path(workdir) / "verilog"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "tb.v").write_text(testbench(cell, seq, period, power))
    out = {}
    for tag, defs in (("nopwr", []), ("pwr", ["-DUSE_POWER_PINS"])):
        exe = wd / f"tb_{tag}.vvp"
        p = subprocess.run(["iverilog", "-g2005", "-gspecify", *defs, "-o", str(exe), str(wd / "tb.v"),
                            str(model)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if p.returncode != 0:
            raise Bad(f"{model}: iverilog failed:\n{p.stdout}")
        p = subprocess.run(["vvp", "-n", str(exe)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        got = [ln.split()[2].lower() for ln in p.stdout.splitlines() if ln.startswith("V ")]
        if p.returncode != 0 or len(got) != len(seq):
            raise Bad(f"{model}: vvp gave {len(got)} samples of {len(seq)}:\n{p.stdout}")
        out[tag] = got
    return out


def model_failures(cell, seq, ref, vq):
    fails = []
    for tag, got in vq.items():
        for k, (g, r) in enumerate(zip(got, ref)):
            if g != r:
                fails.append(f"Verilog model ({tag}) differs from the definition at vector {k} "
                             f"({fmt_in(cell, seq[k])}): model {' '.join(cell.outputs)}={g}, definition {r}")
    return fails


# ----------------------------------------------------------------------------- gate
def swing_margin(cell):
    t = cell.targets
    if "swing_margin_v" not in t:
        raise Bad(f"{cell.path}:{cell.lines.get('targets', cell.lines.get('name', 0))}: "
                  "no targets.swing_margin_v")
    return float(t["swing_margin_v"])


def vector_period(cell):
    """One vector period (ns): the definition's characterization.settle_ns, the time it gives its
    outputs to settle after an input ramp (the characterizer's window uses the same)."""
    return float(cell.char["settle_ns"])


def run_function(cell, netlist, model, corners, spec, workdir, period=None, slew=0.1, load_pf=None,
                 jobs=2, model_lib=ngutil.MODEL_LIB):
    """The whole gate over `corners` (dicts from ngutil.corner); returns the result dict."""
    margin = swing_margin(cell)
    period = period or vector_period(cell)
    if load_pf is None:
        load_pf = float(spec["block_sdc"]["output_load_pf"])
    seq = cell.walk()
    ref = reference(cell, seq)
    vq = verilog_run(cell, model, seq, period, workdir)
    fails = model_failures(cell, seq, ref, vq)
    result = {"cell": cell.name, "definition": str(cell.path), "netlist": str(netlist), "model": str(model),
              "period_ns": period, "input_slew_ns": slew, "driver": simdeck.DRIVER, "load_pf": load_pf,
              "swing_margin_v": margin, "inputs": cell.inputs, "outputs": cell.outputs,
              "vectors": ["".join(str(v) for v in ins) for ins in seq], "reference": ref,
              "verilog": vq, "corners": {}}
    model_out = vq["pwr"]
    with concurrent.futures.ThreadPoolExecutor(max(1, min(jobs, MAX_JOBS))) as ex:
        futs = {c["name"]: ex.submit(run_corner, cell, netlist, c, seq, model_out, period, slew, load_pf,
                                     margin, pathlib.Path(workdir) / c["name"], model_lib) for c in corners}
        for name, f in futs.items():
            r = f.result()
            result["corners"][name] = r
            fails += r["failures"]
    result["pass"] = not fails
    result["failures"] = fails
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", required=True, help="library cell name or a cell.yaml path")
    ap.add_argument("--netlist", required=True, help="netlist holding .subckt CELL")
    ap.add_argument("--model", help="Verilog model (default build/cells/CELL/CELL.v)")
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--corners", help="comma-separated corners (default: every corner of the spec)")
    ap.add_argument("--workdir", help="run folder (default build/sim/CELL/run)")
    ap.add_argument("--out", help="result JSON (default build/sim/CELL/sim.json)")
    ap.add_argument("--model-lib", default=str(ngutil.MODEL_LIB))
    ap.add_argument("--period", type=float, help="vector period, ns (default the cell's characterization.settle_ns)")
    ap.add_argument("--slew", type=float, default=0.1, help="driver input 0-100%% ramp, ns")
    ap.add_argument("--load-pf", type=float, help="output load, pF (default spec block_sdc.output_load_pf)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help=f"parallel ngspice runs (at most {MAX_JOBS})")
    a = ap.parse_args(argv)
    try:
        cell = load_cell(a.cell)
        model = pathlib.Path(a.model or REPO / "build" / "cells" / cell.name / f"{cell.name}.v")
        workdir = pathlib.Path(a.workdir or REPO / "build" / "sim" / cell.name / "run")
        out = pathlib.Path(a.out or REPO / "build" / "sim" / cell.name / "sim.json")
        for f in (a.netlist, model, a.spec, a.model_lib, ngutil.KIT_CELLS):
            if not pathlib.Path(f).is_file():
                raise Bad(f"{f}: no such file")
        spec = ngutil.read_spec(a.spec)
        names = a.corners.split(",") if a.corners else list(spec["corners"])
        corners = [ngutil.corner(spec, n, a.spec) for n in names]
        simdeck.check_ports(cell, ngutil.netlist_text(a.netlist, cell.name)[1], a.netlist)
        result = run_function(cell, a.netlist, model, corners, spec, workdir, a.period, a.slew, a.load_pf,
                              a.jobs, a.model_lib)
    except (Bad, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    ngutil.atomic_write(out, json.dumps(result, indent=1) + "\n")
    for name, r in result["corners"].items():
        if "error" not in r:
            print(f"{name}: high {r['high_v']} V, low {r['low_v']} V, logic margin {r['logic_margin_v']} V, "
                  f"{len(r['mismatches'])} mismatches of {len(result['vectors'])} vectors")
    if result["failures"]:
        print("FAIL\n" + "\n".join(result["failures"]))
        return 1
    print(f"PASS: {len(result['vectors'])} vectors, {len(result['corners'])} corners -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

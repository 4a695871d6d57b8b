#!/usr/bin/env python3
"""Sim gate: the extracted cell in ngspice must do what the Verilog model does, at full swing.

The same vectors (scripts/sim/vectors.py: every agreeing input change from every state) drive
  * the Verilog model in Icarus Verilog (with and without USE_POWER_PINS, specify delays on), and
  * the netlist in ngspice at each corner of the spec (model section, temperature, supply).
Q is sampled at the end of each vector period (analog: threshold vdd/2) and every sample must
equal the model's; the settled high level must be within targets.<cell>.swing_margin_v of vdd
and the low level within it of 0. The Verilog model must also match the reference C-element.

  sim_gate.py --netlist build/cells/C/pex/C.pex.spice --out build/sim/C/sim.json

Exit 0 pass, 1 gate failure (including a netlist ngspice cannot solve), 2 bad input.
The JSON result (per corner: high/low levels, margins, mismatches) is written atomically.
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
import ngutil  # noqa: E402
import vectors  # noqa: E402

# Time plan of one vector period (ns): inputs ramp at DELAY after the period starts,
# Q is sampled SAMPLE_BEFORE_END before it ends.
DELAY = 0.1
SAMPLE_BEFORE_END = 0.05


def pwl(values, period, slew, vdd):
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * period + DELAY
            pts.append((t0, values[k - 1] * vdd))
            pts.append((t0 + slew, values[k] * vdd))
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"


# Static hold states (A, B, Q): a C-element whose keeper is cut still "holds" for a few ns on
# charge alone, so each of these is also an extra instance with DC inputs, started by the
# operating point from a nodeset of Q, and must keep Q to the end of the run.
HOLD_STATES = [(1, 0, 0), (0, 1, 0), (1, 0, 1), (0, 1, 1)]


def analog_deck(netlist_body, pins, cell, c, seq, period, slew, load_pf, model_lib):
    a = [v[0] for v in seq]
    b = [v[1] for v in seq]
    vdd = c["vdd"]
    conn = {"A": "a", "B": "b", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "Q": "q"}
    x = ngutil.instance("XDUT", cell, pins, conn)
    holds = []
    for n, (ha, hb, hq) in enumerate(HOLD_STATES):
        holds.append(ngutil.instance(f"XHOLD{n}", cell, pins, dict(conn, A=("vpwr" if ha else "vgnd"),
                                                                    B=("vpwr" if hb else "vgnd"), Q=f"qh{n}")))
        holds.append(f"CHOLD{n} qh{n} 0 {load_pf}p")
        holds.append(f".nodeset v(qh{n})={hq * vdd}")
    holds = "\n".join(holds)
    tstop = len(seq) * period
    return f"""* yokecells sim gate: {cell} at {c['name']}
.lib {model_lib} {c['model']}
{netlist_body}
.temp {c['temp']}
.option noinit
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VA a 0 {pwl(a, period, slew, vdd)}
VB b 0 {pwl(b, period, slew, vdd)}
{x}
CLOAD q 0 {load_pf}p
{holds}
.tran 5p {tstop}n 0 20p
.control
run
wrdata wave.txt v(q) v(a) v(b) {" ".join(f"v(qh{n})" for n in range(len(HOLD_STATES)))}
quit
.endc
.end
"""


def run_corner(args, cname, seq, model_q):
    c = ngutil.corner(args.spec_data, cname, args.spec)
    body, pins = ngutil.netlist_text(args.netlist, args.cell)
    wd = pathlib.Path(args.workdir) / cname
    if wd.exists():
        shutil.rmtree(wd)
    deck = analog_deck(body, pins, args.cell, c, seq, args.period, args.slew, args.load_pf,
                       args.model_lib)
    res = {"model": c["model"], "temp_c": c["temp"], "vdd": c["vdd"], "pass": False}
    try:
        ngutil.run_ngspice(deck, wd, "sim")
        t, cols = ngutil.read_wrdata(wd / "wave.txt", 3 + len(HOLD_STATES))
    except ngutil.SimError as e:
        res["error"] = str(e)
        return cname, res
    q = cols[0]
    tns = [x * 1e9 for x in t]
    hold_v = [h[-1] for h in cols[3:]]
    hold_bad = [{"A": ha, "B": hb, "Q": hq, "v": round(v, 4)} for (ha, hb, hq), v in zip(HOLD_STATES, hold_v)
                if (1 if v > c["vdd"] / 2 else 0) != hq]
    samples = [ngutil.sample(tns, q, (k + 1) * args.period - SAMPLE_BEFORE_END) for k in range(len(seq))]
    logic = [1 if v > c["vdd"] / 2 else 0 for v in samples]
    mism = [{"vector": k, "A": seq[k][0], "B": seq[k][1], "model": model_q[k], "analog": logic[k],
             "v": round(samples[k], 4)} for k in range(len(seq)) if str(logic[k]) != model_q[k]]
    highs = [v for v, m in zip(samples, model_q) if m == "1"]
    lows = [v for v, m in zip(samples, model_q) if m == "0"]
    margin = args.swing_margin
    res.update({
        "samples_v": [round(v, 5) for v in samples],
        "high_v": round(min(highs), 5) if highs else None,
        "low_v": round(max(lows), 5) if lows else None,
        "mismatches": mism,
        "static_hold_v": [round(v, 5) for v in hold_v],
        "static_hold_failures": hold_bad,
    })
    res["high_margin_v"] = round(c["vdd"] - res["high_v"], 5) if highs else None
    res["low_margin_v"] = round(res["low_v"], 5) if lows else None
    res["swing_v"] = round(res["high_v"] - res["low_v"], 5) if highs and lows else None
    res["swing_ok"] = bool(highs and lows and res["high_margin_v"] <= margin and res["low_margin_v"] <= margin)
    res["pass"] = not mism and not hold_bad and res["swing_ok"]
    return cname, res


TB = """`timescale 1ns / 1ps
module tb;
    reg A, B;
    wire Q;
`ifdef USE_POWER_PINS
    reg VPWR, VGND;
    initial begin VPWR = 1'b1; VGND = 1'b0; end
    {cell} dut (.Q(Q), .A(A), .B(B), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
`else
    {cell} dut (.Q(Q), .A(A), .B(B));
`endif
    initial begin
{body}
        $finish;
    end
endmodule
"""


def verilog_run(args, seq):
    """Q of the model at the end of each period, for both power-pin variants."""
    wd = pathlib.Path(args.workdir) / "verilog"
    wd.mkdir(parents=True, exist_ok=True)
    body = []
    for k, (a, b) in enumerate(seq):
        body.append(f"        A = 1'b{a}; B = 1'b{b};")
        body.append(f"        #{args.period - SAMPLE_BEFORE_END:.3f} $display(\"Q %0d %b\", {k}, Q);")
        body.append(f"        #{SAMPLE_BEFORE_END:.3f};")
    (wd / "tb.v").write_text(TB.format(cell=args.cell, body="\n".join(body)))
    out = {}
    for tag, defs in (("nopwr", []), ("pwr", ["-DUSE_POWER_PINS"])):
        exe = wd / f"tb_{tag}.vvp"
        p = subprocess.run(["iverilog", "-g2005", "-gspecify", *defs, "-o", str(exe), str(wd / "tb.v"),
                            str(args.model)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if p.returncode != 0:
            raise ngutil.SimError(f"{args.model}: iverilog failed:\n{p.stdout}")
        p = subprocess.run(["vvp", "-n", str(exe)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
        q = [ln.split()[2] for ln in p.stdout.splitlines() if ln.startswith("Q ")]
        if p.returncode != 0 or len(q) != len(seq):
            raise ngutil.SimError(f"{args.model}: vvp gave {len(q)} samples of {len(seq)}:\n{p.stdout}")
        out[tag] = q
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", required=True, help="extracted netlist (.subckt CELL ...)")
    ap.add_argument("--cell", default="yokecells__c2_1")
    ap.add_argument("--model", help="Verilog model (default cells/CELL/CELL.v)")
    ap.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    ap.add_argument("--corners", default="tt_025C_1v80,ss_100C_1v60")
    ap.add_argument("--workdir", help="run folder (default build/sim/CELL/run)")
    ap.add_argument("--out", help="result JSON (default build/sim/CELL/sim.json)")
    ap.add_argument("--model-lib", default=str(ngutil.MODEL_LIB))
    ap.add_argument("--period", type=float, default=2.0, help="vector period, ns")
    ap.add_argument("--slew", type=float, default=0.1, help="input 0-100%% ramp, ns")
    ap.add_argument("--load-pf", type=float, help="Q load, pF (default spec block_sdc.output_load_pf)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs (at most 2)")
    a = ap.parse_args(argv)

    a.model = pathlib.Path(a.model or REPO / "cells" / a.cell / f"{a.cell}.v")
    a.workdir = a.workdir or str(REPO / "build" / "sim" / a.cell / "run")
    a.out = a.out or str(REPO / "build" / "sim" / a.cell / "sim.json")
    for f in (a.netlist, a.model, a.spec, a.model_lib):
        if not pathlib.Path(f).is_file():
            print(f"error: {f}: no such file", file=sys.stderr)
            return 2
    try:
        a.spec_data = ngutil.read_spec(a.spec)
        tgt = a.spec_data["targets"].get(a.cell)
        if not tgt or "swing_margin_v" not in tgt:
            raise ngutil.SimError(f"{a.spec}: no targets.{a.cell}.swing_margin_v")
        a.swing_margin = float(tgt["swing_margin_v"])
        if a.load_pf is None:
            a.load_pf = float(a.spec_data["block_sdc"]["output_load_pf"])
        ngutil.netlist_text(a.netlist, a.cell)
        seq = vectors.vectors()
        ref = vectors.expected(seq)
        vq = verilog_run(a, seq)
    except ngutil.SimError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2

    result = {"cell": a.cell, "netlist": str(a.netlist), "model": str(a.model), "period_ns": a.period,
              "input_slew_ns": a.slew, "load_pf": a.load_pf, "swing_margin_v": a.swing_margin,
              "vectors": [f"{x}{y}" for x, y in seq], "reference_q": [str(x) for x in ref],
              "verilog_q": vq, "corners": {}}
    fails = []
    for tag, q in vq.items():
        bad = [k for k in range(len(seq)) if q[k] != str(ref[k])]
        if bad:
            fails.append(f"Verilog model ({tag}) differs from the C-element at vectors {bad}")
    model_q = vq["pwr"]
    jobs = max(1, min(a.jobs, 2))
    with concurrent.futures.ThreadPoolExecutor(jobs) as ex:
        futs = [ex.submit(run_corner, a, c, seq, model_q) for c in a.corners.split(",")]
        for f in futs:
            cname, res = f.result()
            result["corners"][cname] = res
            if "error" in res:
                fails.append(f"{cname}: {res['error']}")
                continue
            for m in res["mismatches"]:
                fails.append(f"{cname}: vector {m['vector']} A={m['A']} B={m['B']}: model Q={m['model']}, "
                             f"netlist Q={m['analog']} ({m['v']} V)")
            for h in res["static_hold_failures"]:
                fails.append(f"{cname}: static hold A={h['A']} B={h['B']} Q={h['Q']} not kept: Q at {h['v']} V "
                             f"after {len(seq) * a.period:g} ns")
            if not res["swing_ok"]:
                fails.append(f"{cname}: swing: high {res['high_v']} V (vdd {res['vdd']}), low {res['low_v']} V, "
                             f"margin allowed {a.swing_margin} V")
    result["pass"] = not fails
    result["failures"] = fails
    ngutil.atomic_write(a.out, json.dumps(result, indent=1) + "\n")
    for cname, res in result["corners"].items():
        if "error" not in res:
            print(f"{cname}: high {res['high_v']} V, low {res['low_v']} V, "
                  f"{len(res['mismatches'])} mismatches of {len(seq)} vectors")
    if fails:
        print("FAIL\n" + "\n".join(fails))
        return 1
    print(f"PASS: {len(seq)} vectors, {len(result['corners'])} corners -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sim gate and Verilog model, for every library cell (CELLS), everything from its definition:
the netlist (C-only extraction) at every spec corner does what the definition and the generated
Verilog model say, at full swing; the model's specify delays are the committed tt Liberty's and
the committed library model is the regenerated one; damaged netlists and models fail the gate
(inputs swapped on the .subckt line, an inner node cut in the layout, a leak to a rail, a model
that does not hold)."""
import itertools
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, REPO, SPEC, cell_def, cells_where, make
from test_damage_layout import inner_nodes

sys.path.insert(0, str(REPO / "scripts" / "sim"))
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import liberty  # noqa: E402
import sim_gate  # noqa: E402

GATE = REPO / "scripts" / "sim" / "sim_gate.py"
GEN = REPO / "scripts" / "cell" / "verilog.py"
TT_LIB = REPO / "lib" / "yokecells__tt_025C_1v80.lib"
LIB_MODEL = REPO / "lib" / "yokecells.v"
SPEC_CORNERS = list(SPEC["corners"])
# damaged copies are run at the first corner; the intact cell runs at every corner
LEAK_CORNERS = SPEC_CORNERS[:1]
SEQUENTIAL = cells_where(lambda c: c.sequential)
WITH_INPUTS = cells_where(lambda c: bool(c.inputs))
WITH_ARCS = cells_where(lambda c: bool(c.arcs()))
# cells whose hand schematic has an inner node on n and p diffusion (the layout damage's rule)
INNER_CELLS = [c for c in CELLS if inner_nodes(c)]


def pex_path(cell):
    return BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"


def model_path(cell):
    return BUILD / "cells" / cell / f"{cell}.v"


def gate(cell, netlist, tag, *extra, model=None):
    d = BUILD / "sim" / cell / tag
    out = d / "sim.json"
    if out.exists():
        out.unlink()
    p = subprocess.run([sys.executable, str(GATE), "--cell", cell, "--netlist", str(netlist),
                        "--model", str(model or model_path(cell)), "--workdir", str(d / "run"), "--out", str(out),
                        *extra], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(p.stdout[-4000:])
    return p, (json.loads(out.read_text()) if out.exists() else None)


@pytest.fixture(scope="module")
def built(kit):
    """Every cell's extracted netlist and generated model, and the merged library model."""
    make(*[str(pex_path(c).relative_to(REPO)) for c in CELLS], "model")
    return True


def edit_netlist(src, dst, fn):
    """Copy a netlist, letting fn(lines, subckt_index, ends_index) change the lines."""
    lines = src.read_text().splitlines()
    sub = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    ends = max(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    fn(lines, sub, ends)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    assert dst.read_text() != src.read_text()
    return dst


# ----------------------------------------------------------------------------- vectors
@pytest.mark.parametrize("cell", CELLS)
def test_vectors_cover_every_transition(cell):
    c = cell_def(cell)
    seq = c.walk()
    state = c.start()
    assert seq[0] == state[0]
    seen = set()
    for ins in seq[1:]:
        assert ins in c.moves(state), f"{ins} is no allowed move from {state}"
        seen.add((state, ins))
        state = c.step(state, ins)
    assert set(c.transitions()) <= seen, f"not covered: {set(c.transitions()) - seen}"
    # every held state is visited
    held = {(tuple(h["inputs"][p] for p in c.inputs), tuple(h["outputs"][o] for o in c.outputs))
            for h in c.hold_states()}
    visited = {(s[0], c.outputs_of(*s)) for s, _ in seen}
    assert held <= visited, held - visited


# ----------------------------------------------------------------------------- the gate
@pytest.fixture(scope="module")
def results(built):
    out = {}
    for cell in CELLS:
        p = make(f"sim-{cell}", check=False)
        f = BUILD / "sim" / cell / "sim.json"
        # a failing gate's JSON is removed by make (.DELETE_ON_ERROR): keep what it printed
        out[cell] = json.loads(f.read_text()) if f.exists() else p.stdout[-4000:]
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_sim_gate_passes(results, cell):
    res = results[cell]
    assert isinstance(res, dict), f"make sim-{cell} failed:\n{res}"
    assert res["pass"] and not res["failures"], res["failures"]
    c = cell_def(cell)
    margin = float(c.targets["swing_margin_v"])
    assert res["swing_margin_v"] == margin
    assert res["load_pf"] == float(SPEC["block_sdc"]["output_load_pf"])
    assert res["period_ns"] == float(c.char["settle_ns"])
    seq = c.walk()
    assert res["vectors"] == ["".join(map(str, v)) for v in seq]
    ref = ["".join(map(str, e)) for e in c.expected(seq)]
    assert res["reference"] == ref
    assert res["verilog"]["pwr"] == ref and res["verilog"]["nopwr"] == ref
    assert set(res["corners"]) == set(SPEC_CORNERS)
    for name, r in res["corners"].items():
        sc = SPEC["corners"][name]
        assert (r["model"], r["temp_c"], r["vdd"]) == (sc["model"], float(sc["temp_c"]), float(sc["vdd"]))
        assert r["port_order_ok"]
        for j, o in enumerate(c.outputs):
            logic = ["1" if v > r["vdd"] / 2 else "0" for v in r["samples_v"][o]]
            assert logic == [x[j] for x in ref], f"{name} {o}: analog {logic}"
            lv = r["outputs"][o]
            if lv["high_v"] is not None:
                assert r["vdd"] - lv["high_v"] <= margin, (name, o, lv)
            if lv["low_v"] is not None:
                assert lv["low_v"] <= margin, (name, o, lv)
        assert not r["static_hold_failures"]
        assert len(r["static_hold"]) == len(c.hold_states())


# ----------------------------------------------------------------------------- damage
def swap_cases():
    """Every pair of inputs of every cell, and whether the definition finds them interchangeable
    (swapping them changes no output on the cell's own walk)."""
    out = []
    for cell in WITH_INPUTS:
        c = cell_def(cell)
        seq = c.walk()
        for i, j in itertools.combinations(range(len(c.inputs)), 2):
            sw = [tuple(v[j] if k == i else v[i] if k == j else x for k, x in enumerate(v)) for v in seq]
            same = c.expected(sw) == c.expected(seq)
            out.append(pytest.param(cell, c.inputs[i], c.inputs[j], same,
                                    id=f"{cell}-{c.inputs[i]}-{c.inputs[j]}-"
                                       f"{'interchangeable' if same else 'must_fail'}"))
    return out


def swap_on_subckt(a, b):
    def swap(lines, sub, ends):
        t = lines[sub].split()
        i, j = t.index(a), t.index(b)
        t[i], t[j] = t[j], t[i]
        lines[sub] = " ".join(t)
    return swap


@pytest.mark.parametrize("cell,a,b,interchangeable", swap_cases())
def test_sim_gate_on_swapped_inputs(built, cell, a, b, interchangeable):
    """The netlist with two inputs swapped on its .subckt line (wired by the definition's port
    order, as every user wires it) must fail, naming the vector, unless the definition finds the
    two inputs interchangeable; then it must pass (the other side of that decision)."""
    net = edit_netlist(pex_path(cell), BUILD / "sim" / cell / f"damage_swap_{a}_{b}" / f"{cell}.spice",
                       swap_on_subckt(a, b))
    p, res = gate(cell, net, f"damage_swap_{a}_{b}", "--corners", SPEC_CORNERS[0])
    assert not res["corners"][SPEC_CORNERS[0]]["port_order_ok"]
    if interchangeable:
        assert p.returncode == 0, p.stdout
    else:
        assert p.returncode == 1, p.stdout
        assert any(re.search(r": vector \d+ \(", f) for f in res["failures"]), res["failures"]


@pytest.mark.parametrize("cell", INNER_CELLS)
def test_sim_gate_fails_on_cut_inner_node(built, cell):
    """The layout damage `make damage-inner-node-<cell>` (mk/signoff.mk: an inner node's n and p
    drains no longer joined, extracted C-only), for every cell whose schematic has such a node,
    must fail the gate."""
    make(f"damage-inner-node-{cell}")
    net = BUILD / "damage" / cell / "damage_inner_node" / "pex" / f"{cell}.pex.spice"
    assert net.is_file(), f"make damage-inner-node-{cell} did not write {net}"
    p, res = gate(cell, net, "damage_inner_node", "--corners", SPEC_CORNERS[0])
    assert p.returncode == 1, p.stdout
    assert not res["pass"] and res["failures"]


def leak_cases():
    return [(cell, o, side) for cell in SEQUENTIAL for o in cell_def(cell).outputs for side in ("high", "low")]


@pytest.mark.parametrize("cell,out,side", leak_cases())
def test_sim_gate_fails_on_leak_to_rail(built, cell, out, side):
    """A 100 kohm leak from an output to a rail keeps every logic sample right but pulls the
    settled level more than the margin off the other rail: only the swing check catches it."""
    c = cell_def(cell)
    rail = c.role_pin("ground" if side == "high" else "power")
    net = edit_netlist(pex_path(cell), BUILD / "sim" / cell / f"damage_leak_{out}_{side}" / f"{cell}.spice",
                       lambda lines, sub, ends: lines.insert(ends, f"RLEAK {out} {rail} 100k"))
    p, res = gate(cell, net, f"damage_leak_{out}_{side}", "--corners", ",".join(LEAK_CORNERS))
    assert p.returncode == 1, p.stdout
    only_swing = 0
    for name in LEAK_CORNERS:
        r = res["corners"][name]
        if r["mismatches"] or r["static_hold_failures"]:
            continue        # the leak upset the function here too (a slow corner): failed anyway
        only_swing += 1
        assert not r["outputs"][out]["swing_ok"] and r["outputs"][out][f"{side}_margin_v"] > res["swing_margin_v"]
        assert f"{name}: swing of {out}:" in p.stdout
    assert only_swing, "the leak broke the function at every corner: no case for the swing check alone"


@pytest.mark.parametrize("cell", CELLS)
def test_sim_gate_swing_limit(built, cell):
    """Just past and just inside the swing margin: a leak from the first output that is ever 1
    to ground, sized from the output resistance measured through 100 kohm, so the high level
    drops 2x the margin (must fail on that output's swing alone) or 0.5x (must pass)."""
    c = cell_def(cell)
    corner = SPEC_CORNERS[0]
    ref = sim_gate.reference(c, c.walk())
    j = next(j for j in range(len(c.outputs)) if any(r[j] == "1" for r in ref))
    o, gnd = c.outputs[j], c.role_pin("ground")
    margin = float(c.targets["swing_margin_v"])

    def leak(ohms, tag):
        net = edit_netlist(pex_path(cell), BUILD / "sim" / cell / tag / f"{cell}.spice",
                           lambda lines, sub, ends: lines.insert(ends, f"RLEAK {o} {gnd} {ohms:g}"))
        return gate(cell, net, tag, "--corners", corner)
    p, res = leak(100e3, "swing_probe")
    r = res["corners"][corner]
    vdd, drop = r["vdd"], r["outputs"][o]["high_margin_v"]
    assert drop > 0, r
    r_out = 100e3 * drop / (vdd - drop)
    for k, must_pass in ((2.0, False), (0.5, True)):
        p, res = leak(r_out * (vdd - k * margin) / (k * margin), f"swing_{k:g}x")
        r = res["corners"][corner]
        assert not r["mismatches"] and not r["static_hold_failures"], r
        got = r["outputs"][o]["high_margin_v"]
        assert 0.6 * k * margin < got < 1.6 * k * margin, f"leak sized for {k} x margin gave {got} V"
        assert (p.returncode == 0) == must_pass and r["outputs"][o]["swing_ok"] == must_pass, p.stdout


def feedback_pfets(cell, lines):
    """Line numbers of the pfets that keep a held node high, found from the netlist's structure:
    channel-connected groups of devices (joined through any net but the rails and the input
    ports), a group depending on another when one of its gates sits on the other's nets; the
    pfets of the largest group on a dependency cycle that holds no output port (the first of
    equals), gated from the cycle (a C-element's keeper, a GDI latch's pull-up)."""
    c = cell_def(cell)
    stop = {p.name for p in c.ports if p.role != "signal"} | set(c.inputs) | {"0"}
    devs = {k: ln.split() for k, ln in enumerate(lines) if ln[:1] in ("X", "x") and len(ln.split()) > 5}
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            n = parent[n]
        return n
    for k, (name, d, g, s, b, model, *_) in devs.items():
        parent.setdefault(("dev", k), ("dev", k))
        for n in (d, s):
            if n not in stop:
                parent[find(("dev", k))] = find(n)
    group = {k: find(("dev", k)) for k in devs}
    net_group = {n: find(n) for n in list(parent) if not isinstance(n, tuple)}
    deps = {}
    for k, (name, d, g, s, *_) in devs.items():
        if g in net_group:
            deps.setdefault(group[k], set()).add(net_group[g])

    def reaches(a, b):
        seen, todo = set(), [a]
        while todo:
            x = todo.pop()
            for y in deps.get(x, ()):
                if y == b:
                    return True
                if y not in seen:
                    seen.add(y)
                    todo.append(y)
        return False
    outs = {net_group[o] for o in c.outputs if o in net_group}
    cands = []
    for k in sorted(devs):
        grp, gate = group[k], devs[k][2]
        if grp in outs or gate not in net_group or not reaches(net_group[gate], grp) or grp in cands:
            continue
        cands.append(grp)
    if not cands:
        return []
    # the largest such group (the core a keeper holds, not a small restoring copy of it on the
    # same loop); among equals the first
    size = {g: sum(1 for j in devs if group[j] == g) for g in cands}
    grp = max(cands, key=lambda g: (size[g], -cands.index(g)))
    return [j for j in sorted(devs) if group[j] == grp and "pfet" in devs[j][5]
            and devs[j][2] in net_group and reaches(net_group[devs[j][2]], grp)]


@pytest.mark.parametrize("cell", SEQUENTIAL)
def test_sim_gate_fails_on_cut_keeper(built, cell):
    """A cell whose held-high node lost its pull-up (the feedback pfets of one stage cut off)
    still keeps that node on charge for a vector or more: the static hold instances, held for
    the whole run, must catch it."""
    def cut(lines, sub, ends):
        ks = feedback_pfets(cell, lines)
        assert ks, "no feedback pfet found"
        # each channel end that another (uncut) device also reaches goes to a net of its own; an
        # end only the cut devices share (inside a stack) stays, so no node is left floating
        others = {n for j, ln in enumerate(lines) if ln[:1] in ("X", "x") and len(ln.split()) > 5 and j not in ks
                  for n in (ln.split()[1], ln.split()[3])}
        for k in ks:
            t = lines[k].split()
            for i in (1, 3):
                if t[i] in others:
                    t[i] = f"cut_{t[0]}_{i}"
            lines[k] = " ".join(t)
    net = edit_netlist(pex_path(cell), BUILD / "sim" / cell / "damage_keeper" / f"{cell}.spice", cut)
    p, res = gate(cell, net, "damage_keeper", "--corners", SPEC_CORNERS[0])
    assert p.returncode == 1, p.stdout
    assert any("static hold" in f for f in res["failures"]), res["failures"]


@pytest.mark.parametrize("cell", SEQUENTIAL)
def test_sim_gate_fails_on_model_that_does_not_hold(built, cell):
    """A model whose first output does not hold 1 in its first held input state disagrees with
    the definition and with the netlist: the gate must fail on both counts."""
    c = cell_def(cell)
    o = c.outputs[0]
    rows = c.udp_rows()[o]
    ins = next(r[0] for r in rows if r[1] == 1 and r[2] == "-")
    row = re.compile(r"^(\s*" + r"\s+".join(str(v) for v in ins) + r"\s*:\s*)1(\s*:\s*)-(\s*;)", re.M)
    text = model_path(cell).read_text()
    udp = text.index(f"primitive {cell}__{o.lower()}_udp")
    bad, n = row.subn(r"\g<1>1\g<2>0\g<3>", text[udp:], count=1)
    assert n == 1, "hold row not found in the generated UDP"
    model = BUILD / "sim" / cell / "damage_model" / f"{cell}.v"
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(text[:udp] + bad)
    p, res = gate(cell, pex_path(cell), "damage_model", "--corners", SPEC_CORNERS[0], model=model)
    assert p.returncode == 1, p.stdout
    assert any("differs from the definition" in f for f in res["failures"]), res["failures"]
    assert any(f"model {o}=0, netlist {o}=1" in f for f in res["failures"]), res["failures"]


def test_sim_gate_bad_input(tmp_path):
    cell = CELLS[0]
    out = tmp_path / "sim.json"
    args = [sys.executable, str(GATE), "--cell", cell, "--model", str(LIB_MODEL), "--out", str(out),
            "--workdir", str(tmp_path / "run"), "--netlist"]
    p = subprocess.run(args + [str(tmp_path / "nothere.spice")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    assert p.returncode == 2 and "nothere.spice" in p.stdout
    assert not out.exists()
    bad = tmp_path / "wrong.spice"
    bad.write_text(".subckt other A B\n.ends\n")
    p = subprocess.run(args + [str(bad)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and "wrong.spice" in p.stdout and cell in p.stdout
    assert not out.exists()
    short = tmp_path / "short.spice"
    short.write_text(f".subckt {cell} {cell_def(cell).ports[0].name}\n.ends\n")
    p = subprocess.run(args + [str(short)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and "short.spice" in p.stdout and "definition" in p.stdout
    assert not out.exists()


# ----------------------------------------------------------------------------- the model
SPEC_LINE = re.compile(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*(?:\(\s*([0-9.]+)\s*,\s*([0-9.]+)\s*\)|([0-9.]+))\s*;", re.M)


def specify_paths(text, cell):
    mod = text[text.index(f"module {cell} ("):]
    mod = mod[:mod.index("endmodule")]
    return {(m.group(1), m.group(2)): ((float(m.group(3)), float(m.group(4))) if m.group(3) else float(m.group(5)))
            for m in SPEC_LINE.finditer(mod)}


@pytest.mark.parametrize("cell", CELLS)
def test_model_specify_matches_committed_liberty(built, cell):
    """One path per arc of the definition, each delay the tt Liberty's at slew index 3, load
    index 4 (to 1 ps); in the per-cell model and in the committed library model."""
    c = cell_def(cell)
    ch = SPEC["characterization"]
    slew, load = float(ch["slew_index_ns"][3]), float(ch["load_index_pf"][4])
    arcs = c.arcs()
    want = {}
    if arcs:
        lib = liberty.Library(TT_LIB)
        for a in arcs:
            d = {e["output_rises"]: lib.arc_table(cell, a["output"], a["related"],
                                                   "cell_rise" if e["output_rises"] else "cell_fall").at(slew, load)
                 for e in a["edges"]}
            want[(a["related"], a["output"])] = (d[True], d[False]) if len(d) == 2 else next(iter(d.values()))
    for text in (model_path(cell).read_text(), LIB_MODEL.read_text()):
        got = specify_paths(text, cell)
        assert set(got) == set(want), (got, want)
        for k, w in want.items():
            g = got[k]
            assert type(g) is type(w), f"{k}: {g} vs Liberty {w}"
            for x, y in zip(g if isinstance(g, tuple) else (g,), w if isinstance(w, tuple) else (w,)):
                assert abs(x - y) <= 0.0005, f"{cell} {k}: model {g}, {TT_LIB.name} {w}"
    if arcs:
        assert f"input slew {slew:g} ns, load {load:g} pF" in model_path(cell).read_text()


@pytest.mark.parametrize("cell", WITH_ARCS)
def test_model_follows_changed_liberty(built, cell, tmp_path):
    """A Liberty whose delay changed by 20% gives a model with that delay."""
    sys.path.insert(0, str(REPO / "scripts" / "resim"))
    import libedit
    c = cell_def(cell)
    a = c.arcs()[0]
    e = a["edges"][0]
    kind = "cell_rise" if e["output_rises"] else "cell_fall"
    changed = tmp_path / TT_LIB.name
    libedit.edit_entry(TT_LIB, changed, cell, a["related"], kind, 3, 4, lambda v: v * 1.2, out_pin=a["output"])
    out = tmp_path / f"{cell}.v"
    p = subprocess.run([sys.executable, str(GEN), "cell", cell, "--lib", str(changed), "-o", str(out)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    new, old = specify_paths(out.read_text(), cell), specify_paths(model_path(cell).read_text(), cell)
    k = (a["related"], a["output"])
    pick = (lambda v: v[0 if e["output_rises"] else 1]) if isinstance(old[k], tuple) else (lambda v: v)
    assert abs(pick(new[k]) - 1.2 * pick(old[k])) <= 0.0015, (new[k], old[k])


@pytest.mark.parametrize("cell", WITH_ARCS)
def test_model_delays_applied_by_icarus(built, cell, tmp_path):
    """Icarus (-gspecify) applies each arc edge's specify delay: after the edge's set-up steps
    (celldef arcs()), the output changes that long after the related input does (to 1 ps)."""
    c = cell_def(cell)
    paths = specify_paths(model_path(cell).read_text(), cell)
    for n, a in enumerate(c.arcs()):
        for m, e in enumerate(a["edges"]):
            d = paths[(a["related"], a["output"])]
            want = (d[0] if e["output_rises"] else d[1]) if isinstance(d, tuple) else d
            lines = ["`timescale 1ns / 1ps", "module tb;", f"    reg {', '.join(c.inputs)};",
                     f"    wire {', '.join(c.outputs)};",
                     f"    {cell} dut ({', '.join(f'.{p}({p})' for p in c.outputs + c.inputs)});",
                     f"    always @({e['output']}) $display(\"C %0.3f %b\", $realtime, {e['output']});",
                     "    initial begin"]
            for k, step in enumerate(e["steps"]):
                lines.append(f"        #10 {' '.join(f'{p} = 1{chr(39)}b{v};' for p, v in step.items())}")
            lines += ["        #10 $finish;", "    end", "endmodule", ""]
            tb = tmp_path / f"tb_{n}_{m}.v"
            tb.write_text("\n".join(lines))
            exe = tmp_path / f"tb_{n}_{m}.vvp"
            p = subprocess.run(["iverilog", "-g2005", "-gspecify", "-o", str(exe), str(tb), str(model_path(cell))],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            assert p.returncode == 0, p.stdout
            p = subprocess.run(["vvp", "-n", str(exe)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            changes = [(float(x.split()[1]), x.split()[2]) for x in p.stdout.splitlines() if x.startswith("C ")]
            t_edge = 10.0 * len(e["steps"])
            last = [(tt, v) for tt, v in changes if tt >= t_edge]
            assert last and last[-1][1] == ("1" if e["output_rises"] else "0"), (e, p.stdout)
            assert abs(last[-1][0] - t_edge - want) <= 0.0015, \
                f"{a['related']}->{e['output']} {'rise' if e['output_rises'] else 'fall'}: Icarus " \
                f"{last[-1][0] - t_edge:.3f} ns, specify {want} ns"


def test_committed_library_model_is_regenerated(built):
    """lib/yokecells.v is build/lib/yokecells.v (run `make model-update` after a change)."""
    built_model = BUILD / "lib" / "yokecells.v"
    assert LIB_MODEL.read_text() == built_model.read_text(), \
        "lib/yokecells.v differs from the generated model: run `make model-update`"
    for cell in CELLS:
        assert f"module {cell} (" in LIB_MODEL.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_model_shell(built, cell):
    """Kit form: outputs then inputs, the power pins only with USE_POWER_PINS in the kit's
    order; a cell that holds state has one UDP per output, a combinational one assigns."""
    c = cell_def(cell)
    text = model_path(cell).read_text()
    head = re.search(r"module " + cell + r" \((.*?)\);", text, re.S).group(1)
    plain, pwr = head.split("`ifdef USE_POWER_PINS")
    assert [x.strip() for x in plain.split(",") if x.strip()] == c.outputs + c.inputs
    pg = [x.strip() for x in pwr.replace("`endif", "").split(",") if x.strip()]
    assert pg == [c.role_pin(r) for r in ("power", "ground", "nwell", "pwell")]
    n_udp = len(re.findall(r"^primitive ", text, re.M))
    assert n_udp == (len(c.outputs) if c.sequential else 0)
    if not c.sequential:
        for o in c.outputs:
            assert re.search(rf"assign f_{o} = .+;", text)


@pytest.mark.parametrize("cell", CELLS)
def test_model_x_unless_power_is_right(built, cell, tmp_path):
    """With USE_POWER_PINS every output is X while the power pin is 0 or the ground pin is 1
    (and known with the rails right, without power pins too)."""
    c = cell_def(cell)
    seq = c.walk()
    for power, want_x in ((("1'b0", "1'b0"), True), (("1'b1", "1'b1"), True), (("1'bz", "1'b0"), True),
                          (("1'b1", "1'b0"), False)):
        got = sim_gate.verilog_run(c, model_path(cell), seq, 2.0, tmp_path / power[0] / power[1], power)
        assert got["nopwr"] == sim_gate.reference(c, seq)
        if want_x:
            assert all(v == "x" * len(c.outputs) for v in got["pwr"]), (power, got["pwr"])
        else:
            assert got["pwr"] == sim_gate.reference(c, seq)


@pytest.mark.parametrize("cell", CELLS)
def test_model_x_exactly_in_forbidden_states(built, cell, tmp_path):
    """From every reachable state: every forbidden input vector drives X on each output (an SR
    latch: both), every allowed move the definition's outputs (never X)."""
    c = cell_def(cell)
    for n, s in enumerate(c.reachable()):
        seq = c._path_to(s)
        seqs = [seq + [ins] for ins in c.input_space() if c.is_forbidden(ins) or ins in c.moves(s)]
        flat = [v for q in seqs for v in q]
        got = sim_gate.verilog_run(c, model_path(cell), flat, 2.0, tmp_path / str(n))
        k = -1
        for q in seqs:
            k += len(q)
            ins = q[-1]
            for tag in ("pwr", "nopwr"):
                if c.is_forbidden(ins):
                    assert got[tag][k] == "x" * len(c.outputs), (s, ins, tag, got[tag][k])
                else:
                    nxt = c.settle(ins, s[1])
                    want = "".join(map(str, c.outputs_of(ins, nxt)))
                    assert got[tag][k] == want, (s, ins, tag, got[tag][k], want)


def test_model_bad_definition(tmp_path):
    d = tmp_path / "cells" / "bad_1"
    d.mkdir(parents=True)
    (d / "x.stick").write_text("")
    (d / "cell.yaml").write_text("name: bad_1\nkind: tie\nports: []\n")
    out = tmp_path / "bad.v"
    p = subprocess.run([sys.executable, str(GEN), "cell", str(d / "cell.yaml"), "-o", str(out)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2 and f"{d / 'cell.yaml'}:" in p.stdout
    assert not out.exists()


# ---------------------------------------------------------------- worst levels, no simulation
def test_level_picks_take_the_worst():
    """The sim gate's level picks on unequal levels in both orders (min for max fails): an
    output's high level is its lowest high sample, its low level its highest low sample, the
    logic margin the least; the whole cell's levels the worst output's."""
    for highs in ([1.79, 1.62, 1.80], [1.80, 1.79, 1.62]):
        assert sim_gate.lowest_high(highs) == 1.62
    for lows in ([0.01, 0.09, 0.0], [0.09, 0.0, 0.01]):
        assert sim_gate.highest_low(lows) == 0.09
    for ms in ([0.7, 0.2, 0.9], [0.9, 0.7, 0.2]):
        assert sim_gate.least_margin(ms) == 0.2
        assert sim_gate.least_margin(iter(ms)) == 0.2
    assert sim_gate.lowest_high([]) is None and sim_gate.highest_low([None]) is None
    assert sim_gate.least_margin([]) is None


@pytest.mark.parametrize("cell", CELLS)
def test_sim_levels_are_the_worst_samples(results, cell):
    """sim.json: each output's high_v is the lowest of its samples where the model wants 1, low_v
    the highest where it wants 0, and the whole cell's high_v / low_v the worst output's."""
    r = results[cell]
    assert isinstance(r, dict), f"make sim-{cell} failed:\n{r}"
    outs = cell_def(cell).outputs
    for corner, c in r["corners"].items():
        for o, lv in c["outputs"].items():
            j = outs.index(o)
            s = c["samples_v"][o]
            highs = [v for v, want in zip(s, r["reference"]) if want[j] == "1"]
            lows = [v for v, want in zip(s, r["reference"]) if want[j] == "0"]
            assert lv["high_v"] == (round(min(highs), 5) if highs else None), (corner, o, highs)
            assert lv["low_v"] == (round(max(lows), 5) if lows else None), (corner, o, lows)
        hs = [x["high_v"] for x in c["outputs"].values() if x["high_v"] is not None]
        ls = [x["low_v"] for x in c["outputs"].values() if x["low_v"] is not None]
        assert c["high_v"] == (min(hs) if hs else None) and c["low_v"] == (max(ls) if ls else None), corner

"""Sim gate: the C-only extracted yokecells__c2_1 in ngspice (tt and ss) does what its Verilog
model does on vectors covering every agreeing input change from every state, at full swing; a
netlist with a cut inner node fails the gate; the model's specify delays are the committed tt
Liberty's."""
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, make

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402
import ngutil  # noqa: E402
import vectors  # noqa: E402

CELL = "yokecells__c2_1"
GATE = REPO / "scripts" / "sim" / "sim_gate.py"
SPECIFY = REPO / "scripts" / "sim" / "specify_from_lib.py"
MODEL = REPO / "cells" / CELL / f"{CELL}.v"
TT_LIB = REPO / "lib" / "yokecells__tt_025C_1v80.lib"
SPEC = REPO / "spec" / "yokecells.yaml"
PEX = BUILD / "cells" / CELL / "pex" / f"{CELL}.pex.spice"
SIM_DIR = BUILD / "sim" / CELL
SIM_JSON = SIM_DIR / "sim.json"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# the layout engineer's damaged copy (an inner node cut); see tests/test_damage_layout.py
DAMAGE_DIR = BUILD / "damage" / "damage_inner_node"


def gate(netlist, tag, out, *extra):
    return subprocess.run([sys.executable, str(GATE), "--netlist", str(netlist), "--cell", CELL,
                           "--workdir", str(SIM_DIR / tag), "--out", str(out), *extra],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


@pytest.fixture(scope="module")
def pex(kit):
    make(str(PEX.relative_to(REPO)))
    assert PEX.is_file(), f"{PEX} not built"
    return PEX


@pytest.fixture(scope="module")
def sim_result(pex):
    if SIM_JSON.exists():
        SIM_JSON.unlink()
    p = gate(pex, "run", SIM_JSON)
    print(p.stdout)
    return p, (json.loads(SIM_JSON.read_text()) if SIM_JSON.exists() else None)


def test_vectors_cover_every_transition():
    seq = vectors.vectors()
    assert seq[0] == (0, 0)
    seen, q = set(), 0
    for (a0, b0), (a1, b1) in zip(seq, seq[1:]):
        assert not (a1 != a0 and b1 != b0 and a1 == b0), "opposite simultaneous change"
        seen.add(((a0, b0, q), (a1, b1)))
        q = vectors.c_next(a1, b1, q)
    need = set(vectors.transitions())
    assert len(need) == 14          # 6 states: 2 or 3 agreeing moves each
    assert need <= seen, f"not covered: {need - seen}"
    # both kinds of held state are visited with Q=0 and Q=1
    held = {(s[0], s[1], s[2]) for s, _ in seen if s[0] != s[1]}
    assert held == {(1, 0, 0), (0, 1, 0), (1, 0, 1), (0, 1, 1)}


def test_sim_gate_passes(sim_result):
    p, res = sim_result
    assert p.returncode == 0, p.stdout
    assert res and res["pass"] and not res["failures"]
    spec = ngutil.read_spec(SPEC)
    margin = float(spec["targets"][CELL]["swing_margin_v"])
    assert res["swing_margin_v"] == margin
    ref = [str(x) for x in vectors.expected(vectors.vectors())]
    assert res["verilog_q"]["pwr"] == ref and res["verilog_q"]["nopwr"] == ref
    for c in CORNERS:
        r = res["corners"][c]
        sc = spec["corners"][c]
        assert (r["model"], r["temp_c"], r["vdd"]) == (sc["model"], float(sc["temp_c"]), float(sc["vdd"]))
        logic = ["1" if v > r["vdd"] / 2 else "0" for v in r["samples_v"]]
        assert logic == res["verilog_q"]["pwr"], f"{c}: analog {logic}"
        assert r["vdd"] - r["high_v"] <= margin and r["low_v"] <= margin, r
        assert not r["static_hold_failures"]
    # the file the report reads: per-corner swing
    assert set(res["corners"]) == set(CORNERS)


def split_inner_node(src, dst):
    """x, the net driving the output inverter, is split so the first stage's nFETs drive a new
    net x_cut that reaches nothing else."""
    body = src.read_text().splitlines()
    devs = [ln.split() for ln in body if ln[:1] and ln[0] in "Xx"]
    q_drivers = [d for d in devs if "Q" in (d[1], d[3]) and d[2] != "Q"]
    xs = {d[2] for d in q_drivers}
    assert len(xs) == 1, f"{src}: cannot find the output inverter's input net ({xs})"
    x = xs.pop()
    out = []
    for ln in body:
        d = ln.split()
        if d and d[0][0] in "Xx" and "nfet" in ln and "Q" not in (d[1], d[3]) and x in (d[1], d[3]):
            d[1] = "x_cut" if d[1] == x else d[1]
            d[3] = "x_cut" if d[3] == x else d[3]
            ln = " ".join(d)
        out.append(ln)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    assert dst.read_text() != src.read_text()
    return dst


def test_sim_gate_fails_on_cut_inner_node(pex):
    """The layout engineer's damaged copy (`make damage-inner-node`: the .mag with the inner node
    x cut, extracted C-only) must fail the gate."""
    make("damage-inner-node")
    net = DAMAGE_DIR / "pex" / f"{CELL}.pex.spice"
    assert net.is_file(), f"make damage-inner-node did not write {net}"
    out = SIM_DIR / "damage_inner_node" / "sim.json"
    p = gate(net, "damage_inner_node/run", out)
    print(net, p.stdout[-3000:])
    assert p.returncode == 1, p.stdout
    assert "FAIL" in p.stdout
    res = json.loads(out.read_text())
    assert not res["pass"] and res["failures"]


def test_sim_gate_fails_on_split_x(pex):
    """Our own cut of x in the netlist (independent of the layout damage script)."""
    net = split_inner_node(pex, SIM_DIR / "damage_split_x" / f"{CELL}.spice")
    out = SIM_DIR / "damage_split_x" / "sim.json"
    p = gate(net, "damage_split_x/run", out)
    assert p.returncode == 1, p.stdout
    assert "FAIL" in p.stdout


def test_sim_gate_fails_on_cut_keeper(pex):
    """A C-element whose feedback transistors are cut still "holds" on charge for a few ns; the
    static hold instances must catch it."""
    lines = pex.read_text().splitlines()
    devs = [ln.split() for ln in lines if ln[:1] and ln[0] in "Xx"]
    keepers = [d for d in devs if d[2] == "Q" and "Q" not in (d[1], d[3])]
    assert len(keepers) == 2, keepers
    out = []
    for ln in lines:
        d = ln.split()
        if d in keepers:
            d[1] = "kcut_" + d[0]
            ln = " ".join(d)
        out.append(ln)
    net = SIM_DIR / "damage_keeper" / f"{CELL}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text("\n".join(out) + "\n")
    res_path = SIM_DIR / "damage_keeper" / "sim.json"
    p = gate(net, "damage_keeper/run", res_path)
    assert p.returncode == 1, p.stdout
    assert "static hold" in p.stdout


@pytest.mark.parametrize("rail,side", [("VGND", "high"), ("VPWR", "low")])
def test_sim_gate_fails_on_weak_swing(pex, rail, side):
    """A 100 kohm leak from Q to a rail keeps every logic sample right but pulls the settled level
    more than the margin off the other rail: only the full-swing check can catch it."""
    lines = pex.read_text().splitlines()
    end = max(k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".ends"))
    lines.insert(end, f"RLEAK Q {rail} 100k")
    net = SIM_DIR / f"damage_swing_{side}" / f"{CELL}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text("\n".join(lines) + "\n")
    out = SIM_DIR / f"damage_swing_{side}" / "sim.json"
    p = gate(net, f"damage_swing_{side}/run", out)
    print(p.stdout)
    assert p.returncode == 1, p.stdout
    res = json.loads(out.read_text())
    for c in CORNERS:
        r = res["corners"][c]
        assert not r["mismatches"] and not r["static_hold_failures"], r
        assert not r["swing_ok"] and r[f"{side}_margin_v"] > res["swing_margin_v"], r
        assert f"{c}: swing:" in p.stdout


def test_sim_gate_fails_on_wrong_model(pex):
    """A Verilog model that does not hold (A=0 B=1 drives Q low) disagrees with the netlist
    and with the reference C-element: the gate must fail."""
    text = MODEL.read_text()
    bad = text.replace("        0  1  :  ?  :  - ;", "        0  1  :  ?  :  0 ;")
    assert bad != text, "hold row of the model's table not found"
    model = SIM_DIR / "damage_model" / MODEL.name
    model.parent.mkdir(parents=True, exist_ok=True)
    model.write_text(bad)
    out = SIM_DIR / "damage_model" / "sim.json"
    p = gate(pex, "damage_model/run", out, "--model", str(model))
    print(p.stdout)
    assert p.returncode == 1, p.stdout
    assert "differs from the C-element" in p.stdout
    assert any("model Q=0, netlist Q=1" in f for f in json.loads(out.read_text())["failures"]), p.stdout


def test_sim_gate_bad_input(tmp_path):
    out = tmp_path / "sim.json"
    p = gate(tmp_path / "nothere.spice", "badinput", out)
    assert p.returncode == 2 and "nothere.spice" in p.stdout
    assert not out.exists()
    bad = tmp_path / "wrong.spice"
    bad.write_text(".subckt other A B VGND VNB VPB VPWR Q\n.ends\n")
    p = gate(bad, "badinput", out)
    assert p.returncode == 2 and "wrong.spice" in p.stdout and CELL in p.stdout
    assert not out.exists()


SPEC_LINE = re.compile(r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(\s*([0-9.]+)\s*,\s*([0-9.]+)\s*\)\s*;")


def test_model_specify_matches_committed_liberty():
    assert TT_LIB.is_file(), f"{TT_LIB} is not committed yet"
    text = MODEL.read_text()
    m = re.search(r"reference: input slew ([0-9.eE+-]+) ns, load ([0-9.eE+-]+) pF", text)
    assert m, "model does not state its reference point"
    slew, load = float(m.group(1)), float(m.group(2))
    ch = ngutil.read_spec(SPEC)["characterization"]
    assert (slew, load) == (float(ch["slew_index_ns"][3]), float(ch["load_index_pf"][4]))
    paths = {(a, b): (float(r), float(f)) for a, b, r, f in SPEC_LINE.findall(text)}
    assert set(paths) == {("A", "Q"), ("B", "Q")}, paths
    lib = liberty.Library(TT_LIB)
    for (pin, _), (r, f) in paths.items():
        lr = lib.arc_table(CELL, "Q", pin, "cell_rise").at(slew, load)
        lf = lib.arc_table(CELL, "Q", pin, "cell_fall").at(slew, load)
        assert abs(r - lr) <= 0.0005 and abs(f - lf) <= 0.0005, \
            f"{MODEL}: ({pin} => Q) = ({r}, {f}) but {TT_LIB} gives ({lr:.4f}, {lf:.4f}); " \
            f"run scripts/sim/specify_from_lib.py --lib {TT_LIB.relative_to(REPO)} --model {MODEL.relative_to(REPO)}"
    p = subprocess.run([sys.executable, str(SPECIFY), "--lib", str(TT_LIB), "--model", str(MODEL), "--check"],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout


def test_specify_writer_catches_changed_liberty(tmp_path):
    """A Liberty whose delay changed makes --check fail until the model is regenerated."""
    assert TT_LIB.is_file(), f"{TT_LIB} is not committed yet"
    sys.path.insert(0, str(REPO / "scripts" / "resim"))
    import libedit
    changed = tmp_path / TT_LIB.name
    libedit.edit_entry(TT_LIB, changed, CELL, "A", "cell_rise", 3, 4, lambda v: v * 1.2)
    model = tmp_path / MODEL.name
    model.write_text(MODEL.read_text())
    chk = [sys.executable, str(SPECIFY), "--lib", str(changed), "--model", str(model), "--check"]
    p = subprocess.run(chk, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 1, p.stdout
    p = subprocess.run(chk[:-1], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    p = subprocess.run(chk, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout

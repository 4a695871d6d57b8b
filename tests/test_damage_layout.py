"""Negative tests: a deliberately damaged copy of each cell (build/damage/<cell>/<name>/) must be
caught by the gate that owns that kind of fault, and the matching undamaged control must pass,
so no gate can be vacuous. The shapes to damage are found from the geometry by
scripts/damage/damage.py, so the tests follow the generator.

Every damage kind applies to every cell where it makes sense: li1 spacing under the rule, a
node's only contact removed, a LEF pin moved off its shape, and an inner node cut (for cells
whose hand schematic has a non-port node on both n and p diffusion). A cell's definition may
also plant faults of its own (`planted: {<name>: {damage: <kind>, gate: <gate>}}`), each caught
under its own name. (The sim gate's inner-node copy is `make damage-inner-node-<cell>`.)
"""
import json
import re
import subprocess
import sys

import pytest

from conftest import BUILD, CELLS, REPO, SPEC, cell_def, make

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
sys.path.insert(0, str(REPO / "scripts" / "damage"))
import damage  # noqa: E402
import gates  # noqa: E402

DAMAGE = BUILD / "damage"
# Planted faults name a damage kind and the gate that must catch it: a layout damage of
# scripts/damage/damage.py caught by LVS, or a damage of the extracted netlist caught by
# simulation (swap_inputs: two inputs, named by the fault's `inputs`, swapped on the .subckt
# line, caught by the sim gate at a named vector; keeper_wide: the keeper widened just past the
# worst corner's keeper limit must fail the function test there, just inside it must pass).
PLANTED_GATES = {"inner": "lvs", "contact": "lvs", "swap_inputs": "sim", "keeper_wide": "function"}
PLANTED_DAMAGE = tuple(PLANTED_GATES)


def inner_nodes(cell):
    """Non-port nets of the hand schematic on the diffusion of both an nfet and a pfet."""
    c = cell_def(cell)
    ports = {p.name for p in c.ports}
    seen = {}
    for ln in c.schematic.read_text().splitlines():
        w = ln.split()
        if not w or w[0][0] not in "Xx" or len(w) < 6:
            continue
        kind = "n" if "nfet" in w[5] else "p" if "pfet" in w[5] else None
        for net in (w[1], w[3]):
            if kind and net not in ports:
                seen.setdefault(net, set()).add(kind)
    return sorted(n for n, k in seen.items() if k == {"n", "p"})


INNER_CELLS = [c for c in CELLS if inner_nodes(c)]
PLANTED = [pytest.param(c, name, id=f"{name}-{c}")
           for c in CELLS for name in sorted(cell_def(c).planted)]


@pytest.fixture(scope="module")
def built(kit):
    make("views")
    return True


def base(cell):
    d = BUILD / "cells" / cell
    return {"mag": str(d / f"{cell}.mag"), "lef": str(d / f"{cell}.lef"), "dir": str(d),
            "schematic": str(cell_def(cell).schematic)}


def damaged(cell, name, kind, **kw):
    out = DAMAGE / cell / name
    msg = getattr(damage, kind)(cell, base(cell)["mag"], str(out), **kw)
    print(f"{cell} {name}: {msg}")
    return str(out / f"{cell}.mag"), str(out)


def li_spacing(rules):
    return [r for r in rules if "li.3" in r]


def lvs_control(cell):
    """The undamaged cell's LVS, run in a folder of this test file's own (the LVS gate's test may
    be running netgen on the same cell in build/cells/<cell>/lvs at the same time)."""
    b = base(cell)
    control = gates.lvs(cell, b["dir"], b["schematic"], rundir=str(DAMAGE / cell / "lvs_control"))
    assert control.ok, f"undamaged cell must pass LVS first:\n{control.text()}"


def lvs_of_damaged(cell, name, kind):
    """LVS of a copy of the cell damaged by `kind` (in build/damage/<cell>/<name>), after the
    undamaged cell's own LVS passed: the result the caller expects to fail."""
    lvs_control(cell)
    mag, out = damaged(cell, name, kind)
    assert gates.views(cell, mag, out, modes=("ext",)).ok
    r = gates.lvs(cell, out, base(cell)["schematic"])
    print(r.text())
    return r


@pytest.mark.parametrize("cell", CELLS)
def test_damage_spacing(built, cell):
    mag, out = damaged(cell, "damage_spacing", "spacing", gap_um=0.165)
    assert gates.views(cell, mag, out, modes=("gds",)).ok
    m = gates.drc_magic(cell, mag, out)
    print(m.text())
    assert not m.ok, "Magic DRC missed a li1 gap of 0.165 um"
    for layout in gates.LAYOUTS:
        assert li_spacing(m.data[layout]["rules"]), f"{layout}: no li.3 from Magic\n{m.text()}"
    k = gates.drc_klayout(cell, mag, out)
    print(k.text())
    assert not k.ok, "KLayout DRC missed a li1 gap of 0.165 um"
    for layout in gates.LAYOUTS:
        assert li_spacing(k.data[layout]), f"{layout}: no li.3 from KLayout\n{k.text()}"


@pytest.mark.parametrize("cell", CELLS)
def test_spacing_at_rule(built, cell):
    mag, out = damaged(cell, "spacing_at_rule", "spacing", gap_um=0.17)
    assert gates.views(cell, mag, out, modes=("gds",)).ok
    m = gates.drc_magic(cell, mag, out)
    print(m.text())
    assert m.ok, m.text()
    k = gates.drc_klayout(cell, mag, out)
    print(k.text())
    assert k.ok, k.text()


@pytest.mark.parametrize("cell", CELLS)
def test_damage_contact(built, cell):
    r = lvs_of_damaged(cell, "damage_contact", "contact")
    assert not r.ok, "LVS passed with a node's only contact removed"


@pytest.mark.parametrize("cell", INNER_CELLS)
def test_damage_inner_node(built, cell):
    # Its own folder: the sim gate's copy (make damage-inner-node-<cell>, build/damage/<cell>/
    # damage_inner_node) may be made at the same time by another test worker.
    r = lvs_of_damaged(cell, "damage_inner_node_lvs", "inner")
    assert not r.ok, "LVS passed with the inner node cut"


@pytest.mark.parametrize("cell", CELLS)
def test_damage_lef_pin(built, cell):
    b = base(cell)
    good = gates.lef_pins(cell, b["mag"], b["dir"])
    assert not [p for p in good.problems if "lies off" in p], good.text()
    out = DAMAGE / cell / "damage_lef_pin"
    msg = damage.lef_pin(cell, b["lef"], str(out))
    print(f"damage_lef_pin: {msg}")
    pin = msg.split()[1]
    r = gates.lef_pins(cell, b["mag"], str(out), lef=str(out / f"{cell}.lef"))
    print(r.text())
    assert not r.ok
    assert [p for p in r.problems if f"pin {pin} " in p and "lies off" in p], r.text()


@pytest.mark.parametrize("cell,name", PLANTED)
def test_planted_fault(built, cell, name):
    """A fault the cell's definition plants: its damage on a copy must fail its gate."""
    spec = cell_def(cell).planted[name]
    assert re.match(r"^planted_[a-z0-9_]+$", name), f"{cell}: a planted fault is named planted_<what>"
    kind = spec.get("damage")
    assert kind in PLANTED_DAMAGE, f"{cell}: planted {name}: damage must be one of {PLANTED_DAMAGE}"
    assert spec.get("gate") == PLANTED_GATES[kind], \
        f"{cell}: planted {name}: damage {kind} is caught by gate {PLANTED_GATES[kind]}, not {spec.get('gate')}"
    if kind == "swap_inputs":
        planted_swap(cell, name, spec)
    elif kind == "keeper_wide":
        planted_keeper_wide(cell, name)
    else:
        r = lvs_of_damaged(cell, name, kind)
        assert not r.ok, f"{name}: the {spec['gate']} gate passed the damaged {cell}"


def _pex(cell):
    return BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"


def _run(args):
    p = subprocess.run([sys.executable, *map(str, args)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(p.stdout[-4000:])
    return p


def planted_swap(cell, name, spec):
    """The extracted netlist with the fault's two inputs swapped on its .subckt line: the sim gate
    (first spec corner) must fail and name the first vector where ngspice and the model disagree."""
    c = cell_def(cell)
    pins = list(spec.get("inputs") or [])
    assert len(pins) == 2 and set(pins) <= set(c.inputs), f"{cell}: planted {name}: inputs must be two of {c.inputs}"
    make(str(_pex(cell).relative_to(REPO)), f"model-{cell}")
    lines = _pex(cell).read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell])
    t = lines[k].split()
    i, j = t.index(pins[0]), t.index(pins[1])
    t[i], t[j] = t[j], t[i]
    lines[k] = " ".join(t)
    d = DAMAGE / cell / name
    d.mkdir(parents=True, exist_ok=True)
    net = d / f"{cell}.spice"
    net.write_text("\n".join(lines) + "\n")
    out = d / "sim.json"
    if out.exists():
        out.unlink()
    corner = next(iter(SPEC["corners"]))
    p = _run([REPO / "scripts" / "sim" / "sim_gate.py", "--cell", cell, "--netlist", net, "--model",
              BUILD / "cells" / cell / f"{cell}.v", "--workdir", d / "run", "--out", out, "--corners", corner])
    assert p.returncode == 1, f"{name}: the sim gate passed {cell} with {pins[0]} and {pins[1]} swapped"
    res = json.loads(out.read_text())
    first = res["corners"][corner]["mismatches"][0]
    print(f"{name}: ngspice and the Verilog model first disagree at vector {first['vector']} "
          f"({first['inputs']}): model {first['output']}={first['model']}, netlist {first['analog']}")
    assert any(re.search(rf": vector {first['vector']} \(", f) for f in res["failures"]), res["failures"]


def planted_keeper_wide(cell, name):
    """The keeper widened to just past (x1.03 the first failing scale) and just inside (x0.97 the
    last passing scale) the keeper limit of the worst corner (keeper_limit procedure): the
    function test at that corner must fail on the first copy and pass on the second."""
    sys.path.insert(0, str(REPO / "scripts" / "sim"))
    import procedures
    make(f"procedures-{cell}")
    res = json.loads((BUILD / "sim" / cell / "procedures.json").read_text())["procedures"]["keeper_limit"]
    corner = res["worst_corner"]
    lo, hi = res["corners"][corner]["limit_lo"], res["corners"][corner]["limit_hi"]
    assert lo and hi, f"{cell}: keeper_limit found no limit at {corner}: {res['corners'][corner]}"
    c = cell_def(cell)
    for tag, scale, must_fail in (("past", hi * 1.03, True), ("inside", lo * 0.97, False)):
        d = DAMAGE / cell / f"{name}_{tag}"
        d.mkdir(parents=True, exist_ok=True)
        text, devs = procedures.keeper_scaled(_pex(cell), c, scale)
        net = d / f"{cell}.spice"
        net.write_text(text + "\n")
        out = d / "procedures.json"
        if out.exists():
            out.unlink()
        section = "function_corners" if corner in SPEC["function_corners"] else "corners"
        if section == "function_corners":
            p = _run([REPO / "scripts" / "sim" / "procedures.py", "--cell", cell, "--netlist", net, "--only",
                      "function_corners", "--corners", corner, "--workdir", d / "run", "--out", out])
        else:
            p = _run([REPO / "scripts" / "sim" / "sim_gate.py", "--cell", cell, "--netlist", net, "--model",
                      BUILD / "cells" / cell / f"{cell}.v", "--corners", corner, "--workdir", d / "run", "--out", out])
        print(f"{name} {tag}: keeper {', '.join(devs)} x{scale:.4f} at {corner}: rc {p.returncode}")
        if must_fail:
            assert p.returncode == 1, f"{name}: the keeper x{scale:.4f} (past the limit {hi}) passed at {corner}"
            assert re.search(r"vector \d+ \(", p.stdout), p.stdout
        else:
            assert p.returncode == 0, f"{name}: the keeper x{scale:.4f} (inside the limit {lo}) failed at {corner}"

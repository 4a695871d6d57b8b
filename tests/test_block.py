"""Gate: the proof blocks routed by ORFS sky130hd (mk/block.mk).

`make block-<b>` runs the flow and the sign-off checks into build/block/<b>/; these tests read
what it wrote: Magic drc(full), KLayout sky130A_mr (feol/beol/offgrid), netgen LVS, the routed
ODB read back with odb (instances, masters, each pin's access points), and per corner OpenRCX
(kit rules) + OpenSTA. The blocks:
- muller_pipe: the Muller pipeline of flow/block/block.yaml;
- every_cell: one instance of every library cell, written from the cell definitions, so every
  cell is routed, signed off and timed in a block (a missing cell fails here);
- yk_every_cell: tests/fixtures/c-block-every-cell, the hand-mapped block of issue 17 (its route
  stopped at DRT-0073); checked as its README asks (route, every master, DRC, LVS).
Each checker is also run on a deliberately damaged copy, which it must catch.

Debug only: YOKE_BLOCK_DIR points the Muller tests at another run made with the same mk rules
(then `make` is not called), YOKE_BLOCK_CELL / YOKE_BLOCK_QPIN name the C-element master and its
output pin in that run (e.g. a kit-cell stand-in).
"""
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest
import yaml

from conftest import BUILD, CELLS, KIT, REPO, SPEC, cell_def, make

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CORNERS = list(SPEC["corners"])
SRC = REPO / "flow" / "block"
CFG = yaml.safe_load((SRC / "block.yaml").read_text())
MULLER = CFG["top"]
EVERY = "every_cell"
CASE = "yk_every_cell"
CASE_DIR = REPO / "tests" / "fixtures" / "c-block-every-cell"
BLOCKS = [MULLER, EVERY, CASE]
TIMED = [MULLER, EVERY]
CHECKS = SRC / "checks"
STAGE_CELL = CFG["stage_cell"]
CELL = os.environ.get("YOKE_BLOCK_CELL", STAGE_CELL)
QPIN = os.environ.get("YOKE_BLOCK_QPIN", CFG["stage_output"])
IN_A, IN_B = CFG["stage_inputs"]
STAGES = CFG["stages"]
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/sky130A.magicrc")]
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|decap|tapvpwrvgnd|fakediode|diode)")


def home(b):
    if b == MULLER and "YOKE_BLOCK_DIR" in os.environ:
        return pathlib.Path(os.environ["YOKE_BLOCK_DIR"])
    return BUILD / "block" / b


def res(b):
    return home(b) / "run" / "results" / "sky130hd" / b / "base"


def logs(b):
    return home(b) / "run" / "logs" / "sky130hd" / b / "base"


def out(b):
    return home(b) / "signoff"


def netlist_file(b):
    return {MULLER: SRC / f"{MULLER}.v", EVERY: home(EVERY) / "src" / f"{EVERY}.v",
            CASE: CASE_DIR / f"{CASE}.v"}[b]


def sdc_file(b):
    return SRC / f"{MULLER}.sdc" if b == MULLER else home(b) / "src" / f"{b}.sdc"


_made = {}


@pytest.fixture(scope="module")
def blocks(kit):
    """make block-<b> once per block (a block whose flow fails fails its own tests)."""
    def get(b):
        if b == MULLER and "YOKE_BLOCK_DIR" in os.environ:
            return out(b)
        if b not in _made:
            p = make(f"block-{b}", check=False)
            _made[b] = p.returncode, p.stdout
        rc, text = _made[b]
        assert rc == 0, f"make block-{b} failed:\n{text[-4000:]}"
        return out(b)
    return get


def run(cmd, cwd=None, env=None):
    e = dict(os.environ)
    if env:
        e.update({k: str(v) for k, v in env.items()})
    return subprocess.run(cmd, cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


# ---------------------------------------------------------------- report readers
def magic_counts(report):
    text = pathlib.Path(report).read_text()
    count = int(re.search(r"^top_count (\d+)", text, re.M).group(1))
    why = int(re.search(r"^top_why (\d+)", text, re.M).group(1))
    return count, why, text


def lvs_ok(text):
    match, bad = gates.lvs_verdict(text)
    return match and not bad


def netlist_instances(text):
    """(instance, master) pairs of one of our structural Verilog netlists (hand-mapped or
    written by scripts/block/every_cell.py)."""
    return {(m.group(2), m.group(1))
            for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(\s*\.", text, re.M)
            if m.group(1) not in ("module", "input", "output", "inout", "wire")}


def read_insts(path, top):
    """The instances of a routed ODB as flow/block/checks/insts.py wrote them (odb): checked
    for every field, the block's top and at least one instance; ValueError otherwise."""
    try:
        d = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ValueError(f"{path}: unreadable: {e}")
    if not isinstance(d, dict) or d.get("top") != top or not isinstance(d.get("instances"), list) or not d["instances"]:
        raise ValueError(f"{path}: no instances of {top}")
    for i in d["instances"]:
        if not (isinstance(i, dict) and {"name", "master", "class", "pins"} <= set(i) and isinstance(i["pins"], dict)
                and all(isinstance(v, dict) and "net" in v and isinstance(v.get("access_points"), int)
                        for v in i["pins"].values())):
            raise ValueError(f"{path}: unreadable instance {i!r}")
    return d["instances"]


def routed(b):
    return read_insts(out(b) / "insts.json", b)


def missing_cells(insts):
    """Library cells that no instance of the routed block uses."""
    return sorted(set(CELLS) - {i["master"] for i in insts})


def pins_without_access(insts):
    """(instance, pin) of library-cell instances whose pin is on a net but has no access point."""
    return [(i["name"], p) for i in insts if i["master"] in CELLS
            for p, v in i["pins"].items() if v["net"] and v["access_points"] < 1]


def physical(inst):
    return inst["class"] != "CORE" or bool(PHYSICAL.match(inst["master"]))


def sta_sections(text):
    """Split an rcx_sta.tcl report into max paths, min paths and the rest."""
    paths = re.split(r"(?=^Startpoint:)", text, flags=re.M)
    maxp = [p for p in paths if re.search(r"^Path Type: max", p, re.M)]
    minp = [p for p in paths if re.search(r"^Path Type: min", p, re.M)]
    return maxp, minp


def sta_problems(text):
    """Everything about one corner's report that is not a clean, fully constrained result."""
    problems = []
    if not re.search(r"^Found 0 unannotated drivers", text, re.M) or \
            not re.search(r"^Found 0 partially unannotated drivers", text, re.M):
        problems.append("parasitics not annotated on every driver")
    for line in re.findall(r"^Warning: There (?:are|is) .*$", text, re.M):
        # Loops are structural and always listed; whether each is cut by our SDC is checked below.
        if "combinational loop" not in line:
            problems.append("check_setup: " + line)
    # report_disabled_edges lines: "<instance> <from> <to> <reason>[, <reason>...]"
    for m in re.finditer(r"^(\S+) (\S+) (\S+) ([a-z_]+(?:, [a-z_]+)*)$", text, re.M):
        if "loop" in m.group(4).split(", ") and "constraint" not in m.group(4).split(", "):
            problems.append(f"loop cut by STA, not by the SDC: {m.group(1)} {m.group(2)}->{m.group(3)}")
    if "VIOLATED" in text:
        problems.append("a path or limit is VIOLATED")
    if re.search(r"unconstrained", text, re.I):
        problems.append("unconstrained paths or endpoints")
    maxp, minp = sta_sections(text)
    if not maxp or not minp:
        problems.append("no max or no min timing paths")
    return problems


# ---------------------------------------------------------------- every block: the flow
@pytest.mark.parametrize("b", BLOCKS)
def test_flow_kept_every_instance(blocks, b):
    """Every instance of the netlist reaches the routed ODB with its master; nothing was added
    but fill, decap and tap cells (no buffers, no resizing, no removal)."""
    blocks(b)
    want = netlist_instances(netlist_file(b).read_text())
    if b == MULLER and CELL != STAGE_CELL:
        want = {(i, CELL if m == STAGE_CELL else m) for i, m in want}
    got = {(i["name"], i["master"]) for i in routed(b) if not physical(i)}
    assert got == want


@pytest.mark.parametrize("b", [EVERY, CASE])
def test_block_routes_every_library_cell(blocks, b):
    """Every library cell (cells/*/cell.yaml) is placed and routed in the block, read from its
    routed ODB; the written block holds each exactly once."""
    blocks(b)
    masters = [i["master"] for i in routed(b)]
    missing = missing_cells(routed(b))
    assert not missing, f"library cells missing from the routed {b}: {missing}"
    if b == EVERY:
        assert sorted(m for m in masters if m in CELLS) == sorted(CELLS)


def test_every_cell_netlist_is_written_from_the_definitions(blocks):
    """The every-cell netlist has one instance per definition and every signal pin of each on
    a port (a cell added to cells/ is in the block without a change to the writer)."""
    blocks(EVERY)
    text = netlist_file(EVERY).read_text()
    insts = netlist_instances(text)
    assert sorted(m for _, m in insts) == sorted(CELLS)
    for c in CELLS:
        d = cell_def(c)
        for p in d.ports:
            if p.role == "signal":
                assert re.search(rf"\.{p.name}\({c}__{p.name}\)", text), (c, p.name)
                assert re.search(rf"^\s*{p.direction}\s+{c}__{p.name};", text, re.M), (c, p.name)


@pytest.mark.parametrize("b", BLOCKS)
def test_every_pin_has_an_access_point(blocks, b):
    """In the routed ODB every signal pin of every library-cell instance on a net has an access
    point the detailed router kept."""
    blocks(b)
    bad = pins_without_access(routed(b))
    assert not bad, bad


def test_a_missing_cell_is_caught(blocks):
    """The every-cell block's instances less those of one library cell (each in turn) miss it."""
    blocks(EVERY)
    insts = routed(EVERY)
    for c in CELLS:
        assert missing_cells([i for i in insts if i["master"] != c]) == [c]
    assert missing_cells(insts) == []


def test_a_pin_without_access_point_is_caught(blocks):
    """One signal pin of one library-cell instance with no kept access point (0, just under 1)."""
    blocks(EVERY)
    insts = json.loads(json.dumps(routed(EVERY)))
    inst = next(i for i in insts if i["master"] in CELLS and any(v["net"] for v in i["pins"].values()))
    pin = next(p for p, v in inst["pins"].items() if v["net"])
    assert inst["pins"][pin]["access_points"] >= 1
    inst["pins"][pin]["access_points"] = 0
    assert pins_without_access(insts) == [(inst["name"], pin)]


@pytest.mark.parametrize("damage", ["missing", "not json", "other top", "no instances", "pin without count"])
def test_unreadable_instances_report_is_an_error(blocks, tmp_path, damage):
    blocks(EVERY)
    good = json.loads((out(EVERY) / "insts.json").read_text())
    path = tmp_path / "insts.json"
    if damage == "not json":
        path.write_text('{"top": "every_cell", "instances": [')
    elif damage == "other top":
        path.write_text(json.dumps(dict(good, top="other")))
    elif damage == "no instances":
        path.write_text(json.dumps(dict(good, instances=[])))
    elif damage == "pin without count":
        bad = json.loads(json.dumps(good))
        i = next(i for i in bad["instances"] if i["pins"])
        del i["pins"][next(iter(i["pins"]))]["access_points"]
        path.write_text(json.dumps(bad))
    with pytest.raises(ValueError, match=str(path)):
        read_insts(path, EVERY)


def test_instances_reader_needs_the_odb(tmp_path):
    """insts.py on a missing ODB writes nothing and exits non-zero."""
    p = run(["openroad", "-exit", "-no_init", "-threads", "1", "-python", str(CHECKS / "insts.py"),
             str(tmp_path / "none.odb"), str(tmp_path / "insts.json")])
    assert p.returncode != 0 and not (tmp_path / "insts.json").exists()


@pytest.mark.parametrize("b", BLOCKS)
def test_route_pin_access_and_violations(blocks, b):
    """Detailed routing found an access point on every pin and ended with 0 violations."""
    blocks(b)
    log = (logs(b) / "5_2_route.log").read_text()
    noap = re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", log)
    assert noap and all(n == "0" for n in noap)
    viol = re.findall(r"Number of violations = (\d+)", log)
    assert viol and viol[-1] == "0"


@pytest.mark.parametrize("b", BLOCKS)
def test_detailed_route_used_the_fixed_seed(blocks, b):
    """ORFS ran detailed routing with the OR_SEED fixed in mk/block.mk (repeatable routing)."""
    blocks(b)
    mk = (REPO / "mk" / "block.mk").read_text()
    seed = re.search(r"^BLOCK_SEED\s*:?=\s*(\d+)\s*$", mk, re.M)
    assert seed, "mk/block.mk fixes no BLOCK_SEED"
    assert "OR_SEED=$(BLOCK_SEED)" in mk
    log = (logs(b) / "5_2_route.log").read_text()
    used = re.findall(r"^detailed_route .*-or_seed (\d+)", log, re.M)
    assert used and all(u == seed.group(1) for u in used), used


@pytest.mark.parametrize("b", BLOCKS)
def test_flow_used_our_views(blocks, b):
    blocks(b)
    log = (home(b) / "run" / "flow.log").read_text()
    assert "All LEF cells have matching GDS/OAS cells" in log
    assert "No orphan cells in the final layout" in log
    gds = (res(b) / "6_final.gds").read_bytes()
    for m in {i["master"] for i in routed(b)} & set(CELLS):
        assert m.encode() in gds, m


@pytest.mark.parametrize("b", BLOCKS)
def test_core_big_enough_for_the_power_grid(blocks, b):
    blocks(b)
    log = (logs(b) / "2_1_floorplan.log").read_text()
    m = re.search(r"Core BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)", log)
    x0, y0, x1, y1 = map(float, m.groups())
    assert x1 - x0 >= 41 and y1 - y0 >= 41


# ---------------------------------------------------------------- Muller pipeline
def test_block_is_a_muller_pipeline(blocks):
    """The routed netlist: at least three C-element stages, each with a kit inverter on its
    acknowledge, and I/O ports on both ends (req in/out, ack in/out)."""
    blocks(MULLER)
    got = [(i["name"], i["master"]) for i in routed(MULLER)]
    assert sum(1 for _, m in got if m == CELL) >= 3
    assert sum(1 for _, m in got if re.fullmatch(r"sky130_fd_sc_hd__inv_\d+", m)) >= 3
    text = (out(MULLER) / f"{MULLER}.pg.v").read_text()
    ports = dict((n, d) for d, n in re.findall(r"^\s*(input|output)\s+(\w+)\s*;", text, re.M))
    assert ports == {"req_in": "input", "ack_in": "output", "req_out": "output", "ack_out": "input"}, ports


def test_flow_read_the_spec_sdc(blocks):
    """The flow's canonical SDC keeps the loop breaks and derates of flow/block/muller_pipe.sdc."""
    blocks(MULLER)
    sdc = (res(MULLER) / "6_final.sdc").read_text()
    for inst, frm, to in SPEC["block_sdc"]["disable_timing"]:
        to = QPIN if to == CFG["stage_output"] else to
        assert re.search(rf"set_disable_timing -from \{{?{frm}\}}? -to \{{?{to}\}}? \[get_cells \{{?{inst}\}}?\]", sdc)
    assert re.search(r"set_timing_derate -late 1\.05", sdc)
    assert re.search(r"set_timing_derate -early 0\.95", sdc)


# ---------------------------------------------------------------- DRC
@pytest.mark.parametrize("b", BLOCKS)
def test_magic_drc_full_clean(blocks, b):
    blocks(b)
    count, why, text = magic_counts(out(b) / "magic_drc.rpt")
    assert "style drc(full)" in text
    assert (count, why) == (0, 0), text


@pytest.mark.parametrize("b", BLOCKS)
def test_klayout_drc_clean(blocks, b):
    blocks(b)
    lyrdb = out(b) / "klayout.lyrdb"
    cats, bad = gates.lyrdb_categories(lyrdb), gates.lyrdb_items(lyrdb)
    # The switches were on: FEOL, BEOL and off-grid rules were all evaluated.
    for rule in ("poly.1a", "licon.1", "m1.1", "m5.1", "poly_OFFGRID"):
        assert rule in cats
    assert bad == {}
    log = (out(b) / "klayout.log").read_text()
    assert re.search(r"copied [1-9]\d* pin shapes", log)


def _damaged_gds(tmp_path, b):
    """6_final.gds plus a 0.10 um met1 square and a met1 sliver 0.05 um from it in the top cell."""
    dst = tmp_path / "damaged.gds"
    script = (
        "import klayout.db as db\n"
        f"ly = db.Layout(); ly.read({str(res(b) / '6_final.gds')!r})\n"
        f"top = ly.cell({b!r}); m1 = ly.layer(68, 20)\n"
        "top.shapes(m1).insert(db.DBox(2.0, 2.0, 2.1, 2.1))\n"
        "top.shapes(m1).insert(db.DBox(2.15, 2.0, 2.6, 2.5))\n"
        f"ly.write({str(dst)!r})\n")
    p = run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", script])
    assert p.returncode == 0, p.stdout
    return dst


def test_magic_drc_catches_damage(blocks, tmp_path):
    blocks(MULLER)
    gds = _damaged_gds(tmp_path, MULLER)
    rpt = tmp_path / "magic_drc.rpt"
    p = run(MAGIC + [str(CHECKS / "magic_drc.tcl")], cwd=tmp_path,
            env={"GDS": gds, "TOP": MULLER, "REPORT": rpt})
    assert rpt.exists(), p.stdout[-2000:]
    count, why, _ = magic_counts(rpt)
    assert count > 0 and why > 0


def test_klayout_drc_catches_damage(blocks, tmp_path):
    blocks(MULLER)
    gds = _damaged_gds(tmp_path, MULLER)
    pins = tmp_path / "pins.gds"
    p = run(["klayout", "-b", "-r", str(CHECKS / "pins_to_drawing.py"),
             "-rd", f"input={gds}", "-rd", f"output={pins}"])
    assert p.returncode == 0, p.stdout
    bad = gates.klayout_drc(str(pins), str(tmp_path / "drc"), top_cell=MULLER)
    assert "m1.1" in bad and "m1.2" in bad, bad


# ---------------------------------------------------------------- LVS
@pytest.mark.parametrize("b", BLOCKS)
def test_lvs_matches(blocks, b):
    blocks(b)
    text = (out(b) / "lvs.rpt").read_text()
    assert lvs_ok(text), text[-3000:]
    # Each of our cells in the block was compared transistor by transistor (its own subcircuit
    # match), not black-boxed.
    ours = sorted({i["master"] for i in routed(b)} & set(CELLS))
    if b == MULLER:
        ours = [CELL]
    parts = re.split(r"^Subcircuit summary:\s*$", text, flags=re.M)
    ext = (out(b) / f"{b}.ext.spice").read_text()
    for c in ours:
        mine = [p for p in parts if re.match(rf"\s*Circuit 1: {c}\s+\|Circuit 2: {c}\s", p)]
        assert len(mine) == 1, f"no subcircuit comparison of {c}"
        assert "Netlists match uniquely." in mine[0] and "Cell pin lists are equivalent." in mine[0], c
        assert re.search(rf"^\.subckt {c}\b", ext, re.M | re.I), c


def _lvs(tmp_path, b, ref):
    schems = [str(KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]
    schems += sorted(str(p) for p in (REPO / "cells").glob("*/*.spice"))
    rpt = tmp_path / "lvs.rpt"
    p = run(["netgen", "-batch", "source", str(CHECKS / "lvs.tcl")], cwd=tmp_path,
            env={"LAYOUT": out(b) / f"{b}.ext.spice", "REF": ref, "TOP": b,
                 "SCHEMS": " ".join(schems), "SETUP": KIT / "libs.tech/netgen/sky130A_setup.tcl",
                 "REPORT": rpt})
    assert rpt.exists(), p.stdout[-2000:]
    return rpt.read_text()


@pytest.mark.parametrize("b", BLOCKS)
def test_lvs_passes_on_a_rerun(blocks, tmp_path, b):
    """The committed LVS script, rerun here, reproduces the verdict (guards the damage tests)."""
    blocks(b)
    assert lvs_ok(_lvs(tmp_path, b, out(b) / f"{b}.pg.v"))


def test_lvs_catches_a_swapped_net(blocks, tmp_path):
    blocks(MULLER)
    ref = (out(MULLER) / f"{MULLER}.pg.v").read_text()
    # Stage 2 listens to stage 1's ack inverter instead of its own.
    bad, n = re.subn(r"(\bst2_c\s*\([^;]*?\.B\()nb2(\))", r"\1nb1\2", ref, flags=re.S)
    assert n == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(bad)
    assert not lvs_ok(_lvs(tmp_path, MULLER, damaged))


@pytest.mark.parametrize("b", [EVERY, CASE])
def test_lvs_catches_two_inputs_swapped(blocks, tmp_path, b):
    """Two input pins of one library-cell instance on each other's nets (in the reference)."""
    blocks(b)
    inst = next(i for i in routed(b) if i["master"] in CELLS and
                len({v["net"] for p, v in i["pins"].items() if v["net"] and
                     next(q for q in cell_def(i["master"]).ports if q.name == p).direction == "input"}) >= 2)
    ins = [p for p in inst["pins"] if next(q for q in cell_def(inst["master"]).ports if q.name == p).direction == "input"]
    a, c = ins[0], ins[1]
    na, nc = inst["pins"][a]["net"], inst["pins"][c]["net"]
    ref = (out(b) / f"{b}.pg.v").read_text()
    m = re.search(rf"\b{re.escape(inst['master'])}\s+{re.escape(inst['name'])}\s*\((.*?)\);", ref, re.S)
    assert m, inst["name"]
    body = m.group(1)
    new = re.sub(rf"\.{a}\(\s*{re.escape(na)}\s*\)", f".{a}({nc})", body)
    new = re.sub(rf"\.{c}\(\s*{re.escape(nc)}\s*\)", f".{c}({na})", new, count=1)
    assert new != body
    damaged = tmp_path / "damaged.v"
    damaged.write_text(ref[:m.start(1)] + new + ref[m.end(1):])
    assert not lvs_ok(_lvs(tmp_path, b, damaged))


# ---------------------------------------------------------------- RCX + STA
def _sta_head(text, b, corner):
    spec = SPEC["corners"][corner]
    head = dict(line.split(" ", 1) for line in text.splitlines()[:4])
    assert head["corner"] == corner
    libs = head["libs"].split()
    assert libs[0] == str(KIT.parent / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib")
    if b != MULLER or CELL == STAGE_CELL:
        assert any(lib.endswith(f"yokecells__{corner}.lib") for lib in libs[1:])
    assert head["rcx"] == str(KIT.parent / spec["rcx_rules"])
    assert head["spef"].endswith(f"{b}.{corner}.spef")


def sta_report(blocks, block, corner):
    """The block's STA report at the corner, checked for its head and for problems: (text, max
    path sections, min path sections)."""
    blocks(block)
    text = (out(block) / f"sta.{corner}.rpt").read_text()
    _sta_head(text, block, corner)
    assert sta_problems(text) == []
    maxp, minp = sta_sections(text)
    return text, maxp, minp


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_corner(blocks, corner):
    text, maxp, minp = sta_report(blocks, MULLER, corner)
    for paths in (maxp, minp):
        body = "".join(paths)
        # Every stage's C-element is on a timed path, through its A pin and out of Q.
        for st in STAGES:
            assert re.search(rf"\s{st}/{IN_A} \({CELL}\)", body), st
            assert re.search(rf"\s{st}/{QPIN} \({CELL}\)", body), st
        # ...and the ack_out -> req_out arc of the last stage (its B pin).
        assert re.search(rf"\s{STAGES[-1]}/{IN_B} \({CELL}\)", body)
        starts = set(re.findall(r"^Startpoint: (\S+)", body, re.M))
        ends = set(re.findall(r"^Endpoint: (\S+)", body, re.M))
        assert starts == {"req_in", "ack_out"} and ends == {"ack_in", "req_out"}
    # The loop breaks are ours: each spec arc is disabled by constraint.
    for inst, frm, to in SPEC["block_sdc"]["disable_timing"]:
        to = QPIN if to == CFG["stage_output"] else to
        assert re.search(rf"^{inst} {frm} {to} constraint", text, re.M)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_every_cell(blocks, corner):
    """Every arc of every library cell (its definition's) is on a timed path of the every-cell
    block, max and min: in at its input pin, out at its output pin, port to port."""
    text, maxp, minp = sta_report(blocks, EVERY, corner)
    for paths in (maxp, minp):
        for c in CELLS:
            for arc in cell_def(c).arcs():
                i, o = arc["related"], arc["output"]
                hit = [p for p in paths if re.search(rf"\su_{c}/{i} \({c}\)", p) and re.search(rf"\su_{c}/{o} \({c}\)", p)]
                assert hit, f"{corner}: no timed path through {c} {i} -> {o}"
                for p in hit:
                    assert re.search(rf"^Startpoint: {c}__{i} ", p, re.M) and re.search(rf"^Endpoint: {c}__{o} ", p, re.M)


def test_sta_catches_unbroken_loops(blocks, tmp_path):
    """Without the SDC's set_disable_timing lines, STA cuts the loops itself: caught."""
    blocks(MULLER)
    sdc = (SRC / f"{MULLER}.sdc").read_text()
    if "YOKE_BLOCK_SDC" in os.environ:
        sdc = pathlib.Path(os.environ["YOKE_BLOCK_SDC"]).read_text()
    damaged = tmp_path / "loops.sdc"
    damaged.write_text("\n".join(l for l in sdc.splitlines() if "set_disable_timing" not in l))
    corner = CORNERS[0]
    extra = [] if CELL != STAGE_CELL else [str(BUILD / "lib" / f"yokecells__{corner}.lib")]
    p = run(["openroad", "-exit", "-no_init", "-threads", "2", str(CHECKS / "rcx_sta.tcl")],
            cwd=tmp_path, env={"CORNER": corner, "TOP": MULLER, "ODB": res(MULLER) / "6_final.odb",
                               "SDC": damaged, "OUT": tmp_path, "EXTRA_LIBS": " ".join(extra)})
    rpt = tmp_path / f"sta.{corner}.rpt"
    assert rpt.exists(), p.stdout[-2000:]
    assert any("not by the SDC" in x for x in sta_problems(rpt.read_text()))


PRESET_CLEAR = [c for c in CELLS if any(a["type"] in ("preset", "clear") for a in cell_def(c).arcs())]


@pytest.mark.parametrize("cell", PRESET_CLEAR)
def test_sta_without_preset_clear_arcs_is_caught(blocks, tmp_path, cell):
    """rcx_sta.tcl asks OpenSTA for preset/clear arcs: without the switch the set and reset arcs
    of a cell whose definition has them go and its outputs are unconstrained: caught."""
    blocks(EVERY)
    script = tmp_path / "rcx_sta_no_preset.tcl"
    text = (CHECKS / "rcx_sta.tcl").read_text()
    assert "set sta_preset_clear_arcs_enabled 1" in text
    script.write_text(text.replace("set sta_preset_clear_arcs_enabled 1", "set sta_preset_clear_arcs_enabled 0")
                      .replace("[file dirname [info script]]", "{" + str(CHECKS) + "}"))
    corner = CORNERS[0]
    p = run(["openroad", "-exit", "-no_init", "-threads", "2", str(script)], cwd=tmp_path,
            env={"CORNER": corner, "TOP": EVERY, "ODB": res(EVERY) / "6_final.odb", "SDC": sdc_file(EVERY),
                 "OUT": tmp_path, "EXTRA_LIBS": str(BUILD / "lib" / f"yokecells__{corner}.lib")})
    rpt = tmp_path / f"sta.{corner}.rpt"
    assert rpt.exists(), p.stdout[-2000:]
    assert sta_problems(rpt.read_text()) != []
    assert not re.search(rf"\su_{cell}/\S+ \({cell}\)", "".join(sum(sta_sections(rpt.read_text()), [])))

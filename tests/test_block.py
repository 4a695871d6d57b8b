"""Gate: the proof block (the Muller pipeline of flow/block/block.yaml) routed by ORFS sky130hd.

`make block` runs the flow and the sign-off checks into build/block/; these tests read what it
wrote: Magic drc(full), KLayout sky130A_mr (feol/beol/offgrid), netgen LVS, and per corner
OpenRCX (kit rules) + OpenSTA. Each checker is also run on a deliberately damaged copy, which it
must catch, so a silent or vacuous checker cannot pass.

Debug only: YOKE_BLOCK_DIR points the tests at another run made with the same mk rules (then
`make block` is not called), YOKE_BLOCK_CELL / YOKE_BLOCK_QPIN name the C-element master and its
output pin in that run (e.g. a kit-cell stand-in).
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from conftest import BUILD, KIT, REPO, make, SPEC

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CORNERS = list(SPEC["corners"])
SRC = REPO / "flow" / "block"
CFG = yaml.safe_load((SRC / "block.yaml").read_text())
TOP = CFG["top"]
CHECKS = SRC / "checks"
BLOCK = pathlib.Path(os.environ.get("YOKE_BLOCK_DIR", BUILD / "block"))
RES = BLOCK / "run" / "results" / "sky130hd" / TOP / "base"
LOGS = BLOCK / "run" / "logs" / "sky130hd" / TOP / "base"
OUT = BLOCK / "signoff"
STAGE_CELL = CFG["stage_cell"]
CELL = os.environ.get("YOKE_BLOCK_CELL", STAGE_CELL)
QPIN = os.environ.get("YOKE_BLOCK_QPIN", CFG["stage_output"])
IN_A, IN_B = CFG["stage_inputs"]
STAGES = CFG["stages"]
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "libs.tech/magic/sky130A.magicrc")]
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|decap|tapvpwrvgnd|fakediode|diode)")


@pytest.fixture(scope="module")
def block(kit):
    if "YOKE_BLOCK_DIR" not in os.environ:
        make("block")
    return OUT


def run(cmd, cwd=None, env=None):
    e = dict(os.environ)
    if env:
        e.update({k: str(v) for k, v in env.items()})
    p = subprocess.run(cmd, cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    return p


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
    """(instance, master) pairs of a structural Verilog netlist."""
    return {(m.group(2), m.group(1))
            for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(\s*\.", text, re.M)
            if m.group(1) not in ("module", "input", "output", "inout", "wire")}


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


def physical_master(master):
    return bool(PHYSICAL.match(master))


# ---------------------------------------------------------------- the flow itself
def test_flow_kept_every_instance(block):
    """Every hand-mapped instance reaches the routed netlist with its master; nothing was added
    but fill, decap and tap cells (no buffers, no resizing, no removal)."""
    want = netlist_instances((SRC / f"{TOP}.v").read_text())
    if CELL != STAGE_CELL:
        want = {(i, CELL if m == STAGE_CELL else m) for i, m in want}
    got = netlist_instances((OUT / f"{TOP}.pg.v").read_text())
    logic = {(i, m) for i, m in got if not physical_master(m)}
    assert logic == want
    assert sum(1 for _, m in want if m == CELL) >= 3


def test_block_is_a_muller_pipeline(block):
    """The routed netlist: at least three C-element stages, each with a kit inverter on its
    acknowledge, and I/O ports on both ends (req in/out, ack in/out)."""
    text = (OUT / f"{TOP}.pg.v").read_text()
    got = netlist_instances(text)
    assert sum(1 for _, m in got if m == CELL) >= 3
    assert sum(1 for _, m in got if re.fullmatch(r"sky130_fd_sc_hd__inv_\d+", m)) >= 3
    ports = dict((n, d) for d, n in re.findall(r"^\s*(input|output)\s+(\w+)\s*;", text, re.M))
    assert ports == {"req_in": "input", "ack_in": "output", "req_out": "output", "ack_out": "input"}, ports


def test_detailed_route_used_the_fixed_seed(block):
    """ORFS ran detailed routing with the OR_SEED fixed in mk/block.mk (repeatable routing)."""
    seed = re.search(r"^BLOCK_SEED\s*:?=\s*(\d+)\s*$", (REPO / "mk" / "block.mk").read_text(), re.M)
    assert seed, "mk/block.mk fixes no BLOCK_SEED"
    assert "OR_SEED=$(BLOCK_SEED)" in (REPO / "mk" / "block.mk").read_text()
    log = (LOGS / "5_2_route.log").read_text()
    used = re.findall(r"^detailed_route .*-or_seed (\d+)", log, re.M)
    assert used and all(u == seed.group(1) for u in used), used


def test_flow_used_our_views(block):
    log = (BLOCK / "run" / "flow.log").read_text()
    assert "All LEF cells have matching GDS/OAS cells" in log
    assert "No orphan cells in the final layout" in log
    assert CELL.encode() in (RES / "6_final.gds").read_bytes()


def test_core_big_enough_for_the_power_grid(block):
    log = (LOGS / "2_1_floorplan.log").read_text()
    m = re.search(r"Core BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)", log)
    x0, y0, x1, y1 = map(float, m.groups())
    assert x1 - x0 >= 41 and y1 - y0 >= 41


def test_flow_read_the_spec_sdc(block):
    """The flow's canonical SDC keeps the loop breaks and derates of flow/block/muller_pipe.sdc."""
    sdc = (RES / "6_final.sdc").read_text()
    for inst, frm, to in SPEC["block_sdc"]["disable_timing"]:
        to = QPIN if to == CFG["stage_output"] else to
        assert re.search(rf"set_disable_timing -from \{{?{frm}\}}? -to \{{?{to}\}}? \[get_cells \{{?{inst}\}}?\]", sdc)
    assert re.search(r"set_timing_derate -late 1\.05", sdc)
    assert re.search(r"set_timing_derate -early 0\.95", sdc)


def test_route_pin_access_and_violations(block):
    """Every pin of every placed master got an access point, and detailed routing ended clean."""
    log = (LOGS / "5_2_route.log").read_text()
    noap = re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", log)
    assert noap and all(n == "0" for n in noap)
    viol = re.findall(r"Number of violations = (\d+)", log)
    assert viol and viol[-1] == "0"


# ---------------------------------------------------------------- DRC
def test_magic_drc_full_clean(block):
    count, why, text = magic_counts(OUT / "magic_drc.rpt")
    assert "style drc(full)" in text
    assert (count, why) == (0, 0), text


def test_klayout_drc_clean(block):
    cats, bad = gates.lyrdb_categories(OUT / "klayout.lyrdb"), gates.lyrdb_items(OUT / "klayout.lyrdb")
    # The switches were on: FEOL, BEOL and off-grid rules were all evaluated.
    for rule in ("poly.1a", "licon.1", "m1.1", "m5.1", "poly_OFFGRID"):
        assert rule in cats
    assert bad == {}
    log = (OUT / "klayout.log").read_text()
    assert re.search(r"copied [1-9]\d* pin shapes", log)


def _damaged_gds(tmp_path):
    """6_final.gds plus a 0.10 um met1 square and a met1 sliver 0.05 um from it in the top cell."""
    dst = tmp_path / "damaged.gds"
    script = (
        "import klayout.db as db\n"
        f"ly = db.Layout(); ly.read({str(RES / '6_final.gds')!r})\n"
        f"top = ly.cell({TOP!r}); m1 = ly.layer(68, 20)\n"
        "top.shapes(m1).insert(db.DBox(2.0, 2.0, 2.1, 2.1))\n"
        "top.shapes(m1).insert(db.DBox(2.15, 2.0, 2.6, 2.5))\n"
        f"ly.write({str(dst)!r})\n")
    p = run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", script])
    assert p.returncode == 0, p.stdout
    return dst


def test_magic_drc_catches_damage(block, tmp_path):
    gds = _damaged_gds(tmp_path)
    rpt = tmp_path / "magic_drc.rpt"
    p = run(MAGIC + [str(CHECKS / "magic_drc.tcl")], cwd=tmp_path,
            env={"GDS": gds, "TOP": TOP, "REPORT": rpt})
    assert rpt.exists(), p.stdout[-2000:]
    count, why, _ = magic_counts(rpt)
    assert count > 0 and why > 0


def test_klayout_drc_catches_damage(block, tmp_path):
    gds = _damaged_gds(tmp_path)
    pins = tmp_path / "pins.gds"
    p = run(["klayout", "-b", "-r", str(CHECKS / "pins_to_drawing.py"),
             "-rd", f"input={gds}", "-rd", f"output={pins}"])
    assert p.returncode == 0, p.stdout
    bad = gates.klayout_drc(str(pins), str(tmp_path / "drc"), top_cell=TOP)
    assert "m1.1" in bad and "m1.2" in bad, bad


# ---------------------------------------------------------------- LVS
def test_lvs_matches(block):
    text = (OUT / "lvs.rpt").read_text()
    assert lvs_ok(text), text[-3000:]
    # Our cell was compared transistor by transistor (its own subcircuit match), not black-boxed.
    parts = re.split(r"^Subcircuit summary:\s*$", text, flags=re.M)
    ours = [p for p in parts if re.match(rf"\s*Circuit 1: {CELL}\s+\|Circuit 2: {CELL}\s", p)]
    assert len(ours) == 1, f"no subcircuit comparison of {CELL}"
    assert "Netlists match uniquely." in ours[0] and "Cell pin lists are equivalent." in ours[0]
    ext = (OUT / f"{TOP}.ext.spice").read_text()
    assert re.search(rf"^\.subckt {CELL}\b", ext, re.M | re.I)


def _lvs(tmp_path, ref):
    schems = [str(KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")]
    schems += sorted(str(p) for p in (REPO / "cells").glob("*/*.spice"))
    rpt = tmp_path / "lvs.rpt"
    p = run(["netgen", "-batch", "source", str(CHECKS / "lvs.tcl")], cwd=tmp_path,
            env={"LAYOUT": OUT / f"{TOP}.ext.spice", "REF": ref, "TOP": TOP,
                 "SCHEMS": " ".join(schems), "SETUP": KIT / "libs.tech/netgen/sky130A_setup.tcl",
                 "REPORT": rpt})
    assert rpt.exists(), p.stdout[-2000:]
    return rpt.read_text()


def test_lvs_passes_on_a_rerun(block, tmp_path):
    """The committed LVS script, rerun here, reproduces the verdict (guards the damage test)."""
    assert lvs_ok(_lvs(tmp_path, OUT / f"{TOP}.pg.v"))


def test_lvs_catches_a_swapped_net(block, tmp_path):
    ref = (OUT / f"{TOP}.pg.v").read_text()
    # Stage 2 listens to stage 1's ack inverter instead of its own.
    bad, n = re.subn(r"(\bst2_c\s*\([^;]*?\.B\()nb2(\))", r"\1nb1\2", ref, flags=re.S)
    assert n == 1
    damaged = tmp_path / "damaged.v"
    damaged.write_text(bad)
    assert not lvs_ok(_lvs(tmp_path, damaged))


# ---------------------------------------------------------------- RCX + STA
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_corner(block, corner):
    text = (OUT / f"sta.{corner}.rpt").read_text()
    spec = SPEC["corners"][corner]
    head = dict(line.split(" ", 1) for line in text.splitlines()[:4])
    assert head["corner"] == corner
    libs = head["libs"].split()
    assert libs[0] == str(KIT.parent / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib")
    if CELL == STAGE_CELL:
        assert any(l.endswith(f"yokecells__{corner}.lib") for l in libs[1:])
    assert head["rcx"] == str(KIT.parent / spec["rcx_rules"])
    assert sta_problems(text) == []
    maxp, minp = sta_sections(text)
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


def test_sta_catches_unbroken_loops(block, tmp_path):
    """Without the SDC's set_disable_timing lines, STA cuts the loops itself: caught."""
    sdc = (SRC / f"{TOP}.sdc").read_text()
    if "YOKE_BLOCK_SDC" in os.environ:
        sdc = pathlib.Path(os.environ["YOKE_BLOCK_SDC"]).read_text()
    damaged = tmp_path / "loops.sdc"
    damaged.write_text("\n".join(l for l in sdc.splitlines() if "set_disable_timing" not in l))
    corner = CORNERS[0]
    extra = [] if CELL != STAGE_CELL else [str(BUILD / "lib" / f"yokecells__{corner}.lib")]
    p = run(["openroad", "-exit", "-no_init", "-threads", "2", str(CHECKS / "rcx_sta.tcl")],
            cwd=tmp_path, env={"CORNER": corner, "ODB": RES / "6_final.odb", "SDC": damaged,
                               "OUT": tmp_path, "EXTRA_LIBS": " ".join(extra)})
    rpt = tmp_path / f"sta.{corner}.rpt"
    assert rpt.exists(), p.stdout[-2000:]
    assert any("not by the SDC" in x for x in sta_problems(rpt.read_text()))

"""Gate: what the flow uses agrees with spec/yokecells.yaml.

The block SDC (virtual clock, port delays, input transition, output load, loop breaks), the
derates and design limits, the per-corner Liberty/OpenRCX pairing of the block sign-off, and
max_capacitance of every output pin in our Liberty (= the last load index of its tables).
"""
import math
import re
import subprocess
import sys

import pytest
import yaml

from conftest import BUILD, CELLS, REPO, SPEC, cell_def

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import liberty  # noqa: E402  (the lead's Liberty reader)

SDC_PATH = REPO / "flow" / "block" / "muller_pipe.sdc"
CORNERS_TCL = REPO / "flow" / "block" / "corners.tcl"


def close(a, b):
    return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)


def sdc_commands():
    """SDC commands as token lists, comments dropped."""
    cmds = []
    for n, line in enumerate(SDC_PATH.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if line:
            cmds.append((n, line.split()))
    return cmds


def only(name):
    found = [t for _, t in sdc_commands() if t[0] == name]
    assert len(found) == 1, f"{SDC_PATH}: expected one {name}, found {len(found)}"
    return found[0]


def opt(tokens, flag):
    return tokens[tokens.index(flag) + 1]


def test_sdc_clock():
    s = SPEC["block_sdc"]
    t = only("create_clock")
    assert opt(t, "-name") == s["clock_name"]
    assert close(opt(t, "-period"), s["clock_period_ns"])
    # A virtual clock: no source pin or port.
    assert len(t) == 5


@pytest.mark.parametrize("cmd,key,target", [
    ("set_input_delay", "input_delay_ns", "[all_inputs]"),
    ("set_output_delay", "output_delay_ns", "[all_outputs]"),
])
def test_sdc_port_delays(cmd, key, target):
    s = SPEC["block_sdc"]
    t = only(cmd)
    assert close(t[1], s[key])
    assert opt(t, "-clock") == s["clock_name"]
    assert " ".join(t).endswith(target)


def test_sdc_input_transition_and_load():
    s = SPEC["block_sdc"]
    t = only("set_input_transition")
    assert close(t[1], s["input_transition_ns"]) and " ".join(t[2:]) == "[all_inputs]"
    t = only("set_load")
    assert close(t[1], s["output_load_pf"]) and " ".join(t[2:]) == "[all_outputs]"


def test_sdc_loop_breaks_match_spec():
    want = sorted(tuple(x) for x in SPEC["block_sdc"]["disable_timing"])
    got = []
    for _, t in sdc_commands():
        if t[0] != "set_disable_timing":
            continue
        m = re.fullmatch(r"set_disable_timing -from (\S+) -to (\S+) \[get_cells (\S+)\]", " ".join(t))
        assert m, f"{SDC_PATH}: unexpected form {' '.join(t)}"
        got.append((m.group(3), m.group(1), m.group(2)))
    assert sorted(got) == want
    # Each listed instance is a C-element of the block netlist.
    block = yaml.safe_load((REPO / "flow" / "block" / "block.yaml").read_text())
    netlist = (REPO / "flow" / "block" / f"{block['top']}.v").read_text()
    for inst, _, _ in want:
        assert re.search(rf"^\s*{block['stage_cell']}\s+{inst}\s*\(", netlist, re.M), inst


def test_sdc_derates():
    d = SPEC["derates"]
    got = {}
    for _, t in sdc_commands():
        if t[0] == "set_timing_derate":
            assert len(t) == 3 and t[1] in ("-late", "-early"), " ".join(t)
            got[t[1][1:]] = float(t[2])
    assert got.keys() == {"late", "early"}
    assert close(got["late"], d["late"]) and close(got["early"], d["early"])


def test_sdc_limits():
    lim = SPEC["limits"]
    t = only("set_max_transition")
    assert close(t[1], lim["max_transition_ns"]) and t[2] == "[current_design]"
    t = only("set_max_fanout")
    assert close(t[1], lim["max_fanout"]) and t[2] == "[current_design]"
    # max_capacitance is per output pin in the Liberty (test below), not a design-wide SDC value.
    assert lim["max_capacitance"] == "last_load_index"
    assert not [t for _, t in sdc_commands() if t[0] == "set_max_capacitance"]


def test_flow_and_signoff_read_this_sdc():
    """The Muller block's ORFS run and its sign-off STA both take flow/block/muller_pipe.sdc."""
    cfg = (REPO / "flow" / "block" / "config.mk").read_text()
    assert re.search(r"^export SDC_FILE\s*=\s*\$\(YOKE_SDC\)\s*$", cfg, re.M)
    mk = (REPO / "mk" / "block.mk").read_text()
    assert re.search(r"^muller_pipe_SDC\s*:=\s*\$\(BLOCK_SRC\)/muller_pipe\.sdc\s*$", mk, re.M)
    assert "YOKE_SDC=$(abspath $($(1)_SDC))" in mk
    assert "SDC=$($(1)_SDC)" in mk


def test_written_sdc_is_the_muller_sdc_without_loop_breaks(tmp_path):
    """A block with no loop to break (every_cell) gets the Muller block's constraints, less its
    set_disable_timing lines, written from the spec (scripts/block/every_cell.py)."""
    out = tmp_path / "b.sdc"
    subprocess.run([sys.executable, str(REPO / "scripts" / "block" / "every_cell.py"), "sdc", "-o", str(out)],
                   check=True)
    mine = [t for _, t in sdc_commands() if t[0] != "set_disable_timing"]
    written = [ln.split() for ln in out.read_text().splitlines() if ln.split("#", 1)[0].strip()]
    assert [[float(x) if re.fullmatch(r"[\d.]+", x) else x for x in t] for t in written] == \
           [[float(x) if re.fullmatch(r"[\d.]+", x) else x for x in t] for t in mine]


def corners_tcl():
    text = CORNERS_TCL.read_text()
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s*\{\s*lib\s+(\S+)\s+rcx\s+(\S+)\s*\}", text, re.M):
        out[m.group(1)] = {"lib": m.group(2), "rcx": m.group(3)}
    return out


def test_corner_rc_pairs():
    got = corners_tcl()
    assert set(got) == set(SPEC["corners"])
    for corner, c in SPEC["corners"].items():
        assert got[corner]["rcx"] == c["rcx_rules"]
        assert f".{c['rcx']}." in c["rcx_rules"]
        assert got[corner]["lib"] == f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
        # The corner name itself encodes temperature and supply: keep it consistent.
        m = re.fullmatch(r"\w+_(n?)(\d+)C_(\d)v(\d+)", corner)
        temp = (-1 if m.group(1) else 1) * int(m.group(2))
        assert temp == c["temp_c"] and close(f"{m.group(3)}.{m.group(4)}", c["vdd"])


def test_top_makefile_corners():
    mf = (REPO / "Makefile").read_text()
    m = re.search(r"^CORNERS\s*:?=\s*(.*)$", mf, re.M)
    assert m.group(1).split() == list(SPEC["corners"])


@pytest.mark.parametrize("corner", list(SPEC["corners"]))
def test_liberty_max_capacitance_is_last_load_index(corner):
    path = BUILD / "lib" / f"yokecells__{corner}.lib"
    assert path.exists(), f"{path} missing (run: make char)"
    lib = liberty.Library(path)
    checked = 0
    for cell in lib.lib.sub("cell"):
        for pin in cell.sub("pin"):
            if pin.attrs.get("direction", "").strip('"') != "output":
                continue
            # An output with timing arcs (from its cell's definition) is limited to its tables'
            # last load; a constant output (a tie cell's) has no tables to be limited by.
            arcs = [a for a in cell_def(cell.name).arcs() if a["output"] == pin.name] \
                if cell.name in CELLS else [True]
            if not arcs:
                assert not pin.sub("timing"), f"{path}: {cell.name}/{pin.name} has timing but no arc"
                continue
            mc = lib.pin_cap(cell.name, pin.name, "max_capacitance")
            assert mc is not None, f"{path}: {cell.name}/{pin.name} has no max_capacitance"
            tables = 0
            for t in pin.sub("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in t.sub(kind):
                        tab = lib.table(g, lib.t_scale)
                        # 1e-6: room for the writer's print precision, nothing more.
                        assert math.isclose(tab.load_axis()[-1], mc, rel_tol=1e-6), \
                            f"{path}:{g.line}: last load index {tab.load_axis()[-1]} != max_capacitance {mc}"
                        tables += 1
            assert tables > 0, f"{path}: {cell.name}/{pin.name} has no timing tables"
            checked += 1
    assert checked > 0


# A GAPS.md row of an output whose transition exceeds the limit somewhere in its tables:
# | <cell> | output transition of `<pin>` at `<corner>` ... | <limit> | <measured> ns ... | ... |
GAP_TRANSITION = re.compile(r"^\|\s*(\S+)\s*\|\s*output transition of `(\w+)` at `(\w+)`[^|]*\|[^|]*\|\s*([0-9.]+) ns")


def transition_gaps():
    rows = {}
    for ln in (REPO / "GAPS.md").read_text().splitlines():
        m = GAP_TRANSITION.match(ln)
        if m:
            rows[m.groups()[:3]] = float(m.group(4))
    return rows


def worst_transitions(corner):
    """(cell, output) -> the largest rise/fall transition entry of its tables (ns)."""
    return worst_transitions_of(BUILD / "lib" / f"yokecells__{corner}.lib")


def worst_transitions_of(path):
    """(cell, output) -> the largest rise/fall transition entry of the tables in the Liberty at
    path (ns): what max_transition judges (and a GAPS.md row gives)."""
    lib = liberty.Library(path)
    out = {}
    for cell in lib.lib.sub("cell"):
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    for g in t.sub(kind):
                        tab = lib.table(g, lib.t_scale)
                        worst = max(v for row in tab.values for v in row)
                        out[(cell.name, pin.name)] = max(out.get((cell.name, pin.name), 0.0), worst)
    return out


@pytest.mark.parametrize("corner", list(SPEC["corners"]))
def test_output_transition_within_max_transition(corner):
    """Every output's transition, over its whole table (up to max_capacitance), stays within the
    spec's max_transition; an output that does not is a GAPS.md row with its measured worst, and
    a row whose output now meets the limit must go."""
    limit = SPEC["limits"]["max_transition_ns"]
    gaps = {k: v for k, v in transition_gaps().items() if k[2] == corner}
    for (cell, pin), worst in worst_transitions(corner).items():
        listed = gaps.pop((cell, pin, corner), None)
        if worst <= limit:
            assert listed is None, f"GAPS.md lists the transition of {cell}/{pin} at {corner}, which now meets {limit} ns"
        else:
            assert listed is not None, (f"{cell}/{pin} at {corner}: transition up to {worst:.3f} ns, over "
                                        f"max_transition {limit} ns, and no GAPS.md row")
            assert abs(listed - worst) <= 0.05 * worst, f"GAPS.md gives {listed} ns for {cell}/{pin} at {corner}, measured {worst:.3f}"
    assert not gaps, f"GAPS.md rows for outputs not in the library: {sorted(gaps)}"


def test_worst_transition_is_the_largest_entry():
    """On a synthetic Liberty (tests/cases/minmax/transitions.lib) the largest entry 2.4 ns lies in
    the rise table of one cell and in the fall table of the other, the least (0.04 ns) in the
    other table: each output's worst is 2.4 ns (min for max, or one table alone, fails)."""
    got = worst_transitions_of(REPO / "tests" / "cases" / "minmax" / "transitions.lib")
    assert got == {("mm__rise_1", "Y"): 2.4, ("mm__fall_1", "Y"): 2.4}


def test_max_capacitance_is_the_largest_load():
    """yokechar writes an output's max_capacitance as the last load index: the spec's load (and
    slew) index must rise strictly, so the last is the largest; every output's max_capacitance in
    the committed Liberty is the largest load of the index, above the least."""
    ch = SPEC["characterization"]
    for key in ("load_index_pf", "slew_index_ns"):
        idx = [float(x) for x in ch[key]]
        assert len(idx) >= 2 and all(a < b for a, b in zip(idx, idx[1:])), f"spec characterization.{key} {idx}"
    loads = [float(x) for x in ch["load_index_pf"]]
    checked = 0
    for corner in SPEC["corners"]:
        path = REPO / "lib" / f"yokecells__{corner}.lib"
        lib = liberty.Library(path)
        for cell in lib.lib.sub("cell"):
            for pin in cell.sub("pin"):
                if pin.attrs.get("direction", "").strip('"') == "output" and "max_capacitance" in pin.attrs:
                    mc = float(pin.attrs["max_capacitance"]) * lib.c_scale
                    assert math.isclose(mc, max(loads), rel_tol=1e-6) and mc > min(loads), \
                        f"{path}:{pin.line}: {cell.name}/{pin.name} max_capacitance {mc}, load index {loads}"
                    checked += 1
    assert checked > 0


def test_transition_gap_reader_sees_a_row():
    """The GAPS reader must see a row written in its form (so an unread row cannot hide a miss)."""
    row = "| yokecells__x_1 | output transition of `Y` at `tt_025C_1v80` within max_transition | 1.5 ns | 2.0 ns at slew 1.5 ns, 52 fF | t |"
    assert GAP_TRANSITION.match(row).groups() == ("yokecells__x_1", "Y", "tt_025C_1v80", "2.0")

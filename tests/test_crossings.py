"""Gate: every output edge crosses each threshold once, at every table point of every arc.

The characterizer records, for every table point of every arc edge, the output's first and last
crossing of the lower slew, delay and upper slew thresholds in the edge's direction
(build/char/<corner>/<cell>/crossings.json); the Liberty takes delay and transition at the last
crossings (the edge after which the output stays). An output that crosses a threshold more than
once has glitched: on a handshake wire that is a hazard. Each arc edge that glitches at any
table point is a GAPS.md row naming how many points glitch; a row whose edge no longer glitches
must go. The verdict is made here from the recorded times (first and last apart by more than the
file's tolerance), and must equal the characterizer's own flag at every point.

Cases: one threshold alone just past the tolerance, on either side, makes a glitch (each term
of the verdict); just inside it does not. A missing file, edge or point, or an unreadable file
fails naming it.
"""
import json
import re

import pytest

from conftest import BUILD, CELLS, CORNERS, REPO, SPEC, cell_def, make

ARC_CELLS = [c for c in CELLS if cell_def(c).arcs()]


class CrossingsError(Exception):
    pass


def crossings_path(cell, corner):
    return BUILD / "char" / corner / cell / "crossings.json"


def read_crossings(path, cdef, nslews, nloads):
    """{(related, output, output_rises): [point dicts]} with every arc edge of the definition and
    every table point once; else CrossingsError naming the file."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as e:
        raise CrossingsError(f"{path}: cannot read: {e}")
    try:
        tol = float(data["tolerance_s"])
        edges = {(e["related"], e["output"], bool(e["output_rises"])): e["points"] for e in data["edges"]}
    except (KeyError, TypeError, ValueError) as e:
        raise CrossingsError(f"{path}: not a crossings file: {e}")
    want = {(e["related"], e["output"], e["output_rises"]) for a in cdef.arcs() for e in a["edges"]}
    if set(edges) != want:
        raise CrossingsError(f"{path}: edges {sorted(edges)} differ from the definition's {sorted(want)}")
    for key, pts in edges.items():
        seen = sorted((p["slew"], p["load"]) for p in pts)
        if seen != [(i, j) for i in range(nslews) for j in range(nloads)]:
            raise CrossingsError(f"{path}: edge {key}: table points {seen[:3]}... are not every point once")
        for p in pts:
            if len(p["first_s"]) != 3 or len(p["last_s"]) != 3:
                raise CrossingsError(f"{path}: edge {key} point {p['slew']},{p['load']}: three thresholds expected")
    return tol, edges


def glitches(point, tol):
    """The point crosses some threshold more than once: its first and last crossing differ."""
    return any(abs(last - first) > tol for first, last in zip(point["first_s"], point["last_s"]))


def glitch_counts(cell, corner, path=None):
    ch = SPEC["characterization"]
    tol, edges = read_crossings(path or crossings_path(cell, corner), cell_def(cell), len(ch["slew_index_ns"]),
                                len(ch["load_index_pf"]))
    out = {}
    for key, pts in edges.items():
        mine = [glitches(p, tol) for p in pts]
        theirs = [bool(p["glitch"]) for p in pts]
        assert mine == theirs, f"{cell} {corner} {key}: the characterizer's glitch flags differ from the recorded times"
        out[key] = (sum(mine), len(pts), [p for p, g in zip(pts, mine) if g])
    return out


# | <cell> | output `<pin>` <rising|falling>, arc from `<pin>`, at `<corner>`: ... | ... | glitches at N of M points ...
GAP_GLITCH = re.compile(r"^\|\s*(\S+)\s*\|\s*output `(\w+)` (rising|falling), arc from `(\w+)`, at `(\w+)`:"
                        r"[^|]*\|[^|]*\|\s*glitches at (\d+) of (\d+) points")


def glitch_gaps(text=None):
    rows = {}
    for ln in (text if text is not None else (REPO / "GAPS.md").read_text()).splitlines():
        m = GAP_GLITCH.match(ln)
        if m:
            cell, out, edge, rel, corner, n, of = m.groups()
            rows[(cell, corner, rel, out, edge == "rising")] = (int(n), int(of))
    return rows


@pytest.fixture(scope="module")
def charred(kit):
    make("char")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ARC_CELLS)
def test_glitching_edges_are_gaps(cell, corner, charred):
    gaps = {k: v for k, v in glitch_gaps().items() if k[0] == cell and k[1] == corner}
    bad = []
    for (rel, out, rises), (n, of, pts) in glitch_counts(cell, corner).items():
        listed = gaps.pop((cell, corner, rel, out, rises), None)
        what = f"{cell} {out} {'rising' if rises else 'falling'} from {rel} at {corner}"
        if n == 0:
            if listed is not None:
                bad.append(f"GAPS.md lists {what} as glitching; it crosses each threshold once at every point now")
        elif listed != (n, of):
            p = pts[0]
            bad.append(f"{what}: crosses a threshold more than once at {n} of {of} table points (first at slew "
                       f"{p['slew']}, load {p['load']}: delay {p['first_delay_ns']:.3f} ns to the first crossing, "
                       f"{p['delay_ns']:.3f} ns to the last); GAPS.md gives {listed}")
    assert not bad and not gaps, bad + [f"GAPS.md row for an edge the cell does not have: {k}" for k in gaps]


def test_gap_reader_sees_a_row():
    row = ("| yokecells__x_1 | output `Q` falling, arc from `R`, at `tt_025C_1v80`: one crossing of each threshold | "
           "every table point | glitches at 3 of 49 points | t |")
    assert glitch_gaps(row) == {("yokecells__x_1", "tt_025C_1v80", "R", "Q", False): (3, 49)}


# ---------------------------------------------------------------- the verdict at its limit
def synthetic(tmp_path, cell, k, step):
    """The cell's tt crossings.json with every point clean but one, whose threshold k's last
    crossing lies `step` tolerances after (or before) its first; its glitch flag set as the
    characterizer would set it."""
    data = json.loads(crossings_path(cell, CORNERS[0]).read_text())
    tol = data["tolerance_s"]
    for e in data["edges"]:
        for p in e["points"]:
            p["last_s"] = list(p["first_s"])
            p["glitch"] = False
    p = data["edges"][0]["points"][0]
    p["last_s"][k] = p["first_s"][k] + step * tol
    p["glitch"] = abs(step) > 1
    path = tmp_path / "crossings.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("k", [0, 1, 2], ids=["lower", "delay", "upper"])
@pytest.mark.parametrize("step,glitch", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)],
                         ids=["later-past", "earlier-past", "later-inside", "earlier-inside"])
def test_one_threshold_at_the_limit(k, step, glitch, charred, tmp_path):
    cell = ARC_CELLS[0]
    counts = glitch_counts(cell, CORNERS[0], synthetic(tmp_path, cell, k, step))
    assert sum(n for n, _, _ in counts.values()) == (1 if glitch else 0)


def test_flag_that_disagrees_is_named(charred, tmp_path):
    """The characterizer's flag must equal the verdict from the recorded times."""
    cell = ARC_CELLS[0]
    path = synthetic(tmp_path, cell, 1, 2.0)
    data = json.loads(path.read_text())
    data["edges"][0]["points"][0]["glitch"] = False
    path.write_text(json.dumps(data))
    with pytest.raises(AssertionError, match="glitch flags differ"):
        glitch_counts(cell, CORNERS[0], path)


@pytest.mark.parametrize("damage", ["missing", "garbled", "edge_gone", "point_gone"])
def test_broken_crossings_file_is_named(damage, charred, tmp_path):
    cell = ARC_CELLS[0]
    path = tmp_path / "crossings.json"
    data = json.loads(crossings_path(cell, CORNERS[0]).read_text())
    if damage == "garbled":
        path.write_text(json.dumps(data)[:-40])
    elif damage == "edge_gone":
        data["edges"].pop()
        path.write_text(json.dumps(data))
    elif damage == "point_gone":
        data["edges"][0]["points"].pop(7)
        path.write_text(json.dumps(data))
    with pytest.raises(CrossingsError, match=re.escape(str(path))):
        glitch_counts(cell, CORNERS[0], path)


# ---------------------------------------------------------------- tests/fixtures/c-sr-last-crossing
FIXTURE = REPO / "tests" / "fixtures" / "c-sr-last-crossing"


def read_stimulus(path):
    """(header names, rows of floats) of the fixture's stimulus table; a bad row names its line."""
    names, rows = None, []
    for n, ln in enumerate(path.read_text().splitlines(), 1):
        if ln.startswith("#"):
            if names is None:
                names = ln[1:].split("(")[0].split()
            continue
        if not ln.strip():
            continue
        try:
            rows.append([float(x) for x in ln.split()])
        except ValueError:
            raise AssertionError(f"{path}:{n}: not a row of numbers: {ln!r}")
        assert len(rows[-1]) == len(names), f"{path}:{n}: {len(rows[-1])} values for {names}"
    return names, rows


def test_fixture_sr_last_crossing(kit, tmp_path):
    """The case of tests/fixtures/c-sr-last-crossing (its README): the latch set, then the related
    pin rising with slew index 3's ramp into 0.5 fF on each output, on the extracted netlist at tt
    in a deck of its own. The Liberty's cell_fall of the pin and related pin its README names, at
    slew index 3 and load index 0, must be the delay to the output's last 50 % crossing within
    5 % or 2 ps (issue 1's re-simulation limit), and where the deck sees the output cross 50 %
    more than once, the characterizer's record marks that point. Cell, corner, pins and the
    stimulus come from the fixture's files; rails by the definition's port roles."""
    import sys
    sys_path = str(REPO / "scripts" / "sim")
    if sys_path not in sys.path:
        sys.path.insert(0, sys_path)
    import liberty
    import ngutil
    readme = (FIXTURE / "README.md").read_text()
    m = re.search(r"^Cell: (\S+), corner (\S+),", readme, re.M)
    pins = re.search(r"cell (\S+), pin (\w+), related_pin (\w+)", readme.replace("\n", " "))
    assert m and pins, f"{FIXTURE / 'README.md'}: no 'Cell: <cell>, corner <corner>,' or 'pin <p>, related_pin <r>'"
    cell, corner = m.groups()
    out_pin, rel_pin = pins.group(2), pins.group(3)
    assert cell in CELLS and corner in CORNERS and pins.group(1) == cell, f"{FIXTURE}: {cell} {corner} not the library's"
    cdef = cell_def(cell)
    make("char")
    names, rows = read_stimulus(FIXTURE / "stimulus.txt")
    assert names[0] == "time_ns" and all(n.endswith("_V") for n in names[1:]), names
    inputs = [n[:-2] for n in names[1:]]
    assert sorted(inputs) == sorted(cdef.inputs) and rel_pin in inputs and out_pin in cdef.outputs, (names, pins.groups())
    c = ngutil.corner(SPEC, corner)
    netlist = BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"
    body, order = ngutil.netlist_text(netlist, cell)
    conn = {p: f"in_{p.lower()}" for p in inputs}
    conn.update({o: f"out_{o.lower()}" for o in cdef.outputs})
    conn.update({p.name: ("vdd" if p.role in ("power", "nwell") else "0") for p in cdef.ports
                 if p.role in ("power", "nwell", "ground", "pwell")})
    srcs = [f"V{k} {conn[p]} 0 pwl(" + " ".join(f"{r[0]}n {r[k + 1]}" for r in rows) + ")"
            for k, p in enumerate(inputs)]
    loads = [f"CL{k} {conn[o]} 0 0.5f" for k, o in enumerate(cdef.outputs)]   # the README's loads
    deck = "\n".join([f"* {FIXTURE.name}", f".lib {ngutil.MODEL_LIB} {c['model']}", body, f".temp {c['temp']}",
                      f"VDD vdd 0 {c['vdd']}", *srcs, ngutil.instance("X1", cell, order, conn, str(netlist)), *loads,
                      f".tran 1p {rows[-1][0]}n 0 2p", ".control", "run",
                      f"wrdata wave.txt v({conn[rel_pin]}) v({conn[out_pin]})", "quit", ".endc", ".end", ""])
    ngutil.run_ngspice(deck, tmp_path, "deck")
    t, (vr, vq) = ngutil.read_wrdata(tmp_path / "wave.txt", 2)
    t = [x * 1e9 for x in t]
    half = c["vdd"] / 2
    t_r = [a + (half - y0) * (b - a) / (y1 - y0) for a, b, y0, y1 in zip(t, t[1:], vr, vr[1:]) if y0 < half <= y1][-1]
    falls = [a + (half - y0) * (b - a) / (y1 - y0) for a, b, y0, y1 in zip(t, t[1:], vq, vq[1:])
             if y0 > half >= y1 and a > t_r]
    assert falls, f"{tmp_path}/deck.spice: {out_pin} never falls after {rel_pin} rises"
    settled = falls[-1] - t_r
    lib = liberty.Library(REPO / "lib" / f"yokecells__{corner}.lib")
    ch = SPEC["characterization"]
    entry = lib.arc_table(cell, out_pin, rel_pin, "cell_fall").at(ch["slew_index_ns"][3], ch["load_index_pf"][0])
    assert abs(entry - settled) <= max(0.05 * settled, 0.002), \
        f"Liberty {rel_pin}->{out_pin} cell_fall at (3, 0) is {entry:.4f} ns; the fixture's deck settles at " \
        f"{settled:.4f} ns ({out_pin} falls through 50 % {len(falls)} times: first {falls[0] - t_r:.4f} ns)"
    data = json.loads(crossings_path(cell, corner).read_text())
    edge = next(e for e in data["edges"] if (e["related"], e["output"], e["output_rises"]) == (rel_pin, out_pin, False))
    point = next(p for p in edge["points"] if (p["slew"], p["load"]) == (3, 0))
    assert point["glitch"] == (len(falls) > 1), (point, falls)
    print(f"Liberty {entry:.4f} ns, deck settles at {settled:.4f} ns, first fall {falls[0] - t_r:.4f} ns, "
          f"{len(falls)} falls")

"""Gates: netgen LVS of the extracted cell against cells/<cell>/<cell>.spice matches uniquely
with no property errors, and the extracted .subckt port order equals the schematic's and the
definition's; the C-only parasitic netlist has the same devices plus capacitors and no
resistors.

Damaged copies, every cell, each with its control: one device's W or L off by just past the
kit set-up's tolerance (x1.1 of it, fails) and just inside it (x0.9, passes), both ways; two
ports swapped on the .subckt line of the reference, of the extracted netlist, or of both alike
(each fails, named by the test id); the copies of tests/fixtures/c-lvs-port-order with the
verdicts of its README."""
import itertools
import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD, REPO, cell_def, make, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import gates  # noqa: E402
import procedures  # noqa: E402  (its reader of MOS device lines and SPICE numbers)

CELLS = gates.repo_cells(REPO)
FIXTURES = REPO / "tests" / "fixtures" / "c-lvs-port-order"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(views, cell):
    text = run_gate("lvs", cell, "lvs.txt")
    assert "match_uniquely=1 bad=[]" in text, text


def devices(path):
    out = []
    for ln in path.read_text().splitlines():
        w = ln.split()
        if w and w[0][0] in "Xx":
            out.append((w[5], tuple(sorted(re.findall(r"\b[wl]=\S+", ln)))))
    return sorted(out)


@pytest.mark.parametrize("cell", CELLS)
def test_pex_netlist(views, cell):
    paths = gates.view_paths(cell, str(BUILD / "cells" / cell))
    ext = BUILD / "cells" / cell / "ext" / f"{cell}.spice"
    pex = BUILD / "cells" / cell / "pex" / f"{cell}.pex.spice"
    assert str(pex) == paths["pex"]
    assert devices(ext) == devices(pex), "pex and LVS netlists have different devices"
    lines = pex.read_text().splitlines()
    caps = [ln for ln in lines if ln[:1] and ln[0] in "Cc"]
    res = [ln for ln in lines if ln[:1] and ln[0] in "Rr"]
    assert caps, f"{pex}: no capacitors (cthresh 0 should keep every one)"
    assert not res, f"{pex}: resistors in a C-only extraction: {res[:3]}"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_catches_property_error(views, cell, tmp_path):
    """netgen still prints "match uniquely" when only a W differs; the gate must fail on the
    property error (one device of the schematic copy 0.1 um wider)."""
    src = (REPO / "cells" / cell / f"{cell}.spice").read_text().splitlines(True)
    k = next(i for i, ln in enumerate(src) if ln[:1] in "Xx" and re.search(r"\bw=", ln))
    w = float(re.search(r"\bw=([0-9.]+)", src[k]).group(1))
    src[k] = re.sub(r"\bw=[0-9.]+", f"w={w + 0.1:.3f}", src[k])
    schem = tmp_path / f"{cell}.spice"
    schem.write_text("".join(src))
    ext = BUILD / "cells" / cell / "ext" / f"{cell}.spice"
    r = gates.lvs(cell, str(tmp_path / "out"), str(schem), netlist=str(ext))
    print(r.text())
    assert not r.ok, r.text()
    # Where netgen still matches the topology the gate must fail on the property error. (In a
    # mirror-symmetric cell netgen may instead pair the halves the other way round and report a
    # pin mismatch: the gate fails either way.)
    if r.data["match"]:
        assert "Property errors" in r.data["bad"], r.text()


# ----------------------------------------------------------------------------- helpers
def ext_netlist(cell):
    return BUILD / "cells" / cell / "ext" / f"{cell}.spice"


def run_lvs(cell, schematic, tmp_path, tag, netlist=None):
    """The LVS gate on (netlist, default the cell's extracted one) against `schematic`, in a run
    folder of its own."""
    r = gates.lvs(cell, str(tmp_path / tag), str(schematic), netlist=str(netlist or ext_netlist(cell)),
                  rundir=str(tmp_path / tag / "lvs"))
    print(r.text())
    return r


@pytest.fixture(scope="module")
def control(views, tmp_path_factory):
    """control(cell): the undamaged cell's LVS (once per cell), which must pass with the kit's
    tolerances read."""
    done = {}

    def get(cell):
        if cell not in done:
            r = run_lvs(cell, cell_def(cell).schematic, tmp_path_factory.mktemp("control"), cell)
            assert r.ok, r.text()
            assert r.data["tolerance"], f"no property tolerance read from {gates.netgen_setup()}:\n{r.text()}"
            done[cell] = r
        return done[cell]
    return get


def scaled_copy(cell, prop, factor, path):
    """The hand schematic with `prop` (w or l) of its first MOS device scaled by `factor`,
    together with every device netgen merges with it (parallel: same model, gate, bulk,
    source/drain pair and L), so that the merged device is off by `factor` too. Returns
    ([device names], model)."""
    c = cell_def(cell)
    lines = c.schematic.read_text().splitlines()
    devs = procedures._devices(lines, c)
    assert devs, f"{c.schematic}: no MOS device"

    def key(d):
        return (d[5], d[2], d[4], frozenset((d[1], d[3])), procedures._num(d[6]["l"]))
    first = devs[min(devs)]
    group = [k for k, d in devs.items() if key(d) == key(first)]
    for k in group:
        t = lines[k].split()
        for i, x in enumerate(t):
            name, _, v = x.partition("=")
            if name == prop:
                t[i] = f"{prop}={procedures._num(v) * factor:.6g}"
        lines[k] = " ".join(t)
    path.write_text("\n".join(lines) + "\n")
    return [devs[k][0] for k in group], first[5]


def swapped_copy(src, cell, a, b, path):
    """A copy of a netlist with ports a and b swapped on `cell`'s .subckt line (one line)."""
    lines = src.read_text().splitlines()
    k = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell]]
    assert len(k) == 1, f"{src}: {len(k)} .subckt {cell} lines"
    assert not (k[0] + 1 < len(lines) and lines[k[0] + 1].startswith("+")), f"{src}: .subckt line continues"
    t = lines[k[0]].split()
    i, j = t.index(a), t.index(b)
    t[i], t[j] = t[j], t[i]
    lines[k[0]] = " ".join(t)
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------- W and L tolerance
# (prop, sign, side): side "past" is the tolerance x1.1 (must fail), "inside" x0.9 (must pass)
TOL_CASES = [pytest.param(c, prop, sign, side, id=f"{c}-{prop}-{'up' if sign > 0 else 'down'}-{side}")
             for c in CELLS for prop in ("w", "l") for sign in (1, -1) for side in ("past", "inside")]
TOL_SIDE = {"past": 1.1, "inside": 0.9}


@pytest.mark.parametrize("cell,prop,sign,side", TOL_CASES)
def test_lvs_tolerance(control, cell, prop, sign, side, tmp_path):
    """One device's W or L (with the fingers netgen merges it with) off by x1.1 the tolerance the
    kit's netgen set-up gives its model must fail on the property error; off by x0.9 it must pass."""
    ctl = control(cell)
    schem = tmp_path / f"{cell}.spice"
    names, model = scaled_copy(cell, prop, 1.0, schem)
    tol = ctl.data["tolerance"].get(model, {}).get(prop)
    assert tol, f"{gates.netgen_setup()}: no {prop} tolerance for {model}: {ctl.data['tolerance']}"
    factor = 1 + sign * tol * TOL_SIDE[side]
    scaled_copy(cell, prop, factor, schem)
    print(f"{cell}: {' '.join(names)} ({model}) {prop} x{factor:.5f} (tolerance {tol:g})")
    r = run_lvs(cell, schem, tmp_path, "damaged")
    assert not [p for p in r.problems if p.startswith("port order")], r.text()
    if side == "inside":
        assert r.ok, f"{prop} x{factor:.5f} is inside the tolerance {tol:g}:\n{r.text()}"
    else:
        assert not r.ok, f"LVS passed {prop} x{factor:.5f}, past the tolerance {tol:g}"
        # (in a mirror-symmetric cell netgen may also pair the halves the other way round and
        # fail pin matching besides)
        assert "Property errors" in r.data["bad"], r.text()


# ----------------------------------------------------------------------------- port order
def swap_pairs(cell):
    """Pairs of the definition's ports to swap: each with the next, the first with the last,
    power with ground, and every two inputs and every two outputs."""
    c = cell_def(cell)
    names = [p.name for p in c.ports]
    pairs = {tuple(names[i:i + 2]) for i in range(len(names) - 1)}
    pairs.add((names[0], names[-1]))
    pairs.add((c.role_pin("power"), c.role_pin("ground")))
    for group in (c.inputs, c.outputs):
        pairs |= set(itertools.combinations(group, 2))
    return sorted({tuple(sorted(p, key=names.index)) for p in pairs}, key=lambda p: [names.index(x) for x in p])


SWAP_CASES = [pytest.param(c, side, a, b, id=f"{c}-{side}-{a}-{b}")
              for c in CELLS for a, b in swap_pairs(c) for side in ("reference", "extracted", "both")]


@pytest.mark.parametrize("cell,side,a,b", SWAP_CASES)
def test_lvs_catches_port_swap(control, cell, side, a, b, tmp_path):
    """Two ports swapped on the .subckt line of the reference, of the extracted netlist, or of
    both alike: netgen still matches (it pairs pins by name), the gate fails on the port order
    and names the view that differs with both orders."""
    control(cell)
    schem, ext = cell_def(cell).schematic, ext_netlist(cell)
    if side in ("reference", "both"):
        schem = swapped_copy(schem, cell, a, b, tmp_path / f"{cell}.spice")
    if side in ("extracted", "both"):
        ext = swapped_copy(ext, cell, a, b, tmp_path / f"{cell}.ext.spice")
    r = run_lvs(cell, schem, tmp_path, "damaged", netlist=ext)
    assert not r.ok, f"LVS passed {a} and {b} swapped on the {side} .subckt line"
    assert r.data["match"] and not r.data["bad"], f"netgen itself no longer matches:\n{r.text()}"
    odd = "definition" if side == "both" else side
    names = [p.name for p in cell_def(cell).ports]
    swapped = [b if x == a else a if x == b else x for x in names]
    hits = [p for p in r.problems if p.startswith("port order") and f"{odd} (" in p
            and " ".join(swapped) in p and " ".join(names) in p]
    assert len(hits) == 2, f"expected two port-order problems naming the {odd} view:\n{r.text()}"


# ----------------------------------------------------------------------------- fixtures
def fixture_rows():
    """(file, damage, verdict) of each row of the fixtures' README table."""
    rows = []
    for ln in (FIXTURES / "README.md").read_text().splitlines():
        f = [x.strip() for x in ln.strip().strip("|").split("|")] if ln.startswith("|") else []
        if len(f) == 3 and f[0].endswith(".spice"):
            rows.append(tuple(f))
    return rows


FIXTURE_ROWS = fixture_rows()


def test_fixture_table_covers_every_file():
    files = sorted(p.name for p in FIXTURES.glob("*.spice"))
    assert files and sorted(r[0] for r in FIXTURE_ROWS) == files, (files, FIXTURE_ROWS)
    assert all(r[2] in ("fail", "pass") for r in FIXTURE_ROWS), FIXTURE_ROWS


@pytest.mark.parametrize("name,damage,verdict", [pytest.param(*r, id=r[0]) for r in FIXTURE_ROWS])
def test_lvs_fixture(views, name, damage, verdict, tmp_path):
    """Each copy of tests/fixtures/c-lvs-port-order against the cell's extracted netlist gets
    its README's verdict. The copy must still differ from the committed schematic in its one
    damaged line (else the schematic has changed since and the fixture is stale)."""
    cell = name.split(".")[0]
    assert cell in CELLS, f"{name}: no library cell {cell}"
    mine = cell_def(cell).schematic.read_text().splitlines()
    theirs = (FIXTURES / name).read_text().splitlines()
    diff = [k for k, (x, y) in enumerate(zip(mine, theirs)) if x != y]
    assert len(mine) == len(theirs) and len(diff) == 1, \
        f"{name} no longer differs from {cell_def(cell).schematic} by its damage alone ({damage}): lines {diff}"
    r = run_lvs(cell, FIXTURES / name, tmp_path, "fixture")
    assert r.ok == (verdict == "pass"), f"{name} ({damage}): LVS must {verdict}:\n{r.text()}"


# ----------------------------------------------------------------------------- missing or garbled input
@pytest.mark.parametrize("cell", CELLS)
def test_lvs_fails_on_missing_or_garbled_input(views, cell, tmp_path):
    """A missing schematic or definition, a netlist without the cell's .subckt, one with a port
    dropped from it, and a definition of another cell each fail, naming the file."""
    c = cell_def(cell)
    ext = ext_netlist(cell)
    r = run_lvs(cell, tmp_path / "none.spice", tmp_path, "noschem")
    assert not r.ok and any("none.spice" in p for p in r.problems), r.text()
    r = gates.lvs(cell, str(tmp_path / "nodef"), str(c.schematic), netlist=str(ext),
                  definition=str(tmp_path / "none.yaml"))
    assert not r.ok and any("none.yaml" in p for p in r.problems), r.text()
    other = tmp_path / "other.spice"
    other.write_text(c.schematic.read_text().replace(f".subckt {cell} ", ".subckt yc_other "))
    r = run_lvs(cell, other, tmp_path, "other")
    assert not r.ok and any("other.spice" in p and "no .subckt" in p for p in r.problems), r.text()
    short = tmp_path / "short.spice"
    lines = ext.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", cell])
    lines[k] = lines[k].rsplit(" ", 1)[0]
    short.write_text("\n".join(lines) + "\n")
    r = run_lvs(cell, c.schematic, tmp_path, "short", netlist=short)
    assert not r.ok and any(p.startswith("port order") for p in r.problems), r.text()
    another = next((x for x in CELLS if x != cell), None)
    if another:
        r = gates.lvs(cell, str(tmp_path / "wrongdef"), str(c.schematic), netlist=str(ext),
                      definition=str(cell_def(another).path))
        assert not r.ok and any(f"defines {another}" in p for p in r.problems), r.text()


def test_tolerance_file_garbled(tmp_path):
    bad = tmp_path / "tolerances.txt"
    bad.write_text("circuit1 sky130_fd_pr__nfet_01v8 w 0.01\ncircuit2 sky130_fd_pr__nfet_01v8 w\n")
    with pytest.raises(RuntimeError, match=r"tolerances.txt:2:"):
        gates.read_tolerances(str(bad))
    with pytest.raises(RuntimeError, match="cannot read"):
        gates.read_tolerances(str(tmp_path / "none.txt"))


def test_lvs_without_netgen_fails(views, tmp_path):
    """With no netgen on PATH the gate's command exits 1 (no report is no pass); with it, the same
    command on the same copy passes."""
    cell = CELLS[0]
    out = tmp_path / "out"
    (out / "ext").mkdir(parents=True)
    (out / "ext" / f"{cell}.spice").write_text(ext_netlist(cell).read_text())
    args = [sys.executable, str(REPO / "scripts" / "signoff" / "gates.py"), "lvs", cell, "unused.mag", str(out),
            str(cell_def(cell).schematic), str(cell_def(cell).path)]
    p = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       env=dict(os.environ, PATH=str(tmp_path)))
    print(p.stdout)
    assert p.returncode == 1 and "netgen" in p.stdout, p.stdout
    p = subprocess.run(args, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0 and p.stdout.rstrip().endswith("PASS"), p.stdout

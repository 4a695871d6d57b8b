"""Gates: netgen LVS of the extracted cell against cells/<cell>/<cell>.spice matches uniquely
with no property errors; the C-only parasitic netlist has the same devices plus capacitors
and no resistors."""
import re
import sys

import pytest

from conftest import BUILD, REPO, make, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CELLS = gates.repo_cells(REPO)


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

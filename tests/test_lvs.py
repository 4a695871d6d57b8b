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

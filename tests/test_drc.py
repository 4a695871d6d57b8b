"""Gates: Magic drc(full) and the kit's KLayout deck report 0 on every cell placed between
kit taps and in a two-row abutment array (upper row flipped, kit neighbours), and the cell
GDS carries areaid.standardc 81/4.  Run through the make targets; results are in
build/cells/<cell>/signoff/{drc_magic,drc_klayout}.txt."""
import sys

import pytest

from conftest import BUILD, REPO, make, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CELLS = gates.repo_cells(REPO)



@pytest.mark.parametrize("cell", CELLS)
def test_drc_magic(views, cell):
    text = run_gate("drc-magic", cell, "drc_magic.txt")
    assert "sandwich count=0 boxes=0" in text and "array count=0 boxes=0" in text, text


@pytest.mark.parametrize("cell", CELLS)
def test_drc_klayout(views, cell):
    text = run_gate("drc-klayout", cell, "drc_klayout.txt")
    assert "sandwich items=0" in text and "array items=0" in text, text
    assert "81/4 (1," in text, text

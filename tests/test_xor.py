"""Gate: our cell is no copy of a kit cell.  diff, poly, li1 and met1 are XORed against every
kit cell of the same width (and same bbox); at least one layer must differ for each.
Controls: a kit cell against the kit is equal to itself (the XOR can see equality), and a
kit cell's .mag written to GDS by our own Magic path is found equal to the kit original."""
import shutil
import sys

import pytest

from conftest import BUILD, KIT, REPO, make, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CELLS = gates.repo_cells(REPO)
CONTROL = "sky130_fd_sc_hd__inv_1"


@pytest.mark.parametrize("cell", CELLS)
def test_xor_differs_from_kit(views, cell):
    text = run_gate("xor", cell, "xor.txt")
    assert "equal=0 []" in text, text


def test_xor_control_kit_cell_equals_itself(kit):
    same = gates.xor_control(str(BUILD / "xor_control" / "self"), CONTROL)
    assert same == [CONTROL]


def test_xor_control_copied_kit_cell_is_caught(kit):
    """A kit .mag passed through our GDS view must be flagged as a kit copy."""
    out = BUILD / "xor_control" / "copy"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    src = KIT / "libs.ref" / "sky130_fd_sc_hd" / "mag" / f"{CONTROL}.mag"
    # Drop the GDS_* pointers so Magic draws the GDS itself instead of copying the kit's.
    text = "".join(ln for ln in src.read_text().splitlines(True)
                   if not ln.startswith(("string GDS_FILE", "string GDS_START", "string GDS_END")))
    mag = out / f"{CONTROL}.mag"
    mag.write_text(text)
    r = gates.views(CONTROL, str(mag), str(out / "views"), modes=("gds",))
    assert r.ok, r.text()
    x = gates.xor(CONTROL, str(out / "views"))
    print(x.text())
    assert not x.ok and CONTROL in x.text()

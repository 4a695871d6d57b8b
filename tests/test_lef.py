"""Gates: the cell LEF is in kit form (CLASS CORE, SITE unithd, SYMMETRY X Y R90, signal pins
on li1, VPWR/VGND met1 abutment, VPB nwell, VNB pwell), every pin RECT lies on its own
net's shape in the .mag, every li1 signal pin holds an mcon landing on a usable y-track,
and the committed lib/yokecells.lef equals the regenerated build/lib/yokecells.lef
(`make lib-lef-update` refreshes it)."""
import sys

import pytest

from conftest import BUILD, REPO, make, run_gate

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
import gates  # noqa: E402

CELLS = gates.repo_cells(REPO)


@pytest.mark.parametrize("cell", CELLS)
def test_lef_pins(views, cell):
    run_gate("lef-check", cell, "lef.txt")


def test_lib_lef_committed(views):
    p = make("lib-lef-check", check=False)
    print(p.stdout)
    assert p.returncode == 0, p.stdout[-3000:]


def test_lib_lef_has_every_cell(views):
    import lefcheck
    macros = lefcheck.parse_lef(str(BUILD / "lib" / "yokecells.lef"))
    assert sorted(macros) == CELLS
    assert (BUILD / "lib" / "yokecells.lef").read_text().count("VERSION ") == 1


def test_lib_lef_check_catches_a_change(views, tmp_path):
    """The committed-vs-regenerated LEF comparison fails on one coordinate moved by 0.005 um."""
    built = BUILD / "lib" / "yokecells.lef"
    lines = built.read_text().splitlines(True)
    k = next(i for i, ln in enumerate(lines) if ln.strip().startswith("RECT "))
    w = lines[k].split()
    w[1] = f"{float(w[1]) + 0.005:.3f}"
    lines[k] = "      " + " ".join(w) + "\n"
    bad = tmp_path / "yokecells.lef"
    bad.write_text("".join(lines))
    assert gates.lib_lef_check(str(built), str(built)).ok
    r = gates.lib_lef_check(str(bad), str(built))
    print(r.text())
    assert not r.ok and f"{bad}:{k + 1} differs" in r.text(), r.text()

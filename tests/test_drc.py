"""Gates: Magic drc(full) and the kit's KLayout deck report 0 on every cell placed between
kit taps and in a two-row abutment array (upper row flipped, kit neighbours), and the cell
GDS carries areaid.standardc 81/4.  Run through the make targets; results are in
build/cells/<cell>/signoff/{drc_magic,drc_klayout}.txt."""
import os
import subprocess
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
    # The deck checks nothing unless switched on: each layout's report must list FEOL (poly.1a,
    # li.3), BEOL (m1.1, m5.1) and off-grid rules among the categories it evaluated.
    for layout in gates.LAYOUTS:
        db = BUILD / "cells" / cell / "drc_klayout" / layout / f"{layout}.lyrdb"
        cats = gates.lyrdb_categories(db)
        for rule in ("poly.1a", "li.3", "m1.1", "m5.1", "poly_OFFGRID"):
            assert rule in cats, f"{db}: rule {rule} was not evaluated"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_klayout_catches_missing_81_4(views, cell, tmp_path):
    """A cell GDS without areaid.standardc 81/4 (both DRC decks still pass) fails the gate."""
    src = BUILD / "cells" / cell / f"{cell}.gds"
    gds = tmp_path / f"{cell}.gds"
    script = ("import klayout.db as db\n"
              f"ly = db.Layout(); ly.read({str(src)!r})\n"
              "li = ly.find_layer(81, 4)\n"
              "assert li is not None, 'no 81/4 to remove'\n"
              "ly.clear_layer(li)\n"
              f"ly.write({str(gds)!r})\n")
    p = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), "-c", script],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    mag = BUILD / "cells" / cell / f"{cell}.mag"
    r = gates.drc_klayout(cell, str(mag), str(tmp_path / "out"), gds=str(gds))
    print(r.text())
    assert not r.ok and any("no areaid.standardc 81/4" in p for p in r.problems), r.text()


@pytest.mark.parametrize("cell", CELLS)
def test_views_bad_mag_names_file_and_line(views, cell, tmp_path):
    """A broken .mag line stops every view with file:line, and no view file is written."""
    src = (BUILD / "cells" / cell / f"{cell}.mag").read_text().splitlines(True)
    k = next(i for i, ln in enumerate(src) if ln.startswith("rect "))
    src[k] = "rect 1 2 x 4\n"
    bad = tmp_path / f"{cell}.mag"
    bad.write_text("".join(src))
    out = tmp_path / "out"
    r = gates.views(cell, str(bad), str(out))
    print(r.text())
    assert not r.ok and len(r.problems) == 4
    assert all(f"{bad}:{k + 1}:" in p for p in r.problems), r.text()
    assert not out.exists() or not [f for f in out.rglob("*") if f.is_file()]

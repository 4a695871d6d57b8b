"""Gate: the current release's items (spec/release.yaml, from issue 1) are built, or GAPS.md says
why not; README.md says what the library holds and lacks (scripts/docs/release.py).

Both ways: an item or a cell's view that is not built needs its GAPS.md row with a reason, a
row for a built item must go, and README.md's lists follow cells/ and GAPS.md. Each check is
also run on a scratch copy of the files it reads, damaged one way at a time, which it must
catch; a garbled input is an error naming its file and line, never a pass.
"""
import re
import shutil
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts" / "docs"))
import release  # noqa: E402

DATA = release.load(REPO)
CURRENT = DATA["current"]
ITEMS = DATA["releases"][CURRENT]
_, STATUS = release.status(REPO)
DUE = [i for i, _, b in STATUS if not b]
BUILT_ITEMS = [it for it in ITEMS if release.built(it, REPO)]
MISSING_ITEMS = [it for it in ITEMS if not release.built(it, REPO)]
CELLS = release.library_cells(REPO)


def test_release_agrees():
    errors = release.check(REPO)
    assert not errors, "\n".join(errors)


def test_release_one_has_five_central_cells():
    """Issue 1 names five central cells of release 1; the data says which they are."""
    central = [it for it in DATA["releases"][1] if it.get("central")]
    assert len(central) == 5 and all(it["kind"] == "cell" for it in central), [it["id"] for it in central]


def test_every_library_cell_is_a_release_item():
    """Every folder of cells/ is what some item of a release is built by."""
    for cell in CELLS:
        assert any(it["built_by"].get("path") and
                   (REPO / "cells" / cell).resolve() in [p.resolve() for p in REPO.glob(it["built_by"]["path"])]
                   for items in DATA["releases"].values() for it in items), f"cells/{cell} is no item of spec/release.yaml"


@pytest.fixture
def scratch(tmp_path):
    """A copy of every file the check reads."""
    root = tmp_path / "repo"
    for d in ("spec", "cells", "lib", "reports", "flow/block"):
        shutil.copytree(REPO / d, root / d)
    for f in ("GAPS.md", "README.md"):
        shutil.copy(REPO / f, root / f)
    assert release.check(root) == [], "the scratch copy itself must pass"
    return root


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) >= 1, f"{path}: {old!r} not found"
    path.write_text(text.replace(old, new, count))


def gap_line(root, item_id):
    for ln in (root / "GAPS.md").read_text().splitlines():
        if ln.startswith(f"| `{item_id}` |"):
            return ln
    raise AssertionError(f"no GAPS.md row for {item_id}")


def errors_of(root):
    errs = release.check(root)
    assert errs, "the damage was not caught"
    return errs


@pytest.mark.parametrize("which", ["first", "last"])
def test_missing_item_without_row_fails(scratch, which):
    """An item not built whose GAPS.md row is dropped fails, naming it."""
    it = (MISSING_ITEMS[0] if which == "first" else MISSING_ITEMS[-1])
    edit(scratch / "GAPS.md", gap_line(scratch, it["id"]) + "\n", "")
    errs = errors_of(scratch)
    assert any(f"{it['id']} ({it['what']}) is not built and has no row" in e for e in errs), errs


def test_built_item_with_row_fails(scratch):
    """A row for an item that is built must go."""
    it = BUILT_ITEMS[0]
    row = f"| `{it['id']}` | {it['what']} | not started: a stale row left behind |\n"
    edit(scratch / "GAPS.md", "|---|---|---|\n", "|---|---|---|\n" + row)
    errs = errors_of(scratch)
    assert any(re.search(rf"GAPS\.md:\d+: {re.escape(it['id'])} is built: remove its row", e) for e in errs), errs


def test_item_built_later_makes_its_row_stale(scratch):
    """Building a missing cell (its folder appears) makes its GAPS.md row stale, and the README's
    lists wrong, until both follow."""
    it = next(i for i in MISSING_ITEMS if i["kind"] == "cell" and "*" not in i["built_by"]["path"])
    folder = scratch / it["built_by"]["path"]
    shutil.copytree(scratch / "cells" / CELLS[0], folder)
    errs = errors_of(scratch)
    assert any(f"{it['id']} is built: remove its row" in e for e in errs), errs
    assert any(f"the library holds {folder.name}" in e for e in errs), errs


def test_yaml_item_built_later_makes_its_row_stale(scratch):
    """An item built by a YAML key (a block's part) is built once the key is there."""
    it = next(i for i in MISSING_ITEMS if "yaml" in i["built_by"])
    path = scratch / it["built_by"]["yaml"]
    path.write_text(path.read_text() + f"\n{it['built_by']['key']}: [x]\n")
    errs = errors_of(scratch)
    assert any(f"{it['id']} is built: remove its row" in e for e in errs), errs


def test_removed_cell_fails(scratch):
    """A built central cell removed from cells/: no GAPS.md row says so, and the README lists it."""
    it = next(i for i in BUILT_ITEMS if i["kind"] == "cell" and i.get("central"))
    shutil.rmtree(scratch / it["built_by"]["path"])
    errs = errors_of(scratch)
    assert any(f"{it['id']} ({it['what']}) is not built and has no row" in e for e in errs), errs
    assert any(re.search(rf"README\.md:\d+: {re.escape(it['id'])} is listed as held", e) for e in errs), errs


@pytest.mark.parametrize("view", [v["id"] for v in DATA["views"]])
def test_missing_view_fails(scratch, view):
    """A library cell without one of its views (LEF macro, Liberty cell at a corner, Verilog
    module, datasheet) needs a GAPS.md row `<cell>:<view>`."""
    cell = CELLS[-1]
    v = next(x for x in DATA["views"] if x["id"] == view)
    if v["holds"] == "file":
        (scratch / v["file"].replace("{cell}", cell)).unlink()
    else:
        f = v["file"].replace("{corner}", release.corners(scratch)[-1])
        edit(scratch / f, f"{cell}", f"{cell}_renamed", count=-1)
    errs = errors_of(scratch)
    assert any(f"{cell}:{view} ({v['what']} of {cell}) is not built and has no row" in e for e in errs), errs


@pytest.mark.parametrize("words,passes", [(2, False), (3, True)])
def test_reason_needs_words(scratch, words, passes):
    """A row's reason is at least three words: two fail, three pass."""
    it = MISSING_ITEMS[0]
    row = gap_line(scratch, it["id"])
    edit(scratch / "GAPS.md", row, f"| `{it['id']}` | {it['what']} | {' '.join(['why'] * words)} |")
    errs = release.check(scratch)
    assert (errs == []) == passes, errs
    if not passes:
        assert any(f"{it['id']}: no reason given" in e for e in errs), errs


@pytest.mark.parametrize("damage,why", [
    ("unknown", "is no item of release"),
    ("what", "spec/release.yaml says"),
    ("twice", "listed twice"),
    ("garbled", "cannot read this row"),
    ("no_section", "no section '## Release"),
    ("no_file", "cannot read"),
])
def test_bad_gaps_fails(scratch, damage, why):
    it = MISSING_ITEMS[0]
    row = gap_line(scratch, it["id"])
    g = scratch / "GAPS.md"
    if damage == "unknown":
        edit(g, row, row + "\n| `no_such_item` | a thing | not started: no reason at all |")
    elif damage == "what":
        edit(g, row, row.replace(f"| {it['what']} |", "| something else |"))
    elif damage == "twice":
        edit(g, row, row + "\n" + row)
    elif damage == "garbled":
        edit(g, row, row.replace("`", "", 2))
    elif damage == "no_section":
        edit(g, f"## {release.gaps_title(CURRENT)}", "## Something else")
    else:
        g.unlink()
    errs = errors_of(scratch)
    assert any(why in e for e in errs), errs


@pytest.mark.parametrize("damage", ["cell_dropped", "cell_added", "missing_dropped", "missing_added", "no_section"])
def test_bad_readme_fails(scratch, damage):
    """README.md's table of held cells and list of missing items follow cells/ and GAPS.md."""
    r = scratch / "README.md"
    text = r.read_text()
    cell = CELLS[0]
    if damage == "cell_dropped":
        r.write_text(re.sub(rf"^\| `{cell}` \|.*\n", "", text, flags=re.M))
        want = f"the library holds {cell}"
    elif damage == "cell_added":
        edit(r, f"| `{cell}` |", f"| `{cell}x` | a cell that is not there |\n| `{cell}` |")
        want = f"{cell}x is listed as held"
    elif damage == "missing_dropped":
        due = DUE[-1]
        r.write_text(re.sub(rf"^- `{re.escape(due)}`:.*\n", "", text, flags=re.M))
        want = f"GAPS.md lists {due} as not yet built"
    elif damage == "missing_added":
        r.write_text(text.replace("\n- `", "\n- `not_an_item`: nothing\n- `", 1))
        want = "not_an_item is listed as not yet built"
    else:
        edit(r, f"## {release.README_SECTION}", "## Contents")
        want = "no section"
    errs = errors_of(scratch)
    assert any(want in e for e in errs), errs


@pytest.mark.parametrize("damage,why", [
    ("syntax", "not valid YAML"),
    ("unknown_key", "unknown key 'colour'"),
    ("dup_id", "given twice"),
    ("no_built_by", "missing 'built_by'"),
    ("bad_kind", "is none of"),
    ("bad_current", "is not one of 'releases'"),
    ("escape", "must stay inside the repository"),
    ("bad_holds", "holds 'x'"),
])
def test_bad_release_yaml_fails(scratch, damage, why):
    """A garbled spec/release.yaml is an error naming the file and line."""
    y = scratch / "spec" / "release.yaml"
    it = ITEMS[0]
    first = f"- {{id: {it['id']},"
    if damage == "syntax":
        edit(y, "releases:", "releases: [")
    elif damage == "unknown_key":
        edit(y, first, f"- {{colour: red, id: {it['id']},")
    elif damage == "dup_id":
        edit(y, f"id: {ITEMS[1]['id']},", f"id: {it['id']},")
    elif damage == "no_built_by":
        text = y.read_text()
        y.write_text(re.sub(r",\s*built_by: \{[^}]*\}\}", "}", text, count=1))
    elif damage == "bad_kind":
        edit(y, "kind: cell", "kind: gadget")
    elif damage == "bad_current":
        edit(y, f"current: {CURRENT}", "current: 99")
    elif damage == "escape":
        edit(y, "{path: cells/", "{path: ../cells/")
    else:
        edit(y, "holds: lef_macro", "holds: x")
    errs = errors_of(scratch)
    assert len(errs) == 1 and re.match(rf"{re.escape(str(y))}:\d+: ", errs[0]) and why in errs[0], errs


def test_garbled_view_file_fails(scratch):
    """A Liberty file the reader cannot read is an error naming it, never a pass."""
    f = scratch / DATA["views"][1]["file"].replace("{corner}", release.corners(scratch)[0])
    text = f.read_text()
    f.write_text(text[:len(text) // 2])  # cut off mid-group
    errs = errors_of(scratch)
    assert len(errs) == 1 and str(f) in errs[0], errs


def test_rows_command_prints_the_due_rows():
    p = subprocess.run([sys.executable, str(REPO / "scripts" / "docs" / "release.py"), "rows"], cwd=REPO,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0
    ids = [re.match(r"\| `([^`]+)` \|", ln).group(1) for ln in p.stdout.splitlines()]
    assert ids == DUE

"""Gate: every figure README.md and docs/*.md state is the one its source holds.

A figure is a marker, a link to the committed file it comes from with the entry in the link's
title (scripts/docs/docfigures.py); each is read with the project's readers and must be the source
value rounded to the figure's own digits. A number with a measured unit that is not a marker
(outside code) fails. Every check is also run on damaged copies of the text, which it must
catch: a figure one digit off either way, a missing file or entry, a wrong unit, an unmarked
figure, a hand-typed YAML entry shown as a measured figure, and the rounding limit itself (just
inside passes, just past fails).
"""
import decimal
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import REPO

sys.path.insert(0, str(REPO / "scripts" / "docs"))
import docfigures as figures  # noqa: E402

DOCS = figures.docs(REPO)
_FILES = []


def files():
    """The committed files (git ls-files), read once, when the first test needs them (not at
    collection, which also runs in copies of the sources that are no git repository)."""
    if not _FILES:
        _FILES.append(figures.tracked(REPO))
    return _FILES[0]
CASES = REPO / "tests" / "cases" / "docs"
CASE_DOC = CASES / "case_doc.md"


def rel(p):
    return str(p.relative_to(REPO))


def check(path, text=None):
    text = path.read_text() if text is None else text
    return figures.check_text(text, rel(path), path.parent, REPO, files())


def all_markers():
    out = []
    for d in DOCS + [CASE_DOC]:
        for i, mk in enumerate(figures.markers(d.read_text(), rel(d))):
            out.append(pytest.param(d, i, id=f"{d.name}-{mk.line}-{i}"))
    return out


@pytest.mark.parametrize("doc", DOCS + [CASE_DOC], ids=lambda p: rel(p))
def test_figures_name_their_source(doc):
    errors = check(doc)
    assert not errors, "\n".join(errors)


def test_docs_hold_markers():
    """The gate is not vacuous: the docs' figures are markers, and each reads a value."""
    n = 0
    for d in DOCS:
        for mk in figures.markers(d.read_text(), rel(d)):
            figures.source_value(mk, d.parent, REPO, files())
            n += 1
    assert n >= 10, f"only {n} markers in README.md and docs/"


def bump(mk, steps):
    """The marker's text with its figure moved by `steps` units of its last digit."""
    fm = figures.FIGURE.match(mk.text.strip())
    num = decimal.Decimal(fm.group(2))
    new = num + decimal.Decimal(steps).scaleb(num.as_tuple().exponent)
    return mk.text.replace(fm.group(2), f"{new:f}" if "e" not in fm.group(2).lower() else f"{new:e}", 1)


@pytest.mark.parametrize("doc,index", all_markers())
@pytest.mark.parametrize("steps", [1, -1])
def test_figure_one_digit_off_fails(doc, index, steps):
    """Each marker's figure moved by one unit of its last digit, up or down, must fail, naming
    the document and line."""
    text = doc.read_text()
    mk = figures.markers(text, rel(doc))[index]
    damaged = text[:mk.start + 1] + bump(mk, steps) + text[mk.start + 1 + len(mk.text):]
    errors = check(doc, damaged)
    assert any(e.startswith(f"{rel(doc)}:{mk.line}:") for e in errors), errors


def limit_case(tmp_path, value, figure):
    (tmp_path / "v.yaml").write_text(f"x_ns: {value!r}\n")
    text = f"[`{figure} ns`](v.yaml \"x_ns\")\n"
    return figures.check_text(text, "t.md", tmp_path, tmp_path, {(tmp_path / "v.yaml").resolve()})


@pytest.mark.parametrize("value,passes", [
    (1.000049, True), (1.000051, False),      # above: 0.49 / 0.51 of the last digit
    (0.999951, True), (0.999949, False),      # below
])
def test_rounding_limit(tmp_path, value, passes):
    """A figure stands for its value +- half a unit of its last digit: just inside passes, just
    past fails, on each side."""
    errors = limit_case(tmp_path, value, "1.0000")
    assert (errors == []) == passes, errors


def test_min_max_mean_are_not_swapped():
    """min and max of leakage states given in both orders (case_up ascending, case_down
    descending): a figure naming the other end fails."""
    text = CASE_DOC.read_text()
    for cell in ("case_up", "case_down"):
        for agg, wrong in (("min", "3.75"), ("max", "1.25")):
            t = text + f'\n[{wrong} pW](case.lib "cell({cell})/leakage_power/value/{agg}")\n'
            errors = check(CASE_DOC, t)
            assert len(errors) == 1 and "gives" in errors[0], errors


@pytest.mark.parametrize("marker,why", [
    ('[1.0 ns](nothere.lib "cell(case_up)/area")', "not a committed file"),
    ('[1.0 ns](../../../build/lib/x.lib "cell(x)/area")', "not a committed file"),
    ('[1.0 ns](/etc/passwd "x")', "outside the repository"),
    ('[4.5 um2](case.lib "cell(no_such_cell)/area")', "no group"),
    ('[4.5 um2](case.lib "cell(case_up)/no_such_attr")', "no unit this reader knows"),
    ('[1.5 fF](case.lib "cell(case_up)/pin(Z)/capacitance")', "no group"),
    ('[20 ps](case.lib "cell(case_up)/pin(Y)/timing[related_pin=A]/cell_rise[5,5]")', "no entry"),
    ('[20 ps](case.lib "cell(case_up)/pin(Y)/timing[related_pin=A]/cell_rise")', "add min, max or mean"),
    ('[2.50 ns](case.lib "cell(case_up)/cell_leakage_power")', "is a time"),
    ('[2.50](case.lib "cell(case_up)/cell_leakage_power")', "has no unit"),
    ('[10 ns](case.yaml "timing.no_key")', "no key"),
    ('[10 ns](case.yaml "timing.slews_ns[9]")', "no item"),
    ('[7 ns](case.yaml "count")', "no known unit"),
    ('[0.349 ns](case_table.md "Figures[figure=nothing,corner=tt]/value")', "0 rows match"),
    ('[0.349 ns](case_table.md "Figures[figure=delay]/nocolumn")', "0 rows match"),
    ('[0.349 ns](case_table.md "Figures")', "want Heading"),
    ('[fast](case.lib "cell(case_up)/area")', "is not a figure"),
    ('[1.0 parsecs](case.lib "cell(case_up)/area")', "unknown unit"),
    ('[1.0 ns](case.txt "x")', "not a committed file"),
])
def test_bad_marker_fails(marker, why):
    """A marker whose file, entry, unit or figure is wrong fails, naming the document and line."""
    text = CASE_DOC.read_text() + "\n" + marker + "\n"
    errors = check(CASE_DOC, text)
    line = text.count("\n", 0, text.index(marker)) + 1
    assert len(errors) == 1 and errors[0].startswith(f"{rel(CASE_DOC)}:{line}:") and why in errors[0], errors


@pytest.mark.parametrize("marker,fails", [
    ('[10 ns](case.yaml "timing.settle_ns")', True),
    ('[5 %](case.yaml "timing.margin_pct")', True),
    ('[1.8 V](case.yaml "vdd in V")', True),
    ('[`10 ns`](case.yaml "timing.settle_ns")', False),
    ('[7](case.yaml "count")', False),
])
def test_yaml_figure_shown_as_measured_fails(marker, fails):
    """A YAML file is typed by hand: a marker that shows its entry as a measured figure (a unit,
    no backticks) fails, naming the line (a figure typed into a spec and quoted as measured has no
    command that remakes it); as code, a setting, it passes, and so does a count."""
    text = CASE_DOC.read_text() + "\n" + marker + "\n"
    errors = check(CASE_DOC, text)
    line = text.count("\n", 0, text.index(marker)) + 1
    if fails:
        assert len(errors) == 1 and errors[0].startswith(f"{rel(CASE_DOC)}:{line}:") and "typed by hand" in errors[0], \
            errors
    else:
        assert errors == [], errors


def test_unreadable_source_fails(tmp_path):
    """A source its reader cannot read (a garbled Liberty) is an error, never a pass or a crash."""
    lib = tmp_path / "bad.lib"
    lib.write_text(CASES.joinpath("case.lib").read_text().replace("cell (\"case_up\") {", "cell (\"case_up\" {"))
    errors = figures.check_text('[4.5 um2](bad.lib "cell(case_up)/area")\n', "t.md", tmp_path, tmp_path,
                                {lib.resolve()})
    assert len(errors) == 1 and "bad.lib" in errors[0], errors


@pytest.mark.parametrize("figure", ["4.4 ns", "0.00386 nW", "62 %", "1.5e-16 A", "100 kohm", "1.8 V",
                                    "52 fF", "0.01 fJ", "148 s", "3.1\npA", "**0.0129 nW**", "1.4x",
                                    "500 MHz", "3 \u00b5s", "10 k\u03a9", "1,074.5 s"])
def test_unmarked_figure_fails(figure):
    """A number with a measured unit in prose, not a marker, fails, naming its line; the same
    in a code span or a code block does not."""
    text = CASE_DOC.read_text()
    errors = check(CASE_DOC, text + f"\nThe run took {figure} here.\n")
    assert len(errors) == 1 and "names no source" in errors[0], errors
    assert check(CASE_DOC, text + f"\nThe setting `{figure}` here.\n") == []
    assert check(CASE_DOC, text + f"\n```\nrun {figure}\n```\n") == []


@pytest.mark.parametrize("table", ["| part | wall s |", "| part | delay (ns) |", "| part | leakage nW |"])
def test_unmarked_figure_in_a_unit_column_fails(table):
    """A number in a table column whose header ends in a measured unit is a figure: without a
    marker it fails, naming its line."""
    text = CASE_DOC.read_text() + f"\n{table}\n|---|---|\n| build | 742 |\n"
    errors = check(CASE_DOC, text)
    assert len(errors) == 1 and "names no source" in errors[0] and "the column's unit" in errors[0], errors
    assert errors[0].startswith(f"{rel(CASE_DOC)}:{text.count(chr(10)) }:"), errors


@pytest.mark.parametrize("text", ["7 sites", "3.22 um", "slew index 3", "sky130A", "7 slews x 7 loads",
                                  "| cell | sites |\n|---|---|\n| c | 7 |", "| run | wall s |\n|---|---|\n| build | `742` |"])
def test_outside_the_rule_passes(text):
    """Counts, lengths and names are outside the unmarked-figure rule."""
    assert check(CASE_DOC, CASE_DOC.read_text() + f"\n{text}\n") == []


@pytest.mark.parametrize("doc", DOCS + [CASE_DOC], ids=lambda p: rel(p))
def test_update_restores_damaged_figures(doc):
    """`docfigures.py update` rewrites every figure from its source at the figure's digits: on a copy
    with every figure one digit off it gives back the document as committed."""
    text = doc.read_text()
    mks = figures.markers(text, rel(doc))
    damaged = text
    for mk in reversed(mks):
        damaged = damaged[:mk.start + 1] + bump(mk, 1) + damaged[mk.start + 1 + len(mk.text):]
    if mks:
        assert damaged != text and check(doc, damaged)
    new, changed = figures.update_text(damaged, rel(doc), doc.parent, REPO, files())
    assert len(changed) == len(mks)
    assert new == text


def test_check_command(tmp_path):
    """The command line checks the docs (exit 0), and exits 1 on a document with an unmarked
    figure, naming it."""
    cmd = [sys.executable, str(REPO / "scripts" / "docs" / "docfigures.py"), "check"]
    ok = subprocess.run(cmd, cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert ok.returncode == 0 and ok.stdout.strip().endswith("figures: ok"), ok.stdout
    bad = tmp_path / "bad.md"
    bad.write_text("# A note\n\nIt took 12 s.\n")
    p = subprocess.run(cmd + [str(bad)], cwd=REPO, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 1 and re.search(r"bad\.md:3: figure '12 s'", p.stdout), p.stdout

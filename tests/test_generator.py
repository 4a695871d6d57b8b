"""Generator gates: unit tests, bad input, unroutable nets, reproducible output."""
import pathlib
import shutil
import subprocess

import pytest

from conftest import BUILD, REPO, make

CASES = REPO / "tests" / "cases" / "gen"
YOKEGEN = BUILD / "gen" / "yokegen"


@pytest.fixture(scope="module")
def yokegen():
    make("generator")
    return YOKEGEN


def run_gen(yokegen, stick, out):
    return subprocess.run([str(yokegen), str(stick), "-o", str(out)], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def test_unit_tests(yokegen):
    p = subprocess.run([str(BUILD / "gen" / "yokegen_tests")], text=True, stdout=subprocess.PIPE)
    print(p.stdout)
    assert p.returncode == 0, p.stdout
    assert "0 failed" in p.stdout
    # Each case the issue asks for must have run and passed.
    for case in ("grid pass cannot connect around the wall", "Lee fallback routes around the wall",
                 "an unroutable net stops the router naming it", "li1 spacing one grid step under li.3 is reported",
                 "li1 spacing exactly at li.3 passes", "poly.7: diffusion 0.245 past the gate is reported",
                 "poly.8: endcap 0.125 is reported", "licon.11a: contact 0.045 from the gate is reported",
                 "licon.14: gate contact 0.185 from ndiff is reported"):
        assert f"PASS {case}" in p.stdout, f"unit case missing or failing: {case}"


BAD = {
    "bad_type.stick": (4, "device type must be nfet_01v8 or pfet_01v8_hvt"),
    "bad_width.stick": (3, "below 0.42 um"),
    "bad_keyword.stick": (3, "unknown keyword 'device'"),
    "bad_gate_mismatch.stick": (5, "n and p gates differ"),
    "bad_number.stick": (3, "W '0.6x' is not a number"),
    "bad_too_wide.stick": (5, "exceeds the row template"),
    # split columns (n and p gates on two nets): just past the pMOS width limit, a split line on
    # a column whose gates agree, a neighbour's gate contact too close to a split contact
    "bad_split_too_wide.stick": (5, "at most 0.615 um"),
    "bad_split_same_gate.stick": (4, "needs an n and a p device on different gates"),
    "bad_split_crowded.stick": (7, "closer than three slots to a split contact"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_stick_names_file_and_line(yokegen, tmp_path, case):
    line, why = BAD[case]
    out = tmp_path / "t.mag"
    out.write_text("stale\n")          # an old output must not survive a failed run
    p = run_gen(yokegen, CASES / case, out)
    assert p.returncode != 0
    assert f"{CASES / case}:{line}: " in p.stderr, p.stderr
    assert why in p.stderr, p.stderr
    assert not out.exists()
    assert not list(tmp_path.iterdir()), "no half-written file may be left"


def test_split_column_at_its_limit_generates(yokegen, tmp_path):
    """pMOS W 0.615 in a split column (exactly licon.14 to its gate contact) passes, in 3 sites."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "split_ok.stick", out)
    assert p.returncode == 0, p.stderr
    assert "3 sites" in p.stdout, p.stdout
    # two gate contacts (one each side of the one column) at two heights
    lines = out.read_text().splitlines()
    i = lines.index("<< polycont >>") + 1
    cuts = []
    while lines[i].startswith("rect "):
        cuts.append([int(v) for v in lines[i].split()[1:]])
        i += 1
    assert len(cuts) == 2, cuts
    assert len({c[1] for c in cuts}) == 2 and len({c[0] for c in cuts}) == 2, cuts


def test_unroutable_net_is_named(yokegen, tmp_path):
    out = tmp_path / "c2.mag"
    p = run_gen(yokegen, CASES / "unroutable_c2_nogap.stick", out)
    assert p.returncode != 0
    assert "net 'Q' cannot be routed" in p.stderr, p.stderr
    assert not list(tmp_path.iterdir())


def test_output_is_reproducible_and_generated(yokegen, tmp_path):
    make("cells")
    cells = sorted(REPO.glob("cells/*/*.stick"))
    assert cells
    for stick in cells:
        a, b = tmp_path / "a.mag", tmp_path / "b.mag"
        assert run_gen(yokegen, stick, a).returncode == 0
        assert run_gen(yokegen, stick, b).returncode == 0
        assert a.read_text() == b.read_text(), f"{stick}: two runs differ"
        built = BUILD / "cells" / stick.parent.name / (stick.stem + ".mag")
        assert built.read_text() == a.read_text(), f"{built} differs from a fresh run"
    tracked = subprocess.run(["git", "ls-files", "*.mag"], cwd=REPO, text=True,
                             stdout=subprocess.PIPE).stdout.split()
    assert not tracked, f"layout must be generated, never committed: {tracked}"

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

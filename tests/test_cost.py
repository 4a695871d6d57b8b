"""CI cost (scripts/cost/ci_cost.py): its worst picks (the longest test group, the longest build
chain, the longest step, the largest per-cell costs) on unequal synthetic inputs in both orders,
so min for max fails, and a whole run of the script on a synthetic `make test` record."""
import subprocess
import sys

import pytest

from conftest import CELLS, REPO

sys.path.insert(0, str(REPO / "scripts" / "cost"))
import ci_cost  # noqa: E402

CI_COST = REPO / "scripts" / "cost" / "ci_cost.py"


def test_longest_group_both_orders():
    tests = {"test_a": {"x__a_1": 30.0, None: 5.0}, "test_b": {"x__a_1": 410.0, "x__b_1": 12.0}}
    for order in (tests, dict(reversed(list(tests.items())))):
        assert ci_cost.longest_group(order) == ("test_b @ x__a_1", 410.0)
    assert ci_cost.longest_group({}) == ("", 0.0)


def test_longest_chain_both_orders():
    step = {("characterization", "x__a_1"): 500.0, ("simulation", "x__a_1"): 20.0,
            ("characterization", "x__b_1"): 100.0, ("simulation", "x__b_1"): 440.0, ("tools", None): 30.0}
    for cells in (["x__a_1", "x__b_1"], ["x__b_1", "x__a_1"]):
        assert ci_cost.longest_chain(step, cells) == 570.0
        assert ci_cost.longest_chain(dict(reversed(list(step.items()))), cells) == 570.0


def test_longest_step_both_orders():
    cells = ["x__a_1"]
    times = {"build/char/tt/x__a_1.lib": 300.0, "build/char/ss/x__a_1.lib": 510.0, "build/char/ff/x__a_1.lib": 40.0}
    for order in (times, dict(reversed(list(times.items())))):
        assert ci_cost.longest_steps(order, cells)[("characterization", "x__a_1")] == 510.0


def test_largest_costs_largest_first():
    build = {"characterization": {"x__a_1": 600.0, "x__b_1": 400.0}, "views": {"x__a_1": 3.0, "x__b_1": 5.0}}
    tests = {"test_resim": {"x__a_1": 300.0, "x__b_1": 200.0}, "test_lef": {"x__a_1": 1.0}}
    for cells in (["x__a_1", "x__b_1"], ["x__b_1", "x__a_1"]):
        got = ci_cost.largest_costs(build, tests, cells, n=2)
        assert got == [("build characterization", 500.0), ("tests test_resim", 250.0)]


def test_ci_cost_states_the_longest(tmp_path):
    """The written report names the longest test group and the longest chain of a synthetic run."""
    a, b = (CELLS * 2)[:2]
    (tmp_path / "times.txt").write_text(f"build/char/tt/{a}.lib 100\nbuild/char/tt/{b}.lib 700\n"
                                        f"build/sim/{a}/sim.json 300\nbuild/sim/{b}/sim.json 50\n")
    cases = [("tests.test_resim", f"test_x[{a}]", 40.0), ("tests.test_resim", f"test_x[{b}]", 90.0),
             ("tests.test_sim", f"test_y[{a}]", 60.0)]
    (tmp_path / "junit.xml").write_text("<testsuites><testsuite>" + "".join(
        f'<testcase classname="{c}" name="{n}" time="{s}"/>' for c, n, s in cases) + "</testsuite></testsuites>\n")
    (tmp_path / "wall.txt").write_text("build 800\ntests 100\n")
    out = tmp_path / "ci-cost.md"
    p = subprocess.run([sys.executable, str(CI_COST), "--times", str(tmp_path / "times.txt"), "--junit",
                        str(tmp_path / "junit.xml"), "--wall", str(tmp_path / "wall.txt"), "--nproc", "2",
                        "--out", str(out)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 0, p.stdout
    text = out.read_text()
    assert f"Longest test group (one worker): `test_resim @ {b}`, 90 s." in text
    if a != b:
        assert "Longest chain that cannot be split: build 750 s" in text, text

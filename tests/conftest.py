"""Shared pytest fixtures: repository paths and the kit.

Every gate reads what `make` built under build/; a kit that lacks a file the build or the tests
read (spec/kit.yaml) stops every make run with `nokit` (tests/test_nokit.py checks that), and the
`kit` fixture below fails the same way, never a silent skip.
"""
import contextlib
import fcntl
import os
import pathlib
import shutil
import subprocess
import sys

import pytest
import yaml

REPO = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import celldef  # noqa: E402
BUILD = REPO / "build"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / os.environ.get("PDK", "sky130A")
# The project spec, the one place for corners, limits, SDC values and targets.
SPEC = yaml.safe_load((REPO / "spec" / "yokecells.yaml").read_text())
CORNERS = list(SPEC["corners"])
# The library's cells: every cells/<cell>/cell.yaml. Tests parametrize over these (and over
# CORNERS); no test names a cell outside tests/cases/ and tests/fixtures/.
CELLS = celldef.cell_names(REPO)


def cell_def(name):
    """The loaded definition of a library cell (scripts/cell/celldef.py)."""
    return celldef.load(name, REPO)


def cells_where(pred):
    """Library cells whose definition satisfies pred(cell), e.g. lambda c: c.sequential."""
    return [c for c in CELLS if pred(cell_def(c))]


@contextlib.contextmanager
def make_lock(cwd):
    """One make at a time in the repository's build/: two pytest workers that find the same
    target out of date would otherwise run its recipe side by side in one run folder, each
    deleting the other's files (a CI run lost every corner of a procedure that way)."""
    if pathlib.Path(cwd).resolve() != REPO:
        yield
        return
    lock = BUILD / "test" / "make.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def make(*targets, cwd=REPO, env=None, check=True):
    """Run make targets in the repository, one make at a time; return the CompletedProcess.
    (`make test` builds everything first, so these runs find their targets up to date.)"""
    e = dict(os.environ)
    if env:
        e.update(env)
    with make_lock(cwd):
        p = subprocess.run(["make", "--no-print-directory", *targets], cwd=cwd, env=e,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if check and p.returncode != 0:
        raise AssertionError(f"make {' '.join(targets)} failed:\n{p.stdout[-4000:]}")
    return p


def scratch_repo(tmp_path):
    """A copy of the tracked sources in tmp_path/repo, no build/ (as a fresh clone has them): for
    make runs that must start from nothing built, and pytest --collect-only."""
    dst = tmp_path / "repo"
    files = subprocess.run(["git", "ls-files"], cwd=REPO, stdout=subprocess.PIPE, text=True).stdout.split()
    for f in files:
        src = REPO / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    return dst


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def build():
    return BUILD


@pytest.fixture(scope="session")
def kit():
    """The kit, holding every file of spec/kit.yaml (the check every make run makes first);
    a test run without make fails here with the same `nokit: <path>` lines."""
    sys.path.insert(0, str(REPO / "scripts" / "kit"))
    import kitlist
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    lst = kitlist.load()
    probs = kitlist.check(KIT, flow, KIT.name, lst["pdk"], kitlist.entries(lst))
    if probs:
        pytest.fail("\n".join(line for _, line in probs))
    return KIT


@pytest.fixture(scope="module")
def views(kit):
    """Every cell's views (GDS, LEF, extractions) built by `make views`."""
    make("views")


def run_gate(target, cell, result):
    """Run the per-cell sign-off target `<target>-<cell>` and return its result file's text,
    failing unless make succeeded and the file ends in PASS."""
    res = BUILD / "cells" / cell / "signoff" / result
    for f in (res, res.with_suffix(".ok")):   # the result and make's stamp: the gate runs again
        if f.exists():
            f.unlink()
    p = make(f"{target}-{cell}", check=False)
    text = res.read_text() if res.exists() else "(no result file)"
    print(text)
    assert p.returncode == 0, f"make {target}-{cell} failed:\n{text}\n{p.stdout[-3000:]}"
    assert text.rstrip().endswith("PASS"), text
    return text


# Seconds per test of each test file, measured in a CI run (reports/ci-cost.md; test_pin_access
# from a 2-worker run of its own; 0.1 s for the rest): the order in which pytest-xdist hands out the groups, the costliest first, so the long
# groups start at once and land on different workers.
COST_PER_TEST = {"test_resim": 3.7, "test_sim": 5.0, "test_damage_layout": 5.9, "test_drc": 6.5,
                 "test_procedures": 5.4, "test_block": 4.0, "test_xor": 2.3, "test_report": 1.1,
                 "test_calibration": 2.0, "test_pin_access": 3.0,
                 "test_liberty_entries": 0.5}


def pytest_collection_modifyitems(config, items):
    """Group each test file's tests by the library cell they are parametrized with (one group per
    file and cell, one for the file's other tests): `make test` runs pytest-xdist with
    --dist loadgroup, so the cells of one file spread over the workers while a cell's tests (and
    the build files they share) stay on one worker. The groups are ordered costliest first
    (with --no-loadscope-reorder xdist keeps that order)."""
    groups = {}
    for item in items:
        cs = getattr(item, "callspec", None)
        cell = next((v for v in (cs.params.values() if cs else ()) if isinstance(v, str) and v in CELLS), None)
        # (no "@" in a group name: xdist reads the group from after the last "@" of a test id)
        group = item.module.__name__ + (f"~{cell}" if cell else "")
        item.add_marker(pytest.mark.xdist_group(group))
        groups.setdefault(group, []).append(item)

    def cost(group):
        return len(groups[group]) * COST_PER_TEST.get(group.split("~")[0].split(".")[-1], 0.1)
    items[:] = [it for g in sorted(groups, key=lambda g: -cost(g)) for it in groups[g]]

#!/usr/bin/env python3
"""reports/ci-cost.md from one `make test` run: where the time goes and what one more cell costs.

Reads the build's per-recipe times (make with YOKE_TIMES: "<target> <seconds>" lines), the tests'
JUnit XML (each test case's time) and the two wall times that mk/test.mk records. Each target and
test is put under a stage (by its path or test file) and under a cell (the library cell named in
its path or test id; otherwise it is library-wide). From those it states the marginal cost of one
cell in core-seconds and projects a 40-cell library on 8 and on 2 cores with the model

    wall = max(build chain, build core-s / cores) + max(longest test group, test core-s / cores)
    core-s = library-wide core-s + N x per-cell core-s (the mean of the cells measured)

(every job here is single-threaded but the block flow, which is counted with its cores; the build
chain is one cell's steps in order, the longest test group one test file's tests of one cell).

    ci_cost.py --times build/test/times.txt --junit build/test/junit.xml --wall build/test/wall.txt \
               --nproc 8 --out build/test/ci-cost.md
"""
import argparse
import collections
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import celldef  # noqa: E402

# target path -> build stage (first match wins)
STAGES = [
    (r"(^|/)gen/yokegen|char-bin/", "tools"),
    (r"cells\.mk$", "definitions"),
    (r"/block/", "block"),
    (r"/signoff/", "sign-off"),
    (r"(^|/)char/|\.lib$|char\.json$", "characterization"),
    (r"(^|/)sim/|\.v$", "simulation"),
    (r"(^|/)reports/", "report"),
    (r"\.mag$", "generation"),
    (r"\.(gds|lef)$|/ext/|/pex/", "views"),
]
PROJECT_CELLS = 40
PROJECT_CORES = (8, 2)


def stage_of(target):
    for pat, name in STAGES:
        if re.search(pat, target):
            return name
    return "other"


def cell_of(text, cells):
    # the longest name first, so no cell name hides inside another
    for c in sorted(cells, key=len, reverse=True):
        if c in text:
            return c
    return None


def read_times(path):
    out = collections.defaultdict(float)
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        w = line.rsplit(" ", 1)
        if len(w) != 2:
            raise SystemExit(f"{path}:{n}: want '<target> <seconds>', got {line!r}")
        out[w[0]] += float(w[1])
    return out


def read_junit(path):
    root = ET.parse(path).getroot()
    for case in root.iter("testcase"):
        yield case.get("classname", ""), case.get("name", ""), float(case.get("time", 0) or 0)


def longest_group(tests):
    """{test file: {cell or None: s}} -> (group name, s) of the longest group: pytest-xdist runs one
    group (a test file's tests of one cell, or its other tests) on one worker, so it is the longest
    piece of the test run that cannot be split."""
    return max(((f"{f} @ {c or 'library-wide'}", s) for f, per in tests.items() for c, s in per.items()),
               key=lambda t: t[1], default=("", 0.0))


def longest_steps(times, cells):
    """{target: s} -> {(stage, cell or None): the longest single target of that stage and cell}."""
    step = collections.defaultdict(float)
    for target, s in times.items():
        k = (stage_of(target), cell_of(target, cells))
        step[k] = max(step[k], s)
    return step


def largest_costs(build, tests, cells, n=4):
    """The n largest mean per-cell costs (core-s) of the build stages and test files, largest first."""
    per = [(f"build {st}", sum(build[st].get(c, 0.0) for c in cells) / len(cells)) for st in build] \
        + [(f"tests {f}", sum(tests[f].get(c, 0.0) for c in cells) / len(cells)) for f in tests]
    return sorted(per, key=lambda t: -t[1])[:n]


def longest_chain(step, cells):
    """{(stage, cell or None): longest single target s} -> the longest build chain: one cell's
    stages in order (generate, views, sign-off, characterize, simulate, report), which more cores
    cannot shorten, after the tools."""
    chain = {c: sum(v for (st, cc), v in step.items() if cc == c) for c in cells}
    return max(chain.values(), default=0.0) + step.get(("tools", None), 0.0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--times", required=True)
    ap.add_argument("--junit", required=True)
    ap.add_argument("--wall", required=True, help="'build <s>' and 'tests <s>' lines")
    ap.add_argument("--nproc", type=int, required=True)
    ap.add_argument("--block-cores", type=int, default=2)
    ap.add_argument("--check-run", action="append", default=[], metavar="CORES:WALL",
                    help="another run of the same tree on CORES cores (its wall.txt), set against the model")
    ap.add_argument("--ci-run", help="'ci_run <s>': the wall time of the whole .ci/run around this make test "
                    "(install, tool checks, GAPS.md, make test), written by .ci/run")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    cells = celldef.cell_names()
    wall = {}
    for line in pathlib.Path(a.wall).read_text().splitlines():
        k, v = line.split()
        wall[k] = float(v)

    build = collections.defaultdict(lambda: collections.defaultdict(float))   # stage -> cell -> s
    times = read_times(a.times)
    step = longest_steps(times, cells)   # (stage, cell) -> its longest single target, s
    for target, s in times.items():
        st, c = stage_of(target), cell_of(target, cells)
        if st == "block":
            s *= a.block_cores
        build[st][c] += s
    tests = collections.defaultdict(lambda: collections.defaultdict(float))   # file -> cell -> s
    for cls, name, s in read_junit(a.junit):
        f = cls.split(".")[-1] if cls else "?"
        tests[f][cell_of(name, cells)] += s
    longest = longest_group(tests)

    def total(table, cell=...):
        return sum(v for st in table.values() for c, v in st.items() if cell is ... or c == cell)

    lib_cpu = total(build, None) + total(tests, None)
    per_cell = {c: total(build, c) + total(tests, c) for c in cells}
    marginal = sum(per_cell.values()) / max(len(cells), 1)
    build_chain = longest_chain(step, cells)

    def projected(n, cores):
        """Build, then tests, each bounded by its unsplittable part and by the cores."""
        b = max(build_chain, (total(build, None) + n * sum(total(build, c) for c in cells) / len(cells)) / cores)
        t = max(longest[1], (total(tests, None) + n * sum(total(tests, c) for c in cells) / len(cells)) / cores)
        return b + t
    rows = []
    import subprocess
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, stdout=subprocess.PIPE,
                          stderr=subprocess.DEVNULL, text=True).stdout.strip() or "(not a git tree)"
    rows.append(f"# CI cost\n\nWritten by `scripts/cost/ci_cost.py` (`make ci-cost-update`) from one "
                f"`make test` run of commit {head} with `nproc` = {a.nproc} (library of {len(cells)} cells: "
                f"{', '.join(cells)}). Core-seconds are the sum of single-threaded job times "
                f"(the block flow's counted with its {a.block_cores} cores).\n")
    rows.append("## Wall time\n\n| part | wall s |\n|---|---|")
    rows.append(f"| build (`make -j{a.nproc} all block`) | {wall.get('build', 0):.0f} |")
    rows.append(f"| tests (pytest-xdist, {a.nproc} workers, a group per test file and cell) | {wall.get('tests', 0):.0f} |")
    rows.append(f"| total | {wall.get('build', 0) + wall.get('tests', 0):.0f} |")
    if a.ci_run:
        ci = {k: float(v) for k, v in (ln.split() for ln in pathlib.Path(a.ci_run).read_text().splitlines())}
        rows.append(f"| the whole `.ci/run` (install, tool checks, GAPS.md, `make test`) | {ci['ci_run']:.0f} |")
    rows.append("")
    def table(title, what, data):
        rows.append(f"{title}\n\n| {what} | library-wide | per cell (mean) | " + " | ".join(cells)
                    + " |\n|---|---|---|" + "---|" * len(cells))
        for key in sorted(data):
            per = [data[key].get(c, 0.0) for c in cells]
            rows.append(f"| {key} | {data[key].get(None, 0.0):.1f} | {sum(per) / max(len(per), 1):.1f} | "
                        + " | ".join(f"{v:.1f}" for v in per) + " |")

    table("## Build stages (core-seconds)", "stage", build)
    table("\n## Tests (core-seconds per test file)", "file", tests)
    rows.append(f"\nLongest test group (one worker): `{longest[0]}`, {longest[1]:.0f} s.\n")
    rows.append("## One more cell, and the 40-cell library\n")
    rows.append(f"- Library-wide work (tools, block, kit checks, tests of no one cell): {lib_cpu:.0f} core-s.")
    rows.append(f"- One more cell (mean of the cells above: build and tests): {marginal:.0f} core-s "
                f"({', '.join(f'{c} {v:.0f}' for c, v in per_cell.items())}).")
    rows.append(f"- Longest chain that cannot be split: build {build_chain:.0f} s (one cell's steps in "
                f"order, after the tools), tests {longest[1]:.0f} s (the longest test group).\n")
    rows.append("| cells | cores | projected wall s | projected wall min |\n|---|---|---|---|")
    for n in (len(cells), PROJECT_CELLS):
        for cores in PROJECT_CORES:
            w = projected(n, cores)
            rows.append(f"| {n} | {cores} | {w:.0f} | {w / 60:.1f} |")
    rows.append("\nCheck of the model on this run itself: measured "
                f"{wall.get('build', 0) + wall.get('tests', 0):.0f} s, projected "
                f"{projected(len(cells), a.nproc):.0f} s (the model assumes the cores stay busy and "
                "leaves out the set-up before the build). The largest per-cell costs, in core-s: "
                + ", ".join(f"{k} {v:.0f}" for k, v in largest_costs(build, tests, cells)) + ".")
    for run in a.check_run:
        cores, path = run.split(":", 1)
        w = {k: float(v) for k, v in (ln.split() for ln in pathlib.Path(path).read_text().splitlines())}
        rows.append(f"\nA run of the same tree on {cores} cores (`taskset`, nproc {cores}): measured build "
                    f"{w.get('build', 0):.0f} s + tests {w.get('tests', 0):.0f} s = "
                    f"{w.get('build', 0) + w.get('tests', 0):.0f} s, projected {projected(len(cells), int(cores)):.0f} s.")
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".part")
    tmp.write_text("\n".join(rows) + "\n")
    os.replace(tmp, out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

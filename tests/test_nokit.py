"""The kit check: every make run (`make`, `make test`, any step) stops before any work, with
`nokit: <path> ... read by ...`, when the kit lacks a file the build or the tests read
(spec/kit.yaml, scripts/kit/kitlist.py); `noflow:` likewise for OpenROAD-flow-scripts.

The kits here are folders of links to the real kit: for a removed path, each folder on the way to
it is a real folder holding links to all its other entries, so the rest of the kit is all there.
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from conftest import KIT, REPO, make, scratch_repo

sys.path.insert(0, str(REPO / "scripts" / "kit"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import kitlist  # noqa: E402
import models  # noqa: E402

FLOW = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CASE = REPO / "tests" / "fixtures" / "c-nokit-incomplete"
LIST = kitlist.load()
ENTRIES = kitlist.entries(LIST)
MODEL_LIB = next(e for e in ENTRIES if e.includes)


def linked(src, dst, removed=None):
    """dst, a folder standing for src: links to every entry of src except `removed` (a path
    relative to src); the folders on the way to it are real folders."""
    src, dst = pathlib.Path(src), pathlib.Path(dst)
    root = dst
    dst.mkdir(parents=True)
    parts = pathlib.PurePosixPath(removed).parts if removed else ("",)
    for i, part in enumerate(parts):
        for e in sorted(os.listdir(src)):
            if e != part:
                os.symlink(src / e, dst / e)
        if i < len(parts) - 1:
            src, dst = src / part, dst / part
            dst.mkdir()
    return root


def kit_with_out(tmp_path, removed):
    """A PDK_ROOT whose sky130A lacks `removed`."""
    linked(KIT, tmp_path / "pdk" / KIT.name, removed)
    return tmp_path / "pdk"


def folders(rel):
    """Every folder on the way to rel, and rel: a/b/c -> a, a/b, a/b/c."""
    p = pathlib.PurePosixPath(rel).parts
    return ["/".join(p[:i]) for i in range(1, len(p) + 1)]


def only_the_check(out):
    """Every line make printed comes from the kit check (or is make's own stop): nothing ran."""
    lines = [ln for ln in out.splitlines() if ln.strip()]
    assert lines, "make printed nothing"
    other = [ln for ln in lines if not re.match(r"(nokit|noflow): |Makefile:\d+: \*\*\* nokit: ", ln)]
    assert not other, f"make did more than the kit check:\n{out[-3000:]}"


def names_missing(out, path):
    """The output says that `path` (a file or a folder) is missing."""
    return (f"{path} is missing" in out) or (f"(no folder {path})" in out)


# Every listed kit file, and every folder on the way to one (each in turn).
KIT_REMOVALS = sorted({f for e in ENTRIES if e.root == "kit" for f in folders(e.rel)})
FLOW_REMOVALS = sorted({f for e in ENTRIES if e.root == "flow" for f in folders(e.rel)})


def model_tree():
    """The model library's files (relative to the kit), in reading order."""
    return [os.path.relpath(f, KIT) for f, _ in kitlist.model_files(KIT / MODEL_LIB.rel)]


def model_removals():
    """Each folder of the model library's tree and the first file read in each folder."""
    out, seen = [], set()
    for rel in model_tree():
        for f in folders(os.path.dirname(rel)):
            if f not in seen and f not in KIT_REMOVALS:
                seen.add(f)
                out.append(f)
        d = os.path.dirname(rel)
        if ("file", d) not in seen:
            seen.add(("file", d))
            out.append(rel)
    return out


# ----------------------------------------------------------------------------- the real kit
def test_the_real_kit_passes():
    """Just inside: the kit at hand holds every listed file; `make kit` says so."""
    assert kitlist.check(KIT, FLOW, KIT.name, LIST["pdk"], ENTRIES) == []
    p = make("kit")
    assert "kit: every file of spec/kit.yaml is at" in p.stdout, p.stdout


def test_a_kit_of_links_passes(tmp_path):
    """Just inside, as the kits below are made: links to every entry, nothing left out."""
    pdk = kit_with_out(tmp_path, None)
    p = make("kit", env={"PDK_ROOT": str(pdk)}, check=False)
    assert p.returncode == 0, p.stdout


# ----------------------------------------------------------------------------- one file left out
@pytest.mark.parametrize("removed", KIT_REMOVALS)
def test_kit_file_left_out(tmp_path, removed):
    pdk = kit_with_out(tmp_path, removed)
    p = make("kit", env={"PDK_ROOT": str(pdk)}, check=False)
    assert p.returncode == 2, p.stdout
    only_the_check(p.stdout)
    assert names_missing(p.stdout, pdk / KIT.name / removed), p.stdout
    assert "read by" in p.stdout and "stopped before any work" in p.stdout, p.stdout


@pytest.mark.parametrize("removed", FLOW_REMOVALS)
def test_flow_file_left_out(tmp_path, removed):
    flow = linked(FLOW, tmp_path / "flow", removed)
    p = make("kit", env={"FLOW_HOME": str(flow)}, check=False)
    assert p.returncode == 2, p.stdout
    only_the_check(p.stdout)
    assert "noflow: " in p.stdout and names_missing(p.stdout, flow / removed), p.stdout


@pytest.mark.parametrize("removed", model_removals())
def test_model_file_left_out(tmp_path, removed):
    """A file (or folder) of what the model library includes: found by following its includes."""
    pdk = kit_with_out(tmp_path, removed)
    kit = pdk / KIT.name
    probs = kitlist.check(kit, FLOW, KIT.name, LIST["pdk"], ENTRIES, cache=tmp_path / "cache.json")
    text = "\n".join(line for _, line in probs)
    assert names_missing(text, kit / removed), text
    assert ", named at " in text and MODEL_LIB.read_by in text, text
    assert not (tmp_path / "cache.json").exists()   # a failed check keeps nothing


@pytest.mark.parametrize("line,why", [(None, None), (".include", ".include without a file"),
                                      (".lib sub/b.spice tt extra", "cannot read '.lib sub/b.spice tt extra'")],
                         ids=["readable", "include-without-file", "lib-with-four-words"])
def test_model_library_line_not_read(tmp_path, line, why):
    """An `.include` or `.lib` line the walk cannot read is an error naming file and line, never
    passed over; just inside, a library that reads `.lib FILE SECTION` and `.include` lines is
    followed into both files."""
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "a.spice").write_text("* a\n")
    (tmp_path / "sub" / "b.spice").write_text(".lib tt\n.include a.spice\n.endl tt\n")
    text = ".lib tt\n.lib sub/b.spice tt\n" + (f"{line}\n" if line else "") + ".endl tt\n"
    lib = tmp_path / "lib.spice"
    lib.write_text(text)
    if line is None:
        got = [os.path.relpath(f, tmp_path) for f, _ in kitlist.model_files(lib)]
        assert got == ["sub/b.spice", "sub/a.spice"], got
        return
    with pytest.raises(kitlist.KitListError) as e:
        kitlist.model_files(lib)
    assert f"{lib}:3: {why}" in str(e.value), str(e.value)


def test_model_tree_covers_what_models_py_reads():
    """The check follows at least every file scripts/sim/models.py reads for the spec's corners."""
    spec = kitlist.celldef.read_spec(kitlist.SPEC)
    lib = KIT / MODEL_LIB.rel
    read = set()
    orig = models.logical_lines

    def recording(path):
        read.add(os.path.normpath(str(path)))
        return orig(path)
    models.logical_lines = recording
    try:
        models.build(lib, models.model_sections(spec), spec["models"]["devices"])
    finally:
        models.logical_lines = orig
    tree = {os.path.normpath(str(KIT / f)) for f in model_tree()} | {str(lib)}
    assert read and read <= tree, sorted(read - tree)


# ----------------------------------------------------------------------------- every goal
@pytest.mark.parametrize("goal", [(), ("test",), ("all", "block"), ("generator",), ("cells",), ("-n", "views"),
                                  ("-n", "char-bin"), ("-n", "signoff"), ("-n", "calib"), ("-n", "report")])
def test_every_goal_stops_at_the_check(tmp_path, goal):
    """The check runs while make reads the makefiles: no goal, not even one that reads no kit
    file (the generator), and no -j order starts anything first."""
    pdk = kit_with_out(tmp_path, "libs.tech/netgen")
    p = make("-j2", *goal, env={"PDK_ROOT": str(pdk)}, check=False)
    assert p.returncode == 2, p.stdout
    only_the_check(p.stdout)
    assert names_missing(p.stdout, pdk / KIT.name / "libs.tech/netgen"), p.stdout


def test_no_kit_at_all(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    for goal in ((), ("test",)):
        p = make(*goal, env={"PDK_ROOT": str(empty)}, check=False)
        assert p.returncode == 2, p.stdout
        only_the_check(p.stdout)
        assert f"nokit: {empty / KIT.name} is missing (no such folder)" in p.stdout, p.stdout


def test_unknown_kit(tmp_path):
    p = make("kit", env={"PDK": "nokit"}, check=False)
    assert p.returncode == 2 and "nokit: PDK=nokit is no kit this project knows" in p.stdout, p.stdout
    # A folder that looks like a kit but holds only Magic's set-up is no kit either.
    (tmp_path / "pdk" / KIT.name / "libs.tech" / "magic").mkdir(parents=True)
    p = make("all", env={"PDK_ROOT": str(tmp_path / "pdk")}, check=False)
    assert p.returncode == 2, p.stdout
    only_the_check(p.stdout)


# ----------------------------------------------------------------------------- the case
def case_kit(root):
    """c-nokit-incomplete (tests/fixtures/c-nokit-incomplete/README.md): sky130A holds links to
    every entry of the real sky130A, but its libs.tech holds links to every entry of the real
    libs.tech except netgen and klayout."""
    assert "but `netgen` and `klayout`" in (CASE / "README.md").read_text()
    kit = root / "pdk" / KIT.name
    kit.mkdir(parents=True)
    for e in sorted(os.listdir(KIT)):
        if e != "libs.tech":
            os.symlink(KIT / e, kit / e)
    (kit / "libs.tech").mkdir()
    for e in sorted(os.listdir(KIT / "libs.tech")):
        if e not in ("netgen", "klayout"):
            os.symlink(KIT / "libs.tech" / e, kit / "libs.tech" / e)
    return root / "pdk"


def test_case_c_nokit_incomplete(tmp_path):
    """Both README commands on a fresh clone stop at once, naming both missing folders; no
    build output at all appears. `make clean` needs no kit."""
    pdk = case_kit(tmp_path)
    clone = scratch_repo(tmp_path)
    kit = pdk / KIT.name
    for goal in ((), ("test",)):
        p = make(*goal, cwd=clone, env={"PDK_ROOT": str(pdk)}, check=False)
        assert p.returncode == 2, p.stdout
        only_the_check(p.stdout)
        for gone in ("libs.tech/netgen", "libs.tech/klayout"):
            assert f"(no folder {kit / gone})" in p.stdout, p.stdout
        assert not (clone / "build").exists(), sorted(str(f) for f in (clone / "build").rglob("*"))[:20]
    p = make("clean", cwd=clone, env={"PDK_ROOT": str(pdk)}, check=False)
    assert p.returncode == 0, p.stdout


# ----------------------------------------------------------------------------- the list itself
def garbled(tmp_path, old, new):
    text = (REPO / "spec" / "kit.yaml").read_text()
    assert old in text
    p = tmp_path / "kit.yaml"
    p.write_text(text.replace(old, new, 1))
    return p, text[:text.index(old)].count("\n") + 1


@pytest.mark.parametrize("old,new,why", [
    ("  - path: libs.tech/netgen/sky130A_setup.tcl\n    read_by:", "  - path: libs.tech/netgen/sky130A_setup.tcl\n    read_nu:",
     "unknown key"),
    ("path: libs.tech/klayout/drc/sky130A_mr.drc", "path: /libs.tech/klayout/drc/sky130A_mr.drc", "must be relative"),
    ("sky130_fd_sc_hd__{corner}.lib", "sky130_fd_sc_hd__{corners}.lib", "only {corner}"),
    ("{corner:rcx}", "{corner:rc}", "has no 'rc'"),
    ("{corner:rcx}", "{corner:rcx", "only {corner}"),
    ("pdk: sky130A", "pdk: [sky130A", "not valid YAML"),
])
def test_garbled_list_is_an_error(tmp_path, old, new, why):
    """A broken spec/kit.yaml stops the check (exit 2) with its file and line, never a pass."""
    path, line = garbled(tmp_path, old, new)
    p = subprocess.run([sys.executable, str(REPO / "scripts" / "kit" / "kitlist.py"), "check", "--list", str(path)],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert p.returncode == 2, p.stdout
    assert f"nokit: cannot check the kit: {path}:" in p.stdout and why in p.stdout, p.stdout
    if why != "not valid YAML":
        assert re.search(rf"{re.escape(str(path))}:{line}(\D|$)", p.stdout) or \
            re.search(rf"{re.escape(str(path))}:{line + 1}\D", p.stdout), p.stdout


# ----------------------------------------------------------------------------- the sources
SOURCES = ["Makefile", ".ci/run", "mk", "scripts", "char", "gen", "flow", "spec", "refcells", "cells", "tests"]
# tests/fixtures: inputs from elsewhere, read as they are; this file: the kits it takes apart.
SKIP = ("tests/fixtures/", "tests/test_nokit.py")
# Python path joins: "a" / "b" (across lines too), 'a', 'b' (on one line)
SEP = r"""["'](?:\s*/\s*|[ \t]*,[ \t]*)f?["']"""
PATH_RE = re.compile(rf"""(?:libs\.(?:tech|ref)|platforms(?:/|{SEP})sky130hd)"""
                     rf"""(?:\{{[^}}\n]*\}}|[A-Za-z0-9_.<>$()*/+-]|{SEP})*""")
CELL_RE = re.compile(r"sky130_fd_sc_hd__[A-Za-z0-9_]+")


def source_files():
    for s in SOURCES:
        p = REPO / s
        files = [p] if p.is_file() else sorted(f for f in p.rglob("*") if f.is_file())
        for f in files:
            rel = f.relative_to(REPO).as_posix()
            if rel.startswith(SKIP) or "__pycache__" in rel or "/build/" in rel:
                continue
            try:
                yield rel, f.read_text()
            except UnicodeDecodeError:
                continue


def as_pattern(found):
    """A path as the source names it: placeholders ($(1), {cell}, <corner>, $PDK, ...) as *."""
    p = re.sub(SEP, "/", found).rstrip(".)/")
    p = re.sub(r"\$\([^)]*\)?|\$\{[^}]*\}|\$[A-Za-z_]+|\{[^}]*\}|<[^>]*>|\.\.\.", "*", p)
    return p


def test_sources_name_only_listed_kit_paths():
    """Every kit path (libs.tech/..., libs.ref/..., platforms/sky130hd/...) and kit cell name in
    the sources is in spec/kit.yaml (a listed file, a folder of one, or a form of one)."""
    import fnmatch
    listed = {e.rel for e in ENTRIES} | set(model_tree())
    known = listed | {f for p in listed for f in folders(os.path.dirname(p))}
    cells = set(kitlist.kit_cells(LIST))
    corners = set(kitlist.spec_corners())
    bad = []
    for rel, text in source_files():
        for m in PATH_RE.finditer(text):
            pat = as_pattern(m.group(0))
            if pat.startswith(("libs.tech/", "libs.ref/", "platforms/")) or pat in ("libs.tech", "libs.ref"):
                if not any(fnmatch.fnmatchcase(k, pat) for k in known):
                    bad.append(f"{rel}:{text.count(chr(10), 0, m.start()) + 1}: {m.group(0)!r} is not in spec/kit.yaml")
        if rel.startswith("cells/"):
            continue   # a cell definition may name the kit cell it stands beside; it reads no kit file
        for m in CELL_RE.finditer(text):
            name = m.group(0)
            tail = name[len("sky130_fd_sc_hd__"):]
            if name.endswith("_") or tail in corners or name in cells:
                continue
            bad.append(f"{rel}:{text.count(chr(10), 0, m.start()) + 1}: kit cell {name} is not in spec/kit.yaml")
    assert not bad, "\n".join(bad)


def test_scan_sees_a_path_not_listed(tmp_path):
    """The scan above can fail: a kit path and a kit cell that are not listed are found."""
    text = 'x = KIT / "libs.tech" / "netgen" / "other_setup.tcl"\nrc = "sky130_fd_sc_hd__xor2_1"\n'
    paths = [as_pattern(m.group(0)) for m in PATH_RE.finditer(text)]
    assert paths == ["libs.tech/netgen/other_setup.tcl"]
    assert "libs.tech/netgen/other_setup.tcl" not in {e.rel for e in ENTRIES}
    assert "sky130_fd_sc_hd__xor2_1" not in set(kitlist.kit_cells(LIST))

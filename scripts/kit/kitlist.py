#!/usr/bin/env python3
"""The kit files the build and the tests read (spec/kit.yaml), and the check that they are there.

  kitlist.py check [--kit DIR] [--flow DIR] [--pdk NAME] [--drivers "A B"]
      every entry of spec/kit.yaml under the kit (default $PDK_ROOT/$PDK) and under $FLOW_HOME;
      for each one missing prints `nokit: <path> ...` (`noflow:` under $FLOW_HOME) with what
      reads it, and exits 2; exits 0 (printing nothing) when all are there
  kitlist.py list [same options]
      every path the check looks at, one a line: `kit|flow <relative path>  <what reads it>`

The Makefile runs `check` while it reads the makefiles, so a missing file stops every make run
(`make`, `make test`, any step) before any work. --drivers gives the procedures' kit drivers
(`procedures.py --list-drivers`, which the Makefile has already run); without it this script
asks procedures.py itself.

The model library (an entry with `includes: true`) is followed into every file it names with
`.include` or `.lib`, in every section, as ngspice reads a library (tests/test_models.py runs
ngspice on it), with the reader of scripts/sim/models.py (its logical lines), each path taken
relative to the including file's path as named under the kit (links not followed, so a kit made
of links is checked as the tree it stands for). The files found are kept in build/kitlist.json
with their times and sizes, so the next check only looks at them again.
"""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import celldef  # noqa: E402  (the YAML reader with lines, the reference definitions)
import models  # noqa: E402  (the reader of the kit's model library)

SPEC = REPO / "spec" / "yokecells.yaml"
KIT_LIST = REPO / "spec" / "kit.yaml"
CACHE = REPO / "build" / "kitlist.json"
ROOTS = ("kit", "flow")
WORD = {"kit": "nokit", "flow": "noflow"}
# {corner} and {corner:KEY} in a path (anything else in braces is left for the error below)
CORNER_FORM = re.compile(r"\{corner(?::([^{}]*))?\}")


class KitListError(Exception):
    pass


class Missing(Exception):
    """A file the model library names that is not there: where it is named."""

    def __init__(self, path, where):
        super().__init__(f"{where}: names {path}, which is missing")
        self.path, self.where = path, where


class Entry:
    """One path to check: root ('kit' or 'flow'), its path relative to that root, what reads it."""

    def __init__(self, root, rel, read_by, includes=False, line=0):
        self.root, self.rel, self.read_by, self.includes, self.line = root, rel, read_by, includes, line

    def __repr__(self):
        return f"{self.root}:{self.rel}"


def _norm(p):
    """The path as named, made absolute and with `..` taken lexically (links not followed)."""
    return pathlib.Path(os.path.normpath(os.path.abspath(str(p))))


# ----------------------------------------------------------------------------- the list
def load(path=KIT_LIST):
    """spec/kit.yaml, checked: pdk, kit and flow lists of {path, read_by}, cells of {name, read_by}."""
    try:
        d = celldef.load_yaml_file(path)
    except celldef.CellError as e:
        raise KitListError(str(e))
    if not isinstance(d, dict):
        raise KitListError(f"{path}:1: not a mapping")
    for key in ("pdk", "kit", "cells", "flow"):
        if key not in d:
            raise KitListError(f"{path}:{celldef._line(d)}: no '{key}'")
    if not isinstance(d["pdk"], str) or not d["pdk"]:
        raise KitListError(f"{path}:{celldef._line(d, 'pdk')}: 'pdk' must be a kit name")
    for key, want in (("kit", "path"), ("flow", "path"), ("cells", "name")):
        lst = d[key]
        if not isinstance(lst, list) or not lst:
            raise KitListError(f"{path}:{celldef._line(d, key)}: '{key}' must be a list")
        for n, item in enumerate(lst):
            line = lst.item_lines[n]
            if not isinstance(item, dict):
                raise KitListError(f"{path}:{line}: an item of '{key}' must be a mapping")
            extra = set(item) - {want, "read_by", "includes"}
            if extra or (key != "kit" and "includes" in item):
                raise KitListError(f"{path}:{line}: unknown key(s) {', '.join(sorted(extra or {'includes'}))}")
            for k in (want, "read_by"):
                if not isinstance(item.get(k), str) or not item[k].strip():
                    raise KitListError(f"{path}:{line}: '{k}' must be a non-empty string")
            if key != "cells":
                p = item[want]
                if p.startswith("/") or ".." in p.split("/"):
                    raise KitListError(f"{path}:{line}: '{p}' must be relative to the {key} root, inside it")
            if "includes" in item and not isinstance(item["includes"], bool):
                raise KitListError(f"{path}:{line}: 'includes' must be true or false")
    return d


def spec_corners(spec_path=SPEC):
    try:
        return dict(celldef.read_spec(spec_path)["corners"])
    except (celldef.CellError, KeyError, TypeError) as e:
        raise KitListError(f"{spec_path}:0: no corners: {e}")


def list_drivers():
    """The kit cells the procedures drive inputs with (scripts/sim/procedures.py --list-drivers)."""
    p = subprocess.run([sys.executable, str(REPO / "scripts" / "sim" / "procedures.py"), "--list-drivers"],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or not p.stdout.split():
        raise KitListError(f"scripts/sim/procedures.py --list-drivers failed (rc {p.returncode}): {p.stdout.strip()[-500:]}")
    return p.stdout.split()


def kit_cells(d, drivers=None, repo=REPO):
    """{kit cell: what names it}: the list's cells, each reference definition's kit_cell and the
    procedures' input drivers."""
    out = {}

    def add(name, why):
        out.setdefault(name, []).append(why)
    for c in d["cells"]:
        add(c["name"], c["read_by"])
    try:
        for r in celldef.ref_names(repo):
            ref = celldef.load_ref(r, repo)
            add(ref.kit_cell, f"refcells/{r}/cell.yaml kit_cell (extracted by mk/ref.mk, yokechar's --layout, "
                              f"tests/test_resim.py)")
    except celldef.CellError as e:
        raise KitListError(str(e))
    for c in (list_drivers() if drivers is None else drivers):
        add(c, "scripts/sim/procedures.py --list-drivers (a driver of the procedures, extracted by mk/sim.mk)")
    return {k: "; ".join(v) for k, v in out.items()}


def entries(d, drivers=None, spec_path=SPEC, path=KIT_LIST):
    """Every path of the list, the {corner}, {corner:KEY} and {cell} forms expanded."""
    corners = spec_corners(spec_path)
    cells = kit_cells(d, drivers)
    out = []
    for root in ROOTS:
        lst = d[root]
        for n, item in enumerate(lst):
            line = lst.item_lines[n]
            p, why = item["path"], item["read_by"].strip()
            forms = [(p, why)]
            if CORNER_FORM.search(p):
                forms = []
                for c, cd in corners.items():
                    def value(m):
                        key = m.group(1)
                        if key is None:
                            return c
                        if not isinstance(cd, dict) or key not in cd:
                            raise KitListError(f"{path}:{line}: corner {c} of {spec_path} has no '{key}'")
                        return str(cd[key])
                    forms.append((CORNER_FORM.sub(value, p), f"{why} [corner {c}]"))
            if "{cell}" in p:
                forms = [(q.replace("{cell}", c), f"{w} [{c}: {cw}]") for q, w in forms for c, cw in sorted(cells.items())]
            for q, w in forms:
                if "{" in q or "}" in q:
                    raise KitListError(f"{path}:{line}: '{p}': only {{corner}}, {{corner:KEY}} and {{cell}} are known")
                out.append(Entry(root, q, w, bool(item.get("includes")), line))
    return out


# ----------------------------------------------------------------------------- the model library
def model_files(lib):
    """Every file the model library reads, after lib itself: [(path, where)], where = 'file:line'
    that names it. Follows every `.include FILE` and `.lib FILE SECTION` of every section, as
    ngspice reads a library (it reads a `.lib` file whole: tests/test_models.py's runs on the kit
    library open these files and no others), with the reader of scripts/sim/models.py, paths as
    named (not through links); raises Missing at the first file that is not there, and
    KitListError (file:line) at an `.include` or `.lib` line it cannot read."""
    lib = _norm(lib)
    found = []
    seen = {lib}

    def walk(path):
        for n, s in models.logical_lines(path):
            t = s.split()
            key = t[0].lower()
            if key in (".include", ".inc"):
                if len(t) < 2:
                    raise KitListError(f"{path}:{n}: .include without a file")
                f = _norm(path.parent / models._unquote(s.split(None, 1)[1]))
            elif key == ".lib" and len(t) != 2:   # `.lib SECTION` opens a section: nothing to follow
                if len(t) != 3:
                    raise KitListError(f"{path}:{n}: cannot read '{s.splitlines()[0]}' "
                                       f"(want .lib SECTION or .lib FILE SECTION)")
                f = _norm(path.parent / models._unquote(t[1]))
            else:
                continue
            if f in seen:
                continue
            if not f.is_file():
                raise Missing(f, f"{path}:{n}")
            seen.add(f)
            found.append((f, f"{path}:{n}"))
            walk(f)

    try:
        walk(lib)
    except models.ModelError as e:
        raise KitListError(f"the model library: {e}")
    return found


def _stamp(p):
    st = os.stat(p)
    return [st.st_mtime_ns, st.st_size]


def cached_model_files(lib, cache=CACHE):
    """model_files() and the cache text to keep: when every file it found last time for this
    library is there with the same time and size, that list is the answer (and nothing to keep)."""
    lib = _norm(lib)
    try:
        c = json.loads(pathlib.Path(cache).read_text())
        if c["lib"] == str(lib) and c["stamps"][str(lib)] == _stamp(lib) and \
                all(_stamp(f) == s for f, s in c["stamps"].items()):
            return [(pathlib.Path(f), w) for f, w in c["files"]], None
    except (OSError, ValueError, KeyError, TypeError):
        pass
    found = model_files(lib)
    stamps = {str(f): _stamp(f) for f in [lib] + [f for f, _ in found]}
    return found, json.dumps({"lib": str(lib), "files": [[str(f), w] for f, w in found], "stamps": stamps},
                             indent=0)


def save_cache(text, cache=CACHE):
    """Keep the cache (by rename; a check that cannot write it reads the library again next time)."""
    cache = pathlib.Path(cache)
    tmp = cache.with_name(f"{cache.name}.{os.getpid()}.part")
    try:
        cache.parent.mkdir(parents=True, exist_ok=True)
        tmp.write_text(text)
        os.replace(tmp, cache)
    except OSError:
        tmp.unlink(missing_ok=True)


# ----------------------------------------------------------------------------- the check
def first_missing(root, path):
    """The shallowest missing folder or file on the way from root to path (root itself included)."""
    root, path = _norm(root), _norm(path)
    if not root.is_dir():
        return root
    cur = root
    for part in path.relative_to(root).parts:
        cur = cur / part
        if not cur.exists():
            return cur
    return None


def check(kit, flow, pdk, want_pdk, ents, cache=CACHE):
    """Problems ([(root, line)]) of the kit and the flow against the list's entries."""
    roots = {"kit": _norm(kit), "flow": _norm(flow)}
    probs = []
    if pdk != want_pdk:
        return [("kit", f"nokit: PDK={pdk} is no kit this project knows (spec/kit.yaml: {want_pdk}); "
                        f"nothing was built")]
    missing = []   # (root, path, read_by, detail)
    keep = None
    for e in ents:
        p = roots[e.root] / e.rel
        if not p.is_file():
            missing.append((e.root, p, e.read_by, ""))
        elif e.includes:
            try:
                _, keep = cached_model_files(p, cache)
            except Missing as m:
                missing.append((e.root, _norm(m.path), e.read_by, f", named at {m.where}"))
    groups = {}
    for root, p, why, detail in missing:
        gone = first_missing(roots[root], p) or p
        groups.setdefault((root, gone), []).append((p, why, detail))
    for (root, gone), items in groups.items():
        w = WORD[root]
        if gone == roots[root]:
            probs.append((root, f"{w}: {gone} is missing (no such folder); the build and the tests read "
                                f"{len(items)} files of it (spec/kit.yaml)"))
            continue
        for p, why, detail in items:
            where = "" if gone == p else f" (no folder {gone})"
            probs.append((root, f"{w}: {p} is missing{where}{detail}; read by {why}"))
    if not probs and keep:
        save_cache(keep, cache)   # only after a check that passed: a failed one writes nothing
    if probs:
        kinds = sorted({r for r, _ in probs})
        said = {"kit": f"the kit at {roots['kit']}", "flow": f"OpenROAD-flow-scripts at FLOW_HOME={roots['flow']}"}
        probs.append((kinds[0], f"{WORD[kinds[0]]}: {' and '.join(said[k] for k in kinds)} "
                                f"lack{'s' if len(kinds) == 1 else ''} what the build and the tests read "
                                f"(spec/kit.yaml); stopped before any work"))
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", choices=("check", "list"))
    ap.add_argument("--kit", help="the kit root (default $PDK_ROOT/$PDK)")
    ap.add_argument("--pdk", help="the kit's name (default $PDK, sky130A)")
    ap.add_argument("--flow", help="OpenROAD-flow-scripts' flow folder (default $FLOW_HOME, /opt/orfs/flow)")
    ap.add_argument("--drivers", help="the procedures' kit drivers, space-separated (default: ask procedures.py)")
    ap.add_argument("--list", default=str(KIT_LIST), help=argparse.SUPPRESS)
    a = ap.parse_args(argv)
    pdk = a.pdk or os.environ.get("PDK", "sky130A")
    kit = a.kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), pdk)
    flow = a.flow or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    drivers = a.drivers.split() if a.drivers and a.drivers.split() else None
    try:
        d = load(a.list)
        ents = entries(d, drivers, path=a.list)
        if a.cmd == "list":
            roots = {"kit": _norm(kit), "flow": _norm(flow)}
            for e in ents:
                print(f"{e.root} {e.rel}  {e.read_by}")
                if e.includes:
                    for f, where in model_files(roots[e.root] / e.rel):
                        print(f"{e.root} {os.path.relpath(f, roots[e.root])}  named at "
                              f"{os.path.relpath(where, roots[e.root])}")
            return 0
        probs = check(kit, flow, pdk, d["pdk"], ents)
    except KitListError as e:
        print(f"nokit: cannot check the kit: {e}", file=sys.stderr)
        return 2
    for _, line in probs:
        print(line, file=sys.stderr)
    return 2 if probs else 0


if __name__ == "__main__":
    sys.exit(main())

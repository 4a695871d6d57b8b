#!/usr/bin/env python3
"""What the current release holds and lacks: spec/release.yaml against the repository, GAPS.md
and README.md.

spec/release.yaml lists each release's items (issue 1), each with what makes it built (a path
glob, or a key of a YAML file), and the views every library cell has. For the current release:

- every item not built, and every view a library cell (cells/<cell>/) lacks (`<cell>:<view>`),
  is a row of GAPS.md's section `## Release <n>: not yet built`,
  ``| `<id>` | <what, as spec/release.yaml says it> | <reason> |``, with a reason;
- a row for a built item or a present view, or for no item at all, is an error;
- README.md's section `## What the library holds today` has a table whose first column lists
  every library cell (`` `<cell>` ``) and no other, and a list (``- `<id>`, `<id>`: ...``, the
  ids before the colon) of exactly the ids GAPS.md lists as not yet built.

    release.py check    # the above; exit 1 on any error, each naming file and line
    release.py rows     # the GAPS.md rows that are due (reasons to be written)
    release.py status   # every item and view: built or not
"""
import argparse
import glob
import pathlib
import re
import sys

import yaml

REPO = pathlib.Path(__file__).resolve().parent.parent.parent
for sub in ("cell", "sim", "signoff"):
    sys.path.insert(0, str(REPO / "scripts" / sub))
import celldef  # noqa: E402  (its YAML loader keeps lines)
import lefcheck  # noqa: E402  (the project's LEF reader)
import liberty  # noqa: E402  (the project's Liberty reader)

RELEASE = "spec/release.yaml"
GAPS = "GAPS.md"
README = "README.md"
README_SECTION = "What the library holds today"
KINDS = {"cell", "block", "fault", "view"}
HOLDS = {"lef_macro", "liberty_cell", "verilog_module", "file"}
ID = re.compile(r"^[A-Za-z0-9_.*-]+$")
# A row of the not-yet-built section: | `<id>` | <what> | <reason> |
ROW = re.compile(r"^\|\s*`([^`|]+)`\s*\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|\s*$")


class ReleaseError(Exception):
    pass


def _line(obj, key=None):
    return celldef._line(obj, key)


def load(root):
    """spec/release.yaml of root, checked; errors name file:line."""
    path = pathlib.Path(root) / RELEASE
    try:
        d = celldef.load_yaml_file(path)
    except celldef.CellError as e:
        raise ReleaseError(str(e))

    def err(obj, key, why):
        raise ReleaseError(f"{path}:{_line(obj, key)}: {why}")

    def keys(obj, need, may=()):
        if not isinstance(obj, dict):
            err(obj, None, "want a mapping")
        for k in obj:
            if k not in need and k not in may:
                err(obj, k, f"unknown key '{k}' (known: {', '.join(sorted(set(need) | set(may)))})")
        for k in need:
            if k not in obj:
                err(obj, None, f"missing '{k}'")

    keys(d, ("current", "views", "releases"))
    if not isinstance(d["releases"], dict) or not d["releases"]:
        err(d, "releases", "'releases' must map each release number to its items")
    if d["current"] not in d["releases"]:
        err(d, "current", f"current release {d['current']!r} is not one of 'releases'")
    views = d["views"]
    if not isinstance(views, list) or not views:
        err(d, "views", "'views' must be a list")
    seen = set()
    for v in views:
        keys(v, ("id", "what", "file", "holds"))
        if v["holds"] not in HOLDS:
            err(v, "holds", f"holds '{v['holds']}' is none of {', '.join(sorted(HOLDS))}")
        if not ID.match(str(v["id"])) or v["id"] in seen:
            err(v, "id", f"view id '{v['id']}' is not a plain name or given twice")
        seen.add(v["id"])
    seen = set()
    for n, items in d["releases"].items():
        if not isinstance(n, int) or not isinstance(items, list) or not items:
            err(d["releases"], n, f"release {n!r}: want a number and a list of items")
        for it in items:
            keys(it, ("id", "kind", "what", "built_by"), ("central",))
            if not ID.match(str(it["id"])) or it["id"] in seen:
                err(it, "id", f"item id '{it['id']}' is not a plain name or given twice")
            seen.add(it["id"])
            if it["kind"] not in KINDS:
                err(it, "kind", f"kind '{it['kind']}' is none of {', '.join(sorted(KINDS))}")
            if not str(it["what"]).strip() or "|" in str(it["what"]):
                err(it, "what", "'what' must be a text without '|'")
            b = it["built_by"]
            if isinstance(b, dict) and "path" in b:
                keys(b, ("path",))
                p = str(b["path"])
                if p.startswith("/") or ".." in pathlib.PurePosixPath(p).parts:
                    err(b, "path", f"path '{p}' must stay inside the repository")
            elif isinstance(b, dict) and "yaml" in b:
                keys(b, ("yaml", "key"))
            else:
                err(it, "built_by", "built_by wants {path: <glob>} or {yaml: <file>, key: <key>}")
    return d


def built(item, root):
    """Whether a release item is built in root."""
    b = item["built_by"]
    root = pathlib.Path(root)
    if "path" in b:
        return bool(glob.glob(str(root / b["path"])))
    path = root / b["yaml"]
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise ReleaseError(f"{path}:0: cannot read for item {item['id']}: {e}")
    for part in str(b["key"]).split("."):
        if not isinstance(data, dict) or part not in data:
            return False
        data = data[part]
    return True


def library_cells(root):
    return sorted(p.parent.name for p in (pathlib.Path(root) / "cells").glob("*/cell.yaml"))


def corners(root):
    path = pathlib.Path(root) / "spec" / "yokecells.yaml"
    try:
        return list(yaml.safe_load(path.read_text())["corners"])
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise ReleaseError(f"{path}:0: cannot read the corners: {e}")


class Views:
    """Which views each library cell has, read with the project's readers."""

    def __init__(self, root):
        self.root = pathlib.Path(root)
        self.corners = corners(root)
        self._cache = {}

    def _names(self, path, holds):
        if (path, holds) in self._cache:
            return self._cache[(path, holds)]
        if not path.exists():
            names = set()
        elif holds == "lef_macro":
            try:
                names = set(lefcheck.parse_lef(str(path)))
            except lefcheck.LefError as e:
                raise ReleaseError(str(e))
        elif holds == "liberty_cell":
            try:
                names = {c.name for c in liberty.parse(str(path)).sub("cell")}
            except liberty.LibertyError as e:
                raise ReleaseError(str(e))
        else:
            text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", path.read_text(), flags=re.S)
            names = set(re.findall(r"\bmodule\s+(\w+)", text))
        self._cache[(path, holds)] = names
        return names

    def has(self, view, cell):
        files = [view["file"]]
        if "{corner}" in view["file"]:
            files = [view["file"].replace("{corner}", c) for c in self.corners]
        for f in files:
            path = self.root / f.replace("{cell}", cell)
            if view["holds"] == "file":
                if not path.is_file():
                    return False
            elif cell not in self._names(path, view["holds"]):
                return False
        return True


def status(root):
    """[(id, what, built)] for every item of the current release and every (cell, view)."""
    d = load(root)
    out = [(it["id"], it["what"], built(it, root)) for it in d["releases"][d["current"]]]
    views = Views(root)
    for cell in library_cells(root):
        for v in d["views"]:
            out.append((f"{cell}:{v['id']}", f"{v['what']} of {cell}", views.has(v, cell)))
    return d, out


def section(path, title):
    """(heading line, [(line, text)]) of a Markdown section `## <title>`; None if absent."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as e:
        raise ReleaseError(f"{path}:0: cannot read: {e}")
    for n, ln in enumerate(lines, 1):
        if re.fullmatch(r"##\s+" + re.escape(title) + r"\s*", ln):
            body = []
            for m, ln2 in enumerate(lines[n:], n + 1):
                if re.match(r"^#{1,2}\s", ln2):
                    break
                body.append((m, ln2))
            return n, body
    return None


def gaps_title(n):
    return f"Release {n}: not yet built"


def gap_rows(root, current):
    """{id: (line, what, reason)} of GAPS.md's not-yet-built section; errors for unread lines."""
    path = pathlib.Path(root) / GAPS
    sec = section(path, gaps_title(current))
    if sec is None:
        raise ReleaseError(f"{path}:0: no section '## {gaps_title(current)}'")
    rows, errors, table = {}, [], 0
    for n, ln in sec[1]:
        if not ln.startswith("|"):
            continue
        table += 1
        if table == 1 or re.fullmatch(r"\|(\s*:?-+:?\s*\|)+\s*", ln):
            continue  # header and separator
        m = ROW.match(ln)
        if not m:
            errors.append(f"{path}:{n}: cannot read this row (want | `<id>` | <what> | <reason> |)")
            continue
        if m.group(1) in rows:
            errors.append(f"{path}:{n}: {m.group(1)} listed twice")
        rows[m.group(1)] = (n, m.group(2), m.group(3))
    return rows, errors


def readme_lists(root):
    """(cells of the table, ids of the not-yet-built list, line of the section) of README.md."""
    path = pathlib.Path(root) / README
    sec = section(path, README_SECTION)
    if sec is None:
        raise ReleaseError(f"{path}:0: no section '## {README_SECTION}'")
    cells, missing = {}, {}
    for n, ln in sec[1]:
        m = re.match(r"^\|\s*`([^`]+)`\s*\|", ln)
        if m:
            cells[m.group(1)] = n
        m = re.match(r"^-\s+([^:]*):", ln)
        if m:
            for i in re.findall(r"`([^`]+)`", m.group(1)):
                missing[i] = n
    return cells, missing, sec[0]


def check(root=REPO):
    """Every error of the current release's bookkeeping (empty when all agree)."""
    root = pathlib.Path(root)
    try:
        d, st = status(root)
        rows, errors = gap_rows(root, d["current"])
        cells, listed, rl = readme_lists(root)
    except ReleaseError as e:
        return [str(e)]
    gaps, readme = root / GAPS, root / README
    due = {i: w for i, w, b in st if not b}
    present = {i for i, _, b in st if b}
    for i, what in due.items():
        if i not in rows:
            errors.append(f"{gaps}: {i} ({what}) is not built and has no row in '## {gaps_title(d['current'])}': "
                          f"add | `{i}` | {what} | <reason> |")
    for i, (n, what, reason) in rows.items():
        if i in present:
            errors.append(f"{gaps}:{n}: {i} is built: remove its row")
        elif i not in due:
            errors.append(f"{gaps}:{n}: {i} is no item of release {d['current']} in {RELEASE} and no <cell>:<view>")
        else:
            if what != due[i]:
                errors.append(f"{gaps}:{n}: {i}: what is {what!r}, {RELEASE} says {due[i]!r}")
            if len(reason.split()) < 3:
                errors.append(f"{gaps}:{n}: {i}: no reason given")
    def both_ways(have, said, missing, extra):
        """README's list `said` ({item: line}) against what is so (`have`): each side's misses."""
        errors.extend(f"{readme}:{rl}: {missing.format(i)}" for i in have if i not in said)
        errors.extend(f"{readme}:{n}: {extra.format(i)}" for i, n in said.items() if i not in have)
    both_ways(library_cells(root), cells,
              "the library holds {}, which the table of '## " + README_SECTION + "' does not list",
              "{0} is listed as held, but there is no cells/{0}/cell.yaml")
    both_ways(rows, listed,
              "GAPS.md lists {} as not yet built; the list of '## " + README_SECTION + "' does not",
              "{} is listed as not yet built, but GAPS.md has no row for it")
    return errors


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("command", choices=["check", "rows", "status"])
    ap.add_argument("--root", default=str(REPO))
    a = ap.parse_args(argv)
    try:
        if a.command == "check":
            errs = check(a.root)
            print("\n".join(errs) if errs else "release: ok")
            return 1 if errs else 0
        d, st = status(a.root)
        for i, what, b in st:
            if a.command == "status":
                print(f"{'built' if b else 'NOT BUILT':10} {i}: {what}")
            elif not b:
                print(f"| `{i}` | {what} | <reason> |")
    except ReleaseError as e:
        print(e)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

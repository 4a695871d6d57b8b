#!/usr/bin/env python3
"""Reference cells and the calibration of our characterizer against the kit's Liberty.

  calib.py netlist --def refcells/R/cell.yaml --pex build/ref/kit/K/pex/K.pex.spice -o F
      the netlist yokechar reads for a reference: the extraction of its kit cell, plus its
      wrapper subckt (`netlist` of the definition) whose `* kit pins:` line must be the
      extracted subckt's pins in order (the wrapper connects by position)
  calib.py kit --corner C --lib KIT.lib -o build/calib/kit_C.json
      the kit Liberty's figures of every calibration cell (spec/calibration.yaml `cells`):
      per arc the delay and transition tables with their indices, pin capacitances, leakage states
  calib.py job --def refcells/R/cell.yaml --kit build/calib/kit_C.json -o F
      the cell's charjob (celldef charjob) at the kit's own index values for that cell
The comparison itself is scripts/calib/compare.py (kept apart so that editing it does not
re-characterize anything).

Nothing here names a cell or a pin: cells come from spec/calibration.yaml, pins and arcs from
the definitions (scripts/cell/celldef.py) and the Liberty files. Exit 0 written, 2 bad input.
"""
import argparse
import json
import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import celldef  # noqa: E402
import liberty  # noqa: E402
import ngutil  # noqa: E402

SPEC = REPO / "spec" / "yokecells.yaml"
CALIB = REPO / "spec" / "calibration.yaml"
BUILD = REPO / "build"
TABLES = {"delay_rise": "cell_rise", "delay_fall": "cell_fall",
          "transition_rise": "rise_transition", "transition_fall": "fall_transition"}
FIGURES = list(TABLES) + ["capacitance", "leakage"]
CAP_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance")
# two index values are the same point when this close (the kit prints 6-9 digits)
INDEX_REL = 1e-5


class CalibError(Exception):
    pass


def write_if_changed(path, text):
    """Leave an unchanged output alone (its date too), so that make does not re-characterize a
    cell because this script was edited."""
    path = pathlib.Path(path)
    if path.is_file() and path.read_text() == text:
        return
    ngutil.atomic_write(path, text)


def kit_lib_name(corner):
    return f"sky130_fd_sc_hd__{corner}.lib"


# ----------------------------------------------------------------------------- netlist
def netlist(def_path, pex, out):
    r = celldef.load(def_path)
    if r.kit_cell is None:
        raise CalibError(f"{def_path}:1: not a reference definition (no kit_cell)")
    body, pins = ngutil.netlist_text(pex, r.kit_cell)
    text = f"* {r.name}: extraction of the kit's {r.kit_cell} ({pex})\n{body.rstrip()}\n"
    if r.wrapper is not None:
        wtext = r.wrapper.read_text()
        m = next(((n, ln) for n, ln in enumerate(wtext.splitlines(), 1) if re.match(r"^\*\s*kit pins:", ln)), None)
        if m is None:
            raise CalibError(f"{r.wrapper}:1: no '* kit pins: ...' line (the extracted subckt's pins, in order)")
        want = m[1].split(":", 1)[1].split()
        if want != pins:
            raise CalibError(f"{r.wrapper}:{m[0]}: kit pins {' '.join(want)} differ from the extracted "
                             f"{r.kit_cell} in {pex}: {' '.join(pins)}")
        text += f"* wrapper {r.wrapper.relative_to(REPO) if r.wrapper.is_relative_to(REPO) else r.wrapper}\n"
        text += wtext.rstrip() + "\n"
    write_if_changed(out, text + ".end\n")


# ----------------------------------------------------------------------------- Liberty figures
def cell_figures(lib, cell, cdef):
    """The figures of one cell in one Liberty (kit or ours), arcs from the definition:
    {"slews", "loads", "arcs": {"<rel>-><out>": {table: rows}}, "caps": {pin: {attr: pF}},
     "leakage": {when: nW}, "cell_leakage": nW}."""
    out = {"arcs": {}, "caps": {}, "slews": None, "loads": None}
    for a in cdef.arcs():
        key = f"{a['related']}->{a['output']}"
        out["arcs"][key] = {}
        for t in TABLES.values():
            tab = lib.arc_table(cell, a["output"], a["related"], t)
            s, ld = tab.slew_axis(), tab.load_axis()
            if out["slews"] is None:
                out["slews"], out["loads"] = s, ld
            elif not (_same(s, out["slews"]) and _same(ld, out["loads"])):
                raise CalibError(f"{lib.path}:{tab.line}: {cell} {key} {t}: indices differ from the cell's "
                                 "other tables (one set of indices per cell is characterized)")
            if tab.var1 == "total_output_net_capacitance":
                raise CalibError(f"{lib.path}:{tab.line}: {cell} {key} {t}: load on the first axis is not read")
            out["arcs"][key][t] = tab.values
    for p in cdef.inputs:
        out["caps"][p] = {}
        for attr in CAP_ATTRS:
            v = lib.pin_cap(cell, p, attr)
            if v is None:
                raise CalibError(f"{lib.path}: {cell} pin {p} has no {attr}")
            out["caps"][p][attr] = v
    total, states = lib.leakage(cell)
    out["leakage"], out["cell_leakage"] = states, total
    return out


def _same(a, b):
    return len(a) == len(b) and all(abs(x - y) <= INDEX_REL * max(abs(x), abs(y), 1e-12) for x, y in zip(a, b))


def read_calib(path=CALIB):
    try:
        import yaml
        d = yaml.safe_load(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise CalibError(f"{path}:0: cannot read: {e}")
    cells = celldef.calib_cells(REPO)
    return cells, d.get("bands") or {}


def kit(corner, lib_path, out):
    cells, _ = read_calib()
    lib = liberty.Library(lib_path)
    res = {"corner": corner, "lib": str(lib_path), "cells": {}}
    for c in cells:
        cdef = celldef.load_ref(c)
        res["cells"][c] = cell_figures(lib, cdef.kit_cell, cdef)
    write_if_changed(out, json.dumps(res, indent=1) + "\n")


def job(def_path, kit_json, out):
    cdef = celldef.load(def_path)
    k = json.loads(pathlib.Path(kit_json).read_text())
    if cdef.name not in k["cells"]:
        raise CalibError(f"{kit_json}: no kit figures of {cdef.name} (is it in {CALIB}?)")
    j = celldef.charjob(cdef, celldef.read_spec(SPEC))
    f = k["cells"][cdef.name]
    j["slews_ns"], j["loads_pf"] = f["slews"], f["loads"]
    # The kit's loads go up to ~0.18 pF, where (ss) outputs take ~6 ns to cross and ~5 ns to
    # swing 20-80 %: the window must reach 2 % of the rail (50 -> 98 % of an exponential is 2.3
    # of its 20-80 times), so it is sized from the kit's own slowest point.
    worst = max(max(max(r) for r in f["arcs"][a][t]) for a in f["arcs"] for t in ("cell_rise", "cell_fall"))
    worst_tr = max(max(max(r) for r in f["arcs"][a][t]) for a in f["arcs"]
                   for t in ("rise_transition", "fall_transition"))
    j["cell"]["settle_ns"] = max(float(j["cell"]["settle_ns"]), float(math.ceil(worst + 2.5 * worst_tr)))
    write_if_changed(out, json.dumps(j, indent=1) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("netlist")
    s.add_argument("--def", dest="defn", required=True)
    s.add_argument("--pex", required=True)
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("kit")
    s.add_argument("--corner", required=True)
    s.add_argument("--lib", required=True)
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("job")
    s.add_argument("--def", dest="defn", required=True)
    s.add_argument("--kit", required=True)
    s.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "netlist":
            netlist(a.defn, a.pex, a.out)
        elif a.cmd == "kit":
            kit(a.corner, a.lib, a.out)
        elif a.cmd == "job":
            job(a.defn, a.kit, a.out)
    except (CalibError, celldef.CellError, liberty.LibertyError, ngutil.SimError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

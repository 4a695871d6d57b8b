"""OpenROAD's pin access on one placed instance of a LEF macro; run inside OpenROAD:

    openroad -exit -no_init -threads 1 -python pin_access.py \
        --tech TECH.lef --tracks make_tracks.tcl --lef CELLS.lef --macro CELL --orient R0|MX \
        --out REPORT.json [--only PIN]

Reads the platform's technology LEF and the cells' LEF, places the macro once (10 sites from the
die's left edge, in the second row: R0 is an N row, MX an FS row), connects each signal pin to a
net of its own (or only --only's; OpenROAD skips pins on no net), lays the platform's tracks and
runs `pin_access`. Writes every access point OpenROAD kept, per pin, in the macro's own frame
(database units), the width of each layer the points lie on, and the error `pin_access` raised
(DRT-0073 when a pin has none), as JSON through a temporary file. scripts/signoff/gates.py
(`pin_access`) reads it and decides.
"""
import argparse
import json
import os
import sys

import odb
from openroad import Design, Tech


def main(argv):
    ap = argparse.ArgumentParser()
    for a in ("--tech", "--tracks", "--lef", "--macro", "--orient", "--out"):
        ap.add_argument(a, required=True)
    ap.add_argument("--only")
    a = ap.parse_args(argv)
    if a.orient not in ("R0", "MX"):
        print(f"pin_access.py: orientation {a.orient} is not R0 or MX", file=sys.stderr)
        return 2
    for f in (a.tech, a.tracks, a.lef):
        if not os.path.isfile(f):
            print(f"pin_access.py: cannot read {f}", file=sys.stderr)
            return 2
    tech = Tech()
    tech.readLef(a.tech)
    tech.readLef(a.lef)
    design = Design(tech)
    db = tech.getDB()
    master = db.findMaster(a.macro)
    if master is None:
        print(f"pin_access.py: no MACRO {a.macro} in {a.lef}", file=sys.stderr)
        return 2
    site = master.getSite()
    if site is None:
        print(f"pin_access.py: MACRO {a.macro} names no SITE", file=sys.stderr)
        return 2
    sw, sh = site.getWidth(), site.getHeight()
    chip = odb.dbChip_create(db, db.getTech())
    block = odb.dbBlock_create(chip, "pin_access")
    block.setDieArea(odb.Rect(0, 0, master.getWidth() + 20 * sw, 3 * sh))
    design.evalTclString(f"source {{{a.tracks}}}")
    inst = odb.dbInst_create(block, master, "u")
    inst.setOrient(a.orient)
    inst.setLocation(10 * sw, sh)
    inst.setPlacementStatus("PLACED")
    signal = []
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() in ("POWER", "GROUND"):
            continue
        signal.append(mt.getName())
        if a.only is None or mt.getName() == a.only:
            it.connect(odb.dbNet_create(block, "n_" + mt.getName()))
    if a.only is not None and a.only not in signal:
        print(f"pin_access.py: MACRO {a.macro} has no signal pin {a.only}", file=sys.stderr)
        return 2
    err = design.evalTclString("if {[catch {pin_access} msg]} {set msg} else {set msg {}}")
    pins = {p: [] for p in signal}
    layers = {}
    for acc in block.getAccessPoints():
        mp = acc.getMPin()
        if mp is None or mp.getMTerm().getMaster().getName() != a.macro:
            continue
        layer = acc.getLayer()
        layers[layer.getName()] = layer.getWidth()
        x, y = acc.getPoint()
        pins.setdefault(mp.getMTerm().getName(), []).append([x, y, layer.getName()])
    report = {"macro": a.macro, "orient": a.orient, "only": a.only, "lef": os.path.abspath(a.lef),
              "dbu": db.getTech().getDbUnitsPerMicron(), "error": err, "signal_pins": signal,
              "layer_width": layers, "access_points": pins}
    tmp = a.out + ".part"
    with open(tmp, "w") as f:
        json.dump(report, f, indent=1)
    os.replace(tmp, a.out)
    return 0


sys.exit(main(sys.argv[1:]))

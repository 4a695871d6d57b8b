"""What a routed block's ODB holds, run inside OpenROAD:

    openroad -exit -no_init -threads 1 -python insts.py 6_final.odb OUT.json

Writes (through a temporary file) the block's top, every instance with its master and the
master's LEF class, and for each signal pin its net and the number of access points the detailed
router kept for it (the preferred ones, one per pin access pattern), read with odb.
"""
import json
import os
import sys

import odb
from openroad import Design, Tech


def main(argv):
    if len(argv) != 2:
        print("usage: insts.py 6_final.odb OUT.json", file=sys.stderr)
        return 2
    src, out = argv
    if not os.path.isfile(src):
        print(f"insts.py: cannot read {src}", file=sys.stderr)
        return 2
    tech = Tech()
    design = Design(tech)
    design.readDb(src)
    block = design.getBlock()
    if block is None:
        print(f"insts.py: {src} holds no block", file=sys.stderr)
        return 2
    insts = []
    for inst in block.getInsts():
        m = inst.getMaster()
        pins = {}
        for it in inst.getITerms():
            mt = it.getMTerm()
            if mt.getSigType() in ("POWER", "GROUND"):
                continue
            net = it.getNet()
            pins[mt.getName()] = {"net": net.getName() if net else None,
                                  "access_points": len(it.getPrefAccessPoints())}
        insts.append({"name": inst.getName(), "master": m.getName(), "class": m.getType(), "pins": pins})
    report = {"odb": os.path.abspath(src), "top": block.getName(), "instances": insts}
    tmp = out + ".part"
    with open(tmp, "w") as f:
        json.dump(report, f, indent=1)
    os.replace(tmp, out)
    return 0


sys.exit(main(sys.argv[1:]))

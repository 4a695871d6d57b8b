"""Negative tests: a deliberately damaged copy of the cell (build/damage/<name>/) must be
caught by the gate that owns that kind of fault, and the matching undamaged control must
pass, so no gate can be vacuous.  The shapes to damage are found from the geometry by
scripts/damage/damage.py, so the tests follow the generator.

build/damage/damage_inner_node/{ext,pex}/<cell>.spice stay behind for the simulation gate.
"""
import sys

import pytest

from conftest import BUILD, REPO, make

sys.path.insert(0, str(REPO / "scripts" / "signoff"))
sys.path.insert(0, str(REPO / "scripts" / "damage"))
import damage  # noqa: E402
import gates  # noqa: E402

CELLS = gates.repo_cells(REPO)
# The inner-node cut is about the C-element's x; the other faults are generic.
CELL = "yokecells__c2_1" if "yokecells__c2_1" in CELLS else (CELLS[0] if CELLS else None)
DAMAGE = BUILD / "damage"


@pytest.fixture(scope="module")
def base(kit):
    assert CELL, "no cells/<cell>/<cell>.stick"
    make("views")
    d = BUILD / "cells" / CELL
    return {"mag": str(d / f"{CELL}.mag"), "lef": str(d / f"{CELL}.lef"), "dir": str(d),
            "schematic": str(REPO / "cells" / CELL / f"{CELL}.spice")}


def damaged(name, kind, base, **kw):
    out = DAMAGE / name
    msg = getattr(damage, kind)(CELL, base["mag"], str(out), **kw)
    print(f"{name}: {msg}")
    return str(out / f"{CELL}.mag"), str(out)


def li_spacing(rules):
    return [r for r in rules if "li.3" in r]


def test_damage_spacing(base):
    mag, out = damaged("damage_spacing", "spacing", base, gap_um=0.165)
    assert gates.views(CELL, mag, out, modes=("gds",)).ok
    m = gates.drc_magic(CELL, mag, out)
    print(m.text())
    assert not m.ok, "Magic DRC missed a li1 gap of 0.165 um"
    for layout in gates.LAYOUTS:
        assert li_spacing(m.data[layout]["rules"]), f"{layout}: no li.3 from Magic\n{m.text()}"
    k = gates.drc_klayout(CELL, mag, out)
    print(k.text())
    assert not k.ok, "KLayout DRC missed a li1 gap of 0.165 um"
    for layout in gates.LAYOUTS:
        assert li_spacing(k.data[layout]), f"{layout}: no li.3 from KLayout\n{k.text()}"


def test_spacing_at_rule(base):
    mag, out = damaged("spacing_at_rule", "spacing", base, gap_um=0.17)
    assert gates.views(CELL, mag, out, modes=("gds",)).ok
    m = gates.drc_magic(CELL, mag, out)
    print(m.text())
    assert m.ok, m.text()
    k = gates.drc_klayout(CELL, mag, out)
    print(k.text())
    assert k.ok, k.text()


def test_damage_contact(base):
    control = gates.lvs(CELL, base["dir"], base["schematic"])
    assert control.ok, f"undamaged cell must pass LVS first:\n{control.text()}"
    mag, out = damaged("damage_contact", "contact", base)
    assert gates.views(CELL, mag, out, modes=("ext",)).ok
    r = gates.lvs(CELL, out, base["schematic"])
    print(r.text())
    assert not r.ok, "LVS passed with a node's only contact removed"


def test_damage_inner_node(base):
    control = gates.lvs(CELL, base["dir"], base["schematic"])
    assert control.ok, f"undamaged cell must pass LVS first:\n{control.text()}"
    mag, out = damaged("damage_inner_node", "inner", base)
    # ext and pex both stay here for the simulation gate.
    assert gates.views(CELL, mag, out, modes=("ext", "pex")).ok
    r = gates.lvs(CELL, out, base["schematic"])
    print(r.text())
    assert not r.ok, "LVS passed with the inner node cut"


def test_damage_lef_pin(base):
    good = gates.lef_pins(CELL, base["mag"], base["dir"])
    assert not [p for p in good.problems if "lies off" in p], good.text()
    out = DAMAGE / "damage_lef_pin"
    msg = damage.lef_pin(CELL, base["lef"], str(out))
    print(f"damage_lef_pin: {msg}")
    pin = msg.split()[1]
    r = gates.lef_pins(CELL, base["mag"], str(out), lef=str(out / f"{CELL}.lef"))
    print(r.text())
    assert not r.ok
    assert [p for p in r.problems if f"pin {pin} " in p and "lies off" in p], r.text()

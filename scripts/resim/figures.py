"""The report's figures of a cell, derived from its definition: names, and what each one is.

make_report.py writes them; resim.py re-measures each by name. A figure is (name, corner) with
corner "all" for corner-free figures. Nothing here knows a cell or a pin: arcs, outputs and
targets come from scripts/cell/celldef.py.
"""

REF_POINT = (3, 4)   # (slew index, load index) of the spec's tables: the reference point


def edge_word(rises):
    return "rise" if rises else "fall"


def delay_name(related, output, output_rises):
    return f"delay_{related.lower()}_{output.lower()}_{edge_word(output_rises)}"


def ratio_name(related, output):
    return f"rise_fall_ratio_{related.lower()}_{output.lower()}"


def skew_name(output, output_rises):
    return f"input_skew_{output.lower()}_{edge_word(output_rises)}"


def swing_names(output):
    return f"swing_high_{output.lower()}", f"swing_low_{output.lower()}"


def arc_edges(cdef):
    return [e for a in cdef.arcs() for e in a["edges"]]


def ratio_arcs(cdef):
    """Arcs with both output edges (a rise / fall ratio exists), when the cell has that target."""
    if "rise_fall_ratio" not in cdef.targets:
        return []
    return [a for a in cdef.arcs() if len(a["edges"]) == 2]


def skew_groups(cdef):
    """(output, output_rises, [related inputs]) where two or more inputs switch the same output
    edge, when the cell has the input_skew_max target."""
    if "input_skew_max" not in cdef.targets:
        return []
    out = []
    for o in cdef.outputs:
        for rises in (True, False):
            rel = [e["related"] for e in arc_edges(cdef) if e["output"] == o and e["output_rises"] == rises]
            if len(rel) >= 2:
                out.append((o, rises, rel))
    return out


def expected(cdef, corners):
    """Every figure the cell's report holds: {(name, corner): kind}."""
    figs = {("area_sites", "all"): "area", ("area_um2", "all"): "area"}
    has_cycle = cdef.cycle() is not None
    for c in corners:
        for e in arc_edges(cdef):
            figs[(delay_name(e["related"], e["output"], e["output_rises"]), c)] = "delay"
        if has_cycle:
            figs[("energy_cycle", c)] = "energy"
            if cdef.inputs:
                figs[("energy_cycle_inputs", c)] = "energy_inputs"
        figs[("leakage", c)] = "leakage"
        for o in cdef.outputs:
            # a level the output takes in some stable state (a tie's HI is never low)
            levels = {s["outputs"][o] for s in cdef.stable_states()}
            for name, v in zip(swing_names(o), (1, 0)):
                if v in levels:
                    figs[(name, c)] = "swing"
    tt = corners[0]
    for a in ratio_arcs(cdef):
        figs[(ratio_name(a["related"], a["output"]), tt)] = "ratio"
    for o, rises, _ in skew_groups(cdef):
        figs[(skew_name(o, rises), tt)] = "skew"
    return figs

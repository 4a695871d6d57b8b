#!/usr/bin/env python3
"""Make deliberately damaged Liberty copies (for the resim tests).

  libedit.py IN OUT --cell C --out-pin O --pin P --table cell_rise --entry 3,4 --scale 0.5
  libedit.py IN OUT --cell C --out-pin O --pin P --table fall_power --entry 0,0 --set 0.01

--entry is (slew index, load index). The edit touches one number of one table of the
timing (or internal_power, for *_power) group of output pin --out-pin related to --pin.
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "sim"))
import liberty  # noqa: E402
import ngutil  # noqa: E402


def edit_entry(src, dst, cell, pin, table, slew_i, load_i, fn, out_pin):
    lib = liberty.Library(src)
    if table.endswith("_power"):
        p = lib.cell(cell).one("pin", out_pin, src)
        grp = [g for g in p.sub("internal_power") if g.attrs.get("related_pin", "").strip() == pin][0]
    else:
        grp = lib.timing(cell, out_pin, pin)
    tg = grp.sub(table)
    if len(tg) != 1:
        raise liberty.LibertyError(f"{src}: no {table} for {pin}->{out_pin}")
    tb = lib.table(tg[0], 1.0)
    # row/column of the values array for (slew_i, load_i)
    r, c = (slew_i, load_i) if tb.var1 != "total_output_net_capacitance" else (load_i, slew_i)
    lines = pathlib.Path(src).read_text().split("\n")
    start = tg[0].line - 1
    text = "\n".join(lines[start:])
    m = re.search(r"values\s*\((.*?)\)\s*;", text, re.S)
    rows = list(re.finditer(r'"([^"]*)"', m.group(1)))
    row = rows[r]
    nums = row.group(1).split(",")
    old = float(nums[c])
    nums[c] = f" {fn(old):.7f}" if c else f"{fn(old):.7f}"
    a = m.start(1) + row.start(1)
    b = m.start(1) + row.end(1)
    new_text = text[:a] + ",".join(nums) + text[b:]
    out = "\n".join(lines[:start]) + "\n" + new_text
    ngutil.atomic_write(dst, out)
    return old, fn(old)


def _group(lib, src, cell, pin, table, out_pin):
    if table.endswith("_power"):
        p = lib.cell(cell).one("pin", out_pin, src)
        grp = [g for g in p.sub("internal_power") if g.attrs.get("related_pin", "").strip() == pin][0]
    else:
        grp = lib.timing(cell, out_pin, pin)
    return grp


def scale_table(src, dst, cell, pin, table, factor, out_pin):
    """Every value of one table times factor."""
    lib = liberty.Library(src)
    _scale_values(src, dst, _group(lib, src, cell, pin, table, out_pin).sub(table)[0], factor)


def _scale_values(src, dst, tg, factor):
    """Write src to dst with every value of table group tg times factor."""
    lines = pathlib.Path(src).read_text().split("\n")
    start = tg.line - 1
    text = "\n".join(lines[start:])
    m = re.search(r"values\s*\((.*?)\)\s*;", text, re.S)
    vals = re.sub(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?", lambda n: f"{float(n.group(0)) * factor:.7f}", m.group(1))
    out = "\n".join(lines[:start]) + "\n" + text[:m.start(1)] + vals + text[m.end(1):]
    ngutil.atomic_write(dst, out)


def scale_pin_table(src, dst, cell, pin, table, factor):
    """Every value of one internal_power table of an input pin (input-pin power) times factor."""
    lib = liberty.Library(src)
    groups = [g for g in lib.cell(cell).one("pin", pin, src).sub("internal_power") if g.sub(table)]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{src}: pin {pin} has {len(groups)} internal_power {table}")
    _scale_values(src, dst, groups[0].sub(table)[0], factor)


def map_pin_table(src, dst, cell, pin, table, fn):
    """One internal_power table of an input pin (input-pin power) with every entry replaced by
    fn(slew in ns, entry in pJ) -> pJ."""
    lib = liberty.Library(src)
    groups = [g for g in lib.cell(cell).one("pin", pin, src).sub("internal_power") if g.sub(table)]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{src}: pin {pin} has {len(groups)} internal_power {table}")
    tg = groups[0].sub(table)[0]
    slews = lib.table(tg, 1.0).slew_axis()  # ns (the reader scales the index)
    lines = pathlib.Path(src).read_text().split("\n")
    start = tg.line - 1
    text = "\n".join(lines[start:])
    m = re.search(r"values\s*\((.*?)\)\s*;", text, re.S)
    nums = iter(slews)
    vals = re.sub(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?",
                  lambda n: f"{fn(next(nums), float(n.group(0)) * lib.e_scale) / lib.e_scale:.7f}", m.group(1))
    out = "\n".join(lines[:start]) + "\n" + text[:m.start(1)] + vals + text[m.end(1):]
    ngutil.atomic_write(dst, out)


def rename_table(src, dst, cell, pin, t1, t2, out_pin):
    """Give one table another name (e.g. the only cell_rise of a preset arc called cell_fall)."""
    lib = liberty.Library(src)
    g1 = _group(lib, src, cell, pin, t1, out_pin).sub(t1)[0]
    lines = pathlib.Path(src).read_text().split("\n")
    lines[g1.line - 1] = re.sub(r"\b" + t1 + r"\b", t2, lines[g1.line - 1], count=1)
    ngutil.atomic_write(dst, "\n".join(lines))


def set_leakage(src, dst, cell, values, total):
    """Set every leakage_power value ({when: nW}, in the file's unit) and cell_leakage_power."""
    lib = liberty.Library(src)
    c = lib.cell(cell)
    lines = pathlib.Path(src).read_text().split("\n")
    for lp in c.sub("leakage_power"):
        w = lp.attrs.get("when", "").strip('"').replace(" ", "")
        for i in range(lp.line - 1, len(lines)):
            if re.search(r"\bvalue\s*:", lines[i]):
                lines[i] = re.sub(r"(\bvalue\s*:\s*)([-+0-9.eE]+)", lambda m: m.group(1) + f"{values[w]:.7g}",
                                  lines[i], count=1)
                break
    for i in range(c.line - 1, len(lines)):
        if re.search(r"\bcell_leakage_power\s*:", lines[i]):
            lines[i] = re.sub(r"(\bcell_leakage_power\s*:\s*)([-+0-9.eE]+)", lambda m: m.group(1) + f"{total:.7g}",
                              lines[i], count=1)
            break
    ngutil.atomic_write(dst, "\n".join(lines))


def swap_tables(src, dst, cell, pin, t1, t2, out_pin):
    """Exchange the names of two tables of one group (e.g. cell_rise <-> cell_fall)."""
    lib = liberty.Library(src)
    grp = _group(lib, src, cell, pin, t1, out_pin)
    g1, g2 = grp.sub(t1)[0], grp.sub(t2)[0]
    lines = pathlib.Path(src).read_text().split("\n")
    lines[g1.line - 1] = re.sub(r"\b" + t1 + r"\b", t2, lines[g1.line - 1], count=1)
    lines[g2.line - 1] = re.sub(r"\b" + t2 + r"\b", t1, lines[g2.line - 1], count=1)
    ngutil.atomic_write(dst, "\n".join(lines))


def set_attr(src, dst, cell, group_path, attr, value):
    """Set a simple attribute of the group reached by group_path, a list of (kind, name) with
    name None for the timing group related to a pin given as ("timing", pin)."""
    lib = liberty.Library(src)
    g = lib.cell(cell)
    for kind, name in group_path:
        if kind == "timing":
            g = [t for t in g.sub("timing") if t.attrs.get("related_pin", "").strip() == name][0]
        else:
            g = g.one(kind, name, src)
    text = pathlib.Path(src).read_text()
    lines = text.split("\n")
    # the first occurrence of the attribute after the group's opening line
    for i in range(g.line - 1, len(lines)):
        if re.match(r"\s*" + attr + r"\s*:", lines[i]) or re.search(r"[{;]\s*" + attr + r"\s*:", lines[i]):
            lines[i] = re.sub(r"(\b" + attr + r"\s*:\s*)[^;]*;", lambda m: m.group(1) + value + ";", lines[i], count=1)
            ngutil.atomic_write(dst, "\n".join(lines))
            return
    raise liberty.LibertyError(f"{src}: no {attr} after line {g.line}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out-pin", required=True)
    ap.add_argument("--pin", required=True)
    ap.add_argument("--table", required=True)
    ap.add_argument("--entry", required=True, help="slew_index,load_index")
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--scale", type=float)
    g.add_argument("--set", type=float)
    a = ap.parse_args(argv)
    i, j = (int(x) for x in a.entry.split(","))
    fn = (lambda v: v * a.scale) if a.scale is not None else (lambda v: a.set)
    try:
        old, new = edit_entry(a.src, a.dst, a.cell, a.pin, a.table, i, j, fn, a.out_pin)
    except (liberty.LibertyError, IndexError, AttributeError) as e:
        sys.exit(f"{a.src}: {e}")
    print(f"{a.dst}: {a.pin}->{a.out_pin} {a.table}[{i},{j}] {old} -> {new}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""The Verilog model of a cell, generated from its definition (cells/<cell>/cell.yaml).

The model has the kit's form: outputs first, then inputs, and with USE_POWER_PINS the power,
ground and well pins (VPWR VGND VPB VNB order: power, ground, nwell, pwell) after them; every
output is X unless power is right (power pin 1, ground pin 0). A cell that holds state gets one
UDP per output, its rows from Cell.udp_rows() (a forbidden input state gives x); a
combinational cell gets plain assigns (x in a forbidden input state). The specify block has one
path per arc of Cell.arcs(), each delay the committed tt Liberty's cell_rise / cell_fall at the
reference point (spec characterization: slew index 3, load index 4), in ns rounded to 1 ps: an
arc that switches both output edges is `(IN => OUT) = (rise, fall);`, one that switches a single
edge (preset / clear) is the single-value path `(IN => OUT) = delay;`.

  verilog.py cell CELL -o build/cells/CELL/CELL.v [--def cell.yaml] [--lib LIB] [--spec SPEC]
  verilog.py lib -o build/lib/yokecells.v build/cells/*/*.v    (the merged library model)

Errors (a definition, a Liberty without an arc) name file and line; exit 2, nothing written.
"""
import argparse
import ast
import os
import pathlib
import sys

import yaml

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "scripts" / "sim"))
import celldef  # noqa: E402
import liberty  # noqa: E402
from ngutil import atomic_write  # noqa: E402

TT_LIB = REPO / "lib" / "yokecells__tt_025C_1v80.lib"
SPEC = REPO / "spec" / "yokecells.yaml"
# the kit's order of the power-pin ports
PG_ORDER = ("power", "ground", "nwell", "pwell")
GENERATED = "generated from {src} by scripts/cell/verilog.py; do not edit"


class ModelError(Exception):
    pass


def reference_point(spec):
    ch = spec["characterization"]
    return float(ch["slew_index_ns"][3]), float(ch["load_index_pf"][4])


def verilog_expr(expr):
    """A celldef.Expr as a Verilog expression (the names are the cell's pins)."""
    def go(n):
        if isinstance(n, ast.Expression):
            return go(n.body)
        if isinstance(n, ast.BoolOp):
            op = " & " if isinstance(n.op, ast.And) else " | "
            return "(" + op.join(go(v) for v in n.values) + ")"
        if isinstance(n, ast.UnaryOp):
            return "~" + go(n.operand)
        if isinstance(n, ast.BinOp):
            return f"({go(n.left)} ^ {go(n.right)})"
        if isinstance(n, ast.Name):
            return n.id[2:]
        if isinstance(n, ast.Constant):
            return "1'b1" if n.value else "1'b0"
        raise ModelError(f"{expr.where}: cannot write '{expr.text}' in Verilog")
    return go(expr.tree)


def _sym(v):
    return str(v)


def udp_text(cell, out, rows):
    name = f"{cell.name}__{out.lower()}_udp"
    ins = ", ".join(cell.inputs)
    head = "    //  " + "  ".join(f"{p:>2}" for p in cell.inputs) + "  :  q  :  q+"
    lines = [f"// {out}: state table of {cell.name} (x where the table gives X or the inputs are forbidden)",
             f"primitive {name} (out, {ins});",
             "    output out;", "    reg    out;", f"    input  {ins};", "    table", head]
    for ins_v, cur, nxt in rows:
        lines.append("        " + "  ".join(f"{_sym(v):>2}" for v in ins_v) + f"  :  {_sym(cur)}  :  {_sym(nxt)} ;")
    lines += ["    endtable", "endprimitive"]
    return name, "\n".join(lines)


def specify_lines(cell, lib, lib_name, slew, load):
    """One specify path per arc of the definition, its delays from the Liberty."""
    out = [f"// specify: {lib_name}, input slew {slew:g} ns, load {load:g} pF (cell_rise, cell_fall)"]
    paths = []
    for a in cell.arcs():
        d = {}
        for e in a["edges"]:
            kind = "cell_rise" if e["output_rises"] else "cell_fall"
            try:
                d[kind] = lib.arc_table(cell.name, a["output"], a["related"], kind).at(slew, load)
            except liberty.LibertyError as err:
                raise ModelError(f"{err} (arc {a['related']} -> {a['output']} of {cell.name})")
        if len(d) == 2:
            paths.append(f"    ({a['related']} => {a['output']}) = ({d['cell_rise']:.3f}, {d['cell_fall']:.3f});")
        else:
            (kind, v), = d.items()
            paths.append(f"    ({a['related']} => {a['output']}) = {v:.3f};  // {kind} only ({a['type']})")
    if not paths:
        return []
    return out + ["specify"] + paths + ["endspecify"]


def model_text(cell, lib, lib_name, slew, load, src):
    guard = cell.name.upper() + "_V"
    pg = [cell.role_pin(r) for r in PG_ORDER]
    power, ground = pg[0], pg[1]
    parts = [f"// {cell.name}: {cell.description or cell.kind}",
             "// " + GENERATED.format(src=src) + ".",
             f"// With USE_POWER_PINS the ports {' '.join(pg)} follow the signals; outputs are X unless "
             f"{power}=1 and {ground}=0.",
             f"`ifndef {guard}", f"`define {guard}", "", "`timescale 1ns / 1ps", ""]
    udps = {}
    if cell.sequential:
        for o, rows in cell.udp_rows().items():
            udps[o], text = udp_text(cell, o, rows)
            parts += [text, ""]
    sig = cell.outputs + cell.inputs
    ports = ",\n".join(f"    {p}" for p in sig)
    parts += ["`celldefine", f"module {cell.name} (", ports,
              "`ifdef USE_POWER_PINS", "    ,", ",\n".join(f"    {p}" for p in pg), "`endif", ");"]
    parts += [f"    output {o};" for o in cell.outputs] + [f"    input  {i};" for i in cell.inputs]
    parts += ["`ifdef USE_POWER_PINS"] + [f"    input  {p};" for p in pg]
    parts += [f"    wire   pwr_ok = ({power} === 1'b1) && ({ground} === 1'b0);", "`else",
              "    wire   pwr_ok = 1'b1;", "`endif", ""]
    forb = " | ".join(f"({verilog_expr(e)})" for e in cell.forbidden)
    for o in cell.outputs:
        parts.append(f"    wire   f_{o}, g_{o};")
        if cell.sequential:
            parts.append(f"    {udps[o]} u_{o} (f_{o}, {', '.join(cell.inputs)});")
        else:
            e = verilog_expr(cell.out_expr[o])
            guard_x = f"({forb}) ? 1'bx : " if forb else ""
            parts.append(f"    assign f_{o} = {guard_x}{e};")
        parts.append(f"    assign g_{o} = pwr_ok ? f_{o} : 1'bx;")
        parts.append(f"    buf    b_{o} ({o}, g_{o});")
    spec_l = specify_lines(cell, lib, lib_name, slew, load) if cell.arcs() else []
    if spec_l:
        parts += [""] + ["    " + ln for ln in spec_l]
    parts += ["endmodule", "`endcelldefine", "", f"`endif // {guard}", ""]
    return "\n".join(parts)


def _rel(p):
    p = pathlib.Path(p).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def generate(cell, lib_path=TT_LIB, spec_path=SPEC):
    spec = celldef.read_spec(spec_path)
    slew, load = reference_point(spec)
    lib = None
    if cell.arcs():
        try:
            lib = liberty.Library(lib_path)
        except (OSError, liberty.LibertyError) as e:
            raise ModelError(f"{lib_path}: {e}")
    return model_text(cell, lib, pathlib.Path(lib_path).name, slew, load, _rel(cell.path))


def merge(files):
    head = ["// yokecells: the library's Verilog models, one per cell, merged by scripts/cell/verilog.py.",
            "// Each is generated from cells/<cell>/cell.yaml and the tt Liberty; do not edit.", ""]
    body = []
    for f in sorted(files, key=lambda p: pathlib.Path(p).name):
        body.append(pathlib.Path(f).read_text().rstrip("\n") + "\n")
    return "\n".join(head) + "\n".join(body)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    s = sub.add_parser("cell", help="write one cell's model")
    s.add_argument("cell", help="cell name (cells/<cell>/cell.yaml) or a cell.yaml path")
    s.add_argument("--lib", default=str(TT_LIB))
    s.add_argument("--spec", default=str(SPEC))
    s.add_argument("-o", "--out", required=True)
    s = sub.add_parser("lib", help="merge per-cell models into the library model")
    s.add_argument("models", nargs="+")
    s.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "cell":
            text = generate(celldef.load(a.cell), a.lib, a.spec)
        else:
            text = merge(a.models)
    except (celldef.CellError, ModelError, OSError, yaml.YAMLError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    atomic_write(a.out, text)
    print(f"{a.out}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())

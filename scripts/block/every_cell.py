#!/usr/bin/env python3
"""The every-cell proof block, written from the cell definitions, and the SDC of a block.

    every_cell.py netlist -o every_cell.v [--top every_cell]
        one instance of every library cell (cells/*/cell.yaml, scripts/cell/celldef.py), each
        signal input on a top-level input port and each output on an output port of its own
        (port <cell>__<pin>, instance u_<cell>); a new cell lands in the block with no change here.
    every_cell.py sdc -o BLOCK.sdc [--spec spec/yokecells.yaml]
        the block constraints of the spec (block_sdc, derates, limits) for a block with no loop
        to break: the commands of flow/block/muller_pipe.sdc without its set_disable_timing.

Both write through a temporary file; a broken definition stops with its file and line.
"""
import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
REPO = HERE.parents[1]
sys.path.insert(0, str(REPO / "scripts" / "cell"))
import celldef  # noqa: E402


def netlist(top="every_cell", repo=REPO):
    cells = [celldef.load(n, repo) for n in celldef.cell_names(repo)]
    if not cells:
        raise celldef.CellError(f"{celldef.cells_dir(repo)}:0: no cell definitions")
    ports, decl, insts = [], [], []
    for c in cells:
        conns = []
        for p in c.ports:
            if p.role != "signal":
                continue   # supplies are the flow's (global_connect)
            net = f"{c.name}__{p.name}"
            ports.append(net)
            decl.append(f"  {'input ' if p.direction == 'input' else 'output'} {net};")
            conns.append(f".{p.name}({net})")
        insts.append(f"  {c.name} u_{c.name} ({', '.join(conns)});")
    lines = [f"// {top}: one instance of every library cell, each signal pin on a port of its own.",
             "// Written by scripts/block/every_cell.py from cells/*/cell.yaml; do not edit.",
             f"module {top} ({', '.join(ports)});", *decl, "", *insts, "endmodule", ""]
    return "\n".join(lines)


def sdc(spec):
    s, d, lim = spec["block_sdc"], spec["derates"], spec["limits"]
    return "\n".join([
        "# Block constraints from spec/yokecells.yaml (block_sdc, derates, limits), written by",
        "# scripts/block/every_cell.py for a block with no loop to break; do not edit.",
        f"create_clock -name {s['clock_name']} -period {s['clock_period_ns']}",
        f"set_input_delay {s['input_delay_ns']} -clock {s['clock_name']} [all_inputs]",
        f"set_output_delay {s['output_delay_ns']} -clock {s['clock_name']} [all_outputs]",
        f"set_input_transition {s['input_transition_ns']} [all_inputs]",
        f"set_load {s['output_load_pf']} [all_outputs]",
        f"set_timing_derate -late {d['late']}",
        f"set_timing_derate -early {d['early']}",
        f"set_max_transition {lim['max_transition_ns']} [current_design]",
        f"set_max_fanout {lim['max_fanout']} [current_design]",
        ""])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlist")
    n.add_argument("-o", "--out", required=True)
    n.add_argument("--top", default="every_cell")
    s = sub.add_parser("sdc")
    s.add_argument("-o", "--out", required=True)
    s.add_argument("--spec", default=str(REPO / "spec" / "yokecells.yaml"))
    a = ap.parse_args(argv)
    try:
        if a.cmd == "netlist":
            celldef._atomic(a.out, netlist(a.top))
        else:
            celldef._atomic(a.out, sdc(celldef.read_spec(a.spec)))
    except celldef.CellError as e:
        print(f"every_cell.py: {e}", file=sys.stderr)
        return 2
    except KeyError as e:
        print(f"every_cell.py: {a.spec}: no {e} in the spec", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

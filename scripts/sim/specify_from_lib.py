#!/usr/bin/env python3
"""Write the specify delays of a cell's Verilog model from a Liberty file.

The model holds a block between `// specify-begin` and `// specify-end`; it is replaced with
one `(IN => OUT) = (rise, fall);` path per timing arc, each the Liberty cell_rise / cell_fall
at the reference point (input slew, output load), in ns rounded to 1 ps. The reference point
defaults to the spec's "fanout-4-ish" point: slew_index_ns[3], load_index_pf[4].

  specify_from_lib.py --lib lib/yokecells__tt_025C_1v80.lib --model cells/C/C.v [--check]

With --check nothing is written; exit 1 when the model differs from what the Liberty gives.
"""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import liberty  # noqa: E402
import ngutil  # noqa: E402

BEGIN = "// specify-begin"
END = "// specify-end"


def reference_point(spec_path):
    spec = ngutil.read_spec(spec_path)
    ch = spec["characterization"]
    return float(ch["slew_index_ns"][3]), float(ch["load_index_pf"][4])


def block(lib, lib_path, cell, out_pin, inputs, slew, load, indent):
    lines = [f"{BEGIN}: generated from {lib_path} by scripts/sim/specify_from_lib.py",
             f"// reference: input slew {slew:g} ns, load {load:g} pF (cell_rise, cell_fall)",
             "specify"]
    for pin in inputs:
        r = lib.arc_table(cell, out_pin, pin, "cell_rise").at(slew, load)
        f = lib.arc_table(cell, out_pin, pin, "cell_fall").at(slew, load)
        lines.append(f"    ({pin} => {out_pin}) = ({r:.3f}, {f:.3f});")
    lines += ["endspecify", END]
    return "\n".join(indent + ln for ln in lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True, help="tt Liberty file")
    ap.add_argument("--model", required=True, help="Verilog model to update in place")
    ap.add_argument("--cell", default=None, help="cell name (default: the model's module name)")
    ap.add_argument("--out-pin", default="Q")
    ap.add_argument("--inputs", default="A,B")
    ap.add_argument("--spec", default=str(pathlib.Path(__file__).resolve().parents[2] / "spec" / "yokecells.yaml"))
    ap.add_argument("--slew", type=float, help="reference input slew, ns")
    ap.add_argument("--load", type=float, help="reference load, pF")
    ap.add_argument("--lib-name", default=None, help="name written into the comment (default: file name of --lib)")
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args(argv)

    model = pathlib.Path(a.model)
    try:
        text = model.read_text()
    except OSError as e:
        sys.exit(f"{model}: {e}")
    mod = re.search(r"^\s*module\s+(\w+)", text, re.M)
    cell = a.cell or (mod.group(1) if mod else model.stem)
    m = re.search(r"^([ \t]*)" + re.escape(BEGIN) + r".*?" + re.escape(END) + r"[^\n]*$", text, re.S | re.M)
    if not m:
        sys.exit(f"{model}: no '{BEGIN}' ... '{END}' block")
    slew, load = a.slew, a.load
    if slew is None or load is None:
        try:
            s0, l0 = reference_point(a.spec)
        except ngutil.SimError as e:
            sys.exit(str(e))
        slew = s0 if slew is None else slew
        load = l0 if load is None else load
    try:
        lib = liberty.Library(a.lib)
        new = block(lib, a.lib_name or pathlib.Path(a.lib).name, cell, a.out_pin, a.inputs.split(","), slew, load, m.group(1))
    except liberty.LibertyError as e:
        sys.exit(str(e))
    out = text[:m.start()] + new + text[m.end():]
    if a.check:
        if out != text:
            print(f"{model}: specify block differs from {a.lib}:\n{new}", file=sys.stderr)
            return 1
        print(f"{model}: specify block matches {a.lib}")
        return 0
    if out != text:
        ngutil.atomic_write(model, out)
    print(f"{model}: specify written from {a.lib} at slew {slew:g} ns, load {load:g} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

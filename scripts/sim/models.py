"""The device models every simulation of the project loads: a library file with one section per
model corner of the spec, holding only the devices the spec's `models.devices` lists.

Why: loading the kit's libs.tech/combined/sky130.lib.spice costs ngspice about 5 s of CPU per
run (every device of the process), while a run of one standard cell takes a fraction of a second;
with only the row devices the load takes a few hundredths of a second, so each table point can
be its own ngspice run (one instance per run is also faster per point than many instances in one
transient, which all share every instance's time steps).

How: each section of the kit's library is walked as ngspice would read it (`.include` and
`.lib FILE SECTION`, paths relative to the including file). Kept, in reading order: every
`.param` and `.option(s)` line outside a subcircuit, and the whole `.subckt ... .ends` block of
each listed device. Everything else (other devices, top-level `.model` cards) is left out. The
written file lives under build/ and is never committed; tests/test_models.py checks that it gives
the same figures as the kit's library.

  models.py --spec spec/yokecells.yaml --kit-lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice \
            -o build/models/sky130_rows.lib.spice
"""
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngutil  # noqa: E402


class ModelError(Exception):
    pass


def logical_lines(path):
    """(line number, text) of each logical line: '+' continuations joined, comments dropped."""
    try:
        raw = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as e:
        raise ModelError(f"{path}: cannot read: {e}")
    out = []
    for n, ln in enumerate(raw, 1):
        s = ln.rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + "\n" + s)
        else:
            out.append((n, s))
    return out


def _unquote(tok):
    return tok.strip().strip('"').strip("'")


def section_lines(path, section):
    """The logical lines of `.lib section` ... `.endl` in path."""
    lines = logical_lines(path)
    inside, found, body = False, False, []
    for n, s in lines:
        t = s.split()
        key = t[0].lower()
        if key == ".lib" and len(t) == 2 and not inside and t[1].lower() == section.lower():
            inside, found = True, True
            continue
        if key == ".endl" and inside:
            inside = False
            continue
        if inside:
            body.append((n, s))
    if not found:
        raise ModelError(f"{path}: no section '.lib {section}'")
    if inside:
        raise ModelError(f"{path}: section '{section}' has no .endl")
    return body


def walk(path, lines, devices, out, found, seen):
    """Append to `out` what is kept of `lines` (read from `path`); recurse into includes."""
    base = pathlib.Path(path).parent
    i = 0
    while i < len(lines):
        n, s = lines[i]
        t = s.split()
        key = t[0].lower()
        i += 1
        if key == ".subckt":
            if len(t) < 2:
                raise ModelError(f"{path}:{n}: .subckt without a name")
            # the block to its .ends (the kit's model files nest no subcircuits)
            j = i
            while j < len(lines) and lines[j][1].split()[0].lower() != ".ends":
                j += 1
            if j == len(lines):
                raise ModelError(f"{path}:{n}: .subckt {t[1]} has no .ends")
            if t[1] in devices:
                found.add(t[1])
                out.append(f"* {t[1]}: {path} line {n}")
                out.extend(x for _, x in lines[i - 1:j + 1])
            i = j + 1
        elif key in (".param", ".option", ".options"):
            out.append(s)
        elif key in (".include", ".inc"):
            if len(t) < 2:
                raise ModelError(f"{path}:{n}: .include without a file")
            f = (base / _unquote(s.split(None, 1)[1])).resolve()
            if f not in seen:
                seen.add(f)
                walk(f, logical_lines(f), devices, out, found, seen)
        elif key == ".lib":
            if len(t) != 3:
                raise ModelError(f"{path}:{n}: cannot read '{s.splitlines()[0]}' (want .lib FILE SECTION)")
            f = (base / _unquote(t[1])).resolve()
            walk(f, section_lines(f, t[2]), devices, out, found, {f} | seen)


def model_sections(spec):
    """Every model section the spec's corners and function corners name, in first-seen order."""
    names = []
    for part in ("corners", "function_corners"):
        for c in (spec.get(part) or {}).values():
            if c["model"] not in names:
                names.append(c["model"])
    return names


def build(kit_lib, sections, devices):
    """The text of the row-device library: one `.lib SECTION` per section."""
    kit_lib = pathlib.Path(kit_lib).resolve()
    text = [f"* Device models of {kit_lib}, sections {' '.join(sections)}, devices {' '.join(devices)} only:",
            "* written by scripts/sim/models.py (build output, never committed)."]
    for sec in sections:
        out, found = [], set()
        walk(kit_lib, section_lines(kit_lib, sec), set(devices), out, found, {kit_lib})
        missing = [d for d in devices if d not in found]
        if missing:
            raise ModelError(f"{kit_lib}: section {sec} defines no subcircuit {', '.join(missing)}")
        text += [f".lib {sec}", *out, f".endl {sec}"]
    return "\n".join(text) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", required=True)
    ap.add_argument("--kit-lib", default=str(ngutil.KIT_MODEL_LIB))
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    try:
        spec = ngutil.read_spec(a.spec)
        try:
            devices = [str(d) for d in spec["models"]["devices"]]
        except (KeyError, TypeError):
            raise ModelError(f"{a.spec}: no list models.devices")
        if not devices:
            raise ModelError(f"{a.spec}: models.devices is empty")
        text = build(a.kit_lib, model_sections(spec), devices)
    except (ModelError, ngutil.SimError) as e:
        print(f"models: error: {e}", file=sys.stderr)
        return 1
    ngutil.atomic_write(a.out, text)
    print(f"models: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

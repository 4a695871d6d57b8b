"""Give a Magic-written cell LEF the kit's power-pin form: VPWR/VGND pins on met1 alone.

Magic's `lef write` without -toplayer (needed so signal pins keep their li1 shapes) also lists
the li1 rails and supply straps under the power pins. The kit shows them as li1 obstruction:
this moves every non-met1 layer of a SHAPE ABUTMENT power/ground pin into OBS.
    lef_kitform.py CELL.lef            (rewritten in place, through a temporary file)
"""
import os
import sys


def kitform(lines):
    out, moved = [], {}
    i = 0
    while i < len(lines):
        line = lines[i]
        words = line.split()
        if words[:1] == ["PIN"]:
            block = [line]
            i += 1
            while not (lines[i].split()[:1] == ["END"] and lines[i].split()[1:2] == words[1:2]):
                block.append(lines[i])
                i += 1
            block.append(lines[i])
            text = " ".join(block)
            if "SHAPE ABUTMENT" in text and ("USE POWER" in text or "USE GROUND" in text):
                kept, layer = [], None
                for b in block:
                    w = b.split()
                    if w[:1] == ["LAYER"]:
                        layer = w[1]
                    elif w[:1] in (["END"], ["PORT"]):
                        layer = None
                    if layer is not None and layer != "met1":
                        if w[:1] == ["RECT"]:
                            moved.setdefault(layer, []).append(b)
                        continue
                    kept.append(b)
                block = kept
            out.extend(block)
            i += 1
            continue
        if words[:1] == ["OBS"] and moved:
            out.append(line)
            i += 1
            current = None
            while lines[i].split()[:1] != ["END"]:
                w = lines[i].split()
                if w[:1] == ["LAYER"]:
                    if current in moved:
                        out.extend(moved.pop(current))
                    current = w[1]
                out.append(lines[i])
                i += 1
            if current in moved:
                out.extend(moved.pop(current))
            for layer, rects in moved.items():
                out.append(f"      LAYER {layer} ;\n")
                out.extend(rects)
            moved = {}
            continue
        if words[:1] == ["END"] and words[1:2] and not line.startswith(" ") and moved:
            # a macro whose every net is a pin (a tie cell) has no OBS: give it one
            out.append("  OBS\n")
            for layer, rects in moved.items():
                out.append(f"      LAYER {layer} ;\n")
                out.extend(rects)
            out.append("  END\n")
            moved = {}
        out.append(line)
        i += 1
    if moved:
        raise ValueError("power-pin shapes to move but the macro has no OBS section")
    return out


def main(path):
    try:
        with open(path) as f:
            lines = f.readlines()
        new = kitform(lines)
    except (OSError, ValueError, IndexError) as err:
        print(f"{path}: {err}", file=sys.stderr)
        return 1
    tmp = path + ".part"
    with open(tmp, "w") as f:
        f.writelines(new)
    os.replace(tmp, path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

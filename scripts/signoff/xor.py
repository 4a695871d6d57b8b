# KLayout Python (klayout -b -r xor.py -rd gds=OURS.gds -rd cell=NAME -rd kit=KIT.gds
#                 -rd report=OUT.txt)
# XOR diff, poly, li1 and met1 of cell NAME against every kit cell of the same width
# (every sky130_fd_sc_hd cell is one row tall, so this includes all cells of the same
# bounding-box size) and against any kit cell whose whole bbox matches.  Both sides are
# moved so their cell boundary's lower-left is the origin.  One line per kit cell:
#   <kitcell> diff=N poly=N li1=N met1=N equal=0|1
# (N = polygons left after the XOR), then "compared=N equal=M".
import os
import klayout.db as db

LAYERS = (('diff', 65, 20), ('poly', 66, 20), ('li1', 67, 20), ('met1', 68, 20))
# Magic writes the boundary on 235/4, the kit GDS has its outline on 236/0.
BOUNDARY = ((235, 4), (236, 0))


def load(path):
    lay = db.Layout()
    lay.read(path)
    return lay


def boundary(lay, cell):
    for ln, dt in BOUNDARY:
        li = lay.find_layer(ln, dt)
        if li is not None:
            bb = db.Region(cell.begin_shapes_rec(li)).bbox()
            if not bb.empty():
                return bb, True
    return cell.bbox(), False


def shapes(lay, cell, origin):
    out = {}
    shift = db.Trans(-origin.left, -origin.bottom)
    for name, ln, dt in LAYERS:
        li = lay.find_layer(ln, dt)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged().transformed(shift)
    return out


def main():
    ours_lay = load(gds)
    ours = ours_lay.cell(cell)
    if ours is None:
        raise RuntimeError('%s: no cell %s' % (gds, cell))
    obox, has_b = boundary(ours_lay, ours)
    if not has_b:
        raise RuntimeError('%s: cell %s has no boundary (235/4 or 236/0)' % (gds, cell))
    ours_s = shapes(ours_lay, ours, obox)
    full = ours.bbox().moved(-obox.left, -obox.bottom)
    kit_lay = load(kit)
    if abs(kit_lay.dbu - ours_lay.dbu) > 1e-12:
        raise RuntimeError('database units differ: %s vs %s' % (ours_lay.dbu, kit_lay.dbu))
    lines = []
    n_eq = 0
    for kc in kit_lay.each_cell():
        kbox, _ = boundary(kit_lay, kc)
        kfull = kc.bbox().moved(-kbox.left, -kbox.bottom)
        if kbox.width() != obox.width() and kfull != full:
            continue
        ks = shapes(kit_lay, kc, kbox)
        counts = [(name, (ours_s[name] ^ ks[name]).count()) for name, _, _ in LAYERS]
        eq = all(n == 0 for _, n in counts)
        n_eq += eq
        lines.append('%s %s equal=%d' % (kc.name, ' '.join('%s=%d' % c for c in counts), eq))
    lines.append('compared=%d equal=%d' % (len(lines), n_eq))
    tmp = report + '.part'
    with open(tmp, 'w') as f:
        f.write('\n'.join(lines) + '\n')
    os.replace(tmp, report)


main()

#!/usr/bin/env python3
"""Damage a copy of a cell's .mag (or LEF) in one known way, for the negative tests.

    damage.py spacing   CELL SRC.mag OUTDIR --gap-um 0.165   li1 pair of two nets set to a gap
    damage.py contact   CELL SRC.mag OUTDIR                  the only contact of a node removed
    damage.py inner     CELL SRC.mag OUTDIR                  an inner n/p drain node cut in two
    damage.py lef-pin   CELL SRC.lef OUTDIR                  a signal pin RECT moved off its shape

The shapes are found from the geometry (never by line number), so the damage follows
the generator.  The copy is written to OUTDIR/CELL.mag (or OUTDIR/CELL.lef) and a line
describing the change is printed (and returned by the functions).
"""
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'signoff'))
import lefcheck  # noqa: E402
import magtext  # noqa: E402
from magtext import PLANES, Rect  # noqa: E402

U = magtext.UNIT_UM
LI_SPACING = 34          # li.3: 0.17 um in .mag units


class DamageError(Exception):
    pass


def _gap(a, b):
    """(gap, axis) between two rects that face each other across a straight gap with a
    positive parallel run; None otherwise."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    if ox > 0 and oy < 0:
        return -oy, 'y'
    if oy > 0 and ox < 0:
        return -ox, 'x'
    return None


def li_pairs(mag):
    """Facing pairs of li1 shapes on different nets: [(gap, locali rect a, rect b, axis)],
    closest first.  `a` is always a plain locali rect (the one that will move), so a
    contact is never resized."""
    conn = mag.connectivity()
    li = [(i, layer, r) for i, (layer, r) in enumerate(conn.items) if 'li' in PLANES[layer]]
    all_li = [r for _, _, r in li]
    out = []
    for i, la, a in li:
        if la != 'locali':
            continue
        for j, lb, b in li:
            if conn.comp[i] == conn.comp[j]:
                continue
            g = _gap(a, b)
            if g is None:
                continue
            gap, axis = g
            # The strip between a and b must be free of li1, so a's facing edge is
            # the boundary of its shape.
            if axis == 'x':
                lo, hi = max(a[1], b[1]), min(a[3], b[3])
                strip = Rect(a[2], lo, b[0], hi) if a[2] <= b[0] else Rect(b[2], lo, a[0], hi)
            else:
                lo, hi = max(a[0], b[0]), min(a[2], b[2])
                strip = Rect(lo, a[3], hi, b[1]) if a[3] <= b[1] else Rect(lo, b[3], hi, a[1])
            if any(_overlaps(strip, r) for r in all_li):
                continue
            out.append((gap, a, b, axis))
    out.sort(key=lambda t: (t[0] != LI_SPACING, t[0], t[1], t[2]))
    return out


def _overlaps(a, b):
    return min(a[2], b[2]) > max(a[0], b[0]) and min(a[3], b[3]) > max(a[1], b[1])


def _copy_target(cell, outdir, ext='.mag'):
    if os.path.isdir(outdir):
        shutil.rmtree(outdir)
    os.makedirs(outdir)
    return os.path.join(outdir, cell + ext)


def spacing(cell, src, outdir, gap_um):
    """Move the facing edge of the closest li1 pair of different nets (preferring a pair
    at exactly the 0.17 rule) so their gap becomes gap_um."""
    mag = magtext.Mag(src)
    pairs = li_pairs(mag)
    if not pairs:
        raise DamageError(f'{src}: no facing li1 pair of two nets found')
    gap, a, b, axis = pairs[0]
    want = round(gap_um / U)
    d = gap - want
    if axis == 'x':
        na = Rect(a[0], a[1], a[2] + d, a[3]) if a[2] <= b[0] else Rect(a[0] - d, a[1], a[2], a[3])
    else:
        na = Rect(a[0], a[1], a[2], a[3] + d) if a[3] <= b[1] else Rect(a[0], a[1] - d, a[2], a[3])
    if d:
        mag.remove_rect('locali', a)
        mag.add_rect('locali', na)
    new_gap = _gap(na, b)[0]
    assert new_gap == want, (new_gap, want)
    out = _copy_target(cell, outdir)
    mag.write(out)
    return (f'li1 {Rect(*a).um()} -> {Rect(*na).um()}: gap to {Rect(*b).um()} '
            f'{gap * U:.3f} -> {new_gap * U:.3f} um (axis {axis})')


def _remove_contact(mag, layer, r):
    """Take the cut out but leave both layers it joined."""
    mag.remove_rect(layer, r)
    for res in magtext.CONTACT_RESIDUES[layer]:
        mag.add_rect(res, r)


def single_contacts(mag):
    """Contacts that are the only link between their lower-layer node and li1:
    [(layer, rect, node description)], gate (poly) contacts first."""
    conn = mag.connectivity()
    out = []
    for layer, lower in (('polycont', 'poly'), ('ndiffc', 'ndiff'), ('pdiffc', 'pdiff')):
        # Components of the lower plane alone (diffusion split by channels).
        items = [(l, r) for l, r in conn.items if lower in PLANES[l]]
        sub = _components(items, lower)
        for comp in sub:
            cuts = [r for l, r in comp if l == layer]
            if len(cuts) == 1:
                out.append((layer, cuts[0], f'{lower} node with {len(comp)} shapes'))
    return out


def _components(items, plane):
    sets = magtext.DisjointSets(len(items))
    for i in range(len(items)):
        for j in range(i + 1, len(items)):
            if magtext.touches(items[i][1], items[j][1]):
                sets.union(i, j)
    groups = {}
    for i, it in enumerate(items):
        groups.setdefault(sets.find(i), []).append(it)
    return list(groups.values())


def contact(cell, src, outdir):
    mag = magtext.Mag(src)
    cands = single_contacts(mag)
    if not cands:
        raise DamageError(f'{src}: no node with a single contact')
    layer, r, why = cands[0]
    _remove_contact(mag, layer, r)
    out = _copy_target(cell, outdir)
    mag.write(out)
    return f'removed {layer} {Rect(*r).um()} (the only contact of a {why})'


def inner_nodes(mag):
    """Components with no port label that hold both n- and p-diffusion contacts
    (the n and p drains of an inner node)."""
    conn = mag.connectivity()
    names = conn.net_names()
    ports = set(mag.ports())
    comps = {}
    for i, (layer, r) in enumerate(conn.items):
        comps.setdefault(conn.comp[i], []).append((layer, r))
    out = []
    for c, items in comps.items():
        layers = {l for l, _ in items}
        if names.get(c, set()) & ports:
            continue
        if 'ndiffc' in layers and 'pdiffc' in layers:
            out.append((sorted(names.get(c, set())), c, items))
    # The largest first (the most shapes: the node that reaches furthest).
    out.sort(key=lambda t: -len(t[2]))
    return out


def _splits(items, removed, groups=('ndiffc', 'pdiffc')):
    """True if, without item `removed`, no n-contact connects to any p-contact."""
    rest = [it for k, it in enumerate(items) if k != removed]
    sets = magtext.DisjointSets(len(rest))
    for i in range(len(rest)):
        for j in range(i + 1, len(rest)):
            li, ri = rest[i]
            lj, rj = rest[j]
            if set(PLANES[li]) & set(PLANES[lj]) and magtext.touches(ri, rj):
                sets.union(i, j)
    find = sets.find
    ncomp = {find(i) for i, (l, _) in enumerate(rest) if l == groups[0]}
    pcomp = {find(i) for i, (l, _) in enumerate(rest) if l == groups[1]}
    return bool(ncomp) and bool(pcomp) and not (ncomp & pcomp)


def inner(cell, src, outdir):
    """Cut the li1 (or met1) that joins the n- and p-side drains of an inner node: the
    smallest single locali/metal1 shape whose removal separates them."""
    mag = magtext.Mag(src)
    nodes = inner_nodes(mag)
    if not nodes:
        raise DamageError(f'{src}: no inner node with both n and p drains')
    label, _, items = nodes[0]
    order = sorted(range(len(items)), key=lambda k: (items[k][0] != 'locali',
                                                     (items[k][1][2] - items[k][1][0]) *
                                                     (items[k][1][3] - items[k][1][1])))
    for k in order:
        layer, r = items[k]
        if layer not in ('locali', 'metal1'):
            continue
        if _splits(items, k):
            mag.remove_rect(layer, r)
            out = _copy_target(cell, outdir)
            mag.write(out)
            return (f'cut inner node {label or "(unlabelled)"}: removed {layer} '
                    f'{Rect(*r).um()} joining its n and p drains')
    raise DamageError(f'{src}: no single li1/met1 shape joins the n and p drains of the inner node')


def lef_pin(cell, src, outdir, mag_path=None):
    """Move the largest RECT of a signal pin (li1 first) by its own size + 0.17 um, so it
    no longer lies on its net's shape (inside the cell and clear of the pin where it can)."""
    macros = lefcheck.parse_lef(src)
    if cell not in macros:
        raise DamageError(f'{src}: no MACRO {cell}')
    m = macros[cell]
    width = m.get('size', (0, 0))[0]
    pins = [(n, p) for n, p in sorted(m['pins'].items()) if p['use'] == 'SIGNAL' and p['rects']]
    if not pins:
        raise DamageError(f'{src}: no signal pin with a RECT')
    # Prefer a li1 pin (the kit form); take its largest RECT.
    pins.sort(key=lambda t: t[1]['rects'][0][0] != 'li1')
    name, pin = pins[0]
    rects = [t for t in pin['rects'] if t[0] == 'li1'] or pin['rects']
    layer, r, lineno = max(rects, key=lambda t: (t[1][2] - t[1][0]) * (t[1][3] - t[1][1]))
    height = m.get('size', (0, 2.72))[1]
    dx, dy = (r[2] - r[0]) + 0.17, (r[3] - r[1]) + 0.17
    moves = [(dx, 0), (-dx, 0), (0, dy), (0, -dy)]

    def moved(t):
        return (r[0] + t[0], r[1] + t[1], r[2] + t[0], r[3] + t[1])

    def inside(q):
        return q[0] >= 0 and q[1] >= 0 and q[2] <= width and q[3] <= height

    def clear(q):
        return not any(min(q[2], o[2]) > max(q[0], o[0]) and min(q[3], o[3]) > max(q[1], o[1])
                       for _, o, _ in pin['rects'])
    # Inside the cell and off every shape of the pin if possible, else just off its own spot.
    new = next((moved(t) for t in moves if inside(moved(t)) and clear(moved(t))),
               next((moved(t) for t in moves if inside(moved(t))), moved(moves[0])))
    with open(src) as f:
        lines = f.read().split('\n')
    old = lines[lineno - 1]
    indent = old[:len(old) - len(old.lstrip())]
    lines[lineno - 1] = indent + 'RECT %.3f %.3f %.3f %.3f ;' % new
    out = _copy_target(cell, outdir, '.lef')
    with open(out + '.part', 'w') as f:
        f.write('\n'.join(lines))
    os.replace(out + '.part', out)
    return f'pin {name} {layer} RECT {r} -> {tuple(round(v, 3) for v in new)} (line {lineno})'


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    kind, cell, src, outdir = argv[1:5]
    try:
        if kind == 'spacing':
            if '--gap-um' not in argv:
                raise DamageError('spacing needs --gap-um')
            msg = spacing(cell, src, outdir, float(argv[argv.index('--gap-um') + 1]))
        elif kind == 'contact':
            msg = contact(cell, src, outdir)
        elif kind == 'inner':
            msg = inner(cell, src, outdir)
        elif kind == 'lef-pin':
            msg = lef_pin(cell, src, outdir)
        else:
            print(f'unknown damage {kind}\n{__doc__}', file=sys.stderr)
            return 2
    except (DamageError, magtext.MagError, lefcheck.LefError) as e:
        print(f'damage {kind}: {e}', file=sys.stderr)
        return 1
    print(msg)
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))

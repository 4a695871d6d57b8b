"""LEF checks: a per-cell LEF against its .mag (header, pins on their own net's shapes,
an mcon landing in every signal pin) and the committed library LEF against the
regenerated one.  Pure Python; importable and runnable (see gates.py)."""
import os
import re

import magtext

# Usable via centres for an L1M1 landing that keeps 0.14 um from the met1 rails.
Y_TRACKS_UM = (0.51, 0.85, 1.19, 1.53, 1.87, 2.21)
MCON_HALF = 17          # half of 0.17 um in .mag units
LEF_PLANE = {'li1': 'li', 'met1': 'm1'}


class LefError(Exception):
    pass


# A GAPS.md row of a signal pin that is not yet on li1 alone (the kit's pin form):
# | <cell> | signal pin `<pin>` on li1 alone ... | li1 | li1 + met1: <why> | tests/test_lef.py |
GAP_PIN = re.compile(r'^\|\s*(\S+)\s*\|\s*signal pin `(\w+)` on li1 alone')


def met1_pin_gaps(gaps_path):
    """(cell, pin) pairs that GAPS.md lists as carrying met1 beside li1."""
    if not os.path.exists(gaps_path):
        return set()
    with open(gaps_path) as f:
        return {m.groups() for m in map(GAP_PIN.match, f) if m}


def parse_lef(path):
    """{macro: {'size':(w,h), 'class':..., 'site':..., 'symmetry':..., 'foreign':...,
    'pins': {name: {'direction','use','shape','rects':[(layer,(x1,y1,x2,y2))]}}}}"""
    if not os.path.isfile(path):
        raise LefError(f'{path}: no such LEF file')
    macros = {}
    mac = pin = None
    in_port = in_obs = False
    layer = None
    with open(path) as f:
        for k, raw in enumerate(f, 1):
            w = raw.replace(';', ' ; ').split()
            if not w:
                continue
            key = w[0]
            try:
                if key == 'MACRO':
                    mac = {'pins': {}, 'line': k}
                    macros[w[1]] = mac
                elif mac is None:
                    continue
                elif key == 'PIN':
                    pin = {'rects': [], 'use': None, 'direction': None, 'shape': None, 'line': k}
                    mac['pins'][w[1]] = pin
                elif key == 'END' and pin is not None and len(w) > 1 and w[1] in mac['pins']:
                    pin = None
                elif key == 'END' and len(w) > 1 and w[1] in macros:
                    mac = None
                elif key == 'PORT':
                    in_port = True
                elif key == 'OBS':
                    in_obs = True
                elif key == 'END' and len(w) == 1:
                    in_port = in_obs = False
                elif key == 'LAYER':
                    layer = w[1]
                elif key == 'RECT':
                    r = tuple(float(v) for v in w[1:5])
                    if in_port and pin is not None:
                        pin['rects'].append((layer, r, k))
                elif pin is not None and key in ('USE', 'DIRECTION', 'SHAPE'):
                    pin[key.lower()] = w[1]
                elif pin is None and key == 'SIZE':
                    mac['size'] = (float(w[1]), float(w[3]))
                elif pin is None and key in ('CLASS', 'SITE', 'FOREIGN'):
                    mac[key.lower()] = w[1]
                elif pin is None and key == 'SYMMETRY':
                    mac['symmetry'] = ' '.join(x for x in w[1:] if x != ';')
            except (IndexError, ValueError):
                raise LefError(f'{path}:{k}: cannot read: {raw.strip()}')
    return macros


def to_units(v, where):
    u = round(v / magtext.UNIT_UM)
    if abs(u * magtext.UNIT_UM - v) > 1e-6:
        raise LefError(f'{where}: {v} is off the 0.005 um grid')
    return u


def mcon_landings(rects):
    """(x, y) centres in um of 0.17x0.17 squares inside the union of rects (mag units)
    centred on a usable y-track; x scanned on the 0.005 grid."""
    found = []
    if not rects:
        return found
    xs = min(r[0] for r in rects)
    xe = max(r[2] for r in rects)
    for yt in Y_TRACKS_UM:
        yc = round(yt / magtext.UNIT_UM)
        for xc in range(xs + MCON_HALF, xe - MCON_HALF + 1):
            sq = (xc - MCON_HALF, yc - MCON_HALF, xc + MCON_HALF, yc + MCON_HALF)
            if magtext.covered(sq, rects):
                found.append((round(xc * magtext.UNIT_UM, 3), yt))
                break
    return found


def pin_problems(cell, lef_path, mag_path, met1_gaps=frozenset()):
    """Every way the cell's LEF disagrees with the .mag or the kit form; [] = pass. A signal pin
    is on li1 alone, or on li1 with met1 beside it when (cell, pin) is in met1_gaps (a GAPS.md
    row); a listed pin that is on li1 alone is a problem too (its row must go)."""
    mag = magtext.Mag(mag_path)
    macros = parse_lef(lef_path)
    if cell not in macros:
        return [f'{lef_path}: no MACRO {cell}']
    m = macros[cell]
    bad = []
    fb = mag.fixed_bbox()
    want_size = (round((fb[2] - fb[0]) * magtext.UNIT_UM, 3), round((fb[3] - fb[1]) * magtext.UNIT_UM, 3))
    if m.get('size') != want_size:
        bad.append(f'SIZE {m.get("size")} != FIXED_BBOX {want_size}')
    for key, want in (('class', 'CORE'), ('site', 'unithd'), ('symmetry', 'X Y R90')):
        if m.get(key) != want:
            bad.append(f'{key.upper()} is {m.get(key)!r}, kit form wants {want!r}')
    ports = mag.ports()
    if set(ports) != set(m['pins']):
        bad.append(f'LEF pins {sorted(m["pins"])} != .mag ports {sorted(ports)}')
    conn = mag.connectivity()
    for name, pin in sorted(m['pins'].items()):
        where = f'{lef_path}:{pin["line"]} pin {name}'
        layers = {r[0] for r in pin['rects']}
        if not pin['rects']:
            bad.append(f'{where}: no RECT')
            continue
        if name in ('VPWR', 'VGND'):
            # Kit form: the met1 rail is the pin, on met1 alone (li1 rails go to OBS).
            want_use = 'POWER' if name == 'VPWR' else 'GROUND'
            if pin['use'] != want_use or pin['shape'] != 'ABUTMENT' or layers != {'met1'}:
                bad.append(f'{where}: want USE {want_use}, SHAPE ABUTMENT on met1; got '
                           f'{pin["use"]} {pin["shape"]} {sorted(layers)}')
            fb_w = fb[2] - fb[0]
            rail_y = (-48, 48) if name == 'VGND' else (fb[3] - 48, fb[3] + 48)
            rail = magtext.Rect(fb[0], rail_y[0], fb[0] + fb_w, rail_y[1])
            if not any(layer == 'met1' and magtext.Rect(*(to_units(v, where) for v in r)) == rail
                       for layer, r, _ in pin['rects']):
                bad.append(f'{where}: no full-width met1 rail RECT {rail.um()}')
        elif name in ('VPB', 'VNB'):
            want_layer = 'nwell' if name == 'VPB' else 'pwell'
            if layers != {want_layer}:
                bad.append(f'{where}: want LAYER {want_layer}, got {sorted(layers)}')
            continue
        else:
            if pin['use'] != 'SIGNAL':
                bad.append(f'{where}: USE {pin["use"]}, want SIGNAL')
            listed = (cell, name) in met1_gaps
            if layers != {'li1'} and not (listed and layers == {'li1', 'met1'}):
                bad.append(f'{where}: signal pin on {sorted(layers)}; kit form wants li1 alone'
                           + (' (met1 beside it only with a GAPS.md row)' if not listed else ''))
            if listed and layers == {'li1'}:
                bad.append(f'{where}: on li1 alone, but GAPS.md lists it with met1: remove the row')
        # The net's shapes, found from the .mag port label(s), independent of the LEF.
        comps = set()
        for lb in ports.get(name, []):
            c = conn.label_component(lb)
            if c is not None:
                comps.add(c)
        if not comps:
            bad.append(f'{where}: no .mag label of {name} sits on li1/met1')
            continue
        pin_rects = []
        for layer, r, k in pin['rects']:
            u = magtext.Rect(*(to_units(v, f'{lef_path}:{k}') for v in r))
            plane = LEF_PLANE.get(layer)
            if plane is None:
                bad.append(f'{lef_path}:{k}: pin {name} RECT on layer {layer}')
                continue
            if layer == 'li1':
                pin_rects.append(u)
            net = [g for c in comps for g in conn.geometry(c, plane)]
            miss = magtext.uncovered(u, net)
            if miss:
                area = sum((p[2] - p[0]) * (p[3] - p[1]) for p in miss) * magtext.UNIT_UM ** 2
                bad.append(f'{lef_path}:{k}: pin {name} RECT {r} lies off the {layer} of net '
                           f'{name} ({area:.4f} um2 uncovered)')
        if name in ('VPWR', 'VGND'):
            continue
        if pin_rects and not mcon_landings(pin_rects):
            bad.append(f'{where}: no 0.17x0.17 mcon landing inside the pin on a y-track '
                       f'{Y_TRACKS_UM}')
    return bad


def lib_lef_problems(committed, built):
    """[] if the committed library LEF equals the regenerated one."""
    for p in (committed, built):
        if not os.path.isfile(p):
            return [f'{p}: missing']
    with open(committed) as f:
        a = f.read().splitlines()
    with open(built) as f:
        b = f.read().splitlines()
    if a == b:
        return []
    hint = ' (if the change is meant: make lib-lef-update, then commit lib/yokecells.lef)'
    for i, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return [f'{committed}:{i} differs from {built}: {x.strip()!r} vs {y.strip()!r}{hint}']
    return [f'{committed} has {len(a)} lines, {built} has {len(b)}{hint}']


def make_lib_lef(cell_lefs, out):
    """Concatenate per-cell LEFs under one header (taken from the first) into `out`."""
    header, bodies = None, []
    for path in cell_lefs:
        with open(path) as f:
            lines = f.read().splitlines()
        starts = [i for i, ln in enumerate(lines) if re.match(r'^MACRO\s', ln)]
        if not starts:
            raise LefError(f'{path}: no MACRO')
        end = [i for i, ln in enumerate(lines) if ln.strip() == 'END LIBRARY']
        stop = end[-1] if end else len(lines)
        if header is None:
            header = lines[:starts[0]]
        bodies.append(lines[starts[0]:stop])
    if header is None:
        raise LefError('no cell LEFs given')
    text = '\n'.join(header + [ln for b in bodies for ln in b] + ['END LIBRARY']) + '\n'
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    tmp = out + '.part'
    with open(tmp, 'w') as f:
        f.write(text)
    os.replace(tmp, out)

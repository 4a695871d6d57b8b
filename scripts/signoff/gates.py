#!/usr/bin/env python3
"""Per-cell views and sign-off gates for yokecells.

Every gate is a function that takes the cell name and folders (so it works on any cell
and on damaged copies elsewhere), runs the tools in its own run folder under `out`,
and returns a Result (ok, counts, details).  The same functions serve the make rules
(via the command line below) and the pytest tests.

    gates.py views      CELL MAG OUT            (gds lef ext pex)
    gates.py drc-magic  CELL MAG OUT
    gates.py drc-klayout CELL MAG OUT
    gates.py lvs        CELL MAG OUT SCHEMATIC [DEFINITION]
    gates.py lef        CELL MAG OUT
    gates.py xor        CELL MAG OUT
    gates.py pin-access CELL MAG OUT          (OpenROAD pin_access on the cell's LEF)
    gates.py lib-lef    OUT.lef CELL.lef...
    gates.py lib-lef-check COMMITTED.lef BUILT.lef

Each gate writes OUT/signoff/<gate>.txt (counts, PASS/FAIL) and exits 1 on FAIL.
"""
import json
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(REPO, 'scripts', 'sim'))
sys.path.insert(0, os.path.join(REPO, 'scripts', 'cell'))
import celldef  # noqa: E402  (the cell definition: its ports in order)
import lefcheck  # noqa: E402
import magtext  # noqa: E402
import ngutil  # noqa: E402  (the project's netlist reader: a .subckt line's port order)

LAYOUTS = ('sandwich', 'array')


def repo_cells(repo):
    """Cells of the library: every cells/<cell>/cell.yaml (as the Makefile finds them)."""
    d = os.path.join(str(repo), 'cells')
    return sorted(c for c in os.listdir(d) if os.path.isfile(os.path.join(d, c, 'cell.yaml')))


def kit_root():
    root = os.environ.get('PDK_ROOT')
    pdk = os.environ.get('PDK', 'sky130A')
    if not root or not os.path.isfile(os.path.join(root, pdk, 'libs.tech/magic', pdk + '.magicrc')):
        raise RuntimeError(f'nokit: no usable {pdk} kit at PDK_ROOT={root}')
    return os.path.join(root, pdk)


def kit_gds():
    return os.path.join(kit_root(), 'libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')


class Result:
    def __init__(self, gate, cell):
        self.gate, self.cell = gate, cell
        self.ok = True
        self.lines = []        # short report lines
        self.problems = []     # why it failed
        self.seconds = 0.0
        self.data = {}

    def fail(self, msg):
        self.ok = False
        self.problems.append(msg)

    def text(self):
        out = [f'{self.gate} {self.cell}'] + self.lines + [f'problem: {p}' for p in self.problems]
        out.append(f'time {self.seconds:.1f}s')
        out.append('PASS' if self.ok else 'FAIL')
        return '\n'.join(out) + '\n'

    def save(self, out):
        d = os.path.join(out, 'signoff')
        os.makedirs(d, exist_ok=True)
        path = os.path.join(d, self.gate + '.txt')
        with open(path + '.part', 'w') as f:
            f.write(self.text())
        os.replace(path + '.part', path)
        return path

    def __repr__(self):
        return self.text()


def _env():
    env = dict(os.environ)
    env.setdefault('PDK', 'sky130A')
    return env


def _run(cmd, cwd=None, env=None, log=None):
    """Run a tool; its output goes to `log` (if given) and is returned."""
    p = subprocess.run(cmd, cwd=cwd, env=env or _env(), stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    if log:
        with open(log, 'w') as f:
            f.write(p.stdout)
    return p.returncode, p.stdout


def _check_mag(mag):
    if not os.path.isfile(mag):
        raise FileNotFoundError(f'{mag}: no such .mag file')


def magic_run(rundir, script, cell, mag, **env):
    """Run scripts/signoff/<script> via magic_run.sh; returns the magic.log text."""
    e = _env()
    e.update(env)
    rc, out = _run([os.path.join(HERE, 'magic_run.sh'), rundir, os.path.join(HERE, script),
                    cell, mag], env=e)
    log = os.path.join(rundir, 'magic.log')
    text = open(log).read() if os.path.isfile(log) else ''
    if rc != 0:
        raise RuntimeError(f'Magic {script} failed for {cell} ({mag}): {out.strip()}')
    return text


# ----------------------------------------------------------------------------- views
def views(cell, mag, out, modes=('gds', 'lef', 'ext', 'pex')):
    """Write OUT/CELL.gds, OUT/CELL.lef, OUT/ext/CELL.spice, OUT/pex/CELL.pex.spice."""
    _check_mag(mag)
    kit_root()
    r = Result('views', cell)
    t0 = time.time()
    for m in modes:
        t = time.time()
        rc, text = _run([os.path.join(HERE, 'view.sh'), m, cell, mag, out])
        if rc != 0:
            r.fail(f'{m}: {text.strip()}')
        r.lines.append(f'{m} {time.time() - t:.1f}s')
    r.seconds = time.time() - t0
    return r


def view_paths(cell, out):
    return {'gds': os.path.join(out, cell + '.gds'), 'lef': os.path.join(out, cell + '.lef'),
            'ext': os.path.join(out, 'ext', cell + '.spice'),
            'pex': os.path.join(out, 'pex', cell + '.pex.spice')}


# ----------------------------------------------------------------------------- DRC
def place_and_drc(cell, mag, rundir, layout):
    """Magic: place the cell in `layout`, write LAYOUT.gds, full DRC of the flat copy.
    Returns (count, boxes, {rule: boxes}, gds path)."""
    text = magic_run(rundir, 'drc_magic.tcl', cell, mag, YC_LAYOUT=layout)
    count = boxes = None
    rules = {}
    for ln in text.splitlines():
        if ln.startswith('YC-COUNT '):
            count = int(ln.split()[1])
        elif ln.startswith('YC-WHY '):
            boxes = int(ln.split()[1])
        elif ln.startswith('YC-RULE '):
            _, n, why = ln.split(' ', 2)
            rules[why] = int(n)
    if count is None or boxes is None:
        raise RuntimeError(f'{rundir}/magic.log: no DRC count printed')
    if 'The current style is "drc(full)".' not in text:
        raise RuntimeError(f'{rundir}/magic.log: Magic did not confirm DRC style drc(full)')
    return count, boxes, rules, os.path.join(rundir, layout + '.gds')


def drc_magic(cell, mag, out):
    """drc(full) is 0 (count AND listed boxes) between kit taps and in a flipped-row array."""
    _check_mag(mag)
    r = Result('drc_magic', cell)
    t0 = time.time()
    for layout in LAYOUTS:
        count, boxes, rules, _ = place_and_drc(cell, mag, os.path.join(out, 'drc_magic', layout),
                                               layout)
        r.data[layout] = {'count': count, 'boxes': boxes, 'rules': rules}
        r.lines.append(f'{layout} count={count} boxes={boxes}')
        r.lines.extend(f'  {n} {why}' for why, n in sorted(rules.items()))
        if count or boxes:
            r.fail(f'{layout}: drc list count total={count}, drc listall why boxes={boxes}')
    r.seconds = time.time() - t0
    return r


def lyrdb_items(path):
    """{category: n} of the items in a KLayout report database."""
    root = ET.parse(path).getroot()
    out = {}
    items = root.find('items')
    for it in (items if items is not None else []):
        cat = (it.findtext('category') or '?').strip().strip("'")
        out[cat] = out.get(cat, 0) + 1
    return out


def lyrdb_categories(path):
    """Names of every rule category a KLayout report database says was evaluated."""
    return {c.findtext('name') for c in ET.parse(path).getroot().iter('category')}


def klayout_drc(gds, rundir, top_cell=None):
    """Run the kit's sky130A_mr.drc with FEOL, BEOL and OFFGRID on; {rule: count}."""
    deck = os.path.join(kit_root(), 'libs.tech/klayout/drc/sky130A_mr.drc')
    os.makedirs(rundir, exist_ok=True)
    name = os.path.splitext(os.path.basename(gds))[0]
    rep = os.path.abspath(os.path.join(rundir, name + '.lyrdb'))
    if os.path.exists(rep):
        os.remove(rep)
    rc, text = _run(['klayout', '-b', '-r', deck, '-rd', 'input=' + os.path.abspath(gds),
                     '-rd', 'report=' + rep, '-rd', 'feol=1', '-rd', 'beol=1',
                     '-rd', 'offgrid=1', '-rd', 'thr=1']
                    + (['-rd', 'top_cell=' + top_cell] if top_cell else []), cwd=rundir,
                    log=os.path.join(rundir, name + '.klayout.log'))
    if rc != 0 or not os.path.isfile(rep):
        raise RuntimeError(f'KLayout DRC on {gds} failed (rc {rc}); see {rundir}')
    return lyrdb_items(rep)


def gds_layers(gds, cell, rundir):
    """{'L/D': (count, (x1,y1,x2,y2))} of a cell in a GDS, via KLayout."""
    os.makedirs(rundir, exist_ok=True)
    rep = os.path.abspath(os.path.join(rundir, 'layers.txt'))
    rc, text = _run(['klayout', '-b', '-r', os.path.join(HERE, 'gds_info.py'),
                     '-rd', 'gds=' + os.path.abspath(gds), '-rd', 'cell=' + cell,
                     '-rd', 'report=' + rep], log=os.path.join(rundir, 'gds_info.log'))
    if rc != 0 or not os.path.isfile(rep):
        raise RuntimeError(f'cannot list layers of {cell} in {gds}: {text.strip()[-300:]}')
    out = {}
    for ln in open(rep):
        w = ln.split()
        out[w[0]] = (int(w[1]), tuple(float(v) for v in w[2:6]))
    return out


def drc_klayout(cell, mag, out, gds=None):
    """sky130A_mr.drc (feol beol offgrid) reports 0 items on the sandwich and the array,
    and the cell GDS holds areaid.standardc 81/4 covering its 235/4 boundary."""
    _check_mag(mag)
    r = Result('drc_klayout', cell)
    t0 = time.time()
    gds = gds or view_paths(cell, out)['gds']
    base = os.path.join(out, 'drc_klayout')
    if not os.path.isfile(gds):
        r.fail(f'{gds}: missing (make views)')
    else:
        lay = gds_layers(gds, cell, os.path.join(base, 'layers'))
        b = lay.get('235/4')
        a = lay.get('81/4')
        r.lines.append(f'81/4 {a}  235/4 {b}')
        if a is None:
            r.fail(f'{gds}: no areaid.standardc 81/4 (needs sc device types and FIXED_BBOX)')
        elif b is None or a[1] != b[1]:
            r.fail(f'{gds}: 81/4 {a} does not match the boundary 235/4 {b}')
    for layout in LAYOUTS:
        rundir = os.path.join(base, layout)
        # Magic places the layout (its own run folder); DRC counts there are ignored.
        _, _, _, lgds = place_and_drc(cell, mag, os.path.join(rundir, 'magic'), layout)
        items = klayout_drc(lgds, rundir)
        n = sum(items.values())
        r.data[layout] = items
        r.lines.append(f'{layout} items={n}')
        r.lines.extend(f'  {c} {k}' for k, c in sorted(items.items()))
        if n:
            r.fail(f'{layout}: {n} KLayout DRC items ({", ".join(sorted(items))})')
    r.seconds = time.time() - t0
    return r


# ----------------------------------------------------------------------------- LVS
def lvs_verdict(text):
    """(match, bad) of a netgen report: netgen exits 0 on a mismatch, so a pass needs every
    'Final result' to say the circuits match uniquely and none of the failure phrases, since a
    W mismatch still prints 'match uniquely' beside 'Property errors'. The phrases are found in
    any case: where netgen resolves a symmetry by property value it writes 'match uniquely with
    property errors' (and then may fail pin matching instead)."""
    finals = re.findall(r'^Final result:\s*(.*)$', text, re.M)
    match = bool(finals) and all('Circuits match uniquely' in f for f in finals)
    low = text.lower()
    bad = [s for s in ('Property errors', 'failed pin matching', 'do not match') if s.lower() in low]
    return match, bad


def netgen_setup():
    """The kit's netgen set-up file (its device classes, permutations and property tolerances)."""
    return os.path.join(kit_root(), 'libs.tech/netgen', os.environ.get('PDK', 'sky130A') + '_setup.tcl')


# Sourced by netgen in place of the kit's set-up file: it sources the kit's file unchanged, then
# writes the property tolerances netgen now holds for every device class of both circuits
# (netgen's `property <class>` answers a list of {key type tolerance}) to PATH.
SETUP_WRAPPER = """source {{{setup}}}
set yc_f [open {{{path}}} a]
foreach yc_c {{1 2}} {{
    foreach yc_d [set cells$yc_c] {{
        if {{![catch {{property "-circuit$yc_c $yc_d"}} yc_p]}} {{
            foreach yc_k $yc_p {{
                if {{[llength $yc_k] == 3}} {{
                    puts $yc_f [list circuit$yc_c $yc_d [lindex $yc_k 0] [lindex $yc_k 2]]
                }}
            }}
        }}
    }}
}}
close $yc_f
"""


def read_tolerances(path):
    """{circuitN: {device class: {property: tolerance}}} from the wrapper's file (four fields a
    line: circuit, class, property, tolerance); an unreadable line names the file and line."""
    out = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise RuntimeError(f'{path}: cannot read the property tolerances netgen wrote: {e}')
    for n, ln in enumerate(lines, 1):
        w = ln.split()
        try:
            if len(w) != 4 or w[0] not in ('circuit1', 'circuit2'):
                raise ValueError
            out.setdefault(w[0], {}).setdefault(w[1], {})[w[2]] = float(w[3])
        except ValueError:
            raise RuntimeError(f'{path}:{n}: not "circuitN class property tolerance": {ln!r}')
    return out


def port_orders(cell, netlist, schematic, definition):
    """The port order of each view that has one, as a SPICE user instantiates the cell:
    [(view, where, [ports])] for the extracted netlist, the reference schematic (their .subckt
    lines, ngutil.netlist_text) and the definition (its ports list, celldef)."""
    out = []
    for view, path in (('extracted', netlist), ('reference', schematic)):
        try:
            out.append((view, f'{path} .subckt {cell}', ngutil.netlist_text(path, cell)[1]))
        except ngutil.SimError as e:
            raise RuntimeError(str(e))
    try:
        c = celldef.load(definition)
    except (celldef.CellError, OSError) as e:
        raise RuntimeError(f'{definition}: {e}')
    if c.name != cell:
        raise RuntimeError(f'{definition}: defines {c.name}, not {cell}')
    out.append(('definition', f'{definition}:{c.lines.get("ports", 0)} ports', [p.name for p in c.ports]))
    return out


def order_problems(orders):
    """One problem for each pair of views whose port orders differ, naming both orders and the
    first position where they part (so the view that differs from the other two is named twice)."""
    probs = []
    for i, (va, wa, pa) in enumerate(orders):
        for vb, wb, pb in orders[i + 1:]:
            if pa != pb:
                k = next((j for j, (a, b) in enumerate(zip(pa, pb)) if a != b), min(len(pa), len(pb)))
                probs.append(f'port order: {va} ({wa}) is {" ".join(pa)}; {vb} ({wb}) is {" ".join(pb)} '
                             f'(first difference at position {k + 1})')
    return probs


def lvs(cell, out, schematic, netlist=None, rundir=None, definition=None):
    """netgen: 'Circuits match uniquely.' and no property errors, pin mismatches or
    'do not match' anywhere in the report (netgen exits 0 on a mismatch); and the port order of
    the extracted netlist's .subckt line equal to the reference schematic's and to the
    definition's ports (netgen pairs pins by name, so it never compares the order a SPICE user
    instantiates the cell by). netgen runs in `rundir` (default OUT/lvs); `definition` defaults
    to cells/CELL/cell.yaml. The property tolerances netgen applied (from the kit's set-up file)
    are recorded in data['tolerance']."""
    r = Result('lvs', cell)
    t0 = time.time()
    netlist = netlist or view_paths(cell, out)['ext']
    definition = definition or os.path.join(REPO, 'cells', cell, 'cell.yaml')
    for p in (netlist, schematic, definition):
        if not os.path.isfile(p):
            r.fail(f'{p}: missing')
    if not r.ok:
        return r
    try:
        orders = port_orders(cell, netlist, schematic, definition)
    except RuntimeError as e:
        r.fail(str(e))
        return r
    for v, w, p in orders:
        r.lines.append(f'ports {v}: {" ".join(p)}')
    rundir = rundir or os.path.join(out, 'lvs')
    os.makedirs(rundir, exist_ok=True)
    rep = os.path.join(rundir, 'comp.out')
    tol = os.path.join(rundir, 'tolerances.txt')
    for f in (rep, tol):
        if os.path.exists(f):
            os.remove(f)
    setup = os.path.join(rundir, 'setup.tcl')
    with open(setup, 'w') as f:
        f.write(SETUP_WRAPPER.format(setup=netgen_setup(), path=os.path.abspath(tol)))
    _run(['netgen', '-batch', 'lvs', f'{os.path.abspath(netlist)} {cell}',
          f'{os.path.abspath(schematic)} {cell}', 'setup.tcl', 'comp.out'], cwd=rundir,
         log=os.path.join(rundir, 'netgen.log'))
    if not os.path.isfile(rep):
        r.fail(f'netgen wrote no report; see {rundir}/netgen.log')
        return r
    text = open(rep).read()
    match, bad = lvs_verdict(text)
    r.lines.append(f'match_uniquely={int(match)} bad={bad}')
    try:
        tols = read_tolerances(tol)
    except RuntimeError as e:
        r.fail(str(e))
        tols = {}
    # the tolerances of the reference's device classes (the circuit a damaged copy stands in)
    dev_tol = tols.get('circuit2', {})
    for d, t in sorted(dev_tol.items()):
        r.lines.append(f'tolerance {d} ' + ' '.join(f'{k}={v:g}' for k, v in sorted(t.items())))
    r.data = {'match': match, 'bad': bad, 'report': rep, 'orders': {v: p for v, _, p in orders},
              'tolerance': dev_tol}
    if not match:
        r.fail(f'no "Circuits match uniquely." in {rep}')
    for s in bad:
        r.fail(f'"{s}" in {rep}')
    for s in order_problems(orders):
        r.fail(s)
    r.seconds = time.time() - t0
    return r


# ----------------------------------------------------------------------------- LEF
def lef_pins(cell, mag, out, lef=None):
    r = Result('lef', cell)
    t0 = time.time()
    lef = lef or view_paths(cell, out)['lef']
    try:
        gaps = lefcheck.met1_pin_gaps(os.path.join(os.path.dirname(__file__), '..', '..', 'GAPS.md'))
        probs = lefcheck.pin_problems(cell, lef, mag, gaps)
    except (lefcheck.LefError, magtext.MagError) as e:
        probs = [str(e)]
    for p in probs:
        r.fail(p)
    if not probs:
        m = lefcheck.parse_lef(lef)[cell]
        for name, pin in sorted(m['pins'].items()):
            if pin['use'] == 'SIGNAL':
                rects = [magtext.Rect(*(lefcheck.to_units(v, lef) for v in rr))
                         for layer, rr, _ in pin['rects'] if layer == 'li1']
                r.lines.append(f'{name} landings(x,y)={lefcheck.mcon_landings(rects)}')
    r.seconds = time.time() - t0
    return r


def lib_lef_check(committed, built):
    r = Result('lib_lef', os.path.basename(committed))
    for p in lefcheck.lib_lef_problems(committed, built):
        r.fail(p)
    return r


# ----------------------------------------------------------------------------- pin access
# OpenROAD's detailed router reaches a pin only at an access point its pin_access step keeps; with
# none it stops (DRT-0073), with few it has little choice in a crowded row. The gate asks for
# PIN_ACCESS_MIN points pairwise apart on every signal pin, in an N row (R0) and an FS row (MX):
# OpenROAD's own aim per standard-cell pin (pin_access -min_access_points defaults to 3; below
# it OpenROAD notes "did not meet: At least 3 sparse access points" and keeps searching). Two
# points closer than half their layer's width in x and in y count as one, as OpenROAD counts.
# Nine of twelve kit cells tried meet it on every pin (nor2_1, maj3_1, dfxtp_1, mux2_1, xor2_1,
# a21oi_1, conb_1, dlxtp_1, buf_1); inv_1 A, nand2_1 A and and2_1 B have 16 points but only 2
# apart (a 0.33 x 0.24 pad), and OpenROAD notes them too: the gate asks more than those.
PIN_ACCESS_MIN = 3
PIN_ACCESS_ORIENTS = ('R0', 'MX')


def platform_dir():
    """The ORFS sky130hd platform (technology LEF, make_tracks.tcl) the proof block uses."""
    flow = os.environ.get('FLOW_HOME', '/opt/orfs/flow')
    d = os.path.join(flow, 'platforms', 'sky130hd')
    for f in ('lef/sky130_fd_sc_hd.tlef', 'make_tracks.tcl'):
        if not os.path.isfile(os.path.join(d, f)):
            raise RuntimeError(f'no ORFS sky130hd platform at {d} (missing {f}; set FLOW_HOME)')
    return d


def pin_access_run(lef, macro, orient, rundir, only=None):
    """One OpenROAD pin_access run (scripts/signoff/pin_access.py); the report it wrote, read."""
    plat = platform_dir()
    os.makedirs(rundir, exist_ok=True)
    name = orient + (f'.{only}' if only else '')
    rep = os.path.join(rundir, name + '.json')
    if os.path.exists(rep):
        os.remove(rep)
    cmd = ['openroad', '-exit', '-no_init', '-threads', '1', '-python', os.path.join(HERE, 'pin_access.py'),
           '--tech', os.path.join(plat, 'lef/sky130_fd_sc_hd.tlef'), '--tracks', os.path.join(plat, 'make_tracks.tcl'),
           '--lef', os.path.abspath(lef), '--macro', macro, '--orient', orient, '--out', os.path.abspath(rep)]
    if only:
        cmd += ['--only', only]
    try:
        rc, _ = _run(cmd, cwd=rundir, log=os.path.join(rundir, name + '.log'))
    except OSError as e:
        raise RuntimeError(f'cannot run OpenROAD: {e}')
    if rc != 0 or not os.path.isfile(rep):
        raise RuntimeError(f'OpenROAD pin_access on {macro} {orient} wrote no report (rc {rc}); '
                           f'see {rundir}/{name}.log')
    return read_pin_access(rep, macro, orient)


def read_pin_access(path, macro=None, orient=None):
    """A pin_access.py report, checked: every field present and of its type, every point on a
    layer whose width is given. Raises RuntimeError naming the file on anything else."""
    try:
        with open(path) as f:
            d = json.load(f)
    except (OSError, ValueError) as e:
        raise RuntimeError(f'{path}: not a pin access report: {e}')
    want = {'macro': str, 'orient': str, 'error': str, 'signal_pins': list, 'layer_width': dict,
            'access_points': dict, 'dbu': int}
    for k, t in want.items():
        if not isinstance(d, dict) or not isinstance(d.get(k), t):
            raise RuntimeError(f'{path}: no {k!r} ({t.__name__}) in the pin access report')
    if (macro is not None and d['macro'] != macro) or (orient is not None and d['orient'] != orient):
        raise RuntimeError(f'{path}: report of {d["macro"]} {d["orient"]}, not of {macro} {orient}')
    for pin, pts in d['access_points'].items():
        if not isinstance(pts, list):
            raise RuntimeError(f'{path}: pin {pin}: access points are no list')
        for p in pts:
            if not (isinstance(p, list) and len(p) == 3 and all(isinstance(v, int) for v in p[:2])
                    and p[2] in d['layer_width']):
                raise RuntimeError(f'{path}: pin {pin}: unreadable access point {p!r}')
    return d


def access_apart(points, widths, cap=PIN_ACCESS_MIN):
    """The most points pairwise apart (more than half their layer's width in x or in y), counted
    up to `cap`."""
    def apart(a, b):
        if a[2] != b[2]:
            return True
        d = widths[a[2]] / 2
        return abs(a[0] - b[0]) > d or abs(a[1] - b[1]) > d
    best = 0

    def grow(chosen, start):
        nonlocal best
        best = max(best, len(chosen))
        for i in range(start, len(points)):
            if best >= cap:
                return
            if all(apart(points[i], points[j]) for j in chosen):
                grow(chosen + [i], i + 1)
    grow([], 0)
    return min(best, cap)


def pin_access_verdict(reports, want_pins, isolated=None):
    """([(orient, pin, points, apart)], [problems]) from the report of each orientation;
    `want_pins` are the LEF's signal pins; `isolated` maps (orient, pin) to the report of a run
    with that pin alone on a net (made when the whole macro's run kept no point on it)."""
    rows, bad = [], []
    isolated = isolated or {}
    for orient in PIN_ACCESS_ORIENTS:
        d = reports.get(orient)
        if d is None:
            bad.append(f'{orient}: no pin access report')
            continue
        if sorted(d['signal_pins']) != sorted(want_pins):
            bad.append(f'{orient}: the report lists signal pins {sorted(d["signal_pins"])}, '
                       f'the LEF {sorted(want_pins)}')
        for pin in sorted(want_pins):
            pts, widths = d['access_points'].get(pin, []), d['layer_width']
            if not pts and (orient, pin) in isolated:
                iso = isolated[(orient, pin)]
                pts, widths = iso['access_points'].get(pin, []), iso['layer_width']
            n = access_apart(pts, widths)
            rows.append((orient, pin, len(pts), n))
            if n < PIN_ACCESS_MIN:
                bad.append(f'{orient} pin {pin}: {len(pts)} access points, {n} apart '
                           f'({PIN_ACCESS_MIN} wanted)')
        if d['error']:
            bad.append(f'{orient}: pin_access stopped with {d["error"]}')
    return rows, bad


def pin_access(cell, out, lef=None, macro=None):
    """OpenROAD's pin_access on one R0 and one MX instance of the macro: every signal pin keeps
    PIN_ACCESS_MIN access points apart in both."""
    r = Result('pin_access', cell)
    t0 = time.time()
    lef = lef or view_paths(cell, out)['lef']
    macro = macro or cell
    if not os.path.isfile(lef):
        r.fail(f'{lef}: missing (make views)')
        return r
    m = lefcheck.parse_lef(lef).get(macro)
    if m is None:
        r.fail(f'{lef}: no MACRO {macro}')
        return r
    want = [p for p, v in m['pins'].items() if v['use'] not in ('POWER', 'GROUND')]
    rundir = os.path.join(out, 'pin_access')
    reports, isolated = {}, {}
    for orient in PIN_ACCESS_ORIENTS:
        d = pin_access_run(lef, macro, orient, rundir)
        reports[orient] = d
        # A pin_access that stops keeps no point on any pin: each empty pin is run alone to see
        # which have none of their own.
        for pin in want:
            if not d['access_points'].get(pin):
                isolated[(orient, pin)] = pin_access_run(lef, macro, orient, rundir, only=pin)
    rows, bad = pin_access_verdict(reports, want, isolated)
    for orient, pin, n, apart in rows:
        r.lines.append(f'{orient} {pin} access_points={n} apart={apart}')
    for p in bad:
        r.fail(p)
    r.data = {'rows': rows}
    r.seconds = time.time() - t0
    return r


# ----------------------------------------------------------------------------- XOR
def xor_report(gds, cell, rundir, kit=None):
    """Run xor.py; {kitcell: (counts dict, equal)}."""
    os.makedirs(rundir, exist_ok=True)
    rep = os.path.abspath(os.path.join(rundir, 'xor.txt'))
    if os.path.exists(rep):
        os.remove(rep)
    rc, text = _run(['klayout', '-b', '-r', os.path.join(HERE, 'xor.py'),
                     '-rd', 'gds=' + os.path.abspath(gds), '-rd', 'cell=' + cell,
                     '-rd', 'kit=' + (kit or kit_gds()), '-rd', 'report=' + rep],
                    log=os.path.join(rundir, 'xor.log'))
    if rc != 0 or not os.path.isfile(rep):
        raise RuntimeError(f'XOR of {cell} ({gds}) failed: {text.strip()[-400:]}')
    res = {}
    for ln in open(rep):
        w = ln.split()
        if w and not w[0].startswith('compared='):
            kv = dict(x.split('=') for x in w[1:])
            res[w[0]] = ({k: int(v) for k, v in kv.items() if k != 'equal'}, kv['equal'] == '1')
    return res


def xor(cell, out, gds=None):
    """No kit cell of the same width is geometrically equal to ours on diff/poly/li1/met1."""
    r = Result('xor', cell)
    t0 = time.time()
    gds = gds or view_paths(cell, out)['gds']
    if not os.path.isfile(gds):
        r.fail(f'{gds}: missing (make views)')
        return r
    res = xor_report(gds, cell, os.path.join(out, 'xor'))
    same = sorted(k for k, (_, eq) in res.items() if eq)
    r.data = res
    r.lines.append(f'compared={len(res)} equal={len(same)} {same}')
    if not res:
        r.fail('no kit cell of the same width to compare with')
    for k in same:
        r.fail(f'equal to kit cell {k} on diff, poly, li1 and met1')
    r.seconds = time.time() - t0
    return r


def xor_control(rundir, kitcell='sky130_fd_sc_hd__inv_1'):
    """Negative control: a kit cell against the kit is equal to itself (and only itself)."""
    res = xor_report(kit_gds(), kitcell, rundir)
    return sorted(k for k, (_, eq) in res.items() if eq)


# ----------------------------------------------------------------------------- CLI
def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    g, a = argv[1], argv[2:]
    try:
        if g == 'lib-lef':
            lefcheck.make_lib_lef(a[1:], a[0])
            return 0
        if g == 'lib-lef-check':
            r = lib_lef_check(a[0], a[1])
            sys.stdout.write(r.text())
            return 0 if r.ok else 1
        cell, mag, out = a[0], a[1], a[2]
        if g == 'views':
            r = views(cell, mag, out)
        elif g == 'drc-magic':
            r = drc_magic(cell, mag, out)
        elif g == 'drc-klayout':
            r = drc_klayout(cell, mag, out)
        elif g == 'lvs':
            r = lvs(cell, out, a[3], definition=a[4] if len(a) > 4 else None)
        elif g == 'lef':
            r = lef_pins(cell, mag, out)
        elif g == 'xor':
            r = xor(cell, out)
        elif g == 'pin-access':
            r = pin_access(cell, out)
        else:
            print(f'unknown gate {g}\n{__doc__}', file=sys.stderr)
            return 2
    except (IndexError, ValueError):
        print(__doc__, file=sys.stderr)
        return 2
    except (RuntimeError, FileNotFoundError, magtext.MagError, lefcheck.LefError) as e:
        print(f'{g}: {e}', file=sys.stderr)
        return 1
    if g != 'views':
        r.save(out)
    sys.stdout.write(r.text())
    return 0 if r.ok else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv))

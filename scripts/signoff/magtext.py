"""Read and rewrite Magic .mag text: rects per layer, labels, properties, and the
connectivity of the conducting layers (enough to find a net's li1/met1 shapes and
the contacts of a node without running Magic).

Coordinates stay in .mag units (magscale 1 2: 1 unit = 0.005 um).
"""
import os
import re

UNIT_UM = 0.005

# Which conducting planes each .mag layer belongs to.  A contact belongs to both of
# its residue planes, which is how it joins them.  Transistor channels count as poly
# (the gate) but not as diffusion: a channel separates source from drain.
PLANES = {
    'locali': ('li',), 'metal1': ('m1',), 'viali': ('li', 'm1'),
    'poly': ('poly',), 'polycont': ('poly', 'li'),
    'scnmos': ('poly',), 'scpmoshvt': ('poly',), 'scpmos': ('poly',),
    'nmos': ('poly',), 'pmos': ('poly',), 'pmoshvt': ('poly',),
    'ndiff': ('ndiff',), 'ndiffc': ('ndiff', 'li'),
    'pdiff': ('pdiff',), 'pdiffc': ('pdiff', 'li'),
    'psubdiff': ('psub',), 'psubdiffcont': ('psub', 'li'),
    'nsubdiff': ('nsub',), 'nsubdiffcont': ('nsub', 'li'),
    'metal2': ('m2',), 'via1': ('m1', 'm2'),
}
# A contact and the layers left behind when its cut is taken away.
CONTACT_RESIDUES = {
    'polycont': ('poly', 'locali'), 'ndiffc': ('ndiff', 'locali'),
    'pdiffc': ('pdiff', 'locali'), 'psubdiffcont': ('psubdiff', 'locali'),
    'nsubdiffcont': ('nsubdiff', 'locali'), 'viali': ('locali', 'metal1'),
}
# The layer a label sits on -> the plane it names.
LABEL_PLANE = {'locali': 'li', 'metal1': 'm1', 'poly': 'poly', 'viali': 'li',
               'metal2': 'm2'}


class MagError(Exception):
    pass


class Rect(tuple):
    """(x1, y1, x2, y2) in .mag units."""
    __slots__ = ()

    def __new__(cls, x1, y1, x2, y2):
        return tuple.__new__(cls, (int(x1), int(y1), int(x2), int(y2)))

    x1 = property(lambda s: s[0])
    y1 = property(lambda s: s[1])
    x2 = property(lambda s: s[2])
    y2 = property(lambda s: s[3])

    def um(self):
        return tuple(round(v * UNIT_UM, 4) for v in self)


def touches(a, b):
    """Magic connectivity: overlap, or a shared edge of positive length (corners do not join)."""
    ox = min(a[2], b[2]) - max(a[0], b[0])
    oy = min(a[3], b[3]) - max(a[1], b[1])
    return (ox > 0 and oy >= 0) or (ox >= 0 and oy > 0)


def subtract(r, s):
    """r minus s as a list of disjoint rects."""
    if s[0] >= r[2] or s[2] <= r[0] or s[1] >= r[3] or s[3] <= r[1]:
        return [r]
    out = []
    x1, y1, x2, y2 = r
    if s[1] > y1:
        out.append(Rect(x1, y1, x2, s[1]))
    if s[3] < y2:
        out.append(Rect(x1, s[3], x2, y2))
    ym1, ym2 = max(y1, s[1]), min(y2, s[3])
    if s[0] > x1:
        out.append(Rect(x1, ym1, s[0], ym2))
    if s[2] < x2:
        out.append(Rect(s[2], ym1, x2, ym2))
    return out


def uncovered(r, rects):
    """Parts of rect r not covered by the union of rects."""
    pieces = [Rect(*r)]
    for s in rects:
        nxt = []
        for p in pieces:
            nxt.extend(subtract(p, s))
        pieces = nxt
        if not pieces:
            break
    return pieces


def covered(r, rects):
    return not uncovered(r, rects)


class Label:
    def __init__(self, kind, layer, rect, text, lineno):
        self.kind, self.layer, self.rect, self.text, self.lineno = kind, layer, rect, text, lineno
        self.port = None          # port index, or None
        self.port_words = []      # e.g. ['nsew', 'signal', 'input']

    @property
    def use(self):
        for w in ('signal', 'power', 'ground'):
            if w in self.port_words:
                return w
        return None


class Mag:
    """A .mag file held as ordered sections so it can be edited and written back."""

    def __init__(self, path):
        self.path = path
        if not os.path.isfile(path):
            raise MagError(f'{path}: no such .mag file')
        with open(path) as f:
            lines = f.read().splitlines()
        if not lines or lines[0].strip() != 'magic':
            raise MagError(f'{path}:1: not a Magic .mag file (first line is not "magic")')
        self.header = []          # lines before the first section
        self.sections = []        # [name, [lines]]
        cur = None
        for i, ln in enumerate(lines, 1):
            m = re.match(r'^<< (\S+) >>\s*$', ln)
            if m:
                cur = [m.group(1), [], i]
                self.sections.append(cur)
            elif cur is None:
                self.header.append(ln)
            else:
                cur[1].append(ln)
        if not self.sections or self.sections[-1][0] != 'end':
            raise MagError(f'{path}: missing "<< end >>"')
        self.magscale = None
        for ln in self.header:
            if ln.startswith('magscale'):
                self.magscale = tuple(int(v) for v in ln.split()[1:3])
        if self.magscale != (1, 2):
            raise MagError(f'{path}: magscale {self.magscale} (this tool wants "magscale 1 2")')
        self._parse()

    def _parse(self):
        self.layers = {}
        self.labels = []
        self.props = {}
        for name, body, start in self.sections:
            if name == 'labels':
                last = None
                for k, ln in enumerate(body, start + 1):
                    w = ln.split()
                    if not w:
                        continue
                    if w[0] in ('flabel', 'rlabel'):
                        # flabel LAYER [s] x1 y1 x2 y2 pos font size rot ox oy TEXT
                        # rlabel LAYER [s] x1 y1 x2 y2 pos TEXT
                        rest = w[2:]
                        if rest and rest[0] == 's':
                            rest = rest[1:]
                        try:
                            r = Rect(*rest[0:4])
                        except (ValueError, TypeError):
                            raise MagError(f'{self.path}:{k}: cannot read label rect: {ln}')
                        text = ln.split(None, {'flabel': 12, 'rlabel': 7}[w[0]] +
                                        (1 if w[2] == 's' else 0))[-1]
                        last = Label(w[0], w[1], r, text, k)
                        self.labels.append(last)
                    elif w[0] == 'port' and last is not None:
                        last.port = int(w[1])
                        last.port_words = w[2:]
            elif name == 'properties':
                for ln in body:
                    w = ln.split(None, 2)
                    if len(w) >= 2 and w[0] == 'string':
                        self.props[w[1]] = w[2] if len(w) > 2 else ''
            elif name != 'end':
                rects = []
                for k, ln in enumerate(body, start + 1):
                    w = ln.split()
                    if w and w[0] == 'rect':
                        try:
                            rects.append(Rect(*w[1:5]))
                        except (ValueError, TypeError):
                            raise MagError(f'{self.path}:{k}: bad rect line: {ln}')
                self.layers.setdefault(name, []).extend(rects)

    # ----- queries -----
    def rects(self, layer):
        return list(self.layers.get(layer, []))

    def plane_rects(self, plane):
        """All rects (with their layer) that lie on a conducting plane."""
        out = []
        for layer, rs in self.layers.items():
            if plane in PLANES.get(layer, ()):
                out.extend((layer, r) for r in rs)
        return out

    def fixed_bbox(self):
        v = self.props.get('FIXED_BBOX')
        if v is None:
            raise MagError(f'{self.path}: no FIXED_BBOX property')
        return Rect(*v.split()[:4])

    def ports(self):
        """{name: [labels]} for labels that carry a port index."""
        out = {}
        for lb in self.labels:
            if lb.port is not None:
                out.setdefault(lb.text, []).append(lb)
        return out

    def connectivity(self):
        """Union-find over every conducting rect; returns Conn."""
        return Conn(self)

    # ----- editing -----
    def _section(self, name, create=True):
        for s in self.sections:
            if s[0] == name:
                return s
        if not create:
            return None
        # New layer sections go before labels/properties/end.
        idx = len(self.sections)
        for i, s in enumerate(self.sections):
            if s[0] in ('labels', 'properties', 'end'):
                idx = i
                break
        s = [name, [], 0]
        self.sections.insert(idx, s)
        return s

    def remove_rect(self, layer, r):
        sec = self._section(layer, create=False)
        want = 'rect %d %d %d %d' % tuple(r)
        if sec is not None:
            for i, ln in enumerate(sec[1]):
                if ' '.join(ln.split()) == want:
                    del sec[1][i]
                    self._parse()
                    return
        raise MagError(f'{self.path}: no rect {tuple(r)} on {layer} to remove')

    def add_rect(self, layer, r):
        self._section(layer)[1].append('rect %d %d %d %d' % tuple(r))
        self._parse()

    def text(self):
        out = list(self.header)
        for name, body, _ in self.sections:
            out.append(f'<< {name} >>')
            out.extend(body)
        return '\n'.join(out) + '\n'

    def write(self, path):
        tmp = path + '.tmp'
        with open(tmp, 'w') as f:
            f.write(self.text())
        os.replace(tmp, path)


class DisjointSets:
    """Union-find over 0..n-1 (path halving)."""

    def __init__(self, n):
        self.parent = list(range(n))

    def find(self, i):
        parent = self.parent
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def union(self, a, b):
        pa, pb = self.find(a), self.find(b)
        if pa != pb:
            self.parent[pa] = pb


class Conn:
    """Connected components of the conducting rects of a Mag."""

    def __init__(self, mag):
        self.items = []       # (layer, rect)
        for layer, rs in mag.layers.items():
            if layer in PLANES:
                self.items.extend((layer, r) for r in rs)
        n = len(self.items)
        sets = DisjointSets(n)

        by_plane = {}
        for i, (layer, r) in enumerate(self.items):
            for p in PLANES[layer]:
                by_plane.setdefault(p, []).append(i)
        for idx in by_plane.values():
            idx.sort(key=lambda i: self.items[i][1][0])
            # Sweep in x: only rects whose x ranges meet can touch.
            for a_pos, a in enumerate(idx):
                ra = self.items[a][1]
                for b in idx[a_pos + 1:]:
                    rb = self.items[b][1]
                    if rb[0] > ra[2]:
                        break
                    if touches(ra, rb):
                        sets.union(a, b)
        self.comp = [sets.find(i) for i in range(n)]
        self.mag = mag

    def component_of(self, plane, rect):
        """Component id of the conducting rect on `plane` that holds or touches `rect`."""
        for i, (layer, r) in enumerate(self.items):
            if plane in PLANES[layer]:
                ox = min(r[2], rect[2]) - max(r[0], rect[0])
                oy = min(r[3], rect[3]) - max(r[1], rect[1])
                if ox >= 0 and oy >= 0:
                    return self.comp[i]
        return None

    def members(self, comp):
        return [self.items[i] for i in range(len(self.items)) if self.comp[i] == comp]

    def geometry(self, comp, plane):
        return [r for layer, r in self.members(comp) if plane in PLANES[layer]]

    def label_component(self, label):
        plane = LABEL_PLANE.get(label.layer)
        if plane is None:
            return None
        return self.component_of(plane, label.rect)

    def net_names(self):
        """{component id: set of label texts on it}."""
        out = {}
        for lb in self.mag.labels:
            c = self.label_component(lb)
            if c is not None:
                out.setdefault(c, set()).add(lb.text)
        return out


if __name__ == '__main__':
    # Check .mag files before a tool reads them: exit 1 with file:line on bad text.
    import sys
    rc = 0
    for p in sys.argv[1:]:
        try:
            Mag(p).fixed_bbox()
        except MagError as e:
            print(f'bad .mag: {e}', file=sys.stderr)
            rc = 1
    sys.exit(rc)

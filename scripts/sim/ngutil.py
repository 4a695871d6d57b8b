"""Small helpers shared by the yokecells simulation scripts: spec, netlists, ngspice runs."""
import os
import pathlib
import re
import subprocess
import tempfile

import yaml

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
REPO = pathlib.Path(__file__).resolve().parents[2]
# The kit's full model library, and the project's copy of its row devices (scripts/sim/models.py,
# `make models`), which every bench loads: the same models in a few hundredths of a second.
KIT_MODEL_LIB = PDK_ROOT / PDK / "libs.tech" / "combined" / "sky130.lib.spice"
MODEL_LIB = pathlib.Path(os.environ.get("YOKE_MODEL_LIB", REPO / "build" / "models" / "sky130_rows.lib.spice"))
# the kit's standard cells (read by the benches for their input drivers, never copied)
KIT_CELLS = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


class SimError(Exception):
    pass


def read_spec(path):
    try:
        with open(path) as f:
            spec = yaml.safe_load(f)
    except (OSError, yaml.YAMLError) as e:
        raise SimError(f"{path}: cannot read spec: {e}")
    for key in ("corners", "characterization", "block_sdc"):
        if key not in spec:
            raise SimError(f"{path}: no '{key}' section")
    return spec


def corner(spec, name, spec_path="spec", section="corners"):
    """A corner of the spec's `corners` (or another section of the same form, e.g.
    function_corners): model section, temperature, supply."""
    try:
        c = spec[section][name]
        return {"name": name, "model": c["model"], "temp": float(c["temp_c"]), "vdd": float(c["vdd"])}
    except KeyError as e:
        raise SimError(f"{spec_path}: {section}.{name}: missing {e}")


def netlist_text(path, cell):
    """Netlist text without a trailing .end, plus the pin order of `cell`'s .subckt line."""
    path = pathlib.Path(path)
    try:
        raw = path.read_text()
    except OSError as e:
        raise SimError(f"{path}: cannot read netlist: {e}")
    lines = raw.splitlines()
    pins = subckt_pins(lines, cell)
    if pins is None:
        raise SimError(f"{path}: no .subckt {cell}")
    body = "\n".join(ln for ln in lines if ln.strip().lower() != ".end")
    return body, pins


def subckt_pins(lines, cell):
    """The pins of `cell`'s .subckt line ('+' continuation lines joined, parameters left out),
    None when the netlist lines hold no such line."""
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    for ln in joined:
        t = ln.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            return [p for p in t[2:] if "=" not in p]
    return None


def instance(name, cell, pins, conn, path="netlist"):
    """An X line connecting `pins` (netlist order) to the nets in conn (by pin name).
    A substrate port that Magic may add (VSUBS) goes to ground."""
    nets = []
    for p in pins:
        if p in conn:
            nets.append(conn[p])
        elif p.upper() == "VSUBS":
            nets.append("0")
        else:
            raise SimError(f"{path}: unexpected port {p} on {cell}")
    missing = [p for p in conn if p not in pins]
    if missing:
        raise SimError(f"{path}: {cell} lacks port(s) {', '.join(missing)}")
    return f"{name} {' '.join(nets)} {cell}"


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(deck_text, workdir, name="deck"):
    """Write deck and .spiceinit into workdir, run ngspice in batch; return its stdout."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.spice"
    deck.write_text(deck_text)
    # Bounded by the deck itself (a fixed stop time and step count), never by wall-clock time.
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True)
    (workdir / f"{name}.out").write_text(p.stdout)
    bad = [ln for ln in p.stdout.splitlines()
           if re.search(r"(?i)\berror\b|singular matrix|timestep too small|no such vector", ln)
           and "gmin" not in ln.lower()]
    if p.returncode != 0 or bad:
        raise SimError(f"{deck}: ngspice failed (rc {p.returncode}): "
                       + "; ".join(bad[:5] or p.stdout.splitlines()[-5:]))
    return p.stdout


def read_wrdata(path, ncols, min_rows=2):
    """ngspice `wrdata` output: repeated (x, y) column pairs; returns time and ncols vectors."""
    t, cols = [], [[] for _ in range(ncols)]
    try:
        with open(path) as f:
            for ln in f:
                v = ln.split()
                if not v or not re.match(r"^[-+0-9.]", v[0]):
                    continue
                if len(v) < 2 * ncols:
                    raise SimError(f"{path}: short row {ln.strip()!r}")
                t.append(float(v[0]))
                for k in range(ncols):
                    cols[k].append(float(v[2 * k + 1]))
    except OSError as e:
        raise SimError(f"{path}: cannot read: {e}")
    if len(t) < min_rows:
        raise SimError(f"{path}: no data")
    return t, cols


def sample(t, y, at):
    """Linear interpolation of y(t) at time `at`."""
    import bisect
    j = bisect.bisect_right(t, at) - 1
    j = min(max(j, 0), len(t) - 2)
    f = (at - t[j]) / (t[j + 1] - t[j]) if t[j + 1] != t[j] else 0.0
    return y[j] + (y[j + 1] - y[j]) * f


def atomic_write(path, text):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, path)

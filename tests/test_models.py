"""Gate: the device library every simulation loads (`make models`, scripts/sim/models.py) gives
the figures of the kit's own libs.tech/combined/sky130.lib.spice.

For every model section of the spec, one deck (a kit inv_1 driving a kit inv_1: its DC operating
point with the input at 45 % of the supply, where both devices conduct, and a transient with
both output edges) runs once with the kit's library and once with ours; every printed figure
must agree within 1e-6 relative. Broken inputs of the generator (a section that is missing, a
device the kit does not define, a subcircuit without .ends, a spec without the device list)
stop it with the file (and line) named and nothing written.
"""
import re
import subprocess
import sys

import pytest

from conftest import BUILD, KIT, REPO, SPEC, make

sys.path.insert(0, str(REPO / "scripts" / "sim"))
import models  # noqa: E402
import ngutil  # noqa: E402

MODELS = BUILD / "models" / "sky130_rows.lib.spice"
SECTIONS = models.model_sections(SPEC)
KIT_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def built(kit):
    make(str(MODELS.relative_to(REPO)))
    assert MODELS.is_file()
    return MODELS


def figures(lib, section, corner, workdir):
    """The figures of the comparison deck with `.lib lib section`."""
    vdd = corner["vdd"]
    deck = f"""* models gate: kit inv_1 into kit inv_1, section {section}
.lib {lib} {section}
.include {KIT_CELLS}
.temp {corner['temp']}
VS s 0 {vdd}
VA a 0 pwl(0 {0.45 * vdd} 1n {0.45 * vdd} 1.05n 0 3n 0 3.05n {vdd} 5n {vdd} 5.05n 0)
X1 a 0 0 s s y sky130_fd_sc_hd__inv_1
X2 y 0 0 s s z sky130_fd_sc_hd__inv_1
.meas tran iop find i(VS) at=0.5n
.meas tran yop find v(y) at=0.5n
.meas tran tfall trig v(a) val={vdd / 2} td=2n rise=1 targ v(y) val={vdd / 2} td=2n fall=1
.meas tran trise trig v(a) val={vdd / 2} td=4n fall=1 targ v(y) val={vdd / 2} td=4n rise=1
.meas tran ztail find v(z) at=6.9n
.tran 2p 7n 0 2p
.end
"""
    out = ngutil.run_ngspice(deck, workdir, "deck")
    got = dict(re.findall(r"^(iop|yop|trise|tfall|ztail)\s*=\s*([-+0-9.eE]+)", out, re.M))
    assert set(got) == {"iop", "yop", "trise", "tfall", "ztail"}, f"{workdir}: figures missing:\n{out[-2000:]}"
    return {k: float(v) for k, v in got.items()}


def corner_of_section(section):
    for part in ("corners", "function_corners"):
        for name, c in SPEC.get(part, {}).items():
            if c["model"] == section:
                return ngutil.corner(SPEC, name, section=part)
    raise AssertionError(f"no corner of section {section}")


@pytest.mark.parametrize("section", SECTIONS)
def test_rows_library_equals_kit_library(section, built, tmp_path):
    c = corner_of_section(section)
    ours = figures(built, section, c, tmp_path / "ours")
    kits = figures(ngutil.KIT_MODEL_LIB, section, c, tmp_path / "kit")
    assert abs(kits["iop"]) > 1e-6, kits   # both devices conduct: a real comparison
    for k in kits:
        assert ours[k] == pytest.approx(kits[k], rel=1e-6, abs=1e-15), (section, k, ours[k], kits[k])


def test_every_spec_section_is_in_the_library(built):
    text = built.read_text()
    assert re.findall(r"^\.lib (\S+)$", text, re.M) == SECTIONS
    for d in SPEC["models"]["devices"]:
        assert len(re.findall(rf"^\.subckt\s+{re.escape(d)}\s", text, re.M)) == len(SECTIONS), d


def run(tmp_path, kit_lib, spec_text=None):
    spec = tmp_path / "spec.yaml"
    spec.write_text(spec_text if spec_text is not None else (REPO / "spec" / "yokecells.yaml").read_text())
    out = tmp_path / "out.lib.spice"
    p = subprocess.run([sys.executable, str(REPO / "scripts" / "sim" / "models.py"), "--spec", str(spec),
                        "--kit-lib", str(kit_lib), "-o", str(out)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True)
    return p, out


def small_kit(tmp_path, body_fet):
    """A library of the kit's form: sections tt..fs including one model file."""
    (tmp_path / "fets.spice").write_text(body_fet)
    secs = "".join(f".lib {s}\n.param corner_factor=1\n.include fets.spice\n.endl {s}\n"
                   for s in ("tt", "ss", "ff", "sf", "fs"))
    lib = tmp_path / "kit.lib.spice"
    lib.write_text(secs)
    return lib


DEVS = SPEC["models"]["devices"]


def fet(name, ends=True):
    return f".subckt {name} d g s b\n.model m nmos\n" + (f".ends {name}\n" if ends else "")


def test_generator_keeps_listed_devices_only(tmp_path):
    lib = small_kit(tmp_path, "".join(fet(d) for d in DEVS) + fet("other_device"))
    p, out = run(tmp_path, lib)
    assert p.returncode == 0, p.stdout
    text = out.read_text()
    assert "other_device" not in text and all(d in text for d in DEVS)
    assert text.count(".param corner_factor=1") == 5


def test_missing_device_is_named(tmp_path):
    lib = small_kit(tmp_path, fet(DEVS[0]))
    p, out = run(tmp_path, lib)
    assert p.returncode == 1 and f"defines no subcircuit {DEVS[1]}" in p.stdout, p.stdout
    assert not out.exists()


def test_subckt_without_ends_is_named(tmp_path):
    lib = small_kit(tmp_path, "".join(fet(d) for d in DEVS) + fet("other_device", ends=False))
    p, out = run(tmp_path, lib)
    assert p.returncode == 1 and f"{tmp_path / 'fets.spice'}:" in p.stdout and "has no .ends" in p.stdout, p.stdout
    assert not out.exists()


def test_missing_section_is_named(tmp_path):
    lib = small_kit(tmp_path, "".join(fet(d) for d in DEVS))
    lib.write_text(lib.read_text().replace(".lib ss\n", ".lib ssx\n").replace(".endl ss\n", ".endl ssx\n"))
    p, out = run(tmp_path, lib)
    assert p.returncode == 1 and f"{lib}: no section '.lib ss'" in p.stdout, p.stdout
    assert not out.exists()


def test_spec_without_devices_is_named(tmp_path):
    text = (REPO / "spec" / "yokecells.yaml").read_text()
    text = re.sub(r"^models:\n  devices: .*\n", "", text, flags=re.M)
    p, out = run(tmp_path, ngutil.KIT_MODEL_LIB, text)
    assert p.returncode == 1 and "no list models.devices" in p.stdout, p.stdout
    assert not out.exists()


def test_damaged_library_is_seen(built, tmp_path):
    """The comparison catches a library that is not the kit's: ours with the first section's nMOS
    threshold shifted by 10 mV gives figures the kit's library does not."""
    section = SECTIONS[0]
    text = built.read_text()
    old = ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.0+corner_factor*0.0}"
    assert old in text, f"{built}: no {old!r} to damage"
    bad = tmp_path / "damaged.lib.spice"
    bad.write_text(text.replace(old, ".param sw_vth0_sky130_fd_pr__nfet_01v8 = {0.01+corner_factor*0.0}", 1))
    c = corner_of_section(section)
    ours = figures(bad, section, c, tmp_path / "ours")
    kits = figures(ngutil.KIT_MODEL_LIB, section, c, tmp_path / "kit")
    off = [k for k in kits if ours[k] != pytest.approx(kits[k], rel=1e-6, abs=1e-15)]
    assert off, "a 10 mV threshold shift went unseen"

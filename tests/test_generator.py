"""Generator gates: unit tests, bad input, unroutable nets, reproducible output."""
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import BUILD, REPO, make

CASES = REPO / "tests" / "cases" / "gen"
YOKEGEN = BUILD / "gen" / "yokegen"


@pytest.fixture(scope="module")
def yokegen():
    make("generator")
    return YOKEGEN


def run_gen(yokegen, stick, out):
    return subprocess.run([str(yokegen), str(stick), "-o", str(out)], text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE)


def test_unit_tests(yokegen):
    p = subprocess.run([str(BUILD / "gen" / "yokegen_tests")], text=True, stdout=subprocess.PIPE)
    print(p.stdout)
    assert p.returncode == 0, p.stdout
    assert "0 failed" in p.stdout
    # Each case the issue asks for must have run and passed.
    for case in ("grid pass cannot connect around the wall", "Lee fallback routes around the wall",
                 "an unroutable net stops the router naming it", "li1 spacing one grid step under li.3 is reported",
                 "li1 spacing exactly at li.3 passes", "poly.7: diffusion 0.245 past the gate is reported",
                 "poly.8: endcap 0.125 is reported", "licon.11a: contact 0.045 from the gate is reported",
                 "licon.14: gate contact 0.185 from ndiff is reported",
                 # poly.4 (field poly to diffusion), at the rule and one grid step under
                 "poly.4: a wider diffusion 0.075 beside a narrower device's poly passes",
                 "poly.4: a wider diffusion 0.07 beside a narrower device's poly is reported",
                 "poly.4: diffusion 0.075 past a poly end passes",
                 "poly.4: diffusion 0.07 past a poly end is reported",
                 "poly.4: a gate's own diffusion is not reported",
                 # folding in the stick reader
                 "fold: pfet W 2.6 becomes 4 fingers of 0.65 (3 would be off the grid), its nfet 4 of 0.42",
                 "fold: fingers alternate (VPWR, Y) (Y, VPWR), so neighbours share a node",
                 "fold: the next column becomes column 5 and keeps its source line",
                 "fold: nf=2 gives VGND -A- Y -A- VGND, the left net at both ends",
                 "fold: nf=3 with pfet W 2.0 (0.6667 off the grid) is raised to 4 fingers of 0.5",
                 "fold: nfet W 0.84 in nf=2 gives fingers of 0.42, accepted",
                 "fold: a split line follows its column to its new number",
                 # long channels and the pfet_01v8_hvt lengths the combined models get wrong
                 "L 4.0 is accepted by the reader",
                 "pfet W 0.42 L 0.30 is accepted",
                 "pfet W 0.42: L 0.32 and 0.55 (the window's edges) are accepted",
                 "pfet below W 0.5: L 0.325 and 0.545 are refused",
                 "pfet W 0.5: L 0.40, 0.475 and 0.505 are accepted",
                 "pfet at any W: L 0.48 and 0.50 are refused",
                 "pfet W 0.98 in two fingers of 0.49 with L 0.40 is refused (W per finger)",
                 # rails on gates and on the other type's diffusion
                 "a gate on VGND is accepted by the reader",
                 "a pfet diffusion on VGND is accepted by the reader",
                 # the placer's own choices
                 "placer: room outside the left end contact gives empty slots at the cell edge",
                 # Euclidean corners (Magic drc(full) and the KLayout deck), at the rule and just under
                 "li.3 corners: 0.125 apart both ways (0.177) passes",
                 "li.3 corners: 0.12 apart both ways (0.1697) is reported",
                 "li.3 corners: 0.15 by 0.08 (exactly 0.17) passes",
                 "li.3 corners: 0.15 by 0.075 is reported",
                 "poly.2 corners: 0.15 apart both ways passes",
                 "poly.2 corners: 0.145 apart both ways is reported",
                 "m1.2 corners: 0.10 apart both ways passes",
                 "m1.2 corners: 0.095 apart both ways is reported",
                 "li.3 inside one shape: a 0.1 wide slot is reported",
                 "router: a corner 0.125 apart both ways keeps li.3, 0.12 does not",
                 "router: the net's own corner 0.125 apart passes, 0.12 is a notch",
                 # met1 rows next to the contact rows, and just past them
                 "grid: met1 rows from 0.51 to 2.21, none nearer the rails",
                 "grid: a via pad at 0.51 keeps m1.2 from the VGND rail",
                 "grid: a via pad at 0.49 is reported (m1.2 to the VGND rail)",
                 # pin access (the block router's via places), each limit at and just past it
                 "access: a 0.35 pad on a track gives 3 via places apart",
                 "access: a 0.34 pad gives 2 (its places are 0.085 apart)",
                 "access: the one open side's met1 0.63 from the via centre keeps the place",
                 "access: at 0.625 the place is lost (no escape)",
                 "access: met1 0.255 beside the via centre leaves the turned pad m1.2",
                 "access: met1 0.25 beside it is under m1.2 for either pad",
                 "access: an mcon 0.19 from the via cut keeps ct.2",
                 "access: an mcon 0.185 from it does not",
                 "access: an mcon square off the met1 tracks gives no place",
                 "access: a column over three tracks gives 3 places apart",
                 "access: two pins 0.365 apart, one place each, have no via pattern (m1.2 between pads)",
                 "access: 0.37 apart they do (turned pads 0.14 apart)",
                 "router: every pin of a routed inverter has 3 via places apart and a via pattern",
                 "router: before routing, the inverter's A (a 0.33 pad) has 2 places apart"):
        assert f"PASS {case}" in p.stdout, f"unit case missing or failing: {case}"


BAD = {
    "bad_type.stick": (4, "device type must be nfet_01v8 or pfet_01v8_hvt"),
    "bad_width.stick": (3, "below 0.42 um"),
    "bad_keyword.stick": (3, "unknown keyword 'device'"),
    "bad_gate_mismatch.stick": (5, "n and p gates differ"),
    "bad_number.stick": (3, "W '0.6x' is not a number"),
    # folding: a given nf just too small for the row, fingers just under 0.42 (given nf, and the
    # count a wide neighbour in the column sets), no on-grid count left, n and p counts differ
    "bad_too_wide.stick": (6, "fingers of 0.98 um exceeds the row template's 0.975 um"),
    "bad_finger_narrow.stick": (6, "gives fingers of 0.415 um, below 0.42 um"),
    "bad_fold_narrow.stick": (7, "nfet_01v8 W 0.65 gives fingers of 0.216667 um, below 0.42 um"),
    "bad_fold_grid.stick": (5, "so that every finger is on the 0.005 um grid"),
    "bad_nf_disagree.stick": (6, "n and p give different finger counts"),
    # lengths: just past 4.0, and a pfet_01v8_hvt length the combined models get wrong
    "bad_long_l.stick": (5, "L 4.005 is above 4 um"),
    "bad_pfet_l_window.stick": (5, "misbehave between L 0.32 and 0.55"),
    # net names that differ only in case (SPICE and netgen are case-insensitive)
    "bad_case_clash.stick": (5, "net 'q' differs from 'Q' (line 4) only in case"),
    "bad_case_rail.stick": (5, "net 'vpwr' differs from 'VPWR'"),
    # routing room is the placer's to find
    "bad_gap.stick": (6, "the placer finds routing room itself"),
    # split columns (n and p gates on two nets): just past the pMOS width limit, a split line on
    # a column whose gates agree
    "bad_split_too_wide.stick": (5, "at most 0.615 um"),
    "bad_split_same_gate.stick": (4, "needs an n and a p device on different gates"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_stick_names_file_and_line(yokegen, tmp_path, case):
    line, why = BAD[case]
    out = tmp_path / "t.mag"
    out.write_text("stale\n")          # an old output must not survive a failed run
    p = run_gen(yokegen, CASES / case, out)
    assert p.returncode != 0
    assert f"{CASES / case}:{line}: " in p.stderr, p.stderr
    assert why in p.stderr, p.stderr
    assert not out.exists()
    assert not list(tmp_path.iterdir()), "no half-written file may be left"


def test_split_column_at_its_limit_generates(yokegen, tmp_path):
    """pMOS W 0.615 in a split column (exactly licon.14 to its gate contact) passes, in 3 sites."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "split_ok.stick", out)
    assert p.returncode == 0, p.stderr
    assert "3 sites" in p.stdout, p.stdout
    # two gate contacts (one each side of the one column) at two heights
    lines = out.read_text().splitlines()
    i = lines.index("<< polycont >>") + 1
    cuts = []
    while lines[i].startswith("rect "):
        cuts.append([int(v) for v in lines[i].split()[1:]])
        i += 1
    assert len(cuts) == 2, cuts
    assert len({c[1] for c in cuts}) == 2 and len({c[0] for c in cuts}) == 2, cuts


def test_folded_column_generates(yokegen, tmp_path):
    """A column too wide for the row folds into two fingers that share the output node."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "fold_ok.stick", out)
    assert p.returncode == 0, p.stderr
    lines = out.read_text().splitlines()
    for layer in ("scnmos", "scpmoshvt"):
        i = lines.index(f"<< {layer} >>") + 1
        gates = []
        while lines[i].startswith("rect "):
            gates.append([int(v) for v in lines[i].split()[1:]])
            i += 1
        assert len(gates) == 2, (layer, gates)
        assert len({g[3] - g[1] for g in gates}) == 1, f"{layer}: fingers of unequal width {gates}"


def mag_rects(text, layer):
    """The rects of one layer of a .mag text, as [x1, y1, x2, y2] in .mag units (5 nm)."""
    lines = text.splitlines()
    if f"<< {layer} >>" not in lines:
        return []
    i = lines.index(f"<< {layer} >>") + 1
    out = []
    while i < len(lines) and lines[i].startswith("rect "):
        out.append([int(v) for v in lines[i].split()[1:]])
        i += 1
    return out


def test_unroutable_net_is_named(yokegen, tmp_path):
    """Just past the search's limit: the c2 source without routing room, with the search cut to
    the plain plan and its pins on li1 alone (--max-plans 1 leaves the met1 fallback no plan), is
    refused naming the net that does not route, and leaves nothing behind."""
    out = tmp_path / "c2.mag"
    p = subprocess.run([str(yokegen), str(CASES / "needs_room_c2.stick"), "-o", str(out), "--max-changes", "0",
                        "--max-plans", "1"],
                       text=True, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    assert p.returncode != 0
    assert re.search(r"net '\w+' cannot be routed", p.stderr), p.stderr
    assert not list(tmp_path.iterdir())


def test_placer_finds_routing_room(yokegen, tmp_path):
    """The same source routes with its pins on li1 once the placer may add room or move gate
    contacts itself."""
    out = tmp_path / "c2.mag"
    p = run_gen(yokegen, CASES / "needs_room_c2.stick", out)
    assert p.returncode == 0, p.stderr
    tried = int(re.search(r"(\d+) placements tried", p.stdout).group(1))
    assert tried > 1, p.stdout
    assert "signal pins on li1\n" in p.stdout, p.stdout


def test_c2_fits_seven_sites_on_li1(yokegen, tmp_path):
    """The C-element's 12 devices in the order A A B Q B x come out in 7 sites (3.22 um) with
    every signal pin on li1 alone: a bridge, a strap and a flag, x crossing on met1 from vias on
    its own diffusion contacts (the 0.51 and 1.87 rows), corners spaced Euclidean."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "c2_seven_sites.stick", out)
    assert p.returncode == 0, p.stderr
    assert "7 sites" in p.stdout and "signal pins on li1\n" in p.stdout, p.stdout


def test_long_keeper_generates(yokegen, tmp_path):
    """A p-only keeper column of L 4.0: its gate is drawn 4.0 um long and the cell passes the own
    check (licon.11a from the long gate); L 4.005 is refused (bad_long_l.stick)."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "long_keeper.stick", out)
    assert p.returncode == 0, p.stderr
    lengths = sorted(r[2] - r[0] for r in mag_rects(out.read_text(), "scpmoshvt"))
    assert lengths == [30, 800], lengths


def test_folded_w26_generates(yokegen, tmp_path):
    """W 2.6 folds into four fingers of 0.65 (three would be off the grid) in each row."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "fold_w26.stick", out)
    assert p.returncode == 0, p.stderr
    for layer in ("scnmos", "scpmoshvt"):
        widths = [r[3] - r[1] for r in mag_rects(out.read_text(), layer)]
        assert widths == [130] * 4, (layer, widths)


def test_width_step_generates(yokegen, tmp_path):
    """Two widths in one strip pass the own check (poly.4 and poly.7 at the step); one grid step
    under poly.4 is reported by the unit cases."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "width_step.stick", out)
    assert p.returncode == 0, p.stderr
    assert sorted(r[3] - r[1] for r in mag_rects(out.read_text(), "scpmoshvt")) == [84, 194]


@pytest.mark.parametrize("drive", [1, 2, 4])
def test_same_source_routes_at_drives(yokegen, tmp_path, drive):
    """One stick source at drives 1, 2 and 4 (the output stage's W scaled; the generator folds
    it) routes with its pins on li1, no hand help."""
    src = (CASES / "c2_seven_sites.stick").read_text().splitlines()
    last = max(int(ln.split()[1]) for ln in src if ln.startswith("dev"))
    out_lines = []
    for ln in src:
        w = ln.split()
        if w[:1] == ["dev"] and int(w[1]) == last:
            w[3] = f"{float(w[3]) * drive:.2f}"
            ln = " ".join(w)
        out_lines.append(ln)
    stick = tmp_path / "t.stick"
    stick.write_text("\n".join(out_lines) + "\n")
    p = run_gen(yokegen, stick, tmp_path / "t.mag")
    assert p.returncode == 0, p.stderr
    assert "signal pins on li1\n" in p.stdout, p.stdout
    fingers = len(mag_rects((tmp_path / "t.mag").read_text(), "scnmos"))
    assert fingers == 5 + drive, fingers


def test_series_stack_is_one_run(yokegen, tmp_path):
    """Five stacked L 0.2 devices on one gate net: one run of columns 0.41 apart (poly.2 across
    the contact-free nodes), one gate contact for the whole stack on a poly bar, and the cell
    passes the own check (poly.4 included)."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / "stack_keeper.stick", out)
    assert p.returncode == 0, p.stderr
    text = out.read_text()
    assert len(mag_rects(text, "polycont")) == 2, mag_rects(text, "polycont")
    gates = sorted(r[0] for r in mag_rects(text, "scpmoshvt") if r[2] - r[0] == 40)
    assert [b - a for a, b in zip(gates, gates[1:])] == [82] * 4, gates


@pytest.mark.parametrize("case", ["decap_rails.stick", "gdi_and.stick", "split_beside.stick"])
def test_rails_and_neighbours_generate(yokegen, tmp_path, case):
    """Gates tied to a rail (decap), a pMOS diffusion on VGND (GDI AND) and a split column beside
    an ordinary one all generate: the router joins rail terminals to their rail."""
    out = tmp_path / "t.mag"
    p = run_gen(yokegen, CASES / case, out)
    assert p.returncode == 0, p.stderr
    assert out.exists()


def test_output_is_reproducible_and_generated(yokegen, tmp_path):
    make("cells")
    cells = sorted(REPO.glob("cells/*/*.stick"))
    assert cells
    for stick in cells:
        a, b = tmp_path / "a.mag", tmp_path / "b.mag"
        assert run_gen(yokegen, stick, a).returncode == 0
        assert run_gen(yokegen, stick, b).returncode == 0
        assert a.read_text() == b.read_text(), f"{stick}: two runs differ"
        built = BUILD / "cells" / stick.parent.name / (stick.stem + ".mag")
        assert built.read_text() == a.read_text(), f"{built} differs from a fresh run"
    tracked = subprocess.run(["git", "ls-files", "*.mag"], cwd=REPO, text=True,
                             stdout=subprocess.PIPE).stdout.split()
    assert not tracked, f"layout must be generated, never committed: {tracked}"

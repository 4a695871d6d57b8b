// Unit tests of the generator's parts, each on a small hand-built layout.
// Run by ctest and by tests/test_generator.py; prints one line per case and exits non-zero on a miss.
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <climits>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "check/access.hpp"
#include "check/drc.hpp"
#include "place/placer.hpp"
#include "route/router.hpp"
#include "rules.hpp"
#include "stick/stick.hpp"

using namespace yoke;

namespace {

int failures = 0, passes = 0;
void expect(bool ok, const std::string& name, const std::string& why = "") {
  std::cout << (ok ? "PASS " : "FAIL ") << name << "\n";
  if (!ok && !why.empty()) std::cout << "  " << why << "\n";
  (ok ? passes : failures)++;
}

// A bare routing field: 7 slots 0.5 um apart, 5 rows 0.34 um apart, met1 on every row.
Layout field() {
  Layout L;
  L.cell = "unit";
  L.width = 800;
  for (int i = 0; i < 7; ++i) L.grid.x.push_back(100 + 100 * i);
  for (int j = 0; j < 5; ++j) L.grid.y.push_back(100 + 68 * j);
  L.grid.m1Row.assign(5, true);
  return L;
}
void block(Layout& L, int slot, int row, bool m1 = false) {
  L.add(Layer::locali, nodeRect(L, {slot, row, 0}), "wall");
  if (m1) L.add(Layer::metal1, nodeRect(L, {slot, row, 1}), "wall");
}
bool has(const std::vector<Violation>& v, const std::string& rule) {
  for (const auto& x : v)
    if (x.rule == rule) return true;
  return false;
}

void leeAroundObstacle() {
  Layout L = field();
  L.terminals["a"] = {{0, 2, 0}, {6, 2, 0}};
  // The straight trunk on row 2 is walled on li1 and met1, and both terminals are boxed in
  // above and below, so no trunk-and-stub pattern fits; a detour does.
  block(L, 3, 2, true);
  for (int s : {0, 6})
    for (int r : {1, 3}) block(L, s, r);
  Occupancy occ(L);
  Router router;
  std::vector<Shape> out;
  expect(!router.gridPass(L, occ, "a", out), "grid pass cannot connect around the wall");
  Occupancy occ2(L);
  out.clear();
  bool lee = router.leePass(L, occ2, "a", out);
  expect(lee && !out.empty(), "Lee fallback routes around the wall");
  Layout routed = L;
  routed.shapes.insert(routed.shapes.end(), out.begin(), out.end());
  expect(!has(checkLayout(routed), "li.3"), "the Lee route keeps li.3");
}

void unroutable() {
  Layout L = field();
  L.terminals["a"] = {{0, 0, 0}, {6, 4, 0}};
  // Terminal (0,0) boxed in on every side and on met1 above.
  block(L, 1, 0, true);
  block(L, 0, 1, true);
  L.add(Layer::metal1, nodeRect(L, {0, 0, 1}), "wall");
  std::string msg;
  try {
    Router(3).route(L);
  } catch (const RouteError& e) {
    msg = e.what();
  }
  expect(msg.find("net 'a'") != std::string::npos, "an unroutable net stops the router naming it: " + msg);
}

Layout pair(Coord gapUnits) {
  Layout L;
  L.width = 400;
  L.add(Layer::locali, {100, 200, 134, 300}, "a");
  L.add(Layer::locali, {134 + gapUnits, 200, 168 + gapUnits, 300}, "b");
  return L;
}

void spacing() {
  expect(has(checkLayout(pair(rules::li_3 - 1)), "li.3"), "li1 spacing one grid step under li.3 is reported");
  expect(!has(checkLayout(pair(rules::li_3)), "li.3"), "li1 spacing exactly at li.3 passes");
}

// Two shapes on one layer whose corners face each other diagonally, dx and dy apart.
Layout corners(Layer l, Coord dx, Coord dy) {
  Layout L;
  L.width = 800;
  L.add(l, {100, 100, 200, 200}, "a");
  L.add(l, {200 + dx, 200 + dy, 300 + dx, 300 + dy}, "b");
  return L;
}

// Corners are measured Euclidean, as Magic's drc(full) and the kit's KLayout deck do (both seen
// to pass li1 corners 0.125 apart both ways and to flag 0.115): in the own check and in the
// router's occupancy test alike.
void euclideanCorners() {
  expect(!has(checkLayout(corners(Layer::locali, 25, 25)), "li.3"),
         "li.3 corners: 0.125 apart both ways (0.177) passes");
  expect(has(checkLayout(corners(Layer::locali, 24, 24)), "li.3"),
         "li.3 corners: 0.12 apart both ways (0.1697) is reported");
  expect(!has(checkLayout(corners(Layer::locali, 30, 16)), "li.3"), "li.3 corners: 0.15 by 0.08 (exactly 0.17) passes");
  expect(has(checkLayout(corners(Layer::locali, 30, 15)), "li.3"), "li.3 corners: 0.15 by 0.075 is reported");
  expect(!has(checkLayout(corners(Layer::poly, 30, 30)), "poly.2"), "poly.2 corners: 0.15 apart both ways passes");
  expect(has(checkLayout(corners(Layer::poly, 29, 29)), "poly.2"), "poly.2 corners: 0.145 apart both ways is reported");
  expect(!has(checkLayout(corners(Layer::metal1, 20, 20)), "m1.2"), "m1.2 corners: 0.10 apart both ways passes");
  expect(has(checkLayout(corners(Layer::metal1, 19, 19)), "m1.2"), "m1.2 corners: 0.095 apart both ways is reported");
  // a notch inside one shape stays square-wise: an L whose arms leave a 0.1 x 0.1 bite is reported
  Layout notch;
  notch.width = 800;
  notch.add(Layer::locali, {100, 100, 300, 134}, "a");
  notch.add(Layer::locali, {100, 134, 134, 300}, "a");
  notch.add(Layer::locali, {154, 154, 300, 300}, "a");
  notch.add(Layer::locali, {266, 134, 300, 154}, "a");
  expect(has(checkLayout(notch), "li.3"), "li.3 inside one shape: a 0.1 wide slot is reported");
  // the router: a foreign shape with corners 0.125 apart both ways is free, 0.12 is not
  Layout L;
  L.width = 800;
  L.add(Layer::locali, {100, 100, 200, 200}, "a");
  Occupancy occ(L);
  expect(occ.free(kLi, {225, 225, 325, 325}, "b") && !occ.free(kLi, {224, 224, 324, 324}, "b"),
         "router: a corner 0.125 apart both ways keeps li.3, 0.12 does not");
  // the same net's diagonal neighbour at 0.125 is fine too (no notch: nothing lies between)
  expect(occ.free(kLi, {225, 225, 325, 325}, "a") && !occ.free(kLi, {224, 224, 324, 324}, "a"),
         "router: the net's own corner 0.125 apart passes, 0.12 is a notch");
}

// One transistor, its poly and its two contacts, with the named dimensions set by the caller.
Layout device(Coord sd, Coord endcap, Coord contactToGate) {
  Layout L;
  L.width = 800;
  const Coord gx1 = 385, gx2 = 415, y1 = 100, y2 = 230;
  L.add(Layer::scnmos, {gx1, y1, gx2, y2}, "g");
  L.add(Layer::ndiff, {gx1 - sd, y1, gx1, y2});
  L.add(Layer::ndiff, {gx2, y1, gx2 + sd, y2});
  L.add(Layer::poly, {gx1, y1 - endcap, gx2, y2 + endcap}, "g");
  // A contact on the left diffusion at the requested distance from the gate, with its li1.
  Rect c{gx1 - contactToGate - 34, 140, gx1 - contactToGate, 174};
  L.add(Layer::ndiff, {c.x1 - 8, y1, gx1, y2});
  L.add(Layer::ndiffc, c, "s");
  L.add(Layer::locali, {c.x1, c.y1 - 16, c.x2, c.y2 + 16}, "s");
  return L;
}

void customRules() {
  expect(!has(checkLayout(device(50, 26, 10)), "poly.7"), "poly.7: diffusion 0.25 past the gate passes");
  expect(has(checkLayout(device(49, 26, 10)), "poly.7"), "poly.7: diffusion 0.245 past the gate is reported");
  expect(!has(checkLayout(device(50, 26, 10)), "poly.8"), "poly.8: endcap 0.13 passes");
  expect(has(checkLayout(device(50, 25, 10)), "poly.8"), "poly.8: endcap 0.125 is reported");
  expect(!has(checkLayout(device(60, 26, 10)), "licon.11a"), "licon.11a: contact 0.05 from the gate passes");
  expect(has(checkLayout(device(60, 26, 9)), "licon.11a"), "licon.11a: contact 0.045 from the gate is reported");
  // licon.14: the gate contact 0.19 from n diffusion passes, 0.185 is reported.
  for (Coord d : {rules::licon_14, rules::licon_14 - 1}) {
    Layout L;
    L.width = 800;
    L.add(Layer::ndiff, {100, 100, 300, 230});
    Rect pc{183, 230 + d, 217, 264 + d};
    L.add(Layer::polycont, pc, "g");
    L.add(Layer::poly, {pc.x1 - 10, pc.y1 - 16, pc.x2 + 10, pc.y2 + 16}, "g");
    L.add(Layer::locali, {pc.x1 - 16, pc.y1, pc.x2 + 16, pc.y2}, "g");
    bool flagged = has(checkLayout(L), "licon.14");
    expect(flagged == (d < rules::licon_14), d < rules::licon_14 ? "licon.14: gate contact 0.185 from ndiff is reported"
                                                                 : "licon.14: gate contact 0.19 from ndiff passes");
  }
}


// poly.4: a 0.42 device's gate with its poly running on up, and a 0.65 diffusion `d` to the right
// of that poly: the two widths of one diffusion strip, as the placer draws them.
Layout twoWidths(Coord d) {
  Layout L;
  L.width = 800;
  const Coord gx1 = 285, gx2 = 315, y1 = 100, narrow = 84, wide = 130;
  L.add(Layer::ndiff, {gx1 - 60, y1, gx1, y1 + narrow});
  L.add(Layer::scnmos, {gx1, y1, gx2, y1 + narrow}, "g");
  L.add(Layer::ndiff, {gx2, y1, gx2 + d, y1 + narrow});
  L.add(Layer::ndiff, {gx2 + d, y1, gx2 + d + 100, y1 + wide});
  L.add(Layer::poly, {gx1, y1 - 26, gx2, y1 + wide + 100}, "g");
  return L;
}
// poly.4 the other way: a diffusion `d` above the end of a field poly line.
Layout polyEnd(Coord d) {
  Layout L;
  L.width = 800;
  L.add(Layer::poly, {285, 100, 315, 300}, "g");
  L.add(Layer::ndiff, {200, 300 + d, 400, 400 + d});
  return L;
}

void fieldPoly() {
  expect(!has(checkLayout(twoWidths(rules::poly_4)), "poly.4"),
         "poly.4: a wider diffusion 0.075 beside a narrower device's poly passes");
  expect(has(checkLayout(twoWidths(rules::poly_4 - 1)), "poly.4"),
         "poly.4: a wider diffusion 0.07 beside a narrower device's poly is reported");
  expect(!has(checkLayout(polyEnd(rules::poly_4)), "poly.4"), "poly.4: diffusion 0.075 past a poly end passes");
  expect(has(checkLayout(polyEnd(rules::poly_4 - 1)), "poly.4"), "poly.4: diffusion 0.07 past a poly end is reported");
  expect(!has(checkLayout(device(50, 26, 10)), "poly.4"), "poly.4: a gate's own diffusion is not reported");
}

// The stick reader on a source written to a scratch folder.
struct Read {
  bool ok = false;
  Stick s;
  std::string error;
};
Read readText(const std::string& text) {
  namespace fs = std::filesystem;
  const fs::path dir = fs::temp_directory_path() / ("yokegen_unit_" + std::to_string(::getpid()));
  fs::create_directories(dir);
  const fs::path file = dir / "t.stick";
  std::ofstream(file) << text;
  Read r;
  try {
    r.s = readStick(file.string());
    r.ok = true;
  } catch (const InputError& e) {
    r.error = e.what();
  }
  fs::remove_all(dir);
  return r;
}
bool near(double a, double b) { return std::fabs(a - b) < 1e-9; }
// One column of an inverter: pfet and nfet on gate A between the rails and Y, with W, L and an
// optional tail (nf=K) for each.
std::string inverter(const std::string& pw, const std::string& nw, const std::string& l = "0.15",
                     const std::string& ptail = "", const std::string& ntail = "") {
  return "cell t\npin A input\npin Y output\n"
         "dev 1 pfet_01v8_hvt " + pw + " " + l + " A VPWR Y " + ptail + "\n"
         "dev 1 nfet_01v8 " + nw + " " + l + " A VGND Y " + ntail + "\n";
}

void folding() {
  {
    // W 2.6 needs 3 fingers of the row's 0.975, but 2.6 / 3 is off the grid: 4 of 0.65.
    Read r = readText(inverter("2.6", "1.68") + "pin Z output\n"
                      "dev 2 pfet_01v8_hvt 0.97 0.15 Y VPWR Z\ndev 2 nfet_01v8 0.65 0.15 Y VGND Z\n");
    bool widths = r.ok && r.s.columns() == 5, nodes = widths, where = widths;
    for (int c = 1; widths && c <= 4; ++c) {
      const Device* p = r.s.at(c, DevType::pfet);
      const Device* n = r.s.at(c, DevType::nfet);
      widths = widths && p && n && near(p->w, 0.65) && near(n->w, 0.42) && p->fingers == 4 && n->fingers == 4 &&
               p->finger == c - 1 && near(p->sourceW, 2.6) && p->sourceColumn == 1 && p->line == 4 && n->line == 5;
      const bool even = c % 2 == 1;   // finger 0, 2: (left, right) as given
      nodes = nodes && p && n && p->left == (even ? "VPWR" : "Y") && p->right == (even ? "Y" : "VPWR") &&
              n->left == (even ? "VGND" : "Y") && n->right == (even ? "Y" : "VGND");
    }
    const Device* last = r.ok ? r.s.at(5, DevType::pfet) : nullptr;
    where = where && last && last->sourceColumn == 2 && last->line == 7 && last->fingers == 1 && near(last->w, 0.97);
    expect(widths, "fold: pfet W 2.6 becomes 4 fingers of 0.65 (3 would be off the grid), its nfet 4 of 0.42", r.error);
    expect(nodes, "fold: fingers alternate (VPWR, Y) (Y, VPWR), so neighbours share a node");
    expect(where, "fold: the next column becomes column 5 and keeps its source line");
  }
  {
    Read r = readText(inverter("1.94", "1.3", "0.15", "", "nf=2"));
    bool ok = r.ok && r.s.columns() == 2;
    if (ok) {
      const Device *a = r.s.at(1, DevType::nfet), *b = r.s.at(2, DevType::nfet);
      ok = a->left == "VGND" && a->right == "Y" && b->left == "Y" && b->right == "VGND" && near(a->w, 0.65) &&
           near(r.s.at(2, DevType::pfet)->w, 0.97);
    }
    expect(ok, "fold: nf=2 gives VGND -A- Y -A- VGND, the left net at both ends", r.error);
  }
  {
    Read r = readText(inverter("2.0", "1.68", "0.15", "nf=3"));
    expect(r.ok && r.s.columns() == 4 && near(r.s.at(4, DevType::pfet)->w, 0.5) && near(r.s.at(4, DevType::nfet)->w, 0.42),
           "fold: nf=3 with pfet W 2.0 (0.6667 off the grid) is raised to 4 fingers of 0.5", r.error);
  }
  {
    Read r = readText(inverter("0.97", "0.84", "0.15", "", "nf=2"));
    expect(r.ok && r.s.columns() == 2 && near(r.s.at(2, DevType::nfet)->w, 0.42) &&
               near(r.s.at(2, DevType::pfet)->w, 0.485),
           "fold: nfet W 0.84 in nf=2 gives fingers of 0.42, accepted", r.error);
  }
  {
    // A split column after a folded one keeps its split under its new number.
    Read r = readText(inverter("1.94", "1.3") + "pin HI output\npin LO output\nsplit 2\n"
                      "dev 2 pfet_01v8_hvt 0.61 0.15 LO VPWR HI\ndev 2 nfet_01v8 0.65 0.15 HI LO VGND\n");
    expect(r.ok && r.s.columns() == 3 && r.s.isSplit(3) && !r.s.isSplit(2) && r.s.splits.at(3) == 8,
           "fold: a split line follows its column to its new number", r.error);
  }
}

void lengths() {
  auto accepted = [](const std::string& pw, const std::string& l, const std::string& tail = "") {
    return readText(inverter(pw, "0.65", l, tail, tail)).ok;
  };
  expect(accepted("0.97", "4.0"), "L 4.0 is accepted by the reader");
  expect(accepted("0.42", "0.30"), "pfet W 0.42 L 0.30 is accepted");
  expect(accepted("0.42", "0.32") && accepted("0.42", "0.55"), "pfet W 0.42: L 0.32 and 0.55 (the window's edges) are accepted");
  expect(!accepted("0.42", "0.325") && !accepted("0.495", "0.545"), "pfet below W 0.5: L 0.325 and 0.545 are refused");
  expect(accepted("0.5", "0.40") && accepted("0.5", "0.475") && accepted("0.5", "0.505"),
         "pfet W 0.5: L 0.40, 0.475 and 0.505 are accepted");
  expect(!accepted("0.5", "0.48") && !accepted("0.97", "0.50"), "pfet at any W: L 0.48 and 0.50 are refused");
  expect(!readText(inverter("0.98", "0.84", "0.40", "nf=2", "nf=2")).ok,
         "pfet W 0.98 in two fingers of 0.49 with L 0.40 is refused (W per finger)");
}

void rails() {
  Read gate = readText("cell t\ndev 1 pfet_01v8_hvt 0.97 0.15 VGND VPWR VPWR\ndev 1 nfet_01v8 0.65 0.15 VGND VGND VGND\n");
  expect(gate.ok, "a gate on VGND is accepted by the reader", gate.error);
  Read gdi = readText("cell t\npin A input\npin G input\npin Y output\n"
                      "dev 1 pfet_01v8_hvt 0.42 0.15 A VGND Y\ndev 1 nfet_01v8 0.65 0.15 A G Y\n");
  expect(gdi.ok, "a pfet diffusion on VGND is accepted by the reader", gdi.error);
}

}  // namespace

// The placer on a plain inverter: room outside the left end contact (which the old fixed-pitch
// placer refused) puts empty grid columns between the cell edge and the contact, and the cell
// still passes the own check.
void leftEndRoom() {
  Read r = readText(inverter("0.97", "0.65"));
  Placer P(r.s);
  Plan plain = P.base(), roomy = P.base();
  roomy.edge[0] = 2;
  Layout a = P.place(plain), b = P.place(roomy);
  Coord firstContact = INT32_MAX;
  for (const auto& sh : b.shapes)
    if (sh.layer == Layer::ndiffc) firstContact = std::min(firstContact, sh.r.x1);
  int before = 0;
  for (Coord x : b.grid.x) before += x < firstContact;
  expect(r.ok && before >= 2 && b.width >= a.width && checkLayout(b).empty(),
         "placer: room outside the left end contact gives empty slots at the cell edge");
}

// The placer's grid takes every met1 track where a via pad keeps m1.2 from the met1 rails:
// 0.51 and 2.21 (so an internal net may land a via on a diffusion contact and others pass it).
// A via one track lower or higher (0.17, 2.55) is off the grid, and a via pad at 0.49, a hair
// under the limit, is reported by the own check.
void viaRows() {
  Read r = readText(inverter("0.97", "0.65"));
  Placer P(r.s);
  Layout L = P.place(P.base());
  bool low = false, high = false, beyond = false;
  for (size_t j = 0; j < L.grid.y.size(); ++j) {
    if (!L.grid.m1Row[j]) continue;
    low = low || L.grid.y[j] == 102;
    high = high || L.grid.y[j] == 442;
    beyond = beyond || L.grid.y[j] < 102 || L.grid.y[j] > 442;
  }
  expect(r.ok && low && high && !beyond, "grid: met1 rows from 0.51 to 2.21, none nearer the rails");
  auto via = [&](Coord y) {
    Layout v = L;
    v.shapes.clear();
    v.add(Layer::metal1, {0, -48, v.width, 48}, "VGND");
    const Coord x = v.width / 2;
    v.add(Layer::locali, Rect::centered(x, y, 17, 17), "n");
    v.add(Layer::viali, Rect::centered(x, y, 17, 17), "n");
    v.add(Layer::metal1, Rect::centered(x, y, 29, 23), "n");
    v.add(Layer::metal1, {x - 29, y, x + 29, y + 60}, "n");   // enough met1 for m1.6
    v.add(Layer::locali, {x - 17, y, x + 17, y + 70}, "n");    // and li1 for li.6
    return has(checkLayout(v), "m1.2");
  };
  expect(!via(102), "grid: a via pad at 0.51 keeps m1.2 from the VGND rail");
  expect(via(98), "grid: a via pad at 0.49 is reported (m1.2 to the VGND rail)");
}

// Pin access (check/access.hpp): a cell 4.6 wide with its rails and one signal pin "a" drawn as
// li1 on the 1.19 track; met1 of another net "o" placed around it.
Layout accessCell() {
  Layout L;
  L.cell = "unit";
  L.width = 920;
  L.add(Layer::metal1, {0, -48, 920, 48}, "VGND");
  L.add(Layer::metal1, {0, 496, 920, 592}, "VPWR");
  L.ports.push_back({"a", 1, "input", "signal", Layer::locali, {}});
  return L;
}
int placesApart(const Layout& L) { return spread(accessPoints(L, "a"), 9); }

void pinAccess() {
  const Coord y = 238, x = 400;   // 1.19 (a met1 track), 2.0
  // A bar 0.35 wide: its ends and centre are 0.09 apart; 0.34 wide they are 0.085 apart (one).
  for (Coord w : {70, 68}) {
    Layout L = accessCell();
    L.add(Layer::locali, {x - w / 2, y - 17, x + w / 2, y + 17}, "a");
    const int n = placesApart(L);
    expect(w == 70 ? n == 3 : n == 2, w == 70 ? "access: a 0.35 pad on a track gives 3 via places apart"
                                              : "access: a 0.34 pad gives 2 (its places are 0.085 apart)",
           "got " + std::to_string(n));
  }
  // One via place (a 0.17 square), met1 bars of another net 0.30 from its centre on three sides:
  // the fourth side's bar at 0.63 leaves the 0.49 escape with m1.2, at 0.625 it does not.
  auto boxed = [&](Coord east) {
    Layout L = accessCell();
    L.add(Layer::locali, Rect::centered(x, y, 17, 17), "a");
    L.add(Layer::metal1, {x - 60 - 28, y - 120, x - 60, y + 120}, "o");   // west, 0.30
    L.add(Layer::metal1, {x - 200, y + 60, x + 60, y + 60 + 28}, "o");    // north, 0.30
    L.add(Layer::metal1, {x - 200, y - 60 - 28, x + 60, y - 60}, "o");    // south, 0.30
    L.add(Layer::metal1, {x + east, y - 120, x + east + 28, y + 120}, "o");
    return (int)accessPoints(L, "a").size();
  };
  expect(boxed(126) == 1, "access: the one open side's met1 0.63 from the via centre keeps the place");
  expect(boxed(125) == 0, "access: at 0.625 the place is lost (no escape)");
  // The via pad: turned (0.23 wide) it keeps m1.2 to met1 0.255 from the centre, not at 0.25.
  auto padGap = [&](Coord east) {
    Layout L = accessCell();
    L.add(Layer::locali, Rect::centered(x, y, 17, 17), "a");
    L.add(Layer::metal1, {x + east, y - 40, x + east + 28, y + 40}, "o");
    return (int)accessPoints(L, "a").size();
  };
  expect(padGap(51) == 1, "access: met1 0.255 beside the via centre leaves the turned pad m1.2");
  expect(padGap(50) == 0, "access: met1 0.25 beside it is under m1.2 for either pad");
  // ct.2: another mcon of the cell 0.19 from the cut is fine, 0.185 is not.
  auto cutGap = [&](Coord d) {
    Layout L = accessCell();
    L.add(Layer::locali, Rect::centered(x, y, 17, 17), "a");
    L.add(Layer::viali, {x + 17 + d, y - 17, x + 17 + d + 34, y + 17}, "o");
    return (int)accessPoints(L, "a").size();
  };
  expect(cutGap(38) == 1, "access: an mcon 0.19 from the via cut keeps ct.2");
  expect(cutGap(37) == 0, "access: an mcon 0.185 from it does not");
  // Off a track the model counts nothing (0.17 square centred at 1.20).
  {
    Layout L = accessCell();
    L.add(Layer::locali, Rect::centered(x, y + 2, 17, 17), "a");
    expect(accessPoints(L, "a").empty(), "access: an mcon square off the met1 tracks gives no place");
  }
  // A column over three tracks: three places 0.34 apart.
  {
    Layout L = accessCell();
    L.add(Layer::locali, {x - 17, y - 68 - 17, x + 17, y + 68 + 17}, "a");
    expect(placesApart(L) == 3, "access: a column over three tracks gives 3 places apart");
  }
  // The pattern: two pins whose only places' pads cannot both be drawn, then one that can.
  auto pattern = [&](Coord dx) {
    Layout L = accessCell();
    L.ports.push_back({"b", 2, "input", "signal", Layer::locali, {}});
    L.add(Layer::locali, Rect::centered(x, y, 17, 17), "a");
    L.add(Layer::locali, Rect::centered(x + dx, y, 17, 17), "b");
    return accessPattern(L);
  };
  expect(!pattern(73), "access: two pins 0.365 apart, one place each, have no via pattern (m1.2 between pads)");
  expect(pattern(74), "access: 0.37 apart they do (turned pads 0.14 apart)");
}

// The router gives every signal pin kMinAccess via places apart: a lone inverter's A is one
// 0.33 gate-contact pad, which the plain landing leaves at 2 places; the routed cell has 3.
void routedAccess() {
  Read r = readText(inverter("0.97", "0.65"));
  Placer P(r.s);
  Layout L = P.place(P.base());
  Layout bare = L;
  Router router(4, 24);
  bool ok = true;
  try {
    router.route(L);
  } catch (const RouteError& e) {
    ok = false;
  }
  expect(ok && weakPins(L).empty() && accessPattern(L),
         "router: every pin of a routed inverter has 3 via places apart and a via pattern");
  int padOnly = 0;
  for (const auto& s : bare.shapes)
    if (s.layer == Layer::locali && s.net == "A") padOnly = std::max(padOnly, (int)s.r.w());
  expect(padOnly == 66 && spread(accessPoints(bare, "A"), 9) == 2,
         "router: before routing, the inverter's A (a 0.33 pad) has 2 places apart");
}

int main() {
  leeAroundObstacle();
  unroutable();
  spacing();
  euclideanCorners();
  viaRows();
  customRules();
  fieldPoly();
  folding();
  lengths();
  rails();
  leftEndRoom();
  pinAccess();
  routedAccess();
  std::cout << passes << " passed, " << failures << " failed\n";
  return failures ? 1 : 0;
}

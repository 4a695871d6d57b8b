// Unit tests of the generator's parts, each on a small hand-built layout.
// Run by ctest and by tests/test_generator.py; prints one line per case and exits non-zero on a miss.
#include <functional>
#include <iostream>
#include <string>
#include <vector>

#include "check/drc.hpp"
#include "route/router.hpp"
#include "rules.hpp"

using namespace yoke;

namespace {

int failures = 0, passes = 0;
void expect(bool ok, const std::string& name) {
  std::cout << (ok ? "PASS " : "FAIL ") << name << "\n";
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

}  // namespace

int main() {
  leeAroundObstacle();
  unroutable();
  spacing();
  customRules();
  std::cout << passes << " passed, " << failures << " failed\n";
  return failures ? 1 : 0;
}

#include "check/access.hpp"

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <cstdlib>
#include <functional>

#include "polyset.hpp"
#include "rules.hpp"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace yoke {

namespace {

using namespace rules;
using BR = bp::rectangle_data<Coord>;

// All in doubled units. Two shapes keep spacing s when facing edges are s apart and facing
// corners s apart in a straight line (as the router's occupancy and the sign-off decks measure).
bool clear(const Rect& r, const std::vector<Rect>& others, Coord s) {
  for (const auto& q : others)
    if (!spaced(r, q, s)) return false;
  return true;
}
Rect twice(const Rect& r) { return {2 * r.x1, 2 * r.y1, 2 * r.x2, 2 * r.y2}; }
// The L1M1 via's met1 pad at (x, y), doubled units: o = 0 is 0.29 wide, o = 1 turned.
Rect padRect(Coord x, Coord y, int o) {
  const Coord hx = o ? kViaPadHalfShort : kViaPadHalfLong, hy = o ? kViaPadHalfLong : kViaPadHalfShort;
  return {x - 2 * hx, y - 2 * hy, x + 2 * hx, y + 2 * hy};
}

}  // namespace

std::vector<AccessPoint> accessPoints(const Layout& L, const std::string& pin) {
  PolySet li;
  std::vector<Rect> m1, cuts;
  for (const auto& s : L.shapes) {
    if (s.layer == Layer::locali && s.net == pin) li.insert(BR(2 * s.r.x1, 2 * s.r.y1, 2 * s.r.x2, 2 * s.r.y2));
    if (s.layer == Layer::metal1 && s.net != pin) m1.push_back(twice(s.r));
    if (s.layer == Layer::viali) cuts.push_back(twice(s.r));
  }
  std::vector<BR> rects;
  bp::get_max_rectangles(rects, li);
  const Coord c = ct_1;   // half the mcon, doubled
  // 0 when no via fits at (x, y), else the pad orientations that do
  auto valid = [&](Coord x, Coord y) -> int {
    const Rect cut = {x - c, y - c, x + c, y + c};
    PolySet miss;
    miss.insert(BR(cut.x1, cut.y1, cut.x2, cut.y2));
    miss -= li;
    if (bp::area(miss) != 0) return 0;
    // ct.2 to every other cut of the cell
    for (const auto& q : cuts)
      if (!(q.x1 == cut.x1 && q.y1 == cut.y1 && q.x2 == cut.x2 && q.y2 == cut.y2) && !spaced(cut, q, 2 * ct_2))
        return 0;
    int pads = 0;
    for (int o = 0; o < 2; ++o)
      if (clear(padRect(x, y, o), m1, 2 * m1_2)) pads |= 1 << o;
    if (!pads) return 0;
    const Coord w = m1_1, e = 2 * kAccessEscape;   // the stub's half-width, doubled; its reach
    const Rect stubs[4] = {{x, y - w, x + e, y + w}, {x - e, y - w, x, y + w},
                           {x - w, y, x + w, y + e}, {x - w, y - e, x + w, y}};
    for (const auto& st : stubs)
      if (clear(st, m1, 2 * m1_2)) return pads;
    return 0;
  };
  std::vector<AccessPoint> out;
  for (const auto& r : rects) {
    const Coord x1 = bp::xl(r), x2 = bp::xh(r), y1 = bp::yl(r), y2 = bp::yh(r);
    if (x2 - x1 < 2 * c || y2 - y1 < 2 * c) continue;
    std::vector<Coord> xs = {x1 + c, x2 - c, (x1 + x2) / 2}, ys;
    for (Coord t = 2 * kLi1TrackX; t <= x2 - c; t += 2 * kLi1TrackPitch)
      if (t >= x1 + c) xs.push_back(t);
    for (Coord t = 2 * kM1TrackOffset; t <= y2 - c; t += 2 * kM1TrackPitch)
      if (t >= y1 + c) ys.push_back(t);
    for (Coord y : ys)
      for (Coord x : xs) {
        AccessPoint p{x, y};
        if (std::find(out.begin(), out.end(), p) != out.end()) continue;
        p.pads = valid(x, y);
        if (p.pads) out.push_back(p);
      }
  }
  return out;
}

int spread(const std::vector<AccessPoint>& pts, int cap) {
  auto apart = [](const AccessPoint& a, const AccessPoint& b) {
    return std::abs(a.x2 - b.x2) > 2 * kAccessApart || std::abs(a.y2 - b.y2) > 2 * kAccessApart;
  };
  // Exhaustive up to `cap` (a handful of points per pin).
  int best = 0;
  std::vector<int> pick;
  std::function<void(size_t)> grow = [&](size_t from) {
    best = std::max(best, (int)pick.size());
    if (best >= cap) return;
    for (size_t i = from; i < pts.size(); ++i) {
      bool ok = true;
      for (int j : pick) ok = ok && apart(pts[i], pts[j]);
      if (!ok) continue;
      pick.push_back((int)i);
      grow(i + 1);
      pick.pop_back();
      if (best >= cap) return;
    }
  };
  grow(0);
  return std::min(best, cap);
}

std::vector<std::pair<std::string, int>> weakPins(const Layout& L) {
  std::vector<std::pair<std::string, int>> out;
  for (const auto& p : L.ports)
    if (p.use == "signal") {
      const int n = spread(accessPoints(L, p.name), kMinAccess);
      if (n < kMinAccess) out.push_back({p.name, n});
    }
  return out;
}

}  // namespace yoke

namespace yoke {

bool accessPattern(const Layout& L) {
  std::vector<std::vector<AccessPoint>> pts;
  for (const auto& p : L.ports)
    if (p.use == "signal") pts.push_back(accessPoints(L, p.name));
  struct Pick { AccessPoint p; int o; };
  std::vector<Pick> chosen;
  auto fits = [&](const AccessPoint& a, int o) {
    const Rect pad = padRect(a.x2, a.y2, o), cut = {a.x2 - ct_1, a.y2 - ct_1, a.x2 + ct_1, a.y2 + ct_1};
    for (const auto& c : chosen) {
      const Rect cp = padRect(c.p.x2, c.p.y2, c.o), cc = {c.p.x2 - ct_1, c.p.y2 - ct_1, c.p.x2 + ct_1, c.p.y2 + ct_1};
      if (!spaced(pad, cp, 2 * m1_2) || !spaced(cut, cc, 2 * ct_2)) return false;
    }
    return true;
  };
  std::function<bool(size_t)> choose = [&](size_t i) {
    if (i == pts.size()) return true;
    for (const auto& a : pts[i])
      for (int o = 0; o < 2; ++o)
        if ((a.pads >> o & 1) && fits(a, o)) {
          chosen.push_back({a, o});
          if (choose(i + 1)) return true;
          chosen.pop_back();
        }
    return false;
  };
  return choose(0);
}

}  // namespace yoke

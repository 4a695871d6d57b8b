#include "route/occupancy.hpp"

#include <algorithm>
#include <boost/polygon/polygon.hpp>

#include "rules.hpp"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace yoke {

Coord spacingOf(int layer) {
  return layer == kLi ? rules::li_3 : layer == kM1 ? rules::m1_2 : rules::ct_2;
}

int Occupancy::bin(Coord x) {
  const Coord q = x >= 0 ? x / kBin : -((-x + kBin - 1) / kBin);
  return std::max(0, (int)q + kBinBase);
}

Occupancy::Occupancy(const Layout& L) {
  for (const auto& s : L.shapes) {
    if (s.layer == Layer::locali) add(kLi, s.r, s.net);
    if (s.layer == Layer::metal1) add(kM1, s.r, s.net);
    if (s.layer == Layer::viali) add(kMcon, s.r, s.net);
  }
}

void Occupancy::add(int layer, const Rect& r, const std::string& net) {
  const int i = (int)shapes_[layer].size();
  shapes_[layer].push_back({r, net});
  seen_[layer].push_back(0);
  const int b2 = bin(r.x2);
  if ((int)bins_[layer].size() <= b2) bins_[layer].resize(b2 + 1);
  for (int b = bin(r.x1); b <= b2; ++b) bins_[layer][b].push_back(i);
}

void Occupancy::rollback(const Mark& m) {
  for (int layer = 0; layer < 3; ++layer) {
    // the newest shapes sit at the back of every bin they were filed in
    while (shapes_[layer].size() > m.n[layer]) {
      const int i = (int)shapes_[layer].size() - 1;
      const Rect& r = shapes_[layer].back().first;
      for (int b = bin(r.x1); b <= bin(r.x2); ++b) {
        auto& v = bins_[layer][b];
        if (!v.empty() && v.back() == i) v.pop_back();
      }
      shapes_[layer].pop_back();
      seen_[layer].pop_back();
    }
  }
}

// Calls f(shape) for every shape filed in a bin that [x1, x2] reaches (a shape in several of
// them more than once) until f returns false.
template <class F>
void Occupancy::nearby(int layer, Coord x1, Coord x2, F&& f) const {
  const int b2 = std::min(bin(x2), (int)bins_[layer].size() - 1);
  for (int b = bin(x1); b <= b2; ++b)
    for (int i : bins_[layer][b])
      if (!f(shapes_[layer][i])) return;
}

bool Occupancy::covered(int layer, const Rect& region, const std::string& net) const {
  // Most regions lie inside one shape of the net: no polygon arithmetic for those.
  bool inside = false;
  nearby(layer, region.x1, region.x2, [&](const std::pair<Rect, std::string>& s) {
    const Rect& q = s.first;
    inside = s.second == net && q.x1 <= region.x1 && q.y1 <= region.y1 && q.x2 >= region.x2 && q.y2 >= region.y2;
    return !inside;
  });
  if (inside) return true;
  bp::polygon_90_set_data<Coord> have, want;
  want.insert(bp::rectangle_data<Coord>(region.x1, region.y1, region.x2, region.y2));
  nearby(layer, region.x1, region.x2, [&](const std::pair<Rect, std::string>& s) {
    const Rect& q = s.first;
    if (s.second == net && q.x1 < region.x2 && region.x1 < q.x2 && q.y1 < region.y2 && region.y1 < q.y2)
      have.insert(bp::rectangle_data<Coord>(q.x1, q.y1, q.x2, q.y2));
    return true;
  });
  want -= have;
  return bp::area(want) == 0;
}

bool Occupancy::free(int layer, const Rect& r, const std::string& net, bool sameNet) const {
  const Coord s = spacingOf(layer);
  // Each shape once (a stamp marks the ones seen); covered() below does not use the stamps.
  const unsigned stamp = ++stamp_;
  const int b2 = std::min(bin(r.x2 + s), (int)bins_[layer].size() - 1);
  for (int b = bin(r.x1 - s); b <= b2; ++b)
    for (int i : bins_[layer][b]) {
      if (seen_[layer][i] == stamp) continue;
      seen_[layer][i] = stamp;
      const Rect& q = shapes_[layer][i].first;
      // far apart: no rule binds them (the common case; skips the name comparison)
      if (q.x1 - s >= r.x2 || r.x1 - s >= q.x2 || q.y1 - s >= r.y2 || r.y1 - s >= q.y2) continue;
      const std::string& n = shapes_[layer][i].second;
      if (layer == kMcon) {
        // ct.2 holds between any two cuts; the same cut drawn twice is one cut.
        bool same = q.x1 == r.x1 && q.y1 == r.y1 && q.x2 == r.x2 && q.y2 == r.y2;
        if (same && n == net) continue;
        if (!spaced(r, q, s)) return false;
        continue;
      }
      if (n != net) {
        if (!spaced(r, q, s)) return false;
        continue;
      }
      if (!sameNet) continue;
      if (touches(r, q) || spaced(r, q, s)) continue;
      // Same net, close but apart: only fine when other shapes of the net fill the space between.
      bool ox = r.x1 < q.x2 && q.x1 < r.x2, oy = r.y1 < q.y2 && q.y1 < r.y2;
      if (!ox && !oy) return false;
      Rect between = ox ? Rect{std::max(r.x1, q.x1), std::min(r.y2, q.y2), std::min(r.x2, q.x2), std::max(r.y1, q.y1)}
                        : Rect{std::min(r.x2, q.x2), std::max(r.y1, q.y1), std::max(r.x1, q.x1), std::min(r.y2, q.y2)};
      if (between.x1 > between.x2) std::swap(between.x1, between.x2);
      if (between.y1 > between.y2) std::swap(between.y1, between.y2);
      if (!between.valid() || !covered(layer, between, net)) return false;
    }
  return true;
}

}  // namespace yoke

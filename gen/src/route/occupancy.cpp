#include "route/occupancy.hpp"

#include <boost/polygon/polygon.hpp>

#include "rules.hpp"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace yoke {

Coord spacingOf(int layer) {
  return layer == kLi ? rules::li_3 : layer == kM1 ? rules::m1_2 : rules::ct_2;
}

Occupancy::Occupancy(const Layout& L) {
  for (const auto& s : L.shapes) {
    if (s.layer == Layer::locali) shapes_[kLi].push_back({s.r, s.net});
    if (s.layer == Layer::metal1) shapes_[kM1].push_back({s.r, s.net});
    if (s.layer == Layer::viali) shapes_[kMcon].push_back({s.r, s.net});
  }
}

void Occupancy::add(int layer, const Rect& r, const std::string& net) { shapes_[layer].push_back({r, net}); }

bool Occupancy::covered(int layer, const Rect& region, const std::string& net) const {
  // Most regions lie inside one shape of the net: no polygon arithmetic for those.
  for (const auto& [q, n] : shapes_[layer])
    if (n == net && q.x1 <= region.x1 && q.y1 <= region.y1 && q.x2 >= region.x2 && q.y2 >= region.y2) return true;
  bp::polygon_90_set_data<Coord> have, want;
  want.insert(bp::rectangle_data<Coord>(region.x1, region.y1, region.x2, region.y2));
  for (const auto& [q, n] : shapes_[layer])
    if (n == net && q.x1 < region.x2 && region.x1 < q.x2 && q.y1 < region.y2 && region.y1 < q.y2)
      have.insert(bp::rectangle_data<Coord>(q.x1, q.y1, q.x2, q.y2));
  want -= have;
  return bp::area(want) == 0;
}

bool Occupancy::free(int layer, const Rect& r, const std::string& net, bool sameNet) const {
  const Coord s = spacingOf(layer);
  for (const auto& [q, n] : shapes_[layer]) {
    // far apart: no rule binds them (the common case; skips the name comparison)
    if (q.x1 - s >= r.x2 || r.x1 - s >= q.x2 || q.y1 - s >= r.y2 || r.y1 - s >= q.y2) continue;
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

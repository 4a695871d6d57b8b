// What the router has drawn so far on li1, met1 and mcon, with nets, and whether a new shape
// of a net may be added without breaking spacing (li.3, m1.2, ct.2) or leaving a notch.
#pragma once
#include <string>
#include <vector>

#include "layout.hpp"

namespace yoke {

enum RouteLayer { kLi = 0, kM1 = 1, kMcon = 2 };

class Occupancy {
 public:
  explicit Occupancy(const Layout& L);
  // sameNet=false checks other nets only (used while a pattern is still being drawn).
  bool free(int layer, const Rect& r, const std::string& net, bool sameNet = true) const;
  void add(int layer, const Rect& r, const std::string& net);
  // True when the net's own shapes on the layer cover the region completely.
  bool covered(int layer, const Rect& region, const std::string& net) const;
  const std::vector<std::pair<Rect, std::string>>& on(int layer) const { return shapes_[layer]; }

 private:
  std::vector<std::pair<Rect, std::string>> shapes_[3];
};

Coord spacingOf(int layer);

}  // namespace yoke

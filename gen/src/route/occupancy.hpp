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

  // Shapes added after mark() are taken back by rollback() (a pattern that did not fit).
  struct Mark { size_t n[3]; };
  Mark mark() const { return {{shapes_[0].size(), shapes_[1].size(), shapes_[2].size()}}; }
  void rollback(const Mark& m);

 private:
  // Shapes are also filed by x in bins kBin wide (a shape in every bin it reaches), so a query
  // looks only at the bins its range and the rule's spacing reach.
  static constexpr Coord kBin = 128;
  static constexpr int kBinBase = 64;   // bins left of x = 0 (shapes may reach past the cell edge)
  static int bin(Coord x);
  template <class F> void nearby(int layer, Coord x1, Coord x2, F&& f) const;   // (covered())
  std::vector<std::pair<Rect, std::string>> shapes_[3];
  std::vector<std::vector<int>> bins_[3];
  mutable std::vector<unsigned> seen_[3];
  mutable unsigned stamp_ = 0;
};

Coord spacingOf(int layer);

}  // namespace yoke

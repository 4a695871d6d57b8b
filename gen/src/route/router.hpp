// Router: connects every net's terminals on the cell's li1/met1 grid. A grid pass tries straight
// trunk patterns first; what it cannot connect goes to a Lee maze search (Dijkstra on a Boost
// Graph of the free grid). Nets that still fail are ripped up and retried first, a fixed number
// of times; then the router stops naming the net.
#pragma once
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "layout.hpp"
#include "route/occupancy.hpp"

namespace yoke {

struct RouteError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct RouteStats {
  int gridNets = 0, leeNets = 0, ripups = 0;
};

class Router {
 public:
  explicit Router(int maxAttempts = 12, long maxCombos = 16, int maxRouteMoves = 5)
      : maxAttempts_(maxAttempts), maxCombos_(maxCombos), maxRouteMoves_(maxRouteMoves) {}
  // Routes L.terminals, adds li1/met1/mcon shapes and the signal port labels to L.
  // Throws RouteError naming the net when every try fails.
  RouteStats route(Layout& L) const;

  // Building blocks, public for the unit tests.
  bool gridPass(const Layout& L, Occupancy& occ, const std::string& net, std::vector<Shape>& out) const;
  bool leePass(const Layout& L, Occupancy& occ, const std::string& net, std::vector<Shape>& out) const;

 private:
  int maxAttempts_;    // rip-up rounds per choice of pin landings
  long maxCombos_;     // choices of pin landings tried
  int maxRouteMoves_;  // of those, moves made because a net could not be routed
};

bool liOnly(const Layout& L, const std::string& net);

// A landing: where the block router reaches a signal pin. The pin net draws li1 there, a bar
// 0.35 wide on a met1 track row (its ends and centre are three via places 0.09 apart) or one
// column 0.17 wide over three track rows (three places 0.34 apart); the places' via pads, a met1
// escape reaching kAccessEscape beyond them in one direction and their cuts are reserved for the
// pin before any other net is drawn (docs/generator.md, "Pin access").
struct Landing {
  Node node;                 // the grid node inside the bar that the pin net's routing reaches
  Rect bar;                  // li1 of the pin net
  Rect pads, escape, cuts;   // reserved: met1 (via pads, escape) and mcon (the cuts)
};
std::vector<Landing> landings(const Layout& L, const std::string& net);

// Geometry of grid elements, shared with the pin-access step.
Rect nodeRect(const Layout& L, const Node& n);
Rect edgeRect(const Layout& L, const Node& a, const Node& b);
Rect viaPad(const Layout& L, int slot, int row);
Rect viaCut(const Layout& L, int slot, int row);

}  // namespace yoke

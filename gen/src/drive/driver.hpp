// Driver: the one place where the placer and the router meet. It searches the placer's free
// choices (gate contacts on the gate or on a flag, bridges between same-gate columns, extra
// routing room at any boundary, either end included) for the narrowest cell that routes with
// its signal pins on li1 alone and passes the own rule check. The search is bounded by counts.
#pragma once
#include <string>

#include "layout.hpp"
#include "place/placer.hpp"
#include "route/router.hpp"

namespace yoke {

struct DriveResult {
  Layout layout;
  RouteStats stats;
  int plansTried = 0;
  int changes = 0;   // how many choices differ from the plain plan
  std::string plan;  // those choices, for the log
};

class Driver {
 public:
  // maxChanges: plans differ from the plain one in at most this many choices; maxPlans: at most
  // this many plans are routed before the cell is refused.
  // alternatives: plans of the same width routed after the first success, the least met1 kept.
  Driver(const Placer& placer, const Router& router, int maxChanges = 3, int maxPlans = 3000,
         int alternatives = 200)
      : placer_(placer), router_(router), maxChanges_(maxChanges), maxPlans_(maxPlans), alternatives_(alternatives) {}
  // Throws RouteError naming the last failure when no plan within the bounds routes.
  DriveResult run() const;

 private:
  const Placer& placer_;
  const Router& router_;
  int maxChanges_, maxPlans_, alternatives_;
};

}  // namespace yoke

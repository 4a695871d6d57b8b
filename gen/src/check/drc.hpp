// The generator's own rule check, with Boost Polygon, on the finished cell. It covers width,
// spacing and area on each drawn layer, contact enclosures, and the rules neither sign-off
// checker sees here: poly.7 (Magic skips it on scpmoshvt), poly.8 and licon.11 (absent from
// sky130A_mr.drc), plus the cell-edge keep-outs that abutment needs. poly.4 (field poly to
// diffusion) is here too, although Magic checks it, so the generator never writes such a cell.
#pragma once
#include <string>
#include <vector>

#include "layout.hpp"

namespace yoke {

struct Violation {
  std::string rule;
  Rect where;
};

std::vector<Violation> checkLayout(const Layout& L);
std::string describe(const Violation& v);

}  // namespace yoke

// Layout layers as Boost Polygon sets, for the rule check and the writer.
#pragma once
#include <boost/polygon/polygon.hpp>
#include <initializer_list>

#include "layout.hpp"

namespace yoke {

using PolySet = boost::polygon::polygon_90_set_data<Coord>;

// The union of the layout's shapes on the given layers, every coordinate times `scale`.
inline PolySet layerSet(const Layout& L, std::initializer_list<Layer> layers, Coord scale = 1) {
  PolySet ps;
  for (const auto& s : L.shapes)
    for (Layer l : layers)
      if (s.layer == l)
        ps.insert(boost::polygon::rectangle_data<Coord>(scale * s.r.x1, scale * s.r.y1, scale * s.r.x2, scale * s.r.y2));
  return ps;
}

}  // namespace yoke

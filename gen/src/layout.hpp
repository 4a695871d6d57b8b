// The placed and routed cell: shapes with nets, port labels, and the routing grid the placer
// laid out for the router.
#pragma once
#include <map>
#include <tuple>
#include <string>
#include <vector>

#include "geom.hpp"

namespace yoke {

struct Port {
  std::string name;
  int index = 0;            // Magic port index: sets the extracted pin order
  std::string cls, use;     // input/output/inout; signal/power/ground
  Layer layer;
  Rect label;               // where the label sits (inside the net's shape)
  bool abutment = false;
};

// A grid point the router may use: slot (x index) and row (y index) on li1 or met1.
struct Node {
  int slot = 0, row = 0, layer = 0;   // layer 0 = li1, 1 = met1
  bool operator<(const Node& o) const {
    return std::tie(layer, slot, row) < std::tie(o.layer, o.slot, o.row);
  }
  bool operator==(const Node& o) const { return slot == o.slot && row == o.row && layer == o.layer; }
};

struct Grid {
  std::vector<Coord> x;        // slot centres
  std::vector<Coord> y;        // li1 row centres
  std::vector<bool> m1Row;     // rows where met1 (and mcon) may be used
};

struct Layout {
  std::string cell;
  Coord width = 0;
  std::vector<Shape> shapes;
  std::vector<Port> ports;
  Grid grid;
  std::map<std::string, std::vector<Node>> terminals;   // nets the router must connect
  std::vector<std::string> pinNets;                     // signal pins in port order
  std::map<std::string, std::string> pinDir;
  bool pinsOnLi = true;                                 // router: keep signal-pin nets on li1
  void add(Layer l, const Rect& r, const std::string& net = "") { shapes.push_back({l, r, net}); }
};

}  // namespace yoke

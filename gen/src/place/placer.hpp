// Placer: turns the stick model into device geometry on the sky130_fd_sc_hd row template
// (rails, wells, diffusion columns with sharing, poly, contacts) and lays out the routing grid.
//
// Positions along the row are not on a fixed pitch: each gate column and each slot between two
// columns (a diffusion contact, a gate contact on a poly flag, or empty routing room) is placed
// as far left as the rules let it, so a long gate, a diffusion break, two widths in one strip or
// a flag each take exactly the room their rules ask for.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "layout.hpp"
#include "stick/stick.hpp"

namespace yoke {

// The placer's free choices for one cell; the driver searches over them (see driver.hpp).
struct Plan {
  enum Contact { On, Left, Right };
  std::vector<Contact> contact;   // per column 1..n: gate contact on the gate, or on a poly flag
                                  // reaching into the slot left or right of it
  std::vector<bool> bridge;       // per boundary 1..n-1: columns b and b+1 (same gate net) share
                                  // one contact on a poly bar across the node between them
  std::vector<int> room;          // per boundary 0..n: extra empty routing slots
  int edge[2] = {0, 0};           // empty slots outside the left / right end contact
  std::vector<int> strap;         // per column: the column right of it that a poly strap over the
                                  // top of the p row joins it to (same gate net), 0 for none; the
                                  // p devices from one to the other sit low to make room for it
};

// A plan the rules cannot draw (two gate contacts in one slot, a flag where no slot can be).
struct PlanError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

class Placer {
 public:
  // Row template (5 nm units): see ../shared/notes/sky130-cell-rules.md section 2.
  static constexpr Coord kNDiffBottom = 47;   // 0.235: poly.8 endcap above half poly.2 from the edge
  static constexpr Coord kPDiffTop = 497;     // 2.485
  static constexpr Coord kNContactY = 85;     // n diffusion contact row centre
  static constexpr Coord kPContactY = 459;    // p diffusion contact row centre
  static constexpr Coord kPolyContactY = 238; // gate contact row centre (1.19, on a met1 track)
  static constexpr Coord kRoomPitch = 50;     // empty routing slots 0.25 apart
  // Under a poly strap the p devices sit low (as in the kit's maj3_1): diffusion top 2.125, its
  // contacts at 1.95 (their li1 pads clear the 1.53 track, and the 1.87 grid node lies on them); the strap runs at 2.465-2.615, poly.2 above their endcaps and
  // half poly.2 below the cell edge.
  static constexpr Coord kLowPDiffTop = 425;
  static constexpr Coord kLowPContactY = 390;
  static constexpr Coord kStrapY1 = 493, kStrapY2 = 523;
  static constexpr Coord kLowMaxW = 110;      // 0.55: a low p device keeps the gate contact row clear
  // A split column (n and p gates on two nets): the n gate's contact on a flag right on the gate
  // row (its NPC exactly the row's stripe: a contact lower leaves an NPC step that a kit
  // neighbour's stripe meets at 0.255, npc.2), the p gate's on a flag left at 1.55, 0.36 higher,
  // so the two poly pieces clear poly.2 in the column and beside each other's contact.
  static constexpr Coord kSplitPPadY = 310;
  static constexpr Coord kSplitNPadY = 238;

  explicit Placer(const Stick& s);
  int columns() const { return n_; }
  // The plain plan: every gate contact on its gate, no extra room, and a bar across each
  // contact-free node between two columns of one gate net (a series stack drawn as one run).
  Plan base() const;
  // Cell width in 5 nm units for a plan; throws PlanError when the plan cannot be drawn.
  Coord width(const Plan& p) const;
  Layout place(const Plan& p) const;
  // Columns b and b+1 may share one gate contact (same gate net, neither split).
  bool bridgeable(int b) const;
  // Columns a < b (not neighbours) may be joined by a strap: same gate net, p devices on both, and
  // every p device from a to b narrow enough to sit low.
  bool strappable(int a, int b) const;
  bool isSplit(int c) const { return s_.isSplit(c); }
  // Boundary b (between two columns) has no contacted node: a bridge there is a poly bar and a
  // run of bridges may chain through it.
  bool bare(int b) const;

 private:
  void countUses();
  bool contacted_(const std::string& net) const;
  std::map<std::string, int> uses_;
  struct Geometry;
  Geometry geometry(const Plan& p) const;
  const Stick& s_;
  int n_ = 0;
};

}  // namespace yoke

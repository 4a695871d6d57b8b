// Placer: turns the stick model into device geometry on the sky130_fd_sc_hd row template
// (rails, wells, diffusion columns with sharing, poly, contacts) and lays out the routing grid.
#pragma once
#include "layout.hpp"
#include "stick/stick.hpp"

namespace yoke {

class Placer {
 public:
  // Row template (5 nm units): see ../shared/notes/sky130-cell-rules.md section 2.
  static constexpr Coord kNDiffBottom = 47;   // 0.235: poly.8 endcap above half poly.2 from the edge
  static constexpr Coord kPDiffTop = 497;     // 2.485
  static constexpr Coord kNContactY = 85;     // n diffusion contact row centre
  static constexpr Coord kPContactY = 459;    // p diffusion contact row centre
  static constexpr Coord kPolyContactY = 238; // gate contact row centre (1.19, on a met1 track)
  static constexpr Coord kSlotPitch = 50;     // contact-to-gate pitch 0.25
  // A split column (n and p gates on two nets): the n gate's contact one slot right on the gate
  // row (its NPC exactly the row's stripe: a contact lower leaves an NPC step that a kit
  // neighbour's stripe meets at 0.255, npc.2), the p gate's one slot left at 1.55, 0.36 higher,
  // so the two poly pieces clear poly.2 in the column and beside each other's contact.
  static constexpr Coord kSplitPPadY = 310;
  static constexpr Coord kSplitNPadY = 238;
  Layout place(const Stick& s) const;
};

}  // namespace yoke

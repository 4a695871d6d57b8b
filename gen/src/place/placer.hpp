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
  Layout place(const Stick& s) const;
};

}  // namespace yoke

// Pin access: where the block router (OpenROAD's detailed router on sky130hd) can land an L1M1
// via on a signal pin, as the generator models its pin_access step. On each maximal rectangle of
// the pin's li1 it tries via centres at the rectangle's centre, at either end where the mcon just
// fits, and on the li1 x tracks, on every met1 y track that fits (OpenROAD also tries off-track
// heights; the model leaves them out, so it never counts a place OpenROAD would not try). A place
// is kept when the mcon lies inside the pin's li1, the via's met1 pad (0.29 x 0.23, or turned)
// keeps m1.2 from every other net's met1 (the rails too), a met1 stub from the centre reaching
// kAccessEscape in one of the four directions does as well, and the cut keeps ct.2 from every
// mcon of the cell (a sign-off rule the router does not see). OpenROAD wants kMinAccess places
// pairwise apart; `make pin-access` runs the real step on every cell's LEF.
#pragma once
#include <string>
#include <vector>

#include "layout.hpp"

namespace yoke {

struct AccessPoint {
  Coord x2 = 0, y2 = 0;   // via centre in doubled units (2.5 nm), so a rectangle's centre is exact
  int pads = 0;           // via pad orientations that fit: 1 = 0.29 wide, 2 = 0.23 wide
  bool operator==(const AccessPoint& o) const { return x2 == o.x2 && y2 == o.y2; }
};

// Every place the model keeps on `pin` (in the cell frame; a row flipped about x sees the same
// places mirrored, since the met1 tracks are symmetric in the row).
std::vector<AccessPoint> accessPoints(const Layout& L, const std::string& pin);
// The most points pairwise apart (more than kAccessApart in x or in y), counted up to `cap`.
int spread(const std::vector<AccessPoint>& pts, int cap);
// Signal pins with fewer than kMinAccess places apart, and how many each has.
std::vector<std::pair<std::string, int>> weakPins(const Layout& L);
// The block router takes one via per pin for a placed cell: true when one place per signal pin
// can be chosen whose via pads keep m1.2 and whose cuts keep ct.2 from each other.
bool accessPattern(const Layout& L);

}  // namespace yoke

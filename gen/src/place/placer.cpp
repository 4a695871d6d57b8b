#include "place/placer.hpp"

#include <algorithm>
#include <climits>
#include <cmath>
#include <map>

#include "rules.hpp"

namespace yoke {

namespace {

using namespace rules;

Coord units(double um) { return static_cast<Coord>(std::lround(um * 200.0)); }

constexpr Coord kGateToContact = licon_11a + licon_1 / 2;      // licon.11a: gate edge to contact centre
constexpr Coord kPadHalfX = licon_1 / 2 + licon_8;             // licon.8: poly pad half-width
constexpr Coord kPadHalfY = licon_1 / 2 + licon_8a;            // licon.8a on the vertical pair
constexpr Coord kLiPadHalfX = licon_1 / 2 + li_5;              // li.5 on the horizontal pair
constexpr Coord kGateContactPitch = 2 * kLiPadHalfX + li_3;    // li.3 between two gate-contact li pads
constexpr Coord kDiffContactPitch = licon_1 + li_3;            // li.3 between two contacts' li in one row
constexpr Coord kBreakPitch = 2 * (licon_1 / 2 + licon_5a) + difftap_3;  // contacts either side of difftap.3
constexpr Coord kEdgeToContact = difftap_3 / 2 + licon_5a + licon_1 / 2; // half difftap.3 to a neighbour
constexpr Coord kMixedWidth = poly_4 + poly_7;                 // wider diffusion: poly.4 from the narrow
                                                               // gate's poly, then poly.7 past its own gate

bool isRail(const std::string& n) { return n == "VPWR" || n == "VGND"; }

// The met1 rails' half-height (0.24, the kit's row template) and a via pad's half-height (m1.4);
// the block router's met1 tracks are in rules.hpp.
constexpr Coord kRailM1Half = 48;
constexpr Coord kViaPadHalfY = licon_1 / 2 + m1_4;

}  // namespace

// Items along the row, left to right: the slots of boundary 0, gate 1, the slots of boundary 1,
// gate 2, ... Boundary b lies between gate columns b and b+1 (0 and n are the cell's ends).
struct Placer::Geometry {
  struct Item {
    bool gate = false;
    int col = 0;                 // gate: its column; slot: -
    int b = 0, idx = 0;          // slot: boundary and index in it
    bool diffContact[2] = {false, false};
    std::string pad;             // net of the gate contact here ("" none)
    std::vector<int> padOwners;  // columns whose poly reaches this pad
    Coord padY = Placer::kPolyContactY;
    Coord x = 0;
  };
  std::vector<Item> items;
  std::vector<int> gateItem;                 // column -> item
  std::vector<std::vector<int>> slotItems;   // boundary -> items
  std::vector<int> contactIdx[2][2];         // [row][0 left node / 1 right node] per boundary: slot index, -1 none
  std::vector<bool> low;                     // column: its p device sits low under a strap
  Coord width = 0;                           // whole sites
};

Placer::Placer(const Stick& s) : s_(s), n_(s.columns()) {
  countUses();
  for (const auto& d : s.devices) {
    Coord l = units(d.l);
    if (l > units(4.0))
      throw InputError(s.file + ":" + std::to_string(d.line) + ": L " + std::to_string(d.l) + " above 4.0 um");
    if (d.type == DevType::nfet && kNDiffBottom + units(d.w) > 203 - 25)
      throw InputError(s.file + ":" + std::to_string(d.line) + ": nfet W " + std::to_string(d.w) +
                       " exceeds the row template's 0.655 um (fold it)");
    if (d.type == DevType::pfet && kPDiffTop - units(d.w) < kPolyContactY + 17 + licon_14p)
      throw InputError(s.file + ":" + std::to_string(d.line) + ": pfet W " + std::to_string(d.w) +
                       " exceeds the row template's 0.975 um (fold it)");
  }
  for (const auto& [c, line] : s.splits) {
    const Device* pd = s.at(c, DevType::pfet);
    const Device* nd = s.at(c, DevType::nfet);
    const std::string where = s.file + ":" + std::to_string(line) + ": split column " + std::to_string(c);
    if (kPDiffTop - units(pd->w) - (kSplitPPadY + licon_1 / 2) < licon_14p)
      throw InputError(where + ": pfet W " + std::to_string(pd->w) +
                       " leaves less than licon.14 to the p gate contact (at most 0.615 um)");
    if (kSplitNPadY - licon_1 / 2 - (kNDiffBottom + units(nd->w)) < licon_14)
      throw InputError(where + ": nfet W " + std::to_string(nd->w) +
                       " leaves less than licon.14 to the n gate contact (at most 0.68 um)");
  }
}

// How often each net appears (diffusion nodes, gates, pins): a node used nowhere else is an
// inner series node and gets no contact.
void Placer::countUses() {
  const DevType types[2] = {DevType::nfet, DevType::pfet};
  auto dev = [&](int c, int t) -> const Device* { return c >= 1 && c <= n_ ? s_.at(c, types[t]) : nullptr; };
  for (int t = 0; t < 2; ++t)
    for (int b = 0; b <= n_; ++b) {
      const Device *l = dev(b, t), *r = dev(b + 1, t);
      if (l && r && l->right == r->left) uses_[l->right]++;
      else {
        if (l) uses_[l->right]++;
        if (r) uses_[r->left]++;
      }
    }
  for (int c = 1; c <= n_; ++c) {
    uses_[(dev(c, 0) ? dev(c, 0) : dev(c, 1))->gate]++;
    if (s_.isSplit(c)) uses_[dev(c, 1)->gate]++;
  }
  for (const auto& p : s_.pins) uses_[p.name]++;
}

bool Placer::contacted_(const std::string& net) const {
  auto u = uses_.find(net);
  return isRail(net) || (u != uses_.end() && u->second >= 2);
}

bool Placer::bare(int b) const {
  if (b < 1 || b >= n_) return false;
  for (DevType t : {DevType::nfet, DevType::pfet}) {
    const Device *l = s_.at(b, t), *r = s_.at(b + 1, t);
    if ((l && contacted_(l->right)) || (r && contacted_(r->left)) || (l && r && l->right != r->left)) return false;
  }
  return true;
}

Plan Placer::base() const {
  Plan p;
  p.contact.assign(n_ + 1, Plan::On);
  p.bridge.assign(n_ + 1, false);
  // a series stack of one gate net is drawn as one run: bars over its contact-free nodes
  for (int b = 1; b < n_; ++b) p.bridge[b] = bridgeable(b) && bare(b);
  p.room.assign(n_ + 1, 0);
  p.strap.assign(n_ + 1, 0);
  p.edge[0] = p.edge[1] = 0;
  return p;
}

bool Placer::strappable(int a, int b) const {
  if (a < 1 || b > n_ || b - a < 2) return false;
  for (int c : {a, b})
    if (s_.isSplit(c) || !s_.at(c, DevType::pfet)) return false;
  if (s_.at(a, DevType::pfet)->gate != s_.at(b, DevType::pfet)->gate) return false;
  for (int c = a; c <= b; ++c) {
    const Device* d = s_.at(c, DevType::pfet);
    if (s_.isSplit(c) || (d && units(d->w) > kLowMaxW)) return false;
  }
  return true;
}

bool Placer::bridgeable(int b) const {
  if (b < 1 || b >= n_ || s_.isSplit(b) || s_.isSplit(b + 1)) return false;
  const Device* l = s_.at(b, DevType::nfet) ? s_.at(b, DevType::nfet) : s_.at(b, DevType::pfet);
  const Device* r = s_.at(b + 1, DevType::nfet) ? s_.at(b + 1, DevType::nfet) : s_.at(b + 1, DevType::pfet);
  return l->gate == r->gate;
}

Placer::Geometry Placer::geometry(const Plan& plan) const {
  const int n = n_;
  const DevType types[2] = {DevType::nfet, DevType::pfet};
  auto dev = [&](int c, int t) -> const Device* { return c >= 1 && c <= n ? s_.at(c, types[t]) : nullptr; };
  auto gateNet = [&](int c) { return (dev(c, 0) ? dev(c, 0) : dev(c, 1))->gate; };
  auto lh = [&](int c) { return units((dev(c, 0) ? dev(c, 0) : dev(c, 1))->l) / 2; };
  auto rh = [&](int c) { Coord l = units((dev(c, 0) ? dev(c, 0) : dev(c, 1))->l); return l - l / 2; };

  auto contacted = [&](const std::string& net) { return contacted_(net); };

  Geometry g;
  g.low.assign(n + 2, false);
  std::vector<bool> strapEnd(n + 2, false);
  std::vector<bool> under(n + 2, false);
  for (int c = 1; c <= n; ++c)
    if (plan.strap[c]) {
      if (!strappable(c, plan.strap[c])) throw PlanError("strap across columns that cannot take one");
      for (int k = c; k <= plan.strap[c]; ++k) {
        if (under[k] && k != c) throw PlanError("two straps over one column");
        under[k] = true;
      }
      strapEnd[plan.strap[c]] = true;
    }
  // With a strap in the cell every p device narrow enough sits low, so no node joins a low
  // device to a narrow high one.
  if (std::count(under.begin(), under.end(), true))
    for (int c = 1; c <= n; ++c)
      if (const Device* d = dev(c, 1)) g.low[c] = !s_.isSplit(c) && units(d->w) <= kLowMaxW;
  // The y extent of a device's diffusion (p devices under a strap sit low).
  auto yOf = [&](int c, const Device* d) {
    Coord w = units(d->w);
    if (d->type == DevType::nfet) return std::pair<Coord, Coord>{kNDiffBottom, kNDiffBottom + w};
    Coord top = g.low[c] ? kLowPDiffTop : kPDiffTop;
    return std::pair<Coord, Coord>{top - w, top};
  };
  // A node between a low device and a high one: its contact sits on the low row, inside both.
  for (int b = 1; b < n; ++b) {
    const Device *l = dev(b, 1), *r = dev(b + 1, 1);
    if (l && r && l->right == r->left && g.low[b] != g.low[b + 1]) {
      auto hy = g.low[b] ? yOf(b + 1, r) : yOf(b, l);
      if (hy.first > kLowPContactY - 17 - licon_5c) throw PlanError("a high p device too narrow beside a low one");
    }
  }
  // 1. Gate contacts: where each column's pad goes (boundary and which end of its slots).
  struct PadAt { std::string net; std::vector<int> owners; Coord y; int where; };   // where: 0 first, 1 last, 2 middle
  std::vector<std::vector<PadAt>> pads(n + 1);
  std::vector<bool> onPad(n + 1, false);
  for (int c = 1; c <= n; ++c) {
    if (s_.isSplit(c)) {
      pads[c - 1].push_back({dev(c, 1)->gate, {c}, kSplitPPadY, 1});
      pads[c].push_back({dev(c, 0)->gate, {c}, kSplitNPadY, 0});
      continue;
    }
    if (c < n && plan.bridge[c] && !bridgeable(c)) throw PlanError("bridge across columns of different gates");
    // A bridge over a node with no contact is a poly bar at the pad's height: the run of columns
    // it joins keeps its first column's contact. Over a contacted node the bridge takes a slot.
    const bool slotBridge = c < n && plan.bridge[c] && (!bare(c) || plan.room[c]);
    if (c > 1 && plan.bridge[c - 1]) {   // drawn with the column on its left
      if (slotBridge) throw PlanError("a bridge over a contact inside a run of bridges");
      continue;
    }
    if (strapEnd[c]) continue;                    // reached through the strap
    if (slotBridge) {
      pads[c].push_back({gateNet(c), {c, c + 1}, kPolyContactY, 2});
      continue;
    }
    if (plan.contact[c] == Plan::Left) pads[c - 1].push_back({gateNet(c), {c}, kPolyContactY, 1});
    else if (plan.contact[c] == Plan::Right) pads[c].push_back({gateNet(c), {c}, kPolyContactY, 0});
    else onPad[c] = true;
  }

  // 2. Slots per boundary: two when a row breaks there (a contact each side of difftap.3), one
  //    when anything needs a contact or pad there, plus the plan's extra room.
  g.gateItem.assign(n + 1, -1);
  g.slotItems.assign(n + 1, {});
  for (auto& r : g.contactIdx)
    for (auto& v : r) v.assign(n + 1, -1);
  auto addGate = [&](int c) {   // gate column c follows the slots of boundary c-1
    if (c > n) return;
    g.gateItem[c] = g.items.size();
    Geometry::Item gi;
    gi.gate = true, gi.col = c;
    if (onPad[c]) gi.pad = gateNet(c), gi.padOwners = {c};
    g.items.push_back(gi);
  };
  for (int b = 0; b <= n; ++b) {
    bool brk = false, need = !pads[b].empty();
    for (int t = 0; t < 2; ++t) {
      const Device *l = dev(b, t), *r = dev(b + 1, t);
      if (l && r && l->right != r->left) brk = true;
      if (l && contacted(l->right)) need = true;
      if (r && contacted(r->left)) need = true;
    }
    int k = (brk ? 2 : need ? 1 : 0) + plan.room[b];
    if (k == 0 && !((b == 0 && plan.edge[0]) || (b == n && plan.edge[1]))) {
      addGate(b + 1);
      continue;
    }
    // room at a cell end lies inside the end contact, `edge` room outside it (where a net can
    // pass the contact row on its way to a rail)
    const int out = b == 0 ? plan.edge[0] : b == n ? plan.edge[1] : 0;
    k += out;
    const int mid = (b == 0) ? out : (b == n) ? k - 1 - out : (k - 1) / 2;
    for (int t = 0; t < 2; ++t) {
      const Device *l = dev(b, t), *r = dev(b + 1, t);
      if (l && r && l->right == r->left) {
        if (contacted(l->right)) g.contactIdx[t][0][b] = brk ? 0 : mid;
      } else {
        if (l && contacted(l->right)) g.contactIdx[t][0][b] = brk ? 0 : mid;
        if (r && contacted(r->left)) g.contactIdx[t][1][b] = brk ? k - 1 : mid;
      }
    }
    std::vector<Geometry::Item> slots(k);
    for (int i = 0; i < k; ++i) slots[i].b = b, slots[i].idx = i;
    for (int t = 0; t < 2; ++t)
      for (int side = 0; side < 2; ++side)
        if (g.contactIdx[t][side][b] >= 0) slots[g.contactIdx[t][side][b]].diffContact[t] = true;
    for (const auto& p : pads[b]) {
      int i = p.where == 0 ? 0 : p.where == 1 ? k - 1 : mid;
      if (!slots[i].pad.empty()) throw PlanError("two gate contacts in one slot");
      slots[i].pad = p.net, slots[i].padOwners = p.owners, slots[i].padY = p.y;
    }
    for (auto& sl : slots) {
      g.slotItems[b].push_back(g.items.size());
      g.items.push_back(sl);
    }
    addGate(b + 1);
  }

  // 3. Positions: each item as far left as every rule to the items before it allows.
  auto owns = [](const Geometry::Item& it, int c) {
    return std::find(it.padOwners.begin(), it.padOwners.end(), c) != it.padOwners.end();
  };
  // Distance that item j (left) needs to item i (right); 0 when no rule binds them.
  auto need = [&](const Geometry::Item& a, const Geometry::Item& b) -> Coord {
    Coord d = 0;
    if (!a.pad.empty() && !b.pad.empty()) d = std::max(d, kGateContactPitch);
    for (int t = 0; t < 2; ++t)
      if (a.diffContact[t] && b.diffContact[t]) d = std::max(d, kDiffContactPitch);
    if (a.gate && b.gate) {
      if (b.col == a.col + 1) {
        d = std::max(d, rh(a.col) + poly_2 + lh(b.col));
        // a gate contact on the gate widens its poly to the pad: poly.2 to the neighbour (not
        // across a bar, which makes the two one shape)
        const bool bar = plan.bridge[a.col] && bare(a.col) && !plan.room[a.col];
        if (!a.pad.empty() && !bar) d = std::max(d, std::max(kPadHalfX, rh(a.col)) + poly_2 + lh(b.col));
        if (!b.pad.empty() && !bar) d = std::max(d, rh(a.col) + poly_2 + std::max(kPadHalfX, lh(b.col)));
        for (int t = 0; t < 2; ++t) {
          const Device *l = dev(a.col, t), *r = dev(b.col, t);
          if (l && r && l->right == r->left && yOf(a.col, l) != yOf(b.col, r))
            d = std::max(d, rh(a.col) + kMixedWidth + lh(b.col));
        }
      }
    } else if (a.gate != b.gate) {
      const Geometry::Item& gi = a.gate ? a : b;
      const Geometry::Item& si = a.gate ? b : a;
      const bool adjacent = a.gate ? si.b == gi.col : si.b == gi.col - 1;
      if (adjacent) {
        Coord half = a.gate ? rh(gi.col) : lh(gi.col);
        d = std::max(d, half + kGateToContact);
        if (!si.pad.empty() && !owns(si, gi.col)) d = std::max(d, half + poly_2 + kPadHalfX);
      }
    } else if (a.b == b.b) {
      d = std::max(d, kRoomPitch);
      bool brk = false;
      for (int t = 0; t < 2; ++t) {
        const Device *l = dev(a.b, t), *r = dev(a.b + 1, t);
        if (l && r && l->right != r->left) brk = true;
      }
      if (brk && a.idx == 0 && b.idx == (int)g.slotItems[a.b].size() - 1) d = std::max(d, kBreakPitch);
    }
    return d;
  };
  auto edgeNeed = [&](const Geometry::Item& it, bool leftEdge) -> Coord {
    if (!it.gate) return kEdgeToContact;
    Coord half = leftEdge ? lh(it.col) : rh(it.col);
    Coord d = half + poly_2 / 2;
    if (!it.pad.empty()) d = std::max(d, kLiPadHalfX + li_3 / 2);
    const int b = leftEdge ? 0 : n;
    if (g.slotItems[b].empty())
      for (int t = 0; t < 2; ++t)
        if (dev(it.col, t)) d = std::max(d, half + poly_7 + difftap_3 / 2);
    return d;
  };
  Coord right = 0;
  for (size_t i = 0; i < g.items.size(); ++i) {
    Coord x = edgeNeed(g.items[i], true);
    for (size_t j = 0; j < i; ++j) {
      Coord d = need(g.items[j], g.items[i]);
      if (d > 0) x = std::max(x, g.items[j].x + d);
    }
    g.items[i].x = x;
    right = std::max(right, x + edgeNeed(g.items[i], false));
  }
  g.width = ((right + kSite - 1) / kSite) * kSite;
  const Coord shift = (g.width - right) / 2;   // centre the cell's content
  for (auto& it : g.items) it.x += shift;
  return g;
}

Coord Placer::width(const Plan& p) const { return geometry(p).width; }

Layout Placer::place(const Plan& plan) const {
  const int n = n_;
  const DevType types[2] = {DevType::nfet, DevType::pfet};
  auto dev = [&](int c, int t) -> const Device* { return c >= 1 && c <= n ? s_.at(c, types[t]) : nullptr; };
  const Geometry g = geometry(plan);
  Layout L;
  L.cell = s_.cell;
  L.width = g.width;
  auto gx = [&](int c) { return g.items[g.gateItem[c]].x; };
  auto lh = [&](int c) { return units((dev(c, 0) ? dev(c, 0) : dev(c, 1))->l) / 2; };
  auto rh = [&](int c) { Coord l = units((dev(c, 0) ? dev(c, 0) : dev(c, 1))->l); return l - l / 2; };

  // 1. Routing grid: every item's x, plus a spare column beyond each end when it fits.
  std::vector<Coord> xs;
  for (const auto& it : g.items) xs.push_back(it.x);
  const Coord spareKeep = std::max(li_1 / 2 + li_3 / 2, 29 + m1_2 / 2);   // a via pad's half-width is 0.145
  if (!xs.empty() && xs.front() - kRoomPitch >= spareKeep) xs.insert(xs.begin(), xs.front() - kRoomPitch);
  if (!xs.empty() && xs.back() + kRoomPitch <= L.width - spareKeep) xs.push_back(xs.back() + kRoomPitch);
  L.grid.x = xs;
  auto slotOf = [&](Coord x) { return int(std::find(xs.begin(), xs.end(), x) - xs.begin()); };
  // li1 rows: the n contact row, every met1 track of the block router (0.17 + 0.34 k) where a
  // via pad keeps m1.2 from the met1 rails (0.51 to 2.21; an internal net may land a via right
  // on a diffusion contact there, so a net can pass under or over it), the p contact row.
  L.grid.y = {kNContactY};
  L.grid.m1Row = {false};
  for (Coord y = kM1TrackOffset; y <= kRowHeight; y += kM1TrackPitch)
    if (y - kViaPadHalfY - m1_2 >= kRailM1Half && y + kViaPadHalfY + m1_2 <= kRowHeight - kRailM1Half)
      L.grid.y.push_back(y), L.grid.m1Row.push_back(true);
  L.grid.y.push_back(kPContactY);
  L.grid.m1Row.push_back(false);
  // the grid row nearest y: a terminal's node (a low p contact's is the 1.87 track, which its li1 covers)
  auto rowOf = [&](Coord y) {
    int best = 0;
    for (int r = 1; r < (int)L.grid.y.size(); ++r)
      if (std::abs(L.grid.y[r] - y) < std::abs(L.grid.y[best] - y)) best = r;
    return best;
  };

  // 2. Rails, rail mcons, wells.
  L.add(Layer::locali, {0, -17, L.width, 17}, "VGND");
  L.add(Layer::locali, {0, kRowHeight - 17, L.width, kRowHeight + 17}, "VPWR");
  L.add(Layer::metal1, {0, -48, L.width, 48}, "VGND");
  L.add(Layer::metal1, {0, kRowHeight - 48, L.width, kRowHeight + 48}, "VPWR");
  for (Coord cx = kSite / 2; cx < L.width; cx += kSite) {
    L.add(Layer::viali, Rect::centered(cx, 0, 17, 17), "VGND");
    L.add(Layer::viali, Rect::centered(cx, kRowHeight, 17, 17), "VPWR");
  }
  L.add(Layer::nwell, {-nwell_edge, 261, L.width + nwell_edge, kRowHeight + nwell_edge}, "VPB");
  L.add(Layer::pwell, {0, -17, L.width, 203}, "VNB");

  // 3. Devices: gates and diffusion nodes.
  auto rowY = [&](int c, const Device& d) {
    Coord w = units(d.w);
    Coord top = g.low[c] ? kLowPDiffTop : kPDiffTop;
    return d.type == DevType::nfet ? std::pair<Coord, Coord>{kNDiffBottom, kNDiffBottom + w}
                                   : std::pair<Coord, Coord>{top - w, top};
  };
  const Layer diffL[2] = {Layer::ndiff, Layer::pdiff}, fetL[2] = {Layer::scnmos, Layer::scpmoshvt};
  const Layer contL[2] = {Layer::ndiffc, Layer::pdiffc};
  const Coord contY[2] = {kNContactY, kPContactY};
  for (int c = 1; c <= n; ++c)
    for (int t = 0; t < 2; ++t)
      if (const Device* d = dev(c, t)) {
        auto [y1, y2] = rowY(c, *d);
        L.add(fetL[t], {gx(c) - lh(c), y1, gx(c) + rh(c), y2}, d->gate);
      }
  for (int b = 0; b <= n; ++b)
    for (int t = 0; t < 2; ++t) {
      const Device *l = dev(b, t), *r = dev(b + 1, t);
      const auto& sl = g.slotItems[b];
      auto slotX = [&](int side) { return g.items[sl[g.contactIdx[t][side][b]]].x; };
      // a p node beside a low device takes its contact on the low row
      const bool lowNode = t == 1 && (g.low[b] || g.low[b + 1]);
      const Coord cy = lowNode ? kLowPContactY : contY[t];
      const int crow = rowOf(cy);
      auto contact = [&](const std::string& net, Coord cx) {
        L.add(contL[t], Rect::centered(cx, cy, 17, 17), net);
        Rect li = Rect::centered(cx, cy, 17, 17 + li_5);
        const bool strap = (net == "VGND" && t == 0) || (net == "VPWR" && t == 1);
        if (strap) {
          if (t == 0) li.y1 = 0;
          else li.y2 = kRowHeight;
        } else {
          L.terminals[net].push_back({slotOf(cx), crow, 0});
        }
        L.add(Layer::locali, li, net);
      };
      if (l && r && l->right == r->left) {
        const Coord x1 = gx(b) + rh(b), x2 = gx(b + 1) - lh(b + 1);
        // the node at the inner (narrower) device's extent throughout; the other device's
        // extent keeps poly.4 from the inner device's poly
        auto ly = rowY(b, *l), ry = rowY(b + 1, *r);
        const bool rightOuter = ry.first <= ly.first && ry.second >= ly.second;
        auto iy = rightOuter ? ly : ry, oy = rightOuter ? ry : ly;
        const Coord step = ly != ry ? poly_4 : 0;
        L.add(diffL[t], {x1, iy.first, x2, iy.second});
        if (rightOuter) L.add(diffL[t], {x1 + step, oy.first, x2, oy.second});
        else L.add(diffL[t], {x1, oy.first, x2 - step, oy.second});
        if (g.contactIdx[t][0][b] >= 0) contact(l->right, slotX(0));
        continue;
      }
      if (l) {
        Coord end = gx(b) + rh(b) + poly_7;
        if (g.contactIdx[t][0][b] >= 0) end = std::max(end, slotX(0) + licon_1 / 2 + licon_5a);
        auto y = rowY(b, *l);
        L.add(diffL[t], {gx(b) + rh(b), y.first, end, y.second});
        if (g.contactIdx[t][0][b] >= 0) contact(l->right, slotX(0));
      }
      if (r) {
        Coord start = gx(b + 1) - lh(b + 1) - poly_7;
        if (g.contactIdx[t][1][b] >= 0) start = std::min(start, slotX(1) - licon_1 / 2 - licon_5a);
        auto y = rowY(b + 1, *r);
        L.add(diffL[t], {start, y.first, gx(b + 1) - lh(b + 1), y.second});
        if (g.contactIdx[t][1][b] >= 0) contact(r->left, slotX(1));
      }
    }

  // 4. Poly: one line per column from endcap to endcap (or to its pad), and the gate contacts.
  const Coord padLo = kPolyContactY - kPadHalfY, padHi = kPolyContactY + kPadHalfY;
  auto gateContact = [&](const std::string& net, Coord cx, Coord cy, int row) {
    L.add(Layer::polycont, Rect::centered(cx, cy, 17, 17), net);
    if (cy == kPolyContactY) {
      L.add(Layer::locali, Rect::centered(cx, cy, kLiPadHalfX, 17), net);
    } else {
      // li1 covers the contact and reaches over the grid node the router starts from
      L.add(Layer::locali, {cx - kLiPadHalfX, L.grid.y[row] - 17, cx + kLiPadHalfX, cy + 17}, net);
    }
    L.terminals[net].push_back({slotOf(cx), row, 0});
  };
  for (int c = 1; c <= n; ++c) {
    const Device* nd = dev(c, 0);
    const Device* pd = dev(c, 1);
    const Coord x1 = gx(c) - lh(c), x2 = gx(c) + rh(c);
    if (s_.isSplit(c)) {
      // Two poly pieces: p from its diffusion down to a bar at the top of its pad (left), n from
      // its diffusion up to a bar at the bottom of its pad (right).
      const Coord bar = poly_1a;
      const Coord xl = g.items[g.slotItems[c - 1].back()].x, xr = g.items[g.slotItems[c].front()].x;
      const Coord pTop = kSplitPPadY + kPadHalfY, nBot = kSplitNPadY - kPadHalfY;
      L.add(Layer::poly, {x1, pTop - bar, x2, kPDiffTop + poly_8}, pd->gate);
      L.add(Layer::poly, {xl, pTop - bar, gx(c), pTop}, pd->gate);
      L.add(Layer::poly, {xl - kPadHalfX, kSplitPPadY - kPadHalfY, xl + kPadHalfX, pTop}, pd->gate);
      gateContact(pd->gate, xl, kSplitPPadY, rowOf(kSplitPPadY));
      L.add(Layer::poly, {x1, kNDiffBottom - poly_8, x2, nBot + bar}, nd->gate);
      L.add(Layer::poly, {gx(c), nBot, xr, nBot + bar}, nd->gate);
      L.add(Layer::poly, {xr - kPadHalfX, nBot, xr + kPadHalfX, kSplitNPadY + kPadHalfY}, nd->gate);
      gateContact(nd->gate, xr, kSplitNPadY, rowOf(kPolyContactY));
      continue;
    }
    const Device* d = nd ? nd : pd;
    Coord bottom = nd ? kNDiffBottom - poly_8 : padLo;
    Coord top = pd ? (g.low[c] ? kLowPDiffTop : kPDiffTop) + poly_8 : padHi;
    if (plan.strap[c] || (c > 1 && std::count(plan.strap.begin(), plan.strap.end(), c))) top = kStrapY2;
    L.add(Layer::poly, {x1, bottom, x2, top}, d->gate);
    if (plan.strap[c]) {   // the strap over the top of the p row
      const int e = plan.strap[c];
      L.add(Layer::poly, {x1, kStrapY1, gx(e) + rh(e), kStrapY2}, d->gate);
    }
  }
  for (int b = 1; b < n; ++b)
    if (plan.bridge[b] && bare(b) && !plan.room[b])
      L.add(Layer::poly, {gx(b) - lh(b), padLo, gx(b + 1) + rh(b + 1), padHi}, dev(b, 0) ? dev(b, 0)->gate : dev(b, 1)->gate);
  for (const auto& it : g.items) {
    if (it.pad.empty() || s_.isSplit(it.padOwners.front())) continue;
    Coord lo = it.x - kPadHalfX, hi = it.x + kPadHalfX;
    for (int c : it.padOwners) lo = std::min(lo, gx(c) - lh(c)), hi = std::max(hi, gx(c) + rh(c));
    // the pad, and the bar from the gate(s) to it
    L.add(Layer::poly, {lo, padLo, hi, padHi}, it.pad);
    gateContact(it.pad, it.x, kPolyContactY, rowOf(kPolyContactY));
  }

  // 5. Ports: signal inputs, then VGND VNB VPB VPWR, then outputs (the kit's pin order).
  int index = 0;
  for (const auto& p : s_.pins)
    if (p.dir == "input") L.pinNets.push_back(p.name);
  std::vector<std::string> outs;
  for (const auto& p : s_.pins)
    if (p.dir != "input") outs.push_back(p.name);
  for (const auto& p : s_.pins) L.pinDir[p.name] = p.dir;
  for (const auto& p : L.pinNets) L.ports.push_back({p, ++index, L.pinDir[p], "signal", Layer::locali, {}});
  Rect gl = Rect::centered(kSite / 2, 0, 17, 17), pl = Rect::centered(kSite / 2, kRowHeight, 17, 17);
  L.ports.push_back({"VGND", ++index, "inout", "ground", Layer::metal1, gl, true});
  L.ports.push_back({"VNB", ++index, "inout", "ground", Layer::pwell, gl});
  L.ports.push_back({"VPB", ++index, "inout", "power", Layer::nwell, pl});
  L.ports.push_back({"VPWR", ++index, "inout", "power", Layer::metal1, pl, true});
  for (const auto& p : outs) {
    L.pinNets.push_back(p);
    L.ports.push_back({p, ++index, L.pinDir[p], "signal", Layer::locali, {}});
  }
  return L;
}

}  // namespace yoke

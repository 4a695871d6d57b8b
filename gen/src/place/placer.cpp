#include "place/placer.hpp"

#include <cmath>
#include <set>

#include "rules.hpp"

namespace yoke {

namespace {

using namespace rules;

struct DiffNode {
  std::string net;
  int lo = 0, hi = 0;       // slot span
  int contact = -1;         // slot of the licon, -1 when the node needs none
};

Coord units(double um) { return static_cast<Coord>(std::lround(um * 200.0)); }

}  // namespace

Layout Placer::place(const Stick& s) const {
  Layout L;
  L.cell = s.cell;
  const int n = s.columns();
  const DevType rows[2] = {DevType::nfet, DevType::pfet};

  // 1. Slots: diffusion-node slots and gate slots alternate; a diffusion break costs four node
  //    slots (difftap.3 0.27 between the two contacted ends), a `gap` adds empty slots.
  std::vector<int> gateSlot(n + 2, -1);
  std::vector<std::pair<int, int>> boundary(n + 1);   // node slot span at boundary b (between b and b+1)
  std::vector<bool> breaks(n + 1, false);
  int slot = 0;
  for (int b = 0; b <= n; ++b) {
    int count = 1;
    if (b > 0 && b < n)
      for (DevType t : rows) {
        const Device* l = s.at(b, t);
        const Device* r = s.at(b + 1, t);
        if (l && r && l->right != r->left) breaks[b] = true;
      }
    if (breaks[b]) count = 4;
    auto g = s.gaps.find(b);
    if (g != s.gaps.end()) count += g->second;
    boundary[b] = {slot, slot + count - 1};
    slot += count;
    if (b < n) gateSlot[b + 1] = slot++;
  }
  const int slots = slot;

  // 2. Diffusion nodes per row, with sharing between neighbouring columns.
  std::vector<DiffNode> nodes[2];
  std::map<std::string, int> uses;    // how many places a net appears: nodes, gates, pins
  for (int ti = 0; ti < 2; ++ti) {
    DevType t = rows[ti];
    for (int b = 0; b <= n; ++b) {
      const Device* l = b >= 1 ? s.at(b, t) : nullptr;
      const Device* r = b < n ? s.at(b + 1, t) : nullptr;
      auto [lo, hi] = boundary[b];
      if (l && r && l->right == r->left) {
        nodes[ti].push_back({l->right, lo, hi});
      } else {
        if (l) nodes[ti].push_back({l->right, lo, (r || b < n) ? lo : hi});
        if (r) nodes[ti].push_back({r->left, (l || b > 0) ? hi : lo, hi});
      }
    }
  }
  for (auto& row : nodes)
    for (auto& d : row) uses[d.net]++;
  for (int c = 1; c <= n; ++c) {
    const Device* d = s.at(c, DevType::nfet) ? s.at(c, DevType::nfet) : s.at(c, DevType::pfet);
    uses[d->gate]++;
    if (s.isSplit(c)) uses[s.at(c, DevType::pfet)->gate]++;
  }
  for (const auto& p : s.pins) uses[p.name]++;
  for (int ti = 0; ti < 2; ++ti)
    for (auto& d : nodes[ti]) {
      bool rail = d.net == "VPWR" || d.net == "VGND";
      if (!rail && uses[d.net] < 2) continue;   // an inner series node: no contact, no wire
      bool leftEnd = d.lo == boundary[0].first;
      bool rightEnd = d.hi == boundary[n].second;
      // End nodes take the outermost slot; an inner node widened by a gap takes its middle slot,
      // so li1 can pass the gate-contact row there between the two gate contacts.
      d.contact = (rightEnd && !leftEnd) ? d.hi : leftEnd ? d.lo : (d.lo + d.hi) / 2;
    }

  // 3. Cell width: whole sites, the outer diffusion difftap.3/2 from the edge, li1 0.085 from it.
  const Coord span = kSlotPitch * (slots - 1);
  const Coord margin = 25 + 27;   // contact half 0.085 + licon.5a 0.04, then half of difftap.3
  L.width = ((span + 2 * margin + kSite - 1) / kSite) * kSite;
  const Coord x0 = (L.width - span) / 2;
  auto X = [&](int k) { return x0 + kSlotPitch * k; };

  // 4. Routing grid: every slot, plus one spare slot at each side when it fits.
  int first = 0;
  if (x0 - kSlotPitch - li_1 / 2 >= li_3 / 2 && x0 - kSlotPitch - 29 >= m1_2 / 2) first = -1;
  int last = slots - 1;
  if (X(slots) + li_1 / 2 <= L.width - li_3 / 2 && X(slots) + 29 <= L.width - m1_2 / 2) last = slots;
  for (int k = first; k <= last; ++k) L.grid.x.push_back(X(k));
  const int off = -first;   // grid slot index = placement slot + off
  L.grid.y = {kNContactY, 170, kPolyContactY, 306, 374, kPContactY};
  L.grid.m1Row = {false, true, true, true, true, false};

  // 5. Rails, rail mcons, wells.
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

  // 6. Devices: diffusion, gates, contacts.
  auto rowY = [&](const Device& d) {
    Coord w = units(d.w);
    return d.type == DevType::nfet ? std::pair<Coord, Coord>{kNDiffBottom, kNDiffBottom + w}
                                   : std::pair<Coord, Coord>{kPDiffTop - w, kPDiffTop};
  };
  for (const auto& d : s.devices) {
    Coord w = units(d.w), l = units(d.l);
    // nsdm/psdm.5a: the implant stripes (MASKHINTS) must enclose diffusion by 0.125; licon.14
    // keeps the gate contact clear of diffusion.
    if (d.type == DevType::nfet && kNDiffBottom + w > 203 - 25)
      throw InputError(s.file + ":" + std::to_string(d.line) + ": nfet W " + std::to_string(d.w) +
                       " exceeds the row template's 0.655 um");
    if (d.type == DevType::pfet && kPDiffTop - w < kPolyContactY + 17 + licon_14p)
      throw InputError(s.file + ":" + std::to_string(d.line) + ": pfet W " + std::to_string(d.w) +
                       " exceeds the row template's 0.975 um");
    if (kSlotPitch - licon_1 / 2 - l / 2 < licon_11a)
      throw InputError(s.file + ":" + std::to_string(d.line) + ": L " + std::to_string(d.l) +
                       " leaves less than licon.11a 0.05 um to the contacts (at most 0.23 um)");
    int ti = d.type == DevType::nfet ? 0 : 1;
    int g = gateSlot[d.column];
    const DiffNode *ln = nullptr, *rn = nullptr;
    for (const auto& nd : nodes[ti]) {
      if (nd.hi < g && nd.net == d.left && (!ln || nd.hi > ln->hi)) ln = &nd;
      if (nd.lo > g && nd.net == d.right && (!rn || nd.lo < rn->lo)) rn = &nd;
    }
    auto [y1, y2] = rowY(d);
    Coord gx = X(g);
    L.add(ti == 0 ? Layer::ndiff : Layer::pdiff, {X(ln->lo) - 25, y1, X(rn->hi) + 25, y2});
    L.add(ti == 0 ? Layer::scnmos : Layer::scpmoshvt, {gx - l / 2, y1, gx + l - l / 2, y2}, d.gate);
  }
  // Poly: one line per column. Two neighbouring columns on the same gate net share one gate
  // contact on a poly bar across the node slot between them (as the kit's maj3 does): it saves a
  // contact and leaves li1 free at both gate slots.
  std::vector<int> contactSlot(n + 2, -1);
  for (int c = 1; c <= n; ++c) {
    if (contactSlot[c] >= 0 || s.isSplit(c)) continue;
    const Device* d = s.at(c, DevType::nfet) ? s.at(c, DevType::nfet) : s.at(c, DevType::pfet);
    const Device* e = c < n ? (s.at(c + 1, DevType::nfet) ? s.at(c + 1, DevType::nfet) : s.at(c + 1, DevType::pfet)) : nullptr;
    bool bridge = e && !s.isSplit(c + 1) && e->gate == d->gate && boundary[c].first == boundary[c].second && !breaks[c];
    contactSlot[c] = bridge ? boundary[c].first : gateSlot[c];
    if (bridge) contactSlot[c + 1] = contactSlot[c];
  }
  // Split columns: the pads sit one slot either side of the gate, so every other gate contact
  // must keep three slots from them (pad spacing), and the devices must leave the pads licon.14.
  for (const auto& [c, line] : s.splits) {
    const Device* nd = s.at(c, DevType::nfet);
    const Device* pd = s.at(c, DevType::pfet);
    const std::string where = s.file + ":" + std::to_string(line) + ": split column " + std::to_string(c);
    if (kPDiffTop - units(pd->w) - (kSplitPPadY + licon_1 / 2) < licon_14p)
      throw InputError(where + ": pfet W " + std::to_string(pd->w) +
                       " leaves less than licon.14 to the p gate contact (at most 0.615 um)");
    if (kSplitNPadY - licon_1 / 2 - (kNDiffBottom + units(nd->w)) < licon_14)
      throw InputError(where + ": nfet W " + std::to_string(nd->w) +
                       " leaves less than licon.14 to the n gate contact (at most 0.68 um)");
    const int g = gateSlot[c];
    if (g - 1 < 0 || g + 1 >= slots) throw InputError(where + ": no slot beside the gate for its contacts");
    for (int o = 1; o <= n; ++o)
      if (o != c && !s.isSplit(o) && (std::abs(contactSlot[o] - (g - 1)) < 3 || std::abs(contactSlot[o] - (g + 1)) < 3))
        throw InputError(where + ": column " + std::to_string(o) +
                         "'s gate contact is closer than three slots to a split contact (add a gap)");
    for (const auto& [o, l2] : s.splits)
      if (o != c && std::abs(gateSlot[o] - g) < 4)
        throw InputError(where + ": split column " + std::to_string(o) + " is closer than four slots (add a gap)");
  }
  for (int c = 1; c <= n; ++c) {
    const Device* nd = s.at(c, DevType::nfet);
    const Device* pd = s.at(c, DevType::pfet);
    const Device* d = nd ? nd : pd;
    Coord l = units(d->l), gx = X(gateSlot[c]);
    if (s.isSplit(c)) {
      // Two poly pieces: p from its diffusion down to a bar at the top of its pad (left), n from
      // its diffusion up to a bar at the bottom of its pad (right).
      const Coord padW = licon_1 / 2 + licon_8, padH = licon_1 / 2 + licon_8a, bar = poly_1a;
      const Coord xl = X(gateSlot[c] - 1), xr = X(gateSlot[c] + 1);
      const Coord pTop = kSplitPPadY + padH, nBot = kSplitNPadY - padH;
      L.add(Layer::poly, {gx - l / 2, pTop - bar, gx + l - l / 2, kPDiffTop + poly_8}, pd->gate);
      L.add(Layer::poly, {xl, pTop - bar, gx, pTop}, pd->gate);
      L.add(Layer::poly, {xl - padW, kSplitPPadY - padH, xl + padW, pTop}, pd->gate);
      L.add(Layer::polycont, Rect::centered(xl, kSplitPPadY, 17, 17), pd->gate);
      // li1 covers the contact and reaches down over the 1.53 grid node the router starts from
      L.add(Layer::locali, {xl - 17 - li_5, L.grid.y[3] - 17, xl + 17 + li_5, kSplitPPadY + 17}, pd->gate);
      L.terminals[pd->gate].push_back({gateSlot[c] - 1 + off, 3, 0});
      L.add(Layer::poly, {gx - l / 2, kNDiffBottom - poly_8, gx + l - l / 2, nBot + bar}, nd->gate);
      L.add(Layer::poly, {gx, nBot, xr, nBot + bar}, nd->gate);
      L.add(Layer::poly, {xr - padW, nBot, xr + padW, kSplitNPadY + padH}, nd->gate);
      L.add(Layer::polycont, Rect::centered(xr, kSplitNPadY, 17, 17), nd->gate);
      L.add(Layer::locali, Rect::centered(xr, kSplitNPadY, 17 + li_5, 17), nd->gate);
      L.terminals[nd->gate].push_back({gateSlot[c] + 1 + off, 2, 0});
      continue;
    }
    const Coord padLo = kPolyContactY - 17 - licon_8a, padHi = kPolyContactY + 17 + licon_8a;
    Coord bottom = nd ? kNDiffBottom - poly_8 : padLo;
    Coord top = pd ? kPDiffTop + poly_8 : padHi;
    L.add(Layer::poly, {gx - l / 2, bottom, gx + l - l / 2, top}, d->gate);
    Coord cx = X(contactSlot[c]);
    if (contactSlot[c] != gateSlot[c]) {          // the bar from this gate to the shared contact
      L.add(Layer::poly, {std::min(gx - l / 2, cx), padLo, std::max(gx + l - l / 2, cx), padHi}, d->gate);
      if (c > 1 && contactSlot[c - 1] == contactSlot[c]) continue;   // contact drawn with the first
    }
    Coord pad = std::max<Coord>(licon_1 / 2 + licon_8, l / 2);
    L.add(Layer::poly, {cx - pad, padLo, cx + pad, padHi}, d->gate);
    L.add(Layer::polycont, Rect::centered(cx, kPolyContactY, 17, 17), d->gate);
    L.add(Layer::locali, Rect::centered(cx, kPolyContactY, 17 + li_5, 17), d->gate);
    L.terminals[d->gate].push_back({contactSlot[c] + off, 2, 0});
  }
  for (int ti = 0; ti < 2; ++ti)
    for (const auto& nd : nodes[ti]) {
      if (nd.contact < 0) continue;
      Coord cx = X(nd.contact), cy = ti == 0 ? kNContactY : kPContactY;
      L.add(ti == 0 ? Layer::ndiffc : Layer::pdiffc, Rect::centered(cx, cy, 17, 17), nd.net);
      Rect li = Rect::centered(cx, cy, 17, 17 + li_5);
      if (nd.net == "VGND") li.y1 = 0;                 // strap into the rail
      else if (nd.net == "VPWR") li.y2 = kRowHeight;
      else L.terminals[nd.net].push_back({nd.contact + off, ti == 0 ? 0 : 5, 0});
      L.add(Layer::locali, li, nd.net);
    }

  // 7. Ports: signal inputs, then VGND VNB VPB VPWR, then outputs (the kit's pin order).
  int index = 0;
  for (const auto& p : s.pins)
    if (p.dir == "input") L.pinNets.push_back(p.name);
  std::vector<std::string> outs;
  for (const auto& p : s.pins)
    if (p.dir != "input") outs.push_back(p.name);
  for (const auto& p : s.pins) L.pinDir[p.name] = p.dir;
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
  // A pin net with a single terminal still needs a reachable shape: the router grows it.
  return L;
}

}  // namespace yoke

#include "drive/driver.hpp"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <tuple>
#include <vector>

namespace yoke {

namespace {

// One choice that differs from the plain plan.
struct Change {
  enum Kind { FlagLeft, FlagRight, Bridge, Room, Room2, Strap, Edge } kind;
  int at;       // column (flags, strap), boundary (bridge, room)
  int to = 0;   // strap: the right column; edge: how many slots
};

bool compatible(const Placer& P, const Change& a, const Change& b) {
  // bars over contact-free nodes chain into one run
  if (a.kind == Change::Bridge && b.kind == Change::Bridge && std::abs(a.at - b.at) == 1 && P.bare(a.at) && P.bare(b.at))
    return true;
  auto cols = [](const Change& c) -> std::pair<int, int> {
    if (c.kind == Change::FlagLeft || c.kind == Change::FlagRight) return {c.at, c.at};
    if (c.kind == Change::Bridge) return {c.at, c.at + 1};
    return {-1, -1};
  };
  if ((a.kind == Change::Room || a.kind == Change::Room2) && (b.kind == Change::Room || b.kind == Change::Room2))
    return a.at != b.at;
  if (a.kind == Change::Edge || b.kind == Change::Edge) return !(a.kind == b.kind && a.at == b.at);
  if (a.kind == Change::Strap || b.kind == Change::Strap) {
    const Change& s = a.kind == Change::Strap ? a : b;
    const Change& o = a.kind == Change::Strap ? b : a;
    if (o.kind == Change::Strap) return o.to < s.at || s.to < o.at;   // straps never overlap
    auto [o1, o2] = cols(o);
    return o1 < 0 || !(o1 <= s.to && s.to <= o2);   // the far end's contact is the strap's
  }
  auto [a1, a2] = cols(a);
  auto [b1, b2] = cols(b);
  if (a1 < 0 || b1 < 0) return true;
  return a2 < b1 || b2 < a1;   // no column carries two choices of contact
}

Plan withChanges(Plan p, const std::vector<Change>& changes) {
  for (const auto& c : changes) switch (c.kind) {
      case Change::FlagLeft: p.contact[c.at] = Plan::Left; break;
      case Change::FlagRight: p.contact[c.at] = Plan::Right; break;
      case Change::Bridge: p.bridge[c.at] = !p.bridge[c.at]; break;   // a stack's bar is on already
      case Change::Room: p.room[c.at] += 1; break;
      case Change::Room2: p.room[c.at] += 2; break;
      case Change::Strap: p.strap[c.at] = c.to; break;
      case Change::Edge: p.edge[c.at == 0 ? 0 : 1] = c.to; break;
    }
  return p;
}

}  // namespace

DriveResult Driver::run() const {
  const int n = placer_.columns();
  std::vector<Change> all;
  for (int c = 1; c <= n; ++c)
    if (!placer_.isSplit(c)) all.push_back({Change::FlagLeft, c}), all.push_back({Change::FlagRight, c});
  for (int b = 1; b < n; ++b)
    if (placer_.bridgeable(b)) all.push_back({Change::Bridge, b});
  for (int b = 0; b <= n; ++b) all.push_back({Change::Room, b}), all.push_back({Change::Room2, b});
  for (int end : {0, n})
    for (int k : {1, 2}) all.push_back({Change::Edge, end, k});
  for (int a = 1; a <= n; ++a)
    for (int b = a + 2; b <= n; ++b)
      if (placer_.strappable(a, b)) all.push_back({Change::Strap, a, b});

  // Every compatible set of at most maxChanges choices, with the width it gives.
  struct Candidate {
    Coord width;
    int size;
    long order;
    std::vector<Change> changes;
  };
  std::vector<Candidate> cands;
  const Plan plain = placer_.base();
  std::vector<Change> pick;
  std::function<void(size_t)> grow = [&](size_t from) {
    try {
      Candidate c;
      c.width = placer_.width(withChanges(plain, pick));
      c.size = (int)pick.size();
      c.order = (long)cands.size();
      c.changes = pick;
      cands.push_back(c);
    } catch (const PlanError&) {
    }
    if ((int)pick.size() == maxChanges_) return;
    for (size_t i = from; i < all.size(); ++i) {
      bool ok = true;
      for (const auto& c : pick) ok = ok && compatible(placer_, c, all[i]);
      if (!ok) continue;
      pick.push_back(all[i]);
      grow(i + 1);
      pick.pop_back();
    }
  };
  grow(0);
  std::stable_sort(cands.begin(), cands.end(), [](const Candidate& a, const Candidate& b) {
    return std::tie(a.width, a.size, a.order) < std::tie(b.width, b.size, b.order);
  });

  // Signal pins on li1 alone first (the kit's pin form); only when no plan within the bounds
  // routes so may pin nets take met1 too (the LEF pin then holds both; GAPS.md says so).
  // Among the plans of the narrowest width that routes, up to `alternatives_` more are routed and
  // the one with the least metal1 inside the cell is kept: met1 is the block router's layer, and
  // a long met1 run adds coupling to a cell's inner nodes.
  std::string last = "no plan can be drawn";
  int tried = 0;
  auto met1Area = [](const Layout& L) {
    long long a = 0;
    for (const auto& sh : L.shapes)
      if (sh.layer == Layer::metal1 && sh.net != "VPWR" && sh.net != "VGND") a += (long long)sh.r.w() * sh.r.h();
    return a;
  };
  for (int pass = 0; pass < 2; ++pass) {
    int inPass = 0, extra = 0;
    bool have = false;
    DriveResult best;
    long long bestArea = 0;
    for (const auto& c : cands) {
      if (inPass == (pass == 0 ? maxPlans_ : maxPlans_ / 10)) break;
      if (have && (c.width > best.layout.width || extra == alternatives_)) break;
      ++tried, ++inPass;
      if (have) ++extra;
      Layout L;
      try {
        L = placer_.place(withChanges(plain, c.changes));
      } catch (const PlanError& e) {
        continue;
      }
      L.pinsOnLi = pass == 0;
      try {
        RouteStats st = router_.route(L);
        const long long area = met1Area(L);
        if (have && area >= bestArea) continue;
        std::string what;
        for (const auto& ch : c.changes) {
          static const char* names[] = {"flag-left", "flag-right", "bridge", "room", "room2", "strap", "edge"};
          what += std::string(what.empty() ? "" : ", ") + names[ch.kind] + " " + std::to_string(ch.at) +
                  (ch.kind == Change::Strap || ch.kind == Change::Edge ? "/" + std::to_string(ch.to) : "");
        }
        best = {L, st, tried, c.size, what.empty() ? "plain" : what};
        bestArea = area;
        have = true;
      } catch (const RouteError& e) {
        if (last == "no plan can be drawn" || c.size == 0) last = e.what();
      }
    }
    if (have) {
      best.plansTried = tried;
      return best;
    }
  }
  throw RouteError(last + " (" + std::to_string(tried) + " placements tried)");
}

}  // namespace yoke

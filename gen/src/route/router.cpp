#include "route/router.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <climits>
#include <functional>
#include <map>
#include <set>

#include "check/access.hpp"
#include "check/drc.hpp"
#include "rules.hpp"

namespace yoke {

namespace {

using namespace rules;

struct Step {            // one element the router may draw
  Node a, b;             // a == b for a via is impossible: a via joins layer 0 and 1 at one place
};

// Shapes that drawing the step a-b adds, as (route layer, rect): at most three, no allocation.
struct StepShapes {
  std::pair<int, Rect> v[3];
  int n = 0;
  const std::pair<int, Rect>* begin() const { return v; }
  const std::pair<int, Rect>* end() const { return v + n; }
};
StepShapes stepShapes(const Layout& L, const Node& a, const Node& b) {
  StepShapes s;
  if (a.layer != b.layer) {   // via li1-met1
    s.v[0] = {kLi, nodeRect(L, {a.slot, a.row, 0})};
    s.v[1] = {kMcon, viaCut(L, a.slot, a.row)};
    s.v[2] = {kM1, viaPad(L, a.slot, a.row)};
    s.n = 3;
  } else {
    s.v[0] = {a.layer, edgeRect(L, a, b)};
    s.n = 1;
  }
  return s;
}

bool stepFree(const Layout& L, const Occupancy& occ, const Node& a, const Node& b, const std::string& net,
              bool sameNet = true) {
  for (const auto& [layer, r] : stepShapes(L, a, b))
    if (!occ.free(layer, r, net, sameNet)) return false;
  return true;
}

void commit(const Layout& L, Occupancy& occ, const Node& a, const Node& b, const std::string& net,
            std::vector<Shape>& out) {
  static const Layer toLayer[3] = {Layer::locali, Layer::metal1, Layer::viali};
  for (const auto& [layer, r] : stepShapes(L, a, b)) {
    occ.add(layer, r, net);
    out.push_back({toLayer[layer], r, net});
  }
}

// All steps of the grid: horizontal and vertical moves on each layer, and vias.
std::vector<Step> allSteps(const Layout& L) {
  std::vector<Step> v;
  const int nx = L.grid.x.size(), ny = L.grid.y.size();
  for (int layer = 0; layer < 2; ++layer)
    for (int i = 0; i < nx; ++i)
      for (int j = 0; j < ny; ++j) {
        if (layer == 1 && !L.grid.m1Row[j]) continue;
        if (i + 1 < nx) v.push_back({{i, j, layer}, {i + 1, j, layer}});
        int k = j + 1;
        while (layer == 1 && k < ny && !L.grid.m1Row[k]) ++k;
        if (k < ny) v.push_back({{i, j, layer}, {i, k, layer}});
        if (layer == 0 && L.grid.m1Row[j]) v.push_back({{i, j, 0}, {i, j, 1}});
      }
  return v;
}

long cost(const Layout& L, const Step& s) {
  if (s.a.layer != s.b.layer) return 150;                       // an mcon and its pads
  long len = std::abs(L.grid.x[s.a.slot] - L.grid.x[s.b.slot]) + std::abs(L.grid.y[s.a.row] - L.grid.y[s.b.row]);
  return s.a.layer == 0 ? len : 2 * len;                        // keep met1 free for the block router
}

bool isRail(const std::string& n) { return n == "VPWR" || n == "VGND"; }

// A rail net's terminal may join its rail straight: an li1 strap from a node of the contact row
// next to that rail (VGND: the n row, VPWR: the p row) into the rail.
Rect railStrap(const Layout& L, const std::string& net, int slot) {
  const Coord x = L.grid.x[slot];
  if (net == "VGND") return {x - li_1 / 2, 0, x + li_1 / 2, L.grid.y.front()};
  return {x - li_1 / 2, L.grid.y.back(), x + li_1 / 2, kRowHeight};
}

}  // namespace

// First the router keeps signal-pin nets on li1 (the kit's pin layer); only when no order of
// nets routes that way may they take met1 too (their LEF pins then hold both layers).
bool liOnly(const Layout& L, const std::string& net) {
  return L.pinsOnLi && std::find(L.pinNets.begin(), L.pinNets.end(), net) != L.pinNets.end();
}

// Where the block router may land an L1M1 via on a pin: an li1 node on a met1 track row at each
// of the net's terminals (a gate contact is one already; a diffusion contact's is the nearest
// track row in its column), middle rows first, farthest from the rails.
std::vector<Node> terminalNodes(const Layout& L, const std::string& net) {
  std::vector<Node> c;
  const int ny = L.grid.y.size();
  for (const auto& t : L.terminals.at(net)) {
    int r = t.row;
    while (r < ny && !L.grid.m1Row[r]) ++r;
    if (r == ny) r = t.row;
    while (r >= 0 && !L.grid.m1Row[r]) --r;
    if (r >= 0 && std::find(c.begin(), c.end(), Node{t.slot, r, 0}) == c.end()) c.push_back({t.slot, r, 0});
  }
  auto mid = [&](const Node& n) { return std::abs(L.grid.y[n.row] - L.grid.y[ny / 2]); };
  std::stable_sort(c.begin(), c.end(), [&](const Node& a, const Node& b) { return mid(a) < mid(b); });
  return c;
}

// Every landing of a pin, in the order they are tried: first a via pad at a terminal node alone
// (enough where the pin's own li1 already offers three places); then at each terminal node bars
// along its row (0.35 wide: centred on the node, or 0.01 further left or right, so that with a
// 0.33 gate-contact pad the pin's li1 there is the bar itself) and columns over three track rows
// through it; then the same with an escape reserved to the east, west, north or south. Without a
// reserved escape the pin-access check after routing finds one or refuses the cell. Landings that
// collide with what the placer drew (other nets' li1, the rails) are left out.
// A landing fits when its bar and reservations keep their spacing to what is there.
bool fits(const Occupancy& occ, const Landing& l, const std::string& net) {
  return occ.free(kLi, l.bar, net) && occ.free(kM1, l.pads, net) && (!l.escape.valid() || occ.free(kM1, l.escape, net)) &&
         occ.free(kMcon, l.cuts, net);
}
// Puts a landing's bar and reservations into the occupancy (as the pin net's).
void reserve(Occupancy& occ, const Landing& l, const std::string& net) {
  occ.add(kLi, l.bar, net);
  occ.add(kM1, l.pads, net);
  if (l.escape.valid()) occ.add(kM1, l.escape, net);
  occ.add(kMcon, l.cuts, net);
}

std::vector<Landing> landings(const Layout& L, const std::string& net) {
  std::vector<Landing> plain, bars, escaped;
  Occupancy occ(L);
  const Coord e = kAccessEscape, w = m1_1 / 2, bh = kAccessBar / 2;
  auto add = [&](std::vector<Landing>& to, const Landing& l) {
    if (fits(occ, l, net)) to.push_back(l);
  };
  const int ny = L.grid.y.size();
  const auto nodes = terminalNodes(L, net);
  for (const auto& n : nodes)
    add(plain, {n, nodeRect(L, n), viaPad(L, n.slot, n.row), {}, viaCut(L, n.slot, n.row)});
  for (const auto& n : nodes) {
    const Coord x = L.grid.x[n.slot], y = L.grid.y[n.row];
    for (Coord a : {x - bh, x - bh - 2, x - bh + 2}) {
      // places at a + 0.085, the centre and a + 0.265: 0.09 apart, more than kAccessApart
      const Coord p1 = a + ct_1 / 2, p3 = a + kAccessBar - ct_1 / 2;
      Landing l{n, {a, y - li_1 / 2, a + kAccessBar, y + li_1 / 2},
                {p1 - kViaPadHalfLong, y - kViaPadHalfShort, p3 + kViaPadHalfLong, y + kViaPadHalfShort},
                {}, {a, y - ct_1 / 2, a + kAccessBar, y + ct_1 / 2}};
      add(bars, l);
      for (const Rect& esc : {Rect{p1, y - w, p3 + e, y + w}, Rect{p1 - e, y - w, p3, y + w},
                              Rect{p1 - w, y, p3 + w, y + e}, Rect{p1 - w, y - e, p3 + w, y}}) {
        l.escape = esc;
        add(escaped, l);
      }
    }
    for (int r0 = n.row - 2; r0 <= n.row; ++r0) {
      if (r0 < 0 || r0 + 2 >= ny || !L.grid.m1Row[r0] || !L.grid.m1Row[r0 + 1] || !L.grid.m1Row[r0 + 2]) continue;
      const Coord y0 = L.grid.y[r0], y2 = L.grid.y[r0 + 2];
      Landing l{n, {x - li_1 / 2, y0 - li_1 / 2, x + li_1 / 2, y2 + li_1 / 2},
                {x - kViaPadHalfLong, y0 - kViaPadHalfShort, x + kViaPadHalfLong, y2 + kViaPadHalfShort},
                {}, {x - ct_1 / 2, y0 - ct_1 / 2, x + ct_1 / 2, y2 + ct_1 / 2}};
      add(bars, l);
      for (const Rect& esc : {Rect{x, y0 - w, x + e, y2 + w}, Rect{x - e, y0 - w, x, y2 + w},
                              Rect{x - w, y0, x + w, y2 + e}, Rect{x - w, y0 - e, x + w, y2}}) {
        l.escape = esc;
        add(escaped, l);
      }
    }
  }
  plain.insert(plain.end(), bars.begin(), bars.end());
  plain.insert(plain.end(), escaped.begin(), escaped.end());
  return plain;
}


Rect nodeRect(const Layout& L, const Node& n) {
  Coord h = n.layer == 0 ? li_1 / 2 : m1_1 / 2;
  return Rect::centered(L.grid.x[n.slot], L.grid.y[n.row], h, h);
}
Rect edgeRect(const Layout& L, const Node& a, const Node& b) {
  Coord h = a.layer == 0 ? li_1 / 2 : m1_1 / 2;
  return Rect::spanning(L.grid.x[a.slot], L.grid.y[a.row], L.grid.x[b.slot], L.grid.y[b.row], h);
}
// m1.4/m1.5: 0.03 all round, 0.06 on the left and right.
Rect viaPad(const Layout& L, int slot, int row) {
  return Rect::centered(L.grid.x[slot], L.grid.y[row], ct_1 / 2 + m1_5, ct_1 / 2 + m1_4);
}
Rect viaCut(const Layout& L, int slot, int row) {
  return Rect::centered(L.grid.x[slot], L.grid.y[row], ct_1 / 2, ct_1 / 2);
}

bool Router::gridPass(const Layout& L, Occupancy& occ, const std::string& net, std::vector<Shape>& out) const {
  const auto& terms = L.terminals.at(net);
  if (isRail(net)) return false;   // a rail net's terminals join the rail: the Lee pass does it
  if (terms.size() < 2) return true;
  int lo = INT_MAX, hi = INT_MIN;
  for (const auto& t : terms) lo = std::min(lo, t.slot), hi = std::max(hi, t.slot);
  // Candidate trunks: each row on li1, then each met1 row, fewest vertical units first.
  std::vector<std::pair<long, std::pair<int, int>>> trunks;
  const int layers = liOnly(L, net) ? 1 : 2;
  for (int layer = 0; layer < layers; ++layer)
    for (int r = 0; r < (int)L.grid.y.size(); ++r) {
      if (layer == 1 && !L.grid.m1Row[r]) continue;
      long v = layer * 1000;
      for (const auto& t : terms) v += std::abs(L.grid.y[t.row] - L.grid.y[r]);
      trunks.push_back({v, {layer, r}});
    }
  std::sort(trunks.begin(), trunks.end());
  for (const auto& [score, lr] : trunks) {
    auto [layer, row] = lr;
    const auto before = occ.mark();   // taken back when the pattern does not fit
    std::vector<Shape> drawn;
    std::vector<Step> steps;
    for (const auto& t : terms) {
      int step = row > t.row ? 1 : -1;
      for (int j = t.row; j != row; j += step) steps.push_back({{t.slot, j, 0}, {t.slot, j + step, 0}});
      if (layer == 1) steps.push_back({{t.slot, row, 0}, {t.slot, row, 1}});
    }
    for (int i = lo; i < hi; ++i) steps.push_back({{i, row, layer}, {i + 1, row, layer}});
    bool ok = true;
    for (const auto& s : steps) {
      if (!stepFree(L, occ, s.a, s.b, net, false)) { ok = false; break; }
      commit(L, occ, s.a, s.b, net, drawn);
    }
    // With the whole pattern drawn, no piece may leave a notch against the net's other shapes.
    for (size_t i = 0; ok && i < drawn.size(); ++i) {
      const Layer l = drawn[i].layer;
      ok = occ.free(l == Layer::locali ? kLi : l == Layer::metal1 ? kM1 : kMcon, drawn[i].r, net);
    }
    if (!ok) {
      occ.rollback(before);
      continue;
    }
    out.insert(out.end(), drawn.begin(), drawn.end());
    return true;
  }
  return false;
}

bool Router::leePass(const Layout& L, Occupancy& occ, const std::string& net, std::vector<Shape>& out) const {
  using namespace boost;
  using G = adjacency_list<vecS, vecS, directedS, no_property, property<edge_weight_t, long>>;
  const auto& terms = L.terminals.at(net);
  const bool rail = isRail(net);
  if (terms.size() < 2 && !rail) return true;
  const int nx = L.grid.x.size(), ny = L.grid.y.size();
  auto id = [&](const Node& n) { return (n.layer * nx + n.slot) * ny + n.row; };
  auto node = [&](int v) { return Node{(v / ny) % nx, v % ny, v / (nx * ny)}; };
  const int super = 2 * nx * ny;
  const auto steps = allSteps(L);
  const size_t first = out.size();

  std::vector<bool> inTree(super, false);
  std::vector<bool> seed(super, false);   // rail nets: nodes whose strap into the rail is free
  std::vector<Node> pending(terms.begin(), terms.end());
  if (rail) {
    const int row = net == "VGND" ? 0 : ny - 1;
    for (int i = 0; i < nx; ++i)
      if (occ.free(kLi, railStrap(L, net, i), net) && occ.free(kLi, nodeRect(L, {i, row, 0}), net))
        seed[id({i, row, 0})] = inTree[id({i, row, 0})] = true;
  } else {
    inTree[id(terms[0])] = true;
    pending.erase(pending.begin());
  }
  while (!pending.empty()) {
    // Lee wave from the whole tree at once: a super source joined to every tree node.
    G g(super + 1);
    const bool li = liOnly(L, net);
    for (const auto& s : steps)
      if ((!li || (s.a.layer == 0 && s.b.layer == 0)) && stepFree(L, occ, s.a, s.b, net)) {
        long c = cost(L, s);
        add_edge(id(s.a), id(s.b), c, g);
        add_edge(id(s.b), id(s.a), c, g);
      }
    for (int v = 0; v < super; ++v)
      if (inTree[v]) add_edge(super, v, 0, g);
    std::vector<long> dist(num_vertices(g));
    std::vector<int> pred(num_vertices(g));
    dijkstra_shortest_paths(g, super, predecessor_map(&pred[0]).distance_map(&dist[0]));
    auto best = pending.end();
    for (auto it = pending.begin(); it != pending.end(); ++it)
      if (dist[id(*it)] < LONG_MAX / 4 && (best == pending.end() || dist[id(*it)] < dist[id(*best)])) best = it;
    if (best == pending.end()) return false;
    int v = id(*best);
    for (; !inTree[v]; v = pred[v]) {
      int u = pred[v];
      commit(L, occ, node(u), node(v), net, out);
      inTree[v] = true;
    }
    if (seed[v]) {   // the path ends on the rail's row: strap it into the rail once
      const Rect strap = railStrap(L, net, node(v).slot);
      occ.add(kLi, strap, net);
      out.push_back({Layer::locali, strap, net});
      seed[v] = false;
    }
    pending.erase(best);
  }
  // A Lee path is checked like a grid pattern: no piece may leave a notch against the net.
  for (size_t i = first; i < out.size(); ++i) {
    const Layer l = out[i].layer;
    if (!occ.free(l == Layer::locali ? kLi : l == Layer::metal1 ? kM1 : kMcon, out[i].r, net)) return false;
  }
  return true;
}

RouteStats Router::route(Layout& L) const {
  std::vector<std::string> base;
  for (const auto& [net, t] : L.terminals) base.push_back(net);
  // Short nets first: they have the fewest ways round.
  auto spanOf = [&](const std::string& n) {
    int lo = INT_MAX, hi = INT_MIN;
    for (const auto& t : L.terminals.at(n)) lo = std::min(lo, t.slot), hi = std::max(hi, t.slot);
    return hi - lo;
  };
  std::stable_sort(base.begin(), base.end(), [&](auto& a, auto& b) { return spanOf(a) < spanOf(b); });

  // Each signal pin reserves a landing before any net is drawn: its bar joins the pin net, and
  // the via pads, the escape and the cuts there are obstacles to every other net. Every pin
  // starts at its first landing; after each try one pin moves on to its next: a pin the
  // pin-access check (check/access.hpp) finds short of kMinAccess via places apart, or, when a
  // net cannot be routed, the pin whose reservation lies nearest that net's terminals. At most
  // maxCombos_ choices are tried, each with a fixed number of rip-up rounds.
  // Signal-pin nets stay on li1 (the kit's pin layer); other nets may take met1.
  std::vector<const Port*> pins;
  std::vector<std::vector<Landing>> cands;
  for (const auto& p : L.ports)
    if (p.use == "signal") {
      pins.push_back(&p);
      cands.push_back(landings(L, p.name));
      if (cands.back().empty()) throw RouteError("pin '" + p.name + "' has no landing for the block router's via");
    }
  std::vector<size_t> idx(pins.size(), 0);
  std::set<std::vector<size_t>> seen;
  int routeMoves = 0;
  size_t grown = pins.size();   // the pin last moved on for want of via places
  std::string failed;
  int rounds = 0;
  for (long combo = 0; combo < maxCombos_; ++combo) {
    // Bars are li1 of the pins and keep li.3 between each other (a pin whose bar collides takes
    // its next landing); reservations of two pins may overlap: the block router takes one via
    // per pin, and the pattern check after routing asks for one choice that fits together.
    Occupancy bars(L);
    bool ok = true;
    for (size_t i = 0; i < pins.size() && ok; ++i) {
      while (idx[i] < cands[i].size() && !bars.free(kLi, cands[i][idx[i]].bar, pins[i]->name)) ++idx[i];
      if (idx[i] == cands[i].size()) ok = false;
      else bars.add(kLi, cands[i][idx[i]].bar, pins[i]->name);
    }
    if (!ok) {
      if (failed.empty()) failed = "(no landings of the signal pins fit together)";
      break;
    }
    if (!seen.insert(idx).second) break;   // the moves came back to a choice already routed
    Layout work = L;
    std::vector<Landing> land(pins.size());
    for (size_t i = 0; i < pins.size(); ++i) {
      land[i] = cands[i][idx[i]];
      work.add(Layer::locali, land[i].bar, pins[i]->name);
      auto& t = work.terminals[pins[i]->name];
      if (std::find(t.begin(), t.end(), land[i].node) == t.end()) t.push_back(land[i].node);
    }
    std::vector<std::string> order = base;
    std::string weakPin;
    for (int attempt = 0; attempt < maxAttempts_; ++attempt, ++rounds) {
      Occupancy occ(work);
      for (size_t i = 0; i < pins.size(); ++i) reserve(occ, land[i], pins[i]->name);
      std::vector<Shape> out;
      RouteStats st;
      failed.clear();
      weakPin.clear();
      for (const auto& net : order) {
        if (gridPass(work, occ, net, out)) { st.gridNets++; continue; }
        if (leePass(work, occ, net, out)) { st.leeNets++; continue; }
        failed = net;
        break;
      }
      // Rip everything up and try again with the failed net first.
      auto retry = [&](const std::string& net) {
        failed = net;
        order.erase(std::find(order.begin(), order.end(), net));
        order.insert(order.begin(), net);
      };
      if (!failed.empty()) {
        retry(failed);
        continue;
      }
      Layout done = work;
      done.shapes.insert(done.shapes.end(), out.begin(), out.end());
      // A cell that fails the own rule check is ripped up and retried like an unroutable net.
      auto bad = checkLayout(done);
      if (!bad.empty()) {
        std::string net;
        for (const auto& sh : out)
          if (gap(sh.r, bad.front().where) <= 0) { net = sh.net; break; }
        retry(net.empty() ? order.back() : net);
        failed = "(rule check: " + describe(bad.front()) + ")";
        continue;
      }
      // The block router must reach every signal pin: kMinAccess via places apart on each, and
      // one place per pin that fits with the others'.
      auto weak = weakPins(done);
      if (!weak.empty() || !accessPattern(done)) {
        weakPin = weak.empty() ? pins.front()->name : weak.front().first;
        failed = weak.empty() ? "(pin access: no via per pin fits together)"
                              : "(pin access: " + weakPin + " has " + std::to_string(weak.front().second) +
                                    " via places apart, " + std::to_string(kMinAccess) + " wanted)";
        break;   // routing the nets in another order gives the pin no other li1
      }
      for (auto& port : done.ports)
        for (size_t i = 0; i < pins.size(); ++i)
          if (port.name == pins[i]->name) port.label = nodeRect(done, land[i].node);
      done.terminals = L.terminals;
      L = done;
      st.ripups = rounds;
      return st;
    }
    // Move one pin on: a pin short of via places to its next landing. When a net cannot be
    // routed: the pin last moved on that way, to its next landing (its new one is likely in the
    // way); else the pin whose reservation lies nearest that net's terminals (the net itself when
    // it is a pin) to its next landing at another node (a larger reservation at the same node
    // leaves the net even less room). When no pin has one, or after maxRouteMoves_ such moves,
    // the placement is given up.
    if (!weakPin.empty()) {
      size_t move = 0;
      while (pins[move]->name != weakPin) ++move;
      ++idx[move];
      grown = move;
      continue;
    }
    if (++routeMoves > maxRouteMoves_) break;
    if (grown < pins.size() && idx[grown] + 1 < cands[grown].size()) {   // its new landing is in the way
      ++idx[grown];
      continue;
    }
    long best = LONG_MAX;
    size_t move = pins.size(), to = 0;
    const auto term = L.terminals.find(failed);
    for (size_t i = 0; i < pins.size(); ++i) {
      size_t k = idx[i] + 1;
      while (k < cands[i].size() && cands[i][k].node == land[i].node) ++k;
      if (k == cands[i].size()) continue;
      long d = LONG_MAX - 1;
      if (pins[i]->name == failed) d = -1;
      else if (term != L.terminals.end())
        for (const auto& t : term->second) {
          const Rect n = nodeRect(L, t);
          for (const Rect& r : {land[i].bar, land[i].pads, land[i].escape})
            if (r.valid()) d = std::min<long>(d, gap(n, r));
        }
      if (d < best) best = d, move = i, to = k;
    }
    if (move == pins.size()) break;
    idx[move] = to;
  }
  throw RouteError("net '" + failed + "' cannot be routed in cell " + L.cell + " after " + std::to_string(rounds) +
                   " attempts");
}

}  // namespace yoke

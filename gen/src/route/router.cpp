#include "route/router.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <climits>
#include <map>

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
std::vector<Node> accessCandidates(const Layout& L, const std::string& net) {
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

// A landing is good when a via pad there keeps m1.2 from other nets' met1 and ct.2 from every
// mcon of the cell (a pin net's own met1 is part of its LEF pin, so the pad may merge with it).
bool landing(const Layout& L, const Occupancy& occ, const Node& n, const std::string& net) {
  return L.grid.m1Row[n.row] && occ.free(kM1, viaPad(L, n.slot, n.row), net) &&
         occ.free(kMcon, viaCut(L, n.slot, n.row), net);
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
    Occupancy trial = occ;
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
      if (!stepFree(L, trial, s.a, s.b, net, false)) { ok = false; break; }
      commit(L, trial, s.a, s.b, net, drawn);
    }
    // With the whole pattern drawn, no piece may leave a notch against the net's other shapes.
    for (size_t i = 0; ok && i < drawn.size(); ++i) {
      const Layer l = drawn[i].layer;
      ok = trial.free(l == Layer::locali ? kLi : l == Layer::metal1 ? kM1 : kMcon, drawn[i].r, net);
    }
    if (!ok) continue;
    occ = trial;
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

  // Each signal pin reserves its landing before any net is drawn: the place joins the pin net's
  // terminals, and a via pad there is an obstacle to other nets' met1 and to every mcon.
  // Combinations of landings are tried in order, each with a fixed number of rip-up rounds.
  // Signal-pin nets stay on li1 (the kit's pin layer); other nets may take met1.
  std::vector<const Port*> pins;
  std::vector<std::vector<Node>> cands;
  long combos = 1;
  for (const auto& p : L.ports)
    if (p.use == "signal") {
      pins.push_back(&p);
      cands.push_back(accessCandidates(L, p.name));
      if (cands.back().empty()) throw RouteError("pin '" + p.name + "' has no terminal to land on");
      combos = std::min<long>(combos * cands.back().size(), maxCombos_);
    }
  std::string failed;
  int rounds = 0;
  for (long combo = 0; combo < combos; ++combo) {
    Layout work = L;
    std::vector<Node> land(pins.size());
    long k = combo;
    for (size_t i = 0; i < pins.size(); ++i) {
      land[i] = cands[i][k % cands[i].size()];
      k /= cands[i].size();
      auto& t = work.terminals[pins[i]->name];
      if (std::find(t.begin(), t.end(), land[i]) == t.end()) t.push_back(land[i]);
    }
    std::vector<std::string> order = base;
    for (int attempt = 0; attempt < maxAttempts_; ++attempt, ++rounds) {
      Occupancy occ(work);
      for (size_t i = 0; i < pins.size(); ++i) {
        occ.add(kM1, viaPad(work, land[i].slot, land[i].row), pins[i]->name);
        occ.add(kMcon, viaCut(work, land[i].slot, land[i].row), pins[i]->name);
      }
      std::vector<Shape> out;
      RouteStats st;
      failed.clear();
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
      // Check the landings against what was drawn, without the reservations.
      Layout done = work;
      done.shapes.insert(done.shapes.end(), out.begin(), out.end());
      Occupancy drawn(done);
      bool kept = true;
      for (size_t i = 0; i < pins.size(); ++i)
        if (!drawn.covered(kLi, nodeRect(done, land[i]), pins[i]->name) || !landing(done, drawn, land[i], pins[i]->name)) {
          retry(pins[i]->name);
          kept = false;
          break;
        }
      if (!kept) continue;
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
      for (auto& port : done.ports)
        for (size_t i = 0; i < pins.size(); ++i)
          if (port.name == pins[i]->name) port.label = nodeRect(done, land[i]);
      done.terminals = L.terminals;
      L = done;
      st.ripups = rounds;
      return st;
    }
  }
  throw RouteError("net '" + failed + "' cannot be routed in cell " + L.cell + " after " + std::to_string(rounds) +
                   " attempts");
}

}  // namespace yoke

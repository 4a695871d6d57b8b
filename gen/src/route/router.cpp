#include "route/router.hpp"

#include <algorithm>
#include <boost/graph/adjacency_list.hpp>
#include <boost/graph/dijkstra_shortest_paths.hpp>
#include <climits>
#include <map>

#include "rules.hpp"

namespace yoke {

namespace {

using namespace rules;

struct Step {            // one element the router may draw
  Node a, b;             // a == b for a via is impossible: a via joins layer 0 and 1 at one place
};

// Shapes that drawing the step a-b adds, as (route layer, rect).
std::vector<std::pair<int, Rect>> stepShapes(const Layout& L, const Node& a, const Node& b) {
  std::vector<std::pair<int, Rect>> s;
  if (a.layer != b.layer) {   // via li1-met1
    s.push_back({kLi, nodeRect(L, {a.slot, a.row, 0})});
    s.push_back({kMcon, viaCut(L, a.slot, a.row)});
    s.push_back({kM1, viaPad(L, a.slot, a.row)});
  } else {
    s.push_back({a.layer, edgeRect(L, a, b)});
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

}  // namespace

// First the router keeps signal-pin nets on li1 (the kit's pin layer); only when no order of
// nets routes that way may they take met1 too (their LEF pins then hold both layers).
bool liOnly(const Layout& L, const std::string& net) {
  return L.pinsOnLi && std::find(L.pinNets.begin(), L.pinNets.end(), net) != L.pinNets.end();
}

// Each signal pin gets its label on an li1 node of its net where the block router can land an
// L1M1 via: the node lies on a met1 track row and a via pad there keeps m1.2 and ct.2 from the
// cell's own met1 and mcons. Returns the first pin net without such a place, or "".
std::string placePinLabels(Layout& L, const Occupancy& occ, std::vector<Shape>& out) {
  (void)out;
  for (auto& port : L.ports) {
    if (port.use != "signal") continue;
    bool found = false;
    // Prefer the middle rows (1.19, then 1.53, 0.85, 1.87): farthest from the rails.
    static const int rowOrder[] = {2, 3, 1, 4};
    for (int row : rowOrder) {
      if (found) break;
      for (int slot = 0; slot < (int)L.grid.x.size() && !found; ++slot) {
        Node n{slot, row, 0};
        if (!occ.covered(kLi, nodeRect(L, n), port.name)) continue;
        if (!occ.free(kM1, viaPad(L, slot, row), port.name)) continue;
        if (!occ.free(kMcon, viaCut(L, slot, row), port.name)) continue;
        port.label = nodeRect(L, n);
        found = true;
      }
    }
    if (!found) return port.name;
  }
  return "";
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
  if (terms.size() < 2) return true;
  const int nx = L.grid.x.size(), ny = L.grid.y.size();
  auto id = [&](const Node& n) { return (n.layer * nx + n.slot) * ny + n.row; };
  auto node = [&](int v) { return Node{(v / ny) % nx, v % ny, v / (nx * ny)}; };
  const int super = 2 * nx * ny;
  const auto steps = allSteps(L);

  std::vector<bool> inTree(super, false);
  inTree[id(terms[0])] = true;
  std::vector<Node> pending(terms.begin() + 1, terms.end());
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
    for (int v = id(*best); !inTree[v]; v = pred[v]) {
      int u = pred[v];
      commit(L, occ, node(u), node(v), net, out);
      inTree[v] = true;
    }
    pending.erase(best);
  }
  return true;
}

RouteStats Router::route(Layout& L) const {
  RouteStats stats;
  std::vector<std::string> order;
  for (const auto& [net, t] : L.terminals) order.push_back(net);
  // Short nets first: they have the fewest ways round.
  auto spanOf = [&](const std::string& n) {
    int lo = INT_MAX, hi = INT_MIN;
    for (const auto& t : L.terminals.at(n)) lo = std::min(lo, t.slot), hi = std::max(hi, t.slot);
    return hi - lo;
  };
  std::stable_sort(order.begin(), order.end(), [&](auto& a, auto& b) { return spanOf(a) < spanOf(b); });

  std::string failed;
  for (int attempt = 0; attempt < 2 * maxAttempts_; ++attempt) {
    L.pinsOnLi = attempt < maxAttempts_;
    Occupancy occ(L);
    std::vector<Shape> out;
    RouteStats st;
    failed.clear();
    for (const auto& net : order) {
      if (gridPass(L, occ, net, out)) { st.gridNets++; continue; }
      if (leePass(L, occ, net, out)) { st.leeNets++; continue; }
      failed = net;
      break;
    }
    if (failed.empty()) failed = placePinLabels(L, occ, out);
    if (failed.empty()) {
      st.ripups = attempt;
      L.shapes.insert(L.shapes.end(), out.begin(), out.end());
      return st;
    }
    // Rip everything up and try again with the failed net first.
    order.erase(std::find(order.begin(), order.end(), failed));
    order.insert(order.begin(), failed);
  }
  throw RouteError("net '" + failed + "' cannot be routed in cell " + L.cell + " after " +
                   std::to_string(2 * maxAttempts_) + " attempts");
}

}  // namespace yoke

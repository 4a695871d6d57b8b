#include "check/drc.hpp"

#include <boost/polygon/polygon.hpp>
#include <sstream>

#include "polyset.hpp"
#include "rules.hpp"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace yoke {

namespace {

using namespace rules;
using PS = PolySet;
using BR = bp::rectangle_data<Coord>;

// All checks run on doubled coordinates so that odd rule values split evenly.
PS setOf(const Layout& L, std::initializer_list<Layer> layers) { return layerSet(L, layers, 2); }
PS one(const Rect& r) {
  PS ps;
  ps.insert(BR(2 * r.x1, 2 * r.y1, 2 * r.x2, 2 * r.y2));
  return ps;
}
std::vector<Rect> rectsOf(const PS& ps) {
  std::vector<BR> v;
  ps.get_rectangles(v);
  std::vector<Rect> out;
  for (const auto& b : v)
    out.push_back({bp::xl(b) / 2, bp::yl(b) / 2, (bp::xh(b) + 1) / 2, (bp::yh(b) + 1) / 2});
  return out;
}
void report(std::vector<Violation>& v, const std::string& rule, const PS& bad) {
  for (const auto& r : rectsOf(bad)) v.push_back({rule, r});
}

// Width: whatever an opening by a square of the rule width removes is too narrow.
void width(std::vector<Violation>& v, const std::string& rule, const PS& ps, Coord w) {
  PS open = ps;
  open.shrink2(w - 1, w - 1, w - 1, w - 1);
  open.bloat2(w - 1, w - 1, w - 1, w - 1);
  PS bad = ps;
  bad -= open;
  report(v, rule, bad);
}
// Spacing and notches. Inside one shape, whatever a closing by a square of the rule spacing fills
// is a notch (square-wise, never looser than the sign-off decks). Between two shapes the decks
// measure Euclidean (Magic's drc(full), KLayout's space(..., euclidian)): facing edges at least s
// apart, and corners that face each other diagonally at least s apart in a straight line.
void spacing(std::vector<Violation>& v, const std::string& rule, const PS& ps, Coord s) {
  std::vector<bp::polygon_90_with_holes_data<Coord>> polys;
  ps.get(polys);
  std::vector<std::vector<BR>> parts(polys.size());
  std::vector<BR> boxes(polys.size());
  for (size_t i = 0; i < polys.size(); ++i) {
    PS one;
    one.insert(polys[i]);
    one.get_rectangles(parts[i]);
    bp::extents(boxes[i], polys[i]);
    PS close = one;
    close.bloat2(s - 1, s - 1, s - 1, s - 1);
    close.shrink2(s - 1, s - 1, s - 1, s - 1);
    close -= one;
    report(v, rule, close);
  }
  const long long s2 = 2LL * s;   // doubled coordinates
  auto apart = [](const BR& a, const BR& b, bool x) -> long long {
    return x ? std::max({0, bp::xl(b) - bp::xh(a), bp::xl(a) - bp::xh(b)})
             : std::max({0, bp::yl(b) - bp::yh(a), bp::yl(a) - bp::yh(b)});
  };
  for (size_t i = 0; i < polys.size(); ++i)
    for (size_t j = i + 1; j < polys.size(); ++j) {
      if (std::max(apart(boxes[i], boxes[j], true), apart(boxes[i], boxes[j], false)) >= s2) continue;
      for (const auto& a : parts[i])
        for (const auto& b : parts[j]) {
          const long long dx = apart(a, b, true), dy = apart(a, b, false);
          const bool close = dx > 0 && dy > 0 ? dx * dx + dy * dy < s2 * s2 : std::max(dx, dy) < s2;
          if (!close) continue;
          // the region between the two pieces
          const Coord x1 = std::min(bp::xh(a), bp::xh(b)), x2 = std::max(bp::xl(a), bp::xl(b));
          const Coord y1 = std::min(bp::yh(a), bp::yh(b)), y2 = std::max(bp::yl(a), bp::yl(b));
          PS bad;
          bad.insert(BR(std::min(x1, x2), std::min(y1, y2), std::max(std::max(x1, x2), std::min(x1, x2) + 1),
                        std::max(std::max(y1, y2), std::min(y1, y2) + 1)));
          report(v, rule, bad);
        }
    }
}
void area(std::vector<Violation>& v, const std::string& rule, const PS& ps, long long minArea) {
  std::vector<bp::polygon_90_with_holes_data<Coord>> polys;
  ps.get(polys);
  for (const auto& p : polys)
    if (bp::area(p) / 4 < minArea) {
      BR box;
      bp::extents(box, p);
      v.push_back({rule, {bp::xl(box) / 2, bp::yl(box) / 2, bp::xh(box) / 2, bp::yh(box) / 2}});
    }
}
// The region r grown by (ex, ey) must lie inside ps.
bool inside(const PS& ps, const Rect& r, Coord ex, Coord ey) {
  PS need = one({r.x1 - ex, r.y1 - ey, r.x2 + ex, r.y2 + ey});
  need -= ps;
  return bp::area(need) == 0;
}
bool encloses(const PS& ps, const Rect& r, Coord all, Coord pair) {
  return inside(ps, r, all, all) && (inside(ps, r, pair, all) || inside(ps, r, all, pair));
}
PS shifted(const PS& ps, Coord dx, Coord dy) {
  std::vector<BR> v;
  ps.get_rectangles(v);
  PS out;
  for (const auto& b : v) out.insert(BR(bp::xl(b) + dx, bp::yl(b) + dy, bp::xh(b) + dx, bp::yh(b) + dy));
  return out;
}
// poly.4 with the projection metric (as the kit's KLayout deck measures it): every edge of field
// poly (poly off diffusion) that does not abut diffusion must face no diffusion closer than s.
// An edge that abuts diffusion is where the poly crosses it into a gate, so it is left out; a
// wider diffusion beside a narrower device's endcap is still seen from the endcap's side edge.
void fieldPolyToDiff(std::vector<Violation>& v, const PS& poly, const PS& diff, Coord s) {
  PS field = poly;
  field -= diff;
  const Coord dirs[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
  for (const auto& d : dirs) {
    const Coord dx = d[0], dy = d[1];
    PS edge = field;                       // a 1-unit strip inside each edge facing (dx, dy)
    edge -= shifted(field, -dx, -dy);
    edge -= shifted(diff, -dx, -dy);       // ... less where diffusion lies right past the edge
    PS halo = edge;                        // everything less than s (doubled: 2s - 1) past it
    const Coord r = 2 * s - 1;
    halo.bloat2(dx < 0 ? r : 0, dx > 0 ? r : 0, dy < 0 ? r : 0, dy > 0 ? r : 0);
    halo -= field;
    halo &= diff;
    report(v, "poly.4", halo);
  }
}

std::vector<Rect> shapes(const Layout& L, Layer l) {
  std::vector<Rect> out;
  for (const auto& s : L.shapes)
    if (s.layer == l) out.push_back(s.r);
  return out;
}

}  // namespace

std::vector<Violation> checkLayout(const Layout& L) {
  std::vector<Violation> v;
  PS li = setOf(L, {Layer::locali}), m1 = setOf(L, {Layer::metal1}), poly = setOf(L, {Layer::poly});
  PS diff = setOf(L, {Layer::ndiff, Layer::pdiff, Layer::scnmos, Layer::scpmoshvt});
  PS ndiff = setOf(L, {Layer::ndiff, Layer::scnmos}), pdiff = setOf(L, {Layer::pdiff, Layer::scpmoshvt});
  PS gates = setOf(L, {Layer::scnmos, Layer::scpmoshvt});
  PS licon = setOf(L, {Layer::ndiffc, Layer::pdiffc, Layer::polycont}), mcon = setOf(L, {Layer::viali});

  width(v, "li.1", li, li_1);
  spacing(v, "li.3", li, li_3);
  area(v, "li.6", li, li_6);
  width(v, "m1.1", m1, m1_1);
  spacing(v, "m1.2", m1, m1_2);
  area(v, "m1.6", m1, m1_6);
  width(v, "poly.1a", poly, poly_1a);
  spacing(v, "poly.2", poly, poly_2);
  width(v, "difftap.1", diff, difftap_1);
  spacing(v, "difftap.3", diff, difftap_3);
  fieldPolyToDiff(v, poly, diff, poly_4);
  spacing(v, "licon.2", licon, licon_2);
  spacing(v, "ct.2", mcon, ct_2);

  for (Layer l : {Layer::ndiffc, Layer::pdiffc, Layer::polycont})
    for (const auto& c : shapes(L, l)) {
      if (c.w() != licon_1 || c.h() != licon_1) v.push_back({"licon.1", c});
      if (!encloses(li, c, 0, li_5)) v.push_back({"li.5", c});
      if (l == Layer::polycont) {
        if (!encloses(poly, c, licon_8, licon_8a)) v.push_back({"licon.8", c});
        // licon.14: the gate contact keeps off diffusion (0.235 um from p diffusion, Magic's value);
        // a region grown by the rule overlaps diffusion only when it is closer than the rule.
        {
          PS nn = ndiff, pp = pdiff;
          nn &= one({c.x1 - licon_14, c.y1 - licon_14, c.x2 + licon_14, c.y2 + licon_14});
          pp &= one({c.x1 - licon_14p, c.y1 - licon_14p, c.x2 + licon_14p, c.y2 + licon_14p});
          if (bp::area(nn) > 0 || bp::area(pp) > 0) v.push_back({"licon.14", c});
        }
      } else {
        if (!encloses(diff, c, licon_5a, licon_5c)) v.push_back({"licon.5", c});
        // licon.11a: a diffusion contact keeps 0.05 from any gate.
        PS g = gates;
        g &= one({c.x1 - licon_11a, c.y1 - licon_11a, c.x2 + licon_11a, c.y2 + licon_11a});
        if (bp::area(g) > 0) v.push_back({"licon.11a", c});
      }
    }
  for (const auto& c : shapes(L, Layer::viali)) {
    if (c.w() != ct_1 || c.h() != ct_1) v.push_back({"ct.1", c});
    if (!inside(li, c, 0, 0)) v.push_back({"ct.4", c});
    if (!encloses(m1, c, m1_4, m1_5)) v.push_back({"m1.4/m1.5", c});
  }
  for (Layer l : {Layer::scnmos, Layer::scpmoshvt})
    for (const auto& g : shapes(L, l)) {
      // poly.7: source and drain reach 0.25 past the gate on both sides.
      if (!inside(diff, {g.x1 - poly_7, g.y1, g.x1, g.y2}, 0, 0) || !inside(diff, {g.x2, g.y1, g.x2 + poly_7, g.y2}, 0, 0))
        v.push_back({"poly.7", g});
      // poly.8: the gate poly ends 0.13 past the diffusion.
      if (!inside(poly, {g.x1, g.y1 - poly_8, g.x2, g.y1}, 0, 0) || !inside(poly, {g.x1, g.y2, g.x2, g.y2 + poly_8}, 0, 0))
        v.push_back({"poly.8", g});
      if (g.h() < kMinRegularW) v.push_back({"difftap.2", g});
    }
  // Abutment: keep half the spacing from the cell edges (rails excepted), so any neighbour fits.
  auto edge = [&](const std::string& rule, const PS& ps, Coord keepX, Coord keepY, bool railsToo) {
    PS inner = one({keepX, keepY, L.width - keepX, kRowHeight - keepY});
    PS out = ps;
    out -= inner;
    if (!railsToo) {
      out -= one({0, -48, L.width, 48});
      out -= one({0, kRowHeight - 48, L.width, kRowHeight + 48});
    }
    report(v, rule + " (cell edge)", out);
  };
  edge("poly.2", poly, poly_2 / 2, poly_2 / 2, true);
  edge("difftap.3", diff, difftap_3 / 2, difftap_3 / 2, true);
  edge("li.3", li, li_3 / 2, 0, false);
  edge("m1.2", m1, m1_2 / 2, 0, false);
  return v;
}

std::string describe(const Violation& v) {
  std::ostringstream os;
  os << v.rule << " at (" << toUm(v.where.x1) << ", " << toUm(v.where.y1) << ") - (" << toUm(v.where.x2) << ", "
     << toUm(v.where.y2) << ") um";
  return os.str();
}

}  // namespace yoke

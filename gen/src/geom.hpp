// Integer geometry in Magic internal units of this project: 1 unit = 5 nm (magscale 1 2).
#pragma once
#include <algorithm>
#include <string>
#include <vector>

namespace yoke {

using Coord = int;
constexpr double kUm = 200.0;                 // units per micron
inline Coord um(double v) { return static_cast<Coord>(v * kUm + (v >= 0 ? 0.5 : -0.5)); }
inline double toUm(Coord c) { return c / kUm; }

struct Rect {
  Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;      // x1 < x2, y1 < y2
  Coord w() const { return x2 - x1; }
  Coord h() const { return y2 - y1; }
  bool valid() const { return x2 > x1 && y2 > y1; }
  static Rect centered(Coord cx, Coord cy, Coord hw, Coord hh) { return {cx - hw, cy - hh, cx + hw, cy + hh}; }
  static Rect spanning(Coord ax, Coord ay, Coord bx, Coord by, Coord half) {
    return {std::min(ax, bx) - half, std::min(ay, by) - half, std::max(ax, bx) + half, std::max(ay, by) + half};
  }
};

// Separation of two rectangles measured square-wise (the larger of the x and y gaps); <= 0 means
// they touch or overlap. Used to find which shape lies at a reported place, not for spacing.
inline Coord gap(const Rect& a, const Rect& b) {
  Coord dx = std::max({Coord(0), b.x1 - a.x2, a.x1 - b.x2});
  Coord dy = std::max({Coord(0), b.y1 - a.y2, a.y1 - b.y2});
  if (dx == 0 && dy == 0) {
    // overlap or abut: report a negative/zero value
    bool overlapX = a.x1 < b.x2 && b.x1 < a.x2, overlapY = a.y1 < b.y2 && b.y1 < a.y2;
    return (overlapX && overlapY) ? -1 : 0;
  }
  return std::max(dx, dy);
}
// True when a and b keep spacing s: facing edges at least s apart, and two corners that face
// each other diagonally at least s apart in a straight line (Euclidean), as Magic's drc(full) and
// the kit's KLayout deck (space(..., euclidian)) measure li.3, poly.2, m1.2 and the rest: corners
// 0.125 um apart both ways keep li.3 (0.177), 0.12 both ways do not; exactly s passes.
inline bool spaced(const Rect& a, const Rect& b, Coord s) {
  const long long dx = std::max({Coord(0), b.x1 - a.x2, a.x1 - b.x2});
  const long long dy = std::max({Coord(0), b.y1 - a.y2, a.y1 - b.y2});
  if (dx > 0 && dy > 0) return dx * dx + dy * dy >= (long long)s * s;
  return std::max(dx, dy) >= s;
}
// True when a and b share area or an edge segment of positive length (so they merge into one shape).
inline bool touches(const Rect& a, const Rect& b) {
  bool ox = a.x1 < b.x2 && b.x1 < a.x2, oy = a.y1 < b.y2 && b.y1 < a.y2;
  bool ex = (a.x2 == b.x1 || b.x2 == a.x1), ey = (a.y2 == b.y1 || b.y2 == a.y1);
  return (ox && oy) || (ox && ey) || (oy && ex);
}

// Layers the generator draws, named as in the kit's Magic technology file.
enum class Layer { nwell, pwell, ndiff, pdiff, scnmos, scpmoshvt, poly, ndiffc, pdiffc, polycont,
                   locali, viali, metal1 };
const char* layerName(Layer l);

struct Shape {
  Layer layer;
  Rect r;
  std::string net;   // empty for shapes with no electrical meaning (wells are named by their pin)
};

}  // namespace yoke

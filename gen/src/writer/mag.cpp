#include "writer/mag.hpp"

#include <boost/polygon/polygon.hpp>
#include <cstdio>
#include <fstream>
#include <stdexcept>

#include "polyset.hpp"
#include "rules.hpp"

namespace bp = boost::polygon;
using namespace boost::polygon::operators;

namespace yoke {

const char* layerName(Layer l) {
  switch (l) {
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    case Layer::ndiff: return "ndiff";
    case Layer::pdiff: return "pdiff";
    case Layer::scnmos: return "scnmos";
    case Layer::scpmoshvt: return "scpmoshvt";
    case Layer::poly: return "poly";
    case Layer::ndiffc: return "ndiffc";
    case Layer::pdiffc: return "pdiffc";
    case Layer::polycont: return "polycont";
    case Layer::locali: return "locali";
    case Layer::viali: return "viali";
    case Layer::metal1: return "metal1";
  }
  return "?";
}

namespace {

using PS = PolySet;
using BR = bp::rectangle_data<Coord>;

PS setOf(const Layout& L, std::initializer_list<Layer> layers) { return layerSet(L, layers); }

void section(std::ostream& os, const char* name, const PS& ps) {
  std::vector<BR> rects;
  ps.get_rectangles(rects);
  if (rects.empty()) return;
  std::sort(rects.begin(), rects.end(), [](const BR& a, const BR& b) {
    return std::make_pair(bp::yl(a), bp::xl(a)) < std::make_pair(bp::yl(b), bp::xl(b));
  });
  os << "<< " << name << " >>\n";
  for (const auto& r : rects) os << "rect " << bp::xl(r) << " " << bp::yl(r) << " " << bp::xh(r) << " " << bp::yh(r) << "\n";
}

}  // namespace

void writeMag(const Layout& L, std::ostream& os) {
  // Tiles of one plane must not overlap: a contact or a transistor takes its area from the
  // diffusion, poly, li1 and met1 drawn under it, as in Magic's own output.
  PS ndc = setOf(L, {Layer::ndiffc}), pdc = setOf(L, {Layer::pdiffc}), pc = setOf(L, {Layer::polycont});
  PS nfet = setOf(L, {Layer::scnmos}), pfet = setOf(L, {Layer::scpmoshvt}), mc = setOf(L, {Layer::viali});
  PS ndiff = setOf(L, {Layer::ndiff}), pdiff = setOf(L, {Layer::pdiff}), poly = setOf(L, {Layer::poly});
  PS li = setOf(L, {Layer::locali}), m1 = setOf(L, {Layer::metal1});
  ndiff -= nfet;
  ndiff -= ndc;
  pdiff -= pfet;
  pdiff -= pdc;
  poly -= nfet;
  poly -= pfet;
  poly -= pc;
  li -= ndc;
  li -= pdc;
  li -= pc;
  li -= mc;
  m1 -= mc;

  os << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";
  section(os, "nwell", setOf(L, {Layer::nwell}));
  section(os, "pwell", setOf(L, {Layer::pwell}));
  section(os, "scnmos", nfet);
  section(os, "scpmoshvt", pfet);
  section(os, "ndiff", ndiff);
  section(os, "pdiff", pdiff);
  section(os, "ndiffc", ndc);
  section(os, "pdiffc", pdc);
  section(os, "poly", poly);
  section(os, "polycont", pc);
  section(os, "locali", li);
  section(os, "viali", mc);
  section(os, "metal1", m1);

  os << "<< labels >>\n";
  for (const auto& p : L.ports) {
    const Rect& r = p.label;
    bool signal = p.use == "signal";
    std::string dir = p.cls == "inout" ? "bidirectional" : p.cls;
    os << "flabel " << layerName(p.layer) << " s " << r.x1 << " " << r.y1 << " " << r.x2 << " " << r.y2 << " 0 FreeSans "
       << (signal ? 340 : 200) << " 0 0 0 " << p.name << "\n";
    os << "port " << p.index << " nsew " << p.use << " " << dir << (p.abutment ? " abutment" : "") << "\n";
    if (p.abutment) {   // the whole rail is the pin, as in the kit's cells
      Coord y = p.name == "VGND" ? 0 : rules::kRowHeight;
      os << "rlabel metal1 s 0 " << y - 48 << " " << L.width << " " << y + 48 << " 1 " << p.name << "\n";
      os << "port " << p.index << " nsew " << p.use << " " << dir << " abutment\n";
    }
  }
  const Coord W = L.width;
  os << "<< properties >>\n";
  os << "string FIXED_BBOX 0 0 " << W << " " << rules::kRowHeight << "\n";
  os << "string LEFclass CORE\n";
  os << "string LEFsite unithd\n";
  os << "string LEFsymmetry X Y R90\n";
  // Full-width implant stripes at the kit's heights, so abutting any kit cell leaves no notch;
  // the NPC stripe is placed around this library's gate-contact row.
  os << "string MASKHINTS_NSDM 0 -38 " << W << " 203\n";
  os << "string MASKHINTS_PSDM 0 271 " << W << " 582\n";
  os << "string MASKHINTS_HVTP 0 250 " << W << " 544\n";
  os << "string MASKHINTS_NPC 0 201 " << W << " 275\n";
  os << "<< end >>\n";
}

void writeMagFile(const Layout& L, const std::string& path) {
  const std::string tmp = path + ".tmp";
  {
    std::ofstream os(tmp);
    if (!os) throw std::runtime_error(path + ": cannot write");
    writeMag(L, os);
    if (!os.flush()) {
      std::remove(tmp.c_str());
      throw std::runtime_error(path + ": write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw std::runtime_error(path + ": cannot rename the finished file into place");
  }
}

}  // namespace yoke

// yokegen: stick source -> placed, routed, checked Magic .mag.
//   yokegen CELL.stick -o CELL.mag
// Steps: 1 read the stick, 2 place, 3 route (grid pass, Lee fallback), 4 check, 5 write.
// Any failure exits non-zero with the reason and removes a stale output, so make never sees a
// half-made cell.
#include <cstdio>
#include <iostream>
#include <string>

#include "check/access.hpp"
#include "check/drc.hpp"
#include "drive/driver.hpp"
#include "rules.hpp"
#include "place/placer.hpp"
#include "route/router.hpp"
#include "stick/stick.hpp"
#include "writer/mag.hpp"

int main(int argc, char** argv) {
  std::string in, out;
  int maxChanges = 3, maxPlans = 3000;   // the placement search's bounds (counts, never seconds)
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "-o" && i + 1 < argc) out = argv[++i];
    else if (a == "--max-changes" && i + 1 < argc) maxChanges = std::stoi(argv[++i]);
    else if (a == "--max-plans" && i + 1 < argc) maxPlans = std::stoi(argv[++i]);
    else if (in.empty()) in = a;
    else { std::cerr << "usage: yokegen CELL.stick -o CELL.mag [--max-changes N] [--max-plans N]\n"; return 2; }
  }
  if (in.empty() || out.empty()) { std::cerr << "usage: yokegen CELL.stick -o CELL.mag\n"; return 2; }
  std::remove(out.c_str());
  try {
    yoke::Stick stick = yoke::readStick(in);                  // 1
    yoke::Placer placer(stick);                                // 2 place
    yoke::Router router(4, 24);                                // 3 route (own check inside)
    yoke::DriveResult r = yoke::Driver(placer, router, maxChanges, maxPlans).run();  //   the narrowest plan that routes
    yoke::Layout& layout = r.layout;
    const yoke::RouteStats& st = r.stats;
    auto bad = yoke::checkLayout(layout);                     // 4
    if (!bad.empty()) {
      for (const auto& v : bad) std::cerr << in << ": rule check: " << yoke::describe(v) << "\n";
      std::cerr << in << ": " << bad.size() << " rule violation(s); no .mag written\n";
      return 1;
    }
    yoke::writeMagFile(layout, out);                          // 5
    std::cout << stick.cell << ": " << layout.width / yoke::rules::kSite << " sites, " << st.gridNets
              << " nets by grid pass, " << st.leeNets << " by Lee, " << st.ripups << " rip-ups, " << r.plansTried
              << " placements tried (plan: " << r.plan << "), signal pins on "
              << (layout.pinsOnLi ? "li1" : "li1+met1") << "\n";
    std::cout << stick.cell << ": via places apart per signal pin (of " << yoke::rules::kMinAccess << " wanted):";
    for (const auto& p : layout.ports)
      if (p.use == "signal")
        std::cout << " " << p.name << " " << yoke::spread(yoke::accessPoints(layout, p.name), 99);
    std::cout << "\n";
  } catch (const yoke::InputError& e) {
    std::cerr << e.what() << "\n";
    return 1;
  } catch (const yoke::RouteError& e) {
    std::cerr << in << ": " << e.what() << "\n";
    return 1;
  } catch (const std::exception& e) {
    std::cerr << in << ": " << e.what() << "\n";
    return 1;
  }
  return 0;
}

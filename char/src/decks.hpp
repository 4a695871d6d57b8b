// ngspice decks for one (corner, cell): one transient deck per arc edge (every slew x load
// point as its own instance, so the ~5 s model load is paid once per 49 points) and one
// operating-point deck for all leakage states. Each deck lives in its own run folder.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "charfile.hpp"
#include "spec.hpp"

namespace yc {

using Table = std::vector<std::vector<double>>;  // [slew index][load index]

struct EdgeResult {
    Table delay_ns, transition_ns, energy_pj;  // energy: internal (load charge removed)
    Table pin_cap_pf;                          // charge into the related pin / vdd
};

struct CellResult {
    // key: related + ">" + output + (rise ? "+" : "-")
    std::map<std::string, EdgeResult> edges;
    std::vector<double> leak_nw;  // per CharCell::leaks entry
};

std::string edge_key(const std::string& related, const std::string& output, bool rise);

struct Context {
    const Spec* spec;
    const Corner* corner;
    const CharCell* cell;
    std::string netlist;                 // absolute path of the netlist under test
    std::vector<std::string> net_pins;   // its subckt pin order
    std::string pdk_root;
};

struct Deck {
    std::string dir;    // run folder (created fresh, written only by this deck's run)
    std::string title;  // for progress lines and errors
    std::string text;   // the deck
    int edge = -1;      // index into CharCell::edges, or -1 for the leakage deck
};

Deck edge_deck(const Context& ctx, int edge_index, const std::string& dir);
Deck leak_deck(const Context& ctx, const std::string& dir);

// Reads the measurements of a finished deck from dir/ngspice.log into res; fails with the
// deck path and the first missing measurement, or when a check (state, settling) fails.
void parse_deck(const Context& ctx, const Deck& d, CellResult& res);

}  // namespace yc

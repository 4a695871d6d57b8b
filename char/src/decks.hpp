// ngspice decks for one (cell, corner): one transient deck per table point of every arc edge and
// per point of every pin-capacitance edge that is no arc edge (those that switch no output at
// every slew, for the input pin's energy), the leakage set-up transient and one operating-point
// deck per leakage tolerance set. Each deck holds one instance of the cell and lives in its own
// run folder. The decks load the row-device library (scripts/sim/models.py) in a few hundredths
// of a second; one instance per run is faster than many in one transient, where every instance
// takes every other's time steps.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "job.hpp"

namespace yc {

using Table = std::vector<std::vector<double>>;  // [slew index][load index]

// The output's crossings of the three thresholds (lower slew, delay, upper slew: kThresholds)
// in the edge's direction after the measured input edge: the first and the last, in s. An output
// that crosses a threshold once has first == last; one that glitches (crosses, comes back and
// crosses again) does not.
constexpr int kThresholds = 3;
struct Crossings {
    double first[kThresholds], last[kThresholds];
    double first_delay_ns;  // the delay to the first crossing of the delay threshold
};
// Delay and transition are taken at the output's last crossings: the edge after which it stays.
struct EdgeResult {
    Table delay_ns, transition_ns, energy_pj;  // energy: internal (see parse_deck)
    Table pin_cap_pf;                          // charge into the related pin / vdd
    std::vector<std::vector<Crossings>> cross;  // [slew index][load index]
};
// Points at which a threshold is crossed more than once (tolerance kCrossTolS between first and last).
extern const double kCrossTolS;
bool glitches(const Crossings& x);

struct LeakSolve {
    std::vector<double> power_nw;       // per leakage state: sum over every source of V x I delivered
    std::vector<double> supply_nw;      // vdd x (primary power + nwell) current, for comparison
    std::vector<double> kcl_a;          // sum of all source currents (A), ~0
    std::vector<double> through_a;      // half the sum of |source currents| (A): the current through the cell
};

struct CellResult {
    std::map<std::string, EdgeResult> edges;  // edge_key(related, output, output rises)
    std::map<int, double> edge_cap_pf;        // per Cell::cap_edges index: charge into the pin / vdd
    std::map<std::string, double> cap_pf;     // cap_key(pin, rises): the largest edge_cap_pf
    std::map<std::string, int> cap_worst;     // cap_key(pin, rises): the cap edge that gives it
    // per cap edge that switches no output: its supply energy per table slew (pJ)
    std::map<int, std::vector<double>> edge_energy_pj;
    // cap_key(pin, rises) with at least one edge that switches no output: per slew the largest
    // edge_energy_pj of those edges (the input pin's internal power), and the edge that gives it
    std::map<std::string, std::vector<double>> input_energy_pj;
    std::map<std::string, std::vector<int>> input_energy_edge;
    LeakSolve leak[2];                        // per tolerance set
};

std::string edge_key(const std::string& related, const std::string& output, bool rise);
std::string cap_key(const std::string& pin, bool rises);

struct Context {
    const Job* job;
    const Corner* corner;
    std::string netlist;                // absolute path of the netlist under test
    std::vector<std::string> net_pins;  // its subckt pin order
    std::string models;                 // the device library: `.lib models <corner model>`
};

// The two tolerance sets of the leakage solve (both at gmin 1e-15); index 0 and 1.
struct LeakTolerances {
    const char* name;
    const char* options;
};
extern const LeakTolerances kLeakSets[2];
// Leakage checks: the two sets must agree within max(agree_rel x value, agree_abs_nw); at each
// solution |sum of the currents into the pins| <= kcl_rel x current through the cell + kcl_abs_a.
struct LeakLimits {
    double agree_rel, agree_abs_nw, kcl_rel, kcl_abs_a;
};
extern const LeakLimits kLeakLimits;

enum class DeckKind { Edge, Cap, LeakSetup, Leak };

struct Deck {
    DeckKind kind = DeckKind::Edge;
    std::string dir;    // run folder (created fresh, written only by this deck's run)
    std::string title;  // for progress lines and errors
    std::string text;   // the deck
    int arc = -1, edge = -1;  // Edge: indices into Cell::arcs / Arc::edges
    int slew = -1, load = -1;  // Edge: the table point; Cap: the slew index
    int cap = -1;              // Cap: index into Cell::cap_edges
    int set = -1;             // Leak: tolerance set
};

// The decks of one (cell, corner) that need nothing else: every table point of every arc edge,
// capacitance edges (at the capacitance slew; those that switch no output at every slew) and the
// leakage set-up transient (first). Run folders under base.
std::vector<Deck> plan_decks(const Context& ctx, const std::string& base);

// Node values at the end of the set-up transient, per leakage state: (node, volts) for every
// node inside the instance and its outputs. Fails when an output is not at the state's level.
using Nodesets = std::vector<std::vector<std::pair<std::string, double>>>;
Deck leak_setup_deck(const Context& ctx, const std::string& dir);
Nodesets parse_leak_setup(const Context& ctx, const Deck& setup);
// The operating-point deck of every leakage state for tolerance set `set`.
Deck leak_deck(const Context& ctx, int set, const std::string& dir, const Nodesets& nodesets);

// Reads the measurements of a finished deck from dir/ngspice.log into res; fails naming the
// deck and the first missing measurement, or when a check (state, settling) fails.
void parse_deck(const Context& ctx, const Deck& d, CellResult& res);

// The arc edge driven by the same stimulus as a cap edge that switches an output (its deck holds
// the pin charge), or null.
const Edge* arc_edge_of(const Cell& c, const CapEdge& ce);

// After the decks of plan_decks are parsed: fails naming the first edge and point that no deck
// measured.
void check_complete(const Context& ctx, const CellResult& res);

// After the decks of plan_decks are parsed: the charge of cap edges that are arc edges, then per
// pin and direction the largest capacitance and the edge that gives it (cap_pf, cap_worst).
void pick_worst_caps(const Context& ctx, CellResult& res);

// After the decks of plan_decks are parsed: per pin, direction and slew the largest supply energy
// of the edges that switch no output (input_energy_pj, input_energy_edge), whichever edge gave
// the capacitance. A direction whose every edge switches an output gets none: that energy is in
// the output's internal power.
void pick_input_energy(const Context& ctx, CellResult& res);

// A state's leakage figure as written: below the job's leakage_resolution_nw in size it is that
// resolution (an upper bound: a cell draws power in a DC state, it never delivers it).
double leak_written_nw(const Job& job, double power_nw);

// The leakage checks (KCL at each solution; the two solves agree; no state delivers power beyond
// the resolution). Fails naming the job key of the state and the deck(s) (deck[set]).
void check_leakage(const Job& job, const Corner& corner, const LeakSolve (&leak)[2], const std::string (&deck)[2],
                   const LeakLimits& limits);

// Load on outputs that are not under measurement (pF): the first load index of the tables.
double other_load_pf(const Job& job);

}  // namespace yc

// The per-cell characterization description, cells/<cell>/<cell>.char. A cell is data: pins,
// supplies, logic (function or statetable), timing arcs, the input sequences that exercise
// each arc edge, and the leakage states. See docs/characterization.md for the format.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace yc {

struct PgPin {
    std::string name;
    std::string type;  // primary_power, primary_ground, nwell, pwell
};

// One output edge of one arc: the input vectors applied in order. steps[0] is the DC start
// (every input given); each later step changes some inputs; the last step changes only the
// related pin, and that edge is the one measured.
struct ArcEdge {
    std::string related, output;
    bool output_rises = true;
    std::vector<std::map<std::string, int>> steps;
    int line = 0;
    bool related_rises() const { return steps.back().at(related) == 1; }
};

struct Timing {
    std::string related, output, sense;  // sense: positive_unate | negative_unate
};

struct LeakState {
    std::map<std::string, int> values;  // inputs (sources) and outputs (nodesets)
    int line = 0;
};

struct CharCell {
    std::string path;
    std::string name;
    std::vector<std::string> pins;  // every subckt pin
    std::vector<std::string> inputs, outputs, internals;
    std::vector<PgPin> pg;
    std::map<std::string, std::string> function, state_function;  // output -> expression
    std::string st_inputs, st_outputs;                              // statetable header
    std::vector<std::string> st_rows;
    std::vector<Timing> timings;
    std::vector<ArcEdge> edges;
    std::vector<LeakState> leaks;
    int cap_slew_index = 3, cap_load_index = 0;  // table point where pin capacitance is taken
    double prep_ns = 1.0;    // time between preparation steps
    double settle_ns = 4.0;  // time after the measured ramp ends until the window closes

    bool is_input(const std::string& p) const;
    bool is_output(const std::string& p) const;
    bool is_supply(const std::string& p) const;     // power or nwell: held at vdd
    const PgPin* pg_pin(const std::string& p) const;
};

CharCell read_char(const std::string& path);

}  // namespace yc

// The characterization job of one cell: the JSON that `celldef.py charjob CELL` writes
// (library-wide values from spec/yokecells.yaml plus the cell's derived arcs, edges, pin
// capacitance edges, leakage states and Liberty logic). Read with nlohmann-json; every input
// error names the file and the key path. Format: docs/characterization.md.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace yc {

struct Corner {
    std::string name;   // e.g. tt_025C_1v80
    std::string model;  // model section (of the kit's combined library and of `make models`): tt, ss, ...
    double temp_c = 0;
    double vdd = 0;
};

struct PgPin {
    std::string name;
    std::string type;  // primary_power, primary_ground, nwell, pwell
};

struct Port {
    std::string name, direction, role, drives;  // drives: gate | diffusion (inputs only)
};

using Vector = std::map<std::string, int>;  // pin -> 0/1

// One measured output edge: steps[0] is the DC start (every input given), each later step
// changes some inputs; the last step changes only the related pin, and that edge is measured.
struct Edge {
    std::string related, output;
    bool output_rises = true, related_rises = true;
    std::vector<Vector> steps;
    std::string where;  // key path in the job, for messages
};

struct Arc {
    std::string related, output;
    std::string sense;  // positive_unate | negative_unate | non_unate
    std::string type;   // combinational | preset | clear
    std::vector<Edge> edges;
    std::string where;
};

// One change of `pin` alone from one reachable state; every such change is measured and the
// pin's rise/fall capacitance is the largest (the worst state's). switches: the first output it
// switches (an arc edge with the same steps then holds its charge), or empty when it switches none.
struct CapEdge {
    std::string pin, switches;
    bool rises = true;
    std::vector<Vector> steps;
    std::string where;
};

struct Leak {
    Vector values;  // inputs (sources) and outputs (nodesets)
    std::string when;
    std::vector<Vector> steps;  // from a DC start whose inputs force the state, to this state's inputs
    std::string where;
};

struct Cell {
    std::string name, kind, source;
    std::vector<Port> ports;
    std::vector<std::string> inputs, outputs, internals;
    std::vector<PgPin> pg;
    bool sequential = false;
    std::map<std::string, std::string> function, state_function;  // output -> expression
    std::string st_inputs, st_outputs;                              // statetable header
    std::vector<std::string> st_rows;
    std::vector<Arc> arcs;
    std::vector<CapEdge> cap_edges;
    std::vector<Leak> leaks;
    int cap_slew_index = 3, cap_load_index = 0;
    double prep_ns = 1.0, settle_ns = 4.0;

    bool is_input(const std::string& p) const;
    bool is_output(const std::string& p) const;
    const PgPin* pg_pin(const std::string& p) const;
    bool is_high_rail(const std::string& p) const;  // power or nwell: held at vdd
};

struct Job {
    std::string path;
    std::string library;
    double row_height_um = 0, max_transition_ns = 0;
    std::vector<double> slews_ns, loads_pf;
    double slew_lower_pct = 0, slew_upper_pct = 0, delay_pct = 0;
    // The least leakage the two solves resolve (nW): a state's figure below it is written as it.
    double leakage_resolution_nw = 0;
    std::map<std::string, Corner> corners;
    Cell cell;
    std::string library_wide;  // the job minus "cell", serialized: equal for every cell of a library
};

// Reads and checks a job; fails with "FILE: KEY.PATH: why" (or "FILE:LINE:COL: ..." for JSON
// syntax). Checks what characterization relies on: vectors name inputs, the last step changes
// only the related pin in the stated direction, edges match arc types, indices in range.
Job read_job(const std::string& path);

}  // namespace yc

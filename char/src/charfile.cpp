#include "charfile.hpp"

#include <algorithm>
#include <set>
#include <sstream>

#include "util.hpp"

namespace yc {

bool CharCell::is_input(const std::string& p) const {
    return std::find(inputs.begin(), inputs.end(), p) != inputs.end();
}
bool CharCell::is_output(const std::string& p) const {
    return std::find(outputs.begin(), outputs.end(), p) != outputs.end();
}
const PgPin* CharCell::pg_pin(const std::string& p) const {
    for (const auto& g : pg)
        if (g.name == p) return &g;
    return nullptr;
}
bool CharCell::is_supply(const std::string& p) const {
    const PgPin* g = pg_pin(p);
    return g && (g->type == "primary_power" || g->type == "nwell");
}

namespace {

// Splits on blanks, keeping "double quoted strings" as one token (quotes removed).
std::vector<std::string> tokens(const std::string& line, const std::string& file, int no) {
    std::vector<std::string> out;
    size_t i = 0;
    while (i < line.size()) {
        if (line[i] == ' ' || line[i] == '\t') {
            ++i;
            continue;
        }
        if (line[i] == '#') break;
        if (line[i] == '"') {
            size_t j = line.find('"', i + 1);
            if (j == std::string::npos) fail_at(file, no, "unterminated quote");
            out.push_back(line.substr(i + 1, j - i - 1));
            i = j + 1;
        } else {
            size_t j = line.find_first_of(" \t", i);
            if (j == std::string::npos) j = line.size();
            out.push_back(line.substr(i, j - i));
            i = j;
        }
    }
    return out;
}

int parse_int(const std::string& s, const std::string& file, int no) {
    double v;
    if (!to_double(s, v) || v != static_cast<int>(v) || v < 0)
        fail_at(file, no, "expected a non-negative integer, got '" + s + "'");
    return static_cast<int>(v);
}

double parse_pos(const std::string& s, const std::string& file, int no) {
    double v;
    if (!to_double(s, v) || v <= 0) fail_at(file, no, "expected a positive number, got '" + s + "'");
    return v;
}

// "A=0" -> (A, 0)
std::pair<std::string, int> assignment(const std::string& tok, const std::string& file, int no) {
    size_t eq = tok.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 2 != tok.size() || (tok[eq + 1] != '0' && tok[eq + 1] != '1'))
        fail_at(file, no, "expected PIN=0 or PIN=1, got '" + tok + "'");
    return {tok.substr(0, eq), tok[eq + 1] - '0'};
}

}  // namespace

CharCell read_char(const std::string& path) {
    CharCell c;
    c.path = path;
    std::istringstream in(read_text(path));
    std::string line;
    int no = 0;
    std::map<std::string, int> pin_line;
    auto need = [&](const std::vector<std::string>& t, size_t n, const char* usage) {
        if (t.size() != n) fail_at(path, no, std::string("usage: ") + usage);
    };
    while (std::getline(in, line)) {
        ++no;
        auto t = tokens(line, path, no);
        if (t.empty()) continue;
        const std::string& k = t[0];
        if (k == "cell") {
            need(t, 2, "cell NAME");
            c.name = t[1];
        } else if (k == "pins") {
            if (t.size() < 2) fail_at(path, no, "usage: pins P1 P2 ...");
            c.pins.assign(t.begin() + 1, t.end());
        } else if (k == "input") {
            need(t, 2, "input PIN");
            c.inputs.push_back(t[1]);
        } else if (k == "output") {
            need(t, 2, "output PIN");
            c.outputs.push_back(t[1]);
        } else if (k == "internal") {
            need(t, 2, "internal NODE");
            c.internals.push_back(t[1]);
        } else if (k == "pg") {
            need(t, 3, "pg PIN primary_power|primary_ground|nwell|pwell");
            static const std::set<std::string> ok{"primary_power", "primary_ground", "nwell", "pwell"};
            if (!ok.count(t[2])) fail_at(path, no, "unknown pg type '" + t[2] + "'");
            c.pg.push_back({t[1], t[2]});
        } else if (k == "function") {
            need(t, 3, "function OUTPUT \"EXPR\"");
            c.function[t[1]] = t[2];
        } else if (k == "state_function") {
            need(t, 3, "state_function OUTPUT \"EXPR\"");
            c.state_function[t[1]] = t[2];
        } else if (k == "statetable") {
            need(t, 3, "statetable \"IN1 IN2\" \"NODE\"");
            c.st_inputs = t[1];
            c.st_outputs = t[2];
        } else if (k == "table") {
            need(t, 2, "table \"ROW\"  (one statetable row, e.g. \"L L : - : L\")");
            c.st_rows.push_back(t[1]);
        } else if (k == "timing") {
            need(t, 4, "timing RELATED OUTPUT positive_unate|negative_unate");
            if (t[3] != "positive_unate" && t[3] != "negative_unate")
                fail_at(path, no, "timing sense must be positive_unate or negative_unate");
            c.timings.push_back({t[1], t[2], t[3]});
        } else if (k == "edge") {
            // edge RELATED OUTPUT rise|fall : V0 | V1 | ... | Vn
            if (t.size() < 6 || t[4] != ":")
                fail_at(path, no, "usage: edge RELATED OUTPUT rise|fall : A=0 B=0 | B=1 | A=1");
            ArcEdge e;
            e.related = t[1];
            e.output = t[2];
            if (t[3] != "rise" && t[3] != "fall") fail_at(path, no, "edge direction must be rise or fall");
            e.output_rises = t[3] == "rise";
            e.line = no;
            e.steps.emplace_back();
            for (size_t i = 5; i < t.size(); ++i) {
                if (t[i] == "|") {
                    e.steps.emplace_back();
                    continue;
                }
                auto a = assignment(t[i], path, no);
                if (e.steps.back().count(a.first)) fail_at(path, no, "pin " + a.first + " set twice in one step");
                e.steps.back()[a.first] = a.second;
            }
            c.edges.push_back(e);
        } else if (k == "leakage") {
            if (t.size() < 2) fail_at(path, no, "usage: leakage A=0 B=1 Q=1");
            LeakState s;
            s.line = no;
            for (size_t i = 1; i < t.size(); ++i) {
                auto a = assignment(t[i], path, no);
                s.values[a.first] = a.second;
            }
            c.leaks.push_back(s);
        } else if (k == "capacitance_at") {
            need(t, 3, "capacitance_at SLEW_INDEX LOAD_INDEX");
            c.cap_slew_index = parse_int(t[1], path, no);
            c.cap_load_index = parse_int(t[2], path, no);
        } else if (k == "prep_ns") {
            need(t, 2, "prep_ns T");
            c.prep_ns = parse_pos(t[1], path, no);
        } else if (k == "settle_ns") {
            need(t, 2, "settle_ns T");
            c.settle_ns = parse_pos(t[1], path, no);
        } else {
            fail_at(path, no, "unknown keyword '" + k + "'");
        }
        if (k == "input" || k == "output" || k == "pg") {
            const std::string& p = t[1];
            if (pin_line.count(p)) fail_at(path, no, "pin " + p + " declared twice");
            pin_line[p] = no;
        }
    }

    // Consistency: every check names the file, and the line where it can.
    if (c.name.empty()) fail(path + ": no 'cell NAME' line");
    if (c.pins.empty()) fail(path + ": no 'pins' line");
    for (const auto& p : c.pins)
        if (!pin_line.count(p)) fail(path + ": pin " + p + " of 'pins' is neither input, output nor pg");
    for (const auto& pl : pin_line)
        if (std::find(c.pins.begin(), c.pins.end(), pl.first) == c.pins.end())
            fail_at(path, pl.second, "pin " + pl.first + " is not in the 'pins' line");
    int npow = 0, ngnd = 0;
    for (const auto& g : c.pg) {
        npow += g.type == "primary_power";
        ngnd += g.type == "primary_ground";
    }
    if (npow != 1 || ngnd != 1) fail(path + ": need exactly one primary_power and one primary_ground pg pin");
    if (c.inputs.empty() || c.outputs.empty()) fail(path + ": need at least one input and one output");
    for (const auto& o : c.outputs)
        if (!c.function.count(o) && !c.state_function.count(o))
            fail(path + ": output " + o + " has neither function nor state_function");
    if (!c.state_function.empty() && (c.st_inputs.empty() || c.st_rows.empty()))
        fail(path + ": state_function needs a statetable with table rows");
    if (c.timings.empty()) fail(path + ": no timing arcs");
    for (const auto& tm : c.timings) {
        if (!c.is_input(tm.related)) fail(path + ": timing related pin " + tm.related + " is not an input");
        if (!c.is_output(tm.output)) fail(path + ": timing output " + tm.output + " is not an output");
        int have_rise = 0, have_fall = 0;
        for (const auto& e : c.edges)
            if (e.related == tm.related && e.output == tm.output) (e.output_rises ? have_rise : have_fall)++;
        if (have_rise != 1 || have_fall != 1)
            fail(path + ": timing " + tm.related + "->" + tm.output +
                 " needs exactly one 'edge ... rise' and one 'edge ... fall' line");
    }
    for (const auto& e : c.edges) {
        const Timing* tm = nullptr;
        for (const auto& x : c.timings)
            if (x.related == e.related && x.output == e.output) tm = &x;
        if (!tm) fail_at(path, e.line, "edge " + e.related + "->" + e.output + " has no 'timing' line");
        if (e.steps.size() < 2) fail_at(path, e.line, "an edge needs a start vector and at least one step");
        for (const auto& in : c.inputs)
            if (!e.steps[0].count(in)) fail_at(path, e.line, "the start vector must set input " + in);
        std::map<std::string, int> cur = e.steps[0];
        for (size_t s = 0; s < e.steps.size(); ++s) {
            if (e.steps[s].empty()) fail_at(path, e.line, "empty step");
            for (const auto& a : e.steps[s]) {
                if (!c.is_input(a.first)) fail_at(path, e.line, a.first + " is not an input");
                if (s && cur.at(a.first) == a.second)
                    fail_at(path, e.line, "step " + std::to_string(s) + " does not change " + a.first);
                cur[a.first] = a.second;
            }
        }
        const auto& last = e.steps.back();
        if (last.size() != 1 || !last.count(e.related))
            fail_at(path, e.line, "the last step must change only the related pin " + e.related);
        bool want_related_rise = (tm->sense == "positive_unate") == e.output_rises;
        if (e.related_rises() != want_related_rise)
            fail_at(path, e.line, "edge direction does not fit the arc's " + tm->sense);
    }
    if (c.leaks.empty()) fail(path + ": no leakage states");
    for (const auto& s : c.leaks) {
        for (const auto& in : c.inputs)
            if (!s.values.count(in)) fail_at(path, s.line, "leakage state must set input " + in);
        for (const auto& v : s.values)
            if (!c.is_input(v.first) && !c.is_output(v.first))
                fail_at(path, s.line, v.first + " is not an input or output");
    }
    return c;
}

}  // namespace yc

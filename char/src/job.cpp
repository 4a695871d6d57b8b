#include "job.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <nlohmann/json.hpp>

#include "util.hpp"

namespace yc {

using json = nlohmann::json;

bool Cell::is_input(const std::string& p) const {
    return std::find(inputs.begin(), inputs.end(), p) != inputs.end();
}
bool Cell::is_output(const std::string& p) const {
    return std::find(outputs.begin(), outputs.end(), p) != outputs.end();
}
const PgPin* Cell::pg_pin(const std::string& p) const {
    for (const auto& g : pg)
        if (g.name == p) return &g;
    return nullptr;
}
bool Cell::is_high_rail(const std::string& p) const {
    const PgPin* g = pg_pin(p);
    return g && (g->type == "primary_power" || g->type == "nwell");
}

namespace {

// A value inside the job with its key path, so every error says where it is.
struct Node {
    const std::string* file;
    const json* j;
    std::string path;

    [[noreturn]] void bad(const std::string& why) const {
        fail(*file + ": " + (path.empty() ? "(top)" : path) + ": " + why);
    }
    Node key(const std::string& k) const {
        if (!j->is_object()) bad("expected an object");
        auto it = j->find(k);
        std::string p = path.empty() ? k : path + "." + k;
        if (it == j->end()) Node{file, j, p}.bad("missing");
        return Node{file, &*it, p};
    }
    bool has(const std::string& k) const { return j->is_object() && j->contains(k) && !(*j)[k].is_null(); }
    size_t size() const {
        if (!j->is_array()) bad("expected a list");
        return j->size();
    }
    Node at(size_t i) const { return Node{file, &(*j)[i], path + "[" + std::to_string(i) + "]"}; }
    std::string str() const {
        if (!j->is_string()) bad("expected a string");
        return j->get<std::string>();
    }
    std::string name() const {  // a non-empty string
        std::string s = str();
        if (s.empty()) bad("empty name");
        return s;
    }
    double num() const {
        if (!j->is_number()) bad("expected a number");
        double v = j->get<double>();
        if (!std::isfinite(v)) bad("not a finite number");
        return v;
    }
    double positive() const {
        double v = num();
        if (v <= 0) bad("must be > 0");
        return v;
    }
    int integer() const {
        if (!j->is_number_integer()) bad("expected an integer");
        return j->get<int>();
    }
    bool boolean() const {
        if (!j->is_boolean()) bad("expected true or false");
        return j->get<bool>();
    }
    int bit() const {
        if (!j->is_number_integer() || (j->get<int>() != 0 && j->get<int>() != 1)) bad("expected 0 or 1");
        return j->get<int>();
    }
    std::vector<std::string> names() const {
        std::vector<std::string> v;
        for (size_t i = 0; i < size(); ++i) v.push_back(at(i).name());
        return v;
    }
    std::vector<double> nums() const {
        std::vector<double> v;
        for (size_t i = 0; i < size(); ++i) v.push_back(at(i).positive());
        if (v.empty()) bad("empty list");
        for (size_t i = 1; i < v.size(); ++i)
            if (v[i] <= v[i - 1]) at(i).bad("index values must increase");
        return v;
    }
    std::map<std::string, std::string> strmap() const {
        if (!j->is_object()) bad("expected an object");
        std::map<std::string, std::string> m;
        for (auto it = j->begin(); it != j->end(); ++it) m[it.key()] = key(it.key()).str();
        return m;
    }
    Vector vec() const {
        if (!j->is_object()) bad("expected an object of pin: 0|1");
        Vector v;
        for (auto it = j->begin(); it != j->end(); ++it) v[it.key()] = key(it.key()).bit();
        return v;
    }
};

// Line and column of a byte offset, for JSON syntax errors.
std::string line_col(const std::string& text, size_t byte) {
    int line = 1, col = 1;
    for (size_t i = 0; i < byte && i < text.size(); ++i) {
        if (text[i] == '\n') {
            ++line;
            col = 1;
        } else {
            ++col;
        }
    }
    return std::to_string(line) + ":" + std::to_string(col);
}

std::vector<Vector> read_steps(const Node& n, const Cell& c, size_t min_steps = 2) {
    std::vector<Vector> steps;
    for (size_t i = 0; i < n.size(); ++i) {
        Node s = n.at(i);
        Vector v = s.vec();
        for (const auto& kv : v)
            if (!c.is_input(kv.first)) s.key(kv.first).bad("not an input of the cell");
        if (i == 0) {
            for (const auto& in : c.inputs)
                if (!v.count(in)) s.bad("the start vector must set every input (" + in + " missing)");
        } else if (v.empty()) {
            s.bad("a step must change at least one input");
        }
        steps.push_back(v);
    }
    if (steps.size() < min_steps)
        n.bad(min_steps > 1 ? "needs a start vector and at least one step" : "needs a start vector");
    // Each later step must change what it names.
    Vector cur = steps[0];
    for (size_t i = 1; i < steps.size(); ++i) {
        for (const auto& kv : steps[i]) {
            if (cur[kv.first] == kv.second) n.at(i).key(kv.first).bad("does not change (already " +
                                                                         std::to_string(kv.second) + ")");
            cur[kv.first] = kv.second;
        }
    }
    return steps;
}

// The last step changes only `pin`, in direction `rises`.
void check_last_step(const Node& n, const std::vector<Vector>& steps, const std::string& pin, bool rises) {
    const Vector& last = steps.back();
    if (last.size() != 1 || !last.count(pin))
        n.at(steps.size() - 1).bad("the measured step must change only " + pin);
    if (last.at(pin) != (rises ? 1 : 0))
        n.at(steps.size() - 1).bad(pin + " must " + std::string(rises ? "rise" : "fall") + " in the measured step");
}

Cell read_cell(const Node& n) {
    Cell c;
    c.name = n.key("name").name();
    c.kind = n.key("kind").name();
    c.source = n.has("source") ? n.key("source").str() : "";
    Node ports = n.key("ports");
    for (size_t i = 0; i < ports.size(); ++i) {
        Node p = ports.at(i);
        Port pt{p.key("name").name(), p.key("direction").name(), p.key("role").name(),
                p.has("drives") ? p.key("drives").str() : ""};
        c.ports.push_back(pt);
    }
    c.inputs = n.key("inputs").names();
    c.outputs = n.key("outputs").names();
    if (c.outputs.empty()) n.key("outputs").bad("a cell needs at least one output");
    Node pg = n.key("pg");
    static const std::set<std::string> kPg{"primary_power", "primary_ground", "nwell", "pwell"};
    for (size_t i = 0; i < pg.size(); ++i) {
        PgPin g{pg.at(i).key("name").name(), pg.at(i).key("type").name()};
        if (!kPg.count(g.type)) pg.at(i).key("type").bad("unknown pg type '" + g.type + "'");
        c.pg.push_back(g);
    }
    int npow = 0, ngnd = 0;
    for (const auto& g : c.pg) {
        npow += g.type == "primary_power";
        ngnd += g.type == "primary_ground";
    }
    if (npow != 1 || ngnd != 1) pg.bad("needs exactly one primary_power and one primary_ground pin");
    // Every port is an input, an output or a pg pin, and each of those is a port.
    std::set<std::string> seen;
    for (size_t i = 0; i < c.ports.size(); ++i) {
        const Port& p = c.ports[i];
        if (!seen.insert(p.name).second) ports.at(i).key("name").bad("duplicate port " + p.name);
        if (!c.is_input(p.name) && !c.is_output(p.name) && !c.pg_pin(p.name))
            ports.at(i).bad("port " + p.name + " is neither an input, an output nor a pg pin");
    }
    for (const auto& list : {c.inputs, c.outputs})
        for (const auto& p : list)
            if (!seen.count(p)) n.key("ports").bad("no port " + p);
    c.sequential = n.key("sequential").boolean();
    if (n.has("function")) c.function = n.key("function").strmap();
    if (n.has("state_function")) c.state_function = n.key("state_function").strmap();
    if (n.has("internals")) c.internals = n.key("internals").names();
    if (n.has("statetable")) {
        Node st = n.key("statetable");
        c.st_inputs = st.key("inputs").str();
        c.st_outputs = st.key("outputs").name();
        c.st_rows = st.key("rows").names();
    }
    for (const auto& o : c.outputs)
        if (!c.function.count(o) && !c.state_function.count(o))
            n.bad("output " + o + " has neither a function nor a state_function");
    if (!c.state_function.empty() && c.st_rows.empty()) n.bad("state_function without a statetable");

    Node arcs = n.key("arcs");
    for (size_t i = 0; i < arcs.size(); ++i) {
        Node an = arcs.at(i);
        Arc a;
        a.where = an.path;
        a.related = an.key("related").name();
        a.output = an.key("output").name();
        a.sense = an.key("sense").name();
        a.type = an.key("type").name();
        if (!c.is_input(a.related)) an.key("related").bad(a.related + " is not an input");
        if (!c.is_output(a.output)) an.key("output").bad(a.output + " is not an output");
        if (a.sense != "positive_unate" && a.sense != "negative_unate" && a.sense != "non_unate")
            an.key("sense").bad("unknown timing sense '" + a.sense + "'");
        if (a.type != "combinational" && a.type != "preset" && a.type != "clear")
            an.key("type").bad("unknown timing type '" + a.type + "'");
        Node en = an.key("edges");
        bool have_rise = false, have_fall = false;
        for (size_t k = 0; k < en.size(); ++k) {
            Node e = en.at(k);
            Edge ed;
            ed.where = e.path;
            ed.related = e.key("related").name();
            ed.output = e.key("output").name();
            if (ed.related != a.related || ed.output != a.output) e.bad("edge does not belong to its arc");
            ed.output_rises = e.key("output_rises").boolean();
            ed.related_rises = e.key("related_rises").boolean();
            ed.steps = read_steps(e.key("steps"), c);
            check_last_step(e.key("steps"), ed.steps, ed.related, ed.related_rises);
            bool same = ed.output_rises == ed.related_rises;
            if ((a.sense == "positive_unate" && !same) || (a.sense == "negative_unate" && same))
                e.bad("edge direction does not fit the arc's " + a.sense);
            bool& have = ed.output_rises ? have_rise : have_fall;
            if (have) e.bad(std::string("a second ") + (ed.output_rises ? "rising" : "falling") + " output edge");
            have = true;
            a.edges.push_back(ed);
        }
        if (a.type == "combinational" && !(have_rise && have_fall))
            en.bad("a combinational arc needs one rising and one falling output edge");
        if (a.type == "preset" && !(have_rise && !have_fall)) en.bad("a preset arc has exactly one edge, output rising");
        if (a.type == "clear" && !(have_fall && !have_rise)) en.bad("a clear arc has exactly one edge, output falling");
        c.arcs.push_back(a);
    }

    Node caps = n.key("cap_edges");
    for (size_t i = 0; i < caps.size(); ++i) {
        Node ce = caps.at(i);
        CapEdge e;
        e.where = ce.path;
        e.pin = ce.key("pin").name();
        if (!c.is_input(e.pin)) ce.key("pin").bad(e.pin + " is not an input");
        e.rises = ce.key("rises").boolean();
        e.steps = read_steps(ce.key("steps"), c);
        check_last_step(ce.key("steps"), e.steps, e.pin, e.rises);
        if (ce.has("switches")) {
            e.switches = ce.key("switches").name();
            if (!c.is_output(e.switches)) ce.key("switches").bad(e.switches + " is not an output");
        }
        c.cap_edges.push_back(e);
    }
    for (const auto& in : c.inputs)
        for (bool r : {true, false}) {
            int k = 0;
            for (const auto& e : c.cap_edges) k += e.pin == in && e.rises == r;
            if (k == 0) caps.bad("input " + in + " has no " + std::string(r ? "rising" : "falling") + " edge");
        }
    // The same change twice would be measured twice and could hide a missing state.
    for (size_t i = 0; i < c.cap_edges.size(); ++i)
        for (size_t k = 0; k < i; ++k)
            if (c.cap_edges[k].pin == c.cap_edges[i].pin && c.cap_edges[k].steps == c.cap_edges[i].steps)
                caps.at(i).bad("the same change as " + c.cap_edges[k].where);

    Node leaks = n.key("leaks");
    if (leaks.size() == 0) leaks.bad("at least one leakage state is needed");
    for (size_t i = 0; i < leaks.size(); ++i) {
        Node ln = leaks.at(i);
        Leak l;
        l.where = ln.path;
        l.values = ln.key("values").vec();
        l.when = ln.key("when").str();
        for (const auto& kv : l.values)
            if (!c.is_input(kv.first) && !c.is_output(kv.first))
                ln.key("values").key(kv.first).bad("not an input or output");
        for (const auto& p : c.inputs)
            if (!l.values.count(p)) ln.key("values").bad("input " + p + " not set");
        for (const auto& p : c.outputs)
            if (!l.values.count(p)) ln.key("values").bad("output " + p + " not set (every output gets a nodeset)");
        l.steps = read_steps(ln.key("steps"), c, 1);
        Vector end;
        for (const auto& st : l.steps)
            for (const auto& kv : st) end[kv.first] = kv.second;
        for (const auto& p : c.inputs)
            if (end.at(p) != l.values.at(p)) ln.key("steps").bad("the steps end with " + p + "=" + std::to_string(end.at(p)) + ", the state has " + std::to_string(l.values.at(p)));
        c.leaks.push_back(l);
    }

    Node ca = n.key("capacitance_at");
    if (ca.size() != 2) ca.bad("expected [slew index, load index]");
    c.cap_slew_index = ca.at(0).integer();
    c.cap_load_index = ca.at(1).integer();
    c.prep_ns = n.key("prep_ns").positive();
    c.settle_ns = n.key("settle_ns").positive();
    return c;
}

}  // namespace

Job read_job(const std::string& path) {
    std::string text = read_text(path);
    json j;
    try {
        j = json::parse(text);
    } catch (const json::parse_error& e) {
        fail(path + ":" + line_col(text, e.byte == 0 ? 0 : e.byte - 1) + ": not valid JSON: " + e.what());
    }
    Job job;
    job.path = path;
    Node top{&job.path, &j, ""};
    if (!j.is_object()) top.bad("expected an object");
    job.library = top.key("library").name();
    job.row_height_um = top.key("row_height_um").positive();
    job.max_transition_ns = top.key("max_transition_ns").positive();
    job.slews_ns = top.key("slews_ns").nums();
    job.loads_pf = top.key("loads_pf").nums();
    job.slew_lower_pct = top.key("slew_lower_pct").positive();
    job.slew_upper_pct = top.key("slew_upper_pct").positive();
    job.delay_pct = top.key("delay_pct").positive();
    job.leakage_resolution_nw = top.key("leakage_resolution_nw").positive();
    if (job.slew_upper_pct <= job.slew_lower_pct || job.slew_upper_pct >= 100)
        top.key("slew_upper_pct").bad("must lie between slew_lower_pct and 100");
    if (job.delay_pct >= 100) top.key("delay_pct").bad("must be below 100");
    Node corners = top.key("corners");
    if (!j["corners"].is_object() || j["corners"].empty()) corners.bad("expected a non-empty object");
    for (auto it = j["corners"].begin(); it != j["corners"].end(); ++it) {
        Node c = corners.key(it.key());
        Corner k{it.key(), c.key("model").name(), c.key("temp_c").num(), c.key("vdd").positive()};
        if (c.has("name") && c.key("name").str() != k.name) c.key("name").bad("differs from its key");
        job.corners[k.name] = k;
    }
    job.cell = read_cell(top.key("cell"));
    const Cell& c = job.cell;
    if (c.cap_slew_index < 0 || c.cap_slew_index >= static_cast<int>(job.slews_ns.size()))
        top.key("cell").key("capacitance_at").at(0).bad("slew index outside slews_ns");
    if (c.cap_load_index < 0 || c.cap_load_index >= static_cast<int>(job.loads_pf.size()))
        top.key("cell").key("capacitance_at").at(1).bad("load index outside loads_pf");
    json wide = j;
    wide.erase("cell");
    job.library_wide = wide.dump();
    return job;
}

}  // namespace yc

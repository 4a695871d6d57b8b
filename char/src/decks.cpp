#include "decks.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <regex>
#include <sstream>

#include "util.hpp"

namespace yc {

std::string edge_key(const std::string& related, const std::string& output, bool rise) {
    return related + ">" + output + (rise ? "+" : "-");
}
std::string cap_key(const std::string& pin, bool rises) { return pin + (rises ? "+" : "-"); }

// gmin 1e-15: ngspice's default 1e-12 adds ~1.8 pA per reverse-biased junction, several times
// the real leakage of a small cell. Set "default" keeps ngspice's other tolerances; "tight"
// lowers them until the current tolerance is far below the leakage currents themselves.
const LeakTolerances kLeakSets[2] = {
    {"default", "gmin=1e-15 reltol=1e-3 abstol=1e-15 vntol=1e-6"},
    {"tight", "gmin=1e-15 reltol=1e-5 abstol=1e-16 vntol=1e-8"},
};
// Agreement of the two solves: 1% or 0.01 pW; KCL: 0.1% of the current through the cell + 1 fA.
const LeakLimits kLeakLimits = {0.01, 1e-5, 1e-3, 1e-15};

double other_load_pf(const Job& job) { return job.loads_pf.front(); }

// 0.05 ps: far below the 2 ps time step, far above the interpolation noise of one crossing.
const double kCrossTolS = 0.05e-12;

bool glitches(const Crossings& x) {
    for (int k = 0; k < kThresholds; ++k)
        if (std::fabs(x.last[k] - x.first[k]) > kCrossTolS) return true;
    return false;
}

namespace {

constexpr double kNs = 1e-9;
// Largest time step: 2 ps kept every delay and slew within ~0.2% of a 1 ps / reltol 1e-5 run
// of the same deck (measured), at about a third of its run time.
constexpr double kStepS = 2e-12;
constexpr double kTailS = 10e-12;

std::string node(const Context& ctx, const std::string& pin) {
    const Cell& c = ctx.job->cell;
    std::string p = lower(pin);
    if (c.is_input(pin)) return "i_" + p;
    if (c.is_output(pin)) return "o_" + p;
    if (c.is_high_rail(pin)) return "s";
    return "0";  // primary ground and pwell
}

std::string header(const Context& ctx, const std::string& what) {
    std::ostringstream o;
    o << "* yokechar: " << ctx.job->cell.name << " " << what << " at " << ctx.corner->name << "\n"
      << "* job: " << ctx.job->path << "\n"
      << "* netlist under test: " << ctx.netlist << "\n"
      << ".lib " << ctx.models << " " << ctx.corner->model << "\n"
      << ".include " << ctx.netlist << "\n"
      << ".temp " << sp(ctx.corner->temp_c) << "\n";
    return o.str();
}

std::string instance(const Context& ctx, const std::string& name,
                     const std::function<std::string(const std::string&)>& nodes) {
    std::ostringstream o;
    o << "X" << name;
    for (const auto& p : ctx.net_pins) o << " " << nodes(p);
    o << " " << ctx.job->cell.name << "\n";
    return o.str();
}

// Full 0-100% ramp time that gives the table's lower-upper threshold slew.
double ramp_s(const Job& j, double slew_ns) {
    return slew_ns * kNs / ((j.slew_upper_pct - j.slew_lower_pct) / 100.0);
}

double t_last(const Context& ctx, const std::vector<Vector>& steps) {
    return (steps.size() - 1) * ctx.job->cell.prep_ns * kNs;
}
// The window of a measured edge ends settle_ns after its own ramp.
double t_end(const Context& ctx, const std::vector<Vector>& steps, double slew_ns) {
    return t_last(ctx, steps) + ramp_s(*ctx.job, slew_ns) + ctx.job->cell.settle_ns * kNs;
}

// Piecewise-linear sources of every input: DC start, preparation steps with the fastest table
// slew every prep_ns, the measured step with `slew_ns`.
std::string input_sources(const Context& ctx, const std::vector<Vector>& steps, double slew_ns) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    const double vdd = ctx.corner->vdd;
    std::ostringstream o;
    for (const auto& in : c.inputs) {
        int v = steps[0].at(in);
        o << "V_" << lower(in) << " " << node(ctx, in) << " 0 pwl(0 " << sp(v * vdd);
        for (size_t st = 1; st < steps.size(); ++st) {
            auto it = steps[st].find(in);
            if (it == steps[st].end()) continue;
            double t0 = st * c.prep_ns * kNs;
            double r = st + 1 == steps.size() ? ramp_s(j, slew_ns) : ramp_s(j, j.slews_ns.front());
            o << " " << sp(t0) << " " << sp(v * vdd) << " " << sp(t0 + r) << " " << sp(it->second * vdd);
            v = it->second;
        }
        o << ")\n";
    }
    return o.str();
}

// Each output's level at the start of the measured edge (qa<k>) and at the window end (qb<k>).
std::string level_measures(const Context& ctx, double tl, double te) {
    const Cell& c = ctx.job->cell;
    std::ostringstream o;
    for (size_t oi = 0; oi < c.outputs.size(); ++oi) {
        const std::string ov = "v(" + node(ctx, c.outputs[oi]) + ")";
        o << ".meas tran m_qa" << oi << " find " << ov << " at=" << sp(tl) << "\n";
        o << ".meas tran m_qb" << oi << " find " << ov << " at=" << sp(te) << "\n";
    }
    return o.str();
}

}  // namespace

Deck edge_deck(const Context& ctx, int ai, int ei, int si, int li, const std::string& dir) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    const Edge& e = c.arcs.at(ai).edges.at(ei);
    const double vdd = ctx.corner->vdd, slew = j.slews_ns.at(si), load = j.loads_pf.at(li);
    const double tl = t_last(ctx, e.steps), te = t_end(ctx, e.steps, slew);
    const double vd = vdd * j.delay_pct / 100.0, vlo = vdd * j.slew_lower_pct / 100.0,
                 vhi = vdd * j.slew_upper_pct / 100.0;
    const std::string dirn = e.output_rises ? "rise" : "fall";
    const std::string irise = e.related_rises ? "rise=1" : "fall=1";
    const std::string what = e.related + "->" + e.output + " " + dirn;

    Deck d;
    d.kind = DeckKind::Edge;
    d.dir = dir;
    d.arc = ai;
    d.edge = ei;
    d.slew = si;
    d.load = li;
    d.title = ctx.corner->name + " " + c.name + " " + what + " at slew " + std::to_string(si) + ", load " +
              std::to_string(li);
    std::ostringstream o;
    o << header(ctx, what) << "* from " << e.where << "; steps every " << c.prep_ns << " ns; measured edge at "
      << sp(tl) << " s; window to " << sp(te) << " s\n";
    o << "* point slew " << slew << " ns (index " << si << "), load " << load << " pF (index " << li << ")\n";
    o << "* outputs not under measurement carry " << sp(other_load_pf(j)) << " pF\n";
    o << "Vs s 0 " << sp(vdd) << "\n";
    o << input_sources(ctx, e.steps, slew);
    o << instance(ctx, "0", [&](const std::string& p) { return node(ctx, p); });
    for (const auto& out : c.outputs)
        o << "Cl_" << lower(out) << " " << node(ctx, out) << " 0 "
          << sp((out == e.output ? load : other_load_pf(j)) * 1e-12) << "\n";
    const std::string in = "v(" + node(ctx, e.related) + ")", out = "v(" + node(ctx, e.output) + ")";
    const std::string td = " td=" + sp(tl);
    // The Liberty figures: delay and transition at the output's last crossings in its direction
    // (the edge after which it stays); d1, the delay to the first crossing, and the first and
    // last crossing of each threshold (x<k>f, x<k>l) tell a glitching output.
    o << ".meas tran m_d trig " << in << " val=" << sp(vd) << td << " " << irise << " targ " << out << " val=" << sp(vd)
      << td << " " << dirn << "=LAST\n";
    o << ".meas tran m_d1 trig " << in << " val=" << sp(vd) << td << " " << irise << " targ " << out << " val=" << sp(vd)
      << td << " " << dirn << "=1\n";
    const double from = e.output_rises ? vlo : vhi, to = e.output_rises ? vhi : vlo;
    o << ".meas tran m_t trig " << out << " val=" << sp(from) << td << " " << dirn << "=LAST targ " << out
      << " val=" << sp(to) << td << " " << dirn << "=LAST\n";
    const double levels[kThresholds] = {vlo, vd, vhi};
    for (int k = 0; k < kThresholds; ++k) {
        o << ".meas tran m_x" << k << "f when " << out << "=" << sp(levels[k]) << td << " " << dirn << "=1\n";
        o << ".meas tran m_x" << k << "l when " << out << "=" << sp(levels[k]) << td << " " << dirn << "=LAST\n";
    }
    o << ".meas tran m_e integ i(Vs) from=" << sp(tl) << " to=" << sp(te) << "\n";
    o << ".meas tran m_c integ i(V_" << lower(e.related) << ") from=" << sp(tl) << " to=" << sp(te) << "\n";
    o << level_measures(ctx, tl, te);
    // The run goes a little past the window end so that `find ... at=` the end is inside it.
    o << ".tran " << sp(kStepS) << " " << sp(te + kTailS) << " 0 " << sp(kStepS) << "\n.end\n";
    d.text = o.str();
    return d;
}

// One point of a pin-capacitance edge that is no arc edge, measuring the charge into the pin and
// the supply energy. An edge that switches no output runs at every table slew (its energy may be
// the pin's internal power at any of them); one that switches an output only at the capacitance
// slew. Outputs carry the fixed other-output load, except that an output the edge switches
// carries the capacitance load, as an arc deck would have it at capacitance_at.
Deck cap_deck(const Context& ctx, int ci, int si, const std::string& dir) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    const double vdd = ctx.corner->vdd;
    const CapEdge& e = c.cap_edges.at(ci);
    const double slew = j.slews_ns.at(si);
    const double tl = t_last(ctx, e.steps), te = t_end(ctx, e.steps, slew);
    Deck d;
    d.kind = DeckKind::Cap;
    d.dir = dir;
    d.cap = ci;
    d.slew = si;
    const std::string what = "pin capacitance and input energy";
    d.title = ctx.corner->name + " " + c.name + " " + what + ", cap edge " + std::to_string(ci) + " at slew " +
              std::to_string(si);
    std::ostringstream o;
    o << header(ctx, what);
    o << "* " << e.where << ": " << e.pin << (e.rises ? " rise" : " fall") << ", switches "
      << (e.switches.empty() ? "no output" : e.switches) << "; slew " << slew << " ns; measured edge at " << sp(tl)
      << " s; window to " << sp(te) << " s\n";
    o << "Vs s 0 " << sp(vdd) << "\n";
    o << input_sources(ctx, e.steps, slew);
    o << instance(ctx, "0", [&](const std::string& p) { return node(ctx, p); });
    for (const auto& out : c.outputs)
        o << "Cl_" << lower(out) << " " << node(ctx, out) << " 0 "
          << sp((out == e.switches ? j.loads_pf.at(c.cap_load_index) : other_load_pf(j)) * 1e-12) << "\n";
    o << ".meas tran m_c integ i(V_" << lower(e.pin) << ") from=" << sp(tl) << " to=" << sp(te) << "\n";
    o << ".meas tran m_e integ i(Vs) from=" << sp(tl) << " to=" << sp(te) << "\n";
    o << level_measures(ctx, tl, te);
    // The run goes a little past the window end so that `find ... at=` the end is inside it.
    o << ".tran " << sp(kStepS) << " " << sp(te + kTailS) << " 0 " << sp(kStepS) << "\n.end\n";
    d.text = o.str();
    return d;
}

namespace {

// Sources of a leakage instance: every pg pin and every input has its own, so the currents into
// all pins can be summed (KCL) and weighed by their voltage (power).
struct LeakSource {
    std::string name, pin;
    double volts;
};

std::vector<LeakSource> leak_sources(const Context& ctx, int k) {
    const Cell& c = ctx.job->cell;
    const Leak& st = c.leaks.at(k);
    const double vdd = ctx.corner->vdd;
    std::vector<LeakSource> v;
    for (const auto& p : ctx.net_pins) {
        std::string name = "V" + std::to_string(k) + "_" + lower(p);
        if (c.pg_pin(p)) v.push_back({name, p, c.is_high_rail(p) ? vdd : 0.0});
        else if (c.is_input(p)) v.push_back({name, p, st.values.at(p) * vdd});
    }
    return v;
}

std::string leak_node(int k, const std::string& pin) { return "n" + std::to_string(k) + "_" + lower(pin); }

const char* kSetupFile = "setup.txt";

}  // namespace

// Set-up transient: every leakage state's instance follows its steps from a DC start whose
// inputs force its state; at the end every node of every instance is written (wrdata) and
// becomes a nodeset of the leakage solves. An output nodeset alone cannot choose the state of
// a latch whose outputs are buffered, and a DC sweep along the steps was seen to fall to the
// metastable point of a latch; nodesets on every node near the held state do not.
Deck leak_setup_deck(const Context& ctx, const std::string& dir) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    size_t n = 1;
    for (const auto& l : c.leaks) n = std::max(n, l.steps.size());
    const double t_end = (n - 1) * c.prep_ns * kNs + ramp_s(j, j.slews_ns.front()) + c.settle_ns * kNs;
    Deck d;
    d.kind = DeckKind::LeakSetup;
    d.dir = dir;
    d.title = ctx.corner->name + " " + c.name + " leakage set-up";
    std::ostringstream o;
    o << header(ctx, "leakage set-up transient");
    o << ".options interp\n";
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        const int K = static_cast<int>(k);
        const Leak& st = c.leaks[k];
        o << "* state " << k << " (" << st.where << ")\n";
        for (const auto& s : leak_sources(ctx, K)) {
            if (c.pg_pin(s.pin)) {
                o << s.name << " " << leak_node(K, s.pin) << " 0 " << sp(s.volts) << "\n";
                continue;
            }
            int v = st.steps[0].at(s.pin);
            o << s.name << " " << leak_node(K, s.pin) << " 0 pwl(0 " << sp(v * ctx.corner->vdd);
            for (size_t i = 1; i < st.steps.size(); ++i) {
                auto it = st.steps[i].find(s.pin);
                if (it == st.steps[i].end()) continue;
                double t0 = i * c.prep_ns * kNs;
                o << " " << sp(t0) << " " << sp(v * ctx.corner->vdd) << " " << sp(t0 + ramp_s(j, j.slews_ns.front()))
                  << " " << sp(it->second * ctx.corner->vdd);
                v = it->second;
            }
            o << ")\n";
        }
        o << instance(ctx, std::to_string(K), [&](const std::string& p) { return leak_node(K, p); });
    }
    o << ".control\nset wr_vecnames\nset wr_singlescale\ntran " << sp(t_end / 20) << " " << sp(t_end)
      << "\nwrdata " << kSetupFile << " all\n.endc\n.end\n";
    d.text = o.str();
    return d;
}

std::vector<std::vector<std::pair<std::string, double>>> parse_leak_setup(const Context& ctx, const Deck& d) {
    const Cell& c = ctx.job->cell;
    const std::string file = d.dir + "/" + kSetupFile;
    std::istringstream in(read_text(file));
    std::string line, last;
    std::getline(in, line);
    std::vector<std::string> names = split_ws(line);
    while (std::getline(in, line))
        if (!trim(line).empty()) last = line;
    std::vector<std::string> vals = split_ws(last);
    if (names.empty() || vals.size() != names.size())
        fail(file + ": no table of node values (" + d.title + "; deck " + d.dir + "/deck.sp)");
    std::vector<std::vector<std::pair<std::string, double>>> out(c.leaks.size());
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        const std::string inst = "x" + std::to_string(k) + ".";
        for (size_t i = 0; i < names.size(); ++i) {
            const std::string nm = lower(names[i]);
            double v;
            if (!to_double(vals[i], v)) fail(file + ": bad value '" + vals[i] + "' for " + names[i]);
            bool internal = starts_with(nm, inst) && nm.find("#branch") == std::string::npos;
            bool output = false;
            for (const auto& o : c.outputs) output = output || nm == leak_node(static_cast<int>(k), o);
            if (internal || output) out[k].push_back({nm, v});
            if (output) {
                std::string o = nm.substr(nm.find('_') + 1);
                for (const auto& op : c.outputs)
                    if (lower(op) == o && std::fabs(v - c.leaks[k].values.at(op) * ctx.corner->vdd) > 0.05 * ctx.corner->vdd)
                        fail(ctx.job->path + ": " + c.leaks[k].where + ": " + d.title + ": the set-up steps end with " + op +
                             " = " + sp(v) + " V, not the state's level (deck " + d.dir + "/deck.sp)");
            }
        }
    }
    return out;
}

Deck leak_deck(const Context& ctx, int set, const std::string& dir,
               const std::vector<std::vector<std::pair<std::string, double>>>& nodesets) {
    const Cell& c = ctx.job->cell;
    Deck d;
    d.kind = DeckKind::Leak;
    d.dir = dir;
    d.set = set;
    d.title = ctx.corner->name + " " + c.name + " leakage (" + kLeakSets[set].name + " tolerances)";
    std::ostringstream o, ctl;
    o << header(ctx, std::string("leakage states, ") + kLeakSets[set].name + " tolerances");
    o << ".options " << kLeakSets[set].options << "\n";
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        const int K = static_cast<int>(k);
        const Leak& st = c.leaks[k];
        o << "* state " << k << " (" << st.where << ")";
        for (const auto& v : st.values) o << " " << v.first << "=" << v.second;
        o << "\n";
        auto src = leak_sources(ctx, K);
        for (const auto& s : src) o << s.name << " " << leak_node(K, s.pin) << " 0 " << sp(s.volts) << "\n";
        o << instance(ctx, std::to_string(K), [&](const std::string& p) { return leak_node(K, p); });
        // Every node of the instance, outputs included, starts at the set-up transient's end.
        for (const auto& ns : nodesets.at(k)) o << ".nodeset v(" << ns.first << ")=" << sp(ns.second) << "\n";
        for (size_t i = 0; i < src.size(); ++i)  // li: current into the pin
            ctl << "let li" << K << "_" << i << " = -i(" << lower(src[i].name) << ")\nprint li" << K << "_" << i << "\n";
        for (const auto& out : c.outputs)
            ctl << "let lv" << K << "_" << lower(out) << " = v(" << leak_node(K, out) << ")\nprint lv" << K << "_"
                << lower(out) << "\n";
    }
    o << ".control\nop\n" << ctl.str() << ".endc\n.end\n";
    d.text = o.str();
    return d;
}

namespace {

std::map<std::string, double> read_measures(const std::string& log) {
    std::map<std::string, double> m;
    std::istringstream in(read_text(log));
    std::string line;
    static const std::regex re(R"(^\s*(?:[A-Za-z]+[0-9]*\.)?([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(\s|$))");
    std::smatch mm;
    while (std::getline(in, line)) {
        if (std::regex_search(line, mm, re)) {
            double v;
            if (to_double(mm[2].str(), v)) m[lower(mm[1].str())] = v;
        }
    }
    return m;
}

// Arc edges driven by the same stimulus (related pin and steps) as edge (ai, ei): the outputs
// one input event switches together, e.g. Q and Q_N of a latch.
std::vector<const Edge*> siblings(const Cell& c, const Edge& e) {
    std::vector<const Edge*> v;
    for (const auto& a : c.arcs)
        for (const auto& x : a.edges)
            if (x.related == e.related && x.steps == e.steps) v.push_back(&x);
    return v;
}

}  // namespace

std::vector<Deck> plan_decks(const Context& ctx, const std::string& base) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    std::vector<Deck> decks;
    // The set-up transient first: the leakage solves wait for it.
    decks.push_back(leak_setup_deck(ctx, base + "/leakage_setup"));
    for (size_t a = 0; a < c.arcs.size(); ++a)
        for (size_t e = 0; e < c.arcs[a].edges.size(); ++e) {
            const Edge& ed = c.arcs[a].edges[e];
            const std::string dir = base + "/" + ed.related + "_" + ed.output + (ed.output_rises ? "_rise" : "_fall");
            for (size_t i = 0; i < j.slews_ns.size(); ++i)
                for (size_t l = 0; l < j.loads_pf.size(); ++l)
                    decks.push_back(edge_deck(ctx, static_cast<int>(a), static_cast<int>(e), static_cast<int>(i),
                                              static_cast<int>(l),
                                              dir + "/s" + std::to_string(i) + "_l" + std::to_string(l)));
        }
    for (size_t i = 0; i < c.cap_edges.size(); ++i) {
        const CapEdge& ce = c.cap_edges[i];
        if (arc_edge_of(c, ce)) continue;  // the arc edge's deck holds its charge
        for (size_t si = 0; si < j.slews_ns.size(); ++si)
            if (ce.switches.empty() || static_cast<int>(si) == c.cap_slew_index)
                decks.push_back(cap_deck(ctx, static_cast<int>(i), static_cast<int>(si),
                                         base + "/caps/e" + std::to_string(i) + "_s" + std::to_string(si)));
    }
    return decks;
}

void parse_deck(const Context& ctx, const Deck& d, CellResult& res) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    const double vdd = ctx.corner->vdd;
    const std::string log = d.dir + "/ngspice.log";
    auto m = read_measures(log);
    auto get = [&](const std::string& name) {
        auto it = m.find(name);
        if (it == m.end())
            fail(log + ": measurement '" + name + "' missing or failed (" + d.title + "; deck " + d.dir + "/deck.sp)");
        return it->second;
    };
    auto where = [&](const std::string& w) { return j.path + ": " + w + ": " + d.title + ": "; };

    if (d.kind == DeckKind::LeakSetup) return;  // read by parse_leak_setup
    if (d.kind == DeckKind::Leak) {
        LeakSolve& ls = res.leak[d.set];
        for (size_t k = 0; k < c.leaks.size(); ++k) {
            for (const auto& out : c.outputs) {
                double v = get("lv" + std::to_string(k) + "_" + lower(out));
                if (std::fabs(v - c.leaks[k].values.at(out) * vdd) > 0.05 * vdd)
                    fail(where(c.leaks[k].where) + "state not held: " + out + " = " + sp(v) + " V (deck " + d.dir +
                         "/deck.sp)");
            }
            auto src = leak_sources(ctx, static_cast<int>(k));
            double p = 0, sup = 0, sum = 0, abs_sum = 0;
            for (size_t i = 0; i < src.size(); ++i) {
                double cur = get("li" + std::to_string(k) + "_" + std::to_string(i));  // into the pin
                p += src[i].volts * cur;
                const PgPin* g = c.pg_pin(src[i].pin);
                if (g && c.is_high_rail(src[i].pin)) sup += vdd * cur;
                sum += cur;
                abs_sum += std::fabs(cur);
            }
            ls.power_nw.push_back(p * 1e9);
            ls.supply_nw.push_back(sup * 1e9);
            ls.kcl_a.push_back(sum);
            ls.through_a.push_back(abs_sum / 2);
        }
        return;
    }

    if (d.kind == DeckKind::Cap) {
        auto rail = [&](double v) { return std::fabs(v) <= 0.02 * vdd || std::fabs(v - vdd) <= 0.02 * vdd; };
        const int ci = d.cap, si = d.slew;
        const CapEdge& e = c.cap_edges.at(ci);
        const std::string at = "slew index " + std::to_string(si);
        for (size_t oi = 0; oi < c.outputs.size(); ++oi) {
            double qa = get("m_qa" + std::to_string(oi)), qb = get("m_qb" + std::to_string(oi));
            const bool moved = std::fabs(qb - qa) > 0.02 * vdd;
            if (e.switches.empty() && (!rail(qa) || moved))
                fail(where(e.where) + "output " + c.outputs[oi] + " should stay at a rail across this edge (" + sp(qa) +
                     " V before, " + sp(qb) + " V after, " + at + "; deck " + d.dir + "/deck.sp)");
            if (!e.switches.empty() && (!rail(qa) || !rail(qb) || (c.outputs[oi] == e.switches && !moved)))
                fail(where(e.where) + "output " + c.outputs[oi] + " should " +
                     (c.outputs[oi] == e.switches ? "go from one rail to the other" : "be at a rail") +
                     " across this edge (" + sp(qa) + " V before, " + sp(qb) + " V after, " + at + "; deck " + d.dir +
                     "/deck.sp)");
        }
        if (e.switches.empty()) {
            auto& en = res.edge_energy_pj[ci];
            en.resize(j.slews_ns.size(), std::nan(""));  // a slew left out stays NaN
            en[si] = -get("m_e") * vdd * 1e12;              // supply, pJ
        }
        if (si == c.cap_slew_index) {
            double sign = e.rises ? -1.0 : 1.0;  // the source current is negative while it charges the pin
            res.edge_cap_pf[ci] = sign * get("m_c") / vdd * 1e12;
        }
        return;
    }
    const Edge& e = c.arcs.at(d.arc).edges.at(d.edge);
    const size_t ns = j.slews_ns.size(), nl = j.loads_pf.size();
    const size_t i = static_cast<size_t>(d.slew), l = static_cast<size_t>(d.load);
    auto found = res.edges.find(edge_key(e.related, e.output, e.output_rises));
    if (found == res.edges.end()) {
        EdgeResult r;
        r.delay_ns.assign(ns, std::vector<double>(nl, std::nan("")));
        r.transition_ns = r.energy_pj = r.pin_cap_pf = r.delay_ns;
        r.cross.assign(ns, std::vector<Crossings>(nl));
        found = res.edges.emplace(edge_key(e.related, e.output, e.output_rises), r).first;
    }
    EdgeResult& r = found->second;
    const double v0 = e.output_rises ? 0 : vdd, v1 = e.output_rises ? vdd : 0;
    const double rel_sign = e.related_rises ? -1.0 : 1.0;
    const auto sib = siblings(c, e);
    size_t out_index = 0;
    while (c.outputs[out_index] != e.output) ++out_index;
    const std::string pt = " at point " + std::to_string(i) + "," + std::to_string(l);
    double qa = get("m_qa" + std::to_string(out_index)), qb = get("m_qb" + std::to_string(out_index));
    if (std::fabs(qa - v0) > 0.02 * vdd)
        fail(where(e.where) + "output not at its start level before the measured edge (" + sp(qa) + " V" + pt +
             "); check the steps or raise cell.prep_ns (characterization.prep_ns) (deck " + d.dir + "/deck.sp)");
    if (std::fabs(qb - v1) > 0.02 * vdd)
        fail(where(e.where) + "output not settled at the window end (" + sp(qb) + " V" + pt +
             "); raise cell.settle_ns (characterization.settle_ns of the cell's definition) (deck " + d.dir +
             "/deck.sp)");
    r.delay_ns[i][l] = get("m_d") * 1e9;
    r.transition_ns[i][l] = get("m_t") * 1e9;
    Crossings& x = r.cross[i][l];
    for (int k = 0; k < kThresholds; ++k) {
        x.first[k] = get("m_x" + std::to_string(k) + "f");
        x.last[k] = get("m_x" + std::to_string(k) + "l");
    }
    x.first_delay_ns = get("m_d1") * 1e9;
    // Internal energy: supply energy over the window, minus C*V^2 for every output that rises in
    // this event (the charge of its load: switching power, counted by the power tool), shared
    // equally by the outputs the event switches (each has its own group).
    double e_pj = -get("m_e") * vdd * 1e12;
    for (const Edge* s : sib)
        if (s->output_rises) e_pj -= (s->output == e.output ? j.loads_pf[l] : other_load_pf(j)) * vdd * vdd;
    r.energy_pj[i][l] = e_pj / static_cast<double>(sib.size());
    r.pin_cap_pf[i][l] = rel_sign * get("m_c") / vdd * 1e12;
}

void check_complete(const Context& ctx, const CellResult& res) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    for (const auto& a : c.arcs)
        for (const auto& e : a.edges) {
            auto it = res.edges.find(edge_key(e.related, e.output, e.output_rises));
            for (size_t i = 0; i < j.slews_ns.size(); ++i)
                for (size_t l = 0; l < j.loads_pf.size(); ++l)
                    if (it == res.edges.end() || std::isnan(it->second.delay_ns[i][l]))
                        fail(j.path + ": " + e.where + ": no deck measured point " + std::to_string(i) + "," +
                             std::to_string(l));
        }
}

const Edge* arc_edge_of(const Cell& c, const CapEdge& ce) {
    if (ce.switches.empty()) return nullptr;
    for (const auto& a : c.arcs)
        for (const auto& e : a.edges)
            if (e.related == ce.pin && e.output == ce.switches && e.related_rises == ce.rises && e.steps == ce.steps)
                return &e;
    return nullptr;
}

void pick_worst_caps(const Context& ctx, CellResult& res) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    for (size_t i = 0; i < c.cap_edges.size(); ++i) {
        const Edge* e = arc_edge_of(c, c.cap_edges[i]);
        if (!e) continue;
        // Its arc edge's deck holds the pin charge, at the capacitance point of the table.
        const Table& t = res.edges.at(edge_key(e->related, e->output, e->output_rises)).pin_cap_pf;
        res.edge_cap_pf[static_cast<int>(i)] = t.at(c.cap_slew_index).at(c.cap_load_index);
    }
    // Per pin and direction the worst state's edge (the first of equals, in job order).
    for (size_t i = 0; i < c.cap_edges.size(); ++i) {
        const CapEdge& ce = c.cap_edges[i];
        auto m = res.edge_cap_pf.find(static_cast<int>(i));
        if (m == res.edge_cap_pf.end()) fail(j.path + ": " + ce.where + ": no capacitance measured");
        const std::string key = cap_key(ce.pin, ce.rises);
        auto w = res.cap_pf.find(key);
        if (w != res.cap_pf.end() && m->second <= w->second) continue;
        res.cap_pf[key] = m->second;
        res.cap_worst[key] = static_cast<int>(i);
    }
}

void pick_input_energy(const Context& ctx, CellResult& res) {
    const Job& j = *ctx.job;
    const Cell& c = j.cell;
    // A hidden toggle (one the outputs do not show) is what the power tool adds on top of the
    // output arcs; per slew the largest of them, as the capacitance takes the worst state.
    for (size_t i = 0; i < c.cap_edges.size(); ++i) {
        const CapEdge& ce = c.cap_edges[i];
        if (!ce.switches.empty()) continue;
        auto m = res.edge_energy_pj.find(static_cast<int>(i));
        if (m == res.edge_energy_pj.end() ||
            std::any_of(m->second.begin(), m->second.end(), [](double v) { return std::isnan(v); }))
            fail(j.path + ": " + ce.where + ": no input energy measured at every slew");
        const std::string key = cap_key(ce.pin, ce.rises);
        auto& best = res.input_energy_pj[key];
        auto& from = res.input_energy_edge[key];
        if (best.empty()) {
            best = m->second;
            from.assign(best.size(), static_cast<int>(i));
            continue;
        }
        for (size_t s = 0; s < best.size(); ++s)
            if (m->second[s] > best[s]) {  // the first of equals stays
                best[s] = m->second[s];
                from[s] = static_cast<int>(i);
            }
    }
}

double leak_written_nw(const Job& job, double power_nw) {
    return std::max(power_nw, job.leakage_resolution_nw);
}

void check_leakage(const Job& j, const Corner& corner, const LeakSolve (&leak)[2], const std::string (&deck)[2],
                   const LeakLimits& lim) {
    const Cell& c = j.cell;
    for (int s = 0; s < 2; ++s) {
        if (leak[s].power_nw.size() != c.leaks.size() || leak[s].kcl_a.size() != c.leaks.size() ||
            leak[s].through_a.size() != c.leaks.size())
            fail(j.path + ": cell.leaks: " + std::to_string(c.leaks.size()) + " states, but the " + kLeakSets[s].name +
                 " solve (deck " + deck[s] + ") has " + std::to_string(leak[s].power_nw.size()));
        for (size_t k = 0; k < c.leaks.size(); ++k) {
            double limit = lim.kcl_rel * leak[s].through_a[k] + lim.kcl_abs_a;
            if (std::fabs(leak[s].kcl_a[k]) > limit)
                fail(j.path + ": " + c.leaks[k].where + ": KCL fails at the leakage solution of " + corner.name +
                     ": sum of the currents into the pins " + sp(leak[s].kcl_a[k]) + " A > limit " + sp(limit) +
                     " A (deck " + deck[s] + ")");
        }
    }
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        double a = leak[0].power_nw[k], b = leak[1].power_nw[k];
        double limit = std::max(lim.agree_rel * std::fabs(b), lim.agree_abs_nw);
        if (std::fabs(a - b) > limit)
            fail(j.path + ": " + c.leaks[k].where + ": leakage solves disagree at " + corner.name + ": " + sp(a) +
                 " nW (" + kLeakSets[0].name + ", deck " + deck[0] + ") vs " + sp(b) + " nW (" + kLeakSets[1].name +
                 ", deck " + deck[1] + "), limit " + sp(limit) + " nW");
    }
    // Last, with both solves in agreement: neither may deliver power beyond the resolution.
    for (int s = 0; s < 2; ++s)
        for (size_t k = 0; k < c.leaks.size(); ++k)
            if (!(leak[s].power_nw[k] >= -j.leakage_resolution_nw))  // NaN fails too
                fail(j.path + ": " + c.leaks[k].where + ": the leakage solve of " + corner.name + " gives " +
                     sp(leak[s].power_nw[k]) + " nW: a cell cannot deliver power in a DC state (resolution " +
                     sp(j.leakage_resolution_nw) + " nW; deck " + deck[s] + ")");
}

}  // namespace yc

#include "decks.hpp"

#include <cmath>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include "util.hpp"

namespace yc {

std::string edge_key(const std::string& related, const std::string& output, bool rise) {
    return related + ">" + output + (rise ? "+" : "-");
}

namespace {

constexpr double kNs = 1e-9;
// Largest time step: 2 ps kept every delay and slew within ~0.2% of a 1 ps / reltol 1e-5 run
// of the same deck (measured), at about a third of its run time.
constexpr double kStepS = 2e-12;

std::string node(const Context& ctx, int k, const std::string& pin) {
    const CharCell& c = *ctx.cell;
    std::string p = lower(pin);
    if (c.is_input(pin)) return "i" + std::to_string(k) + "_" + p;
    if (c.is_output(pin)) return "o" + std::to_string(k) + "_" + p;
    if (c.is_supply(pin)) return "s" + std::to_string(k);
    return "0";  // primary ground and pwell
}

std::string header(const Context& ctx, const std::string& what) {
    std::ostringstream o;
    o << "* yokechar: " << ctx.cell->name << " " << what << " at " << ctx.corner->name << "\n"
      << "* netlist under test: " << ctx.netlist << "\n"
      << ".lib " << ctx.pdk_root << "/sky130A/libs.tech/combined/sky130.lib.spice " << ctx.corner->model << "\n"
      << ".include " << ctx.netlist << "\n"
      << ".temp " << sp(ctx.corner->temp_c) << "\n";
    return o.str();
}

std::string instance(const Context& ctx, int k) {
    std::ostringstream o;
    o << "X" << k;
    for (const auto& p : ctx.net_pins) o << " " << node(ctx, k, p);
    o << " " << ctx.cell->name << "\n";
    return o.str();
}

// Full 0-100% ramp time that gives the table's lower-upper threshold slew.
double ramp_s(const Spec& s, double slew_ns) {
    return slew_ns * kNs / ((s.slew_upper_pct - s.slew_lower_pct) / 100.0);
}

struct Timeline {
    double t_last = 0;  // start of the measured ramp
    double t_end = 0;   // window end
};

Timeline timeline(const Context& ctx, const ArcEdge& e) {
    Timeline t;
    t.t_last = (e.steps.size() - 1) * ctx.cell->prep_ns * kNs;
    t.t_end = t.t_last + ramp_s(*ctx.spec, ctx.spec->slews_ns.back()) + ctx.cell->settle_ns * kNs;
    return t;
}

std::string fmt_name(const char* kind, size_t i, size_t j) {
    return std::string(kind) + std::to_string(i) + "_" + std::to_string(j);
}

}  // namespace

Deck edge_deck(const Context& ctx, int edge_index, const std::string& dir) {
    const Spec& s = *ctx.spec;
    const CharCell& c = *ctx.cell;
    const ArcEdge& e = c.edges.at(edge_index);
    const double vdd = ctx.corner->vdd;
    const Timeline tl = timeline(ctx, e);
    const double prep_ramp = ramp_s(s, s.slews_ns.front());
    const double vd = vdd * s.delay_pct / 100.0, vlo = vdd * s.slew_lower_pct / 100.0,
                 vhi = vdd * s.slew_upper_pct / 100.0;
    const bool rel_rise = e.related_rises();
    const std::string orise = e.output_rises ? "rise=1" : "fall=1";
    const std::string irise = rel_rise ? "rise=1" : "fall=1";

    Deck d;
    d.dir = dir;
    d.edge = edge_index;
    d.title = ctx.corner->name + " " + c.name + " " + e.related + "->" + e.output + (e.output_rises ? " rise" : " fall");
    std::ostringstream o;
    o << header(ctx, e.related + "->" + e.output + (e.output_rises ? " rise" : " fall"));
    o << "* steps every " << c.prep_ns << " ns; measured edge at " << sp(tl.t_last) << " s; window to "
      << sp(tl.t_end) << " s\n";
    int k = 0;
    for (size_t i = 0; i < s.slews_ns.size(); ++i) {
        for (size_t j = 0; j < s.loads_pf.size(); ++j, ++k) {
            o << "* point slew " << s.slews_ns[i] << " ns, load " << s.loads_pf[j] << " pF\n";
            o << "Vs" << k << " s" << k << " 0 " << sp(vdd) << "\n";
            for (const auto& in : c.inputs) {
                int v = e.steps[0].at(in);
                o << "V" << k << "_" << lower(in) << " " << node(ctx, k, in) << " 0 pwl(0 " << sp(v * vdd);
                for (size_t st = 1; st < e.steps.size(); ++st) {
                    auto it = e.steps[st].find(in);
                    if (it == e.steps[st].end()) continue;
                    double t0 = st * c.prep_ns * kNs;
                    bool measured = st + 1 == e.steps.size();
                    double r = measured ? ramp_s(s, s.slews_ns[i]) : prep_ramp;
                    o << " " << sp(t0) << " " << sp(v * vdd) << " " << sp(t0 + r) << " " << sp(it->second * vdd);
                    v = it->second;
                }
                o << ")\n";
            }
            o << instance(ctx, k);
            o << "Cl" << k << " " << node(ctx, k, e.output) << " 0 " << sp(s.loads_pf[j] * 1e-12) << "\n";
            const std::string in = "v(" + node(ctx, k, e.related) + ")", out = "v(" + node(ctx, k, e.output) + ")";
            const std::string td = " td=" + sp(tl.t_last);
            o << ".meas tran " << fmt_name("d", i, j) << " trig " << in << " val=" << sp(vd) << td << " " << irise
              << " targ " << out << " val=" << sp(vd) << td << " " << orise << "\n";
            if (e.output_rises)
                o << ".meas tran " << fmt_name("t", i, j) << " trig " << out << " val=" << sp(vlo) << td
                  << " rise=1 targ " << out << " val=" << sp(vhi) << td << " rise=1\n";
            else
                o << ".meas tran " << fmt_name("t", i, j) << " trig " << out << " val=" << sp(vhi) << td
                  << " fall=1 targ " << out << " val=" << sp(vlo) << td << " fall=1\n";
            o << ".meas tran " << fmt_name("e", i, j) << " integ i(Vs" << k << ") from=" << sp(tl.t_last)
              << " to=" << sp(tl.t_end) << "\n";
            o << ".meas tran " << fmt_name("c", i, j) << " integ i(V" << k << "_" << lower(e.related)
              << ") from=" << sp(tl.t_last) << " to=" << sp(tl.t_end) << "\n";
            o << ".meas tran " << fmt_name("qa", i, j) << " find " << out << " at=" << sp(tl.t_last) << "\n";
            o << ".meas tran " << fmt_name("qb", i, j) << " find " << out << " at=" << sp(tl.t_end) << "\n";
        }
    }
    o << ".tran " << sp(kStepS) << " " << sp(tl.t_end) << " 0 " << sp(kStepS) << "\n.end\n";
    d.text = o.str();
    return d;
}

Deck leak_deck(const Context& ctx, const std::string& dir) {
    const CharCell& c = *ctx.cell;
    const double vdd = ctx.corner->vdd;
    Deck d;
    d.dir = dir;
    d.title = ctx.corner->name + " " + c.name + " leakage";
    std::ostringstream o;
    o << header(ctx, "leakage states");
    std::ostringstream ctl;
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        const auto& st = c.leaks[k];
        o << "* state";
        for (const auto& v : st.values) o << " " << v.first << "=" << v.second;
        o << "\nVs" << k << " s" << k << " 0 " << sp(vdd) << "\n";
        for (const auto& in : c.inputs)
            o << "V" << k << "_" << lower(in) << " " << node(ctx, k, in) << " 0 " << sp(st.values.at(in) * vdd) << "\n";
        o << instance(ctx, k);
        // A held output (a state the inputs do not force) is steered by a nodeset.
        for (const auto& out : c.outputs) {
            auto it = st.values.find(out);
            if (it != st.values.end())
                o << ".nodeset v(" << node(ctx, k, out) << ")=" << sp(it->second * vdd) << "\n";
        }
        ctl << "let lk" << k << " = -i(Vs" << k << ")*" << sp(vdd) << "\nprint lk" << k << "\n";
        for (const auto& out : c.outputs)
            ctl << "let lv" << k << "_" << lower(out) << " = v(" << node(ctx, k, out) << ")\nprint lv" << k << "_"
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
    static const std::regex re(R"(^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9][0-9.]*(?:[eE][-+]?[0-9]+)?)(\s|$))");
    std::smatch mm;
    while (std::getline(in, line)) {
        if (std::regex_search(line, mm, re)) {
            double v;
            if (to_double(mm[2].str(), v)) m[lower(mm[1].str())] = v;
        }
    }
    return m;
}

}  // namespace

void parse_deck(const Context& ctx, const Deck& d, CellResult& res) {
    const Spec& s = *ctx.spec;
    const CharCell& c = *ctx.cell;
    const double vdd = ctx.corner->vdd;
    const std::string log = d.dir + "/ngspice.log";
    auto m = read_measures(log);
    auto get = [&](const std::string& name) {
        auto it = m.find(name);
        if (it == m.end())
            fail(log + ": measurement '" + name + "' missing or failed (" + d.title + "; deck " + d.dir + "/deck.sp)");
        return it->second;
    };
    if (d.edge < 0) {
        res.leak_nw.assign(c.leaks.size(), 0);
        for (size_t k = 0; k < c.leaks.size(); ++k) {
            for (const auto& out : c.outputs) {
                double v = get("lv" + std::to_string(k) + "_" + lower(out));
                auto it = c.leaks[k].values.find(out);
                if (it != c.leaks[k].values.end() && std::fabs(v - it->second * vdd) > 0.05 * vdd)
                    fail_at(c.path, c.leaks[k].line, "leakage state not held at " + ctx.corner->name + ": " + out +
                                                         " = " + sp(v) + " V (log " + log + ")");
            }
            res.leak_nw[k] = get("lk" + std::to_string(k)) * 1e9;
        }
        return;
    }
    const ArcEdge& e = c.edges.at(d.edge);
    const size_t ns = s.slews_ns.size(), nl = s.loads_pf.size();
    EdgeResult r;
    r.delay_ns.assign(ns, std::vector<double>(nl));
    r.transition_ns = r.energy_pj = r.pin_cap_pf = r.delay_ns;
    const double v0 = e.output_rises ? 0 : vdd, v1 = e.output_rises ? vdd : 0;
    const double rel_sign = e.related_rises() ? -1.0 : 1.0;  // source current is negative while charging the pin
    for (size_t i = 0; i < ns; ++i) {
        for (size_t j = 0; j < nl; ++j) {
            double qa = get(fmt_name("qa", i, j)), qb = get(fmt_name("qb", i, j));
            if (std::fabs(qa - v0) > 0.02 * vdd)
                fail_at(c.path, e.line, d.title + ": output not at its start level before the measured edge (" +
                                            sp(qa) + " V at point " + std::to_string(i) + "," + std::to_string(j) +
                                            "); check the steps or raise prep_ns");
            if (std::fabs(qb - v1) > 0.02 * vdd)
                fail_at(c.path, e.line, d.title + ": output not settled at the window end (" + sp(qb) + " V at point " +
                                            std::to_string(i) + "," + std::to_string(j) + "); raise settle_ns");
            r.delay_ns[i][j] = get(fmt_name("d", i, j)) * 1e9;
            r.transition_ns[i][j] = get(fmt_name("t", i, j)) * 1e9;
            // Supply energy in pJ; a rising output also drew C*V^2 for the external load, which
            // is switching power (counted by the power tool), not internal power.
            double supply_pj = -get(fmt_name("e", i, j)) * vdd * 1e12;
            if (e.output_rises) supply_pj -= s.loads_pf[j] * vdd * vdd;
            r.energy_pj[i][j] = supply_pj;
            r.pin_cap_pf[i][j] = rel_sign * get(fmt_name("c", i, j)) / vdd * 1e12;
        }
    }
    res.edges[edge_key(e.related, e.output, e.output_rises)] = r;
}

}  // namespace yc

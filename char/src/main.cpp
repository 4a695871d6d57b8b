// yokechar: characterizes one yokecells cell at one corner with ngspice and writes its Liberty
// cell group (a fragment); `yokechar merge` writes a corner's library from the fragments.
//
//   yokechar --job build/cells/X/char.json --corner NAME --netlist X.pex.spice --layout X.mag
//            --models build/models/sky130_rows.lib.spice --work build/char/NAME/X
//            --out build/char/NAME/X.lib [--threads N] [--ngspice BIN]
//   yokechar merge --corner NAME --out build/lib/LIB.lib --job J1 --fragment F1 [--job J2 --fragment F2 ...]
//   yokechar check-leakage --job J --corner NAME --leakage RUN/leakage.json [limits]
//
// The job is the JSON of `celldef.py charjob CELL`. --threads: ngspice runs at once.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "decks.hpp"
#include "job.hpp"
#include "layout.hpp"
#include "liberty.hpp"
#include "netlist.hpp"
#include "runner.hpp"
#include "util.hpp"

namespace fs = std::filesystem;
using namespace yc;

namespace {

const char* kUsage =
    "usage: yokechar --job CHAR.json --corner NAME --netlist NETLIST --layout FILE.mag|FILE.lef\n"
    "                --models MODELS.lib.spice --out FRAGMENT.lib [--work DIR] [--threads N] [--ngspice BIN]\n"
    "       yokechar merge --corner NAME --out LIBRARY.lib --job J --fragment F [--job J --fragment F ...]\n"
    "       yokechar check-leakage --job J --corner NAME --leakage RUN/leakage.json [--agree-rel X]\n"
    "                [--agree-abs-nw X] [--kcl-rel X] [--kcl-abs-a X]\n";

struct Args {
    bool merge = false, check = false;
    std::string leakage;
    LeakLimits limits = kLeakLimits;
    std::string corner, netlist, layout, out, work = "build/char", models, ngspice = "ngspice";
    std::vector<std::string> jobs, fragments;
    int threads = 1;
};

Args parse_args(int argc, char** argv) {
    Args a;
    int i = 1;
    if (argc > 1 && std::string(argv[1]) == "merge") {
        a.merge = true;
        i = 2;
    } else if (argc > 1 && std::string(argv[1]) == "check-leakage") {
        a.check = true;
        i = 2;
    }
    auto number = [](const std::string& o, const std::string& v) {
        double x;
        if (!to_double(v, x) || x < 0) fail(o + " wants a number >= 0");
        return x;
    };
    for (; i < argc; ++i) {
        std::string o = argv[i];
        if (o == "-h" || o == "--help") {
            std::cout << kUsage;
            std::exit(0);
        }
        if (i + 1 >= argc) fail(o + " needs a value\n" + kUsage);
        std::string v = argv[++i];
        if (o == "--job") a.jobs.push_back(v);
        else if (o == "--fragment") a.fragments.push_back(v);
        else if (o == "--corner") a.corner = v;
        else if (o == "--netlist") a.netlist = v;
        else if (o == "--layout") a.layout = v;
        else if (o == "--out") a.out = v;
        else if (o == "--work") a.work = v;
        else if (o == "--models") a.models = v;
        else if (o == "--ngspice") a.ngspice = v;
        else if (o == "--leakage") a.leakage = v;
        else if (o == "--agree-rel") a.limits.agree_rel = number(o, v);
        else if (o == "--agree-abs-nw") a.limits.agree_abs_nw = number(o, v);
        else if (o == "--kcl-rel") a.limits.kcl_rel = number(o, v);
        else if (o == "--kcl-abs-a") a.limits.kcl_abs_a = number(o, v);
        else if (o == "--threads") {
            double t;
            if (!to_double(v, t) || t < 1 || t != static_cast<int>(t)) fail("--threads wants a positive integer");
            a.threads = static_cast<int>(t);
        } else
            fail("unknown option " + o + "\n" + kUsage);
    }
    if (a.check) {
        if (a.corner.empty() || a.jobs.size() != 1 || a.leakage.empty())
            fail(std::string("check-leakage needs --job, --corner and --leakage\n") + kUsage);
        return a;
    }
    if (a.corner.empty() || a.out.empty() || a.jobs.empty()) fail(std::string("need --corner, --out and --job\n") + kUsage);
    if (a.merge) {
        if (a.fragments.size() != a.jobs.size()) fail("merge: give one --fragment per --job");
    } else {
        if (a.jobs.size() != 1) fail("give one --job (one cell per run)");
        if (a.netlist.empty() || a.layout.empty()) fail(std::string("need --netlist and --layout\n") + kUsage);
        if (a.models.empty()) fail(std::string("need --models (the device library of `make models`)\n") + kUsage);
    }
    return a;
}

std::string absolute(const std::string& p) { return fs::absolute(p).lexically_normal().string(); }

// Every table point of every arc edge: the output's first and last crossing of each threshold
// (ns after the related input's delay-threshold crossing is not known here: times are absolute,
// s) and the delays to the first and last crossing of the delay threshold. `glitch` marks a point
// where a threshold is crossed more than once (the Liberty holds the last crossing).
nlohmann::json crossings_json(const Job& job, const Corner& corner, const CellResult& res) {
    const Cell& c = job.cell;
    nlohmann::json xj;
    xj["cell"] = c.name;
    xj["corner"] = corner.name;
    xj["thresholds_pct"] = {job.slew_lower_pct, job.delay_pct, job.slew_upper_pct};
    xj["tolerance_s"] = kCrossTolS;
    xj["edges"] = nlohmann::json::array();
    for (const auto& a : c.arcs)
        for (const auto& e : a.edges) {
            const EdgeResult& r = res.edges.at(edge_key(e.related, e.output, e.output_rises));
            nlohmann::json je = {{"where", e.where}, {"related", e.related}, {"output", e.output},
                                 {"output_rises", e.output_rises}, {"points", nlohmann::json::array()}};
            int n = 0;
            for (size_t i = 0; i < r.cross.size(); ++i)
                for (size_t l = 0; l < r.cross[i].size(); ++l) {
                    const Crossings& x = r.cross[i][l];
                    const bool g = glitches(x);
                    n += g;
                    je["points"].push_back({{"slew", i}, {"load", l}, {"glitch", g},
                                            {"first_s", std::vector<double>(x.first, x.first + kThresholds)},
                                            {"last_s", std::vector<double>(x.last, x.last + kThresholds)},
                                            {"first_delay_ns", x.first_delay_ns}, {"delay_ns", r.delay_ns[i][l]}});
                }
            je["glitch_points"] = n;
            xj["edges"].push_back(je);
        }
    return xj;
}

nlohmann::json leakage_json(const Job& job, const Corner& corner, const LeakSolve (&leak)[2],
                            const std::string (&deck)[2]) {
    const Cell& c = job.cell;
    nlohmann::json lj;
    lj["cell"] = c.name;
    lj["corner"] = corner.name;
    lj["resolution_nw"] = job.leakage_resolution_nw;
    lj["limits"] = {{"agree_rel", kLeakLimits.agree_rel}, {"agree_abs_nw", kLeakLimits.agree_abs_nw},
                    {"kcl_rel", kLeakLimits.kcl_rel}, {"kcl_abs_a", kLeakLimits.kcl_abs_a}};
    for (int s = 0; s < 2; ++s) {
        auto& js = lj["sets"][kLeakSets[s].name];
        js["options"] = kLeakSets[s].options;
        js["deck"] = deck[s];
        js["states"] = nlohmann::json::array();
        for (size_t k = 0; k < c.leaks.size(); ++k)
            js["states"].push_back({{"when", c.leaks[k].when}, {"values", c.leaks[k].values},
                                    {"power_nw", leak[s].power_nw[k]},
                                    {"written_nw", leak_written_nw(job, leak[s].power_nw[k])},
                                    {"supply_nw", leak[s].supply_nw[k]},
                                    {"kcl_a", leak[s].kcl_a[k]}, {"through_a", leak[s].through_a[k]}});
    }
    return lj;
}

// Every capacitance edge's figure and the one each pin and direction takes (the worst state's).
nlohmann::json caps_json(const Job& job, const Corner& corner, const CellResult& res) {
    const Cell& c = job.cell;
    nlohmann::json cj;
    cj["cell"] = c.name;
    cj["corner"] = corner.name;
    cj["capacitance_at"] = {c.cap_slew_index, c.cap_load_index};
    cj["edges"] = nlohmann::json::array();
    for (size_t i = 0; i < c.cap_edges.size(); ++i) {
        const CapEdge& e = c.cap_edges[i];
        const int k = static_cast<int>(i);
        nlohmann::json steps = nlohmann::json::array();
        for (const auto& st : e.steps) steps.push_back(st);
        nlohmann::json je = {{"where", e.where}, {"pin", e.pin}, {"rises", e.rises}, {"steps", steps},
                             {"cap_pf", res.edge_cap_pf.at(k)},
                             {"worst", res.cap_worst.at(cap_key(e.pin, e.rises)) == k}};
        je["switches"] = e.switches.empty() ? nlohmann::json() : nlohmann::json(e.switches);
        if (res.edge_energy_pj.count(k)) {
            // its own supply energy per slew, and the slews at which it is the pin's input energy
            je["energy_pj"] = res.edge_energy_pj.at(k);
            nlohmann::json taken = nlohmann::json::array();
            const auto& from = res.input_energy_edge.at(cap_key(e.pin, e.rises));
            for (size_t s = 0; s < from.size(); ++s)
                if (from[s] == k) taken.push_back(s);
            je["energy_at"] = taken;
        }
        cj["edges"].push_back(je);
    }
    // Per pin and direction what goes into the Liberty: the worst capacitance and its edge; the
    // input energy per slew and the edge that gives each (absent where every edge switches an output).
    cj["pins"] = nlohmann::json::array();
    for (const auto& in : c.inputs)
        for (bool rises : {true, false}) {
            const std::string key = cap_key(in, rises);
            nlohmann::json jp = {{"pin", in}, {"rises", rises}, {"cap_pf", res.cap_pf.at(key)},
                                 {"cap_edge", res.cap_worst.at(key)}};
            if (res.input_energy_pj.count(key)) {
                jp["energy_pj"] = res.input_energy_pj.at(key);
                jp["energy_edges"] = res.input_energy_edge.at(key);
            }
            cj["pins"].push_back(jp);
        }
    return cj;
}

// Re-runs the leakage checks on a run's leakage.json, with limits given on the command line
// (default: the characterizer's): lets a test put a limit just inside or just past a figure.
int check_leakage_file(const Args& a) {
    Job job = read_job(a.jobs[0]);
    auto it = job.corners.find(a.corner);
    if (it == job.corners.end()) fail(job.path + ": corners: no corner '" + a.corner + "'");
    std::string text = read_text(a.leakage);
    nlohmann::json lj;
    try {
        lj = nlohmann::json::parse(text);
    } catch (const nlohmann::json::exception& e) {
        fail(a.leakage + ": not valid JSON: " + e.what());
    }
    LeakSolve leak[2];
    std::string deck[2];
    try {
        for (int s = 0; s < 2; ++s) {
            const auto& js = lj.at("sets").at(kLeakSets[s].name);
            deck[s] = js.at("deck").get<std::string>();
            for (const auto& st : js.at("states")) {
                leak[s].power_nw.push_back(st.at("power_nw").get<double>());
                leak[s].supply_nw.push_back(st.at("supply_nw").get<double>());
                leak[s].kcl_a.push_back(st.at("kcl_a").get<double>());
                leak[s].through_a.push_back(st.at("through_a").get<double>());
            }
        }
    } catch (const nlohmann::json::exception& e) {
        fail(a.leakage + ": not a yokechar leakage.json: " + e.what());
    }
    check_leakage(job, it->second, leak, deck, a.limits);
    std::cerr << "yokechar: " << a.leakage << ": leakage checks pass\n";
    return 0;
}

int merge(const Args& a) {
    std::vector<Job> jobs;
    for (const auto& j : a.jobs) jobs.push_back(read_job(j));
    std::string text = library_text(jobs, a.fragments, a.corner);
    write_atomic(a.out, text);
    std::cerr << "yokechar: wrote " << a.out << " (" << jobs.size() << " cells)\n";
    return 0;
}

int characterize(const Args& a) {
    auto t_start = std::chrono::steady_clock::now();
    Job job = read_job(a.jobs[0]);
    const Cell& c = job.cell;
    auto it = job.corners.find(a.corner);
    if (it == job.corners.end()) fail(job.path + ": corners: no corner '" + a.corner + "'");
    const Corner& corner = it->second;
    const std::string models = absolute(a.models);
    if (!fs::exists(models)) fail(a.models + ": device library not found (make models)");

    // Netlist pins against the job's ports, and the cell size, before any simulation.
    std::string netlist = absolute(a.netlist);
    std::vector<std::string> pins = subckt_pins(netlist, c.name);
    for (const auto& p : pins)
        if (std::none_of(c.ports.begin(), c.ports.end(), [&](const Port& q) { return q.name == p; }))
            fail(a.netlist + ": subckt pin " + p + " is not a port in " + job.path + " (cell.ports)");
    for (const auto& q : c.ports)
        if (std::find(pins.begin(), pins.end(), q.name) == pins.end())
            fail(a.netlist + ": .subckt " + c.name + " lacks port " + q.name + " of " + job.path + " (cell.ports)");
    CellSize size = read_cell_size(a.layout, c.name);
    if (std::abs(size.height_um - job.row_height_um) > 1e-6)
        fail(a.layout + ": cell height " + sp(size.height_um) + " um differs from row_height_um " +
             sp(job.row_height_um) + " in " + job.path);

    Context ctx{&job, &corner, netlist, pins, models};
    std::string base = absolute(a.work);
    std::vector<Deck> decks = plan_decks(ctx, base);
    int threads = std::min<int>(a.threads, static_cast<int>(decks.size()));
    std::cerr << "yokechar: " << c.name << " at " << corner.name << ": " << decks.size() + 2 << " ngspice runs, "
              << threads << " at a time\n";
    auto check = [](const std::vector<Deck>& ds, const std::vector<RunOutcome>& outs) {
        std::string errors;
        for (size_t i = 0; i < ds.size(); ++i)
            if (!outs[i].ok) errors += "  " + ds[i].title + ": " + outs[i].message + "\n";
        if (!errors.empty()) fail("ngspice runs failed:\n" + errors);
    };
    check(decks, run_decks(decks, threads, a.ngspice));
    CellResult res;
    for (const auto& d : decks) parse_deck(ctx, d, res);
    check_complete(ctx, res);
    pick_worst_caps(ctx, res);
    pick_input_energy(ctx, res);
    // The leakage solves start from the set-up transient's node values.
    Nodesets ns = parse_leak_setup(ctx, decks.front());
    std::vector<Deck> more;
    for (int s = 0; s < 2; ++s) more.push_back(leak_deck(ctx, s, base + "/leakage_" + kLeakSets[s].name, ns));
    check(more, run_decks(more, std::min<int>(a.threads, static_cast<int>(more.size())), a.ngspice));
    for (const auto& d : more) parse_deck(ctx, d, res);
    decks.insert(decks.end(), more.begin(), more.end());
    write_atomic(base + "/caps.json", caps_json(job, corner, res).dump(1) + "\n");
    write_atomic(base + "/crossings.json", crossings_json(job, corner, res).dump(1) + "\n");

    // Leakage details next to the decks (both tolerance sets, KCL, supply-only power), then the
    // checks on them (`yokechar check-leakage` runs the same checks on this file).
    std::string deck[2];
    for (const auto& d : decks)
        if (d.kind == DeckKind::Leak) deck[d.set] = d.dir + "/deck.sp";
    write_atomic(base + "/leakage.json", leakage_json(job, corner, res.leak, deck).dump(1) + "\n");
    check_leakage(job, corner, res.leak, deck, kLeakLimits);

    // Only now, with every figure in hand, the fragment (atomically).
    write_atomic(a.out, cell_fragment(job, corner, size, res, a.netlist));
    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    std::cerr << "yokechar: wrote " << a.out << " in " << static_cast<int>(secs + 0.5) << " s\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Args a = parse_args(argc, argv);
        if (a.check) return check_leakage_file(a);
        return a.merge ? merge(a) : characterize(a);
    } catch (const CharError& e) {
        std::cerr << "yokechar: error: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "yokechar: internal error: " << e.what() << "\n";
        return 2;
    }
}

// yokechar: characterizes yokecells cells with ngspice and writes one Liberty file per corner.
//
//   yokechar --spec spec/yokecells.yaml --out build/lib --work build/char --jobs 3
//            --cell cells/X/X.char --netlist X=build/cells/X/pex/X.pex.spice
//            --layout X=build/cells/X/X.mag [--corner NAME ...] [--pdk-root DIR] [--ngspice BIN]
//
// Every deck of every corner and cell goes into one queue served by --jobs workers.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "charfile.hpp"
#include "decks.hpp"
#include "layout.hpp"
#include "liberty.hpp"
#include "netlist.hpp"
#include "runner.hpp"
#include "spec.hpp"
#include "util.hpp"

namespace fs = std::filesystem;
using namespace yc;

namespace {

const char* kUsage =
    "usage: yokechar --spec SPEC.yaml --cell CELL.char [--cell ...] --netlist CELL=NETLIST [...]\n"
    "                --layout CELL=FILE.mag|FILE.lef [...] [--corner NAME ...] [--out DIR]\n"
    "                [--work DIR] [--jobs N] [--pdk-root DIR] [--ngspice BIN]\n";

struct Args {
    std::string spec, out = "build/lib", work = "build/char", pdk_root, ngspice = "ngspice";
    std::vector<std::string> chars, corners;
    std::map<std::string, std::string> netlists, layouts;
    int jobs = 1;
};

std::pair<std::string, std::string> keyval(const std::string& opt, const std::string& v) {
    size_t eq = v.find('=');
    if (eq == std::string::npos || eq == 0 || eq + 1 == v.size()) fail(opt + " wants CELL=PATH, got '" + v + "'");
    return {v.substr(0, eq), v.substr(eq + 1)};
}

Args parse_args(int argc, char** argv) {
    Args a;
    if (const char* p = std::getenv("PDK_ROOT")) a.pdk_root = p;
    for (int i = 1; i < argc; ++i) {
        std::string o = argv[i];
        if (o == "-h" || o == "--help") {
            std::cout << kUsage;
            std::exit(0);
        }
        if (i + 1 >= argc) fail(o + " needs a value\n" + kUsage);
        std::string v = argv[++i];
        if (o == "--spec") a.spec = v;
        else if (o == "--cell") a.chars.push_back(v);
        else if (o == "--netlist") a.netlists.insert(keyval(o, v));
        else if (o == "--layout") a.layouts.insert(keyval(o, v));
        else if (o == "--corner") a.corners.push_back(v);
        else if (o == "--out") a.out = v;
        else if (o == "--work") a.work = v;
        else if (o == "--pdk-root") a.pdk_root = v;
        else if (o == "--ngspice") a.ngspice = v;
        else if (o == "--jobs") {
            double j;
            if (!to_double(v, j) || j < 1 || j != static_cast<int>(j)) fail("--jobs wants a positive integer");
            a.jobs = static_cast<int>(j);
        } else
            fail("unknown option " + o + "\n" + kUsage);
    }
    if (a.spec.empty() || a.chars.empty()) fail(std::string("need --spec and at least one --cell\n") + kUsage);
    if (a.pdk_root.empty()) fail("no PDK root: set PDK_ROOT or pass --pdk-root");
    return a;
}

std::string absolute(const std::string& p) { return fs::absolute(p).lexically_normal().string(); }

int run(int argc, char** argv) {
    auto t_start = std::chrono::steady_clock::now();
    Args a = parse_args(argc, argv);
    Spec spec = read_spec(a.spec);
    std::string models = a.pdk_root + "/sky130A/libs.tech/combined/sky130.lib.spice";
    if (!fs::exists(models)) fail(models + ": model library not found (check PDK_ROOT)");

    std::vector<const Corner*> corners;
    if (a.corners.empty())
        for (const auto& c : spec.corners) corners.push_back(&c.second);
    for (const auto& n : a.corners) {
        auto it = spec.corners.find(n);
        if (it == spec.corners.end()) fail(a.spec + ": no corner '" + n + "'");
        corners.push_back(&it->second);
    }

    // Cells: description, netlist and size, all checked before any simulation starts.
    std::vector<CharCell> cells;
    for (const auto& f : a.chars) cells.push_back(read_char(f));
    std::vector<std::string> netlists, netlist_args;  // absolute for decks; as given for the Liberty comment
    std::vector<std::vector<std::string>> net_pins;
    std::vector<CellSize> sizes;
    for (const auto& c : cells) {
        auto n = a.netlists.find(c.name);
        if (n == a.netlists.end()) fail("no --netlist " + c.name + "=PATH");
        auto l = a.layouts.find(c.name);
        if (l == a.layouts.end()) fail("no --layout " + c.name + "=PATH (.mag or .lef; the width sets the area)");
        netlists.push_back(absolute(n->second));
        netlist_args.push_back(n->second);
        net_pins.push_back(subckt_pins(netlists.back(), c.name));
        for (const auto& p : net_pins.back())
            if (std::find(c.pins.begin(), c.pins.end(), p) == c.pins.end())
                fail(n->second + ": subckt pin " + p + " is not declared in " + c.path);
        for (const auto& p : c.pins)
            if (std::find(net_pins.back().begin(), net_pins.back().end(), p) == net_pins.back().end())
                fail(n->second + ": .subckt " + c.name + " lacks pin " + p + " declared in " + c.path);
        sizes.push_back(read_cell_size(l->second, c.name));
        if (std::abs(sizes.back().height_um - spec.row_height_um) > 1e-6)
            fail(l->second + ": cell height " + sp(sizes.back().height_um) + " um differs from row.height_um " +
                 sp(spec.row_height_um) + " in " + a.spec);
    }

    // Decks: per corner and cell, one per arc edge plus the leakage deck.
    struct Owner {
        size_t corner, cell;
    };
    std::vector<Context> ctxs;
    std::vector<Deck> decks;
    std::vector<Owner> owner;
    ctxs.reserve(corners.size() * cells.size());
    for (size_t k = 0; k < corners.size(); ++k) {
        for (size_t c = 0; c < cells.size(); ++c) {
            ctxs.push_back({&spec, corners[k], &cells[c], netlists[c], net_pins[c], a.pdk_root});
            const Context& ctx = ctxs.back();
            std::string base = absolute(a.work + "/" + corners[k]->name + "/" + cells[c].name);
            for (size_t e = 0; e < cells[c].edges.size(); ++e) {
                const ArcEdge& ed = cells[c].edges[e];
                decks.push_back(edge_deck(ctx, static_cast<int>(e),
                                          base + "/" + ed.related + "_" + ed.output + (ed.output_rises ? "_rise" : "_fall")));
                owner.push_back({k, c});
            }
            decks.push_back(leak_deck(ctx, base + "/leakage"));
            owner.push_back({k, c});
        }
    }
    std::cerr << "yokechar: " << decks.size() << " ngspice runs, " << a.jobs << " at a time\n";
    auto outcomes = run_decks(decks, a.jobs, a.ngspice);
    std::string errors;
    for (size_t i = 0; i < decks.size(); ++i)
        if (!outcomes[i].ok) errors += "  " + decks[i].title + ": " + outcomes[i].message + "\n";
    if (!errors.empty()) fail("ngspice runs failed:\n" + errors);

    std::vector<std::vector<CellData>> data(corners.size());
    for (size_t k = 0; k < corners.size(); ++k)
        for (size_t c = 0; c < cells.size(); ++c) data[k].push_back({&cells[c], sizes[c], {}, netlist_args[c]});
    for (size_t i = 0; i < decks.size(); ++i) {
        const Owner& ow = owner[i];
        parse_deck(ctxs[ow.corner * cells.size() + ow.cell], decks[i], data[ow.corner][ow.cell].result);
    }
    // Only now, with every figure in hand, write the libraries (each atomically).
    for (size_t k = 0; k < corners.size(); ++k) {
        std::string path = a.out + "/" + spec.library + "__" + corners[k]->name + ".lib";
        write_atomic(path, liberty_text(spec, *corners[k], data[k]));
        std::cerr << "yokechar: wrote " << path << "\n";
    }
    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t_start).count();
    std::cerr << "yokechar: done in " << static_cast<int>(secs + 0.5) << " s\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const CharError& e) {
        std::cerr << "yokechar: error: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "yokechar: internal error: " << e.what() << "\n";
        return 2;
    }
}

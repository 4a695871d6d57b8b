#include "liberty.hpp"

#include <algorithm>
#include <map>
#include <numeric>
#include <sstream>

#include "util.hpp"

namespace yc {

namespace {

std::string size_of(const Job& j) { return std::to_string(j.slews_ns.size()) + "x" + std::to_string(j.loads_pf.size()); }
std::string delay_template(const Job& j) { return "delay_template_" + size_of(j); }
std::string power_template(const Job& j) { return "energy_template_" + size_of(j); }
std::string input_power_template(const Job& j) { return "input_energy_template_" + std::to_string(j.slews_ns.size()); }

std::string q(const std::string& s) { return "\"" + s + "\""; }

std::string index_list(const std::vector<double>& v) {
    std::string s;
    for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + fx(v[i]);
    return q(s);
}

void table(std::ostringstream& o, const std::string& ind, const std::string& group, const std::string& tmpl,
           const Job& j, const Table& t) {
    o << ind << group << " (" << q(tmpl) << ") {\n";
    o << ind << "    index_1(" << index_list(j.slews_ns) << ");\n";
    o << ind << "    index_2(" << index_list(j.loads_pf) << ");\n";
    o << ind << "    values(";
    for (size_t i = 0; i < t.size(); ++i) {
        std::string row;
        for (size_t k = 0; k < t[i].size(); ++k) row += (k ? ", " : "") + fx(t[i][k]);
        o << (i ? ", \\\n" + ind + "           " : "") << q(row);
    }
    o << ");\n" << ind << "}\n";
}

}  // namespace

std::string fragment_tag(const std::string& cell, const std::string& corner) {
    return "/* yokechar fragment: cell " + cell + ", corner " + corner + " */\n";
}

std::string cell_fragment(const Job& job, const Corner& corner, const CellSize& size, const CellResult& r,
                          const std::string& netlist) {
    const Cell& c = job.cell;
    const std::string I = "        ";
    std::string power, ground;
    for (const auto& g : c.pg) {
        if (g.type == "primary_power") power = g.name;
        if (g.type == "primary_ground") ground = g.name;
    }
    std::ostringstream o;
    o << fragment_tag(c.name, corner.name);
    o << "    cell (" << q(c.name) << ") {\n";
    o << "        /* netlist: " << netlist << " */\n";
    o << I << "area : " << fx(size.width_um * job.row_height_um) << ";\n";
    // Leakage: the tight-tolerance solve (the default-tolerance one agrees within the stated limit).
    // Each state's figure as written (leak_written_nw): below the solves' resolution, the resolution.
    std::vector<double> leak;
    bool floored = false;
    for (double p : r.leak[1].power_nw) {
        leak.push_back(leak_written_nw(job, p));
        floored = floored || leak.back() != p;
    }
    if (floored)
        o << I << "/* leakage: a state below " << fx(job.leakage_resolution_nw)
          << " nW (what the two DC solves resolve) is written as that bound */\n";
    o << I << "cell_leakage_power : " << fx(std::accumulate(leak.begin(), leak.end(), 0.0) / leak.size()) << ";\n";
    for (size_t k = 0; k < c.leaks.size(); ++k) {
        if (c.leaks[k].when.empty()) continue;  // a cell with one state: cell_leakage_power says it all
        o << I << "leakage_power () {\n" << I << "    value : " << fx(leak[k]) << ";\n" << I
          << "    when : " << q(c.leaks[k].when) << ";\n" << I << "}\n";
    }
    for (const auto& g : c.pg) {
        o << I << "pg_pin (" << q(g.name) << ") {\n" << I << "    pg_type : " << q(g.type) << ";\n" << I
          << "    voltage_name : " << q(g.name) << ";\n";
        if (g.type == "nwell" || g.type == "pwell") o << I << "    physical_connection : \"device_layer\";\n";
        for (const auto& b : c.pg) {
            if (g.type == "primary_power" && b.type == "nwell") o << I << "    related_bias_pin : " << q(b.name) << ";\n";
            if (g.type == "primary_ground" && b.type == "pwell") o << I << "    related_bias_pin : " << q(b.name) << ";\n";
        }
        o << I << "}\n";
    }
    for (const auto& in : c.inputs) {
        double cr = r.cap_pf.at(cap_key(in, true)), cf = r.cap_pf.at(cap_key(in, false));
        o << I << "pin (" << q(in) << ") {\n" << I << "    direction : \"input\";\n" << I
          << "    capacitance : " << fx((cr + cf) / 2) << ";\n" << I << "    rise_capacitance : " << fx(cr) << ";\n"
          << I << "    fall_capacitance : " << fx(cf) << ";\n" << I << "    max_transition : " << fx(job.max_transition_ns)
          << ";\n" << I << "    related_power_pin : " << q(power) << ";\n" << I << "    related_ground_pin : " << q(ground)
          << ";\n";
        // Per direction with an edge that switches no output: the largest such edge's supply
        // energy per slew (a direction whose every edge switches an output has it in the arcs).
        auto ir = r.input_energy_pj.find(cap_key(in, true)), ifl = r.input_energy_pj.find(cap_key(in, false));
        if (ir != r.input_energy_pj.end() || ifl != r.input_energy_pj.end()) {
            const std::string J = I + "        ";
            o << I << "    internal_power () {\n";
            for (auto it : {ir, ifl}) {
                if (it == r.input_energy_pj.end()) continue;
                std::string row;
                for (size_t i = 0; i < it->second.size(); ++i) row += (i ? ", " : "") + fx(it->second[i]);
                o << J << (it == ir ? "rise_power" : "fall_power") << " (" << q(input_power_template(job)) << ") {\n"
                  << J << "    index_1(" << index_list(job.slews_ns) << ");\n" << J << "    values(" << q(row)
                  << ");\n" << J << "}\n";
            }
            o << I << "    }\n";
        }
        o << I << "}\n";
    }
    for (const auto& n : c.internals)
        o << I << "pin (" << q(n) << ") {\n" << I << "    direction : \"internal\";\n" << I << "    internal_node : "
          << q(n) << ";\n" << I << "    related_power_pin : " << q(power) << ";\n" << I << "    related_ground_pin : "
          << q(ground) << ";\n" << I << "}\n";
    for (const auto& out : c.outputs) {
        o << I << "pin (" << q(out) << ") {\n" << I << "    direction : \"output\";\n";
        if (c.function.count(out)) o << I << "    function : " << q(c.function.at(out)) << ";\n";
        if (c.state_function.count(out)) o << I << "    state_function : " << q(c.state_function.at(out)) << ";\n";
        o << I << "    max_capacitance : " << fx(job.loads_pf.back()) << ";\n" << I
          << "    max_transition : " << fx(job.max_transition_ns) << ";\n" << I << "    related_power_pin : " << q(power)
          << ";\n" << I << "    related_ground_pin : " << q(ground) << ";\n";
        const std::string J = I + "        ";
        // Tables only for the output edges the arc has (a preset arc only rises, a clear arc only falls).
        auto edge_of = [&](const Arc& a, bool rise) -> const EdgeResult* {
            for (const auto& e : a.edges)
                if (e.output_rises == rise) return &r.edges.at(edge_key(a.related, a.output, rise));
            return nullptr;
        };
        for (const auto& a : c.arcs) {
            if (a.output != out) continue;
            const EdgeResult *er = edge_of(a, true), *ef = edge_of(a, false);
            o << I << "    internal_power () {\n" << J << "related_pin : " << q(a.related) << ";\n";
            if (er) table(o, J, "rise_power", power_template(job), job, er->energy_pj);
            if (ef) table(o, J, "fall_power", power_template(job), job, ef->energy_pj);
            o << I << "    }\n";
        }
        for (const auto& a : c.arcs) {
            if (a.output != out) continue;
            const EdgeResult *er = edge_of(a, true), *ef = edge_of(a, false);
            o << I << "    timing () {\n" << J << "related_pin : " << q(a.related) << ";\n" << J
              << "timing_sense : " << q(a.sense) << ";\n" << J << "timing_type : " << q(a.type) << ";\n";
            if (er) {
                table(o, J, "cell_rise", delay_template(job), job, er->delay_ns);
                table(o, J, "rise_transition", delay_template(job), job, er->transition_ns);
            }
            if (ef) {
                table(o, J, "cell_fall", delay_template(job), job, ef->delay_ns);
                table(o, J, "fall_transition", delay_template(job), job, ef->transition_ns);
            }
            o << I << "    }\n";
        }
        o << I << "}\n";
    }
    if (!c.st_rows.empty()) {
        o << I << "statetable (" << q(c.st_inputs) << ", " << q(c.st_outputs) << ") {\n" << I << "    table : \"";
        for (size_t i = 0; i < c.st_rows.size(); ++i) o << (i ? ", \\\n" + I + "             " : "") << c.st_rows[i];
        o << "\";\n" << I << "}\n";
    }
    o << "    }\n";
    return o.str();
}

std::string library_text(const std::vector<Job>& jobs, const std::vector<std::string>& fragment_paths,
                         const std::string& corner_name) {
    if (jobs.empty()) fail("merge: no cells");
    const Job& j = jobs.front();
    for (const auto& other : jobs)
        if (other.library_wide != j.library_wide)
            fail(other.path + ": library-wide values differ from " + j.path + " (regenerate the charjobs from one spec)");
    auto it = j.corners.find(corner_name);
    if (it == j.corners.end()) fail(j.path + ": corners: no corner '" + corner_name + "'");
    const Corner& corner = it->second;
    // Cells in name order.
    std::vector<size_t> order(jobs.size());
    std::iota(order.begin(), order.end(), 0);
    std::sort(order.begin(), order.end(), [&](size_t a, size_t b) { return jobs[a].cell.name < jobs[b].cell.name; });
    for (size_t i = 1; i < order.size(); ++i)
        if (jobs[order[i]].cell.name == jobs[order[i - 1]].cell.name)
            fail(jobs[order[i]].path + ": cell " + jobs[order[i]].cell.name + " given twice");

    std::ostringstream o;
    const std::string lib = j.library + "__" + corner.name;
    o << "/* " << lib << ": written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml\n"
      << "   and spec/yokecells.yaml). Model section " << corner.model << ", " << corner.temp_c << " C, " << corner.vdd
      << " V. Units: ns, pF, V, mA,\n"
      << "   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */\n";
    o << "library (" << q(lib) << ") {\n";
    const std::string I = "    ";
    o << I << "technology (\"cmos\");\n" << I << "delay_model : \"table_lookup\";\n";
    o << I << "time_unit : \"1ns\";\n" << I << "voltage_unit : \"1V\";\n" << I << "current_unit : \"1mA\";\n" << I
      << "pulling_resistance_unit : \"1kohm\";\n" << I << "leakage_power_unit : \"1nW\";\n" << I
      << "capacitive_load_unit (1.0000000000, \"pf\");\n";
    o << I << "default_max_transition : " << fx(j.max_transition_ns) << ";\n" << I
      << "default_cell_leakage_power : 0.0000000000;\n" << I << "default_fanout_load : 1.0000000000;\n" << I
      << "default_inout_pin_cap : 0.0000000000;\n" << I << "default_input_pin_cap : 0.0000000000;\n" << I
      << "default_output_pin_cap : 0.0000000000;\n" << I << "default_leakage_power_density : 0.0000000000;\n";
    o << I << "nom_process : 1.0000000000;\n" << I << "nom_temperature : " << fx(corner.temp_c) << ";\n" << I
      << "nom_voltage : " << fx(corner.vdd) << ";\n";
    o << I << "operating_conditions (" << q(corner.name) << ") {\n" << I << "    process : 1.0000000000;\n" << I
      << "    temperature : " << fx(corner.temp_c) << ";\n" << I << "    voltage : " << fx(corner.vdd) << ";\n" << I
      << "    tree_type : \"balanced_tree\";\n" << I << "}\n";
    o << I << "default_operating_conditions : " << q(corner.name) << ";\n";
    std::map<std::string, double> vmap;
    for (const auto& job : jobs)
        for (const auto& g : job.cell.pg)
            vmap[g.name] = (g.type == "primary_power" || g.type == "nwell") ? corner.vdd : 0.0;
    for (const auto& v : vmap) o << I << "voltage_map (" << q(v.first) << ", " << fx(v.second) << ");\n";
    auto pct = [&](const char* name, double v) { o << I << name << " : " << fx(v) << ";\n"; };
    pct("input_threshold_pct_rise", j.delay_pct);
    pct("input_threshold_pct_fall", j.delay_pct);
    pct("output_threshold_pct_rise", j.delay_pct);
    pct("output_threshold_pct_fall", j.delay_pct);
    pct("slew_lower_threshold_pct_rise", j.slew_lower_pct);
    pct("slew_lower_threshold_pct_fall", j.slew_lower_pct);
    pct("slew_upper_threshold_pct_rise", j.slew_upper_pct);
    pct("slew_upper_threshold_pct_fall", j.slew_upper_pct);
    pct("slew_derate_from_library", 1.0);
    o << I << "lu_table_template (" << q(delay_template(j)) << ") {\n" << I
      << "    variable_1 : \"input_net_transition\";\n" << I << "    variable_2 : \"total_output_net_capacitance\";\n"
      << I << "    index_1(" << index_list(j.slews_ns) << ");\n" << I << "    index_2(" << index_list(j.loads_pf)
      << ");\n" << I << "}\n";
    o << I << "power_lut_template (" << q(power_template(j)) << ") {\n" << I
      << "    variable_1 : \"input_transition_time\";\n" << I << "    variable_2 : \"total_output_net_capacitance\";\n"
      << I << "    index_1(" << index_list(j.slews_ns) << ");\n" << I << "    index_2(" << index_list(j.loads_pf)
      << ");\n" << I << "}\n";
    o << I << "power_lut_template (" << q(input_power_template(j)) << ") {\n" << I
      << "    variable_1 : \"input_transition_time\";\n" << I << "    index_1(" << index_list(j.slews_ns) << ");\n" << I
      << "}\n";
    for (size_t i : order) {
        const std::string& path = fragment_paths.at(i);
        std::string text = read_text(path);
        std::string tag = fragment_tag(jobs[i].cell.name, corner.name);
        if (text.compare(0, tag.size(), tag) != 0)
            fail(path + ":1: not the fragment of cell " + jobs[i].cell.name + " at corner " + corner.name +
                 " (expected first line: " + trim(tag) + ")");
        if (text.size() < 6 || text.compare(text.size() - 6, 6, "    }\n") != 0)
            fail(path + ": fragment does not end with its cell group's closing brace");
        o << text.substr(tag.size());
    }
    o << "}\n";
    return o.str();
}

}  // namespace yc

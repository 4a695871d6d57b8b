#include "liberty.hpp"

#include <map>
#include <sstream>

#include "util.hpp"

namespace yc {

namespace {

// Template names carry the table size, e.g. delay_template_7x7.
std::string kDelayTemplate, kPowerTemplate;

std::string q(const std::string& s) { return "\"" + s + "\""; }

std::string index_list(const std::vector<double>& v) {
    std::string s;
    for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + fx(v[i]);
    return q(s);
}

void table(std::ostringstream& o, const std::string& ind, const std::string& group, const std::string& tmpl,
           const Spec& s, const Table& t) {
    o << ind << group << " (" << q(tmpl) << ") {\n";
    o << ind << "    index_1(" << index_list(s.slews_ns) << ");\n";
    o << ind << "    index_2(" << index_list(s.loads_pf) << ");\n";
    o << ind << "    values(";
    for (size_t i = 0; i < t.size(); ++i) {
        std::string row;
        for (size_t j = 0; j < t[i].size(); ++j) row += (j ? ", " : "") + fx(t[i][j]);
        o << (i ? ", \\\n" + ind + "           " : "") << q(row);
    }
    o << ");\n" << ind << "}\n";
}

// The figure of a per-point table that stands for the pin capacitance.
double cap_at(const CharCell& c, const Table& t) {
    if (c.cap_slew_index >= static_cast<int>(t.size()) || c.cap_load_index >= static_cast<int>(t[0].size()))
        fail(c.path + ": capacitance_at index outside the characterization tables");
    return t[c.cap_slew_index][c.cap_load_index];
}

std::string when_of(const CharCell& c, const LeakState& st) {
    std::string w;
    auto add = [&](const std::string& p) {
        auto it = st.values.find(p);
        if (it == st.values.end()) return;
        w += (w.empty() ? "" : "&") + std::string(it->second ? "" : "!") + p;
    };
    for (const auto& p : c.inputs) add(p);
    for (const auto& p : c.outputs) add(p);
    return w;
}

void write_cell(std::ostringstream& o, const Spec& s, const Corner& corner, const CellData& cd) {
    const CharCell& c = *cd.cell;
    const CellResult& r = cd.result;
    const std::string I = "        ";
    std::string power, ground;
    for (const auto& g : c.pg) {
        if (g.type == "primary_power") power = g.name;
        if (g.type == "primary_ground") ground = g.name;
    }
    o << "    cell (" << q(c.name) << ") {\n";
    o << "        /* netlist: " << cd.netlist << " */\n";
    o << I << "area : " << fx(cd.size.width_um * s.row_height_um) << ";\n";
    double sum = 0;
    for (double v : r.leak_nw) sum += v;
    o << I << "cell_leakage_power : " << fx(sum / r.leak_nw.size()) << ";\n";
    for (size_t k = 0; k < c.leaks.size(); ++k)
        o << I << "leakage_power () {\n" << I << "    value : " << fx(r.leak_nw[k]) << ";\n" << I
          << "    when : " << q(when_of(c, c.leaks[k])) << ";\n" << I << "}\n";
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
        const EdgeResult *rise = nullptr, *fall = nullptr;
        for (const auto& e : c.edges) {
            if (e.related != in) continue;
            const EdgeResult& er = r.edges.at(edge_key(e.related, e.output, e.output_rises));
            if (e.related_rises() && !rise) rise = &er;
            if (!e.related_rises() && !fall) fall = &er;
        }
        if (!rise || !fall) fail(c.path + ": input " + in + " needs a rising and a falling arc edge to measure its capacitance");
        double cr = cap_at(c, rise->pin_cap_pf), cf = cap_at(c, fall->pin_cap_pf);
        o << I << "pin (" << q(in) << ") {\n" << I << "    direction : \"input\";\n" << I
          << "    capacitance : " << fx((cr + cf) / 2) << ";\n" << I << "    rise_capacitance : " << fx(cr) << ";\n"
          << I << "    fall_capacitance : " << fx(cf) << ";\n" << I << "    max_transition : " << fx(s.max_transition_ns)
          << ";\n" << I << "    related_power_pin : " << q(power) << ";\n" << I << "    related_ground_pin : " << q(ground)
          << ";\n" << I << "}\n";
    }
    for (const auto& n : c.internals)
        o << I << "pin (" << q(n) << ") {\n" << I << "    direction : \"internal\";\n" << I << "    internal_node : "
          << q(n) << ";\n" << I << "    related_power_pin : " << q(power) << ";\n" << I << "    related_ground_pin : "
          << q(ground) << ";\n" << I << "}\n";
    for (const auto& out : c.outputs) {
        o << I << "pin (" << q(out) << ") {\n" << I << "    direction : \"output\";\n";
        if (c.function.count(out)) o << I << "    function : " << q(c.function.at(out)) << ";\n";
        if (c.state_function.count(out)) o << I << "    state_function : " << q(c.state_function.at(out)) << ";\n";
        o << I << "    max_capacitance : " << fx(s.loads_pf.back()) << ";\n" << I
          << "    max_transition : " << fx(s.max_transition_ns) << ";\n" << I << "    related_power_pin : " << q(power)
          << ";\n" << I << "    related_ground_pin : " << q(ground) << ";\n";
        const std::string J = I + "        ";
        for (const auto& tm : c.timings) {
            if (tm.output != out) continue;
            const EdgeResult& er = r.edges.at(edge_key(tm.related, out, true));
            const EdgeResult& ef = r.edges.at(edge_key(tm.related, out, false));
            o << I << "    internal_power () {\n" << J << "related_pin : " << q(tm.related) << ";\n";
            table(o, J, "rise_power", kPowerTemplate, s, er.energy_pj);
            table(o, J, "fall_power", kPowerTemplate, s, ef.energy_pj);
            o << I << "    }\n";
        }
        for (const auto& tm : c.timings) {
            if (tm.output != out) continue;
            const EdgeResult& er = r.edges.at(edge_key(tm.related, out, true));
            const EdgeResult& ef = r.edges.at(edge_key(tm.related, out, false));
            o << I << "    timing () {\n" << J << "related_pin : " << q(tm.related) << ";\n" << J
              << "timing_sense : " << q(tm.sense) << ";\n" << J << "timing_type : \"combinational\";\n";
            table(o, J, "cell_rise", kDelayTemplate, s, er.delay_ns);
            table(o, J, "rise_transition", kDelayTemplate, s, er.transition_ns);
            table(o, J, "cell_fall", kDelayTemplate, s, ef.delay_ns);
            table(o, J, "fall_transition", kDelayTemplate, s, ef.transition_ns);
            o << I << "    }\n";
        }
        o << I << "}\n";
    }
    if (!c.st_rows.empty()) {
        o << I << "statetable (" << q(c.st_inputs) << ", " << q(c.st_outputs) << ") {\n" << I << "    table : \"";
        for (size_t i = 0; i < c.st_rows.size(); ++i)
            o << (i ? ", \\\n" + I + "             " : "") << c.st_rows[i];
        o << "\";\n" << I << "}\n";
    }
    o << "    }\n";
    (void)corner;
}

}  // namespace

std::string liberty_text(const Spec& s, const Corner& corner, const std::vector<CellData>& cells) {
    std::ostringstream o;
    const std::string size = std::to_string(s.slews_ns.size()) + "x" + std::to_string(s.loads_pf.size());
    kDelayTemplate = "delay_template_" + size;
    kPowerTemplate = "energy_template_" + size;
    const std::string lib = s.library + "__" + corner.name;
    o << "/* " << lib << ": written by yokechar (char/) from " << s.path << " and the cells' .char files.\n"
      << "   Model section " << corner.model << ", " << corner.temp_c << " C, " << corner.vdd << " V. Units: ns, pF, V, mA,\n"
      << "   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */\n";
    o << "library (" << q(lib) << ") {\n";
    const std::string I = "    ";
    o << I << "technology (\"cmos\");\n" << I << "delay_model : \"table_lookup\";\n";
    o << I << "time_unit : \"1ns\";\n" << I << "voltage_unit : \"1V\";\n" << I << "current_unit : \"1mA\";\n" << I
      << "pulling_resistance_unit : \"1kohm\";\n" << I << "leakage_power_unit : \"1nW\";\n" << I
      << "capacitive_load_unit (1.0000000000, \"pf\");\n";
    o << I << "default_max_transition : " << fx(s.max_transition_ns) << ";\n" << I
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
    for (const auto& cd : cells)
        for (const auto& g : cd.cell->pg)
            vmap[g.name] = (g.type == "primary_power" || g.type == "nwell") ? corner.vdd : 0.0;
    for (const auto& v : vmap) o << I << "voltage_map (" << q(v.first) << ", " << fx(v.second) << ");\n";
    auto pct = [&](const char* name, double v) { o << I << name << " : " << fx(v) << ";\n"; };
    pct("input_threshold_pct_rise", s.delay_pct);
    pct("input_threshold_pct_fall", s.delay_pct);
    pct("output_threshold_pct_rise", s.delay_pct);
    pct("output_threshold_pct_fall", s.delay_pct);
    pct("slew_lower_threshold_pct_rise", s.slew_lower_pct);
    pct("slew_lower_threshold_pct_fall", s.slew_lower_pct);
    pct("slew_upper_threshold_pct_rise", s.slew_upper_pct);
    pct("slew_upper_threshold_pct_fall", s.slew_upper_pct);
    pct("slew_derate_from_library", 1.0);
    o << I << "lu_table_template (" << q(kDelayTemplate) << ") {\n" << I
      << "    variable_1 : \"input_net_transition\";\n" << I << "    variable_2 : \"total_output_net_capacitance\";\n"
      << I << "    index_1(" << index_list(s.slews_ns) << ");\n" << I << "    index_2(" << index_list(s.loads_pf)
      << ");\n" << I << "}\n";
    o << I << "power_lut_template (" << q(kPowerTemplate) << ") {\n" << I
      << "    variable_1 : \"input_transition_time\";\n" << I << "    variable_2 : \"total_output_net_capacitance\";\n"
      << I << "    index_1(" << index_list(s.slews_ns) << ");\n" << I << "    index_2(" << index_list(s.loads_pf)
      << ");\n" << I << "}\n";
    for (const auto& cd : cells) write_cell(o, s, corner, cd);
    o << "}\n";
    return o.str();
}

}  // namespace yc

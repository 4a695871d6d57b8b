// Reads the project spec (spec/yokecells.yaml): a YAML subset of nested maps, scalars,
// flow lists [a, b] and block lists "- x". Only the keys characterization needs are
// looked up; the rest is parsed and ignored so the spec can grow freely.
#pragma once
#include <map>
#include <string>
#include <vector>

namespace yc {

struct Corner {
    std::string name;   // e.g. tt_025C_1v80
    std::string model;  // section of combined/sky130.lib.spice: tt, ss, ...
    double temp_c = 0;
    double vdd = 0;
};

struct Spec {
    std::string path;
    std::string library;            // library:
    double row_height_um = 0;       // row.height_um
    double max_transition_ns = 0;   // limits.max_transition_ns
    std::vector<double> slews_ns;   // characterization.slew_index_ns
    std::vector<double> loads_pf;   // characterization.load_index_pf
    double slew_lower_pct = 0, slew_upper_pct = 0, delay_pct = 0;
    std::map<std::string, Corner> corners;
};

// Flat view of the YAML: "a.b.c" -> scalar text (lists kept as "[x, y]" or "a.b[0]").
struct YamlMap {
    std::string path;
    std::map<std::string, std::string> values;
    std::map<std::string, int> lines;
    bool has(const std::string& key) const { return values.count(key) != 0; }
    const std::string& str(const std::string& key) const;
    double num(const std::string& key) const;
    std::vector<double> nums(const std::string& key) const;
    std::vector<std::string> children(const std::string& key) const;
};

YamlMap read_yaml(const std::string& path);
Spec read_spec(const std::string& path);

}  // namespace yc

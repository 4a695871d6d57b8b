#include "spec.hpp"

#include <algorithm>
#include <set>
#include <sstream>

#include "util.hpp"

namespace yc {

namespace {

// Drops a comment that starts with '#' outside quotes.
std::string strip_comment(const std::string& line) {
    char q = 0;
    for (size_t i = 0; i < line.size(); ++i) {
        char c = line[i];
        if (q) {
            if (c == q) q = 0;
        } else if (c == '"' || c == '\'') {
            q = c;
        } else if (c == '#' && (i == 0 || line[i - 1] == ' ' || line[i - 1] == '\t')) {
            return line.substr(0, i);
        }
    }
    return line;
}

std::string unquote(const std::string& s) {
    if (s.size() >= 2 && (s[0] == '"' || s[0] == '\'') && s.back() == s[0])
        return s.substr(1, s.size() - 2);
    return s;
}

}  // namespace

YamlMap read_yaml(const std::string& path) {
    YamlMap y;
    y.path = path;
    std::istringstream in(read_text(path));
    std::string raw;
    int lineno = 0;
    // Stack of (indent, key path) for the open maps.
    std::vector<std::pair<int, std::string>> stack;
    std::map<std::string, int> list_count;
    while (std::getline(in, raw)) {
        ++lineno;
        std::string line = strip_comment(raw);
        if (trim(line).empty()) continue;
        if (line.find('\t') != std::string::npos && line.find_first_not_of(" \t") > 0 &&
            line.substr(0, line.find_first_not_of(" \t")).find('\t') != std::string::npos)
            fail_at(path, lineno, "tab in indentation (YAML needs spaces)");
        int indent = static_cast<int>(line.find_first_not_of(' '));
        std::string body = trim(line);
        while (!stack.empty() && stack.back().first >= indent) stack.pop_back();
        std::string parent = stack.empty() ? "" : stack.back().second;
        if (starts_with(body, "- ") || body == "-") {
            if (parent.empty()) fail_at(path, lineno, "list item outside a key");
            int idx = list_count[parent]++;
            std::string key = parent + "[" + std::to_string(idx) + "]";
            std::string rest = trim(body.substr(1));
            size_t colon = rest.find(": ");
            if (colon != std::string::npos || (!rest.empty() && rest.back() == ':')) {
                // A map inside a list item: open it at the item's indent + 2.
                stack.emplace_back(indent, key);
                std::string k = trim(rest.substr(0, colon == std::string::npos ? rest.size() - 1 : colon));
                std::string v = colon == std::string::npos ? "" : trim(rest.substr(colon + 1));
                std::string full = key + "." + k;
                if (v.empty()) {
                    stack.emplace_back(indent + 2, full);
                } else {
                    y.values[full] = unquote(v);
                    y.lines[full] = lineno;
                }
            } else {
                y.values[key] = unquote(rest);
                y.lines[key] = lineno;
            }
            continue;
        }
        size_t colon = body.find(':');
        while (colon != std::string::npos && colon + 1 < body.size() && body[colon + 1] != ' ')
            colon = body.find(':', colon + 1);
        if (colon == std::string::npos) fail_at(path, lineno, "expected 'key: value', got '" + body + "'");
        std::string key = trim(body.substr(0, colon));
        std::string val = trim(body.substr(colon + 1));
        std::string full = parent.empty() ? key : parent + "." + key;
        if (y.values.count(full)) fail_at(path, lineno, "duplicate key '" + full + "'");
        y.lines[full] = lineno;
        if (val.empty()) {
            stack.emplace_back(indent, full);
            y.values[full] = "";
        } else {
            if (val[0] == '[' && val.back() != ']')
                fail_at(path, lineno, "flow list must close on the same line");
            y.values[full] = unquote(val);
        }
    }
    return y;
}

const std::string& YamlMap::str(const std::string& key) const {
    auto it = values.find(key);
    if (it == values.end()) fail(path + ": missing key '" + key + "'");
    return it->second;
}

double YamlMap::num(const std::string& key) const {
    double v;
    if (!to_double(str(key), v))
        fail_at(path, lines.at(key), "'" + key + "' is not a number: '" + str(key) + "'");
    return v;
}

std::vector<double> YamlMap::nums(const std::string& key) const {
    std::string s = trim(str(key));
    if (s.size() < 2 || s.front() != '[' || s.back() != ']')
        fail_at(path, lines.at(key), "'" + key + "' must be a flow list [a, b, ...]");
    std::vector<double> out;
    std::string inner = s.substr(1, s.size() - 2);
    if (trim(inner).empty()) return out;
    for (auto& item : split(inner, ',')) {
        double v;
        if (!to_double(item, v))
            fail_at(path, lines.at(key), "'" + key + "' has a non-number '" + trim(item) + "'");
        out.push_back(v);
    }
    return out;
}

std::vector<std::string> YamlMap::children(const std::string& key) const {
    std::vector<std::string> out;
    std::set<std::string> seen;
    std::string pre = key + ".";
    for (auto it = values.lower_bound(pre); it != values.end() && starts_with(it->first, pre); ++it) {
        std::string rest = it->first.substr(pre.size());
        std::string child = rest.substr(0, rest.find('.'));
        if (seen.insert(child).second) out.push_back(child);
    }
    // Keep file order, not alphabetical order.
    std::sort(out.begin(), out.end(), [&](const std::string& a, const std::string& b) {
        return lines.at(pre + a) < lines.at(pre + b);
    });
    return out;
}

Spec read_spec(const std::string& path) {
    YamlMap y = read_yaml(path);
    Spec s;
    s.path = path;
    s.library = y.str("library");
    s.row_height_um = y.num("row.height_um");
    s.max_transition_ns = y.num("limits.max_transition_ns");
    s.slews_ns = y.nums("characterization.slew_index_ns");
    s.loads_pf = y.nums("characterization.load_index_pf");
    s.slew_lower_pct = y.num("characterization.slew_lower_pct");
    s.slew_upper_pct = y.num("characterization.slew_upper_pct");
    s.delay_pct = y.num("characterization.delay_pct");
    auto check_index = [&](const std::vector<double>& v, const std::string& key) {
        if (v.empty()) fail_at(path, y.lines.at(key), "'" + key + "' is empty");
        for (size_t i = 0; i < v.size(); ++i) {
            if (v[i] <= 0) fail_at(path, y.lines.at(key), "'" + key + "' values must be > 0");
            if (i && v[i] <= v[i - 1]) fail_at(path, y.lines.at(key), "'" + key + "' must increase");
        }
    };
    check_index(s.slews_ns, "characterization.slew_index_ns");
    check_index(s.loads_pf, "characterization.load_index_pf");
    if (!(0 < s.slew_lower_pct && s.slew_lower_pct < s.slew_upper_pct && s.slew_upper_pct < 100))
        fail(path + ": need 0 < slew_lower_pct < slew_upper_pct < 100");
    for (const auto& name : y.children("corners")) {
        Corner c;
        c.name = name;
        std::string k = "corners." + name + ".";
        c.model = y.str(k + "model");
        c.temp_c = y.num(k + "temp_c");
        c.vdd = y.num(k + "vdd");
        if (c.vdd <= 0) fail_at(path, y.lines.at(k + "vdd"), "vdd must be > 0");
        s.corners[name] = c;
    }
    if (s.corners.empty()) fail(path + ": no corners");
    return s;
}

}  // namespace yc

#include "netlist.hpp"

#include <sstream>

#include "util.hpp"

namespace yc {

std::vector<std::string> subckt_pins(const std::string& path, const std::string& cell) {
    std::istringstream in(read_text(path));
    std::string line;
    std::vector<std::string> pins;
    bool collecting = false;
    int no = 0;
    while (std::getline(in, line)) {
        ++no;
        auto t = split_ws(line);
        if (collecting) {
            if (!t.empty() && t[0] == "+") {
                for (size_t i = 1; i < t.size(); ++i) pins.push_back(t[i]);
                continue;
            }
            if (!t.empty() && t[0][0] == '+') {
                pins.push_back(t[0].substr(1));
                for (size_t i = 1; i < t.size(); ++i) pins.push_back(t[i]);
                continue;
            }
            break;
        }
        if (t.size() >= 2 && lower(t[0]) == ".subckt" && t[1] == cell) {
            pins.assign(t.begin() + 2, t.end());
            collecting = true;
        }
    }
    if (!collecting) fail(path + ": no .subckt " + cell);
    // Parameters (name=value) are not pins.
    std::vector<std::string> out;
    for (auto& p : pins)
        if (p.find('=') == std::string::npos) out.push_back(p);
    if (out.empty()) fail(path + ": .subckt " + cell + " has no pins");
    return out;
}

}  // namespace yc

#include "layout.hpp"

#include <sstream>

#include "util.hpp"

namespace yc {

namespace {

// A FIXED_BBOX value: "276" in internal units, or "1.38um" in microns.
double mag_coord(const std::string& tok, double unit_um, const std::string& path, int no) {
    std::string t = tok;
    double scale = unit_um;
    if (t.size() > 2 && t.compare(t.size() - 2, 2, "um") == 0) {
        t = t.substr(0, t.size() - 2);
        scale = 1.0;
    }
    double v;
    if (!to_double(t, v)) fail_at(path, no, "bad FIXED_BBOX value '" + tok + "'");
    return v * scale;
}

CellSize read_mag(const std::string& path) {
    std::istringstream in(read_text(path));
    std::string line;
    int no = 0;
    double num = 1, den = 1;
    bool have = false;
    double x1 = 0, y1 = 0, x2 = 0, y2 = 0;
    std::vector<std::string> bbox;
    int bbox_line = 0;
    while (std::getline(in, line)) {
        ++no;
        auto t = split_ws(line);
        if (t.size() == 3 && t[0] == "magscale") {
            if (!to_double(t[1], num) || !to_double(t[2], den) || num <= 0 || den <= 0)
                fail_at(path, no, "bad magscale");
        } else if (t.size() >= 2 && t[0] == "string" && t[1] == "FIXED_BBOX") {
            if (t.size() != 6) fail_at(path, no, "FIXED_BBOX needs four values");
            bbox.assign(t.begin() + 2, t.end());
            bbox_line = no;
            have = true;
        }
    }
    if (!have) fail(path + ": no 'string FIXED_BBOX' property (the cell width comes from it)");
    // sky130A: one lambda is 0.01 um; magscale N D makes one internal unit N/D lambda.
    double unit = 0.01 * num / den;
    x1 = mag_coord(bbox[0], unit, path, bbox_line);
    y1 = mag_coord(bbox[1], unit, path, bbox_line);
    x2 = mag_coord(bbox[2], unit, path, bbox_line);
    y2 = mag_coord(bbox[3], unit, path, bbox_line);
    CellSize s{x2 - x1, y2 - y1};
    if (s.width_um <= 0 || s.height_um <= 0) fail_at(path, bbox_line, "FIXED_BBOX is empty");
    return s;
}

CellSize read_lef(const std::string& path, const std::string& cell) {
    std::istringstream in(read_text(path));
    std::string line;
    int no = 0;
    bool inside = false;
    while (std::getline(in, line)) {
        ++no;
        auto t = split_ws(line);
        if (t.size() >= 2 && t[0] == "MACRO") inside = t[1] == cell;
        if (inside && t.size() >= 4 && t[0] == "SIZE" && t[2] == "BY") {
            CellSize s;
            std::string h = t[3];
            if (!h.empty() && h.back() == ';') h.pop_back();
            if (!to_double(t[1], s.width_um) || !to_double(h, s.height_um))
                fail_at(path, no, "bad SIZE line");
            return s;
        }
    }
    fail(path + ": no MACRO " + cell + " with a SIZE line");
}

}  // namespace

CellSize read_cell_size(const std::string& path, const std::string& cell) {
    if (path.size() > 4 && lower(path.substr(path.size() - 4)) == ".lef") return read_lef(path, cell);
    return read_mag(path);
}

}  // namespace yc

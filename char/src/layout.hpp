// Cell width from the generated layout: the FIXED_BBOX of a Magic .mag or SIZE of a LEF MACRO.
#pragma once
#include <string>

namespace yc {

struct CellSize {
    double width_um = 0, height_um = 0;
};

// path ends in .lef: reads "SIZE W BY H" of MACRO cell; otherwise a .mag with FIXED_BBOX.
CellSize read_cell_size(const std::string& path, const std::string& cell);

}  // namespace yc

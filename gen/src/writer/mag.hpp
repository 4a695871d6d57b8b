// Writer: Magic .mag text for tech sky130A (magscale 1 2, so one unit is 5 nm).
#pragma once
#include <ostream>
#include <string>

#include "layout.hpp"

namespace yoke {

void writeMag(const Layout& L, std::ostream& os);
// Writes to path through a temporary file, so a failed run leaves no .mag behind.
void writeMagFile(const Layout& L, const std::string& path);

}  // namespace yoke

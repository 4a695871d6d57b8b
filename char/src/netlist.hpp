// Finds the subckt under test in a SPICE netlist and its pin order.
#pragma once
#include <string>
#include <vector>

namespace yc {

// Returns the port names of ".subckt cell ..." (continuation lines joined); fails naming the
// file when the subckt is missing.
std::vector<std::string> subckt_pins(const std::string& path, const std::string& cell);

}  // namespace yc

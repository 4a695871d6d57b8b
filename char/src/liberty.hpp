// Writes one Liberty library (one corner, every characterized cell).
#pragma once
#include <string>
#include <vector>

#include "charfile.hpp"
#include "decks.hpp"
#include "layout.hpp"
#include "spec.hpp"

namespace yc {

struct CellData {
    const CharCell* cell;
    CellSize size;
    CellResult result;
    std::string netlist;
};

std::string liberty_text(const Spec& spec, const Corner& corner, const std::vector<CellData>& cells);

}  // namespace yc

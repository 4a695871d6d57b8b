// Liberty text: one cell group per (cell, corner) as a fragment, and the library file of a
// corner (header once, then every cell's fragment in name order).
#pragma once
#include <string>
#include <vector>

#include "decks.hpp"
#include "job.hpp"
#include "layout.hpp"

namespace yc {

// First line of every fragment; the merge checks it (cell and corner) before using the text.
std::string fragment_tag(const std::string& cell, const std::string& corner);

std::string cell_fragment(const Job& job, const Corner& corner, const CellSize& size, const CellResult& r,
                          const std::string& netlist);

// The whole library of one corner from the jobs (library-wide values, pg pins) and the
// fragments (same order). Fails naming the file when a fragment is not the cell's or corner's.
std::string library_text(const std::vector<Job>& jobs, const std::vector<std::string>& fragment_paths,
                         const std::string& corner);

}  // namespace yc

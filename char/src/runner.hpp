// Runs ngspice decks, at most `jobs` at a time, each in its own run folder.
#pragma once
#include <string>
#include <vector>

#include "decks.hpp"

namespace yc {

struct RunOutcome {
    bool ok = false;
    std::string message;  // why it failed
    double seconds = 0;
};

// Writes dir/.spiceinit and dir/deck.sp, then runs `ngspice -b deck.sp -o ngspice.log` in dir.
std::vector<RunOutcome> run_decks(const std::vector<Deck>& decks, int jobs, const std::string& ngspice);

}  // namespace yc

#pragma once

#include <functional>
#include <string>
#include <vector>

namespace tumo {

struct SpiceRun {
    std::string folder;  // holds deck.sp, and gets .spiceinit and run.log
    std::string deck;
    std::string output;  // what ngspice printed
    int status = -1;
};

// Runs each deck in its own folder with one ngspice process of one thread,
// at most `jobs` at a time, and calls `done` as each finishes. A process
// that can't start or ends with a non-zero status throws after all have ended.
void run_ngspice(std::vector<SpiceRun>& runs, int jobs, const std::function<void(const SpiceRun&)>& done);

}

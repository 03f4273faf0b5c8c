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

// throws for a failed run only once every run has ended
void run_ngspice(std::vector<SpiceRun>& runs, int jobs, const std::function<void(const SpiceRun&)>& done);

}

#pragma once

#include <map>
#include <string>
#include <vector>

namespace tumo {

// The line that a characterisation deck echoes last, so that a run cut short
// is told from a finished one.
extern const char* const end_of_run;

// Reads the printed values of a finished ngspice run: lines "name = number",
// with the measure's own trailing fields. Every expected name must appear
// once with a number; a failed measure, a garbled value, an error line or a
// missing end of run is an error naming the run.
std::map<std::string, double> read_measures(const std::string& output, const std::vector<std::string>& expected,
                                            const std::string& where);

}

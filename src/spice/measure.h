#pragma once

#include <map>
#include <string>
#include <vector>

namespace tumo {

// echoed last, to tell a run cut short
extern const char* const end_of_run;

// each expected name printed once
std::map<std::string, double> read_measures(const std::string& output, const std::vector<std::string>& expected,
                                            const std::string& where);

}

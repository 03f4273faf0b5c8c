#pragma once

#include <map>
#include <string>
#include <vector>

namespace tumo {

struct Corner {
    std::string name;
    std::string process;  // the kit's section: tt, ss, ff, sf or fs
    double vdd = 0;
    double temp = 0;
    std::map<std::string, double> params;

    double volts(const std::string& rail) const;
};

std::vector<Corner> read_corners(const std::string& path);
std::vector<Corner> parse_corners(const std::string& text, const std::string& path);

// in the order named
std::vector<Corner> pick_corners(const std::vector<Corner>& known, const std::vector<std::string>& names);

}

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

    // the rail's voltage at this corner: VPWR, VDDL or VGND
    double volts(const std::string& rail) const;
};

// The [[corner]] tables of a specification file.
std::vector<Corner> read_corners(const std::string& path);
std::vector<Corner> parse_corners(const std::string& text, const std::string& path);

// The named corners, in the order given; an unknown name is an error.
std::vector<Corner> pick_corners(const std::vector<Corner>& known, const std::vector<std::string>& names);

}

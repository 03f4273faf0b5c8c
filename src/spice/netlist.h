#pragma once

#include <map>
#include <string>
#include <vector>

#include "geom/shape.h"

namespace tumo {

struct Device {
    std::string name;
    std::string drain, gate, source, body;
    std::string model;
    Coord w = 0;
    Coord l = 0;
    int m = 1;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;

    const Device& device(const std::string& name) const;
    // terminals and ports on the net
    int uses(const std::string& net) const;
};

// kit MOS instances only, W and L in um
Subcircuit read_subcircuit(const std::string& path);
Subcircuit parse_subcircuit(const std::string& text, const std::string& source);

// Extracted wires of a few milliohms beside a gmin of 1e-18 leave the matrix
// too ill-conditioned for picoamp currents, so every two-terminal resistor
// below the floor is raised to it.
std::string raise_small_resistors(const std::string& text, double floor_ohms, const std::string& source);

}

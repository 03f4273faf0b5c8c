#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "char/model.h"

namespace tumo {

struct CharOptions {
    std::vector<std::string> cells;
    std::vector<std::string> corners;
    std::string limits = "signoff/tumo.limits.toml";
    std::string sources = "cells";         // C.cell and C.v
    std::string extracted = "build/extracted";
    std::string work = "build/char";       // one run folder for each cell and corner
    std::string lib;                       // {corner} stands for the corner's name
    std::string library = "tumo_{corner}"; // the library's name
    std::string verilog;                   // folder for the models with their specify blocks
    int jobs = 1;
    Grid grid;
};

// Characterises the cells at the corners and writes every library and model
// at the end, or nothing.
void characterise(const CharOptions& options, std::ostream& progress);

// the default grid: five slews and five loads
Grid default_grid();

}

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
    std::string library = "tumo_{corner}"; // Liberty library name
    std::string verilog;                   // folder for the models with specify blocks
    int jobs = 1;
    Grid grid;
};

// writes every file at the end, or none
void characterise(const CharOptions& options, std::ostream& progress);

Grid default_grid();

}

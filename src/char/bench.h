#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/cell_file.h"
#include "char/model.h"
#include "spec/corner.h"

namespace tumo {

CellPlan make_plan(const CellSource& source, const std::string& extracted_path);

struct Deck {
    std::string text;
    std::vector<std::string> measures;  // every name the run must print
    int points = 0;                     // grid points simulated
};

constexpr double edge_window = 10.0;  // ns for each input edge to settle

// pin capacitance point, a 167 ps ramp into 10 fF
constexpr double pin_capacitance_slew = 0.1;
constexpr double pin_capacitance_load = 0.01;

Deck write_deck(const CellPlan& cell, const Corner& corner, const Grid& grid);

CellFigures read_figures(const CellPlan& cell, const Corner& corner, const Grid& grid,
                         const std::map<std::string, double>& measures);

}

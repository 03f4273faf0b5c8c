#pragma once

#include <map>
#include <string>
#include <vector>

#include "cell/cell_file.h"
#include "char/corner.h"
#include "char/model.h"

namespace tumo {

// The cell's pins and area from its source, and its ports and netlist from
// the extracted subcircuit that signoff wrote.
CellPlan make_plan(const CellSource& source, const std::string& extracted_path);

struct Deck {
    std::string text;
    std::vector<std::string> measures;  // every name the run must print
    int points = 0;                     // grid points simulated
};

// Time that each input edge is given to settle, ns.
constexpr double edge_window = 10.0;

// The grid point where the pin capacitance is read. A 0.1 ns slew is a
// 167 ps ramp from rail to rail.
constexpr double pin_capacitance_slew = 0.1;
constexpr double pin_capacitance_load = 0.01;

Deck write_deck(const CellPlan& cell, const Corner& corner, const Grid& grid);

CellFigures read_figures(const CellPlan& cell, const Corner& corner, const Grid& grid,
                         const std::map<std::string, double>& measures);

}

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

// The pin capacitance is read at 0.4 ns, the middle of the slew index and
// near the edge of a kit buffer on VDDL, because a faster ramp ends before
// the Miller charge of a shifter's pull-downs is drawn.
constexpr double pin_capacitance_slew = 0.4;
constexpr double pin_capacitance_load = 0.01;

constexpr double resistor_floor_ohms = 1.0;

Deck write_deck(const CellPlan& cell, const Corner& corner, const Grid& grid);

CellFigures read_figures(const CellPlan& cell, const Corner& corner, const Grid& grid,
                         const std::map<std::string, double>& measures);

}

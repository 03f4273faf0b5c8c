#pragma once

#include <string>
#include <vector>

#include "char/corner.h"
#include "char/model.h"

namespace tumo {

// One corner's library of every characterised cell.
std::string liberty_text(const std::string& library, const Corner& corner, const Grid& grid,
                         const std::vector<CellFigures>& cells);

// The load at which the slowest of the tables' output slews, over every
// input slew, reaches the limit, linear between index points: the largest
// load when none reaches it, and an error when the smallest load is past it.
double largest_load(const std::vector<const Table*>& slews, const std::vector<double>& loads, double limit);

// The input voltage range stated on every input that belongs to VDDL.
constexpr double vddl_lowest = 1.00;
constexpr double vddl_highest = 1.95;

}

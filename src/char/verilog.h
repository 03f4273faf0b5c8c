#pragma once

#include <string>

#include "char/model.h"

namespace tumo {

// The slew and load at which the Verilog delays are read: a 50 ps
// rail-to-rail edge, whose 20 % to 80 % slew is 30 ps, into 10 fF.
constexpr double specify_slew = 0.03;
constexpr double specify_load = 0.01;

// The model's text with its specify block written, or rewritten, from the
// cell's tables at the specify slew and load, which must be grid points.
std::string with_specify(const std::string& model, const CellFigures& cell, const Grid& grid);

}

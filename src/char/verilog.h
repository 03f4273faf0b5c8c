#pragma once

#include <string>

#include "char/model.h"

namespace tumo {

// a 50 ps rail-to-rail edge into 10 fF
constexpr double specify_slew = 0.03;
constexpr double specify_load = 0.01;

// replaces a specify block that the model has
std::string with_specify(const std::string& model, const CellFigures& cell, const Grid& grid);

}

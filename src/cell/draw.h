#pragma once

#include <string>

#include "cell/cell_file.h"
#include "geom/shape.h"
#include "spice/netlist.h"

namespace tumo {

struct DrawnCell {
    Layout layout;
    Subcircuit schematic;
    int sites = 0;
    int rows = 1;
};

DrawnCell draw_cell(const CellSource& source);

}

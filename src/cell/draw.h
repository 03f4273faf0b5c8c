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

// Builds the layout of a cell from its source and schematic: the row
// template, every device of the schematic where the strips place it, gate
// columns and contacts, supply straps, the routes and the pins.
DrawnCell draw_cell(const CellSource& source);

}

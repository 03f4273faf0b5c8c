#pragma once

#include "geom/shape.h"

namespace tumo::row {

// the sky130_fd_sc_hd row, so tumo cells abut kit cells
constexpr Coord site_width = 460;
constexpr Coord height = 2720;
constexpr Coord met1_rail = 480;
constexpr Coord li1_rail = 170;
constexpr Coord nwell_bottom = 1305;
constexpr Coord nwell_overhang = 190;
constexpr Coord n_edge = 235;  // n+ diffusion starts here, clear of the flipped row below
constexpr Coord p_edge = 2485;
constexpr Coord nsdm_top = 1015;
constexpr Coord psdm_bottom = 1355;
constexpr Coord implant_overhang = 190;
constexpr Coord threshold_bottom = 1250;
constexpr Coord rail_contact_offset = 145;  // mcon on the rails sit on the 0.46 um tracks

}

namespace tumo {

// Rails, wells, implants, markers and the supply ports of a cell of `sites`
// sites. Port numbers follow the schematic.
void add_row_template(Layout& layout, int sites, int vpwr_port, int vgnd_port, int vpb_port, int vnb_port);

}

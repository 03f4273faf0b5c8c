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

// the double-height site unithddbl, with rails VGND, VPWR and VGND
constexpr Coord double_height = 2 * height;
constexpr Coord band_top = double_height - nwell_bottom;
constexpr Coord upper_n_edge = double_height - n_edge;
constexpr Coord upper_nsdm_bottom = double_height - nsdm_top;
constexpr Coord upper_psdm_top = double_height - psdm_bottom;
constexpr Coord upper_threshold_top = double_height - threshold_bottom;
constexpr Coord rail_psdm_bottom = double_height - height - implant_overhang;  // psdm runs across the VPWR rail, as in kit cells

// The VDDL island and the VPWR band above it. A flipped VDDL cell below puts
// its island as close to the shared VGND rail, so 0.635 um keeps the two
// islands 1.27 um apart (nwell.2a). From the sides, a neighbour's n-well
// reaches 0.19 um into the cell.
constexpr Coord island_bottom_min = 635;
constexpr Coord island_side_min = 1460;
constexpr Coord island_size_min = 840;   // nwell.1
constexpr Coord island_to_band = 1270;   // nwell.2a
constexpr Coord track_offset = 230;      // met2 tracks at x = 0.23 + 0.46 k

}

namespace tumo {

void add_row_template(Layout& layout, int sites, int vpwr_port, int vgnd_port, int vpb_port, int vnb_port);

// The lower row's implants depend on its devices, so the drawer adds them.
void add_double_row_template(Layout& layout, int sites, Coord band, int vpwr_port, int vgnd_port, int vpb_port,
                             int vnb_port);

void check_island(const Rect& island, Coord band, int sites);

}

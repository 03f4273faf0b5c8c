#include "cell/template.h"

#include <stdexcept>
#include <string>

namespace tumo {

using namespace row;

namespace {

void add_rail(Layout& layout, Coord width, Coord y, int sites) {
    layout.add("met1", {0, y - met1_rail / 2, width, y + met1_rail / 2});
    layout.add("li1", {0, y - li1_rail / 2, width, y + li1_rail / 2});
    for (int k = 0; k < sites; ++k) {
        Coord x = rail_contact_offset + k * site_width;
        layout.add("mcon", {x, y - 85, x + 170, y + 85});
    }
}

}

void add_row_template(Layout& layout, int sites, int vpwr_port, int vgnd_port, int vpb_port, int vnb_port) {
    Coord w = sites * site_width;
    layout.set_boundary({0, 0, w, height});
    layout.add("areaid.standardc", {0, 0, w, height});

    // rails
    add_rail(layout, w, 0, sites);
    add_rail(layout, w, height, sites);

    // wells and implants
    layout.add("nwell", {-nwell_overhang, nwell_bottom, w + nwell_overhang, height + nwell_overhang});
    layout.add("nsdm", {0, -implant_overhang, w, nsdm_top});
    layout.add("psdm", {0, psdm_bottom, w, height + implant_overhang});

    // supply ports
    layout.labels.push_back({"VPWR", layer("met1"), {0, height - met1_rail / 2, w, height + met1_rail / 2}, vpwr_port,
                             PinUse::power, PinDirection::inout});
    layout.labels.push_back({"VGND", layer("met1"), {0, -met1_rail / 2, w, met1_rail / 2}, vgnd_port, PinUse::ground,
                             PinDirection::inout});
    layout.labels.push_back({"VPB", layer("nwell"), {145, height - 85, 315, height + 85}, vpb_port, PinUse::power,
                             PinDirection::inout});
    layout.labels.push_back({"VNB", layer("pwell"), {145, -85, 315, 85}, vnb_port, PinUse::ground, PinDirection::inout});
}

void add_double_row_template(Layout& layout, int sites, Coord band, int vpwr_port, int vgnd_port, int vpb_port,
                             int vnb_port) {
    Coord w = sites * site_width;
    layout.set_boundary({0, 0, w, double_height});
    layout.add("areaid.standardc", {0, 0, w, double_height});

    // rails
    add_rail(layout, w, 0, sites);
    add_rail(layout, w, height, sites);
    add_rail(layout, w, double_height, sites);

    // band and the upper row's implants
    layout.add("nwell", {-nwell_overhang, band, w + nwell_overhang, band_top});
    layout.add("psdm", {0, rail_psdm_bottom, w, upper_psdm_top});
    layout.add("nsdm", {0, upper_nsdm_bottom, w, double_height + implant_overhang});

    // supply ports, VGND in two labelled pieces that the row joins
    Rect top_rail{0, double_height - met1_rail / 2, w, double_height + met1_rail / 2};
    layout.labels.push_back({"VPWR", layer("met1"), {0, height - met1_rail / 2, w, height + met1_rail / 2}, vpwr_port,
                             PinUse::power, PinDirection::inout});
    layout.labels.push_back({"VGND", layer("met1"), {0, -met1_rail / 2, w, met1_rail / 2}, vgnd_port, PinUse::ground,
                             PinDirection::inout});
    layout.labels.push_back({"VGND", layer("met1"), top_rail, vgnd_port, PinUse::ground, PinDirection::inout});
    layout.labels.push_back({"VPB", layer("nwell"), {145, band + 50, 315, band + 220}, vpb_port, PinUse::power,
                             PinDirection::inout});
    layout.labels.push_back({"VNB", layer("pwell"), {145, -85, 315, 85}, vnb_port, PinUse::ground, PinDirection::inout});
}

void check_island(const Rect& island, Coord band, int sites) {
    Coord w = sites * site_width;
    if (island.y0 < island_bottom_min)
        throw std::runtime_error("the island starts at y = " + um_text(island.y0) +
                                 " um, below 0.635 um, so a flipped VDDL cell below comes closer than 1.27 um (nwell.2a)");
    if (island.x0 < island_side_min || w - island.x1 < island_side_min)
        throw std::runtime_error("the island comes within " + um_text(std::min(island.x0, w - island.x1)) +
                                 " um of a cell side, under 1.46 um, so a neighbour's n-well comes closer than 1.27 um (nwell.2a)");
    if (island.width() < island_size_min || island.height() < island_size_min)
        throw std::runtime_error("the island is " + um_text(island.width()) + " by " + um_text(island.height()) +
                                 " um, under 0.84 um (nwell.1)");
    if (band - island.y1 < island_to_band)
        throw std::runtime_error("the VPWR band starts " + um_text(band - island.y1) +
                                 " um above the island, under 1.27 um (nwell.2a)");
    if (band_top - band < island_size_min)
        throw std::runtime_error("the VPWR band is " + um_text(band_top - band) + " um tall, under 0.84 um (nwell.1)");
}

}

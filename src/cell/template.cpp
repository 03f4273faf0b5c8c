#include "cell/template.h"

namespace tumo {

using namespace row;

void add_row_template(Layout& layout, int sites, int vpwr_port, int vgnd_port, int vpb_port, int vnb_port) {
    Coord w = sites * site_width;
    layout.set_boundary({0, 0, w, height});
    layout.add("areaid.standardc", {0, 0, w, height});

    // rails
    layout.add("met1", {0, -met1_rail / 2, w, met1_rail / 2});
    layout.add("met1", {0, height - met1_rail / 2, w, height + met1_rail / 2});
    layout.add("li1", {0, -li1_rail / 2, w, li1_rail / 2});
    layout.add("li1", {0, height - li1_rail / 2, w, height + li1_rail / 2});
    for (int k = 0; k < sites; ++k) {
        Coord x = rail_contact_offset + k * site_width;
        layout.add("mcon", {x, -85, x + 170, 85});
        layout.add("mcon", {x, height - 85, x + 170, height + 85});
    }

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

}

#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo::rules {

// sky130 rule values in nm, as the kit's Magic deck states them
constexpr Coord poly_width = 150;               // poly.1a
constexpr Coord poly_space = 210;               // poly.2
constexpr Coord poly_to_diff = 75;              // poly.4
constexpr Coord poly_endcap = 130;              // poly.8
constexpr Coord diff_past_gate = 250;           // poly.7
constexpr Coord diff_width = 150;               // difftap.1
constexpr Coord diff_space = 270;               // difftap.3
constexpr Coord nwell_over_pdiff = 180;         // difftap.8
constexpr Coord nwell_to_ndiff = 340;           // difftap.9
constexpr Coord nwell_over_ntap = 180;          // difftap.10
constexpr Coord nwell_width = 840;              // nwell.1
constexpr Coord licon = 170;                    // licon.1
constexpr Coord licon_space = 170;              // licon.2
constexpr Coord diff_over_licon = 40;           // licon.5a
constexpr Coord diff_over_licon_end = 60;       // licon.5c
constexpr Coord tap_over_licon = 40;            // licon.5a, as Magic's wiring encloses nsc and psc
constexpr Coord tap_over_licon_end = 120;       // licon.7
constexpr Coord poly_over_licon = 50;           // licon.8
constexpr Coord poly_over_licon_end = 80;       // licon.8a
constexpr Coord licon_to_gate = 55;             // licon.11
constexpr Coord poly_licon_to_diff = 190;       // licon.14
constexpr Coord poly_licon_to_pdiff = 235;      // licon.9 with psd.5a
constexpr Coord npc_over_licon = 100;           // licon.15
constexpr Coord npc_to_diff_licon = 90;         // licon.13
constexpr Coord li_width = 170;                 // li.1
constexpr Coord li_space = 170;                 // li.3
constexpr Coord li_over_licon_end = 80;         // li.5
constexpr Coord implant_over_diff = 125;        // nsd.5a, psd.5a
constexpr Coord implant_over_tap = 125;         // nsd.5b, psd.5b
constexpr Coord implant_width = 380;            // nsd.1, psd.1
constexpr Coord threshold_over_gate = 180;      // hvtp.3, lvtn.3a
constexpr Coord threshold_width = 380;          // hvtp.1, lvtn.1a
constexpr Coord mcon = 170;                     // ct.1
constexpr Coord mcon_space = 190;               // ct.2
constexpr Coord met1_over_mcon = 30;            // ct.4 with met1
constexpr Coord met1_over_mcon_end = 60;        // met1.5
constexpr Coord met1_width = 140;               // met1.1
constexpr Coord met1_space = 140;               // met1.2
constexpr Coord via = 150;                      // via.1a
constexpr Coord via_space = 170;                // via.2
constexpr Coord metal_over_via = 55;            // via.4a, met2.4
constexpr Coord metal_over_via_end = 85;        // via.5a, met2.5
constexpr Coord via2 = 200;                     // via2.1a
constexpr Coord via2_space = 200;               // via2.2
constexpr Coord met2_over_via2 = 40;            // via2.4
constexpr Coord met2_over_via2_end = 85;        // via2.5
constexpr Coord met3_over_via2 = 65;            // met3.4
constexpr Coord via3 = 200;                     // via3.1
constexpr Coord via3_space = 200;               // via3.2
constexpr Coord met3_over_via3 = 60;            // via3.4
constexpr Coord met3_over_via3_end = 90;        // via3.5
constexpr Coord met4_over_via3 = 65;            // met4.3

}

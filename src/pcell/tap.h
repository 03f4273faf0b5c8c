#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

enum class TapType { n, p };  // n: n+ tap in an n-well (ties a well), p: p+ tap in substrate

// "n" or "p"; throws with the reason on anything else.
TapType parse_tap_type(const std::string& name);

struct TapParams {
    TapType type = TapType::n;
    int rows = 1;     // licon rows (along y)
    int columns = 1;  // licon columns (along x)
};

// Throws with the reason for a cut array the tool does not draw.
void check_tap(const TapParams& p);

// The tap diffusion's size for these cuts, with the kit's enclosures, with its lower left at (0, 0).
Rect tap_box(const TapParams& p);

// Adds the tap with its diffusion's lower left corner at `at`: the tap layer, licon1 cuts, li1 over
// the cuts with the kit's li enclosure, and the implant (nsdm for n, psdm for p) with the kit's
// enclosure and minimum width. It adds no well. Returns the li1 rectangle.
Rect add_tap(Layout& layout, const TapParams& p, Point at);

// The standalone tap at the origin, and for an n tap its n-well.
Layout draw_tap(const TapParams& p);

}

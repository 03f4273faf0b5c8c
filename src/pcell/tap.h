#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

enum class TapType { n, p };  // n: n+ tap in an n-well (ties a well), p: p+ tap in substrate

TapType parse_tap_type(const std::string& name);

struct TapParams {
    TapType type = TapType::n;
    int rows = 1;     // licon rows (along y)
    int columns = 1;  // licon columns (along x)
};

void check_tap(const TapParams& p);

// lower left at the origin
Rect tap_box(const TapParams& p);

// Adds no well, which the caller draws.
Rect add_tap(Layout& layout, const TapParams& p, Point at);

Layout draw_tap(const TapParams& p);

}

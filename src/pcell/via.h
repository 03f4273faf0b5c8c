#pragma once

#include <string>

#include "geom/shape.h"

namespace tumo {

struct ViaParams {
    std::string from = "li1";
    std::string to = "met1";
    int rows = 1;
    int columns = 1;
};

void parse_cuts(const std::string& text, ViaParams& p);
void check_via(const ViaParams& p);

// each metal's larger enclosure lies along x
Layout draw_via(const ViaParams& p);

struct CutRule {
    const char* cut;
    const char* below;
    const char* above;
    Coord size;
    Coord space;
    Coord below_over;
    Coord below_over_end;
    Coord above_over;
    Coord above_over_end;
};

const CutRule& cut_above(const std::string& routing_layer);

}

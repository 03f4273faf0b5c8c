#pragma once

#include <string>
#include <vector>

#include "geom/shape.h"

namespace tumo {

enum class FetType { nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt };

FetType parse_fet_type(const std::string& name);
std::string fet_name(FetType type);  // the kit's model name, sky130_fd_pr__...
bool is_pfet(FetType type);

struct FetParams {
    FetType type = FetType::nfet_01v8;
    Coord w = 0;
    Coord l = 0;
    int nf = 1;
};

void check_fet(const FetParams& p);

struct StripGate {
    FetType type;
    Coord w;
    Coord l;
    Coord x;         // left edge of the gate poly
    Coord edge = 0;  // rail-side edge of this gate's diffusion; 0 takes the strip's
};

// region i lies left of gate i, and region gates.size() is the right end
struct Strip {
    std::vector<StripGate> gates;
    std::vector<bool> contacted;
    Coord edge = 0;
    bool grows_down = false;
    // contacts stay within these heights, so their li1 keeps clear of a rail; 0 is no bound
    Coord contact_low = 0;
    Coord contact_high = 0;
};

struct StripShapes {
    std::vector<Rect> gate_poly;       // poly over each gate with its end caps
    std::vector<Rect> region;          // each source or drain region's diffusion span
    std::vector<Rect> contact_li;      // li1 over each contacted region, empty where none
    Rect diffusion_box;
};

// poly edge to poly edge
Coord gate_gap(const StripGate& left, const StripGate& right, bool contacted, bool same_span = true);
// outer gate edge to the strip's end
Coord end_extension();
int contacts_across(Coord w);

StripShapes draw_strip(Layout& layout, const Strip& strip);

Layout draw_fet(const FetParams& p);

}

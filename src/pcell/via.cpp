#include "pcell/via.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>
#include <vector>

#include "pcell/rules.h"

namespace tumo {

using namespace rules;

namespace {

const std::vector<std::string> stack = {"li1", "met1", "met2", "met3", "met4"};

const CutRule cut_rules[] = {
    {"mcon", "li1", "met1", mcon, mcon_space, 0, 0, met1_over_mcon, met1_over_mcon_end},
    {"via", "met1", "met2", via, via_space, metal_over_via, metal_over_via_end, metal_over_via, metal_over_via_end},
    {"via2", "met2", "met3", via2, via2_space, met2_over_via2, met2_over_via2_end, met3_over_via2, met3_over_via2},
    {"via3", "met3", "met4", via3, via3_space, met3_over_via3, met3_over_via3_end, met4_over_via3, met4_over_via3},
};

int index_of(const std::string& name) {
    auto it = std::find(stack.begin(), stack.end(), name);
    if (it == stack.end()) throw std::runtime_error("unknown routing layer '" + name + "' (li1, met1 to met4)");
    return static_cast<int>(it - stack.begin());
}

}

const CutRule& cut_above(const std::string& routing_layer) {
    for (const auto& r : cut_rules)
        if (routing_layer == r.below) return r;
    throw std::runtime_error("no cut above " + routing_layer);
}

void parse_cuts(const std::string& text, ViaParams& p) {
    auto x = text.find('x');
    auto digits = [](const std::string& s) {
        return !s.empty() && s.size() <= 3 && std::all_of(s.begin(), s.end(), [](unsigned char c) { return std::isdigit(c); });
    };
    if (x == std::string::npos || !digits(text.substr(0, x)) || !digits(text.substr(x + 1)))
        throw std::runtime_error("cuts are given as ROWSxCOLUMNS, such as 2x1, not '" + text + "'");
    p.rows = std::stoi(text.substr(0, x));
    p.columns = std::stoi(text.substr(x + 1));
}

void check_via(const ViaParams& p) {
    int a = index_of(p.from), b = index_of(p.to);
    if (a >= b) throw std::runtime_error("a via goes up: " + p.from + " is not below " + p.to);
    if (p.rows < 1 || p.columns < 1) throw std::runtime_error("a via needs at least one cut in each direction");
    if (p.rows > 50 || p.columns > 50) throw std::runtime_error("a via array above 50 cuts a side is not drawn");
}

Layout draw_via(const ViaParams& p) {
    check_via(p);
    Layout layout;
    layout.name = "via_" + p.from + "_" + p.to + "_" + std::to_string(p.rows) + "x" + std::to_string(p.columns);

    int a = index_of(p.from), b = index_of(p.to);
    std::vector<Rect> cover(stack.size());
    std::vector<bool> used(stack.size(), false);
    for (int level = a; level < b; ++level) {
        const CutRule& r = cut_above(stack[level]);
        Coord pitch = r.size + r.space;
        Coord width = p.columns * r.size + (p.columns - 1) * r.space;
        Coord height = p.rows * r.size + (p.rows - 1) * r.space;
        // centre on the origin, on the grid
        Coord x0 = -((width / 2) / grid) * grid, y0 = -((height / 2) / grid) * grid;
        for (int i = 0; i < p.rows; ++i)
            for (int j = 0; j < p.columns; ++j) {
                Coord x = x0 + j * pitch, y = y0 + i * pitch;
                layout.add(r.cut, {x, y, x + r.size, y + r.size});
            }
        Rect cuts{x0, y0, x0 + width, y0 + height};
        Rect below = cuts.grown(r.below_over_end, r.below_over);
        Rect above = cuts.grown(r.above_over_end, r.above_over);
        cover[level] = used[level] ? bounding(cover[level], below) : below;
        used[level] = true;
        cover[level + 1] = used[level + 1] ? bounding(cover[level + 1], above) : above;
        used[level + 1] = true;
    }

    // each metal at least its width rule and area rule
    for (int level = a; level <= b; ++level) {
        Rect r = cover[level];
        Coord min_width = level >= 3 ? 300 : (level == 0 ? li_width : met1_width);
        Coord min_area = level == 0 ? 56100 : level == 1 ? 83000 : level == 2 ? 67600 : 240000;
        if (r.width() < min_width) r = r.grown(((min_width - r.width() + 2 * grid - 1) / (2 * grid)) * grid, 0);
        if (r.height() < min_width) r = r.grown(0, ((min_width - r.height() + 2 * grid - 1) / (2 * grid)) * grid);
        while (r.width() * r.height() < min_area) r = r.grown(grid, 0);
        layout.add(stack[level], r);
    }
    return layout;
}

}

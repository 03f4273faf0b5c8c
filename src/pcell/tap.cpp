#include "pcell/tap.h"

#include <stdexcept>

#include "pcell/rules.h"

namespace tumo {

using namespace rules;

namespace {

Coord cut_span(int count) { return count * licon + (count - 1) * licon_space; }

}

TapType parse_tap_type(const std::string& name) {
    if (name == "n") return TapType::n;
    if (name == "p") return TapType::p;
    throw std::runtime_error("unknown tap type '" + name + "' (n for an n+ tap in an n-well, p for a p+ tap)");
}

void check_tap(const TapParams& p) {
    if (p.type != TapType::n && p.type != TapType::p) throw std::runtime_error("a tap is of type n or p");
    if (p.rows < 1 || p.columns < 1) throw std::runtime_error("a tap needs at least one cut in each direction");
    if (p.rows > 50 || p.columns > 50) throw std::runtime_error("a tap above 50 cuts a side is not drawn");
}

// The kit's DRC asks of a tap contact only licon.7, along one axis. The tap
// takes it along x, where the li1 end enclosure of li.5 stays inside the tap,
// and keeps licon.5a along y as the Magic deck's wiring does for nsc and psc,
// which also lifts a 1x1 tap above the nsd.10b area.
Rect tap_box(const TapParams& p) {
    check_tap(p);
    return {0, 0, cut_span(p.columns) + 2 * tap_over_licon_end, cut_span(p.rows) + 2 * tap_over_licon};
}

Rect add_tap(Layout& layout, const TapParams& p, Point at) {
    if (!on_grid(at.x) || !on_grid(at.y)) throw std::runtime_error("a tap's corner must lie on the 5 nm grid");
    Rect tap = tap_box(p).moved(at.x, at.y);
    layout.add("tap", tap);

    // cuts
    Coord pitch = licon + licon_space;
    Coord x0 = tap.x0 + tap_over_licon_end, y0 = tap.y0 + tap_over_licon;
    for (int i = 0; i < p.rows; ++i)
        for (int j = 0; j < p.columns; ++j) {
            Coord x = x0 + j * pitch, y = y0 + i * pitch;
            layout.add("licon1", {x, y, x + licon, y + licon});
        }

    // li1 over the cuts
    Rect cuts{x0, y0, x0 + cut_span(p.columns), y0 + cut_span(p.rows)};
    Rect li = cuts.grown(li_over_licon_end, 0);
    layout.add("li1", li);

    // implant
    layout.add(p.type == TapType::n ? "nsdm" : "psdm", at_least(tap.grown(implant_over_tap), implant_width));
    return li;
}

Layout draw_tap(const TapParams& p) {
    check_tap(p);
    Layout layout;
    layout.name = std::string(p.type == TapType::n ? "ntap" : "ptap") + "_r" + std::to_string(p.rows) + "_c" +
                  std::to_string(p.columns);
    add_tap(layout, p, {0, 0});
    if (p.type == TapType::n) layout.add("nwell", at_least(tap_box(p).grown(nwell_over_ntap), nwell_width));
    return layout;
}

}

#include "pcell/fet.h"

#include <algorithm>
#include <stdexcept>

#include "geom/region.h"
#include "pcell/rules.h"

namespace tumo {

using namespace rules;

namespace {

const std::pair<const char*, FetType> type_names[] = {
    {"nfet_01v8", FetType::nfet_01v8},
    {"nfet_01v8_lvt", FetType::nfet_01v8_lvt},
    {"pfet_01v8", FetType::pfet_01v8},
    {"pfet_01v8_hvt", FetType::pfet_01v8_hvt},
    {"pfet_01v8_lvt", FetType::pfet_01v8_lvt},
};

Coord snap_down(Coord v) {
    Coord r = v % grid;
    return r < 0 ? v - r - grid : v - r;
}

}

FetType parse_fet_type(const std::string& name) {
    std::string bare = name;
    const std::string prefix = "sky130_fd_pr__";
    if (bare.rfind(prefix, 0) == 0) bare = bare.substr(prefix.size());
    for (const auto& [n, t] : type_names)
        if (bare == n) return t;
    throw std::runtime_error("unknown device type '" + name +
                             "' (known: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, pfet_01v8_lvt)");
}

std::string fet_name(FetType type) {
    for (const auto& [n, t] : type_names)
        if (t == type) return std::string("sky130_fd_pr__") + n;
    throw std::logic_error("fet type without a name");
}

bool is_pfet(FetType t) {
    return t == FetType::pfet_01v8 || t == FetType::pfet_01v8_hvt || t == FetType::pfet_01v8_lvt;
}

void check_fet(const FetParams& p) {
    std::string name = fet_name(p.type);
    if (!on_grid(p.w) || !on_grid(p.l)) throw std::runtime_error(name + ": W and L must lie on the 5 nm grid");
    if (p.nf < 1) throw std::runtime_error(name + ": nf must be at least 1");
    if (p.nf > 200) throw std::runtime_error(name + ": nf above 200 is not drawn");

    // The kit's combined models bin W from 0.42 um and L up to 20.2 um for all five types,
    // and ngspice finds no model outside them. Some per-device files in libs.ref start at 0.36 um.
    Coord w_min = 420;
    Coord l_min = p.type == FetType::pfet_01v8_lvt ? 350 : 150;
    Coord l_max = 20200;
    if (p.w < w_min)
        throw std::runtime_error(name + ": W = " + um_text(p.w) + " um is below the kit's " +
                                 um_text(w_min) + " um");
    if (p.l < l_min)
        throw std::runtime_error(name + ": L = " + um_text(p.l) + " um is below the kit's " +
                                 um_text(l_min) + " um");
    if (p.l > l_max)
        throw std::runtime_error(name + ": L = " + um_text(p.l) + " um is above the kit's " +
                                 um_text(l_max) + " um");
    if (p.w > 100000) throw std::runtime_error(name + ": W above 100 um is not drawn");
}

Coord end_extension() { return licon_to_gate + licon + diff_over_licon; }

Coord gate_gap(const StripGate& left, const StripGate& right, bool contacted, bool same_span) {
    Coord gap = contacted ? licon_to_gate + licon + licon_to_gate : poly_space;
    // a step in the diffusion sits poly_to_diff clear of the other gate and must itself be a legal diffusion
    if (!same_span) gap = std::max(gap, poly_to_diff + diff_past_gate);
    // a threshold marker ends between two gates of different flavour
    bool left_marked = left.type == FetType::pfet_01v8_hvt || left.type == FetType::pfet_01v8_lvt ||
                       left.type == FetType::nfet_01v8_lvt;
    bool right_marked = right.type == FetType::pfet_01v8_hvt || right.type == FetType::pfet_01v8_lvt ||
                        right.type == FetType::nfet_01v8_lvt;
    if (left.type != right.type && (left_marked || right_marked)) gap = std::max(gap, 2 * threshold_over_gate);
    return gap;
}

int contacts_across(Coord w) {
    Coord room = w - 2 * diff_over_licon_end;
    if (room < licon) return 0;
    return static_cast<int>((room + licon_space) / (licon + licon_space));
}

StripShapes draw_strip(Layout& layout, const Strip& s) {
    const auto& g = s.gates;
    if (g.empty()) throw std::runtime_error("a diffusion strip needs a gate");
    if (s.contacted.size() != g.size() + 1) throw std::logic_error("strip contact list has the wrong length");
    if (!s.contacted.front() || !s.contacted.back())
        throw std::runtime_error("both ends of a diffusion strip need contacts");
    // vertical span of a gate's diffusion, measured from its rail-side edge
    auto span = [&](const StripGate& gate) {
        Coord e = gate.edge ? gate.edge : s.edge;
        return s.grows_down ? std::pair<Coord, Coord>{e - gate.w, e} : std::pair<Coord, Coord>{e, e + gate.w};
    };

    for (std::size_t i = 0; i + 1 < g.size(); ++i) {
        Coord gap = g[i + 1].x - (g[i].x + g[i].l);
        Coord need = gate_gap(g[i], g[i + 1], s.contacted[i + 1], span(g[i]) == span(g[i + 1]));
        if (gap < need)
            throw std::runtime_error("gates " + std::to_string(i) + " and " + std::to_string(i + 1) + " are " +
                                     um_text(gap) + " um apart, below " + um_text(need) +
                                     " um");
    }

    StripShapes out;
    Region diffusion;
    Coord left_end = g.front().x - end_extension();
    Coord right_end = g.back().x + g.back().l + end_extension();
    Coord low = span(g.front()).first, high = span(g.front()).second;

    for (std::size_t i = 0; i <= g.size(); ++i) {
        Coord xa = i == 0 ? left_end : g[i - 1].x + g[i - 1].l;
        Coord xb = i == g.size() ? right_end : g[i].x;
        auto left = span(i == 0 ? g[0] : g[i - 1]);
        auto right = span(i == g.size() ? g.back() : g[i]);
        Coord ya = std::max(left.first, right.first), yb = std::min(left.second, right.second);
        if (yb - ya < diff_width)
            throw std::runtime_error("the diffusion of neighbouring gates " + std::to_string(i) + " overlaps by " +
                                     um_text(std::max<Coord>(0, yb - ya)) + " um only");
        diffusion.add({xa, ya, xb, yb});
        // each gate's own span reaches just past the gate, clear of the other gate's poly
        if (left != std::make_pair(ya, yb))
            diffusion.add({xa, left.first, std::min(xb - poly_to_diff, xa + diff_past_gate), left.second});
        if (right != std::make_pair(ya, yb))
            diffusion.add({std::max(xa + poly_to_diff, xb - diff_past_gate), right.first, xb, right.second});
        out.region.push_back({xa, ya, xb, yb});
        low = std::min({low, left.first, right.first});
        high = std::max({high, left.second, right.second});

        if (!s.contacted[i]) {
            out.contact_li.push_back({});
            continue;
        }
        Coord lo = ya, hi = yb;
        if (s.contact_low) lo = std::max(lo, s.contact_low - diff_over_licon_end);
        if (s.contact_high) hi = std::min(hi, s.contact_high + diff_over_licon_end);
        Coord room = hi - lo;
        int n = contacts_across(room);
        if (n < 1) throw std::runtime_error("a contacted region is too narrow for a contact");
        Coord column = n * licon + (n - 1) * licon_space;
        Coord first = lo + snap_down((room - column) / 2);
        Coord cx;
        if (i == 0)
            cx = xb - licon_to_gate - licon;
        else if (i == g.size())
            cx = xa + licon_to_gate;
        else
            cx = xa + snap_down((xb - xa - licon) / 2);
        for (int k = 0; k < n; ++k) {
            Coord y = first + k * (licon + licon_space);
            layout.add("licon1", {cx, y, cx + licon, y + licon});
        }
        Rect li{cx, first - li_over_licon_end, cx + licon, first + column + li_over_licon_end};
        layout.add("li1", li);
        out.contact_li.push_back(li);
    }

    for (const auto& gate : g) {
        auto [ya, yb] = span(gate);
        Rect poly{gate.x, ya - poly_endcap, gate.x + gate.l, yb + poly_endcap};
        layout.add("poly", poly);
        diffusion.add({gate.x, ya, gate.x + gate.l, yb});
        out.gate_poly.push_back(poly);
    }
    for (const auto& r : diffusion.strips()) layout.add("diff", r);
    out.diffusion_box = {left_end, low, right_end, high};
    return out;
}

Layout draw_fet(const FetParams& p) {
    check_fet(p);
    Layout layout;
    layout.name = fet_name(p.type).substr(14) + "_w" + std::to_string(p.w) + "_l" + std::to_string(p.l) + "_nf" +
                  std::to_string(p.nf);

    Strip strip;
    Coord x = end_extension();
    for (int i = 0; i < p.nf; ++i) {
        strip.gates.push_back({p.type, p.w, p.l, x});
        x += p.l + licon_to_gate + licon + licon_to_gate;
    }
    strip.contacted.assign(p.nf + 1, true);
    auto shapes = draw_strip(layout, strip);
    const Rect& d = shapes.diffusion_box;

    // gate contact above the diffusion, on a bar across every finger
    Coord licon_y = d.y1 + (is_pfet(p.type) ? poly_licon_to_pdiff : poly_licon_to_diff);
    Coord bar_x0 = strip.gates.front().x, bar_x1 = strip.gates.back().x + p.l;
    Region npc;
    for (const auto& gate : strip.gates) {
        Coord cx = gate.x + snap_down((p.l - licon) / 2);
        Rect cut{cx, licon_y, cx + licon, licon_y + licon};
        layout.add("licon1", cut);
        bar_x0 = std::min(bar_x0, cut.x0 - poly_over_licon);
        bar_x1 = std::max(bar_x1, cut.x1 + poly_over_licon);
        npc.add(cut.grown(npc_over_licon));
    }
    layout.add("li1", {npc.strips().front().x0 + npc_over_licon - li_over_licon_end, licon_y,
                       npc.strips().back().x1 - npc_over_licon + li_over_licon_end, licon_y + licon});
    for (const auto& gate : strip.gates) layout.add("poly", {gate.x, d.y1, gate.x + p.l, licon_y});
    layout.add("poly", {bar_x0, licon_y - poly_over_licon_end, bar_x1, licon_y + licon + poly_over_licon_end});
    Rect npc_box = at_least(
        {npc.strips().front().x0, licon_y - npc_over_licon, npc.strips().back().x1, licon_y + licon + npc_over_licon},
        270);
    layout.add("npc", npc_box);

    // implant, threshold marker and well
    bool p_type = is_pfet(p.type);
    layout.add(p_type ? "psdm" : "nsdm", at_least(d.grown(implant_over_diff), implant_width));
    Rect gates{strip.gates.front().x, d.y0, strip.gates.back().x + p.l, d.y1};
    if (p.type == FetType::pfet_01v8_hvt) layout.add("hvtp", at_least(gates.grown(threshold_over_gate), threshold_width));
    if (p.type == FetType::nfet_01v8_lvt || p.type == FetType::pfet_01v8_lvt)
        layout.add("lvtn", at_least(gates.grown(threshold_over_gate), threshold_width));
    if (p_type) layout.add("nwell", at_least(d.grown(nwell_over_pdiff), nwell_width));
    return layout;
}

}

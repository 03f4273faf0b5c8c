#include "cell/draw.h"

#include <algorithm>
#include <functional>
#include <map>
#include <set>
#include <stdexcept>

#include "cell/template.h"
#include "geom/region.h"
#include "pcell/fet.h"
#include "pcell/rules.h"
#include "pcell/tap.h"
#include "pcell/via.h"

namespace tumo {

using namespace rules;
using row::li1_rail;

namespace {

struct Placed {
    const Device* device = nullptr;
    FetType type{};
    Rect gate_poly;      // poly over the diffusion with its end caps
    std::string row;
};

// where a row's devices lie, and the rails its supply contacts strap to
struct RowSpec {
    bool p_type = false;
    Coord edge = 0;
    bool grows_down = false;
    Coord low = 0;
    Coord high = 0;
    Coord contact_low = 0;
    Coord contact_high = 0;
    std::vector<std::pair<std::string, Coord>> straps;
};

RowSpec row_spec(const std::string& name, const CellSource& src) {
    Coord clear = li1_rail / 2 + li_space + li_over_licon_end;
    Coord band = src.island.band;
    const Rect& island = src.island.rect;
    RowSpec r;
    r.contact_low = clear;
    r.contact_high = row::height - clear;
    if (name == "n") {
        r.edge = r.low = row::n_edge;
        r.high = row::nwell_bottom - nwell_to_ndiff;
        r.straps = {{"VGND", 0}, {"VPWR", row::height}};
    } else if (name == "p") {
        r.p_type = r.grows_down = true;
        r.edge = r.high = row::p_edge;
        r.low = row::nwell_bottom + nwell_over_pdiff;
        r.straps = {{"VGND", 0}, {"VPWR", row::height}};
    } else if (name == "lower") {
        r.edge = r.low = row::n_edge;
        r.high = band - nwell_to_ndiff;
        r.straps = {{"VGND", 0}};
    } else if (name == "island") {
        r.p_type = true;
        r.edge = r.low = island.y0 + nwell_over_pdiff;
        r.high = island.y1 - nwell_over_pdiff;
    } else if (name == "band") {
        r.p_type = true;
        r.edge = r.low = band + nwell_over_pdiff;
        r.high = row::band_top - nwell_over_pdiff;
        r.contact_low = row::height + clear;
        r.contact_high = row::double_height - clear;
        r.straps = {{"VPWR", row::height}};
    } else {
        r.grows_down = true;
        r.edge = r.high = row::upper_n_edge;
        r.low = row::band_top + nwell_to_ndiff;
        r.contact_low = row::height + clear;
        r.contact_high = row::double_height - clear;
        r.straps = {{"VGND", row::double_height}};
    }
    return r;
}

bool is_lvt(FetType t) { return t == FetType::nfet_01v8_lvt || t == FetType::pfet_01v8_lvt; }

// the part of a gate's poly that lies over its diffusion
Rect gate_area(const Rect& gate_poly) { return {gate_poly.x0, gate_poly.y0 + poly_endcap, gate_poly.x1, gate_poly.y1 - poly_endcap}; }

// the larger of the gaps along x and y, negative where the two overlap
Coord separation(const Rect& a, const Rect& b) {
    Coord dx = std::max(a.x0, b.x0) - std::min(a.x1, b.x1);
    Coord dy = std::max(a.y0, b.y0) - std::min(a.y1, b.y1);
    return std::max(dx, dy);
}

// Gaps under the marker's spacing close, and a span that ends closer than
// that to a cell side runs to the side.
std::vector<std::pair<Coord, Coord>> marker_spans(std::vector<std::pair<Coord, Coord>> spans, Coord width) {
    std::sort(spans.begin(), spans.end());
    std::vector<std::pair<Coord, Coord>> out;
    for (auto s : spans) {
        if (!out.empty() && s.first - out.back().second < threshold_width)
            out.back().second = std::max(out.back().second, s.second);
        else
            out.push_back(s);
    }
    for (auto& s : out) {
        if (s.first < threshold_width) s.first = 0;
        if (width - s.second < threshold_width) s.second = width;
    }
    return out;
}

// The marker opens from below around each gate of the other flavour, and its
// top edge stays whole.
Region threshold_marker(const std::vector<const Placed*>& marked, const std::vector<const Placed*>& plain, Coord bottom,
                        Coord top, Coord width, const std::function<void(const std::string&)>& fail) {
    std::vector<std::pair<Coord, Coord>> spans;
    Coord opening = bottom;
    for (const auto* g : plain) {
        spans.push_back({g->gate_poly.x0 - threshold_over_gate, g->gate_poly.x1 + threshold_over_gate});
        opening = std::max(opening, g->gate_poly.y1 - poly_endcap + threshold_over_gate);
    }
    if (!plain.empty() && top - opening < threshold_width)
        fail("a standard-threshold p gate ends above " + um_text(top - threshold_width - threshold_over_gate) +
             " um, which leaves no legal hvtp bridge over it; lower its strip's edge");
    Region marker({{0, bottom, width, top}});
    for (const auto& [a, b] : marker_spans(spans, width)) marker = marker - Region({{a, bottom, b, opening}});
    for (const auto* g : marked)
        if (!(Region({g->gate_poly.grown(threshold_over_gate, 0)}) - marker).empty())
            fail("an hvt gate at x = " + std::to_string(to_um(g->gate_poly.x0)) + " um comes within 0.18 um of a standard-threshold one");
    return marker;
}

}

DrawnCell draw_cell(const CellSource& src) {
    DrawnCell out;
    out.schematic = read_subcircuit(src.schematic);
    const Subcircuit& sch = out.schematic;
    out.sites = src.sites;
    out.rows = src.rows;
    Layout& L = out.layout;
    L.name = src.name;
    auto fail = [&](const std::string& what) -> void { throw std::runtime_error(src.path + ": " + what); };
    if (sch.name != src.name) fail("the schematic's subcircuit is " + sch.name + ", not " + src.name);
    Coord width = src.sites * row::site_width;
    bool two_rows = src.rows == 2;
    Coord cell_height = two_rows ? row::double_height : row::height;

    auto port = [&](const std::string& n) {
        auto it = std::find(sch.ports.begin(), sch.ports.end(), n);
        return it == sch.ports.end() ? 0 : static_cast<int>(it - sch.ports.begin()) + 1;
    };
    std::vector<std::string> supplies = {"VPWR", "VGND", "VPB", "VNB"};
    if (two_rows) supplies.push_back("VDDL");
    for (const auto& supply : supplies)
        if (!port(supply)) fail("the schematic has no port " + supply);
    const Rect& island = src.island.rect;
    if (two_rows) {
        try {
            check_island(island, src.island.band, src.sites);
        } catch (const std::runtime_error& e) {
            fail(std::string("island: ") + e.what());
        }
        add_double_row_template(L, src.sites, src.island.band, port("VPWR"), port("VGND"), port("VPB"), port("VNB"));
    } else {
        add_row_template(L, src.sites, port("VPWR"), port("VGND"), port("VPB"), port("VNB"));
    }

    // devices in strips
    std::map<std::string, Placed> placed;
    std::vector<std::pair<std::string, Rect>> strip_boxes;
    std::vector<Rect> island_diffusions;
    std::vector<Rect> upper_diffusions;
    for (std::size_t si = 0; si < src.strips.size(); ++si) {
        const auto& s = src.strips[si];
        std::string where = "strip " + std::to_string(si + 1);
        RowSpec spec = row_spec(s.row, src);
        std::vector<const Device*> devices;
        std::set<std::string> in_strip;
        for (const auto& name : s.devices) {
            auto it = std::find_if(sch.devices.begin(), sch.devices.end(), [&](const Device& d) { return d.name == name; });
            if (it == sch.devices.end()) fail(where + ": the schematic has no device " + name);
            const Device& d = *it;
            if (placed.count(name) || !in_strip.insert(name).second) fail(where + ": " + name + " is placed twice");
            if (d.m != 1) fail(where + ": " + name + " has m = " + std::to_string(d.m) + ", which strips do not draw yet");
            FetType t = parse_fet_type(d.model);
            try {
                check_fet({t, d.w, d.l, 1});
            } catch (const std::runtime_error& e) {
                fail(where + ": " + name + ": " + e.what());
            }
            if (is_lvt(t) && !two_rows) fail(where + ": " + name + " is lvt, and one-row cells do not draw lvtn yet");
            if (is_pfet(t) != spec.p_type) fail(where + ": " + name + " is in the wrong row");
            if (s.row == "island" && d.body != "VDDL") fail(where + ": " + name + " is in the island, so its body must be VDDL");
            if (s.row == "band" && d.body != "VPB") fail(where + ": " + name + " is in the VPWR band, so its body must be VPB");
            devices.push_back(&d);
        }

        // orient each device so neighbours share a terminal
        std::vector<std::string> nodes;
        for (int first = 0; first < 2 && nodes.empty(); ++first) {
            std::vector<std::string> trial;
            const Device* d0 = devices[0];
            trial.push_back(first == 0 ? d0->source : d0->drain);
            trial.push_back(first == 0 ? d0->drain : d0->source);
            bool ok = s.left.empty() || trial[0] == s.left;
            for (std::size_t k = 1; ok && k < devices.size(); ++k) {
                const Device* d = devices[k];
                if (d->source == trial.back())
                    trial.push_back(d->drain);
                else if (d->drain == trial.back())
                    trial.push_back(d->source);
                else
                    ok = false;
            }
            if (ok) nodes = trial;
        }
        if (nodes.empty()) fail(where + ": neighbouring devices share no terminal" + (s.left.empty() ? "" : " with " + s.left + " at the left"));
        if (s.left.empty() && devices.size() == 1 && devices[0]->source != devices[0]->drain)
            fail(where + ": give left = the net at the strip's left end");

        Strip strip;
        strip.edge = spec.edge;
        strip.grows_down = spec.grows_down;
        strip.contact_low = spec.contact_low;
        strip.contact_high = spec.contact_high;
        for (std::size_t k = 0; k < devices.size(); ++k) {
            const Device* d = devices[k];
            Coord e = s.edges.empty() ? strip.edge : s.edges[k];
            Coord lo = spec.grows_down ? e - d->w : e;
            Coord hi = spec.grows_down ? e : e + d->w;
            if (lo < spec.low || hi > spec.high)
                fail(where + ": " + d->name + " leaves the " + s.row + " row, which runs from " + um_text(spec.low) + " to " + um_text(spec.high) + " um");
            strip.gates.push_back({parse_fet_type(d->model), d->w, d->l, s.x[k], e});
        }
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            bool end = k == 0 || k + 1 == nodes.size();
            // a node that only joins its two neighbours needs no contact
            strip.contacted.push_back(end || sch.uses(nodes[k]) > 2 || nodes[k] == "VPWR" || nodes[k] == "VGND" || nodes[k] == "VDDL");
        }
        StripShapes shapes;
        std::size_t first_shape = L.shapes.size();
        try {
            shapes = draw_strip(L, strip);
        } catch (const std::runtime_error& e) {
            fail(where + ": " + e.what());
        }
        const Rect& mine = shapes.diffusion_box;
        if (mine.x0 < diff_space / 2 || mine.x1 > width - diff_space / 2)
            fail(where + ": diffusion comes closer than 0.135 um to the cell side");
        for (const auto& [other, box] : strip_boxes)
            if (separation(box, mine) < diff_space) fail(where + ": its diffusion comes within 0.27 um of " + other + "'s");
        strip_boxes.push_back({where, mine});
        if (two_rows && s.row == "island" && !island.grown(-nwell_over_pdiff).contains(mine))
            fail(where + ": its diffusion comes closer than 0.18 um to the island's edge (difftap.8)");
        if (two_rows && s.row == "island") island_diffusions.push_back(mine);
        if (two_rows && s.row == "upper")
            for (std::size_t k = first_shape; k < L.shapes.size(); ++k)
                if (L.shapes[k].layer.name == "diff") upper_diffusions.push_back(L.shapes[k].rect);
        if (two_rows && !spec.p_type && separation(island, mine) < nwell_to_ndiff)
            fail(where + ": its n+ diffusion comes within 0.34 um of the island (difftap.9)");
        // a kit neighbour's n-well reaches 0.19 um into the cell from y = 1.305 um
        Coord neighbour_well = row::nwell_overhang + nwell_to_ndiff;
        if (two_rows && s.row == "lower" && mine.y1 > row::nwell_bottom - nwell_to_ndiff &&
            (mine.x0 < neighbour_well || mine.x1 > width - neighbour_well))
            fail(where + ": its n+ diffusion above 0.965 um comes within 0.34 um of a neighbour's n-well, which reaches 0.19 um into the cell");

        for (std::size_t k = 0; k < nodes.size(); ++k) {
            const Rect& li = shapes.contact_li[k];
            if (li.empty()) continue;
            for (const auto& [net, y] : spec.straps)
                if (nodes[k] == net) L.add("li1", {li.x0, std::min(y, li.y0), li.x1, std::max(y, li.y1)});
        }
        for (std::size_t k = 0; k < devices.size(); ++k)
            placed[devices[k]->name] = {devices[k], strip.gates[k].type, shapes.gate_poly[k], s.row};
    }
    for (const auto& d : sch.devices)
        if (!placed.count(d.name)) fail("device " + d.name + " of the schematic is not placed");

    // The high-threshold marker covers the p half of the row, as in the kit's
    // cells, so it meets its neighbours' along the sides and the top edge. Around
    // a standard-threshold gate it opens from below and keeps a full-width
    // bridge at the top, so that no row above can meet it in a narrow neck. In
    // a two-row cell it covers the upper row's p half in the same way.
    {
        std::string p_row = two_rows ? "band" : "p";
        std::vector<const Placed*> marked_gates, plain_gates;
        for (const auto& [n, p] : placed)
            if (p.row == p_row) (p.type == FetType::pfet_01v8_hvt ? marked_gates : plain_gates).push_back(&p);
        for (const auto& [n, p] : placed)
            if (p.type == FetType::pfet_01v8_hvt && p.row != p_row) fail(n + " is hvt outside the VPWR p row");
        if (!marked_gates.empty()) {
            Coord bottom = row::threshold_bottom, top = row::height;
            if (two_rows) {
                bottom = row::height;
                top = row::upper_threshold_top;
                for (const auto* g : marked_gates) top = std::max(top, g->gate_poly.y1 - poly_endcap + threshold_over_gate);
            } else {
                for (const auto* g : marked_gates) bottom = std::min(bottom, g->gate_poly.y0 + poly_endcap - threshold_over_gate);
            }
            Region marker = threshold_marker(marked_gates, plain_gates, bottom, top, width, fail);
            for (const auto& r : marker.strips()) L.add("hvtp", r);
        }
    }

    // Low-threshold markers enclose their gates by 0.18 um, merge where they
    // would come closer than 0.38 um, and keep clear of every other gate by the
    // kit's 0.36 um (lvtn.3a), of a gate beside them in the source-drain
    // direction by 0.415 um (lvtn.3b), and of hvt gates by 0.74 um (lvtn.9).
    {
        std::vector<Rect> boxes;
        for (const auto& [n, p] : placed)
            if (is_lvt(p.type)) boxes.push_back(gate_area(p.gate_poly).grown(threshold_over_gate));
        for (bool merged = true; merged;) {
            merged = false;
            for (std::size_t i = 0; i < boxes.size() && !merged; ++i)
                for (std::size_t j = i + 1; j < boxes.size() && !merged; ++j)
                    if (separation(boxes[i], boxes[j]) < threshold_width) {
                        boxes[i] = bounding(boxes[i], boxes[j]);
                        boxes.erase(boxes.begin() + static_cast<long>(j));
                        merged = true;
                    }
        }
        for (const auto& [n, p] : placed) {
            if (!is_lvt(p.type)) continue;
            for (const auto& [m, q] : placed) {
                Coord need = q.type == FetType::pfet_01v8_hvt ? 740 : is_lvt(q.type) ? 0 : 360;
                if (need && separation(gate_area(p.gate_poly), gate_area(q.gate_poly)) < need)
                    fail("lvt " + n + " comes within " + um_text(need) + " um of " + m);
            }
        }
        for (const auto& [n, p] : placed) {
            if (is_lvt(p.type)) continue;
            Rect gate = gate_area(p.gate_poly);
            for (const auto& b : boxes) {
                if (b.overlaps(gate)) fail("the lvtn marker reaches the gate of " + n);
                // Magic's deck also holds the marker 0.415 um from a gate beside it in the source-drain direction
                bool beside = gate.y0 < b.y1 && gate.y1 > b.y0;
                if (beside && std::max(gate.x0 - b.x1, b.x0 - gate.x1) < 415)
                    fail("the lvtn marker comes within 0.415 um of " + n + " in its source-drain direction (lvtn.3b)");
            }
        }

        // half the marker spacing at every edge keeps two cells' markers 0.38 um apart (lvtn.2)
        for (auto& b : boxes) {
            b = at_least(b, threshold_width);
            Coord half = threshold_width / 2;
            if (b.x0 < half || b.x1 > width - half || b.y0 < half || b.y1 > cell_height - half)
                fail("an lvtn marker comes within 0.19 um of the cell's edge; move its devices inwards");
        }
        for (const auto& b : boxes) L.add("lvtn", b);
    }

    // island, tap and VDDL segment
    if (two_rows) {
        L.add("nwell", island);
        TapParams tap{TapType::n, src.island.tap_rows, src.island.tap_columns};
        Rect tap_diffusion;
        try {
            check_tap(tap);
            tap_diffusion = tap_box(tap).moved(src.island.tap.x, src.island.tap.y);
        } catch (const std::runtime_error& e) {
            fail(std::string("island tap: ") + e.what());
        }
        if (!island.grown(-nwell_over_pdiff).contains(tap_diffusion))
            fail("island: the n-tap comes closer than 0.18 um to the island's edge");
        for (const auto& d : island_diffusions)
            if (separation(d, tap_diffusion) < diff_space) fail("island: the n-tap comes within 0.27 um of a p+ diffusion");
        for (const auto& [where, box] : strip_boxes)
            if (box.overlaps(tap_diffusion)) fail("island: the n-tap overlaps the diffusion of " + where);
        Layout tap_shapes;
        add_tap(tap_shapes, tap, src.island.tap);
        Region tap_implant;
        for (const auto& s : tap_shapes.shapes) {
            if (s.layer.name == "nsdm") tap_implant.add(s.rect);
            L.add(s.layer, s.rect);
        }

        Region psdm;
        for (const auto& d : island_diffusions) {
            psdm.add(at_least(d.grown(implant_over_diff), implant_width));
        }
        if (!(psdm & tap_implant).empty()) fail("island: the n-tap's nsdm meets the psdm of the island's p+ diffusion");
        Region nsdm({{0, -row::implant_overhang, width, row::rail_psdm_bottom}});
        for (const auto& r : (nsdm - psdm).strips()) L.add("nsdm", r);
        for (const auto& r : psdm.strips()) L.add("psdm", r);

        // An upper n+ diffusion may reach below the kit's nsdm edge at 4.425 um,
        // so its implant grows down with it. At the sides the edge stays at
        // 4.425 um, 0.38 um above the nsdm of the kit's tap cell beside.
        Region upper_nsdm;
        for (const auto& d : upper_diffusions) {
            Rect r = d.grown(implant_over_diff);
            if (r.y0 >= row::upper_nsdm_bottom) continue;
            r.y1 = row::upper_nsdm_bottom;
            if (r.x0 < implant_width || width - r.x1 < implant_width)
                fail("an upper n+ diffusion below 4.55 um comes within 0.505 um of a cell side, where nsdm must stay at 4.425 um");
            upper_nsdm.add(r);
        }
        for (const auto& r : upper_nsdm.strips()) L.add("nsdm", r);

        const Rect& supply = src.island.supply;
        Coord centre = (supply.x0 + supply.x1) / 2;
        if ((centre - row::track_offset) % row::site_width != 0 || (supply.x0 + supply.x1) % 2 != 0)
            fail("island: the VDDL segment is not centred on a met2 track, x = 0.23 + 0.46 k um");
        if (supply.width() < met1_width)
            fail("island: the VDDL segment is narrower than 0.14 um (met2.1)");
        if (supply.x0 < 0 || supply.x1 > width || supply.y0 < met1_space / 2 || supply.y1 > cell_height - met1_space / 2)
            fail("island: the VDDL segment must lie inside the cell, 0.07 um clear of its top and bottom edges");
        L.add("met2", supply);
        L.labels.push_back({"VDDL", layer("met2"), supply, port("VDDL"), PinUse::power, PinDirection::inout});
    }

    // gate columns and contacts
    Region npc;
    std::vector<Rect> poly_contacts;
    auto add_contact = [&](Point at, bool li_along_x, const std::string& where) {
        Rect cut{at.x - licon / 2, at.y - licon / 2, at.x + licon / 2, at.y + licon / 2};
        if (!on_grid(cut.x0) || !on_grid(cut.y0)) fail(where + ": the contact's corners are off the 5 nm grid");
        L.add("licon1", cut);
        Rect pad = cut.grown(poly_over_licon, poly_over_licon_end);
        L.add("poly", pad);
        L.add("li1", li_along_x ? cut.grown(li_over_licon_end, 0) : cut.grown(0, li_over_licon_end));
        npc.add(cut.grown(npc_over_licon));
        poly_contacts.push_back(cut);
        return pad;
    };
    for (std::size_t gi = 0; gi < src.gates.size(); ++gi) {
        const auto& g = src.gates[gi];
        std::string where = "gate " + std::to_string(gi + 1);
        std::vector<const Placed*> column;
        for (const auto& name : g.devices) {
            auto it = placed.find(name);
            if (it == placed.end()) fail(where + ": " + name + " is not placed");
            column.push_back(&it->second);
        }
        const Placed* low = column.front();
        const Placed* high = column.back();
        if (column.size() == 2) {
            if (low->gate_poly.y0 > high->gate_poly.y0) std::swap(low, high);
            if (low->row == high->row) fail(where + ": a column joins one device from each of two rows");
            if (low->device->gate != high->device->gate) fail(where + ": the two gates are on different nets");
            const Rect& a = low->gate_poly;
            const Rect& b = high->gate_poly;
            if (a.x0 == b.x0) {
                L.add("poly", {a.x0, a.y1, std::max(a.x1, b.x1), b.y0});
            } else {
                if (!g.has_jog) fail(where + ": the gates are offset, so the column needs a jog");
                Coord half = std::max(a.width(), b.width()) / 2;
                Rect step{std::min(a.x0, b.x0), g.jog - half, std::max(a.x1, b.x1), g.jog + half};
                if (step.y0 <= a.y1 || step.y1 >= b.y0) fail(where + ": the jog lies outside the gap between the rows");
                L.add("poly", {a.x0, a.y1, a.x1, step.y1});
                L.add("poly", step);
                L.add("poly", {b.x0, step.y0, b.x1, b.y0});
            }
        }
        for (const auto& at : g.contacts) {
            Rect pad = add_contact(at, g.li_along_x, where);

            // reach the column from the pad, at the pad's height
            const Placed* near = g.has_jog && at.y > g.jog ? high : low;
            Rect line = near->gate_poly;
            L.add("poly", {std::min(pad.x0, line.x0), pad.y0, std::max(pad.x1, line.x1), pad.y1});
            if (pad.y0 > high->gate_poly.y1) L.add("poly", {high->gate_poly.x0, high->gate_poly.y1, high->gate_poly.x1, pad.y1});
            if (pad.y1 < low->gate_poly.y0) L.add("poly", {low->gate_poly.x0, pad.y0, low->gate_poly.x1, low->gate_poly.y0});
        }
    }
    for (std::size_t ci = 0; ci < src.contacts.size(); ++ci)
        add_contact(src.contacts[ci].at, src.contacts[ci].li_along_x, "contact " + std::to_string(ci + 1));

    // Nitride poly cut: openings closer than its spacing are bridged, and one
    // near a cell side runs to it. At a side it must take the kit's band from
    // 0.975 to 1.345 um, the band that the neighbours' openings use there.
    constexpr Coord npc_space = 270;
    std::vector<Region> clusters;
    for (const auto& o : npc.strips()) clusters.push_back(Region({o}));
    for (bool merged = true; merged;) {
        merged = false;
        for (std::size_t i = 0; i < clusters.size() && !merged; ++i)
            for (std::size_t j = i + 1; j < clusters.size() && !merged; ++j)
                for (const auto& a : clusters[i].strips()) {
                    for (const auto& b : clusters[j].strips()) {
                        Coord dx = std::max(a.x0, b.x0) - std::min(a.x1, b.x1);
                        Coord dy = std::max(a.y0, b.y0) - std::min(a.y1, b.y1);
                        if (dx >= npc_space || dy >= npc_space) continue;
                        Rect bridge = dx >= dy ? Rect{std::min(a.x1, b.x1), std::min(a.y0, b.y0), std::max(a.x0, b.x0), std::max(a.y1, b.y1)}
                                               : Rect{std::min(a.x0, b.x0), std::min(a.y1, b.y1), std::max(a.x1, b.x1), std::max(a.y0, b.y0)};
                        Region joined = clusters[i] | clusters[j];
                        if (!bridge.empty()) joined = joined | Region({bridge});
                        clusters[i] = joined;
                        clusters.erase(clusters.begin() + static_cast<long>(j));
                        merged = true;
                        break;
                    }
                    if (merged) break;
                }
    }
    std::vector<Rect> openings;
    for (const auto& c : clusters)
        for (const auto& r : c.strips()) openings.push_back(r);
    Region npc_shape;
    for (auto o : openings) {
        if (o.x0 < npc_space) o.x0 = 0;
        if (width - o.x1 < npc_space) o.x1 = width;
        npc_shape.add(o);
    }
    for (const auto& o : npc_shape.strips()) {
        bool lower_band = o.y0 == 975 && o.y1 == 1345;
        bool upper_band = two_rows && o.y0 == row::double_height - 1345 && o.y1 == row::double_height - 975;
        if ((o.x0 == 0 || o.x1 == width) && !lower_band && !upper_band)
            fail("the npc opening at a cell side spans " + std::to_string(to_um(o.y0)) + " to " + std::to_string(to_um(o.y1)) +
                 " um, not the kit's 0.975 to 1.345 um; move the poly contact");
        L.add("npc", o);
    }

    // routes
    for (const auto& w : src.wires) {
        const Layer& l = layer(w.layer);
        Coord half = (w.width ? w.width : (w.layer == "li1" ? li_width : w.layer == "poly" ? poly_width
                                                                   : w.layer == "met1" || w.layer == "met2" ? met1_width : 300)) / 2;
        if (!on_grid(half)) fail("wire on " + w.layer + " has a width whose half is off the 5 nm grid");
        for (std::size_t k = 0; k + 1 < w.points.size(); ++k) {
            const Point& a = w.points[k];
            const Point& b = w.points[k + 1];
            L.add(l, {std::min(a.x, b.x) - half, std::min(a.y, b.y) - half, std::max(a.x, b.x) + half, std::max(a.y, b.y) + half});
        }
    }
    for (const auto& s : src.shapes) L.add(layer(s.layer), s.rect);
    for (const auto& v : src.vias) {
        Layout via = draw_via({v.from, v.to, v.rows, v.columns});
        for (const auto& s : via.shapes) L.add(s.layer, s.rect.moved(v.at.x, v.at.y));
    }

    // signal pins
    std::set<std::string> pinned;
    for (const auto& p : src.pins) {
        int index = port(p.name);
        if (!index) fail("pin " + p.name + " is not a port of the schematic");
        for (const auto& supply : supplies)
            if (p.name == supply) fail("pin " + p.name + " comes from the row template");
        Region metal;
        for (const auto& shape : L.shapes)
            if (shape.layer == layer(p.layer)) metal.add(shape.rect);
        if (!(Region({p.rect}) - metal).empty()) fail("pin " + p.name + " does not lie wholly on " + p.layer);
        Point centre = p.rect.centre();
        if (!on_grid(centre.x) || !on_grid(centre.y)) fail("pin " + p.name + " has its centre off the 5 nm grid");
        PinDirection d = p.direction == "input" ? PinDirection::input : p.direction == "output" ? PinDirection::output : PinDirection::inout;
        L.labels.push_back({p.name, layer(p.layer), p.rect, index, PinUse::signal, d});
        pinned.insert(p.name);
    }
    for (const auto& name : sch.ports)
        if (!pinned.count(name) && std::find(supplies.begin(), supplies.end(), name) == supplies.end())
            fail("port " + name + " has no pin");
    for (const auto& s : L.shapes)
        if (s.layer.name != "nwell" && s.layer.name != "nsdm" && s.layer.name != "psdm" && s.layer.name != "met1" &&
            s.layer.name != "li1" && s.layer.name != "hvtp" && s.layer.name != "lvtn" && s.layer.name != "areaid.standardc" &&
            (s.rect.x0 < 0 || s.rect.x1 > width))
            fail(s.layer.full_name() + " leaves the cell at x = " + std::to_string(to_um(s.rect.x0 < 0 ? s.rect.x0 : s.rect.x1)) + " um");
    return out;
}

}

#include "cell/draw.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "cell/template.h"
#include "geom/region.h"
#include "pcell/fet.h"
#include "pcell/rules.h"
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

// Grows each span to the marker's enclosure, closes gaps narrower than the
// marker's spacing and runs a span to the cell side when it ends closer than that.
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

}

DrawnCell draw_cell(const CellSource& src) {
    DrawnCell out;
    out.schematic = read_subcircuit(src.schematic);
    const Subcircuit& sch = out.schematic;
    out.sites = src.sites;
    Layout& L = out.layout;
    L.name = src.name;
    auto fail = [&](const std::string& what) -> void { throw std::runtime_error(src.path + ": " + what); };
    if (sch.name != src.name) fail("the schematic's subcircuit is " + sch.name + ", not " + src.name);
    Coord width = src.sites * row::site_width;

    auto port = [&](const std::string& n) {
        auto it = std::find(sch.ports.begin(), sch.ports.end(), n);
        return it == sch.ports.end() ? 0 : static_cast<int>(it - sch.ports.begin()) + 1;
    };
    for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
        if (!port(supply)) fail(std::string("the schematic has no port ") + supply);
    add_row_template(L, src.sites, port("VPWR"), port("VGND"), port("VPB"), port("VNB"));

    // devices in strips
    std::map<std::string, Placed> placed;
    std::vector<std::pair<std::string, Rect>> strip_boxes;
    for (std::size_t si = 0; si < src.strips.size(); ++si) {
        const auto& s = src.strips[si];
        std::string where = "strip " + std::to_string(si + 1);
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
            if (t == FetType::nfet_01v8_lvt || t == FetType::pfet_01v8_lvt)
                fail(where + ": " + name + " is lvt, and cells do not draw lvtn yet");
            if (is_pfet(t) != (s.row == "p")) fail(where + ": " + name + " is in the wrong row");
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
        strip.edge = s.row == "n" ? row::n_edge : row::p_edge;
        strip.grows_down = s.row == "p";
        strip.contact_low = li1_rail / 2 + li_space + li_over_licon_end;
        strip.contact_high = row::height - li1_rail / 2 - li_space - li_over_licon_end;
        for (std::size_t k = 0; k < devices.size(); ++k) {
            const Device* d = devices[k];
            Coord e = s.edges.empty() ? strip.edge : s.edges[k];
            if (s.row == "n" && (e < row::n_edge || e + d->w > row::nwell_bottom - nwell_to_ndiff))
                fail(where + ": " + d->name + " leaves the n row, which runs from 0.235 to 0.965 um");
            if (s.row == "p" && (e > row::p_edge || e - d->w < row::nwell_bottom + nwell_over_pdiff))
                fail(where + ": " + d->name + " leaves the p row, which runs from 1.485 to 2.485 um");
            strip.gates.push_back({parse_fet_type(d->model), d->w, d->l, s.x[k], e});
        }
        for (std::size_t k = 0; k < nodes.size(); ++k) {
            bool end = k == 0 || k + 1 == nodes.size();
            // a node that only joins its two neighbours needs no contact
            strip.contacted.push_back(end || sch.uses(nodes[k]) > 2 || nodes[k] == "VPWR" || nodes[k] == "VGND");
        }
        StripShapes shapes;
        try {
            shapes = draw_strip(L, strip);
        } catch (const std::runtime_error& e) {
            fail(where + ": " + e.what());
        }
        if (shapes.diffusion_box.x0 < diff_space / 2 || shapes.diffusion_box.x1 > width - diff_space / 2)
            fail(where + ": diffusion comes closer than 0.135 um to the cell side");
        for (const auto& [other, box] : strip_boxes) {
            const Rect& mine = shapes.diffusion_box;
            Coord dx = std::max(box.x0, mine.x0) - std::min(box.x1, mine.x1);
            Coord dy = std::max(box.y0, mine.y0) - std::min(box.y1, mine.y1);
            if (dx < diff_space && dy < diff_space) fail(where + ": its diffusion comes within 0.27 um of " + other + "'s");
        }
        strip_boxes.push_back({where, shapes.diffusion_box});

        for (std::size_t k = 0; k < nodes.size(); ++k) {
            const Rect& li = shapes.contact_li[k];
            if (li.empty()) continue;
            if (nodes[k] == "VGND") L.add("li1", {li.x0, 0, li.x1, li.y1});
            if (nodes[k] == "VPWR") L.add("li1", {li.x0, li.y0, li.x1, row::height});
        }
        for (std::size_t k = 0; k < devices.size(); ++k)
            placed[devices[k]->name] = {devices[k], strip.gates[k].type, shapes.gate_poly[k], s.row};
    }
    for (const auto& d : sch.devices)
        if (!placed.count(d.name)) fail("device " + d.name + " of the schematic is not placed");

    // The high-threshold marker covers the p half of the row, as in the kit's
    // cells, so it meets its neighbours' along the sides and the top edge. Around
    // a standard-threshold gate it opens from below and keeps a full-width
    // bridge at the top, so that no row above can meet it in a narrow neck.
    {
        std::vector<const Placed*> marked_gates, plain_gates;
        for (const auto& [n, p] : placed)
            if (p.row == "p") (p.type == FetType::pfet_01v8_hvt ? marked_gates : plain_gates).push_back(&p);
        if (!marked_gates.empty()) {
            Coord bottom = row::threshold_bottom;
            for (const auto* g : marked_gates) bottom = std::min(bottom, g->gate_poly.y0 + poly_endcap - threshold_over_gate);
            std::vector<std::pair<Coord, Coord>> spans;
            Coord top = bottom;
            for (const auto* g : plain_gates) {
                spans.push_back({g->gate_poly.x0 - threshold_over_gate, g->gate_poly.x1 + threshold_over_gate});
                top = std::max(top, g->gate_poly.y1 - poly_endcap + threshold_over_gate);
            }
            if (!plain_gates.empty() && row::height - top < threshold_width)
                fail("a standard-threshold p gate ends above " + std::to_string(to_um(row::height - threshold_width - threshold_over_gate)) +
                     " um, which leaves no legal hvtp bridge over it; lower its strip's edge");
            Region marker({{0, bottom, width, row::height}});
            for (const auto& [a, b] : marker_spans(spans, width)) marker = marker - Region({{a, bottom, b, top}});
            for (const auto* g : marked_gates)
                if (!(Region({g->gate_poly.grown(threshold_over_gate, 0)}) - marker).empty())
                    fail("an hvt gate at x = " + std::to_string(to_um(g->gate_poly.x0)) + " um comes within 0.18 um of a standard-threshold one");
            for (const auto& r : marker.strips()) L.add("hvtp", r);
        }
    }

    // gate columns and contacts
    Region npc;
    std::vector<Rect> poly_contacts;
    for (std::size_t gi = 0; gi < src.gates.size(); ++gi) {
        const auto& g = src.gates[gi];
        std::string where = "gate " + std::to_string(gi + 1);
        const Placed* n = nullptr;
        const Placed* p = nullptr;
        for (const auto& name : g.devices) {
            auto it = placed.find(name);
            if (it == placed.end()) fail(where + ": " + name + " is not placed");
            (it->second.row == "n" ? n : p) = &it->second;
        }
        if (g.devices.size() == 2 && (!n || !p)) fail(where + ": a column joins one n and one p device");
        if (n && p && n->device->gate != p->device->gate) fail(where + ": the two gates are on different nets");
        if (n && p) {
            const Rect& a = n->gate_poly;
            const Rect& b = p->gate_poly;
            if (a.x0 == b.x0) {
                L.add("poly", {a.x0, a.y1, std::max(a.x1, b.x1), b.y0});
            } else {
                if (!g.has_jog) fail(where + ": the n and p gates are offset, so the column needs a jog");
                Coord half = std::max(a.width(), b.width()) / 2;
                Rect step{std::min(a.x0, b.x0), g.jog - half, std::max(a.x1, b.x1), g.jog + half};
                if (step.y0 <= a.y1 || step.y1 >= b.y0) fail(where + ": the jog lies outside the gap between the rows");
                L.add("poly", {a.x0, a.y1, a.x1, step.y1});
                L.add("poly", step);
                L.add("poly", {b.x0, step.y0, b.x1, b.y0});
            }
        }
        if (!g.has_contact) continue;
        Rect cut{g.contact.x - licon / 2, g.contact.y - licon / 2, g.contact.x + licon / 2, g.contact.y + licon / 2};
        if (!on_grid(cut.x0) || !on_grid(cut.y0)) fail(where + ": the contact's corners are off the 5 nm grid");
        L.add("licon1", cut);
        Rect pad = cut.grown(poly_over_licon, poly_over_licon_end);
        L.add("poly", pad);

        // reach the gate's line from the pad, at the pad's height
        const Placed* near = !n ? p : !p ? n : (g.has_jog && g.contact.y > g.jog) ? p : n;
        Rect line = near->gate_poly;
        L.add("poly", {std::min(pad.x0, line.x0), pad.y0, std::max(pad.x1, line.x1), pad.y1});
        if (!(n && p)) {
            if (pad.y0 > line.y1) L.add("poly", {line.x0, line.y1, line.x1, pad.y1});
            if (pad.y1 < line.y0) L.add("poly", {line.x0, pad.y0, line.x1, line.y0});
        }
        L.add("li1", g.li_along_x ? cut.grown(li_over_licon_end, 0) : cut.grown(0, li_over_licon_end));
        npc.add(cut.grown(npc_over_licon));
        poly_contacts.push_back(cut);
    }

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
        if ((o.x0 == 0 || o.x1 == width) && (o.y0 != 975 || o.y1 != 1345))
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
        for (const char* supply : {"VPWR", "VGND", "VPB", "VNB"})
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
        if (!pinned.count(name) && name != "VPWR" && name != "VGND" && name != "VPB" && name != "VNB")
            fail("port " + name + " has no pin");
    for (const auto& s : L.shapes)
        if (s.layer.name != "nwell" && s.layer.name != "nsdm" && s.layer.name != "psdm" && s.layer.name != "met1" &&
            s.layer.name != "li1" && s.layer.name != "hvtp" && s.layer.name != "lvtn" && s.layer.name != "areaid.standardc" &&
            (s.rect.x0 < 0 || s.rect.x1 > width))
            fail(s.layer.full_name() + " leaves the cell at x = " + std::to_string(to_um(s.rect.x0 < 0 ? s.rect.x0 : s.rect.x1)) + " um");
    return out;
}

}

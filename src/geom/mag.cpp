#include "geom/mag.h"

#include <map>
#include <sstream>
#include <stdexcept>

#include "geom/output.h"
#include "geom/region.h"

namespace tumo {

namespace {

// one Magic unit is 5 nm under magscale 1 2
Coord unit(Coord nm) { return nm / grid; }

// Magic draws a via as the cut with this much metal border.
Coord via_border(const std::string& cut) {
    if (cut == "via") return 55;
    if (cut == "via2") return 40;
    if (cut == "via3") return 60;
    return 0;
}

class Planes {
public:
    explicit Planes(const Layout& layout) {
        for (const auto& s : layout.shapes) regions_[s.layer.full_name()].add(s.rect);
        for (const auto& p : layout.polygons) regions_[p.layer.full_name()].add_polygon(p.points);
    }
    Region operator[](const std::string& name) const {
        auto it = regions_.find(layer(name).full_name());
        return it == regions_.end() ? Region() : it->second;
    }

private:
    std::map<std::string, Region> regions_;
};

Region grown(const Region& r, Coord d) {
    Region out;
    for (const auto& s : r.strips()) out.add(s.grown(d));
    return out | Region();
}

void section(std::ostringstream& out, const std::string& type, const Region& r) {
    auto strips = r.strips();
    if (strips.empty()) return;
    out << "<< " << type << " >>\n";
    for (const auto& s : strips)
        out << "rect " << unit(s.x0) << " " << unit(s.y0) << " " << unit(s.x1) << " " << unit(s.y1) << "\n";
}

std::string magic_type(const Layer& l) {
    if (l.name == "li1") return "locali";
    if (l.name == "met1") return "metal1";
    if (l.name == "met2") return "metal2";
    if (l.name == "met3") return "metal3";
    if (l.name == "met4") return "metal4";
    if (l.name == "nwell") return "nwell";
    if (l.name == "pwell") return "pwell";
    if (l.name == "poly") return "poly";
    throw std::runtime_error("no Magic label type for layer " + l.full_name());
}

// The writer refuses any other layer, which would vanish from the .mag
// while the GDS keeps it.
bool carried(const Layer& l) {
    static const char* names[] = {"nwell", "diff", "tap",  "poly", "licon1", "nsdm", "psdm",
                                  "hvtp",  "lvtn", "npc",  "li1",  "mcon",   "met1", "via",
                                  "met2",  "via2", "met3", "via3", "met4",   "areaid.standardc"};
    if (l.purpose != "drawing") return false;
    for (const char* n : names)
        if (l.name == n) return true;
    return false;
}

std::string port_words(const Label& label) {
    std::string use = label.use == PinUse::power ? "power" : label.use == PinUse::ground ? "ground" : "signal";
    std::string direction = label.direction == PinDirection::input    ? "input"
                            : label.direction == PinDirection::output ? "output"
                                                                      : "bidirectional";
    return "nsew " + use + " " + direction;
}

}

std::string mag_text(const Layout& layout) {
    if (layout.name.empty()) throw std::runtime_error("a layout needs a name before it is written");
    check_grid(layout);
    check_outlines(layout);
    auto refuse = [&](const Layer& l) {
        if (!carried(l)) throw std::runtime_error(layout.name + ": the .mag writer does not carry " + l.full_name());
    };
    for (const auto& s : layout.shapes) refuse(s.layer);
    for (const auto& p : layout.polygons) refuse(p.layer);

    Planes p(layout);
    std::ostringstream out;
    out << "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n";

    // well plane
    Region pwell_labels;
    for (const auto& l : layout.labels)
        if (l.layer.name == "pwell") pwell_labels.add(l.rect);
    section(out, "nwell", p["nwell"]);
    section(out, "pwell", pwell_labels - p["nwell"]);

    // active plane
    Region diff = p["diff"], tap = p["tap"], poly = p["poly"], licon = p["licon1"];
    Region nsdm = p["nsdm"], psdm = p["psdm"], hvtp = p["hvtp"], lvtn = p["lvtn"];
    if (!((diff | tap) - (nsdm | psdm)).empty())
        throw std::runtime_error(layout.name + ": diffusion or tap outside both nsdm and psdm");
    if (!((diff | tap) & nsdm & psdm).empty())
        throw std::runtime_error(layout.name + ": diffusion or tap under both nsdm and psdm");
    if (!(diff & tap).empty()) throw std::runtime_error(layout.name + ": diff overlaps tap");
    if (!(poly & tap).empty()) throw std::runtime_error(layout.name + ": poly crosses a tap");

    Region ndiff = diff & nsdm, pdiff = diff & psdm;
    Region gate = poly & diff;
    if (!(gate & licon).empty()) throw std::runtime_error(layout.name + ": a contact sits on a gate");
    Region contact_on_active = licon & (diff | tap);
    Region polycont = (licon & poly) - (diff | tap);
    if (!(licon - (diff | tap | poly)).empty())
        throw std::runtime_error(layout.name + ": licon1 on neither diffusion, tap nor poly");

    Region ngate = gate & ndiff, pgate = gate & pdiff;
    section(out, "nfet", ngate - lvtn);
    section(out, "nfetlvt", ngate & lvtn);
    section(out, "pfet", pgate - lvtn - hvtp);
    section(out, "pfethvt", (pgate & hvtp) - lvtn);
    section(out, "pfetlvt", pgate & lvtn);
    section(out, "ndiff", ndiff - gate - licon);
    section(out, "pdiff", pdiff - gate - licon);
    section(out, "nsubdiff", (tap & nsdm) - licon);
    section(out, "psubdiff", (tap & psdm) - licon);
    section(out, "ndiffc", contact_on_active & ndiff);
    section(out, "pdiffc", contact_on_active & pdiff);
    section(out, "nsubdiffcont", contact_on_active & tap & nsdm);
    section(out, "psubdiffcont", contact_on_active & tap & psdm);
    section(out, "poly", poly - diff - licon);
    section(out, "polycont", polycont);

    // interconnect planes
    Region mcon = p["mcon"];
    Region via1 = grown(p["via"], via_border("via"));
    Region via2 = grown(p["via2"], via_border("via2"));
    Region via3 = grown(p["via3"], via_border("via3"));
    section(out, "locali", p["li1"] - mcon);
    section(out, "viali", mcon);
    section(out, "metal1", p["met1"] - mcon - via1);
    section(out, "via1", via1);
    section(out, "metal2", p["met2"] - via1 - via2);
    section(out, "via2", via2);
    section(out, "metal3", p["met3"] - via2 - via3);
    section(out, "via3", via3);
    section(out, "metal4", p["met4"] - via3);

    if (!layout.labels.empty()) {
        out << "<< labels >>\n";
        for (const auto& l : layout.labels) {
            out << "rlabel " << magic_type(l.layer) << " " << unit(l.rect.x0) << " " << unit(l.rect.y0) << " "
                << unit(l.rect.x1) << " " << unit(l.rect.y1) << " 0 " << l.text << "\n";
            out << "port " << l.port << " " << port_words(l) << "\n";
        }
    }

    // implants and markers travel as mask hints, which Magic adds to what it derives
    out << "<< properties >>\n";
    if (layout.has_boundary) {
        const Rect& b = layout.boundary;
        out << "string FIXED_BBOX " << unit(b.x0) << " " << unit(b.y0) << " " << unit(b.x1) << " " << unit(b.y1)
            << "\n";
    }
    const std::pair<const char*, const char*> hints[] = {
        {"nsdm", "NSDM"}, {"psdm", "PSDM"}, {"hvtp", "HVTP"}, {"lvtn", "LVTN"}, {"npc", "NPC"},
        {"areaid.standardc", "STDCELL"},
    };
    for (const auto& [name, hint] : hints) {
        auto strips = p[name].strips();
        if (strips.empty()) continue;
        out << "string MASKHINTS_" << hint;
        for (const auto& s : strips)
            out << " " << unit(s.x0) << " " << unit(s.y0) << " " << unit(s.x1) << " " << unit(s.y1);
        out << "\n";
    }
    out << "<< end >>\n";
    return out.str();
}

void write_mag(const Layout& layout, const std::string& path) { write_whole(path, mag_text(layout)); }

}

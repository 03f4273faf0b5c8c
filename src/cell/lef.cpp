#include "cell/lef.h"

#include <cstdio>
#include <map>
#include <sstream>

#include "cell/template.h"
#include "geom/region.h"

namespace tumo {

namespace {

std::string um(Coord nm) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.3f", to_um(nm));
    return buffer;
}

std::string rect_line(const Rect& r) {
    return "RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;";
}

}

std::string lef_text(const DrawnCell& cell) {
    const Layout& L = cell.layout;
    std::ostringstream out;
    out << "VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n";
    out << "MACRO " << L.name << "\n";
    out << "  CLASS CORE ;\n  FOREIGN " << L.name << " ;\n  ORIGIN 0.000 0.000 ;\n";
    out << "  SIZE " << um(L.boundary.width()) << " BY " << um(L.boundary.height()) << " ;\n";
    // a two-row cell takes its pair of rows' orientation and may be mirrored side to side
    if (cell.rows == 2)
        out << "  SYMMETRY X Y ;\n  SITE unithddbl ;\n";
    else
        out << "  SYMMETRY X Y R90 ;\n  SITE unithd ;\n";

    // pins in port order, all shapes of a name in one port
    std::map<int, std::vector<const Label*>> ports;
    for (const auto& l : L.labels) ports[l.port].push_back(&l);
    std::map<std::string, Region> pinned;
    for (const auto& [index, labels] : ports) {
        const Label& first = *labels.front();
        out << "  PIN " << first.text << "\n";
        const char* direction = first.direction == PinDirection::input ? "INPUT" : first.direction == PinDirection::output ? "OUTPUT" : "INOUT";
        const char* use = first.use == PinUse::power ? "POWER" : first.use == PinUse::ground ? "GROUND" : "SIGNAL";
        out << "    DIRECTION " << direction << " ;\n    USE " << use << " ;\n";
        bool rail = first.layer.name == "met1" && first.use != PinUse::signal;
        if (rail) out << "    SHAPE ABUTMENT ;\n";
        out << "    PORT\n";
        std::map<std::string, std::vector<Rect>> by_layer;
        for (const auto* l : labels) {
            by_layer[l->layer.name].push_back(l->rect);
            pinned[l->layer.name].add(l->rect);
        }
        for (const auto& [name, rects] : by_layer) {
            out << "      LAYER " << name << " ;\n";
            for (const auto& r : rects) out << "        " << rect_line(r) << "\n";
        }
        out << "    END\n  END " << first.text << "\n";
    }

    // everything else that conducts
    std::map<std::string, Region> metal;
    for (const auto& s : L.shapes)
        if (s.layer.purpose == "drawing" &&
            (s.layer.name == "li1" || s.layer.name == "met1" || s.layer.name == "met2" || s.layer.name == "met3" || s.layer.name == "met4"))
            metal[s.layer.name].add(s.rect);
    bool any = false;
    std::ostringstream obs;
    for (const char* name : {"li1", "met1", "met2", "met3", "met4"}) {
        auto rest = (metal[name] - pinned[name]).strips();
        if (rest.empty()) continue;
        any = true;
        obs << "      LAYER " << name << " ;\n";
        for (const auto& r : rest) obs << "        " << rect_line(r) << "\n";
    }
    if (any) out << "  OBS\n" << obs.str() << "  END\n";
    out << "END " << L.name << "\nEND LIBRARY\n";
    return out.str();
}

}

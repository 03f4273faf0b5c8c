#include <filesystem>
#include <iostream>
#include <string>
#include <vector>

#include "geom/gds.h"
#include "geom/mag.h"
#include "geom/output.h"
#include "pcell/fet.h"
#include "pcell/via.h"

namespace fs = std::filesystem;
using namespace tumo;

namespace {

struct Sample {
    Layout layout;
    std::string parameters;
};

std::string numbers(const Layer& l) { return std::to_string(l.gds_layer) + " " + std::to_string(l.gds_datatype); }

std::string box_line(const Layer& l, const Rect& r) {
    return "box " + numbers(l) + " " + std::to_string(r.x0) + " " + std::to_string(r.y0) + " " + std::to_string(r.x1) +
           " " + std::to_string(r.y1) + "\n";
}

// the layout in GDS terms, as a reader sees it
std::string shape_list(const Sample& s) {
    const Layout& L = s.layout;
    std::string out = "layout " + L.name + "\n";
    if (!s.parameters.empty()) out += s.parameters + "\n";
    for (const auto& shape : L.shapes) out += box_line(shape.layer, shape.rect);
    if (L.has_boundary) out += box_line(layer("prBoundary"), L.boundary);
    for (const auto& p : L.polygons) {
        out += "polygon " + numbers(p.layer);
        for (const auto& q : p.points) out += " " + std::to_string(q.x) + " " + std::to_string(q.y);
        out += "\n";
    }
    for (const auto& label : L.labels) {
        out += box_line(pin_layer(label.layer), label.rect);
        Point c = label.rect.centre();
        out += "text " + numbers(label_layer(label.layer)) + " " + std::to_string(c.x) + " " + std::to_string(c.y) +
               " " + label.text + "\n";
    }
    return out + "end\n";
}

Sample fet(FetType type, Coord w, Coord l, int nf) {
    FetParams p{type, w, l, nf};
    return {draw_fet(p), "fet " + fet_name(type).substr(14) + " " + std::to_string(w) + " " + std::to_string(l) + " " +
                             std::to_string(nf)};
}

Sample via(const std::string& from, const std::string& to, int rows, int columns) {
    ViaParams p{from, to, rows, columns};
    return {draw_via(p), "via " + from + " " + to + " " + std::to_string(rows) + " " + std::to_string(columns)};
}

// Ports on every label layer that cells use, and a polygon, so that texts,
// pins, polygons and hints are covered.
Sample ports() {
    Layout L;
    L.name = "port_sample";
    Coord w = 1380, h = 2720;
    L.set_boundary({0, 0, w, h});
    L.add("areaid.standardc", {0, 0, w, h});
    L.add("met1", {0, -240, w, 240});
    L.add("met1", {0, h - 240, w, h + 240});
    L.add("li1", {0, -85, w, 85});
    L.add("li1", {0, h - 85, w, h + 85});
    for (Coord x : {145, 605, 1065}) {
        L.add("mcon", {x, -85, x + 170, 85});
        L.add("mcon", {x, h - 85, x + 170, h + 85});
    }
    L.add("nwell", {-190, 1305, w + 190, h + 190});
    L.add("li1", {545, 800, 715, 1300});
    L.add_polygon(layer("li1"), {{900, 600}, {1240, 600}, {1240, 1800}, {1070, 1800}, {1070, 770}, {900, 770}});
    L.add("met1", {380, 1400, 1000, 1720});
    L.add("via", {615, 1485, 765, 1635});
    L.add("met2", {530, 1430, 850, 1690});

    // Implants and markers over no device, some in two pieces, so that Magic can derive
    // none of them and every one must come through its mask hint.
    L.add("nsdm", {0, -190, w, 1015});
    L.add("nsdm", {0, 1015, 460, 1200});
    L.add("psdm", {0, 1355, w, 2910});
    L.add("hvtp", {0, 1250, 690, 2720});
    L.add("lvtn", {690, 1250, w, 2720});
    L.add("lvtn", {920, 900, w, 1250});
    L.add("npc", {100, 300, 500, 700});

    L.labels.push_back({"A", layer("li1"), {545, 1105, 715, 1275}, 1, PinUse::signal, PinDirection::input});
    L.labels.push_back({"X", layer("li1"), {1070, 1445, 1240, 1615}, 2, PinUse::signal, PinDirection::output});
    L.labels.push_back({"VDDL", layer("met2"), {530, 1430, 850, 1690}, 3, PinUse::power, PinDirection::inout});
    L.labels.push_back({"VPWR", layer("met1"), {0, h - 240, w, h + 240}, 4, PinUse::power, PinDirection::inout});
    L.labels.push_back({"VGND", layer("met1"), {0, -240, w, 240}, 5, PinUse::ground, PinDirection::inout});
    L.labels.push_back({"VPB", layer("nwell"), {145, h - 85, 315, h + 85}, 6, PinUse::power, PinDirection::inout});
    L.labels.push_back({"VNB", layer("pwell"), {145, -85, 315, 85}, 7, PinUse::ground, PinDirection::inout});
    return {L, "ports"};
}

std::vector<Sample> samples() {
    std::vector<Sample> out;
    const FetType types[] = {FetType::nfet_01v8, FetType::nfet_01v8_lvt, FetType::pfet_01v8, FetType::pfet_01v8_hvt,
                             FetType::pfet_01v8_lvt};
    for (FetType t : types) {
        Coord l = t == FetType::pfet_01v8_lvt ? 350 : 150;
        for (Coord w : {420, 2000})
            for (int nf : {1, 2}) out.push_back(fet(t, w, l, nf));
    }
    out.push_back(via("li1", "met1", 1, 1));
    out.push_back(via("li1", "met1", 2, 1));
    out.push_back(via("met1", "met4", 1, 1));
    out.push_back(via("met1", "met2", 2, 3));
    out.push_back(ports());
    return out;
}

}

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: geometry_samples OUTPUT_FOLDER\n";
        return 2;
    }
    try {
        fs::path folder = argv[1];
        fs::create_directories(folder);
        std::string manifest;
        for (const auto& s : samples()) {
            const std::string& name = s.layout.name;
            write_gds(s.layout, (folder / (name + ".gds")).string());
            write_mag(s.layout, (folder / (name + ".mag")).string());
            write_whole((folder / (name + ".shapes")).string(), shape_list(s));
            manifest += name + "\n";
        }
        // written last, so a run that stopped early leaves no manifest
        write_whole((folder / "samples.txt").string(), manifest);
    } catch (const std::exception& e) {
        std::cerr << "geometry_samples: " << e.what() << "\n";
        return 1;
    }
    return 0;
}

#pragma once

#include <string>
#include <vector>

#include "geom/shape.h"

namespace tumo {

struct StripSource {
    std::string row;  // "n" or "p"
    std::vector<std::string> devices;
    std::vector<Coord> x;  // left edge of each gate
    std::string left;      // net at the left end, where the order alone leaves a choice
    std::vector<Coord> edges;  // rail-side edge of each device's diffusion; empty takes the row's
};

struct GateSource {
    std::vector<std::string> devices;
    bool has_contact = false;
    Point contact;          // centre of the poly contact
    bool li_along_x = false;  // li1 overlaps the contact along x rather than y
    bool has_jog = false;
    Coord jog = 0;          // centre line of the step between an offset n and p gate
};

struct WireSource {
    std::string net;
    std::string layer;
    std::vector<Point> points;
    Coord width = 0;
};

struct ShapeSource {
    std::string net;
    std::string layer;
    Rect rect;
};

struct ViaSource {
    std::string net;
    std::string from;
    std::string to;
    Point at;
    int rows = 1;
    int columns = 1;
};

struct PinSource {
    std::string name;
    std::string layer = "li1";
    Rect rect;
    std::string direction;
};

struct CellSource {
    std::string path;
    std::string name;
    std::string schematic;  // resolved against the .cell file's folder
    int sites = 0;
    std::vector<StripSource> strips;
    std::vector<GateSource> gates;
    std::vector<WireSource> wires;
    std::vector<ShapeSource> shapes;
    std::vector<ViaSource> vias;
    std::vector<PinSource> pins;
};

CellSource read_cell(const std::string& path);
CellSource parse_cell(const std::string& text, const std::string& path);

}

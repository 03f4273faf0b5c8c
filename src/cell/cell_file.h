#pragma once

#include <string>
#include <vector>

#include "geom/shape.h"

namespace tumo {

struct StripSource {
    std::string row;  // "n" or "p"; in a two-row cell "lower", "island", "band" or "upper"
    std::vector<std::string> devices;
    std::vector<Coord> x;  // left edge of each gate
    std::string left;      // net at the left end, where the order alone leaves a choice
    std::vector<Coord> edges;  // rail-side edge of each device's diffusion; empty takes the row's
};

struct GateSource {
    std::vector<std::string> devices;
    std::vector<Point> contacts;  // centres of the poly contacts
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

// a poly contact on a poly wire of the source
struct ContactSource {
    std::string net;
    Point at;
    bool li_along_x = false;
};

struct IslandSource {
    Rect rect;
    Coord band = 0;
    Point tap;  // lower left of the tap's diffusion
    int tap_rows = 1;
    int tap_columns = 1;
    Rect supply;  // the VDDL pin on met2
};

struct PinSource {
    std::string name;
    std::string layer = "li1";
    Rect rect;
    std::string direction;
    std::string supply;    // the rail whose levels the pin takes: VPWR or VDDL
    std::string function;  // an output's logic, as Liberty writes it
    bool enable = false;   // the isolation enable
};

struct CellSource {
    std::string path;
    std::string name;
    std::string schematic;  // resolved against the .cell file's folder
    int sites = 0;
    int rows = 1;
    IslandSource island;
    std::vector<StripSource> strips;
    std::vector<GateSource> gates;
    std::vector<WireSource> wires;
    std::vector<ShapeSource> shapes;
    std::vector<ViaSource> vias;
    std::vector<ContactSource> contacts;
    std::vector<PinSource> pins;
};

CellSource read_cell(const std::string& path);
CellSource parse_cell(const std::string& text, const std::string& path);

}

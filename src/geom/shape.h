#pragma once

#include <cmath>
#include <cstdint>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "geom/layer.h"

namespace tumo {

// integer nanometres on the kit's 5 nm grid
using Coord = std::int64_t;
constexpr Coord grid = 5;

inline bool on_grid(Coord c) { return c % grid == 0; }

inline Coord to_nm(double um, const std::string& what = "value") {
    // the bound keeps the conversion to an integer defined, far beyond any cell
    if (!std::isfinite(um) || std::fabs(um) > 1e6) {
        std::ostringstream text;
        text << what << " " << um << " um is not a usable length";
        throw std::runtime_error(text.str());
    }
    double nm = um * 1000.0;
    double rounded = std::round(nm);
    if (std::fabs(nm - rounded) > 1e-6 || !on_grid(static_cast<Coord>(rounded))) {
        std::ostringstream text;
        text << what << " " << um << " um is off the 5 nm grid";
        throw std::runtime_error(text.str());
    }
    return static_cast<Coord>(rounded);
}

inline double to_um(Coord nm) { return static_cast<double>(nm) / 1000.0; }

struct Point {
    Coord x = 0;
    Coord y = 0;
    bool operator==(const Point& o) const { return x == o.x && y == o.y; }
};

struct Rect {
    Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;

    Coord width() const { return x1 - x0; }
    Coord height() const { return y1 - y0; }
    bool empty() const { return x1 <= x0 || y1 <= y0; }
    Rect grown(Coord d) const { return {x0 - d, y0 - d, x1 + d, y1 + d}; }
    Rect grown(Coord dx, Coord dy) const { return {x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
    Rect moved(Coord dx, Coord dy) const { return {x0 + dx, y0 + dy, x1 + dx, y1 + dy}; }
    bool contains(const Rect& o) const { return o.x0 >= x0 && o.y0 >= y0 && o.x1 <= x1 && o.y1 <= y1; }
    bool overlaps(const Rect& o) const { return o.x0 < x1 && o.x1 > x0 && o.y0 < y1 && o.y1 > y0; }
    bool touches(const Rect& o) const { return o.x0 <= x1 && o.x1 >= x0 && o.y0 <= y1 && o.y1 >= y0; }
    Point centre() const { return {(x0 + x1) / 2, (y0 + y1) / 2}; }
    bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
    bool operator<(const Rect& o) const {
        if (y0 != o.y0) return y0 < o.y0;
        if (x0 != o.x0) return x0 < o.x0;
        if (y1 != o.y1) return y1 < o.y1;
        return x1 < o.x1;
    }
};

inline Rect bounding(const Rect& a, const Rect& b) {
    return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

struct Shape {
    Layer layer;
    Rect rect;
};

// Manhattan outline, first point not repeated
struct Polygon {
    Layer layer;
    std::vector<Point> points;
};

enum class PinUse { signal, power, ground };
enum class PinDirection { input, output, inout };

// a port, written as a pin shape and a text at its centre
struct Label {
    std::string text;
    Layer layer;
    Rect rect;
    int port = 0;
    PinUse use = PinUse::signal;
    PinDirection direction = PinDirection::input;
};

struct Layout {
    std::string name;
    std::vector<Shape> shapes;
    std::vector<Polygon> polygons;
    std::vector<Label> labels;
    Rect boundary;
    bool has_boundary = false;

    void add(const Layer& l, const Rect& r) {
        if (r.empty()) throw std::runtime_error("empty rectangle on " + l.full_name());
        shapes.push_back({l, r});
    }
    void add(const std::string& l, const Rect& r) { add(layer(l), r); }
    void add_polygon(const Layer& l, std::vector<Point> points) { polygons.push_back({l, std::move(points)}); }
    void set_boundary(const Rect& r) {
        boundary = r;
        has_boundary = true;
    }
};

// grown about its centre
Rect at_least(Rect r, Coord size);

// 635 gives "0.635"
std::string um_text(Coord nm);

void check_grid(const Layout& layout);

// Both writers call it, so that neither writes what the other refuses.
void check_outlines(const Layout& layout);

}

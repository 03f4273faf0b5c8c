#pragma once

#include <vector>

#include "geom/shape.h"

namespace tumo {

// Boolean results come back as disjoint maximal horizontal strips, merged
// upward where their edges match, so equal regions give equal lists.
class Region {
public:
    Region() = default;
    explicit Region(std::vector<Rect> rects) : rects_(std::move(rects)) {}

    void add(const Rect& r) {
        if (!r.empty()) rects_.push_back(r);
    }
    void add(const Region& other) { rects_.insert(rects_.end(), other.rects_.begin(), other.rects_.end()); }
    void add_polygon(const std::vector<Point>& points);

    const std::vector<Rect>& rects() const { return rects_; }
    bool empty() const;
    std::vector<Rect> strips() const;
    Coord area() const;

    Region operator|(const Region& other) const;
    Region operator&(const Region& other) const;
    Region operator-(const Region& other) const;
    Region operator^(const Region& other) const;

private:
    std::vector<Rect> rects_;
};

}

#include "geom/shape.h"

namespace tumo {

Rect at_least(Rect r, Coord size) {
    if (r.width() < size) {
        Coord extra = size - r.width();
        Coord left = extra / 2 / grid * grid;
        r.x0 -= left;
        r.x1 += extra - left;
    }
    if (r.height() < size) {
        Coord extra = size - r.height();
        Coord below = extra / 2 / grid * grid;
        r.y0 -= below;
        r.y1 += extra - below;
    }
    return r;
}

std::string um_text(Coord nm) {
    std::string text = std::to_string(to_um(nm));
    while (text.size() > 1 && text.back() == '0') text.pop_back();
    if (!text.empty() && text.back() == '.') text.pop_back();
    return text;
}

void check_grid(const Layout& layout) {
    auto check = [&](Coord c, const std::string& where) {
        if (!on_grid(c))
            throw std::runtime_error(layout.name + ": " + where + " coordinate " + um_text(c) +
                                     " um is off the 5 nm grid");
    };
    for (const auto& s : layout.shapes)
        for (Coord c : {s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1}) check(c, s.layer.full_name());
    for (const auto& p : layout.polygons)
        for (const auto& q : p.points) {
            check(q.x, p.layer.full_name());
            check(q.y, p.layer.full_name());
        }
    for (const auto& l : layout.labels) {
        for (Coord c : {l.rect.x0, l.rect.y0, l.rect.x1, l.rect.y1}) check(c, "label " + l.text);
        check(l.rect.centre().x, "centre of label " + l.text);
        check(l.rect.centre().y, "centre of label " + l.text);
    }
}

void check_outlines(const Layout& layout) {
    for (const auto& l : layout.labels)
        if (l.rect.empty()) throw std::runtime_error(layout.name + ": the shape of port " + l.text + " has no area");
    for (const auto& p : layout.polygons) {
        if (p.points.size() < 4)
            throw std::runtime_error(layout.name + ": a " + p.layer.full_name() +
                                     " polygon has fewer than four points");
        for (std::size_t i = 0; i < p.points.size(); ++i) {
            const auto& a = p.points[i];
            const auto& b = p.points[(i + 1) % p.points.size()];
            if (a.x != b.x && a.y != b.y)
                throw std::runtime_error(layout.name + ": a " + p.layer.full_name() + " polygon is not Manhattan");
        }
    }
}

}

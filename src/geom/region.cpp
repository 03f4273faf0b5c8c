#include "geom/region.h"

#include <algorithm>
#include <functional>
#include <stdexcept>

namespace tumo {

namespace {

std::vector<Coord> edges(const std::vector<Rect>& a, const std::vector<Rect>& b, bool vertical) {
    std::vector<Coord> out;
    for (const auto* list : {&a, &b})
        for (const auto& r : *list) {
            out.push_back(vertical ? r.x0 : r.y0);
            out.push_back(vertical ? r.x1 : r.y1);
        }
    std::sort(out.begin(), out.end());
    out.erase(std::unique(out.begin(), out.end()), out.end());
    return out;
}

std::vector<char> cover(const std::vector<Rect>& rects, const std::vector<Coord>& xs, const std::vector<Coord>& ys) {
    std::size_t nx = xs.size() > 0 ? xs.size() - 1 : 0;
    std::size_t ny = ys.size() > 0 ? ys.size() - 1 : 0;
    std::vector<char> in(nx * ny, 0);
    for (const auto& r : rects) {
        auto i0 = std::lower_bound(xs.begin(), xs.end(), r.x0) - xs.begin();
        auto i1 = std::lower_bound(xs.begin(), xs.end(), r.x1) - xs.begin();
        auto j0 = std::lower_bound(ys.begin(), ys.end(), r.y0) - ys.begin();
        auto j1 = std::lower_bound(ys.begin(), ys.end(), r.y1) - ys.begin();
        for (auto j = j0; j < j1; ++j)
            for (auto i = i0; i < i1; ++i) in[j * nx + i] = 1;
    }
    return in;
}

std::vector<Rect> combine(const std::vector<Rect>& a, const std::vector<Rect>& b,
                          const std::function<bool(bool, bool)>& keep) {
    auto xs = edges(a, b, true);
    auto ys = edges(a, b, false);
    if (xs.size() < 2 || ys.size() < 2) return {};
    std::size_t nx = xs.size() - 1, ny = ys.size() - 1;
    auto in_a = cover(a, xs, ys);
    auto in_b = cover(b, xs, ys);

    // row segments, then stack equal segments upward
    std::vector<Rect> done;
    std::vector<Rect> open;
    for (std::size_t j = 0; j < ny; ++j) {
        std::vector<Rect> row;
        std::size_t i = 0;
        while (i < nx) {
            if (!keep(in_a[j * nx + i], in_b[j * nx + i])) {
                ++i;
                continue;
            }
            std::size_t k = i;
            while (k < nx && keep(in_a[j * nx + k], in_b[j * nx + k])) ++k;
            row.push_back({xs[i], ys[j], xs[k], ys[j + 1]});
            i = k;
        }
        std::vector<Rect> next;
        for (auto& seg : row) {
            auto match = std::find_if(open.begin(), open.end(), [&](const Rect& o) {
                return o.x0 == seg.x0 && o.x1 == seg.x1 && o.y1 == seg.y0;
            });
            if (match != open.end()) {
                Rect grown = *match;
                grown.y1 = seg.y1;
                open.erase(match);
                next.push_back(grown);
            } else {
                next.push_back(seg);
            }
        }
        for (auto& o : open) done.push_back(o);
        open = std::move(next);
    }
    for (auto& o : open) done.push_back(o);
    std::sort(done.begin(), done.end());
    return done;
}

}

void Region::add_polygon(const std::vector<Point>& points) {
    if (points.size() < 4) throw std::runtime_error("a polygon needs at least four points");
    for (std::size_t i = 0; i < points.size(); ++i) {
        const auto& p = points[i];
        const auto& q = points[(i + 1) % points.size()];
        if (p.x != q.x && p.y != q.y) throw std::runtime_error("polygon edge is not Manhattan");
    }
    std::vector<Coord> xs, ys;
    for (const auto& p : points) {
        xs.push_back(p.x);
        ys.push_back(p.y);
    }
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    std::sort(ys.begin(), ys.end());
    ys.erase(std::unique(ys.begin(), ys.end()), ys.end());

    // even-odd fill, probed at each cell's centre with a ray to the right
    for (std::size_t j = 0; j + 1 < ys.size(); ++j) {
        double cy = 0.5 * (ys[j] + ys[j + 1]);
        for (std::size_t i = 0; i + 1 < xs.size(); ++i) {
            double cx = 0.5 * (xs[i] + xs[i + 1]);
            bool inside = false;
            for (std::size_t k = 0; k < points.size(); ++k) {
                const auto& p = points[k];
                const auto& q = points[(k + 1) % points.size()];
                if (p.x != q.x) continue;
                double lo = std::min(p.y, q.y), hi = std::max(p.y, q.y);
                if (cy > lo && cy < hi && p.x > cx) inside = !inside;
            }
            if (inside) add({xs[i], ys[j], xs[i + 1], ys[j + 1]});
        }
    }
}

bool Region::empty() const { return strips().empty(); }

std::vector<Rect> Region::strips() const {
    return combine(rects_, {}, [](bool a, bool) { return a; });
}

Coord Region::area() const {
    Coord sum = 0;
    for (const auto& r : strips()) sum += r.width() * r.height();
    return sum;
}

Region Region::operator|(const Region& o) const {
    return Region(combine(rects_, o.rects_, [](bool a, bool b) { return a || b; }));
}

Region Region::operator&(const Region& o) const {
    return Region(combine(rects_, o.rects_, [](bool a, bool b) { return a && b; }));
}

Region Region::operator-(const Region& o) const {
    return Region(combine(rects_, o.rects_, [](bool a, bool b) { return a && !b; }));
}

Region Region::operator^(const Region& o) const {
    return Region(combine(rects_, o.rects_, [](bool a, bool b) { return a != b; }));
}

}

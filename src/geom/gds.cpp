#include "geom/gds.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <ctime>

#include "geom/output.h"
#include "geom/region.h"

namespace tumo {

namespace {

enum Record : std::uint16_t {
    header = 0x0002,
    bgnlib = 0x0102,
    libname = 0x0206,
    units = 0x0305,
    endlib = 0x0400,
    bgnstr = 0x0502,
    strname = 0x0606,
    endstr = 0x0700,
    boundary = 0x0800,
    text = 0x0C00,
    layer_record = 0x0D02,
    datatype = 0x0E02,
    xy = 0x1003,
    endel = 0x1100,
    texttype = 0x1602,
    string_record = 0x1906,
};

class Stream {
public:
    void record(std::uint16_t type, const std::string& payload = {}) {
        std::size_t length = 4 + payload.size();
        if (length > 0xfffe)
            throw std::runtime_error("a GDSII record above 65534 bytes (a polygon of over 8190 points)");
        bytes_.push_back(static_cast<char>((length >> 8) & 0xff));
        bytes_.push_back(static_cast<char>(length & 0xff));
        bytes_.push_back(static_cast<char>((type >> 8) & 0xff));
        bytes_.push_back(static_cast<char>(type & 0xff));
        bytes_ += payload;
    }
    const std::string& bytes() const { return bytes_; }

private:
    std::string bytes_;
};

std::string int2(std::initializer_list<int> values) {
    std::string out;
    for (int v : values) {
        auto u = static_cast<std::uint16_t>(static_cast<std::int16_t>(v));
        out.push_back(static_cast<char>(u >> 8));
        out.push_back(static_cast<char>(u & 0xff));
    }
    return out;
}

std::string int4(std::int64_t v) {
    if (v > INT32_MAX || v < INT32_MIN) throw std::runtime_error("coordinate out of GDSII range");
    auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
    std::string out;
    for (int shift = 24; shift >= 0; shift -= 8) out.push_back(static_cast<char>((u >> shift) & 0xff));
    return out;
}

// GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
std::string real8(double value) {
    std::string out(8, '\0');
    if (value == 0.0) return out;
    bool negative = value < 0;
    double m = std::fabs(value);
    int exponent = 64;
    while (m >= 1.0) {
        m /= 16.0;
        ++exponent;
    }
    while (m < 1.0 / 16.0) {
        m *= 16.0;
        --exponent;
    }
    auto mantissa = static_cast<std::uint64_t>(std::llround(m * 72057594037927936.0));  // 2^56
    out[0] = static_cast<char>((negative ? 0x80 : 0) | exponent);
    for (int i = 1; i < 8; ++i) out[i] = static_cast<char>((mantissa >> (8 * (7 - i))) & 0xff);
    return out;
}

std::string ascii(const std::string& s) {
    std::string out = s;
    if (out.size() % 2) out.push_back('\0');
    return out;
}

std::string timestamp() {
    std::time_t when = 0;
    if (const char* epoch = std::getenv("SOURCE_DATE_EPOCH")) when = static_cast<std::time_t>(std::atoll(epoch));
    std::tm t{};
    gmtime_r(&when, &t);
    std::string one = int2({t.tm_year + 1900, t.tm_mon + 1, t.tm_mday, t.tm_hour, t.tm_min, t.tm_sec});
    return one + one;
}

void write_boundary(Stream& s, const Layer& l, const std::vector<Point>& points) {
    s.record(boundary);
    s.record(layer_record, int2({l.gds_layer}));
    s.record(datatype, int2({l.gds_datatype}));
    std::string coordinates;
    for (const auto& p : points) coordinates += int4(p.x) + int4(p.y);
    coordinates += int4(points.front().x) + int4(points.front().y);
    s.record(xy, coordinates);
    s.record(endel);
}

std::vector<Point> corners(const Rect& r) { return {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}; }

}

std::string gds_bytes(const Layout& layout) {
    if (layout.name.empty()) throw std::runtime_error("a layout needs a name before it is written");
    check_grid(layout);
    check_outlines(layout);

    Stream s;
    s.record(header, int2({600}));
    s.record(bgnlib, timestamp());
    s.record(libname, ascii(layout.name));
    s.record(units, real8(1e-3) + real8(1e-9));
    s.record(bgnstr, timestamp());
    s.record(strname, ascii(layout.name));

    std::vector<Shape> shapes = layout.shapes;
    if (layout.has_boundary) shapes.push_back({layer("prBoundary"), layout.boundary});
    for (const auto& label : layout.labels) shapes.push_back({pin_layer(label.layer), label.rect});
    std::stable_sort(shapes.begin(), shapes.end(), [](const Shape& a, const Shape& b) {
        if (!(a.layer == b.layer)) return a.layer < b.layer;
        return a.rect < b.rect;
    });
    for (const auto& shape : shapes) write_boundary(s, shape.layer, corners(shape.rect));
    for (const auto& polygon : layout.polygons) write_boundary(s, polygon.layer, polygon.points);

    for (const auto& label : layout.labels) {
        const Layer& l = label_layer(label.layer);
        Point c = label.rect.centre();
        s.record(text);
        s.record(layer_record, int2({l.gds_layer}));
        s.record(texttype, int2({l.gds_datatype}));
        s.record(xy, int4(c.x) + int4(c.y));
        s.record(string_record, ascii(label.text));
        s.record(endel);
    }

    s.record(endstr);
    s.record(endlib);
    return s.bytes();
}

void write_gds(const Layout& layout, const std::string& path) { write_whole(path, gds_bytes(layout)); }

}

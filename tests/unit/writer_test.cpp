#include <gtest/gtest.h>

#include <string>

#include "geom/gds.h"
#include "geom/mag.h"

using namespace tumo;

namespace {

Layout small() {
    Layout L;
    L.name = "writer_sample";
    L.add("li1", {0, 0, 170, 340});
    return L;
}

void expect_both_refuse(const Layout& L, const std::string& why) {
    EXPECT_THROW(gds_bytes(L), std::runtime_error) << why;
    EXPECT_THROW(mag_text(L), std::runtime_error) << why;
}

}

TEST(Writers, WriteASmallLayout) {
    std::string gds = gds_bytes(small());
    ASSERT_GE(gds.size(), 6u);
    EXPECT_EQ(gds.substr(0, 6), std::string("\x00\x06\x00\x02\x02\x58", 6));
    std::string mag = mag_text(small());
    EXPECT_NE(mag.find("magscale 1 2\n"), std::string::npos);
    EXPECT_NE(mag.find("<< locali >>\nrect 0 0 34 68\n"), std::string::npos) << mag;
}

TEST(Writers, RefuseALayoutWithoutAName) {
    Layout L = small();
    L.name.clear();
    expect_both_refuse(L, "no name");
}

TEST(Writers, RefuseOffGridCoordinates) {
    Layout L = small();
    L.add("met1", {0, 0, 172, 340});
    expect_both_refuse(L, "off-grid shape");
}

TEST(Writers, RefuseAPortWhoseCentreIsOffGrid) {
    Layout L = small();
    L.labels.push_back({"A", layer("li1"), {0, 0, 165, 340}});
    expect_both_refuse(L, "port centre at 82.5 nm");
}

TEST(Writers, RefuseAPortWithoutArea) {
    Layout L = small();
    L.labels.push_back({"A", layer("li1"), {80, 0, 80, 340}});
    expect_both_refuse(L, "port shape of no width");
}

TEST(Writers, RefuseBadPolygons) {
    Layout slanted = small();
    slanted.add_polygon(layer("li1"), {{0, 0}, {100, 100}, {100, 0}, {50, 0}});
    expect_both_refuse(slanted, "slanted polygon");
    Layout short_outline = small();
    short_outline.add_polygon(layer("li1"), {{0, 0}, {100, 0}, {100, 100}});
    expect_both_refuse(short_outline, "three points");
    Layout none = small();
    none.add_polygon(layer("li1"), {});
    expect_both_refuse(none, "no points");
}

TEST(Writers, MagRefusesLayersItCannotCarry) {
    for (const char* name : {"pwell", "li1.pin", "met1.label", "prBoundary"}) {
        Layout L = small();
        L.add(name, {0, 0, 170, 170});
        EXPECT_NO_THROW(gds_bytes(L)) << name;
        EXPECT_THROW(mag_text(L), std::runtime_error) << name;
    }
}

TEST(Writers, EmptyRectangleIsRefusedWhenAdded) {
    Layout L = small();
    EXPECT_THROW(L.add("li1", {0, 0, 0, 100}), std::runtime_error);
}

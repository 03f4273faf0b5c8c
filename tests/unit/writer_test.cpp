#include <gtest/gtest.h>

#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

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

// the values of one property line of a .mag, or nothing when the line is missing
std::vector<long> property_values(const std::string& mag, const std::string& key) {
    std::istringstream lines(mag);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string type, name;
        words >> type >> name;
        if (type != "string" || name != key) continue;
        std::vector<long> values;
        for (std::string word; words >> word;) {
            std::size_t used = 0;
            values.push_back(std::stol(word, &used));
            if (used != word.size()) throw std::runtime_error("not a whole number in " + line);
        }
        return values;
    }
    return {};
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

TEST(Writers, MaskHintsAreWholeRectanglesInMagicUnits) {
    Layout L = small();
    L.set_boundary({0, 0, 460, 2720});
    L.add("nsdm", {0, -190, 460, 1015});
    L.add("hvtp", {0, 1250, 460, 2720});
    L.add("hvtp", {-190, 2720, 650, 2910});
    std::string mag = mag_text(L);

    EXPECT_EQ(property_values(mag, "FIXED_BBOX"), (std::vector<long>{0, 0, 92, 544}));
    EXPECT_EQ(property_values(mag, "MASKHINTS_NSDM"), (std::vector<long>{0, -38, 92, 203}));
    EXPECT_EQ(property_values(mag, "MASKHINTS_HVTP"), (std::vector<long>{0, 250, 92, 544, -38, 544, 130, 582}));
    EXPECT_TRUE(property_values(mag, "MASKHINTS_PSDM").empty()) << "a hint for a layer that is not drawn";
}

TEST(Writers, EveryMaskHintHoldsAMultipleOfFourValues) {
    Layout L = small();
    L.add("nsdm", {0, 0, 460, 1000});
    L.add("nsdm", {200, 1000, 300, 1200});
    L.add("npc", {0, 0, 100, 100});
    L.add("npc", {360, 0, 460, 100});
    L.add("areaid.standardc", {0, 0, 460, 2720});
    std::string mag = mag_text(L);
    for (const char* key : {"MASKHINTS_NSDM", "MASKHINTS_NPC", "MASKHINTS_STDCELL"}) {
        auto values = property_values(mag, key);
        EXPECT_FALSE(values.empty()) << key << " missing from:\n" << mag;
        EXPECT_EQ(values.size() % 4, 0u) << key;
    }
}

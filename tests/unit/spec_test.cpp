#include <gtest/gtest.h>

#include <functional>
#include <string>
#include <vector>

#include "spec/corner.h"
#include "cell_support.h"

using namespace tumo;
using namespace tumo::testing_support;

namespace {

const std::string limits_path = std::string(TUMO_SOURCE_DIR) + "/signoff/tumo.limits.toml";

}

TEST(Corners, ReadsTheSixCornersOfTheSpecification) {
    auto corners = read_corners(limits_path);
    ASSERT_EQ(corners.size(), 6u);
    struct Expected {
        const char* name;
        const char* process;
        double vdd, temp, vddl;
    };
    const Expected expected[] = {{"tt_27", "tt", 1.80, 27, 1.20},
                                 {"ss_100", "ss", 1.60, 100, 1.08},
                                 {"ss_n40", "ss", 1.60, -40, 1.08},
                                 {"ff_100", "ff", 1.95, 100, 1.32},
                                 {"sf_lo", "sf", 1.95, -40, 1.00},
                                 {"fs_lo", "fs", 1.95, -40, 1.00}};
    for (size_t i = 0; i < 6; ++i) {
        SCOPED_TRACE(expected[i].name);
        EXPECT_EQ(corners[i].name, expected[i].name);
        EXPECT_EQ(corners[i].process, expected[i].process);
        EXPECT_DOUBLE_EQ(corners[i].vdd, expected[i].vdd);
        EXPECT_DOUBLE_EQ(corners[i].temp, expected[i].temp);
        EXPECT_DOUBLE_EQ(corners[i].volts("VDDL"), expected[i].vddl);
    }
}

TEST(Corners, PicksInTheOrderGiven) {
    auto known = read_corners(limits_path);
    auto picked = pick_corners(known, {"ff_100", "tt_27"});
    ASSERT_EQ(picked.size(), 2u);
    EXPECT_EQ(picked[0].name, "ff_100");
    EXPECT_EQ(picked[1].name, "tt_27");
}

TEST(Corners, MadeUpCornerIsRefusedByName) {
    auto known = read_corners(limits_path);
    expect_message([&] { pick_corners(known, {"tt_27", "nokit_27"}); }, {"unknown corner 'nokit_27'", "tt_27, ss_100"});
}

TEST(Corners, CornerPickedTwiceIsRefused) {
    auto known = read_corners(limits_path);
    expect_message([&] { pick_corners(known, {"tt_27", "ss_100", "tt_27"}); }, {"corner 'tt_27' is given twice"});
    expect_message([&] { pick_corners(known, {}); }, {"no corner given"});
}

namespace {

const std::string two_corners = R"(
[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.80
temp = 27
params = {vddl = 1.20}

[[corner]]
name = "ss_100"
process = "ss"
vdd = 1.60
temp = 100
params = {vddl = 1.08}
)";

}

TEST(Corners, ParsesAHandWrittenText) {
    auto corners = parse_corners(two_corners, "spec.toml");
    ASSERT_EQ(corners.size(), 2u);
    EXPECT_EQ(corners[1].name, "ss_100");
    EXPECT_DOUBLE_EQ(corners[1].vdd, 1.6);
    EXPECT_DOUBLE_EQ(corners[1].temp, 100);
    EXPECT_DOUBLE_EQ(corners[1].params.at("vddl"), 1.08);
}

TEST(Corners, CornerDefinedTwiceIsRefused) {
    std::string text = replaced(two_corners, "name = \"ss_100\"", "name = \"tt_27\"");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"spec.toml", "corner 2", "corner tt_27 is given twice"});
}

TEST(Corners, UnknownKeyIsRefused) {
    std::string text = replaced(two_corners, "temp = 100\n", "temp = 100\nres = \"high\"\n");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"spec.toml", "corner 2", "key 'res'"});
}

TEST(Corners, MissingVddIsRefused) {
    std::string text = replaced(two_corners, "vdd = 1.60\n", "");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"spec.toml", "corner 2", "needs name, process, vdd and temp"});
}

TEST(Corners, VddOfZeroIsRefused) {
    std::string text = replaced(two_corners, "vdd = 1.60\n", "vdd = 0.0\n");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"vdd must be positive"});
    text = replaced(two_corners, "vdd = 1.60\n", "vdd = \"1.60\"\n");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"vdd: expected a number"});
}

// TOML reads nan and inf as floats, so they reach the corner unless refused.
TEST(Corners, NonFiniteNumberIsRefused) {
    for (const char* bad : {"nan", "inf"}) {
        SCOPED_TRACE(bad);
        EXPECT_FALSE(message_of([&] { parse_corners(replaced(two_corners, "vdd = 1.60", std::string("vdd = ") + bad), "spec.toml"); }).empty())
            << "vdd = " << bad << " was taken";
        EXPECT_FALSE(message_of([&] { parse_corners(replaced(two_corners, "temp = 100", std::string("temp = ") + bad), "spec.toml"); }).empty())
            << "temp = " << bad << " was taken";
        EXPECT_FALSE(message_of([&] { parse_corners(replaced(two_corners, "vddl = 1.08", std::string("vddl = ") + bad), "spec.toml"); }).empty())
            << "vddl = " << bad << " was taken";
    }
}

TEST(Corners, UnknownProcessIsRefused) {
    std::string text = replaced(two_corners, "process = \"ss\"", "process = \"nokit\"");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"unknown process 'nokit'"});
}

TEST(Corners, GarbledTomlIsRefused) {
    std::string text = replaced(two_corners, "vdd = 1.60", "vdd = = 1.60");
    expect_message([&] { parse_corners(text, "spec.toml"); }, {"spec.toml"});
    expect_message([&] { parse_corners("kit = \"sky130\"\n", "spec.toml"); }, {"spec.toml", "no [[corner]] tables"});
}

TEST(Corners, MissingFileIsRefused) {
    std::string path = testing::TempDir() + "char_test_missing/tumo.limits.toml";
    expect_message([&] { read_corners(path); }, {"cannot read", path});
}

TEST(Corners, VoltsOfEachRail) {
    Corner c = parse_corners(two_corners, "spec.toml")[1];
    EXPECT_DOUBLE_EQ(c.volts("VPWR"), 1.6);
    EXPECT_DOUBLE_EQ(c.volts("VDDL"), 1.08);
    EXPECT_DOUBLE_EQ(c.volts("VGND"), 0.0);
    expect_message([&] { c.volts("VPB"); }, {"no voltage for rail VPB"});
    c.params.clear();
    expect_message([&] { c.volts("VDDL"); }, {"corner ss_100 gives no vddl"});
}

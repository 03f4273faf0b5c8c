#include <gtest/gtest.h>

#include "pcell/via.h"

using namespace tumo;

TEST(ParseCuts, RowsByColumns) {
    ViaParams p;
    parse_cuts("2x1", p);
    EXPECT_EQ(p.rows, 2);
    EXPECT_EQ(p.columns, 1);
    parse_cuts("1x3", p);
    EXPECT_EQ(p.rows, 1);
    EXPECT_EQ(p.columns, 3);
    parse_cuts("50x50", p);
    EXPECT_EQ(p.rows, 50);
}

TEST(ParseCuts, AnythingElseIsRefused) {
    const char* texts[] = {"", "2", "x1", "2x", "2X1", "2x1x1", "-1x1",
                           "1000x1", " 2x1", "2x 1", "ax1", "1.5x1", "2*1"};
    for (const char* t : texts) {
        ViaParams p;
        EXPECT_THROW(parse_cuts(t, p), std::runtime_error) << "'" << t << "'";
    }
}

TEST(CheckVia, GoodStacks) {
    EXPECT_NO_THROW(check_via({"li1", "met1", 1, 1}));
    EXPECT_NO_THROW(check_via({"met1", "met4", 1, 1}));
    EXPECT_NO_THROW(check_via({"li1", "met4", 50, 50}));
}

TEST(CheckVia, BadStacksAreRefused) {
    EXPECT_THROW(check_via({"met1", "li1", 1, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"met2", "met2", 1, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"nokit", "met1", 1, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"met4", "met5", 1, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"li1", "met1", 0, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"li1", "met1", 1, 0}), std::runtime_error);
    EXPECT_THROW(check_via({"li1", "met1", 51, 1}), std::runtime_error);
    EXPECT_THROW(check_via({"li1", "met1", 1, 51}), std::runtime_error);
}

TEST(CheckVia, ParsedZeroIsRefusedByTheCheck) {
    ViaParams p;
    parse_cuts("0x1", p);
    EXPECT_THROW(check_via(p), std::runtime_error);
}

TEST(DrawVia, OneCutArrayPerLevel) {
    Layout v = draw_via({"met1", "met4", 2, 3});
    int cuts = 0;
    for (const auto& s : v.shapes)
        if (s.layer.name == "via" || s.layer.name == "via2" || s.layer.name == "via3") ++cuts;
    EXPECT_EQ(cuts, 18);
    EXPECT_THROW(draw_via({"met1", "li1", 1, 1}), std::runtime_error);
}

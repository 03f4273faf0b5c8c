#include <gtest/gtest.h>

#include "pcell/fet.h"

using namespace tumo;

namespace {

const FetType all_types[] = {FetType::nfet_01v8, FetType::nfet_01v8_lvt, FetType::pfet_01v8, FetType::pfet_01v8_hvt,
                             FetType::pfet_01v8_lvt};

Coord least_l(FetType t) { return t == FetType::pfet_01v8_lvt ? 350 : 150; }

}

TEST(FetType, KitNames) {
    EXPECT_EQ(parse_fet_type("nfet_01v8"), FetType::nfet_01v8);
    EXPECT_EQ(parse_fet_type("sky130_fd_pr__pfet_01v8_hvt"), FetType::pfet_01v8_hvt);
    for (FetType t : all_types) EXPECT_EQ(parse_fet_type(fet_name(t)), t);
    EXPECT_EQ(fet_name(FetType::nfet_01v8_lvt), "sky130_fd_pr__nfet_01v8_lvt");
    EXPECT_TRUE(is_pfet(FetType::pfet_01v8_lvt));
    EXPECT_FALSE(is_pfet(FetType::nfet_01v8_lvt));
}

TEST(FetType, UnknownTypesAreRefused) {
    for (const char* name : {"nokit", "nfet_01v8_nokit", "sky130_fd_pr__nokit", "", "NFET_01V8", "nfet_g5v0d10v5"})
        EXPECT_THROW(parse_fet_type(name), std::runtime_error) << name;
    FetParams p{static_cast<FetType>(99), 420, 150, 1};
    EXPECT_ANY_THROW(check_fet(p));
}

TEST(CheckFet, LvtAtAndPastTheKitsLeastSizes) {
    EXPECT_NO_THROW(check_fet({FetType::nfet_01v8_lvt, 420, 150, 1}));
    EXPECT_THROW(check_fet({FetType::nfet_01v8_lvt, 415, 150, 1}), std::runtime_error);
    EXPECT_NO_THROW(check_fet({FetType::pfet_01v8_lvt, 420, 350, 1}));
    EXPECT_THROW(check_fet({FetType::pfet_01v8_lvt, 420, 345, 1}), std::runtime_error);
}

TEST(CheckFet, EachTypeAtAndPastItsLeastWAndL) {
    for (FetType t : all_types) {
        Coord l = least_l(t);
        EXPECT_NO_THROW(check_fet({t, 420, l, 1})) << fet_name(t);
        EXPECT_THROW(check_fet({t, 415, l, 1}), std::runtime_error) << fet_name(t);
        EXPECT_THROW(check_fet({t, 420, l - 5, 1}), std::runtime_error) << fet_name(t);
    }
}

TEST(CheckFet, EachTypeAtAndPastItsGreatestWAndL) {
    for (FetType t : all_types) {
        EXPECT_NO_THROW(check_fet({t, 100000, 20200, 1})) << fet_name(t);
        EXPECT_THROW(check_fet({t, 100005, 20200, 1}), std::runtime_error) << fet_name(t);
        EXPECT_THROW(check_fet({t, 100000, 20205, 1}), std::runtime_error) << fet_name(t);
    }
}

TEST(CheckFet, OffGridRefused) {
    EXPECT_THROW(check_fet({FetType::nfet_01v8, 421, 150, 1}), std::runtime_error);
    EXPECT_THROW(check_fet({FetType::nfet_01v8, 420, 152, 1}), std::runtime_error);
    EXPECT_THROW(check_fet({FetType::pfet_01v8, 1003, 150, 1}), std::runtime_error);
}

TEST(CheckFet, FingerCount) {
    EXPECT_THROW(check_fet({FetType::nfet_01v8, 420, 150, 0}), std::runtime_error);
    EXPECT_THROW(check_fet({FetType::nfet_01v8, 420, 150, -1}), std::runtime_error);
    EXPECT_NO_THROW(check_fet({FetType::nfet_01v8, 420, 150, 200}));
    EXPECT_THROW(check_fet({FetType::nfet_01v8, 420, 150, 201}), std::runtime_error);
}

TEST(DrawFet, RefusesWhatTheCheckRefuses) {
    EXPECT_THROW(draw_fet({FetType::nfet_01v8, 415, 150, 1}), std::runtime_error);
    EXPECT_EQ(draw_fet({FetType::pfet_01v8_hvt, 420, 150, 2}).name, "pfet_01v8_hvt_w420_l150_nf2");
}

#include <gtest/gtest.h>

#include <stdexcept>
#include <string>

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

namespace {

// two gates of L = 0.15 um on one diffusion, `gap` apart
Strip two_gates(FetType left, FetType right, Coord left_w, Coord right_w, bool shared_contact, Coord gap) {
    Strip s;
    s.edge = 235;
    s.gates = {{left, left_w, 150, 400}, {right, right_w, 150, 400 + 150 + gap}};
    s.contacted = {true, shared_contact, true};
    return s;
}

void expect_least_gap(const Strip& at_limit, Coord least, const std::string& reason) {
    Layout L;
    EXPECT_NO_THROW(draw_strip(L, at_limit)) << reason;
    Strip closer = at_limit;
    closer.gates[1].x -= 5;
    try {
        draw_strip(L, closer);
        ADD_FAILURE() << reason << ": a gap 5 nm under " << least << " nm was drawn";
    } catch (const std::runtime_error& e) {
        EXPECT_NE(std::string(e.what()).find("below " + um_text(least) + " um"), std::string::npos) << e.what();
    }
}

}

TEST(DrawStrip, GatesAtTheKitsSpacingAreDrawnAndCloserOnesRefused) {
    const auto n = FetType::nfet_01v8, lvt = FetType::nfet_01v8_lvt;
    expect_least_gap(two_gates(n, n, 420, 420, false, 210), 210, "an uncontacted node (poly.2)");
    expect_least_gap(two_gates(n, n, 420, 420, true, 280), 280, "a contacted node (licon.11)");
    expect_least_gap(two_gates(n, n, 420, 650, false, 325), 325, "a step in the diffusion (poly.4 and poly.7)");
    expect_least_gap(two_gates(n, lvt, 420, 420, true, 360), 360, "a change of flavour (lvtn.3a)");
}

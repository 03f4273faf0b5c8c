#include <gtest/gtest.h>

#include "geom/region.h"

using namespace tumo;

namespace {

using Rects = std::vector<Rect>;

Region l_shape() {
    Region r;
    r.add({0, 0, 20, 10});
    r.add({0, 10, 10, 20});
    return r;
}

}

TEST(Region, UnionOfOverlapsIsOneStrip) {
    Region r({{0, 0, 10, 10}, {5, 0, 20, 10}});
    auto s = r.strips();
    ASSERT_EQ(s.size(), 1u);
    EXPECT_EQ(s[0], (Rect{0, 0, 20, 10}));
}

TEST(Region, UnionJoinsTouchingBoxes) {
    Region a({{0, 0, 10, 10}}), b({{10, 0, 30, 10}});
    EXPECT_EQ((a | b).strips(), (Rects{{0, 0, 30, 10}}));
    EXPECT_EQ((b | a).strips(), (Rects{{0, 0, 30, 10}}));
}

TEST(Region, UnionKeepsApartBoxesApart) {
    Region a({{0, 0, 10, 10}}), b({{20, -5, 30, 5}});
    EXPECT_EQ((a | b).strips(), (Rects{{20, -5, 30, 5}, {0, 0, 10, 10}}));
    EXPECT_EQ((a | b).area(), 200);
}

TEST(Region, EqualRegionsGiveEqualStrips) {
    Region pieces({{0, 0, 5, 20}, {5, 0, 20, 10}, {0, 0, 10, 20}});
    EXPECT_EQ(pieces.strips(), l_shape().strips());
    EXPECT_EQ(l_shape().strips(), (Rects{{0, 0, 20, 10}, {0, 10, 10, 20}}));
}

TEST(Region, IntersectionKeepsCommonPart) {
    Region a({{0, 0, 100, 100}});
    Region b({{50, -20, 80, 120}});
    auto s = (a & b).strips();
    ASSERT_EQ(s.size(), 1u);
    EXPECT_EQ(s[0], (Rect{50, 0, 80, 100}));
    EXPECT_EQ((b & a).strips(), s);
}

TEST(Region, IntersectionOfTouchingOrApartBoxesIsEmpty) {
    Region a({{0, 0, 10, 10}});
    EXPECT_TRUE((a & Region({{10, 0, 20, 10}})).empty());
    EXPECT_TRUE((a & Region({{30, 30, 40, 40}})).empty());
}

TEST(Region, MinusCutsAHole) {
    Region outer({{0, 0, 30, 30}}), hole({{10, 10, 20, 20}});
    auto ring = outer - hole;
    EXPECT_EQ(ring.strips(), (Rects{{0, 0, 30, 10}, {0, 10, 10, 20}, {20, 10, 30, 20}, {0, 20, 30, 30}}));
    EXPECT_EQ(ring.area(), 800);
    EXPECT_TRUE((hole - outer).empty());
}

TEST(Region, MinusItselfOrNothing) {
    auto l = l_shape();
    EXPECT_TRUE((l - l).empty());
    EXPECT_EQ((l - Region()).strips(), l.strips());
}

TEST(Region, XorKeepsWhatOnlyOneHolds) {
    Region a({{0, 0, 20, 10}}), b({{10, 0, 30, 10}});
    EXPECT_EQ((a ^ b).strips(), (Rects{{0, 0, 10, 10}, {20, 0, 30, 10}}));
    EXPECT_EQ((b ^ a).strips(), (a ^ b).strips());
    EXPECT_EQ((a ^ b).area(), a.area() + b.area() - 2 * (a & b).area());
}

TEST(Region, XorOfEqualRegionsIsEmpty) {
    Region pieces({{0, 0, 10, 20}, {10, 0, 20, 10}});
    EXPECT_TRUE((pieces ^ l_shape()).empty());
    EXPECT_FALSE((pieces ^ Region({{0, 0, 20, 10}})).empty());
}

TEST(Region, NegativeCoordinates) {
    Region a({{-30, -30, -10, -10}}), b({{-20, -20, 0, 0}});
    EXPECT_EQ((a & b).strips(), (Rects{{-20, -20, -10, -10}}));
    EXPECT_EQ((a | b).area(), 700);
}

TEST(Region, PolygonFillsItsOutline) {
    Region clockwise, counter;
    clockwise.add_polygon({{0, 0}, {0, 20}, {10, 20}, {10, 10}, {20, 10}, {20, 0}});
    counter.add_polygon({{20, 10}, {10, 10}, {10, 20}, {0, 20}, {0, 0}, {20, 0}});
    EXPECT_EQ(clockwise.strips(), l_shape().strips());
    EXPECT_EQ(counter.strips(), l_shape().strips());
}

TEST(Region, PolygonWithANotch) {
    Region u;
    u.add_polygon({{0, 0}, {30, 0}, {30, 20}, {20, 20}, {20, 10}, {10, 10}, {10, 20}, {0, 20}});
    EXPECT_EQ(u.strips(), (Rects{{0, 0, 30, 10}, {0, 10, 10, 20}, {20, 10, 30, 20}}));
    EXPECT_EQ(u.area(), 500);
}

TEST(Region, PolygonRefusesSlantsAndTooFewPoints) {
    Region r;
    EXPECT_THROW(r.add_polygon({{0, 0}, {10, 10}, {10, 0}, {5, 0}}), std::runtime_error);
    EXPECT_THROW(r.add_polygon({{0, 0}, {10, 0}, {10, 10}}), std::runtime_error);
    EXPECT_TRUE(r.empty());
}

TEST(Region, EmptyInput) {
    Region none;
    EXPECT_TRUE(none.empty());
    EXPECT_TRUE(none.strips().empty());
    EXPECT_EQ(none.area(), 0);
    EXPECT_TRUE((none | none).empty());
    EXPECT_TRUE((none & l_shape()).empty());
    EXPECT_TRUE((l_shape() & none).empty());
    EXPECT_TRUE((none - l_shape()).empty());
    EXPECT_EQ((l_shape() | none).strips(), l_shape().strips());
    EXPECT_EQ((none ^ l_shape()).strips(), l_shape().strips());
}

TEST(Region, EmptyBoxesAddNothing) {
    Region r;
    r.add({0, 0, 0, 10});
    r.add({0, 0, 10, -10});
    EXPECT_TRUE(r.rects().empty());
    EXPECT_TRUE(Region({{5, 5, 5, 5}}).empty());
}

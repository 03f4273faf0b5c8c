#include <gtest/gtest.h>

#include <algorithm>
#include <vector>

#include "pcell/tap.h"

using namespace tumo;

namespace {

std::vector<Rect> shapes_on(const Layout& layout, const std::string& name) {
    std::vector<Rect> out;
    for (const auto& s : layout.shapes)
        if (s.layer.name == name) out.push_back(s.rect);
    return out;
}

Rect only(const Layout& layout, const std::string& name) {
    auto found = shapes_on(layout, name);
    EXPECT_EQ(found.size(), 1u) << name;
    return found.empty() ? Rect{} : found.front();
}

Coord least_enclosure(const Rect& outer, const Rect& inner) {
    return std::min({inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1});
}

}

TEST(TapType, NOrP) {
    EXPECT_EQ(parse_tap_type("n"), TapType::n);
    EXPECT_EQ(parse_tap_type("p"), TapType::p);
    for (const char* name : {"q", "", "N", "P", "ntap", "n ", "nwell"})
        EXPECT_THROW(parse_tap_type(name), std::runtime_error) << "'" << name << "'";
}

TEST(CheckTap, LimitsPassAndOnePastThemIsRefused) {
    EXPECT_NO_THROW(check_tap({TapType::n, 1, 1}));
    EXPECT_NO_THROW(check_tap({TapType::p, 50, 50}));
    EXPECT_THROW(check_tap({TapType::n, 0, 1}), std::runtime_error);
    EXPECT_THROW(check_tap({TapType::n, 1, 0}), std::runtime_error);
    EXPECT_THROW(check_tap({TapType::n, -1, 1}), std::runtime_error);
    EXPECT_THROW(check_tap({TapType::p, 51, 1}), std::runtime_error);
    EXPECT_THROW(check_tap({TapType::p, 1, 51}), std::runtime_error);
    EXPECT_THROW(check_tap({static_cast<TapType>(7), 1, 1}), std::runtime_error);
}

TEST(CheckTap, DrawingRefusesWhatTheCheckRefuses) {
    EXPECT_THROW(tap_box({TapType::n, 0, 1}), std::runtime_error);
    EXPECT_THROW(draw_tap({TapType::n, 51, 1}), std::runtime_error);
    Layout layout;
    EXPECT_THROW(add_tap(layout, {TapType::p, 1, 0}, {0, 0}), std::runtime_error);
    EXPECT_THROW(add_tap(layout, {TapType::p, 1, 1}, {2, 0}), std::runtime_error);
    EXPECT_TRUE(layout.shapes.empty());
}

// licon 0.17 (licon.1) at 0.17 spacing (licon.2), enclosed by tap 0.12 along x (licon.7) and 0.04 along y (licon.5a)
TEST(TapBox, SizesByHand) {
    EXPECT_EQ(tap_box({TapType::n, 1, 1}), (Rect{0, 0, 120 + 170 + 120, 40 + 170 + 40}));
    EXPECT_EQ(tap_box({TapType::p, 1, 1}), (Rect{0, 0, 410, 250}));
    EXPECT_EQ(tap_box({TapType::n, 2, 3}), (Rect{0, 0, 120 + 3 * 170 + 2 * 170 + 120, 40 + 2 * 170 + 170 + 40}));
}

TEST(TapBox, OneCutMeetsTheTapWidthAndArea) {
    Rect r = tap_box({TapType::p, 1, 1});
    EXPECT_GE(std::min(r.width(), r.height()), 150);  // difftap.1
    EXPECT_GE(r.width() * r.height(), 70110);         // nsd.10b, psd.10b in nm2
}

TEST(DrawTap, NamesAndLayers) {
    Layout n = draw_tap({TapType::n, 1, 1});
    Layout p = draw_tap({TapType::p, 2, 3});
    EXPECT_EQ(n.name, "ntap_r1_c1");
    EXPECT_EQ(p.name, "ptap_r2_c3");
    EXPECT_EQ(shapes_on(n, "psdm").size(), 0u);
    EXPECT_EQ(shapes_on(p, "nsdm").size(), 0u);
    EXPECT_EQ(shapes_on(p, "nwell").size(), 0u);
    EXPECT_EQ(shapes_on(n, "diff").size(), 0u);
    EXPECT_EQ(only(n, "tap"), tap_box({TapType::n, 1, 1}));
}

TEST(DrawTap, EveryShapeOnTheGrid) {
    for (TapType t : {TapType::n, TapType::p})
        for (int rows : {1, 2, 7})
            for (int columns : {1, 3, 50}) {
                Layout layout = draw_tap({t, rows, columns});
                for (const auto& s : layout.shapes)
                    for (Coord c : {s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1})
                        EXPECT_TRUE(on_grid(c)) << layout.name << " " << s.layer.name << " at " << c;
                EXPECT_NO_THROW(check_grid(layout)) << layout.name;
            }
}

TEST(DrawTap, CutCountAndEnclosures) {
    for (auto [rows, columns] : {std::pair{1, 1}, {2, 3}, {4, 1}, {1, 5}}) {
        Layout layout = draw_tap({TapType::n, rows, columns});
        Rect tap = only(layout, "tap");
        Rect li = only(layout, "li1");
        auto cuts = shapes_on(layout, "licon1");
        ASSERT_EQ(cuts.size(), static_cast<std::size_t>(rows * columns)) << layout.name;
        Rect all = cuts.front();
        for (const auto& c : cuts) {
            EXPECT_EQ(c.width(), 170);
            EXPECT_EQ(c.height(), 170);
            all = bounding(all, c);
        }
        EXPECT_EQ(all.x0 - tap.x0, 120);  // licon.7
        EXPECT_EQ(tap.x1 - all.x1, 120);
        EXPECT_EQ(all.y0 - tap.y0, 40);  // licon.5a
        EXPECT_EQ(tap.y1 - all.y1, 40);
        EXPECT_EQ(li, (Rect{all.x0 - 80, all.y0, all.x1 + 80, all.y1}));  // li.5
        EXPECT_TRUE(tap.contains(li));
    }
}

TEST(DrawTap, OneCutLiMeetsItsArea) {
    Layout layout = draw_tap({TapType::p, 1, 1});
    Rect li = only(layout, "li1");
    EXPECT_GE(std::min(li.width(), li.height()), 170);  // li.1
    EXPECT_GE(li.width() * li.height(), 56100);         // li.6 in nm2
}

TEST(DrawTap, ImplantEnclosure) {
    for (TapType t : {TapType::n, TapType::p})
        for (auto [rows, columns] : {std::pair{1, 1}, {2, 3}}) {
            Layout layout = draw_tap({t, rows, columns});
            Rect tap = only(layout, "tap");
            Rect implant = only(layout, t == TapType::n ? "nsdm" : "psdm");
            EXPECT_GE(least_enclosure(implant, tap), 125) << layout.name;  // nsd.5b, psd.5b
            EXPECT_GE(std::min(implant.width(), implant.height()), 380) << layout.name;  // nsd.1, psd.1
        }
    Rect implant = only(draw_tap({TapType::p, 1, 1}), "psdm");
    EXPECT_EQ(implant, (Rect{-125, -125, 410 + 125, 250 + 125}));
}

// the n-well of a 1x1 tap is 0.77 by 0.61 um at 0.18 um, so nwell.1 widens it to 0.84 um about the tap
TEST(DrawTap, WellEnclosure) {
    Layout one = draw_tap({TapType::n, 1, 1});
    Rect well = only(one, "nwell");
    EXPECT_EQ(well, (Rect{-215, -295, 410 + 215, 250 + 295}));
    EXPECT_GE(least_enclosure(well, only(one, "tap")), 180);  // difftap.10

    Layout wide = draw_tap({TapType::n, 2, 3});
    Rect tap = only(wide, "tap");
    well = only(wide, "nwell");
    EXPECT_EQ(well, tap.grown(180));  // 1.45 by 0.95 um, past nwell.1
    EXPECT_GE(std::min(well.width(), well.height()), 840);
}

TEST(AddTap, PlacedAtItsCorner) {
    Layout layout;
    Rect li = add_tap(layout, {TapType::p, 1, 2}, {1000, 500});
    EXPECT_EQ(only(layout, "tap"), tap_box({TapType::p, 1, 2}).moved(1000, 500));
    EXPECT_EQ(only(layout, "li1"), li);
    EXPECT_EQ(li, (Rect{1000 + 40, 500 + 40, 1000 + 120 + 3 * 170 + 80, 500 + 40 + 170}));
    EXPECT_EQ(shapes_on(layout, "nwell").size(), 0u);
    EXPECT_EQ(shapes_on(layout, "licon1").size(), 2u);
}

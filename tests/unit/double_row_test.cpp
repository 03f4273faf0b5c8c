#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <string>

#include "cell/cell_file.h"
#include "cell/draw.h"
#include "cell/lef.h"
#include "cell/template.h"
#include "geom/region.h"
#include "cell_support.h"

using namespace tumo;
using namespace tumo::testing_support;

namespace {

const std::string sources = std::string(TUMO_SOURCE_DIR) + "/tests/cases/cell_sources/";
const std::string sample_path = sources + "two_row/two_row_sample.cell";

// the sample's island and band, 11 sites wide
const Rect island{1460, 635, 3240, 1475};
constexpr Coord band = 2745;
constexpr int sites = 11;
constexpr Coord width = sites * 460;

void expect_refused(const std::function<void()>& call, const std::string& reason) {
    std::string message = message_of(call);
    ASSERT_FALSE(message.empty()) << "nothing thrown, expected: " << reason;
    EXPECT_NE(message.find(reason), std::string::npos) << "expected '" << reason << "' in: " << message;
}

DrawnCell sample_with(const std::string& from, const std::string& to) {
    return draw_cell(parse_cell(replaced(read_text(sample_path), from, to), sample_path));
}

}

// island limits, each just past and at the limit

TEST(Island, BottomAtTheLimitPassesAndJustBelowFails) {
    EXPECT_NO_THROW(check_island({1460, 635, 2300, 1475}, 2745, sites));
    expect_refused([] { check_island({1460, 630, 2300, 1470}, 2745, sites); }, "below 0.635 um");
    expect_refused([] { check_island({1460, 630, 2300, 1470}, 2745, sites); }, "nwell.2a");
}

TEST(Island, SidesAtTheLimitPassAndJustInsideFail) {
    EXPECT_NO_THROW(check_island({1460, 635, width - 1460, 1475}, 2745, sites));
    expect_refused([] { check_island({1455, 635, 2300, 1475}, 2745, sites); }, "under 1.46 um");
    expect_refused([] { check_island({2300, 635, width - 1455, 1475}, 2745, sites); }, "under 1.46 um");
}

TEST(Island, SizeAtTheLimitPassesAndJustUnderFails) {
    EXPECT_NO_THROW(check_island({1460, 635, 2300, 1475}, 2745, sites));
    expect_refused([] { check_island({1460, 635, 2295, 1475}, 2745, sites); }, "nwell.1");
    expect_refused([] { check_island({1460, 635, 2300, 1470}, 2740, sites); }, "nwell.1");
}

TEST(Island, BandAtTheLimitPassesAndJustLowerFails) {
    EXPECT_NO_THROW(check_island({1460, 635, 2300, 1475}, 2745, sites));
    expect_refused([] { check_island({1460, 635, 2300, 1475}, 2740, sites); }, "1.265 um above the island, under 1.27 um");
}

TEST(Island, BandTooShortForAWellFails) {
    Coord bottom = row::band_top - 840;
    EXPECT_NO_THROW(check_island({1460, 635, 2300, bottom - 1270}, bottom, sites));
    expect_refused([] { check_island({1460, 635, 2300, row::band_top - 835 - 1270}, row::band_top - 835, sites); },
                   "VPWR band is 0.835 um tall");
}

TEST(Island, TheDrawerRefusesABadIslandNamingTheFile) {
    std::string message = message_of([] { sample_with("rect = [1.46, 0.635, 3.24, 1.475]", "rect = [1.46, 0.63, 3.24, 1.475]"); });
    EXPECT_NE(message.find(sample_path), std::string::npos) << message;
    EXPECT_NE(message.find("island"), std::string::npos) << message;
    expect_refused([] { sample_with("band = 2.745", "band = 2.74"); }, "under 1.27 um (nwell.2a)");
    expect_refused([] { sample_with("rect = [1.46, 0.635, 3.24, 1.475]", "rect = [1.455, 0.635, 3.24, 1.475]"); },
                   "under 1.46 um");
}

// source

TEST(DoubleRowSource, TheSampleIsRead) {
    CellSource c = read_cell(sample_path);
    EXPECT_EQ(c.name, "two_row_sample");
    EXPECT_EQ(c.rows, 2);
    EXPECT_EQ(c.sites, sites);
    EXPECT_EQ(c.island.rect, island);
    EXPECT_EQ(c.island.band, band);
    EXPECT_EQ(c.island.tap, (Point{2600, 930}));
    EXPECT_EQ(c.island.tap_rows, 1);
    EXPECT_EQ(c.island.supply, (Rect{2920, 350, 3060, 2300}));
    ASSERT_EQ(c.strips.size(), 5u);
    EXPECT_EQ(c.strips[1].row, "island");
    EXPECT_EQ(c.strips[2].edges, std::vector<Coord>{370});
    EXPECT_EQ(c.strips[3].row, "band");
    EXPECT_EQ(c.strips[4].row, "upper");
    ASSERT_EQ(c.vias.size(), 5u);
    EXPECT_EQ(c.vias[0].to, "met2");
    ASSERT_EQ(c.wires.size(), 2u);
    EXPECT_EQ(c.wires[1].layer, "met2");
    EXPECT_EQ(c.wires[1].points, (std::vector<Point>{{4270, 1100}, {4270, 3300}, {3260, 3300}}));
    EXPECT_EQ(c.pins[0].supply, "VDDL");
}

TEST(DoubleRowSource, RowsOtherThanOneOrTwoAreRefused) {
    expect_refused([] { sample_with("rows = 2", "rows = 3"); }, "'rows' must be 1 or 2");
}

TEST(DoubleRowSource, AnIslandIsNeededAndOnlyInTwoRows) {
    std::string text = read_text(sample_path);
    auto start = text.find("[island]");
    auto end = text.find("[[strip]]");
    ASSERT_NE(start, std::string::npos);
    ASSERT_NE(end, std::string::npos);
    std::string without = text.substr(0, start) + text.substr(end);
    expect_refused([&] { parse_cell(without, sample_path); }, "needs an [island] table");
    expect_refused([&] { parse_cell(replaced(text, "rows = 2", "rows = 1"), sample_path); }, "only a two-row cell has an island");
}

TEST(DoubleRowSource, OneRowNamesAreRefusedInTwoRows) {
    expect_refused([] { sample_with("row = \"band\"", "row = \"p\""); }, "\"lower\", \"island\", \"band\" or \"upper\"");
}

TEST(DoubleRowSource, TheVddlSegmentMustSitOnATrack) {
    EXPECT_NO_THROW(sample_with("supply = [2.92, 0.35, 3.06, 2.30]", "supply = [2.92, 0.07, 3.06, 2.30]"));
    expect_refused([] { sample_with("supply = [2.92, 0.35, 3.06, 2.30]", "supply = [2.915, 0.35, 3.055, 2.30]"); }, "met2 track");
    expect_refused([] { sample_with("supply = [2.92, 0.35, 3.06, 2.30]", "supply = [2.92, 0.065, 3.06, 2.30]"); }, "0.07 um clear");
}

// the lvt pull-down at 3.845 um starts 0.34 um from the island
TEST(DoubleRowSource, NDiffusionNearTheIslandIsRefused) {
    EXPECT_NO_THROW(sample_with("x = [3.98]", "x = [3.845]"));
    expect_refused([] { sample_with("x = [3.98]", "x = [3.84]"); }, "within 0.34 um of the island (difftap.9)");
}

// at 4.115 um it ends 0.53 um from the side, 0.34 um from a neighbour's n-well
TEST(DoubleRowSource, NDiffusionUnderANeighboursWellIsRefused) {
    EXPECT_NO_THROW(sample_with("x = [3.98]", "x = [4.115]"));
    expect_refused([] { sample_with("x = [3.98]", "x = [4.12]"); }, "neighbour's n-well");
}

TEST(DoubleRowSource, LvtNearAnHvtGateIsRefused) {
    // a copy whose svt pull-up turns lvt beside the hvt load (lvtn.9)
    namespace fs = std::filesystem;
    fs::path folder = fs::temp_directory_path() / "tumo_double_row_test";
    fs::create_directories(folder);
    std::string schematic = read_text(sources + "two_row/two_row_sample.spice");
    schematic = replaced(schematic, "Xout_p X q VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15",
                         "Xout_p X q VPWR VPB sky130_fd_pr__pfet_01v8_lvt L=0.35");
    std::ofstream(folder / "two_row_sample.spice") << schematic;
    std::string cell = (folder / "two_row_sample.cell").string();
    std::ofstream(cell) << read_text(sample_path);
    expect_refused([&] { draw_cell(read_cell(cell)); }, "lvt Xout_p comes within 0.74 um of Xload");
}

TEST(DoubleRowSource, LvtnBesideAStandardGateAtTheLimitPassesAndJustInsideFails) {
    // the standard gate sits 0.415 um from the lvtn marker in the source-drain direction (lvtn.3b)
    const std::string path = sources + "lvtn_beside/tu_lvtn_beside.cell";
    const std::string text = read_text(path);
    EXPECT_NO_THROW(draw_cell(parse_cell(text, path)));
    expect_refused([&] { draw_cell(parse_cell(replaced(text, "x = [4.01, 4.755]", "x = [4.01, 4.75]"), path)); },
                   "within 0.415 um of Xplain in its source-drain direction (lvtn.3b)");

    // the same with the standard gate on the marker's left
    const std::string swapped = replaced(text, "devices = [\"Xlow\", \"Xplain\"]", "devices = [\"Xplain\", \"Xlow\"]");
    EXPECT_NO_THROW(draw_cell(parse_cell(swapped, path)));
    expect_refused([&] { draw_cell(parse_cell(replaced(swapped, "x = [4.01, 4.755]", "x = [4.01, 4.75]"), path)); },
                   "within 0.415 um of Xplain in its source-drain direction (lvtn.3b)");
}

// drawing

TEST(DoubleRow, BoundaryRailsAndBand) {
    DrawnCell cell = draw_cell(read_cell(sample_path));
    const Layout& L = cell.layout;
    EXPECT_EQ(cell.rows, 2);
    EXPECT_EQ(L.boundary, (Rect{0, 0, width, 5440}));

    Region met1 = drawn(L, "met1");
    for (Coord y : {0, 2720, 5440}) {
        Region near = met1 & Region({{-1000, y - 240, width + 1000, y + 240}});
        EXPECT_TRUE((near ^ Region({{0, y - 240, width, y + 240}})).empty()) << "rail at y = " << y;
    }

    Region well = drawn(L, "nwell");
    Region band_well({{-190, band, width + 190, 4135}});
    EXPECT_TRUE((band_well - well).empty()) << "the band does not run 0.19 um past both sides";
    EXPECT_TRUE(((well - band_well) ^ Region({island})).empty()) << "n-well other than the band and the island";
}

TEST(DoubleRow, NDiffusionKeepsClearOfTheIsland) {
    const Layout L = draw_cell(read_cell(sample_path)).layout;
    Region n = drawn(L, "diff") & drawn(L, "nsdm");
    ASSERT_FALSE(n.empty());
    EXPECT_TRUE((n & Region({island.grown(339)})).empty());
    Region p = drawn(L, "diff") & drawn(L, "psdm");
    EXPECT_TRUE((drawn(L, "nsdm") & drawn(L, "psdm")).empty()) << "nsdm and psdm overlap";
    EXPECT_TRUE((drawn(L, "diff") - drawn(L, "nsdm") - drawn(L, "psdm")).empty()) << "diffusion without an implant";
}

TEST(DoubleRow, IslandHoldsItsTapOnVddl) {
    DrawnCell cell = draw_cell(read_cell(sample_path));
    const Layout& L = cell.layout;
    Region tap = drawn(L, "tap");
    ASSERT_FALSE(tap.empty());
    EXPECT_TRUE((tap - Region({island.grown(-180)})).empty()) << "the tap leaves the island's 0.18 um enclosure";
    EXPECT_TRUE((tap - drawn(L, "nsdm")).empty()) << "the island's tap is not n+";

    const Label* vddl = nullptr;
    for (const auto& l : L.labels)
        if (l.text == "VDDL") vddl = &l;
    ASSERT_TRUE(vddl);
    EXPECT_EQ(vddl->layer.name, "met2");
    EXPECT_EQ(vddl->use, PinUse::power);
    EXPECT_EQ((vddl->rect.x0 + vddl->rect.x1) / 2 % 460, 230) << "VDDL off a met2 track";
    EXPECT_GT(vddl->rect.y0, 0);
    EXPECT_LT(vddl->rect.y1, 5440);
}

TEST(DoubleRow, LvtnEnclosesEachLvtGateAndNoOther) {
    DrawnCell cell = draw_cell(read_cell(sample_path));
    const Layout& L = cell.layout;
    Region lvtn = drawn(L, "lvtn");
    ASSERT_FALSE(lvtn.empty());
    Region gates = drawn(L, "poly") & drawn(L, "diff");
    Region marked = gates & lvtn;
    Coord lvt_width = 0;
    for (const auto& d : cell.schematic.devices)
        if (d.model.find("lvt") != std::string::npos) lvt_width += d.w * d.l;
    EXPECT_EQ(marked.area(), lvt_width);
    for (const auto& r : lvtn.strips()) {
        EXPECT_GE(r.y0, 190) << "lvtn within 0.19 um of the VGND edge";
        EXPECT_LE(r.x1, width - 190);
    }
}

TEST(DoubleRow, LefStatesTheDoubleSite) {
    DrawnCell cell = draw_cell(read_cell(sample_path));
    std::string lef = lef_text(cell);
    EXPECT_NE(lef.find("SITE unithddbl ;"), std::string::npos);
    EXPECT_NE(lef.find("SYMMETRY X Y ;"), std::string::npos);
    EXPECT_NE(lef.find("SIZE 5.060 BY 5.440 ;"), std::string::npos);
    auto vddl = lef.find("PIN VDDL");
    ASSERT_NE(vddl, std::string::npos);
    auto end = lef.find("END VDDL", vddl);
    std::string pin = lef.substr(vddl, end - vddl);
    EXPECT_NE(pin.find("USE POWER"), std::string::npos);
    EXPECT_NE(pin.find("LAYER met2"), std::string::npos);
    auto vgnd = lef.find("PIN VGND");
    std::string ground = lef.substr(vgnd, lef.find("END VGND", vgnd) - vgnd);
    EXPECT_NE(ground.find("RECT 0.000 -0.240 5.060 0.240"), std::string::npos);
    EXPECT_NE(ground.find("RECT 0.000 5.200 5.060 5.680"), std::string::npos);
}

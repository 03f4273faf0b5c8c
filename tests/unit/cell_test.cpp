#include <gtest/gtest.h>

#include <algorithm>
#include <fstream>
#include <functional>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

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
const std::string inverter_path = sources + "inverter.cell";
const std::string iso_path = std::string(TUMO_SOURCE_DIR) + "/cells/tu_iso0_1.cell";

void expect_refused(const std::function<void()>& call, const std::string& file, const std::string& reason) {
    std::string message = message_of(call);
    ASSERT_FALSE(message.empty()) << "nothing thrown, expected: " << reason;
    EXPECT_NE(message.find(file), std::string::npos) << "the message does not name " << file << ": " << message;
    EXPECT_NE(message.find(reason), std::string::npos) << "expected '" << reason << "' in: " << message;
}

std::string stem(const testing::TestParamInfo<std::string>& info) {
    auto slash = info.param.rfind('/');
    return info.param.substr(slash + 1, info.param.rfind('.') - slash - 1);
}

const Label* label_of(const Layout& L, const std::string& text) {
    for (const auto& l : L.labels)
        if (l.text == text) return &l;
    return nullptr;
}

std::multiset<std::pair<Coord, Coord>> lengths_and_widths(const Region& gates) {
    std::multiset<std::pair<Coord, Coord>> out;
    for (const auto& r : gates.strips()) out.insert({r.width(), r.height()});
    return out;
}

struct LefPin {
    std::string use;
    std::string direction;
    bool abutment = false;
    std::map<std::string, Region> layers;
};

struct Lef {
    std::string macro;
    Coord width = 0;
    Coord height = 0;
    std::string site;
    std::map<std::string, LefPin> pins;
    std::map<std::string, Region> obstructions;
};

Lef read_lef(const std::string& text) {
    Lef lef;
    std::istringstream lines(text);
    std::string line;
    LefPin* pin = nullptr;
    std::map<std::string, Region>* layers = nullptr;
    std::string layer;
    while (std::getline(lines, line)) {
        std::istringstream in(line);
        std::vector<std::string> w;
        for (std::string word; in >> word;) w.push_back(word);
        if (w.empty()) continue;
        if (w[0] == "MACRO") {
            lef.macro = w.at(1);
        } else if (w[0] == "SIZE") {
            lef.width = to_nm(std::stod(w.at(1)));
            lef.height = to_nm(std::stod(w.at(3)));
        } else if (w[0] == "SITE") {
            lef.site = w.at(1);
        } else if (w[0] == "PIN") {
            pin = &lef.pins[w.at(1)];
            layers = &pin->layers;
        } else if (w[0] == "OBS") {
            pin = nullptr;
            layers = &lef.obstructions;
        } else if (w[0] == "USE" && pin) {
            pin->use = w.at(1);
        } else if (w[0] == "DIRECTION" && pin) {
            pin->direction = w.at(1);
        } else if (w[0] == "SHAPE" && pin) {
            pin->abutment = w.at(1) == "ABUTMENT";
        } else if (w[0] == "LAYER") {
            layer = w.at(1);
        } else if (w[0] == "RECT") {
            if (!layers) throw std::runtime_error("RECT outside a pin or OBS: " + line);
            (*layers)[layer].add(Rect{to_nm(std::stod(w.at(1))), to_nm(std::stod(w.at(2))), to_nm(std::stod(w.at(3))),
                                      to_nm(std::stod(w.at(4)))});
        }
    }
    return lef;
}

}

// reading

TEST(ParseCell, ReadsTheInverter) {
    CellSource c = parse_cell(read_text(inverter_path), inverter_path);
    EXPECT_EQ(c.name, "inverter");
    EXPECT_EQ(c.path, inverter_path);
    EXPECT_EQ(c.schematic, sources + "inverter.spice");
    EXPECT_EQ(c.sites, 3);

    ASSERT_EQ(c.strips.size(), 2u);
    EXPECT_EQ(c.strips[0].row, "n");
    EXPECT_EQ(c.strips[0].devices, std::vector<std::string>{"Xn"});
    EXPECT_EQ(c.strips[0].x, std::vector<Coord>{615});
    EXPECT_EQ(c.strips[0].left, "VGND");
    EXPECT_TRUE(c.strips[0].edges.empty());
    EXPECT_EQ(c.strips[1].row, "p");

    ASSERT_EQ(c.gates.size(), 1u);
    EXPECT_EQ(c.gates[0].devices, (std::vector<std::string>{"Xn", "Xp"}));
    ASSERT_EQ(c.gates[0].contacts.size(), 1u);
    EXPECT_EQ(c.gates[0].contacts[0], (Point{375, 1160}));
    EXPECT_FALSE(c.gates[0].has_jog);
    EXPECT_FALSE(c.gates[0].li_along_x);

    ASSERT_EQ(c.wires.size(), 1u);
    EXPECT_EQ(c.wires[0].net, "Y");
    EXPECT_EQ(c.wires[0].layer, "li1");
    EXPECT_EQ(c.wires[0].points, (std::vector<Point>{{905, 500}, {905, 2220}}));
    EXPECT_EQ(c.wires[0].width, 0);

    ASSERT_EQ(c.vias.size(), 1u);
    EXPECT_EQ(c.vias[0].from, "li1");
    EXPECT_EQ(c.vias[0].to, "met1");
    EXPECT_EQ(c.vias[0].at, (Point{905, 1360}));
    EXPECT_EQ(c.vias[0].rows, 2);
    EXPECT_EQ(c.vias[0].columns, 1);

    ASSERT_EQ(c.pins.size(), 2u);
    EXPECT_EQ(c.pins[0].name, "A");
    EXPECT_EQ(c.pins[0].layer, "li1");
    EXPECT_EQ(c.pins[0].rect, (Rect{290, 995, 460, 1325}));
    EXPECT_EQ(c.pins[0].direction, "input");
    EXPECT_EQ(c.pins[1].direction, "output");
}

TEST(ParseCell, ReadsTheIsolationCell) {
    CellSource c = read_cell(iso_path);
    EXPECT_EQ(c.name, "tu_iso0_1");
    EXPECT_EQ(c.sites, 6);
    EXPECT_EQ(c.strips.size(), 3u);
    EXPECT_EQ(c.strips[2].edges, (std::vector<Coord>{2485, 2160, 2160, 2485}));
    EXPECT_EQ(c.gates.size(), 4u);
    EXPECT_TRUE(c.gates[1].has_jog);
    EXPECT_EQ(c.gates[1].jog, 1305);
    EXPECT_TRUE(c.gates[3].li_along_x);
    EXPECT_EQ(c.shapes.size(), 7u);
    EXPECT_EQ(c.pins.size(), 3u);
}

TEST(ParseCell, SitesAtTheirLimitsAreRead) {
    std::string text = read_text(inverter_path);
    EXPECT_EQ(parse_cell(replaced(text, "sites = 3", "sites = 1"), inverter_path).sites, 1);
    EXPECT_EQ(parse_cell(replaced(text, "sites = 3", "sites = 200"), inverter_path).sites, 200);
}

TEST(ParseCell, EachBadSourceIsRefusedNamingItsFile) {
    const std::pair<const char*, const char*> cases[] = {
        {"syntax_error.cell", "syntax_error.cell:8: Error while parsing array"},
        {"unknown_key.cell", "unknown key 'edge'"},
        {"no_schematic.cell", "missing 'schematic'"},
        {"sites_0.cell", "'sites' must be a whole number from 1 to 200"},
        {"sites_201.cell", "'sites' must be a whole number from 1 to 200"},
        {"diagonal_wire.cell", "a wire runs along x or y only"},
        {"rectangle_reversed.cell", "a rectangle needs x0 < x1"},
        {"rectangle_flat.cell", "a rectangle needs x0 < x1"},
        {"off_grid.cell", "off the 5 nm grid"},
        {"pin_direction.cell", "direction must be input, output or inout"},
        {"via_cuts.cell", "'2y1'"},
    };
    for (const auto& [file, reason] : cases) {
        SCOPED_TRACE(file);
        std::string path = sources + file;
        std::string text = read_text(path);
        expect_refused([&] { parse_cell(text, path); }, path, reason);
        expect_refused([&] { read_cell(path); }, path, reason);
    }
}

TEST(ParseCell, MissingFileIsRefused) {
    std::string path = sources + "nokit.cell";
    expect_refused([&] { read_cell(path); }, path, "cannot read");
}

// drawing

class DrawBothCells : public testing::TestWithParam<std::string> {};

INSTANTIATE_TEST_SUITE_P(Cells, DrawBothCells, testing::Values(inverter_path, iso_path), stem);

TEST_P(DrawBothCells, BoundaryIsWholeSitesByTheRowHeight) {
    CellSource src = read_cell(GetParam());
    DrawnCell cell = draw_cell(src);
    EXPECT_EQ(cell.sites, src.sites);
    ASSERT_TRUE(cell.layout.has_boundary);
    EXPECT_EQ(cell.layout.boundary, (Rect{0, 0, src.sites * 460, 2720}));
}

TEST_P(DrawBothCells, Met1RailsAreFullWidthAndHalfAMicronThick) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    const Layout& L = cell.layout;
    Coord w = L.boundary.width();
    Rect vgnd{0, -240, w, 240};
    Rect vpwr{0, 2480, w, 2960};
    Region met1 = drawn(L, "met1");
    Region below = met1 & Region({{-1000, -1000, w + 1000, 480}});
    Region above = met1 & Region({{-1000, 2240, w + 1000, 3720}});
    EXPECT_TRUE((below ^ Region({vgnd})).empty()) << "met1 near VGND is not the 0.48 um rail";
    EXPECT_TRUE((above ^ Region({vpwr})).empty()) << "met1 near VPWR is not the 0.48 um rail";

    const Label* g = label_of(L, "VGND");
    const Label* p = label_of(L, "VPWR");
    ASSERT_TRUE(g && p);
    EXPECT_EQ(g->rect, vgnd);
    EXPECT_EQ(p->rect, vpwr);
    EXPECT_EQ(g->layer.name, "met1");
    EXPECT_EQ(p->layer.name, "met1");
}

TEST_P(DrawBothCells, DiffusionKeepsTheRowEdges) {
    const Layout L = draw_cell(read_cell(GetParam())).layout;
    Region diff = drawn(L, "diff");
    auto n = (diff & drawn(L, "nsdm")).strips();
    auto p = (diff & drawn(L, "psdm")).strips();
    ASSERT_FALSE(n.empty());
    ASSERT_FALSE(p.empty());
    Coord lowest = n.front().y0, highest = p.front().y1;
    for (const auto& r : n) lowest = std::min(lowest, r.y0);
    for (const auto& r : p) highest = std::max(highest, r.y1);
    EXPECT_EQ(lowest, 235) << "n+ diffusion must start 0.235 um above the VGND edge";
    EXPECT_EQ(highest, 2720 - 235) << "p+ diffusion must end 0.235 um below the VPWR edge";
    EXPECT_TRUE((diff - drawn(L, "nsdm") - drawn(L, "psdm")).empty()) << "diffusion without an implant";
}

TEST_P(DrawBothCells, EverySchematicDeviceIsAGate) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    const Layout& L = cell.layout;
    Region gates = drawn(L, "poly") & drawn(L, "diff");
    std::multiset<std::pair<Coord, Coord>> n_devices, p_devices;
    for (const auto& d : cell.schematic.devices)
        (d.model.find("pfet") != std::string::npos ? p_devices : n_devices).insert({d.l, d.w});
    EXPECT_EQ(gates.strips().size(), cell.schematic.devices.size());
    EXPECT_EQ(lengths_and_widths(gates & drawn(L, "nsdm")), n_devices);
    EXPECT_EQ(lengths_and_widths(gates & drawn(L, "psdm")), p_devices);
}

TEST_P(DrawBothCells, EveryPortHasALabel) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    const auto& ports = cell.schematic.ports;
    EXPECT_EQ(cell.layout.labels.size(), ports.size());
    for (std::size_t i = 0; i < ports.size(); ++i) {
        const Label* l = label_of(cell.layout, ports[i]);
        ASSERT_TRUE(l) << "port " << ports[i] << " has no label";
        EXPECT_EQ(l->port, static_cast<int>(i) + 1) << ports[i];
        bool supply = ports[i] == "VPWR" || ports[i] == "VGND" || ports[i] == "VPB" || ports[i] == "VNB";
        if (!supply) {
            EXPECT_EQ(l->layer.name, "li1") << ports[i];
            EXPECT_EQ(l->use, PinUse::signal) << ports[i];
        }
    }
    EXPECT_EQ(label_of(cell.layout, "VPB")->layer.name, "nwell");
    EXPECT_EQ(label_of(cell.layout, "VNB")->layer.name, "pwell");
}

TEST(DrawCell, UnplacedDeviceIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.strips.pop_back();
    expect_refused([&] { draw_cell(src); }, src.path, "device Xp of the schematic is not placed");
}

TEST(DrawCell, DevicePlacedInTwoStripsIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.strips.push_back(src.strips[0]);
    expect_refused([&] { draw_cell(src); }, src.path, "Xn is placed twice");
}

// The message names neither the file nor the strip (tests/unit/known_misses.md).
TEST(DrawCell, StripDeviceMissingFromTheSchematicIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.strips[0].devices = {"Xq"};
    std::string message = message_of([&] { draw_cell(src); });
    EXPECT_NE(message.find("no device Xq"), std::string::npos) << message;
}

TEST(DrawCell, PinOfNoPortIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.pins.push_back({"B", "li1", {290, 995, 460, 1325}, "input", "VPWR", "", false});
    expect_refused([&] { draw_cell(src); }, src.path, "pin B is not a port of the schematic");
}

TEST(DrawCell, PinOfASupplyIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.pins.push_back({"VPWR", "li1", {390, 1630, 560, 2635}, "inout", "VPWR", "", false});
    expect_refused([&] { draw_cell(src); }, src.path, "pin VPWR comes from the row template");
}

TEST(DrawCell, PortWithoutAPinIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.pins.pop_back();
    expect_refused([&] { draw_cell(src); }, src.path, "port Y has no pin");
}

TEST(DrawCell, DeviceInTheWrongRowIsRefused) {
    CellSource p_in_n = read_cell(inverter_path);
    p_in_n.strips[1].row = "n";
    expect_refused([&] { draw_cell(p_in_n); }, p_in_n.path, "Xp is in the wrong row");

    CellSource n_in_p = read_cell(inverter_path);
    n_in_p.strips[0].row = "p";
    expect_refused([&] { draw_cell(n_in_p); }, n_in_p.path, "Xn is in the wrong row");
}

// In the first n strip of tu_iso0_1, Xout_n and Xnand_a_n share a contacted
// VGND (0.28 um apart at least) and Xnand_a_n and Xnand_pass_n share the
// uncontacted stack node (0.21 um, which the cell uses exactly).
TEST(DrawCell, GatesAtTheKitsSpacingAreDrawn) {
    CellSource src = read_cell(iso_path);
    EXPECT_NO_THROW(draw_cell(src));
    src.strips[0].x[1] = 830;
    EXPECT_NO_THROW(draw_cell(src));
}

TEST(DrawCell, GatesCloserThanTheKitAllowsAreRefused) {
    CellSource uncontacted = read_cell(iso_path);
    uncontacted.strips[0].x[2] = 1225;
    expect_refused([&] { draw_cell(uncontacted); }, iso_path, "um apart, below 0.21");

    CellSource contacted = read_cell(iso_path);
    contacted.strips[0].x[1] = 825;
    expect_refused([&] { draw_cell(contacted); }, iso_path, "um apart, below 0.28");

    // Xnand_pass_p is standard threshold and Xpass_p high threshold, so 0.36 um
    CellSource flavours = read_cell(iso_path);
    flavours.strips[2].x[3] = 2075;
    expect_refused([&] { draw_cell(flavours); }, iso_path, "um apart, below 0.36");
}

// abstract

class LefOfBothCells : public testing::TestWithParam<std::string> {};

INSTANTIATE_TEST_SUITE_P(Cells, LefOfBothCells, testing::Values(inverter_path, iso_path), stem);

TEST_P(LefOfBothCells, SizeAndSite) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    Lef lef = read_lef(lef_text(cell));
    EXPECT_EQ(lef.macro, cell.layout.name);
    EXPECT_EQ(lef.width, cell.layout.boundary.width());
    EXPECT_EQ(lef.height, cell.layout.boundary.height());
    EXPECT_EQ(lef.site, "unithd");
}

TEST_P(LefOfBothCells, RailsAbutAndSignalsLieOnLi1) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    Lef lef = read_lef(lef_text(cell));
    Region li1 = drawn(cell.layout, "li1");
    Coord w = cell.layout.boundary.width();
    EXPECT_EQ(lef.pins.size(), cell.schematic.ports.size());

    for (const auto& port : cell.schematic.ports) {
        SCOPED_TRACE(port);
        ASSERT_TRUE(lef.pins.count(port));
        const LefPin& pin = lef.pins.at(port);
        if (port == "VPWR" || port == "VGND") {
            EXPECT_TRUE(pin.abutment);
            EXPECT_EQ(pin.use, port == "VPWR" ? "POWER" : "GROUND");
            ASSERT_EQ(pin.layers.size(), 1u);
            ASSERT_TRUE(pin.layers.count("met1"));
            Rect rail = port == "VPWR" ? Rect{0, 2480, w, 2960} : Rect{0, -240, w, 240};
            EXPECT_EQ(pin.layers.at("met1").strips(), std::vector<Rect>{rail});
        } else if (port == "VPB" || port == "VNB") {
            EXPECT_FALSE(pin.abutment);
        } else {
            EXPECT_FALSE(pin.abutment);
            EXPECT_EQ(pin.use, "SIGNAL");
            ASSERT_EQ(pin.layers.size(), 1u);
            ASSERT_TRUE(pin.layers.count("li1"));
            EXPECT_TRUE((pin.layers.at("li1") - li1).empty()) << "the pin reaches past the drawn li1";
        }
    }
}

TEST_P(LefOfBothCells, PinsAndObstructionsCoverAllLi1AndMet1) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    Lef lef = read_lef(lef_text(cell));
    ASSERT_FALSE(lef.obstructions.empty()) << "no OBS section";
    for (const char* name : {"li1", "met1"}) {
        SCOPED_TRACE(name);
        Region metal = drawn(cell.layout, name);
        ASSERT_FALSE(metal.empty());
        Region abstract = lef.obstructions[name];
        for (const auto& [pin_name, pin] : lef.pins)
            if (pin.layers.count(name)) abstract.add(pin.layers.at(name));
        EXPECT_TRUE((metal - abstract).empty()) << "drawn " << name << " missing from the LEF";
        EXPECT_TRUE((lef.obstructions[name] - metal).empty()) << "an obstruction where nothing is drawn";
    }
}

TEST(DrawCell, DevicePlacedTwiceInOneStripIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.sites = 4;
    src.strips[0].devices = {"Xn", "Xn"};
    src.strips[0].x = {615, 1045};
    expect_refused([&] { draw_cell(src); }, src.path, "Xn is placed twice");
}

TEST(DrawCell, StripsCloserThanTheKitAllowsAreRefused) {
    CellSource src = read_cell(iso_path);
    src.strips[1].x[0] = 2175;
    src.strips[2].x[3] = 2175;
    expect_refused([&] { draw_cell(src); }, iso_path, "strip");
}

TEST(DrawCell, PinOffItsMetalIsRefused) {
    CellSource off_li1 = read_cell(inverter_path);
    off_li1.pins[0].rect = {1100, 995, 1270, 1325};
    expect_refused([&] { draw_cell(off_li1); }, off_li1.path, "pin A");

    CellSource no_met1 = read_cell(inverter_path);
    no_met1.pins[0].layer = "met1";
    expect_refused([&] { draw_cell(no_met1); }, no_met1.path, "pin A");
}

TEST(DrawCell, StripDeviceMissingFromTheSchematicNamesTheFile) {
    CellSource src = read_cell(inverter_path);
    src.strips[0].devices = {"Xq"};
    expect_refused([&] { draw_cell(src); }, src.path, "strip 1");
}

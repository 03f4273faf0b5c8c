#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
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
const std::string clamp_path = sources + "one_row/nor_clamp.cell";

// every cells/*.cell of the tree
std::vector<std::string> library_cells() {
    std::vector<std::string> out;
    std::error_code error;
    for (const auto& entry : std::filesystem::directory_iterator(std::string(TUMO_SOURCE_DIR) + "/cells", error))
        if (entry.path().extension() == ".cell") out.push_back(entry.path().string());
    std::sort(out.begin(), out.end());
    return out;
}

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

TEST(ParseCell, ReadsTheClamp) {
    CellSource c = read_cell(clamp_path);
    EXPECT_EQ(c.name, "nor_clamp");
    EXPECT_EQ(c.sites, 4);
    EXPECT_EQ(c.rows, 1);
    ASSERT_EQ(c.strips.size(), 2u);
    EXPECT_EQ(c.strips[0].devices, (std::vector<std::string>{"Xn_iso", "Xn_a"}));
    EXPECT_EQ(c.strips[0].x, (std::vector<Coord>{550, 980}));
    EXPECT_TRUE(c.strips[0].edges.empty());
    EXPECT_EQ(c.strips[1].left, "VPWR");
    EXPECT_EQ(c.strips[1].edges, (std::vector<Coord>{2485, 2160}));

    ASSERT_EQ(c.gates.size(), 2u);
    EXPECT_TRUE(c.gates[0].li_along_x);
    EXPECT_FALSE(c.gates[0].has_jog);
    EXPECT_TRUE(c.gates[1].has_jog);
    EXPECT_EQ(c.gates[1].jog, 1160);
    EXPECT_FALSE(c.gates[1].li_along_x);
    EXPECT_EQ(c.gates[1].contacts, (std::vector<Point>{{1350, 1160}}));

    ASSERT_EQ(c.shapes.size(), 3u);
    EXPECT_EQ(c.shapes[1].net, "X");
    EXPECT_EQ(c.shapes[1].layer, "li1");
    EXPECT_EQ(c.shapes[1].rect, (Rect{755, 1495, 1435, 1665}));

    ASSERT_EQ(c.pins.size(), 3u);
    EXPECT_EQ(c.pins[0].supply, "VPWR");
    EXPECT_FALSE(c.pins[0].enable);
    EXPECT_EQ(c.pins[1].name, "ISO");
    EXPECT_TRUE(c.pins[1].enable);
    EXPECT_EQ(c.pins[2].direction, "output");
    EXPECT_EQ(c.pins[2].function, "!(A | ISO)");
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

class DrawEveryCell : public testing::TestWithParam<std::string> {};

INSTANTIATE_TEST_SUITE_P(Library, DrawEveryCell, testing::ValuesIn(library_cells()), stem);

TEST(LibraryCells, SomeAreFound) {
    EXPECT_FALSE(library_cells().empty()) << "no .cell source in " << TUMO_SOURCE_DIR << "/cells";
}

TEST_P(DrawEveryCell, BoundaryIsWholeSitesByTheRowHeight) {
    CellSource src = read_cell(GetParam());
    DrawnCell cell = draw_cell(src);
    EXPECT_EQ(cell.sites, src.sites);
    EXPECT_EQ(cell.rows, src.rows);
    ASSERT_TRUE(cell.layout.has_boundary);
    EXPECT_EQ(cell.layout.boundary, (Rect{0, 0, src.sites * 460, src.rows * 2720}));
}

// VGND at every even multiple of the row height, VPWR at every odd one
TEST_P(DrawEveryCell, Met1RailsAreFullWidthAndHalfAMicronThick) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    const Layout& L = cell.layout;
    Coord w = L.boundary.width();
    Region met1 = drawn(L, "met1");
    std::multiset<std::pair<std::string, Rect>> rails, labels;
    for (int k = 0; k <= cell.rows; ++k) {
        Coord y = k * 2720;
        Rect rail{0, y - 240, w, y + 240};
        std::string net = k % 2 ? "VPWR" : "VGND";
        rails.insert({net, rail});
        // met1 spacing around the rail
        Region near = met1 & Region({{-1000, y - 380, w + 1000, y + 380}});
        EXPECT_TRUE((near ^ Region({rail})).empty()) << "met1 near the " << net << " rail at y = " << y
                                                     << " is not the 0.48 um rail";
    }
    for (const auto& l : L.labels)
        if (l.text == "VPWR" || l.text == "VGND") {
            EXPECT_EQ(l.layer.name, "met1") << l.text;
            labels.insert({l.text, l.rect});
        }
    EXPECT_EQ(labels, rails);
}

TEST_P(DrawEveryCell, DiffusionKeepsTheRowEdges) {
    const CellSource src = read_cell(GetParam());
    const Layout L = draw_cell(src).layout;
    Region diff = drawn(L, "diff");
    auto n = (diff & drawn(L, "nsdm")).strips();
    auto p = (diff & drawn(L, "psdm")).strips();
    ASSERT_FALSE(n.empty());
    ASSERT_FALSE(p.empty());
    Coord lowest = n.front().y0, highest = n.front().y1;
    for (const auto& r : n) {
        lowest = std::min(lowest, r.y0);
        highest = std::max(highest, r.y1);
    }
    EXPECT_EQ(lowest, 235) << "n+ diffusion must start 0.235 um above the VGND edge";
    if (src.rows == 2) {
        EXPECT_EQ(highest, 5440 - 235) << "n+ diffusion must end 0.235 um below the upper VGND edge";
        Region wells = drawn(L, "nwell");
        Region inside;
        for (const auto& r : wells.strips()) inside.add(r.grown(-180));
        EXPECT_TRUE((Region(p) - inside).empty()) << "p+ diffusion within 0.18 um of its n-well's edge";
    } else {
        Coord top = p.front().y1;
        for (const auto& r : p) top = std::max(top, r.y1);
        EXPECT_EQ(top, 2720 - 235) << "p+ diffusion must end 0.235 um below the VPWR edge";
    }
    EXPECT_TRUE((diff - drawn(L, "nsdm") - drawn(L, "psdm")).empty()) << "diffusion without an implant";
}

TEST_P(DrawEveryCell, EverySchematicDeviceIsAGate) {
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

// a two-row cell labels VGND on both of its rails
TEST_P(DrawEveryCell, EveryPortHasALabel) {
    DrawnCell cell = draw_cell(read_cell(GetParam()));
    const auto& ports = cell.schematic.ports;
    EXPECT_EQ(cell.layout.labels.size(), ports.size() + (cell.rows == 2 ? 1 : 0));
    for (std::size_t i = 0; i < ports.size(); ++i) {
        const Label* l = label_of(cell.layout, ports[i]);
        ASSERT_TRUE(l) << "port " << ports[i] << " has no label";
        for (const auto& other : cell.layout.labels) {
            if (other.text == ports[i]) {
                EXPECT_EQ(other.port, static_cast<int>(i) + 1) << ports[i];
            }
        }
        bool supply = ports[i] == "VPWR" || ports[i] == "VGND" || ports[i] == "VPB" || ports[i] == "VNB" ||
                      ports[i] == "VDDL";
        if (!supply) {
            EXPECT_EQ(l->layer.name, "li1") << ports[i];
            EXPECT_EQ(l->use, PinUse::signal) << ports[i];
        }
    }
    EXPECT_EQ(label_of(cell.layout, "VPB")->layer.name, "nwell");
    EXPECT_EQ(label_of(cell.layout, "VNB")->layer.name, "pwell");
    if (cell.rows == 2) {
        const Label* vddl = label_of(cell.layout, "VDDL");
        ASSERT_TRUE(vddl) << "a two-row cell without VDDL";
        EXPECT_EQ(vddl->layer.name, "met2");
        EXPECT_EQ(vddl->use, PinUse::power);
    }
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

TEST(DrawCell, StripDeviceMissingFromTheSchematicIsRefused) {
    CellSource src = read_cell(inverter_path);
    src.strips[0].devices = {"Xq"};
    expect_refused([&] { draw_cell(src); }, src.path, "strip 1: the schematic has no device Xq");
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

// the clamp's gates stand at the kit's least spacing already
TEST(DrawCell, GatesAtTheKitsSpacingAreDrawn) {
    EXPECT_NO_THROW(draw_cell(read_cell(clamp_path)));
}

TEST(DrawCell, GatesCloserThanTheKitAllowsAreRefused) {
    CellSource contacted = read_cell(clamp_path);
    contacted.strips[0].x[1] = 975;
    expect_refused([&] { draw_cell(contacted); }, clamp_path, "um apart, below 0.28");

    CellSource flavours = read_cell(clamp_path);
    flavours.strips[1].x[1] = 1055;
    expect_refused([&] { draw_cell(flavours); }, clamp_path, "um apart, below 0.36");
}

// abstract

class LefOfBothCells : public testing::TestWithParam<std::string> {};

INSTANTIATE_TEST_SUITE_P(Cells, LefOfBothCells, testing::Values(inverter_path, clamp_path), stem);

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

// the clamp's n strip split in two on a wider cell
TEST(DrawCell, StripsCloserThanTheKitAllowsAreRefused) {
    CellSource apart = read_cell(clamp_path);
    apart.sites = 5;
    apart.strips[0] = {"n", {"Xn_iso"}, {550}, "VGND", {}};
    apart.strips.push_back({"n", {"Xn_a"}, {1500}, "X", {}});
    EXPECT_NO_THROW(draw_cell(apart));

    CellSource close = apart;
    close.strips.back().x = {1495};
    expect_refused([&] { draw_cell(close); }, clamp_path, "strip 3: its diffusion comes within 0.27 um of strip 1's");
}

TEST(DrawCell, PinOffItsMetalIsRefused) {
    CellSource off_li1 = read_cell(inverter_path);
    off_li1.pins[0].rect = {1100, 995, 1270, 1325};
    expect_refused([&] { draw_cell(off_li1); }, off_li1.path, "pin A");

    CellSource no_met1 = read_cell(inverter_path);
    no_met1.pins[0].layer = "met1";
    expect_refused([&] { draw_cell(no_met1); }, no_met1.path, "pin A");
}

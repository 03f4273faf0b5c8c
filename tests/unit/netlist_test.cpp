#include <gtest/gtest.h>

#include <fstream>
#include <string>

#include "spice/netlist.h"

using namespace tumo;

namespace {

const std::string good = R"(* isolation cell
.subckt cell A X VPWR VGND VPB VNB
Xp X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn X A VGND VNB sky130_fd_pr__nfet_01v8
+ w=650n l=0.15u m=2 ; two in parallel
.ends
.end
)";

std::string cell_with(const std::string& device) {
    return ".subckt cell A X VGND VNB\n" + device + "\n.ends\n";
}

}

TEST(Netlist, ReadsAGoodSubcircuit) {
    Subcircuit s = parse_subcircuit(good, "good");
    EXPECT_EQ(s.name, "cell");
    EXPECT_EQ(s.ports, (std::vector<std::string>{"A", "X", "VPWR", "VGND", "VPB", "VNB"}));
    ASSERT_EQ(s.devices.size(), 2u);
    const Device& n = s.device("Xn");
    EXPECT_EQ(n.model, "sky130_fd_pr__nfet_01v8");
    EXPECT_EQ(n.w, 650);
    EXPECT_EQ(n.l, 150);
    EXPECT_EQ(n.m, 2);
    EXPECT_EQ(n.drain, "X");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VGND");
    EXPECT_EQ(n.body, "VNB");
    EXPECT_EQ(s.device("Xp").w, 420);
    EXPECT_EQ(s.uses("X"), 3);
    EXPECT_THROW(s.device("Xq"), std::runtime_error);
}

TEST(Netlist, ReadsAFile) {
    std::string path = testing::TempDir() + "netlist_test_good.spice";
    std::ofstream(path) << good;
    EXPECT_EQ(read_subcircuit(path).devices.size(), 2u);
}

TEST(Netlist, MissingFileIsAnError) {
    EXPECT_THROW(read_subcircuit("/nonexistent/nokit.spice"), std::runtime_error);
}

TEST(Netlist, GarbledLinesAreErrors) {
    const char* devices[] = {
        "Xn X A VGND",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 junk",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=abc l=0.15",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w= l=0.15",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42meg l=0.15",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4213 l=0.15",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=0",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=two",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2",
        "R1 X A 1k",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    };
    for (const char* d : devices) EXPECT_THROW(parse_subcircuit(cell_with(d), "garbled"), std::runtime_error) << d;
}

TEST(Netlist, GarbledStructureIsAnError) {
    const char* texts[] = {
        "",
        "* only a comment\n",
        "+ w=0.42\n.subckt cell A\n.ends\n",
        "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n",
        ".subckt cell A\n",
        ".ends\n",
        ".subckt\n.ends\n",
        ".subckt one A\n.ends\n.subckt two A\n.ends\n",
    };
    for (const char* t : texts) EXPECT_THROW(parse_subcircuit(t, "garbled"), std::runtime_error) << t;
}

TEST(Netlist, MissingWOrLIsAnError) {
    EXPECT_THROW(parse_subcircuit(cell_with("Xn X A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15"), "no w"),
                 std::runtime_error);
    EXPECT_THROW(parse_subcircuit(cell_with("Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42"), "no l"),
                 std::runtime_error);
}

TEST(Netlist, UnknownModelIsAnError) {
    EXPECT_THROW(parse_subcircuit(cell_with("Xn X A VGND VNB nokit_nfet_01v8 w=0.42 l=0.15"), "model"),
                 std::runtime_error);
}

TEST(SmallResistors, AreRaisedToTheFloor) {
    std::string text = cell_with("Rw0 A n1 0.00121491\nRw1 n1 X 0.999\nRw2 X n2 1\nRw3 n2 VGND 1.001\nrw4 A X 3m");
    std::string raised = raise_small_resistors(text, 1.0, "wires");
    EXPECT_NE(raised.find("Rw0 A n1 1\n"), std::string::npos);
    EXPECT_NE(raised.find("Rw1 n1 X 1\n"), std::string::npos);
    EXPECT_NE(raised.find("Rw2 X n2 1\n"), std::string::npos);
    EXPECT_NE(raised.find("Rw3 n2 VGND 1.001\n"), std::string::npos);
    EXPECT_NE(raised.find("rw4 A X 1\n"), std::string::npos);
}

TEST(SmallResistors, LeaveLargeValuesAndOtherLinesAlone) {
    std::string text = "* wires\n.subckt cell A X VGND VNB\nRw0 A X 1.2k\nRw1 A X 2meg\n"
                       "Xn X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nCw0 A X 0.1f\n.ends\n";
    EXPECT_EQ(raise_small_resistors(text, 1.0, "wires"), text);
}

TEST(SmallResistors, GarbledResistorsAreErrors) {
    const char* lines[] = {"Rw0 A X", "Rw0 A X abc", "Rw0 A X 1x", "Rw0 A X 0", "Rw0 A X -5", "Rw0 A X 1 tc=0.1",
                           "Rw0 A X nan"};
    for (const char* line : lines)
        EXPECT_THROW(raise_small_resistors(cell_with(line), 1.0, "garbled"), std::runtime_error) << line;
}

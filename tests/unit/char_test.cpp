#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "cell/cell_file.h"
#include "char/bench.h"
#include "spice/netlist.h"
#include "char/function.h"
#include "char/liberty.h"
#include "char/model.h"
#include "char/verilog.h"
#include "spec/corner.h"
#include "spice/measure.h"
#include "cell_support.h"

using namespace tumo;
using namespace tumo::testing_support;

namespace fs = std::filesystem;

namespace {

const std::string limits_path = std::string(TUMO_SOURCE_DIR) + "/signoff/tumo.limits.toml";

// hand-made cells

struct PinSpec {
    std::string name;
    std::string direction;
    std::string supply;
    std::string function;
    bool enable = false;
};

CellPlan hand_plan(const std::string& name, const std::vector<std::string>& ports, const std::vector<PinSpec>& specs) {
    CellPlan plan;
    plan.name = name;
    plan.area = 10.0;
    plan.ports = ports;
    plan.netlist = ".subckt " + name;
    for (const auto& p : ports) plan.netlist += " " + p;
    plan.netlist += "\n.ends\n";
    std::set<std::string> inputs;
    for (const auto& s : specs)
        if (s.direction == "input") inputs.insert(s.name);
    for (const auto& s : specs) {
        SignalPin pin;
        pin.name = s.name;
        pin.direction = s.direction;
        pin.supply = s.supply;
        pin.enable = s.enable;
        if (!s.function.empty()) pin.function = Function(s.function, inputs);
        plan.pins.push_back(pin);
    }
    return plan;
}

CellPlan shifter_plan() {
    return hand_plan("tu_lsup_1", {"A", "X", "VPWR", "VGND", "VPB", "VNB", "VDDL"},
                     {{"A", "input", "VDDL", ""}, {"X", "output", "VPWR", "A"}});
}

CellPlan isolation_plan() {
    return hand_plan("tu_iso0_1", {"A", "ISO", "X", "VPWR", "VGND", "VPB", "VNB"},
                     {{"A", "input", "VPWR", ""}, {"ISO", "input", "VPWR", "", true}, {"X", "output", "VPWR", "A & !ISO"}});
}

CellPlan shifting_isolation_plan() {
    return hand_plan("tu_lsiso0_1", {"A", "ISO", "X", "VPWR", "VGND", "VPB", "VNB", "VDDL"},
                     {{"A", "input", "VDDL", ""}, {"ISO", "input", "VPWR", "", true}, {"X", "output", "VPWR", "A & !ISO"}});
}

CellPlan conditional_plan() {
    return hand_plan("tu_cond_1", {"A", "B", "C", "X", "VPWR", "VGND", "VPB", "VNB"},
                     {{"A", "input", "VPWR", ""},
                      {"B", "input", "VPWR", ""},
                      {"C", "input", "VPWR", ""},
                      {"X", "output", "VPWR", "A & (B | C)"}});
}

Corner corner(const std::string& name, const std::string& process, double vdd, double temp, double vddl) {
    Corner c;
    c.name = name;
    c.process = process;
    c.vdd = vdd;
    c.temp = temp;
    c.params["vddl"] = vddl;
    return c;
}

Corner hand_corner() { return corner("ss_100", "ss", 1.6, 100, 1.08); }
Corner cold_corner() { return corner("ss_n40", "ss", 1.6, -40, 1.08); }

// the four corners of the libraries, as the flow characterises them
std::vector<Corner> library_corners() {
    return {corner("tt_27", "tt", 1.8, 27, 1.2), hand_corner(), cold_corner(), corner("ff_100", "ff", 1.95, 100, 1.32)};
}

// Every value differs, so a swapped index or table shows in the output.
Table table(size_t slews, size_t loads, double base) {
    Table t(slews, std::vector<double>(loads));
    for (size_t s = 0; s < slews; ++s)
        for (size_t c = 0; c < loads; ++c) t[s][c] = base + 0.1 * s + 0.01 * c;
    return t;
}

CellFigures hand_figures(const CellPlan& plan, const Grid& grid) {
    CellFigures f;
    f.plan = plan;
    auto arcs = plan_arcs(plan);
    const size_t ns = grid.slews.size(), nc = grid.loads.size();
    for (size_t a = 0; a < arcs.size(); ++a) {
        ArcFigures x;
        x.arc = arcs[a];
        x.rise_delay = table(ns, nc, 0.1 + a);
        x.fall_delay = table(ns, nc, 0.5 + a);
        // slews stay under the grid's largest, so no output is refused a load
        x.rise_slew = table(ns, nc, 0.002 + 0.001 * a);
        x.fall_slew = table(ns, nc, 0.003 + 0.001 * a);
        for (auto* t : {&x.rise_slew, &x.fall_slew})
            for (auto& row : *t)
                for (auto& v : row) v *= 0.1;
        x.rise_energy["VPWR"] = table(ns, nc, 0.004 + a);
        x.fall_energy["VPWR"] = table(ns, nc, 0.006 + a);
        if (plan.has_vddl()) {
            x.rise_energy["VDDL"] = table(ns, nc, 0.001 + a);
            x.fall_energy["VDDL"] = table(ns, nc, 0.002 + a);
        }
        f.arcs.push_back(x);
    }
    auto inputs = plan.inputs();
    for (unsigned v = 0; v < (1u << inputs.size()); ++v) {
        LeakageState state;
        for (size_t i = 0; i < inputs.size(); ++i) state.inputs[inputs[i]] = (v >> i) & 1u;
        state.power["VPWR"] = 0.01 * (v + 1);
        if (plan.has_vddl()) state.power["VDDL"] = 0.001 * (v + 1);
        f.leakage.push_back(state);
    }
    for (const auto& in : inputs) f.capacitance[in] = {0.0021, 0.0019};
    return f;
}

// the groups of a Liberty text, one statement to a line as liberty_text writes them

struct Group {
    std::string head;
    std::vector<std::string> lines;
    std::vector<Group> groups;

    std::vector<const Group*> all(const std::string& kind) const {
        std::vector<const Group*> found;
        for (const auto& g : groups)
            if (g.head.rfind(kind + " (", 0) == 0) found.push_back(&g);
        return found;
    }

    const Group& one(const std::string& head_text) const {
        for (const auto& g : groups)
            if (g.head == head_text) return g;
        throw std::runtime_error("no group " + head_text + " in " + head);
    }

    bool has(const std::string& head_text) const {
        for (const auto& g : groups)
            if (g.head == head_text) return true;
        return false;
    }

    std::optional<std::string> attribute(const std::string& key) const {
        for (const auto& l : lines)
            if (l.rfind(key + " : ", 0) == 0 && l.back() == ';') return l.substr(key.size() + 3, l.size() - key.size() - 4);
        return std::nullopt;
    }

    // the numbers of a complex attribute such as voltage_map ("VPWR", 1.8);
    std::vector<std::string> complex(const std::string& key) const {
        std::vector<std::string> found;
        for (const auto& l : lines)
            if (l.rfind(key + " (", 0) == 0) found.push_back(l.substr(key.size() + 2, l.size() - key.size() - 4));
        return found;
    }
};

Group read_liberty(const std::string& text) {
    Group root;
    std::vector<Group*> open{&root};
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        auto first = line.find_first_not_of(' ');
        if (first == std::string::npos) continue;
        line = line.substr(first);
        if (line.size() > 2 && line.compare(line.size() - 2, 2, " {") == 0) {
            open.back()->groups.push_back({line.substr(0, line.size() - 2), {}, {}});
            open.push_back(&open.back()->groups.back());
        } else if (line == "}") {
            if (open.size() < 2) throw std::runtime_error("a } closes no group");
            open.pop_back();
        } else {
            open.back()->lines.push_back(line);
        }
    }
    if (open.size() != 1) throw std::runtime_error("a group is left open");
    return root;
}

std::map<std::string, double> voltage_maps(const Group& library) {
    std::map<std::string, double> maps;
    static const std::regex entry(R"re("(\w+)", (\S+))re");
    for (const auto& text : library.complex("voltage_map")) {
        std::smatch m;
        if (!std::regex_match(text, m, entry)) throw std::runtime_error("cannot read voltage_map (" + text + ")");
        maps[m[1]] = std::stod(m[2]);
    }
    return maps;
}

const Group& timing_from(const Group& pin, const std::string& input) {
    for (const auto* t : pin.all("timing"))
        if (t->attribute("related_pin") == "\"" + input + "\"") return *t;
    throw std::runtime_error("no timing from " + input + " in " + pin.head);
}

// the deck's lines, by their first word

std::string deck_line(const std::string& deck, const std::string& first_word) {
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(first_word + " ", 0) == 0) return line;
    throw std::runtime_error("the deck has no line starting " + first_word);
}

// every line that starts with these words, in order
std::vector<std::string> deck_lines(const std::string& deck, const std::string& first_words) {
    std::vector<std::string> found;
    std::istringstream lines(deck);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(first_words + " ", 0) == 0) found.push_back(line);
    return found;
}

std::vector<double> values_after(const std::string& line, const std::string& key) {
    std::vector<double> found;
    std::regex value(key + R"(=(\S+))");
    for (auto it = std::sregex_iterator(line.begin(), line.end(), value); it != std::sregex_iterator(); ++it)
        found.push_back(std::stod((*it)[1]));
    return found;
}

// the levels of a pwl that an alter line sets, every second number inside its brackets
std::vector<double> pwl_levels(const std::string& line) {
    auto open = line.find("= ["), close = line.rfind(']');
    if (open == std::string::npos || close == std::string::npos) throw std::runtime_error("no pwl in " + line);
    std::istringstream words(line.substr(open + 3, close - open - 3));
    std::vector<double> levels;
    std::string time, level;
    while (words >> time >> level) levels.push_back(std::stod(level));
    return levels;
}

double last_number(const std::string& line) {
    return std::stod(line.substr(line.rfind(' ') + 1));
}

size_t arc_index(const std::vector<Arc>& arcs, const std::string& input) {
    for (size_t a = 0; a < arcs.size(); ++a)
        if (arcs[a].input == input) return a;
    throw std::runtime_error("no arc from " + input);
}

std::string write_file(const std::string& name, const std::string& text) {
    std::string path = testing::TempDir() + "char_test_" + name;
    std::ofstream out(path);
    out << text;
    return path;
}

}

// output functions

TEST(Function, AndWithAnInvertedEnable) {
    Function f("A & !ISO", {"A", "ISO"});
    EXPECT_FALSE(f({{"A", false}, {"ISO", false}}));
    EXPECT_TRUE(f({{"A", true}, {"ISO", false}}));
    EXPECT_FALSE(f({{"A", false}, {"ISO", true}}));
    EXPECT_FALSE(f({{"A", true}, {"ISO", true}}));
    EXPECT_EQ(f.uses(), (std::set<std::string>{"A", "ISO"}));
    EXPECT_EQ(f.text(), "A & !ISO");
}

TEST(Function, Or) {
    Function f("A | ISO", {"A", "ISO"});
    EXPECT_FALSE(f({{"A", false}, {"ISO", false}}));
    EXPECT_TRUE(f({{"A", true}, {"ISO", false}}));
    EXPECT_TRUE(f({{"A", false}, {"ISO", true}}));
    EXPECT_TRUE(f({{"A", true}, {"ISO", true}}));
}

TEST(Function, OnePin) {
    Function f("A", {"A"});
    EXPECT_FALSE(f({{"A", false}}));
    EXPECT_TRUE(f({{"A", true}}));
}

TEST(Function, NotBindsTighterThanAndThanOr) {
    std::set<std::string> in{"A", "B", "C"};
    // !A & B, not !(A & B)
    Function not_and("!A & B", in);
    EXPECT_FALSE(not_and({{"A", false}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(not_and({{"A", false}, {"B", true}, {"C", false}}));
    // A | (B & C), not (A | B) & C
    Function or_and("A | B & C", in);
    EXPECT_TRUE(or_and({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(or_and({{"A", false}, {"B", true}, {"C", false}}));
    // (A & B) | C, not A & (B | C)
    Function and_or("A & B | C", in);
    EXPECT_TRUE(and_or({{"A", false}, {"B", false}, {"C", true}}));
    // !A | B, not !(A | B)
    Function not_or("!A | B", in);
    EXPECT_TRUE(not_or({{"A", true}, {"B", true}, {"C", false}}));
}

TEST(Function, ParenthesesOverridePrecedence) {
    std::set<std::string> in{"A", "B", "C"};
    Function grouped("(A | B) & C", in);
    EXPECT_FALSE(grouped({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_TRUE(grouped({{"A", true}, {"B", false}, {"C", true}}));
    Function inverted("!(A & B)", in);
    EXPECT_TRUE(inverted({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(inverted({{"A", true}, {"B", true}, {"C", false}}));
    Function nested("A & ((B | !C))", in);
    EXPECT_TRUE(nested({{"A", true}, {"B", false}, {"C", false}}));
    EXPECT_FALSE(nested({{"A", true}, {"B", false}, {"C", true}}));
}

TEST(Function, GarbledTextIsRefused) {
    std::set<std::string> in{"A", "ISO"};
    expect_message([&] { Function("A &", in); }, {"A &", "missing operand"});
    expect_message([&] { Function("A & (ISO", in); }, {"A & (ISO", "missing ')'"});
    expect_message([&] { Function("A $ ISO", in); }, {"A $ ISO", "unexpected '$'"});
    expect_message([&] { Function("", in); }, {"missing operand"});
    expect_message([&] { Function("A ISO", in); }, {"unexpected 'I'"});
    expect_message([&] { Function("A & ISO)", in); }, {"unexpected ')'"});
}

TEST(Function, PinThatIsNotAnInputIsRefused) {
    expect_message([] { Function("A & !EN", {"A", "ISO"}); }, {"'EN' is not an input of the cell"});
    expect_message([] { Function("X", {"A", "ISO"}); }, {"'X' is not an input of the cell"});
}

TEST(Function, MissingLevelIsRefused) {
    Function f("A & !ISO", {"A", "ISO"});
    expect_message([&] { f({{"A", true}}); }, {"no level given for input ISO"});
    expect_message([] { Function()({{"A", true}}); }, {"an empty function"});
}

// grid indices

TEST(Index, ReadsAnIncreasingList) {
    EXPECT_EQ(parse_index("0.01,0.03,0.1", "slew"), (std::vector<double>{0.01, 0.03, 0.1}));
    EXPECT_EQ(parse_index(" 5e-4 , 3e-3 ", "load"), (std::vector<double>{5e-4, 3e-3}));
    EXPECT_NO_THROW(check_index({0.03, 0.0300001}, "slew"));
}

TEST(Index, RepeatedValueIsRefused) {
    expect_message([] { parse_index("0.01,0.03,0.03,0.1", "slew"); }, {"slew index", "0.03 does not follow 0.03"});
}

TEST(Index, DecreasingPairIsRefused) {
    EXPECT_NO_THROW(check_index({0.01, 0.03}, "load"));
    expect_message([] { check_index({0.03, 0.01}, "load"); }, {"load index", "0.01 does not follow 0.03"});
    expect_message([] { parse_index("0.01,0.1,0.03", "slew"); }, {"0.03 does not follow 0.1"});
}

TEST(Index, ValueNotPositiveIsRefused) {
    expect_message([] { parse_index("0,0.01", "slew"); }, {"0 is not positive"});
    expect_message([] { parse_index("-0.01,0.01", "slew"); }, {"-0.01 is not positive"});
    expect_message([] { check_index({0.01, NAN}, "slew"); }, {"is not positive"});
    expect_message([] { check_index({0.01, INFINITY}, "slew"); }, {"is not positive"});
}

TEST(Index, EmptyListIsRefused) {
    expect_message([] { parse_index("", "load"); }, {"load index is empty"});
    expect_message([] { check_index({}, "slew"); }, {"slew index is empty"});
}

TEST(Index, GarbledItemIsRefused) {
    expect_message([] { parse_index("0.01,abc", "slew"); }, {"cannot read 'abc'"});
    expect_message([] { parse_index("0.01,,0.1", "slew"); }, {"cannot read ''"});
    expect_message([] { parse_index("0.01;0.03", "slew"); }, {"cannot read"});
}

// A list that ends in a comma has lost an item, most likely a value that was meant to follow.
TEST(Index, TrailingCommaIsRefused) {
    EXPECT_FALSE(message_of([] { parse_index("0.01,0.03,", "slew"); }).empty()) << "\"0.01,0.03,\" was read as two values";
}

// measures

namespace {

const std::string end_line = std::string(end_of_run) + "\n";

}

TEST(Measures, ReadsValuesWithTheirTrailingFields) {
    std::string output = "Note: Compatibility modes selected: hs a\n"
                         "No. of Data Rows : 5014\n"
                         "name = 1.5e-10 targ= 2e-09 trig= 1e-09\n"
                         "i(vl0_vpwr) = -3.1e-13\n"
                         "q1 =   -9.03430e-14 from=  1.00000e-09 to=  1.10000e-08\n"
                         "unasked = garbled value\n" +
                         end_line + "ngspice-45 done\n";
    auto values = read_measures(output, {"name", "i(vl0_vpwr)", "q1"}, "run.log");
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values.at("name"), 1.5e-10);
    EXPECT_DOUBLE_EQ(values.at("i(vl0_vpwr)"), -3.1e-13);
    EXPECT_DOUBLE_EQ(values.at("q1"), -9.0343e-14);
}

TEST(Measures, NamesAreComparedCaseBlind) {
    auto values = read_measures("MA0S0C0_D1 = 2e-10\ni(VL0_VPWR) = 1e-12\n" + end_line, {"ma0s0c0_d1", "I(vl0_vpwr)"}, "run.log");
    EXPECT_DOUBLE_EQ(values.at("ma0s0c0_d1"), 2e-10);
    EXPECT_DOUBLE_EQ(values.at("i(vl0_vpwr)"), 1e-12);
    expect_message([] { read_measures("name = 1e-10\nNAME = 2e-10\n" + end_line, {"Name"}, "run.log"); }, {"name printed twice"});
}

TEST(Measures, GarbledValueIsRefused) {
    for (const char* bad : {"1.2.3", "nan", "inf", "failed", "1e-10x", "-"}) {
        SCOPED_TRACE(bad);
        expect_message([&] { read_measures(std::string("name = ") + bad + "\n" + end_line, {"name"}, "run.log"); },
                       {"run.log", "cannot read name"});
    }
    expect_message([] { read_measures("name = 1e-10 junk\n" + end_line, {"name"}, "run.log"); }, {"cannot read name"});
}

TEST(Measures, MissingNameIsRefused) {
    expect_message([] { read_measures("name = 1e-10\n" + end_line, {"name", "other"}, "run.log"); },
                   {"run.log", "measure other came back missing"});
}

TEST(Measures, NamePrintedTwiceIsRefused) {
    expect_message([] { read_measures("name = 1e-10\nname = 1e-10\n" + end_line, {"name"}, "run.log"); },
                   {"run.log", "name printed twice"});
}

TEST(Measures, FailedMeasureIsRefused) {
    std::string output = "Error: measure  name  trig(TARG) : out of interval\n"
                         " .meas tran name trig v(a) val=0.9 rise=1 targ v(b) val=0.9 fall=1 failed!\n" +
                         end_line;
    expect_message([&] { read_measures(output, {"name"}, "run.log"); }, {"run.log", "measure name failed"});
}

TEST(Measures, RunWithoutItsEndIsRefused) {
    expect_message([] { read_measures("name = 1e-10\n", {"name"}, "run.log"); }, {"run.log", "the run stopped before its end"});
    expect_message([] { read_measures("", {"name"}, "run.log"); }, {"stopped before its end"});
}

TEST(Measures, ErrorLineIsRefused) {
    expect_message([] { read_measures("Error: no such vector a0s0c0_x\nname = 1e-10\n" + end_line, {"name"}, "run.log"); },
                   {"run.log", "ngspice reported: Error: no such vector"});
    expect_message([] { read_measures("name = 1e-10\nERROR: singular matrix\n" + end_line, {"name"}, "run.log"); },
                   {"ngspice reported"});
}

// arcs

TEST(Arcs, IsolationCellHasOneArcFromEachInput) {
    auto arcs = plan_arcs(isolation_plan());
    ASSERT_EQ(arcs.size(), 2u);
    const auto& a = arcs[arc_index(arcs, "A")];
    EXPECT_EQ(a.output, "X");
    EXPECT_TRUE(a.positive);
    EXPECT_FALSE(a.conditional);
    EXPECT_EQ(a.side, (std::map<std::string, bool>{{"ISO", false}}));
    const auto& iso = arcs[arc_index(arcs, "ISO")];
    EXPECT_EQ(iso.output, "X");
    EXPECT_FALSE(iso.positive);
    EXPECT_FALSE(iso.conditional);
    EXPECT_EQ(iso.side, (std::map<std::string, bool>{{"A", true}}));
}

TEST(Arcs, BufferHasOnePositiveArc) {
    auto arcs = plan_arcs(shifter_plan());
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].input, "A");
    EXPECT_EQ(arcs[0].output, "X");
    EXPECT_TRUE(arcs[0].positive);
    EXPECT_FALSE(arcs[0].conditional);
    EXPECT_TRUE(arcs[0].side.empty());
}

TEST(Arcs, OutputNotUnateIsRefused) {
    auto plan = hand_plan("tu_xor_1", {"A", "ISO", "X", "VPWR", "VGND", "VPB", "VNB"},
                          {{"A", "input", "VPWR", ""}, {"ISO", "input", "VPWR", ""}, {"X", "output", "VPWR", "A & !ISO | !A & ISO"}});
    expect_message([&] { plan_arcs(plan); }, {"tu_xor_1", "X is not unate in A"});
}

TEST(Arcs, SeveralSensitisingSideStatesGiveConditionalArcs) {
    auto arcs = plan_arcs(conditional_plan());
    std::vector<std::map<std::string, bool>> from_a;
    for (const auto& a : arcs) {
        EXPECT_TRUE(a.positive) << a.input;
        if (a.input == "A") {
            EXPECT_TRUE(a.conditional);
            from_a.push_back(a.side);
        }
    }
    EXPECT_EQ(arcs.size(), 5u);
    std::set<std::map<std::string, bool>> sides(from_a.begin(), from_a.end());
    EXPECT_EQ(sides, (std::set<std::map<std::string, bool>>{
                         {{"B", true}, {"C", false}}, {{"B", false}, {"C", true}}, {{"B", true}, {"C", true}}}));
    const auto& b = arcs[arc_index(arcs, "B")];
    EXPECT_FALSE(b.conditional);
    EXPECT_EQ(b.side, (std::map<std::string, bool>{{"A", true}, {"C", false}}));
    const auto& c = arcs[arc_index(arcs, "C")];
    EXPECT_FALSE(c.conditional);
    EXPECT_EQ(c.side, (std::map<std::string, bool>{{"A", true}, {"B", false}}));
}

// Liberty

namespace {

const Grid small_grid{{0.01, 0.03, 0.4}, {0.0005, 0.003, 0.01}};

std::string library_text(const std::vector<CellFigures>& cells, const Corner& at = hand_corner()) {
    return liberty_text("tumo_" + at.name, at, supply_spans(library_corners()), small_grid, cells);
}

Group library_group(const std::string& text) {
    auto root = read_liberty(text);
    if (root.groups.size() != 1) throw std::runtime_error("the text holds no single library");
    return root.groups[0];
}

Group library_of(const std::vector<CellFigures>& cells, const Corner& at = hand_corner()) {
    return library_group(library_text(cells, at));
}

// what is wrong with a pin's range, where a pin without a wanted span must state none
std::string range_fault(const Group& pin, const std::string& key, std::optional<Span> wanted) {
    auto found = pin.complex(key);
    if (!wanted) return found.empty() ? "" : pin.head + " has " + key + " (" + found.front() + ")";
    if (found.size() != 1) return pin.head + " has " + std::to_string(found.size()) + " " + key + " lines";
    static const std::regex pair(R"(([-+.\deE]+), ([-+.\deE]+))");
    std::smatch m;
    if (!std::regex_match(found.front(), m, pair)) return pin.head + ": cannot read " + key + " (" + found.front() + ")";
    if (std::fabs(std::stod(m[1]) - wanted->low) > 1e-9 || std::fabs(std::stod(m[2]) - wanted->high) > 1e-9)
        return pin.head + ": " + key + " (" + found.front() + ")";
    return "";
}

// every range fault of the first release's three kinds of cell
std::vector<std::string> range_faults(const Group& library) {
    const Span vddl{1.08, 1.32}, vpwr{1.6, 1.95};
    struct Wanted {
        const char* cell;
        const char* pin;
        std::optional<Span> input, output;
    };
    const Wanted wanted[] = {{"tu_lsup_1", "A", vddl, std::nullopt},     {"tu_lsup_1", "X", std::nullopt, vpwr},
                             {"tu_lsiso0_1", "A", vddl, std::nullopt},   {"tu_lsiso0_1", "ISO", std::nullopt, std::nullopt},
                             {"tu_lsiso0_1", "X", std::nullopt, vpwr},   {"tu_iso0_1", "A", std::nullopt, std::nullopt},
                             {"tu_iso0_1", "ISO", std::nullopt, std::nullopt}, {"tu_iso0_1", "X", std::nullopt, std::nullopt}};
    std::vector<std::string> faults;
    for (const auto& w : wanted) {
        const auto& pin = library.one("cell (\"" + std::string(w.cell) + "\")").one("pin (\"" + std::string(w.pin) + "\")");
        for (const auto& fault : {range_fault(pin, "input_voltage_range", w.input), range_fault(pin, "output_voltage_range", w.output)})
            if (!fault.empty()) faults.push_back(std::string(w.cell) + " " + fault);
    }
    return faults;
}

std::vector<CellFigures> first_release() {
    return {hand_figures(shifter_plan(), small_grid), hand_figures(shifting_isolation_plan(), small_grid),
            hand_figures(isolation_plan(), small_grid)};
}

}

TEST(Liberty, VoltageMapsAtTheCorner) {
    auto library = library_of({hand_figures(shifter_plan(), small_grid)});
    EXPECT_EQ(library.head, "library (\"tumo_ss_100\")");
    auto maps = voltage_maps(library);
    EXPECT_EQ(maps.size(), 5u);
    EXPECT_DOUBLE_EQ(maps.at("VPWR"), 1.6);
    EXPECT_DOUBLE_EQ(maps.at("VGND"), 0.0);
    EXPECT_DOUBLE_EQ(maps.at("VDDL"), 1.08);
    EXPECT_DOUBLE_EQ(maps.at("VPB"), 1.6);
    EXPECT_DOUBLE_EQ(maps.at("VNB"), 0.0);
    EXPECT_EQ(library.attribute("nom_voltage"), "1.6");
    EXPECT_EQ(library.attribute("nom_temperature"), "100");
}

TEST(Liberty, ShifterInputBelongsToVddl) {
    auto library = library_of({hand_figures(shifter_plan(), small_grid), hand_figures(isolation_plan(), small_grid)});
    const auto& cell = library.one("cell (\"tu_lsup_1\")");
    EXPECT_EQ(cell.attribute("is_level_shifter"), "true");
    EXPECT_EQ(cell.attribute("level_shifter_type"), "LH");
    EXPECT_FALSE(cell.attribute("is_isolation_cell"));

    const auto& vddl = cell.one("pg_pin (\"VDDL\")");
    EXPECT_EQ(vddl.attribute("pg_type"), "primary_power");
    EXPECT_EQ(vddl.attribute("voltage_name"), "\"VDDL\"");
    EXPECT_EQ(cell.one("pg_pin (\"VPWR\")").attribute("pg_type"), "primary_power");
    EXPECT_EQ(cell.one("pg_pin (\"VGND\")").attribute("pg_type"), "primary_ground");
    EXPECT_EQ(cell.one("pg_pin (\"VPB\")").attribute("pg_type"), "nwell");
    EXPECT_EQ(cell.one("pg_pin (\"VNB\")").attribute("pg_type"), "pwell");

    const auto& a = cell.one("pin (\"A\")");
    EXPECT_EQ(a.attribute("related_power_pin"), "\"VDDL\"");
    EXPECT_EQ(a.attribute("related_ground_pin"), "\"VGND\"");
    EXPECT_EQ(a.attribute("input_signal_level"), "\"VDDL\"");
    EXPECT_EQ(a.complex("input_voltage_range"), std::vector<std::string>{"1.08, 1.32"});
    EXPECT_EQ(a.attribute("level_shifter_data_pin"), "true");
    EXPECT_EQ(a.attribute("rise_capacitance"), "0.0021");
    EXPECT_EQ(a.attribute("fall_capacitance"), "0.0019");

    const auto& x = cell.one("pin (\"X\")");
    EXPECT_EQ(x.attribute("related_power_pin"), "\"VPWR\"");
    EXPECT_EQ(x.attribute("function"), "\"A\"");
    EXPECT_EQ(x.complex("output_voltage_range"), std::vector<std::string>{"1.6, 1.95"});
    EXPECT_EQ(x.attribute("power_down_function"), "\"!VDDL | !VPWR | VGND\"");
    const auto& timing = timing_from(x, "A");
    EXPECT_EQ(timing.attribute("timing_sense"), "positive_unate");
    EXPECT_FALSE(timing.attribute("when"));

    // row 0 of cell_rise is the rise delay at the least slew, across the loads
    const auto& rise = timing.one("cell_rise (\"delay_template\")");
    auto row = std::find(rise.lines.begin(), rise.lines.end(), "values ( \\");
    ASSERT_NE(row, rise.lines.end());
    ASSERT_LT(row + 1, rise.lines.end());
    EXPECT_EQ(*(row + 1), "\"0.1, 0.11, 0.12\", \\");
    EXPECT_EQ(timing.one("cell_fall (\"delay_template\")").lines.back(), ");");
}

TEST(Liberty, IsolationInputBelongsToVpwr) {
    auto library = library_of({hand_figures(shifter_plan(), small_grid), hand_figures(isolation_plan(), small_grid)});
    const auto& cell = library.one("cell (\"tu_iso0_1\")");
    EXPECT_EQ(cell.attribute("is_isolation_cell"), "true");
    EXPECT_FALSE(cell.attribute("is_level_shifter"));
    EXPECT_FALSE(cell.attribute("level_shifter_type"));
    EXPECT_FALSE(cell.has("pg_pin (\"VDDL\")"));
    EXPECT_EQ(cell.one("pg_pin (\"VPB\")").attribute("pg_type"), "nwell");
    EXPECT_EQ(cell.one("pg_pin (\"VNB\")").attribute("pg_type"), "pwell");

    const auto& a = cell.one("pin (\"A\")");
    EXPECT_EQ(a.attribute("related_power_pin"), "\"VPWR\"");
    EXPECT_TRUE(a.complex("input_voltage_range").empty());
    EXPECT_FALSE(a.attribute("input_signal_level"));
    EXPECT_FALSE(a.attribute("level_shifter_data_pin"));
    EXPECT_EQ(a.attribute("isolation_cell_data_pin"), "true");
    EXPECT_FALSE(a.attribute("isolation_cell_enable_pin"));

    const auto& iso = cell.one("pin (\"ISO\")");
    EXPECT_EQ(iso.attribute("related_power_pin"), "\"VPWR\"");
    EXPECT_EQ(iso.attribute("isolation_cell_enable_pin"), "true");
    EXPECT_FALSE(iso.attribute("isolation_cell_data_pin"));

    const auto& x = cell.one("pin (\"X\")");
    EXPECT_EQ(x.attribute("power_down_function"), "\"!VPWR | VGND\"");
    EXPECT_EQ(timing_from(x, "A").attribute("timing_sense"), "positive_unate");
    EXPECT_EQ(timing_from(x, "ISO").attribute("timing_sense"), "negative_unate");
    for (const auto* t : x.all("timing")) EXPECT_FALSE(t->attribute("when")) << "an arc without condition has a when";
    for (const auto* p : x.all("internal_power")) EXPECT_FALSE(p->attribute("when"));
}

TEST(Liberty, WhenOnlyOnConditionalArcs) {
    auto library = library_of({hand_figures(conditional_plan(), small_grid)});
    const auto& x = library.one("cell (\"tu_cond_1\")").one("pin (\"X\")");
    std::set<std::string> conditions;
    for (const auto* t : x.all("timing")) {
        auto related = t->attribute("related_pin");
        ASSERT_TRUE(related);
        if (*related == "\"A\"") {
            auto when = t->attribute("when");
            ASSERT_TRUE(when);
            conditions.insert(*when);
            EXPECT_EQ(t->attribute("sdf_cond"), when);
        } else {
            EXPECT_FALSE(t->attribute("when")) << *related;
            EXPECT_FALSE(t->attribute("sdf_cond")) << *related;
        }
    }
    EXPECT_EQ(conditions, (std::set<std::string>{"\"B & !C\"", "\"!B & C\"", "\"B & C\""}));
    size_t conditional_power = 0;
    for (const auto* p : x.all("internal_power"))
        if (p->attribute("when")) ++conditional_power;
    EXPECT_EQ(conditional_power, 3u);
}

// voltage ranges

TEST(Spans, LeastAndGreatestInEitherOrder) {
    auto corners = library_corners();
    for (int order = 0; order < 2; ++order) {
        SCOPED_TRACE(order);
        auto spans = supply_spans(corners);
        ASSERT_EQ(spans.size(), 2u);
        EXPECT_DOUBLE_EQ(spans.at("VDDL").low, 1.08);
        EXPECT_DOUBLE_EQ(spans.at("VDDL").high, 1.32);
        EXPECT_DOUBLE_EQ(spans.at("VPWR").low, 1.6);
        EXPECT_DOUBLE_EQ(spans.at("VPWR").high, 1.95);
        std::reverse(corners.begin(), corners.end());
    }
    auto pair = supply_spans({corner("ff_100", "ff", 1.95, 100, 1.32), hand_corner()});
    auto reversed = supply_spans({hand_corner(), corner("ff_100", "ff", 1.95, 100, 1.32)});
    EXPECT_DOUBLE_EQ(pair.at("VDDL").low, reversed.at("VDDL").low);
    EXPECT_DOUBLE_EQ(pair.at("VDDL").high, reversed.at("VDDL").high);
}

TEST(Spans, OneCornerSpansItsOwnLevel) {
    auto spans = supply_spans({cold_corner()});
    EXPECT_DOUBLE_EQ(spans.at("VDDL").low, 1.08);
    EXPECT_DOUBLE_EQ(spans.at("VDDL").high, 1.08);
}

TEST(Spans, TheSpecificationsLibraryCorners) {
    auto spans = supply_spans(pick_corners(read_corners(limits_path), {"tt_27", "ss_100", "ss_n40", "ff_100"}));
    EXPECT_DOUBLE_EQ(spans.at("VDDL").low, 1.08);
    EXPECT_DOUBLE_EQ(spans.at("VDDL").high, 1.32);
    EXPECT_DOUBLE_EQ(spans.at("VPWR").low, 1.6);
    EXPECT_DOUBLE_EQ(spans.at("VPWR").high, 1.95);
}

TEST(Spans, NoCornerOrNoVddlIsRefused) {
    expect_message([] { supply_spans({}); }, {"no corner"});
    Corner bare = hand_corner();
    bare.params.clear();
    auto spans = supply_spans({hand_corner(), bare});
    EXPECT_FALSE(spans.count("VDDL"));
    expect_message([&] { liberty_text("tumo_ss_100", hand_corner(), spans, small_grid, {hand_figures(shifter_plan(), small_grid)}); },
                   {"no span of VDDL"});
}

TEST(Liberty, VoltageRangesAreTheSpansOfTheRun) {
    EXPECT_EQ(range_faults(library_of(first_release())), std::vector<std::string>{});
    EXPECT_EQ(range_faults(library_of(first_release(), cold_corner())), std::vector<std::string>{});
}

TEST(Liberty, RangeReadBackFailsAWrongOrMissingRange) {
    const std::string text = library_text(first_release());
    const std::string input = "input_voltage_range (1.08, 1.32);\n", output = "output_voltage_range (1.6, 1.95);\n";
    const std::pair<std::string, std::string> faults[] = {
        {input, "input_voltage_range (1, 1.95);\n"},
        {input, "input_voltage_range (1.08, 1.3);\n"},
        {input, ""},
        {input, input + input},
        {input, "input_voltage_range (1.08);\n"},
        {output, "output_voltage_range (1.08, 1.32);\n"},
        {output, "output_voltage_range (1.6, 1.9);\n"},
        {output, ""},
        {"isolation_cell_enable_pin : true;\n", "isolation_cell_enable_pin : true;\n" + input},
    };
    for (const auto& [from, to] : faults) {
        SCOPED_TRACE(from + " to " + to);
        EXPECT_FALSE(range_faults(library_group(replaced(text, from, to))).empty());
    }
}

TEST(Liberty, ColdCornerLibrary) {
    auto library = library_of({hand_figures(shifter_plan(), small_grid)}, cold_corner());
    EXPECT_EQ(library.head, "library (\"tumo_ss_n40\")");
    EXPECT_EQ(library.attribute("nom_temperature"), "-40");
    EXPECT_EQ(library.one("operating_conditions (\"ss_n40\")").attribute("temperature"), "-40");
    EXPECT_DOUBLE_EQ(voltage_maps(library).at("VDDL"), 1.08);
}

// design review S3: the pin's supply sets the bench's levels and thresholds
TEST(Deck, EachInputIsDrivenAndMeasuredAtItsSupply) {
    auto plan = shifting_isolation_plan();
    Corner corner = hand_corner();
    const double vdd = 1.6, vddl = 1.08;
    auto deck = write_deck(plan, corner, {{0.4}, {0.01}});
    auto arcs = plan_arcs(plan);
    ASSERT_EQ(arcs.size(), 2u);
    EXPECT_EQ(deck.points, 2);

    // the A arc: A on VDDL, ISO held low; its last pwl is the transient's ramp
    std::string a = "a" + std::to_string(arc_index(arcs, "A"));
    std::string m = "meas tran m" + a + "s0c0";
    auto ramp = pwl_levels(deck_lines(deck.text, "alter @v" + a + "_a[pwl]").back());
    ASSERT_EQ(ramp.size(), 5u);
    EXPECT_DOUBLE_EQ(ramp[2], vddl);
    EXPECT_DOUBLE_EQ(ramp[3], vddl);
    EXPECT_DOUBLE_EQ(last_number(deck_lines(deck.text, "alter v" + a + "_iso").back()), 0.0);
    for (const char* edge : {"_d1", "_d2"}) {
        auto levels = values_after(deck_line(deck.text, m + edge), "val");
        ASSERT_EQ(levels.size(), 2u);
        EXPECT_NEAR(levels[0], vddl / 2, 1e-9) << edge << ": the input's threshold";
        EXPECT_NEAR(levels[1], vdd / 2, 1e-9) << edge << ": the output's threshold";
    }
    auto slew = values_after(deck_line(deck.text, m + "_t1"), "val");
    ASSERT_EQ(slew.size(), 2u);
    EXPECT_NEAR(slew[0], 0.2 * vdd, 1e-9);
    EXPECT_NEAR(slew[1], 0.8 * vdd, 1e-9);

    // the ISO arc: ISO on VPWR, A held high at VDDL
    std::string iso = "a" + std::to_string(arc_index(arcs, "ISO"));
    ramp = pwl_levels(deck_lines(deck.text, "alter @v" + iso + "_iso[pwl]").back());
    ASSERT_EQ(ramp.size(), 5u);
    EXPECT_DOUBLE_EQ(ramp[2], vdd);
    EXPECT_DOUBLE_EQ(last_number(deck_line(deck.text, "v" + iso + "_a")), vddl);
    auto levels = values_after(deck_line(deck.text, "meas tran m" + iso + "s0c0_d1"), "val");
    ASSERT_EQ(levels.size(), 2u);
    EXPECT_NEAR(levels[0], vdd / 2, 1e-9);
    EXPECT_NEAR(levels[1], vdd / 2, 1e-9);

    // both supplies, and the wells on VPWR and ground
    EXPECT_DOUBLE_EQ(last_number(deck_line(deck.text, "v" + a + "_vpwr")), vdd);
    EXPECT_DOUBLE_EQ(last_number(deck_line(deck.text, "v" + a + "_vddl")), vddl);
    EXPECT_EQ(deck_line(deck.text, "x" + a),
              "x" + a + " " + a + "_a " + a + "_iso " + a + "_x " + a + "_vpwr 0 " + a + "_vpwr 0 " + a + "_vddl tu_lsiso0_1");

    // leakage states on the first copy, the first input as the lowest bit
    ASSERT_EQ(arcs[0].input, "A");
    auto a_levels = deck_lines(deck.text, "alter @va0_a[pwl]");
    auto iso_levels = deck_lines(deck.text, "alter va0_iso");
    ASSERT_GE(a_levels.size(), 4u);
    ASSERT_GE(iso_levels.size(), 4u);
    const double a_state[] = {0, vddl, 0, vddl}, iso_state[] = {0, 0, vdd, vdd};
    for (size_t state = 0; state < 4; ++state) {
        EXPECT_EQ(pwl_levels(a_levels[state]), (std::vector<double>{a_state[state], a_state[state]})) << state;
        EXPECT_DOUBLE_EQ(last_number(iso_levels[state]), iso_state[state]) << state;
    }
}

TEST(Deck, CornerSetsTheModelsAndParameters) {
    auto deck = write_deck(shifter_plan(), hand_corner(), {{0.4}, {0.01}});
    EXPECT_NE(deck.text.find("/corners/ss.spice\n"), std::string::npos);
    EXPECT_NE(deck.text.find("parameters_fet_ss.spice\n"), std::string::npos);
    EXPECT_NE(deck.text.find(".temp 100\n"), std::string::npos);
    EXPECT_NE(deck.text.find(".param vdd=1.6 vddl=1.08\n"), std::string::npos);
    EXPECT_NE(deck.text.find("echo \"" + std::string(end_of_run) + "\""), std::string::npos);
}

TEST(Deck, ColdCornerSetsItsTemperature) {
    auto deck = write_deck(shifter_plan(), cold_corner(), {{0.4}, {0.01}});
    EXPECT_NE(deck.text.find("/corners/ss.spice\n"), std::string::npos);
    EXPECT_NE(deck.text.find(".temp -40\n"), std::string::npos);
    EXPECT_NE(deck.text.find(".param vdd=1.6 vddl=1.08\n"), std::string::npos);
}

TEST(Deck, EveryMeasureWrittenIsExpectedAndNoOther) {
    auto deck = write_deck(shifting_isolation_plan(), hand_corner(), small_grid);
    std::multiset<std::string> written;
    std::istringstream lines(deck.text);
    std::string line;
    static const std::regex measure(R"(^meas tran (\S+) .*$)");
    static const std::regex print(R"(^print (\S+)$)");
    while (std::getline(lines, line)) {
        std::smatch m;
        if (std::regex_match(line, m, measure) || std::regex_match(line, m, print)) written.insert(m[1]);
    }
    std::multiset<std::string> expected(deck.measures.begin(), deck.measures.end());
    EXPECT_EQ(written, expected);
    EXPECT_EQ(deck.points, 2 * 9);
    // four leakage states of two rails
    EXPECT_EQ(written.count("leak3_vddl"), 1u);
}

TEST(Deck, BadGridIsRefused) {
    expect_message([] { write_deck(shifter_plan(), hand_corner(), {{0.03, 0.03}, {0.01}}); }, {"slew index"});
    expect_message([] { write_deck(shifter_plan(), hand_corner(), {{0.03}, {}}); }, {"load index is empty"});
}

// Verilog specify blocks

namespace {

// the specify point, 0.03 ns and 0.01 pF, sits at slew 1 and load 2 of the small grid
const Grid& specify_grid = small_grid;

const std::string model_head = "module tu_iso0_1 (A, ISO, X);\n"
                               "    input A;\n"
                               "    input ISO;\n"
                               "    output X;\n"
                               "\n"
                               "    not not0 (pass, ISO);\n"
                               "    and and0 (X, A, pass);\n"
                               "\n";
const std::string model_tail = "endmodule\n";

}

TEST(Specify, InsertsTheBlockBeforeEndmodule) {
    auto figures = hand_figures(isolation_plan(), specify_grid);
    auto arcs = plan_arcs(isolation_plan());
    ASSERT_EQ(arc_index(arcs, "A"), 0u);
    // rise delay base 0.1 + arc, fall 0.5 + arc, at [1][2] plus 0.12
    std::string block = "    specify\n"
                        "        // written by tumo char from the typical library at 30 ps and 10 fF\n"
                        "        (A +=> X) = (0.220, 0.620);\n"
                        "        (ISO -=> X) = (1.220, 1.620);\n"
                        "    endspecify\n";
    EXPECT_EQ(with_specify(model_head + model_tail, figures, specify_grid), model_head + block + "\n" + model_tail);
}

TEST(Specify, ReplacesAnExistingBlock) {
    auto figures = hand_figures(isolation_plan(), specify_grid);
    std::string once = with_specify(model_head + model_tail, figures, specify_grid);
    EXPECT_EQ(with_specify(once, figures, specify_grid), once);

    std::string old = model_head + "    specify\n        (A +=> X) = (9.000, 9.000);\n    endspecify\n\n" + model_tail;
    EXPECT_EQ(with_specify(old, figures, specify_grid), once);
}

TEST(Specify, ConditionalArcsGetAnIf) {
    auto figures = hand_figures(conditional_plan(), specify_grid);
    std::string text = with_specify("module tu_cond_1 (A, B, C, X);\nendmodule\n", figures, specify_grid);
    EXPECT_NE(text.find("        if (B && !C) (A +=> X) = ("), std::string::npos) << text;
    EXPECT_NE(text.find("        if (B && C) (A +=> X) = ("), std::string::npos) << text;
    EXPECT_NE(text.find("        (B +=> X) = ("), std::string::npos) << text;
    EXPECT_EQ(text.find("if (A"), std::string::npos) << text;
}

TEST(Specify, GridWithoutTheSpecifyPointIsRefused) {
    auto figures = hand_figures(isolation_plan(), specify_grid);
    Grid no_slew{{0.01, 0.0301, 0.1}, specify_grid.loads};
    expect_message([&] { with_specify(model_head + model_tail, figures, no_slew); }, {"slew index lacks 0.03"});
    Grid no_load{specify_grid.slews, {0.0005, 0.003, 0.0101}};
    expect_message([&] { with_specify(model_head + model_tail, figures, no_load); }, {"load index lacks 0.01"});
    Grid near{{0.01, 0.03 * (1 + 1e-12), 0.1}, specify_grid.loads};
    EXPECT_NO_THROW(with_specify(model_head + model_tail, figures, near));
}

TEST(Specify, ModelWithoutAnEndIsRefused) {
    auto figures = hand_figures(isolation_plan(), specify_grid);
    expect_message([&] { with_specify(model_head, figures, specify_grid); }, {"tu_iso0_1.v has no endmodule"});
    expect_message([&] { with_specify(model_head + "    specify\n" + model_tail, figures, specify_grid); },
                   {"a specify block has no end"});
}

// plans from the sources

namespace {

CellSource shifter_source() {
    CellSource source;
    source.name = "tu_lsup_1";
    source.sites = 11;
    source.rows = 2;
    PinSource a;
    a.name = "A";
    a.direction = "input";
    a.supply = "VDDL";
    PinSource x;
    x.name = "X";
    x.direction = "output";
    x.supply = "VPWR";
    x.function = "A";
    source.pins = {a, x};
    return source;
}

const std::string shifter_netlist = "* tu_lsup_1, extracted by Magic\n"
                                    ".subckt tu_lsup_1 A X VPWR VGND VPB VNB VDDL\n"
                                    "X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                    ".ends\n";

}

TEST(Plan, ReadsPortsFromTheExtractedNetlist) {
    auto path = write_file("good.spice", shifter_netlist);
    auto plan = make_plan(shifter_source(), path);
    EXPECT_EQ(plan.ports, (std::vector<std::string>{"A", "X", "VPWR", "VGND", "VPB", "VNB", "VDDL"}));
    EXPECT_NEAR(plan.area, 11 * 0.46 * 2 * 2.72, 1e-9);
    EXPECT_TRUE(plan.has_vddl());
    EXPECT_EQ(plan.inputs(), std::vector<std::string>{"A"});
    EXPECT_EQ(plan.pin("A").supply, "VDDL");
    EXPECT_EQ(plan.pin("X").function.text(), "A");
    EXPECT_EQ(plan.netlist, shifter_netlist);
}

TEST(Plan, RaisesMilliohmWiresToTheFloor) {
    auto path = write_file("wires.spice", shifter_netlist.substr(0, shifter_netlist.size() - 6) +
                                              "Rw0 X X__1 0.00121491\nRw1 X__1 VGND 35.2\n.ends\n");
    auto plan = make_plan(shifter_source(), path);
    EXPECT_NE(plan.netlist.find("Rw0 X X__1 1\n"), std::string::npos);
    EXPECT_NE(plan.netlist.find("Rw1 X__1 VGND 35.2\n"), std::string::npos);
}

TEST(Plan, MissingNetlistIsRefused) {
    std::string path = testing::TempDir() + "char_test_missing/tu_lsup_1.spice";
    expect_message([&] { make_plan(shifter_source(), path); }, {"no extracted netlist at " + path});
}

TEST(Plan, NetlistWithoutTheSubcircuitIsRefused) {
    auto path = write_file("other.spice", replaced(shifter_netlist, ".subckt tu_lsup_1 ", ".subckt tu_lsup_2 "));
    expect_message([&] { make_plan(shifter_source(), path); }, {path, "holds no subcircuit tu_lsup_1"});
}

TEST(Plan, PortNeitherPinNorSupplyIsRefused) {
    auto path = write_file("extra.spice", replaced(shifter_netlist, " VDDL\n", " VDDL Q\n"));
    expect_message([&] { make_plan(shifter_source(), path); }, {path, "port Q is neither a pin nor a supply of tu_lsup_1"});
}

TEST(Plan, PinWithoutSupplyIsRefused) {
    auto path = write_file("good.spice", shifter_netlist);
    auto source = shifter_source();
    source.pins[0].supply.clear();
    expect_message([&] { make_plan(source, path); }, {"tu_lsup_1", "pin A names no supply"});
}

TEST(Plan, PinWithoutPortIsRefused) {
    auto path = write_file("no_x.spice", replaced(shifter_netlist, " A X ", " A "));
    expect_message([&] { make_plan(shifter_source(), path); }, {"tu_lsup_1 has no port X"});
}

TEST(Plan, VddlPinWithoutVddlPortIsRefused) {
    auto path = write_file("no_vddl.spice", replaced(shifter_netlist, " VDDL\n", "\n"));
    expect_message([&] { make_plan(shifter_source(), path); }, {"pin A is on VDDL, which the cell has no port for"});
}

TEST(Plan, OutputWithoutFunctionIsRefused) {
    auto path = write_file("good.spice", shifter_netlist);
    auto source = shifter_source();
    source.pins[1].function.clear();
    expect_message([&] { make_plan(source, path); }, {"output X has no function"});
}

// the load where the output slew reaches the limit

TEST(LargestLoad, InterpolatesBetweenLoads) {
    Table slews{{0.1, 0.5, 1.5}};
    EXPECT_NEAR(largest_load({&slews}, {0.001, 0.01, 0.1}, 1.0), 0.055, 1e-12);
}

TEST(LargestLoad, TakesTheSlowestTableInEitherOrder) {
    Table fast{{0.1, 0.2, 0.3}};
    Table slow{{0.2, 0.6, 1.4}};
    std::vector<double> loads{0.001, 0.01, 0.1};
    double expected = 0.01 + (1.0 - 0.6) / (1.4 - 0.6) * 0.09;
    EXPECT_NEAR(largest_load({&fast, &slow}, loads, 1.0), expected, 1e-12);
    EXPECT_NEAR(largest_load({&slow, &fast}, loads, 1.0), expected, 1e-12);
}

TEST(LargestLoad, TakesTheSlowestRowInEitherOrder) {
    std::vector<double> loads{0.001, 0.01, 0.1};
    Table rows{{0.1, 0.2, 0.3}, {0.2, 0.6, 1.4}};
    Table reversed{{0.2, 0.6, 1.4}, {0.1, 0.2, 0.3}};
    EXPECT_NEAR(largest_load({&rows}, loads, 1.0), largest_load({&reversed}, loads, 1.0), 1e-15);
    EXPECT_LT(largest_load({&rows}, loads, 1.0), 0.1);
}

TEST(LargestLoad, LimitJustAboveTheSlowestGivesTheLargestLoad) {
    Table slews{{0.1, 0.5, 1.0}};
    EXPECT_DOUBLE_EQ(largest_load({&slews}, {0.001, 0.01, 0.1}, 1.0), 0.1);
    EXPECT_LT(largest_load({&slews}, {0.001, 0.01, 0.1}, 0.999), 0.1);
}

TEST(LargestLoad, SlewPastTheLimitAtTheSmallestLoadIsRefused) {
    Table slews{{1.6, 2.0, 3.0}};
    EXPECT_THROW(largest_load({&slews}, {0.001, 0.01, 0.1}, 1.5), std::runtime_error);
    Table edge{{1.5, 2.0, 3.0}};
    EXPECT_DOUBLE_EQ(largest_load({&edge}, {0.001, 0.01, 0.1}, 1.5), 0.001);
}

TEST(LargestLoad, GridWhoseLargestSlewIsTooShortIsRefusedByCell) {
    auto figures = hand_figures(shifter_plan(), small_grid);
    for (auto& row : figures.arcs[0].fall_slew) row.assign(row.size(), 0.42);
    expect_message([&] { library_text({figures}); },
                   {"tu_lsup_1 X at ss_100", "the output slew is 0.42 ns at the smallest load, past the largest slew of 0.4 ns"});
}

TEST(LargestLoad, NoTableOrAShortRowIsRefused) {
    EXPECT_THROW(largest_load({}, {0.001, 0.01}, 1.5), std::runtime_error);
    Table short_row{{0.1}};
    EXPECT_THROW(largest_load({&short_row}, {0.001, 0.01}, 1.5), std::runtime_error);
}

// power by supply, and the attributes of a cell that both shifts and isolates

TEST(Liberty, PowerIsSplitBySupply) {
    auto shifter = hand_figures(shifter_plan(), small_grid);
    auto library = library_of({shifter, hand_figures(isolation_plan(), small_grid)});

    const auto& cell = library.one("cell (\"tu_lsup_1\")");
    std::map<std::string, int> leakage_rails;
    for (const auto* g : cell.all("leakage_power")) ++leakage_rails[g->attribute("related_pg_pin").value_or("none")];
    EXPECT_EQ(leakage_rails, (std::map<std::string, int>{{"\"VDDL\"", 2}, {"\"VPWR\"", 2}}));
    EXPECT_EQ(cell.attribute("cell_leakage_power"), "0.0165");

    std::map<std::string, int> energy_rails;
    for (const auto* g : cell.one("pin (\"X\")").all("internal_power"))
        ++energy_rails[g->attribute("related_pg_pin").value_or("none")];
    EXPECT_EQ(energy_rails, (std::map<std::string, int>{{"\"VDDL\"", 1}, {"\"VPWR\"", 1}}));
    EXPECT_EQ(cell.one("pg_pin (\"VPWR\")").attribute("std_cell_main_rail"), "true");

    const auto& isolation = library.one("cell (\"tu_iso0_1\")");
    for (const auto* g : isolation.all("leakage_power")) EXPECT_EQ(g->attribute("related_pg_pin"), "\"VPWR\"");
    EXPECT_FALSE(isolation.one("pg_pin (\"VPWR\")").attribute("std_cell_main_rail"));
}

TEST(Liberty, ShiftingIsolationEnableServesBoth) {
    auto library = library_of({hand_figures(shifting_isolation_plan(), small_grid)});
    const auto& cell = library.one("cell (\"tu_lsiso0_1\")");
    EXPECT_EQ(cell.attribute("is_level_shifter"), "true");
    EXPECT_EQ(cell.attribute("is_isolation_cell"), "true");
    const auto& iso = cell.one("pin (\"ISO\")");
    EXPECT_EQ(iso.attribute("isolation_cell_enable_pin"), "true");
    EXPECT_EQ(iso.attribute("level_shifter_enable_pin"), "true");
    EXPECT_FALSE(iso.attribute("isolation_cell_data_pin"));
    const auto& a = cell.one("pin (\"A\")");
    EXPECT_EQ(a.attribute("isolation_cell_data_pin"), "true");
    EXPECT_EQ(a.attribute("level_shifter_data_pin"), "true");
    EXPECT_FALSE(a.attribute("level_shifter_enable_pin"));
    EXPECT_EQ(cell.one("pin (\"X\")").attribute("power_down_function"), "\"!VPWR | VGND\"");
}

// pin capacitance is read at 0.4 ns and 10 fF

TEST(Deck, CapacitanceIsReadAtItsOwnPoint) {
    auto deck = write_deck(shifting_isolation_plan(), hand_corner(), small_grid);
    std::set<std::string> points;
    for (const auto& name : deck.measures)
        if (name.size() > 3 && name.compare(name.size() - 3, 3, "_c1") == 0) points.insert(name);
    EXPECT_EQ(points, (std::set<std::string>{"ma0s2c2_c1", "ma1s2c2_c1"}));
}

TEST(Deck, GridWithoutTheCapacitancePointIsRefused) {
    expect_message([] { write_deck(shifter_plan(), hand_corner(), {{0.01, 0.1, 0.2}, {0.01}}); },
                   {"slew index lacks 0.4, where the pin capacitance is read"});
    expect_message([] { write_deck(shifter_plan(), hand_corner(), {{0.4}, {0.003, 0.03}}); },
                   {"load index lacks 0.01"});
}

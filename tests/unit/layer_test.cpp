#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "geom/layer.h"

using namespace tumo;

namespace {

struct KitLayers {
    std::map<std::string, std::pair<int, int>> numbers;
    std::set<std::string> ambiguous;
};

std::string between(const std::string& text, const std::string& open, const std::string& close) {
    auto a = text.find(open);
    if (a == std::string::npos) return {};
    a += open.size();
    auto b = text.find(close, a);
    return b == std::string::npos ? std::string() : text.substr(a, b - a);
}

// name.purpose and GDS numbers of each entry of the kit's layer properties
KitLayers read_kit_layers(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    const std::string text = buffer.str();

    KitLayers kit;
    std::size_t at = 0;
    while ((at = text.find("<properties>", at)) != std::string::npos) {
        auto end = text.find("</properties>", at);
        if (end == std::string::npos) throw std::runtime_error(path + ": unclosed <properties>");
        std::string block = text.substr(at, end - at);
        at = end;
        std::string name = between(block, "<name>", "</name>");
        std::string source = between(block, "<source>", "</source>");
        auto dash = name.find(" - ");
        int layer = 0, datatype = 0;
        char slash = 0, at_sign = 0;
        std::istringstream numbers(source);
        if (dash == std::string::npos || !(numbers >> layer >> slash >> datatype >> at_sign) || slash != '/' ||
            at_sign != '@')
            continue;
        name = name.substr(0, dash);
        auto [it, fresh] = kit.numbers.emplace(name, std::make_pair(layer, datatype));
        if (!fresh && it->second != std::make_pair(layer, datatype)) kit.ambiguous.insert(name);
    }
    return kit;
}

std::string kit_file() {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return std::string(root) + "/sky130A/libs.tech/klayout/tech/sky130A.lyp";
}

// The kit names its areaid layers with the kind where other layers have a purpose.
std::string kit_name(const Layer& l) {
    return l.name.find('.') != std::string::npos ? l.name : l.full_name();
}

}

TEST(LayerTable, EveryEntryHasTheKitsNumbers) {
    KitLayers kit = read_kit_layers(kit_file());
    ASSERT_GT(kit.numbers.size(), 100u) << "the layer properties file held too few layers to be the kit's";
    for (const auto& l : layer_table()) {
        std::string name = kit_name(l);
        auto it = kit.numbers.find(name);
        ASSERT_NE(it, kit.numbers.end()) << name << " is not in " << kit_file();
        EXPECT_FALSE(kit.ambiguous.count(name)) << name << " has two numbers in the kit";
        EXPECT_EQ(it->second, std::make_pair(l.gds_layer, l.gds_datatype))
            << name << " is " << l.gds_layer << "/" << l.gds_datatype << " in tumo and " << it->second.first << "/"
            << it->second.second << " in the kit";
    }
}

TEST(LayerTable, MissingPropertiesFileIsAnError) {
    EXPECT_THROW(read_kit_layers("/nonexistent/nokit.lyp"), std::runtime_error);
}

TEST(LayerTable, NamesAndNumbersAreUnique) {
    std::set<std::string> names;
    std::set<std::pair<int, int>> numbers;
    for (const auto& l : layer_table()) {
        EXPECT_TRUE(names.insert(l.full_name()).second) << l.full_name() << " appears twice";
        EXPECT_TRUE(numbers.insert({l.gds_layer, l.gds_datatype}).second)
            << l.gds_layer << "/" << l.gds_datatype << " appears twice";
    }
}

TEST(LayerTable, LookupByName) {
    EXPECT_EQ(layer("li1").full_name(), "li1.drawing");
    EXPECT_EQ(layer("li1").gds_layer, 67);
    EXPECT_EQ(layer("li1").gds_datatype, 20);
    EXPECT_EQ(layer("li1.pin").gds_datatype, 16);
    EXPECT_EQ(layer("prBoundary").gds_layer, 235);
    EXPECT_EQ(layer("prBoundary").gds_datatype, 4);
    EXPECT_EQ(layer("areaid.standardc").gds_layer, 81);
    EXPECT_EQ(layer("areaid.standardc").gds_datatype, 4);
}

TEST(LayerTable, UnknownNamesAreRefused) {
    EXPECT_THROW(layer("nokit"), std::runtime_error);
    EXPECT_THROW(layer("li1.nokit"), std::runtime_error);
    EXPECT_THROW(layer("met5"), std::runtime_error);
    EXPECT_THROW(layer(""), std::runtime_error);
    EXPECT_FALSE(is_layer("nokit"));
    EXPECT_TRUE(is_layer("met4.label"));
}

TEST(LayerTable, PinAndLabelLayers) {
    EXPECT_EQ(pin_layer(layer("met2")).full_name(), "met2.pin");
    EXPECT_EQ(label_layer(layer("met2")).gds_datatype, 5);
    EXPECT_EQ(pin_layer(layer("pwell")).gds_layer, 122);
    EXPECT_EQ(label_layer(layer("pwell")).gds_datatype, 59);
    EXPECT_THROW(pin_layer(layer("mcon")), std::runtime_error);
}

TEST(LayerTable, Conductors) {
    EXPECT_TRUE(is_conductor(layer("li1")));
    EXPECT_TRUE(is_conductor(layer("nwell")));
    EXPECT_FALSE(is_conductor(layer("li1.pin")));
    EXPECT_FALSE(is_conductor(layer("nsdm")));
}

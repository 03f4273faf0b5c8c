#include "spec/corner.h"

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace tumo {

double Corner::volts(const std::string& rail) const {
    if (rail == "VPWR") return vdd;
    if (rail == "VGND") return 0;
    if (rail == "VDDL") {
        auto it = params.find("vddl");
        if (it == params.end()) throw std::runtime_error("corner " + name + " gives no vddl");
        return it->second;
    }
    throw std::runtime_error("no voltage for rail " + rail);
}

namespace {

double number(const toml::node& node, const std::string& where) {
    if (auto f = node.value_exact<double>()) {
        if (!std::isfinite(*f)) throw std::runtime_error(where + ": expected a finite number");
        return *f;
    }
    if (auto i = node.value_exact<int64_t>()) return static_cast<double>(*i);
    throw std::runtime_error(where + ": expected a number");
}

}

std::vector<Corner> parse_corners(const std::string& text, const std::string& path) {
    toml::table doc;
    try {
        doc = toml::parse(text, path);
    } catch (const toml::parse_error& e) {
        throw std::runtime_error(path + ": " + std::string(e.description()));
    }
    auto list = doc["corner"].as_array();
    if (!list || list->empty()) throw std::runtime_error(path + ": no [[corner]] tables");

    std::vector<Corner> corners;
    std::set<std::string> names;
    for (const auto& entry : *list) {
        auto t = entry.as_table();
        std::string where = path + ": corner " + std::to_string(corners.size() + 1);
        if (!t) throw std::runtime_error(where + ": not a table");
        for (const auto& [key, value] : *t) {
            std::string k(key.str());
            if (k != "name" && k != "process" && k != "vdd" && k != "temp" && k != "params")
                throw std::runtime_error(where + ": key '" + k + "' is not one that tumo char can simulate");
        }
        Corner c;
        auto name = (*t)["name"].value<std::string>();
        auto process = (*t)["process"].value<std::string>();
        if (!name || !process || !(*t)["vdd"] || !(*t)["temp"])
            throw std::runtime_error(where + ": needs name, process, vdd and temp");
        c.name = *name;
        c.process = *process;
        static const std::set<std::string> sections{"tt", "ss", "ff", "sf", "fs"};
        if (!sections.count(c.process)) throw std::runtime_error(where + ": unknown process '" + c.process + "'");
        c.vdd = number(*(*t)["vdd"].node(), where + ".vdd");
        c.temp = number(*(*t)["temp"].node(), where + ".temp");
        if (c.vdd <= 0) throw std::runtime_error(where + ": vdd must be positive");
        if (auto params = (*t)["params"].as_table())
            for (const auto& [key, value] : *params) c.params[std::string(key.str())] = number(value, where + ".params");
        if (!names.insert(c.name).second) throw std::runtime_error(where + ": corner " + c.name + " is given twice");
        corners.push_back(c);
    }
    return corners;
}

std::vector<Corner> read_corners(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_corners(text.str(), path);
}

std::vector<Corner> pick_corners(const std::vector<Corner>& known, const std::vector<std::string>& names) {
    if (names.empty()) throw std::runtime_error("no corner given");
    std::vector<Corner> picked;
    for (const auto& name : names) {
        const Corner* found = nullptr;
        for (const auto& c : known)
            if (c.name == name) found = &c;
        if (!found) {
            std::string list;
            for (const auto& c : known) list += (list.empty() ? "" : ", ") + c.name;
            throw std::runtime_error("unknown corner '" + name + "' (the specification has " + list + ")");
        }
        for (const auto& p : picked)
            if (p.name == name) throw std::runtime_error("corner '" + name + "' is given twice");
        picked.push_back(*found);
    }
    return picked;
}

}

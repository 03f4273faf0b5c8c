#include "cell/cell_file.h"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <toml++/toml.hpp>

#include "pcell/via.h"

namespace tumo {

namespace {

class Reader {
public:
    explicit Reader(std::string path) : path_(std::move(path)) {}

    [[noreturn]] void fail(const std::string& where, const std::string& what) const {
        throw std::runtime_error(path_ + ": " + where + ": " + what);
    }

    void only(const toml::table& t, const std::string& where, std::set<std::string> keys) const {
        for (const auto& [k, v] : t)
            if (!keys.count(std::string(k.str()))) fail(where, "unknown key '" + std::string(k.str()) + "'");
    }

    std::string text(const toml::table& t, const std::string& key, const std::string& where, bool needed = true) const {
        auto node = t[key];
        if (!node) {
            if (needed) fail(where, "missing '" + key + "'");
            return {};
        }
        if (!node.is_string()) fail(where, "'" + key + "' must be a string");
        return node.value<std::string>().value();
    }

    double number(const toml::node& n, const std::string& where) const {
        if (auto f = n.value_exact<double>()) return *f;
        if (auto i = n.value_exact<int64_t>()) return static_cast<double>(*i);
        fail(where, "expected a number");
    }

    Coord length(const toml::node& n, const std::string& where) const {
        double um = number(n, where);
        try {
            return to_nm(um, "the value");
        } catch (const std::runtime_error& e) {
            fail(where, e.what());
        }
    }

    Coord length(const toml::table& t, const std::string& key, const std::string& where) const {
        auto node = t[key];
        if (!node) fail(where, "missing '" + key + "'");
        return length(*node.node(), where + "." + key);
    }

    std::vector<Coord> lengths(const toml::node* n, const std::string& where, std::size_t count = 0) const {
        if (!n || !n->is_array()) fail(where, "expected a list of numbers");
        std::vector<Coord> out;
        for (const auto& e : *n->as_array()) out.push_back(length(e, where));
        if (count && out.size() != count) fail(where, "expected " + std::to_string(count) + " numbers");
        return out;
    }

    Point point(const toml::node* n, const std::string& where) const {
        auto v = lengths(n, where, 2);
        return {v[0], v[1]};
    }

    Rect rect(const toml::node* n, const std::string& where) const {
        auto v = lengths(n, where, 4);
        Rect r{v[0], v[1], v[2], v[3]};
        if (r.empty()) fail(where, "a rectangle needs x0 < x1 and y0 < y1");
        return r;
    }

    std::vector<std::string> names(const toml::node* n, const std::string& where) const {
        if (!n || !n->is_array()) fail(where, "expected a list of names");
        std::vector<std::string> out;
        for (const auto& e : *n->as_array()) {
            if (!e.is_string()) fail(where, "expected a list of names");
            out.push_back(e.value<std::string>().value());
        }
        return out;
    }

    const toml::array* tables(const toml::table& t, const std::string& key) const {
        auto node = t[key];
        if (!node) return nullptr;
        if (!node.is_array_of_tables()) fail(key, "must be written as [[" + key + "]] tables");
        return node.as_array();
    }

private:
    std::string path_;
};

}

CellSource parse_cell(const std::string& content, const std::string& path) {
    Reader r(path);
    toml::table doc;
    try {
        doc = toml::parse(content, path);
    } catch (const toml::parse_error& e) {
        std::ostringstream message;
        message << path << ":" << e.source().begin.line << ": " << e.description();
        throw std::runtime_error(message.str());
    }
    r.only(doc, "top level", {"schematic", "sites", "rows", "island", "strip", "gate", "wire", "shape", "via", "contact", "pin"});

    CellSource cell;
    cell.path = path;
    cell.name = std::filesystem::path(path).stem().string();
    std::string schematic = r.text(doc, "schematic", "top level");
    cell.schematic = (std::filesystem::path(path).parent_path() / schematic).string();
    auto sites = doc["sites"].value_exact<int64_t>();
    if (!sites || *sites < 1 || *sites > 200) r.fail("top level", "'sites' must be a whole number from 1 to 200");
    cell.sites = static_cast<int>(*sites);
    if (doc["rows"]) {
        auto rows = doc["rows"].value_exact<int64_t>();
        if (!rows || (*rows != 1 && *rows != 2)) r.fail("top level", "'rows' must be 1 or 2");
        cell.rows = static_cast<int>(*rows);
    }

    if (auto node = doc["island"]) {
        if (!node.is_table()) r.fail("island", "must be written as an [island] table");
        if (cell.rows != 2) r.fail("island", "only a two-row cell has an island");
        const auto& t = *node.as_table();
        r.only(t, "island", {"rect", "band", "tap", "tap_cuts", "supply"});
        cell.island.rect = r.rect(t["rect"].node(), "island.rect");
        cell.island.band = r.length(t, "band", "island");
        cell.island.tap = r.point(t["tap"].node(), "island.tap");
        std::string cuts = r.text(t, "tap_cuts", "island", false);
        if (!cuts.empty()) {
            ViaParams p;
            try {
                parse_cuts(cuts, p);
            } catch (const std::runtime_error& err) {
                r.fail("island.tap_cuts", err.what());
            }
            cell.island.tap_rows = p.rows;
            cell.island.tap_columns = p.columns;
        }
        cell.island.supply = r.rect(t["supply"].node(), "island.supply");
    } else if (cell.rows == 2) {
        r.fail("top level", "a two-row cell needs an [island] table");
    }

    if (auto list = r.tables(doc, "strip")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "strip " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"row", "devices", "x", "left", "edges"});
            StripSource s;
            s.row = r.text(t, "row", where);
            if (cell.rows == 1 && s.row != "n" && s.row != "p") r.fail(where, "row must be \"n\" or \"p\"");
            if (cell.rows == 2 && s.row != "lower" && s.row != "island" && s.row != "band" && s.row != "upper")
                r.fail(where, "row must be \"lower\", \"island\", \"band\" or \"upper\" in a two-row cell");
            s.devices = r.names(t["devices"].node(), where + ".devices");
            if (s.devices.empty()) r.fail(where, "a strip needs a device");
            s.x = r.lengths(t["x"].node(), where + ".x", s.devices.size());
            s.left = r.text(t, "left", where, false);
            if (t["edges"]) s.edges = r.lengths(t["edges"].node(), where + ".edges", s.devices.size());
            cell.strips.push_back(s);
        }
    }
    if (auto list = r.tables(doc, "gate")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "gate " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"devices", "contact", "contacts", "jog", "li"});
            GateSource g;
            g.devices = r.names(t["devices"].node(), where + ".devices");
            if (g.devices.empty() || g.devices.size() > 2) r.fail(where, "a gate joins one n and one p device, or stands alone");
            if (t["contact"] && t["contacts"]) r.fail(where, "give 'contact' or 'contacts', not both");
            if (t["contact"]) g.contacts.push_back(r.point(t["contact"].node(), where + ".contact"));
            if (t["contacts"]) {
                auto node = t["contacts"].node();
                if (!node->is_array() || node->as_array()->empty()) r.fail(where, "'contacts' is a list of points");
                for (const auto& c : *node->as_array()) g.contacts.push_back(r.point(&c, where + ".contacts"));
            }
            if (t["jog"]) {
                g.has_jog = true;
                g.jog = r.length(t, "jog", where);
            }
            std::string li = r.text(t, "li", where, false);
            if (!li.empty() && li != "x" && li != "y") r.fail(where, "li must be \"x\" or \"y\"");
            g.li_along_x = li == "x";
            cell.gates.push_back(g);
        }
    }
    if (auto list = r.tables(doc, "wire")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "wire " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"net", "layer", "points", "width"});
            WireSource w;
            w.net = r.text(t, "net", where);
            w.layer = r.text(t, "layer", where);
            if (!is_layer(w.layer) || !is_conductor(layer(w.layer)) || w.layer == "nwell")
                r.fail(where, "a wire runs on poly, li1 or a metal, not '" + w.layer + "'");
            auto node = t["points"].node();
            if (!node || !node->is_array() || node->as_array()->size() < 2) r.fail(where, "a wire needs two points or more");
            for (const auto& p : *node->as_array()) w.points.push_back(r.point(&p, where + ".points"));
            for (std::size_t k = 0; k + 1 < w.points.size(); ++k)
                if (w.points[k].x != w.points[k + 1].x && w.points[k].y != w.points[k + 1].y)
                    r.fail(where, "a wire runs along x or y only");
            if (t["width"]) w.width = r.length(t, "width", where);
            cell.wires.push_back(w);
        }
    }
    if (auto list = r.tables(doc, "shape")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "shape " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"net", "layer", "rect"});
            ShapeSource s;
            s.net = r.text(t, "net", where);
            s.layer = r.text(t, "layer", where);
            if (!is_layer(s.layer)) r.fail(where, "unknown layer '" + s.layer + "'");
            s.rect = r.rect(t["rect"].node(), where + ".rect");
            cell.shapes.push_back(s);
        }
    }
    if (auto list = r.tables(doc, "via")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "via " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"net", "from", "to", "at", "cuts"});
            ViaSource v;
            v.net = r.text(t, "net", where);
            v.from = r.text(t, "from", where);
            v.to = r.text(t, "to", where);
            v.at = r.point(t["at"].node(), where + ".at");
            ViaParams p;
            p.from = v.from;
            p.to = v.to;
            try {
                parse_cuts(r.text(t, "cuts", where, false).empty() ? "1x1" : r.text(t, "cuts", where), p);
                check_via(p);
            } catch (const std::runtime_error& err) {
                r.fail(where, err.what());
            }
            v.rows = p.rows;
            v.columns = p.columns;
            cell.vias.push_back(v);
        }
    }
    if (auto list = r.tables(doc, "contact")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "contact " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"net", "at", "li"});
            ContactSource c;
            c.net = r.text(t, "net", where);
            c.at = r.point(t["at"].node(), where + ".at");
            std::string li = r.text(t, "li", where, false);
            if (!li.empty() && li != "x" && li != "y") r.fail(where, "li must be \"x\" or \"y\"");
            c.li_along_x = li == "x";
            cell.contacts.push_back(c);
        }
    }
    if (auto list = r.tables(doc, "pin")) {
        int i = 0;
        for (const auto& e : *list) {
            std::string where = "pin " + std::to_string(++i);
            const auto& t = *e.as_table();
            r.only(t, where, {"name", "layer", "rect", "direction", "supply", "function", "enable"});
            PinSource p;
            p.name = r.text(t, "name", where);
            std::string l = r.text(t, "layer", where, false);
            if (!l.empty()) p.layer = l;
            if (p.layer != "li1" && p.layer != "met1" && p.layer != "met2")
                r.fail(where, "a signal pin lies on li1, met1 or met2");
            p.rect = r.rect(t["rect"].node(), where + ".rect");
            p.direction = r.text(t, "direction", where);
            if (p.direction != "input" && p.direction != "output" && p.direction != "inout")
                r.fail(where, "direction must be input, output or inout");
            p.supply = r.text(t, "supply", where, false);
            if (!p.supply.empty() && p.supply != "VPWR" && p.supply != "VDDL")
                r.fail(where, "supply must be VPWR or VDDL");
            p.function = r.text(t, "function", where, false);
            if (!p.function.empty() && p.direction != "output") r.fail(where, "only an output has a function");
            if (auto e = t["enable"]) {
                if (!e.is_boolean()) r.fail(where, "'enable' must be true or false");
                p.enable = e.value<bool>().value();
                if (p.enable && p.direction != "input") r.fail(where, "only an input can be the isolation enable");
            }
            cell.pins.push_back(p);
        }
    }
    return cell;
}

CellSource read_cell(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_cell(text.str(), path);
}

}

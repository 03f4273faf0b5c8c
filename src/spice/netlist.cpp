#include "spice/netlist.h"

#include "pcell/fet.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace tumo {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return std::tolower(c); });
    return s;
}

std::vector<std::string> words(const std::string& line) {
    std::istringstream in(line);
    std::vector<std::string> out;
    std::string w;
    while (in >> w) out.push_back(w);
    return out;
}

// "0.42" is um; "0.42u" and "420n" carry their SPICE scale
Coord length(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a length");
    }
    std::string suffix = lower(text.substr(used));
    double um = value;
    if (suffix == "u") um = value;
    else if (suffix == "n") um = value * 1e-3;
    else if (!suffix.empty()) throw std::runtime_error(where + ": '" + text + "' has an unknown unit");
    return to_nm(um, where);
}

// a SPICE value with an optional scale suffix, such as 12.5, 3m or 1.2k
double spice_value(const std::string& text, const std::string& where) {
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + text + "' is not a value");
    }
    std::string suffix = lower(text.substr(used));
    static const std::pair<const char*, double> scales[] = {
        {"meg", 1e6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    double scale = 1;
    if (!suffix.empty()) {
        bool known = false;
        for (const auto& [name, factor] : scales)
            if (suffix.rfind(name, 0) == 0 && suffix.find_first_not_of("abcdefghijklmnopqrstuvwxyz") == std::string::npos) {
                scale = factor;
                known = true;
                break;
            }
        if (!known) throw std::runtime_error(where + ": '" + text + "' has an unknown scale");
    }
    if (!std::isfinite(value * scale)) throw std::runtime_error(where + ": '" + text + "' is not a finite value");
    return value * scale;
}

}

std::string raise_small_resistors(const std::string& text, double floor_ohms, const std::string& source) {
    std::istringstream in(text);
    std::ostringstream out;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto w = words(line);
        if (w.empty() || (w[0][0] != 'R' && w[0][0] != 'r')) {
            out << line << "\n";
            continue;
        }
        std::string where = source + ":" + std::to_string(number);
        if (w.size() != 4) throw std::runtime_error(where + ": resistor " + w[0] + " is not two nodes and a value");
        double ohms = spice_value(w[3], where);
        if (ohms <= 0) throw std::runtime_error(where + ": resistor " + w[0] + " is not positive");
        if (ohms < floor_ohms) {
            std::ostringstream value;
            value << floor_ohms;
            out << w[0] << " " << w[1] << " " << w[2] << " " << value.str() << "\n";
        } else {
            out << line << "\n";
        }
    }
    return out.str();
}

const Device& Subcircuit::device(const std::string& n) const {
    for (const auto& d : devices)
        if (d.name == n) return d;
    throw std::runtime_error(name + " has no device " + n);
}

int Subcircuit::uses(const std::string& net) const {
    int count = static_cast<int>(std::count(ports.begin(), ports.end(), net));
    for (const auto& d : devices)
        for (const auto* t : {&d.drain, &d.gate, &d.source})
            if (*t == net) ++count;
    return count;
}

Subcircuit parse_subcircuit(const std::string& text, const std::string& source) {
    // join continuation lines, drop comments
    std::vector<std::pair<int, std::string>> lines;
    std::istringstream in(text);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '*') continue;
        line = line.substr(first);
        if (auto semicolon = line.find(';'); semicolon != std::string::npos) line = line.substr(0, semicolon);
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        if (line[0] == '+') {
            if (lines.empty()) throw std::runtime_error(source + ":" + std::to_string(number) + ": continuation with nothing to continue");
            lines.back().second += " " + line.substr(1);
        } else {
            lines.push_back({number, line});
        }
    }

    Subcircuit sub;
    bool inside = false, ended = false;
    for (const auto& [n, l] : lines) {
        std::string where = source + ":" + std::to_string(n);
        auto w = words(l);
        std::string head = lower(w[0]);
        if (head == ".subckt") {
            if (inside || !sub.name.empty()) throw std::runtime_error(where + ": one subcircuit per schematic");
            if (w.size() < 2) throw std::runtime_error(where + ": .subckt without a name");
            sub.name = w[1];
            sub.ports.assign(w.begin() + 2, w.end());
            inside = true;
        } else if (head == ".ends") {
            if (!inside) throw std::runtime_error(where + ": .ends without .subckt");
            inside = false;
            ended = true;
        } else if (head == ".end") {
            break;
        } else if (!inside) {
            throw std::runtime_error(where + ": unexpected line outside the subcircuit: " + l);
        } else if (head[0] == 'x') {
            if (w.size() < 6) throw std::runtime_error(where + ": a device needs drain, gate, source, body and model");
            Device d;
            d.name = w[0];
            d.drain = w[1];
            d.gate = w[2];
            d.source = w[3];
            d.body = w[4];
            d.model = w[5];
            try {
                parse_fet_type(d.model);
            } catch (const std::runtime_error&) {
                throw std::runtime_error(where + ": unknown model " + d.model);
            }
            if (d.model.rfind("sky130_fd_pr__", 0) != 0) throw std::runtime_error(where + ": write the kit's full model name, sky130_fd_pr__" + d.model);
            bool have_w = false, have_l = false;
            for (std::size_t i = 6; i < w.size(); ++i) {
                auto eq = w[i].find('=');
                if (eq == std::string::npos) throw std::runtime_error(where + ": cannot read '" + w[i] + "'");
                std::string key = lower(w[i].substr(0, eq)), value = w[i].substr(eq + 1);
                if (key == "w") {
                    d.w = length(value, where);
                    have_w = true;
                } else if (key == "l") {
                    d.l = length(value, where);
                    have_l = true;
                } else if (key == "m" || key == "mult") {
                    try {
                        d.m = std::stoi(value);
                    } catch (const std::exception&) {
                        throw std::runtime_error(where + ": m = '" + value + "' is not a count");
                    }
                    if (d.m < 1) throw std::runtime_error(where + ": m must be at least 1");
                } else if (key == "nf" && value == "1") {
                } else {
                    throw std::runtime_error(where + ": unexpected parameter " + w[i]);
                }
            }
            if (!have_w || !have_l) throw std::runtime_error(where + ": a device needs w and l");
            for (const auto& other : sub.devices)
                if (other.name == d.name) throw std::runtime_error(where + ": device " + d.name + " appears twice");
            sub.devices.push_back(d);
        } else {
            throw std::runtime_error(where + ": only MOS subcircuit instances are read, not: " + l);
        }
    }
    if (inside) throw std::runtime_error(source + ": .subckt " + sub.name + " has no .ends");
    if (!ended) throw std::runtime_error(source + ": no subcircuit found");
    return sub;
}

Subcircuit read_subcircuit(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_subcircuit(text.str(), path);
}

}

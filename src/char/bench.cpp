#include "char/bench.h"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>

#include "spice/measure.h"
#include "spice/models.h"
#include "spice/netlist.h"

namespace tumo {

namespace {

constexpr double first_edge = 1.0;   // ns
constexpr double ramp_share = 0.6;   // of a rail-to-rail ramp, between 20 % and 80 %

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("no extracted netlist at " + path + " (run signoff extract first)");
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// every input vector, the first input as the lowest bit
std::vector<std::map<std::string, bool>> vectors(const std::vector<std::string>& inputs) {
    std::vector<std::map<std::string, bool>> all;
    for (unsigned v = 0; v < (1u << inputs.size()); ++v) {
        std::map<std::string, bool> levels;
        for (size_t i = 0; i < inputs.size(); ++i) levels[inputs[i]] = (v >> i) & 1u;
        all.push_back(levels);
    }
    return all;
}

std::vector<std::string> rails(const CellPlan& cell) {
    if (cell.has_vddl()) return {"VPWR", "VDDL"};
    return {"VPWR"};
}

// a copy's node for a port
std::string node(const std::string& copy, const std::string& port) {
    if (port == "VGND" || port == "VNB") return "0";
    if (port == "VPB") return copy + "_vpwr";
    return copy + "_" + lower(port);
}

std::string instance(const CellPlan& cell, const std::string& copy) {
    std::string line = "x" + copy;
    for (const auto& p : cell.ports) line += " " + node(copy, p);
    return line + " " + cell.name + "\n";
}

std::string supplies(const CellPlan& cell, const Corner& corner, const std::string& copy) {
    std::string text;
    for (const auto& r : rails(cell))
        text += "v" + copy + "_" + lower(r) + " " + copy + "_" + lower(r) + " 0 " + number(corner.volts(r)) + "\n";
    return text;
}

std::string arc_copy(size_t arc) { return "a" + std::to_string(arc); }

std::string point_name(size_t arc, size_t slew, size_t load) {
    return arc_copy(arc) + "s" + std::to_string(slew) + "c" + std::to_string(load);
}

const std::map<std::string, double>::mapped_type& get(const std::map<std::string, double>& m, const std::string& key) {
    auto it = m.find(key);
    if (it == m.end()) throw std::runtime_error("measure " + key + " came back missing");
    return it->second;
}

}

size_t index_of(const std::vector<double>& index, double value, const std::string& what, const std::string& reader) {
    for (size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - value) <= 1e-9 * value) return i;
    throw std::runtime_error("the " + what + " index lacks " + number(value) + ", where " + reader);
}

void check_index(const std::vector<double>& index, const std::string& what) {
    if (index.empty()) throw std::runtime_error(what + " index is empty");
    for (size_t i = 0; i < index.size(); ++i) {
        if (!(index[i] > 0) || !std::isfinite(index[i]))
            throw std::runtime_error(what + " index: " + number(index[i]) + " is not positive");
        if (i > 0 && !(index[i] > index[i - 1]))
            throw std::runtime_error(what + " index: " + number(index[i]) + " does not follow " + number(index[i - 1]) +
                                     " upward");
    }
}

std::vector<double> parse_index(const std::string& text, const std::string& what) {
    std::vector<double> index;
    std::stringstream items(text);
    std::string item;
    static const std::regex value(R"(\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*)");
    if (!text.empty() && text.back() == ',') throw std::runtime_error(what + " index ends in a comma");
    while (std::getline(items, item, ',')) {
        std::smatch m;
        if (!std::regex_match(item, m, value)) throw std::runtime_error(what + " index: cannot read '" + item + "'");
        index.push_back(std::stod(m[1]));
    }
    check_index(index, what);
    return index;
}

double LeakageState::total() const {
    double sum = 0;
    for (const auto& [rail, nw] : power) sum += nw;
    return sum;
}

const SignalPin& CellPlan::pin(const std::string& pin_name) const {
    for (const auto& p : pins)
        if (p.name == pin_name) return p;
    throw std::runtime_error(name + " has no pin " + pin_name);
}

std::vector<std::string> CellPlan::inputs() const {
    std::vector<std::string> list;
    for (const auto& p : pins)
        if (p.direction == "input") list.push_back(p.name);
    return list;
}

bool CellPlan::has_vddl() const {
    for (const auto& p : ports)
        if (p == "VDDL") return true;
    return false;
}

CellPlan make_plan(const CellSource& source, const std::string& extracted_path) {
    CellPlan cell;
    cell.name = source.name;
    cell.area = source.sites * 0.46 * source.rows * 2.72;

    std::set<std::string> inputs;
    for (const auto& p : source.pins)
        if (p.direction == "input") inputs.insert(p.name);
    for (const auto& p : source.pins) {
        if (p.direction == "inout") throw std::runtime_error(source.name + ": pin " + p.name + " is inout, which tumo char does not characterise");
        if (p.supply.empty()) throw std::runtime_error(source.name + ": pin " + p.name + " names no supply");
        SignalPin pin;
        pin.name = p.name;
        pin.direction = p.direction;
        pin.supply = p.supply;
        pin.enable = p.enable;
        if (p.direction == "output") {
            if (p.function.empty()) throw std::runtime_error(source.name + ": output " + p.name + " has no function");
            pin.function = Function(p.function, inputs);
        }
        cell.pins.push_back(pin);
    }

    cell.netlist = raise_small_resistors(read_text(extracted_path), resistor_floor_ohms, extracted_path);
    std::regex header(R"(^\s*\.subckt\s+(\S+)((?:\s+\S+)*)\s*$)", std::regex::icase);
    std::istringstream lines(cell.netlist);
    std::string line;
    bool found = false;
    while (std::getline(lines, line)) {
        std::smatch m;
        if (!std::regex_match(line, m, header) || m[1] != cell.name) continue;
        std::istringstream ports(m[2].str());
        for (std::string p; ports >> p;) cell.ports.push_back(p);
        found = true;
    }
    if (!found) throw std::runtime_error(extracted_path + " holds no subcircuit " + cell.name);

    std::set<std::string> known{"VPWR", "VGND", "VPB", "VNB", "VDDL"};
    for (const auto& p : cell.pins) known.insert(p.name);
    for (const auto& p : cell.ports)
        if (!known.count(p)) throw std::runtime_error(extracted_path + ": port " + p + " is neither a pin nor a supply of " + cell.name);
    for (const auto& p : cell.pins) {
        bool listed = false;
        for (const auto& q : cell.ports) listed = listed || q == p.name;
        if (!listed) throw std::runtime_error(extracted_path + ": " + cell.name + " has no port " + p.name);
        if (p.supply == "VDDL" && !cell.has_vddl())
            throw std::runtime_error(cell.name + ": pin " + p.name + " is on VDDL, which the cell has no port for");
    }
    return cell;
}

std::vector<Arc> plan_arcs(const CellPlan& cell) {
    std::vector<Arc> arcs;
    auto inputs = cell.inputs();
    for (const auto& out : cell.pins) {
        if (out.direction != "output") continue;
        for (const auto& in : inputs) {
            std::vector<Arc> found;
            bool up = false, down = false;
            for (auto levels : vectors(inputs)) {
                if (levels[in]) continue;
                auto low = out.function(levels);
                levels[in] = true;
                auto high = out.function(levels);
                if (low == high) continue;
                Arc arc;
                arc.input = in;
                arc.output = out.name;
                arc.positive = high;
                (high ? up : down) = true;
                levels.erase(in);
                arc.side = levels;
                found.push_back(arc);
            }
            if (up && down)
                throw std::runtime_error(cell.name + ": " + out.name + " is not unate in " + in + ", which tumo char does not characterise");
            for (auto& a : found) {
                a.conditional = found.size() > 1;
                arcs.push_back(a);
            }
        }
    }
    return arcs;
}

Deck write_deck(const CellPlan& cell, const Corner& corner, const Grid& grid) {
    check_index(grid.slews, "slew");
    check_index(grid.loads, "load");
    const size_t capacitance_slew = index_of(grid.slews, pin_capacitance_slew, "slew", "the pin capacitance is read");
    const size_t capacitance_load = index_of(grid.loads, pin_capacitance_load, "load", "the pin capacitance is read");
    const double window = edge_window;
    const double end = first_edge + 2 * window;
    Deck deck;
    std::ostringstream out;
    out << "tumo char " << cell.name << " at " << corner.name << "\n"
        << model_header(corner) << ".temp " << number(corner.temp) << "\n"
        << ".param vdd=" << number(corner.vdd);
    for (const auto& [k, v] : corner.params) out << " " << k << "=" << number(v);
    out << "\n" << cell.netlist << "\n";

    // one copy for each arc
    auto arcs = plan_arcs(cell);
    if (arcs.empty()) throw std::runtime_error(cell.name + " has no arc to characterise");
    auto ramp_source = [&](size_t a, double ramp) {
        double volts = corner.volts(cell.pin(arcs[a].input).supply);
        return "[ 0 0 " + number(first_edge) + "n 0 " + number(first_edge + ramp) + "n " + number(volts) + " " +
               number(first_edge + window) + "n " + number(volts) + " " + number(first_edge + window + ramp) + "n 0 ]";
    };
    auto source = [&](size_t a, const std::string& pin) { return "v" + arc_copy(a) + "_" + lower(pin); };
    for (size_t a = 0; a < arcs.size(); ++a) {
        const auto& arc = arcs[a];
        std::string copy = arc_copy(a);
        out << instance(cell, copy) << supplies(cell, corner, copy);
        out << source(a, arc.input) << " " << node(copy, arc.input) << " 0 pwl(0 0 1n 0)\n";
        for (const auto& [pin, level] : arc.side)
            out << source(a, pin) << " " << node(copy, pin) << " 0 "
                << number(level ? corner.volts(cell.pin(pin).supply) : 0) << "\n";
        out << "c" << copy << " " << node(copy, arc.output) << " 0 " << number(grid.loads[0]) << "p\n";
    }

    // leakage at the sleep benches' gmin
    out << ".control\noption gmin=1e-18\n";
    auto inputs = cell.inputs();
    auto states = vectors(inputs);
    for (size_t i = 0; i < states.size(); ++i) {
        for (const auto& in : inputs) {
            std::string level = number(states[i].at(in) ? corner.volts(cell.pin(in).supply) : 0);
            if (in == arcs[0].input)
                out << "alter @" << source(0, in) << "[pwl] = [ 0 " << level << " 1 " << level << " ]\n";
            else
                out << "alter " << source(0, in) << " = " << level << "\n";
        }
        out << "op\n";
        for (const auto& r : rails(cell)) {
            std::string name = "leak" + std::to_string(i) + "_" + lower(r);
            out << "let " << name << " = i(v" << arc_copy(0) << "_" << lower(r) << ")\nprint " << name << "\n";
            deck.measures.push_back(name);
        }
        out << "destroy all\n";
    }
    for (const auto& [pin, level] : arcs[0].side)
        out << "alter " << source(0, pin) << " = " << number(level ? corner.volts(cell.pin(pin).supply) : 0) << "\n";
    out << "option gmin=1e-12\n";

    // each grid point, all arcs in one transient
    for (size_t s = 0; s < grid.slews.size(); ++s) {
        double ramp = grid.slews[s] / ramp_share;
        for (size_t a = 0; a < arcs.size(); ++a)
            out << "alter @" << source(a, arcs[a].input) << "[pwl] = " << ramp_source(a, ramp) << "\n";
        for (size_t c = 0; c < grid.loads.size(); ++c) {
            for (size_t a = 0; a < arcs.size(); ++a) out << "alter c" << arc_copy(a) << " = " << number(grid.loads[c]) << "p\n";
            out << "tran 1p " << number(end) << "n 0 5p\n";
            for (size_t a = 0; a < arcs.size(); ++a) {
                const auto& arc = arcs[a];
                const double in_volts = corner.volts(cell.pin(arc.input).supply);
                const double out_volts = corner.volts(cell.pin(arc.output).supply);
                std::string copy = arc_copy(a);
                std::string in = node(copy, arc.input), o = node(copy, arc.output);
                const char* first = arc.positive ? "rise" : "fall";
                const char* second = arc.positive ? "fall" : "rise";
                std::string half_in = number(in_volts / 2), half_out = number(out_volts / 2);
                std::string lo = number(0.2 * out_volts), hi = number(0.8 * out_volts);
                std::string m = "m" + point_name(a, s, c);
                out << "meas tran " << m << "_d1 trig v(" << in << ") val=" << half_in << " rise=1 targ v(" << o << ") val=" << half_out << " " << first << "=1\n"
                    << "meas tran " << m << "_d2 trig v(" << in << ") val=" << half_in << " fall=1 targ v(" << o << ") val=" << half_out << " " << second << "=1\n";
                deck.measures.push_back(m + "_d1");
                deck.measures.push_back(m + "_d2");
                for (int edge = 1; edge <= 2; ++edge) {
                    bool rising = (edge == 1) == arc.positive;
                    const char* dir = rising ? "rise" : "fall";
                    double from = first_edge + (edge - 1) * window, to = from + window;
                    std::string e = std::to_string(edge);
                    out << "meas tran " << m << "_t" << e << " trig v(" << o << ") val=" << (rising ? lo : hi) << " " << dir
                        << "=1 targ v(" << o << ") val=" << (rising ? hi : lo) << " " << dir << "=1\n"
                        << "meas tran " << m << "_v" << e << " find v(" << o << ") at=" << number(to - 0.05) << "n\n";
                    deck.measures.push_back(m + "_t" + e);
                    deck.measures.push_back(m + "_v" + e);
                    for (const auto& r : rails(cell)) {
                        std::string name = m + "_q" + e + "_" + lower(r);
                        out << "meas tran " << name << " integ i(v" << copy << "_" << lower(r) << ") from=" << number(from)
                            << "n to=" << number(to) << "n\n";
                        deck.measures.push_back(name);
                    }
                    if (s == capacitance_slew && c == capacitance_load) {
                        std::string name = m + "_c" + e;
                        out << "meas tran " << name << " integ i(" << source(a, arc.input) << ") from=" << number(from)
                            << "n to=" << number(from + ramp) << "n\n";
                        deck.measures.push_back(name);
                    }
                }
                ++deck.points;
            }
            out << "destroy all\n";
        }
    }
    out << "echo \"" << end_of_run << "\"\nquit\n.endc\n.end\n";
    deck.text = out.str();
    return deck;
}

CellFigures read_figures(const CellPlan& cell, const Corner& corner, const Grid& grid,
                         const std::map<std::string, double>& measures) {
    CellFigures figures;
    figures.plan = cell;
    auto inputs = cell.inputs();
    auto states = vectors(inputs);
    auto cell_rails = rails(cell);

    for (size_t i = 0; i < states.size(); ++i) {
        LeakageState state;
        state.inputs = states[i];
        for (const auto& r : cell_rails)
            state.power[r] = -get(measures, "leak" + std::to_string(i) + "_" + lower(r)) * corner.volts(r) * 1e9;
        figures.leakage.push_back(state);
    }
    auto leakage_of = [&](const std::map<std::string, bool>& levels, const std::string& rail) {
        for (const auto& s : figures.leakage)
            if (s.inputs == levels) return s.power.at(rail);
        throw std::runtime_error("no leakage state for an arc's levels");
    };

    auto arcs = plan_arcs(cell);
    const size_t ns = grid.slews.size(), nc = grid.loads.size();
    const size_t capacitance_slew = index_of(grid.slews, pin_capacitance_slew, "slew", "the pin capacitance is read");
    const size_t capacitance_load = index_of(grid.loads, pin_capacitance_load, "load", "the pin capacitance is read");
    for (size_t a = 0; a < arcs.size(); ++a) {
        const auto& arc = arcs[a];
        const double in_volts = corner.volts(cell.pin(arc.input).supply);
        const double out_volts = corner.volts(cell.pin(arc.output).supply);
        ArcFigures f;
        f.arc = arc;
        for (auto* t : {&f.rise_delay, &f.fall_delay, &f.rise_slew, &f.fall_slew})
            t->assign(ns, std::vector<double>(nc, 0));
        for (const auto& r : cell_rails) {
            f.rise_energy[r].assign(ns, std::vector<double>(nc, 0));
            f.fall_energy[r].assign(ns, std::vector<double>(nc, 0));
        }
        for (size_t s = 0; s < ns; ++s)
            for (size_t c = 0; c < nc; ++c) {
                std::string m = "m" + point_name(a, s, c);
                std::string where = cell.name + " " + corner.name + " " + arc.input + " to " + arc.output + " at slew " +
                                    number(grid.slews[s]) + " ns, load " + number(grid.loads[c]) + " pF";
                for (int edge = 1; edge <= 2; ++edge) {
                    bool input_high = edge == 1;
                    bool rising = input_high == arc.positive;
                    double delay = get(measures, m + "_d" + std::to_string(edge)) * 1e9;
                    double slew = get(measures, m + "_t" + std::to_string(edge)) * 1e9;
                    double settled = get(measures, m + "_v" + std::to_string(edge));
                    double wanted = rising ? out_volts : 0;
                    if (std::fabs(settled - wanted) > 0.1 * out_volts)
                        throw std::runtime_error(where + ": " + arc.output + " stood at " + number(settled) + " V, not " +
                                                 number(wanted) + " V, at the end of its window");
                    if (!(slew > 0) || slew >= edge_window || std::fabs(delay) >= edge_window)
                        throw std::runtime_error(where + ": a delay of " + number(delay) + " ns or a slew of " + number(slew) +
                                                 " ns does not fit the edge's window");

                    auto after = arc.side;
                    after[arc.input] = input_high;
                    for (const auto& r : cell_rails) {
                        double joules = -get(measures, m + "_q" + std::to_string(edge) + "_" + lower(r)) * corner.volts(r);
                        joules -= leakage_of(after, r) * 1e-9 * edge_window * 1e-9;
                        if (rising && r == cell.pin(arc.output).supply)
                            joules -= grid.loads[c] * 1e-12 * out_volts * out_volts;
                        (rising ? f.rise_energy : f.fall_energy)[r][s][c] = joules * 1e12;
                    }

                    (rising ? f.rise_delay : f.fall_delay)[s][c] = delay;
                    (rising ? f.rise_slew : f.fall_slew)[s][c] = slew;
                }
                if (s == capacitance_slew && c == capacitance_load && !figures.capacitance.count(arc.input)) {
                    PinCapacitance pc;
                    pc.rise = -get(measures, m + "_c1") / in_volts * 1e12;
                    pc.fall = get(measures, m + "_c2") / in_volts * 1e12;
                    if (!(pc.rise > 0) || !(pc.fall > 0))
                        throw std::runtime_error(cell.name + " " + corner.name + ": pin " + arc.input + " took no charge on an edge");
                    figures.capacitance[arc.input] = pc;
                }
            }
        figures.arcs.push_back(f);
    }
    for (const auto& in : inputs)
        if (!figures.capacitance.count(in))
            throw std::runtime_error(cell.name + ": input " + in + " switches no output, so its capacitance is not measured");
    return figures;
}

}
